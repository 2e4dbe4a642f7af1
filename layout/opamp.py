"""Draws the op-amp: klayout -zz -r layout/opamp.py -rd output=build/gds/opamp.gds

Needs KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout for the kit's PCells.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pcells
from pcells import (ACTIV, CONT, GATPOLY, METAL1, METAL2, METAL3, METAL4, METAL5, NWELL, TGO, TOPMETAL1,
                    TOPVIA1, VIA1, VIA2, VIA3, VIA4, Tracks, fail)

OUTPUT = globals().get("output", "build/gds/opamp.gds")

# PLACEMENT
# Rows from the bottom, each a list of (device, kind, finger width, length, fingers, drain, gate,
# source) from left to right about the centre line; resistors give (name, kind, width, length,
# bends, end a, end b). The p half of the output stage lies left and its n twin at the same place
# on the right. The input pair is common-centroid (A B B A, each device split in two), and the
# mirrors and the drivers have a dummy at each end.
ROWS = [
    ("ties", "ptap"),
    ("switches", [("xswp", "nmosHV", 10, 0.5, 2, "outp", "on", "qp"),
                  ("xparkp", "nmosHV", 2, 0.5, 1, "qp", "park", "xp"),
                  ("xinvn", "nmosHV", 1, 0.5, 1, "on", "amp_off", "vss"),
                  ("xpkn", "nmosHV", 0.5, 0.5, 1, "park", "on", "vss"),
                  ("xparkn", "nmosHV", 2, 0.5, 1, "qn", "park", "xn"),
                  ("xswn", "nmosHV", 10, 0.5, 2, "outn", "on", "qn")]),
    ("ties", "ptap"),
    ("drivers", [("dummy", "nmosHV", 10, 2, 1, "vss", "vss", "vss"),
                 ("xdrvp", "nmosHV", 10, 2, 8, "qp", "xp", "vss"),
                 ("xdrvn", "nmosHV", 10, 2, 8, "qn", "xn", "vss"),
                 ("dummy", "nmosHV", 10, 2, 1, "vss", "vss", "vss")]),
    ("ties", "ptap"),
    ("loads", [("xtrimp", "nmosHV", 8, 2, 1, "xp", "cmfb", "strimp"),
               ("xfixp", "nmosHV", 4, 4, 2, "xp", "nbias", "vss"),
               ("xncas", "nmosHV", 1, 4, 1, "pcas", "nbias", "vss"),
               ("xfixn", "nmosHV", 4, 4, 2, "xn", "nbias", "vss"),
               ("xtrimn", "nmosHV", 8, 2, 1, "xn", "cmfb", "strimn")]),
    ("ties", "ptap"),
    ("resistors", [("xrtrimp", "rppd", 1, 77, 3, "strimp", "vss"),
                   ("xrzp", "rppd", 1, 12, 1, "xp", "zp"),
                   ("xrzn", "rppd", 1, 12, 1, "xn", "zn"),
                   ("xrtrimn", "rppd", 1, 77, 3, "strimn", "vss")]),
    ("well_tail", "ntap"),
    ("pair", [("dummy", "pmosHV", 10, 2, 1, "tail", "tail", "tail"),
              ("xinp", "pmosHV", 10, 2, 10, "xn", "inp", "tail"),
              ("xinn", "pmosHV", 10, 2, 10, "xp", "inn", "tail"),
              ("xinn", "pmosHV", 10, 2, 10, "xp", "inn", "tail"),
              ("xinp", "pmosHV", 10, 2, 10, "xn", "inp", "tail"),
              ("dummy", "pmosHV", 10, 2, 1, "tail", "tail", "tail")]),
    ("mirror", [("dummy", "pmosHV", 8, 4, 1, "vdd", "vdd", "vdd"),
                ("xsrcp", "pmosHV", 8, 4, 7, "cp", "pbias", "vdd"),
                ("xtail", "pmosHV", 8, 4, 6, "tail", "pbias", "vdd"),
                ("xsrcn", "pmosHV", 8, 4, 7, "cn", "pbias", "vdd"),
                ("dummy", "pmosHV", 8, 4, 1, "vdd", "vdd", "vdd")]),
    ("well_vdd", "ntap"),
    ("cascodes", [("xcasp", "pmosHV", 8, 1, 7, "qp", "pcas", "cp"),
                  ("xpcas", "pmosHV", 1, 8, 1, "pcas", "pcas", "vdd"),
                  ("xinvp", "pmosHV", 0.5, 10, 1, "on", "amp_off", "vdd"),
                  ("xpkp", "pmosHV", 1, 0.5, 1, "park", "on", "vdd"),
                  ("xcasn", "pmosHV", 8, 1, 7, "qn", "pcas", "cn")]),
]
TIE_NETS = {"ties": "vss", "well_tail": "tail", "well_vdd": "vdd"}
WELLS = [("well_tail", "pair", "tail"), ("mirror", "cascodes", "vdd")]   # first row, last row, net

# Miller capacitors over the drivers, each beside its own half, and the switches' timing
# capacitor over the resistors: (name, side, top, bottom, x, y)
CAPACITORS = [("xccp", 52, "zp", "qp", -56, 15), ("xcon", 26, "on", "vss", -13, 90), ("xccn", 52, "zn", "qn", 4, 15)]

PORTS = ["inp", "inn", "outp", "outn", "cmfb", "amp_off", "nbias", "pbias", "vdd", "vss"]

# GEOMETRY (um)
DEVICE_GAP = 2.0
CHANNEL_LEVELS = 5            # Metal2 lanes in each half of a channel
LEVEL_PITCH = 0.6
LANE_WIDTH = 0.28
STUB_WIDTH = 0.28
TRUNK_WIDTH = 0.30
TRUNK_PITCH = 0.60
VIA = 0.19
BAR = 0.30                    # Metal1 bars that join the fingers' source and drain strips
TIE_HEIGHT = 1.0
WELL_MARGIN = 1.2             # NWell beyond a PMOS row's diffusion
RING_WIDTH = 1.0
RESISTORS = ("rppd", "rhigh")


class Pin:
    def __init__(self, net, x1, x2, y, side):
        self.net, self.x1, self.x2, self.y, self.side = net, x1, x2, y, side


# DEVICES
def mos(drawing, entry, x, y):
    """A MOS of the kit with its source strips joined below, drain strips above and gates in
    poly below the source bar. Returns its width, pins and box."""
    _, kind, finger, length, fingers, drain, gate, source = entry
    cell = drawing.pcell(kind, w=f"{finger * fingers:g}u", l=f"{length:g}u", ng=str(fingers))
    drawing.place(cell, x, y)
    pitch = length + 0.38
    strips = [x + 0.15 + k * pitch for k in range(fingers + 1)]
    width = fingers * pitch + 0.3

    # SOURCE AND DRAIN BARS
    s_bar = y - 0.9
    d_bar = y + finger + 0.6
    for k, sx in enumerate(strips):
        if k % 2 == 0:
            drawing.rect(METAL1, sx - 0.08, s_bar, sx + 0.08, y + 0.1)
        else:
            drawing.rect(METAL1, sx - 0.08, y + finger - 0.1, sx + 0.08, d_bar + BAR)
    evens, odds = strips[0::2], strips[1::2]
    drawing.rect(METAL1, evens[0] - 0.08, s_bar, evens[-1] + 0.08, s_bar + BAR)
    drawing.rect(METAL1, odds[0] - 0.08, d_bar, odds[-1] + 0.08, d_bar + BAR)

    # GATES
    # Fingers run down past the source bar to a poly strap with a contact left of the device.
    strap = y - 1.75
    for k in range(fingers):
        gx = x + 0.34 + k * pitch
        drawing.rect(GATPOLY, gx, strap, gx + length, y - 0.1)
    drawing.rect(GATPOLY, x - 1.2, strap, x + 0.34 + (fingers - 1) * pitch + length, strap + 0.4)
    drawing.square(CONT, x - 0.9, strap + 0.2, 0.16)
    drawing.rect(METAL1, x - 1.05, strap + 0.01, x - 0.75, strap + 0.39)

    pins = [Pin(source, evens[0], evens[-1], s_bar + BAR / 2, "bottom"),
            Pin(drain, odds[0], odds[-1], d_bar + BAR / 2, "top"),
            Pin(gate, x - 0.9, x - 0.9, strap + 0.2, "bottom")]
    return width, pins, (x, y, x + width, y + finger)


def stripe_length(entry):
    _, _, width, length, bends, _, _ = entry
    return round((length - bends * (2 * width + 0.8)) / (bends + 1), 2)


def resistor(drawing, entry, x, y):
    """A poly resistor folded with both ends at the bottom. The PCell's l is one stripe, and
    extraction counts each bend's centre line (2 w + 0.8 um), so the stripe is cut by that much."""
    _, kind, width, length, bends, end_a, end_b = entry
    stripe = stripe_length(entry)
    cell = drawing.pcell(kind, w=f"{width:g}u", l=f"{stripe:g}u", b=str(bends), ps="0.8u")
    drawing.place(cell, x + 0.2, y + 1.2)
    span = (bends + 1) * (width + 0.8) - 0.8
    ends = [x + 0.2 + width / 2, x + 0.2 + span - width / 2]
    pins = []
    for net, ex in zip((end_a, end_b), ends):
        drawing.rect(METAL1, ex - 0.14, y + 0.5, ex + 0.14, y + 1.0)
        pins.append(Pin(net, ex, ex, y + 0.65, "bottom"))
    return span + 0.4, pins, (x, y, x + span + 0.4, y + stripe + 2.5)


def tie_row(drawing, kind, x1, x2, y):
    """A row of substrate or well ties, Activ with contacts under Metal1."""
    if kind == "ptap":
        pcells.ptap(drawing, x1, y, x2, y + TIE_HEIGHT)
    else:
        drawing.rect(ACTIV, x1, y, x2, y + TIE_HEIGHT)
        drawing.rect(METAL1, x1, y, x2, y + TIE_HEIGHT)
        pcells.contacts(drawing, x1, y, x2, y + TIE_HEIGHT)


# DRAWING
def row_width(entries):
    total = 0.0
    for entry in entries:
        if entry[1] in RESISTORS:
            total += (entry[4] + 1) * (entry[2] + 0.8) - 0.8 + 0.4
        else:
            total += entry[4] * (entry[3] + 0.38) + 0.3
    return total + DEVICE_GAP * (len(entries) - 1)


def row_height(entries):
    if entries[0][1] in RESISTORS:
        return max(stripe_length(e) + 2.5 for e in entries)
    return max(e[2] for e in entries)


def draw(name, rows, tie_nets, wells, capacitors, ports):
    """Draws the rows from the bottom, the capacitors over them and the ring, then routes."""
    drawing = pcells.Drawing(name)
    pins, tie_rows, row_boxes = [], [], {}
    half_width = max(row_width(entries) for _, entries in rows if isinstance(entries, list)) / 2
    channel = 2 * CHANNEL_LEVELS * LEVEL_PITCH + 0.8
    channels = []
    y = 0.0

    # ROWS
    for n, (row, entries) in enumerate(rows):
        if n > 0:
            channels.append((y, y + channel))
            y += channel
        if isinstance(entries, str):
            tie_rows.append((row, entries, y))
            row_boxes[row] = (-half_width, y, half_width, y + TIE_HEIGHT)
            y += TIE_HEIGHT
            continue
        bottom = y + 2.0
        x = -row_width(entries) / 2
        boxes = []
        for entry in entries:
            draw_device = resistor if entry[1] in RESISTORS else mos
            width, device_pins, device_box = draw_device(drawing, entry, x, bottom)
            for pin in device_pins:
                pin.channel = n - 1 if pin.side == "bottom" else n
                pins.append(pin)
            boxes.append(device_box)
            x += width + DEVICE_GAP
        top = bottom + row_height(entries)
        row_boxes[row] = (min(b[0] for b in boxes), bottom, max(b[2] for b in boxes), top)
        if entries[0][1] not in RESISTORS:
            drawing.rect(TGO, row_boxes[row][0] - 1.6, bottom - 2.0, row_boxes[row][2] + 0.8, top + 0.8)
        y = top + 1.2

    channels.append((y, y + channel))
    y += channel

    # CAPACITORS
    # Each MIM lies over the rows at its place in the table. The top plate comes down through
    # TopVia1 onto a Metal5 island below the MIM, the bottom plate through a via under the plate,
    # and each reaches its net's trunk along Metal4.
    top_edge, cap_edge = y, 0.0
    for _, side, top_net, bottom_net, x, cy in capacitors:
        drawing.place(drawing.pcell("cmim", w=f"{side:g}u", l=f"{side:g}u"), x, cy)
        top_x, top_y = x + side / 2 - 2.0, cy - 2.0
        bottom_x, bottom_y = x + side / 2 + 2.0, cy + 1.0
        drawing.square(METAL5, top_x, top_y, 1.64)
        drawing.square(TOPVIA1, top_x, top_y, 0.42)
        drawing.rect(TOPMETAL1, top_x - 0.82, top_y - 0.82, top_x + 0.82, cy + 1.0)
        for net, px, py in ((top_net, top_x, top_y), (bottom_net, bottom_x, bottom_y)):
            drawing.square(VIA4, px, py, VIA)
            drawing.square(METAL4, px, py, 0.48)
            pins.append(Pin(net, px, px, py, "metal4"))
        top_edge = max(top_edge, cy + side + 0.6)
        cap_edge = max(cap_edge, -x + 0.6, x + side + 0.6)

    # WELLS AND TIES
    for first, last, net in wells:
        x1 = min(row_boxes[first][0], row_boxes[last][0]) - WELL_MARGIN
        x2 = max(row_boxes[first][2], row_boxes[last][2]) + WELL_MARGIN
        drawing.rect(NWELL, x1, row_boxes[first][1] - 2.2, x2, row_boxes[last][3] + WELL_MARGIN)
    ring_x = max(half_width + 4.0, cap_edge + 3.0)
    for row, kind, ty in tie_rows:
        if kind == "ptap":
            tie_row(drawing, kind, -ring_x, ring_x, ty)
        else:
            well = [w for w in wells if tie_nets[row] == w[2]][0]
            tie_row(drawing, kind, min(row_boxes[well[0]][0], row_boxes[well[1]][0]), max(row_boxes[well[0]][2], row_boxes[well[1]][2]), ty)
    ring_bottom, ring_top = -3.0, top_edge + 3.0
    for x1, y1, x2, y2 in ((-ring_x - RING_WIDTH, ring_bottom - RING_WIDTH, ring_x + RING_WIDTH, ring_bottom),
                           (-ring_x - RING_WIDTH, ring_top, ring_x + RING_WIDTH, ring_top + RING_WIDTH),
                           (-ring_x - RING_WIDTH, ring_bottom, -ring_x, ring_top),
                           (ring_x, ring_bottom, ring_x + RING_WIDTH, ring_top)):
        pcells.ptap(drawing, x1, y1, x2, y2)

    route(drawing, pins, channels, [(tie_nets[row], ty) for row, _, ty in tie_rows], ports)
    return drawing


def route(drawing, pins, channels, ties_of_net, ports):
    tracks = Tracks(TRUNK_PITCH, lane_margin=0.5, trunk_margin=0.4)
    nets = {}
    for pin in pins:
        nets.setdefault(pin.net, []).append(pin)
    labelled = set()

    for net, members in sorted(nets.items(), key=lambda item: (-len(item[1]), item[0])):
        groups = {}
        for pin in members:
            if pin.side != "metal4":
                groups.setdefault((pin.channel, pin.side), []).append(pin)
        straps = [pin for pin in members if pin.side == "metal4"]
        ties = [ty for tie_net, ty in ties_of_net if tie_net == net]
        # Trunks start from the mean of their pins, so that the two halves' nets lie mirrored
        centre = sum((p.x1 + p.x2) / 2 for p in members) / len(members)
        trunk_x = None
        if len(groups) > 1 or ties or straps:
            ys = [channels[c][0] for c, _ in groups] + [channels[c][1] for c, _ in groups] + [p.y for p in straps]
            if ties:
                middle = sum(ys) / len(ys)
                nearest = min(ties, key=lambda ty: abs(ty - middle))
                ys += [nearest, nearest + TIE_HEIGHT]
            trunk_x = tracks.trunk(min(ys), max(ys), round(centre / TRUNK_PITCH) * TRUNK_PITCH, net)
        lane_ys = []
        for (c, side), group in sorted(groups.items()):
            stubs = [min(max(trunk_x if trunk_x is not None else p.x1, p.x1), p.x2) for p in group]
            span = stubs + ([trunk_x] if trunk_x is not None else [])
            if len(span) < 2 and trunk_x is None:
                if net in ports and net not in labelled:
                    drawing.label(METAL1, net, group[0].x1, group[0].y)
                    labelled.add(net)
                continue
            level = tracks.lane((c, side), range(CHANNEL_LEVELS), min(span), max(span), net)
            bottom, top = channels[c]
            lane_y = bottom + 0.4 + level * LEVEL_PITCH if side == "top" else top - 0.4 - level * LEVEL_PITCH
            lane_ys.append(lane_y)
            drawing.lane(min(span), max(span), lane_y, LANE_WIDTH)
            for pin, sx in zip(group, stubs):
                y1, y2 = sorted((pin.y, lane_y))
                drawing.rect(METAL1, sx - STUB_WIDTH / 2, y1 - 0.15, sx + STUB_WIDTH / 2, y2 + 0.15)
                drawing.square(VIA1, sx, lane_y, VIA)
            if trunk_x is not None:
                drawing.square(VIA2, trunk_x, lane_y, VIA)
            if net in ports and net not in labelled:
                drawing.label(METAL2, net, (min(span) + max(span)) / 2, lane_y)
                labelled.add(net)
        if trunk_x is not None:
            ends = list(lane_ys) + ([nearest + 0.5] if ties else []) + [p.y for p in straps]
            for pin in straps:
                x1, x2 = sorted((pin.x1, trunk_x))
                drawing.rect(METAL4, x1 - 0.25, pin.y - 0.15, x2 + 0.25, pin.y + 0.15)
                drawing.square(VIA3, trunk_x, pin.y, VIA)
            for ty in ties:
                if min(ends) <= ty + 0.5 <= max(ends):
                    for via in (VIA1, VIA2):
                        drawing.square(via, trunk_x, ty + 0.5, VIA)
                    drawing.square(METAL2, trunk_x, ty + 0.5, 0.48)
            drawing.rect(METAL3, trunk_x - TRUNK_WIDTH / 2, min(ends) - 0.25, trunk_x + TRUNK_WIDTH / 2, max(ends) + 0.25)
            if net in ports and net not in labelled:
                drawing.label(METAL3, net, trunk_x, min(ends))
                labelled.add(net)
    missing = [net for net in ports if net not in labelled]
    if missing:
        fail(f"ports without a label: {missing}")


if __name__ == "__main__":
    draw("opamp", ROWS, TIE_NETS, WELLS, CAPACITORS, PORTS).write(OUTPUT)
