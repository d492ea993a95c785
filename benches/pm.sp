pm bench: regulator loop gain with the ring oscillating, and the ring start
* ==============================================================================
* pm.sp  Regulator phase margin with the ring oscillating
* ==============================================================================
.include loop.spice
.include return_ratio.spice

* ------------------------------------------------------------------------------
* Tone plan
* ------------------------------------------------------------------------------

.control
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
* no less than 1 us, because the reference loop's own time constant (Cc
* over the input pair's gm) is about 0.2 us, and its tail leaked onto the
* lines read for spurs. The window holds two periods of the base, so that
* it spans 64 ring periods or more at a crossover near 20 MHz. The tones
* are 1 mV, since at 2 mV the line at 6 times the base, where the 11x and
* 5x tones mix, stood only 18.5 dB below the 11x tone at ss, -40 C. At 2 mV
* a tone, halving the amplitude had moved no tone by more than 0.1 dB or
* 0.1 deg at tt.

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
