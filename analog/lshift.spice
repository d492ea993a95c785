* ==============================================================================
* lshift.spice  Ring clock level shifter, VREG to VDDD
* ==============================================================================

.subckt lshift in en vreg vddd out vss

* ------------------------------------------------------------------------------
* VREG driver
* ------------------------------------------------------------------------------
* Tapered so that the ring's output tap sees one small inverter.

* small first stage, light load on the ring tap
XPIN1  inb   in    vreg  vreg  sg13_lv_pmos  w=1.0u  l=0.13u
XNIN1  inb   in    vss   vss   sg13_lv_nmos  w=0.5u  l=0.13u

* twice the first stage, drives one pull-down and one limiter gate
XPIN2  inp   inb   vreg  vreg  sg13_lv_pmos  w=2.0u  l=0.13u
XNIN2  inp   inb   vss   vss   sg13_lv_nmos  w=1.0u  l=0.13u

* ------------------------------------------------------------------------------
* Cross-coupled stage on VDDD
* ------------------------------------------------------------------------------
* Each load is a cross-coupled PMOS in series with a limiter PMOS gated from
* the VREG side. A high input leaves the limiter only VDDD - VREG of gate
* drive, so the pull-down it fights is nearly free at ss, -40 C, VDDD 1.32 V.

* pull-downs, sized for the least overdrive at ss, -40 C, VREG 0.9 V
XNPDA  na    inp   vss   vss   sg13_lv_nmos  w=1.0u  l=0.13u
XNPDB  nb    inb   vss   vss   sg13_lv_nmos  w=1.0u  l=0.13u

* limiters, full gate drive only when their side must rise
XPLIMA na    inp   xa    vddd  sg13_lv_pmos  w=0.6u  l=0.13u
XPLIMB nb    inb   xb    vddd  sg13_lv_pmos  w=0.6u  l=0.13u

* cross-coupled loads, narrow to keep the latch nodes small
XPCCA  xa    nb    vddd  vddd  sg13_lv_pmos  w=0.6u  l=0.13u
XPCCB  xb    na    vddd  vddd  sg13_lv_pmos  w=0.6u  l=0.13u

* dummy NOR input on nb, so that both latch nodes drive the same gate area.
* Its sources and drains sit on the rails, and it never conducts.
XPDUMB vddd  nb    vddd  vddd  sg13_lv_pmos  w=2.0u  l=0.13u
XNDUMB vss   nb    vss   vss   sg13_lv_nmos  w=1.0u  l=0.13u

* ------------------------------------------------------------------------------
* Enable and output gate
* ------------------------------------------------------------------------------
* With EN low VREG sits at VSS and both latch nodes float. FOUT is a NOR of
* na and the inverted enable, so the enable stack holds FOUT low from VDDD
* and blocks any crowbar path through the floating node.

* enable inverter, static
XPENB  enb   en    vddd  vddd  sg13_lv_pmos  w=0.5u  l=0.13u
XNENB  enb   en    vss   vss   sg13_lv_nmos  w=0.3u  l=0.13u

* NOR stack, sized for buf_4 plus 20 fF of wire at 500 MHz. The na PMOS
* sits at the VDDD end of the stack, so that its drain is ynor, not FOUT,
* and na sees less of the output swing than a gate with FOUT beside it.
XPNORA ynor  na    vddd  vddd  sg13_lv_pmos  w=2.0u  l=0.13u
XPNORE out   enb   ynor  vddd  sg13_lv_pmos  w=2.0u  l=0.13u
XNNORA out   na    vss   vss   sg13_lv_nmos  w=1.0u  l=0.13u
XNNORE out   enb   vss   vss   sg13_lv_nmos  w=0.5u  l=0.13u

.ends lshift
