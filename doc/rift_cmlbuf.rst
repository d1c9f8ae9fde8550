rift_cmlbuf
===========

rift_cmlbuf is a differential E2CL buffer. Each input drives two cascaded
emitter followers, and the second followers drive a current switch whose
collectors reach 200 ohm loads at VCC through two series diodes. The output
follows the input with a single-ended swing of about 200 mV below VCC.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Direction
     - Function
   * - A, AN
     - input
     - differential data, driven between VCC - 0.2 V and VCC
   * - Y, YN
     - output
     - differential data, Y follows A, high near VCC and low 200 mV below
   * - VCC
     - supply
     - 3.6 V +/- 5 %
   * - VEE
     - supply
     - 0 V, substrate
   * - VB
     - bias
     - base of the tail source, from rift_bias

Circuit
-------

.. list-table::
   :header-rows: 1
   :widths: 22 18 20 40

   * - Devices
     - Kind
     - Size
     - Role
   * - XQ1A, XQ1B
     - npn13G2
     - Nx = 1
     - first follower, about 0.5 mA
   * - XR1A, XR1B
     - rppd
     - w = 1 um, l = 20 um
     - first follower pull-down
   * - XD2A, XD2B
     - npn13G2
     - Nx = 1
     - collector diode of the second follower
   * - XQ2A, XQ2B
     - npn13G2
     - Nx = 2
     - second follower, about 1.0 mA
   * - XR2A, XR2B
     - rppd
     - w = 2 um, l = 13.6 um
     - second follower pull-down
   * - XRCA, XRCB
     - rppd
     - w = 2 um, l = 1.28 um
     - load, one unit segment of 200 ohm
   * - XD3A1, XD3A2, XD3B1, XD3B2
     - npn13G2
     - Nx = 1
     - two collector diodes per switch side
   * - XQ3A, XQ3B
     - npn13G2
     - Nx = 1
     - current switch, 1.0 mA tail
   * - XQT
     - npn13G2
     - Nx = 2
     - tail source
   * - XRT
     - rppd
     - w = 2 um, l = 0.89 um
     - tail degeneration of 0.15 V

The switch sits three V_BE below VCC, so each side carries two collector
diodes and its off-state V_CE stays well under the npn13G2's 1.6 V limit. The
second follower sees about two V_BE and carries one collector diode. The
followers are pulled down by rppd resistors rather than transistor current
sources, because no diode count keeps such a source inside the V_CE limit at
every corner. Their currents rise by 20 to 30 % at hot corners, and the
follower devices and resistor widths are sized for that.

The loads and the bias reference are built from the same rppd unit segment
(w = 2 um, l = 1.28 um), so that the contact heads scale with the body. The
tail current follows V_BG / (R_ref + R_deg), where R_ref is five unit segments
in series and R_deg the tail degeneration, and the swing is that current
times R_C (rift_bias).

The tail source is Nx = 2. At cold_low most of the tail current loss against
VCC = 3.9 V comes from the tail's own heating at the higher V_CE, not from
saturation, and the larger device halves that heating.

Bias
----

VB comes from rift_bias, which feeds up to 16 tail sources. Sign-off places
one rift_bias in the cell's fixture (``signoff/rift.toml``), on a supply of
its own so that the cell's Liberty leakage and energy leave the bias cell
out, and the benches in ``doc/benches.rst`` load one rift_bias with one and
with sixteen buffers.

Views
-----

The Liberty files lib/rift_typ.lib and lib/rift_slow.lib and the Verilog
model verilog/rift_cmlbuf.v are written by the characteriser
(``doc/characterisation.rst``), which adds specify delays to the functional
model in cells/rift_cmlbuf/rift_cmlbuf.v. The figures are in the datasheet,
``doc/datasheets/rift_cmlbuf.rst``.

Layout
------

The layout generator is ``cells/rift_cmlbuf/layout.py`` (``make`` runs it as
``python -m cells.rift_cmlbuf.layout``). The cell is 38.88 um wide, 81 width
pitches, and ``signoff run signoff/rift.toml`` reports an area of 1763.6 um2.

The A half lies left of the vertical centre line and the B half is its mirror
image, with every B device an M90 instance of its A partner and the wiring
near each matched pair drawn once and mirrored. Each half holds three
columns. The switch column next to the centre line carries the load under the
VCC rail and below it the two collector diodes and the switch. The follower
column holds the first follower, the second follower's diode and the second
follower, whose emitter lies level with the switch base. The outer column
holds the two pull-down resistors, whose lower ends drop into the VEE rail.
The tail source and its degeneration sit on the centre line above the VEE
rail, with the tail's base bar under the VB rail and reached from it by via
stacks at both ends.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Port
     - Layer
     - Place
   * - A, AN
     - Metal2
     - x = 0.72 and 1.68 um, y = 28.77 um
   * - Y, YN
     - Metal2
     - x = 37.20 and 38.16 um, y = 28.77 um
   * - VCC, VEE
     - Metal2, TopMetal1
     - rails over the full width, two strap landings each
   * - VB
     - Metal5
     - rail over the full width

AN, Y and YN cross the cell on Metal4 just under the VCC rail, outside the
1.0 um halo of every matched device. No signal uses Metal5 or TopMetal1. The
LEF view is written from the GDS by ``layout/lef.py`` and committed as
``lef/rift_cmlbuf.lef``.
