* rift_cmlbuf output swing in both input states, biased by rift_bias and loaded by a second rift_cmlbuf

VCC vcc 0 {vdd}
VA vcc a 0
VAN vcc an 0.2
XBIAS vcc 0 vb rift_bias
XDUT a an y yn vcc 0 vb rift_cmlbuf
XFANOUT y yn z zn vcc 0 vb rift_cmlbuf

.control
set num_threads=1

* A high
op
let y_high = v(y)
let yn_low = v(yn)

* A low
alter va dc = 0.2
alter van dc = 0
op
let y_low = v(y)
let yn_high = v(yn)

let swing_y = op1.y_high - op2.y_low
let swing_yn = op2.yn_high - op1.yn_low
echo "swing = $&swing_y"
echo "swing = $&swing_yn"
.endc

.end
