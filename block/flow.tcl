source block/placement.tcl

# run folder and LEF files from make block, the site's LEF first
set output $::env(BLOCK_OUTPUT)
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2

# every number of the flow is fixed, so that two runs give the same block
set_thread_count 2

# libraries and netlist
read_lef $platform/lef/sg13g2_tech.lef
foreach lef $::env(BLOCK_LEF) {
    read_lef $lef
}
read_verilog block/rift_tx.v
link_design rift_tx

set db [ord::get_db]
set tech [$db getTech]
set block [ord::get_db_block]
set dbu [$tech getDbUnitsPerMicron]

proc units {microns} {
    global dbu
    return [expr {round($microns * $dbu)}]
}

proc layer {name} {
    global tech
    set found [$tech findLayer $name]
    if {$found eq "NULL"} {
        error "the technology LEF has no layer $name"
    }
    return $found
}

proc fail {message} {
    puts stderr "block flow: $message"
    exit 1
}

# site of the rows
set site ""
foreach lib [$db getLibs] {
    set found [$lib findSite rift_cml]
    if {$found ne "NULL"} {
        set site $found
    }
}
if {$site eq ""} {
    fail "no LEF defines the site rift_cml"
}
set site_width [$site getWidth]
set row_height [$site getHeight]

# die and rows; initialize_floorplan snaps the core to its first row and
# makes no rows of a CLASS BLOCK site, so the rows are made here
set row_count [llength $rows]
set die_width [units $die_width_um]
set die_height [expr {$row_count * $row_height}]
set core_left [units $core_left_um]
$block setDieArea [odb::new_Rect 0 0 $die_width $die_height]
set sites [expr {($die_width - 2 * $core_left) / $site_width}]
set row_index 0
foreach row $rows {
    set orient [lindex $row 0]
    set y [expr {$row_index * $row_height}]
    odb::dbRow_create $block ROW_$row_index $site $core_left $y $orient HORIZONTAL $sites $site_width
    incr row_index
}

# project's placement: cells abut from the core's left edge, each row in its
# own orientation, and a cell marked flipped is mirrored about its vertical axis
set row_index 0
foreach row $rows {
    set row_orient [lindex $row 0]
    set x $core_left
    set y [expr {$row_index * $row_height}]
    foreach entry [lrange $row 1 end] {
        lassign $entry name flip
        set inst [$block findInst $name]
        if {$inst eq "NULL"} {
            fail "placement names $name, which block/rift_tx.v does not hold"
        }
        set orient $row_orient
        if {$flip eq "flipped"} {
            set orient [dict get {R0 MY MX R180} $row_orient]
        } elseif {$flip ne ""} {
            fail "placement gives $name the flip '$flip', which is not 'flipped'"
        }
        $inst setOrient $orient
        $inst setLocation $x $y
        $inst setPlacementStatus FIRM
        set x [expr {$x + [[$inst getMaster] getWidth]}]
    }
    if {$x > $die_width - $core_left} {
        fail "row $row_index is [expr {($x - $die_width + $core_left) / double($dbu)}] um longer than the core"
    }
    incr row_index
}
foreach inst [$block getInsts] {
    if {[$inst getPlacementStatus] ne "FIRM"} {
        fail "instance [$inst getName] has no place in block/placement.tcl"
    }
}

# supply and bias nets
add_global_connection -net VCC -pin_pattern {^VCC$} -power
add_global_connection -net VEE -pin_pattern {^VEE$} -ground
add_global_connection -net VB -pin_pattern {^VB$}
global_connect
foreach {name type} {VCC POWER VEE GROUND VB ANALOG} {
    set net [$block findNet $name]
    $net setSpecial
    $net setSigType $type
    $net setWildConnected
}

# landing boxes of one instance's pin on one layer, in block units
proc pin_boxes {inst pin layer_name} {
    set master [$inst getMaster]
    set width [$master getWidth]
    set height [$master getHeight]
    set origin [$inst getLocation]
    set x0 [lindex $origin 0]
    set y0 [lindex $origin 1]
    set orient [$inst getOrient]
    set boxes {}
    set mterm [$master findMTerm $pin]
    if {$mterm eq "NULL"} {
        return $boxes
    }
    foreach mpin [$mterm getMPins] {
        foreach box [$mpin getGeometry] {
            if {[[$box getTechLayer] getName] ne $layer_name} {
                continue
            }
            set left [$box xMin]
            set right [$box xMax]
            set bottom [$box yMin]
            set top [$box yMax]
            if {$orient eq "MY" || $orient eq "R180"} {
                lassign [list [expr {$width - $right}] [expr {$width - $left}]] left right
            }
            if {$orient eq "MX" || $orient eq "R180"} {
                lassign [list [expr {$height - $top}] [expr {$height - $bottom}]] bottom top
            }
            lappend boxes [list [expr {$x0 + $left}] [expr {$y0 + $bottom}] [expr {$x0 + $right}] [expr {$y0 + $top}]]
        }
    }
    return $boxes
}

# a via of the block from its boxes, each {layer left bottom right top} in um
proc block_via {name boxes} {
    global block
    set via [odb::dbVia_create $block $name]
    foreach box $boxes {
        lassign $box layer_name left bottom right top
        odb::dbBox_create $via [layer $layer_name] [units $left] [units $bottom] [units $right] [units $top]
    }
    return $via
}

set half_cut [expr {$topvia2_um / 2.0}]
set half_pad [expr {$half_cut + $topvia2_enclosure_um}]
set topvia2 [block_via strap_topvia2 [list \
    [list TopMetal1 -$half_pad -$half_pad $half_pad $half_pad] \
    [list TopVia2 -$half_cut -$half_cut $half_cut $half_cut] \
    [list TopMetal2 -$half_pad -$half_pad $half_pad $half_pad]]]

# supply straps on TopMetal2 over the rails, one TopVia2 on each landing;
# each strap reaches both sides of the die, where it is the block's pin
set tm2 [layer TopMetal2]
set wires [dict create]
foreach name {VCC VEE} {
    dict set wires $name [odb::dbSWire_create [$block findNet $name] ROUTED]
}
foreach strap $straps {
    lassign $strap name centre_row half_width
    set centre [expr {$centre_row * $row_height}]
    set bottom [expr {max(0, $centre - [units $half_width])}]
    set top [expr {min($die_height, $centre + [units $half_width])}]
    odb::dbSBox_create [dict get $wires $name] $tm2 0 $bottom $die_width $top STRIPE

    set bterm [$block findBTerm $name]
    foreach side {left right} {
        set bpin [odb::dbBPin_create $bterm]
        if {$side eq "left"} {
            odb::dbBox_create $bpin $tm2 0 $bottom [units $strap_pin_um] $top
        } else {
            odb::dbBox_create $bpin $tm2 [expr {$die_width - [units $strap_pin_um]}] $bottom $die_width $top
        }
        $bpin setPlacementStatus FIRM
    }
}
foreach name {VCC VEE} {
    [$block findBTerm $name] setSigType [dict get {VCC POWER VEE GROUND} $name]
}

set landings 0
foreach inst [$block getInsts] {
    foreach name {VCC VEE} {
        foreach box [pin_boxes $inst $name TopMetal1] {
            lassign $box left bottom right top
            set x [expr {($left + $right) / 2}]
            set y [expr {($bottom + $top) / 2}]
            set covered 0
            foreach strap $straps {
                lassign $strap net centre_row half_width
                set centre [expr {$centre_row * $row_height}]
                if {$net eq $name && abs($y - $centre) + [units $half_pad] <= [units $half_width]} {
                    set covered 1
                }
            }
            if {!$covered} {
                fail "the $name landing of [$inst getName] at ([expr {$x / double($dbu)}], [expr {$y / double($dbu)}]) um lies under no $name strap"
            }
            odb::dbSBox_create [dict get $wires $name] $topvia2 $x $y STRIPE
            incr landings
        }
    }
}
puts "block flow: $landings landings strapped"

# bias strap between the rows on TopMetal1, in the first column that keeps
# its space from every landing, with one TopVia1 on each row's VB rail
set half_strap [expr {[units $vb_strap_um] / 2}]
set space [units $topmetal1_space_um]
set rails {}
foreach inst [$block getInsts] {
    foreach box [pin_boxes $inst VB Metal5] {
        lappend rails $box
    }
}
set rail_centres [lsort -integer -unique [lmap box $rails {expr {([lindex $box 1] + [lindex $box 3]) / 2}}]]
if {[llength $rail_centres] != $row_count} {
    fail "found VB rails at [llength $rail_centres] heights in $row_count rows"
}
set strap_bottom [expr {[lindex $rail_centres 0] - [units $vb_pad_um] / 2}]
set strap_top [expr {[lindex $rail_centres end] + [units $vb_pad_um] / 2}]
set column ""
for {set x [expr {$core_left + $half_strap}]} {$x < $die_width - $core_left - $half_strap} {incr x $site_width} {
    set free 1
    foreach inst [$block getInsts] {
        foreach name {VCC VEE} {
            foreach box [pin_boxes $inst $name TopMetal1] {
                lassign $box left bottom right top
                if {$left < $x + $half_strap + $space && $right > $x - $half_strap - $space
                    && $bottom < $strap_top + $space && $top > $strap_bottom - $space} {
                    set free 0
                }
            }
        }
    }
    set covered 0
    foreach box $rails {
        if {[lindex $box 0] <= $x - $half_strap && [lindex $box 2] >= $x + $half_strap} {
            incr covered
        }
    }
    if {$free && $covered == $row_count} {
        set column $x
        break
    }
}
if {$column eq ""} {
    fail "no TopMetal1 column crosses the rows clear of every landing"
}
set half_cut [expr {$topvia1_um / 2.0}]
set half_pad [expr {$vb_strap_um / 2.0}]
set topvia1 [block_via strap_topvia1 [list \
    [list Metal5 -$half_cut -$half_cut $half_cut $half_cut] \
    [list TopVia1 -$half_cut -$half_cut $half_cut $half_cut] \
    [list TopMetal1 -$half_pad -$half_pad $half_pad $half_pad]]]
set vb_wire [odb::dbSWire_create [$block findNet VB] ROUTED]
odb::dbSBox_create $vb_wire [layer TopMetal1] [expr {$column - $half_strap}] $strap_bottom [expr {$column + $half_strap}] $strap_top STRIPE
foreach centre $rail_centres {
    odb::dbSBox_create $vb_wire $topvia1 $column $centre STRIPE
}
puts "block flow: VB strap at x = [expr {$column / double($dbu)}] um"

# tracks: Metal2 and Metal4 on the site's centre lines, where the cells' pins lie
make_tracks Metal1 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.21 -y_pitch 0.42
make_tracks Metal2 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.21 -y_pitch 0.42
make_tracks Metal3 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.21 -y_pitch 0.42
make_tracks Metal4 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.21 -y_pitch 0.42
make_tracks Metal5 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.21 -y_pitch 0.42

# signal pins on the die's sides, each pair on neighbouring tracks
foreach pin $signal_pins {
    lassign $pin name layer_name x y
    place_pin -pin_name $name -layer $layer_name -location [list $x $y] -pin_size $signal_pin_size_um -force_to_die_boundary
}

# routing of the differential nets
set_routing_layers -signal $signal_layers
global_route -verbose
detailed_route -output_drc $output/route_drc.rpt -droute_end_iter 64 -verbose 0
set violations [detailed_route_num_drvs]
if {$violations != 0} {
    fail "detailed_route left $violations violations ($output/route_drc.rpt)"
}

write_db $output/rift_tx.odb
write_def $output/rift_tx.def
write_verilog $output/rift_tx.v
puts "block flow: wrote $output/rift_tx.odb"
