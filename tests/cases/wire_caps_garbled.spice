* wire_caps_garbled.spice  A capacitor line cut short in the middle of the file
.subckt ring vreg en out vss
Cw0 n0 vss 1.0f
Cw1 n1 vss 1.0f
Cw2 n2 vss 1.0f
Cw3 n2 vreg 0.1q
.ends ring
