# acacia-gauge

acacia-gauge is a process-monitor hard block for IHP SG13G2 production dies. A NAND-enabled sg13_lv inverter ring runs from a regulated rail held at the ring's own zero-temperature-coefficient voltage (VZTC), so its frequency follows process and hardly follows temperature or the 3.3 V supply. A level shifter brings the ring clock into the 1.2 V domain, where a gated counter turns it into a code over a window of reference-clock cycles. Testers use the code for process binning and adaptive voltage tables.

```
 VREF 1.20 V ─► divider ─VTAP─► ota ─GATE─► ldo ─VREG (VZTC)─► ring ─► lshift ─FOUT─► counter ─► CODE, VALID
 IBIAS 2 uA ──────────────────► ota                              ▲ EN    ▲ EN           ▲ CLK_REF, EN, RST_N
 VDDA 2.7 to 3.6 V: ota, ldo     VDDD 1.08 to 1.32 V: level-shifter output, counter     VSS common
```

VZTC, the stage count, the P/N width ratio and the gate length come from the ring search (`make search`, results in `search/results.csv` and `search/results.png`). The five analog blocks are hand-written SPICE subcircuits under `analog/`, one block a file, connected by `analog/acacia_pmon.spice`. The counter is synthesisable SystemVerilog in `rtl/acacia_counter.sv` and runs inside ngspice through d_cosim on Icarus Verilog.

## 1. Blocks

The table below lists the blocks and their first-cut design. Every analog block is one hand-written SPICE subcircuit on the kit's devices, with the reason for each size beside it.

| Block | File | Design |
|---|---|---|
| divider | `analog/divider.spice` | 60 equal rppd units of 5 kohm, tap at 97 half units (0.970 V of 1.20 V), 10 mV step, 4 uA; written by `analog/divider.py` |
| ota | `analog/ota.spice` | sg13_hv folded cascode with a PMOS input pair (60/2 um), cascode compensation of 1.5 pF into the folding node, enable up-shift and disable switches, IBIAS shorted but never opened while disabled |
| ldo | `analog/ldo.spice` | sg13_hv PMOS pass device (20/1 um) in series with a PMOS whose gate is at VSS, so no device sees all of VDDA while disabled, 10 pF of cap_cmim in two devices, 100 kohm bleeder |
| ring | `analog/ring.spice` | one NAND and 20 inverters in sg13_lv, NMOS 0.5 um and PMOS 0.25 um at L = 0.18 um, one buffer inverter on the tap |
| lshift | `analog/lshift.spice` | tapered VREG driver, current-limited cross-coupled stage on VDDD, output NOR that holds FOUT low while EN is low |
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
| IBIAS | input | 2 uA into the pin | bias current, shorted to VSS inside while disabled |
| EN | input | VDDD logic | enables the regulator and the ring, starts a measurement, resets it while low |
| RST_N | input | VDDD logic | chip reset of the counter |
| CLK_REF | input | 10 to 50 MHz | reference clock of the counter |
| FOUT | output | VDDD logic | level-shifted ring clock, low while EN is low |
| CODE[19:0], VALID | output | VDDD logic | FOUT edges counted in the window, and its strobe |
| WINDOW | output | VDDD logic | high while the counter's gate is open, for a tester's own count of FOUT |

## 3. Results

All figures below come from one run: `signoff run signoff/acacia.toml` inside `.ci/run` on a clean clone of commit 23f9b93, 8 cores, 987 s wall time. Every figure is schematic (transistors from the SPICE netlists, kit wire loads, no layout extracted). The verdict of that run was SIGNOFF OPEN, not signed off: the counter's logic bench, reset test and flow and the model are not built yet, and `signoff/pending` lists them with every other open item. Only SIGNOFF PASS is signed off.

| Row | Limit | Figure | Where | Kind |
|---|---|---|---|---|
| function_typical, \|code - f x window\| | at most 1 LSB | 0 LSB (code 375) | tt | schematic |
| function | at most 1 LSB | 0 LSB (codes 292, 375, 483) | ss_cold, tt, ff_hot | schematic |
| tc, box method | at most 800 ppm/C | 67.5 / 131 / 156 ppm/C | tt / ss_cold / ff_hot | schematic (specified extracted) |
| tc_typical (stretch) | at most 150 ppm/C | 67.5 ppm/C | tt | schematic |
| f27 | no limit | 225.5 / 292.5 / 380.1 MHz | ss_cold / tt / ff_hot | schematic |
| span over -40 to 125 C | no limit | 4.87 / 3.26 / 9.78 MHz | ss_cold / tt / ff_hot | schematic |
| fmax_ff | no limit | 386.1 MHz | ff_hot | schematic |
| supply, VDDA 2.7 to 3.6 V | at most 1 % | 0.0155 % worst | ss_cold, 125 C | schematic |
| phase_margin, worse of ring stopped and running | at least 45 deg | 62.6 to 66.5 deg | worst ss_cold | schematic |
| settling, enable to 1 % | at most 5 us | 2.09 to 2.25 us | worst ff_hot | schematic |
| mismatch, sigma/mean of 30 samples | at most 1.5 % | 0.84 % | tt | schematic |
| supply_current, VDDA and VDDD | at most 150 uA | 98.6 uA | tt | schematic |
| level_shifter, missed edges at 500 MHz | 0 | 0 at all 12 points | tt, ss_cold, ff_hot; -40 and 125 C; VDDD 1.08 and 1.32 V | schematic |
| hv_stress (project row) | at most 3.3 V | 3.243 V, ldo pass device VGD, EN low | ff_hot | schematic |
| fout_disabled (project row) | at most 0.1 V | 4.4 uV | ff_hot | schematic |
| iddd_disabled (project row) | at most 1 uA | 0.106 uA | ff_hot | schematic |
| goal discrimination | at least 3 | 15.8 | from the rows above | schematic |
| goal ls_speed | at least 1 | 1.295 | from the rows above | schematic |

The regulator's offset (VREG less VTAP with the ring stopped), printed by the same run's mc bench, has a sigma of 1.40 mV over the 30 samples, above the plan's 1.0 mV budget for the OTA; it is on the open list.

![Ring frequency against temperature at ss, tt and ff](doc/frequency_temperature.png)

The plot is drawn by `python3 doc/plot_results.py --run build/signoff/acacia` from the tc bench of the run above.

## 4. Use

Two commands cover the work. `make` builds the counter and runs the whole circuit at typical, printing the code, its truth from the FOUT waveform and the other system figures. `make test` runs what CI runs: the pytest tests, the rule script on the drawn cells, then `signoff run` on each configuration in `signoff/`.

| Command | What it does |
|---|---|
| `make` | counter build, whole circuit at typical (`signoff sim signoff/acacia.toml system --corner tt`) |
| `make test` | GDS, pytest, rule script, then `signoff run` on every configuration |
| `make search` | ring search over stage count, P/N and gate length (not part of CI) |
| `python3 search/search.py --plot-only` | redraws `search/results.png` from `search/results.csv` |
| `python3 doc/plot_results.py` | draws `doc/frequency_temperature.png` from the last `signoff run` |
| `make gds` | draws the ring and the level shifter into `build/gds/` (`layout/ring.py`, `layout/lshift.py`) |
| `make rules` | measures LU.b and the wide-metal spacing rules on both GDS files (`layout/rules.py`) |
| `make crossings` | each block's shortest bench at the corner crossings (not part of CI), recorded in `crossings/results.csv` |
| `signoff sim signoff/acacia.toml BENCH --corner tt` | one bench at one corner while designing |

## 5. Required tools

The project needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog, Yosys, KLayout with its Python module, Magic and Netgen, Python 3 with numpy, scipy, matplotlib and pytest, the ihp-sg13g2 PDK under `$PDK_ROOT`, and the sign-off command `signoff`. KLayout draws the cells from the kit's PCells and runs the kit's DRC deck, and Magic and Netgen extract and compare them for `signoff`. `signoff` judges every row of the specification from the benches that the project supplies. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the open list in `signoff/pending`, which CI prints.

## 6. Layout of the repository

| Path | Contents |
|---|---|
| `analog/` | block subcircuits and the top level |
| `layout/` | layout scripts of the ring and the level shifter, their plot scripts, the rule script |
| `crossings/` | corner-crossing configuration, its runner and its recorded results |
| `rtl/` | counter |
| `benches/` | ngspice benches, their post scripts and the measurement code (`benches/measure/`) |
| `search/` | ring search and its results |
| `signoff/` | sign-off configuration, the locked limits and the open list |
| `tests/` | pytest tests of the measurement code and the rule script, planted faults |
| `doc/` | design review table, design notes, plots of the results and of the drawn cells |
