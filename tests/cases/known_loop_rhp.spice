* ==============================================================================
* known_loop_rhp.spice  Loop of known return ratio with right-half-plane poles
* ==============================================================================
* Three sections with a negative resistor each put three poles in the right
* half plane, so the phase rises from 0 deg at DC and reads about +246 deg
* at the crossover. Return ratio of EGAIN:
*   T(s) = gain / (1 - s rsection csection)^3 * Z / (rsource + Z)
*   Z    = rinput || 1/(s cinput) || 1/(s creturn)
* with rnegative = -rsection/2, so each section is -1 / (1 - s rsection csection).

.param gain      = 1000
.param rsection  = 1k
.param rnegative = -500
.param csection  = 1.6n
.param rsource   = 1k
.param creturn   = 10p
.param rinput    = 1k
.param cinput    = 10p

* forward path, three buffered sections
ebuffer1 sense1   0         vfb      0  1
rsect1   sense1   pole1     {rsection}
csect1   pole1    0         {csection}
rneg1    pole1    0         {rnegative}
ebuffer2 sense2   0         pole1    0  1
rsect2   sense2   pole2     {rsection}
csect2   pole2    0         {csection}
rneg2    pole2    0         {rnegative}
ebuffer3 sense3   0         pole2    0  1
rsect3   sense3   pole3     {rsection}
csect3   pole3    0         {csection}
rneg3    pole3    0         {rnegative}
egain    drive    0         pole3    0  {gain}
rsource  drive    vreg      {rsource}
creturn  vreg     0         {creturn}

* load on the input side
rinput   vfb      0         {rinput}
cinput   vfb      0         {cinput}

.include injection.spice
