* rift_cmlbuf at fan-out one for the toggle bench
* toggle: input A AN 0.2
* toggle: output Y YN
* toggle: edge 10p

VCC VCC 0 {vdd}

* cell under test, loaded by a second buffer as fan-out
XDUT A AN Y YN VCC 0 VB rift_cmlbuf
XLOAD Y YN LY LYN VCC 0 VB rift_cmlbuf

* the bench adds VA and VAN from VCC to A and AN, a differential square wave
* between VCC - 0.2 V and VCC whose straight ramps take 10 ps from 20 to 80 %

* VB from rift_bias on a source of its own, as in the stress bench
VCCBIAS VCCBIAS 0 {vdd}
XBIAS VCCBIAS 0 VB rift_bias
