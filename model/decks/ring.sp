model ring: ring and level shifter on a stepped VREG
* ==============================================================================
* ring.sp  Ring frequency and current at three VREG levels
* ==============================================================================
.include header.spice
.include cells.spice

* ring started at 10 ns, first level held longer for the ring's own start-up
.param vmid   = 0.970
.param vlow   = 0.955
.param vhigh  = 0.985
.param tstart = 110n
.param tdwell = 90n
.param tramp  = 2n

* ------------------------------------------------------------------------------
* VREG as the regulator delivers it
* ------------------------------------------------------------------------------
* The source stands for the closed loop, 5 ohm for its output resistance, and
* the two cap_cmim are the regulator's own load, as in the drawn ring's bench.

vvreg    vreg_in  0  pwl(0 {vmid} {tstart} {vmid} {tstart+tramp} {vlow}
+                        {tstart+tdwell} {vlow} {tstart+tdwell+tramp} {vhigh})
rvreg    vreg_in  vreg     5
xcload1  vreg     0        cap_cmim  w=57.7u  l=57.7u
xcload2  vreg     0        cap_cmim  w=57.7u  l=57.7u

vvddd    vddd     0        {vddd}
ven      en_in    0        pulse(0 {vddd} 10n 100p 100p 1 2)
ren      en_in    en       1k

* ------------------------------------------------------------------------------
* Ring, level shifter and counter clock input
* ------------------------------------------------------------------------------

xring    vreg      en       ring_out  0     ring
xlshift  ring_out  en       vreg      vddd  fout  0  lshift
xwire_r  ring_out  0        cparasitic c=2f
xwire    fout      0        cparasitic c=20f
xbuffer  clock     fout     vddd      0     sg13g2_buf_4
xclock   clock     0        cparasitic c=10f

.csparam tstart={tstart} tdwell={tdwell} tramp={tramp}

.control
set wr_singlescale
save fout vreg vvreg#branch
let tstop = tstart + 2*tdwell
tran 100p $&tstop 0 20p
wrdata ring.txt v(fout) v(vreg) i(vvreg)
let level_start_ns = 1e9*tstart
let level_dwell_ns = 1e9*tdwell
print level_start_ns level_dwell_ns
.endc

.end
