* ==============================================================================
* acacia_pmon.spice  Process monitor top level, blocks connected
* ==============================================================================

.subckt acacia_pmon vdda vddd vss vref ibias en fout

* ------------------------------------------------------------------------------
* Regulator
* ------------------------------------------------------------------------------
xdivider  vref vtap vss                       divider
xota      vtap vreg gate ibias en vdda vss    ota
xldo      gate vreg vdda vss                  ldo

* ------------------------------------------------------------------------------
* Ring and level shifter
* ------------------------------------------------------------------------------
xring     vreg en ring_out vss                ring
xlshift   ring_out en vreg vddd fout vss      lshift

* ------------------------------------------------------------------------------
* Wire loads between blocks
* ------------------------------------------------------------------------------
* VREG and VTAP run about 60 um from the regulator to the ring and the OTA.
xwire_vtap  vtap      vss  cparasitic c=3f
xwire_gate  gate      vss  cparasitic c=3f
xwire_vreg  vreg      vss  cparasitic c=6f
xwire_ring  ring_out  vss  cparasitic c=2f

.ends acacia_pmon
