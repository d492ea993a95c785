system bench: whole monitor from enable to code, counter in d_cosim
* ==============================================================================
* system.sp  Whole circuit from enable to code
* ==============================================================================
.include ../analog/acacia_pmon.spice

.param fref      = 50e6
.param ten       = 200n
.param trst      = 50n
.param tstop     = 4.25u
.param ibias_src = 2u

* ------------------------------------------------------------------------------
* Supplies, reference and bias
* ------------------------------------------------------------------------------

* 1 ohm of VDDA source resistance. With an ideal source the run at ff,
* -40 C, 2.7 V, VDDD 1.08 V stopped on a timestep too small at the VDDA
* source when CODE was copied, 4.12 us into the run.
vvdda    vdda_in   0         {vdd}
rvdda    vdda_in   vdda      1
vvddd    vddd      0         {vddd}
vvref    vref_in   0         1.2
rvref    vref_in   vref      100
ibias    0         ibias     {ibias_src}
rbias    ibias     0         100meg

* ------------------------------------------------------------------------------
* Logic inputs, 50 ohm and 100 ps edges
* ------------------------------------------------------------------------------

ven      en_in     0         pulse(0 {vddd} {ten} 100p 100p 1 2)
ren      en_in     en        50
vrst     rst_in    0         pulse(0 {vddd} {trst} 100p 100p 1 2)
rrst     rst_in    rst_n_a   50
vclk     clk_in    0         pulse(0 {vddd} 3n 100p 100p {0.5/fref-100p} {1/fref})
rclk     clk_in    clk_ref_a 50

* ------------------------------------------------------------------------------
* Monitor and counter clock input
* ------------------------------------------------------------------------------

xdut     vdda vddd 0 vref ibias en fout   acacia_pmon
xwire    fout      0         cparasitic c=20f
xbuffer  fout_a    fout      vddd 0    sg13g2_buf_4
xclock   fout_a    0         cparasitic c=10f

* ------------------------------------------------------------------------------
* Counter, Icarus through d_cosim
* ------------------------------------------------------------------------------
* Bridge and output delays of 10 ps, far below a ring period. The output
* bridge's edges are 50 ps, nearer a logic cell's own. With 10 ps edges and
* the earlier 67 kohm bleeder, the run at tt, -40 C, 3.6 V, cap bcs, VDDD
* 1.08 V stopped on a timestep too small at a CLK_REF edge 60 ns after the
* window closed; with the 60 kohm bleeder it ran through with either. The
* counter here opens its window after 128 CLK_REF cycles instead of the
* product's 256, to keep the run short. VALID rises about 3.92 us after EN,
* and the record ends 4.05 us after EN. Settling is measured on FOUT against
* the last 64 periods of the record, and system_post.py refuses a record
* whose frequency still drifts by more than 0.2% over them.

.model logic_in  adc_bridge in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p
.model logic_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=50p t_fall=50p
.model counter   d_cosim simulation="ivlng" sim_args=["$ROOT/build/acacia_counter_w6"] delay=10p

ain      [rst_n_a en clk_ref_a fout_a] [rst_n_d en_d clk_ref_d fout_d] logic_in
acount   [rst_n_d en_d clk_ref_d fout_d]
+        [c19 c18 c17 c16 c15 c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 valid_d window_d]
+        counter
aout     [c19 c18 c17 c16 c15 c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 valid_d window_d]
+        [code19 code18 code17 code16 code15 code14 code13 code12 code11 code10
+         code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid_a window_a]
+        logic_out

.csparam ten={ten} trst={trst} tstop={tstop}

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
* ngspice drops trtol to 1 when XSPICE devices are present, which adds half
* again to the run time; the ring step is held by the 20 ps maximum instead.
.option xtrtol=7

.control
save fout clk_ref_a window_a valid_a en vvdda#branch vvddd#branch
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+ code10 code11 code12 code13 code14 code15 code16 code17 code18 code19
* sg13_hv terminals: python3 benches/system_post.py --nodes
save ibias vdda xdut.gate xdut.vreg xdut.vtap xdut.xldo.clamp1 xdut.xldo.clamp2
+ xdut.xldo.mid xdut.xota.bon xdut.xota.bst xdut.xota.clc xdut.xota.dish
+ xdut.xota.dish1 xdut.xota.dishs xdut.xota.enb xdut.xota.enb1 xdut.xota.fold1
+ xdut.xota.fold2 xdut.xota.ke xdut.xota.kn xdut.xota.load1 xdut.xota.load2
+ xdut.xota.mir xdut.xota.nc xdut.xota.nc1 xdut.xota.nrdy xdut.xota.nrdy1
+ xdut.xota.pb xdut.xota.pbc xdut.xota.pc xdut.xota.pcc xdut.xota.tail
+ xdut.xota.up
tran 100p $&tstop 0 20p

* code and strobe at the end of the run
let last = length(time) - 1
let code = 0
let bit = 0
while bit < 20
  let code = code + (v(code{$&bit})[last] gt 0.6) * 2^bit
  let bit = bit + 1
end
let strobe = v(valid_a)[last] gt 0.6
echo "code = $&code" > counter.txt
echo "valid = $&strobe" >> counter.txt

* Supply current over the last 0.5 us, at least 0.5 us after FOUT has
* settled at every corner, and FOUT while disabled. The counter's window
* opens before the ring has settled, so it would read the current low.
let tidle = tstop - 0.5e-6
meas tran ienable_a avg vvdda#branch from=$&tidle to=$&tstop
meas tran ienable_d avg vvddd#branch from=$&tidle to=$&tstop
let idd_ua = -1e6*(ienable_a + ienable_d)
meas tran fout_off_v max v(fout) from=$&trst to=$&ten
meas tran ioff_d avg vvddd#branch from=$&trst to=$&ten
let iddd_off_ua = -1e6*ioff_d
print idd_ua fout_off_v iddd_off_ua

* records for the post script
set wr_singlescale
meas tran ten_cross when v(en)=0.6 rise=1
echo "enable = $&ten_cross" >> counter.txt
wrdata edges.txt v(fout) v(clk_ref_a) v(window_a)
set wr_vecnames
linearize
wrdata stress.txt all
.endc

.end
