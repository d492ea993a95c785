pm bench: regulator loop gain with the ring oscillating, and the ring start
* ==============================================================================
* pm.sp  Regulator phase margin with the ring oscillating
* ==============================================================================
.include loop.spice
.include return_ratio.spice

.control
save vvdda#branch vinj#branch

* ------------------------------------------------------------------------------
* Ring start
* ------------------------------------------------------------------------------
* The ring starts at 20 ns with no tones. pm_post.py reads the overshoot
* from the record, and the mean ring current at its end sets the tone plan.

let tsettle = 4/ugf_stopped
if tsettle < 1e-6
  let tsettle = 1e-6
end
let tstart = 1e-9*ceil(1e9*(20n + tsettle))
set tstart = "$&tstart"
let tmean  = tstart - 0.3u
set tmean  = "$&tmean"

alterparam tring = 20n
alterparam vstep = 0
reset
option method=trap reltol=1e-3
tran 20p $tstart
wrdata pm_start.dat v(vreg) v(ring_out)
meas tran i_stopped avg vvdda#branch from=2n to=18n
meas tran i_running avg vvdda#branch from=$tmean to=$tstart
meas tran v_running avg v(vreg) from=$tmean to=$tstart
let ring_ua = 1e6*(i_stopped - i_running)
echo "ring_ua = $&ring_ua"
let iload = ring_ua*1e-6
set iload = "$&iload"
set vload = "$&v_running"

* ------------------------------------------------------------------------------
* Tone plan
* ------------------------------------------------------------------------------
* The running crossover is estimated by a .ac run with the ring stopped and
* its mean current and slope drawn by BLOAD, and the two tones are placed at
* 4 and 5 times a base around it, 1.25 times apart. The estimate only places
* the tones. If they miss the crossover, pm_post.py refuses the run.

alterparam tring = 1
alterparam iload = $iload
alterparam vload = $vload
reset
alter @vinj[acmag] = 1
alter @iinj[acmag] = 0
ac dec 40 100k 100meg
let tv_load = -v(vreg)/v(vfb)
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 100k 100meg
let ti_load = (1 + i(vinj))/i(vinj)
let loop_load = (ac3.tv_load*ti_load - 1)/(ac3.tv_load + ti_load + 2)
let loop_load_db = db(loop_load)
meas ac ugf_estimate when loop_load_db=0 fall=last
let ugf_estimate_mhz = ugf_estimate/1e6
echo "ugf_estimate_mhz = $&ugf_estimate_mhz"

* Window V holds one period of the base with the voltage tones on, and
* window I one period with the current tones on, 0.1 us after the voltage
* tones are cancelled. The voltage tones start a whole number of base
* periods before TOFF, so that their negatives cancel them exactly.
let base_khz = floor(ugf_estimate/sqrt(20)/1e3)
let base     = 1e3*base_khz
let tv_ns    = 1e9*$tstart
let toff_ns  = tv_ns + 1e9/base
let ti_ns    = ceil(toff_ns + 100)
let ton      = toff_ns*1e-9 - floor(toff_ns*1e-9*base)/base
let toff     = toff_ns*1e-9
let tsave    = tv_ns*1e-9 - 2n
let tstop    = ti_ns*1e-9 + 1/base + 2n
echo "tone_base_khz = $&base_khz"
echo "window_v_ns = $&tv_ns"
echo "window_i_ns = $&ti_ns"
echo "tone_off_ns = $&toff_ns"
set base  = "$&base"
set ton   = "$&ton"
set toff  = "$&toff"
set tsave = "$&tsave"
set tstop = "$&tstop"

* ------------------------------------------------------------------------------
* Ring oscillating, voltage then current tones
* ------------------------------------------------------------------------------
* Tones of 1 mV and 2 uA move VREG by about 1 mV near the crossover. At
* 2 mV the intermodulation products of the ring stood within 20 dB of the
* tones. The 20 ps print step also caps the internal step, since at 100 ps
* or more the ring ran several percent slow and drew too little current.

alterparam tring = 20n
alterparam iload = 0
alterparam amp   = 1m
alterparam iamp  = 2u
alterparam base  = $base
alterparam ton   = $ton
alterparam toff  = $toff
reset
alter @vinj[acmag] = 0
alter @iinj[acmag] = 0
option method=trap reltol=1e-3
tran 20p $tstop $tsave
echo "tone_current_ua = 2"
wrdata pm_tones.dat v(vfb) v(vreg) i(vinj) v(ring_out)
.endc

.end
