tc bench: ring frequency over temperature, divider to level shifter
* ==============================================================================
* tc.sp  Box temperature coefficient of the ring frequency
* ==============================================================================
.include chain.spice

* VREG is back within 0.75 mV (0.2% of frequency) 0.24 us after the ring
* starts at tt and ss, -40 C, and 0.14 us at ff, 125 C, but at 0.3 us the
* frequencies at -40 and 125 C still read 0.04% apart from a longer wait,
* which moves the box TC at tt by 3 ppm/C. The record holds 32 periods or
* more at the slowest corner (about 170 MHz at ss, -40 C).
.param tsettle = 0.35u
.param trecord = 0.21u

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
* Temperature sweep
* ------------------------------------------------------------------------------
* Each temperature starts from its own operating point with the ring stopped,
* and only the last part of the record is kept. The 20 ps maximum step holds
* the ring period within about 0.2%; 100 ps made the ring run 7% slow.
* tc_post.py fits a cubic through the six points for extremes that fall
* between them.

.control
set wr_singlescale
save fout
let tstop = tsettle + trecord
foreach t -40 -5 27 60 95 125
  option temp=$t
  tran 100p $&tstop $&tsettle 20p
  wrdata tc_{$t}.txt v(fout)
  destroy all
end
.endc

.end
