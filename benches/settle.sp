settle bench: regulator, ring and level shifter from enable, no counter
* ==============================================================================
* settle.sp  Ring frequency settling from enable
* ==============================================================================
* blocks from their schematics, where signoff supplies no netlist of its own
.include ../analog/divider.spice
.include ../analog/ota.spice
.include ../analog/ldo.spice
.include ../analog/ring.spice
.include ../analog/lshift.spice
.include ../analog/acacia_pmon.spice

.param ten    = 20n
.param tshort = 4.02u
.param tstop  = 5.57u

* ------------------------------------------------------------------------------
* Supplies, reference and bias
* ------------------------------------------------------------------------------
* as in the system bench, with 1 ohm of VDDA source resistance

vvdda    vdda_in   0         {vdd}
rvdda    vdda_in   vdda      1
vvddd    vddd      0         {vddd}
vvref    vref_in   0         1.2
rvref    vref_in   vref      100
ibias    0         ibias     2u
rbias    ibias     0         100meg

ven      en_in     0         pulse(0 {vddd} {ten} 100p 100p 1 2)
ren      en_in     en        50

* ------------------------------------------------------------------------------
* Monitor and counter clock input
* ------------------------------------------------------------------------------

xdut     vdda vddd 0 vref ibias en fout   acacia_pmon
xwire    fout      0         cparasitic c=20f
xbuffer  clock     fout      vddd 0    sg13g2_buf_4
xclock   clock     0         cparasitic c=10f

.csparam ten={ten} tshort={tshort} tstop={tstop} level={vddd/2}

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
* The transient stops 4 us after EN. If every 16-period frequency over its
* last 0.6 us lies within 0.8% of the last one there, the record ends at the
* stop. Otherwise the record runs on to 5.55 us after EN, so that settling
* up to the limit can still be shown. settle_post.py takes the final
* frequency from the last 64 periods and requires the settling to end 0.5 us
* before the record does.

* The step stays at 20 ps, since 25 ps read the settling time 0.08 us early
* at tt. Cut at 4 us, the record reads it 0.03 us earlier at tt and 0.06 us
* at ff_hot than a record of 5.05 us.

.control
set wr_singlescale
save fout en
stop when time gt $&tshort
tran 100p $&tstop 0 20p
meas tran ten_cross when v(en)=0.6 rise=1
echo "enable = $&ten_cross" > enable.txt

* tail of the short record
let windows = 6
let frequencies = vector(windows)*0
let window = 0
while window lt windows
  let start = tshort - 0.6u + 0.1u*window
  meas tran window_first when v(fout)=$&level rise=1 td=$&start
  meas tran window_last when v(fout)=$&level rise=17 td=$&start
  let frequencies[window] = 16/(window_last - window_first)
  let window = window + 1
end
let spread = 1
if frequencies[windows - 1] gt 0
  let spread = vecmax(abs(frequencies/frequencies[windows - 1] - 1))
end
let spread_pct = 100*spread
echo "tail_spread_pct = $&spread_pct"
if spread gt 0.008
  delete all
  resume
end
wrdata settle.txt v(fout)
.endc

.end
