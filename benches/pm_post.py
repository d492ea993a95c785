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
from measure.loopgain import (check_tone_plan, combine, current_loop_gain,  # noqa: E402
                              loop_gain, phase_margin, spur_ratio_db)

# tone multiples of the base in pm.sp, 1.25 times apart
HARMONICS = (4, 5)
# lines read for spurs, up to this multiple of the base
HIGHEST_LINE = 13
# least ratio of the smaller tone on VREG to any other line
MINIMUM_SPUR_RATIO_DB = 20.0
# ring start in pm.sp
RING_START = 20e-9
# least ring periods in each window
MINIMUM_PERIODS = 32


def ring_start(folder: pathlib.Path) -> None:
    time, vreg, ring = edges.read_wrdata(folder / "pm_start.dat", 2)
    level = 0.5 * float(np.mean(vreg[time > RING_START]))
    overshoot = settle.start_overshoot(time, vreg, ring, level, RING_START)
    print(f"start_overshoot_pct = {overshoot:.2f}")


def check_ring(time, vreg, ring, window) -> float:
    """Ring frequency in the window, which the ring must run through."""
    inside = (time >= window[0]) & (time <= window[1])
    level = 0.5 * float(np.mean(vreg[inside]))
    rising = edges.crossings(time, ring, level)
    rising = rising[(rising > window[0]) & (rising <= window[1])]
    if rising.size < MINIMUM_PERIODS + 1:
        raise ValueError(f"the ring made {rising.size} rising edges in a window")
    period = float(np.median(np.diff(rising)))
    gaps = np.diff(np.concatenate([[window[0]], rising, [window[1]]]))
    if np.max(gaps) > 10 * period:
        raise ValueError("the ring stalled inside a window")
    return (rising.size - 1) / (rising[-1] - rising[0])


def injected_current(time, tones, amplitude, phased, start):
    """The current tones as loop.spice defines them, phased from PHASED and zero before START."""
    phase = 2 * np.pi * np.outer(time - phased, tones)
    return np.where(time >= start, amplitude * np.sin(phase).sum(axis=1), 0.0)


def measure(folder: pathlib.Path) -> None:
    ring_start(folder)
    log = (folder / "run.log").read_text()
    stopped = runlog.value(log, "pm_stopped_deg")
    base = 1e3 * runlog.value(log, "tone_base_khz")
    tones_on = 1e-9 * runlog.value(log, "tone_on_ns")
    voltage_window = tones_on + 1 / base
    tones_off = tones_on + 2 / base
    current_window = 1e-9 * runlog.value(log, "window_i_ns")
    current = 1e-6 * runlog.value(log, "tone_current_ua")
    for name, value in (("window_v_ns", voltage_window), ("tone_off_ns", tones_off)):
        if abs(value - 1e-9 * runlog.value(log, name)) > 1e-10:
            raise ValueError(f"{name} in the log does not follow from the tone start and base")
    if current_window < tones_off:
        raise ValueError("window I opens before the voltage tones stop")
    tones = [multiple * base for multiple in HARMONICS]
    windows = [(start, start + 1 / base) for start in (voltage_window, current_window)]
    for window in windows:
        check_tone_plan(tones, window)

    time, v_x, v_y, i_x, ring = edges.read_wrdata(folder / "pm_tones.dat", 4)
    ring_hz = [check_ring(time, v_y, ring, window) for window in windows]

    # voltage injection in window V, current injection in window I
    voltage = loop_gain(time, v_x, v_y, tones, windows[0])
    injected = injected_current(time, tones, current, tones_on, tones_off)
    ratio = current_loop_gain(time, i_x, injected, tones, windows[1])
    measured = combine(voltage, ratio)
    spurs = min(spur_ratio_db(time, v_y, tones, window, base, HIGHEST_LINE)
                for window in windows)

    for multiple, tone, alone in zip(HARMONICS, measured, voltage):
        print(f"loop_{multiple}x_db = {20 * np.log10(tone.magnitude):.2f}")
        print(f"loop_{multiple}x_deg = {tone.phase_deg:.2f}")
        print(f"voltage_{multiple}x_db = {20 * np.log10(alone.magnitude):.2f}")
    print(f"ring_mhz = {np.mean(ring_hz) / 1e6:.2f}")
    print(f"spur_ratio_db = {spurs:.1f}")
    if spurs < MINIMUM_SPUR_RATIO_DB:
        raise ValueError(f"tones stand only {spurs:.1f} dB above the other lines")

    crossing, oscillating = phase_margin(measured)
    print(f"tone_low_mhz = {tones[0] / 1e6:.4f}")
    print(f"tone_high_mhz = {tones[1] / 1e6:.4f}")
    print(f"tone_spacing = {tones[1] / tones[0]:.3f}")
    print(f"ugf_ring_mhz = {crossing / 1e6:.3f}")
    _, voltage_only = phase_margin(voltage)
    print(f"pm_ring_voltage_deg = {voltage_only:.2f}")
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
