rift-check decks
================

rift-check reads a cell's GDS, its hand-written schematic and its declaration,
recognises the kit's devices in the layout, names each of them after the
schematic, and runs the decks on the named devices. Decks (a) symmetry,
(b) current and (d) tap ring are built. Deck (c) bias isolation is not built
yet, and asking for it is an error.

Running a check
---------------

``make`` runs every deck on every built cell. A single cell is checked with::

   bin/rift-check build/gds/rift_cmlbuf.gds --cell rift_cmlbuf \
       --op build/operating/rift_cmlbuf/A0.raw build/operating/rift_cmlbuf/A1.raw

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Option
     - Meaning
   * - ``GDS``
     - layout to check; the cell is flattened before recognition
   * - ``--cell CELL``
     - cell to check, also the name of the schematic's subcircuit
   * - ``--rules DIR``
     - rules folder holding ``template.toml``, ``decks.toml`` and ``cells/``
       (default ``rules``)
   * - ``--declaration FILE``
     - the cell's declaration (default ``DIR/cells/CELL.toml``)
   * - ``--schematic FILE``
     - schematic netlist (default the declaration's ``schematic``)
   * - ``--deck a,b,d``
     - decks to run (default every built deck)
   * - ``--op RAW ...``
     - ngspice operating points of the cell, one raw file each, for deck (b);
       the file name without its suffix names the point
   * - ``--report DIR``
     - folder for the report (default ``build/rift-check/CELL``)
   * - ``--layer-map FILE``
     - KLayout layer properties (default the kit's ``sg13g2.lyp`` under
       ``$PDK_ROOT``)

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Exit code
     - Meaning
   * - 0
     - every deck ran and found nothing
   * - 1
     - at least one violation
   * - 2
     - the check could not run: a missing or unreadable file, an unknown
       layer or cell, a device that cannot be recognised or mapped, a
       declaration that names nothing, or a crash

Device recognition
------------------

Layers are taken by their kit names from the kit's layer properties, and a
layer of the cell that the kit does not name stops the check. The devices are
recognised with klayout.db's LayoutToNetlist and extractors of the project's
own.

.. list-table::
   :header-rows: 1
   :widths: 15 45 40

   * - Device
     - Recognised as
     - Terminals
   * - npn13G2
     - one TRANS rectangle holding Nx emitter windows of exactly 0.07 x 0.90 um
     - collector Activ, base under nSD block, emitter windows
   * - rppd
     - PolyRes and EXTBlock with pSD and SalBlock, without nSD, touching
       GatPoly heads on two opposite edges
     - the two heads
   * - rsil
     - PolyRes, EXTBlock and RES without pSD, SalBlock or nSD, with two heads
     - the two heads
   * - ptap
     - Activ and pSD outside TRANS and NWell, kept as a region
     - none

The substrate is not a conductor in this extraction, so a ring reaches a net
only through its contacts and metal. Layout devices are then mapped to the
schematic's devices with klayout.db's NetlistComparer. The comparison pairs
devices by their connections alone and ignores sizes, so that the decks see
every size difference themselves. Nets that carry the same name in both
netlists anchor it, which a mirror-symmetric cell needs. A device left
unpaired on either side is an error. A layout that does not match its
schematic is noted in the report, because LVS belongs to ``signoff``.

Devices whose connections do not tell them apart, such as resistors on nets
that no label names, are named by an arbitrary choice of the comparison. The
report then notes the nets where the choice was made. A pair named that way
may be judged against the wrong partner, so every net of a matched pair
should carry a label or reach one through a device.

Declarations
------------

``rules/cells/CELL.toml`` names the schematic, the port nets and the matched
pairs::

   schematic = "../../cells/rift_cmlbuf/rift_cmlbuf.spice"

   [ports]
   ground = ["VEE"]
   bias = ["VB"]

   [[pair]]
   devices = ["XQ3A", "XQ3B"]
   symmetry = "mirror"
   axis = "vertical"
   at = 19.44

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Key
     - Meaning
   * - ``schematic``
     - path of the schematic, relative to the declaration
   * - ``ports.inputs``, ``outputs``, ``power``, ``ground``, ``bias``,
       ``bias_outputs``
     - port nets by kind; each must be a port of the schematic and a
       labelled net of the layout, and deck (d) needs ``ground``. A bias
       cell declares the rail that it drives under ``bias_outputs``, which
       the LEF writer marks as an analog output.
   * - ``pair.devices``
     - two schematic device names; a device may be in one pair only
   * - ``pair.symmetry``
     - ``mirror`` or ``translation`` (a stacked or repeated pair)
   * - ``pair.axis``
     - for a mirror, ``vertical`` (the axis is x = ``at``) or ``horizontal``
       (y = ``at``)
   * - ``pair.at``
     - axis position in um; without it the axis runs midway between the two
       outlines. It must map the 5 nm grid onto itself.
   * - ``unpaired.devices``, ``unpaired.reason``
     - devices that look matched to SYM.d but are not, with the reason
   * - ``logic``
     - ``false`` for a cell with no logic (a bias cell, a termination);
       default ``true``
   * - ``pin_current.pin``, ``current``, ``driver``
     - for a cell with no logic, the current into the cell at a pin in mA
       (negative where the cell drives current out), and the driver model
       and run it was taken from, as the largest over all corners

An unknown key, a pair that names a device the schematic does not hold, and
a port that the layout does not label are errors.

Deck (a), symmetry
------------------

.. list-table::
   :header-rows: 1
   :widths: 10 60 30

   * - Rule
     - Check
     - Limit and source
   * - SYM.a
     - both devices of a pair are of the same kind with the same Nx, or the
       same w and l
     - exact, declared pairs
   * - SYM.b
     - both devices have the same orientation, and a mirror is allowed only
       about an axis of the device's own symmetry
     - exact, declared pairs
   * - SYM.c
     - merged shapes on every mask layer within the halo of the first device,
       carried over by the declared symmetry, equal the shapes within the
       halo of the second
     - halo 1.00 um, exact on the 5 nm grid (``rules/decks.toml``)
   * - SYM.d
     - devices of the same kind and size that share an emitter net (HBTs) or
       a terminal net (resistors) are declared, as a pair or as unpaired
     - declarations

An HBT's orientation is the direction from its base bar to its collector bar.
The pre-defined npn13G2 is symmetric only about the axis along that direction,
so a pair mirrored about a vertical axis must have vertical HBTs, and a
stacked pair must be declared as a translation. A resistor is symmetric about
both of its axes, and only the direction of its body counts.

The outline of an HBT is its TRANS box grown by 0.90 um, where the pSD of the
kit's own substrate tie ends. The outline of a resistor is the box of its
EXTBlock. The window is the first device's outline grown by the halo, and
every layer's merged shapes are clipped to it before they are carried over
and compared, so a rail that crosses the window is compared only inside it.
For a translation the partner's outline, and the place that the translation
carries onto the first device, are cut out of the window, because a stacked
pair has no counterpart for them. Text, pin and boundary layers are left out.
SYM.c also fails when the second device's outline is not the image of the
first's, which catches a partner placed off the axis even where nothing else
lies in its window.

SYM.d catches a pair that was never declared. It looks only at devices that
are in no declaration, so a cell with several identical pull-downs on VEE
declares its real pairs and lists the rest as unpaired.

Deck (b), current
-----------------

Deck (b) judges the current in every metal strip, cut and device of a cell
at the cell's operating points. The ratings of the SG13G2 Process
Specification (section 2.15) hold for 11 years at 105 C, so the operating
points are taken at the em corner of ``rules/current.toml``: bcs models,
105 C and VCC = 3.78 V.

Operating points
~~~~~~~~~~~~~~~~

``make operating`` runs ``python -m char.operating --cell CELL`` for every
cell. It runs an ngspice ``.op`` on the netlist that ``signoff extract``
writes, with the drive that ``signoff/rift.toml`` states for the cell
(levels, bias and fixture) and the outputs open, once for every legal input
vector and, for a cell that stores, once for every stored state. The points
are named after the true inputs (``A0``, ``A1``) and the state (``A1_Q0``),
and each is written as ``build/operating/CELL/POINT.raw``. Every point is
needed, because the idle half of a switch carries almost nothing in one point
and the full tail current in the next.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Cell
     - Points
   * - logic cell
     - every combination of the free inputs of its ``[[cell]]`` in
       ``char/library.toml``, complements set opposite
   * - storing cell
     - each of those for every entry of ``states`` in its ``[[cell]]``
       (for example ``states = [{ Q = 1 }, { Q = 0 }]``), set by ``.nodeset``
       at the output levels and checked after the run
   * - cell with no logic
     - one point, ``dc``, with a current source at every pin that carries a
       declared ``pin_current``

The runner names each extracted device after the schematic and puts each
resistor's nodes in the schematic's order, in ``build/operating/CELL/CELL.spice``,
so that the raw files carry schematic names. The cell is the instance
``XDUT``. The deck reads each HBT's ``[ic]``, ``[ib]`` and ``[ie]`` and each
resistor's ``flow(b_re1)`` and ``flow(b_re2)``, the currents into its first
and second node, with spicelib. A run that fails, that does not converge or
that loses its stored state leaves no raw file.

Network and solution
~~~~~~~~~~~~~~~~~~~~

Each net that carries device current gets a resistor network from
klayout.pex's RNetExtractor, by square counting, over GatPoly wiring, Metal1
to TopMetal2 and the cuts between them, with the typical sheet and cut
resistances of ``rules/current.toml``. A node is placed at every joint between
the convex parts of a conductor, so that each strip element lies inside one
part. Each device terminal's current enters on Metal1 at the terminal's
contacts (the collector and base contacts and the emitter windows of an
npn13G2, the head contacts of a resistor), shared among them by area. Each
contact and pin is cut into pieces of at most 0.25 um, so that the current of
a contact bar or an emitter window enters all along it and reaches the cuts
beneath it without running along the pad. Current leaves the net through the
cell's own pins. On a supply net it leaves only
through the strap landings on TopMetal1, joined as one node, because a block
straps every landing and no current passes along the rails from cell to
cell. The networks are solved with scipy for all points at once, and every
element keeps its largest current and the point that set it.

The width of a strip element is the narrowest cross-section of its conductor
across the element's direction, sampled at five points between its nodes.
Contacts inside a device (in TRANS, or on a resistor head) belong to the
device and are judged by its rating. A contact outside a device joins GatPoly
wiring to Metal1.

A net whose device currents do not add up to zero, where no pin lets current
out, stops the check, because the operating point then belongs to another
netlist. So does a pin current of a cell with no logic that differs from its
declaration. The tolerance is 1 uA plus 0.1 % of the largest current on the
net (``balance`` in ``rules/current.toml``).

Rules
~~~~~

.. list-table::
   :header-rows: 1
   :widths: 12 58 30

   * - Rule
     - Check
     - Limit and source
   * - CUR.m1
     - Metal1 strip
     - 0.36 mA up to 0.36 um wide, 1 mA per um above (section 2.15)
   * - CUR.m2 to CUR.m5
     - Metal2 to Metal5 strip
     - 0.6 mA up to 0.30 um wide, 2 mA per um above (section 2.15)
   * - CUR.tm1, CUR.tm2
     - TopMetal1 and TopMetal2 strip
     - 15 and 16 mA per um (section 2.15)
   * - CUR.cnt
     - square contact outside a device
     - 0.3 mA (section 2.15)
   * - CUR.v1 to CUR.v4, CUR.tv1, CUR.tv2
     - each Via1 to Via4, TopVia1 and TopVia2 cut
     - 0.4, 1.4 and 10 mA (section 2.15)
   * - CUR.bar
     - contact bar outside a device
     - 0.3 mA for each 0.16 um contact that fits along it at 0.18 um space,
       the project's own assumption
   * - CUR.rppd
     - rppd body
     - 1.2 mA per um of width (section 2.8, IMRPPD)
   * - CUR.rsil
     - rsil, by its weaker head
     - its head contacts, each rated as a contact bar (section 2.7 leaves
       rsil to its contacts)
   * - CUR.npn
     - npn13G2 collector
     - 3.5 mA per emitter (section 3.1, NPN13G2_ICMAX)

The collector current density against j_CK is judged by the stress bench's
``density`` row over the transient at every corner (``doc/benches.rst``),
not by this deck.

Results
~~~~~~~

From ``make`` on the cells of this change (``build/rift-check/CELL.json``,
``figures.b``):

.. list-table::
   :header-rows: 1
   :widths: 16 14 70

   * - Cell
     - Largest
     - Where
   * - rift_cmlbuf
     - 0.69
     - CUR.m1, the Metal1 below the pull-down XR2A down to the VEE rail,
       1.36 mA in 1.96 um at A1, and below XR2B at A0
   * - rift_bias
     - 0.86
     - CUR.rppd, XRFEED carries 2.07 mA against 2.40 mA

The first run of the deck found two Via2 cuts of the OUT lane of rift_bias at
0.42 mA, because the whole reference current (0.84 mA) came down one column
of two cuts. The lane was widened from 0.60 to 0.70 um so that it holds two
columns, and those cuts now carry 0.21 mA.

The solver was compared with hand calculations at two places in rift_cmlbuf
at A1. The switch XQ3A draws 1.1707 mA of emitter current, and the Metal3
strip of net T from the tail landing to its riser carries exactly that by
Kirchhoff's current law; the solver gives 1.1707 mA. The collector diode XD2A
passes 1.3563 mA out of its emitter through eight Via1 cuts in two columns
beside the window, which shared evenly is 0.1695 mA a cut; the solver gives
0.1671 to 0.1711 mA. A unit test
puts 10 um Metal2 strips of 0.5 and 1.0 um in parallel between two bars 4 um
wide; they share 3 mA as their conductances give, 1.000 and 2.000 mA, within
0.5 %.

Limits of the model
~~~~~~~~~~~~~~~~~~~

Square counting treats each convex part as a strip along its longer axis.
Where current crosses a pad sideways, the deck sees a current along the pad
and judges it against the pad's width across that axis. The emitter Metal1 of
the npn13G2 (0.70 x 1.555 um, with a Via1 column on each side of the window)
is judged as a 0.70 um strip along the window. With the window fed in pieces
about a quarter of the emitter current runs along it, so it reaches its limit
near 2.8 mA, 80 % of NPN13G2_ICMAX for Nx = 1, and its eight Via1 cuts reach
theirs at 3.2 mA. The sharing between parallel paths follows the parts too. Two
strips of 0.5 and 1.0 um between pads 2 um wide share 3 mA within 0.3 % of
their conductance ratio where they join the pads halfway up their edge, but
the narrow one takes 16 % less than its share where it runs flush with the
pads' bottom edge, because the decomposition then lays the pads' edge into
its part. Elements whose nodes sit side by side in a
part, with no run of strip between them, are not judged. GatPoly wiring has
no rating in the specification and is solved but not judged. Substrate
currents, tens of pA, are not injected. The resistances are typical values at
25 C, and a common temperature factor leaves the sharing unchanged.

Deck (d), tap ring
------------------

.. list-table::
   :header-rows: 1
   :widths: 10 60 30

   * - Rule
     - Check
     - Limit and source
   * - RING.a
     - every HBT's TRANS lies inside a hole of a closed band of Activ, pSD
       and Metal1; the kit's uncontacted tie alone does not count; of
       several rings around an HBT the one with the smallest hole is judged
     - template
   * - RING.b
     - the band is at least the minimum width all round the hole, measured
       outward from the hole's edge
     - 0.50 um, ``tap_ring.min_width``
   * - RING.c
     - no point of the hole lies farther than the limit from TRANS, or from
       the TRANS of a declared partner inside the same ring, measured square
     - 1.50 um, ``tap_ring.max_distance``
   * - RING.d
     - every point of the band's inner 0.50 um lies within the limit of a
       contact in the band, measured square, so contacts may be at most
       1.00 um apart along the ring
     - 0.50 um, ``tap_ring.max_contact_distance``
   * - RING.e
     - the band's Metal1 is on the declared ground net
     - template

A matched pair may share one ring. Its two HBTs then lie in the same hole,
which may reach 1.50 um beyond either of them, so the two TRANS boxes may be
at most 3.00 um apart. A third HBT in the same hole is measured on its own.

Reading the report
------------------

Every run writes three files to the report folder and prints the summary.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - File
     - Contents
   * - ``CELL.txt``
     - the summary: devices mapped, each deck's count and violations, and
       the result; deck (b) adds its largest ratio of current to limit, where
       it sits and at which point
   * - ``CELL.json``
     - the same with the rule texts, every device's schematic name, layout
       size and outline, each violation with its devices, and deck (b)'s
       figures
   * - ``CELL.lyrdb``
     - KLayout report database with one category per rule and one item per
       violation, whose markers lie on the differing shapes, the uncovered
       parts of a ring or the device outline

The markers open in KLayout's marker browser over the layout::

   klayout build/gds/rift_cmlbuf.gds -m build/rift-check/rift_cmlbuf.lyrdb

A SYM.c item marks each difference twice, at the first device and at its
image under the symmetry, and its message lists the layers that differ and
their total area.

Cases and planted faults
------------------------

``tests/cases/`` holds the generator of small layouts that sit just inside
and just past each limit of decks (a), (b) and (d), with their schematics,
declarations and, for deck (b), their operating points. ``make test`` draws
and checks them. A case that a deck gets wrong is printed as a miss and does
not stop the run. Missing, garbled and truncated raw files, an operating point
that did not converge and undeclared pin currents are unit tests
(``tests/test_current.py``, ``tests/test_rift_check.py``).

Three faults are planted in a copy of the project by ``signoff``, and each
must make ``make check`` fail with its message.

.. list-table::
   :header-rows: 1
   :widths: 30 50 20

   * - Patch
     - Fault
     - Caught by
   * - ``tests/faults/pair_nx.patch``
     - XQ2B of rift_cmlbuf drawn and netlisted with Nx = 1 against Nx = 2
       in XQ2A
     - SYM.a
   * - ``tests/faults/ring_gap.patch``
     - the tail source XQT of rift_cmlbuf left with only the kit's own tie
     - RING.a
   * - ``tests/faults/buffer_tail_strip.patch``
     - the Metal3 strips of rift_cmlbuf's net T from the tail landing up to
       the switch emitters drawn 0.30 um wide; each carries 1.17 mA against
       0.6 mA in the point where its switch conducts
     - CUR.m3

Limitations
-----------

Only the npn13G2 with its 0.07 x 0.90 um emitter is recognised, and resistors
must be straight. A bent or serpentine resistor stops the check. Deck (a)
compares geometry only within the halo, so wiring that differs between the
halves farther out is not seen. Deck (d) judges the ring by its Metal1 net
and does not follow a tie through diffusion.
