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
# shortest record, stopped 4 us after EN less the enable's half rise
SHORT_RECORD = 3.999e-6
# settled record that must follow the settling time
SETTLED_TAIL = 0.5e-6


def measure(folder, level):
    enable = runlog.value((folder / "enable.txt").read_text(), "enable")
    time, fout = edges.read_wrdata(folder / "settle.txt", 1, single_scale=True)
    record = time[-1] - enable
    if record < SHORT_RECORD:
        raise ValueError(f"the record ends {record * 1e6:.3f} us after EN")

    stamps, frequencies = settle.period_frequency(time, fout, level)
    final, drift = edges.settled_frequency(time, fout, level, FINAL_PERIODS)
    settled = settle.settling_time(stamps, frequencies, enable, final)
    print(f"record_us = {record * 1e6:.4f}")
    print(f"f_final_mhz = {final / 1e6:.4f}")
    print(f"f_drift_pct = {100 * drift:.4f}")

    # A settling time is shown only by a settled tail after it, since the
    # final frequency must not be drifting.
    if settled > record - SETTLED_TAIL:
        raise ValueError(f"settled {settled * 1e6:.3f} us after EN, too late in a "
                         f"record of {record * 1e6:.3f} us to be shown")
    print(f"settle_us = {settled * 1e6:.4f}")


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    level = float(os.environ["SIGNOFF_VDDD"]) / 2
    try:
        measure(folder, level)
    except (OSError, ValueError) as error:
        raise SystemExit(f"settle_post: {error}")


if __name__ == "__main__":
    main()
