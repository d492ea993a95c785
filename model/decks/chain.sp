model chain: divider to level shifter at one temperature
* ==============================================================================
* chain.sp  Whole-chain ring frequency against which the model is judged
* ==============================================================================
.include header.spice
.include cells.spice
.include chain.spice

.include chain_load.spice

* ILOAD draws the ring's current from the ring runs at this corner until the
* ring starts, so VREG barely dips and 0.12 us of wait is enough, against
* 0.3 us from a bare start. The record holds 24 periods at the slowest
* corner (about 165 MHz at ss, -40 C), since the row's limit is 2%.
.param tsettle = 0.12u
.param trecord = 0.16u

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

* start-up load, zero from 12 ns on
iload    vreg     0         pwl(0 {iload} 10n {iload} 12n 0)

* ------------------------------------------------------------------------------
* Circuit and counter clock input
* ------------------------------------------------------------------------------

xchain   vdda vddd 0 vref ibias en run fout vreg   chain
xwire    fout     0         cparasitic c=20f
xbuffer  clock    fout      vddd 0    sg13g2_buf_4
xclock   clock    0         cparasitic c=10f

.csparam tsettle={tsettle} trecord={trecord}

.control
set wr_singlescale
save fout vreg
let tstop = tsettle + trecord
tran 100p $&tstop $&tsettle 20p
wrdata chain.txt v(fout) v(vreg)
let tsettle_ns = 1e9*tsettle
print tsettle_ns
.endc

.end
