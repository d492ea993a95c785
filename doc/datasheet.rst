.. ============================================================================
.. datasheet.rst  Datasheet of the acacia-gauge process monitor
.. ============================================================================

==================================
acacia-gauge process monitor
==================================

IHP SG13G2 hard block for process binning and adaptive voltage tables.

1. Description
==============

acacia-gauge reports where a die sits between the slow and fast process
corners as a frequency count. A 21-stage NAND-enabled inverter ring in
sg13_lv runs from a regulated rail (VREG) held at 0.970 V, the supply at
which the ring's own frequency changes least with temperature at typical
process (VZTC). The ring frequency therefore follows process and hardly
follows die temperature or the 3.3 V supply.

VREG is set by a res_rppd divider that taps 0.970 V from the 1.20 V
reference on VREF, a folded-cascode OTA in sg13_hv biased from IBIAS, and an
sg13_hv PMOS pass device with 10 pF of cap_cmim on its output. A
cross-coupled level shifter brings the ring clock from VREG into the VDDD
domain as FOUT. A gated counter in the VDDD domain counts FOUT edges over a
window of 2^W cycles of CLK_REF and presents the count on CODE, with VALID as
its strobe. One measurement is made each time EN rises.

The block diagram is shown below.

::

    VREF ─► divider ─VTAP─► OTA ─GATE─► pass device ─VREG─► ring ─► level shifter ─FOUT─► counter ─► CODE[19:0]
    IBIAS ────────────────► OTA         10 pF cap_cmim                                      ▲       ─► VALID, WINDOW
    EN ─► OTA, pass device, ring, level shifter, counter          CLK_REF, RST_N ───────────┘

    VDDA 2.7 to 3.6 V: OTA and pass device     VDDD 1.08 to 1.32 V: level-shifter output and counter

The ring (one NAND and 20 inverters, NMOS 0.5 um and PMOS 0.25 um wide at
L = 0.18 um), the level shifter, the divider, the OTA and the pass device
with its load capacitor are all drawn, and every bench simulates them from
their extracted layouts. The counter is synthesisable SystemVerilog.

2. Pins
=======

The block has the pins below. EN, RST_N and CLK_REF are VDDD logic inputs.

.. list-table::
   :header-rows: 1
   :widths: 16 12 22 50

   * - Pin
     - Direction
     - Level
     - Function
   * - VDDA
     - supply
     - 2.7 to 3.6 V
     - OTA, pass device and enable up-shift
   * - VDDD
     - supply
     - 1.08 to 1.32 V
     - Level-shifter output stage and counter
   * - VSS
     - ground
     - 0 V
     - Common ground and substrate
   * - VREF
     - input
     - 1.20 V
     - Reference, loaded by the divider only (about 4 uA)
   * - IBIAS
     - input
     - 1.5 to 2.5 uA into the pin
     - Bias current of the OTA, shorted to VSS inside while EN is low
   * - EN
     - input
     - VDDD logic
     - High enables the regulator and the ring and starts one measurement.
       Low stops the ring, pulls VREG to VSS and resets the counter.
   * - RST_N
     - input
     - VDDD logic
     - Active-low reset of the counter
   * - CLK_REF
     - input
     - VDDD logic
     - Reference clock of the counter window
   * - FOUT
     - output
     - VDDD logic
     - Ring clock in the VDDD domain, held low while EN is low
   * - CODE[19:0]
     - output
     - VDDD logic
     - FOUT edges counted in the window
   * - VALID
     - output
     - VDDD logic
     - High once CODE holds the result of the current measurement
   * - WINDOW
     - output
     - VDDD logic
     - High while the counter's window is open, for a tester's own count
       of FOUT

3. Operating conditions
=======================

Every row of the specification holds over the conditions below at the
corners of section 4.1 with IBIAS at 2 uA, untrimmed. At the IBIAS ends and
the crossings of section 4.3 one case fails with the whole core extracted:
the phase margin at IBIAS 1.5 uA, ff, -40 C, 3.6 V.

.. list-table::
   :header-rows: 1
   :widths: 28 10 10 10 8 34

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Note
   * - VDDA
     - 2.7
     - 3.3
     - 3.6
     - V
     -
   * - VDDD
     - 1.08
     - 1.20
     - 1.32
     - V
     -
   * - Die temperature
     - -40
     - 27
     - 125
     - C
     -
   * - VREF
     -
     - 1.20
     -
     - V
     - Frequency moves with VREF, see below
   * - IBIAS
     - 1.5
     - 2
     - 2.5
     - uA
     - The ends are simulated at the crossings of section 4.3
   * - CLK_REF frequency
     - 10
     -
     - 50
     - MHz
     - Simulated at 50 MHz only

VREF sets VREG directly, and the ring frequency follows VREG with a
sensitivity S = dln f / dln VREG of 2.62 at tt (mean of the 30 samples of
the mc bench in the CI run on a clean clone of commit f6ba7a5, 2.59 to
2.65, whole core extracted). An error of 0.1% on VREF therefore moves the
frequency by about 0.26%. The reference and bias are applied in every
testbench through a source resistance (100 ohm on VREF, 100 Mohm across the
IBIAS source), and the logic inputs through 50 ohm with 100 ps edges.

4. Electrical characteristics
=============================

4.1 Corners and netlists
------------------------

Each row is judged at the corners below, and each bench also sweeps what its
row names (temperature for the tc bench, VDDA for the vc bench, temperature
and VDDD for the level-shifter bench).

.. list-table::
   :header-rows: 1
   :widths: 14 12 10 12 10 42

   * - Corner
     - Process
     - VDDA
     - Temperature
     - VDDD
     - Resistors and capacitors
   * - tt
     - typical
     - 3.3 V
     - 27 C
     - 1.20 V
     - typical
   * - ss_cold
     - slow
     - 2.7 V
     - -40 C
     - 1.08 V
     - worst case (wcs)
   * - ff_hot
     - fast
     - 3.6 V
     - 125 C
     - 1.32 V
     - best case (bcs)

In the Kind column, "extracted" means that every analog block (the
divider, the OTA, the pass device with its load, the ring and the level
shifter) is simulated from its extracted layout (capacitance only) and the
counter's clock buffer (sg13g2_buf_4) from the PDK's extracted layout. The
wire loads between the blocks are estimates in the top level, since the
blocks are not yet placed and routed together. "RTL" means the counter in Icarus Verilog,
"routed" the counter after the PDK's OpenROAD flow, and "model" the Python
model of section 6.

4.2 Results
-----------

The figures below come from the CI run on a clean clone of commit 2ac5f32,
which ran ``signoff run signoff/acacia.toml`` on every bench with the whole
analog core extracted, with IBIAS at 2 uA. It ended SIGNOFF OPEN, because
the project's own row pm_inband fails at tt, and every other row was met.
The worst
figure over all corners and points of each row is given, with the place where
it occurs. Rows marked "stretch" are reported and gate nothing. The area
rows and the drawn cells' own rows are given in section 8.

The whole-circuit rows (function, settling, supply current, the disabled
state and the start-up peaks) come from the system bench, which runs the
counter built with W = 6 and SETTLE = 128 to bound its run time, with
CLK_REF at 50 MHz. The shipped build (W = 14, SETTLE = 256) is run only by
the counter's own bench.

.. list-table::
   :header-rows: 1
   :widths: 34 14 11 12 16 13

   * - Parameter (row)
     - Limit
     - Worst
     - Unit
     - Where
     - Kind
   * - **Function**
     -
     -
     -
     -
     -
   * - Code against FOUT edges in the window at typical (function_typical)
     - at most 1
     - 0
     - LSB
     - tt
     - extracted
   * - Code against FOUT edges in the window (function)
     - at most 1
     - 0
     - LSB
     - tt, ss_cold and ff_hot
     - extracted
   * - **Frequency and temperature**
     -
     -
     -
     -
     -
   * - Frequency TC, box method over -40 to 125 C (tc)
     - at most 800
     - 198.19
     - ppm/C
     - ff_hot
     - extracted
   * - Frequency TC at typical, stretch (tc_typical)
     - at most 150
     - 73.29
     - ppm/C
     - tt
     - extracted
   * - Frequency at 27 C, slow process (f27_ss)
     - none
     - 176.78
     - MHz
     - ss_cold, 27 C
     - extracted
   * - Frequency at 27 C, fast process (f27_ff)
     - none
     - 305.54
     - MHz
     - ff_hot, 27 C
     - extracted
   * - Temperature span, typical process (span_tt)
     - none
     - 2.804
     - MHz
     - tt
     - extracted
   * - Temperature span, slow process (span_ss)
     - none
     - 3.964
     - MHz
     - ss_cold
     - extracted
   * - Temperature span, fast process (span_ff)
     - none
     - 9.992
     - MHz
     - ff_hot
     - extracted
   * - Highest frequency, fast process (fmax_ff)
     - none
     - 310.73
     - MHz
     - ff_hot, -40 C
     - extracted
   * - Process discrimination (goal discrimination)
     - at least 3
     - 12.89
     -
     - from the rows above
     - extracted
   * - Process discrimination, stretch
     - at least 5
     - 12.89
     -
     - from the rows above
     - extracted
   * - **Supply and regulator**
     -
     -
     -
     -
     -
   * - Frequency change over VDDA 2.7 to 3.6 V (supply)
     - at most 1
     - 0.062
     - %
     - tt, -40 C
     - extracted
   * - Phase margin, worse of ring stopped and running (phase_margin)
     - at least 45
     - 48.23
     - deg
     - ff_hot
     - extracted
   * - Phase margin at the crossover, ring stopped, project row
       (pm_stopped)
     - at least 45
     - 48.23
     - deg
     - ff_hot
     - extracted
   * - Loop phase clearance from -180 deg wherever the loop gain is 1 or
       more, ring stopped, project row (pm_inband). Fails at tt. At
       ss_cold (57.20 deg) the loop has a pole in the right half plane and
       the figure is no stability margin.
     - at least 45
     - 28.32, fails
     - deg
     - tt
     - extracted
   * - VREG overshoot after a 1% VREF step, ring stopped (step_overshoot)
     - at most 10
     - 0.414
     - %
     - ff_hot
     - extracted
   * - VREG overshoot after the ring starts, in percent of the dip
       (start_overshoot)
     - at most 10
     - 0.70
     - %
     - ss_cold
     - extracted
   * - Enable to frequency within 1% of final (settling)
     - at most 5
     - 3.159
     - us
     - ff_hot
     - extracted
   * - Highest VREG after enable (vreg_peak)
     - at most 1.32
     - 1.0354
     - V
     - ff_hot
     - extracted
   * - Lowest VREG after enable (vreg_low)
     - at least -50
     - 0.56
     - mV
     - ss_cold
     - extracted
   * - VREG with the ring stopped, distance from VZTC (vreg_dc)
     - at most 5
     - 1.61
     - mV
     - ff_hot
     - extracted
   * - Highest FOUT over any 8 periods after enable (fout_peak)
     - at most 500
     - 340.98
     - MHz
     - ff_hot
     - extracted
   * - Largest terminal voltage of any sg13_hv device (hv_stress)
     - at most 3.3
     - 3.250
     - V
     - ff_hot
     - extracted
   * - **Current and disabled state**
     -
     -
     -
     -
     -
   * - Supply current, VDDA and VDDD, counter excluded (supply_current)
     - at most 150
     - 110.58
     - uA
     - tt
     - extracted
   * - VDDD current with EN low (iddd_disabled)
     - at most 1
     - 0.105
     - uA
     - ff_hot
     - extracted
   * - FOUT with EN low (fout_disabled)
     - at most 0.1
     - 7.8e-6
     - V
     - ff_hot
     - extracted
   * - **Local mismatch**
     -
     -
     -
     -
     -
   * - Frequency sigma over mean, 30 samples (mismatch)
     - at most 1.5
     - 0.845
     - %
     - tt
     - extracted
   * - Regulator offset sigma, VREG less VTAP, stretch (offset_sigma)
     - at most 2.0
     - 1.212
     - mV
     - tt
     - extracted
   * - Frequency share of the regulator offset, stretch (mismatch_ota)
     - at most 0.7
     - 0.326
     - %
     - tt
     - extracted
   * - Frequency share of the divider, stretch (mismatch_divider)
     - at most 0.3
     - 0.065
     - %
     - tt
     - extracted
   * - Ring frequency referred to 970 mV, stretch (mismatch_ring)
     - at most 0.8
     - 0.646
     - %
     - tt
     - extracted
   * - **Level shifter**
     -
     -
     -
     -
     -
   * - Missed input edges at the test frequency, VDDD 1.08 and 1.32 V,
       -40 and 125 C (level_shifter)
     - 0
     - 0
     - edges
     - all 12 points
     - extracted
   * - Level-shifter test frequency (ls_test_frequency)
     - none
     - 500.0
     - MHz
     - tt
     - extracted
   * - Test frequency over fmax_ff (goal ls_speed)
     - at least 1
     - 1.569
     -
     - from the rows above
     - extracted
   * - **Counter**
     -
     -
     -
     -
     -
   * - Failed checks of the self-checking counter bench (counter_bench)
     - 0
     - 0 of 26
     - failures
     -
     - RTL
   * - Outputs unknown after reset (counter_reset)
     - 0
     - 0
     - outputs
     -
     - RTL
   * - Worst setup slack, slow and fast corners, 5% derate
       (counter_setup_slack)
     - at least 0
     - 0.252
     - ns
     - slow corner
     - routed
   * - Worst hold slack, slow and fast corners, 5% derate
       (counter_hold_slack)
     - at least 0
     - 0.114
     - ns
     - fast corner
     - routed
   * - Routing and DRC violations (counter_route)
     - 0
     - 0
     - violations
     -
     - routed
   * - Constrained counter clock, stretch (counter_clock)
     - none
     - 400
     - MHz
     -
     - routed
   * - Counter clock over fmax_ff (goal counter_speed)
     - at least 1
     - 1.255
     -
     -
     - routed
   * - **Model**
     -
     -
     -
     -
     -
   * - Model frequency against the transistors, at -40, 27 and 125 C
       (model)
     - at most 2
     - 0.636
     - %
     - ff_hot, 125 C
     - model

The frequency TC was 73.29, 135.90 and 198.19 ppm/C at tt, ss_cold and
ff_hot, and the ring ran at 231.88 MHz at tt, 27 C. The discrimination is the
SS-to-FF span at 27 C divided by the largest temperature span, (305.54 -
176.78) / 9.992. At ff, 125 C the pass device needs more gate drive with
the ring running, and VREG sat about 6 mV below VTAP there in the CI run on
a clean clone of commit c6d90ba, which accounts for most of the TC at
ff_hot.

With the whole core extracted, VREG after enable peaks at 1.0354 V at
ff_hot, against 0.9765 V with the regulator from its schematic (CI run on a
clean clone of commit c6d90ba), and FOUT's peak rises from 307.2 to
341.1 MHz with it. Both stay inside their rows and below the counter's
400 MHz constraint; the cause has not been traced yet.

The running margin is read by two tones 1.25 times apart around the running
crossover, each read with voltage and then with current injection at the
regulator's feedback input and combined into the return ratio, as the .ac
does with the ring stopped. The phase at the crossover is taken in (-270,
90] deg, because at ss_cold the ring-stopped loop has a pole in the right
half plane and its phase rises through +180 deg to +237 deg at the
crossover. The table below gives the loop at each corner.

.. list-table::
   :header-rows: 1
   :widths: 16 26 18 22 18

   * - Corner
     - Ring stopped (.ac)
     - Running crossover
     - Tones
     - Running margin
   * - tt
     - 51.76 deg at 14.71 MHz
     - 19.40 MHz
     - 17.40 and 21.76 MHz
     - 50.20 deg
   * - ss_cold
     - 57.20 deg at 12.87 MHz
     - 17.66 MHz
     - 15.88 and 19.86 MHz
     - 55.15 deg
   * - ff_hot
     - 48.23 deg at 16.03 MHz
     - 19.10 MHz
     - 17.06 and 21.33 MHz
     - 50.50 deg

The supply current is averaged over the last microsecond of the system
bench's record, 4.05 to 5.05 us after EN, once the ring has settled.

4.3 IBIAS range and crossings
-----------------------------

IBIAS may lie anywhere from 1.5 to 2.5 uA. ``make crossings`` runs the
system, loop and pm benches at both ends at tt, ss_cold and ff_hot, and at
1.5 uA at ff, -40 C, 3.6 V and at ff, 125 C, 2.7 V with cap wcs (the
slowest start). It also runs each block's shortest
bench at seven crossings of process, temperature, VDDA and the passives.
Its results are in ``crossings/results.csv``.

The crossings run on commit a52b67f, with the ring and level shifter
extracted and the regulator from its schematic, met every row of the
specification at every point where it gave a figure. The table below gives
the worst point of each row there. The crossings have not been run again
with the divider, OTA and pass device drawn.

.. list-table::
   :header-rows: 1
   :widths: 20 18 31 31

   * - Row
     - Limit
     - Seven crossings
     - IBIAS ends
   * - settling
     - at most 5 us
     - 3.27 us (ff, 125 C, 2.7 V, cap wcs); no figure at ss, 125 C,
       3.6 V, VDDD 1.08 V
     - 3.28 us (tt, 1.5 uA); no figure at ss_cold, 1.5 uA and at ff,
       125 C, 2.7 V, cap wcs, 1.5 uA
   * - hv_stress
     - at most 3.3 V
     - 3.144 V (ss, 125 C, 3.6 V)
     - 3.242 V (ff_hot)
   * - vreg_peak
     - at most 1.32 V
     - 0.9705 V
     - 0.9924 V (ff_hot, 1.5 uA)
   * - vreg_low
     - at least -50 mV
     - 0.96 mV
     - 0.60 mV (ss_cold, 2.5 uA)
   * - fout_peak
     - at most 500 MHz
     - 311.0 MHz
     - 316.3 MHz (ff_hot, 1.5 uA)
   * - phase_margin
     - at least 45 deg
     - 54.97 deg (ss, 125 C, 3.6 V)
     - 50.58 deg (ff_hot, 1.5 uA)
   * - pm_inband (project row)
     - at least 45 deg
     - 44.52 deg (ss, 125 C, 3.6 V), fails
     - 7.18 deg (tt, 2.5 uA), fails
   * - tc
     - at most 800 ppm/C
     - 207.37 ppm/C (ff, 125 C, 2.7 V, cap wcs)
     - not run
   * - function, level_shifter
     - at most 1 LSB, 0 edges
     - 1 LSB, 0 edges
     - 0 LSB, not run

The running margin alone was 52.85 deg at its lowest (ff, -40 C, 3.6 V,
1.5 uA). The system bench's record, which ends 4.05 us after EN, was
refused at three points because FOUT still drifted over its last 64
periods, so settling and the start-up rows have no figure there. That item
and the in-band row stand open (section 9).

With the whole core extracted, the phase margin fails at IBIAS 1.5 uA, ff,
-40 C, 3.6 V with the passives at bcs: 44.01 deg with the ring running and
45.81 deg with it stopped, against 45 deg (``signoff sim
signoff/acacia.toml loop pm --corner ff_hot --at temp=-40 --at
ibias_src=1.5e-6`` on commit b35812d). The specification judges that row
on the schematic, and with the regulator from its schematic the nearest
crossing (passives typical) reads 52.85 deg.

The system bench used there carries 1 ohm of VDDA source resistance, which
a timestep failure at ff, -40 C, 2.7 V, VDDD 1.08 V needed. The CI run of
section 4.2 carries it too.

5. Typical performance curves
=============================

The curves are drawn by ``python3 doc/plot_results.py`` from the records that
the benches left in their run folders. Each caption names the bench and the
run.

.. figure:: frequency_temperature.png

   Ring frequency against temperature at the three process corners, each at
   its own VDDA and VDDD (tc bench, CI run on a clean clone of commit
   f6ba7a5, whole core extracted).

.. figure:: frequency_supply.png

   Frequency change from its value at VDDA = 3.3 V, at both ends of the
   temperature range and the three process corners (vc bench, CI run on a
   clean clone of commit f6ba7a5, whole core extracted).

.. figure:: frequency_settling.png

   FOUT frequency of every period after EN rises, and its deviation from the
   final frequency with the 1% band (system bench, CI run on a clean clone of
   commit f6ba7a5, whole core extracted). The dotted lines mark each corner's settling
   time.

.. figure:: loop_gain.png

   Regulator loop gain and phase with the ring stopped (loop bench, CI run
   on a clean clone of commit 2ac5f32, whole core extracted). At ss_cold the
   loop has a pole in the right half plane, and its phase rises past
   +180 deg.

.. figure:: frequency_mismatch.png

   Ring frequency of the 30 local-mismatch samples at tt, 27 C (mc bench,
   CI run on a clean clone of commit f6ba7a5, whole core extracted).

6. Model and error budget
=========================

6.1 Equations
-------------

The Python model (``model/acacia_model.py``) predicts the ring frequency
from block simulations at one corner and temperature. The regulator is
described by its no-load rail V0 (VTAP plus the loop's offset), its
closed-loop output resistance R_out and its line slope against VDDA. The
ring is described by its frequency at VZTC, its supply sensitivity S and
its mean current, which is linear in VREG over a few tens of millivolts:

::

    VREG = V0 - R_out x I_ring(VREG),   I_ring = I_ztc + G (VREG - VZTC)
    f    = f_ztc x (VREG / VZTC)^S
    f(T) = f27 x (1 + a1 (T - 27 C) + a2 (T - 27 C)^2)
    f27  = offset + gain x p,           p = -1 (ss), 0 (tt), +1 (ff)
    CODE = f x 2^W / f_CLK_REF,         saturating at 2^20 - 1

Local mismatch adds three shares in power: S times the regulator offset
over VREG, S times the divider's ratio error, and the ring's own. Counter
quantization is one FOUT edge at the window's ends.

6.2 Agreement with the transistors
----------------------------------

The model bench runs the three blocks through the netlist of its corner,
fits the parameters, predicts the frequency of the whole chain and compares
it with the whole chain on transistors (divider to level shifter, every
block extracted), at -40, 27 and 125 C at every corner. The table below
gives the nine points of the CI run on a clean clone of commit f6ba7a5.

.. list-table::
   :header-rows: 1
   :widths: 12 12 14 14 14 14 10

   * - Corner
     - Temperature (C)
     - VREG model (mV)
     - VREG chain (mV)
     - f model (MHz)
     - f chain (MHz)
     - Error (%)
   * - ss_cold
     - -40
     - 969.67
     - 969.62
     - 179.12
     - 179.17
     - 0.029
   * - ss_cold
     - 27
     - 969.69
     - 969.19
     - 176.86
     - 176.64
     - 0.122
   * - ss_cold
     - 125
     - 971.18
     - 967.99
     - 182.03
     - 180.58
     - 0.803
   * - tt
     - -40
     - 969.64
     - 969.60
     - 234.53
     - 234.58
     - 0.019
   * - tt
     - 27
     - 969.61
     - 969.19
     - 231.98
     - 231.77
     - 0.086
   * - tt
     - 125
     - 967.17
     - 967.43
     - 233.63
     - 233.80
     - 0.071
   * - ff_hot
     - -40
     - 969.59
     - 969.45
     - 310.67
     - 310.62
     - 0.018
   * - ff_hot
     - 27
     - 969.46
     - 968.99
     - 305.70
     - 305.42
     - 0.093
   * - ff_hot
     - 125
     - 960.93
     - 964.07
     - 299.02
     - 300.83
     - 0.603

The worst error is 0.80% (ss_cold, 125 C), against the limit of 2%. At
125 C the model's rail reads 3.2 mV above the chain's mean VREG at ss_cold
and 3.1 mV below it at ff_hot. There the pass device, W/L 4 since the
regulator rework, runs with little gate headroom, and the ring's current
pulses load the regulator differently from the DC load of the regulator's
block run. With the earlier W/L 10 the worst error was 0.20%.

.. figure:: model_frequency.png

   Model frequency against the whole chain on transistors, and the model's
   error, at the three corners (model bench, the CI run on a clean clone of
   commit f6ba7a5).

6.3 Fitted table
----------------

``make fit`` runs the same bench at every corner and temperature and writes
``model/fitted.csv``. The table below gives its main terms, fitted to the
model's frequencies of the CI run on a clean clone of commit f6ba7a5
(``python3 model/fit.py --run`` on that run's folder). The mismatch and
supply terms come from the mc and vc benches of the same run.

.. list-table::
   :header-rows: 1
   :widths: 14 14 14 14 14 14 16

   * - Corner
     - f27 (MHz)
     - a1 (ppm/C)
     - a2 (ppm/C2)
     - Span (MHz)
     - S at 27 C
     - VREG at 27 C (mV)
   * - ss_cold
     - 176.86
     - 7.9
     - 2.96
     - 5.17
     - 3.04
     - 969.70
   * - tt
     - 231.98
     - -68.0
     - 1.44
     - 2.55
     - 2.60
     - 969.61
   * - ff_hot
     - 305.70
     - -234.8
     - 0.12
     - 11.66
     - 2.21
     - 969.46

Local mismatch is given by the mc bench's shares in the same CI run
(whole core extracted): a regulator offset sigma of 1.21 mV, a divider
share of 0.065% and a ring share of 0.647%. Added in power with the
model's S of 2.60 they give 0.727% sigma/mean, against the 0.846% of the
30 samples themselves.

6.4 Code to process position
----------------------------

A tester converts CODE, read with the shipped window (W = 14) and a known
CLK_REF frequency, into a process position p between the slow corner (-1)
and the fast corner (+1):

::

    f = CODE x f_CLK_REF / 2^14
    p = (f - 238.18 MHz) / 64.42 MHz

The conversion is linear, so the typical corner reads -0.096 rather than 0.
The errors of p from each term of the model are given below, for a die at
tt, 27 C, read at an unknown temperature and supply. Their sum is a worst
case.

.. list-table::
   :header-rows: 1
   :widths: 70 30

   * - Term
     - Error of p
   * - Temperature, half the largest span of the model over -40, 27 and
       125 C
     - 0.0905
   * - VDDA 2.7 to 3.6 V, half the vc bench's largest change
     - 0.0014
   * - Local mismatch, 3 sigma (0.846% sigma/mean)
     - 0.0913
   * - Counter quantization, one LSB
     - 0.00004
   * - CLK_REF error of 50 ppm
     - 0.0002
   * - Noise, 3 sigma (estimate)
     - 0.0003
   * - Model error, worst of the nine points
     - 0.0289
   * - Sum
     - 0.213

6.5 Noise, an estimate
----------------------

ngspice has no periodic noise analysis, so the noise below is an estimate
from .noise runs and is labelled as such wherever it appears. The ring's own
noise comes from one stage of the extracted ring at its switching point,
where its noise current is highest, taken as white and integrated over each
transition (sigma_T^2 = S_i / (2 f I_ring^2) a period, added as a random
walk over the window). The regulator's noise is VREG's output noise from 10
Hz, mostly flicker noise of the OTA, weighted by the window's sinc response
and multiplied by S. The stages' flicker noise is left out. At tt, 27 C the
estimates are a period jitter of 1.43 ps, 0.09 LSB rms of code noise from
the ring and 2.21 LSB rms from the regulator, against a CODE of 76014 (W =
14, CLK_REF 50 MHz), in the model bench of the CI run on a clean clone of
commit f6ba7a5. Both are small against the 3 sigma mismatch of a single
die, and repeated reads of one die scatter by the regulator's term.

7. Counter interface and timing
===============================

7.1 Ports and parameters
------------------------

The counter (``rtl/acacia_counter.sv``) has two clock domains, CLK_REF and
FOUT, and the ports below.

.. list-table::
   :header-rows: 1
   :widths: 16 12 16 56

   * - Port
     - Direction
     - Domain
     - Function
   * - RST_N
     - input
     - asynchronous
     - Active-low reset of both domains
   * - EN
     - input
     - asynchronous
     - Low resets both domains, high starts one measurement
   * - CLK_REF
     - input
     - CLK_REF
     - Reference clock, times the settle wait and the window
   * - FOUT
     - input
     - FOUT
     - Ring clock that is counted
   * - CODE[19:0]
     - output
     - CLK_REF
     - Count of the last window, 0 until VALID
   * - VALID
     - output
     - CLK_REF
     - High from the copy of CODE until EN or RST_N falls
   * - WINDOW
     - output
     - CLK_REF
     - High for the 2^W CLK_REF cycles of the window

The shipped build has the parameters below.

.. list-table::
   :header-rows: 1
   :widths: 20 14 66

   * - Parameter
     - Value
     - Meaning
   * - W
     - 14
     - Window of 2^W = 16,384 CLK_REF cycles
   * - SETTLE
     - 256
     - CLK_REF cycles between reset release and the window, 5.12 us at
       50 MHz
   * - CODE width
     - 20 bits
     - The count saturates at 2^20 - 1 and never wraps

7.2 Measurement sequence
------------------------

A measurement runs as follows once EN rises with CLK_REF running:

1. The CLK_REF domain leaves reset on the second CLK_REF edge, and the FOUT
   domain on the second FOUT edge once the ring runs.
2. The counter waits SETTLE cycles of CLK_REF, which covers the settling of
   the regulator and the ring.
3. WINDOW is high for exactly 2^W cycles of CLK_REF. The window crosses into
   the FOUT domain through a two-flop synchroniser, and the first FOUT edge
   inside it restarts the count at one.
4. After WINDOW falls, the counter waits until the gate, once seen open in
   the FOUT domain, reads back closed through a second synchroniser. CODE
   is then copied and VALID is asserted.

CODE is the number of FOUT rising edges inside the synchronised window,
about f_FOUT x 2^W / f_CLK_REF, and one LSB is f_CLK_REF / 2^W in frequency.
Because the window returns through its own synchroniser, no ratio of FOUT to
CLK_REF is assumed, and a stopped ring never raises VALID. VALID rises
SETTLE + 2^W CLK_REF cycles after EN, plus the two reset-release cycles and
a few cycles for the gate to return. With W = 14, CODE saturates only when
FOUT reaches about 64 times CLK_REF.

7.3 Reset
---------

EN and RST_N are combined into one asynchronous clear of both domains. The
table below gives the behaviour of the RTL, which the counter's testbench
and reset test check (section 7.4).

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Condition
     - Behaviour
   * - RST_N low
     - Both domains are cleared at once. CODE is 0 and VALID and WINDOW are
       low. The analog blocks are not affected.
   * - EN low
     - The counter is cleared as for RST_N. The ring stops, the regulator
       turns off, VREG is pulled to VSS and FOUT is held low.
   * - Release (both high)
     - Each domain leaves reset through its own two-flop synchroniser, and
       the sequence of section 7.2 starts.
   * - Short low pulse on EN
     - The measurement restarts from the beginning, and VALID does not
       show a code from before the pulse.

7.4 Verification and timing
---------------------------

The counter's function is checked by a self-checking testbench in Icarus
Verilog (``rtl/tb/acacia_counter_tb.sv``) around a reference model with its
own schedule of SETTLE and 2^W CLK_REF cycles, on the shipped build. Every
case compares WINDOW and VALID with the model at each CLK_REF cycle, and
CODE with the model's count of FOUT edges in the window, within one edge.
The cases are listed below.

.. list-table::
   :header-rows: 1
   :widths: 36 64

   * - Case
     - What is run
   * - Ratios
     - FOUT to CLK_REF of 0.5, 1 (also with coincident edges), 1.5, 2, 3,
       7.3891, 10, 20 and 40 at 50 MHz, and 2.5 and 20.55 at 10 MHz. At 40
       the count (655,360) must be exact.
   * - Jitter
     - ratios of 5.376 and 0.9317 with 74 ps and 215 ps of seeded
       Gaussian period jitter
   * - EN
     - 10 ns glitches in settle, in the window and on the closing edge, a
       1 us drop in the window, and a drop after VALID with a second
       measurement
   * - RST_N
     - 40 ns pulses in settle, in the window and after VALID, each with a
       new measurement
   * - Stopped ring
     - FOUT held low, held high, and stalled in the window: VALID stays low
       for twice the sequence
   * - Saturation
     - a ratio of 70, where CODE must hold at 2^20 - 1 and never wrap

The reset test (``rtl/tb/acacia_counter_reset_tb.sv``) starts every register
unknown and counts the outputs (CODE as one, VALID, WINDOW) that are still
X or Z after RST_N low with EN low or high, FOUT stopped, running or held
high, CLK_REF stopped, and after EN low following a measurement.

Timing is closed by the PDK's stock OpenROAD flow (``flow/run.sh``) at the
slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners in one run,
with a 5% derate, early and late. FOUT is constrained at 400 MHz, the higher
of 400 MHz and fmax_ff x (1 + 3 sigma) = 310.73 MHz x 1.0253 = 318.6 MHz
(whole core extracted, mismatch sigma 0.845%, CI run on a clean clone of
commit cbe7fc6), and CLK_REF at 50 MHz. The gate
and CODE cross between the clocks through synchronisers, and each crossing
is held to one FOUT period with hold unchecked. The routed counter has 345
cells (79 flip-flops) on a 159 um square die.

The table below gives the counter's rows from the CI run on a clean clone of commit f6ba7a5.

.. list-table::
   :header-rows: 1
   :widths: 44 16 16 24

   * - Row
     - Limit
     - Figure
     - Where
   * - Failed checks of the testbench (counter_bench)
     - 0
     - 0 of 26
     - RTL, Icarus Verilog
   * - Outputs unknown after reset (counter_reset)
     - 0
     - 0
     - RTL, Icarus Verilog
   * - Worst setup slack (counter_setup_slack)
     - at least 0 ns
     - 0.252 ns
     - slow corner, routed
   * - Worst hold slack (counter_hold_slack)
     - at least 0 ns
     - 0.114 ns
     - fast corner, routed
   * - Routing and DRC violations (counter_route)
     - 0
     - 0
     - routed
   * - FOUT constraint (counter_clock, stretch)
     - none
     - 400 MHz
     - constraints
   * - FOUT constraint over fmax_ff (goal counter_speed)
     - at least 1
     - 1.256
     - from the rows above

The worst setup path runs from the count's upper bits through the
saturation detect into the count enable. The highest FOUT after enable
(row fout_peak) lies below the 400 MHz constraint at every corner. On
transistors, the system bench counted every FOUT edge of its window exactly
at all three corners with the W = 6, SETTLE = 128 build in the CI runs on
clean clones of commits cbe7fc6 and 2ac5f32 (section 4.2). In the run on commit f6ba7a5,
before the level shifter was redrawn, it read 1 LSB off at ss_cold.

8. Layout
=========

Every analog block is drawn with the PDK's parametric cells by its own
script under ``layout/``. Each has its own sign-off configuration with one
row on its extracted layout, the other blocks from their schematics, and
all five ended SIGNOFF PASS in the CI run on a clean clone of commit
2ac5f32. The tables below give their figures from that run. The wiring is
the sum of the extracted capacitances in each cell's netlist, the MIM
plates' capacitance to substrate included, less the capacitance on the
nets that the extraction makes of the kit resistors' bodies. Those nets
reach no terminal and are given apart (design review, DR-44).

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Figure
     - Divider
     - OTA
     - Pass device and load
   * - Area (bounding box)
     - 2,704.13 um2 (95.62 x 28.28 um)
     - 24,171.26 um2 (187.20 x 129.12 um)
     - 10,700.80 um2 (152.00 x 70.40 um)
   * - DRC, PDK deck in KLayout
     - 0 violations
     - 0 violations
     - 0 violations
   * - LVS
     - match, 63 devices and 3 ports
     - match, 52 devices and 7 ports
     - match, 9 devices and 4 ports
   * - Wiring capacitance, extracted
     - 56.8 fF, and 193.8 fF on 65 resistor bodies
     - 930.2 fF, and 259.7 fF on 4 resistor bodies
     - 110.3 fF, and 5.4 fF on 1 resistor body
   * - Own row on the extracted layout
     - mismatch at most 1.5%: 0.940% sigma/mean of 30 samples at tt
     - settling at most 5 us: 2.96 / 3.00 / 3.15 us (tt / ss_cold / ff_hot)
     - phase_margin at least 45 deg: 56.83 / 62.15 / 53.34 deg (tt /
       ss_cold / ff_hot)
   * - LU.b, farthest N+ from a substrate tie (at most 20 um)
     - no N+ outside an n-well
     - 13.000 um
     - 1.611 um

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Figure
     - Ring
     - Level shifter
   * - Area (bounding box)
     - 210.92 um2 (37.20 x 5.67 um)
     - 192.68 um2 (16.61 x 11.60 um)
   * - DRC, PDK deck in KLayout
     - 0 violations
     - 0 violations
   * - LVS
     - match, 46 devices and 4 ports
     - match, 18 devices and 6 ports
   * - Wiring capacitance, extracted
     - 24.4 fF
     - 21.5 fF
   * - Balance of the extracted wiring
     - every stage output 1.270 to 1.379 fF, 8.6% (at most 10%); by
       partner 21.9% apart, open (section 9)
     - na 2.289 fF, nb 2.278 fF, 0.5%; by partner 1.6% apart at most
       (at most 5%)
   * - Own row on the extracted layout
     - tc at most 800 ppm/C: 75.80 / 152.22 / 135.30 ppm/C (tt / ss_cold /
       ff_hot)
     - level_shifter: 0 missed edges at all 12 points
   * - LU.b, farthest N+ from a substrate tie (at most 20 um)
     - 1.520 um
     - 2.890 um

The divider is one row of 63 identical rppd units of 1.0 by 18.7 um at a
1.4 um pitch with a dummy at each end, under one implant and one
extraction-block box. The units above and below the tap are interleaved
about the middle unit so that the plain and the weighted centroids of both
halves fall on it, and the chain runs on Metal2 tracks over and under the
row inside a substrate-tie ring, with its pins on the bottom edge. The OTA
is drawn in rows of sg13_hv devices over their own routing channels, with
Metal3 trunks between rows: the input pair as a common-centroid quad with
dummies, the folding sinks and the PMOS loads as interdigitated pairs, the
four bias resistors as serpentine rhigh devices, and Cc as two stacked
cap_cmim of 60 by 60 um beside the rows, with their Metal5 bottom plates
merged on VREG. The tracks on either side of DISH, a node on a 1 Mohm
pull-up, are kept free beside GATE. The pass device is drawn as four
parallel fingers beside its gate clamp and series device, with the two
load cap_cmim of 57.7 by 57.7 um on VSS bottom plates and a VREG rail on
TopMetal1 along the top edge. Every cap_cmim's bottom plate is on VREG or
VSS (design review, DR-33).

The ring is one interleaved row: the NAND and the tap's buffer, then the
stages in the order 20, 1, 19, 2, ... 11, 10, so that every stage drives a
gate two columns away and the loop return is as short as any other stage
wire. Short Metal2 trim stubs bring every stage output up to the NAND
output's wiring, and the pins are on the left edge. The level shifter is
drawn as two mirror halves, with NA and NB each on its own track beside
the same neighbours and EN's track between them, VREG and VSS along the
bottom edge, VDDD along the top edge and every pin at the cell edge. NB
drives a dummy NOR input, so both latch nodes drive the same gate area.
The balance, in all and by partner (ground, static nets and switching
nets), is printed by ``layout/wire_caps.py`` from the extracted netlists
of the cells' own runs, at the end of ``make test``.

The DRC ran without density rules and without antenna rules. The
wide-metal spacing rules on Metal1 to Metal5 were measured by the project's
own rule script wherever a cell draws those layers, and met; TopMetal1's is
not among the rules it measures.

The drawn cells add up to 37,979.8 um2. The analog core's area is an
estimate, not a drawn top level: with the OTA on the left and the pass
device, the divider, and the ring with the level shifter stacked beside it
with 5 um channels between them, it is 344.2 by 129.1 um, 44,443.1 um2, of
which 6,463.3 um2 (14.5%) is routing (``layout/floorplan.py`` at the end of
``make test`` in the same CI run).

.. figure:: divider_layout.png

   Drawn divider, one row of units with the halves interleaved about the
   middle.

.. figure:: ota_layout.png

   Drawn OTA, the compensation capacitors on the left and the rows of
   devices over their channels.

.. figure:: ldo_layout.png

   Drawn pass device with its clamp, bleeder and load capacitors.

.. figure:: ring_layout.png

   Drawn ring, one interleaved row of stages between dummies at both ends.

.. figure:: lshift_layout.png

   Drawn level shifter, with its two halves routed alike.

9. Open items
=============

The CI run of section 4.2, on a clean clone of commit 2ac5f32, ended
SIGNOFF PASS for all five drawn cells and SIGNOFF OPEN for the monitor,
whose one failing row is the project's own pm_inband (28.32 deg at tt
against 45 deg). The circuit was not changed for that row, since the
specification's phase-margin row holds. The run took 1788 s on 8 cores,
within the 30 minutes that CI should keep to, but design review DR-31 stays
open until the measurement modes are added. It cost 13,121 CPU-seconds
against a budget of 10,000, so DR-47 stays open too. ``signoff/pending``
also lists the
parts of the plan that are not built yet (the measurement modes, and the
review findings on the model and the counter), the ring's wire balance by
partner (21.9% against 10%, set by the end stages' trim stubs), the
extraction's floating resistor bodies as a tool item, and two findings of
the crossings (section 4.3): the phase margin with the whole core
extracted at IBIAS 1.5 uA, ff, -40 C, 3.6 V (44.01 deg), and the system
bench's record, which is refused at three crossings because FOUT still
drifts at its end.

The tc, vc and model benches read the ring while VREG still creeps back
from the ring's load step. With the ring's current drawn from VREG until
the ring starts, so that VREG hardly dips, the box TC read 67.06, 144.02
and 196.63 ppm/C at tt, ss_cold and ff_hot, against 72.46, 136.43 and
194.80 ppm/C from a bare start, and the supply change at tt 0.002% against
0.060% (design notes, section 18.2, on the core before the level shifter
was redrawn). The benches keep the bare start, and the figures of
section 4.2 carry that creep.

A fast VDDA step of 0.3 V in 50 ns moved the frequency by up to 2.1% and it
had not recovered 0.45 us later (a trial before the regulator rework), so
VDDA should be held steady while a measurement runs. The top level is not
drawn, so the block's area is an estimate (section 8). The corner crossings
have not been run with the divider, OTA and pass device drawn (section
4.3).
