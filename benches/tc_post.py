# ==============================================================================
# tc_post.py  Box TC and spans from the tc bench records
# ==============================================================================
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from measure import edges  # noqa: E402

TEMPERATURES = (-40, -20, 0, 27, 50, 75, 100, 125)
# periods read at the end of each record
PERIODS = 32


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    level = float(os.environ["SIGNOFF_VDDD"]) / 2
    frequencies = []
    for temperature in TEMPERATURES:
        time, fout = edges.read_wrdata(folder / f"tc_{temperature}.txt", 1, single_scale=True)
        frequencies.append(edges.frequency(time, fout, level, periods=PERIODS))
        label = f"m{-temperature}" if temperature < 0 else f"{temperature}"
        print(f"f_{label}c_mhz = {frequencies[-1] / 1e6:.4f}")

    print(f"tc_ppm = {edges.box_tc_ppm(TEMPERATURES, frequencies):.2f}")
    print(f"f27_mhz = {frequencies[TEMPERATURES.index(27)] / 1e6:.4f}")
    print(f"fmax_mhz = {max(frequencies) / 1e6:.4f}")
    print(f"span_mhz = {(max(frequencies) - min(frequencies)) / 1e6:.4f}")


if __name__ == "__main__":
    main()
