* ==============================================================================
* return_ratio.spice  Loop gain of the stopped-ring regulator, .ac
* ==============================================================================
* Included after loop.spice. Voltage injection, then current injection,
* combined as a return ratio, since VFB is not an ideal injection point.
* i(vinj) flows from VFB towards VREG, so the OTA's side takes -i(vinj) of
* the current injected into VREG.

.control
save v(vfb) v(vreg) v(ring_out) i(vinj)

ac dec 40 10 100meg
let tv = -v(vreg)/v(vfb)
alter @vinj[acmag] = 0
alter @iinj[acmag]  = 1
ac dec 40 10 100meg
let ti = -(1 + i(vinj))/i(vinj)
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

* The continuous phase rises above +90 deg where the loop has a pole in the
* right half plane (ss_cold), so the phase at the crossover is taken in
* (-270, 90] deg, as pm_post.py takes the tones' phase.
let phase_stopped    = phase_stopped - 360*ceil((phase_stopped - 90)/360)
let phase_voltage    = phase_voltage - 360*ceil((phase_voltage - 90)/360)
let pm_stopped_deg   = 180 + phase_stopped
let ugf_stopped_mhz  = ugf_stopped/1e6
let pm_voltage_deg   = 180 + phase_voltage
let pm_inband_deg    = 180 + phase_lowest

* the least over the sweep's points misses the crossover itself
if pm_inband_deg gt pm_stopped_deg
  let pm_inband_deg = pm_stopped_deg
end
echo "pm_stopped_deg = $&pm_stopped_deg"
echo "ugf_stopped_mhz = $&ugf_stopped_mhz"
echo "pm_stopped_voltage_deg = $&pm_voltage_deg"
echo "pm_stopped_inband_deg = $&pm_inband_deg"
.endc
