Cell template
=============

Every rift cell is a LEF block of fixed height drawn on one template, so that
cells abut left to right in R0 and a block can strap their supplies from
above. The numbers below are held once in ``rules/template.toml``, which every
generator reads.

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
     - via stacks from Metal3 to TopMetal1 pads 1.80 um wide, at least one
       of each supply per 20 um of width
   * - Bias rail VB
     - Metal5 from y = 6.30 to 7.14 um over the full width
   * - Bias isolation
     - no VCC or VEE shape on Metal5 within 1.00 um of VB
   * - Signal pins
     - Metal2, 0.30 x 1.20 um, inputs near the left edge, outputs near the
       right edge
   * - Differential pin pair
     - true and complement pins 0.96 um apart, centre to centre
   * - Boundary
     - PR boundary on 189/4, equal to the LEF size

The rails carry only their own cell's current. A block places TopMetal1 straps
over the landings of every cell, so no current passes along a row from cell to
cell, and Metal1 never runs along a rail. A 3.00 um rail on Metal2 and Metal3
carries 12 mA by the current limits of the SG13G2 Process Specification
(section 2.15).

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
