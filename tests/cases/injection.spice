* ==============================================================================
* injection.spice  Loop injection of the known loops, as in loop.spice
* ==============================================================================
* VINJ and BTONE in series from VFB to VREG, IINJ and BITONE into VREG.
* Tones at 4 and 5 times VBASE (kHz), phased from VON (ns); voltage tones
* until VOFF, current tones from VOFF on. They never start by default.

.param amp  = 1m
.param iamp = 1u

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

* a ring output for the decks' save lists
rring    ring_out 0         1k
