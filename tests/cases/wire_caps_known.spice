* wire_caps_known.spice  Three nets of known load: n0 1.5 fF, n1 1.5 fF, n2 1.5 fF
.subckt ring vreg en out vss
X0 n1 n0 vss vss sg13_lv_nmos w=0.5u l=0.18u
Cw0 n0 vss 1.0f
Cw1 n0 n1 0.25f
Cw2 n0 n2 0.25e-15
Cw3 n1 vreg 1.25e-15
Cw4 n2 vss 0.75fF
Cw5 n2 vreg
+ 500a
.ends ring
