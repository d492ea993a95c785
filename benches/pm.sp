pm bench: regulator loop gain with the ring stopped and oscillating
* ==============================================================================
* pm.sp  Regulator phase margin, ring stopped and oscillating
* ==============================================================================

* ------------------------------------------------------------------------------
* Run parameters
* ------------------------------------------------------------------------------
* The ring start, the tones and the VREF step are switched per analysis with
* alterparam. The defaults hold the ring stopped for the .ac and step runs.

.param tring  = 1
.param amp    = 0
.param base   = 1meg
.param vstep  = 12m

* ------------------------------------------------------------------------------
* Supplies, reference and bias
* ------------------------------------------------------------------------------

vvdda    vdda     0         {vdd}
vvddd    vddd     0         {vddd}
vvref    vref_in  0         pwl(0 1.2 50n 1.2 60n {1.2 + vstep})
rvref    vref_in  vref      100
ibias    0        ibias     2u
rbias    ibias    0         100meg

* regulator enabled from the operating point, ring started at tring
ven      en_in    0         {vddd}
ren      en_in    en        1k
vrun     run_in   0         pulse(0 {vddd} {tring} 100p 100p 1 2)
rrun     run_in   run       1k

* ------------------------------------------------------------------------------
* Regulator, loop opened at the OTA's feedback input
* ------------------------------------------------------------------------------
* VFB drives the loop and VREG is where it returns. Both the OTA's input
* gate and its compensation capacitor hang on VFB, so the pin is not an ideal
* injection point. The .ac run therefore adds a current injection (IINJ) and
* combines the two, while the transient has the voltage injection alone.

xdivider vref     vtap      0                        divider
xota     vtap     vfb       gate  ibias en vdda 0    ota
xldo     gate     vreg      vdda  0                  ldo

vinj2    vfb      inj5      dc 0  ac 1  sin(0 {amp} {2*base})
iinj     0        vreg      dc 0  ac 0
vinj5    inj5     inj11     dc 0        sin(0 {amp} {5*base})
vinj11   inj11    vreg      dc 0        sin(0 {amp} {11*base})

* ------------------------------------------------------------------------------
* Ring, level shifter and counter clock input
* ------------------------------------------------------------------------------

xring    vreg     run       ring_out  0              ring
xlshift  ring_out run       vreg  vddd  fout  0      lshift
xbuffer  clock    fout      vddd  0                  sg13g2_buf_4

* same wire loads as the chain
xw_vtap  vtap     0         cparasitic c=3f
xw_gate  gate     0         cparasitic c=3f
xw_vreg  vreg     0         cparasitic c=6f
xw_ring  ring_out 0         cparasitic c=2f
xw_fout  fout     0         cparasitic c=20f
xw_clock clock    0         cparasitic c=10f

.control
save v(vfb) v(vreg) v(ring_out) i(vinj2)

* ------------------------------------------------------------------------------
* Ring stopped, small signal
* ------------------------------------------------------------------------------

* voltage injection, then current injection, combined as a return ratio
ac dec 40 10 100meg
let tv = -v(vreg)/v(vfb)
alter @vinj2[acmag] = 0
alter @iinj[acmag]  = 1
ac dec 40 10 100meg
let ti = (1 + i(vinj2))/i(vinj2)
let loop     = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let loop_db  = db(loop)
let loop_deg = 180/pi*cph(loop)
let tv_db    = db(ac1.tv)
let tv_deg   = 180/pi*cph(ac1.tv)
meas ac ugf_stopped when loop_db=0 fall=1
meas ac phase_stopped find loop_deg at=ugf_stopped
meas ac phase_lowest min loop_deg from=10 to=ugf_stopped
meas ac ugf_voltage when tv_db=0 fall=1
meas ac phase_voltage find tv_deg at=ugf_voltage
let pm_stopped_deg   = 180 + phase_stopped
let ugf_stopped_mhz  = ugf_stopped/1e6
let pm_voltage_deg   = 180 + phase_voltage
let pm_inband_deg    = 180 + phase_lowest
echo "pm_stopped_deg = $&pm_stopped_deg"
echo "ugf_stopped_mhz = $&ugf_stopped_mhz"
echo "pm_stopped_voltage_deg = $&pm_voltage_deg"
echo "pm_stopped_inband_deg = $&pm_inband_deg"

* tone plan, kept in variables since every analysis starts a new plot
let base_hz   = 1e3*floor(ugf_stopped/3e3)
let tsettle   = 4/ugf_stopped
if tsettle < 1e-6
  let tsettle = 1e-6
end
let tstart    = 20n + tsettle
let tstop     = tstart + 2/base_hz + 2n
let tsave     = tstart - 2n
set base_hz   = "$&base_hz"
set tstop     = "$&tstop"
set tsave     = "$&tsave"
set tstart    = "$&tstart"
let tone_base_khz   = base_hz/1e3
let window_start_us = tstart*1e6
let window_stop_us  = (tstart + 2/base_hz)*1e6
echo "tone_base_khz = $&tone_base_khz"
echo "window_start_us = $&window_start_us"
echo "window_stop_us = $&window_stop_us"

* ------------------------------------------------------------------------------
* Ring stopped, VREF step
* ------------------------------------------------------------------------------
* A 1% step on VREF at 50 ns, read for overshoot once settled at 2 us.

option method=trap reltol=1e-3
tran 1n 2u
meas tran vreg_before avg v(vreg) from=10n to=50n
meas tran vreg_peak   max v(vreg) from=60n to=2u
meas tran vreg_after  avg v(vreg) from=1.5u to=2u
let step_overshoot_pct = 100*(vreg_peak - vreg_after)/(vreg_after - vreg_before)
echo "step_overshoot_pct = $&step_overshoot_pct"

* ------------------------------------------------------------------------------
* Ring start
* ------------------------------------------------------------------------------
* The ring starts at 20 ns with no tones, and the run ends where the tone run
* opens its window. pm_post.py reads the overshoot from the record.

alterparam tring = 20n
alterparam vstep = 0
reset
option method=trap reltol=1e-3
tran 20p $tstart
wrdata pm_start.dat v(vreg) v(ring_out)

* ------------------------------------------------------------------------------
* Ring oscillating, Middlebrook tones
* ------------------------------------------------------------------------------
* Tones at 2, 5 and 11 times the base, and no harmonic or two-tone product
* up to third order lands on a tone. The base is a third of the stopped
* crossover, so the tones bracket a running crossover from 0.67 to 3.7
* times the stopped one. With the ring running it measured 1.2 to 1.4 times
* the stopped crossover with 9 pF of cascode compensation, 1.7 to 2.3 times
* with 1.5 pF, and 0.8 times under Miller compensation. The loop settles
* for four periods of the stopped crossover after the ring starts, and for
* no less than 1 us, because the
* reference loop's own time constant (Cc over the input pair's gm) is about
* 0.2 us, and its tail leaked onto the lines read for spurs. The window
* holds two periods of the base, so that it spans 64 ring periods or more
* at a crossover near 20 MHz. The tones are 1 mV, since at 2 mV the line
* at 6 times the base, where the 11x and 5x tones mix, stood only 18.5 dB
* below the 11x tone at ss, -40 C. At 2 mV a tone, halving the amplitude
* had moved no tone by more than 0.1 dB or 0.1 deg at tt.

alterparam tring = 20n
alterparam amp   = 1m
alterparam vstep = 0
alterparam base  = $base_hz
reset

* Keep the 20 ps print step, which also caps the internal step. At 100 ps
* or more the ring ran several percent slow and drew too little current.
option method=trap reltol=1e-3
tran 20p $tstop $tsave
wrdata pm_tones.dat v(vfb) v(vreg) v(ring_out)
.endc

.end
