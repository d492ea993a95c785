* ==============================================================================
* known_loop.spice  Two-pole loop of known return ratio
* ==============================================================================
* Both sides of the injection point have finite impedance, so neither
* injection alone reads T. Return ratio of EGAIN:
*   T(s) = gain / (1 + s rpole cpole) * Z / (rsource + Z)
*   Z    = rinput || 1/(s cinput) || 1/(s creturn)

.param gain    = 100
.param rpole   = 1k
.param cpole   = 20p
.param rsource = 1k
.param creturn = 1n
.param rinput  = 1k
.param cinput  = 1n

* forward path
ebuffer  sense    0         vfb   0  1
rpole    sense    pole      {rpole}
cpole    pole     0         {cpole}
egain    drive    0         pole  0  {-gain}
rsource  drive    vreg      {rsource}
creturn  vreg     0         {creturn}

* load on the input side
rinput   vfb      0         {rinput}
cinput   vfb      0         {cinput}

.include injection.spice
