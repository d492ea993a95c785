# ==============================================================================
# system_post.py  Code error, settling and hv stress of the system bench
# ==============================================================================
import argparse
import os
import pathlib
import sys

import numpy as np

BENCHES = pathlib.Path(__file__).resolve().parent
ROOT = BENCHES.parent
sys.path.insert(0, str(BENCHES))
from measure import edges, hvstress, settle  # noqa: E402

HV_CELLS = ("ota", "ldo")
TOP_NODES = ["vdda", "vddd", "0", "vref", "ibias", "en", "fout"]
# periods in each window of the start-up frequency
PEAK_PERIODS = 8
# periods of the final frequency, at the end of the record
FINAL_PERIODS = 64


def hv_devices():
    texts = [(ROOT / "analog" / "acacia_pmon.spice").read_text()]
    texts += [(ROOT / "analog" / f"{cell}.spice").read_text() for cell in HV_CELLS]
    cells = hvstress.read_subcircuits(texts)
    return hvstress.hv_devices(cells, "acacia_pmon", "xdut", TOP_NODES)


def read_summary(path):
    summary = {}
    for line in path.read_text().splitlines():
        name, _, value = line.partition("=")
        if not _:
            raise ValueError(f"{path}: unparsed line {line!r}")
        summary[name.strip()] = float(value)
    for name in ("code", "valid", "enable"):
        if name not in summary:
            raise ValueError(f"{path}: no {name}")
    return summary


def read_stress(path):
    with open(path) as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(names) or data.shape[0] < 2:
        raise ValueError(f"{path}: {len(names)} names for {data.shape} samples")
    return {name.lower().removeprefix("v(").removesuffix(")"): data[:, k]
            for k, name in enumerate(names)}


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    level = float(os.environ["SIGNOFF_VDDD"]) / 2
    summary = read_summary(folder / "counter.txt")
    if summary["valid"] != 1:
        raise SystemExit("VALID did not rise: no code to judge")

    # truth: FOUT rising edges between the window's CLK_REF edges
    time, fout, clock, window = edges.read_wrdata(folder / "edges.txt", 3, single_scale=True)
    clock_edges = edges.crossings(time, clock, level)
    opened = edges.crossings(time, window, level)
    closed = edges.crossings(time, window, level, rising=False)
    if opened.size != 1 or closed.size != 1:
        raise SystemExit(f"window opened {opened.size} and closed {closed.size} times")
    open_edge = clock_edges[clock_edges < opened[0]][-1]
    close_edge = clock_edges[clock_edges < closed[0]][-1]
    truth = edges.count_edges(time, fout, level, open_edge, close_edge)
    print(f"code_truth = {truth}")
    print(f"code_read = {summary['code']:.0f}")
    print(f"code_error_lsb = {abs(summary['code'] - truth):.0f}")

    # settling from EN against the frequency at the end of the record
    stamps, frequencies = settle.period_frequency(time, fout, level)
    inside = (stamps > open_edge) & (stamps <= close_edge)
    print(f"f_window_mhz = {np.mean(frequencies[inside]) / 1e6:.4f}")
    try:
        final, drift = edges.settled_frequency(time, fout, level, FINAL_PERIODS)
    except ValueError as error:
        raise SystemExit(f"no final frequency: {error}")
    print(f"f_final_mhz = {final / 1e6:.4f}")
    print(f"final_drift_pct = {100 * drift:.4f}")
    settled = settle.settling_time(stamps, frequencies, summary["enable"], final)
    print(f"settle_us = {settled * 1e6:.4f}")

    # start-up peaks, from EN to the end of the record
    rising = edges.crossings(time, fout, level)
    rising = rising[rising > summary["enable"]]
    print(f"fout_peak_mhz = {settle.peak_frequency(rising, PEAK_PERIODS) / 1e6:.2f}")
    stress = read_stress(folder / "stress.txt")
    after = stress["time"] >= summary["enable"]
    print(f"vreg_peak_v = {np.max(stress['xdut.vreg'][after]):.4f}")
    print(f"vreg_low_mv = {1e3 * np.min(stress['xdut.vreg'][after]):.2f}")

    # largest terminal voltage of any sg13_hv device
    peak, device, pair = hvstress.worst_stress(hv_devices(), stress)
    print(f"hv stress worst at {device}, v{pair}")
    print(f"hv_stress_v = {peak:.4f}")


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--nodes", action="store_true", help="print the nodes the deck must save")
    if parser.parse_args().nodes:
        print(" ".join(hvstress.nodes_needed(hv_devices())))
    else:
        main()
