rift_bias
=========

rift_bias sets the tail current of up to 16 current-mode cells. A bandgap
reference drives a resistor of load unit segments into a diode-connected copy
of the tail source, and every tail on the VB rail mirrors that diode. The tail
current is then a bandgap voltage over a sum of rppd resistances, so a cell's
swing, the tail current times a load of the same rppd unit segment, follows a
resistor ratio and not VCC.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Direction
     - Function
   * - VB
     - output
     - base of every tail source in the cells that the bias feeds, at most 16
   * - VCC
     - supply
     - 3.6 V +/- 5 %
   * - VEE
     - supply
     - 0 V, substrate

Circuit
-------

.. list-table::
   :header-rows: 1
   :widths: 22 18 20 40

   * - Devices
     - Kind
     - Size
     - Role
   * - XRFEED
     - rppd
     - w = 2 um, l = 7 um
     - feed from VCC into the reference node OUT, about 1.6 mA
   * - XQ1
     - npn13G2
     - Nx = 1
     - bandgap core, diode at about 0.19 mA
   * - XQ2, XR3
     - npn13G2, rppd
     - Nx = 2, w = 1 um, l = 5.8 um
     - bandgap core, the difference of the two V_BE across XR3
   * - XR1, XR2
     - rppd
     - w = 1 um, l = 8 um and 35 um
     - core currents from OUT, with the ratio of XR2 to XR3 setting the
       bandgap voltage
   * - XQ3
     - npn13G2
     - Nx = 1
     - shunt that holds OUT one bandgap voltage above P
   * - XQE
     - npn13G2
     - Nx = 2
     - diode under the core, node P
   * - XRREF1 to XRREF5
     - rppd
     - w = 2 um, l = 1.28 um each
     - reference resistor of five load unit segments from OUT to VB
   * - XQREF, XRREFDEG
     - npn13G2, rppd
     - Nx = 2, w = 2 um, l = 0.89 um
     - reference diode, a copy of the tail source with its degeneration

The core XQ1, XQ2, XQ3 with XR1 to XR3 is a shunt bandgap reference. XQ1 runs
at about nine times the current density of XQ2, and the difference of their
V_BE lies across XR3. The same current through XR2 adds a voltage that rises
with temperature to the falling V_BE of XQ3, so that OUT lies a nearly
constant 1.15 to 1.20 V above P. XQ3 takes whatever part of the feed current
the core and the reference resistor do not.

The core sits on the diode XQE, and the reference resistor ends on the
diode-connected tail copy XQREF. The V_BE of the two diodes cancel to first
order, so the reference current is

   I_ref = (V_BG + V_BE(XQE) - V_BE(XQREF)) / (R_ref + R_deg)

where R_ref is the five unit segments and R_deg the tail degeneration. Every
tail source has the Nx and the degeneration of XQREF (``[tail_source]`` in
``rules/template.toml``), so it carries the same current. The swing of a cell
is that current times one unit segment, about V_BG / 5.75, or 200 mV.

The feed resistor XRFEED always drives current into OUT, so the cell has no
zero-current state and needs no other start-up path. The bias rows below still
ramp VCC from 0 V and judge the tail current after the ramp.

VB is taken from XQREF itself, without an emitter follower. A follower would
put the reference diode's collector one V_BE above VB and OUT one more V_BE
higher, about 3.2 to 3.35 V at cold_low, which leaves no room for the feed in
3.42 V. The base currents of the tails are therefore drawn from the reference
current, which lowers every tail current by up to 16 / beta with 16 tails. The
rows with sixteen tails judge that loss.

The largest V_CE of any rift_bias HBT is the bandgap voltage across XQ3, about
1.2 V, so no collector diode is needed. The cell draws about 1.6 mA at typ,
all of it through XRFEED.

Performance
-----------

The bias rows of ``doc/benches.rst`` judge the cell with one and with sixteen
rift_cmlbuf loads on the extracted netlists at the five corners of the plan.
The figures below come from ``signoff run signoff/rift.toml``.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - Limit
     - Least
     - Greatest
   * - swing of a loaded rift_cmlbuf, 1 or 16 loads, VEE spread +/-2 mV
     - 180 to 220 mV
     - 187.4 mV
     - 212.9 mV
   * - tail current, 1 or 16 loads
     - 0.85 to 1.20 mA
     - 0.895 mA
     - 1.189 mA
   * - tail current change from VCC = 3.42 V to 3.78 V
     - 8 %
     - 4.37 %
     - 6.92 %
   * - start-up error 10 us after a 10 us or 10 ms ramp
     - 1 %
     - 0.00001 %
     - 0.00004 %
   * - VB, reported only
     -
     - 0.912 V
     - 1.055 V

The swing band of +/-10 % is shared among four contributions, each measured
in the same run. The supply takes up to +/-3.5 % (6.92 % over the whole
range, at slow). The base currents of sixteen tails lower every tail by up to
5 % against one tail (slow). A VEE difference of 2 mV between the bias and a
tail moves that tail by about 1 %. The rest, the bandgap's spread over
temperature and models and the rppd contact heads, moves the swing of one
buffer between 197.0 mV (cold_low) and 212.9 mV (hot_high).

Layout
------

The layout generator is ``cells/rift_bias/layout.py`` (``make`` runs it as
``python -m cells.rift_bias.layout``). The cell is 14.40 um wide, 30 sites
of rift_cml, and ``signoff run signoff/rift.toml`` reports an area of
653.2 um2. It is a row cell on the template of ``doc/template.rst``. Its
supply current of 2.07 mA at the em corner, from ``make operating``, needs one
strap landing of each supply.

Two resistor columns run up the left side of the cell and one transistor
column up the right side. The outer resistor column holds XR2 alone, from just
above the VEE rail to about 40 um. The inner one holds, from the bottom, XR1,
the reference segments XRREF5 to XRREF1 and XRFEED, whose upper head lies
under the VCC rail and is tied to it there. XRFEED and the five segments are
joined head to head in Metal1, so the reference current crosses no via from
XRFEED down to the lower head of XRREF5.

XQREF and XRREFDEG are drawn by the same code as the tail source of every
logic cell (``draw_tail_source`` in ``cells/rift_cmlbuf/layout.py``). They sit
at the same height, in the same orientation and with the same base stacks,
emitter strap, degeneration, collector landing and ties to VEE as XQT and XRT
in rift_cmlbuf. XQREF differs only in its diode strap and in its collector,
which leaves to the left on a 1.2 um Metal3 strip that brings the reference
current from XRREF5. A 2.0 um gap separates the ring of XQREF from the rings
of XQE, XQ1, XQ3 and XQ2 above it, which abut one another. XR3 lies in the
notch beside the Nx = 1 rings of XQ1 and XQ3. The emitter of XQE returns to
the VEE rail on a 1.2 um Metal2 strip down the right side, clear of the TRANS
region of XQREF. That strip sets the width, one pitch more than the devices
need.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Port
     - Layer
     - Place
   * - VCC, VEE
     - Metal2, TopMetal1
     - rails over the full width, one strap landing each
   * - VB
     - Metal5
     - rail over the full width, fed by via stacks at both ends of the base
       bar of XQREF

The core nets run across on Metal2 and up on Metal3 lanes beside the
transistor column and over the resistor columns. The lanes are 0.60 um wide,
except OUT at 0.70 um: OUT takes the whole reference current, 0.84 mA at the
em corner, and its Via2 arrays need two columns to keep each cut under the
0.4 mA of deck (b). No signal uses Metal4,
Metal5 or TopMetal1. The VB head of XRREF5 keeps the isolation spacing of
1.00 um from the transistor rings, as the VB stacks keep it from the ring of
XQREF. The LEF view is written from the GDS by ``layout/lef.py`` and committed
as ``lef/rift_bias.lef``, with VB as an analog output.
