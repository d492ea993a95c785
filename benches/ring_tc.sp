ring_tc bench: drawn ring over temperature on VREG at VZTC, level shifter load
* ==============================================================================
* ring_tc.sp  Box temperature coefficient of the drawn ring
* ==============================================================================
.include $ROOT/analog/lshift.spice

.param vreg     = 0.970
.param tsettle  = 50n
.param trecord  = 0.21u

* ------------------------------------------------------------------------------
* VREG as the regulator delivers it
* ------------------------------------------------------------------------------
* The source stands for the closed loop, 5 ohm for its output resistance as in
* the level-shifter testbench, and the two cap_cmim are the regulator's own
* load (about 10 pF). At the ring frequency the capacitor carries the ring's
* current ripple, and the resistor only drops the mean current (about 0.25 mV).

vvreg    vreg_in   0        {vreg}
rvreg    vreg_in   vreg     5
xcload1  vreg      0        cap_cmim  w=57.7u  l=57.7u
xcload2  vreg      0        cap_cmim  w=57.7u  l=57.7u

vvddd    vddd      0        {vddd}

* ring and level shifter enabled at 10 ns
ven      en_in     0        pulse(0 {vddd} 10n 100p 100p 1 2)
ren      en_in     en       1k

* ------------------------------------------------------------------------------
* Ring, level shifter and counter clock input
* ------------------------------------------------------------------------------

xring    vreg      en       ring_out  0        ring
xlshift  ring_out  en       vreg      vddd     fout  0  lshift
xwire    fout      0        cparasitic c=20f
xbuffer  clock     fout     vddd      0        sg13g2_buf_4
xclock   clock     0        cparasitic c=10f

.csparam tsettle={tsettle} trecord={trecord}

* ------------------------------------------------------------------------------
* Temperature sweep
* ------------------------------------------------------------------------------
* Trapezoidal integration with a 20 ps maximum step, because a coarser step
* reads the ring slow, and at 25 ps its period wanders by 0.2% at ff, -5 C.
* The record holds 32 periods or more at every corner, and tc_post.py fits a
* cubic through the six points for extremes between them.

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
