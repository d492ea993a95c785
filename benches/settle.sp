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

.param ten   = 20n
.param tstop = 5.07u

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

.csparam ten={ten} tstop={tstop}

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
* The record ends 5.05 us after EN, past the settling limit, and settle_post.py
* takes the final frequency from its last 64 periods.

.control
set wr_singlescale
save fout en
tran 100p $&tstop 0 20p
meas tran ten_cross when v(en)=0.6 rise=1
echo "enable = $&ten_cross" > enable.txt
wrdata settle.txt v(fout)
.endc

.end
