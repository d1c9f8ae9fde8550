* duo, two pairs that share the supplies, as block/schematic.py writes a block
.include pair.spice

.subckt duo CK CKN D DN TX TXN VCC VEE
Xclock CK CKN clock clock_n VCC VEE pair
Xdata D DN TX TXN VCC VEE pair
.ends duo
