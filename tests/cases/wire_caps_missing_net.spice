* wire_caps_missing_net.spice  n2 carries no capacitor
.subckt ring vreg en out vss
X0 n2 n1 vss vss sg13_lv_nmos w=0.5u l=0.18u
Cw0 n0 vss 1.0f
Cw1 n1 vss 1.0f
.ends ring
