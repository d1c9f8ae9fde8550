* pair, a switch on rppd loads and an rppd tail of about 1.1 mA
.subckt pair A AN Y YN VCC VEE
XRA VCC YN VEE rppd w=2u l=1.28u m=1 b=0
XRB VCC Y VEE rppd w=2u l=1.28u m=1 b=0
XQA YN A T VEE npn13G2 Nx=1
XQB Y AN T VEE npn13G2 Nx=1
XRT T VEE VEE rppd w=1u l=10u m=1 b=0
.ends pair
