* rift_bias: bandgap-referenced tail bias for up to 16 tail sources

.subckt rift_bias VCC VEE VB

* feed from VCC, also the start-up path
XRFEED VCC OUT VEE rppd w=2u l=7u m=1 b=0

* bandgap core on the diode XQE, OUT lies one bandgap voltage above P
XR1 OUT B1 VEE rppd w=1u l=8u m=1 b=0
XQ1 B1 B1 P VEE npn13G2 Nx=1
XQ2 C2 B1 E2 VEE npn13G2 Nx=2
XR3 E2 P VEE rppd w=1u l=5.8u m=1 b=0
XR2 OUT C2 VEE rppd w=1u l=35u m=1 b=0
XQ3 OUT C2 P VEE npn13G2 Nx=1
XQE P P VEE VEE npn13G2 Nx=2

* reference resistor, five load unit segments from OUT to the reference diode
XRREF1 OUT N1 VEE rppd w=2u l=1.28u m=1 b=0
XRREF2 N1 N2 VEE rppd w=2u l=1.28u m=1 b=0
XRREF3 N2 N3 VEE rppd w=2u l=1.28u m=1 b=0
XRREF4 N3 N4 VEE rppd w=2u l=1.28u m=1 b=0
XRREF5 N4 VB VEE rppd w=2u l=1.28u m=1 b=0

* reference diode, a copy of the tail source
XQREF VB VB EREF VEE npn13G2 Nx=2
XRREFDEG EREF VEE VEE rppd w=2u l=0.89u m=1 b=0

.ends rift_bias
