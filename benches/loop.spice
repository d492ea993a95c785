* ==============================================================================
* loop.spice  Regulator loop opened at VFB, loaded by the ring
* ==============================================================================

* blocks from their schematics, where signoff supplies no netlist of its own
.include ../analog/divider.spice
.include ../analog/ota.spice
.include ../analog/ldo.spice
.include ../analog/ring.spice
.include ../analog/lshift.spice

* ------------------------------------------------------------------------------
* Run parameters
* ------------------------------------------------------------------------------
* The ring start and the VREF step are switched per analysis with alterparam.
* The defaults hold the ring stopped and step VREF by 1% at 50 ns for the
* loop bench; the pm bench sets the step to 0.

.param tring     = 1
.param vstep     = 12m
.param ibias_src = 2u

* ------------------------------------------------------------------------------
* Supplies, reference and bias
* ------------------------------------------------------------------------------

vvdda    vdda     0         {vdd}
vvddd    vddd     0         {vddd}
vvref    vref_in  0         pwl(0 1.2 50n 1.2 60n {1.2 + vstep})
rvref    vref_in  vref      100
ibias    0        ibias     {ibias_src}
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
* injection point. The .ac run and the pm bench's tones therefore add a
* current injection (IINJ) and combine the two.

xdivider vref     vtap      0                        divider
xota     vtap     vfb       gate  ibias en vdda 0    ota
xldo     gate     vreg      vdda  0                  ldo

* ------------------------------------------------------------------------------
* Injection
* ------------------------------------------------------------------------------
* VINJ and IINJ inject for the .ac runs. In a transient, BTONE and BITONE
* carry tones at 4 and 5 times a base frequency (VBASE, in kHz). The voltage
* tones run from TONE_ON to TONE_OFF (VON and VOFF, in ns) and the current
* tones from TONE_OFF on, all phased from TONE_ON. The pm bench sets the three
* sources while its transient is stopped, because the base is known only once
* the ring runs. By default the tones never start.

.param amp  = 1m
.param iamp = 2u

vbase    tone_base 0        dc 1
von      tone_on   0        dc 1e9
voff     tone_off  0        dc 1e9
vinj     vfb      inj       dc 0  ac 1
btone    inj      vreg      v = {amp}*(time >= 1n*v(tone_on) && time < 1n*v(tone_off)
+                             ? sin(8e3*pi*v(tone_base)*(time - 1n*v(tone_on)))
+                             + sin(10e3*pi*v(tone_base)*(time - 1n*v(tone_on))) : 0)
iinj     0        vreg      dc 0  ac 0
bitone   0        vreg      i = {iamp}*(time >= 1n*v(tone_off)
+                             ? sin(8e3*pi*v(tone_base)*(time - 1n*v(tone_on)))
+                             + sin(10e3*pi*v(tone_base)*(time - 1n*v(tone_on))) : 0)

* Ring load for the tone plan alone: a mean ring current (VLOAD, in uA at
* 0.97 V) with its slope, I ~ VREG^(S + 1) with S about 2.6, in a .ac run
* with the ring stopped. VLOAD is zero in every transient.
vload    load_ua   0        dc 0
bload    vreg     0         i = 1u*v(load_ua)*pow(min(max(v(vreg), 0), 2)/0.97, 3.6)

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
