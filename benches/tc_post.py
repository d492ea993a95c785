# ==============================================================================
# tc_post.py  Box TC and spans from the tc bench records
# ==============================================================================
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from measure import edges  # noqa: E402

TEMPERATURES = (-40, -5, 27, 60, 95, 125)
# periods read at the end of each record
PERIODS = 32


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    level = float(os.environ["SIGNOFF_VDDD"]) / 2
    frequencies, drifts = [], []
    for temperature in TEMPERATURES:
        time, fout = edges.read_wrdata(folder / f"tc_{temperature}.txt", 1, single_scale=True)
        frequency, drift = edges.settled_frequency(time, fout, level, PERIODS)
        frequencies.append(frequency)
        drifts.append(drift)
        label = f"m{-temperature}" if temperature < 0 else f"{temperature}"
        print(f"f_{label}c_mhz = {frequency / 1e6:.4f}")

    tc, fmax, fmin = edges.box_tc_fitted_ppm(TEMPERATURES, frequencies)
    print(f"drift_pct = {100 * max(drifts, key=abs):.4f}")
    print(f"tc_ppm = {tc:.2f}")
    print(f"f27_mhz = {frequencies[TEMPERATURES.index(27)] / 1e6:.4f}")
    print(f"fmax_mhz = {fmax / 1e6:.4f}")
    print(f"span_mhz = {(fmax - fmin) / 1e6:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        raise SystemExit(f"tc_post: {error}")
