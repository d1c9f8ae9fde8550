* rift_cmlbuf stimulus for the stress bench
* stress: tran 2p 44n

VCC VCC 0 {vdd}

* cell under test, loaded by a second buffer as fan-out
XDUT A AN Y YN VCC 0 VB rift_cmlbuf
XLOAD Y YN LY LYN VCC 0 VB rift_cmlbuf

* inputs between VCC - 0.2 V and VCC with 20 ps ramps: bits 1010 of 10 ns,
* then 10101100 10111000 1010 of 100 ps from 40 ns
VA A VCC PWL(0 0
+ 10n 0 10.02n -0.2
+ 20n -0.2 20.02n 0
+ 30n 0 30.02n -0.2
+ 40n -0.2 40.02n 0
+ 40.1n 0 40.12n -0.2
+ 40.2n -0.2 40.22n 0
+ 40.3n 0 40.32n -0.2
+ 40.4n -0.2 40.42n 0
+ 40.6n 0 40.62n -0.2
+ 40.8n -0.2 40.82n 0
+ 40.9n 0 40.92n -0.2
+ 41n -0.2 41.02n 0
+ 41.3n 0 41.32n -0.2
+ 41.6n -0.2 41.62n 0
+ 41.7n 0 41.72n -0.2
+ 41.8n -0.2 41.82n 0
+ 41.9n 0 41.92n -0.2)
VAN AN VCC PWL(0 -0.2
+ 10n -0.2 10.02n 0
+ 20n 0 20.02n -0.2
+ 30n -0.2 30.02n 0
+ 40n 0 40.02n -0.2
+ 40.1n -0.2 40.12n 0
+ 40.2n 0 40.22n -0.2
+ 40.3n -0.2 40.32n 0
+ 40.4n 0 40.42n -0.2
+ 40.6n -0.2 40.62n 0
+ 40.8n 0 40.82n -0.2
+ 40.9n -0.2 40.92n 0
+ 41n 0 41.02n -0.2
+ 41.3n -0.2 41.32n 0
+ 41.6n 0 41.62n -0.2
+ 41.7n -0.2 41.72n 0
+ 41.8n 0 41.82n -0.2
+ 41.9n -0.2 41.92n 0)

* the bias cell keeps the corner's supply when the bench raises VCC to
* 3.9 V, so that the tail loss measures headroom alone and not the bias
* cell's own supply sensitivity, which the bias rows judge
VCCBIAS VCCBIAS 0 {vdd}
XBIAS VCCBIAS 0 VB rift_bias
