Characterisation
================

Every cell of the library is characterised with ngspice on the netlist that
``signoff extract`` writes, which is the netlist that ``signoff`` simulates
again when it judges the Liberty files. ``char/characterise.py`` writes one
library per corner, ``rift_typ`` and ``rift_slow``, and ``char/verilog.py``
writes each logic cell's Verilog model with specify delays read from those
libraries. A logic cell gets its tables from transient runs, and a cell with
no logic, such as the bias cell rift_bias, gets its leakage from a DC
operating point.

Commands
--------

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Command
     - Does
   * - ``make lib``
     - characterises every cell of ``char/library.toml`` at typ and slow and
       writes build/lib/rift_typ.lib and build/lib/rift_slow.lib
   * - ``make verilog``
     - writes build/verilog/CELL.v from cells/CELL/CELL.v and both libraries
   * - ``make views``
     - copies the rebuilt LEF, Liberty and Verilog over the committed files
       in lef/, lib/ and verilog/
   * - ``python -m char.compare``
     - prints a cell's area, delays and transitions beside a kit cell's

The committed libraries and models are compared with the rebuilt ones by the
``[[rebuilt]]`` entries of ``signoff/rift.toml``, so a change to a cell that
moves its timing fails sign-off until ``make views`` is run and the result is
committed. Decks and logs of every ngspice run are kept under build/char/.

Inputs
------

The characteriser reads its grid, thresholds and cell descriptions from
``char/library.toml``. Corners, port order, pin levels, legal input pairs,
fixed bias ports and the fixture around each cell come from the
``[[corner]]`` and ``[[cell]]`` entries of ``signoff/rift.toml``, so the
characteriser and ``signoff`` drive, load and bias a cell in the same way.
The cell's area is read from its LEF. A cell with no logic also takes the
pin currents and power ports of its declaration in rules/cells/CELL.toml,
which the ``declarations`` setting names.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Setting
     - Value
   * - input transition (index 1)
     - 5, 15 and 40 ps, 20 to 80 % of the input levels
   * - load (index 2)
     - 2, 10 and 30 fF on each output of a pair
   * - delay threshold
     - 50 % of each signal's own swing
   * - transition thresholds
     - 20 and 80 % of each signal's own swing
   * - simulation
     - Gear integration, reltol 1e-4, fixed 0.5 ps step, 50 ps before the
       edge and 600 ps after it

Runs
----

One ngspice run is an event. An input pair switches on a straight ramp
between the levels that ``signoff/rift.toml`` states, with every other input
held in a side state that lets the edge reach the output, and both outputs of
each pair carry the same load capacitance. The arcs and side states follow
from the Liberty functions in ``char/library.toml``, taking only the pins that
each function names, and a cell's delay at a grid point is that of its slowest
side state. Runs go to a pool of workers, one ngspice thread each, by default
as many as the machine has cores.

Each event gives these figures.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Figure
     - Measurement
   * - delay
     - from the crossing of the input pair to the crossing of the output pair,
       which for the library's symmetric pairs is the 50 % point of each
       side's own swing
   * - transition
     - 20 to 80 % of the output's own swing, single-ended
   * - capacitance
     - charge into each switching input beyond its steady current, over the
       input swing, averaged over all events
   * - energy
     - supply energy beyond the steady power before and after the edge, less
       C V\ :sup:`2` at VCC for each load that the edge charges
   * - leakage
     - power from the cell's supplies and inputs at the operating point
       before the edge, for each input state

A run fails the characterisation when ngspice reports an error or a warning
that its gmin stepping does not resolve, when an output does not switch by at
least half of its stated swing, when an output still moves by more than 1 % of
its swing in the last tenth of the window, or when a waveform is missing or
cannot be read.

Cells with no logic
-------------------

A cell whose entry in ``char/library.toml`` sets ``logic = false`` names only
its outputs, and has no inputs, functions or arcs. It is simulated once at
each corner, at a DC operating point of its extracted netlist, with its
supplies at their levels and a current source at each pin for which its
declaration states a current. Its leakage is the power that its supplies
deliver there. Its Liberty cell holds its area from the LEF, that leakage,
``dont_touch`` and ``dont_use`` as the kit gives its own decap and antenna
cells, and each output with a direction and no function. A comment beside
each output gives its voltage at the operating point.

rift_bias is such a cell, and its leakage is VCC times its supply current.
VB delivers the pin current of ``rules/cells/rift_bias.toml``, the base
current of the sixteen tail sources that one bias cell feeds at most, so the
leakage holds the bias current that the buffers leave out of theirs. That
current is mostly taken from the reference transistor rather than added to
the supply, so it raises the leakage by less than 0.2 % over an open VB.

.. list-table::
   :header-rows: 1
   :widths: 20 25 25 30

   * - Corner
     - Supply current
     - VB
     - Leakage
   * - typ
     - 1.665 mA
     - 0.993 V
     - 5.99 mW
   * - slow
     - 1.400 mA
     - 0.912 V
     - 4.79 mW

The operating point fails the characterisation when the netlist is missing,
when ngspice exits with an error or prints a message, when its printed values
lack a vector or hold one that is not a finite number, or when a power port
of the declaration draws no current or a negative one.

Liberty conventions
-------------------

A CML output swings about 200 mV under VCC, whereas Liberty's switching power
assumes a full swing at the library's voltage. Each energy table therefore
gives the measured energy less C V\ :sup:`2` of the loads at VCC, which is
negative, so that a tool adding the net switching power arrives at the
measured figure. Y and YN always switch together, so the pair's energy is
given once, on Y, with both outputs loaded equally.

The fixture of rift_cmlbuf in ``signoff/rift.toml`` feeds VB from a rift_bias
on a supply of its own, so the buffer's leakage leaves out the bias cell. A
block pays the bias cell's current once for up to sixteen buffers, in the
leakage of rift_bias.

Each input pair is marked with ``complementary_pin``, and the comments beside
every pin give its levels at that corner.

The plan allows the input capacitances of a pair to differ by at most 10 %,
taken as the larger over the smaller, less one. ``char/pins.py`` reads the
pins' capacitances from a Liberty file and judges the pair, and
``tests/test_pins.py`` applies it to A and AN of rift_cmlbuf in the committed
lib/rift_typ.lib and lib/rift_slow.lib.

Verilog models
--------------

``char/verilog.py`` copies a cell's functional model from cells/CELL/CELL.v and
adds a specify block. Each path delay is the delay table's middle entry (an
input transition of 15 ps and a load of 10 fF), taken from rift_typ for the
minimum and typical values and from rift_slow for the maximum. The model
starts with a comment that names its generator and sources.

Run time
--------

rift_cmlbuf needs 18 events at each corner. On this 8-core machine the 36
runs took 17.9 s with ``python -m char.characterise --workers 2`` and 5.0 s
with ``--workers 8``, about 1.0 s of one core per run. rift_bias adds one
operating point at each corner.

Limits
------

Sequential cells are not characterised yet, so the characteriser has no
setup, hold or clock-to-output arcs. The tables assume that both outputs of a
pair carry the same load. Leakage is given for the input states that the
events start from, which for rift_cmlbuf are both of its states but for a
gate with side inputs would leave out a state in which no input reaches the
output.
