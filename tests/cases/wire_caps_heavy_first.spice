* wire_caps_heavy_first.spice  n0 1.2 fF, n1 and n2 1.0 fF: 20% spread
.subckt ring vreg en out vss
Cw0 n0 vss 1.2f
Cw1 n1 vss 1.0f
Cw2 n2 vss 1.0f
.ends ring
