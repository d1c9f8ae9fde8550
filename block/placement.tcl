# rows from the bottom: the row's orientation, then its cells from the left,
# each named alone or with "flipped" when it is mirrored about its vertical
# axis. The second row is mirrored about x, so the two rows share the VCC rail.
set rows {
    {R0 clock_input bias stage_0 {stage_1 flipped}}
    {MX output_buffer {stage_3 flipped} stage_2}
}
set core_left_um 4.80
set die_width_um 146.40

# supply straps on TopMetal2: net, row boundary of the rail, half width in um
set straps {
    {VEE 0 8.0}
    {VCC 1 8.0}
    {VEE 2 8.0}
}
set strap_pin_um 2.0

# Layout Rules TV2.a, TV2.c and TV2.d; TV1.a; TM1.a and TM1.b
set topvia2_um 0.90
set topvia2_enclosure_um 0.50
set topvia1_um 0.42
set vb_strap_um 1.64
set vb_pad_um 1.64
set topmetal1_space_um 1.64

# differential pins on the left side, every other Metal3 track
set signal_pins {
    {CK Metal3 0 29.61}
    {CKN Metal3 0 30.45}
    {D Metal3 0 20.37}
    {DN Metal3 0 21.21}
    {TX Metal3 0 54.39}
    {TXN Metal3 0 55.23}
}
set signal_pin_size_um {0.60 0.20}
set signal_layers Metal2-Metal4
