# ==============================================================================
# mc_post.py  Ring frequency of one mismatch sample, and its shares
# ==============================================================================
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from measure import edges, runlog, shares  # noqa: E402

# periods in the frequency record
PERIODS = 32
# the divider's design tap, the reference of the shares
VTAP_DESIGN_MV = 970.0
# ring start in mc.sp
RING_START = 10e-9
# the ring's own start-up, left out of the sensitivity fit
START_UP = 40e-9


def measure(path, level, settled):
    """Frequency and mean VREG over the last 32 periods, and S from the dip.

    Each period from the ring's start-up to the settling time gives one pair
    of frequency and mean VREG while VREG recovers from its dip, and S is the
    slope of ln f on ln VREG through them.
    """
    time, fout, vreg = edges.read_wrdata(path, 2, single_scale=True)
    rising = edges.crossings(time, fout, level)
    if rising.size < PERIODS + 1 or rising[-1 - PERIODS] < settled:
        raise ValueError(f"{path}: fewer than {PERIODS} periods after {settled * 1e6:.2f} us")
    means = edges.period_means(time, vreg, rising)
    frequencies = 1.0 / np.diff(rising)

    drift = edges.settled_drift(time, fout, level, PERIODS)

    window = rising[[-1 - PERIODS, -1]]
    frequency = PERIODS / (window[1] - window[0])
    rail = float(edges.period_means(time, vreg, window)[0])

    closing = rising[1:]
    dip = (closing > RING_START + START_UP) & (closing <= settled)
    sensitivity = shares.supply_sensitivity(means[dip], frequencies[dip])
    return frequency, rail, sensitivity, drift


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    level = float(os.environ["SIGNOFF_VDDD"]) / 2
    log = (folder / "run.log").read_text()
    offset_mv = runlog.value(log, "offset_mv")
    vtap_mv = runlog.value(log, "vtap_mv")
    settled = 1e-6 * runlog.value(log, "tsettle_us")

    frequency, vreg, sensitivity, drift = measure(folder / "mc.txt", level, settled)
    ring = shares.referred_frequency(frequency, vreg, VTAP_DESIGN_MV / 1000, sensitivity)

    print(f"f_mhz = {frequency / 1e6:.5f}")
    print(f"vreg_mv = {1000 * vreg:.3f}")
    print(f"s_ring = {sensitivity:.4f}")
    print(f"drift_pct = {100 * drift:.4f}")
    print(f"ota_share_pct = {shares.share_pct(offset_mv, vtap_mv, sensitivity):.4f}")
    divider = shares.share_pct(vtap_mv - VTAP_DESIGN_MV, VTAP_DESIGN_MV, sensitivity)
    print(f"divider_share_pct = {divider:.4f}")
    print(f"ring_f_mhz = {ring / 1e6:.5f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        raise SystemExit(f"mc_post: {error}")
