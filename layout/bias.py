"""Draws the bias: klayout -zz -r layout/bias.py -rd output=build/gds/bias.gds

Needs KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout for the kit's PCells.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from pcells import (GATE_PIN, METAL1, METAL2, METAL3, NWELL, TGO, VIA1, VIA2, Drawing, fail, finger_geometry, ptap,
                    transistor)

OUTPUT = globals().get("output", "build/gds/bias.gds")

# PLACEMENT
# Each group sits on a tie of its own: NMOS on one substrate tie along the row, each PMOS group
# in an NWell of its own on an ntap, since every PMOS has its source on its well. A device is
# (name, cell, w, l, ng, x, source, gate, drain), x at the left of its Activ; a dummy has every
# terminal on the tie's net. The reference pair, the cascode pair and the PMOS diode each have a
# dummy on both sides, at the pitch of the pair.
N, P = "nmosHV", "pmosHV"
ROWS = [
    (0.0, [
        ("n", "vss", [
            ("dummy", N, 4, 4, 1, 0.0, "vss", "vss", "vss"),
            ("xm1", N, 4, 4, 1, 6.2, "vss", "nbias", "nbias"),
            ("xm3", N, 4, 4, 1, 12.4, "vss", "nbias", "mirror"),
            ("dummy", N, 4, 4, 1, 18.6, "vss", "vss", "vss"),
            ("dummy", N, 16, 1, 2, 25.0, "vss", "vss", "vss"),
            ("xm2", N, 16, 1, 2, 29.6, "nbias", "feed", "feed"),
            ("xm4", N, 16, 1, 2, 34.2, "mirror", "feed", "pbias"),
            ("dummy", N, 16, 1, 2, 38.8, "vss", "vss", "vss"),
            ("xsplitn", N, 0.5, 0.5, 1, 43.6, "vss", "run", "split"),
            ("xrunn", N, 0.5, 0.5, 1, 46.0, "vss", "standby", "run"),
            ("xnoff", N, 1, 0.5, 1, 48.4, "vss", "standby", "nbias"),
            ("xfoff", N, 1, 0.5, 1, 50.8, "vss", "standby", "feed"),
            ("xmoff", N, 0.5, 0.5, 1, 53.2, "mirror", "standby", "vddd"),
        ]),
    ]),
    (17.0, [
        ("p", "vdd", [
            ("dummy", P, 8, 4, 1, 0.0, "vdd", "vdd", "vdd"),
            ("xm5", P, 8, 4, 1, 6.2, "vdd", "pbias", "pbias"),
            ("dummy", P, 8, 4, 1, 12.4, "vdd", "vdd", "vdd"),
            ("xrunp", P, 1, 0.5, 1, 18.6, "vdd", "standby", "run"),
            ("xpoff", P, 1, 0.5, 1, 21.0, "vdd", "run", "pbias"),
        ]),
        ("p", "ibias", [("xopen", P, 4, 1, 1, 27.5, "ibias", "standby", "mid")]),
        ("p", "mid", [("xsplit", P, 4, 1, 1, 34.5, "mid", "split", "feed")]),
        ("p", "vddd", [("xsplitp", P, 0.5, 0.5, 1, 41.5, "vddd", "run", "split")]),
    ]),
]
PORTS = ["ibias", "nbias", "pbias", "vdd", "vss", "standby", "vddd"]
TAP_LABELS = ["vss", "vdd", "ibias"]   # ports with no bus, labelled on their tie

# GEOMETRY (um, from a PCell's origin at the lower left of its Activ)
TIE = (-1.9, -1.3)    # substrate tie under a row
NTAP = (-2.3, -1.3)   # ntap under a PMOS group; the kit's ntap1 is 1 um tall
WELL_MARGIN = 0.62
TGO_MARGIN = 0.62

# TRACKS
# Metal2 risers go up from every pin to a Metal3 bus of its net in the channel over the row;
# Metal2 trunks right of the rows join the buses of a net that has pins in both rows.
RISER = 0.20
BUS = 0.28
BUS_PITCH = 0.55
TRUNK_PITCH = 0.60


def draw_group(drawing, pins, kind, rail, devices, y):
    first = min(d[5] for d in devices)
    last = max(d[5] + finger_geometry(d[2], d[3], d[4])[3] for d in devices)
    left, right = first - 1.0, last + 1.4
    top = max(d[2] / d[4] for d in devices)

    # TIE
    if kind == "n":
        ptap(drawing, left, y + TIE[0], right, y + TIE[1])
        tie_top = y + TIE[1]
    else:
        drawing.place(drawing.pcell("ntap1", w=f"{right - left:.2f}u", l="1u"), left, y + NTAP[0])
        drawing.rect(METAL1, left + 0.23, y + NTAP[0] + 0.03, right - 0.23, y + NTAP[1] - 0.03)
        drawing.rect(NWELL, left - 0.4, y + NTAP[0] - 0.4, right + 0.4, y + top + WELL_MARGIN)
        tie_top = y + NTAP[1] - 0.03
    drawing.rect(TGO, first - TGO_MARGIN, y - TGO_MARGIN, last + TGO_MARGIN, y + top + TGO_MARGIN)

    # DEVICES
    for name, cell, w, l, ng, x, source, gate, drain in devices:
        for net, pin_x, pin_y in transistor(drawing, (name, cell, w, l, ng, source, gate, drain), x, y, rail, tie_top):
            pins.setdefault(net, []).append((pin_x, pin_y))
    return left, right, (y + sum(TIE) / 2 if kind == "n" else y + sum(NTAP) / 2)


def main():
    drawing = Drawing("bias")
    rows, taps = [], {}
    for y, groups in ROWS:
        pins = {}
        top = y
        for kind, rail, devices in groups:
            left, right, tie_y = draw_group(drawing, pins, kind, rail, devices, y)
            taps[rail] = (left, right, tie_y)
            top = max(top, y + max(d[2] / d[4] for d in devices) + GATE_PIN + 0.5)
        rows.append((pins, top))

    # TAPS ON BUSES
    # A well whose net has pins elsewhere gets a pin of its own beyond its last device.
    for (_, groups), (pins, _) in zip(ROWS, rows):
        for kind, rail, devices in groups:
            if kind == "p" and any(rail in other for other, _ in rows):
                left, right, tie_y = taps[rail]
                pins.setdefault(rail, []).append((right - 0.4, tie_y))

    # BUSES AND RISERS
    nets = sorted({net for pins, _ in rows for net in pins})
    shared = [net for net in nets if sum(net in pins for pins, _ in rows) > 1]
    edge = max(taps[rail][1] for rail in taps) + 0.8
    trunk_x = {net: edge + n * TRUNK_PITCH for n, net in enumerate(shared)}
    bus_y = {}
    for index, (pins, top) in enumerate(rows):
        for level, net in enumerate(sorted(pins)):
            y = top + 0.4 + level * BUS_PITCH
            bus_y[(index, net)] = y
            xs = [x for x, _ in pins[net]] + ([trunk_x[net]] if net in shared else [])
            if len(xs) < 2 and net not in PORTS:
                fail(f"net {net} has one pin")
            drawing.rect(METAL3, min(xs) - 0.145, y - BUS / 2, max(xs) + 0.145, y + BUS / 2)
            for x, pin_y in pins[net]:
                drawing.via(VIA1, x, pin_y)
                drawing.rect(METAL2, x - RISER / 2, pin_y, x + RISER / 2, y)
                drawing.via(VIA2, x, y)
            if net in PORTS and net not in TAP_LABELS:
                drawing.label(METAL3, net, xs[0], y)

    # TRUNKS
    for net in shared:
        ends = [bus_y[(index, net)] for index in range(len(rows)) if (index, net) in bus_y]
        for y in ends:
            drawing.via(VIA2, trunk_x[net], y)
        drawing.rect(METAL2, trunk_x[net] - RISER / 2, min(ends), trunk_x[net] + RISER / 2, max(ends))

    # TIE LABELS
    for net in TAP_LABELS:
        left, right, tie_y = taps[net]
        drawing.label(METAL1, net, left + 0.6, tie_y)

    drawing.write(OUTPUT)


main()
