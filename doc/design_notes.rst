.. ============================================================================
.. design_notes.rst  Design failures met and how they were fixed
.. ============================================================================

============
Design notes
============

Each failure below was met in simulation or in a build while the first cut
of the monitor was designed. Each note gives the symptom, the cause and the
fix, and names the run that showed it.

1. Logic and benches
====================

1.1 Comparison in ngspice control blocks
----------------------------------------

A ``let`` with ``>`` failed with a syntax error, because ngspice takes ``>``
as output redirection in control lines. Comparisons use ``gt`` and ``lt``.

1.2 Control vector named after a digital node
---------------------------------------------

A control vector named ``valid`` clashed with the digital node of the same
name and printed as a table instead of a figure. Control vectors now carry
names of their own (``strobe``).

1.3 Counter counted one edge too many
-------------------------------------

The first counter draft enabled the increment from the registered gate, so
the FOUT domain counted one extra edge at the close of the window (d_cosim
check of the counter alone, FOUT from a pulse source). The increment now follows
the synchronised gate, and the first gated edge restarts the count at one.

1.4 Standalone ngspice without PDK set
--------------------------------------

The kit's ``.spiceinit`` loads its OSDI models through ``$PDK``. Without
``PDK=ihp-sg13g2`` a standalone run looked for another kit's files. The
Makefile exports it, and ``signoff`` writes its own start-up file.

2. Ring and its search
======================

2.1 Longer gates made the slow corner worse
-------------------------------------------

The plan expected a longer gate to pull the slow and fast corners toward
their own ZTC points. The search showed the opposite. At short L the corner
ZTC points barely move from typical, and the ss box TC grows from 56 ppm/C
at 0.13 um to about 1,000 ppm/C at 2 um (``search/results.csv``). The
binding limit is the 400 MHz ceiling with at most 23 stages, which sets the
shortest usable L at 0.18 um.

2.2 Stage count scaled from a five-stage ring read low
------------------------------------------------------

The coarse grid scales the frequency of a five-stage ring by 5/N. This
underestimated the ring by about 12%, because the NAND weighs more in a
short ring, and N = 19 ran at 416.6 MHz at ff, -40 C. The search now
simulates the chosen ring at its own N at ff before the final stage, which
stepped the choice to N = 21.

2.3 Search bookkeeping faults
-----------------------------

Four faults in the search script lost or misread points before any
candidate was chosen. The stage-count check guessed the period upside down,
so no temperature completed, and the lost points counted as too fast, never
as passes. The choice step read a field that the rows did not carry. A ZTC
point that fell exactly on a grid voltage was missed until a test caught
it. A file name built from an ngspice ``foreach`` variable wrote nothing, so
the search writes one deck a temperature from Python.

2.4 Search run time
-------------------

The first search took 66 s a candidate. A 20 mV supply grid refined to
10 mV around the least TC, six coarse periods and a tighter period guess
brought it to 20 to 70 s. The whole search still took about 28 minutes on
three workers, most of it in the serial final stage.

2.5 Time step sets the ring frequency
-------------------------------------

ngspice limits its internal step to the print step of ``tran`` when no
maximum is given. At tt, 27 C, with the regulator settling, the ring read
279.6 MHz at a 10 ps step with Gear integration, 277.9 MHz at 20 ps,
272.3 MHz at 40 ps and 260.7 MHz at 100 ps. Trapezoidal integration at
20 ps gave 279.7 MHz, within 0.1% of Gear at 10 ps, in less time. Every
ring bench therefore runs trapezoidal integration with a 20 ps maximum
step. The search ran on a coarser step, so its frequencies read about 1.6%
low against a fourfold finer step.

3. Regulator
============

3.1 Middle node of the stacked pass device
------------------------------------------

With EN low both stacked PMOS were off and leakage set the node between
them. With the series device's gate at VSS alone, the node sank to about
30 mV and left 3.3 V across the pass device at a 3.3 V supply. A weak NMOS
follower from VDDA now feeds the node about 1 uA, so it parks near one
threshold above VSS.

3.2 Disable node of the up-shifter fell to VSS
----------------------------------------------

The high-side disable node (DISH) fell to about 0 V while disabled, which
put 3.3 V on the gates of the PMOS switches. A long-channel pull-down and
two wider clamp diodes now hold it two PMOS diodes below VDDA.

3.3 Mirror outputs saw all of VDDA while disabled
-------------------------------------------------

The NMOS mirror outputs that feed PMOS diodes saw the full VDDA while
disabled. They are now cascoded by the NMOS cascode bias, which holds about
1.5 V from its own resistor even while disabled.

3.4 Pass device ran out of gate range
-------------------------------------

A pass device of W/L 5 needed more gate drive than the OTA could give at
ff, 125 C, and VREG fell 14 mV short. W/L 20 fixed it.

3.5 Ring-stopped margin with a large load capacitor
---------------------------------------------------

With 9 pF on VREG and only the bleeder's current in the pass device, the
output pole sat low and the ring-stopped margin was 36 degrees. The first
cut cut the load to 5.3 pF and raised the Miller capacitor.

3.6 OTA offset
--------------

The first sizing gave an offset sigma of 1.7 mV, mostly from the folding
sinks and the loads. Larger sinks, loads and input pair brought it to
0.95 mV over 30 mismatch samples at tt, and the larger Miller capacitor
took back the margin that the larger devices cost.

3.7 Load step when the ring starts
----------------------------------

With the first cut, starting the ring from the regulator's operating point
dipped VREG by about 100 mV and took about 1.2 us to come back within
0.5 mV (tt, 27 C, whole chain). Every tc, vc and mc run waits for that, and
a whole-chain transient costs about 3 CPU minutes a simulated microsecond,
so the benches did not fit the CI time.

The second cut answers this with a faster loop and twice the load
capacitance. Frequency is back within 0.2% about 220 to 260 ns after the
ring starts (whole chain at tt, ss_cold and ff_hot), so the tc, vc and mc
benches wait 0.35 us before they record. The steps that led there are the
next notes.

3.8 Higher OTA current with Miller compensation
-----------------------------------------------

Raising the tail current to 16 uA with the Miller capacitor dropped the
ring-stopped margin to 24 degrees, because the output pole with only the
10 uA bleeder in the pass device does not move. A 30 to 40 kohm zero
resistor restored 51 to 57 degrees, but its pole-zero doublet held the
settling of a load step at 380 to 540 ns.

3.9 Cascode compensation
------------------------

Compensation moved to 1.5 pF from VREG into the source of the folding
cascode on the gate side. With 2 to 6 uA in the cascodes the margin was 17
to 31 degrees, because the pole at the compensation node and the zero at
gm1/Cc both sat near crossover. Cascodes at 14 uA, a 4 uA tail and 1.5 pF
fixed it.

3.10 Folding sinks pushed into triode
-------------------------------------

More cascode current without scaling the cascodes and loads pushed the
sinks into triode, which gave a 65 mV systematic offset and, with a 4 uA
tail, sent VREG to 3.2 V. The NMOS cascodes, PMOS loads and PMOS cascodes
now scale with the branch current.

3.11 Floating wire load after the Miller network was removed
------------------------------------------------------------

Removing the Miller capacitor and resistor left the wire load of their
node floating, and the operating point was singular. The wire load went
with the network.

3.12 Offset of the second cut
-----------------------------

With 2 uA in each input device, the sinks and loads refer in strongly, and
the offset sigma rose to 1.18 mV over 30 samples at tt, against the 1.0 mV
target. A 480 um2 input pair brought it to 1.01 mV but slowed the load-step
settling to 646 ns, so it was not kept. Because the ring's supply
sensitivity S came out at 2.6, not 3 to 7, 1.18 mV moves the frequency by
only 0.32% (1 sigma), inside the 0.7% share that the mismatch budget gives
the OTA.

The mc bench of the whole chain measures the regulator's offset as VREG less
VTAP with the ring stopped. In the sign-off run of CI on commit 23f9b93 its
sigma was 1.40 mV over 30 samples at tt (mean 0.41 mV), higher
than the 1.18 mV above, which came from a run at the design stage whose
log is not kept. At S = 2.6, 1.40 mV moves the frequency by 0.38% (1
sigma), still inside the 0.7% share; the frequency sigma/mean of that run
was 0.84% against the 1.5% row. The budget stays open.

4. Phase-margin bench
=====================

4.1 Tones below the crossover of the first cut
----------------------------------------------

With the first-cut regulator, tones at 0.5, 1.5 and 3.5 MHz all read below
unity loop gain at tt, and a run cost about 8 CPU minutes. The window
started before the loop had settled from the ring's start. A later run of
3.2 us, about 10 CPU minutes, put the running crossover near 0.72 MHz. The
second-cut loop settles in about 0.5 us, and the tones now follow the
ring-stopped crossover (base at a third of it, tones at 2, 5 and 11 times
the base), so a run fits 2.8 to 4.2 CPU minutes.

4.2 Intermodulation in the ring
-------------------------------

The ring's current is far from linear in VREG, so harmonic tones 1 to 6 of
one base mixed onto each other and gave erratic magnitudes. The tone plan
now keeps every harmonic and two-tone product up to third order off the
tones, and the post script rejects a window whose spur ratio is below
20 dB.

4.3 Injection point no longer ideal
-----------------------------------

The second cut hangs its compensation capacitor on the OTA's feedback pin,
which is then no longer a pure gate. Voltage injection alone read the
ring-stopped margin 7 to 9 degrees low. The .ac part now combines voltage
and current injection at the same point. The transient part still uses
voltage injection alone, so its margin is on the low side.

4.4 Window past the last sample
-------------------------------

The window end was rebuilt from a rounded echo in the run log and could
fall just past the last data point. The deck now runs 2 ns past the window,
and the post script computes the end as start plus one base period.

4.5 Slow tail at ff_hot
-----------------------

A settle time scaled only by the crossover left a slow tail at ff_hot, where
the ring draws the most current, and the spur ratio fell to 16 dB. The
settle time has a floor of 0.5 us.

4.6 Control vectors lost between analyses
-----------------------------------------

ngspice drops control vectors when a new analysis starts, so the tone plan
is kept in ``set`` variables and switched with ``alterparam`` and
``reset``.

5. Bench run time
=================

5.1 Whole-circuit transient cost
--------------------------------

A whole-chain transient with the 21-stage ring costs about 3 CPU minutes a
simulated microsecond, most of it in the PSP evaluations of about 110
transistors. The first system bench ran 6.8 us (a 256-cycle settle and a
64-cycle window at 50 MHz) and had not finished after 20 minutes. Three
changes brought it to 13 to 14 minutes a corner:

* The divider went from 120 units of 2.5 kohm to 60 units of 5 kohm, still
  with a 10 mV tap step through half units. Its resistors had cost a quarter
  of the run time.
* reltol went from 1e-4 to 1e-3, with trapezoidal integration and a 20 ps
  maximum step, which save about a fifth.
* The system bench's counter opens its window after 128 cycles instead of
  256. ngspice also lowers trtol to 1 when XSPICE devices are present, which
  added half again to the run time. The bench sets ``xtrtol=7`` and relies
  on the 20 ps maximum step instead.

5.2 Post scripts and wrdata with a single scale
-----------------------------------------------

With ``wr_singlescale`` set, wrdata writes one time column for all vectors,
and the first system post read failed on the column count. The reader now
takes the layout as an argument, because the column count alone cannot tell
the two layouts apart.

6. Regulator rework
===================

The second cut met every schematic row at tt, ss_cold and ff_hot, but its
loop and its start-up did not hold up in review. The notes below give each
change and each attempt that was dropped. The quick figures come from a
regulator-only deck with the divider, OTA, pass device, ring and level
shifter schematics (ring stopped for the .ac runs), run at tt, ss_cold,
ff_hot and at ff, -40 C, 3.6 V with res and cap bcs (ffc below). That deck was a
design-time script and is not kept in the repository. The figures of the
committed benches are in the README's results table.

6.1 In-band phase of the second cut
-----------------------------------

With the ring stopped, the loop phase of the second cut came to -177 deg
at 1.5 MHz with 25 dB of loop gain at ss_cold (-174 deg at tt). The 62 to
73 deg read at the crossover rested on a zero just below it, and a 1% VREF
step overshot by 17 to 30%. The loop bench (the pm bench until section
9.5) now prints the least distance of the phase from -180 deg between
10 Hz and the crossover (``pm_stopped_inband_deg``), and the row
``pm_inband`` holds it to 45 deg.

6.2 Compensation attempts
-------------------------

Every attempt kept cascode compensation from VREG into the fold node and
changed Cc, the bleeder and the pass device. The attempts that added a
cap_cmim from VDDA to the pass gate moved the crossover so far that the .ac
read no clean crossing, and were dropped. The table below gives the least
in-band clearance and the least crossover margin over tt, ss_cold, ff_hot
and ffc, from the regulator-only deck. Cc is given as two square devices.

=====  ===========  ========  ======  =============  ============  ====
Name   Cc side      Bleeder   Pass W  In-band (deg)  Margin (deg)  Kept
=====  ===========  ========  ======  =============  ============  ====
vd     44.7 um      100 kohm  20 um   32.5 (ss)      51.8 (ff)     no
vj     54.8 um      100 kohm  20 um   42.5 (ffc)     47.5 (ff)     no
vk     63.2 um      100 kohm  20 um   42.2 (ff)      45.1 (ff)     no
vm     54.8 um      67 kohm   20 um   43.4 (ff)      43.1 (ff)     no
vq     54.8 um      67 kohm   6 um    46.0 (ffc)     58.0 (ff)     no
w1     44.7 um      67 kohm   10 um   34.9 (ss)      54.9 (ff)     no
w2     44.7 um      50 kohm   10 um   37.8 (ss)      52.3 (ff)     no
w3     44.7 um      50 kohm   7 um    37.4 (ss)      56.8 (ff)     no
w4     50 um        50 kohm   10 um   44.2 (ss)      50.3 (ff)     no
vp     54.8 um      67 kohm   10 um   46.1 (ffc)     51.5 (ff)     yes
=====  ===========  ========  ======  =============  ============  ====

A larger Cc lifts the in-band phase, and the heavier bleeder and the
smaller pass device lift the output pole with the ring stopped, which
keeps the crossover margin. vq gave the same clearance with a 6 um pass
device, which leaves less gate range for the ring's current at ss, -40 C,
2.7 V, so vp was kept. With vp a 1% VREF step overshoots by 0.04 to 0.15%.

6.3 Start-up overshoot
----------------------

The second cut released the pass gate's pull-up straight from EN while
IBIAS was still charging about 2.5 pF of mirror gates, so VREG ran up
before the OTA could hold it. 12 us runs of the whole monitor peaked at
1.154, 1.012 and 1.214 V (tt, ss_cold, ff_hot), and a regulator-only run
with cap_cmim at bcs passed 1.35 V, above the 1.32 V limit of VREG. A
bias-ready detector now holds DISH low, and so the pass gate at VDDA, and
holds VREG at VSS until a replica of the IBIAS diode outruns a resistor
(node NRDY). The pull-up on MIR was removed, so the loads come up with the
sinks.

6.4 Soft start on VTAP dropped
------------------------------

The first start-up scheme also held VTAP at VSS while NRDY was high, and
released it into a 72 um square cap_cmim through the divider's own
resistance. At ss_cold VREG came within 0.2% of its final value only
5.3 us after EN (regulator-only deck, ring stopped). The capacitor was not
the cause. With 9 pF of Cc the OTA slews VREG at its tail current over Cc,
about 0.45 V/us, which is a soft start in itself. The VTAP capacitor and
its switch were removed.

6.5 Slew boost
--------------

Slewing the whole 0.97 V at 0.45 V/us, after a bias start of 1.2 to 2 us,
left VREG within 0.2% only 5.4 us after EN at ss_cold and 5.3 us at ff_hot
(regulator-only deck, ring stopped). A second sink of about 12 uA now
pulls on the fold node while VREG is below about one NMOS threshold
(node LOW), which makes the slew four times faster. LOW trips at about
0.7 V at ss_cold and 0.5 V at ff_hot, below VREG at every corner, since a
boost left on would be an offset of some 200 mV. With the boost, VREG was
within 0.2% 3.4 us after EN at ss_cold, 3.9 us at ff_hot and 3.2 us at
ffc. A detector pull-down of twice the bias diode (6 um) settled VREG
0.4 us earlier at ff_hot than one of 3 um, while one of 1 um never tripped
there.

6.6 VREG below VSS at the release
---------------------------------

When the sinks come up, the fold node falls by about 0.5 V and pulls VREG
down through Cc. VREG dips to -0.19 V at ss_cold, -0.04 V at ff_hot and
-0.37 V at ffc before the loop takes it up (regulator-only deck, ring
stopped). The dip is left in, because NRDY falls before the fold node
settles and a later release costs settling time. For a short time it
forward-biases the ring's n-well against the substrate by up to 0.37 V.
No row of the specification covers it, and it was not simulated further.

6.7 Settling against the short window
-------------------------------------

The system bench's counter opens its window 128 CLK_REF cycles after EN.
With the slew-limited start-up the ring was still 5% below its final
frequency in that window at tt, and the settling measure failed because
the record ended outside its band. The bench now runs past the 5 us
settling limit (6 us at first, 5.45 us since section 9.4) and measures
settling against the last 64 periods of the record.

6.8 Pm bench after the rework
-----------------------------

The new loop crosses over at 14 to 19 MHz, and a window of one base period
held only 48 ring periods at tt. The window is now two base periods. The
reference loop's own time constant, Cc over the input pair's gm, is about
0.2 us, and its tail after the ring start leaked onto the lines read for
spurs. With 2 mV tones the spur ratio was 18.5 dB at ss_cold, against the
bench's own 20 dB floor. The loop now settles for at least 1 us before
the window, and the tones are 1 mV, which gave 26.1 dB.

6.9 Waits of the tc, vc and mc benches
--------------------------------------

After the ring starts, VREG stayed within 0.75 mV of its final value
(0.2% of frequency at S = 2.6) from 0.21 us at tt, about 0.22 us at
ss_cold and 0.31 us at ff, 125 C, 3.6 V (regulator-only deck, 1 to 1.2 us
runs). The ss_cold run was made before the start-up circuits were added,
which are idle once VREG is up. tc and vc, which run at every corner, now
wait 0.4 us before they record. mc runs at tt alone and keeps 0.3 us.

With the extracted ring the frequency at ss_cold fell to 208 MHz, and the
0.3 us record of the vc bench held 63 rising edges, two short of the 64
periods that it reads. The tc and vc records are now 0.35 us, and the mc
record, 66 edges at tt, went from 0.25 to 0.3 us.

6.10 Mismatch shares
--------------------

The mc bench gives the ring's supply sensitivity S of each sample, see
section 9.3 for how. mc_post.py then prints the OTA
share (S times the offset over VTAP), the divider share (S times the
deviation of VTAP from 970 mV) and the ring frequency referred to 970 mV,
whose sigma over mean is the ring's own share.

The plan gave the OTA an offset sigma of 1.0 mV, which at a supply
sensitivity near 7 is its 0.7% share of the frequency sigma. The ring's
measured S is about 2.6, so the same 0.7% allows 2.6 mV of offset, and the
split is redone with the offset budget at 2.0 mV. The mc bench of the CI
run on commit 79c73ce (30 samples at tt) gave an offset sigma of 1.16 mV,
shares of 0.31% for the OTA and 0.067% for the divider, a ring share of
0.63%, and a frequency sigma over mean of 0.68% against the 1.5% row.

6.11 Margin with the ring running
---------------------------------

With the ring running, the transient tones read the crossover at 20 to
23 MHz, 1.2 to 1.4 times the stopped one. The pm bench of the CI run on
commit 79c73ce (ring and level shifter extracted, regulator schematic)
read the running margin at 48.7, 53.7 and 45.6 deg (tt, ss_cold, ff_hot),
against 60.3, 67.9 and 52.5 deg with the ring stopped. The ff_hot figure
held the phase_margin row by only 0.6 deg. With the 60 kohm bleeder of
section 6.12 the CI run on commit 18a26b1 read 48.50, 53.35 and 45.44 deg. The transient reads voltage injection alone, which read the
stopped margin 4.6 to 6.7 deg low at the same corners, so the running margin
is likely understated by a similar amount, but no run has shown that.

6.12 Heavier bleeder for the in-band phase
------------------------------------------

The crossings (section 8.2) left the in-band clearance at 44.70 deg at ff,
-40 C, 3.6 V. The bleeder was made heavier once more, which lifts the
output pole with the ring stopped. The loop bench (``signoff sim
crossings/crossings.toml loop`` and ``signoff sim signoff/acacia.toml
loop``) and the pm bench at ff_hot (``signoff sim signoff/acacia.toml pm
--corner ff_hot``) gave the figures below, run on commit 4c6195b with only
the bleeder's length edited, the ring and level shifter extracted and the
regulator from its schematic. The 67 kohm row comes from the crossings run
on commit fb9c456 and the CI run on commit 79c73ce.

=========  ====================  =====================  ======================
Bleeder    Worst in-band (deg)   Stopped margin ff_hot  Running margin ff_hot
=========  ====================  =====================  ======================
67 kohm    44.70 (ff, -40 C)     52.5 deg               45.60 deg
60 kohm    45.70 (ff, -40 C)     51.4 deg               45.44 deg
53 kohm    46.91 (ff, -40 C)     50.3 deg               45.23 deg
=========  ====================  =====================  ======================

The running margin at ff_hot is the phase_margin row's tightest point and
falls as the bleeder grows, so 60 kohm (l = 43 um, 16 uA) was kept. It
holds the in-band row at every crossing by 0.7 deg and the phase_margin row
at ff_hot by 0.44 deg.

7. Drawn cells
==============

7.1 Implant gaps between PMOS columns
-------------------------------------

The kit's pmos PCell draws its own pSD box, and PMOS devices placed side by
side left gaps of less than the pSD.b space between those boxes, in the ring
and in the level shifter alike. The DRC deck flagged each gap. One pSD
rectangle now covers every PMOS of a row or group, so no gap is left.

7.2 Via landing on Metal1
-------------------------

Via1 pads placed straight on the PCells' narrow source and drain strips broke
M1.d, because the strips are shorter than a via landing needs. Every Via1 now
lands on a 0.31 um Metal1 pad drawn around it.

7.3 Ring dummies that LVS kept
------------------------------

The dummy inverters at both ends of the ring row first had their gates tied
to their own inputs, and LVS counted their PMOS devices as extra devices.
With each dummy's gate cut to VREG (PMOS) or VSS (NMOS) they are shorted
devices, which the comparison drops, so the schematic needs no dummies.

7.4 Schematic wire loads refused by LVS
---------------------------------------

The ring's schematic held two cparasitic wire loads (3.5 fF on the loop
return, 3.7 fF on VREG) for the schematic runs. LVS refuses ideal elements,
so they were removed. The extracted netlist now carries the real wiring, 19.0
fF in all.

7.5 Extracted ring slower, least TC unmoved
-------------------------------------------

The extracted ring adds about 0.65 fF a stage and 4.7 fF on the loop return.
In the ring's own tc bench (VREG at 0.970 V through 5 ohm and two cap_cmim,
loaded by the level shifter and a sg13g2_buf_4 with 20 fF) it runs at
268.8 / 205.3 / 353.0 MHz at 27 C (tt / ss_cold / ff_hot), with a box TC of
66.7 / 147.0 / 146.5 ppm/C (``signoff run signoff/ring.toml``). A sweep of
VREG on the extracted ring at tt (``signoff sim signoff/ring.toml tc --corner
tt --at vreg=0.94,0.95,0.96,0.97,0.98,0.99,1.00``) gave 170.7, 130.2, 97.5,
66.7, 89.8, 116.9 and 147.5 ppm/C, so the least TC stays at 0.970 V and the
divider is unchanged.

7.6 Unequal latch node loads in the level shifter
-------------------------------------------------

The first level shifter that passed LVS carried 5.53 fF of wiring on NA and
2.89 fF on NB, because NA's track ran on to the output NOR's gates. Giving
NB a dead run to NA's length left 6.58 and 5.21 fF, with NA and NB on
adjacent tracks coupled by 2.59 fF. The level shifter was redrawn with each
cross-coupled load beside its limiter, EN's track between NA and NB, and
the NOR gates fed from NA's drains by short jumpers. INP's track lies along
NB to make up for the NOR gate pads on NA. Of three track orders tried, the
kept one gave 2.458 and 2.445 fF on NA and NB (0.5% apart), coupled by
0.099 fF, against 2.526 and 2.517 fF and 2.670 and 2.459 fF for the
others. The redrawn cell is 188.00 um2 with 17.46 fF of wiring
(``signoff run signoff/lshift.toml`` on commit e6e8d45, 0 missed edges at
its 12 points).

7.7 VREG and VDDD rails on one edge
-----------------------------------

Both rails of the level shifter ran along its top edge 2.59 um apart, where
a strap could join them, and its pins sat inside the cell. The VREG PMOS
now sit in the bottom row with the NMOS, so VREG and VSS come in along the
bottom edge and VDDD along the top, and every pin is labelled at the cell
edge.

7.8 Loop return of the ring
---------------------------

In one straight row the loop return (n20) ran 35 um of Metal2 back over the
row and carried 4.74 fF, against 0.65 fF on every other stage output and
1.13 fF on the NAND output. The row is now interleaved (NAND, buffer, then
stage 20, 1, 19, 2, ... 11, 10), so every stage drives a gate two columns
away. Wires running right and left use their own Metal2 tracks, and the
returning columns are mirror images. The NAND is one two-finger NMOS stack
and one two-finger PMOS with a shared drain.

Interleaving costs about 0.45 fF a stage from coupling to the columns that
a track crosses, and the NAND output carries its stack's drains and the
buffer's gate, about 0.27 fF more than a plain stage. Short dead-end trim
stubs (1.0 to 1.75 um of Metal2) bring every other net up to it. Faults on
the way were an LVS short of n0 into a returning net while the track was
chosen by the source column's side (it is now chosen by the direction of
travel), M1.b where n0's via pad sat under its jog, Cnt.f and Gat.d where a
widened loop-gate poly ran into the PMOS PCell, and M2.b notches of
0.205 um between 0.20 um stubs and the via pads. A first cut with the stage
tracks beside the pad row carried 1.40 to 1.51 fF a net and slowed the
ring by 17%. With the tracks moved over the drains and narrowed to 0.20 um,
every stage output carries 1.270 to 1.379 fF (mean 1.287 fF, spread 8.6%,
``layout/wire_caps.py`` on the extracted netlist of ``signoff extract
signoff/ring.toml ring``, commit b5818be). Without stubs the spread was 26%,
because of the NAND output, and moving the buffer to the far side of the
NAND dragged n20 across it (47 to 52%).

The ring alone (``signoff run signoff/ring.toml`` on commit b5818be, with
the 64-period record of that time) ran at 232.1 MHz at tt and 305.9 MHz at
ff_hot at 27 C, with a box TC of 75.1 and 135.0 ppm/C. A sweep of VREG at
tt (``signoff sim signoff/ring.toml tc --corner tt --at
vreg=0.95,0.96,0.97,0.98,0.99``) gave 137.3, 104.5, 75.1, 91.2 and
115.8 ppm/C, so the least TC stays at 0.970 V and the divider is unchanged.

7.9 Wide-metal run split by a notch or a jog
--------------------------------------------

The rule script measured a wide-metal spacing run along one straight edge
pair at a time, so a 0.18 x 0.04 um notch or a jog let a 0.21 um gap over
1.82 um pass. It now joins the pieces where the same two lines face each
other closer than twice the space and judges the joined run, so the notch
and jog cases fail as they must, and two separate lines end to end still
pass. The kit's own KLayout deck (M1.e/f, Mn.e/f, TM2.bR, run on the notch
and jog shapes) judges each edge pair alone and passes both, so the script
is stricter there.

7.10 Latch nodes loaded alike
-----------------------------

The wiring of NA and NB matched in total (2.458 and 2.445 fF), but their
gate loads did not: NA drove 3.6 um of gate (XPCCB and the NOR's two
inputs) and NB only XPCCA's 0.6 um. The match also rested on counting
NB's coupling to INB and NA's to INP, which switch, as if it were ground.
Split by partner, NA carried 0.729 fF to ground, 0.701 fF to static nets
and 1.028 fF to switching nets, and NB 0.481, 0.579 and 1.386 fF, 14.6%
apart in the worst class.

NB now drives a dummy NOR input (XPDUMB, 2.0 um PMOS, and XNDUMB, 1.0 um
NMOS, sources and drains on their rails), so both nodes drive 3.6 um of
gate. The latch is drawn as two mirror halves, NA and NB each on its own
Metal1 line with the same neighbours (its own input, EN, VDDD and its own
series node). The NOR's NA PMOS moved to the VDDD end of its stack, so that
its drain is YNOR rather than FOUT. By partner, NA now carries 0.704,
0.789 and 0.796 fF and NB 0.723, 0.795 and 0.760 fF (2.289 and 2.278 fF in
all, 1.6% apart in the worst class), on the extracted netlist of
``signoff run signoff/lshift.toml`` on commit 96c4b1b, which ended SIGNOFF
PASS with 18 devices matched and 0 missed edges at its 12 points. The cell
is 192.68 um2 (16.61 x 11.60 um). The monitor's ls bench still counts
every edge at its 12 points, and the delay from an input edge to FOUT grew
by 30 to 60 ps (about 9%, 450 to 521 ps at tt), for which the bench sets
no limit. FOUT's overshoot at VDDD 1.08 V fell from about 24 to 12 mV.

7.11 Wire check by partner
--------------------------

``layout/wire_caps.py`` splits each matched net's capacitance into ground,
static nets (supplies, bias, EN and its complement) and switching nets, and
judges the total and every class against the same tolerance, so a coupling
to a switching net never counts as ground. Nets that the extraction ties to
ground only through 1e12 ohm or more, and that reach no device or port,
are left out of every wiring total and printed apart. Every such net is the
body of a kit resistor: Magic names the body region of each rppd and rhigh
as a node of its own, which only capacitors touch, and signoff ties it to
ground through 1e15 ohm. They hold 193.8 of the divider's 250.5 fF (65
bodies), 259.7 of the OTA's 1,189.9 fF (4) and 5.4 of the pass device's
115.8 fF (1). Since the body's capacitance reaches neither terminal of its
resistor in the extracted netlist, this stays open as a tool item in
``signoff/pending``.

Judged by class, the ring's stage outputs fail: 1.270 to 1.379 fF in all
(8.6%), but 17.3% apart to ground, 21.9% to static nets and 18.1% to
switching nets. The middle stages agree. The end stages (n0, n9, n10 and
n20) differ, because their trim stubs make up missing switching coupling
with fixed capacitance. The redraw goes with the ring's wiring rework, and
the item stands in ``signoff/pending``.

7.12 Ring pins on the cell edge
-------------------------------

The ring's four pins (VSS, VREG, EN and OUT) are now on its left edge, with
the rails and the EN and OUT wires carried out to the NWell's edge. The
outline is unchanged (37.20 x 5.67 um). ``signoff run signoff/ring.toml``
on commit c9d31e9, with the tc bench of that commit, ended SIGNOFF PASS
with 24.4 fF of wiring and a box TC of 75.08, 152.08 and 134.22 ppm/C at
tt, ss_cold and ff_hot (75.09, 152.08 and 135.01 before).

8. Crossings
============

8.1 Results of the crossings
----------------------------

``make crossings`` runs the system, tc, loop, pm and ls benches at seven
crossings of process, temperature, VDDA and the passives, with the ring
and level shifter extracted, and records them in ``crossings/results.csv``
with the command and the commit. The run on commit 3fcf07f (``signoff sim
crossings/crossings.toml system tc loop pm ls -j 6``) met every row at
every crossing. The box TC stayed at 142 to 161 ppm/C, the settling at
2.87 to 4.19 us, VREG's peak at 0.9704 V, FOUT's peak at 359 MHz or less,
hv_stress at 3.147 V or less (ss, 125 C, 3.6 V), the phase margin at
45.68 deg or more and the in-band clearance at 45.70 deg or more (both at
ff, -40 C, 3.6 V). The level shifter missed no edge.

8.2 In-band phase at fast and cold
----------------------------------

The first crossing run, on commit fb9c456 with the 67 kohm bleeder, read
the in-band clearance at 44.70 deg at ff, -40 C and 3.6 V with the
passives typical and 44.88 deg with cap bcs and res wcs, against 45 deg.
The design deck of section 6.2 had read 46.1 deg for the kept variant at
ff, -40 C, 3.6 V with the passives at bcs. The 60 kohm bleeder of section
6.12 brought the worst crossing to 45.70 deg.

8.3 Timestep failure at one crossing
------------------------------------

In the first crossing run the system bench at tt, -40 C, 3.6 V with cap
bcs and res wcs and VDDD 1.08 V stopped at 4.12 us with a timestep too
small at the VDDA source, on a CLK_REF edge 60 ns after the window had
closed. The same crossing at VDDD 1.32 V ran through. Rerun alone (``signoff sim
crossings/crossings.toml system --corner tt_cold_capbcs --at vddd=1.08``)
on commit 4c6195b, with the 67 kohm bleeder and the shorter record, it
stopped at the same time again. With the 60 kohm bleeder (the circuit of
commit 3fcf07f) it ran through with the output bridge's edges at 10 ps and at 50 ps, and
met every row (code error 0, settling 2.94 us, ring and level shifter
extracted, regulator schematic).
The bench now uses 50 ps edges, nearer a logic cell's own, and the cause
of the failure was not found.

8.4 Recorder faults on the first crossing run
---------------------------------------------

The first crossing run stopped at once with SIGNOFF ERROR, because the ls
bench never uses VDDA, which the crossings set. The level_shifter row of
the crossings now gives that reason, as the locked row does. The recorder
then stopped on signoff's table, whose row texts hold escaped bars
(``\|VGS\|``), and it split cells on every bar. It now splits only on bars
that are not escaped. signoff also leaves a row out of its values file
when any run of that row fails, so one failed system run emptied five
rows. The recorder now takes those points from each run's own post log and
marks them so in the netlist column.

9. CI run time
==============

9.1 Where the time went
-----------------------

The CI run on commit 79c73ce took 2521 s against 30 minutes. The monitor's
rows took 1812 s on 8 cores, the planted loop fault 377 s, and the drawn
ring's own configuration 266 s after them. The monitor's runs added up to
about 14200 CPU seconds: mc 5440 (30 samples of two 0.6 us runs), tc and
vc 2620 each, system 2220, pm 1100 and ls 190. A whole-chain transient
costs about 150 CPU seconds a simulated microsecond at the 20 ps step,
nine tenths of it in the device evaluations.

9.2 Time step kept
------------------

The tc deck of the CI run on commit 79c73ce (ring and level shifter
extracted, regulator schematic) ran 0.4 us at tt, 27 C, with each setting
below, and the frequency was read over the last 32 periods. A 2 ps step
gave 269.35 MHz in 412 s.

===========================  =========  ========
Setting                      Frequency  CPU time
===========================  =========  ========
20 ps maximum step (kept)    -0.22 %    66 s
30 ps maximum step           -0.46 %    41 s
50 ps maximum step           -1.1 %     31 s
no maximum step              -7.4 %     28 s
trtol 0.3, 40 ps             -0.30 %    54 s
Gear, no maximum step        -6.1 %     27 s
===========================  =========  ========

None saves time without losing accuracy, so the 20 ps step stays and the
records were cut instead. Starting the ring from an operating point with
RUN high, to skip the load step, was tried too, and ngspice found no
operating point for the enabled ring.

9.3 One mc run a sample
-----------------------

Each mc sample ran twice, the second time with VREF 1% higher, only to get
its S. The record now runs from the ring's start, and mc_post.py fits S to
the frequency and mean VREG of each period from 40 ns after the start to
the end of the 0.3 us wait, while VREG recovers from its 17 mV dip. On four
samples, rerun from the decks of the CI run on commit 79c73ce with the
first record taken from the ring's start, the fit gave 2.610, 2.596, 2.604 and 2.590 against
2.579, 2.550, 2.582 and 2.580 from the 1% step, about 1% higher, since the
fit spans 953 to 970 mV and the step 970 to 980 mV. The frequency record
is 0.26 us. ``signoff sim signoff/acacia.toml mc --corner tt`` on commit
4c6195b (ring and level shifter extracted, regulator schematic) then gave a frequency sigma over mean of 0.683%, an offset sigma of
1.16 mV, shares of 0.31% (OTA) and 0.068% (divider), and a ring share of
0.634%, the figures of the two-run bench within their last digit. A
sample costs about 78 s instead of 180 s.

9.4 Shorter records
-------------------

The system record ends 5.25 us after EN instead of 5.8 us, still past the
5 us settling limit. At tt the code, the settling time (3.4006 us) and
every other figure of the system bench were unchanged
(``signoff sim signoff/acacia.toml system --corner tt`` on commit 4c6195b,
ring and level shifter extracted, regulator schematic, 716 s).

9.5 Loop bench
--------------

The stopped-ring .ac runs and the VREF step now form a bench of their own,
``loop``, which takes about 8 s a corner and holds the rows pm_inband and
step_overshoot. The pm bench keeps the ring start and the tones. Both
benches take the circuit (``loop.spice``) and the stopped-ring .ac
(``return_ratio.spice``) from the same two include files. The planted Cc fault now reruns only the loop bench. Its runs read 35.0,
29.8 and 49.4 deg of in-band clearance (tt, ss_cold, ff_hot), so the row
fails. Those figures come from ``signoff run signoff/acacia.toml --only
faults`` on commit 4c6195b (regulator schematic), which was stopped after the fault's own runs, because alone it
also reruns every bench without the fault.

9.6 Configurations side by side
-------------------------------

``make test`` now runs the drawn cells' configurations with two jobs beside
the monitor's, and prints their logs after its verdict. The tc bench's
time-out went from 20 to 30 minutes, since its runs share the cores while
the cells' configurations run.

9.7 Result
----------

The CI run on a clean clone of commit 18a26b1 (8 cores, empty HOME) took
1553 s. The monitor's rows took 1510 s and the planted loop fault 12 s.
Beside them, the drawn ring's configuration spent 292 s in DRC and 583 s
in its tc bench, and the level shifter's 131 s in its ls bench, with their
two jobs sharing the 8 cores.

10. Model
=========

10.1 Structure
--------------

The model (``model/acacia_model.py``) predicts the ring frequency of the
whole chain from three block simulations at the same corner and
temperature, each run by the model bench through the netlist that signoff
hands it. The regulator (divider, OTA and pass device) is run with a DC load
in place of the ring, which gives its no-load rail V0, its closed-loop output
resistance and its line slope. The extracted ring and level shifter are run
from a stepped VREG (955, 970 and 985 mV through 5 ohm and the load
capacitors), which gives f_ztc, S and the ring's mean current against VREG.
The rail is the crossing of the two load lines, and the frequency is
f_ztc (VREG / VZTC)^S. The whole chain on transistors is then run as in the
tc bench, and the bench prints the error of the model against it.

10.2 First results
------------------

``python3 model/fit.py --jobs 3`` on commit 2561500 with the model files
added (before they were committed) ran the model bench at the nine points of
its row. The worst error was 0.19% (ss_cold, -40 C), where the model's rail
read 0.42 mV below the chain's mean VREG. Everywhere else the error was
0.12% or less. The bench then took 125 CPU-s a point, of which about 85 s
was the whole-chain run (0.4 us of wait and 32 periods of record). Section
12 gives the shorter records that followed.

10.3 Noise sources
------------------

Both .noise runs of the model bench list the generators that added noise.
In the regulator run the kit's rppd units of the divider (body thermal and
1/f), the OTA's and the pass device's sg13_hv transistors and the OTA's and
bleeder's resistors all reported noise, and in the ring-stage run both
sg13_lv transistors did. The bench fails if the divider's resistors or the
transistors report none. At tt, 27 C the regulator's output noise was
1.7 uV/rtHz at 10 Hz, mostly flicker noise (``regulator.sp`` run alone on
the tt netlist of commit 2561500, schematic regulator). The model bench of
the CI run on commit 84cf81a turns it into about 2.6 LSB rms on a 14-bit
window at 50 MHz, while the ring's own white noise adds about 0.1 LSB
(extracted ring stage). Both are estimates (section 6 of the datasheet).

10.4 Line steps
---------------

A vc bench that stepped VDDA from 2.7 to 3.6 V in one run, 0.3 V in 50 ns
a step with 0.45 us before each record, was tried to save the three later
ring starts. The frequency moved by up to 2.1% (tt, 125 C) and had not
recovered by the record, against 0.04% from separate operating points. VREG
has a slow recovery from a fast VDDA step that no row covers. The vc bench
keeps its separate operating points, and the step response is left as an
open point of the regulator (``signoff sim signoff/acacia.toml vc --corner
tt,ff_hot`` on the trial deck, not committed).

10.5 Supply current window
--------------------------

The system bench averaged the supply current over the counter's window,
which opens about 2.6 us after EN and before the ring has settled (the mean
FOUT in the window was 95% of its final value at tt). The current is now
averaged over the last microsecond of the record, 4.05 to 5.05 us after EN
(section 12), which is at least 0.35 us after settling at every corner. At
tt it read 112.26 uA where the window gave 108.14 uA
(``signoff sim signoff/acacia.toml system --corner tt`` with the 5.45 us
record, on commit 2561500 with this change).

11. Counter testbench and flow
==============================

11.1 Missing synchroniser stage invisible to the count
------------------------------------------------------

With one stage taken out of the gate or the return synchroniser, the first
version of the logic bench passed all 26 checks (fault trials in a copy of
the project). RTL simulation has no metastability, and one stage fewer
moves both ends of the count by the same FOUT edge, so only VALID's timing
changes. The bench now expects VALID on the third CLK_REF edge after the
third FOUT edge that follows the close, and compares it every cycle. The
return-synchroniser slip then failed 23 of 26 checks. The gate-synchroniser
slip failed 7, only at ratios of 2.5 and below, where the lost FOUT edge
moves VALID by a CLK_REF cycle. Neither slip is a planted fault of the
project. The planted one closes the window a CLK_REF cycle early, and all 26
checks fail on it.

11.2 Logic bench run time
-------------------------

Icarus spends about 20 us of CPU on each FOUT edge of the counter, so the
bench's run time follows the edge count of its cases (a 660,000-edge window
alone took 12.9 s). The EN and RST_N cases run at a ratio of 3.3, and the
10 MHz case at 20.55. A whole run of ``python3 rtl/tb/logic.py`` on commit
2561500 with the bench added took 85 to 101 CPU-s, of which the reset
test is 2 s, while the saturation case alone needed more than 2^20 edges.
Section 12.2 moved that case to a build with a short count.

11.3 A ring that starts late
----------------------------

The FOUT domain leaves reset on its own second edge, and the gate is
synchronised in, so a ring that started after the window had opened would
lose its first edges from the count. The sequence never does this, since
the window opens SETTLE cycles (5.12 us at 50 MHz) after EN and the ring
settles within 3.7 us. No case of the bench covers it.

11.4 Tools that write into HOME
-------------------------------

The first trial of the stock flow with an empty HOME left ``.klayout`` and
``.local/state/yosys`` in it. ``flow/run.sh`` points HOME and the XDG folders
into ``build/flow``.

11.5 Clock crossings in the constraints
---------------------------------------

The first constraints put FOUT and CLK_REF in asynchronous clock groups,
which leaves the synchroniser inputs and CODE with no timing bound. Each
crossing is now held to one FOUT period (2.5 ns, clock latency aside) with
hold unchecked, and EN and RST_N into the FOUT domain to one CLK_REF period.
The flow's slacks did not move (0.252 ns setup at slow, 0.114 ns hold at
fast, ``bash flow/run.sh`` before and after the change, on commit 2561500
with the flow added, and again in the CI run on commit 84cf81a). The worst setup path runs from ``count[9]`` through the saturation
detect into the count enable of ``count[0]``.

11.6 Corners are scenes in this OpenROAD
----------------------------------------

``report_checks -corner`` and ``sta::find_corner`` stopped with STA-0562 in
a probe script. The flow's per-corner report uses ``-scenes`` and
``sta::worst_slack_scene``.

11.7 Density rules on the unfilled counter
------------------------------------------

The kit's minimal KLayout deck (``make drc`` of the stock flow, run once
outside the script) reported 15 density and fill counts on the routed
counter (12 with USE_FILL = 1) and no spacing or enclosure error. Fill is
left to the chip, and these counts are not among the route violations.

12. CI run time with the model, logic and flow
==============================================

12.1 First whole run
--------------------

The CI run on a clean clone of commit 4579b5a (8 cores, empty HOME), the
first with the model, logic and flow benches, ended SIGNOFF PASS for all
three configurations but took 1833 s, 33 s over the 30 minutes. The
monitor's rows took 1715 s and its three planted faults 82 s, most of it the
logic bench again. signoff starts the runs in the order of the rows, so the
logic, flow and model runs began only at 1486 s, after the ls bench. With
eight jobs, the last three model runs waited for free jobs and ended at
1714 s, while five cores stood idle for the last 75 s. The model runs took
101 to 125 s each, the logic bench 104 s and the flow 152 s.

12.2 Trims
----------

Nothing of the circuit or of a row changed. The trims were:

- The saturation case of the logic bench runs on a second build with a
  12-bit count (a new COUNT_BITS parameter of the counter, 20 in the
  product), which saturates on 4,095 edges at a ratio of 1.5, where the
  20-bit build needed 2^20 edges at a ratio of 70. The bench went from 95 to
  64 CPU-s, and the planted window fault still fails all 26 checks.
- The model bench waits 0.35 us after the ring starts instead of 0.4 us,
  still past the 0.31 us in which the ring is back within 0.2% at ff,
  125 C, records 24 periods of the chain instead of 32 and 12 periods of
  each VREG level instead of 16. A run takes about 93 CPU-s instead of 125,
  and the worst error moved from 0.190% to 0.198% (``signoff sim
  signoff/acacia.toml model`` on commit 4579b5a with these changes).
- The system record ends 5.05 us after EN instead of 5.25 us, still past the
  5 us settling limit that its post script needs.
- The monitor's configuration runs with four jobs more than there are cores,
  so that its last runs share the cores.

12.3 Result
-----------

The CI run on a clean clone of commit 84cf81a (8 cores, empty HOME) took
1779 s, 21 s inside the 30 minutes, and ended SIGNOFF PASS for all three
configurations. The monitor's rows took 1683 s and its planted faults 69 s.
The logic, flow and model runs started at 1478 to 1523 s and ran beside one
another, the model runs taking 130 to 147 s each and the flow 199 s, which
ended last at 1682 s. The margin is small, and a slower machine may take
longer than 30 minutes.

13. Regulator margins
=====================

13.1 Phase margin read with bracketing tones
--------------------------------------------

The pm bench read the running loop from three voltage-injected tones at 2,
5 and 11 times a base, 2.5 times apart around the crossover, and drew a
straight line between the two around it. At ff_hot it read 45.44 deg, and a
quadratic through the same tones gave 43.6 deg, so the reading was not
closer than its own method error. The bench now places two tones 1.25 times
apart (4 and 5 times a base) around the running crossover and reads them
twice in one run: one base period with the voltage tones, which are then
cancelled by their negatives, and one period with current tones injected
into VREG, 0.1 us later. The two readings are combined into the return
ratio as the .ac does, and the bench prints the crossover and the tones
around it.

The tones are placed from a .ac run with the ring stopped and its mean
current drawn by a load whose current follows VREG^3.6 (S of about 2.6),
taken from the ring start that the bench records anyway. That estimate
only places the tones, and the post script refuses a run whose tones do
not bracket the crossover. On the circuit of commit bc3180a the estimate
put the crossover at 24.95 MHz at tt against 24.90 MHz read from the tones.

The table below compares the two readings of the running margin on the
regulator of commit bc3180a (ring and level shifter extracted, regulator
schematic). The old figures come from the CI run on commit 84cf81a and, for
the crossing ff_cold_high (ff, -40 C, 3.6 V), from the crossings run on
commit 3fcf07f. The new ones come from ``signoff sim`` of the new pm bench
on that regulator.

==============  =============  ===================  ============
Corner          Old bench      Voltage tones alone  Combined
==============  =============  ===================  ============
tt              48.50 deg      47.85 deg            50.92 deg
ss_cold         53.35 deg      52.96 deg            56.24 deg
ff_hot          45.44 deg      44.20 deg            47.01 deg
ff_cold_high    45.68 deg      45.14 deg            47.86 deg
==============  =============  ===================  ============

The run costs about 310 CPU-s a corner, against about 370 s before.

13.2 Compensation attempts
--------------------------

Every attempt kept cascode compensation between VREG and the fold node.
The figures below are the least over tt, ss_cold, ff_hot, ff at -40 C and
3.6 V with the passives at bcs, and the seven crossings of ``make
crossings``, at IBIAS = 2 uA, from a design deck with the interleaved ring
of the first cut. The deck ran the stopped-ring .ac of the loop bench and
the .ac with the ring's load that the pm bench uses to place its tones,
whose margin read 0.1 to 1.2 deg above the tones of the pm bench at tt,
ss_cold, ff_hot and ff, -40 C, 3.6 V. The deck was a design-time script and
is not kept in the repository.

===================================  ==========  ============  ============
Change from commit bc3180a           In-band     Stopped       Running,
                                     (deg)       margin (deg)  estimate
===================================  ==========  ============  ============
none                                 46.3        51.1          47.3
0.25 pF cap_cmim from VDDA to gate   41.7        42.3          46.3
0.5 pF from VDDA to gate             -32.7       38.0          44.8
Cc 10.8 pF                           48.7        49.9          46.2
load 12.5 pF                         39.4        52.3          49.0
load 7.5 pF                          50.1        49.6          45.9
bleeder 42 kohm                      48.3        47.9          46.1
pass device W/L 7                    46.2        55.8          52.7
pass device W/L 14                   46.4        46.9          42.6
tail 3 uA                            47.5        51.5          47.7
pass W/L 6, Cc 10.8 pF, 42 kohm      52.4        54.0          53.0
pass W/L 5, Cc 12.7 pF, 42 kohm      53.9        55.9          55.2
the same as W/L 6, pair degenerated  51.8        51.8          50.9
===================================  ==========  ============  ============

A capacitor on the pass gate lowered the crossover onto the part of the
loop where the phase is still falling, so it took margin away. A smaller
pass device lifted the running margin most, and a larger Cc and a heavier
bleeder the in-band phase. The degenerated pair would have allowed twice
the tail current, and so twice the slew rate, but with 10 kohm in each
source and an 8 uA tail it lost 2 deg of running margin against the same
regulator undegenerated, and was dropped for the slew boost of section
13.4.

With the start-up changes of sections 13.3 and 13.4 in place, the kept
regulator (pass W/L 4, Cc 10.8 pF, 42 kohm) read, in the same deck, 51.6,
52.6 and 53.1 deg of least in-band phase at IBIAS = 1.5, 2.0 and 2.5 uA,
and 55.2, 58.9 and 61.8 deg of least running margin. W/L 4 costs VREG at
ff, 125 C: with the ring running it sits 6.4 mV below VTAP there, against
3.9 mV at W/L 10, and the box TC at ff_hot rose from 156 to 193 ppm/C
(``signoff sim signoff/acacia.toml tc --corner ff_hot`` on the kept
regulator before commit 635b32f). Its pm bench at the monitor's corners gave
the margins below (``signoff sim signoff/acacia.toml pm`` and ``loop``, the
same circuit).

=========  ==============  ===============  ==============  =========
Corner     In-band (deg)   Stopped (deg)    Running (deg)   Crossover
=========  ==============  ===============  ==============  =========
tt         56.05           64.97            62.74           20.50 MHz
ss_cold    57.10           72.23            69.16           18.04 MHz
ff_hot     58.04           59.05            60.38           20.99 MHz
=========  ==============  ===============  ==============  =========

13.3 VREG below VSS at enable
-----------------------------

While disabled the sinks carry no current, and the fold node floats up to
1.3 V at tt and 2.0 V at ff, -40 C through the input pair and the cascodes.
As IBIAS charges the sinks' gates it falls to about 0.8 V and pulls VREG
through Cc, while NRDY, the only hold on VREG, is already weakening. VREG
fell to -0.134, -0.189, -0.043 and -0.361 V at tt, ss_cold, ff_hot and ff,
-40 C, 3.6 V with bcs passives (regulator from enable, ring stopped, design
deck).

Holding the fold node low while disabled was not taken, because the NMOS
cascode would then carry its full current from the pass gate's pull-up
while disabled. A mirror of the IBIAS diode now has its source on VREG and
its drain on VDDA through an NC cascode. It sources current whenever VREG
falls below VSS, is off once VREG is a few tenths of a volt up, and draws
nothing while disabled, since IBIAS is shorted then. The first size, W/L 2
at L = 1 um, left -31 mV at ff, -40 C, 3.6 V. W = 4 um at L = 1 um stopped
the operating point of the loop bench at ff, -40 C, 3.6 V, cap bcs, res
wcs (gmin and source stepping failed), and W = 4 um at L = 2 um left -55 mV
at IBIAS = 2.5 uA. W = 8 um at L = 2 um holds VREG above -12 mV at every
corner and crossing in the design deck, and at 1.9 mV in the system bench
at tt.

13.4 Start-up at the low end of IBIAS
-------------------------------------

At IBIAS = 1.5 uA the regulator was 1% in frequency (3.7 mV of VREG) from
its final value only 5.5 us after EN at ff, 125 C, 2.7 V, cap wcs, and
5.0 us at ss, 125 C, 3.6 V (design deck, ring stopped). About 1.7 us went
into charging the IBIAS gates before the bias-ready release, and 1.5 us
into slewing VREG at the tail current over Cc once the boost had turned
off at one NMOS threshold (0.5 V at ff, 125 C).

A bias kick now feeds a few microamperes into IBIAS while EN is high and
NRDY still high, through a stack that EN cuts while disabled and NRDY once
the bias is up. Alone it saved 0.3 us. The slew boost is now released by
a detector referred to VTAP instead of VSS, so it stays on until VREG is
25 to 70 mV below VTAP. Four detectors failed before the kept one:

* An NMOS follower from VTAP to a node REF, with the detector's source on
  REF, could not pull the boost node down, because the detector's current
  had to pass the follower's 0.67 uA sink, no more than the pull-up. The
  boost stayed on and VREG ran up to VDDA.
* With a 2 uA sink the boost node could only fall to REF, 0.3 to 0.5 V,
  and at ff, 125 C the boost switch stayed partly on, 40 mV above VTAP.
* A PMOS follower one threshold above VTAP, with a detector of a
  fiftieth, released at 0.5 V of VREG, because the square-law detector
  needed far more than the expected drive.
* A detector of a fifth on a follower fed from the tail bias (PB) started
  late at ss, 125 C, since PB comes up only after the release, and one fed
  0.6 uA from a resistor collapsed at ss, -40 C, where the resistor carried
  less than the detector's pull-down.

The kept detector is a tenth of a PMOS follower fed about 1 uA from a
resistor, against a pull-down of IBIAS/4.5. With the kick, the regulator
settles within 3.7 mV in 4.0 us at IBIAS = 1.5 uA, 3.5 us at 2 uA and
3.1 us at 2.5 uA, each at its slowest corner or crossing in the design
deck (ff, 125 C, 2.7 V, cap wcs). The boost can carry VREG past its final
value before it lets go, by 31 mV at most (ff_hot, 1.5 uA).

14. Shorter records
===================

14.1 Periods read and the wait after the ring starts
----------------------------------------------------

The tc, vc and mc benches read the frequency over the last 64 periods of
each record, after a wait of 0.4 us (0.3 us in mc) from the ring's start.
Before trimming, the tc bench at tt was run once with its old record
(0.4 us wait, 0.35 us record) and once with a 0.3 us wait and a 0.21 us
record, on the regulator of section 13 with the interleaved ring of the
first cut (``signoff sim`` of both decks, before commit 635b32f). The table
below gives the box TC and the frequency at 27 C, read over the last 64,
32 and 16 periods of each.

===========================  ============  ============  ==============
Record                       Periods read  TC (ppm/C)    f at 27 C (MHz)
===========================  ============  ============  ==============
0.4 us wait, 0.35 us record  64            68.39         223.931
0.4 us wait, 0.35 us record  32            67.64         223.934
0.4 us wait, 0.35 us record  16            67.36         223.934
0.3 us wait, 0.21 us record  32            71.03         223.898
0.3 us wait, 0.21 us record  16            70.16         223.916
===========================  ============  ============  ==============

Reading 32 periods instead of 64 moved no frequency by more than 0.01%,
but the shorter wait moved the frequencies at -40 and 125 C by 0.04% in
opposite directions and the TC by 3.4 ppm/C, since VREG still creeps at
0.3 us. The tc and vc benches now wait 0.35 us and read 32 periods of a
0.21 us record, which holds 32 periods down to about 155 MHz. The mc bench
keeps its 0.3 us wait, since it fits S to the recovery and its row is a
spread at one temperature, and reads 32 periods of a 0.18 us record. The
ring's own tc bench is fed from a source and needs no regulator settling,
so it keeps its 50 ns wait and reads 32 periods of a 0.21 us record. The
model's chain record went from 0.125 to 0.16 us, so that its 24 periods
still fit the slower interleaved ring, and its ring deck dwells 90 ns at
each VREG level instead of 75 ns for the same reason.

14.2 Run times
--------------

The CI run on a clean clone of commit c6d90ba (8 cores, empty HOME) took
1366 s and ended SIGNOFF PASS for all three configurations. A ``make
crossings`` run and two single system runs shared the cores with it for
its first 19 minutes, so its time is an upper bound. The monitor's rows
took 1283 s and its planted faults 50 s. The table below gives each
bench's runs in that run, as the time from each run's deck to its last
file, with the cores shared among the monitor's twelve jobs and the
drawn cells' two.

==============  =====  ==============  ============
Bench           Runs   Run-seconds     Longest run
==============  =====  ==============  ============
vc              6      2948            521 s
tc              3      2795            958 s
system          3      2684            922 s
mc              30     2671            106 s
pm              3      1558            532 s
model           9      1426            165 s
flow            1      221             221 s
ls              13     191             17 s
logic           1      85              85 s
loop            3      46              19 s
ring: tc        3      689             243 s
lshift: ls      12     280             33 s
==============  =====  ==============  ============

The runs add up to about 15,600 run-seconds, against about 19,000 in the
CI run on commit 84cf81a.

15. Simulation and build failures
=================================

15.1 Operating point with EN low
--------------------------------

With the clamp, the bias kick and the new boost detector, the operating
point with EN low failed (gmin and source stepping both) in the regulator's
start-up deck at ff, -40 C, 3.6 V with bcs passives, at ff, -40 C, 2.7 V
and at tt, -40 C, 3.6 V with cap bcs, and in the first crossings run in the
system bench at two crossings. Removing one of the new parts moved the
failures to other corners rather than ending them, so no single node was
found to blame. The monitor's and the crossings' configurations now put
1 Tohm from every node to ground (``rshunt=1e12``), 1 pA at 1 V, and every
start-up deck, loop bench and crossing then found its operating point. The
loop bench at tt, ss_cold and ff_hot read the same in-band clearance to
0.01 deg with and without it.

15.2 Timestep at the copy of CODE
---------------------------------

The crossings run on commit c6d90ba stopped the system bench at ff, -40 C,
2.7 V, VDDD 1.08 V with a timestep too small at the VDDA source 4.12 us
into the run, as the counter copied CODE, the same kind of failure as
section 8.3. Output-bridge edges of 100 ps instead of 50 ps stopped at the
same point. 1 ohm of VDDA source resistance ran through (settling 2.65 us,
code error 0, ``signoff sim`` of both trial decks at that point), so the
system bench keeps it. At tt, ss_cold and ff_hot the bench with the
resistor gave the figures of the CI run on commit c6d90ba to four digits.

15.3 make on a fresh clone
--------------------------

``make``, the README's first command, failed on a fresh clone, because its
``run`` target built the counter but not the GDS that the monitor's
configuration simulates extracted. ``run`` now depends on the GDS as well,
and ``make`` on a fresh clone of commit c6d90ba with an empty HOME built
both and ran the system bench at tt (code error 0). ``make test`` ran on a
fresh clone of the same commit as part of its CI run.

15.4 Crossings of the reworked regulator
----------------------------------------

The crossings run on commit cc6d3b8 (``python3 crossings/run.py --jobs 6``)
met every row at the seven crossings and at both IBIAS ends. The least
phase margin was 54.95 deg (ff_hot, IBIAS 1.5 uA, ring stopped), the least
running margin 56.22 deg and the least in-band clearance 51.58 deg (both ff,
-40 C, 3.6 V, IBIAS 1.5 uA), so the 50 deg design target holds everywhere.
The slowest settling was 3.85 us (ss_cold, IBIAS 1.5 uA) and the lowest VREG
after enable 0.57 mV.

16. Drawn regulator
===================

16.1 Divider pitch and implant slivers
--------------------------------------

Each rppd unit of 1.0 by 18.7 um carries its own SalBlock and EXTBlock
boxes 0.2 um wider than its body on each side, and a pSD box 0.18 um wider.
At a 1.4 um pitch the SalBlock and EXTBlock boxes of neighbours abut and
merge, while any pitch between 1.4 and 1.82 um would leave a gap under the
0.42 um SalBlock space (Sal.b). At 1.4 um the pSD boxes of neighbours leave
0.04 um slivers between them, so the divider's script draws one pSD and one
EXTBlock box over the whole row, and the row of 65 units is 95.62 um long.

16.2 Centroids of the paralleled pairs
--------------------------------------

A linear gradient along the row moves each half of the chain by the
centroid of its units weighted by their share of its resistance: 1 for a
single unit and 1/4 for each unit of a paralleled pair. The upper half's
pair takes the first mirrored positions and the lower half's pair the
positions beside the middle, so the plain and the weighted centroids of
both halves fall on the middle unit. ``layout/divider.py`` computes both
centroids from the chain it reads from the netlist and refuses a chain
whose centroids miss the middle, or whose units beside the tap are not
pairs. The divider's mc row then read 0.940 % over 30 samples with the
divider extracted (``signoff run signoff/divider.toml`` on commit
6f132b6).

16.3 Wire loads in the regulator's schematics
---------------------------------------------

The divider's generator, the OTA and the pass device's schematic carried
cparasitic wire loads for the schematic runs, as the ring had (section
7.4). LVS refuses ideal elements, so they left the three schematics when
the cells were drawn, and the extracted netlists carry the wiring: 250.5 fF
in the divider, 115.76 fF in the pass device and load (extracted netlists
of the cells' own runs in the CI run on a clean clone of commit f6ba7a5).

16.4 Quiet node beside the OTA's gate track
-------------------------------------------

In the loop bench of the monitor with every block extracted, the first
drawn OTA (commit 34755b2) gave an in-band clearance of 47.81 / 51.85 /
49.77 deg (tt / ss_cold / ff_hot), against 56.06 / 57.11 / 58.04 deg in the
CI run on commit c6d90ba with the regulator from its schematic. The
channel router had put DISH, the up-shifted enable that gates the pass
gate's pull-up, on the track beside GATE over 47 um, 8.6 fF between them.
While enabled DISH sits at VDDA on a 0.5/20 um PMOS pull-up of about
1 Mohm whose gate is NC, so the coupling reached NC as well. Removing the
DISH couplings from the extracted netlist gave 57.00 deg at tt (loop bench
on an edited copy of the extracted OTA of commit 34755b2). The router
now keeps the tracks on either side of DISH free over its span, which
costs one track and 1.2 um of height (187.20 by 129.72 um), and the loop
bench on commit 865d9b0 read 56.15 / 60.33 / 55.61 deg with every block
extracted (``signoff sim signoff/acacia.toml loop`` at each corner).

16.5 The crossover rests on NC's impedance
------------------------------------------

NC, the gate of the folding cascodes and of the enable up-shift's cascodes,
is a diode-connected node fed from VDDA through 1100 um of rhigh. Its
impedance is part of the loop's high-frequency gain: with about 5 pF of
cap_cmim from NC to VSS added to the schematic, the loop bench at tt on
the schematic (commit 865d9b0, ``signoff sim signoff/acacia.toml loop
--corner tt --schematic``) moved the ring-stopped crossover from 16.1 to
26.2 MHz and the in-band clearance from 55.93 to 26.20 deg. The NC node is
not bypassed, and its wiring in the drawn OTA (66.0 fF, 72.8 fF once the
resistors were redrawn, section 16.8) is what the extracted runs include. No larger NC wire load than that was run;
the compensation's reliance on this node stays an open point of the
design rather than a failed row.

16.6 KLayout scripts that refuse
--------------------------------

A layout script that stopped with ``raise SystemExit("reason")`` exited 0
from ``klayout -zz -r`` and printed nothing, so a refused divider chain
showed only as a missing GDS. The scripts now raise ValueError, which
KLayout prints with its reason before exiting with 1, and the Makefile's
rule still fails on a missing GDS. The planted divider fault checks that the
reason is printed.

16.7 Planted faults with the cells drawn
----------------------------------------

With the OTA and divider simulated from their layouts, a fault patched
into a schematic alone no longer reaches the simulated netlist. The
compensation-capacitor fault now draws its slip in the layout too. With
one of the two capacitors drawn 6 um long (about 6 pF in all), the loop
bench read 44.36 deg in-band at ss_cold and 50.17 deg at tt on a patched
copy of commit 865d9b0, but 45.87 deg at ss_cold once the OTA's resistors
were redrawn (section 16.8), so that fault no longer failed its row. Both
capacitors are now drawn 6 um long (about 1.2 pF), with a TopMetal1 bar
from the fold node's tab to the plates so that LVS still matches, and the
loop bench on a patched copy of commit f6ba7a5 read 3.91 / 8.10 / 26.07
deg (ss_cold / tt / ff_hot). The divider's series-wired half unit is refused by the layout
script (section 16.2), so that fault is now caught by ``make gds`` and its
printed reason.

16.8 Extraction cost of the OTA's resistors
-------------------------------------------

The first CI run with the whole core extracted (clean clone of commit
39abe31) took 2358 s and failed: the system, tc, vc and pm benches of the
monitor and the OTA's settle bench ran past their time-outs. Trial decks
made from its system bench at tt, without the counter and stopped 2.5 us
after the start, were then run alone with ngspice on one thread. Their
user times were:

===========================================================  ========
Netlist                                                      CPU time
===========================================================  ========
divider, OTA and pass device from their schematics           155 s
OTA from its schematic, divider and pass device extracted    177 s
every block extracted                                        323 s
the same, the OTA's 1569 capacitors left out                 260 s
the same with its capacitors, 112 resistor segments as four  237 s
every block extracted, OTA with serpentine resistors         210 s
===========================================================  ========

The OTA had drawn each of its four rhigh resistors as straight 34.4 um
segments joined in Metal1, and each segment extracted as a device with
its own internal nodes and couplings: 112 devices and 1040 more circuit
equations. Each resistor is now one serpentine rhigh PCell, whose legs and
bends the extraction reads as one device (four rhigh, 92 devices and 349
capacitors in the OTA in all). The schematic gives each resistor its legs
and bends (33.72 um legs with 31 bends for 1100 um, 33.74 um with 15 for
550 um, by the kit model's length of a bend), so that LVS matches and the
resistances stay. The OTA is now 187.20 by 129.12 um. The loop bench at
tt, every block extracted, then read 59.89 deg in-band (``signoff sim
signoff/acacia.toml loop --corner tt`` on the tree of commit f6ba7a5).

The same CI run stopped the model bench at every corner: its noise check
named a divider resistor by the schematic's instance prefix ``xr``, which
the extracted netlist does not keep. It now knows a kit resistor by its
r3_cmc element ``nr1``, in either netlist, with a pytest case for the
extracted names.

16.9 VREG after enable with the core extracted
----------------------------------------------

In the CI run on a clean clone of commit f6ba7a5, with every block
extracted, VREG after enable peaked at 1.0019 / 0.9702 / 1.0354 V (tt /
ss_cold / ff_hot), against 0.9765 V at ff_hot with the regulator from its
schematic in the CI run on commit c6d90ba, and FOUT's peak rose from 307.2
to 341.1 MHz. The trial decks of section 16.8 showed the same at tt: 2.5 us
after the start VREG read 0.997 V with the OTA extracted and 0.946 V with
it from its schematic. Both rows hold (1.32 V and 500 MHz), and FOUT stays
below the counter's 400 MHz constraint, but the cause, the extracted
OTA's start-up path, has not been traced yet.

17. CI run time with the whole core extracted
=============================================

17.1 Runs
---------

The CI run on a clean clone of commit 39abe31 (the monitor with 12 jobs and
each drawn cell's configuration with 3, 27 jobs on 8 cores) took 2358 s and
failed on time-outs (section 16.8). The CI run on a clean clone of commit
f6ba7a5, with the OTA's resistors redrawn and the monitor at one job a core
beside the cells' two each, ended SIGNOFF PASS for all six configurations
in 2482 s of wall time, over the 30 minutes that CI should keep to. The
monitor's rows took 2388 s and its planted faults 53 s. The table below
gives each bench's runs in that run, as the time from each run's deck to
its last file, with the cores shared among 18 jobs. The model, flow and
logic benches run as commands and leave no deck, so they are not in it.

==============  =====  ==============  ============
Bench           Runs   Run-seconds     Longest run
==============  =====  ==============  ============
tc              3      3992            1404 s
system          3      3927            1360 s
vc              6      3891            826 s
mc              30     3540            180 s
pm              3      2176            736 s
ls              13     176             19 s
loop            3      20              7 s
ota: settle     3      3327            1180 s
divider: mc     30     1978            109 s
ldo: pm         3      1826            659 s
ring: tc        3      754             257 s
lshift: ls      12     309             45 s
==============  =====  ==============  ============

The runs with a deck add up to about 25,900 run-seconds, against about
15,600 in the CI run on commit c6d90ba, where the divider, OTA and pass
device were simulated from their schematics and had no configurations of
their own.

17.2 Where it stands
--------------------

The whole-chain step costs about 1.35 times what it cost with the
regulator from its schematics (section 16.8), and the three new
configurations add about 7,100 run-seconds, against the plan's 4,500. Two
attempts were made: the resistors' redrawing and the job counts, which
turned 2358 s with time-outs into 2482 s with every configuration passing.
The run time stays open under DR-31 in ``signoff/pending``, with 2275 s
(section 17.3) as its best figure. Not tried yet: shorter records in the OTA's settle bench
and in the whole-chain benches, and a cheaper pass-device phase-margin
bench.

17.3 Time-outs of the vc and pm benches
---------------------------------------

A second CI run on a clean clone, of commit 68c51da (documents, fitted
table and curves only after f6ba7a5), took 2365 s and failed: two of the
vc bench's six runs at tt had not finished after their 15-minute
time-out. The same runs had taken 826 and 766 s in the run on f6ba7a5, so
the time-out rested on how the runs happened to share the cores. The vc
and pm benches, whose runs took up to 826 and 736 s there, now have 30
minutes, as the tc and system benches have. The CI run on a clean clone
of commit a54d239 then ended SIGNOFF PASS for all six configurations in
2275 s, with the same values.csv as the run on f6ba7a5 in every
configuration. The CI run on a clean clone of commit 009cb06, with shared/
beside it, an empty HOME and CI=true, ended SIGNOFF PASS for all six in
2415 s with the same values again; a ``make`` run on another fresh clone
shared the cores with it for its first 28 minutes.

18. CI cost
===========

CI saturates the cores, so its cost is counted in CPU-seconds, the user
and system time of every process that ``.ci/run`` starts, which it now
prints at its end. The clean-clone run of commit 009cb06 cost 18,095
CPU-seconds. Every change below was tried on one bench at a time, on one
thread, against the same bench unchanged, and was kept only where every
figure that it touches stayed within these tolerances at the corner of
least margin, and at every corner for f27, span and fmax: frequency 0.3%,
box TC 3 ppm/C, supply change 0.01 points, phase margin 1 deg, settling
0.1 us, mismatch sigma 0.03 points, current 1 uA, VREG peak and low 5 mV,
code 0 LSB. A span is judged against 0.3% of the frequency at 27 C.
Unless a run names another commit, the runs of sections 18.1 to 18.7 were
made on the core of commit 953d15a, every block extracted (ring and level
shifter as drawn before sections 7.10 to 7.12), so that each change is
seen alone.

Every bench that records a frequency now refuses a record whose frequency
changes by more than 0.2% across the periods read, from a straight line
through each period's frequency (``settled_frequency`` in
``benches/measure/edges.py``). The system bench's post had refused a
record that ended before the settling limit, and it now refuses a final
frequency that still drifts instead.

18.1 Time step on the extracted chain
-------------------------------------

Section 2.5 was repeated on decks of the tc bench of this core: one
temperature, a 0.35 us wait from the ring's start and a 0.21 us record,
the frequency read over the last 32 periods. The table below gives each
maximum step against 20 ps, and the CPU time of each run. At 5 ps the ring
read 232.253 MHz at tt, 27 C, and 301.858 MHz at ff, 125 C.

==================  =========  =========  =========  =========
Corner               5 ps       25 ps      30 ps      40 ps
==================  =========  =========  =========  =========
tt, 27 C            +0.162 %   -0.082 %   -0.212 %   not run
ss, -40 C           +0.081 %   -0.051 %   -0.119 %   -0.273 %
ss, 27 C            not run    -0.053 %   -0.121 %   -0.295 %
ff, 27 C            +0.309 %   -0.128 %   -0.423 %   -0.870 %
ff, 125 C           +0.338 %   -0.194 %   -0.414 %   -0.980 %
==================  =========  =========  =========  =========

At tt a run cost 292, 90, 75 and 65 CPU-seconds at 5, 20, 25 and 30 ps,
and at ff, 125 C, 287, 101, 79, 67 and 59 s at 5 to 40 ps. The 20 ps run
at tt read 231.876 MHz, the f27 of the last CI run.

A coarser step also makes the period wander. The ring alone at ff, -5 C
(ring configuration's tc deck, 0.55 us record) read a constant 307.83 MHz
over every 16 periods at 20 ps and 308.56 MHz at 10 ps, but 307.23 to
307.89 MHz at 25 ps, and the drift check refused that record (0.297%). The
edge times are interpolated between time points whose phase against the
ring's period creeps along, so the error beats slowly. Every bench whose
figures are absolute frequencies therefore keeps 20 ps. The system bench
at 25 ps read the code at ss_cold 1 LSB off the unchanged bench (0 against
1 LSB), and keeps 20 ps too. The mc bench at 30 ps gave a sigma over mean
of 0.848% against 0.846% (``signoff sim signoff/acacia.toml mc --corner
tt``, 62 CPU-seconds a sample against 75), but one sample's drift reached
0.159%. At 40 ps 13 of its 30 samples were refused, and the divider's mc
bench at 30 ps had one sample refused (0.294%). Both mc benches keep
20 ps.

18.2 Start-up load
------------------

The whole-chain records wait 0.35 us after the ring starts (0.3 us in the
model bench), while VREG recovers from the ring's load step. A run of the
vc deck at tt, 125 C, 3.3 V, without load, read 233.02, 233.51, 233.68,
233.76 and 233.80 MHz over successive 32-period windows from 0.19 to
0.74 us, so VREG still creeps after the wait. The same run with the ring's
mean current drawn from VREG by an ideal source until the ring starts
(ILOAD, zero 2 ns after) read 233.90 to 233.91 MHz from 0.05 us on.

With that load, a 0.25 us run that measures the ring's current first and
a 0.12 us wait before each record, the tc bench read a box TC of 67.06,
144.02 and 196.63 ppm/C at tt, ss_cold and ff_hot against 72.46, 136.43
and 194.80, the vc bench a supply change of 0.0024 and 0.0169% at tt
against 0.0596 and 0.0197%, and the model bench at ss_cold, 125 C, a chain
frequency of 181.14 MHz against 180.58 MHz (0.31%). The unchanged
benches read VREG before it has settled, and the start-up load removes
that, but the figures move beyond their tolerances, so the load was not
kept. The creep is largest at ss_cold, where the tc bench's record at
0.35 us drifts by 0.17%, close to the 0.2% at which it is refused.

18.3 Fewer points with fitted extremes
--------------------------------------

The tc bench now reads six temperatures (-40, -5, 27, 60, 95 and 125 C)
instead of eight, and ``tc_post.py`` takes the extremes from the points
and from a cubic fitted through them, so that an extremum between two
points is not missed. The vc bench reads 2.7, 3.3 and 3.6 V instead of
four supplies, with a parabola through them, and the ring's own tc bench
reads the same six temperatures as the tc bench. Each record is made as
before, so the points at -40, 27 and 125 C and at 2.7, 3.3 and 3.6 V are
those of the unchanged benches. The table below gives the figures of the
new benches (``signoff sim`` at each corner) against the full sweeps: the
last CI run for the monitor's tc bench, and the unchanged bench run
alongside for the others.

=====================================  ===================  ===================
Figure                                 Full sweep           Fitted, fewer points
=====================================  ===================  ===================
tc at tt / ss_cold / ff_hot (ppm/C)    72.46 / 136.43 /     72.93 / 136.48 /
                                       194.80               195.47
f27 at tt / ss_cold / ff_hot (MHz)     231.88 / 176.78 /    231.88 / 176.78 /
                                       305.53               305.53
span at tt / ss_cold / ff_hot (MHz)    2.77 / 3.98 / 9.82   2.79 / 3.98 / 9.85
fmax at ff_hot (MHz)                   310.66               310.69
supply change, tt, -40 / 125 C (%)     0.0596 / 0.0197      0.0596 / 0.0198
supply change, ss_cold (%)             0.0458 / 0.0283      0.0458 / 0.0283
supply change, ff_hot (%)              0.0523 / 0.0406      0.0523 / 0.0422
ring tc at tt / ss_cold / ff_hot       75.09 / 152.08 /     75.80 / 152.23 /
(ppm/C)                                134.98               135.88
=====================================  ===================  ===================

At ss_cold and ff_hot the vc figures with fewer points come from the
2.7, 3.3 and 3.6 V records of the unchanged bench, read by the new fit,
and the ring's full sweep from the six records of the new bench and five
more at -20, 0, 50, 75 and 100 C.
A tc run costs 550 CPU-seconds at tt instead of about 700, and a vc run
275 instead of 365.

18.4 Shorter system record
--------------------------

The system record ends 4.05 us after EN instead of 5.05 us. VALID rises
3.92 us after EN, and the final frequency is read over the last 64
periods, refused if it drifts by more than 0.2%. The supply current is the
mean over the last 0.5 us. The table below gives the unchanged bench (the last CI run, and a
run alone at tt) against the new one (``signoff sim
signoff/acacia.toml system`` at each corner).

========  ==============  ==================
Corner    Code error      Settling (us)
========  ==============  ==================
tt        0 / 0 LSB       2.9951 / 2.9695
ss_cold   1 / 1 LSB       3.01 / 3.0068
ff_hot    0 / 0 LSB       3.21 / 3.1622
========  ==============  ==================

At tt the supply current read 108.25 against 108.46 uA. FOUT's peak after
enable read 251.57 MHz at tt, as before, and 341.05 against 341.1 MHz at
ff_hot, VREG's peak 1.0354 V at ff_hot and its low 0.52 mV at ss_cold, as
in the last CI run. A run costs 567
CPU-seconds at tt instead of 744.

18.5 Solver
-----------

ngspice's KLU solver factors the extracted netlists faster than its
default, Sparse 1.3. On a 0.3 us vc deck at tt it took 39.7 against
42.2 CPU-seconds, and the system bench at ss_cold gave the same code,
settling time, currents and peaks in 519 against 562 CPU-seconds. The mc
bench gained nothing measurable (76 CPU-seconds a sample on commit
cbe7fc6, against 75). The four configurations with extracted regulator
blocks use it. A looser reltol
(2e-3 and 5e-3) saved nothing and 4%, and was not kept.

18.6 One ring start in the pm bench
-----------------------------------

The pm bench started the ring twice: once to measure its mean current,
which places the tones around the running crossover, and again with the
tones. The crossover is now found before the transient, by .ac runs with
the ring stopped at five candidate currents from 4 to 64 uA drawn by BLOAD,
and interpolated in log-log at the current measured once the ring runs
(within 0.4% of an .ac run at that current, at tt). The transient stops
where the first run ended, the tone sources (BTONE and BITONE, keyed on
the control sources VBASE, VON and VOFF) are set with ``alter``, and it
resumes. A candidate that the regulator cannot carry (128 uA at ss_cold)
has no crossover, so the candidates stop at 64 uA, and one without a
crossover is never interpolated from. The table below gives the
phase_margin row of the unchanged and the new bench (``signoff sim``, one
thread) and the CPU time of a run. The unchanged figures at ss_cold and
ff_hot of the monitor's bench are those of the last CI run.

====================  ================  ================  ===============
Configuration         Corner            Margin (deg)      CPU (s)
====================  ================  ================  ===============
acacia                tt                56.92 / 56.82     419 / 314
acacia                ss_cold           62.35 / 62.37     not run / 289
acacia                ff_hot            55.38 / 55.38     not run / 300
ldo                   tt                62.27 / 62.34     312 / 239
ldo                   ss_cold           68.74 / 68.83     311 / 234
ldo                   ff_hot            59.11 / 59.11     not run / 227
====================  ================  ================  ===============

At ff_hot the margin is the ring-stopped one, and the running margin there
read 55.83 against 56.03 deg. The start overshoot was the same, and the
crossings' configuration, which also runs this bench, was not run again.

18.7 Shorter settle record
--------------------------

The OTA's settle bench ran 5.05 us past EN. Its transient now stops 4 us
after EN, and if every 16-period frequency over the last 0.6 us lies
within 0.8% of the last one, the record ends there. Otherwise it runs on to
5.55 us, so that settling up to the 5 us limit can still be shown (tried
with the threshold forced). ``settle_post.py`` takes the final frequency
from the last 64 periods, refuses it if it drifts by more than 0.2%, and
requires 0.5 us of settled record after the settling time. At a 25 ps step
the settling time read 2.987 / 2.908 us at tt, 2.996 / 2.988 us at ss_cold
and 3.201 / 3.138 us at ff_hot (unchanged / new), and a full record at
25 ps read the same 2.908 us at tt, so the step moved it by 0.079 us, close
to the 0.1 us tolerance. The bench keeps 20 ps, where the shorter record
alone read 0.03 us earlier at tt and 0.06 us at ff_hot. A run at 25 ps cost
about 400 CPU-seconds against 624 at tt.

18.8 Cost of each bench
-----------------------

The table below gives each bench's CPU-seconds for one run, alone on one
thread at tt (``/usr/bin/time`` around ``signoff sim ... -j 1``, the mc
benches with two or three jobs and the time divided by the samples), the
number of runs CI makes of it, and the product. Before is the tree of
commit 953d15a, after the tree of commit cbe7fc6, except where a note
says otherwise. Other runs shared the machine during most of these, which
moves a figure by up to about 10%. No bench's slowest corner cost more
than a fifth over its tt run (ff_hot costs about 5 to 10% more).

=========================  =====  ===========  ===========  ===========  ===========
Bench                      Runs   Before (s)   Before, CI   After (s)    After, CI
=========================  =====  ===========  ===========  ===========  ===========
system                     3      744          2,232        563          1,689
tc                         3      700          2,100        550          1,650
vc                         6      365          2,190        275          1,650
model (3 temperatures)     3      298          894          293          879
loop                       3      10           30           10           30
pm                         3      419          1,257        314          942
mc, a sample               30     75           2,250        76           2,271
ls (4 points)              3      56           168          60           180
flow                       1      127          127          127          127
logic                      1      52           52           52           52
planted faults             3      120          120          120          120
ota: settle                3      624          1,872        471          1,413
ldo: pm                    3      312          936          239          717
divider: mc, a sample      30     33           978          34           1,009
ring: tc                   3      115          345          89           267
lshift: ls (4 points)      3      44           132          44           132
DRC, LVS and extraction    5      12           60           12           60
pytest, GDS, rule script   1      40           40           40           40
Sum                                            15,783                    13,228
=========================  =====  ===========  ===========  ===========  ===========

The after runs of tc, vc, the ring's tc and both pm benches were made on
the core of commit 953d15a with the new decks and without KLU. The
model's after run is at ss_cold, with the 0.4 us wait of its chain record.
The flow and logic benches did not change and were measured once, on
commit cbe7fc6. The planted faults were not run alone, and their 120
CPU-seconds are an estimate from their parts: the Cc fault reruns the loop
bench at three corners after ``make gds``, the counter fault the logic
bench, and the divider fault ``make gds`` alone.

The before column adds up to about 15,800 CPU-seconds against the 18,095
of the CI run on commit 009cb06, and the after column to about 13,200
against the 13,305 of the CI run on commit cbe7fc6. The mc benches, the
system bench and the settle bench are now the largest items, and all of
them simulate the whole chain at 20 ps for every microsecond they record.

18.9 Result
-----------

The CI run on a clean clone of commit cbe7fc6 (8 cores, empty HOME, no
other load) ended SIGNOFF PASS for all six configurations in 1814 s of
wall time and 13,305 CPU-seconds, against 2,448 s and 18,095 before. On 2
cores it would take about 6,700 s, an estimate from the CPU-seconds, within
CI's limit of two hours but not with the measurement modes added. The
budget of 10,000 CPU-seconds is not met after three attempts: the coarser
steps of section 18.1, the start-up load of section 18.2, and the kept
changes of sections 18.3 to 18.7 with the solver of section 18.5. It
stays open under DR-47 in ``signoff/pending``, and the wall time under
DR-31. The last CI run, on a clean clone of commit 978db34 (one drift
limit in ``edges.py`` for every bench, the tc and vc records of FOUT
alone, and the documents), gave the same value for every row of every
configuration in 1810 s and 13,245 CPU-seconds, the best figures of both. A
first CI run on a clean clone of commit 7cd24d7, before the pm and settle
changes, cost 13,530 CPU-seconds in 2146 s with other runs sharing the
machine, and its model bench failed: ngspice refuses a noise analysis with
KLU, so the model's noise decks now select the default solver. Every
planted fault was caught and every row was kept, with the same corners,
samples and points except the sweeps of section 18.3.

18.10 Failures on the way
-------------------------

The first clean-clone CI run of this work (commit 7cd24d7) failed in the
model bench at every corner, because ngspice refuses a noise analysis when
KLU is selected. The model's noise decks now select the default solver
themselves. The model's chain record, which waited 0.3 us after the ring's
start, was then refused at ss_cold, 125 C, by the new drift check
(0.211% over its 24 periods), and it now waits 0.4 us, which read 0.113%
there and moved the chain's frequencies by 0.07 to 0.11% at ss_cold. The
first one-start pm deck stopped on an ngspice error, because a vector
cannot be made in another analysis' plot, so the vectors that must
outlive the .ac runs are kept in the constants plot. Its tone plan first
had candidates up to 128 and 256 uA, which the regulator cannot carry at
ss_cold, and the run was refused for the missing crossover. ``make plots``
refused the new tc and vc records, since it wanted eight temperatures and
four supplies. It now wants as many as each bench reads, with pytest
cases for six temperatures and three supplies.

19. Loop-gain measurement
=========================

19.1 Sign of the current-injection ratio
----------------------------------------

The loop and pm benches read the loop with voltage injection (VINJ, in
series from VFB to VREG) and current injection (IINJ, into VREG), combined
into the return ratio by T = (T_v T_i - 1) / (T_v + T_i + 2). Both took
the current ratio as T_i = (I_inj + I_x) / I_x, with I_x = i(vinj). That
current flows from VFB towards VREG, so of the current injected into VREG
the OTA's side takes -I_x and the return side I_inj + I_x, and the ratio of
the two is T_i = -(I_inj + I_x) / I_x. The combination itself was right.
The error matters wherever neither side of the injection point is ideal,
which is the case at VFB, where Cc hangs. It read every margin high: the
CI run on a clean clone of commit cbe7fc6 read the ring-stopped margin at
60.80 / 67.63 / 55.38 deg and the in-band clearance at 59.89 / 63.58 /
55.66 deg (tt / ss_cold / ff_hot), and the loop bench with the sign turned
over reads 51.76 / 57.20 / 48.23 deg and 28.32 / 57.20 / 48.23 deg on the
same circuit (``signoff sim signoff/acacia.toml loop`` at each corner on
commit b35812d, whole core extracted). The pytest of the tone reader made
its synthetic current from the same formula, so it agreed with itself.

The sign is turned over in ``return_ratio.spice``, in the pm bench's
tone-plan candidates and in ``benches/measure/loopgain.py``. New tests run
ngspice on loops of known return ratio (``tests/cases/known_loop.spice``,
injected as ``loop.spice`` injects), through ``return_ratio.spice`` itself
and through the tone reader. Against the shipped code the .ac test read the
crossover at 6.04 MHz against 6.25 MHz and the tone test a gain of 1.44
against 1.16 at 5.6 MHz, and both failed. The synthetic tests of the tone
reader now take their node voltages and currents from the circuit's own
equations. Every figure in sections 6 to 18 that combines voltage and
current injection was read with the sign turned over, while figures of
voltage injection alone were not affected. The circuit is not changed, and the
project row pm_inband, which now misses at tt, stands open in
``signoff/pending``.

19.2 Phase above +90 deg at the crossover
-----------------------------------------

With the sign right, the ring-stopped return ratio at ss_cold has a pole in
the right half plane at a few kHz (its phase reads +34.7 deg at 5 kHz),
and its continuous phase rises from 0 deg through +180 deg near 490 kHz
to +237 deg at the crossover, so the loop bench read a margin of 417 deg.
The phase at the crossover is now taken in (-270, 90] deg, as the tone
reader takes it, which gives 57.20 deg. A second known loop with three
poles in the right half plane (``tests/cases/known_loop_rhp.spice``) tests
it. At ss_cold the in-band clearance, the least of 180 deg plus the phase
over the band where the loop gain is 1 or more, is no stability margin,
because the phase passes +180 deg on its way up.

19.3 In-band least between sweep points
---------------------------------------

The in-band clearance was the least over the .ac sweep's points below the
crossover, so it missed the crossover itself, and on the known loop, whose
phase falls all the way to the crossover, it read 54.71 against 53.29 deg.
It is now bounded by the margin at the crossover.

19.4 Tone plan at ff, 125 C, 2.7 V
----------------------------------

The crossings run on commit b35812d refused the pm bench at ff, 125 C,
2.7 V with cap wcs, at IBIAS 2 and 1.5 uA, because the tones lay below the
crossover (9.24 and 11.55 MHz). There the crossover of the corrected ratio
falls steeply with the ring's current: 14.0 MHz at 36 uA, 13.6 at 40, 11.4
at 48, 6.8 at 56 and 2.5 MHz at 64 uA (.ac runs on that run's netlist),
while the pass gate falls from 0.95 to 0.73 V. The log-log interpolation
between candidates at 32 and 64 uA therefore read 10.3 MHz for the ring's
35.4 uA. The candidates now lie sqrt(2) apart from 8 to 64 uA, and both
crossings read through (``signoff sim crossings/crossings.toml pm`` on
commit a52b67f: ring-stopped margins 57.67 and 54.62 deg, running margins
65.90 and 62.92 deg, regulator schematic). At tt, with the whole core
extracted, the running margin reads 50.20 deg against 50.08 deg with the
old plan, and the bench costs 327 CPU-s against 309.

19.5 Crossings with the corrected ratio
---------------------------------------

The crossings run on commit a52b67f (``python3 crossings/run.py --jobs
8``, ring and level shifter extracted, regulator from its schematic) met
the phase_margin row at every crossing and IBIAS end. The least
ring-stopped margin was 50.58 deg (ff_hot, IBIAS 1.5 uA) and the least
running margin 52.85 deg (ff, -40 C, 3.6 V, IBIAS 1.5 uA). The in-band
clearance fell to 7.18 deg at tt with IBIAS 2.5 uA, 17.18 deg at ff, -40
C, 3.6 V with IBIAS 1.5 uA, 31.61 deg at tt with IBIAS 1.5 uA and 44.52
deg at ss, 125 C, 3.6 V. A 1% VREF step overshot by 1.85% at most.

The same run refused the system bench at three crossings, because FOUT
still drifted over the last 64 periods of its record, which ends 4.05 us
after EN since the CI cost work of section 18.4: by +0.203% at ss, 125 C,
3.6 V with VDDD 1.08 V, by +1.145% at ss_cold with IBIAS 1.5 uA and by
+0.270% at ff, 125 C, 2.7 V, cap wcs, IBIAS 1.5 uA. The code matched the
FOUT edges at all three (1, 0 and 0 LSB), but settling and the start-up
rows have no figure there. The item stands open in ``signoff/pending``.

With the whole core extracted, the loop and pm benches at ff, -40 C, 3.6 V,
passives bcs and IBIAS 1.5 uA (``signoff sim signoff/acacia.toml loop pm
--corner ff_hot --at temp=-40 --at ibias_src=1.5e-6`` on commit b35812d)
read 45.81 deg with the ring stopped and 44.01 deg running, at 24.44 MHz,
below the 45 deg of the phase-margin row. The specification judges that
row on the schematic, where it holds at the crossings, and the case stands
open in ``signoff/pending``.

19.6 Figures with the corrected ratio
-------------------------------------

The table below compares the loop figures of the CI run on a clean clone of
commit cbe7fc6, read with the sign turned over, with those of the CI run on
a clean clone of commit 2ac5f32 (whole core extracted in the monitor's
configuration, the pass device alone in its own). The circuit is the same.

=====================================  ======================  ======================
Figure (tt / ss_cold / ff_hot, deg)    Sign turned over        Corrected
=====================================  ======================  ======================
Ring stopped, at the crossover         60.80 / 67.63 / 55.38   51.76 / 57.20 / 48.23
In-band clearance (pm_inband)          59.89 / 63.58 / 55.66   28.32 / 57.20 / 48.23
Ring running                           56.84 / 62.32 / 55.93   50.20 / 55.15 / 50.50
phase_margin                           56.84 / 62.32 / 55.38   50.20 / 55.15 / 48.23
phase_margin, pass device alone        62.34 / 68.84 / 59.11   56.83 / 62.15 / 53.34
=====================================  ======================  ======================

The specification's phase-margin row holds at every corner and crossing,
by 3.2 deg at ff_hot. The running crossover moved from 21.0 to 22.7 MHz to
17.7 to 19.4 MHz, and the bench places its tones there. The planted Cc
fault is now caught by pm_stopped at ss_cold (38.62 deg) in the same run.
The run cost 13,121 CPU-seconds in 1788 s, against 13,245 and 1810 s in
the CI run on commit 978db34, with two more tone-plan candidates in each pm
run.
