"""Draws the threshold replica's core: klayout -zz -r layout/vt_replica_core.py -rd output=build/gds/vt_replica_core.gds

Needs KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout for the kit's PCells.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from pcells import (GATE_PIN, METAL1, METAL2, METAL3, METAL4, METAL5, NWELL, TGO, TOPMETAL1, TOPVIA1, VIA1, VIA2,
                    VIA3, VIA4, Drawing, fail, finger_geometry, ptap, transistor)

OUTPUT = globals().get("output", "build/gds/vt_replica_core.gds")

# PLACEMENT
# Rows from the bottom up, each a list of groups (kind, tie net, items) packed from the left. A
# transistor is (name, cell, w, l, ng, source, gate, drain); a dummy has every terminal on the
# tie's net. A resistor is (name, "rppd", w, l, segments, end, end): straight segments in series,
# the first end at the bottom of the first segment. The gate ladder is (names, LADDER, w, lengths,
# segments, ends, ends): two resistors' segments interleaved between two dummies. Each 160/10
# cascode is drawn as two halves of eight fingers, placed so that every cascode's two halves are
# point-symmetric about the middle of the six cascode rows.
N, P, R, LADDER = "nmosHV", "pmosHV", "rppd", "ladder"
ND = ("dummy", N, 10, 10, 1, "vss", "vss", "vss")


def cascode_row(left, right):
    return [("n", "vss", [ND, left, right, ND])]


CA1 = ("xca1", N, 80, 10, 8, "rep_d1", "vcas", "pa")
CA2 = ("xca2", N, 80, 10, 8, "rep_d2", "vcas", "pa")
CB1 = ("xcb1", N, 80, 10, 8, "rep_d3", "vcas", "err")
CB2 = ("xcb2", N, 80, 10, 8, "rep_d3", "vcas", "err")
CB3 = ("xcb3", N, 80, 10, 8, "rep_d4", "vcas", "err")
CB4 = ("xcb4", N, 80, 10, 8, "rep_d4", "vcas", "err")

ROWS = [
    # gate ladder side by side, then the sense pairs' degeneration, drain and loop resistors
    [("r", "vss", [
        ("xr1 xr2", LADDER, 1, (432, 424.6), 10, ("rep_g3", "rep_g1"), ("rep_g1", "vtr")),
        ("xr3", R, 4, 34.6, 1, "vtr", "z_fb"),
        ("xj1", R, 2, 0.5, 1, "rep_g1", "rep_g2"),
        ("xj2", R, 2, 0.5, 1, "rep_g3", "rep_g4"),
        ("xrc", R, 1, 190, 4, "z", "zc"),
        ("xrs1", R, 1, 385, 8, "cs1", "es1"),
        ("xrs2", R, 1, 385, 8, "cs1", "es2"),
        ("xrs3", R, 1, 385, 8, "cs2", "es3"),
        ("xrs4", R, 1, 385, 8, "cs2", "es4"),
        ("xrd5", R, 1, 289, 6, "ds5", "vss"),
        ("xrd6", R, 1, 289, 6, "ds6", "vss"),
        ("xrz", R, 1, 577, 12, "n1s", "zs"),
        ("xrsh", R, 1, 577, 12, "rep_s", "vss"),
    ])],
    # vtr sink, source sink, local reference and start-up sinks
    [("n", "vss", [
        ("xsk", N, 120, 10, 12, "vss", "nr", "z"),
        ("xs7", N, 20, 10, 2, "vss", "n1s_fb", "rep_s"),
        ("xcd", N, 10, 10, 1, "rep_s", "vcas", "vcas"),
        ("xnr", N, 10, 10, 1, "vss", "nr", "nr"),
        ("xsu4", N, 10, 10, 1, "vss", "nr", "msu"),
        ("xsu2", N, 0.5, 10, 1, "vss", "nr", "su"),
    ])],
    cascode_row(CA1, CB1),
    cascode_row(CB3, CA2),
    cascode_row(CB2, CB4),
    cascode_row(CB4, CB2),
    cascode_row(CA2, CB3),
    cascode_row(CB1, CA1),
    # sense pairs common-centroid: the ns inputs at both ends, the vcm inputs in the middle
    [("p", "cs1", [("dummy", P, 10, 10, 1, "cs1", "cs1", "cs1"),
                   ("xs1", P, 40, 10, 4, "es1", "rep_d1", "ns"), ("xs2", P, 40, 10, 4, "es2", "vcm", "n1s")]),
     ("p", "cs2", [("xs4", P, 40, 10, 4, "es4", "vcm", "n1s"), ("xs3", P, 40, 10, 4, "es3", "rep_s", "ns"),
                   ("dummy", P, 10, 10, 1, "cs2", "cs2", "cs2")])],
    # vtr driver
    [("p", "vdd", [
        ("dummy", P, 8, 10, 1, "vdd", "vdd", "vdd"),
        ("xdr", P, 64, 10, 8, "mdr", "err", "z"), ("xdr2", P, 64, 10, 8, "vdd", "err", "mdr"),
        ("dummy", P, 8, 10, 1, "vdd", "vdd", "vdd"),
    ])],
    # 1:2 mirror, lower devices, with the PMOS current sources
    [("p", "vdd", [
        ("dummy", P, 10, 10, 1, "vdd", "vdd", "vdd"),
        ("xpb1b", P, 20, 10, 2, "vdd", "pa", "mpb1"), ("xpa2", P, 20, 10, 2, "vdd", "pa", "mpa"),
        ("xpb2b", P, 20, 10, 2, "vdd", "pa", "mpb2"),
        ("dummy", P, 10, 10, 1, "vdd", "vdd", "vdd"),
        ("xil", P, 3.2, 4, 1, "vdd", "pbias", "rep_g3"),
        ("xid", P, 0.8, 4, 1, "vdd", "pbias", "vcas"),
        ("xib", P, 0.8, 4, 1, "vdd", "pbias", "nr"),
        ("xts1", P, 1.6, 4, 1, "vdd", "pbias", "cs1"),
        ("xts2", P, 1.6, 4, 1, "vdd", "pbias", "cs2"),
        ("xsu1", P, 1, 10, 1, "vdd", "pa", "su"),
        ("xsrunp", P, 1, 0.5, 1, "vdd", "standby", "run"),
        ("xspa", P, 1, 1, 1, "vdd", "run", "pa"),
    ])],
    # 1:2 mirror, upper devices: the diode between its two copies
    [("p", "vdd", [
        ("dummy", P, 10, 10, 1, "vdd", "vdd", "vdd"),
        ("xpb1", P, 20, 10, 2, "mpb1", "pa", "err"), ("xpa", P, 20, 10, 2, "mpa", "pa", "pa"),
        ("xpb2", P, 20, 10, 2, "mpb2", "pa", "err"),
        ("dummy", P, 10, 10, 1, "vdd", "vdd", "vdd"),
        ("xsu3", P, 2, 2, 1, "err", "su", "msu"),
    ]),
     # sense mirror load in matched series pairs, and the standby switches
     ("n", "vss", [
        ND, ("xs5", N, 8, 10, 1, "ms5", "ns", "ns"), ("xs6", N, 8, 10, 1, "ms6", "ns", "n1s"), ND,
        ND, ("xs5b", N, 8, 10, 1, "ds5", "ns", "ms5"), ("xs6b", N, 8, 10, 1, "ds6", "ns", "ms6"), ND,
        ("xsrunn", N, 0.5, 0.5, 1, "vss", "standby", "run"),
        ("xserr", N, 0.5, 1, 1, "vss", "standby", "err"),
        ("xsnr", N, 0.5, 1, 1, "vss", "standby", "nr"),
        ("xsn1s", N, 0.5, 1, 1, "vss", "standby", "n1s"),
        ("xssu", N, 0.5, 1, 1, "vss", "standby", "su"),
    ])],
]

# MIM capacitors over the block: (name, width, height, plates, top plate, bottom plate, row, x).
# The plates sit side by side, centred on the top plate's bus in the channel over that row. The
# 14 pF capacitor is two plates of half its width, since the kit allows 5625 um2 a MIM device;
# LVS adds their widths back into the schematic's one device.
CAPS = [
    ("xcc", 49, 98, 2, "zc", "err", 4, 30.0),
    ("xcz", 37, 37, 1, "zs", "vss", 0, 140.0),
]
PLATE_GAP = 2.0

PORTS = ["rep_d1", "rep_d2", "rep_d3", "rep_d4", "rep_g1", "rep_g2", "rep_g3", "rep_g4", "rep_s", "vcm", "vtr",
         "nbias", "pbias", "vdd", "vss", "z", "z_fb", "n1s", "n1s_fb", "standby"]

# GEOMETRY (um, from a PCell's origin at the lower left of its Activ or resistor body)
GAP = 1.6             # Activ to Activ, and resistor to resistor
RESISTOR_GAP = 1.0    # between the segments of one resistor
GROUP_GAP = 5.5
TIE = (-1.9, -1.3)    # substrate tie under an NMOS or resistor group
NTAP = (-2.3, -1.3)   # ntap under a PMOS group; the kit's ntap1 is 1 um tall
HEAD = 0.28           # middle of a resistor's contact head beyond its body
WELL_MARGIN = 0.62
TGO_MARGIN = 0.62
ROW_SPACE = 2.8       # from over a channel's top bus to the next row's Activ

# TRACKS
# Metal2 risers go up from every pin to a Metal3 bus of its net in the channel over the row;
# Metal2 trunks right of the rows join the buses of a net that has pins in several rows.
RISER = 0.20
BUS = 0.28
BUS_PITCH = 0.55
TRUNK_PITCH = 0.60


def snap(value):
    return round(value / 0.005) * 0.005


def nets_of(item):
    if item[1] == LADDER:
        return item[5] + item[6]
    return item[5:]


def geometry(item):
    """Height and width of an item's body."""
    name, cell, w, l, count = item[:5]
    if cell == LADDER:
        return snap(max(l) / count), (2 * count + 2) * (w + RESISTOR_GAP) - RESISTOR_GAP
    if cell == R:
        return snap(l / count), count * (w + RESISTOR_GAP) - RESISTOR_GAP
    finger_width, _, _, width = finger_geometry(w, l, count)
    return finger_width, width


def draw_transistor(drawing, pins, item, x, y, rail, tie_top):
    pins.extend(transistor(drawing, item, x, y, rail, tie_top))


def draw_resistor(drawing, pins, item, x, y, rail, tie_top):
    """Segments joined at alternate ends by Metal1; the rail's end drops to the tie."""
    name, cell, w, l, segments, first, last = item
    heads = []
    for n, length in enumerate(segment_lengths(l, segments)):
        left = x + n * (w + RESISTOR_GAP)
        drawing.place(drawing.pcell(R, w=f"{w}u", l=f"{length}u", b="0"), left, y)
        heads.append((left, y - HEAD, y + length + HEAD))
    for n in range(segments - 1):
        (a, bottom_a, top_a), (b, bottom_b, top_b) = heads[n], heads[n + 1]
        y1, y2 = (bottom_a - 0.15, bottom_a + 0.15) if n % 2 else (min(top_a, top_b) - 0.15, max(top_a, top_b) + 0.15)
        drawing.rect(METAL1, a + w - 0.02, y1, b + 0.02, y2)
    ends = [(first, heads[0][0] + 0.25, heads[0][1])]
    last_x, last_bottom, last_top = heads[-1]
    ends.append((last, last_x + w - 0.25, last_top if segments % 2 else last_bottom))
    for net, px, py in ends:
        if net == rail and py < y:
            drawing.rect(METAL1, px - 0.145, tie_top, px + 0.145, py)
        else:
            pins.append((net, px, py))


def segment_lengths(l, segments):
    """Equal segments on the 10 nm grid, the last taking the remainder."""
    share = round(l / segments, 2)
    return [share] * (segments - 1) + [round(l - share * (segments - 1), 3)]


def draw_ladder(drawing, pins, item, x, y, rail, tie_top):
    """Both resistors start and end at the top of their segments. The first one's joints are
    Metal1 led round the second one's heads, the second one's joints Metal2 over them, and the
    dummies at both ends are tied to the substrate by both heads."""
    name, cell, w, lengths, segments, *ends = item
    pitch = w + RESISTOR_GAP
    if segments % 2:
        fail("a ladder needs an even number of segments a resistor")

    # DUMMIES
    dummy_length = segment_lengths(lengths[0], segments)[0]
    dummy = drawing.pcell(R, w=f"{w}u", l=f"{dummy_length}u", b="0")
    for left, strip in ((x, x - 0.45), (x + (2 * segments + 1) * pitch, x + (2 * segments + 2) * pitch - 0.55)):
        drawing.place(dummy, left, y)
        top = y + dummy_length + HEAD
        drawing.rect(METAL1, strip, tie_top, strip + 0.3, top + 0.15)
        for head in (y - HEAD, top):
            drawing.rect(METAL1, min(strip, left), head - 0.15, max(strip + 0.3, left + w), head + 0.15)

    # SEGMENTS
    for r, (l, (first, last)) in enumerate(zip(lengths, ends)):
        heads = []
        for k, length in enumerate(segment_lengths(l, segments)):
            left = x + (1 + 2 * k + r) * pitch
            drawing.place(drawing.pcell(R, w=f"{w}u", l=f"{length}u", b="0"), left, y)
            heads.append((left + w / 2, y - HEAD, y + length + HEAD))
        pins.append((first, heads[0][0], heads[0][2]))
        pins.append((last, heads[-1][0], heads[-1][2]))
        for k in range(segments - 1):
            (a, bottom_a, top_a), (b, bottom_b, top_b) = heads[k], heads[k + 1]
            if r == 0:
                level = bottom_a - 0.6 if k % 2 == 0 else max(top_a, top_b) + 0.6
                for head_x, head_y in ((a, top_a if k % 2 else bottom_a), (b, top_b if k % 2 else bottom_b)):
                    drawing.rect(METAL1, head_x - 0.15, min(head_y, level), head_x + 0.15, max(head_y, level))
                drawing.rect(METAL1, a - 0.15, level - 0.15, b + 0.15, level + 0.15)
            else:
                level_a, level_b = (bottom_a, bottom_b) if k % 2 == 0 else (top_a, top_b)
                drawing.via(VIA1, a, level_a)
                drawing.via(VIA1, b, level_b)
                drawing.rect(METAL2, a, min(level_a, level_b) - 0.145, b, max(level_a, level_b) + 0.145)


def draw_row(drawing, groups, y, tie_pins):
    pins, ties, x, top = [], {}, 0.0, y
    for kind, rail, items in groups:
        places = []
        for item in items:
            places.append(x)
            x += geometry(item)[1] + GAP
        first, last = places[0], x - GAP
        left, right = first - 1.0, last + 1.4
        height = max(geometry(item)[0] for item in items)
        for item in items:
            top = max(top, y + geometry(item)[0] + (GATE_PIN if item[1] in (N, P) else HEAD + 0.9) + 0.5)

        # TIE
        if kind == "p":
            drawing.place(drawing.pcell("ntap1", w=f"{right - left:.2f}u", l="1u"), left, y + NTAP[0])
            drawing.rect(METAL1, left + 0.23, y + NTAP[0] + 0.03, right - 0.23, y + NTAP[1] - 0.03)
            drawing.rect(NWELL, left - 0.4, y + NTAP[0] - 0.4, right + 0.4, y + height + WELL_MARGIN)
            tie_top, tie_y = y + NTAP[1] - 0.03, y + sum(NTAP) / 2
        else:
            ptap(drawing, left, y + TIE[0], right, y + TIE[1])
            tie_top, tie_y = y + TIE[1], y + sum(TIE) / 2
        if kind != "r":
            drawing.rect(TGO, first - TGO_MARGIN, y - TGO_MARGIN, last + TGO_MARGIN, y + height + TGO_MARGIN)
        ties[rail] = (left, tie_y)
        if rail in tie_pins:
            pins.append((rail, right - 0.4, tie_y))

        # ITEMS
        for item, place in zip(items, places):
            draw = {R: draw_resistor, LADDER: draw_ladder}.get(item[1], draw_transistor)
            draw(drawing, pins, item, place, y, rail, tie_top)
        x = last + GROUP_GAP
    return pins, ties, snap(top), x


def cap_taps_of(cap):
    """Where each plate's bottom and the top plates' landing meet their buses."""
    name, width, height, plates, top_net, bottom_net, row, x = cap
    bottoms = [(bottom_net, x + n * (width + PLATE_GAP) + width / 2) for n in range(plates)]
    return bottoms + [(top_net, x + plates * (width + PLATE_GAP) - PLATE_GAP + 2.42)]


def stack_up(drawing, x, y):
    """Via3 and Via4 on one spot; the Metal4 between is stretched over its least area."""
    drawing.via(VIA3, x, y)
    drawing.via(VIA4, x, y)
    drawing.rect(METAL4, x - 0.145, y - 0.3, x + 0.145, y + 0.3)


def draw_cap(drawing, cap, bus_y):
    """The kit's MIM plates with a via stack from each bottom plate down to its bus, and the top
    plates joined on TopMetal1 and led out to a stack on their own bus."""
    name, width, height, plates, top_net, bottom_net, row, x = cap
    landing_y = bus_y[(row, top_net)]
    y = landing_y - height / 2
    plate = drawing.pcell("cmim", w=f"{width}u", l=f"{height}u")
    for n in range(plates):
        drawing.place(plate, x + n * (width + PLATE_GAP), y)
    *bottoms, (_, landing_x) = cap_taps_of(cap)
    for _, bottom_x in bottoms:
        stack_up(drawing, bottom_x, bus_y[(row, bottom_net)])
    stack_up(drawing, landing_x, landing_y)
    drawing.square(METAL5, landing_x, landing_y, 1.64)
    drawing.square(TOPVIA1, landing_x, landing_y, 0.42)
    drawing.rect(TOPMETAL1, x + 1.0, landing_y - 0.82, landing_x + 0.82, landing_y + 0.82)


def main():
    drawing = Drawing("vt_replica_core")

    # NETS THAT NEED A TIE PIN
    # A rail is carried on buses when its ties lie in several rows or a device or capacitor
    # uses it off its tie.
    rows_of_rail, used = {}, set()
    for index, groups in enumerate(ROWS):
        for kind, rail, items in groups:
            rows_of_rail.setdefault(rail, set()).add(index)
            for item in items:
                nets = nets_of(item)
                used.update(net for net in nets if net != rail)
    used.update(net for cap in CAPS for net in cap[4:6])
    tie_pins = {rail for rail, rows in rows_of_rail.items() if len(rows) > 1 or rail in used}

    # ROWS AND CHANNELS
    cap_taps = {}
    for cap in CAPS:
        cap_taps.setdefault(cap[6], []).extend(cap_taps_of(cap))
    rows, bus_y, y, edge = [], {}, 0.0, 0.0
    for index, groups in enumerate(ROWS):
        pins, ties, top, right = draw_row(drawing, groups, y, tie_pins)
        nets = sorted({net for net, _, _ in pins} | {net for net, _ in cap_taps.get(index, [])})
        for level, net in enumerate(nets):
            bus_y[(index, net)] = snap(top + 0.4 + level * BUS_PITCH)
        rows.append((pins, ties))
        edge = max([edge, right] + [x + 1.0 for _, x in cap_taps.get(index, [])])
        y = snap(top + 0.4 + len(nets) * BUS_PITCH + ROW_SPACE)

    # TRUNKS
    row_count = {}
    for index, net in bus_y:
        row_count[net] = row_count.get(net, 0) + 1
    shared = sorted(net for net, count in row_count.items() if count > 1)
    trunk_x = {net: edge + 1.0 + n * TRUNK_PITCH for n, net in enumerate(shared)}
    for net in shared:
        ends = sorted(y for (index, other), y in bus_y.items() if other == net)
        for y in ends:
            drawing.via(VIA2, trunk_x[net], y)
        drawing.rect(METAL2, trunk_x[net] - RISER / 2, ends[0], trunk_x[net] + RISER / 2, ends[-1])

    # BUSES AND RISERS
    labelled = set()
    for index, (pins, ties) in enumerate(rows):
        for (row, net), y in sorted(bus_y.items()):
            if row != index:
                continue
            xs = [x for other, x, _ in pins if other == net] + [x for other, x in cap_taps.get(index, []) if other == net]
            if net in shared:
                xs.append(trunk_x[net])
            if len(xs) < 2 and net not in PORTS:
                fail(f"net {net} has one pin")
            # A bus of one pin is stretched to 0.6 um, over Metal3's least area (M3.d)
            drawing.rect(METAL3, min(xs) - 0.145, y - BUS / 2, max(max(xs) + 0.145, min(xs) + 0.455), y + BUS / 2)
            if net in PORTS and net not in labelled:
                drawing.label(METAL3, net, min(xs), y)
                labelled.add(net)
        for net, x, pin_y in pins:
            drawing.via(VIA1, x, pin_y)
            drawing.rect(METAL2, x - RISER / 2, pin_y, x + RISER / 2, bus_y[(index, net)])
            drawing.via(VIA2, x, bus_y[(index, net)])

    # CAPACITORS
    for cap in CAPS:
        draw_cap(drawing, cap, bus_y)

    # PORTS WITH NO WIRE
    for net in PORTS:
        if net not in labelled:
            for pins, ties in rows:
                if net in ties:
                    drawing.label(METAL1, net, ties[net][0] + 0.6, ties[net][1])
                    labelled.add(net)
                    break
    # A port that no device uses (nbias) gets a Metal3 stub of its own, so the cell keeps the
    # schematic's ports.
    for n, net in enumerate(net for net in PORTS if net not in labelled):
        drawing.rect(METAL3, -3.0, n * 1.0, -2.0, n * 1.0 + 0.3)
        drawing.label(METAL3, net, -2.5, n * 1.0 + 0.15)

    drawing.write(OUTPUT)


main()
