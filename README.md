# acacia-gauge

acacia-gauge is a process-monitor hard block for IHP SG13G2 production dies. A NAND-enabled sg13_lv inverter ring runs from a regulated rail held at the ring's own zero-temperature-coefficient voltage (VZTC), so its frequency follows process and hardly follows temperature or the 3.3 V supply. A level shifter brings the ring clock into the 1.2 V domain, where a gated counter turns it into a code over a window of reference-clock cycles. Testers use the code for process binning and adaptive voltage tables.

```
 VREF 1.20 V ─► divider ─VTAP─► ota ─GATE─► ldo ─VREG (VZTC)─► ring ─► lshift ─FOUT─► counter ─► CODE, VALID
 IBIAS 1.5 to 2.5 uA ─────────► ota                              ▲ EN    ▲ EN           ▲ CLK_REF, EN, RST_N
 VDDA 2.7 to 3.6 V: ota, ldo     VDDD 1.08 to 1.32 V: level-shifter output, counter     VSS common
```

VZTC, the stage count, the P/N width ratio and the gate length come from the ring search (`make search`, results in `search/results.csv` and `search/results.png`). The five analog blocks are hand-written SPICE subcircuits under `analog/`, one block a file, connected by `analog/acacia_pmon.spice`, and each is drawn from the kit's PCells by its own script under `layout/`. The counter is synthesisable SystemVerilog in `rtl/acacia_counter.sv` and runs inside ngspice through d_cosim on Icarus Verilog.

## 1. Blocks

The table below lists the blocks and their first-cut design. Every analog block is one hand-written SPICE subcircuit on the kit's devices, with the reason for each size beside it.

| Block | File | Design |
|---|---|---|
| divider | `analog/divider.spice`, `layout/divider.py` | 60 equal rppd units of 5 kohm, tap at 97 half units (0.970 V of 1.20 V), 10 mV step, 4 uA; written by `analog/divider.py`; drawn as 63 identical 1 x 18.7 um units and two dummies in one row, the units above and below the tap interleaved so that both halves' plain and weighted centroids fall on the middle unit |
| ota | `analog/ota.spice` | sg13_hv folded cascode with a PMOS input pair (60/2 um), cascode compensation of 10.8 pF between VREG and the folding node (bottom plates on VREG), a bias-ready detector that holds the pass gate at VDDA and VREG at VSS until the bias is up, a bias kick that charges the IBIAS gates until then, a VREG clamp against the fold node's step at enable, a slew boost until VREG is within 25 to 70 mV of VTAP, enable up-shift and disable switches, IBIAS shorted but never opened while disabled; drawn in rows over their own routing channels, the input pair as a common-centroid quad with dummies, the folding sinks and PMOS loads interdigitated, Cc as two stacked cap_cmim of 3,600 um2 beside the rows |
| ldo | `analog/ldo.spice`, `layout/ldo.py` | sg13_hv PMOS pass device (4/1 um) in series with a PMOS whose gate is at VSS, so no device sees all of VDDA while disabled, 10 pF of cap_cmim in two devices, 42 kohm bleeder; drawn with the pass device as four parallel fingers, the load as two cap_cmim of 3,329 um2 with their bottom plates on VSS, and a VREG rail on TopMetal1 along the top edge |
| ring | `analog/ring.spice`, `layout/ring.py` | one NAND and 20 inverters in sg13_lv, NMOS 0.5 um and PMOS 0.25 um at L = 0.18 um, one buffer inverter on the tap, drawn in one interleaved row (every stage drives a gate two columns away) with shorted dummies at both ends |
| lshift | `analog/lshift.spice`, `layout/lshift.py` | tapered VREG driver, current-limited cross-coupled stage on VDDD, output NOR that holds FOUT low while EN is low, drawn with mirror-image halves routed alike, EN between the latch nodes, VREG and VSS on the bottom edge and VDDD on the top |
| counter | `rtl/acacia_counter.sv` | CLK_REF window of 2^W cycles (W = 14) after SETTLE cycles (256), gate synchronised into the FOUT domain and back, saturating 20-bit count with a parallel-prefix incrementer, EN low resets both domains |

The ring search chose 21 stages, a P/N width ratio of 0.5 and a gate length of 0.18 um, with VZTC at 0.970 V (`python3 search/search.py --jobs 3`, resumed once, as the header of `search/results.csv` records). Shorter gates had a lower TC but could not stay under 400 MHz with 23 stages, and longer gates raised the slow corner's TC.

## 2. Pins

The block has the pins below. EN, RST_N and CLK_REF are VDDD logic.

| Pin | Direction | Range | Use |
|---|---|---|---|
| VDDA | supply | 2.7 to 3.6 V | OTA, pass device, enable up-shift |
| VDDD | supply | 1.08 to 1.32 V | level-shifter output stage, counter |
| VSS | ground | 0 V | common ground and substrate |
| VREF | input | 1.20 V | bench reference, loaded by the divider only |
| IBIAS | input | 1.5 to 2.5 uA into the pin, 2 uA typical | bias current, shorted to VSS inside while disabled |
| EN | input | VDDD logic | enables the regulator and the ring, starts a measurement, resets it while low |
| RST_N | input | VDDD logic | chip reset of the counter |
| CLK_REF | input | 10 to 50 MHz | reference clock of the counter |
| FOUT | output | VDDD logic | level-shifted ring clock, low while EN is low |
| CODE[19:0], VALID | output | VDDD logic | FOUT edges counted in the window, and its strobe |
| WINDOW | output | VDDD logic | high while the counter's gate is open, for a tester's own count of FOUT |

## 3. Results

The table below gives every row from one run of `.ci/run` on a clean clone of commit 2ac5f32, on 8 cores with an empty HOME. It ran `signoff run` on `signoff/acacia.toml` with one job a core and the five drawn cells' own configurations (`signoff/divider.toml`, `ota.toml`, `ldo.toml`, `ring.toml` and `lshift.toml`) beside it with two jobs each. The five cells' configurations ended SIGNOFF PASS. The monitor's ended SIGNOFF OPEN, because the project's own row pm_inband misses at tt and stands open in `signoff/pending`, so the monitor is not signed off. The run took 1788 s of wall time and 13,121 CPU-seconds, and every row that does not read the regulator's loop gave the same value as in the CI runs on commits cbe7fc6 and 978db34. The loop rows are read with the current-injection term of the return ratio the right way round, which earlier runs had turned over (design notes, section 19). Only SIGNOFF PASS is signed off. Beside pm_inband, `signoff/pending` lists the parts of the plan that are not built yet (the measurement modes and the open findings of the design review), CI's cost and run time (design review DR-31 and DR-47), two open items of the project's own wire check, and two findings of the crossings (section 3.1). Earlier runs and how the benches were made cheaper are in the design notes, sections 17 and 18.

| Row | Limit | Figure | Where | Kind |
|---|---|---|---|---|
| function_typical, \|code - f x window\| (counter W = 6, SETTLE = 128) | at most 1 LSB | 0 LSB | tt | extracted |
| function (counter W = 6, SETTLE = 128) | at most 1 LSB | 0 LSB | tt, ss_cold and ff_hot | extracted |
| tc, box method | at most 800 ppm/C | 73.29 / 135.90 / 198.19 ppm/C | tt / ss_cold / ff_hot | extracted |
| tc_typical (stretch) | at most 150 ppm/C | 73.29 ppm/C | tt | extracted |
| f27 | no limit | 176.78 / 231.88 / 305.54 MHz | ss_cold / tt / ff_hot | extracted |
| span over -40 to 125 C | no limit | 3.96 / 2.80 / 9.99 MHz | ss_cold / tt / ff_hot | extracted |
| fmax_ff | no limit | 310.73 MHz | ff_hot | extracted |
| supply, VDDA 2.7 to 3.6 V | at most 1 % | 0.062 % worst | tt, -40 C | extracted |
| phase_margin, worse of ring stopped and running | at least 45 deg | 50.20 / 55.15 / 48.23 deg | tt / ss_cold / ff_hot | extracted |
| settling, enable to 1 % | at most 5 us | 2.97 / 3.00 / 3.16 us | tt / ss_cold / ff_hot | extracted |
| mismatch, sigma/mean of 30 samples | at most 1.5 % | 0.845 % | tt | extracted |
| supply_current, VDDA and VDDD, settled | at most 150 uA | 110.58 uA | tt | extracted |
| level_shifter, missed edges at 500 MHz | 0 | 0 at all 12 points | tt, ss_cold, ff_hot; -40 and 125 C; VDDD 1.08 and 1.32 V | extracted |
| ring_area (stretch) | no limit | 210.92 um2 | drawn ring | layout |
| lshift_area (stretch) | no limit | 192.68 um2 | drawn level shifter | layout |
| hv_stress (project row) | at most 3.3 V | 3.250 V | ff_hot | extracted |
| fout_disabled (project row) | at most 0.1 V | 7.8 uV | ff_hot | extracted |
| iddd_disabled (project row) | at most 1 uA | 0.105 uA | ff_hot | extracted |
| vreg_peak, VREG after enable (project row) | at most 1.32 V | 1.0354 V | ff_hot | extracted |
| vreg_low, VREG after enable (project row) | at least -50 mV | 0.56 mV | ss_cold | extracted |
| fout_peak, FOUT after enable (project row) | at most 500 MHz | 341.0 MHz | ff_hot | extracted |
| pm_stopped, margin at the crossover with the ring stopped (project row) | at least 45 deg | 51.76 / 57.20 / 48.23 deg | tt / ss_cold / ff_hot | extracted |
| pm_inband, phase clearance where the loop gain is 1 or more (project row) | at least 45 deg | 28.32 (missed, open in `signoff/pending`) / 57.20 (no stability margin, below) / 48.23 deg | tt / ss_cold / ff_hot | extracted |
| step_overshoot, 1% VREF step (project row) | at most 10 % | 0.41 % worst | ff_hot | extracted |
| vreg_dc, VREG less 970 mV, ring stopped (project row) | at most 5 mV | 1.61 mV worst | ff_hot | extracted |
| start_overshoot, ring start (project row) | at most 10 % | 0.70 % worst | ss_cold | extracted |
| model, model frequency against the whole chain at -40, 27 and 125 C | at most 2 % | 0.636 % worst | ff_hot, 125 C | model |
| counter_bench, failed checks of the testbench (W = 14, SETTLE = 256) | 0 | 0 of 26 | Icarus Verilog | RTL |
| counter_reset, outputs unknown after reset | 0 | 0 | Icarus Verilog | RTL |
| counter_setup_slack, 5% derate | at least 0 ns | 0.252 ns | slow corner | routed |
| counter_hold_slack, 5% derate | at least 0 ns | 0.114 ns | fast corner | routed |
| counter_route, routing and DRC violations | 0 | 0 | stock flow | routed |
| counter_clock (stretch), FOUT constraint | no limit | 400 MHz | constraints | routed |
| goal discrimination | at least 3 | 12.89 | from the rows above | extracted |
| goal ls_speed, test frequency over fmax_ff of a +3 sigma die | at least 1 | 1.569 | from the rows above | extracted |
| goal counter_speed, FOUT constraint over fmax_ff of a +3 sigma die | at least 1 | 1.255 | from the rows above | routed |

Against the CI run on commit 009cb06, four figures changed beyond the tolerances that the cheaper benches were held to (design notes, section 18). The level shifter's dummy latch load and its rearranged NOR (design notes, section 7.10) draw 1.5 uA more from VDDD and 0.9 uA more from VDDA, so the supply current reads 110.58 against 108.46 uA, and they move FOUT's edges, so the code at ss_cold now matches the FOUT edges exactly (1 LSB before). The box TC at ff_hot reads 198.19 against 194.80 ppm/C, of which 0.67 ppm/C comes from the tc bench's fit over six temperatures and the rest from the redrawn level shifter and ring. The model row's worst error is 0.636 % at ff_hot, 125 C, against 0.803 % at ss_cold, 125 C, where it now reads 0.592 %, because its whole-chain record waits 0.4 us instead of 0.3 us for VREG to settle.

Every analog block was extracted: in every bench of the monitor the divider, the OTA, the pass device with its load, the ring and the level shifter are simulated from their extracted layouts (C only), and the counter's clock buffer from the kit's extracted layout. The wire loads between the blocks stay as estimates in the top level, since the blocks are not yet placed and routed together. The Kind column says "extracted" for those benches. The function rows come from the system bench, which runs the counter built with W = 6 and SETTLE = 128 to bound its run time, not the shipped W = 14 and SETTLE = 256. The counter's own rows run the shipped build, in Icarus Verilog (RTL) and through the kit's stock OpenROAD flow at the slow and fast corners (routed). The model row compares the Python model, fitted to block runs at each corner and temperature, with the whole chain on transistors. IBIAS is 2 uA in every bench of this table.

With the whole core extracted, VREG after enable peaks higher than with the regulator from its schematic (1.0354 V against 0.9765 V at ff_hot in the CI run on commit c6d90ba), and FOUT with it (341.0 against 307.2 MHz). Both stay inside their rows and below the counter's 400 MHz constraint; the cause has not been traced yet (design notes, section 16.9).

The pm bench starts the ring once and then reads the running loop with two tones 1.25 times apart around its crossover, each read once with voltage and once with current injection and combined into the return ratio. The phase at the crossover is taken in (-270, 90] deg, since at ss_cold the ring-stopped loop has a pole in the right half plane and its phase rises through +180 deg to +237 deg at the crossover. For the same reason pm_inband is no stability margin at ss_cold. The table below gives what the pm bench printed in the same run.

| Corner | Ring stopped, .ac | Crossover running | Tones | Running margin | Voltage tones alone |
|---|---|---|---|---|---|
| tt | 51.76 deg at 14.71 MHz | 19.40 MHz | 17.40 and 21.76 MHz | 50.20 deg | 52.15 deg |
| ss_cold | 57.20 deg at 12.87 MHz | 17.66 MHz | 15.88 and 19.86 MHz | 55.15 deg | 57.41 deg |
| ff_hot | 48.23 deg at 16.03 MHz | 19.10 MHz | 17.06 and 21.33 MHz | 50.50 deg | 52.09 deg |

The mc bench of the same run, with the divider and the OTA extracted, splits the frequency sigma into shares, against the plan's split of 0.7% for the OTA, 0.3% for the divider and 0.8% for the ring. The table below gives them, each over the 30 samples at tt. The extracted core changes the netlist, and with it each sample's draw of every device, so these 30 samples are not those of earlier runs (0.570 % in all, offset sigma 1.16 mV, in the CI run on commit c6d90ba).

| Share (stretch row) | Budget | Figure |
|---|---|---|
| offset_sigma, VREG less VTAP with the ring stopped | at most 2.0 mV | 1.21 mV |
| mismatch_ota, frequency share of that offset | at most 0.7 % | 0.33 % |
| mismatch_divider, frequency share of the divider | at most 0.3 % | 0.065 % |
| mismatch_ring, ring frequency referred to 970 mV | at most 0.8 % | 0.65 % |

The drawn cells' own configurations gave the figures below in the same run, each with its own cell extracted and the other blocks from their schematics. DRC is the kit's deck in KLayout, LVS and extraction are signoff's. The wiring is the sum of the extracted capacitances in each cell's netlist, the MIM plates' capacitance to substrate included, less the capacitance on the nets that the extraction makes of the kit resistors' bodies, which reach no terminal and are given apart (design review DR-44, open in `signoff/pending` as a tool item). The balance of the ring's stage outputs and of the latch nodes, in all and by partner (ground, static nets and switching nets), and the wiring totals come from `layout/wire_caps.py` on the extracted netlists of those runs.

| Cell | DRC | LVS | Area | Wiring | Balance | Row |
|---|---|---|---|---|---|---|
| divider | 0 errors | 63 devices, 3 ports | 2,704.13 um2 (95.62 x 28.28 um) | 56.8 fF, and 193.8 fF on 65 resistor bodies | both halves' plain and weighted centroids on the middle unit, checked by `layout/divider.py` | mismatch 0.940 % (at most 1.5 %) |
| ota | 0 errors | 52 devices, 7 ports | 24,171.26 um2 (187.20 x 129.12 um) | 930.2 fF, and 259.7 fF on 4 resistor bodies | input pair as a common-centroid quad | settling 2.96 / 3.00 / 3.15 us (tt / ss_cold / ff_hot, at most 5 us) |
| ldo | 0 errors | 9 devices, 4 ports | 10,700.80 um2 (152.00 x 70.40 um) | 110.3 fF, and 5.4 fF on 1 resistor body | pass device in four parallel fingers | phase_margin 56.83 / 62.15 / 53.34 deg (tt / ss_cold / ff_hot, at least 45 deg) |
| ring | 0 errors | 46 devices, 4 ports | 210.92 um2 (37.20 x 5.67 um) | 24.4 fF | stage outputs 1.270 to 1.379 fF, 8.6 % (at most 10 %); by partner 21.9 %, open in `signoff/pending` | tc 75.80 / 152.22 / 135.30 ppm/C (tt / ss_cold / ff_hot) |
| lshift | 0 errors | 18 devices, 6 ports | 192.68 um2 (16.61 x 11.60 um) | 21.5 fF | na 2.289 fF, nb 2.278 fF, 0.5 %; by partner 1.6 % at most (at most 5 %) | level_shifter 0 missed edges at 12 points |

The drawn cells add up to 37,979.8 um2. The analog core, with the OTA on the left and the pass device, the divider, and the ring with the level shifter stacked beside it with 5 um channels between them, is estimated at 344.2 x 129.1 um, 44,443.1 um2, of which 6,463.3 um2 (14.5 %) is routing (`layout/floorplan.py`, printed at the end of `make test` in the same run). The estimate is a floor plan, not a drawn top level.

### 3.1 Operating range and crossings

IBIAS may lie anywhere from 1.5 to 2.5 uA (2 uA typical). Both ends are run by `make crossings` for the system, loop and pm benches, at tt, ss_cold and ff_hot and at the two crossings where the loop and the start are slowest.

The crossings run on commit a52b67f (`python3 crossings/run.py --jobs 8`, ring and level shifter extracted, regulator from its schematic) met every row of the specification at every point where it gave a figure. The crossings have not been run again with the divider, OTA and pass device drawn, so the table below is of the regulator from its schematic. Its figures are in `crossings/results.csv`, whose netlist column names the cells that each run simulated extracted and from their schematics. The table below gives the worst point of each row.

| Row | Limit | Seven crossings | IBIAS ends |
|---|---|---|---|
| function | at most 1 LSB | 1 LSB (ss, 125 C, 3.6 V, VDDD 1.08 V, and ff, -40 C, 3.6 V, VDDD 1.08 V) | 0 LSB |
| settling | at most 5 us | 3.27 us (ff, 125 C, 2.7 V, cap wcs, VDDD 1.08 V); no figure at ss, 125 C, 3.6 V, VDDD 1.08 V | 3.28 us (tt, 1.5 uA); no figure at ss_cold, 1.5 uA and at ff, 125 C, 2.7 V, cap wcs, 1.5 uA |
| hv_stress | at most 3.3 V | 3.144 V (ss, 125 C, 3.6 V) | 3.242 V (ff_hot) |
| vreg_peak | at most 1.32 V | 0.9705 V | 0.9924 V (ff_hot, 1.5 uA) |
| vreg_low | at least -50 mV | 0.96 mV (ff, -40 C, 2.7 V) | 0.60 mV (ss_cold, 2.5 uA) |
| fout_peak | at most 500 MHz | 311.0 MHz (ff, -40 C, 3.6 V, cap bcs) | 316.3 MHz (ff_hot, 1.5 uA) |
| phase_margin | at least 45 deg | 54.97 deg (ss, 125 C, 3.6 V) | 50.58 deg (ff_hot, 1.5 uA) |
| pm_inband (project row) | at least 45 deg | 44.52 deg (ss, 125 C, 3.6 V), missed | 7.18 deg (tt, 2.5 uA), missed |
| step_overshoot | at most 10 % | 0.94 % | 1.85 % (ff, 125 C, 2.7 V, cap wcs, 1.5 uA) |
| start_overshoot | at most 10 % | 2.12 % (ss, -40 C, 3.6 V, cap bcs) | 3.41 % (ss_cold, 2.5 uA) |
| tc | at most 800 ppm/C | 207.37 ppm/C (ff, 125 C, 2.7 V, cap wcs) | not run |
| level_shifter | 0 edges | 0 | not run |

The running margin alone was 52.85 deg at its lowest (ff, -40 C, 3.6 V, 1.5 uA). The system bench's record, which ends 4.05 us after EN, was refused at three points because FOUT still drifted over its last 64 periods, so settling and the start-up rows have no figure there, and the project's in-band row misses at four points. Both stand open in `signoff/pending`.

With the whole core extracted one case fails. At ff, -40 C, 3.6 V with the passives at bcs and IBIAS at 1.5 uA, the phase margin reads 44.01 deg with the ring running and 45.81 deg with it stopped, against 45 deg (`signoff sim signoff/acacia.toml loop pm --corner ff_hot --at temp=-40 --at ibias_src=1.5e-6` on commit b35812d). The specification judges that row on the schematic, and with the regulator from its schematic the nearest crossing (ff, -40 C, 3.6 V, passives typical, IBIAS 1.5 uA) reads 52.85 deg. The case stands open in `signoff/pending`.

### 3.2 System bench source resistance

In the crossings run on commit c6d90ba the system bench at ff, -40 C, 2.7 V and VDDD 1.08 V stopped 4.12 us into the run with a timestep too small at the VDDA source, as CODE was copied. With 1 ohm of VDDA source resistance the same point ran through (settling 2.65 us, code error 0), and the system bench keeps the resistor, so the CI run above includes it.

![Ring frequency against temperature at ss, tt and ff](doc/frequency_temperature.png)

The plot is drawn with the datasheet's other curves by `make plots` (`doc/plot_results.py`) from the CI run on commit f6ba7a5. The datasheet, `doc/datasheet.rst`, gives every row with its curves, the model and its error budget, and the counter's interface and timing.


![Drawn divider](doc/divider_layout.png)

![Drawn OTA](doc/ota_layout.png)

![Drawn pass device and load](doc/ldo_layout.png)

![Drawn ring](doc/ring_layout.png)

![Drawn level shifter](doc/lshift_layout.png)

The layout plots are drawn by `make pictures` (`layout/cell_png.py`) from the built GDS.

## 4. Use

Two commands cover the work. `make` builds the counter and the GDS of the drawn cells and runs the whole circuit at typical, printing the code, its truth from the FOUT waveform and the other system figures. `make test` runs what CI runs: the pytest tests, the rule script on the drawn cells, then `signoff run` on each configuration in `signoff/`, the drawn cells' own with two jobs each beside the monitor's, which has one job a core, then the wire capacitance of the ring's stage outputs and of the level shifter's latch nodes from the extracted netlists of those runs, and every drawn cell's wiring total (`layout/wire_caps.py`), and last the cells' areas and the core's estimate (`layout/floorplan.py`). A wire check that fails fails the target unless its open item stands in `signoff/pending`. `.ci/run` ends by printing its wall time and its CPU-seconds, the user and system time of every process that it started.

| Command | What it does |
|---|---|
| `make` | counter and GDS build, whole circuit at typical (`signoff sim signoff/acacia.toml system --corner tt`) |
| `make test` | GDS, pytest, rule script, `signoff run` on every configuration, then the wire-capacitance checks and the area estimate. `.ci/run` on a clean clone of commit 2ac5f32, nearly all of it `make test`, cost 13,121 CPU-seconds and took 1788 s on 8 cores. On 2 cores it would take about 6,560 s (an estimate, the CPU-seconds over two cores) |
| `make search` | ring search over stage count, P/N and gate length (not part of CI) |
| `python3 search/search.py --plot-only` | redraws `search/results.png` from `search/results.csv` |
| `make plots` | draws the datasheet's curves (`doc/*.png` but the layout pictures) from the last `signoff run` (`doc/plot_results.py`) |
| `make logic` | the counter's self-checking testbench and reset test in Icarus Verilog (`rtl/tb/logic.py`) |
| `make flow` | the counter through the kit's stock OpenROAD flow at the slow and fast corners (`flow/run.sh`) |
| `make fit` | the model bench at every corner and temperature, and the fitted table `model/fitted.csv` (`model/fit.py`) |
| `make gds` | draws the divider, OTA, pass device with its load, ring and level shifter into `build/gds/` (`layout/*.py`) |
| `make pictures` | draws `doc/CELL_layout.png` of each drawn cell from the built GDS |
| `make rules` | measures LU.b and the wide-metal spacing rules on every GDS file (`layout/rules.py`) |
| `make area` | each drawn cell's size and area, and the analog core's area as an estimate from a floor plan with 5 um channels (`layout/floorplan.py`) |
| `make crossings` | each block's shortest bench at the corner crossings, and the system, loop and pm benches at both ends of the IBIAS range (not part of CI), recorded in `crossings/results.csv` |
| `signoff sim signoff/acacia.toml BENCH --corner tt` | one bench at one corner while designing |

## 5. Required tools

The project needs the tools below. CI installs the Python packages and stops at once if a tool is missing.

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off: it runs every bench at every corner, judges every row of the specification, runs DRC, LVS and extraction of the drawn cells and plants the faults |
| ngspice 45 with XSPICE and d_cosim | every analog bench, the model's block runs |
| Icarus Verilog (`iverilog`, `vvp`) | the counter inside ngspice, its testbench and reset test |
| OpenROAD-flow-scripts (`$FLOW_HOME`) with OpenROAD, Yosys and KLayout | the counter's stock flow |
| KLayout with its Python module | drawing the five analog blocks from the kit's PCells, the kit's DRC deck, the floor-plan estimate |
| Magic and Netgen | extraction and LVS, run by `signoff` |
| Python 3 with numpy, scipy, matplotlib and pytest | post scripts, the model, the plots and the tests |
| ihp-sg13g2 PDK under `$PDK_ROOT` | device models, PCells, standard cells and their Liberty |

`signoff` prints a verdict as its last line. Only SIGNOFF PASS is signed off: every check passed, or had nothing to judge. SIGNOFF OPEN means that every failure is on the open list in `signoff/pending`, which CI prints, and SIGNOFF FAIL means that something not on that list failed.

## 6. Layout of the repository

| Path | Contents |
|---|---|
| `analog/` | block subcircuits and the top level |
| `layout/` | layout scripts of the five analog blocks, the picture script, the rule script, the wire-capacitance check and the floor-plan estimate |
| `crossings/` | corner-crossing configuration, its runner and its recorded results |
| `rtl/` | counter, and its testbench and reset test under `rtl/tb/` |
| `flow/` | the counter's stock OpenROAD flow: configuration, constraints, script |
| `model/` | the Python model, its block decks, the model bench, the fit and the fitted table |
| `benches/` | ngspice benches, their post scripts and the measurement code (`benches/measure/`) |
| `search/` | ring search and its results |
| `signoff/` | sign-off configuration, the locked limits and the open list |
| `tests/` | pytest tests of the measurement code and the rule script, planted faults |
| `doc/` | datasheet, design review table, design notes, plots of the results and of the drawn cells |
