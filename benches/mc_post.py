# ==============================================================================
# mc_post.py  Ring frequency of one mismatch sample
# ==============================================================================
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from measure import edges  # noqa: E402


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    level = float(os.environ["SIGNOFF_VDDD"]) / 2
    time, fout = edges.read_wrdata(folder / "mc.txt", 1, single_scale=True)
    print(f"f_mhz = {edges.frequency(time, fout, level, periods=64) / 1e6:.5f}")


if __name__ == "__main__":
    main()
