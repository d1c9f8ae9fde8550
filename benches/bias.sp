* rift_bias with one tail source, loaded by a rift_cmlbuf: tail current, VB, start-up and supply sensitivity

.csparam supply_voltage = {vdd}

VCC vcc 0 DC {vdd} PWL(0 0 10u {vdd})
VA vcc a 0
VAN vcc an 0.2
XBIAS vcc 0 vb rift_bias
XLOAD a an y yn vcc 0 vb rift_cmlbuf
.nodeset v(vb) = 1.0

.control
set num_threads=1

* forced-on operating point at the corner's supply
op
let tail = @q.xload.xqt.qnpn13g2[ic] * 1000
let vb = v(vb)
let degeneration = v(xload.e4)
print tail vb

* tail current over the supply range of the plan
alter vcc dc = 3.42
op
let tail_low = @q.xload.xqt.qnpn13g2[ic] * 1000
alter vcc dc = 3.78
op
let tail_high = @q.xload.xqt.qnpn13g2[ic] * 1000
let supply = 100 * abs(op3.tail_high - op2.tail_low) / op1.tail
print supply
alter vcc dc = $&supply_voltage

* start-up from a 10 us supply ramp, judged 10 us after its end
tran 20n 20u
meas tran degeneration_fast find v(xload.e4) at=19.99u
let start_fast = 100 * abs(degeneration_fast / op1.degeneration - 1)
let tail_fast = op1.tail * degeneration_fast / op1.degeneration
print start_fast
echo "tail = $&tail_fast"

* start-up from a 10 ms supply ramp, judged 10 us after its end
alter @vcc[pwl] = [ 0 0 10m $&supply_voltage ]
tran 1u 10.01m
meas tran degeneration_slow find v(xload.e4) at=10.0099m
let start_slow = 100 * abs(degeneration_slow / op1.degeneration - 1)
let tail_slow = op1.tail * degeneration_slow / op1.degeneration
print start_slow
echo "tail = $&tail_slow"
.endc

.end
