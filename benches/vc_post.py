# ==============================================================================
# vc_post.py  Frequency change over VDDA from the vc bench records
# ==============================================================================
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from measure import edges  # noqa: E402

SUPPLIES = ("2.7", "3.0", "3.3", "3.6")
# periods read at the end of each record
PERIODS = 32


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    level = float(os.environ["SIGNOFF_VDDD"]) / 2
    frequencies = {}
    for supply in SUPPLIES:
        time, fout = edges.read_wrdata(folder / f"vc_{supply}.txt", 1, single_scale=True)
        frequencies[supply] = edges.frequency(time, fout, level, periods=PERIODS)
        print(f"f_{supply.replace('.', 'v')}_mhz = {frequencies[supply] / 1e6:.4f}")

    spread = max(frequencies.values()) - min(frequencies.values())
    print(f"change_pct = {100 * spread / frequencies['3.3']:.4f}")


if __name__ == "__main__":
    main()
