# ==============================================================================
# mc_rail_post.py  Ring frequency of one mismatch sample at its rail
# ==============================================================================
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from measure import edges, runlog  # noqa: E402

PERIODS = 32
# ring start in mc_rail.sp
RING_START = 10e-9


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    level = float(os.environ["SIGNOFF_VDDD"]) / 2
    settled = RING_START + 1e-6 * runlog.value((folder / "run.log").read_text(), "tsettle_us")

    time, fout = edges.read_wrdata(folder / "mc_rail.txt", 1, single_scale=True)
    rising = edges.crossings(time, fout, level)
    if rising.size < PERIODS + 1 or rising[-1 - PERIODS] < settled:
        raise SystemExit(f"fewer than {PERIODS} periods after {settled * 1e9:.0f} ns")
    frequency, drift = edges.settled_frequency(time, fout, level, PERIODS)
    print(f"f_mhz = {frequency / 1e6:.5f}")
    print(f"drift_pct = {100 * drift:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        raise SystemExit(f"mc_rail_post: {error}")
