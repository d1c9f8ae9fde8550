Design review
=============

The plan was reviewed before any design work by reviewers who saw only the
requirements and the plan. Each finding below is a failing case worked
through the plan, with the fix taken into the plan and the test or run that
covers it. A finding whose test or run does not exist yet is marked pending
and has a row in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A switch three V_BE below VCC behind two followers sees 2.05 V
       collector to emitter at cold_low with one collector diode, against a
       1.6 V limit.
     - high
     - A switch n V_BE below VCC gets n - 1 series collector diodes, so the
       rift_cmlbuf switch gets two.
     - stress bench row ``vce`` at all five corners; with one collector
       diode fewer the bench stopped on ngspice's vce_max check at 2.00 V at
       cold_low (``doc/benches.rst``)
   * - R2
     - A transistor current source under a follower exceeds 1.6 V with one
       collector diode and is 0.52 V forward biased at cold_low with two.
     - high
     - Followers are pulled down by rppd resistors, and Nx and strips are
       sized for the higher current at hot corners.
     - stress bench rows ``vce`` and ``density``; deck (b) on every cell at
       the em corner, with the followers' currents at 105 C and 3.78 V
   * - R3
     - A reference fed from VCC, resistor contact heads and tail base
       currents move the swing out of the 180 to 220 mV band.
     - high
     - rift_bias uses a bandgap core, VB is driven by a follower, and R_C and
       R_ref are built from identical rppd unit segments at least 2 um wide.
     - ``swing`` and ``bias16`` benches at all five corners (rows
       ``swing``, ``bias16_swing``, ``bias16_tail``); CUR.rppd of deck (b)
       on every cell
   * - R4
     - A rail stack rated by adding layer ratings carries more than its
       Metal2 and Metal3 allow once Metal1 shares the current.
     - high
     - No continuous Metal1 rail, TopMetal1 strap landings in every cell,
       shared clock followers, and deck (b) currents at 105 C.
     - deck (b) on every cell, its supply current entering at the strap
       landings only (``make``, ``build/rift-check/CELL.json``)
   * - R5
     - Rating every cut at 0.3 mA fails the kit's own HBT ContBars at 1 mA.
     - high
     - Cuts inside a kit device are judged by the device ratings, and a
       ContBar outside a device by the square contacts that fit along it.
     - deck (b) cases ``npn_clean`` (a clean npn13G2 at 1 mA passes) and
       ``bar_jumper_835`` (a contact bar just past its rating, CUR.bar)
   * - R6
     - One operating point leaves the idle half of a switch nearly without
       current, so a narrowed strip on that side passes.
     - medium
     - An operating point for every legal input vector and stored state,
       keeping the largest current of each element.
     - deck (b) cases ``switch_left_narrow``, ``switch_right_narrow``,
       ``switch_right_narrow_left_point_only`` (passes with one point) and
       ``latch_q0_lead_narrow``; the planted fault ``buffer_tail_strip``,
       caught at A1 on one side and at A0 on the other
   * - R7
     - The tail's base-collector junction is 0.40 to 0.45 V forward at
       cold_low and 3.42 V.
     - medium
     - The headroom rule is a tail current loss of at most 2 % against
       VCC = 3.9 V, with no junction over 0.5 V forward.
     - stress bench rows ``tail_loss`` and ``vbc_forward`` at cold_low
   * - R8
     - A VEE drop along a row cuts the far tail current and its swing.
     - medium
     - Strap landings in every cell and a block rule of at most 2 mV VEE
       drop between a bias cell and its tails.
     - strap landings in every cell; ``slice`` bench, sixteen rift_cmlbuf
       cells on one rift_bias with their VEE spread by +/-2 mV (row
       ``slice_swing``)
   * - R9
     - The HBT's own uncontacted tie could pass deck (d) as a ring.
     - medium
     - A ring counts only when contacted and tied to VEE by metal.
     - deck (d) case with only the kit's tie (RING.a) and the planted
       fault ``ring_gap``
   * - R10
     - A stacked pair mirrored about a horizontal axis passes a mirror test
       while its collectors face opposite ways.
     - medium
     - Same orientation, mirrors only about an axis of the device's own
       symmetry, and the pair's symmetry declared.
     - deck (a) cases of a stacked pair, declared as a translation (passes)
       and mirrored about a horizontal axis (SYM.b)
   * - R11
     - A toggle rate defined at 90 % of 200 mV is undefined for a cell whose
       swing is just under 200 mV.
     - medium
     - The rate is taken at 90 % of the cell's own low-frequency swing at
       that corner.
     - toggle-rate bench ``benches/toggle.py`` at typ and slow (rows
       ``toggle_rate_typ`` and ``toggle_rate``)

Second review
-------------

A second reading of the plan against the SG13G2 Process Specification gave
three more cases. Each held for the plan as written.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - rift_term50 has no internal current path, so deck (b) sees 0 mA in
       every strip at every operating point, while in use a 200 mV swing
       across 50 ohm puts 4 mA through each pin. A Metal2 pin 0.30 um wide
       is rated 0.6 mA.
     - high
     - Deck (b) takes declared external pin currents from
       ``rules/cells/CELL.toml`` and fails on an undeclared current at a
       no-logic cell's pin. rift_term50's pins are at least 2.5 um wide.
     - declared pin currents in deck (b), with tests of a missing and a
       differing declaration (``tests/test_rift_check.py``) and rift_bias's
       VB; pending: rift_term50 (``plan:cell:rift_term50``)
   * - S2
     - A rift_bias stuck in its zero-current state holds a constant VB,
       which passes a row that asks only for VB to settle within 1 %. A
       weak start-up path can also start from the 10 us ramp alone and stay
       off with a slow one.
     - high
     - The start-up row judges a connected tail current against its
       intended value within 1 %, with 10 us and 10 ms supply ramps and
       with 1 and 16 tails, at every corner.
     - ``bias`` and ``bias16`` benches at all five corners (rows
       ``bias_start_fast``, ``bias_start_slow`` and their 16-tail rows)
   * - S3
     - j_CK is taken at V_CE = 0.8 V, but a conducting rift_cmlbuf switch
       sees only about 0.52 V at hot_high. ``benches/ft_sweep.sp`` (Nx = 1,
       wcs, 125 C) put the f_T peak at 1.81 mA with vce = 0.8 and at
       1.53 mA with vce = 0.518, so j_CK falls from 28.7 to 24.4 mA/um2 and
       the study overstates it by 15 %. No Nx of rift_cmlbuf changes.
     - medium
     - j_CK is taken for each HBT at the lowest V_CE at which it carries its
       full current, over all corners, in Nx_min and in the density row.
     - ``char/jck.py`` and its table ``rules/jck.toml``; the stress bench's
       ``density`` row, which takes j_CK at every sample's own V_CE (B4)

Amendments
----------

The cases above and the first simulations of rift_cmlbuf changed the plan in
five places: declared external pin currents for deck (b) and wider pins for
rift_term50 (A1), a start-up row judged on the tail current (A2), j_CK taken
at each HBT's lowest conducting V_CE (A3), a tail source of Nx = 2 (A4), and a
stated bias fixture for rift_cmlbuf until rift_bias exists (A5). A reviewer
who saw only the requirements, the plan and these amendments worked cases
through them with ngspice on the kit models and found the faults below. A3
and A5 held. The reviewer confirmed j_CK within 0.1 mA/um2 and added that it
falls steeply below 0.45 V, so the lowest V_CE must come from the transient.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A4
     - rift_bias feeds up to 16 tails from one reference diode. An Nx = 1
       tail on an Nx = 2 reference gave a swing of 157 to 173 mV at every
       corner, and the reverse 228 to 234 mV, outside 180 to 220 mV.
     - high
     - Every tail source on a VB net has the reference diode's Nx and
       degeneration. The template states both (``[tail_source]``), and each
       cell's schematic follows it.
     - LVS of each cell against its schematic, and
       ``tests/test_schematics.py`` for every tail and reference diode
   * - A2
     - A 1 % window on the tail current is tighter than the mirror's own
       error (-1.26 % at cold_low, +1.33 % at hot_high with the ideal
       fixture), so a bias that started correctly fails. Tails with their
       collectors at VCC break vce_max and push up to 2.7 mA of base
       current into VB.
     - high
     - Start-up is judged against the same circuit's operating point from
       a forced-on state (.nodeset) within 1 %. Accuracy is a separate DC
       row with its own band. Each tail is loaded by a copy of its cell's
       stack.
     - ``bias`` and ``bias16`` benches: start-up rows against the
       forced-on operating point, tail current rows of 0.85 to 1.15 mA, each
       tail a rift_cmlbuf
   * - A1a
     - An rsil head is rated only by its contacts (0.3 mA each), and contacts
       inside a device are exempt from deck (b). A 0.5 um rsil with about
       one contact would pass at 3.76 mA.
     - high
     - Deck (b) rates rsil heads as the square contacts that fit along the
       ContBar, a marked assumption of the project, so rift_term50's rsil
       is at least 4.72 um wide.
     - deck (b) cases ``rsil_1p79ma`` and ``rsil_1p82ma``; pending:
       rift_term50
       (``plan:cell:rift_term50``)
   * - A1b
     - Pins 2.5 um wide cannot keep the 0.96 um pair pitch, which needs at
       least 2.74 um (M2.e).
     - medium
     - rift_term50 states its own pin pitch.
     - pending: rift_term50
   * - A1c
     - The pin current flows on into the routed block, where a default
       0.20 um Metal2 wire is rated 0.6 mA.
     - medium
     - The LEF gives P and N a wider routing rule, and the routed nets are
       checked with the declared currents.
     - pending: rift_term50
   * - A1d
     - The largest rsil current comes at bcs and -40 C (5.89 mA), not at
       the em corner, because rsil's resistance rises with temperature.
     - low
     - The declared current comes from a stated driver model over all
       corners, and every pin of a no-logic cell carries a declaration
       (zero allowed).
     - a declaration on every pin of a cell with no logic
       (``tests/test_rift_check.py``); rift_bias declares VB from the five
       corners

Deck definitions
----------------

The plan's decks (a) and (d) were made exact before they were built: device
recognition and mapping, the declaration format, the outlines and windows of
deck (a), and the band, hole and contact rules of deck (d), with a new
template limit of 0.50 um from any point of a ring to a contact. A reviewer
who saw only the requirements, the plan and these definitions worked layouts
through them, partly with small klayout.db scripts on the kit's own cells,
and found the faults below. Recognition of the kit's devices, the HBT's
symmetry about its base-to-collector axis, the kit tie as a ring at its
0.50 um limit and the planted Nx and ring faults held.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - A pair mirrored about an axis away from the cell's centre line, with
       full-width rails in its window, fails SYM.c if whole shapes are
       compared rather than their parts inside the window.
     - medium
     - Shapes are clipped to the window before they are compared.
     - deck (a) case of a rail crossing both windows of an off-centre pair
   * - D2
     - In a stacked pair declared as a translation, the partner's outline
       lies in the first window and maps to empty space, so a clean pair
       closer than 2.80 um fails SYM.c.
     - medium
     - The partner's outline and the place carried onto the first device
       are cut out of the windows of a translation.
     - deck (a) case of a stacked pair 0.90 um apart (passes)
   * - D3
     - A base bar extended in Metal1 across an uncontacted kit tie inside an
       outer contacted ring makes a piece of ptap and Metal1 on the base net.
     - medium
     - Held as built: only the band polygon that encloses the HBT's hole is
       judged, so the piece is not part of any ring.
     - deck (d) case of that layout (passes)
   * - D4
     - An HBT in its own contacted tie and inside an outer guard ring lies in
       two holes, and the outer one fails RING.c.
     - low
     - The smallest hole that holds the TRANS box is judged.
     - deck (d) case with a guard ring; unit test of the choice in both
       orders
   * - D5
     - "The side facing a partner" is undefined for a diagonal partner and
       leaves the gap between partners unbounded.
     - low
     - The hole must lie within 1.50 um of the HBT's TRANS or of a declared
       partner's TRANS in the same ring, so partners are at most 3.00 um
       apart.
     - deck (d) cases of a shared ring at a 3.00 um and a 3.005 um gap
   * - D6
     - A matched pair left out of the declaration passes deck (a) unseen.
     - medium
     - SYM.d flags devices of the same kind and size on a shared emitter or
       terminal net that no declaration accounts for, and
       ``[[unpaired]]`` records the exceptions with a reason.
     - deck (a) cases of an undeclared, a declared and an unpaired pair

Bias cell and stress benches
----------------------------

Building rift_bias changed the plan in four places. The bias is a shunt
bandgap reference on a diode, whose output drives a reference resistor of five
load unit segments into the diode-connected tail copy, and VB is taken from
that diode without an emitter follower, because a follower needs one more
V_BE above the bandgap than 3.42 V leaves at cold_low (B1). Its own rows load
it with one and with sixteen rift_cmlbuf cells at every corner and judge the
tail current, the swing, start-up from 10 us and 10 ms supply ramps, and a
tail current change of at most 8 % from VCC = 3.42 V to 3.78 V (B2).
Sign-off lists the plan's five corners (B3). The density row takes j_CK at
every sample's own V_CE from the table of ``char/jck.py``, because j_CK does
not rise steadily with V_CE, and the V_CE, base-collector and tail-loss rows
are measured by the project's own stress bench (B4). A reviewer who saw only
the requirements, the plan, these amendments and the two schematics worked
cases through them with ngspice on the kit's models and found the faults
below. The reviewer found no second DC state (VCC swept up and down, the OUT
node swept from 0 V, three sets of initial conditions), a monotonic response
of the shunt regulator to a 0.3 V step on VCC with sixteen loads, a largest
V_CE of 1.31 V over the input-ramp stress and of 1.47 V in XQ3 during a 100 ps
power-up ramp at hot_high, and j_CK per area equal for Nx = 1, 2 and 4.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1a
     - The tail-loss row, with rift_bias on the same VCC, measures the bias
       cell's supply sensitivity as well as headroom: 6.22 % at cold_low
       against the 2 % limit, 1.12 % with the bias held at 3.42 V.
     - high
     - The stress bench feeds rift_bias from its own source at the corner's
       VCC and raises only the cells' VCC to 3.9 V. The supply row judges
       the bias cell's sensitivity.
     - ``benches/drive/rift_cmlbuf.sp``; stress bench row ``tail_loss``
   * - B1b
     - A tail-current band of 0.85 to 1.15 mA fails a correct cell: 1.151 mA
       at hot_high with a swing of 206.5 mV.
     - medium
     - The band is 0.85 to 1.20 mA, from the rppd sheet resistance of 235 to
       285 ohm/sq and the bandgap's spread, and the swing rows carry the
       accuracy.
     - rows ``bias_tail`` and ``bias16_tail``
   * - B1c
     - The budget of +/-3 % for the mirror and base currents breaks: with
       sixteen loads at slow the swing falls by 4.9 % to 184.6 mV, and the
       2 mV VEE rule takes about 1 % more.
     - medium
     - The band was centred 2 % higher (XR2 from 32 to 35 um), and the
       budget in ``doc/rift_bias.rst`` is stated from measured parts.
     - rows ``bias16_swing`` and ``slice_swing``
   * - B1d
     - A VB band of 0.80 to 1.20 V passes a bias whose tail lies anywhere
       from 0.011 to 2.89 mA, since 1 % of VB moves a tail by 4.4 to 5.7 %.
     - low
     - VB is only reported (a stretch row), and the tail and swing rows
       judge the bias.
     - rows ``bias_vb`` and ``bias16_vb`` (reported)
   * - B1e
     - The 1 % start-up rows compare the circuit with its own operating
       point, so a wrongly sized bias passes them, and the judged quantity is
       not named.
     - low
     - The tail current 10 us after each ramp is also judged against the
       absolute tail band, and the rows name the tail current as their
       quantity.
     - rows ``bias_tail``, ``bias_start_fast``, ``bias_start_slow`` and their
       16-tail rows
   * - B1f
     - The j_CK table starts at 0.30 V, and a clamped lookup would pass an
       HBT driven past its f_T peak in saturation (1.67 times at 0.20 V).
     - low
     - Held as built: the stress bench stops with an error on any sample
       outside the table that carries more than 1 % of its j_CK current.
     - ``tests/test_stress.py``
   * - B1g
     - The rift_cmlbuf schematic called its load a segment of a six-segment
       reference, where rift_bias has five.
     - low
     - Comment corrected.
     - ``cells/rift_cmlbuf/rift_cmlbuf.spice``

Row cells, the routed block and speed
-------------------------------------

Scratch runs on the first two cells showed them clean side by side but not in
rows that share a rail, with pins that a router reaches only through Metal2
exits, and a buffer that toggled at 19.9 GHz at typ because its input and
output routes crossed the cell. The plan's sections on the cell template,
rows and the routed block, and speed were amended: the site rift_cml, rows
in R0 and MY with MX rows sharing rails, a landing keep-out from the top and
bottom edges, a side margin that holds the halo of every paired device inside
the cell, pin access from Metal3, a crossing rule, the rift_tx block, and a
binding toggle row of 25 GHz at slow. The amendment was reviewed once from
the requirements and the amended plan alone. The review read the kit's
documents, ran the kit's DRC on a test layout and solved the rail and landing
resistances numerically, and found the faults below.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - A cell under its own MX copy puts 1.90 um wide Metal4 and Metal5
       landing pads 0.21 um apart over a 1.90 um run, against 0.24 um for
       wide metal (Mn.e), and Metal1 meets at 0.18 um against M1.e's
       0.22 um. A narrow neighbour wire at the same distance was also
       flagged by the kit's deck.
     - high
     - Every shape on Metal1 to Metal5 other than the rails keeps 0.12 um
       (Metal1 0.11 um) from the top and bottom edge, and TopMetal1 keeps
       0.82 um. Vias keep half their large-array space.
     - abutment check of ``signoff run signoff/rift.toml``, every pair of
       row cells in every flip; ``tests/test_conformance.py``, a shape just
       inside and just past each keep-out of each generator
   * - C2
     - Deck (b) feeds current in at the landings, which makes every landing
       one node, so the 2 mV VEE rule cannot be read from it. Inside one row
       a tail and the bias reference differ by 1.5 to 1.8 mV with typical
       vias and 3.2 to 3.7 mV with the largest, before strap drop.
     - high
     - One operating point at the em corner on the block's supply network,
       straps, TopVia2 and the largest via resistance included, with the
       current fed in at the block's pins.
     - ``block/drop.py``, judged by the spec row ``block_vee_drop`` at
       every corner through ``benches/vee_drop.py``, and at the em corner
       by ``make drop``; a hand calculation of one strap and one landing
       in ``tests/test_block.py``. The network stops at the landings, so
       the cells' own paths from landing to tail are not in the figure
       (doc/block.rst).
   * - C3
     - The PRBS7 loop with XOR feedback locks in the all-zero state, the
       cells have no reset, and the serializer's latch needs the inverted
       half-rate clock to keep 20 ps of margin at a 40 ps unit interval.
     - medium
     - An OR seed (rift_and2 with its pairs swapped) from a SEED input, the
       latch on the inverted half-rate clock, and a start-up bench from all
       zeros.
     - pending with the block: row ``plan:block:rift_tx``
   * - C4
     - With the keep-out only two TopVia1 cuts fit a landing (2.8 mA), so
       one landing per 20 um gives a 9 mA flip-flop under 60 um three
       landings of 3.0 mA each.
     - low
     - At least ceil(I_em / 2.5 mA) landings of each supply, and at least
       one per 20 um of width.
     - ``layout/frame.py`` counts the landings from each generator's supply
       current, ``tests/test_conformance.py`` tests the count on both sides
       of each limit, and deck (b) judges every TopVia1 at the em corner
       (``make check``)

Decks on rows and blocks
------------------------

Running the decks on rift_tx changed the plan's section on the decks. A row
or block is read with its hierarchy and its schematic flattened, each
instance takes its cell's declaration with the pair's axis carried by the
placement, the pieces of a declared supply are joined through their pins,
SYM.c on a block leaves the block's own wiring above Metal1 and Via1 to a
reported SYM.e, SYM.d groups devices only within one instance, deck (d)
seeks its ring within a reach of 10 um, and a verdict found once in a placed
cell is carried to every placement that nothing else reaches into. The
amendment was reviewed once from the requirements and the amended plan
alone. The review read the kit's Layout Rules, ran three small klayout.db
experiments (a SPICE netlist, a DEF import and a transformation) and found
the faults below.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - Joining the pieces of VEE by name makes the joint outside the block
       ideal, so a bias domain whose tails sit on both rows' VEE rails
       would pass the 2 mV drop rule however poor that joint is, and a
       piece cut off inside the block that still carries a VEE label would
       be joined as if it were a pin.
     - medium
     - Pieces are joined only where every label of the name marks a pin.
       A bias domain over more than one VEE piece is a matter of the drop
       measurement, which must take it as an error unless the block joins
       the rails inside.
     - ``tests/test_hierarchy.py`` (a label without a pin stops the check);
       the drop stays pending in row ``plan:block:vee_drop_path``
   * - H2
     - SYM.e sends block wiring over a pair to benches that do not exist,
       so the 20 pairs reported on rift_tx are judged nowhere.
     - medium
     - SYM.e stays a report, and its limit (the difference in extracted
       capacitance between the two halves of each reported pair) is
       pending.
     - row ``plan:block:wiring_coupling`` of ``signoff/pending``
   * - H3
     - The kit gives npn13G2, rppd and rsil as subcircuits, so a literal
       reading of the missing-subcircuit rule fails every device, and
       klayout.db accepts a call to an undefined subcircuit silently.
     - medium
     - The kit's devices are read as leaf devices that keep their
       parameters, and the project's reader refuses a call that no file
       gives, an empty subcircuit and a loop itself.
     - ``tests/test_hierarchy.py``, cases of a missing, an empty and a
       looping subcircuit, in a schematic and in a block
   * - H4
     - Deck (b) walks every stored state, which for the 17 latches of the
       full rift_tx is 2^17 operating points of the whole block.
     - medium
     - On a block deck (b) runs the block's input vectors only, and the
       runner refuses states for a block; each cell's own run covers its
       states, and a CML cell's supply current does not depend on them.
     - ``tests/test_operating.py`` (states refused for a block); deck (b)
       on rift_tx in ``make`` at four points
   * - H5
     - The router's vias come into the GDS as small cells, which would
       count as placed cells and fail SYM.c.
     - low
     - The placed layout is the cells that the block's declaration names,
       with their subcells; every other shape is the block's own.
     - ``tests/test_hierarchy.py``, a via cell in a halo is reported as
       SYM.e
   * - H6
     - A stacked pair's translation points the other way under MX or
       R180, and a magnified placement would take a verdict found at
       scale 1.
     - low
     - The symmetry of a translation is taken from the mapped devices'
       outlines, and verdicts are carried only to unmagnified orthogonal
       placements.
     - ``tests/test_hierarchy.py``, a stacked pair placed in R0, MX, R180
       and R90
   * - H7
     - The amendment leaves deck (c) on a block open.
     - low
     - Deck (c) is not built; its issue states the block's rules.
     - row ``plan:deck:isolation``
   * - H8
     - The plan compares every drawn layer, and Via1 fell between the
       layers judged and the layers reported.
     - low
     - Every layer but text, pin and boundary purposes is compared, which
       includes nSD.block and the nofill layers, and Via1 is judged with
       Metal1.
     - ``tests/test_hierarchy.py``, block Metal1 and Via1 in a halo fail
       SYM.c and Metal3 is reported
   * - H9
     - A union of two search boxes around partners far apart would never
       hold a legal shared ring.
     - low
     - The search box is the bounding box of the HBT's and its partners'
       TRANS, grown.
     - deck (d) cases ``ring_shared*`` of the corpus
   * - H10
     - A row without pins gives deck (b) nowhere to feed the supply.
     - low
     - Deck (b) runs on cells and blocks, whose operating points exist;
       the row builder puts a pin under every label it places.
     - ``tests/test_row.py``
   * - H11
     - SYM.d is not defined in the plan's table.
     - low
     - The deck manual defines it, limited to one instance.
     - ``doc/decks.rst``, deck (a)
   * - H12
     - The new rules had no cases.
     - low
     - Cases of the search reach just inside and past, a missing and a
       looping subcircuit, an instance without its placed cell, a via cell
       and block Metal1 in a halo, a neighbour in a halo of one placement
       in both orders, a joined label without a pin.
     - corpus cases ``ring_reach_*`` and ``row_*``; ``tests/test_hierarchy.py``
   * - H13
     - The band left free of halos was given as 2 um per row, where it is
       2.16 um on Metal2 and Metal3 and 6.46 um on Metal4 and Metal5 over
       the rails, and no vertical crossing of any row avoids the halos.
     - low
     - Stated so in the deck manual.
     - ``doc/decks.rst``, deck (a)

Checked by the review and not shown to fail: a pair with Nx off by one and a
ring gap inside a block, rings beyond the reach (which fail RING.c as well),
mirror pairs under R0, MX, MY and R180, a neighbour's shape in a halo, block
Metal1 over one device, the narrowed tail strip in a block, consistency with
the template's crossing rule, and SYM.d within one instance.
