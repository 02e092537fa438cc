# ============================================================================
# rules.py  LU.b and wide-metal spacing measured on a GDS
# ============================================================================

import math
import sys

import klayout.db as db

# GDS layers of SG13G2 (layer, datatype)
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)

# LU.b: every part of N+ Activ outside an n-well within this of a p-tap
TIE_REACH_UM = 20.0

# Wide-metal spacing: (name, layer, wider than, run above, space), um
SPACING = [
    ("Metal1",    (8, 0),   0.30, 1.0,  0.22),
    ("Metal1",    (8, 0),  10.00, 10.0, 0.60),
    ("Metal2",    (10, 0),  0.39, 1.0,  0.24),
    ("Metal2",    (10, 0), 10.00, 10.0, 0.60),
    ("Metal3",    (30, 0),  0.39, 1.0,  0.24),
    ("Metal3",    (30, 0), 10.00, 10.0, 0.60),
    ("Metal4",    (50, 0),  0.39, 1.0,  0.24),
    ("Metal4",    (50, 0), 10.00, 10.0, 0.60),
    ("Metal5",    (67, 0),  0.39, 1.0,  0.24),
    ("Metal5",    (67, 0), 10.00, 10.0, 0.60),
    ("TopMetal2", (134, 0), 5.00, 50.0, 5.00),
]

# A space is searched up to twice its rule, and reported as "none" beyond
SEARCH_FACTOR = 2.0

# Circle of the tie's reach, as an inscribed polygon, so a distance is read
# at most 0.2% long and never short
CIRCLE_POINTS = 64


class LayoutError(Exception):
    pass


def load(path):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise LayoutError(f"cannot read '{path}': {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"'{path}' has {len(tops)} top cells, not one")
    top = tops[0]
    if top.bbox().empty():
        raise LayoutError(f"'{path}' holds no shapes")
    return layout, top


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    result = db.Region(top.begin_shapes_rec(index))
    result.merge()
    return result


def micron(layout, value):
    return int(round(value / layout.dbu))


# ----------------------------------------------------------------------------
# LU.b
# ----------------------------------------------------------------------------

def circle(radius):
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                       round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
              for k in range(CIRCLE_POINTS)]
    return db.Polygon(points)


def tie_regions(layout, top):
    chip = db.Region(top.bbox()).sized(micron(layout, 50.0))
    pwell = chip - region(layout, top, NWELL) - region(layout, top, PWELL_BLOCK)
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    nactiv = activ - psd - region(layout, top, NSD_BLOCK)
    return nactiv & pwell, activ & psd & pwell


def beyond(layout, nact, ptap, reach_um):
    reach = ptap.minkowski_sum(circle(reach_um / layout.dbu))
    return not (nact - reach).is_empty()


def worst_tie_distance(layout, top, resolution_um=0.01, limit_um=200.0):
    """Largest distance from N+ Activ outside a well to the nearest p-tap,
    in um, or None when there is no such N+ area. Raises where N+ exists but
    no p-tap lies within the limit."""
    nact, ptap = tie_regions(layout, top)
    if nact.is_empty():
        return None
    if ptap.is_empty() or beyond(layout, nact, ptap, limit_um):
        raise LayoutError(f"N+ Activ lies more than {limit_um} um from any substrate tie")
    near, far = 0.0, limit_um
    if not beyond(layout, nact, ptap, near):
        return 0.0
    while far - near > resolution_um:
        middle = (near + far) / 2
        if beyond(layout, nact, ptap, middle):
            near = middle
        else:
            far = middle
    return far


# ----------------------------------------------------------------------------
# Wide-metal spacing
# ----------------------------------------------------------------------------

def smallest_space(layout, top, layer, wider, run, search):
    """Smallest space in um between a line wider than 'wider' and any shape
    on the same layer over a parallel run above 'run', searched up to
    'search'; None where nothing lies that close. A notch counts as a space:
    two parts of one shape facing each other, one of them wide."""
    metal = region(layout, top, layer)
    if metal.is_empty():
        return None
    # an opening by half the width keeps only what is wider than it
    half = micron(layout, wider / 2)
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return None
    limit = micron(layout, search)
    min_run = micron(layout, run) + 1
    # between separate shapes: the two-layer check sees no notch
    pairs = metal.separation_check(
        wide, limit, False, db.Region.Projection, None, min_run, None)
    distances = [pair.distance() for pair in pairs.each()]
    # within one shape: a notch whose side lies on the wide part's edge
    wide_edges = wide.edges()
    notches = metal.notch_check(limit, False, db.Region.Projection, None, min_run, None)
    for pair in notches.each():
        sides = db.Edges([pair.first, pair.second])
        if not (sides & wide_edges).is_empty():
            distances.append(pair.distance())
    if not distances:
        return None
    return min(distances) * layout.dbu


def measure(path):
    layout, top = load(path)
    results = {"lu_b": worst_tie_distance(layout, top), "spacing": []}
    for name, layer, wider, run, space in SPACING:
        found = smallest_space(layout, top, layer, wider, run, SEARCH_FACTOR * space)
        results["spacing"].append((name, wider, run, space, found))
    return results


def report(results):
    lines = []
    failed = False
    worst = results["lu_b"]
    if worst is None:
        lines.append("LU.b: no N+ Activ outside an n-well")
    else:
        verdict = "met" if worst <= TIE_REACH_UM else "violated"
        failed |= worst > TIE_REACH_UM
        lines.append(f"LU.b: worst distance to a substrate tie {worst:.2f} um"
                     f" (at most {TIE_REACH_UM:g}), {verdict}")
    for name, wider, run, space, found in results["spacing"]:
        rule = f"{name} wider than {wider:g} um, run above {run:g} um"
        if found is None:
            lines.append(f"{rule}: no space below {SEARCH_FACTOR * space:g} um"
                         f" (at least {space:g})")
            continue
        verdict = "met" if found >= space - 1e-6 else "violated"
        failed |= found < space - 1e-6
        lines.append(f"{rule}: smallest space {found:.3f} um (at least {space:g}), {verdict}")
    return lines, failed


def main(argv):
    if len(argv) != 2:
        print("usage: rules.py LAYOUT.gds", file=sys.stderr)
        return 2
    try:
        lines, failed = report(measure(argv[1]))
    except LayoutError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
