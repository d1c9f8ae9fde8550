* rift_bias with sixteen tail sources, each loaded by a rift_cmlbuf: tail currents, swings, VB, start-up and supply sensitivity

.csparam supply_voltage = {vdd}

VCC vcc 0 DC {vdd} PWL(0 0 10u {vdd})
VA vcc a 0
VAN vcc an 0.2
XBIAS vcc 0 vb rift_bias
XLOAD1 a an y1 yn1 vcc 0 vb rift_cmlbuf
XLOAD2 a an y2 yn2 vcc 0 vb rift_cmlbuf
XLOAD3 a an y3 yn3 vcc 0 vb rift_cmlbuf
XLOAD4 a an y4 yn4 vcc 0 vb rift_cmlbuf
XLOAD5 a an y5 yn5 vcc 0 vb rift_cmlbuf
XLOAD6 a an y6 yn6 vcc 0 vb rift_cmlbuf
XLOAD7 a an y7 yn7 vcc 0 vb rift_cmlbuf
XLOAD8 a an y8 yn8 vcc 0 vb rift_cmlbuf
XLOAD9 a an y9 yn9 vcc 0 vb rift_cmlbuf
XLOAD10 a an y10 yn10 vcc 0 vb rift_cmlbuf
XLOAD11 a an y11 yn11 vcc 0 vb rift_cmlbuf
XLOAD12 a an y12 yn12 vcc 0 vb rift_cmlbuf
XLOAD13 a an y13 yn13 vcc 0 vb rift_cmlbuf
XLOAD14 a an y14 yn14 vcc 0 vb rift_cmlbuf
XLOAD15 a an y15 yn15 vcc 0 vb rift_cmlbuf
XLOAD16 a an y16 yn16 vcc 0 vb rift_cmlbuf
.nodeset v(vb) = 1.0

.control
set num_threads=1

* forced-on operating point at the corner's supply
op
let tail1 = @q.xload1.xqt.qnpn13g2[ic] * 1000
echo "tail = $&tail1"
let tail2 = @q.xload2.xqt.qnpn13g2[ic] * 1000
echo "tail = $&tail2"
let tail3 = @q.xload3.xqt.qnpn13g2[ic] * 1000
echo "tail = $&tail3"
let tail4 = @q.xload4.xqt.qnpn13g2[ic] * 1000
echo "tail = $&tail4"
let tail5 = @q.xload5.xqt.qnpn13g2[ic] * 1000
echo "tail = $&tail5"
let tail6 = @q.xload6.xqt.qnpn13g2[ic] * 1000
echo "tail = $&tail6"
let tail7 = @q.xload7.xqt.qnpn13g2[ic] * 1000
echo "tail = $&tail7"
let tail8 = @q.xload8.xqt.qnpn13g2[ic] * 1000
echo "tail = $&tail8"
let tail9 = @q.xload9.xqt.qnpn13g2[ic] * 1000
echo "tail = $&tail9"
let tail10 = @q.xload10.xqt.qnpn13g2[ic] * 1000
echo "tail = $&tail10"
let tail11 = @q.xload11.xqt.qnpn13g2[ic] * 1000
echo "tail = $&tail11"
let tail12 = @q.xload12.xqt.qnpn13g2[ic] * 1000
echo "tail = $&tail12"
let tail13 = @q.xload13.xqt.qnpn13g2[ic] * 1000
echo "tail = $&tail13"
let tail14 = @q.xload14.xqt.qnpn13g2[ic] * 1000
echo "tail = $&tail14"
let tail15 = @q.xload15.xqt.qnpn13g2[ic] * 1000
echo "tail = $&tail15"
let tail16 = @q.xload16.xqt.qnpn13g2[ic] * 1000
echo "tail = $&tail16"
let swing1 = v(y1) - v(yn1)
echo "swing = $&swing1"
let swing2 = v(y2) - v(yn2)
echo "swing = $&swing2"
let swing3 = v(y3) - v(yn3)
echo "swing = $&swing3"
let swing4 = v(y4) - v(yn4)
echo "swing = $&swing4"
let swing5 = v(y5) - v(yn5)
echo "swing = $&swing5"
let swing6 = v(y6) - v(yn6)
echo "swing = $&swing6"
let swing7 = v(y7) - v(yn7)
echo "swing = $&swing7"
let swing8 = v(y8) - v(yn8)
echo "swing = $&swing8"
let swing9 = v(y9) - v(yn9)
echo "swing = $&swing9"
let swing10 = v(y10) - v(yn10)
echo "swing = $&swing10"
let swing11 = v(y11) - v(yn11)
echo "swing = $&swing11"
let swing12 = v(y12) - v(yn12)
echo "swing = $&swing12"
let swing13 = v(y13) - v(yn13)
echo "swing = $&swing13"
let swing14 = v(y14) - v(yn14)
echo "swing = $&swing14"
let swing15 = v(y15) - v(yn15)
echo "swing = $&swing15"
let swing16 = v(y16) - v(yn16)
echo "swing = $&swing16"
let vb = v(vb)
let degeneration = v(xload16.e4)
print vb

* tail current over the supply range of the plan
alter vcc dc = 3.42
op
let tail_low = @q.xload16.xqt.qnpn13g2[ic] * 1000
alter vcc dc = 3.78
op
let tail_high = @q.xload16.xqt.qnpn13g2[ic] * 1000
let supply = 100 * abs(op3.tail_high - op2.tail_low) / op1.tail16
print supply
alter vcc dc = $&supply_voltage

* start-up from a 10 us supply ramp, judged 10 us after its end
tran 20n 20u
meas tran degeneration_fast find v(xload16.e4) at=19.99u
let start_fast = 100 * abs(degeneration_fast / op1.degeneration - 1)
let tail_fast = op1.tail16 * degeneration_fast / op1.degeneration
print start_fast
echo "tail = $&tail_fast"

* start-up from a 10 ms supply ramp, judged 10 us after its end
alter @vcc[pwl] = [ 0 0 10m $&supply_voltage ]
tran 1u 10.01m
meas tran degeneration_slow find v(xload16.e4) at=10.0099m
let start_slow = 100 * abs(degeneration_slow / op1.degeneration - 1)
let tail_slow = op1.tail16 * degeneration_slow / op1.degeneration
print start_slow
echo "tail = $&tail_slow"
.endc

.end
