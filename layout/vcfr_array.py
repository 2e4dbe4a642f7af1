"""Draws the VCFR array: klayout -zz -r layout/vcfr_array.py -rd output=build/gds/vcfr_array.gds

Needs KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout for the kit's PCells.
"""

import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from pcells import CONT, GATPOLY, METAL1, METAL2, METAL3, TGO, VIA1, VIA2, Drawing, Tracks, box, fail, ptap

OUTPUT = globals().get("output", "build/gds/vcfr_array.gds")

# GRID
# Units sit in rows with their channels along x. Rows -5 to 5 and columns 0 to 9 hold the active
# units, and rows -6 and 6 and columns -1 and 10 are the dummy ring.
PITCH_X = 12.0
PITCH_Y = 6.0
COLUMNS = range(-1, 11)
ROWS = range(-6, 7)

# UNIT GEOMETRY (um, from the PCell's origin at the lower left of its Activ)
ACTIV_LENGTH = 10.68
ACTIV_WIDTH = 2.0
GATE_X = 5.34                  # middle of the poly
LEFT_STRIP = (0.07, 0.23)      # the PCell's Metal1 over each diffusion
RIGHT_STRIP = (10.45, 10.61)
LEFT_PAD = (-0.35, 0.23)       # Metal1 widened into the gap for a via
RIGHT_PAD = (10.45, 11.03)
POLY_TAB = (2.18, 2.43)
GATE_CONT = (2.20, 2.36)
GATE_PAD = (2.15, 2.41)
TGO_ROW = (-0.52, 2.77)

# TRACKS
# Metal2 lanes over the units join terminals to Metal3 trunks; Metal2 lanes in the gate channel
# above each row carry the gates. Lanes are 0.28 um wide, under the 0.39 um of a wide Metal2 line.
LANE_WIDTH = 0.28
TERMINAL_LANES = [0.25, 0.75, 1.25, 1.75]
GATE_LANES = [2.95, 3.50, 4.05]
TRUNK_WIDTH = 0.30
TRUNK_PITCH = 0.60
VIA = 0.19

# SUBSTRATE TIES
# A tie row sits above every unit row, 4.5 to 5.0 um over its Activ, so no N+ lies more than
# about 5 um from a tie (LU.b allows 20 um). The Metal1 of a tie row is a wide line (0.5 um).
TIE_ROW = (4.50, 5.00)
RING_WIDTH = 2.0


def origin(column, row):
    return (column + 1) * PITCH_X, (row + 6) * PITCH_Y


# PLACEMENT
# Each entry is (VCFR, string, column, row, left net, right net), in chain order.
def r_in_string(vcfr, string, side, k, start, end):
    """Five units in row +k and five in row -k at the same columns, joined at the outer edge."""
    columns = [4, 3, 2, 1, 0] if side == "left" else [5, 6, 7, 8, 9]
    units = []
    nodes = [start] + [f"{string}_{n}" for n in range(1, 10)] + [end]
    for n, column in enumerate(columns):
        a, b = nodes[n], nodes[n + 1]
        left, right = (b, a) if side == "left" else (a, b)
        units.append((vcfr, string, column, k, left, right))
    for n, column in enumerate(reversed(columns)):
        a, b = nodes[5 + n], nodes[6 + n]
        left, right = (a, b) if side == "left" else (b, a)
        units.append((vcfr, string, column, -k, left, right))
    return units


def chain(vcfr, string, start, end, places):
    """A chain of units at (column, row, direction); direction +1 runs left to right."""
    nodes = [start] + [f"{string}_{n}" for n in range(1, len(places))] + [end]
    units = []
    for n, (column, row, direction) in enumerate(places):
        a, b = nodes[n], nodes[n + 1]
        left, right = (a, b) if direction > 0 else (b, a)
        units.append((vcfr, string, column, row, left, right))
    return units


def placement():
    units = []

    # R_in: the p strings alternate sides with the n strings from one row pair to the next
    strings = {"p": "abcd", "n": "abcd"}
    used = {"p": 0, "n": 0}
    for k in (2, 3, 4, 5):
        for side in ("left", "right"):
            half = "p" if (k % 2 == 0) == (side == "left") else "n"
            branch = strings[half][used[half]]
            used[half] += 1
            units += r_in_string(f"r_in{half}", f"in{half}{branch}", side, k, f"in{half}", f"sum{half}")

    # R_F1 and R_F2 in rows 1 and -1, each VCFR three units on one row and two on the other
    units += chain("r_fp1", "fbp1", "sump", "fbmidp",
                   [(9, -1, -1), (8, -1, -1), (0, 1, 1), (1, 1, 1), (2, 1, 1)])
    units += chain("r_fp2", "fbp2", "fbmidp", "outp",
                   [(3, 1, 1), (4, 1, 1), (5, -1, 1), (6, -1, 1), (7, -1, 1)])
    units += chain("r_fn1", "fbn1", "sumn", "fbmidn",
                   [(0, -1, 1), (1, -1, 1), (9, 1, -1), (8, 1, -1), (7, 1, -1)])
    units += chain("r_fn2", "fbn2", "fbmidn", "outn",
                   [(6, 1, -1), (5, 1, -1), (4, -1, -1), (3, -1, -1), (2, -1, -1)])

    # Replica at the centre, sources facing
    units += [("replica", "rep1", 3, 0, "rep_d1", "rep_s"), ("replica", "rep2", 4, 0, "rep_s", "rep_d2"),
              ("replica", "rep3", 5, 0, "rep_d3", "rep_s"), ("replica", "rep4", 6, 0, "rep_s", "rep_d4")]
    return units


PORTS = ["inp", "inn", "sump", "sumn", "fbmidp", "fbmidn", "outp", "outn",
         "rep_d1", "rep_d2", "rep_d3", "rep_d4", "rep_s"]
GATES = {"r_inp": "g_inp", "r_inn": "g_inn", "r_fp1": "g_fbp1", "r_fp2": "g_fbp2",
         "r_fn1": "g_fbn1", "r_fn2": "g_fbn2"}


def gate_of(unit):
    vcfr, string = unit[0], unit[1]
    return GATES[vcfr] if vcfr in GATES else f"rep_g{string[-1]}"


# CHECKS OF THE PLACEMENT
def centroid_offsets(units):
    centre_x = (origin(0, 0)[0] + origin(9, 0)[0]) / 2 + ACTIV_LENGTH / 2
    centre_y = origin(0, 0)[1] + ACTIV_WIDTH / 2
    groups = {}
    for unit in units:
        x, y = origin(unit[2], unit[3])
        groups.setdefault(unit[0], []).append((x + ACTIV_LENGTH / 2, y + ACTIV_WIDTH / 2))
    offsets = {}
    for name, points in groups.items():
        dx = sum(p[0] for p in points) / len(points) - centre_x
        dy = sum(p[1] for p in points) / len(points) - centre_y
        offsets[name] = (len(points), dx, dy)
    return offsets


def check_placement(units):
    places = [(unit[2], unit[3]) for unit in units]
    assert len(places) == len(set(places)), "two units in one place"
    assert len(units) == 104, f"{len(units)} units, the schematic has 104"
    for string in {unit[1] for unit in units}:
        columns = {unit[2] for unit in units if unit[1] == string}
        rows = {unit[3] for unit in units if unit[1] == string}
        if string.startswith(("in", "fb")):
            assert len(columns) > 1 and len(rows) > 1, f"string {string} lies in one line"
    worst = 0.0
    print("VCFR       units   dx um   dy um   dx pitch  dy pitch")
    for name, (count, dx, dy) in sorted(centroid_offsets(units).items()):
        distance = ((dx / PITCH_X) ** 2 + (dy / PITCH_Y) ** 2) ** 0.5
        worst = max(worst, distance)
        print(f"{name:10s} {count:5d} {dx:7.2f} {dy:7.2f} {dx / PITCH_X:9.2f} {dy / PITCH_Y:9.2f}")
    print(f"centroid_offset_pitches = {worst:.3f}")
    if worst > 1.0:
        fail(f"a centroid lies {worst:.2f} unit pitches from the centre")


# DRAWING
def unit_cell(drawing):
    """The kit's PCell with a poly contact above its gate, placed once and repeated."""
    layout = drawing.layout
    device = drawing.pcell("nmosHV", w="2u", l="10u", ng="1")
    unit = layout.create_cell("vcfr_unit")
    unit.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans()))
    for layer, (y1, y2), half in ((GATPOLY, POLY_TAB, 0.18), (CONT, GATE_CONT, 0.08), (METAL1, GATE_PAD, 0.13)):
        unit.shapes(layout.layer(*layer)).insert(box(GATE_X - half, y1, GATE_X + half, y2))
    return unit


def draw(units):
    drawing = Drawing("vcfr_array")
    unit = unit_cell(drawing)
    by_place = {(u[2], u[3]): u for u in units}
    left_edge = origin(-1, 0)[0]
    right_edge = origin(10, 0)[0] + ACTIV_LENGTH

    # UNITS AND DUMMIES
    for column in COLUMNS:
        for row in ROWS:
            x, y = origin(column, row)
            drawing.place(unit, x, y)
            if (column, row) not in by_place:
                # Dummy: both diffusions to the tie row below, gate to the tie row above
                for a, b in (LEFT_STRIP, RIGHT_STRIP):
                    drawing.rect(METAL1, x + a, y - PITCH_Y + TIE_ROW[1], x + b, y + ACTIV_WIDTH)
                drawing.rect(METAL1, x + GATE_X - 0.13, y + GATE_PAD[0], x + GATE_X + 0.13, y + TIE_ROW[0])
    for row in ROWS:
        y = origin(0, row)[1]
        drawing.rect(TGO, left_edge - 0.27, y + TGO_ROW[0], right_edge + 0.27, y + TGO_ROW[1])

    # SUBSTRATE TIES AND RING
    ring_left, ring_right = left_edge - 2.0 - RING_WIDTH, right_edge + 2.0 + RING_WIDTH
    tie_rows = [origin(0, row)[1] + TIE_ROW[0] for row in [ROWS[0] - 1] + list(ROWS)]
    ring_bottom, ring_top = tie_rows[0], tie_rows[-1] + TIE_ROW[1] - TIE_ROW[0]
    ties = [(ring_left, ring_bottom, ring_left + RING_WIDTH, ring_top),
            (ring_right - RING_WIDTH, ring_bottom, ring_right, ring_top)]
    ties += [(ring_left, y, ring_right, y + TIE_ROW[1] - TIE_ROW[0]) for y in tie_rows]
    inner_left, inner_right = ring_left + RING_WIDTH, ring_right - RING_WIDTH
    for n, tie in enumerate(ties):
        # Tie rows keep their contacts off the ring's sides, which have their own
        ptap(drawing, *tie, contact_span=(inner_left + 0.2, inner_right - 0.2) if n >= 2 else None)
    drawing.label(METAL1, "vss", ring_left + RING_WIDTH / 2, (ring_bottom + ring_top) / 2)

    # TERMINALS
    # Terminals of one net that face each other across a gap share a Metal1 jumper; every other
    # group of terminals gets a via stack, a Metal2 lane over its row and, across rows, a Metal3 trunk.
    tracks = Tracks(TRUNK_PITCH, lane_margin=0.4, trunk_margin=0.3)
    groups, dangling = {}, set()
    for u in units:
        x, y = origin(u[2], u[3])
        for net, pad, side in ((u[4], LEFT_PAD, "left"), (u[5], RIGHT_PAD, "right")):
            drawing.rect(METAL1, x + pad[0], y, x + pad[1], y + ACTIV_WIDTH)
            neighbour = by_place.get((u[2] + (1 if side == "right" else -1), u[3]))
            joined = neighbour is not None and neighbour[4 if side == "right" else 5] == net
            if joined and side == "right":
                drawing.rect(METAL1, x + RIGHT_PAD[0], y, x + PITCH_X + LEFT_PAD[1], y + ACTIV_WIDTH)
                groups.setdefault(net, []).append((x + (RIGHT_PAD[1] + PITCH_X + LEFT_PAD[0]) / 2, u[3]))
            elif not joined:
                groups.setdefault(net, []).append((x + sum(pad) / 2, u[3]))
                dangling.add(net)

    for net, points in sorted(groups.items(), key=lambda item: -len(item[1])):
        rows = sorted({row for _, row in points})
        if len(points) == 1 and net not in PORTS:
            if net in dangling:
                fail(f"net {net} has one terminal")
            continue
        trunk_x = None
        if len(rows) > 1:
            xs = sorted(x for x, _ in points)
            ys = [origin(0, row)[1] for row in rows]
            trunk_x = tracks.trunk(ys[0], ys[-1] + ACTIV_WIDTH, xs[len(xs) // 2], net)
        vias = []
        for x, row in points:
            y = origin(0, row)[1]
            if len(points) == 1:
                break
            end = trunk_x if trunk_x is not None else (points[-1][0] if (x, row) == points[0] else points[0][0])
            level = tracks.lane(("terminal", row), TERMINAL_LANES, x, end, net)
            drawing.lane(min(x, end), max(x, end), y + level, LANE_WIDTH)
            drawing.square(VIA1, x, y + level, VIA)
            if trunk_x is not None:
                drawing.square(VIA2, trunk_x, y + level, VIA)
                vias.append(y + level)
        if trunk_x is not None:
            drawing.rect(METAL3, trunk_x - TRUNK_WIDTH / 2, min(vias) - 0.25, trunk_x + TRUNK_WIDTH / 2, max(vias) + 0.25)
            if net in PORTS:
                drawing.label(METAL3, net, trunk_x, min(vias))
        elif net in PORTS:
            x, row = points[0]
            drawing.label(METAL1, net, x, origin(0, row)[1] + 1.0)

    # GATES
    # Each unit's poly contact rises on Metal1 to its VCFR's lane in the gate channel above its row.
    gate_units = {}
    for u in units:
        gate_units.setdefault(gate_of(u), []).append(u)
    for net, members in sorted(gate_units.items(), key=lambda item: -len(item[1])):
        rows = sorted({u[3] for u in members})
        xs = [origin(u[2], u[3])[0] + GATE_X for u in members]
        trunk_x = None
        if len(rows) > 1:
            ys = [origin(0, row)[1] for row in rows]
            prefer = sorted(xs)[len(xs) // 2]
            trunk_x = tracks.trunk(ys[0] + GATE_LANES[0], ys[-1] + GATE_LANES[-1], prefer, net)
        levels = []
        for row in rows:
            y = origin(0, row)[1]
            row_xs = [origin(u[2], u[3])[0] + GATE_X for u in members if u[3] == row]
            span = row_xs + ([trunk_x] if trunk_x is not None else [])
            level = tracks.lane(("gate", row), GATE_LANES, min(span), max(span), net)
            levels.append(y + level)
            drawing.lane(min(span), max(span), y + level, LANE_WIDTH)
            for x in row_xs:
                drawing.rect(METAL1, x - 0.13, y + GATE_PAD[0], x + 0.13, y + level + 0.15)
                drawing.square(VIA1, x, y + level, VIA)
            if trunk_x is not None:
                drawing.square(VIA2, trunk_x, y + level, VIA)
        if trunk_x is not None:
            drawing.rect(METAL3, trunk_x - TRUNK_WIDTH / 2, min(levels) - 0.25, trunk_x + TRUNK_WIDTH / 2, max(levels) + 0.25)
            drawing.label(METAL3, net, trunk_x, min(levels))
        else:
            drawing.label(METAL2, net, xs[0], levels[0])
    return drawing


def main():
    units = placement()
    check_placement(units)
    drawing = draw(units)
    drawing.layout.write(OUTPUT)
    bbox = drawing.top.dbbox()
    print(f"array_width_um = {bbox.width():.2f}")
    print(f"array_height_um = {bbox.height():.2f}")


main()
