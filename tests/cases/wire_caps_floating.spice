* wire_caps_floating.spice  A resistor body left floating by the extraction
.subckt divider vref vtap vss
X0 vref n0 vss rppd l=10u w=1u b=0
X1 n0 vtap vss rppd l=10u w=1u b=0
Cw0 n0 vss 1.0f
Cw1 vtap vss 1.0f
Cw2 n0 body0 0.5f
Cw3 body0 vss 3.0f
Cw4 body1 vss 2.0f
Cw5 body1 vtap 0.25f
Cw6 vref vss 0.5f
Rfloat0 body0 0 1e15
Rfloat1 body1 0 1e15
.ends divider
