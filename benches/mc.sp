mc bench: ring frequency with local mismatch, divider to level shifter
* ==============================================================================
* mc.sp  Ring frequency and regulator offset of one mismatch sample
* ==============================================================================
.include chain.spice

* VREG is back within 0.75 mV (0.2% of frequency) 0.24 us after the ring
* starts at tt, and the record holds 32 periods or more of the slowest
* sample.
.param tsettle = 0.3u
.param trecord = 0.18u

* ------------------------------------------------------------------------------
* Supplies, reference and bias
* ------------------------------------------------------------------------------

vvdda    vdda     0         {vdd}
vvddd    vddd     0         {vddd}
vvref    vref_in  0         1.2
rvref    vref_in  vref      100
ibias    0        ibias     2u
rbias    ibias    0         100meg

* regulator enabled from the operating point, ring started at 10 ns
ven      en_in    0         {vddd}
ren      en_in    en        1k
vrun     run_in   0         pulse(0 {vddd} 10n 100p 100p 1 2)
rrun     run_in   run       1k

* ------------------------------------------------------------------------------
* Circuit and counter clock input
* ------------------------------------------------------------------------------

xchain   vdda vddd 0 vref ibias en run fout vreg   chain
xwire    fout     0         cparasitic c=20f
xbuffer  clock    fout      vddd 0    sg13g2_buf_4
xclock   clock    0         cparasitic c=10f

.csparam tsettle={tsettle} trecord={trecord}

* ------------------------------------------------------------------------------
* Offset, frequency and supply sensitivity
* ------------------------------------------------------------------------------
* The offset is VREG less VTAP with the ring stopped: OTA offset and the
* loop's own error, divider mismatch excluded. The record runs from the ring's
* start, so that mc_post.py can fit this sample's supply sensitivity S to the
* frequency and VREG of each period while VREG recovers from its dip, and
* split the frequency deviation into shares.

.control
set wr_singlescale
op
let offset_mv = 1000*(v(vreg) - v(xchain.vtap))
let vtap_mv = 1000*v(xchain.vtap)
let tsettle_us = 1e6*tsettle
print offset_mv vtap_mv tsettle_us
destroy all
save fout vreg
let tstop = tsettle + trecord
tran 100p $&tstop 0 20p
wrdata mc.txt v(fout) v(vreg)
.endc

.end
