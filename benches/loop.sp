loop bench: regulator loop gain and VREF step response, ring stopped
* ==============================================================================
* loop.sp  Regulator stability with the ring stopped
* ==============================================================================
.include loop.spice
.include return_ratio.spice

* ------------------------------------------------------------------------------
* VREF step
* ------------------------------------------------------------------------------
* A 1% step on VREF at 50 ns, read for overshoot once settled at 2 us. VREG
* ahead of the step is also read against VZTC, the rail that the divider's
* tap is set for.

.control
wrdata loop_gain.txt loop_db loop_deg
option method=trap reltol=1e-3
tran 1n 2u
meas tran vreg_before avg v(vreg) from=10n to=50n
meas tran vreg_peak   max v(vreg) from=60n to=2u
meas tran vreg_after  avg v(vreg) from=1.5u to=2u
let step_overshoot_pct = 100*(vreg_peak - vreg_after)/(vreg_after - vreg_before)
echo "step_overshoot_pct = $&step_overshoot_pct"
let vreg_error_mv = 1000*abs(vreg_before - 0.970)
echo "vreg_error_mv = $&vreg_error_mv"
.endc

.end
