Sizing study
============

The emitter area of every HBT follows the rule of Rein and Möller (Design
Considerations for Very-High-Speed Si-Bipolar IC's Operating up to 50 Gb/s,
section IV-B, equation 4), A_E,min = I_C / j_CK. Here j_CK is the collector
current density at which f_T of the kit's npn13G2 model peaks, for Nx = 1
(emitter 0.07 x 0.90 um, 0.063 um2 per Nx), at the hbt_wcs corner and 125 C.
Since j_CK falls with V_CE (design review, finding S3), the study tabulates it
from 0.30 to 1.60 V, and each HBT is judged at the V_CE it actually sees.

j_CK against V_CE
-----------------

At V_CE = 0.8 V, f_T peaks at 226.3 GHz and I_C = 1.810 mA, which gives
j_CK = 28.73 mA/um2. The table below lists selected points of the study. Both
were made by ``python -m char.jck`` on this machine with ngspice 45.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - V_CE (V)
     - I_C at the peak (mA)
     - f_T at the peak (GHz)
     - j_CK (mA/um2)
   * - 0.30
     - 0.845
     - 150.2
     - 13.41
   * - 0.40
     - 1.192
     - 172.5
     - 18.92
   * - 0.45
     - 1.353
     - 180.9
     - 21.48
   * - 0.50
     - 1.489
     - 188.1
     - 23.64
   * - 0.525
     - 1.541
     - 191.4
     - 24.47
   * - 0.60
     - 1.615
     - 200.7
     - 25.64
   * - 0.70
     - 1.593
     - 213.9
     - 25.29
   * - 0.75
     - 1.708
     - 220.6
     - 27.10
   * - 0.80
     - 1.810
     - 226.3
     - 28.73
   * - 0.90
     - 2.036
     - 235.7
     - 32.32
   * - 1.00
     - 2.296
     - 242.1
     - 36.44
   * - 1.20
     - 2.568
     - 249.3
     - 40.76
   * - 1.60
     - 2.712
     - 255.0
     - 43.05

j_CK nearly doubles from 0.30 V to 0.60 V. Between 0.575 V and 0.7125 V it
stays between 25.29 and 25.68 mA/um2, with a shallow minimum at 0.70 V, and
above 0.7125 V it rises steeply again to 36.44 mA/um2 at 1.0 V. Above 1.2 V it
flattens out towards 43.05 mA/um2 at 1.60 V. Interpolated in the table, j_CK
at 0.52 V, where a conducting rift_cmlbuf switch sits at hot_high, is
24.30 mA/um2, 15 % below the value at 0.8 V.

The full table is ``rules/jck.toml``, which ``char/jck.py`` writes and which
is not edited by hand. It holds the corner, temperature, emitter area and a
one-line method, and one ``[[point]]`` per V_CE with these keys.

.. list-table::
   :header-rows: 1
   :widths: 20 15 65

   * - Key
     - Unit
     - Meaning
   * - ``vce``
     - V
     - collector-emitter voltage, rising from point to point
   * - ``ic_peak``
     - mA
     - collector current at the f_T peak for Nx = 1
   * - ``ft_peak``
     - GHz
     - f_T at the peak
   * - ``jck``
     - mA/um2
     - ``ic_peak`` over the emitter area

``char.jck.read_table`` reads the table and refuses a missing or unknown key,
a V_CE that does not rise, and a ``jck`` that does not match ``ic_peak`` over
the emitter area. ``char.jck.jck_at(table, vce)`` interpolates j_CK linearly
between points and refuses a V_CE outside 0.30 to 1.60 V.

Running the study
-----------------

``python -m char.jck`` runs the study from the top of the repository, writes
the table and prints j_CK at 0.8 V. It makes two ngspice runs per V_CE, 88 in
all, and took about 3 s on two cores.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Option
     - Meaning
   * - ``--output FILE``
     - table to write (default ``rules/jck.toml``)
   * - ``--workers N``
     - ngspice runs at a time, 1 or 2 (default 2)
   * - ``--run-folder DIR``
     - folder for the decks and logs of every run (default ``build/jck``)
   * - ``--compare``
     - runs the second method at 0.8 V instead of the study

The command exits with 0 when it wrote the table or the methods agreed, with 1
when the methods disagreed, and with 2 when it could not run.

Method
------

The testbench holds the collector of one npn13G2 with Nx = 1 at V_CE, ties
emitter and substrate to ground, and drives the base with a DC current and a
unit AC current. The model comes from the kit's ``cornerHBT.lib``, section
hbt_wcs, found through ``$PDK_ROOT``. The model's self-heating is left on, so
the junction runs above the 125 C ambient at high current. ngspice runs in
batch mode without an init file and with one thread, and at most two runs go
at a time.

f_T is ``|h21|`` x 20 GHz, read where ``|h21|`` x f is flat, as in
``benches/ft_sweep.sp``, which notes that the direct unity-gain crossing reads
high from feed-through of the base-collector capacitance.

For each V_CE, a coarse sweep of 49 base currents from 1 to 100 uA in steps of
about 10 % finds the largest f_T, and a fine sweep of 41 base currents spans
four coarse steps on each side of it. A parabola in ln I_C through the fine
samples within 0.05 of the largest one in ln I_C gives the peak at its vertex.
The window is kept narrow because f_T falls faster above its peak than below,
so that a wider window pulls the vertex towards lower currents.

The V_CE grid starts at steps of 0.05 V. Wherever the second differences of
j_CK show that linear interpolation between neighbours could be off by more
than 0.05 mA/um2, the step is halved, down to 12.5 mV. The present table has
44 points, with the finer steps between 0.40 and 1.00 V.

The study stops with an error, and writes no table, when ngspice, the kit or
the model is missing, when a run fails or prints anything beyond its progress
notes, when a run gives fewer points than asked or a line that cannot be read,
or when the largest f_T lies so close to the edge of a sweep that the range
must be widened. Only the singular-matrix warnings and the self-heating NaN
notice that ngspice prints when Newton fails from a fresh start are let
through, and only when the gmin stepping that follows completes.

Second method
-------------

``python -m char.jck --compare`` repeats the sweep at V_CE = 0.8 V with
f_T = f / Im(1/h21) at 5 GHz, which removes the finite low-frequency gain from
the reading and works at a quarter of the frequency. It exits with 1 when the
two j_CK figures differ by more than 10 %.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Method at V_CE = 0.8 V
     - I_C (mA)
     - f_T (GHz)
     - j_CK (mA/um2)
   * - ``|h21|`` x 20 GHz (the study)
     - 1.810
     - 226.3
     - 28.73
   * - f / Im(1/h21) at 5 GHz
     - 1.818
     - 225.9
     - 28.86
   * - g_m / (2 pi C) from the operating point, not judged
     - 2.666
     - 375.7
     - 42.32

These figures were made by ``python -m char.jck --compare`` on this machine.
The second method lies 0.44 % above the study. The comparison also prints
f_T from the model's operating-point quantities, g_m over 2 pi times the sum
of C_be, C_bex, C_bc, C_bcx and C_bep. These quantities describe the intrinsic
transistor only, without its emitter and collector series resistances, and
that figure peaks 47 % higher in current, so it is not used.

Per-device sizing
-----------------

The stress bench (``doc/benches.rst``) sets the collector current of every
HBT against j_CK at the V_CE of the same sample, over a transient at each of
the five corners. The table gives, for each HBT, the sample with the largest
ratio over all corners and over both rift_cmlbuf instances of the bench (the
buffer under test and its fan-out), its I_C and V_CE there, the ratio itself,
and Nx_min = ceil(I_C / (j_CK(V_CE) x 0.063 um2)), which is the ratio times Nx
rounded up. Every chosen Nx is at least its Nx_min. The figures come from
``signoff run signoff/rift.toml`` on the extracted netlists, read from the
stress bench's log of each corner.

.. list-table::
   :header-rows: 1
   :widths: 16 12 6 12 12 12 14 16

   * - Cell
     - HBT
     - Nx
     - I_C (mA)
     - Corner
     - V_CE (V)
     - I_C over j_CK current
     - Nx_min
   * - rift_bias
     - XQ1
     - 1
     - 0.271
     - hot_high
     - 0.720
     - 0.167
     - 1
   * - rift_bias
     - XQ2
     - 2
     - 0.059
     - hot_high
     - 0.666
     - 0.018
     - 1
   * - rift_bias
     - XQ3
     - 1
     - 0.707
     - cold_high
     - 1.188
     - 0.276
     - 1
   * - rift_bias
     - XQE
     - 2
     - 0.901
     - hot_high
     - 0.742
     - 0.267
     - 1
   * - rift_bias
     - XQREF
     - 2
     - 1.188
     - hot_high
     - 0.756
     - 0.345
     - 1
   * - rift_cmlbuf
     - XD2A
     - 1
     - 1.594
     - hot_high
     - 0.815
     - 0.870
     - 1
   * - rift_cmlbuf
     - XD2B
     - 1
     - 1.594
     - hot_high
     - 0.815
     - 0.870
     - 1
   * - rift_cmlbuf
     - XD3A1
     - 1
     - 1.215
     - hot_high
     - 0.800
     - 0.671
     - 1
   * - rift_cmlbuf
     - XD3A2
     - 1
     - 1.218
     - hot_high
     - 0.801
     - 0.672
     - 1
   * - rift_cmlbuf
     - XD3B1
     - 1
     - 1.217
     - hot_high
     - 0.798
     - 0.674
     - 1
   * - rift_cmlbuf
     - XD3B2
     - 1
     - 1.222
     - hot_high
     - 0.798
     - 0.676
     - 1
   * - rift_cmlbuf
     - XQ1A
     - 1
     - 0.758
     - hot_high
     - 0.834
     - 0.408
     - 1
   * - rift_cmlbuf
     - XQ1B
     - 1
     - 0.758
     - hot_high
     - 0.834
     - 0.408
     - 1
   * - rift_cmlbuf
     - XQ2A
     - 2
     - 1.637
     - hot_high
     - 0.762
     - 0.472
     - 1
   * - rift_cmlbuf
     - XQ2B
     - 2
     - 1.643
     - hot_high
     - 0.764
     - 0.472
     - 1
   * - rift_cmlbuf
     - XQ3A
     - 1
     - 1.253
     - hot_high
     - 0.518
     - 0.821
     - 1
   * - rift_cmlbuf
     - XQ3B
     - 1
     - 1.253
     - hot_high
     - 0.518
     - 0.821
     - 1
   * - rift_cmlbuf
     - XQT
     - 2
     - 0.914
     - cold_low
     - 0.468
     - 0.325
     - 1

The collector diodes XD2A and XD2B of the second followers come closest to
the limit, at 0.87 of their j_CK current at hot_high, because they carry the
second follower's full current at Nx = 1. The switches follow at 0.82, at a
V_CE of only 0.52 V, where j_CK is about 16 % below its value at 0.8 V. The
upper switches stay at Nx_min, as the reference paper recommends.
