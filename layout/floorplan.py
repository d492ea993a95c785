# ==============================================================================
# floorplan.py  Cell areas and the analog core's area estimate
# ==============================================================================
import argparse
import sys

import klayout.db as db

# Floor plan: the OTA on the left with VREG and GATE on its right edge, and
# beside it one column holding the pass device and load, the divider, and the
# ring with the level shifter, stacked in that order. The channels carry the
# wires between blocks.
CHANNEL = 5.0
COLUMN = ["ldo", "divider", ("ring", "lshift")]


def extent(path):
    layout = db.Layout()
    layout.read(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise SystemExit(f"{path}: {len(tops)} top cells")
    box = tops[0].dbbox()
    if box.empty():
        raise SystemExit(f"{path}: empty layout")
    return box.width(), box.height()


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default="build/gds", help="folder of the cells' GDS")
    args = parser.parse_args()

    sizes = {cell: extent(f"{args.gds}/{cell}.gds") for cell in ("divider", "ota", "ldo", "ring", "lshift")}
    print(f"{'cell':8s} {'width_um':>9s} {'height_um':>9s} {'area_um2':>9s}")
    for cell, (width, height) in sizes.items():
        print(f"{cell:8s} {width:9.2f} {height:9.2f} {width * height:9.1f}")
    cells = sum(width * height for width, height in sizes.values())

    # column beside the OTA, one channel between neighbours
    column_width = 0.0
    column_height = -CHANNEL
    for entry in COLUMN:
        row = entry if isinstance(entry, tuple) else (entry,)
        width = sum(sizes[cell][0] for cell in row) + CHANNEL * (len(row) - 1)
        height = max(sizes[cell][1] for cell in row)
        column_width = max(column_width, width)
        column_height += height + CHANNEL
    core_width = sizes["ota"][0] + CHANNEL + column_width
    core_height = max(sizes["ota"][1], column_height)
    core = core_width * core_height

    print(f"cells_um2 = {cells:.1f}")
    print(f"core_um2 = {core:.1f} ({core_width:.1f} x {core_height:.1f} um, estimate)")
    print(f"routing_um2 = {core - cells:.1f} (estimate, {100 * (core - cells) / core:.1f} % of the core)")


if __name__ == "__main__":
    sys.exit(main())
