rift-check decks
================

rift-check reads a cell's GDS, its hand-written schematic and its declaration,
recognises the kit's devices in the layout, names each of them after the
schematic, and runs the decks on the named devices. Decks (a) symmetry and
(d) tap ring are built. Decks (b) current and (c) bias isolation are not built
yet, and asking for them is an error.

Running a check
---------------

``make`` runs every deck on every built cell. A single cell is checked with::

   bin/rift-check build/gds/rift_cmlbuf.gds --cell rift_cmlbuf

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
   * - ``--deck a,d``
     - decks to run (default every built deck)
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
       the result
   * - ``CELL.json``
     - the same with the rule texts, every device's schematic name, layout
       size and outline, and each violation with its devices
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
and just past each limit of decks (a) and (d), with their schematics and
declarations. ``make test`` draws and checks them. A case that a deck gets
wrong is printed as a miss and does not stop the run.

Two faults are planted in a copy of the project by ``signoff``, and each must
make ``make check`` fail with its message.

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

Limitations
-----------

Only the npn13G2 with its 0.07 x 0.90 um emitter is recognised, and resistors
must be straight. A bent or serpentine resistor stops the check. Deck (a)
compares geometry only within the halo, so wiring that differs between the
halves farther out is not seen. Deck (d) judges the ring by its Metal1 net
and does not follow a tie through diffusion.
