Benches
=======

``signoff`` judges logic, timing and layout but not the voltages across
devices, so the plan's limits on the npn13G2 are measured by the project's
own benches, as is the maximum toggle rate of the datasheets. Each runs as a ``[[bench]]`` command of ``signoff/rift.toml``
once per corner, and ``signoff`` judges the figures that it prints against
the ``[[spec]]`` rows.

Bias benches
------------

Four plain ngspice decks judge rift_bias together with the buffers that it
feeds. Each instantiates the cells by name, and ``signoff`` runs it on the
extracted netlists at all five corners.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Deck
     - Circuit
   * - ``benches/bias.sp``
     - one rift_bias feeding one rift_cmlbuf with A at VCC and AN at
       VCC - 0.2 V
   * - ``benches/bias16.sp``
     - one rift_bias feeding sixteen such rift_cmlbuf cells
   * - ``benches/swing.sp``
     - one rift_cmlbuf in both input states, biased by rift_bias and loaded
       by a second rift_cmlbuf
   * - ``benches/slice.sp``
     - sixteen rift_cmlbuf cells on one rift_bias, each with its local VEE
       moved by -2 to +2 mV, the block rule of the template

The bias decks take the tail current from the collector current of the
buffer's tail source (``@q.xload.xqt.qnpn13g2[ic]``) at an operating point
with VB set near 1.0 V, then again at VCC = 3.42 V and 3.78 V. Two transients
ramp VCC from 0 V over 10 us and over 10 ms and read the voltage across the
tail's degeneration 10 us after the ramp, which sets the tail current then in
proportion to the operating point. The swing is the difference of an output
between the two input states, or of Y and YN in one state where the inputs
are fixed.

.. list-table::
   :header-rows: 1
   :widths: 22 46 16 16

   * - Row
     - Figure
     - Limit
     - Worst (corner)
   * - ``bias_tail``, ``bias16_tail``
     - tail current at the operating point and 10 us after each ramp
     - 0.85 to 1.20 mA
     - 1.189 mA (hot_high)
   * - ``swing``, ``bias16_swing``, ``slice_swing``
     - single-ended swing of each buffer
     - 180 to 220 mV
     - 187.4 mV (slice, slow), 212.9 mV (hot_high)
   * - ``bias_supply``, ``bias16_supply``
     - change of the tail current from VCC = 3.42 V to 3.78 V, in percent of
       its value at the corner's VCC
     - 8 %
     - 6.92 % (slow)
   * - ``bias_start_fast``, ``bias_start_slow`` and the 16-tail rows
     - tail current 10 us after the 10 us and the 10 ms ramp against the
       operating point
     - 1 %
     - 0.00004 % (hot_high)
   * - ``bias_vb``, ``bias16_vb``
     - VB, reported only (a stretch row)
     - 0.80 to 1.20 V
     - 0.912 to 1.055 V

The worst figures come from ``signoff run signoff/rift.toml``, whose table
``build/signoff/rift/spec/table.md`` lists every row. VB has no limit of its
own, since 1 % of VB moves a tail current by about 5 %, so its row only
reports it. The tail current follows the rppd sheet resistance of 235 to
285 ohm/sq and is therefore judged in a wide band, while the swing rows carry
the accuracy.

Stress bench
------------

The stress bench, ``benches/stress.py``, measures every npn13G2 of the cells
under test for the plan's V_CE limit, its current density against j_CK and
the headroom rule. ``signoff`` starts it from the project's root with the
corner's model header, the extracted netlists of the cells named by the
bench and a run folder::

   .venv/bin/python benches/stress.py --drive benches/drive/rift_cmlbuf.sp

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Option
     - Meaning
   * - ``--drive FILE``
     - drive file that instantiates the cells, supplies them and sets the
       transient
   * - ``--jck FILE``
     - j_CK table written by ``char/jck.py`` (default ``rules/jck.toml``)

The bench reads the subcircuits of the netlist and finds every npn13G2 inside
each cell that the drive file instantiates, the fan-out included. It writes
one ngspice deck with the header, the netlist and the drive file, turns on
ngspice's safe-operating-area check (``.option warn=1``), and runs three
analyses with one thread. These are an operating point at the corner's VCC,
the drive file's transient, and an operating point at VCC = 3.9 V. It saves
the terminal voltages and the collector and base currents
(``@q.xdut.xq3a.qnpn13g2[ic]``) of every HBT and reads the binary raw files
with spicelib.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - File in the run folder
     - Contents
   * - ``stress.sp``
     - the deck
   * - ``ngspice.log``, ``ngspice.err``
     - ngspice's standard output and error output
   * - ``op_corner.raw``, ``tran.raw``, ``op_high.raw``
     - the three analyses
   * - ``operating_point.txt``
     - node voltages and V_BE, V_CE, V_BC, I_C and I_B of every HBT at the
       corner's VCC

Drive file
~~~~~~~~~~

A drive file is a SPICE fragment. It feeds the supply from a source named
``VCC`` with the value ``{vdd}``, and the bench raises that source to 3.9 V
for the second operating point. Comment lines starting with ``* stress:``
carry the bench's settings.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Line
     - Meaning
   * - ``* stress: tran STEP STOP``
     - step and length of the transient, required once
   * - ``* stress: tail PATH``
     - an HBT to judge as a tail source besides those found, such as
       ``XDUT.XQT``

``benches/drive/rift_cmlbuf.sp`` drives rift_cmlbuf (``XDUT``), loaded by a
second rift_cmlbuf (``XLOAD``) as fan-out. A and AN are complementary ramps
of 20 ps between VCC - 0.2 V and VCC, held by sources referred to VCC so
that they follow the supply. Four bits of 10 ns show the stored levels, and
twenty bits of 100 ps from 40 ns show the transient peaks. The transient
runs for 44 ns in steps of 2 ps. VB comes from a rift_bias (``XBIAS``) fed
by its own source ``VCCBIAS`` at the corner's VCC, so that raising VCC to
3.9 V for the tail loss moves the cells' headroom and not the bias current.
The HBTs of rift_bias are judged like those of the buffers.

Figures
~~~~~~~

Each figure is printed once per HBT, or once per tail source, after a line
that names the device and the time of the worst sample, for example
``XDUT.XQ3B: largest V_CE 1.2980 V at 10.009 ns``.

.. list-table::
   :header-rows: 1
   :widths: 15 45 10 30

   * - Figure
     - Meaning
     - Limit
     - Corners judged
   * - ``vce``
     - largest V_CE over the transient
     - 1.6 V
     - all five
   * - ``density``
     - largest I_C / (Nx x 0.063 um2 x j_CK(V_CE)) over the transient
     - 1.0
     - all five
   * - ``vbc_forward``
     - largest V_BC over the transient
     - 0.5 V
     - cold_low
   * - ``tail_loss``
     - 100 x (I_C at 3.9 V - I_C at the corner's VCC) / I_C at 3.9 V
     - 2 %
     - cold_low

j_CK is interpolated linearly between the table's points at each sample's
V_CE. A sample whose V_CE lies outside the table and whose I_C exceeds 1 % of
the current at the nearest table point stops the bench. A tail source is an
HBT whose base lies on the VB port of its cell, or one named in the drive
file. A junction that is never forward biased prints a negative
``vbc_forward``, which the bench's ``as_printed`` accepts.

Corners
~~~~~~~

The bench runs at every corner of ``signoff/rift.toml``.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20

   * - Corner
     - hbt, res, cap
     - Temperature
     - VCC
   * - typ
     - typ
     - 25 C
     - 3.60 V
   * - slow
     - wcs
     - 125 C
     - 3.42 V
   * - cold_low
     - wcs
     - -40 C
     - 3.42 V
   * - cold_high
     - bcs
     - -40 C
     - 3.78 V
   * - hot_high
     - bcs
     - 125 C
     - 3.78 V

Every row but the two headroom rows is judged at all five corners. The
headroom rows (``vbc_forward`` and ``tail_loss``) are judged at cold_low,
where the plan states the headroom rule.

Errors
~~~~~~

A run that cannot be trusted prints a line starting with ``stress:`` on the
error output, exits with 1 and prints no figure, so ``signoff`` reports its
rows as not measured. This happens on a vce_max, vbe_max or vbc_max warning
(``safe operating area exceeded``), on any other error or warning line of
ngspice, on an operating point that gmin and source stepping did not bring
to convergence, on a missing, garbled or truncated raw file, on an HBT or a
node missing from a raw file, on a transient that ends early, and on a
missing or malformed j_CK table or drive file.

Three kinds of message are not failures. The kit's HBT model prints "The
temperature limiting function received NaN" once while an operating point
iterates. A failed dynamic gmin stepping passes when a later stepping of the
same operating point completes. The rppd model warns when a resistor lies
more than its default vmax of 9.9e9 V from its control node. Only a Newton
iterate reaches that, so the warning passes inside an operating point and
fails during the time steps.

Hand check of the off switch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At t = 0, A is at VCC and XDUT.XQ3B is the off switch. Its emitter, the tail
node T, lies three V_BE below VCC, and its collector lies two collector diodes
and the load drop below VCC. The values below are from
``operating_point.txt`` of the cold_low run of ``signoff run
signoff/rift.toml``, with VB from rift_bias.

.. list-table::
   :header-rows: 1
   :widths: 60 20

   * - Quantity
     - Value
   * - V_BE of XQ1A, XQ2A and XQ3A (0.90433 + 0.90157 + 0.93874 V)
     - 2.74464 V
   * - drops of XD3B1 and XD3B2 (2 x 0.74781 V)
     - 1.49562 V
   * - load drop, VCC - V(Y) (3.42000 - 3.41977 V)
     - 0.00023 V
   * - V_CE of XQ3B from the sums above
     - 1.24879 V
   * - V_CE of XQ3B in the bench's operating point
     - 1.24880 V
   * - ``vce`` printed for XDUT.XQ3B, at 10.009 ns
     - 1.2980 V

The off side's diodes carry only the switch's 0.47 uA, so each drops 0.748 V
rather than the 0.937 V of the conducting side. The hand value agrees with
the operating point to 0.01 mV. The printed figure is 49 mV higher. It is
taken at the edge at 10 ns, where the tail node dips by about 50 mV while the
two switch bases cross and the collector of XQ3B has not yet fallen. A
missing collector diode would raise V_CE by about 0.75 V, to about 2.0 V,
which this check would show at once. In a scratch copy of the netlist with
XD3A2 and XD3B2 shorted, run while VB still came from an ideal mirror, the
bench stopped at cold_low on ngspice's vce_max warning at 1.996 V and printed
no figure.

Toggle-rate bench
-----------------

The toggle-rate bench, ``benches/toggle.py``, measures the maximum toggle
rate that the datasheets quote for rift_cmlbuf. The rate is the highest
square-wave input frequency at which the swing of Y and of YN each stays at
or above 90 % of that output's own low-frequency swing at the same corner.
``signoff`` starts the bench from the project's root with the corner's model
header, the extracted netlists of rift_cmlbuf and rift_bias and a run
folder::

   .venv/bin/python benches/toggle.py --drive benches/drive/toggle_rift_cmlbuf.sp

The bench writes one ngspice deck per transient with the header, the
netlist, the drive file and the two input sources, and runs each with one
thread. It saves VCC, the inputs and the outputs, checks the log as the
stress bench does and reads the binary raw file with spicelib.

Drive file
~~~~~~~~~~

``benches/drive/toggle_rift_cmlbuf.sp`` holds rift_cmlbuf (``XDUT``) with
a second rift_cmlbuf (``XLOAD``) on its outputs as a fan-out of one, and a
rift_bias (``XBIAS``) on its own source ``VCCBIAS`` at the corner's VCC. It
feeds the cells from a source named ``VCC`` with the value ``{vdd}``.
Comment lines starting with ``* toggle:`` carry the bench's settings, and
all three are required.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Line
     - Meaning
   * - ``* toggle: input A AN 0.2``
     - the two input nodes and their swing below VCC
   * - ``* toggle: output Y YN``
     - the outputs whose swings are judged
   * - ``* toggle: edge 10p``
     - time of each input ramp from 20 to 80 %

The bench adds the sources ``VA`` and ``VAN`` from VCC to the inputs, so
that the levels follow the supply, and a drive file that holds either of
them is refused. A starts at VCC and AN at VCC - 0.2 V. Each half period
begins with a straight ramp of 16.7 ps from one level to the other, which
spends 10 ps between 20 and 80 %, and holds the new level for the rest of
the half period. Above 30 GHz two such ramps no longer fit in a period, so
the ramp then takes the whole half period and the input becomes a triangle
that still reaches both levels. The rates at typ, cold_low and cold_high and
the rate of the run without wiring capacitance described below lie above
30 GHz, so they are found with triangles, while slow and hot_high see them
only in search steps above their rates.

Search
~~~~~~

The bench first runs two periods at 0.5 GHz with a largest time step of
1 ps. It reads each output at the start of the last three input ramps,
where the output has settled and not yet moved, and takes the
low-frequency swing from the last two of these levels. The ramps at 0.5 GHz
also give each output's 20 to 80 % rise and fall times in its last period.

The rate is then found by bisection on a logarithmic scale between 2 GHz
and 200 GHz. At 2 GHz a half period of 250 ps is more than 15 times the
slowest 20 to 80 % rise of either output at any corner, so both outputs
settle and the lower end must pass. At 200 GHz a period of
5 ps is shorter than either output's rise time, so the upper end must fail.
Each of the two ends and each of the ten steps that follow is one transient
of eight periods with a largest time step of 1/100 of the period. The first
four periods are start-up. The swing of an output is the least
peak-to-peak value among the last four periods. A frequency passes when both
outputs reach 90 % of their low-frequency swings, and the next step tries
the geometric mean of the highest frequency that passed and the lowest that
failed. After ten steps the two are 0.45 % apart, and the bench reports the
one that passed.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - File in the run folder
     - Contents
   * - ``low.sp``, ``low.raw``
     - the deck and the transient at 0.5 GHz
   * - ``step01.sp`` to ``step12.sp`` and their ``.raw`` files
     - 2 GHz, 200 GHz and the ten bisection steps, in this order
   * - ``*.log``, ``*.err``
     - ngspice's standard output and error output of each deck

A run takes 14 to 24 s of one core at each corner, as timed for
``signoff sim signoff/rift.toml toggle --corner NAME`` at the five corners.
At typ the run without wiring capacitance repeats the search and about
doubles that time.

Run without wiring capacitance
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At typ, and only there, the bench runs the same search a second time on a
copy of the netlist without its wiring capacitance, which shows how much of
the rate the wiring costs. The copy, ``unwired.spice`` in the run folder,
leaves out every C element inside the extracted subcircuits together with
its continuation lines, and keeps every other line, the devices, the
resistors and the 1e15 ohm resistors of floating nets included. Before any
simulation the bench reads the copy back and compares it with the netlist,
so a netlist with no capacitor to remove, one that reads another file, or a
copy that cannot be read or lost a line other than a capacitor stops the
run. The second search writes its decks and results with the prefix
``unwired_``, from ``unwired_low.sp`` to ``unwired_step12.raw``. Its log
lines begin with ``unwired:``, and it prints no ``swing_low`` of its own, so
that figure holds the first run alone.

Figures
~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Figure
     - Unit
     - Meaning
   * - ``rate``
     - GHz
     - highest frequency found at which both outputs pass, judged by the
       ``toggle_rate`` row at slow and the ``toggle_rate_typ`` row at typ
   * - ``rate_unwired``
     - GHz
     - the same rate of the copy without wiring capacitance, printed at typ
       only and judged by no row
   * - ``rate_kept``
     - ratio
     - ``rate`` over ``rate_unwired``, the share of the rate that the wiring
       leaves, printed at typ only and judged by no row
   * - ``swing_low``
     - V
     - low-frequency swing, printed for Y and then for YN and judged by no
       row

The bench also prints each output's low-frequency rise and fall times and
one line per transient with the frequency, both swings, their share of the
low-frequency swings and the verdict.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - ``rate``
     - ``swing_low`` Y
     - ``swing_low`` YN
     - Y and YN at the rate
   * - typ
     - 34.31 GHz
     - 0.20472 V
     - 0.20471 V
     - 90.0 and 91.1 %
   * - slow
     - 25.73 GHz
     - 0.19763 V
     - 0.19761 V
     - 90.0 and 90.6 %
   * - cold_low
     - 34.77 GHz
     - 0.19690 V
     - 0.19689 V
     - 90.1 and 91.2 %
   * - cold_high
     - 50.74 GHz
     - 0.20473 V
     - 0.20473 V
     - 90.1 and 91.5 %
   * - hot_high
     - 29.98 GHz
     - 0.21216 V
     - 0.21215 V
     - 90.1 and 90.8 %

The typ and slow values come from the toggle bench of a full
``signoff run signoff/rift.toml`` on the extracted netlists of the current
layout, and the other corners from
``signoff sim signoff/rift.toml toggle --corner NAME`` on the same netlists.
Y sets the rate at every corner, with YN 0.6 to 1.4 points higher at the
same frequency. Slow meets the 25 GHz of the binding ``toggle_rate`` row,
and typ misses the 40 GHz of the stretch row ``toggle_rate_typ``, which is
printed and gates nothing. At typ the run without wiring capacitance reaches
65.27 GHz, so the wiring keeps 0.526 of the rate.

Errors
~~~~~~

A run that cannot be trusted prints a line starting with ``toggle:`` on the
error output, exits with 1 and prints no figure. The bench stops on the same
ngspice messages and raw-file faults as the stress bench, and also in these
cases.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Case
     - Message
   * - 2 GHz fails or 200 GHz passes
     - the search cannot decide, with the worse output and its share
   * - the last two half periods at 0.5 GHz differ by more than 0.5 %
     - the output has not settled at the low frequency
   * - no full rising and falling edge in the last period at 0.5 GHz
     - the output lacks a full edge
   * - a transient that stops before its stop time
     - the transient ends early
   * - fewer than 20 samples in a judged period
     - the period holds too few samples
   * - a missing or malformed ``* toggle:`` line, or a drive file that
       holds ``VA`` or ``VAN``
     - the drive file cannot be read
   * - at typ, a netlist without a C element in its subcircuits
     - the netlist holds no wiring capacitor
   * - at typ, a netlist that reads another file, or a copy that cannot be
       read or differs from the netlist in more than its capacitors
     - the copy without wiring capacitors cannot be made or read

Hand check
~~~~~~~~~~

An output with a single pole of time constant tau, driven by a square wave
of period T, settles at tanh(T / (4 tau)) of its full swing, so it reaches
90 % at T = 4 tau atanh(0.9). For a single pole the 20 to 80 % transition
lasts tau ln 4. The transitions below are those that the toggle bench of the
full sign-off run printed at typ for Y, the output that sets the rate, from
its transient at 0.5 GHz.

.. list-table::
   :header-rows: 1
   :widths: 60 20

   * - Quantity
     - Value
   * - rise and fall of Y at 0.5 GHz, 20 to 80 %
     - 9.28 and 4.52 ps
   * - mean transition
     - 6.90 ps
   * - tau, the mean transition over ln 4
     - 4.98 ps
   * - T = 4 tau atanh(0.9)
     - 29.3 ps
   * - hand estimate, 1 / T
     - 34.1 GHz
   * - ``rate`` printed by the bench
     - 34.31 GHz

The hand estimate lies 0.6 % below the bench. The rise of Y takes twice as
long as its fall, and a single pole is a poor model of such an output.
Taking tau from the rise alone, 6.69 ps, gives 25.4 GHz.
``tests/test_toggle.py`` checks the bench's swing measurement on a synthetic
single-pole output against tanh(T / (4 tau)).

VEE drop bench
--------------

``benches/vee_drop.py`` measures the VEE drop of the routed block rift_tx
between the landings of its rift_bias and those of every tail source, for
the spec row ``block_vee_drop`` (at most 2 mV). The row asks for more than
the bench measures, and rift_tx as built misses it (doc/block.rst, What the
figure leaves out). At each corner it runs one ngspice operating point of
the extracted cells with the drive file ``benches/drive/vee_drop.sp``, in
which each cell draws from a VCC source named after it, and reads each
cell's supply current. It then solves the block's straps, TopVia2 and
landings with ``block/drop.py`` at the corner's temperature and prints the
largest drop as ``largest``. doc/block.rst describes the network, the
figures and a hand check of the solver.

Row benchmark
-------------

``make bench`` times rift-check on rows as well as on single cells. After
``benches/speed.py`` has timed deck (b) against the kit's DRC on each cell,
``benches/rows.py`` lays rows of 1, 4, 16 and 64 abutted rift_cmlbuf,
alternating R0 and MY, with ``python -m layout.row`` into ``build/rows/``.
On each row it times the whole rift-check command with decks (a) and (d),
and the kit's DRC deck in deep mode on one thread, both in the same run. It
prints a table of the cells, the HBTs, both times, their ratio and
rift-check's time per HBT, and under it two targets and whether each is met.
rift-check's time per HBT on the 64-cell row should be at most twice that on
one cell, and rift-check should take at most a tenth of the kit's DRC time on
the 64-cell row. Each command runs three times and its shortest time
counts, which leaves out most of what other work on the machine adds to a
run. The benchmark gates nothing. It exits with 0 when every run finished,
which means rift-check exited with 0 or 1 and the DRC wrote its report, and
with 2 when a row cannot be laid or a command fails.

``make bench`` at fe39726 on this 8-core machine, otherwise idle, gave:

.. list-table::
   :header-rows: 1

   * - Cells
     - HBTs
     - rift-check (s)
     - kit DRC (s)
     - Ratio
     - Per HBT (ms)
   * - 1
     - 13
     - 0.5
     - 8.4
     - 0.054
     - 35.0
   * - 4
     - 52
     - 0.6
     - 8.9
     - 0.067
     - 11.6
   * - 16
     - 208
     - 0.8
     - 12.0
     - 0.066
     - 3.8
   * - 64
     - 832
     - 1.1
     - 12.2
     - 0.089
     - 1.3

Both targets are met: the time per HBT on 64 cells is 0.04 times that on
one, and rift-check takes 0.089 of the kit's DRC time on 64 cells. The
share is close to its limit because both times are mostly fixed. The kit's
DRC in deep mode takes 8 to 12 s on every row, since it checks the repeated
cell once, and rift-check spends about 0.3 s importing klayout.db and its own
modules and about 0.15 s judging the 13 HBTs and 9 pairs of rift_cmlbuf once
before it carries those verdicts to every placement. Another run of the
rows of 1 and 64 cells on the same code gave 0.063 at 64 cells (0.9 s against
14.2 s), so the share moves by about 0.03 from run to run. Runs of the code
before its last speed changes, which judged each pair's two windows apart
and found each device's outline anew, gave 0.079 to 0.101.
