# Latch-up and wide-line spacing of the drawn cells

import argparse
import glob
import math
import os
import sys

import klayout.db as db

# Kit layers that the checks read
ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)

# LU.b: every part of an N+ area outside a well within 20 um of a substrate tie
TIE_REACH = 20.0
CIRCLE_POINTS = 256
DISTANCE_RESOLUTION = 0.005

# Wide-line spacing: rule, layer, GDS layer, line wider than, parallel run above, least space (um)
SPACING = [
    ("M1.e", "Metal1", (8, 0), 0.3, 1.0, 0.22),
    ("M1.f", "Metal1", (8, 0), 10.0, 10.0, 0.6),
    ("M2.e", "Metal2", (10, 0), 0.39, 1.0, 0.24),
    ("M2.f", "Metal2", (10, 0), 10.0, 10.0, 0.6),
    ("M3.e", "Metal3", (30, 0), 0.39, 1.0, 0.24),
    ("M3.f", "Metal3", (30, 0), 10.0, 10.0, 0.6),
    ("M4.e", "Metal4", (50, 0), 0.39, 1.0, 0.24),
    ("M4.f", "Metal4", (50, 0), 10.0, 10.0, 0.6),
    ("M5.e", "Metal5", (67, 0), 0.39, 1.0, 0.24),
    ("M5.f", "Metal5", (67, 0), 10.0, 10.0, 0.6),
    ("TM2.bR", "TopMetal2", (134, 0), 5.0, 50.0, 5.0),
]

# Look for the smallest space up to this far beyond each rule's own
SEARCH_MARGIN = 5.0


class Cell:
    def __init__(self, layout, top):
        self.layout = layout
        self.top = top
        self.dbu = layout.dbu

    def region(self, spec):
        index = self.layout.find_layer(*spec)
        if index is None:
            return db.Region()
        return db.Region(self.top.begin_shapes_rec(index)).merged()

    def units(self, value):
        return int(round(value / self.dbu))


def circle(radius):
    points = [db.Point(int(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS))),
                       int(round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS))))
              for k in range(CIRCLE_POINTS)]
    return db.Polygon(points)


def reach(ties, distance):
    """The ties grown by a distance (dbu), never beyond a true circle around them."""
    if distance <= 0:
        return ties.dup()
    return ties.minkowski_sum(circle(distance)).merged()


def latchup(cell):
    """N+ area outside wells, its area beyond the tie reach and its farthest distance from a tie."""
    activ = cell.region(ACTIV)
    psd = cell.region(PSD)
    outside = cell.region(NWELL) + cell.region(PWELL_BLOCK)

    # Derive N+ and the substrate ties as the kit's deck does
    nplus = (activ - psd - cell.region(NSD_BLOCK)) - outside
    ties = (activ & psd) - outside
    area = nplus.area() * cell.dbu ** 2
    if nplus.is_empty():
        return area, 0.0, None
    if ties.is_empty():
        return area, area, math.inf

    beyond = nplus - reach(ties, cell.units(TIE_REACH))
    beyond_area = beyond.area() * cell.dbu ** 2

    # Bisect the farthest distance between no reach and the span of both
    span = nplus.bbox() + ties.bbox()
    low, high = 0, int(math.hypot(span.width(), span.height())) + 1
    step = max(1, cell.units(DISTANCE_RESOLUTION))
    while high - low > step:
        middle = (low + high) // 2
        if (nplus - reach(ties, middle)).is_empty():
            high = middle
        else:
            low = middle
    return area, beyond_area, high * cell.dbu


def spacing(cell, rule):
    """Smallest space beside the wide lines of one rule, and the violations of it."""
    _, _, spec, width, run, space = rule
    metal = cell.region(spec)
    if metal.is_empty():
        return None, []
    half = cell.units(width / 2)
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return math.nan, []

    # Measure over parallel runs as the kit's deck does, then look wider for the smallest space.
    # Shielding stays off because a wide line's own edges, which coincide with its metal's, would
    # otherwise hide every neighbour.
    least = cell.units(run) + 1
    violations = list(metal.separation_check(wide, cell.units(space), False, db.Region.Euclidian,
                                             None, least, None, False).each())
    nearby = metal.separation_check(wide, cell.units(space + SEARCH_MARGIN), False,
                                    db.Region.Projection, None, least, None, False)
    distances = [pair.distance() for pair in nearby.each()] + [pair.distance() for pair in violations]
    smallest = min(distances) * cell.dbu if distances else math.inf
    return smallest, violations


def check(path):
    """Print one GDS file's figures and return its violations as (cell, rule, text)."""
    print(f"rules: reading {path}")
    if not os.path.isfile(path):
        return [(path, "read", "no such file")]
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        return [(path, "read", f"unreadable GDS ({str(error).splitlines()[0]})")]
    tops = list(layout.top_cells())
    if not tops:
        return [(path, "read", "no cell in the file")]

    found = []
    for top in tops:
        cell = Cell(layout, top)
        print(f"rules: cell {top.name}")

        # Latch-up
        area, beyond, farthest = latchup(cell)
        if farthest is None:
            print("  LU.b    no N+ outside wells")
        elif math.isinf(farthest):
            print(f"  LU.b    N+ outside wells {area:.2f} um2 and no substrate tie")
            found.append((top.name, "LU.b", "N+ outside wells and no substrate tie"))
        else:
            print(f"  LU.b    N+ outside wells {area:.2f} um2, beyond {TIE_REACH:g} um {beyond:.2f} um2, "
                  f"farthest {farthest:.2f} um from a tie")
            if beyond > 0:
                found.append((top.name, "LU.b", f"{beyond:.2f} um2 of N+ beyond {TIE_REACH:g} um of a "
                              f"substrate tie, farthest {farthest:.2f} um"))

        # Wide-line spacing
        for rule in SPACING:
            name, layer, _, width, run, space = rule
            smallest, violations = spacing(cell, rule)
            condition = f"beside {layer} wider than {width:g} um over runs above {run:g} um"
            if smallest is None:
                print(f"  {name:<7} {layer} not drawn")
                continue
            if math.isnan(smallest):
                print(f"  {name:<7} no {layer} line wider than {width:g} um")
                continue
            shown = f"none within {space + SEARCH_MARGIN:g} um" if math.isinf(smallest) else f"{smallest:.3f} um"
            print(f"  {name:<7} least space {condition}: {shown} (rule {space:g} um), "
                  f"{len(violations)} violations")
            if violations:
                where = violations[0].bbox().to_dtype(cell.dbu)
                found.append((top.name, name, f"{len(violations)} spaces under {space:g} um {condition}, "
                              f"first at {where}"))
    return found


def gds_files(paths):
    files = []
    for path in paths:
        if os.path.isdir(path):
            files.extend(sorted(glob.glob(os.path.join(path, "*.gds"))))
        else:
            files.append(path)
    return files


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-line spacing on drawn GDS")
    parser.add_argument("paths", nargs="*", default=["build/gds"], help="GDS files or folders of them")
    args = parser.parse_args(argv)

    files = gds_files(args.paths)
    if not files:
        print(f"rules: FAIL, no GDS found in {' '.join(args.paths)}")
        return 1

    found = []
    for path in files:
        found.extend(check(path))
    for cell, rule, text in found:
        print(f"rules: violation {cell} {rule}: {text}")
    if found:
        print(f"rules: FAIL, {len(found)} violations in {len(files)} files")
        return 1
    print(f"rules: pass, {len(files)} files")
    return 0


if __name__ == "__main__":
    sys.exit(main())
