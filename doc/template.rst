Cell template
=============

Every rift cell is a LEF block of fixed height drawn on one row template, so
that cells abut side by side, rows share their supply rails, and a block
straps the supplies from above and routes over the cells. The numbers below
are held once in ``rules/template.toml``, which every generator, the LEF
writer and the template check read.

Site and rows
-------------

The site rift_cml is 0.48 um wide and 45.36 um high, with SYMMETRY X Y, and
``lef/rift_site.lef`` defines it (``python -m layout.lef --site`` writes it
from the template). Every cell is a whole number of sites, and its LEF macro
stays CLASS BLOCK while naming the site and the same symmetry. In a row,
cells abut side by side in R0 and MY. Every other row is flipped (MX), so
that neighbouring rows share a VCC or a VEE rail.

Frame
-----

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - Value
   * - Cell height
     - 45.36 um (12 kit rows of 3.78 um)
   * - Width pitch
     - 0.48 um, one Metal2 track
   * - Origin
     - lower left at (0, 0)
   * - VEE rail
     - Metal2 and Metal3 from y = 0 to 3.00 um, joined by Via2 arrays
   * - VCC rail
     - Metal2 and Metal3 from y = 42.36 to 45.36 um, joined by Via2 arrays
   * - Strap landings
     - via stacks from the Metal3 rail to TopMetal1 pads 1.90 um wide, so
       that a TopVia2 with its enclosure fits
   * - Landing count
     - per supply, the larger of one per 20 um of width and one per 2.5 mA
       of the cell's supply current at the em corner
   * - Bias rail VB
     - Metal5 from y = 6.30 to 7.14 um over the full width
   * - Bias isolation
     - no VCC or VEE shape on Metal5 within 1.00 um of VB
   * - Signal pins
     - Metal2, 0.30 x 1.20 um, centred on a width track
   * - Differential pin pair
     - true and complement pins 0.96 um apart, centre to centre
   * - Boundary
     - PR boundary on 189/4, equal to the LEF size

The rails carry only their own cell's current. A block places straps over the
landings of every cell, so no current passes along a row from cell to cell,
and Metal1 never runs along a rail. A 3.00 um rail on Metal2 and Metal3
carries 12 mA by the current limits of the SG13G2 Process Specification
(section 2.15).

Landings sit in evenly spaced slots across the width, VEE and VCC in the
order VEE, VCC, VCC, VEE and so on. With an even count the landings of a
mirrored cell are mirrored too and share its current evenly. Neighbouring
slots lie at least a pad and the TopMetal1 space apart, so a vertical
TopMetal1 strap of one supply never meets a pad of the other. Each generator
states the supply current that sets its count, and deck (b) judges the
TopVia1 cuts of every landing at the em corner, so a count that is too low
fails there.

Edges
-----

A cell must stay clean beside any other cell in any flip, so the template
keeps each layer away from the cell's edges.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Layers
     - Top and bottom
     - Left and right
     - Source of the value
   * - Metal1
     - 0.11 um
     - 0.11 um
     - half of M1.e
   * - Metal2 to Metal5
     - 0.12 um
     - 0.12 um
     - half of Mn.e
   * - TopMetal1
     - 0.82 um
     - 0.82 um
     - half of TM1.b
   * - Via1 to Via4
     - 0.145 um
     - 0.145 um
     - half of V1.b1 and Vn.b1
   * - TopVia1
     - 0.21 um
     - 0.21 um
     - half of TV1.b
   * - Cont
     -
     - 0.10 um
     - half of Cnt.b1
   * - Activ
     -
     - 0.105 um
     - half of Act.b
   * - pSD
     -
     - 0.155 um
     - half of pSD.b
   * - GatPoly
     -
     - 0.09 um
     - half of Gat.b
   * - SalBlock
     -
     - 0.21 um
     - half of Sal.b
   * - EXTBlock
     -
     - 0.155 um
     - half of EXTB.b

The rails, the pSD of the edge strip and the VB rail run the full width and
are exempt. The top and bottom keep-out holds the landings of two cells that
meet across a shared rail apart at any x offset, because wide metal needs the
wide-metal space on both sides (SG13G2 Layout Rules, sections 5.16 to 5.21).
Narrow shapes keep the same distance, since a narrow wire beside a wide pad of
the neighbour needs the wide-metal space too. With the keep-out a landing pad
holds two TopVia1, which carry 2.8 mA at the em corner.

The side margin also covers the symmetry deck. The halo of every paired
device, its outline enlarged by deck (a)'s 1.00 um, lies inside the cell, so
that no neighbour's shape falls inside a halo and deck (a) holds in any row.

Routing over the cell
---------------------

A router reaches each signal pin by a Via2 from Metal3 above it, with a stacked
Via3 from Metal4. No own Metal3 or Metal4 lies within 0.21 um of a pin. Each
logic cell places the true and complement pins of a pair so that their routes
inside the cell are short and of equal length.

A block router crosses every row vertically on Metal4 between the cell's own
wires, or on TopMetal1 between the landings. No own Metal4 shape spans more
than half the cell's width, and at least one free column remains on one of
these layers. A free column is 0.20 um wide on Metal4 with 0.24 um to every
own shape, or 1.64 um wide on TopMetal1 with 1.64 um to every pad. Near the
cell's side it keeps the rest of that space from the edge, because a
neighbour's shape may come as close to the edge as its side margin allows.

Template check
--------------

``layout/conformance.py`` judges a drawn cell against the sections above, and
every generator calls it before it returns, so a generator that breaks the
template stops with a list of the shapes at fault.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Finding
     - Condition
   * - keep-out
     - a shape lies within its layer's keep-out of the top or bottom edge
   * - side margin
     - a shape lies within its layer's margin of the left or right edge, or
       the halo of a paired device reaches past an edge
   * - pin access
     - own Metal3 or Metal4 lies within 0.21 um of a signal pin
   * - crossing
     - a Metal4 shape spans more than half the width, or no free column
       remains on Metal4 or TopMetal1

``tests/test_conformance.py`` draws each generator's cell, adds one shape
just inside and one just past every limit above, and expects a finding only
for the second. The kit's own DRC deck then judges every pair of cells side
by side in every flip and in rows that share a rail, in the abutment check of
``signoff run signoff/rift.toml``. Its wide-line spacing rules miss one case,
which the next section covers.

Wide-line spacing check
-----------------------

The SG13G2 Layout Rules ask for more space beside a wide line than between
narrow ones (sections 5.16 and 5.17). The kit's KLayout deck reports these
rules where one of the two lines is narrow, but not where both lines are
wider than the rule's width, and ``signoff`` runs that deck. So
``layout/wide_space.py`` judges the rules below on every layout that the
project draws.

.. list-table::
   :header-rows: 1
   :widths: 16 22 20 22 20

   * - Rule
     - Layers
     - Line wider than
     - Parallel run longer than
     - Least space
   * - M1.e
     - Metal1
     - 0.3 um
     - 1.0 um
     - 0.22 um
   * - M2.e to M5.e
     - Metal2 to Metal5
     - 0.39 um
     - 1.0 um
     - 0.24 um
   * - M1.f to M5.f
     - Metal1 to Metal5
     - 10.0 um
     - 10.0 um
     - 0.60 um

The wide part of a layer is what remains after the merged layer is shrunk
by half the rule's width and grown back. Each edge of the wide part that is
also an edge of the layer is measured against every edge of the layer, and
the run is the projection of one edge on the other. A narrow neighbour, a
wide neighbour and a notch in one shape count alike.

``make spacing``, a part of ``make``, runs the check on each row cell alone,
on every pair of row cells side by side in the flips that a row allows (R0
and MY in an upright row, MX and R180 in a flipped one), on every pair that
shares a rail with their left edges aligned, and on the routed block
rift_tx. Pairs across a rail at other offsets are not run, and the top and
bottom keep-out above holds them apart. The check prints one line for each
pair of facing edges, and a junction that holds a cell with a finding
repeats it. It exits with 1 on a finding and with 2 when a layout cannot be
read, holds more than one top cell, or is a row cell without a PR boundary.

``tests/test_wide_space.py`` draws, for each rule, two lines just past the
limits of width, run and space, and then moves each of the three to its
limit, where the finding must go. It also checks two wide lines, a notch,
the reported run with the shorter line on either side, the flips of the
junctions, both generators with their junctions, and a missing, garbled or
ambiguous layout. The planted fault ``tests/faults/load_foot_space.patch``
narrows the gap between each load foot of rift_cmlbuf and the diode ring
below it to 0.18 um, and ``signoff`` expects the check to report M1.e there.

Substrate taps
--------------

A contacted ptap strip (Activ, pSD, Cont and Metal1) runs under the VEE rail
along the full width, tied up to the rail by Via1 in short Metal1 ties.

Every npn13G2 sits inside a contacted ptap ring tied to VEE by metal. The ring
is the Activ and pSD substrate tie that the kit's pre-defined transistor layout
draws around TRANS (SG13G2 Layout Rules, section 6.1), with square contacts at
least 0.27 um from TRANS (npnG2.e) along its whole length and Metal1 over the
whole ring. The tie is 0.50 um wide and its inner edge lies 0.20 um from
TRANS, inside the template's limits of at least 0.50 um width and at most
1.50 um distance. No point of the ring may lie more than 0.50 um from a
contact, so contacts are at most 1.00 um apart along it. Without contacts and
metal the kit's tie does not count as a tap ring. Deck (d) of rift-check
checks each of these limits (rift-check decks, section Deck (d), tap ring).

Because the ring's Metal1 is closed, signals leave an HBT on Metal2 or above.
Only connection metal and vias are placed over TRANS.
