model regulator: divider, OTA and pass device on a DC ring load
* ==============================================================================
* regulator.sp  Regulator load line, supply slope and output noise
* ==============================================================================
.include header.spice

* ngspice has no noise analysis with KLU, which the header may select
.options sparse
.include cells.spice

* ------------------------------------------------------------------------------
* Supplies, reference and bias
* ------------------------------------------------------------------------------

vvdda    vdda     0         {vdd}
vvref    vref_in  0         1.2  ac 1
rvref    vref_in  vref      100
ibias    0        ibias     2u
rbias    ibias    0         100meg
ven      en_in    0         {vddd}
ren      en_in    en        1k

* ------------------------------------------------------------------------------
* Regulator, with the ring's mean current as its load
* ------------------------------------------------------------------------------

xdivider    vref  vtap  0                         divider
xota        vtap  vreg  gate  ibias  en  vdda  0  ota
xldo        gate  vreg  vdda  0                   ldo
xwire_vtap  vtap  0     cparasitic c=3f
xwire_gate  gate  0     cparasitic c=3f
xwire_vreg  vreg  0     cparasitic c=6f
iload       vreg  0     50u

* ------------------------------------------------------------------------------
* Load line, supply slope and noise
* ------------------------------------------------------------------------------
* The noise run is at 50 uA, near the ring's mean current at every corner.
* Its spectrum reaches down to 10 Hz, below the 3 kHz of the shipped window.

.control
set wr_singlescale
noise v(vreg) vvref dec 10 10 1g 1
setplot noise1
wrdata regulator_noise.txt onoise_spectrum
setplot noise2
print all
destroy all
dc iload 0 100u 25u
wrdata regulator_load.txt v(vtap) v(vreg)
destroy all
dc vvdda 2.7 3.6 0.3
wrdata regulator_supply.txt v(vreg)
.endc

.end
