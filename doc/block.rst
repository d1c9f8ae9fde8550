rift_tx, the routed block
=========================

rift_tx is the plan's 2:1 serializing transmitter slice. It grows with the
library, and today it holds the two cells that exist: a clock-input buffer,
a chain of buffers that stands for the data path, the output buffer and one
bias cell for all six tail sources. The cells that it still lacks
(rift_term50, rift_div2, the PRBS7 source, rift_latch and rift_mux2) and its
start-up bench are the pending row ``plan:block:rift_tx``.

rift_tx is built for the routed sign-off and has no rated data rate. Driven
on D and DN by one rift_cmlbuf and on CK and CKN by another, TX makes bit
errors with PRBS7 at 50 Gb/s at slow and at cold_low. Driven from ideal
sources at the same rate, it makes none at typ, slow or cold_low.

The block is placed by the project, strapped and routed with OpenROAD, and
written to GDS with KLayout. ``signoff run`` judges it by the kit's DRC and
LVS (the routed check), and the project adds a metal-only supply check and a
VEE drop measurement, which LVS cannot give.

.. image:: images/rift_tx.png
   :alt: the routed rift_tx, TopMetal2 straps across the rows

The picture is written by ``make picture`` (``block/picture.py``, KLayout's
layout view) from the GDS of ``make block``.

Netlist and ports
-----------------

``block/rift_tx.v`` is structural Verilog that no tool generates. The clock
buffer's outputs have no load until rift_div2 exists.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Meaning
   * - CK, CKN
     - input
     - clock pair, to ``clock_input``
   * - D, DN
     - input
     - data pair, to ``stage_0``. Their routes and the inputs of
       ``stage_0`` load a driver beyond the max_capacitance that the
       Liberty of rift_cmlbuf gives for Y and YN, so one rift_cmlbuf
       cannot drive them.
   * - TX, TXN
     - output
     - transmitted pair, from ``output_buffer``
   * - VCC, VEE
     - supply
     - TopMetal2 pins at both ends of every strap

Schematic
---------

The block's SPICE schematic is written from ``block/rift_tx.v`` by
``block/schematic.py`` and never from the layout::

   python -m block.schematic block/rift_tx.v --cells cells --output build/block/rift_tx.spice

It holds the subcircuit ``rift_tx`` with the module's ports in their Verilog
order and one call of each instance's cell, in the port order of the cell's
own schematic ``cells/CELL/CELL.spice``. The cell schematics are included by
paths relative to the written file, which is how klayout.db and ngspice
resolve them, so the file reads from any folder. A cell pin that an instance
leaves out is joined to the global net of the same name, as the global
connections of ``block/flow.tcl`` join it.

.. list-table::
   :header-rows: 1

   * - Global net
     - In the schematic
   * - VCC, VEE
     - ports of ``rift_tx``
   * - VB
     - internal net from ``bias`` to the tail source of every rift_cmlbuf

The reader takes one module with ANSI ports, single wires and cell instances
with named connections. Any other form, a pin that is no port of its cell, a
pin connected twice and a cell port that is neither connected nor a global
net stop it with the file and line. The file is read back with klayout.db
before it replaces the previous one, and rift-check reads it as the block's
schematic.

Rows and placement
------------------

``block/placement.tcl`` holds the placement, which ``block/flow.tcl`` applies
cell by cell. Both rows start 4.80 um from the die's left side, which leaves
room for the pins and their routes. The die is 146.40 um by 90.72 um.

.. list-table::
   :header-rows: 1

   * - Row
     - Orientation
     - Cells from the left, with their own orientation
   * - 0, y = 0 to 45.36 um
     - R0
     - ``clock_input`` (R0), ``bias`` (R0), ``stage_0`` (R0), ``stage_1`` (MY)
   * - 1, y = 45.36 to 90.72 um
     - MX
     - ``output_buffer`` (MX), ``stage_3`` (R180), ``stage_2`` (MX)

Row 1 is row 0 mirrored about x, so the two rows share the VCC rail, and
each row has its VEE rail at the die's edge. The data path runs from
``stage_0`` to ``stage_1`` in row 0, up to ``stage_2`` and back along row 1
to ``output_buffer``, whose pins lie near the die's left side.

OpenROAD's ``initialize_floorplan`` snapped the core to its first row and
made no rows of the CLASS BLOCK site, so the flow makes the die and the rows
of rift_cml directly in the database.

Supply and bias
---------------

Each supply rail has one TopMetal2 strap across the die, and every landing
of every cell has one TopVia2 to the strap above it. A landing is 1.90 um
wide, which holds exactly one TopVia2 inside its enclosure (TV2.a and TV2.c
of the Layout Rules).

.. list-table::
   :header-rows: 1

   * - Strap
     - Net
     - y (um)
   * - bottom
     - VEE
     - 0 to 8.00
   * - middle
     - VCC
     - 37.36 to 53.36
   * - top
     - VEE
     - 82.72 to 90.72

The flow draws the straps and vias as special wires of its own instead of
using pdngen. In scratch runs pdngen's trimming removed straps over block
landings, and strap ends that it left short of a landing gave TopMetal1
notches (TM1.b). The flow stops when a landing lies under no strap of its
net.

VB is a special net. Along a row the cells' Metal5 VB rails join by
abutment. Between the rows a TopMetal1 strap, 1.64 um wide, runs in the
first column that keeps 1.64 um from every landing (x = 5.62 um), with one
TopVia1 on each row's rail. Both rows belong to the one rift_bias, which
feeds six tail sources against the plan's sixteen.

Routing
-------

The differential nets are routed on Metal2 to Metal4 by ``global_route`` and
``detailed_route``. The Metal2 and Metal4 tracks lie on the site's centre
lines, where the cells' pins are. The detailed router runs at most 64
iterations on two threads, and the flow fails if it leaves any violation.
The run of ``make block`` at the commit that added the block routed 14 nets
with 878 um of global route and no violation.

``block/stream.py`` writes the GDS. It reads the DEF with KLayout's DEF
reader, set up as the ihp-sg13g2 platform of OpenROAD-flow-scripts sets it
up, and replaces each cell's LEF abstract with its GDS. Subcells that two
cells share by name are read once, after the writer has checked that their
shapes are the same, and it refuses the two cells otherwise.

Flow
----

``make block`` runs ``openroad -no_init -exit block/flow.tcl`` with the
cells' and the site's LEF and writes ``build/block/rift_tx.odb``, the DEF,
the routed Verilog and the GDS. On this machine the flow and the GDS writer
took 3.1 s, with the flow on two threads, and the routed check of
``signoff run signoff/rift.toml --only routed`` took 19 s. The flow reads
the views under build/lef, which the rebuilt check holds equal to the
committed ones in lef/.

.. list-table::
   :header-rows: 1

   * - Target
     - Does
   * - ``make block``
     - placement, straps, routing, database, DEF and GDS
   * - ``make supply``
     - the metal-only supply check, report in ``build/block/supply.json``
   * - ``make drop``
     - the VEE drop at the em corner, report in ``build/block/drop.txt``
   * - ``make picture``
     - the picture above

Checks
------

Routed check
~~~~~~~~~~~~

``[routed]`` in ``signoff/rift.toml`` names the database and the GDS.
``signoff`` checks that the block uses every row cell as it is drawn now,
runs the kit's DRC on the GDS and matches the extracted block against the
database's netlist. It leaves the block's timing, antennas and density out.

Supply check
~~~~~~~~~~~~

The routed check's LVS does not prove the VEE straps, because its extraction
joins the VEE rails of different rows through their substrate taps.
``block/supply.py`` reads the DEF, the cells' LEF and the GDS, checks that
the GDS places every DEF component, and follows metal and vias alone
(Metal1 to TopMetal2, no contact, diffusion or substrate).

.. list-table::
   :header-rows: 1

   * - Rule
     - Requires
   * - SUP.a
     - every VCC and VEE shape of every instance reaches a block pin of its
       own net through metal and vias
   * - SUP.b
     - every landing reaches a block pin of its own net through TopMetal1,
       TopVia2 and TopMetal2 alone, so that it has its own strap
   * - SUP.c
     - no VCC or VEE shape of an instance reaches a block pin of the other
       net

SUP.b is stricter than SUP.a. A landing whose TopVia2 is missing still
reaches the pin through the cell's rail and a neighbour's landing, and the
rail would then carry the neighbour's current, which the template forbids.
An unreadable or truncated DEF or GDS, a DEF component that the GDS does
not place and a master that no LEF defines each stop the check with their
own message. ``tests/test_block.py`` runs the rules on a small block of
``tests/cases/block``.

The planted fault ``tests/faults/missing_vee_strap.patch`` leaves the top
VEE strap and its pins out of the flow. A scratch run of that block passed
the routed check's LVS with 135 devices matched, and the supply check
failed it with SUP.a and SUP.b on every cell of row 1. The kit's DRC also
failed it, on the 1.90 um TopMetal2 pads of the TopVia2 cuts left without a
strap (TM2.a), but a strap left out together with its cuts would give the
DRC nothing to find.

rift-check
~~~~~~~~~~

``make check`` runs decks (a), (b) and (d) on the routed block with its
declaration ``rules/blocks/rift_tx.toml``, whose ``[cells]`` table gives every
instance its cell's declaration (doc/decks.rst, Declarations). The
operating points of deck (b) are the block's own at the em corner, one for
each combination of CK and D, each cell taken from its own renamed extracted
netlist, and the supply current enters at the block's pins. The two VEE rails
meet only at the block's pins, so they are joined there.

.. list-table::
   :header-rows: 1

   * - Deck
     - Judged
     - Result
   * - (a)
     - 54 pairs of the six rift_cmlbuf
     - no violation; 20 pairs carry block wiring unevenly in their halo
       (SYM.e, reported)
   * - (b)
     - 9649 strips, 13351 cuts and 135 devices at 4 points
     - largest 0.86 of its limit, CUR.rppd of BIAS.XRFEED at CK1_D0, as in
       rift_bias alone
   * - (d)
     - 83 HBTs
     - no violation

The figures come from ``make`` in the CI run of 5253901
(``build/rift-check/rift_tx.txt``). Eighteen of the SYM.e pairs are the
router's pin access and its Metal3 runs over half a cell. The other two are
the TopMetal1 VB strap, which runs over the pull-down pair XR1A and XR1B of
clock_input and output_buffer in the first column.

VEE drop
~~~~~~~~

Each tail source is referred to its local VEE, and 1 mV of VEE between
rift_bias and a tail moves that tail by about 0.5 %. The plan's block rule
is at most 2 mV from each rift_bias to every tail source that it feeds.

``block/drop.py`` solves the VEE network of the block with deck (b)'s
resistor extraction and solver (``rift_check/current.py``). The network is
the block's own part of the supply: the TopMetal2 straps, the TopVia2 cuts
and the cells' TopMetal1 landings. The current enters at the block's VEE
pins and leaves at each cell's landings, split evenly over them, at the
cell's supply current. The resistances are the largest of the SG13G2
Process Specification (sections 2.13 and 2.14), with the metals raised to
the temperature of the point by their first-order coefficients
(``rules/block.toml``). The drop of a tail is the largest difference
between one of its cell's landings and the mean of the bias cell's
landings. Since a CML cell draws the same current in every state, one
operating point is enough.

The figure is computed in two places. ``make drop`` takes each cell's
supply current from deck (b)'s operating points at the em corner (ff,
3.78 V, 105 C). The spec row ``block_vee_drop`` runs
``benches/vee_drop.py`` at every corner of the specification: an operating
point of the extracted cells (``benches/drive/vee_drop.sp``) gives the
supply currents, and the drop is solved at the corner's temperature.

.. list-table::
   :header-rows: 1

   * - Point
     - rift_cmlbuf (mA)
     - rift_bias (mA)
     - Largest drop (mV)
   * - em, ``make drop``
     - 4.996
     - 2.068
     - 1.437
   * - typ
     - 4.067
     - 1.664
     - 1.020
   * - slow
     - 3.605
     - 1.398
     - 0.844
   * - cold_low
     - 3.318
     - 1.335
     - 0.713
   * - cold_high
     - 4.666
     - 2.023
     - 1.330
   * - hot_high
     - 5.040
     - 2.073
     - 1.451

The em row comes from ``make drop`` and the others from ``signoff run
signoff/rift.toml``, both on the commit that added the block. These drops
stop at the landings and are not the figure of the locked row, which rift_tx
misses (below). At every point the largest drop is that of
``output_buffer``. Its landing at (8.20, 88.81) um lies next to a VEE pin,
where the strap is nearest the pins' potential, while the bias cell's
landing lies 47 um from the nearest pin of the bottom strap.

Most of the drop is the TopVia2 under each landing. A rift_cmlbuf landing
carries a third of 4.996 mA and the rift_bias landing 2.068 mA, so at
2.2 ohm the bias landing stands 0.89 mV above a buffer landing at the same
place on the strap. The buffer next to the bias cell (``stage_0``) shows
0.865 mV, and the buffers at the ends of the rows add about 0.57 mV of
strap between them and the bias cell.

``tests/test_block.py`` compares the solver with a hand calculation of one
strap and one landing: a tail of 2 mA whose landing lies 100 um along an
8 um TopMetal2 strap from a bias cell of 1 mA, at 25 C, gives
2 mA x 14.5 mohm x 100 / 8 + 1 mA x 2.2 ohm = 2.5625 mV against 2.572 mV
solved.

What the figure leaves out
~~~~~~~~~~~~~~~~~~~~~~~~~~

rift_tx as built misses the locked row ``block_vee_drop``, which reads the
drop from the VEE terminal of each rift_bias reference to that of every tail
source it feeds. Its rift_bias in row 0 feeds the tails of ``stage_2``,
``stage_3`` and ``output_buffer`` in row 1, whose VEE joins row 0's only
through the block's VEE pins, outside the block. The measurement must refuse
such a bias domain, and the pending row ``plan:block:vee_drop_path`` stays
open until it does.

The network also stops at the landings. Each cell's own path from its
landing down to its tail source (TopVia1, the lower vias and the rail) is
not measured, and it differs between rift_bias and rift_cmlbuf. Deck (b)
judges the current in that path but not its drop. The tabulated figures are
therefore no reading of the 2 mV rule. The bias cell's current is its whole
supply current, which overstates its VEE current by the base current that
its VB output feeds into the tails, which rules/cells/rift_bias.toml
declares as at most 60 uA for sixteen tails.
