#!/usr/bin/env python3
# ==============================================================================
# plot_results.py  Datasheet curves from a sign-off run
# ==============================================================================
"""Draw the datasheet curves from the run folders of a sign-off run."""
import argparse
import json
import math
import pathlib
import re
import sys

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

BENCHES = pathlib.Path(__file__).resolve().parents[1] / "benches"
sys.path.insert(0, str(BENCHES))
from measure import edges, settle  # noqa: E402
import system_post  # noqa: E402
import tc_post  # noqa: E402
import vc_post  # noqa: E402

CORNERS = ("ss_cold", "tt", "ff_hot")
LABELS  = {"ss_cold": "ss", "tt": "tt", "ff_hot": "ff"}
COLOURS = {"ss_cold": "tab:blue", "tt": "tab:green", "ff_hot": "tab:red"}

FIGURE_SIZE = (5.5, 3.6)
DPI         = 100

# bench settings that the curves rely on
SUPPLY_TEMPERATURES = (-40, 125)
MODEL_TEMPERATURES  = (-40, 27, 125)
MC_SAMPLES          = 30
SETTLE_LIMIT_US     = 5.0
MODEL_LIMIT_PCT     = 2.0
INBAND_CLEARANCE    = 45.0

POST_LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")
VDDD_LINE = re.compile(r"^\.param\s+vddd\s*=\s*(\S+)\s*$", re.IGNORECASE | re.MULTILINE)


# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------

def read_text(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: missing")
    return path.read_text()


def read_post_log(path):
    """Every 'name = number' line of a post log. A value that is no number fails."""
    values = {}
    for line in read_text(path).splitlines():
        match = POST_LINE.match(line.strip())
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise ValueError(f"{path}: {match.group(1)} reads {match.group(2)!r}") from None
        if not math.isfinite(value):
            raise ValueError(f"{path}: {match.group(1)} is not finite")
        values[match.group(1)] = value
    return values


def read_vddd(folder):
    """VDDD of a run, from the parameter that signoff writes into its deck."""
    match = VDDD_LINE.search(read_text(folder / "run.sp"))
    if not match:
        raise ValueError(f"{folder / 'run.sp'}: no vddd parameter")
    try:
        return float(match.group(1))
    except ValueError:
        raise ValueError(f"{folder / 'run.sp'}: vddd reads {match.group(1)!r}") from None


def read_temperature(folder):
    """(temperature, MHz) pairs of one tc run, -40 to 125 C, as many as the bench reads."""
    points = []
    for name, value in read_post_log(folder / "post.log").items():
        match = re.fullmatch(r"f_(m?)(\d+)c_mhz", name)
        if match:
            sign = -1 if match.group(1) else 1
            points.append((sign * int(match.group(2)), value))
    points.sort()
    wanted = len(tc_post.TEMPERATURES)
    if len(points) < wanted or points[0][0] > -40 or points[-1][0] < 125:
        raise ValueError(f"{folder}: {len(points)} temperatures, {wanted} or more from -40 to 125 C expected")
    return points


def read_supply(folder):
    """(VDDA, MHz) pairs of one vc run, 2.7 to 3.6 V with 3.3 V among them."""
    points = []
    for name, value in read_post_log(folder / "post.log").items():
        match = re.fullmatch(r"f_(\d+)v(\d+)_mhz", name)
        if match:
            points.append((float(f"{match.group(1)}.{match.group(2)}"), value))
    points.sort()
    supplies = [supply for supply, _ in points]
    if len(points) < len(vc_post.SUPPLIES) or supplies[0] > 2.7 or supplies[-1] < 3.6 or 3.3 not in supplies:
        raise ValueError(f"{folder}: supplies {supplies}, 2.7 to 3.6 V with 3.3 V expected")
    return points


def read_settling(folder):
    """Frequency of every FOUT period after EN, its final value and the settling time."""
    read_text(folder / "counter.txt")
    summary = system_post.read_summary(folder / "counter.txt")
    level = read_vddd(folder) / 2
    time, fout, _, _ = edges.read_wrdata(folder / "edges.txt", 3, single_scale=True)
    stamps, frequencies = settle.period_frequency(time, fout, level)
    final = edges.frequency(time, fout, level, periods=system_post.FINAL_PERIODS)
    settled = settle.settling_time(stamps, frequencies, summary["enable"], final)
    after = stamps > summary["enable"]
    return {
        "time_us": 1e6 * (stamps[after] - summary["enable"]),
        "mhz": frequencies[after] / 1e6,
        "final_mhz": final / 1e6,
        "settled_us": 1e6 * settled,
    }


def read_loop(folder):
    """Frequency, gain in dB and phase in degrees of the stopped-ring return ratio."""
    frequency, gain_db, phase_deg = edges.read_wrdata(folder / "loop_gain.txt", 2)
    if frequency.size < 10 or frequency[0] <= 0:
        raise ValueError(f"{folder / 'loop_gain.txt'}: not a frequency sweep")
    return frequency, gain_db, phase_deg


def read_mismatch(folder, samples=MC_SAMPLES):
    """f_mhz of mismatch samples 1 to samples at typical, and of no others."""
    found = sorted(int(match.group(1)) for match in
                   (re.fullmatch(r"tt_sample_(\d+)", path.name) for path in folder.glob("tt_sample_*"))
                   if match)
    if found != list(range(1, samples + 1)):
        raise ValueError(f"{folder}: {len(found)} sample folders, samples 1 to {samples} expected")
    frequencies = []
    for number in range(1, samples + 1):
        path = folder / f"tt_sample_{number}" / "post.log"
        values = read_post_log(path)
        if "f_mhz" not in values:
            raise ValueError(f"{path}: no f_mhz")
        frequencies.append(values["f_mhz"])
    return np.array(frequencies)


def read_model(path, corner, temperature):
    """One model.json: model and transistor frequency at one corner and temperature."""
    try:
        record = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: not JSON ({error})") from None
    if not isinstance(record, dict):
        raise ValueError(f"{path}: not a JSON object")
    if record.get("corner") != corner:
        raise ValueError(f"{path}: corner {record.get('corner')!r}, {corner!r} expected")
    for key in ("temp_c", "f_model_mhz", "f_spice_mhz", "error_pct"):
        value = record.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{path}: {key} reads {value!r}")
    if record["temp_c"] != temperature:
        raise ValueError(f"{path}: temp_c {record['temp_c']}, {temperature} expected")
    if record["f_model_mhz"] <= 0 or record["f_spice_mhz"] <= 0:
        raise ValueError(f"{path}: frequencies must be positive")

    # the error must be the one that the two frequencies give
    error_pct = 100 * (record["f_model_mhz"] / record["f_spice_mhz"] - 1)
    if abs(abs(error_pct) - abs(record["error_pct"])) > 0.01:
        raise ValueError(f"{path}: error_pct {record['error_pct']} against {error_pct:.4f} from the frequencies")
    return record["f_spice_mhz"], record["f_model_mhz"], error_pct


# ------------------------------------------------------------------------------
# Curves
# ------------------------------------------------------------------------------
# Each curve reads all its data first and returns a function that draws it,
# so that nothing is written when any data is missing.

def temperature_curve(run, corners):
    data = {corner: read_temperature(run / "spec" / "tc" / corner) for corner in corners}

    def draw(path):
        figure, axis = plt.subplots(figsize=FIGURE_SIZE, dpi=DPI)
        for corner, points in data.items():
            axis.plot([t for t, _ in points], [f for _, f in points], "o-",
                      color=COLOURS[corner], label=LABELS[corner])
        axis.set_xlabel("Temperature (C)")
        axis.set_ylabel("Ring frequency (MHz)")
        axis.set_title("Ring frequency at VZTC, extracted ring, tc bench")
        axis.grid(True, alpha=0.3)
        axis.legend(title="Process", loc="center right")
        save(figure, path)
    return draw


def supply_curve(run, corners):
    data = {(corner, temperature): read_supply(run / "spec" / "vc" / f"{corner}_temp_{temperature}")
            for corner in corners for temperature in SUPPLY_TEMPERATURES}

    def draw(path):
        figure, axis = plt.subplots(figsize=FIGURE_SIZE, dpi=DPI)
        for (corner, temperature), points in data.items():
            reference = dict(points)[3.3]
            style = "o-" if temperature == SUPPLY_TEMPERATURES[0] else "s--"
            axis.plot([v for v, _ in points], [100 * (f / reference - 1) for _, f in points], style,
                      color=COLOURS[corner], label=f"{LABELS[corner]}, {temperature} C")
        axis.set_xlabel("VDDA (V)")
        axis.set_ylabel("Frequency change from 3.3 V (%)")
        axis.set_title("Ring frequency against VDDA, vc bench (limit 1 % span)")
        axis.grid(True, alpha=0.3)
        low, high = axis.get_ylim()
        axis.set_ylim(low, high + 0.6 * (high - low))
        axis.legend(ncol=3, fontsize=8, loc="upper center")
        save(figure, path)
    return draw


def settling_curve(run, corners):
    data = {corner: read_settling(run / "spec" / "system" / corner) for corner in corners}

    def draw(path):
        figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=FIGURE_SIZE, dpi=DPI,
                                             gridspec_kw={"height_ratios": [3, 2]})
        for corner, record in data.items():
            colour = COLOURS[corner]
            top.plot(record["time_us"], record["mhz"], color=colour, lw=1,
                     label=f"{LABELS[corner]}, settled {record['settled_us']:.2f} us")
            error = 100 * (record["mhz"] / record["final_mhz"] - 1)
            bottom.plot(record["time_us"], error, color=colour, lw=1)
            bottom.axvline(record["settled_us"], color=colour, ls=":", lw=1)
        bottom.axhspan(-1, 1, color="0.85", label="1 % of final")
        bottom.axvline(SETTLE_LIMIT_US, color="k", ls="--", lw=1, label="limit")
        bottom.set_ylim(-3, 3)
        bottom.set_xlim(0, None)
        top.set_ylabel("FOUT (MHz)")
        bottom.set_ylabel("From final (%)")
        bottom.set_xlabel("Time from EN (us)")
        top.set_title("FOUT period by period from enable, system bench")
        for axis in (top, bottom):
            axis.grid(True, alpha=0.3)
        top.legend(fontsize=8, loc="lower right")
        bottom.legend(fontsize=8, loc="lower left")
        save(figure, path)
    return draw


def loop_curve(run, corners):
    data = {corner: read_loop(run / "spec" / "loop" / corner) for corner in corners}

    def draw(path):
        figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=FIGURE_SIZE, dpi=DPI)
        for corner, (frequency, gain_db, phase_deg) in data.items():
            top.semilogx(frequency, gain_db, color=COLOURS[corner], label=LABELS[corner])
            bottom.semilogx(frequency, phase_deg, color=COLOURS[corner])
        top.axhline(0, color="k", lw=0.8)
        bottom.axhline(-180, color="k", lw=0.8)
        bottom.axhline(-180 + INBAND_CLEARANCE, color="k", ls="--", lw=0.8,
                       label=f"{INBAND_CLEARANCE:.0f} deg from -180")
        lowest = min(float(np.min(phase_deg)) for _, _, phase_deg in data.values())
        highest = max(float(np.max(phase_deg)) for _, _, phase_deg in data.values())

        # a pole in the right half plane lifts the phase past +180 deg
        if highest > 90:
            bottom.axhline(180, color="k", lw=0.8)
        bottom.set_ylim(min(-200, lowest - 10), max(10, highest + 10))
        top.set_ylabel("Loop gain (dB)")
        bottom.set_ylabel("Phase (deg)")
        bottom.set_xlabel("Frequency (Hz)")
        top.set_title("Regulator loop gain, ring stopped, loop bench")
        for axis in (top, bottom):
            axis.grid(True, which="both", alpha=0.3)
        top.legend(title="Process", fontsize=8)
        bottom.legend(fontsize=8, loc="lower left")
        save(figure, path)
    return draw


def mismatch_curve(run, corners):
    frequencies = read_mismatch(run / "spec" / "mc")

    def draw(path):
        mean = float(np.mean(frequencies))
        spread = float(np.std(frequencies, ddof=1)) / mean
        figure, axis = plt.subplots(figsize=FIGURE_SIZE, dpi=DPI)
        axis.hist(frequencies, bins=10, color=COLOURS["tt"], alpha=0.7, edgecolor="k",
                  label=f"{frequencies.size} samples, sigma/mean {100 * spread:.3f} %")
        axis.axvline(mean, color="k", ls="--", label=f"mean {mean:.2f} MHz")
        axis.set_xlabel("Ring frequency (MHz)")
        axis.set_ylabel("Samples")
        axis.set_title("Local mismatch at tt, 27 C, mc bench")
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=8)
        save(figure, path)
    return draw


def model_curve(run, corners):
    data = {}
    for corner in corners:
        data[corner] = [(temperature,) + read_model(
            run / "spec" / "model" / f"{corner}_temp_{temperature}" / "model.json", corner, temperature)
            for temperature in MODEL_TEMPERATURES]

    def draw(path):
        figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=FIGURE_SIZE, dpi=DPI,
                                             gridspec_kw={"height_ratios": [3, 2]})
        for corner, rows in data.items():
            temperatures = [row[0] for row in rows]
            top.plot(temperatures, [row[1] for row in rows], "o-", color=COLOURS[corner])
            top.plot(temperatures, [row[2] for row in rows], "x--", color=COLOURS[corner])
            bottom.plot(temperatures, [row[3] for row in rows], "o-", color=COLOURS[corner])
        for limit in (-MODEL_LIMIT_PCT, MODEL_LIMIT_PCT):
            bottom.axhline(limit, color="k", ls="--", lw=0.8)

        # one key for process by colour and one for the source by line
        handles = [plt.Line2D([], [], color=COLOURS[corner], label=LABELS[corner]) for corner in data]
        handles += [plt.Line2D([], [], color="k", marker="o", label="transistors"),
                    plt.Line2D([], [], color="k", marker="x", ls="--", label="model")]
        low, high = top.get_ylim()
        top.set_ylim(low, high + 0.35 * (high - low))
        largest = max(abs(row[3]) for rows in data.values() for row in rows)
        bottom.set_ylim(-max(1.5 * MODEL_LIMIT_PCT, 1.1 * largest), max(1.5 * MODEL_LIMIT_PCT, 1.1 * largest))
        top.set_ylabel("Frequency (MHz)")
        bottom.set_ylabel("Model error (%)")
        bottom.set_xlabel("Temperature (C)")
        top.set_title("Model against transistors, model bench")
        for axis in (top, bottom):
            axis.grid(True, alpha=0.3)
        top.legend(handles=handles, fontsize=7, ncol=len(handles), loc="upper center")
        save(figure, path)
    return draw


CURVES = {
    "temperature": (temperature_curve, "frequency_temperature.png"),
    "supply":      (supply_curve,      "frequency_supply.png"),
    "settling":    (settling_curve,    "frequency_settling.png"),
    "loop":        (loop_curve,        "loop_gain.png"),
    "mismatch":    (mismatch_curve,    "frequency_mismatch.png"),
    "model":       (model_curve,       "model_frequency.png"),
}


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def names_of(text, known, what):
    names = [name.strip() for name in text.split(",") if name.strip()]
    unknown = [name for name in names if name not in known]
    if unknown or not names:
        raise SystemExit(f"unknown {what} {', '.join(unknown) or text!r}; choose from {', '.join(known)}")
    return names


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=pathlib.Path, default=pathlib.Path("build/signoff/acacia"),
                        help="folder of a sign-off run (its spec/ holds the bench runs)")
    parser.add_argument("--only", default=",".join(CURVES),
                        help=f"curves to draw, with commas: {', '.join(CURVES)}")
    parser.add_argument("--corners", default=",".join(CORNERS),
                        help="corners to draw, with commas")
    parser.add_argument("--out-dir", type=pathlib.Path, default=pathlib.Path(__file__).resolve().parent)
    args = parser.parse_args(argv)
    names = names_of(args.only, CURVES, "curve")
    corners = names_of(args.corners, CORNERS, "corner")

    # every curve's data first, so that a missing one writes nothing
    drawers, failures = {}, []
    for name in names:
        curve, _ = CURVES[name]
        try:
            drawers[name] = curve(args.run, corners)
        except (OSError, ValueError) as error:
            failures.append(f"{name}: {error}")
    if failures:
        raise SystemExit("no curve drawn, data missing or unreadable:\n  " + "\n  ".join(failures))

    args.out_dir.mkdir(parents=True, exist_ok=True)
    for name, draw in drawers.items():
        path = args.out_dir / CURVES[name][1]
        draw(path)
        print(f"{path} ({path.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    main()
