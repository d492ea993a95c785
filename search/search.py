#!/usr/bin/env python3
# ==============================================================================
# search.py  Ring search for VZTC, stages, P/N and gate length
# ==============================================================================
import argparse
import csv
import json
import math
import multiprocessing
import os
import pathlib
import shutil
import subprocess
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from measure import edges, ring_search  # noqa: E402

# ------------------------------------------------------------------------------
# Grid and limits
# ------------------------------------------------------------------------------

RATIOS          = [0.5, 1.0, 2.0, 3.0, 4.0, 6.0]
LENGTHS_UM      = [0.13, 0.18, 0.25, 0.35, 0.5, 0.7, 1.0, 1.4, 2.0]
SEARCH_STAGES   = 5
WN_UM           = 0.5
TEMPS_COARSE    = [-40, 0, 27, 85, 125]
TEMPS_FINAL     = [-40, -20, 0, 27, 50, 75, 100, 125]
DEVICE_TEMPS    = [-40, 27, 125]
CORNERS         = ["tt", "ss", "ff"]
STEP_V          = 0.010
VREG_MAX        = 1.32
VDDD            = 1.2
TC_LIMIT        = 800.0
F_LIMIT_MHZ     = 400.0
F_MARGIN        = 0.95
PERIODS_COARSE  = 6
PERIODS_FINAL   = 32
EXTEND_STEPS    = 12
RETRIES         = 2

# one-row layout estimate: contacted pitch plus the gate
PITCH_UM        = 1.5
WIRE_FF_PER_UM  = 0.1

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
SPICEINIT = pathlib.Path(PDK_ROOT) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"


# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

def ring_netlist(stages, ratio, length_um, wn_um=WN_UM):
    """Candidate ring with the ports and stages of analog/ring.spice."""
    wp_um = ratio * wn_um
    wire_ff = stages * (PITCH_UM + length_um) * WIRE_FF_PER_UM
    lines = [
        ".subckt cand_inv a y vdd vss",
        f"xp y a vdd vdd sg13_lv_pmos w={wp_um:.4g}u l={length_um:.4g}u",
        f"xn y a vss vss sg13_lv_nmos w={wn_um:.4g}u l={length_um:.4g}u",
        ".ends",
        ".subckt cand_nand a b y vdd vss",
        f"xpa y a vdd vdd sg13_lv_pmos w={wp_um:.4g}u l={length_um:.4g}u",
        f"xpb y b vdd vdd sg13_lv_pmos w={wp_um:.4g}u l={length_um:.4g}u",
        f"xna y a mid vss sg13_lv_nmos w={2 * wn_um:.4g}u l={length_um:.4g}u",
        f"xnb mid b vss vss sg13_lv_nmos w={2 * wn_um:.4g}u l={length_um:.4g}u",
        ".ends",
        ".subckt cand vreg en out vss",
        f"x0 n{stages - 1} en n0 vreg vss cand_nand",
    ]
    lines += [f"x{k} n{k - 1} n{k} vreg vss cand_inv" for k in range(1, stages)]
    lines += [
        f"xbuf n{stages - 1} out vreg vss cand_inv",
        f"xwire n{stages - 1} vss cparasitic c={wire_ff:.3g}f",
        ".ends",
    ]
    return "\n".join(lines)


def ring_deck(netlist, corner, points, title="ring search point"):
    """Deck that runs one transient for each (index, vreg, temp, tstep, tstop)."""
    control = ["set num_threads=1", "set rndseed=1"]
    for index, vreg, temp, tstep, tstop in points:
        control += [
            f"alter vreg dc={vreg:.4f}",
            f"option temp={temp}",
            f"tran {tstep:.4g} {tstop:.4g}",
            f"wrdata p{index}.txt v(out) i(vreg)",
            "destroy all",
        ]
    first = points[0][1]
    return "\n".join([
        f"* {title}",
        f".lib cornerMOSlv.lib mos_{corner}",
        ".lib cornerCAP.lib cap_typ",
        netlist,
        f"vreg vdd 0 {first:.4f}",
        f"ven en 0 pwl(0 0 100p 0 150p {VDDD})",
        "xring vdd en out 0 cand",
        "* next stage: level shifter input inverter",
        "xlp lsb out vdd vdd sg13_lv_pmos w=1.0u l=0.13u",
        "xln lsb out 0 0 sg13_lv_nmos w=0.5u l=0.13u",
        ".option method=gear reltol=1e-4",
        ".save v(out) i(vreg)",
        ".control",
        *control,
        ".endc",
        ".end",
        "",
    ])


def device_deck(corner, length_um):
    control = ["set num_threads=1"]
    for temp in DEVICE_TEMPS:
        tag = f"{temp}".replace("-", "m")
        control += [
            f"option temp={temp}",
            "dc vn 0.2 1.6 0.005",
            f"wrdata n{tag}.txt i(vn)",
            "dc vp 0.2 1.6 0.005",
            f"wrdata p{tag}.txt i(vp)",
        ]
    return "\n".join([
        "* device ZTC point",
        f".lib cornerMOSlv.lib mos_{corner}",
        "vn dn 0 1",
        f"xn dn dn 0 0 sg13_lv_nmos w=1u l={length_um}u",
        "vp 0 dp 1",
        f"xp dp dp 0 0 sg13_lv_pmos w=1u l={length_um}u",
        ".control",
        *control,
        ".endc",
        ".end",
        "",
    ])


# ------------------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------------------

def folder(scratch):
    path = pathlib.Path(scratch) / f"w{os.getpid()}"
    if not path.exists():
        path.mkdir(parents=True)
        shutil.copy(SPICEINIT, path / ".spiceinit")
    return path


def ngspice(deck, where):
    for old in where.glob("*.txt"):
        old.unlink()
    (where / "deck.sp").write_text(deck)
    environment = dict(os.environ, PDK_ROOT=PDK_ROOT, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=where, env=environment,
                            capture_output=True, text=True)
    (where / "deck.log").write_text(result.stdout + result.stderr)
    return result.returncode


# ------------------------------------------------------------------------------
# Stage one: device ZTC points
# ------------------------------------------------------------------------------

def device_ztc(task):
    corner, length_um, scratch = task
    where = folder(scratch)
    ngspice(device_deck(corner, length_um), where)
    points = {}
    for device in ("n", "p"):
        cold = edges.read_wrdata(where / f"{device}m40.txt", 1)
        hot = edges.read_wrdata(where / f"{device}125.txt", 1)
        found = ring_search.ztc_voltage(cold[0], np.abs(cold[1]), np.abs(hot[1]))
        points[device] = found[0] if found else float("nan")
    return corner, length_um, points["n"], points["p"]


# ------------------------------------------------------------------------------
# Stage two: ring points
# ------------------------------------------------------------------------------

def measure_point(path, vreg, periods):
    time_s, out, current = edges.read_wrdata(path, 2)
    rising = edges.crossings(time_s, out, vreg / 2)
    # two periods of start-up are dropped before the counted ones
    if rising.size < periods + 3:
        raise ValueError(f"{rising.size} rising edges")
    start, stop = rising[-1 - periods], rising[-1]
    frequency = edges.frequency(time_s, out, vreg / 2, periods=periods)
    ring_current = -ring_search.mean_over(time_s, current, start, stop)
    return frequency, ring_current, 1.0 / frequency


def run_points(netlist, corner, requests, periods, where):
    """Simulate (vreg, temp, period guess) requests, retrying by count.

    Returns {(vreg, temp): (frequency, current)} and the failed requests.
    """
    results, pending = {}, list(requests)
    for attempt in range(RETRIES + 1):
        if not pending:
            break
        points = []
        for index, (vreg, temp, guess) in enumerate(pending):
            tstop = 150e-12 + guess * (periods + 4)
            points.append((index, vreg, temp, guess / 40, tstop))
        ngspice(ring_deck(netlist, corner, points), where)
        retry = []
        for index, (vreg, temp, guess) in enumerate(pending):
            path = where / f"p{index}.txt"
            try:
                frequency, current, period = measure_point(path, vreg, periods)
                results[(round(vreg, 4), temp)] = (frequency, current)
            except (ValueError, OSError):
                retry.append((vreg, temp, guess * 3))
        pending = retry
    return results, [(v, t) for v, t, _ in pending]


def pilot_period(netlist, corner, vreg, where):
    """Period at 27 C found by lengthening one run by count."""
    guess = 1e-9
    for _ in range(6):
        results, _ = run_points(netlist, corner, [(vreg, 27, guess)], 4, where)
        if (round(vreg, 4), 27) in results:
            return 1.0 / results[(round(vreg, 4), 27)][0]
        guess *= 8
    return None


def period_guess(reference_period, reference_vreg, vreg):
    # steep below the reference, shallow above, so that runs err long
    exponent = 4.0 if vreg < reference_vreg else 1.0
    return reference_period * (reference_vreg / vreg) ** exponent * 1.15


def fast_point(task):
    """Frequency at ff, VZTC and one temperature for a stage count; 0 if lost."""
    stages, ratio, length_um, vztc, temp, f27_search_mhz, scratch = task
    guess = stages / (SEARCH_STAGES * f27_search_mhz * 1e6)
    netlist = ring_netlist(stages, ratio, length_um)
    found, _ = run_points(netlist, "ff", [(vztc, temp, guess)], PERIODS_COARSE, folder(scratch))
    return found.get((round(vztc, 4), temp), (0.0, 0.0))[0]


def box_tc(frequencies, temps):
    return edges.box_tc_ppm(temps, [frequencies[t] for t in temps])


def sweep(netlist, supplies, temps, periods, period, centre, table, failed, where):
    """Fill table at tt for every supply and temperature; box TC by supply."""
    wanted = [(v, t, period_guess(period, centre, v)) for v in supplies for t in temps
              if (round(v, 4), t) not in table]
    if wanted:
        found, lost = run_points(netlist, "tt", wanted, periods, where)
        table.update(found)
        failed += lost
    tc_by_v = {}
    for v in supplies:
        keys = [(round(v, 4), t) for t in temps]
        if all(k in table for k in keys):
            tc_by_v[v] = box_tc({t: table[(round(v, 4), t)][0] for t in temps}, temps)
    return tc_by_v


def evaluate(task):
    """One candidate: VZTC at tt, then ss and ff at that supply."""
    stages, ratio, length_um, window, temps, periods, scratch, label = task
    where = folder(scratch)
    netlist = ring_netlist(stages, ratio, length_um)
    row = {"stage": label, "stages": stages, "ratio": ratio, "length_um": length_um,
           "wn_um": WN_UM, "wp_um": ratio * WN_UM, "temps": len(temps), "status": "ok", "note": ""}
    low, high = window
    started = time.time()

    period = pilot_period(netlist, "tt", 0.5 * (low + high), where)
    if period is None:
        row.update(status="failed", note="ring did not oscillate at tt, 27 C")
        return row
    centre = 0.5 * (low + high)

    # tt sweep on a 20 mV grid, widened while the least TC sits at an edge,
    # then the 10 mV neighbours of the least TC
    supplies = list(np.round(np.arange(low, high + STEP_V, 2 * STEP_V), 4))
    table, failed = {}, []
    for extensions in range(EXTEND_STEPS + 1):
        tc_by_v = sweep(netlist, supplies, temps, periods, period, centre, table, failed, where)
        if not tc_by_v:
            row.update(status="failed", note="no supply completed at tt")
            return row
        best_v = min(tc_by_v, key=tc_by_v.get)
        if best_v == min(supplies) and best_v - 2 * STEP_V > 0.2:
            supplies = [round(best_v - 2 * STEP_V, 4)] + supplies
        elif best_v == max(supplies) and best_v + 2 * STEP_V <= VREG_MAX + 1e-9:
            supplies = supplies + [round(best_v + 2 * STEP_V, 4)]
        else:
            break
    fine = [round(best_v - STEP_V, 4), round(best_v + STEP_V, 4)]
    supplies = sorted(set(supplies) | {v for v in fine if v <= VREG_MAX + 1e-9})
    tc_by_v = sweep(netlist, supplies, temps, periods, period, centre, table, failed, where)
    best_v = min(tc_by_v, key=tc_by_v.get)
    vztc = best_v
    row["vztc"] = vztc
    row["sweep"] = f"{min(supplies):.2f}-{max(supplies):.2f}"
    row["tc_tt"] = tc_by_v[vztc]
    tt = {t: table[(round(vztc, 4), t)] for t in temps}

    # supply sensitivity at 27 C
    neighbours = [(round(vztc - STEP_V, 4), 27), (round(vztc + STEP_V, 4), 27)]
    if all(key in table for key in neighbours):
        row["sensitivity"] = ring_search.supply_sensitivity(
            neighbours[0][0], table[neighbours[0]][0], neighbours[1][0], table[neighbours[1]][0])
    else:
        missing, _ = run_points(netlist, "tt", [(v, t, period) for v, t in neighbours], periods, where)
        if len(missing) == 2:
            row["sensitivity"] = ring_search.supply_sensitivity(
                neighbours[0][0], missing[neighbours[0]][0], neighbours[1][0], missing[neighbours[1]][0])

    # ss and ff at the typical VZTC
    corners = {"tt": tt}
    for corner, scale in (("ss", 2.0), ("ff", 1.0)):
        found, lost = run_points(netlist, corner, [(vztc, t, 1.0 / tt[t][0] * scale) for t in temps],
                                 periods, where)
        if lost:
            row.update(status="failed", note=f"{corner} lost {len(lost)} temperatures")
            return row
        corners[corner] = {t: found[(round(vztc, 4), t)] for t in temps}

    for corner, data in corners.items():
        frequencies = {t: data[t][0] for t in temps}
        row[f"f27_{corner}_mhz"] = frequencies[27] / 1e6
        row[f"fmax_{corner}_mhz"] = max(frequencies.values()) / 1e6
        row[f"span_{corner}_mhz"] = (max(frequencies.values()) - min(frequencies.values())) / 1e6
        row[f"tc_{corner}"] = box_tc(frequencies, temps)
    row["current_ua"] = corners["tt"][27][1] * 1e6
    row["current"] = row["current_ua"]
    row["discrimination"] = ring_search.discrimination(
        row["f27_ff_mhz"], row["f27_ss_mhz"], [row[f"span_{c}_mhz"] for c in CORNERS])
    if failed:
        row["note"] = f"{len(failed)} tt points lost"
    row["seconds"] = time.time() - started
    return row


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

COLUMNS = ["stage", "stages", "ratio", "length_um", "wn_um", "wp_um", "temps", "sweep", "vztc",
           "f27_tt_mhz", "f27_ss_mhz", "f27_ff_mhz", "fmax_ff_mhz", "span_tt_mhz", "span_ss_mhz",
           "span_ff_mhz", "current_ua", "sensitivity", "tc_tt", "tc_ss", "tc_ff", "discrimination",
           "stages_for_limit", "status", "note", "seconds"]


def write_csv(path, rows, command, origin):
    with open(path, "w", newline="") as handle:
        handle.write(f"# generated by: {command}\n")
        if origin != command:
            handle.write(f"# device and coarse rows generated by: {origin}\n")
        writer = csv.DictWriter(handle, fieldnames=COLUMNS, extrasaction="ignore")
        writer.writeheader()
        for row in rows:
            writer.writerow({k: (f"{v:.5g}" if isinstance(v, float) else v) for k, v in row.items()})


TICKS_UM = (0.13, 0.18, 0.25, 0.5, 1, 2)


def read_csv(path):
    """Rows of a results file, numbers as floats, for a new plot."""
    with open(path) as handle:
        lines = [line for line in handle if not line.startswith("#")]
    rows = []
    for row in csv.DictReader(lines):
        for key, value in row.items():
            try:
                row[key] = float(value)
            except (TypeError, ValueError):
                pass
        rows.append(row)
    return rows


def plot(path, rows, chosen):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    coarse = [r for r in rows if r["stage"] == "coarse" and r["status"] == "ok"]
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=80)
    for corner, colour in zip(CORNERS, ("k", "b", "r")):
        lengths = sorted({r["length_um"] for r in coarse})
        worst = [min(r[f"tc_{corner}"] for r in coarse if r["length_um"] == L
                     and r["ratio"] == chosen["ratio"]) if any(
                     r["length_um"] == L and r["ratio"] == chosen["ratio"] for r in coarse)
                 else np.nan for L in lengths]
        left.semilogx(lengths, worst, "o-", color=colour, label=corner)
    left.axhline(TC_LIMIT, color="grey", ls="--")
    left.plot([chosen["length_um"]], [max(chosen[f"tc_{c}"] for c in CORNERS)], "*", ms=14, color="g")
    left.set_xlabel(f"L (um), P/N = {chosen['ratio']:g}")
    left.set_ylabel("box TC (ppm/C)")
    left.set_ylim(0, 3000)
    left.legend(fontsize=8)
    for ratio in sorted({r["ratio"] for r in coarse}):
        subset = sorted((r for r in coarse if r["ratio"] == ratio), key=lambda r: r["length_um"])
        right.semilogx([r["length_um"] for r in subset], [r["discrimination"] for r in subset],
                       ".-", label=f"P/N {ratio:g}")
    right.axhline(3, color="grey", ls="--")
    right.plot([chosen["length_um"]], [chosen["discrimination"]], "*", ms=14, color="g")
    right.set_xlabel("L (um)")
    right.set_ylabel("discrimination")
    right.legend(fontsize=6, ncol=2)
    for axis in (left, right):
        axis.set_xticks(TICKS_UM, [f"{tick:g}" for tick in TICKS_UM])
        axis.minorticks_off()
    figure.tight_layout()
    figure.savefig(path)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--scratch", default=str(ROOT / "build" / "search"))
    parser.add_argument("--out", default=str(ROOT / "search"))
    parser.add_argument("--ratios", type=float, nargs="+", default=RATIOS)
    parser.add_argument("--lengths", type=float, nargs="+", default=LENGTHS_UM)
    parser.add_argument("--resume", action="store_true",
                        help="take stage one and the coarse grid from the scratch folder")
    parser.add_argument("--plot-only", action="store_true",
                        help="redraw results.png from results.csv and simulate nothing")
    arguments = parser.parse_args()
    if arguments.plot_only:
        out = pathlib.Path(arguments.out)
        rows = read_csv(out / "results.csv")
        final = [r for r in rows if r["stage"] == "final" and r["status"] == "ok"]
        if not final:
            raise SystemExit("results.csv holds no final row that ran")
        plot(out / "results.png", [r for r in rows if r["stage"] in ("coarse", "fine")], final[-1])
        return
    command = "python3 search/search.py " + " ".join(sys.argv[1:])
    started = time.time()
    scratch = pathlib.Path(arguments.scratch)
    scratch.mkdir(parents=True, exist_ok=True)
    pool = multiprocessing.Pool(arguments.jobs)

    lengths, ratios = arguments.lengths, arguments.ratios
    if arguments.resume:
        with open(scratch / "coarse.json") as handle:
            saved = json.load(handle)
        rows, coarse = saved["devices"], saved["coarse"]
        origin = saved.get("command", "unrecorded")
        for row in coarse:
            row.setdefault("current", row.get("current_ua"))
    else:
        rows = device_stage(pool, lengths, scratch)
        coarse = grid_stage(pool, rows, lengths, ratios, scratch, "coarse")
        with open(scratch / "coarse.json", "w") as handle:
            json.dump({"devices": rows, "coarse": coarse, "command": command}, handle, default=float)
        origin = command

    # fine grid halfway to the coarse neighbours of the best point
    best, _ = ring_search.choose(coarse, TC_LIMIT)
    fine_ratios = neighbours(sorted(ratios), best["ratio"])
    fine_lengths = neighbours(sorted(lengths), best["length_um"])
    done = {(r["ratio"], r["length_um"]) for r in coarse}
    fine = grid_stage(pool, rows, fine_lengths, fine_ratios, scratch, "fine", done)
    searched = coarse + fine
    rows = rows + searched

    # stage count checked at ff, since the NAND weighs more at five stages
    best, met = ring_search.choose(searched, TC_LIMIT)
    stages = best["stages_for_limit"]
    while stages < 23:
        tasks = [(stages, best["ratio"], best["length_um"], best["vztc"], t, best["f27_ff_mhz"],
                  str(scratch)) for t in TEMPS_COARSE]
        frequencies = pool.map(fast_point, tasks)
        fastest = max(frequencies)
        print(f"check N={stages} ff fmax {fastest / 1e6:.1f} MHz", flush=True)
        # a lost temperature counts as too fast
        if min(frequencies) > 0 and fastest <= F_LIMIT_MHZ * 1e6 * F_MARGIN:
            break
        stages += 2

    # final check at the chosen stage count
    final = None
    for _ in range(3):
        vztc = best["vztc"]
        window = (round(vztc - 2 * STEP_V, 4), round(vztc + 2 * STEP_V, 4))
        final = evaluate((stages, best["ratio"], best["length_um"], window, TEMPS_FINAL,
                          PERIODS_FINAL, str(scratch), "final"))
        final["stages_for_limit"] = stages
        print(summary(final), flush=True)
        if final["status"] != "ok" or final["fmax_ff_mhz"] <= F_LIMIT_MHZ or stages >= 23:
            break
        stages += 2
    rows.append(final)
    pool.close()

    elapsed = time.time() - started
    met_final = final["status"] == "ok" and max(final[f"tc_{c}"] for c in CORNERS) <= TC_LIMIT
    verdict = (f"chosen N={final['stages']} P/N={final['ratio']:g} L={final['length_um']:g} um "
               f"VZTC={final.get('vztc', float('nan')):.3f} V; TC at every corner "
               f"{'meets' if met_final else 'MISSES'} {TC_LIMIT:.0f} ppm/C; "
               f"ff fmax {final.get('fmax_ff_mhz', float('nan')):.1f} MHz; "
               f"{arguments.jobs} workers, {elapsed / 60:.1f} min")
    rows.append({"stage": "verdict", "status": "met" if met_final else "unmet", "note": verdict})
    print(verdict, flush=True)
    out = pathlib.Path(arguments.out)
    write_csv(out / "results.csv", rows, command, origin)
    plot(out / "results.png", searched, final if final["status"] == "ok" else best)


def neighbours(grid, value):
    """The value and the points halfway to its neighbours on a grid."""
    index = grid.index(value)
    points = [value]
    if index > 0:
        points.append(round(0.5 * (grid[index - 1] + value), 4))
    if index < len(grid) - 1:
        points.append(round(0.5 * (grid[index + 1] + value), 4))
    return sorted(points)


def device_stage(pool, lengths, scratch):
    rows = []
    tasks = [(c, L, str(scratch)) for c in CORNERS for L in lengths]
    for corner, length_um, vn, vp in pool.imap(device_ztc, tasks):
        rows.append({"stage": "device", "corner": corner, "length_um": length_um, "ztc_n": vn,
                     "ztc_p": vp, "status": "ok",
                     "note": f"{corner} ZTC NMOS {vn:.3f} V PMOS {vp:.3f} V"})
        print(f"device {corner} L={length_um} um  NMOS {vn:.3f} V  PMOS {vp:.3f} V", flush=True)
    return rows


def grid_stage(pool, devices, lengths, ratios, scratch, label, done=()):
    tasks = []
    for length_um in lengths:
        vn, vp = device_point(devices, length_um, pool, scratch)
        window = (math.floor(min(vn, vp) / STEP_V) * STEP_V, math.ceil(max(vn, vp) / STEP_V) * STEP_V)
        for ratio in ratios:
            if (ratio, length_um) not in done:
                tasks.append((SEARCH_STAGES, ratio, length_um, window, TEMPS_COARSE,
                              PERIODS_COARSE, str(scratch), label))
    rows = []
    for row in pool.imap_unordered(evaluate, tasks):
        mark_usable(row)
        rows.append(row)
        print(summary(row), flush=True)
    rows.sort(key=lambda r: (r["length_um"], r["ratio"]))
    return rows


def device_point(devices, length_um, pool, scratch):
    for row in devices:
        if row.get("corner") == "tt" and row["length_um"] == length_um:
            return row["ztc_n"], row["ztc_p"]
    devices += device_stage(pool, [length_um], scratch)
    return device_point(devices, length_um, pool, scratch)


def mark_usable(row):
    row["usable"] = False
    if row["status"] != "ok":
        return
    if row["vztc"] > VREG_MAX:
        row["note"] = (row["note"] + " VZTC above 1.32 V").strip()
        return
    fastest = max(row["fmax_ff_mhz"], row["fmax_tt_mhz"], row["fmax_ss_mhz"]) * 1e6
    # five stages at least, so that the NAND weighs no more than in the TC search
    stages = ring_search.stages_for(fastest, row["stages"], F_LIMIT_MHZ * 1e6 * F_MARGIN,
                                    lowest=SEARCH_STAGES)
    row["stages_for_limit"] = stages if stages else ""
    if stages is None:
        row["note"] = (row["note"] + " over 400 MHz at 23 stages").strip()
        return
    row["usable"] = True


def summary(row):
    if row["status"] != "ok":
        return f"{row['stage']} N={row['stages']} r={row['ratio']} L={row['length_um']}: {row['note']}"
    return (f"{row['stage']} N={row['stages']} r={row['ratio']} L={row['length_um']} "
            f"VZTC={row['vztc']:.3f} f27={row['f27_tt_mhz']:.1f} MHz I={row['current_ua']:.1f} uA "
            f"TC tt/ss/ff={row['tc_tt']:.0f}/{row['tc_ss']:.0f}/{row['tc_ff']:.0f} "
            f"D={row['discrimination']:.2f} S={row.get('sensitivity', float('nan')):.2f} "
            f"({row['seconds']:.0f} s)")


if __name__ == "__main__":
    main()
