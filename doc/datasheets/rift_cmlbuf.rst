rift_cmlbuf datasheet
=====================

rift_cmlbuf is a differential E2CL buffer with two emitter followers per
input side, biased from rift_bias (doc/rift_cmlbuf.rst). Y follows A and YN
follows AN. The inputs are driven between VCC - 0.2 V and VCC, and the
outputs swing about 200 mV below VCC.

Figures are given at the two characterisation corners of ``signoff/rift.toml``.

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Corner
     - Conditions
   * - typ
     - mos tt, hbt typ, res typ, cap typ, 25 C, VCC = 3.6 V
   * - slow
     - mos ss, hbt wcs, res wcs, cap wcs, 125 C, VCC = 3.42 V

Performance
-----------

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 30

   * - Figure
     - typ
     - slow
     - Source
   * - single-ended swing, one fan-out
     - 205.0 mV
     - 198.3 mV
     - ``swing`` row
   * - supply current, without rift_bias
     - 4.07 mA
     - 3.60 mA
     - leakage in lib/
   * - delay A to Y, rise and fall
     - 8.11 and 8.11 ps
     - 10.27 and 10.27 ps
     - lib/
   * - output transition, rise and fall
     - 12.25 and 7.05 ps
     - 14.82 and 8.80 ps
     - lib/
   * - maximum toggle rate, one fan-out without routing, ideal input
       ramps of 10 ps from 20 to 80 %
     - 34.31 GHz
     - 25.73 GHz
     - ``toggle_rate_typ`` and ``toggle_rate`` rows
   * - maximum toggle rate without wiring capacitance
     - 65.27 GHz
     -
     - ``rate_unwired`` of the toggle bench
   * - share of that rate that the wiring keeps
     - 0.526
     -
     - ``rate_kept`` of the toggle bench
   * - input capacitance, A and AN
     - 3.73 and 3.73 fF
     - 4.03 and 4.03 fF
     - lib/
   * - area
     - 1850.69 um2
     - 1850.69 um2
     - lef/rift_cmlbuf.lef

The rows come from a run of ``signoff run signoff/rift.toml`` on this layout
that ended SIGNOFF PASS, read from its spec/values.csv. The toggle rate
without wiring and its share come from the same run's toggle bench log at
typ. The figures marked lib/ are read from lib/rift_typ.lib and
lib/rift_slow.lib, which ``make lib`` writes and ``signoff`` simulates
again. Delays and transitions are those of the tables at an input transition
of 15 ps and a load of 10 fF on each output, and the supply current is the
cell's leakage power over VCC. The delay is the same for Y and YN, because
it runs between the crossings of the pairs. The rising output is slower than
the falling one, because it is pulled up by its 200 ohm load while the
switch pulls the other side down.

The swing was checked against the tail current times the load. The
``bias_tail`` row gives 1.031 mA at typ and an operating point of one load
segment in ngspice gives 200.4 ohm, so the swing would be 206.6 mV, 0.8 %
above the 205.0 mV of the ``swing`` row. The supply current was checked
against the design currents of doc/rift_cmlbuf.rst, 0.5 mA in each first
follower, 1.0 mA in each second follower and 1.0 mA in the tail, 4.0 mA in
all, which lies 1.7 % under the characterised 4.07 mA at typ. The toggle rate
was checked against a single-pole estimate from the measured output
transitions in doc/benches.rst, which gives 25.4 to 34.1 GHz at typ against
the bench's 34.31 GHz.

rift_bias adds 1.66 mA at typ for up to sixteen cells, which the supply
current above leaves out.

Comparison with the kit
-----------------------

The kit's sg13g2_buf_1 is a 1.2 V CMOS buffer with rail-to-rail output, and
it is given here for scale. ``python -m char.compare`` reads both cells'
Liberty tables at the kit's smallest input transition, 18.6 ps, and a load of
10 fF, interpolated linearly in both indexes. The kit's figures come from its
libraries sg13g2_stdcell_typ_1p20V_25C and sg13g2_stdcell_slow_1p08V_125C.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - rift_cmlbuf typ
     - sg13g2_buf_1 typ
     - rift_cmlbuf slow
     - sg13g2_buf_1 slow
   * - area
     - 1850.69 um2
     - 7.26 um2
     - 1850.69 um2
     - 7.26 um2
   * - delay, rise
     - 8.21 ps
     - 76.06 ps
     - 10.37 ps
     - 115.52 ps
   * - delay, fall
     - 8.21 ps
     - 74.87 ps
     - 10.37 ps
     - 114.39 ps

rift_cmlbuf is nine to eleven times faster at 255 times the area, and it
draws its 4 mA whether or not it switches.

Limits
------

The toggle rate meets the binding 25 GHz at slow by 2.9 % and misses the
stretch row's 40 GHz at typ. Y sets the rate at typ, with YN at 91.1 % of its
swing at the same frequency. The cell's own wiring keeps 53 % of the rate
that the devices alone reach at typ. Most of the rest is spent on the output
node and on the nodes of the collector diodes, which charge through diodes
that the switch has turned off (doc/rift_cmlbuf.rst, Pin pairs). A and AN
have equal routes and equal input capacitance.

Both rates hold for one cell with one fan-out and no routing. 25 GHz is the
square wave of the reference paper's 50 Gb/s, but the rate does not carry
over to routed cells. In the routed rift_tx at slow, with D, DN, CK and CKN
driven from ideal sources with 10 ps edges and one rift_cmlbuf on TX and TXN,
no output of the data path from ``stage_0`` to ``output_buffer`` keeps 90 %
of its swing at 25 GHz. The routes cost more than the 2.9 % margin, and no
bench of the project loads a cell with routes.

The Liberty tables assume that Y and YN carry equal loads, and the energy of
the pair stands once, on Y (doc/characterisation.rst).
