pm bench: regulator loop gain with the ring oscillating, and the ring start
* ==============================================================================
* pm.sp  Regulator phase margin with the ring oscillating
* ==============================================================================
.include loop.spice
.include return_ratio.spice

.control
save vvdda#branch vinj#branch

* ------------------------------------------------------------------------------
* Ring start timing
* ------------------------------------------------------------------------------
* The ring starts at 20 ns and the transient stops once the loop has
* recovered from the start, at least 1 us later.

let tsettle = 4/ugf_stopped
if tsettle lt 1e-6
  let tsettle = 1e-6
end
let start_time = 1e-9*ceil(1e9*(20n + tsettle))
let mean_time  = start_time - 0.3u
let last_time  = start_time + 5u
set tstart = "$&start_time"
set tmean  = "$&mean_time"
set tlast  = "$&last_time"

* ------------------------------------------------------------------------------
* Tone plan candidates
* ------------------------------------------------------------------------------
* The running crossover is estimated by .ac runs with the ring stopped and a
* mean ring current with its slope drawn by BLOAD. That current is known only
* once the ring runs, and an .ac run would end the transient, so the
* crossover is found beforehand for seven candidate currents from 8 to 64 uA,
* a factor of sqrt(2) apart, and interpolated at the measured current. The
* ring draws 20 to 36 uA at the corners and crossings. At ff, 125 C, 2.7 V
* the crossover falls from 14.0 MHz at 36 uA to 2.5 MHz at 64 uA, while
* the pass gate falls from 0.95 to 0.73 V, and candidates a factor of 2
* apart placed the tones below it. A candidate without a crossover is left at
* zero, and the tone plan refuses to interpolate from it. The estimate only
* places the tones. If they miss the crossover, pm_post.py refuses the run.

* Vectors that outlive the .ac runs are kept in the constants plot, since
* every analysis opens a plot of its own.
setplot const
let tstart   = $tstart
let tlast    = $tlast
let loads_ua = 8*2^(vector(7)/2)
let ugf_grid = loads_ua*0
let candidate = 0
while candidate lt 7
  let load = loads_ua[candidate]
  alter vload dc = $&load
  alter @vinj[acmag] = 1
  alter @iinj[acmag] = 0
  ac dec 40 1meg 100meg
  set voltage_plot = $curplot
  let tv_load = -v(vreg)/v(vfb)
  alter @vinj[acmag] = 0
  alter @iinj[acmag] = 1
  ac dec 40 1meg 100meg
  let ti_load = -(1 + i(vinj))/i(vinj)
  let loop_load = ({$voltage_plot}.tv_load*ti_load - 1)/({$voltage_plot}.tv_load + ti_load + 2)
  let loop_load_db = db(loop_load)
  if loop_load_db[0] gt 0
    if loop_load_db[length(loop_load_db) - 1] lt 0
      meas ac ugf_candidate when loop_load_db=0 fall=last
      let const.ugf_grid[candidate] = ugf_candidate
    end
  end
  let candidate = candidate + 1
end

* ------------------------------------------------------------------------------
* Ring start
* ------------------------------------------------------------------------------
* The ring starts with no tones and no load. pm_post.py reads the overshoot
* from the record up to the stop, and the mean ring current at its end sets
* the tone plan.

alterparam tring = 20n
alterparam vstep = 0
reset
alter vload dc = 0
alter @vinj[acmag] = 0
alter @iinj[acmag] = 0
option method=trap reltol=1e-3
stop when time gt $tstart
tran 20p $tlast
wrdata pm_start.dat v(vreg) v(ring_out)
meas tran i_stopped avg vvdda#branch from=2n to=18n
meas tran i_running avg vvdda#branch from=$tmean to=$tstart
meas tran v_running avg v(vreg) from=$tmean to=$tstart
let ring_ua = 1e6*(i_stopped - i_running)
echo "ring_ua = $&ring_ua"

* ------------------------------------------------------------------------------
* Tone plan
* ------------------------------------------------------------------------------
* The crossover is interpolated in log-log at the ring current referred to
* 0.97 V, and the two tones are placed at 4 and 5 times a base around it,
* 1.25 times apart. The voltage tones start 2 ns after the stop and run for
* two base periods, of which window V holds the second. Window I holds one
* period with the current tones on, from 0.1 us after the voltage tones
* stop. Every tone is phased from TONE_ON, so the current tones start from
* zero where the voltage tones end.

let load_ua  = ring_ua*(0.97/v_running)^3.6
let position = 2*ln(load_ua/loads_ua[0])/ln(2)
let lower    = floor(position)
let planned  = 1
if lower lt 0
  let planned = 0
end
if lower gt 5
  let planned = 0
end
if planned eq 0
  echo "pm: the ring draws $&load_ua uA, outside the tone plan's candidates"
else
  let fraction     = position - lower
  let ugf_below    = ugf_grid[lower]
  let ugf_above    = ugf_grid[lower + 1]
  if ugf_below*ugf_above eq 0
    let planned = 0
    echo "pm: a candidate beside $&load_ua uA has no crossover"
  end
end
if planned eq 1
  let ugf_estimate = exp((1 - fraction)*ln(ugf_below) + fraction*ln(ugf_above))
  let ugf_estimate_mhz = ugf_estimate/1e6
  echo "ugf_estimate_mhz = $&ugf_estimate_mhz"

  let base_khz = floor(ugf_estimate/sqrt(20)/1e3)
  let ton_ns   = 1e9*tstart + 2
  let tv_ns    = ton_ns + 1e6/base_khz
  let toff_ns  = ton_ns + 2e6/base_khz
  let ti_ns    = ceil(toff_ns + 100)
  let tstop    = 1e-9*(ti_ns + 1e6/base_khz + 2)
  echo "tone_base_khz = $&base_khz"
  echo "tone_on_ns = $&ton_ns"
  echo "window_v_ns = $&tv_ns"
  echo "window_i_ns = $&ti_ns"
  echo "tone_off_ns = $&toff_ns"
  if tstop gt tlast
    let planned = 0
    echo "pm: the tone plan runs past the end of the transient"
  end
end

* ------------------------------------------------------------------------------
* Ring oscillating, voltage then current tones
* ------------------------------------------------------------------------------
* Tones of 1 mV and 2 uA move VREG by about 1 mV near the crossover. At
* 2 mV the intermodulation products of the ring stood within 20 dB of the
* tones. The 20 ps step also caps the internal step, since at 100 ps or more
* the ring ran several percent slow and drew too little current. A run whose
* tones could not be placed writes no tone record, so pm_post.py fails it.

if planned eq 1
  set tstop = "$&tstop"
  alter vbase dc = $&base_khz
  alter von   dc = $&ton_ns
  alter voff  dc = $&toff_ns
  delete all
  stop when time gt $tstop
  resume
  echo "tone_current_ua = 2"
  wrdata pm_tones.dat v(vfb) v(vreg) i(vinj) v(ring_out)
end
.endc

.end
