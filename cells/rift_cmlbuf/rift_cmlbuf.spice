* rift_cmlbuf: E2CL buffer with two emitter followers per input side

.subckt rift_cmlbuf A AN Y YN VCC VEE VB

* first followers, 0.5 mA
XQ1A VCC A F1A VEE npn13G2 Nx=1
XQ1B VCC AN F1B VEE npn13G2 Nx=1
XR1A F1A VEE VEE rppd w=1u l=20u m=1 b=0
XR1B F1B VEE VEE rppd w=1u l=20u m=1 b=0

* second followers behind one collector diode, 1.0 mA
XD2A VCC VCC C2A VEE npn13G2 Nx=1
XD2B VCC VCC C2B VEE npn13G2 Nx=1
XQ2A C2A F1A F2A VEE npn13G2 Nx=2
XQ2B C2B F1B F2B VEE npn13G2 Nx=2
XR2A F2A VEE VEE rppd w=2u l=13.6u m=1 b=0
XR2B F2B VEE VEE rppd w=2u l=13.6u m=1 b=0

* loads, each one unit segment of the bias reference resistor
XRCA VCC YN VEE rppd w=2u l=1.28u m=1 b=0
XRCB VCC Y VEE rppd w=2u l=1.28u m=1 b=0

* two collector diodes per side
XD3A1 YN YN M3A VEE npn13G2 Nx=1
XD3A2 M3A M3A C3A VEE npn13G2 Nx=1
XD3B1 Y Y M3B VEE npn13G2 Nx=1
XD3B2 M3B M3B C3B VEE npn13G2 Nx=1

* current switch
XQ3A C3A F2A T VEE npn13G2 Nx=1
XQ3B C3B F2B T VEE npn13G2 Nx=1

* tail source, 0.15 V degeneration, Nx=2 to halve its self-heating
XQT T VB E4 VEE npn13G2 Nx=2
XRT E4 VEE VEE rppd w=2u l=0.89u m=1 b=0

.ends rift_cmlbuf
