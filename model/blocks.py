# ==============================================================================
# blocks.py  Block simulations behind the model
# ==============================================================================
import pathlib
import re
import shutil
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from measure import edges, runlog  # noqa: E402

DECKS = pathlib.Path(__file__).resolve().parent / "decks"

# lines of a log that void a run
ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small", re.I | re.M)


# ------------------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------------------

def run_deck(name, folder, extra=()):
    """Copy a deck and its includes into folder, run ngspice there, return its log."""
    folder = pathlib.Path(folder)
    shutil.copy(DECKS / name, folder / name)
    for path in extra:
        shutil.copy(path, folder / pathlib.Path(path).name)
    log_path = folder / (pathlib.Path(name).stem + ".log")
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", name], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)
    log = log_path.read_text()
    if result.returncode != 0:
        raise RuntimeError(f"{name}: ngspice exit {result.returncode}, see {log_path}")
    bad = ERROR_LINE.search(log)
    if bad:
        raise RuntimeError(f"{name}: '{bad.group(0).strip()}' in {log_path}")
    return log


def read_table(path, columns):
    """Rows of a single-scale wrdata file as a (rows, columns + 1) array."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != columns + 1 or data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: expected {columns + 1} finite columns and 2 or more rows")
    return data


# ------------------------------------------------------------------------------
# Regulator: load line, supply slope, output noise
# ------------------------------------------------------------------------------

def regulator(folder):
    log = run_deck("regulator.sp", folder)
    load = read_table(folder / "regulator_load.txt", 2)
    current, vtap, vreg = load.T
    slope, no_load = np.polyfit(current, vreg, 1)
    supply = read_table(folder / "regulator_supply.txt", 1)
    supply_slope = np.polyfit(supply[:, 0], supply[:, 1], 1)[0]
    noise = read_table(folder / "regulator_noise.txt", 1)
    sources = noise_sources(log, "onoise_total")
    require_sources(sources, ["xdivider/resistor", "xota/mos", "xldo/mos"], "regulator.sp")
    return {
        "vtap_v": float(vtap[0]),
        "no_load_v": float(no_load),
        "output_resistance_ohm": float(-slope),
        "supply_slope": float(supply_slope),
        "noise_frequency_hz": noise[:, 0].tolist(),
        "noise_density_v": noise[:, 1].tolist(),
        "noise_sources": sources,
    }


# The kit's resistors are subcircuits around one r3_cmc element, NR1, so their
# generators read xr0.nr1_... in a schematic and x0.nr1_... once extracted.
KIT_RESISTOR = re.compile(r"(?:^|\.)nr1(?:_|\s|$)")


def noise_sources(log, prefix):
    """Blocks and kinds of device that add noise, from a .noise summary.

    ngspice prints each noise generator's total after a .noise run with a
    summary. A run in which the kit's resistors or transistors print no noise
    fails, so that a silent model can't pass for a quiet circuit.
    """
    pattern = re.compile(rf"^{prefix}_n\.(\w+)\.(.+?) = ([-+0-9.eE]+)\s*$", re.M)
    sources = set()
    for block, generator, value in pattern.findall(log):
        if float(value) > 0:
            kind = "mos" if "sg13_" in generator else "resistor" if KIT_RESISTOR.search(generator) else "other"
            sources.add(f"{block}/{kind}")
    return sorted(sources)


def require_sources(sources, needed, deck):
    missing = set(needed) - set(sources)
    if missing:
        raise ValueError(f"{deck}: no noise from {', '.join(sorted(missing))}")


# ------------------------------------------------------------------------------
# Ring: frequency and current against VREG
# ------------------------------------------------------------------------------

# whole periods kept at the end of each level
LEVEL_PERIODS = 12


def ring(folder, level):
    log = run_deck("ring.sp", folder)
    start = 1e-9 * runlog.value(log, "level_start_ns")
    dwell = 1e-9 * runlog.value(log, "level_dwell_ns")
    time, fout, vreg, current = edges.read_wrdata(folder / "ring.txt", 3, single_scale=True)
    rising = edges.crossings(time, fout, level)

    points = []
    for end in (start, start + dwell, start + 2 * dwell):
        kept = rising[rising <= end]
        if kept.size < LEVEL_PERIODS + 1:
            raise ValueError(f"ring.txt: fewer than {LEVEL_PERIODS} periods before {end * 1e9:.0f} ns")
        window = kept[[-1 - LEVEL_PERIODS, -1]]
        frequency = LEVEL_PERIODS / (window[1] - window[0])
        rail = float(edges.period_means(time, vreg, window)[0])
        supply = float(edges.period_means(time, -current, window)[0])
        points.append((rail, frequency, supply))
    rails, frequencies, currents = (np.array(column) for column in zip(*points))
    return {"rail_v": rails.tolist(), "frequency_hz": frequencies.tolist(),
            "current_a": currents.tolist()}


# ------------------------------------------------------------------------------
# One ring stage at its switching point
# ------------------------------------------------------------------------------

DEVICE = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\s+(.*)$", re.I)


def stage_netlist(netlist, gate="n1", output="n2"):
    """The ring's inverter from gate to output, as a subcircuit 'stage'."""
    inside = False
    found = {}
    for line in pathlib.Path(netlist).read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", "ring"]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            break
        elif inside:
            match = DEVICE.match(line)
            if match and match.group(3) == gate and output in (match.group(2), match.group(4)):
                found[match.group(6).lower()] = match.group(7)
    if set(found) != {"sg13_lv_pmos", "sg13_lv_nmos"}:
        raise ValueError(f"{netlist}: no inverter from {gate} to {output} in the ring")
    return "\n".join([
        ".subckt stage a y vdd vss",
        f"XP y a vdd vdd sg13_lv_pmos {found['sg13_lv_pmos']}",
        f"XN y a vss vss sg13_lv_nmos {found['sg13_lv_nmos']}",
        ".ends stage", ""])


def stage(folder, netlist):
    (folder / "stage.spice").write_text(stage_netlist(netlist))
    log = run_deck("stage_noise.sp", folder)
    noise = read_table(folder / "stage_noise.txt", 1)
    sources = noise_sources(log, "onoise_total")
    require_sources(sources, ["xstage/mos"], "stage_noise.sp")
    return {
        "switching_v": runlog.value(log, "vm_v"),
        "stage_current_a": 1e-6 * runlog.value(log, "stage_current_ua"),
        "noise_frequency_hz": noise[:, 0].tolist(),
        # 1 ohm to the holding source, so volts read as amperes
        "noise_current_a": noise[:, 1].tolist(),
        "noise_sources": sources,
    }


# ------------------------------------------------------------------------------
# Whole chain on transistors
# ------------------------------------------------------------------------------

CHAIN_PERIODS = 24


def chain(folder, level):
    log = run_deck("chain.sp", folder, extra=[ROOT / "benches" / "chain.spice"])
    settled = 1e-9 * runlog.value(log, "tsettle_ns")
    time, fout, vreg = edges.read_wrdata(folder / "chain.txt", 2, single_scale=True)
    rising = edges.crossings(time, fout, level)
    if rising.size < CHAIN_PERIODS + 1 or rising[-1 - CHAIN_PERIODS] < settled:
        raise ValueError(f"chain.txt: fewer than {CHAIN_PERIODS} periods after {settled * 1e6:.2f} us")
    try:
        drift = edges.settled_drift(time, fout, level, CHAIN_PERIODS)
    except ValueError as error:
        raise ValueError(f"chain.txt: {error}") from None
    window = rising[[-1 - CHAIN_PERIODS, -1]]
    return {"frequency_hz": CHAIN_PERIODS / (window[1] - window[0]),
            "rail_v": float(edges.period_means(time, vreg, window)[0]),
            "drift": drift}
