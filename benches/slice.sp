* a slice of sixteen rift_cmlbuf cells on one rift_bias, with their local VEE spread over the block rule of +/-2 mV

VCC vcc 0 {vdd}
XBIAS vcc 0 vb rift_bias

* inputs follow VCC, and each cell's local VEE lies up to 2 mV above or below the bias cell's
VEE1 vee1 0 -0.002000
XCELL1 a1 an1 y1 yn1 vcc vee1 vb rift_cmlbuf
VA1 vcc a1 0
VAN1 vcc an1 0.2
VEE2 vee2 0 -0.001733
XCELL2 a2 an2 y2 yn2 vcc vee2 vb rift_cmlbuf
VA2 vcc a2 0
VAN2 vcc an2 0.2
VEE3 vee3 0 -0.001467
XCELL3 a3 an3 y3 yn3 vcc vee3 vb rift_cmlbuf
VA3 vcc a3 0
VAN3 vcc an3 0.2
VEE4 vee4 0 -0.001200
XCELL4 a4 an4 y4 yn4 vcc vee4 vb rift_cmlbuf
VA4 vcc a4 0
VAN4 vcc an4 0.2
VEE5 vee5 0 -0.000933
XCELL5 a5 an5 y5 yn5 vcc vee5 vb rift_cmlbuf
VA5 vcc a5 0
VAN5 vcc an5 0.2
VEE6 vee6 0 -0.000667
XCELL6 a6 an6 y6 yn6 vcc vee6 vb rift_cmlbuf
VA6 vcc a6 0
VAN6 vcc an6 0.2
VEE7 vee7 0 -0.000400
XCELL7 a7 an7 y7 yn7 vcc vee7 vb rift_cmlbuf
VA7 vcc a7 0
VAN7 vcc an7 0.2
VEE8 vee8 0 -0.000133
XCELL8 a8 an8 y8 yn8 vcc vee8 vb rift_cmlbuf
VA8 vcc a8 0
VAN8 vcc an8 0.2
VEE9 vee9 0 0.000133
XCELL9 a9 an9 y9 yn9 vcc vee9 vb rift_cmlbuf
VA9 vcc a9 0
VAN9 vcc an9 0.2
VEE10 vee10 0 0.000400
XCELL10 a10 an10 y10 yn10 vcc vee10 vb rift_cmlbuf
VA10 vcc a10 0
VAN10 vcc an10 0.2
VEE11 vee11 0 0.000667
XCELL11 a11 an11 y11 yn11 vcc vee11 vb rift_cmlbuf
VA11 vcc a11 0
VAN11 vcc an11 0.2
VEE12 vee12 0 0.000933
XCELL12 a12 an12 y12 yn12 vcc vee12 vb rift_cmlbuf
VA12 vcc a12 0
VAN12 vcc an12 0.2
VEE13 vee13 0 0.001200
XCELL13 a13 an13 y13 yn13 vcc vee13 vb rift_cmlbuf
VA13 vcc a13 0
VAN13 vcc an13 0.2
VEE14 vee14 0 0.001467
XCELL14 a14 an14 y14 yn14 vcc vee14 vb rift_cmlbuf
VA14 vcc a14 0
VAN14 vcc an14 0.2
VEE15 vee15 0 0.001733
XCELL15 a15 an15 y15 yn15 vcc vee15 vb rift_cmlbuf
VA15 vcc a15 0
VAN15 vcc an15 0.2
VEE16 vee16 0 0.002000
XCELL16 a16 an16 y16 yn16 vcc vee16 vb rift_cmlbuf
VA16 vcc a16 0
VAN16 vcc an16 0.2

.control
set num_threads=1
op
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
.endc

.end
