* pm.sp  Regulator loop phase margin, ring stopped and oscillating

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
vdda     vdda      0  {vdd}
vref     vref_src  0  pwl(0 1.2 0.05u 1.2 0.06u 1.212)
rref     vref_src  vref  50
ibias    0  ibias  2u
rbias    ibias  0  100meg
ven      en_src    0  {vddd}
ren      en_src    en  1k
vring    ring_src  0  pwl(0 0 0.5u 0 0.501u {vddd})
rring    ring_src  ring_en  1k

* ------------------------------------------------------------------------------
* Regulator with the loop opened at the OTA's feedback input
* ------------------------------------------------------------------------------
* vfb is v_x, the side that drives the loop, and vreg is v_y. The .ac run uses
* the unit AC source. The transient adds three tones, harmonics 1, 3 and 7 of
* 0.5 MHz, read by pm_post.py over 1.5 to 3.5 us. No sum or difference of two
* tones lands on a third, since the ring's current is far from linear in VREG.
xdivider vref vtap 0 divider
xota     vtap vfb gate ibias en vdda 0 ota
xldo     gate vreg en vdda 0 ldo
vinj1    vfb  inj1 dc 0 ac 1 sin(0 2m 0.5meg 0.5u)
vinj3    inj1 inj3 dc 0 sin(0 2m 1.5meg 0.5u)
vinj7    inj3 vreg dc 0 sin(0 2m 3.5meg 0.5u)

* ------------------------------------------------------------------------------
* Ring load and its next stage
* ------------------------------------------------------------------------------
xring    vreg ring_en ring_out 0 ring
xw_vreg  vreg     0 cparasitic c=6f
xw_ring  ring_out 0 cparasitic c=20f

.save v(vfb) v(vreg) v(gate) i(vdda)

.control
set num_threads=1

* ring stopped, small signal
ac dec 40 1k 100meg
let loop = -v(vreg)/v(vfb)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac ugf_stopped_hz when loop_db=0 fall=1
meas ac phase_stopped find loop_deg at=ugf_stopped_hz
meas ac dc_loop_db find loop_db at=1k
let pm_stopped_deg = 180 + phase_stopped
echo "pm_stopped_deg = $&pm_stopped_deg"

* VREF step with the ring stopped, then tones with the ring oscillating
tran 1n 3.5u 0 2n
meas tran vreg_before find v(vreg) at=0.05u
meas tran vreg_peak max v(vreg) from=0.05u to=0.5u
meas tran vreg_after avg v(vreg) from=0.45u to=0.5u
let step_overshoot_pct = 100*(vreg_peak-vreg_after)/(vreg_after-vreg_before)
echo "step_overshoot_pct = $&step_overshoot_pct"
meas tran idda_avg avg i(vdda) from=1.5u to=3.5u
let idda_ua = -1e6*idda_avg
echo "idda_ua = $&idda_ua"
wrdata pm_tones.dat v(vfb) v(vreg)
.endc

.end
