# ==============================================================================
# vc_post.py  Frequency change over VDDA from the vc bench records
# ==============================================================================
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from measure import edges  # noqa: E402

SUPPLIES = (2.7, 3.3, 3.6)
# periods read at the end of each record
PERIODS = 32


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    level = float(os.environ["SIGNOFF_VDDD"]) / 2
    frequencies, drifts = [], []
    for supply in SUPPLIES:
        time, fout = edges.read_wrdata(folder / f"vc_{supply}.txt", 1, single_scale=True)
        frequency, drift = edges.settled_frequency(time, fout, level, PERIODS)
        frequencies.append(frequency)
        drifts.append(drift)
        print(f"f_{str(supply).replace('.', 'v')}_mhz = {frequency / 1e6:.4f}")

    fmax, fmin = edges.fitted_extremes(SUPPLIES, frequencies, 2, SUPPLIES[0], SUPPLIES[-1], 0.01)
    print(f"drift_pct = {100 * max(drifts, key=abs):.4f}")
    print(f"change_pct = {100 * (fmax - fmin) / frequencies[SUPPLIES.index(3.3)]:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        raise SystemExit(f"vc_post: {error}")
