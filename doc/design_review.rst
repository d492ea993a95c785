.. ============================================================================
.. design_review.rst  Review findings of the acacia-gauge plan
.. ============================================================================

=====================
Design review results
=====================

1. Findings
===========

The plan was reviewed against the specification before design work, by
reading and hand calculation only. Each finding below gives the failing
case, its severity, the fix that was adopted and the test or run that now
covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - The supply is fixed at the typical ZTC point, but the slow and fast
       dies have their own ZTC points 40 to 90 mV away, so TC at ss and ff
       may exceed 800 ppm/C and discrimination may fall below 3.
     - serious
     - Gate length joins the ring search, which simulates all three
       corners and chooses on the worst-corner TC, then discrimination.
     - ``make search`` results (TC at each corner); rows ``tc`` and goal
       ``discrimination``
   * - DR-2
     - Near the ZTC point the ring's supply sensitivity S is 3 to 7, so a
       3 mV OTA offset or 2 mV of line regulation alone breaks the 1.5%
       mismatch or the 1% supply row.
     - serious
     - OTA offset sigma 1.0 mV, divider ratio sigma 0.05%, VREG movement
       0.5 mV over VDDA, 70 dB gain and supply rejection at 125 C.
     - rows ``mismatch`` and ``supply``; OTA offset printed by the mc bench.
       The ring search found S = 2.6 at typical, below the plan's range.
   * - DR-3
     - An .ac run of the enabled ring sees only its weak-inversion DC
       point, so its phase margin is that of a light load.
     - serious
     - The oscillating case is measured by transient Middlebrook
       injection of small tones; the stopped case stays .ac, and the worse
       of the two is reported.
     - row ``phase_margin``; pytest of the loop-gain extraction
   * - DR-4
     - With the ring stopped the pass device carries only leakage and the
       output pole falls to a few kHz, leaving no margin.
     - serious
     - A 10 uA bleeder on VREG while enabled.
     - row ``phase_margin`` (ring-stopped case)
   * - DR-5
     - The counter assumed FOUT at four times CLK_REF or faster, so CODE
       could be copied mid-count at low ratios.
     - serious
     - The gate state returns from the FOUT domain through a two-flop
       synchroniser, and CODE is copied only once it reads back closed.
     - rows ``function_typical`` and ``function``; the logic bench (not
       built yet)
   * - DR-6
     - The function row compared CODE with an undefined frequency.
     - serious
     - The truth is the number of FOUT rising edges in the SPICE waveform
       between the window's opening and closing CLK_REF edges.
     - rows ``function_typical`` and ``function``; pytest of the edge
       counter
   * - DR-7
     - EN was the only reset and was synchronised, so CODE stayed unknown
       after reset and a short EN glitch could leave a stale VALID.
     - serious
     - RST_N clears the counter. EN low resets both clock domains at once,
       asynchronously, with a synchronised release in each.
     - row ``counter_reset`` (the reset test) and the EN and RST_N cases
       of the logic bench, row ``counter_bench``
   * - DR-8
     - Opening an ideal 2 uA bias source at EN low leaves its node on gmin
       and voids the operating point.
     - serious
     - IBIAS is never opened. An sg13_hv NMOS shorts the bias diode at EN
       low and only the mirror outputs are cut.
     - operating point of the system bench with EN low
   * - DR-9
     - At VDDA 3.6 V the pass device and any up-shifted gate see 3.6 V,
       over the 3.3 V limit of the SG13G2 Process Specification.
     - serious
     - Every sg13_hv device is kept within 3.3 V by clamped or stacked
       gate swings.
     - row ``hv_stress`` of the project's own configuration, over EN low,
       the enable transient and enabled operation
   * - DR-10
     - At ss, -40 C and VDDD 1.32 V a plain cross-coupled shifter may not
       flip within a half period at 400 MHz.
     - serious
     - A current-limited cross-coupled shifter with a tapered VREG
       driver, sized first at that corner.
     - row ``level_shifter``
   * - DR-11
     - Settling every temperature from enable would take over the CI
       budget.
     - serious
     - Only the system bench runs from enable. The tc, vc and mc benches
       start with the ring stopped at the operating point.
     - wall time printed by ``.ci/run``
   * - DR-12
     - The box TC and the f27 rows need 27 C among the tc temperatures.
     - minor
     - 27 C is one of eight or more temperatures.
     - row ``tc``
   * - DR-13
     - A single cap_cmim is limited to 5,625 um2, and the level shifter
       draws about 25 uA at 300 MHz.
     - minor
     - Load capacitor split into devices of 5,625 um2 or less, and the
       current split moved.
     - row ``supply_current``

2. Cases from a second review
=============================

A second reading of the plan raised the cases below. Each was checked by
the shortest simulation that shows it.

.. list-table::
   :header-rows: 1
   :widths: 6 36 30 28

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - R2-1
     - With EN low at VDDA 3.6 V the single pass device has 3.6 V across
       drain and source and across gate and drain.
     - A series sg13_hv PMOS between the pass device and VREG splits the
       voltage.
     - row ``hv_stress``, measured with EN low and while enabled
   * - R2-2
     - A window of more than 2^14 cycles lets a 20-bit CODE wrap within the
       allowed clock ratio, so a fast die reads slow.
     - W is 14 at most and the count saturates.
     - the logic bench at a ratio of 40 (exact count at W = 14) and at 70
       (CODE saturates at 2^20 - 1), row ``counter_bench``
   * - R2-3
     - With EN low the level shifter's inputs both sit at 0 V and its latch
       floats, so FOUT can park mid-rail.
     - An EN port on the level shifter forces FOUT low from VDDD.
     - rows ``fout_disabled`` and ``iddd_disabled`` of the system bench

3. Findings on the first cut
============================

The first cut met every schematic row at tt, ss_cold and ff_hot. Its
netlists and the waveforms of its runs were then read again, and the
regulator was run alone from enable and at the crossings. The table below
lists what that found.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-14
     - With the ring stopped the loop phase came within 3 to 17 degrees of
       -180 below crossover while the loop gain was still 25 dB, and within
       0.5 degrees at ff, -40 C, 3.6 V with cap_cmim at bcs. The margin read
       at crossover (62 to 73 degrees) rested on a zero just below it, and a
       1% VREF step overshot by 17 to 30%.
     - serious
     - Compensation reworked so that the phase keeps 45 degrees from -180
       wherever the loop gain is 1 or more, with step and ring-start
       overshoots of 10% or less.
     - rows ``pm_inband`` and ``step_overshoot`` of the loop bench and
       ``start_overshoot`` of the pm bench, and both benches among the
       crossings; read with the return ratio's sign right (DR-54),
       ``pm_inband`` misses at tt and stands open in ``signoff/pending``
   * - DR-15
     - At enable the pass gate's pull-up was released straight from EN
       while IBIAS still charged the mirror gates, so VREG rose to 1.11 to
       1.25 V in the system bench and past 1.35 V with cap_cmim at bcs. The
       ring then ran at up to 540 MHz with more than 1.32 V on sg13_lv
       devices.
     - serious
     - A bias-ready detector holds the pass gate at VDDA and VREG at VSS
       until the OTA's bias is up. VREG then rises at the OTA's slew rate
       (tail current over the 9 pF of Cc), which acts as the soft start,
       with a slew boost while VREG is below one NMOS threshold so that
       the settling row still holds.
     - rows ``vreg_peak`` and ``fout_peak`` of the system bench, and the
       system bench among the crossings
   * - DR-16
     - A counter clock constrained at the nominal fmax_ff is short of a
       +3 sigma fast die by 2.5%.
     - minor
     - FOUT is constrained at 400 MHz or at fmax_ff times (1 + 3 sigma),
       whichever is higher, from the extracted ring. With the extracted
       fmax_ff of 358.85 MHz and a sigma of 0.683% that is 366.2 MHz, so
       FOUT is constrained at 400 MHz. FOUT's peak after enable (row
       ``fout_peak``, 350.0 MHz at most) lies below it.
     - the flow bench's rows ``counter_setup_slack``,
       ``counter_hold_slack``, ``counter_route`` and ``counter_clock``, the
       goal ``counter_speed``, and the system bench's ``fout_peak``
   * - DR-17
     - The ldo's ``en`` port was connected to nothing inside the cell.
     - minor
     - The port is removed from the cell, the top level and every bench.
     - the netlists of the ldo and the top level
   * - DR-18
     - The system bench runs the counter built with W = 6 and SETTLE =
       128, not the shipped W = 14 and SETTLE = 256.
     - minor
     - The short build is kept for the whole-circuit run, to bound its run
       time, and the results table says so beside the function rows.
     - the README's results table, and the logic bench, which runs the
       shipped build at FOUT to CLK_REF ratios from 0.5 to 70

4. Findings on the drawn ring and level shifter
===============================================

The monitor with the ring and level shifter drawn and extracted met every
row. Its netlists, layout scripts, extracted netlists and recorded
waveforms were then read again. The table below lists what that found in
the regulator and the layout, and what now covers each finding. The model
and counter findings of the same review (DR-25 to DR-29) are open and
stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-19
     - The running margin at ff_hot read 45.44 deg from a straight line
       between tones 2.5 times apart, which the method's own error could
       move below 45 deg. Cc's bottom plates hung on the fold node.
     - serious
     - The pm bench reads two tones 1.25 times apart around the running
       crossover, with voltage and then current injection combined into
       the return ratio. The pass device went from W/L 10 to 4, Cc from
       9 to 10.8 pF and the bleeder from 60 to 42 kohm, with a design
       target of 50 deg. Cc's bottom plates are on VREG.
     - row ``phase_margin`` at every corner (CI run on a clean clone of
       commit 2ac5f32: 50.20 / 55.15 / 48.23 deg) and at every crossing and
       both IBIAS ends (crossings run on commit a52b67f, 50.58 deg at
       least); the pm bench prints the crossover and both tones
   * - DR-20
     - VREG fell to -0.13 to -0.37 V after enable, because the fold node
       floats to 1.3 to 2 V while disabled and falls to 0.8 V through Cc
       as the sinks come up.
     - serious
     - A mirror of the IBIAS diode with its source on VREG, cascoded from
       VDDA, sources current whenever VREG falls below VSS. It is off
       once VREG is up and draws nothing while disabled.
     - project row ``vreg_low`` (at least -50 mV) of the system bench at
       every corner (CI run on a clean clone of commit c6d90ba) and at the crossings (crossings run on commit cc6d3b8)
   * - DR-21
     - IBIAS was simulated at 2 uA only, and at 1.5 uA the regulator took
       5.5 us to settle at ff, 125 C, 2.7 V with cap wcs.
     - serious
     - The IBIAS range is stated as 1.5 to 2.5 uA. A bias kick charges
       the IBIAS gates until the bias is ready, and the slew boost now
       holds until VREG is 25 to 70 mV below VTAP instead of turning off
       at one NMOS threshold.
     - system, loop and pm benches at both IBIAS ends in ``make
       crossings`` (crossings run on commit cc6d3b8)
   * - DR-22
     - The loop return carried 4.74 fF of wire against 0.65 fF on every
       other stage output.
     - serious
     - The ring is drawn interleaved, so that every stage drives a gate
       two columns away, with short trim stubs. Every stage output carries
       1.270 to 1.379 fF (8.6%), and the least TC stays at 0.970 V.
     - ``layout/wire_caps.py`` on the extracted netlist of the ring's own
       sign-off run, in ``make test`` (CI run on a clean clone of commit c6d90ba)
   * - DR-23
     - The level shifter's na and nb carried 6.58 and 5.21 fF on adjacent
       tracks, its pins sat inside the cell, and the VREG and VDDD rails
       shared the top edge.
     - minor
     - The halves are routed alike with EN between na and nb (2.458 and
       2.445 fF), every pin is on the cell edge, and VREG and VSS come in
       along the bottom edge with VDDD along the top.
     - ``layout/wire_caps.py --nets na,nb --tolerance 5`` on the extracted
       netlist of the level shifter's sign-off run, in ``make test``
       (CI run on a clean clone of commit c6d90ba)
   * - DR-24
     - The rule script measured a wide-metal run one straight edge at a
       time, so a notch or a jog let a short gap pass.
     - minor
     - The run is measured over the joined edge pieces. The kit's own
       deck judges each edge pair alone, so the script is stricter there.
     - notch, jog and split-line cases in ``tests/cases``, run by
       ``tests/test_rules.py``

5. Findings on the plan of the drawn regulator
==============================================

The plan for drawing the divider, the OTA and the pass device was read
before they were drawn. The table below lists what that found and what now
covers it. The findings on the measurement modes of the same reading
(DR-30 to DR-32 and DR-34 to DR-36) are open and stand in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-33
     - Drawn as in the schematic of the time, Cc's bottom plates would land
       on the fold node: about 55 fF of Metal5 to substrate against 4 fF
       of estimated wire, 1.3 to 2 deg of lag at the running crossover,
       enough to take the phase-margin row at ff_hot below 45 deg once
       the OTA is extracted.
     - serious
     - Cc's terminals are swapped, so that its bottom plates (Metal5,
       the second terminal) are on VREG, and the drawn OTA merges both
       bottom plates on VREG. The load capacitors' bottom plates are on
       VSS. Every cap_cmim's bottom plate is thus on a low-impedance node.
     - row ``phase_margin`` of the monitor with the
       divider, OTA and pass device extracted at tt, ss_cold and ff_hot,
       and the pass device's own ``phase_margin`` row with it extracted
       (CI run on a clean clone of commit 2ac5f32: phase_margin 50.20 /
       55.15 / 48.23 deg at tt / ss_cold / ff_hot, and 56.83 / 62.15 /
       53.34 deg for the pass device alone); in the OTA's extracted
       netlist of the run on commit f6ba7a5 VREG carries 148.1 fF, most of
       it the Metal5 plates, and the fold node 59.4 fF

6. Findings on the level shifter, the wire check and CI cost
=============================================================

A second reading of the drawn core and of CI's cost found the three
items below. The table lists what now covers each.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-43
     - The level shifter's latch was loaded 6 to 1: NA drove 3.6 um of
       gate (XPCCB and the NOR's two inputs), NB only XPCCA's 0.6 um. The
       tracks were not mirrored, and the wire totals matched only because
       the wire check counted coupling to INP, INB and OUT as ground.
     - minor
     - A dummy NOR input (XPDUMB and XNDUMB) loads NB like NA, and the
       latch is drawn as two mirror halves with NA and NB on their own
       tracks beside the same neighbours (design notes, section 7.10).
     - ``layout/wire_caps.py --nets na,nb --tolerance 5`` by partner on
       the extracted netlist of the level shifter's sign-off run, in
       ``make test`` (CI run on a clean clone of commit cbe7fc6: na 2.289
       and nb 2.278 fF, 1.6% apart in the worst class), and the
       level_shifter row at its 12 points in the same run
   * - DR-44
     - The extracted netlists hold each kit resistor's body as a node of
       its own tied to ground through 1e15 ohm (65 in the divider, 4 in
       the OTA, 1 in the pass device's load), and the wiring totals
       counted them: 193.8 of the divider's 250.5 fF and 259.7 of the
       OTA's 1,189.9 fF.
     - minor
     - The wire check leaves such nets out of every total and prints them
       apart. The bodies come from the extraction, so the item stays open
       in ``signoff/pending`` as a tool item.
     - ``layout/wire_caps.py --total`` on every drawn cell's extracted
       netlist, in ``make test`` (CI run on a clean clone of commit
       cbe7fc6: 193.8, 259.7 and 5.4 fF left out of the divider, OTA and
       pass device), and its pytest cases
   * - DR-47
     - CI saturated 8 cores for 2,275 to 2,482 s, about 18,000
       CPU-seconds, so a 2-core machine would need about 2.5 hours
       against CI's limit of 2, before the measurement modes.
     - serious
     - Shorter records, fewer points with fitted extremes, one ring start
       per pm run and the KLU solver, each kept only within the tolerances
       set for it. Coarser steps and a start-up load were tried and not
       kept (design notes, section 18).
     - the CPU-seconds that ``.ci/run`` prints (CI run on a clean clone
       of commit 2ac5f32: 13,121 against 18,095 before, and against a
       budget of 10,000, so the item stays open in ``signoff/pending``) and
       the design notes' table of each bench's CPU

7. Findings on the loop-gain measurement
========================================

The table below lists a fault found in the benches' reading of the loop.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-54
     - Both loop-gain readings took the current-injection ratio with its
       sign turned over, reading margins up to 32 deg high.
     - moderate
     - Sign corrected, and the crossover's phase taken in (-270, 90] deg.
     - ngspice known-loop tests in pytest
