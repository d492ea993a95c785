* ==============================================================================
* ldo.spice  Pass device, compensation and load capacitor of the regulator
* ==============================================================================

.subckt ldo gate vreg vdda vss

* ------------------------------------------------------------------------------
* Pass device
* ------------------------------------------------------------------------------
* W/L 4 still carries the ring and the bleeder at ss, -40 C, 2.7 V. A
* smaller pass device lifts the loop phase at the running crossover (49 deg
* at W = 10 um, 58 deg at 4 um, worst corner of the .ac with the ring's
* load), at the cost of about 2 mV of VREG at ff, 125 C.
xmpp    mid   gate  vdda  vdda sg13_hv_pmos w=4u l=1u
* Gate at VSS parks MID one |Vtp| above VSS while disabled, so the pass
* device never sees all of VDDA. Own n-well on MID.
xmps    vreg  vss   mid   mid  sg13_hv_pmos w=20u l=0.5u
* Both stacked devices are off while disabled, so MID needs a defined
* source. This weak follower feeds about 1 uA, which parks MID near one
* |Vtp| and joins the bleeder current while enabled.
xmnm    vdda  vdda  mid   vss  sg13_hv_nmos w=0.5u l=150u

* ------------------------------------------------------------------------------
* Gate clamp
* ------------------------------------------------------------------------------
* three diodes hold |VGS| of the pass device near 2 V at ff, 125 C
xmpg1   clamp1 clamp1 vdda  vdda sg13_hv_pmos w=10u l=1u
xmpg2   clamp2 clamp2 clamp1 vdda sg13_hv_pmos w=10u l=1u
xmpg3   gate   gate   clamp2 vdda sg13_hv_pmos w=10u l=1u

* ------------------------------------------------------------------------------
* Load capacitor, 10 pF in two devices
* ------------------------------------------------------------------------------
* The loop is compensated in the ota from VREG into its fold node, so no
* Miller capacitor sits on the pass gate. 10 pF holds the dip when the ring
* starts to about 25 mV while the output pole stays above the crossover.
xcl1    vreg   vss    cap_cmim w=57.7u l=57.7u
xcl2    vreg   vss    cap_cmim w=57.7u l=57.7u

* ------------------------------------------------------------------------------
* Bleeder
* ------------------------------------------------------------------------------
* 42 kohm, 23 uA while enabled, and pulls VREG to VSS while disabled. The
* heavier bleeder holds the output pole up with the ring stopped, which sets
* the in-band phase at ff, -40 C.
xrbl    vreg   vss    vss rhigh w=1u l=30u

.ends ldo
