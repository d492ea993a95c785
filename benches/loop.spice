* ==============================================================================
* loop.spice  Regulator loop opened at VFB, loaded by the ring
* ==============================================================================

* ------------------------------------------------------------------------------
* Run parameters
* ------------------------------------------------------------------------------
* The ring start, the tones and the VREF step are switched per analysis with
* alterparam. The defaults hold the ring stopped, with no tones, and step
* VREF by 1% at 50 ns for the loop bench; the pm bench sets the step to 0.

.param tring  = 1
.param amp    = 0
.param base   = 1meg
.param vstep  = 12m

* ------------------------------------------------------------------------------
* Supplies, reference and bias
* ------------------------------------------------------------------------------

vvdda    vdda     0         {vdd}
vvddd    vddd     0         {vddd}
vvref    vref_in  0         pwl(0 1.2 50n 1.2 60n {1.2 + vstep})
rvref    vref_in  vref      100
ibias    0        ibias     2u
rbias    ibias    0         100meg

* regulator enabled from the operating point, ring started at tring
ven      en_in    0         {vddd}
ren      en_in    en        1k
vrun     run_in   0         pulse(0 {vddd} {tring} 100p 100p 1 2)
rrun     run_in   run       1k

* ------------------------------------------------------------------------------
* Regulator, loop opened at the OTA's feedback input
* ------------------------------------------------------------------------------
* VFB drives the loop and VREG is where it returns. Both the OTA's input
* gate and its compensation capacitor hang on VFB, so the pin is not an ideal
* injection point. The .ac run therefore adds a current injection (IINJ) and
* combines the two, while the transient has the voltage injection alone.

xdivider vref     vtap      0                        divider
xota     vtap     vfb       gate  ibias en vdda 0    ota
xldo     gate     vreg      vdda  0                  ldo

vinj2    vfb      inj5      dc 0  ac 1  sin(0 {amp} {2*base})
iinj     0        vreg      dc 0  ac 0
vinj5    inj5     inj11     dc 0        sin(0 {amp} {5*base})
vinj11   inj11    vreg      dc 0        sin(0 {amp} {11*base})

* ------------------------------------------------------------------------------
* Ring, level shifter and counter clock input
* ------------------------------------------------------------------------------

xring    vreg     run       ring_out  0              ring
xlshift  ring_out run       vreg  vddd  fout  0      lshift
xbuffer  clock    fout      vddd  0                  sg13g2_buf_4

* same wire loads as the chain
xw_vtap  vtap     0         cparasitic c=3f
xw_gate  gate     0         cparasitic c=3f
xw_vreg  vreg     0         cparasitic c=6f
xw_ring  ring_out 0         cparasitic c=2f
xw_fout  fout     0         cparasitic c=20f
xw_clock clock    0         cparasitic c=10f
