#!/usr/bin/env python3
# ==============================================================================
# fit.py  Model table over every corner, and the code-to-process conversion
# ==============================================================================
"""Fit the model over the three corners and write model/fitted.csv.

Runs the model bench at every corner and temperature of its row through
`signoff sim` (or reads a finished run with --run), takes the mismatch
shares and the supply change from the mc and vc benches of a finished
`signoff run`, and writes the fitted table with the command and runs that
made it.
"""
import argparse
import csv
import datetime
import json
import math
import pathlib
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from model import acacia_model as model  # noqa: E402

CORNERS = {"ss_cold": -1.0, "tt": 0.0, "ff_hot": 1.0}
TEMPERATURES = (-40.0, 27.0, 125.0)
WIDTH = 14
CLOCK_HZ = 50e6
CLOCK_PPM = 50.0


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def read_points(run):
    points = {}
    for corner in CORNERS:
        for temperature in TEMPERATURES:
            path = run / "spec" / "model" / f"{corner}_temp_{temperature:g}" / "model.json"
            if not path.is_file():
                raise SystemExit(f"fit: missing {path}")
            points[corner, temperature] = json.loads(path.read_text())
    return points


def read_measured(run):
    """Mismatch shares of the mc bench and the worst supply change of the vc
    bench, from a finished run's values.csv."""
    path = run / "spec" / "values.csv"
    if not path.is_file():
        raise SystemExit(f"fit: missing {path}")
    values = {}
    with open(path) as table:
        for row in csv.DictReader(table):
            values.setdefault(row["row"], []).append(float(row["value"]))
    needed = ("mismatch", "offset_sigma", "mismatch_divider", "mismatch_ring", "supply")
    missing = [name for name in needed if name not in values]
    if missing:
        raise SystemExit(f"fit: {path} has no {', '.join(missing)}")
    return {name: max(found) for name, found in values.items()}


# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------

def fit(points, measured):
    rows = []

    def add(name, value, unit, about):
        rows.append((name, value, unit, about))

    # temperature terms and box TC from the model at each corner
    f27 = {}
    spans = {}
    for corner in CORNERS:
        frequencies = [1e6 * points[corner, t]["f_model_mhz"] for t in TEMPERATURES]
        terms = model.fit_temperature(TEMPERATURES, frequencies)
        f27[corner] = terms["f27_hz"]
        spans[corner] = max(frequencies) - min(frequencies)
        tt27 = points[corner, 27.0]
        add(f"{corner}.f27", terms["f27_hz"] / 1e6, "MHz", "model frequency at 27 C")
        add(f"{corner}.a1", 1e6 * terms["a1_per_c"], "ppm/C", "linear temperature term")
        add(f"{corner}.a2", 1e6 * terms["a2_per_c2"], "ppm/C2", "quadratic temperature term")
        add(f"{corner}.span", spans[corner] / 1e6, "MHz", "frequency span over -40, 27 and 125 C")
        add(f"{corner}.sensitivity", tt27["sensitivity"], "", "S = dln f / dln VREG at 27 C")
        add(f"{corner}.vreg", tt27["vreg_model_mv"], "mV", "VREG at 27 C")
        add(f"{corner}.supply_change", max(points[corner, t]["supply_change_pct"] for t in TEMPERATURES),
            "%", "frequency change over VDDA 2.7 to 3.6 V, worst temperature")
        add(f"{corner}.model_error", max(points[corner, t]["error_pct"] for t in TEMPERATURES),
            "%", "worst |f_model / f_spice - 1| over the three temperatures")

    # process gain and offset
    process = model.fit_process([CORNERS[c] for c in CORNERS], [f27[c] for c in CORNERS])
    add("process.offset", process["offset_hz"] / 1e6, "MHz", "f27 at p = 0")
    add("process.gain", process["gain_hz"] / 1e6, "MHz", "f27 per unit of p (ss at -1, ff at +1)")
    add("process.tt_position", model.process_position(process, f27["tt"]), "", "p of tt from the fit")

    # error budget of the code-to-process conversion, in units of p
    tt27 = points["tt", 27.0]
    frequency = f27["tt"]
    gain = abs(process["gain_hz"])
    value = model.code(frequency, WIDTH, CLOCK_HZ)
    sigma = measured["mismatch"]
    # The vc bench's change on transistors is larger than the model's DC line
    # regulation, so the budget takes the larger.
    supply = max(measured["supply"],
                 max(points[c, t]["supply_change_pct"] for c in CORNERS for t in TEMPERATURES))
    budget = {
        "temperature": max(spans.values()) / 2 / gain,
        "supply": supply / 100 * frequency / 2 / gain,
        "mismatch_3sigma": 3 * sigma * frequency / gain,
        "quantization": 1.0 / value * frequency / gain,
        "clock_ref": CLOCK_PPM * 1e-6 * frequency / gain,
        "noise_estimate": 3 * math.hypot(tt27["ring_code_noise_lsb"], tt27["rail_code_noise_lsb"])
        / value * frequency / gain,
        "model": max(points[c, t]["error_pct"] for c in CORNERS for t in TEMPERATURES)
        / 100 * frequency / gain,
    }
    add("mismatch.sigma", 100 * sigma, "%", "sigma/mean of f, mc bench")
    shares = model.mismatch_sigma(tt27["sensitivity"], 1e-3 * measured["offset_sigma"],
                                  1e-3 * tt27["vreg_model_mv"],
                                  measured["mismatch_divider"] / 100 / tt27["sensitivity"],
                                  measured["mismatch_ring"])
    add("mismatch.from_shares", 100 * shares, "%", "root sum of the three shares, with the model's S")
    add("mismatch.offset_sigma", measured["offset_sigma"], "mV", "regulator offset sigma, mc bench")
    add("mismatch.divider_share", measured["mismatch_divider"], "%", "divider share, mc bench")
    add("mismatch.ring_share", 100 * measured["mismatch_ring"], "%", "ring share, mc bench")
    add("supply.change", measured["supply"], "%", "worst frequency change over VDDA, vc bench")
    add("counter.code_tt", value, "LSB", f"CODE at tt, 27 C, W = {WIDTH}, CLK_REF {CLOCK_HZ / 1e6:g} MHz")
    add("counter.lsb", 1e6 / value, "ppm", "one LSB at tt, 27 C")
    add("noise.period_jitter", tt27["period_jitter_ps"], "ps", "estimate from .noise, tt, 27 C")
    add("noise.ring_code", tt27["ring_code_noise_lsb"], "LSB", "estimate from .noise, tt, 27 C")
    add("noise.rail_code", tt27["rail_code_noise_lsb"], "LSB", "estimate from .noise, tt, 27 C")
    for term, size in budget.items():
        add(f"budget.{term}", size, "p", "error of p from this term")
    add("budget.total", sum(budget.values()), "p", "sum of the terms, worst case")
    return rows


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def write(rows, path, header):
    with open(path, "w", newline="") as table:
        for line in header:
            table.write(f"# {line}\n")
        writer = csv.writer(table, lineterminator="\n")
        writer.writerow(("name", "value", "unit", "about"))
        for name, value, unit, about in rows:
            writer.writerow((name, f"{value:.6g}", unit, about))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=pathlib.Path, help="read this model run instead of simulating")
    parser.add_argument("--out", type=pathlib.Path, default=pathlib.Path("build/fit"))
    parser.add_argument("--measured-run", type=pathlib.Path, default=pathlib.Path("build/signoff/acacia"),
                        help="finished signoff run whose mc and vc figures the budget takes")
    parser.add_argument("--table", type=pathlib.Path,
                        default=pathlib.Path(__file__).with_name("fitted.csv"))
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--name", help="words that name the runs read, for the table's header")
    args = parser.parse_args()

    run = args.run
    command = ["signoff", "sim", "signoff/acacia.toml", "model", "-j", str(args.jobs), "--out", str(args.out)]
    if run is None:
        subprocess.run(command, check=True)
        run = args.out
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                            text=True).stdout.strip() or "unknown"
    rows = fit(read_points(run), read_measured(args.measured_run))
    write(rows, args.table, [
        "Generated by model/fit.py (make fit); do not edit.",
        f"Model runs: {' '.join(command) if args.run is None else f'read from {args.name or run}'},"
        f" fitted on commit {commit}, {datetime.date.today().isoformat()}.",
        f"Mismatch shares and supply change: mc and vc benches of {args.name or args.measured_run}.",
        "Noise figures are estimates from .noise; ngspice has no periodic noise analysis.",
    ])


if __name__ == "__main__":
    main()
