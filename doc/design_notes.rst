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
