# ==============================================================================
# rules.py  Own measure of latch-up and wide-metal spacing rules
# ==============================================================================
import math
import os
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as db

LU_B_REACH = 20.0       # um from any N+ to a substrate tie

# layer          width  run   space, um (a line wider than width beside a
#                               space, held over a parallel run above run)
WIDE_RULES = [
    ("Metal1",    0.30,  1.0,  0.22),
    ("Metal1",    10.0,  10.0, 0.60),
    ("Metal2",    0.39,  1.0,  0.24),
    ("Metal2",    10.0,  10.0, 0.60),
    ("Metal3",    0.39,  1.0,  0.24),
    ("Metal3",    10.0,  10.0, 0.60),
    ("Metal4",    0.39,  1.0,  0.24),
    ("Metal4",    10.0,  10.0, 0.60),
    ("Metal5",    0.39,  1.0,  0.24),
    ("Metal5",    10.0,  10.0, 0.60),
    ("TopMetal2", 5.0,   50.0, 5.00),
]

DEVICE_LAYERS = ["Activ", "pSD", "nSD.block", "NWell"]


class RuleError(Exception):
    pass


# ------------------------------------------------------------------------------
# Kit layer table
# ------------------------------------------------------------------------------

def layer_table():
    """Map of the kit's layer names (Metal1, nSD.block) to (layer, datatype)."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuleError("PDK_ROOT is not set, so the kit's layer table can't be found")
    path = os.path.join(root, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise RuleError(f"layer table {path}: {error}")

    table = {}
    for properties in tree.iter("properties"):
        name = properties.findtext("name") or ""
        source = (properties.findtext("source") or "").split("@")[0]
        if "/" not in source:
            continue
        number, datatype = source.split("/")
        purpose = name.split(".")[-1]
        key = name[: -len(".drawing")] if purpose == "drawing" else name
        table[key] = (int(number), int(datatype))

    needed = DEVICE_LAYERS + sorted({rule[0] for rule in WIDE_RULES})
    missing = [name for name in needed if name not in table]
    if missing:
        raise RuleError(f"layer table {path} lacks {', '.join(missing)}")
    return table


# ------------------------------------------------------------------------------
# Layout reading
# ------------------------------------------------------------------------------

def read(path, table):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"{path}: {error}".strip())
    tops = layout.top_cells()
    if not tops:
        raise RuleError(f"{path}: no cell")

    regions = {}
    for name in DEVICE_LAYERS + [rule[0] for rule in WIDE_RULES]:
        index = layout.find_layer(*table[name])
        region = db.Region()
        if index is not None:
            for top in tops:
                region.insert(db.Region(top.begin_shapes_rec(index)))
        regions[name] = region.merged()
    return layout.dbu, regions


# ------------------------------------------------------------------------------
# LU.b: N+ outside an n-well within reach of a ptap
# ------------------------------------------------------------------------------

def circle(radius):
    # The polygon's corners lie on the circle, so the reach is never overstated.
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / 64)),
                       round(radius * math.sin(2 * math.pi * k / 64))) for k in range(64)]
    return db.Polygon(points)


def beyond(nplus, ptap, reach):
    if reach <= 0:
        return nplus - ptap
    return nplus - ptap.minkowski_sum(circle(reach))


def latch_up(dbu, regions):
    implanted = regions["pSD"] + regions["nSD.block"]
    nplus = (regions["Activ"] - implanted - regions["NWell"]).merged()
    ptap = (regions["Activ"] & regions["pSD"]) - regions["NWell"]
    if nplus.is_empty():
        return "LU.b: no N+ outside an n-well", True

    reach = round(LU_B_REACH / dbu)
    if ptap.is_empty():
        return f"LU.b: {nplus.count()} N+ areas and no substrate tie", False
    box = nplus.bbox() + ptap.bbox()
    far = math.hypot(box.width(), box.height())

    # bisect, to one database unit, for the N+ point farthest from every tie
    low, high = 0, round(far) + 1
    while high - low > 1:
        middle = (low + high) // 2
        if beyond(nplus, ptap, middle).is_empty():
            high = middle
        else:
            low = middle
    worst = high * dbu
    passed = beyond(nplus, ptap, reach).is_empty()
    return f"LU.b: farthest N+ {worst:.3f} um from a tie (max {LU_B_REACH:.2f})", passed


# ------------------------------------------------------------------------------
# Wide-metal spacing
# ------------------------------------------------------------------------------

def wide_space(dbu, metal, width, run, space):
    half = round(width / 2 / dbu)
    wide = metal.sized(-half).sized(half) & metal
    pairs = metal.separation_check(
        wide, round(space / dbu), False, db.Metrics.Projection, None,
        round(run / dbu) + 1, None)
    distances = [pair.distance() * dbu for pair in pairs]
    return len(distances), min(distances, default=None)


def wide_metal(dbu, regions):
    results = []
    for name, width, run, space in WIDE_RULES:
        metal = regions[name]
        if metal.is_empty():
            text = f"{name} space beside width > {width:g} um: no {name} drawn, nothing to measure"
            results.append((text, None))
            continue
        count, worst = wide_space(dbu, metal, width, run, space)
        where = f"{name} space beside width > {width:g} um, run > {run:g} um"
        if count:
            text = f"{where}: {count} under {space:.2f} um, smallest {worst:.3f} um"
        else:
            text = f"{where}: none under {space:.2f} um"
        results.append((text, count == 0))
    return results


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def check(path, table):
    dbu, regions = read(path, table)
    return [latch_up(dbu, regions)] + wide_metal(dbu, regions)


def main(paths):
    if not paths:
        print("usage: rules.py GDS [GDS ...]", file=sys.stderr)
        return 2
    try:
        table = layer_table()
    except RuleError as error:
        print(f"FAIL  {error}")
        return 2

    failed = False
    for path in paths:
        try:
            results = check(path, table)
        except RuleError as error:
            print(f"FAIL  {error}")
            failed = True
            continue
        for text, passed in results:
            status = "N/A " if passed is None else "PASS" if passed else "FAIL"
            print(f"{status}  {path}  {text}")
            failed |= passed is False
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
