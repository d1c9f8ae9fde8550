* supply current of each cell that rift_tx uses, for the VEE drop bench
* one operating point; each cell draws from its own VCC source, named
* VCC_ and the cell's name, which the bench reads

VCC_RIFT_CMLBUF VCCBUF 0 {vdd}
XBUF A AN Y YN VCCBUF 0 VB rift_cmlbuf
VA A VCCBUF -0.2
VAN AN VCCBUF 0

VCC_RIFT_BIAS VCCBIAS 0 {vdd}
XBIAS VCCBIAS 0 VB rift_bias
