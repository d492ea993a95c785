#!/usr/bin/env python3
# ==============================================================================
# pm_post.py  Phase margin with the ring oscillating, and the worse of two
# ==============================================================================
import os
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from measure.loopgain import loop_gain, phase_margin  # noqa: E402

# tones and window of pm.sp
TONES = [0.5e6, 1.5e6, 3.5e6]
WINDOW = (1.5e-6, 3.5e-6)


def figure(log: str, name: str) -> float:
    matches = re.findall(rf"^\s*{name}\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE)
    if not matches:
        raise SystemExit(f"pm_post: {name} missing from the run log")
    return float(matches[-1])


def main() -> None:
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    log = (folder / "run.log").read_text()
    stopped = figure(log, "pm_stopped_deg")

    # wrdata writes one time column before every vector
    data = np.loadtxt(folder / "pm_tones.dat")
    if data.ndim != 2 or data.shape[1] != 4:
        raise SystemExit("pm_post: pm_tones.dat does not hold v(vfb) and v(vreg)")
    time, v_x, v_y = data[:, 0], data[:, 1], data[:, 3]
    tones = loop_gain(time, v_x, v_y, TONES, WINDOW)
    crossing, oscillating = phase_margin(tones)

    for tone in tones:
        label = f"{tone.frequency / 1e6:g}".replace(".", "p")
        print(f"loop_{label}mhz_db = {20 * np.log10(tone.magnitude):.2f}")
    print(f"ugf_ring_mhz = {crossing / 1e6:.3f}")
    print(f"pm_ring_deg = {oscillating:.2f}")
    print(f"pm_deg = {min(stopped, oscillating):.2f}")


if __name__ == "__main__":
    main()
