"""Measures LU.b and the wide-line spacing of a layout: python3 layout/check_rules.py build/gds/vcfr_array.gds"""

import argparse
import math
import sys

import klayout.db as db

# LAYERS (GDS layer, datatype)
ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METALS = {"metal1": (8, 0), "metal2": (10, 0), "metal3": (30, 0), "metal4": (50, 0), "metal5": (67, 0),
          "topmetal2": (134, 0)}

# RULES
TIE_REACH = 20.0   # LU.b, um
# (figure, layer, width above, run above, least space), in um
SPACING = [("metal1_wide_space_um", "metal1", 0.3, 1.0, 0.22), ("metal1_wide10_space_um", "metal1", 10.0, 10.0, 0.6)]
for metal in ("metal2", "metal3", "metal4", "metal5"):
    SPACING += [(f"{metal}_wide_space_um", metal, 0.39, 1.0, 0.24), (f"{metal}_wide10_space_um", metal, 10.0, 10.0, 0.6)]
SPACING += [("topmetal2_wide_space_um", "topmetal2", 5.0, 50.0, 5.0)]
SEARCH = 10.0      # um beyond the least space within which neighbours are measured
CIRCLE_POINTS = 256


class Unreadable(Exception):
    pass


def read(path, top_name=None):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise Unreadable(f"cannot read {path}: {error}") from None
    tops = [cell for cell in layout.top_cells()]
    if top_name:
        tops = [cell for cell in tops if cell.name == top_name]
    if len(tops) != 1:
        raise Unreadable(f"{path} has {len(tops)} top cells{' named ' + top_name if top_name else ''}; name one with --top")
    return layout, tops[0]


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


# LU.b
def circle(radius):
    points = [db.Point(round(radius * math.cos(2 * math.pi * n / CIRCLE_POINTS)),
                       round(radius * math.sin(2 * math.pi * n / CIRCLE_POINTS))) for n in range(CIRCLE_POINTS)]
    return db.Polygon(points)


def reach(ties, radius):
    grown = db.Region()
    for part in ties.each():
        grown.insert(db.Region(part).minkowski_sum(circle(radius)))
    return grown.merged()


def n_plus_area(layout, cell):
    activ, psd, nwell = (region(layout, cell, layer) for layer in (ACTIV, PSD, NWELL))
    # The channel is counted with its diffusion, which can only lengthen the distance
    return (activ - psd) - nwell


def tie_distance(layout, cell):
    """The farthest that any part of an N+ area outside NWell lies from a tie, in um, or None without ties."""
    activ, psd, nwell = (region(layout, cell, layer) for layer in (ACTIV, PSD, NWELL))
    n_plus = n_plus_area(layout, cell)
    if n_plus.is_empty():
        raise Unreadable("the layout has no N+ area")
    ties = ((activ & psd) - nwell).interacting(region(layout, cell, CONT)).decompose_convex_to_region()
    if ties.is_empty():
        return None
    # Bisect on the radius of a circle grown around the ties until it covers all N+
    low, high = 0, max(n_plus.bbox().width(), n_plus.bbox().height()) + max(ties.bbox().width(), ties.bbox().height())
    high += round(TIE_REACH / layout.dbu)
    while high - low > 1:
        middle = (low + high) // 2
        if (n_plus - reach(ties, middle)).is_empty():
            high = middle
        else:
            low = middle
    # The grown polygon lies inside its circle, so the figure can only come out high: by at most
    # 1.5 nm at 20 um, and one step of the grid
    return high * layout.dbu


# WIDE-LINE SPACING
def least_space(layout, cell, layer, width, run):
    """The least space beside a line wider than width over a run above run, in um, or a reason there is none."""
    # Twice the grid, so that "wider than" and "above" land on whole steps
    scale = 2.0
    grow = db.ICplxTrans(scale)
    metal = region(layout, cell, METALS[layer]).transformed(grow)
    if metal.is_empty():
        return None, "no shape"
    half = round(width / layout.dbu) + 1
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return None, f"no line wider than {width:g} um"
    wide_edges = wide.edges() & metal.edges()
    window = round((SEARCH + max(rule[4] for rule in SPACING)) / layout.dbu * scale)
    pairs = wide_edges.separation_check(metal.edges(), window, False, db.Metrics.Projection, None,
                                        round(run / layout.dbu * scale) + 1, None)
    distances = [pair.distance() for pair in pairs.each() if pair.distance() > 0]
    if not distances:
        return None, f"no neighbour over a run above {run:g} um"
    return min(distances) * layout.dbu / scale, ""


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--top", help="the top cell, where the file has more than one")
    parser.add_argument("--passive", action="store_true",
                        help="the block holds no transistor, so it must have no N+ area and LU.b does not apply")
    arguments = parser.parse_args()

    try:
        layout, cell = read(arguments.gds, arguments.top)
        passive = arguments.passive and n_plus_area(layout, cell).is_empty()
        distance = None if passive else tie_distance(layout, cell)
    except Unreadable as error:
        print(f"check_rules: {error}", file=sys.stderr)
        return 2

    violations = []
    if passive:
        print("tie_distance_um = none (passive block, no N+ area)")
    elif distance is None:
        print("tie_distance_um = none (no substrate tie)")
        violations.append("LU.b: N+ but no substrate tie")
    else:
        print(f"tie_distance_um = {distance:.3f}")
        if distance > TIE_REACH:
            violations.append(f"LU.b: N+ lies {distance:.3f} um from the nearest tie, above {TIE_REACH:g} um")

    for name, layer, width, run, space in SPACING:
        least, reason = least_space(layout, cell, layer, width, run)
        if least is None:
            print(f"{name} = none ({reason})")
            continue
        print(f"{name} = {least:.3f}")
        if least < space - 1e-9:
            violations.append(f"{layer}: {least:.3f} um beside a line wider than {width:g} um, below {space:g} um")

    for violation in violations:
        print(f"violation: {violation}")
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())
