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
``python -m cells.rift_cmlbuf.layout``). The cell is 40.80 um wide, 85 sites
of rift_cml, and ``signoff run signoff/rift.toml`` reports an area of
1850.7 um2. It is a row cell on the template of ``doc/template.rst``.

The A half lies left of the vertical centre line and the B half is its mirror
image, with every B device an M90 instance of its A partner and all wiring of
the halves drawn once and mirrored. Each half holds three columns. The switch
column next to the centre line carries the load under the VCC rail and below
it the two collector diodes and the switch. The follower column holds the
first follower, the second follower's diode and the second follower, whose
emitter lies level with the switch base. The outer column holds the two
pull-down resistors, whose lower ends drop into the VEE rail, and their halo
ends 1.00 um inside the cell's side. The tail source and its degeneration sit
on the centre line above the VEE rail, with the tail's base bar under the VB
rail and reached from it by via stacks at both ends.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Port
     - Layer
     - Place
   * - A, AN
     - Metal2
     - x = 19.92 and 20.88 um, y = 28.83 to 30.03 um
   * - YN, Y
     - Metal2
     - x = 19.92 and 20.88 um, y = 35.91 to 37.11 um
   * - VCC, VEE
     - Metal2, TopMetal1
     - rails over the full width, three strap landings each
   * - VB
     - Metal5
     - rail over the full width

Pin pairs
~~~~~~~~~

The true and complement pins of each pair straddle the centre line, one site
to either side, so the route of each pin is the mirror image of its partner's
and the two are equal by construction. The cell has an odd number of sites so
that the centre line falls on a track. The output pins sit beside the foot of
each load, and a Metal2 link of 1.7 um joins them. Each input leaves its first
follower's base at the inner end, crosses the switch column on Metal3 in the
gap between the rings of the two collector diodes, and drops to its pin
through two Via2 beside it. Of the other arrangements, moving the followers
next to the centre line shortens the inputs by as much as it lengthens the
outputs, and halves mirrored about a horizontal axis would place matched HBTs
in opposite orientations, which deck (a) refuses. The pair order
is A left of AN and YN left of Y, because each half inverts, so a block that
joins Y to the next A crosses the pair once on its own layers.

No own Metal3 or Metal4 lies near a pin, so a router reaches each from Metal3
or with a stacked via from Metal4. The second follower's collector diode
reaches VCC on Metal2 in the lane between the columns, which leaves Metal3
free for the input. No own Metal4 runs across the cell.

The collector diodes switch off with the switch, and their small currents
then charge the nodes between them and the output node. The Metal2 strips of
the diode chain and the output are therefore 0.8 um wide, which carries the
load current at the em corner, where the emitter metal of the kit's device is
1.85 um. Their collector landings keep Metal1 over the whole collector bar, so
that the current spreads before it enters the bar's narrow metal, while Via1
and Metal2 keep the strip's width. With Metal2 over the whole bar as well,
the toggle bench gave 25.27 GHz at slow and 32.80 GHz at typ, against
25.61 GHz and 34.00 GHz with the narrow landing (``signoff sim
signoff/rift.toml toggle`` on both layouts at commit c0215ac). The toggle
bench at slow, run on the extracted netlist of this layout with 1.85 um
chain strips (24.4 GHz), gave 11 % more rate with every
wiring capacitor of the switch collectors removed, 10 % more for the nodes
between the diodes and 13 % more for A, AN, Y and YN, while removing those of
the follower nodes or the tail changed it by 1 % or less.

The LEF view is written from the GDS by ``layout/lef.py`` and committed as
``lef/rift_cmlbuf.lef``.
