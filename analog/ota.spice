* ==============================================================================
* ota.spice  Folded-cascode error amplifier of the regulator
* ==============================================================================

.subckt ota vtap vreg gate ibias en vdda vss

* ------------------------------------------------------------------------------
* Bias from IBIAS
* ------------------------------------------------------------------------------
* diode, 2 uA
xmnb    ibias ibias vss   vss  sg13_hv_nmos w=3u  l=20u
* tail feed, 2 uA into the PMOS diode
* The NMOS outputs into PMOS diodes are cascoded by NC, since the diodes
* float up to VDDA while disabled.
xmnt    pbc   ibias vss   vss  sg13_hv_nmos w=3u  l=20u
xmntc   pb    nc    pbc   vss  sg13_hv_nmos w=2u  l=1u
xmpb    pb    pb    vdda  vdda sg13_hv_pmos w=4u  l=10u
* PMOS cascode bias, 1 uA, one weak diode leaves the loads 0.3 V of VSD
xmnpc   pcc   ibias vss   vss  sg13_hv_nmos w=1.5u l=20u
xmnpcc  pc    nc    pcc   vss  sg13_hv_nmos w=2u  l=1u
xmpc    pc    pc    vdda  vdda sg13_hv_pmos w=1u  l=4u

* NMOS cascode bias, resistor fed so that it also holds while disabled
* rhigh drawn as 32 legs of 33.72 um and 31 bends, 1100 um in all
xrnc    vdda  nc    vss   rhigh w=0.5u l=33.72u b=31
xmnc1   nc    nc    nc1   vss  sg13_hv_nmos w=2u  l=1u
xmnc2   nc1   nc1   vss   vss  sg13_hv_nmos w=1u  l=4u

* ------------------------------------------------------------------------------
* Input pair and tail
* ------------------------------------------------------------------------------
* 4 uA tail, kept low because gm/Cc sets the crossover of the main loop
xmpt    tail  pb    vdda  vdda sg13_hv_pmos w=8u  l=10u
* 120 um2 a device, weak inversion
xmpin   fold1 vreg  tail  tail sg13_hv_pmos w=60u l=2u
xmpip   fold2 vtap  tail  tail sg13_hv_pmos w=60u l=2u

* ------------------------------------------------------------------------------
* Folding sinks and cascodes
* ------------------------------------------------------------------------------
* 480 um2 sinks at 16 uA, long and in strong inversion so their mismatch refers small
xmns1   fold1 ibias vss   vss  sg13_hv_nmos w=24u l=20u
xmns2   fold2 ibias vss   vss  sg13_hv_nmos w=24u l=20u
* 14 uA a cascode, its gm sets the pole of the compensation node
xmnk1   mir   nc    fold1 vss  sg13_hv_nmos w=28u l=1u
xmnk2   gate  nc    fold2 vss  sg13_hv_nmos w=28u l=1u

* ------------------------------------------------------------------------------
* Compensation
* ------------------------------------------------------------------------------
* 10.8 pF between VREG and the low-impedance fold node (cascode
* compensation), in two devices. 1.5 pF left the loop phase within 3 deg of
* -180 below the crossover at ss, -40 C, and 9 pF left 45.7 deg of in-band
* clearance at ff, -40 C, 3.6 V. The bottom plates (second terminal) sit on
* VREG, since their 55 fF to substrate on the fold node costs phase at the
* crossover.
* The VREG slew rate is the tail current over Cc, about 0.4 V/us, hence
* the slew boost below.
xcc1    fold2 vreg  cap_cmim w=60u l=60u
xcc2    fold2 vreg  cap_cmim w=60u l=60u

* ------------------------------------------------------------------------------
* PMOS cascode loads
* ------------------------------------------------------------------------------
* low overdrive at 14 uA, the pass gate must reach VDDA - 0.6 V at ff, 125 C
xmpl1   load1 mir   vdda  vdda sg13_hv_pmos w=70u l=8u
xmpl2   load2 mir   vdda  vdda sg13_hv_pmos w=70u l=8u
xmpk1   mir   pc    load1 vdda sg13_hv_pmos w=56u l=1u
xmpk2   gate  pc    load2 vdda sg13_hv_pmos w=56u l=1u

* ------------------------------------------------------------------------------
* Enable up-shift
* ------------------------------------------------------------------------------
* low side, ENB clamped at two NMOS diodes while EN is low
xren    vdda  enb   vss   rhigh w=0.5u l=33.72u b=31
xmnen   enb   en    vss   vss  sg13_hv_nmos w=1u  l=1u
xmnd1   enb   enb   enb1  vss  sg13_hv_nmos w=1u  l=2u
xmnd2   enb1  enb1  vss   vss  sg13_hv_nmos w=1u  l=2u

* high side, DISH at two PMOS diodes below VDDA while EN is low
* The pull-down is cascoded by NC to keep VDS under 3.3 V with DISH at VDDA.
xmpk    dish  nc    vdda  vdda sg13_hv_pmos w=0.5u l=20u
xmpd1   dish1 dish1 vdda  vdda sg13_hv_pmos w=4u  l=1u
xmpd2   dish  dish  dish1 vdda sg13_hv_pmos w=4u  l=1u
* long channel limits the pull-down to about 0.3 uA
xmnhc   dish  nc    dishs vss  sg13_hv_nmos w=0.5u l=10u
xmnh    dishs enb   vss   vss  sg13_hv_nmos w=1u  l=1u

* ------------------------------------------------------------------------------
* Bias-ready detector
* ------------------------------------------------------------------------------
* NRDY stays high, and holds DISH low and VREG at VSS, until the IBIAS replica
* outruns the resistor. The pass gate is then released only once the mirrors
* carry current, which stops VREG racing up at enable.
xrrd    vdda  nrdy  vss   rhigh w=0.5u l=33.72u b=31
xmnr1   nrdy  nrdy  nrdy1 vss  sg13_hv_nmos w=1u  l=2u
xmnr2   nrdy1 nrdy1 vss   vss  sg13_hv_nmos w=1u  l=2u
* twice the bias diode, trips early enough for ff, 125 C
xmnrd   nrdy  ibias vss   vss  sg13_hv_nmos w=6u  l=20u
xmnh2   dishs nrdy  vss   vss  sg13_hv_nmos w=1u  l=1u
xmnvr   vreg  nrdy  vss   vss  sg13_hv_nmos w=2u  l=1u

* ------------------------------------------------------------------------------
* VREG clamp
* ------------------------------------------------------------------------------
* The fold node floats up to 1.3 to 2 V while disabled and falls to about
* 0.8 V as the sinks come up, which pulls VREG below VSS through Cc. A
* mirror of the bias diode with its source on VREG sources current whenever
* VREG falls below VSS, and is off once VREG is above a few tenths of a volt.
* It draws nothing while disabled, since IBIAS is shorted then. NC cascodes
* it, so that it never sees all of VDDA. At W = 4 um and L = 1 um the
* operating point failed at ff, -40 C, 3.6 V with cap bcs.
xmncl   clc   ibias vreg  vss  sg13_hv_nmos w=8u  l=2u
xmncc   vdda  nc    clc   vss  sg13_hv_nmos w=4u  l=1u

* ------------------------------------------------------------------------------
* Bias kick
* ------------------------------------------------------------------------------
* While EN is high and NRDY still high, a few microamperes from VDDA charge
* the IBIAS gates, which at the low end of IBIAS would take about 2 us
* alone. The stack is cut by EN while disabled and by NRDY once the bias is
* up, and NC keeps VDDA off the lower two.
xmkn    vdda  nc    kn    vss  sg13_hv_nmos w=1u  l=1u
xmke    kn    en    ke    vss  sg13_hv_nmos w=1u  l=1u
xmkr    ke    nrdy  ibias vss  sg13_hv_nmos w=1u  l=4u

* ------------------------------------------------------------------------------
* Slew boost
* ------------------------------------------------------------------------------
* BON is high while VREG is more than 25 to 70 mV below VTAP, and then a
* second sink of about 12 uA pulls on the fold node, which raises the VREG
* slew rate fourfold. UP sits one PMOS threshold above VTAP, held by a
* follower fed about 1 uA from VDDA, and the detector from UP to BON,
* with VREG on its gate, is a tenth of the follower. At VREG = VTAP it
* carries at most 0.16 uA against a pull-down of IBIAS/4.5, so BON sits at
* VSS and the boost is off, since any boost left on is an offset.
* 16 legs and 15 bends, 550 um in all
xrup    vdda  up    vss   rhigh w=0.5u l=33.74u b=15
xmpuf   vss   vtap  up    up   sg13_hv_pmos w=20u l=2u
xmpud   bon   vreg  up    up   sg13_hv_pmos w=2u  l=2u
xmnud   bon   ibias vss   vss  sg13_hv_nmos w=1u  l=30u
xmnbw   fold2 bon   bst   vss  sg13_hv_nmos w=2u  l=1u
* W/L about seven times the bias diode's, short since its match does not matter
xmnbs   bst   ibias vss   vss  sg13_hv_nmos w=2u  l=2u

* ------------------------------------------------------------------------------
* Disable switches
* ------------------------------------------------------------------------------
* bias diode shorted, IBIAS stays connected
xmnsb   ibias enb   vss   vss  sg13_hv_nmos w=2u  l=0.6u
xmppb   pb    dish  vdda  vdda sg13_hv_pmos w=1u  l=0.5u
xmpoff  gate  dish  vdda  vdda sg13_hv_pmos w=1u  l=0.5u

.ends ota
