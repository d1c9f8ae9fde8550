* pair as the cell's operating run names it: schematic device names, the
* ports in the extraction's order, a parasitic capacitor and a floating-net tie
.subckt pair VCC VEE A AN Y YN
XRA VCC YN VEE rppd l=1.28u w=2u
XRB VCC Y VEE rppd l=1.28u w=2u
XQA YN A t VEE npn13g2 nx=1
XQB Y AN t VEE npn13g2 nx=1
XRT t VEE VEE rppd l=10u w=1u
Cw0 Y YN 2e-16
Rfloat0 net_1 0 1e15
.ends pair
