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
PERIODS = 64
# the divider's design tap, the reference of the shares
VTAP_DESIGN_MV = 970.0


def record(path, level):
    """Frequency over the last 64 periods and VREG averaged over them."""
    time, fout, vreg = edges.read_wrdata(path, 2, single_scale=True)
    rising = edges.crossings(time, fout, level)
    if rising.size < PERIODS + 1:
        raise ValueError(f"{path}: {rising.size} rising edges, {PERIODS + 1} needed")
    start, stop = rising[-1 - PERIODS], rising[-1]
    inside = (time >= start) & (time <= stop)
    mean = np.trapezoid(vreg[inside], time[inside]) / (time[inside][-1] - time[inside][0])
    return PERIODS / (stop - start), float(mean)


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    level = float(os.environ["SIGNOFF_VDDD"]) / 2
    log = (folder / "run.log").read_text()
    offset_mv = runlog.value(log, "offset_mv")
    vtap_mv = runlog.value(log, "vtap_mv")

    frequency, vreg = record(folder / "mc.txt", level)
    frequency_high, vreg_high = record(folder / "mc_high.txt", level)
    sensitivity = shares.supply_sensitivity(frequency, frequency_high, vreg, vreg_high)
    ring = shares.referred_frequency(frequency, vreg, VTAP_DESIGN_MV / 1000, sensitivity)

    print(f"f_mhz = {frequency / 1e6:.5f}")
    print(f"s_ring = {sensitivity:.4f}")
    print(f"ota_share_pct = {shares.share_pct(offset_mv, vtap_mv, sensitivity):.4f}")
    divider = shares.share_pct(vtap_mv - VTAP_DESIGN_MV, VTAP_DESIGN_MV, sensitivity)
    print(f"divider_share_pct = {divider:.4f}")
    print(f"ring_f_mhz = {ring / 1e6:.5f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        raise SystemExit(f"mc_post: {error}")
