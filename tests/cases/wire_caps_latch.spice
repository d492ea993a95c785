* wire_caps_latch.spice  Latch nodes na 6.58 fF and nb 6.40 fF: 2.8% spread
.subckt lshift in out en vreg vddd vss
Cw0 na vss 4.0f
Cw1 na nb 1.2f
Cw2 na vddd 1.38f
Cw3 nb vss 4.0f
Cw4 nb vddd 1.2f
.ends lshift
