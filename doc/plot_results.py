#!/usr/bin/env python3
# ==============================================================================
# plot_results.py  Datasheet curves from a sign-off run
# ==============================================================================
"""Plot ring frequency against temperature at each corner.

Reads the tc bench's post logs of a finished `signoff run signoff/acacia.toml`
and writes doc/frequency_temperature.png.
"""
import argparse
import pathlib
import re

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("ss_cold", "tt", "ff_hot")
LABELS = {"ss_cold": "ss", "tt": "tt", "ff_hot": "ff"}
PATTERN = re.compile(r"^f_(m?)(\d+)c_mhz = ([-+0-9.eE]+)$")


def read_corner(folder):
    points = []
    for line in (folder / "post.log").read_text().splitlines():
        match = PATTERN.match(line.strip())
        if match:
            sign = -1 if match.group(1) else 1
            points.append((sign * int(match.group(2)), float(match.group(3))))
    if len(points) < 8:
        raise SystemExit(f"{folder}: {len(points)} temperatures, 8 or more expected")
    return sorted(points)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=pathlib.Path, default=pathlib.Path("build/signoff/acacia"))
    parser.add_argument("--out", type=pathlib.Path,
                        default=pathlib.Path(__file__).with_name("frequency_temperature.png"))
    args = parser.parse_args()

    figure, axis = plt.subplots(figsize=(5.5, 3.6), dpi=100)
    for corner in CORNERS:
        points = read_corner(args.run / "spec" / "tc" / corner)
        axis.plot([t for t, _ in points], [f for _, f in points], "o-", label=LABELS[corner])
    axis.set_xlabel("Temperature (C)")
    axis.set_ylabel("Ring frequency (MHz)")
    axis.set_title("Ring frequency at VZTC, extracted ring, tc bench")
    axis.grid(True, alpha=0.3)
    axis.legend(title="Process")
    figure.tight_layout()
    figure.savefig(args.out)


if __name__ == "__main__":
    main()
