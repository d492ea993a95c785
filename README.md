# acacia-gauge

acacia-gauge is a process-monitor hard block for IHP SG13G2 production dies. A NAND-enabled sg13_lv inverter ring runs from a regulated rail held at the ring's own zero-temperature-coefficient voltage (VZTC), so its frequency follows process and hardly follows temperature or the 3.3 V supply. A level shifter brings the ring clock into the 1.2 V domain, where a gated counter turns it into a code over a window of reference-clock cycles. Testers use the code for process binning and adaptive voltage tables.

```
 VREF 1.20 V ─► divider ─VTAP─► ota ─GATE─► ldo ─VREG (VZTC)─► ring ─► lshift ─FOUT─► counter ─► CODE, VALID
 IBIAS 2 uA ──────────────────► ota                              ▲ EN    ▲ EN           ▲ CLK_REF, EN, RST_N
 VDDA 2.7 to 3.6 V: ota, ldo     VDDD 1.08 to 1.32 V: level-shifter output, counter     VSS common
```

VZTC, the stage count, the P/N width ratio and the gate length come from the ring search (`make search`, results in `search/results.csv` and `search/results.png`). The five analog blocks are hand-written SPICE subcircuits under `analog/`, one block a file, connected by `analog/acacia_pmon.spice`. The counter is synthesisable SystemVerilog in `rtl/acacia_counter.sv` and runs inside ngspice through d_cosim on Icarus Verilog.

## 1. Results

RESULTS_TABLE

## 2. Use

Two commands cover the work. `make` builds the counter and runs the whole circuit at typical, printing the code, its truth from the FOUT waveform and the other system figures. `make test` runs what CI runs: the pytest tests of the measurement code, then `signoff run` on each configuration in `signoff/`.

| Command | What it does |
|---|---|
| `make` | counter build, whole circuit at typical (`signoff sim signoff/acacia.toml system --corner tt`) |
| `make test` | pytest, then `signoff run` on every configuration |
| `make search` | ring search over stage count, P/N and gate length (not part of CI) |
| `signoff sim signoff/acacia.toml BENCH --corner tt` | one bench at one corner while designing |

## 3. Required tools

The project needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog, Yosys, Python 3 with numpy, scipy, matplotlib and pytest, the ihp-sg13g2 PDK under `$PDK_ROOT`, and the sign-off command `signoff`. `signoff` judges every row of the specification from the benches that the project supplies. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the open list in `signoff/pending`, which CI prints.

## 4. Layout of the repository

| Path | Contents |
|---|---|
| `analog/` | block subcircuits and the top level |
| `rtl/` | counter |
| `benches/` | ngspice benches, their post scripts and the measurement code (`benches/measure/`) |
| `search/` | ring search and its results |
| `signoff/` | sign-off configuration, the locked limits and the open list |
| `tests/` | pytest tests of the measurement code |
| `doc/` | design review table and design notes |
