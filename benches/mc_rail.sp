mc bench: regulator offset and divider mismatch, ring run at the solved rail
* ==============================================================================
* mc_rail.sp  Ring frequency of one mismatch sample at its own VREG
* ==============================================================================
* blocks from their schematics, where signoff supplies no netlist of its own
.include ../analog/divider.spice
.include ../analog/ota.spice
.include ../analog/ldo.spice
.include ../analog/ring.spice
.include ../analog/lshift.spice

.param tsettle = 50n
.param trecord = 0.21u
.csparam tsettle={tsettle} trecord={trecord}

* ------------------------------------------------------------------------------
* Regulator with the ring stopped
* ------------------------------------------------------------------------------
* The operating point gives this sample's VREG: divider mismatch, OTA offset
* and the loop's own error. The ring's load on it is left out, which moves
* every sample alike by the loop's load regulation.

vvdda    vdda     0         {vdd}
vvref    vref_in  0         1.2
rvref    vref_in  vref      100
ibias    0        ibias     2u
rbias    ibias    0         100meg
ven      en       0         {vddd}

xdivider vref     vtap      0                        divider
xota     vtap     vreg      gate  ibias en vdda 0    ota
xldo     gate     vreg      vdda  0                  ldo
xw_vtap  vtap     0         cparasitic c=3f
xw_gate  gate     0         cparasitic c=3f
xw_vreg  vreg     0         cparasitic c=6f

* ------------------------------------------------------------------------------
* Ring and level shifter at that rail
* ------------------------------------------------------------------------------
* VRAIL takes the operating point's VREG. 5 ohm stand for the closed loop's
* output resistance and the two cap_cmim for the regulator's load, as in the
* ring's own testbench.

vrail    rail_in  0         0.97
rrail    rail_in  rail      5
xcload1  rail     0         cap_cmim  w=57.7u  l=57.7u
xcload2  rail     0         cap_cmim  w=57.7u  l=57.7u
vvddd    vddd     0         {vddd}
vrun     run_in   0         pulse(0 {vddd} 10n 100p 100p 1 2)
rrun     run_in   run       1k

xring    rail     run       ring_out  0              ring
xlshift  ring_out run       rail  vddd  fout  0      lshift
xw_ring  ring_out 0         cparasitic c=2f
xwire    fout     0         cparasitic c=20f
xbuffer  clock    fout      vddd  0                  sg13g2_buf_4
xclock   clock    0         cparasitic c=10f

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
* mc_rail_post.py reads the frequency over the last 32 periods, which start
* 50 ns or more after the ring.

.control
op
let vreg_mv = 1000*v(vreg)
let offset_mv = 1000*(v(vreg) - v(vtap))
let tsettle_us = 1e6*tsettle
print vreg_mv offset_mv tsettle_us
let vrail = v(vreg)
alter vrail dc = $&vrail
destroy all
save fout
let tstop = 10n + tsettle + trecord
tran 100p $&tstop 0 20p
set wr_singlescale
wrdata mc_rail.txt v(fout)
.endc

.end
