* ==============================================================================
* ring.spice  NAND-enabled inverter ring on VREG
* ==============================================================================
* VZTC 0.970 V, 21 stages, P/N 0.5 and L 0.18 um were chosen by the ring search
* (make search), whose results are in search/results.csv.

* ------------------------------------------------------------------------------
* Stage cells
* ------------------------------------------------------------------------------

.subckt ring_inv a y vdd vss
* P/N 0.5 from the search
XP  y  a  vdd  vdd  sg13_lv_pmos  w=0.25u  l=0.18u
* L from the search, W sets the ring current
XN  y  a  vss  vss  sg13_lv_nmos  w=0.5u   l=0.18u
.ends ring_inv

* The loop input sits next to the output and EN at the bottom of the stack,
* so the loop edge never waits on the stack's middle node.
.subckt ring_nand a en y vdd vss
* same as the inverter PMOS
XPA  y    a   vdd  vdd  sg13_lv_pmos  w=0.25u  l=0.18u
* holds y at VDD while EN is low, off while EN is above VDD
XPE  y    en  vdd  vdd  sg13_lv_pmos  w=0.25u  l=0.18u
* two in series, each twice the inverter NMOS
XNA  y    a   mid  vss  sg13_lv_nmos  w=1.0u   l=0.18u
XNE  mid  en  vss  vss  sg13_lv_nmos  w=1.0u   l=0.18u
.ends ring_nand

* ------------------------------------------------------------------------------
* Ring
* ------------------------------------------------------------------------------
* EN is VDDD logic and stays above VREG. With EN low the NAND holds n0 at
* VREG, the loop settles with n20 high, and out is low.

.subckt ring vreg en out vss

XNAND   n20  en   n0   vreg  vss   ring_nand
XINV1   n0   n1   vreg  vss   ring_inv
XINV2   n1   n2   vreg  vss   ring_inv
XINV3   n2   n3   vreg  vss   ring_inv
XINV4   n3   n4   vreg  vss   ring_inv
XINV5   n4   n5   vreg  vss   ring_inv
XINV6   n5   n6   vreg  vss   ring_inv
XINV7   n6   n7   vreg  vss   ring_inv
XINV8   n7   n8   vreg  vss   ring_inv
XINV9   n8   n9   vreg  vss   ring_inv
XINV10  n9   n10  vreg  vss   ring_inv
XINV11  n10  n11  vreg  vss   ring_inv
XINV12  n11  n12  vreg  vss   ring_inv
XINV13  n12  n13  vreg  vss   ring_inv
XINV14  n13  n14  vreg  vss   ring_inv
XINV15  n14  n15  vreg  vss   ring_inv
XINV16  n15  n16  vreg  vss   ring_inv
XINV17  n16  n17  vreg  vss   ring_inv
XINV18  n17  n18  vreg  vss   ring_inv
XINV19  n18  n19  vreg  vss   ring_inv
XINV20  n19  n20  vreg  vss   ring_inv

* output tap, one stage drives the level shifter input
XBUF    n20  out  vreg  vss   ring_inv

* The cell is drawn (layout/ring.py), so its wire loads come from extraction.

.ends ring
