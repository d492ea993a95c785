tc bench: ring frequency over temperature, divider to level shifter
* ==============================================================================
* tc.sp  Box temperature coefficient of the ring frequency
* ==============================================================================
.include chain.spice

* A first run at 27 C, not recorded, gives the ring's mean current 0.15 to
* 0.25 us after its start. Every record then starts with that current drawn
* from VREG by ILOAD, which is switched off as the ring starts, so VREG hardly
* dips and 0.12 us of wait is enough. Without the load, VREG still creeps
* 0.35 us after the start and the ring reads about 0.1% slow at 125 C.
* tc_post.py refuses a record whose frequency drifts by more than 0.2%. Each
* record holds 32 periods or more at the slowest corner (about 170 MHz at
* ss, -40 C).
.param tprobe  = 0.25u
.param twait   = 0.12u
.param trecord = 0.21u
.param iload   = 0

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

.csparam tprobe={tprobe} twait={twait} trecord={trecord}

* ------------------------------------------------------------------------------
* Temperature sweep
* ------------------------------------------------------------------------------
* Each temperature starts from its own operating point with the ring stopped,
* and only the last part of the record is kept. tc_post.py fits a cubic
* through the six points for extremes that fall between them.

.control
set wr_singlescale
save fout vreg vvdda#branch
let tstop = twait + trecord
let tfrom = tprobe - 1e-7

option temp=27
op
let istopped = vvdda#branch
set istopped = "$&istopped"
tran 100p $&tprobe $&tfrom 20p
meas tran irunning avg vvdda#branch from=$&tfrom to=$&tprobe
let iring = $istopped - irunning
let ring_current_ua = 1e6*iring
print ring_current_ua
set iring = "$&iring"
destroy all

alterparam iload = $iring
reset
foreach t -40 -5 27 60 95 125
  option temp=$t
  tran 100p $&tstop $&twait 20p
  wrdata tc_{$t}.txt v(fout) v(vreg)
  destroy all
end
.endc

.end
