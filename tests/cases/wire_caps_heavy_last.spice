* wire_caps_heavy_last.spice  n0 and n1 1.0 fF, n2 1.2 fF: 20% spread
.subckt ring vreg en out vss
Cw0 n0 vss 1.0f
Cw1 n1 vss 1.0f
Cw2 n2 vss 1.2f
.ends ring
