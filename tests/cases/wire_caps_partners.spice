* wire_caps_partners.spice  na and nb 2.0 fF each, split unlike between partners
.subckt lshift in en vreg vddd out vss
X0 na inp vss vss sg13_lv_nmos w=1u l=0.13u
X1 nb inb vss vss sg13_lv_nmos w=1u l=0.13u
Cw0 na vss 1.0f
Cw1 na vddd 0.25f
Cw2 na en 0.25f
Cw3 na inp 0.5f
Cw4 nb vss 0.5f
Cw5 nb vddd 0.5f
Cw6 nb inb 0.75f
Cw7 nb out 0.25f
.ends lshift
