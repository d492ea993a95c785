#!/usr/bin/env python3
# ==============================================================================
# pm_post.py  Phase margin with the ring oscillating, and the worse of two
# ==============================================================================
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from measure import edges, runlog, settle  # noqa: E402
from measure.loopgain import (check_tone_plan, loop_gain, phase_margin,  # noqa: E402
                              spur_ratio_db)

# tone multiples of the base in pm.sp
HARMONICS = (2, 5, 11)
# lines read for spurs, up to this multiple of the base
HIGHEST_LINE = 13
# least ratio of the smallest tone on VREG to any other line
MINIMUM_SPUR_RATIO_DB = 20.0
# ring start in pm.sp
RING_START = 20e-9
# periods of the base in the analysis window
WINDOW_PERIODS = 2


def ring_start(folder: pathlib.Path) -> None:
    time, vreg, ring = edges.read_wrdata(folder / "pm_start.dat", 2)
    level = 0.5 * float(np.mean(vreg[time > RING_START]))
    overshoot = settle.start_overshoot(time, vreg, ring, level, RING_START)
    print(f"start_overshoot_pct = {overshoot:.2f}")


def measure(folder: pathlib.Path) -> None:
    ring_start(folder)
    log = (folder / "run.log").read_text()
    stopped = runlog.value(log, "pm_stopped_deg")
    base = 1e3 * runlog.value(log, "tone_base_khz")
    start = 1e-6 * runlog.value(log, "window_start_us")
    window = (start, start + WINDOW_PERIODS / base)
    if abs(window[1] - 1e-6 * runlog.value(log, "window_stop_us")) > 1e-9:
        raise ValueError("window in the run log is not two periods of the base")
    tones = [multiple * base for multiple in HARMONICS]
    check_tone_plan(tones, window)

    time, v_x, v_y, ring = edges.read_wrdata(folder / "pm_tones.dat", 3)

    # the ring must run through the whole window
    inside = (time >= window[0]) & (time <= window[1])
    level = 0.5 * float(np.mean(v_y[inside]))
    rising = edges.crossings(time, ring, level)
    rising = rising[(rising > window[0]) & (rising <= window[1])]
    if rising.size < 65:
        raise ValueError(f"the ring made {rising.size} rising edges in the window")
    period = float(np.median(np.diff(rising)))
    gaps = np.diff(np.concatenate([[window[0]], rising, [window[1]]]))
    if np.max(gaps) > 10 * period:
        raise ValueError("the ring stalled inside the window")
    ring_hz = (rising.size - 1) / (rising[-1] - rising[0])

    measured = loop_gain(time, v_x, v_y, tones, window)
    spurs = spur_ratio_db(time, v_y, tones, window, base, HIGHEST_LINE)
    for multiple, tone in zip(HARMONICS, measured):
        print(f"loop_{multiple}x_db = {20 * np.log10(tone.magnitude):.2f}")
        print(f"loop_{multiple}x_deg = {tone.phase_deg:.2f}")
    print(f"ring_mhz = {ring_hz / 1e6:.2f}")
    print(f"spur_ratio_db = {spurs:.1f}")
    if spurs < MINIMUM_SPUR_RATIO_DB:
        raise ValueError(f"tones stand only {spurs:.1f} dB above the other lines")

    crossing, oscillating = phase_margin(measured)
    print(f"ugf_ring_mhz = {crossing / 1e6:.3f}")
    print(f"pm_ring_deg = {oscillating:.2f}")
    print(f"pm_deg = {min(stopped, oscillating):.2f}")


def main() -> None:
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        measure(folder)
    except (OSError, ValueError) as error:
        raise SystemExit(f"pm_post: {error}")


if __name__ == "__main__":
    main()
