* ==============================================================================
* chain.spice  Divider to level shifter with a separate ring start
* ==============================================================================
* The top level ties the ring's enable to EN. This copy brings it out as RUN,
* so that a bench can settle the regulator with the ring stopped and then
* start the ring without waiting for the regulator to start up. VREG is a
* port for the benches' records and start-up loads.

.subckt chain vdda vddd vss vref ibias en run fout vreg

xdivider  vref vtap vss                       divider
xota      vtap vreg gate ibias en vdda vss    ota
xldo      gate vreg vdda vss                  ldo
xring     vreg run ring_out vss               ring
xlshift   ring_out run vreg vddd fout vss     lshift

* same wire loads as the top level
xwire_vtap  vtap      vss  cparasitic c=3f
xwire_gate  gate      vss  cparasitic c=3f
xwire_vreg  vreg      vss  cparasitic c=6f
xwire_ring  ring_out  vss  cparasitic c=2f

.ends chain
