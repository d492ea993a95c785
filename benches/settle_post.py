# ==============================================================================
# settle_post.py  Settling time of the settle bench
# ==============================================================================
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from measure import edges, runlog, settle  # noqa: E402

# periods that give the final frequency, as in the system bench
FINAL_PERIODS = 64
# the record must run this long past EN, the specification's settling time
SETTLE_LIMIT = 5e-6


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    level = float(os.environ["SIGNOFF_VDDD"]) / 2
    enable = runlog.value((folder / "enable.txt").read_text(), "enable")

    time, fout = edges.read_wrdata(folder / "settle.txt", 1, single_scale=True)
    if time[-1] - enable < SETTLE_LIMIT:
        raise SystemExit("the record ends before the settling limit")
    stamps, frequencies = settle.period_frequency(time, fout, level)
    final = edges.frequency(time, fout, level, periods=FINAL_PERIODS)
    settled = settle.settling_time(stamps, frequencies, enable, final)
    print(f"f_final_mhz = {final / 1e6:.4f}")
    print(f"settle_us = {settled * 1e6:.4f}")


if __name__ == "__main__":
    main()
