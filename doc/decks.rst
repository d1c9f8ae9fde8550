rift-check decks
================

rift-check reads a layout's GDS, its hand-written schematic and its
declaration, recognises the kit's devices in the layout, names each of them
after the schematic, and runs the decks on the named devices. The layout is a
cell, a row of cells or a routed block such as rift_tx. Decks (a) symmetry,
(b) current and (d) tap ring are built. Deck (c) bias isolation is not built
yet, and asking for it is an error.

Running a check
---------------

``make`` runs every deck on every built cell and on the block rift_tx. A single
cell is checked with::

   bin/rift-check build/gds/rift_cmlbuf.gds --cell rift_cmlbuf \
       --op build/operating/rift_cmlbuf/A0.raw build/operating/rift_cmlbuf/A1.raw

and the block with::

   bin/rift-check build/block/rift_tx.gds --cell rift_tx \
       --op build/operating/rift_tx/*.raw

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Option
     - Meaning
   * - ``GDS``
     - layout to check, read with its hierarchy
   * - ``--cell CELL``
     - cell or block to check, also the name of the schematic's subcircuit
   * - ``--rules DIR``
     - rules folder holding ``template.toml``, ``decks.toml`` and ``cells/``
       (default ``rules``)
   * - ``--declaration FILE``
     - the declaration (default ``DIR/cells/CELL.toml``, or
       ``DIR/blocks/CELL.toml`` where the former does not exist)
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
own. The extraction follows the layout's hierarchy, so a cell placed many
times is extracted once, and the netlist is then flattened into the top
circuit. Only labels of the top cell name its nets. A label inside a placed
cell names that cell's own net, which in a block is joined to a net of the
block only through the block's own labels. A placed cell that touches nothing
of its parent keeps its devices.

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

A declared supply (``ports.power`` and ``ports.ground``) may lie in pieces
that meet only outside the layout. rift_tx is such a block: its two rows share
the VCC rail, and its two VEE rails meet only through the substrate and at
the block's two VEE pins. The pieces of such a net that carry its name in the
top cell are one net, provided that every label of the name marks a pin (a
pin shape under the label on the same metal). A label that marks no pin stops
the check, because only pins are joined by the level above. The report notes
every net joined this way.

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

A block's declaration, ``rules/blocks/BLOCK.toml``, names its schematic and
its own ports, and a ``[cells]`` table that gives the declaration that every
instance of each cell takes::

   schematic = "../../build/block/rift_tx.spice"

   [ports]
   power = ["VCC"]
   ground = ["VEE"]

   [cells]
   rift_cmlbuf = "../cells/rift_cmlbuf.toml"
   rift_bias = "../cells/rift_bias.toml"

The schematic's top subcircuit calls the cells' subcircuits, defined in the
same file or by ``.include``. It is flattened, and each device is named by its
instance path, the instance's name without its X and a dot before the device
(``STAGE_0.XQ1A``), as is each net inside an instance (``STAGE_0.T``). A
subcircuit that is called but not given, one that holds no device and calls
nothing, and a loop of calls are errors with their own messages.

Each instance of a declared cell takes the cell's pairs and unpaired devices
under its path, and its ground nets join the block's. The pair's axis is
carried into the block by the transformation of the placed cell that holds
the instance's devices, so a quarter turn makes a vertical axis horizontal.
An instance whose devices no placed cell of its name holds is an error, and
so is a cell declaration with a ``[cells]`` table of its own. A block may
declare pairs of its own in block coordinates.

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
       halo of the second; on a block, the block's own wiring above Metal1
       and Via1 is left to SYM.e
     - halo 1.00 um, exact on the 5 nm grid (``rules/decks.toml``)
   * - SYM.d
     - devices of the same kind and size in one instance that share an
       emitter net (HBTs) or a terminal net (resistors) are declared, as a
       pair or as unpaired
     - declarations
   * - SYM.e
     - on a block, the block's own wiring on Metal2 to TopMetal2 and Via2 to
       TopVia2 within a pair's halo, where it is uneven under the pair's
       symmetry; reported with its layers and area, never a violation
     - none; row ``plan:block:wiring_coupling`` of ``signoff/pending``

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
declares its real pairs and lists the rest as unpaired. Devices of different
instances are never grouped, so the tail resistors of two rift_cmlbuf on the
shared VEE are not taken for an undeclared pair.

On a block, the placed layout of a pair is the shapes of the cells that the
block's ``[cells]`` table names, with their subcells. Every other shape is
the block's own: the top cell's wires, pins and straps, and the cells that
its router and flow place for vias. SYM.c compares the placed layout on every
mask layer and the block's own shapes on the layers up to Metal1 and Via1,
so a neighbour's shape in a halo fails, which is what the template's side
margin guards against, and so does block wiring on Metal1. The block's own
wiring above Metal1 that lies unevenly in a halo is reported as SYM.e and
does not fail the block. The cells are packed so that the halos of their
pairs cover the cell from y = 1.3 um to 40.2 um nearly everywhere, and the
pins A, AN, Y and YN sit at the centre line inside the halos of the collector
diode pairs, so every crossing that the template allows passes through a
halo and a router reaches each pin from one side. Clear of all halos a row
keeps only a band of 2.16 um on Metal2 and Metal3 below the VCC rail and
6.46 um on Metal4 and Metal5 over the rails, and no vertical crossing of a
row avoids them. In rift_tx 20 pairs carry
such wiring (``make``, ``build/rift-check/rift_tx.txt``). Wiring above Metal1
couples capacitively to one half of a pair, a dynamic effect that no deck
judges. Its limit, the difference in extracted capacitance between the two
halves of each reported pair, is not built and stands in ``signoff/pending``.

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

   * - Design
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
   * - block
     - every combination of the free inputs of its ``[[block]]`` in
       ``char/library.toml``, complements set opposite, so ``CK0_D0`` to
       ``CK1_D1`` for rift_tx. A block takes no states yet.

The runner names each extracted device after the schematic and puts each
resistor's nodes in the schematic's order, in ``build/operating/CELL/CELL.spice``,
so that the raw files carry schematic names. The cell is the instance
``XDUT``. The deck reads each HBT's ``[ic]``, ``[ib]`` and ``[ie]`` and each
resistor's ``flow(b_re1)`` and ``flow(b_re2)``, the currents into its first
and second node, with spicelib. A run that fails, that does not converge or
that loses its stored state leaves no raw file.

A block is run with ``python -m char.operating --block BLOCK``, at the same
corner and with the same checks as a cell. ``make check`` runs it for rift_tx
after the cells' own runs. The runner takes the block's ports and the X line
of each instance from the block schematic that ``rules/blocks/BLOCK.toml``
names, and each cell from the renamed netlist of the cell's own run,
``build/operating/CELL/CELL.spice``. A missing netlist
stops the run with the make target that writes it. The block is the instance
``XDUT``, with VCC at the corner's vdd, VEE at 0 and the outputs open. VB
stays an internal net driven by the block's rift_bias, so no pin current is
applied. Each input of the ``[[block]]`` entry takes the levels of a cell pin
that it drives, named as ``CELL.PIN`` (``rift_cmlbuf.A``) from
``signoff/rift.toml``, and the runner refuses an input that does not drive
the pin named. A device inside an instance is read under its instance path,
for example ``i(@q.xdut.xstage_0.xq1a.qnpn13g2[ic])``.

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
cell's own pins. On a supply net of a cell it leaves only
through the strap landings on TopMetal1, joined as one node, because a block
straps every landing and no current passes along the rails from cell to
cell. On a supply net of a block it leaves through the block's own pins,
which are the ends of its straps, so the straps, TopVia2 and every cell's
landings, rails and strips carry their share of the block's current. The
networks are solved with scipy for all points at once, and every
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
       and Metal1, and the hole grown by 1.00 um (the minimum width and the
       contact distance below) lies within the search reach of TRANS; the
       kit's uncontacted tie alone does not count; of several rings around
       an HBT the one with the smallest hole is judged
     - template; reach 10.00 um, ``tap_ring.search`` in
       ``rules/decks.toml``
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
     - the band's Metal1 is on the declared ground net, or in a block on the
       net that an instance's declared ground joins
     - template

A matched pair may share one ring. Its two HBTs then lie in the same hole,
which may reach 1.50 um beyond either of them, so the two TRANS boxes may be
at most 3.00 um apart. A third HBT in the same hole is measured on its own.

The deck reads the layout only in a box around each HBT, the bounding box of
its TRANS and of its declared partners' TRANS grown first by a quarter of the
reach, then by half, then by the whole reach, until a ring closes whose hole,
grown by 1.00 um, lies inside the box. Every check of the ring reads the band
and its contacts no farther out than that, so the ring found in a smaller
box is the one that the whole reach would find. A ring that reaches farther
than 10.00 um is not seen, and the HBT fails RING.a; its hole then lies more
than 1.50 um from TRANS, so it would fail RING.c all the same. The corpus
cases ``ring_reach_10000_left`` and ``_right`` put the grown hole at the
reach (RING.c) and ``ring_reach_10005_left`` and ``_right`` 5 nm past it
(RING.a).

Reading the report
------------------

Every run writes three files to the report folder and prints the summary.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - File
     - Contents
   * - ``CELL.txt``
     - the summary: devices mapped, each deck's count and violations, the
       notes, each reported SYM.e line and the result; deck (b) adds its
       largest ratio of current to limit, where it sits and at which point
   * - ``CELL.json``
     - the same with the rule texts, every device's schematic name, layout
       size and outline, each violation with its devices, the reported
       entries under ``reported``, and deck (b)'s figures
   * - ``CELL.lyrdb``
     - KLayout report database with one category per rule and one item per
       violation or reported entry, whose markers lie on the differing
       shapes, the uncovered parts of a ring or the device outline

Devices of a block are named by their instance path, and every marker lies
in the top cell's coordinates, so the marker browser shows them on the
block::

   klayout build/gds/rift_cmlbuf.gds -m build/rift-check/rift_cmlbuf.lyrdb
   klayout build/block/rift_tx.gds -m build/rift-check/rift_tx.lyrdb

A SYM.c item marks each difference twice, at the first device and at its
image under the symmetry, and its message lists the layers that differ and
their total area.

Locality and placed cells
-------------------------

Each deck reads only a device's own neighbourhood, so its time grows with the
number of devices. Deck (a) reads each layer in the two windows of a pair,
and deck (d) in the search box of an HBT, through the layout's spatial index.
Where one placed cell alone holds such a window or box on the deck's layers,
with no shape of the top cell or of another placed cell there, the layout
there is the cell's own. The comparison or the ring is then judged once in
that cell and carried to every such placement. A placement that is
magnified, skewed or part of an array is judged on its own. On a row of 64
rift_cmlbuf, decks (a) and (d) judge 576 pairs and 832 HBTs by reading each
cell's interior once and the cells' edges in place (``make bench``, section
Rows below).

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

Rows
----

A row is a layout whose top cell places library cells side by side as
instances, with a schematic whose top subcircuit calls the cells'
subcircuits. ``python -m layout.row`` lays one from the cells' GDS::

   python -m layout.row row3 --gds build/gds/rift_cmlbuf.gds build/gds/rift_bias.gds \
       --cells rift_cmlbuf:R0 rift_cmlbuf:MY rift_bias:R0 --output build/rows/row3

The cells go from x = 0 in the order given, each abutted on its PR boundary
(189/4). A boundary must be one rectangle of the cell height and a whole
number of sites wide, and a cell without one is refused. MY mirrors a cell
about its own vertical axis, so every cell stays on the 0.48 um site grid.
The instances are named slot_0, slot_1 and so on from the left, and the
cells are not flattened. Each cell's declaration, ``rules/cells/CELL.toml``
unless ``--declaration CELL=FILE`` names another, must declare exactly the
ports of its subcircuit, and it tells the signals from the rails.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Port kind
     - Net of the row
     - Label in the top cell
   * - ``inputs``, ``outputs``
     - one per instance, named after the slot and the port (``SLOT_0_A``)
     - at each label of the port in the cell, on the same text layer
   * - ``power``, ``ground``, ``bias``, ``bias_outputs``
     - one along the row, under the port's name
     - once, at the first instance's label of the port on the lowest metal

Under every label it places the builder copies the cell's pin shapes that
the label marks, so each port of the row is a pin, and a cell label that
marks no pin stops the builder.

The builder writes three files into the output folder.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - File
     - Contents
   * - ``ROW.gds``
     - the top cell with the instances and the labels above
   * - ``ROW.spice``
     - a title line, each cell's subcircuit copied from its schematic, and
       ``.subckt ROW`` with a port for every labelled net and one call
       ``Xslot_N`` per instance
   * - ``ROW.toml``
     - the row's declaration: its schematic, its ports by the kinds above,
       where a bias rail that one of the cells drives is a bias output, and
       a ``[cells]`` table with each cell's declaration. A declaration inside
       the parent folder of the row is named relative to the row, any other
       by its absolute path.

A missing file, an unknown flip, a cell that no given GDS holds or that two
hold, a declaration that differs from the subcircuit's ports and a port
without a label stop the builder with exit code 2, and nothing is written.
The row is then checked like a cell, with ``--cell ROW --declaration
ROW.toml``.

The case corpus lays rift_cmlbuf and rift_bias from their own generators in
rows of two. Each cell stands beside itself and beside the other cell in
both orders, in the flips (R0, R0), (R0, MY) and (MY, R0). These put a right
side against a left side, a right side against a right side and a left side
against a left side, so that every side of each cell meets every side of
every cell. Each row is one case for deck (a) and one for deck (d), and every
one of them must be clean. In the must-fail case
``row_halo_pair_beside_bias``, the first cell is ``row_halo_pair``, a
template cell drawn for the case whose mirrored HBT pair has halos that
reach 0.50 um past both side edges, and rift_bias stands on its right. The
resistor layers and the Metal3 along the left edge of rift_bias fall into
the halo of XQB, so SYM.c must fail. Alone, ``row_halo_pair`` must pass
deck (a), so the failure comes from the neighbour. The template's side
margin keeps every halo inside its cell for this reason (Cell template,
section Edges).

Limitations
-----------

Only the npn13G2 with its 0.07 x 0.90 um emitter is recognised, and resistors
must be straight. A bent or serpentine resistor stops the check. Deck (a)
compares geometry only within the halo, so wiring that differs between the
halves farther out is not seen. On a block, the block's own wiring above
Metal1 over one half of a pair is reported and not judged. Deck (d) judges
the ring by its Metal1 net and does not follow a tie through diffusion. On a
block, deck (b) runs only the block's input vectors: a block with storing
cells is refused by the operating-point runner, because walking the states
of every latch is out of reach, and each cell's own run covers its states.
