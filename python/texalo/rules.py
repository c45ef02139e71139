# ==============================================================================
# rules.py  LU.b and wide-metal spacing measured on a GDS
# ==============================================================================

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

# ------------------------------------------------------------------------------
# Layers of the kit's layer map (GDS layer, datatype)
# ------------------------------------------------------------------------------
LAYERS = {
    "Activ":     (1, 0),
    "Cont":      (6, 0),
    "pSD":       (14, 0),
    "NWell":     (31, 0),
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "Metal3":    (30, 0),
    "Metal4":    (50, 0),
    "Metal5":    (67, 0),
    "TopMetal2": (134, 0),
}

# Optional layers, which only take shapes away
OPTIONAL = {
    "nSD.block":   (7, 21),
    "PWell.block": (46, 21),
    "DigiSub":     (60, 0),
    "IND":         (27, 0),
}

# ------------------------------------------------------------------------------
# Rule values
# ------------------------------------------------------------------------------
LU_B_REACH = 20.0       # um
DISC_SIDES = 256        # divisible by 4, so the reach is exact along x and y


@dataclass(frozen=True)
class SpacingRule:
    key:    str
    layer:  str
    space:  float       # um, minimum space beside a wide line
    width:  float       # um, a line wider than this is wide
    run:    float       # um, parallel run above this counts


SPACING = [
    SpacingRule("m1e",   "Metal1",    0.22, 0.30, 1.0),
    SpacingRule("m1f",   "Metal1",    0.60, 10.0, 10.0),
    *[rule for number in range(2, 6) for rule in (
        SpacingRule(f"m{number}e", f"Metal{number}", 0.24, 0.39, 1.0),
        SpacingRule(f"m{number}f", f"Metal{number}", 0.60, 10.0, 10.0))],
    SpacingRule("tm2br", "TopMetal2", 5.0,  5.0,  50.0),
]


class LayoutError(Exception):
    pass


@dataclass
class Result:
    key:         str
    violations:  int
    worst:       float | None    # um, None where nothing was measured


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def load(path, top, absent=()):
    """Layout, top cell and a flat region for every layer in LAYERS and OPTIONAL."""
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: cannot read ({error})") from None
    cell = layout.cell(top)
    if cell is None:
        raise LayoutError(f"{path}: no cell named {top}")

    regions, missing = {}, []
    for name, (number, datatype) in {**LAYERS, **OPTIONAL}.items():
        index = layout.find_layer(number, datatype)
        if index is None:
            if name in LAYERS and name not in absent:
                missing.append(f"{name} ({number}/{datatype})")
            regions[name] = db.Region()
            continue
        regions[name] = db.Region(cell.begin_shapes_rec(index))
    if missing:
        raise LayoutError(f"{path}: missing layer {', '.join(missing)}")
    return layout, cell, regions


# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------

def latchup_layers(layout, cell, regions):
    """N+ active in the p-well and contacted substrate ties.

    The shapes follow the kit's own deck. The p-well is the layout extent less
    NWell, PWell.block and the 1 nm border of DigiSub. N+ active is Activ
    outside pSD and nSD.block (the kit does not use nSD drawing for it). A
    substrate tie is Activ inside pSD in the p-well. The kit's deck takes every
    such tie, but here a tie must also overlap a Cont, because an uncontacted
    p+ island ties nothing.
    """
    extent = db.Region(cell.bbox())
    digisub = regions["DigiSub"]
    border = digisub - digisub.sized(-max(1, round(0.001 / layout.dbu)))
    pwell = extent - regions["PWell.block"] - regions["NWell"] - border
    activ = regions["Activ"]
    nplus = (activ - (regions["pSD"] + regions["nSD.block"])) & pwell
    ties = (activ & regions["pSD"] & pwell).merged().overlapping(regions["Cont"])
    return nplus.merged(), ties


def disc(radius):
    """Regular polygon inscribed in a circle of radius in database units."""
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / DISC_SIDES)),
                       round(radius * math.sin(2 * math.pi * k / DISC_SIDES)))
              for k in range(DISC_SIDES)]
    return db.Polygon(points)


def reach(ties, radius):
    # The inscribed disc falls short of the circle by at most 0.008 % of the
    # radius, so a point is never counted as covered when it lies beyond.
    if radius <= 0:
        return ties
    return (ties.minkowski_sum(disc(radius)) + ties).merged()


def farthest(nplus, ties):
    """Largest distance of any N+ point to a tie, in database units, by bisection."""
    if nplus.is_empty():
        return None
    if ties.is_empty():
        return math.inf
    box = nplus.bbox() + ties.bbox()
    low, high = 0, math.isqrt(box.width() ** 2 + box.height() ** 2) + 1
    while high - low > 1:
        middle = (low + high) // 2
        if (nplus - reach(ties, middle)).is_empty():
            high = middle
        else:
            low = middle
    return high


def check_latchup(layout, cell, regions):
    # The kit's deck flags an N+ shape only when no part of it comes within
    # 20 um of a tie. Every part beyond 20 um counts here.
    nplus, ties = latchup_layers(layout, cell, regions)
    outside = (nplus - reach(ties, round(LU_B_REACH / layout.dbu))).merged()
    worst = farthest(nplus, ties)
    return Result("lub", outside.count(), None if worst is None else worst * layout.dbu)


# ------------------------------------------------------------------------------
# Wide-metal spacing
# ------------------------------------------------------------------------------

def check_spacing(layout, regions, rule):
    """Space from any line to the wide parts of its layer, as the kit's deck measures it.

    The wide part is what survives shrinking by half the width limit and
    growing back. The check runs unshielded, because every wide part lies on
    its own line, whose coincident edges would otherwise shield every gap. The
    kit's deck runs it shielded and reports no gap between two lines at all.
    Edge pairs come out once from each side of a gap between two wide lines,
    so violations are counted as merged markers. On TopMetal2 the wide part
    leaves out IND, as in the kit's deck.
    """
    dbu = layout.dbu
    metal = regions[rule.layer]
    lines = metal - regions["IND"] if rule.layer == "TopMetal2" else metal
    half = round(rule.width / 2 / dbu)
    wide = lines.sized(-half).sized(half)
    pairs = metal.separation_check(
        wide, round(rule.space / dbu), False, db.Region.Euclidian, None,
        round(rule.run / dbu) + 1, None, False)
    if pairs.is_empty():
        return Result(rule.key, 0, None)
    markers = pairs.polygons(1).merged()
    worst = min(pair.distance() for pair in pairs.each()) * dbu
    return Result(rule.key, markers.count(), worst)


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def measure(path, top, absent=()):
    layout, cell, regions = load(path, top, absent)
    results = [check_latchup(layout, cell, regions)]
    results += [check_spacing(layout, regions, rule) for rule in SPACING]
    return results


def report(results):
    lines = []
    for result in results:
        if result.worst is None:
            worst = "none"
        elif math.isinf(result.worst):
            worst = "inf"
        else:
            worst = f"{result.worst:.3f}"
        lines.append(f"{result.key}.violations = {result.violations}")
        lines.append(f"{result.key}.worst_um = {worst}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m texalo.rules",
        description="LU.b and wide-metal spacing of IHP SG13G2 on one GDS cell.")
    parser.add_argument("gds", type=Path)
    parser.add_argument("top")
    parser.add_argument("--absent", action="append", default=[], choices=sorted(LAYERS),
                        metavar="LAYER",
                        help="a layer the design does not draw, read as empty (repeatable)")
    args = parser.parse_args(argv)

    try:
        results = measure(args.gds, args.top, args.absent)
    except LayoutError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2
    lines = report(results)
    if args.absent:
        lines.append(f"absent = {' '.join(sorted(args.absent))}")
    print("\n".join(lines))
    return 1 if any(result.violations for result in results) else 0


if __name__ == "__main__":
    sys.exit(main())
