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

def facing_pairs(metal, wide, distance):
    """Edge pairs of metal facing wide metal closer than distance, split into
    pairs of horizontal edges and pairs of vertical edges."""
    along, across = [], []
    for pair in metal.separation_check(wide, distance, False, db.Metrics.Projection).each():
        edge = pair.first
        group = along if abs(edge.dx()) >= abs(edge.dy()) else across
        group.append(pair)
    return along, across


# The run is taken over every piece where the same two lines face each other
# closer than twice the space, so a notch or a jog in either edge no longer
# splits it. The kit's own KLayout deck is laxer here. Its rules M1.e, M1.f,
# Mn.e, Mn.f and TM2.bR (sections 5.16, 5.17 and 5.25) run metal.sep(wide,
# space, projection_limits(run + 0.001, nil)), which judges each edge pair
# alone, and it passes the notch and jog cases of the tests.
def wide_space(dbu, metal, width, run, space):
    half = round(width / 2 / dbu)
    wide = metal.sized(-half).sized(half) & metal
    close = facing_pairs(metal, wide, round(space / dbu))
    if not any(close):
        return 0, None
    facing = facing_pairs(metal, wide, round(2 * space / dbu))

    found = []
    for spots, stretches, horizontal in zip(close, facing, (True, False)):
        for stretch in db.Region([pair.polygon(0) for pair in stretches]).merged().each():
            box = stretch.bbox()
            if (box.width() if horizontal else box.height()) <= round(run / dbu):
                continue
            inside = db.Region(stretch)
            distances = [pair.distance() for pair in spots
                         if not (inside & db.Region(pair.polygon(0))).is_empty()]
            if distances:
                found.append(min(distances) * dbu)
    return len(found), min(found, default=None)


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
