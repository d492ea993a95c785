model chain: divider to level shifter at one temperature
* ==============================================================================
* chain.sp  Whole-chain ring frequency against which the model is judged
* ==============================================================================
.include header.spice
.include cells.spice
.include chain.spice

* VREG is back within 0.75 mV 0.24 us after the ring starts, but it still
* creeps, and after 0.3 us the frequency drifted by 0.21% over the record at
* ss, 125 C, more than the 0.2% at which blocks.py refuses it. The record
* holds 24 periods at the slowest corner (about 165 MHz at ss, -40 C), since
* the row's limit is 2%.
.param tsettle = 0.4u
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
