model stage noise: one ring inverter at its switching point
* ==============================================================================
* stage_noise.sp  Noise current of one ring stage at its switching point
* ==============================================================================
.include header.spice

* ngspice has no noise analysis with KLU, which the header may select
.options sparse
.include stage.spice

.param vrail = 0.970

vrail    rail  0  {vrail}
vin      a     0  dc 0.45  ac 1
xstage   a     y  rail  0  stage

* Open while the switching point is found, then 1 ohm to a source at that
* point, so that the noise voltage on y reads the stage's noise current. The
* resistor itself is noiseless.
vhold    hold  0  0
rhold    y     hold  1e12  noisy=0

.control
dc vin 0.2 0.8 1m
meas dc vm find v(a) when v(y)=v(a)
let vm_v = vm
print vm_v
alter rhold resistance=1
alter vhold dc=vm_v
alter vin dc=vm_v
op
let stage_current_ua = -1e6*i(vrail)
print stage_current_ua
noise v(y) vin dec 10 1meg 10g 1
setplot noise1
set wr_singlescale
wrdata stage_noise.txt onoise_spectrum
setplot noise2
print all
.endc

.end
