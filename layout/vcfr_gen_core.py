"""Draws the generator core: klayout -zz -r layout/vcfr_gen_core.py -rd output=build/gds/vcfr_gen_core.gds

Needs KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout for the kit's PCells. Devices, nets and
sizes come from cells/vcfr_gen_core.spice; this script holds only their placement and wiring.
"""

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pcells
from pcells import (ACTIV, CONT, GATPOLY, METAL1, METAL2, METAL3, METAL4, METAL5, NWELL, TGO, TOPMETAL1,
                    TOPVIA1, VIA1, VIA2, VIA3, VIA4, Tracks, fail)

CELL = "vcfr_gen_core"
OUTPUT = globals().get("output", f"build/gds/{CELL}.gds")
SCHEMATIC = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "cells", f"{CELL}.spice")

# PLACEMENT
# Rows from the bottom. A unit is DEVICE.FINGERS, or the whole device; ~ makes a dummy of that
# unit's size with every terminal on the row's tie. PMOS rows hold one well per group.
ROWS = [
    ("r", ["~xrp5", "xrp5", "xro5", "~xro5", "~xr1", "xr1", "xr2", "xr3", "xr4", "xr5", "~xr5",
           "~xrv3", "xrv3", "xrv4", "~xrv4", "~xrf2", "xrf2", "xrc2", "~xrc2",
           "~xra5", "xra5", "xra6", "~xra6", "xa9", "xfr", "xv7"]),
    ("n", ["~xp5.1", "xp5.10", "xo5.10", "xo5.10", "xp5.10", "~xp5.1",
           "~xf2.1", "xf2", "xc2", "xc2b", "xf2b", "xf2c", "xc2c", "xc2d", "xf2d", "~xf2.1",
           "xf3", "xc3", "~xf3"]),
    ("n", ["~xp5.1", "xo5.10", "xp5.10", "xp5.10", "xo5.10", "~xp5.1",
           "~xv3.1", "xv3.1", "xv4.1", "xv4.1", "xv3.1", "~xv3.1", "xv5",
           "xo6", "xsrunn", "xsn1v", "xsk", "xsxf", "xsfv", "xsxc", "xssc", "xsxo", "xsg"]),
    ("n", ["~xp5.1", "xp5.10", "xo5.10", "xo5.10", "xp5.10", "~xp5.1",
           "~xq5.1", "xq5", "xq6", "xq6b", "xq5b", "xq5c", "xq6c", "xq6d", "xq5d", "~xq5.1", "xbn", "xbn2"]),
    ("n", ["~xa5.1", "xa5.1", "xa6.1", "xa6.1", "xa5.1", "xa5.1", "xa6.1", "xa6.1", "xa5.1", "~xa5.1",
           "xa7", "xsn1a", "~xp5.1", "xo5.10", "xp5.10", "xp5.10", "xo5.10", "~xp5.1"]),
    ("p", [("ca1", ["~xa1.1", "xa1.1", "xa2.1", "xa1.1", "xa2.1", "xa1.1", "xa2.1", "~xa2.1"]),
           ("ca2", ["~xa4.1", "xa4.1", "xa3.1", "xa4.1", "xa3.1", "xa4.1", "xa3.1", "~xa3.1"]),
           ("cq", ["~xq3", "xq3", "xq1", "xq2", "xq4", "~xq4"]),
           ("cv", ["~xv1.1", "xv1.6", "xv2.6", "xv2.6", "xv1.6", "~xv1.1"])]),
    ("p", [("vdd", ["~xpref.1", "xpref", "xta1.1", "xta2.1", "xta2.1", "xta1.1", "xta1.1", "xta2.1",
                    "xta2.1", "xta1.1", "xa8.16", "xqt", "xtv", "xv6.8", "~xv6.1"])]),
    ("p", [("vdd", ["~xf4.1", "xf4.8", "xfo", "xfo2", "xc4", "xo7", "xsrunp", "xspref", "~xo7.1"])]),
    ("p", [("fv", ["~xf1.1", "xf1", "xf1b", "~xf1b.1"]),
           ("sc", ["~xc1.1", "xc1", "xc1b", "xp1", "xp2", "xp3", "xp4", "~xp4.1"]),
           ("g", ["~xo1.1", "xo1", "xo2", "xo3", "xo4", "~xo4.1"])]),
]

# MIM capacitors: lower left corner (um) of each plate. The averager's Miller capacitor and the
# caps on y, w, xo and g lie over the resistor bodies, where only a few Metal3 trunks pass under
# their bottom plates; over the MOS rows a plate couples to every lane beneath it.
CAPS = {"xca": (8, 12), "xcf": (62, 16), "xoc": (98, 20),
        "xcv": (10, 62), "xfc": (110, 70), "xcc": (190, 75)}

# Supply trunks at the left edge, where every tie row starts
PREFER = {"vss": 2.4, "vdd": 5.0}

PORTS = ["d", "s", "vc", "vtr", "vcm", "g", "nbias", "pbias", "vdd", "vss", "w", "w_fb", "fvx", "fvx_fb",
         "xf", "xf_fb", "xc", "xc_fb", "xo", "xo_fb", "k", "standby"]

# GEOMETRY (um)
LANE_WIDTH = 0.28              # under the 0.39 um of a wide Metal2 line
LANE_PITCH = 0.50
SD_LANE_PITCH = 1.0            # lanes over the units run far side by side, so they keep apart
TRUNK_WIDTH = 0.30
TRUNK_PITCH = 1.20
TIE_HEIGHT = 0.50
UNIT_GAP = 1.20                # Activ to Activ between units
WELL_GAP = 3.0                 # NWell to NWell between wells of two nets
GATE_LANES = 5
RESISTOR_LANES = 16
RESISTOR_SEGMENT = 48.0        # an rppd piece's length, near
RESISTOR_GAP = 1.0             # between rppd pieces
MIM_AREA = 5600.0             # under MIM.g's largest plate
PMOS_WELL = 0.62               # NWell and ThickGateOx beyond Activ, as the PCell draws them


def grid(value):
    return round(value / 0.005) * 0.005


def um(text):
    scale = {"u": 1.0, "n": 1e-3, "p": 1e-6, "m": 1e3}
    text = text.lower()
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text) * 1e6


# SCHEMATIC
def read_schematic():
    devices = {}
    for line in open(SCHEMATIC):
        line = line.split(";")[0].strip()
        if not line.lower().startswith("x"):
            continue
        words = line.split()
        params = dict(word.split("=") for word in words if "=" in word)
        nodes = [word for word in words[1:] if "=" not in word]
        model = nodes.pop()
        if model not in ("sg13_hv_nmos", "sg13_hv_pmos", "rppd", "cap_cmim"):
            continue
        devices[words[0]] = {"model": model, "nodes": nodes, "w": um(params["w"]), "l": um(params["l"]),
                             "ng": int(params.get("ng", 1))}
    return devices


# UNITS
class Unit:
    def __init__(self, name, device, fingers, dummy):
        self.name, self.device, self.fingers, self.dummy = name, device, fingers, dummy


def default_fingers(device):
    return max(device["ng"], math.ceil(device["w"] / 10.0 - 1e-9))


def parse_units(devices):
    """Units of every row; each MOS device's finger width follows from its drawn finger count."""
    counts, rows = {}, []
    for kind, groups in ROWS:
        if kind != "p":
            groups = [(None, groups)]
        parsed = []
        for well, names in groups:
            units = []
            for text in names:
                dummy = text.startswith("~")
                name, _, fingers = text.lstrip("~").partition(".")
                device = devices[name]
                unit = Unit(name, device, int(fingers) if fingers else default_fingers(device), dummy)
                if device["model"].startswith("sg13") and not dummy:
                    counts[name] = counts.get(name, 0) + unit.fingers
                units.append(unit)
            parsed.append((well, units))
        rows.append((kind, parsed))
    for name, device in devices.items():
        if device["model"].startswith("sg13"):
            if name not in counts:
                fail(f"{name} is not placed")
            device["finger"] = grid(device["w"] / counts[name])
            if abs(device["finger"] * counts[name] - device["w"]) > 1e-6 or device["finger"] > 10.0:
                fail(f"{name}: {device['w']} um does not split into {counts[name]} fingers")
    return rows


# BLOCK
class Block:
    def __init__(self, devices):
        self.drawing = pcells.Drawing(CELL)
        self.devices = devices
        self.terminals = {}   # net: [(kind, band, x, lane levels or a cap's y)]
        self.taps = []        # (net, x1, x2, y)

    def terminal(self, net, kind, band, x, where):
        self.terminals.setdefault(net, []).append((kind, band, x, where))


# MOS ROWS
def mos_pcell(block, unit):
    device = unit.device
    name = "nmosHV" if device["model"] == "sg13_hv_nmos" else "pmosHV"
    width = grid(device["finger"] * unit.fingers)
    return block.drawing.pcell(name, w=f"{width:g}u", l=f"{device['l']:g}u", ng=str(unit.fingers))


def mos_row(block, kind, groups, base):
    """Tie or well strip, gate lanes, then the units; returns the row's top."""
    d = block.drawing
    height = max(unit.device["finger"] for _, units in groups for unit in units)
    gate_levels = [base + TIE_HEIGHT + 0.6 + k * LANE_PITCH for k in range(GATE_LANES)]
    active = gate_levels[-1] + 0.8
    sd_levels = [active + 0.25 + k * SD_LANE_PITCH for k in range(int(height / SD_LANE_PITCH))]
    band = ("row", base)
    x = 4.0
    for well, units in groups:
        tie = well or "vss"
        start = x
        for unit in units:
            device = unit.device
            pitch = device["l"] + 0.38
            d.place(mos_pcell(block, unit), x, active)
            drain, gate, source = device["nodes"][:3]
            if unit.dummy:
                drain = gate = source = tie
            elif well and device["nodes"][3] != well:
                fail(f"{unit.name} has its bulk on {device['nodes'][3]}, not the well {well}")
            # Diffusions: a strip on the tie's net drops to it, the others rise to the lanes
            for k in range(unit.fingers + 1):
                net = source if k % 2 == 0 else drain
                strip = x + k * pitch + 0.15
                if net == tie:
                    d.rect(METAL1, strip - 0.08, base + TIE_HEIGHT / 2, strip + 0.08, active + 0.2)
                else:
                    d.rect(METAL1, strip - 0.08, active, strip + 0.08, active + height)
                    block.terminal(net, "sd", band, strip, sd_levels)
            # Gates: a poly contact under each finger, Metal1 down to the gate lanes
            for k in range(unit.fingers):
                centre = x + 0.34 + k * pitch + device["l"] / 2
                tab = min(device["l"], 0.36) / 2
                d.rect(GATPOLY, centre - tab, active - 0.43, centre + tab, active - 0.18)
                d.square(CONT, centre, active - 0.28, 0.16)
                bottom = base + TIE_HEIGHT / 2 if gate == tie else gate_levels[0] - 0.15
                d.rect(METAL1, centre - 0.13, bottom, centre + 0.13, active - 0.15)
                if gate != tie:
                    block.terminal(gate, "gate", band, centre, gate_levels)
            x += unit.fingers * pitch + 0.3 + UNIT_GAP
        end = x - UNIT_GAP
        if well:
            strip_x1, strip_x2 = start - 0.2, end + 0.2
            d.rect(NWELL, start - PMOS_WELL, base - 0.31, end + PMOS_WELL, active + height + PMOS_WELL)
            d.rect(ACTIV, strip_x1, base, strip_x2, base + TIE_HEIGHT)
            d.rect(METAL1, strip_x1, base, strip_x2, base + TIE_HEIGHT)
            pcells.contacts(d, strip_x1, base, strip_x2, base + TIE_HEIGHT)
            x += WELL_GAP
        block.taps.append((tie, start - 0.2, end + 0.2, base + TIE_HEIGHT / 2))
    right = x - UNIT_GAP - (WELL_GAP if groups[0][0] else 0)
    if kind == "n":
        pcells.ptap(d, 1.0, base, right + 3.0, base + TIE_HEIGHT)
        block.taps[-1] = ("vss", 1.0, right + 3.0, base + TIE_HEIGHT / 2)
    d.rect(TGO, 4.0 - PMOS_WELL, active - PMOS_WELL, right + PMOS_WELL, active + height + PMOS_WELL)
    # A PMOS row leaves 2 um more, so that its NWell keeps clear of the next row's
    return active + height + (3.3 if kind == "p" else 1.3)


# RESISTOR ROW
# A long rppd is a series of straight pieces joined on Metal1, top and bottom in turn, so that its
# two ends sit at the bottom. The kit's bent PCell is not used: its model counts a bend as
# 2 w / 1.85 + 0.18 um of length and the comparison of the layout as 2 w + 0.18 um, which differ
# by more than 1% at w = 8 um.
def pieces(device):
    count = 2 * max(1, round(device["l"] / (2 * RESISTOR_SEGMENT)))
    return count, grid(device["l"] / count)


def resistor_row(block, units, base):
    d = block.drawing
    levels = [base + TIE_HEIGHT + 0.6 + k * LANE_PITCH for k in range(RESISTOR_LANES)]
    body = levels[-1] + 1.2
    band = ("row", base)
    x = 4.0
    for previous, unit in zip([None] + units, units):
        device = unit.device
        count, length = pieces(device)
        if unit.dummy:
            count = 1
        elif previous is not None and not previous.dummy:
            x += 0.5
        cell = d.pcell("rppd", w=f"{device['w']:g}u", l=f"{length:g}u", b="0")
        centres = [x + k * (device["w"] + RESISTOR_GAP) + device["w"] / 2 for k in range(count)]
        for k, centre in enumerate(centres):
            d.place(cell, centre - device["w"] / 2, body)
            if k + 1 < count:
                y = body + length + 0.28 if k % 2 == 0 else body - 0.28
                d.rect(METAL1, centre, y - 0.15, centres[k + 1], y + 0.15)
        if unit.dummy:
            centre = centres[0]
            d.rect(METAL1, centre - 0.13, base + TIE_HEIGHT / 2, centre + 0.13, body + length + 0.4)
        else:
            for centre, net in zip((centres[0], centres[-1]), device["nodes"][:2]):
                d.rect(METAL1, centre - 0.13, levels[0] - 0.15, centre + 0.13, body - 0.2)
                block.terminal(net, "end", band, centre, levels)
        x = centres[-1] + device["w"] / 2 + RESISTOR_GAP
    pcells.ptap(d, 1.0, base, x + 1.5, base + TIE_HEIGHT)
    block.taps.append(("vss", 1.0, x + 1.5, base + TIE_HEIGHT / 2))
    return d.top.dbbox().top + 1.5


# CAPACITORS
def capacitors(block):
    d = block.drawing
    for name, (x, y) in CAPS.items():
        device = block.devices[name]
        top, bottom = device["nodes"][:2]
        # A plate over MIM.g's 5625 um2 is drawn as parallel strips of the same length
        parts = math.ceil(device["w"] * device["l"] / MIM_AREA)
        width = grid(device["w"] / parts)
        for part in range(parts):
            d.place(d.pcell("cmim", w=f"{width:g}u", l=f"{device['l']:g}u"), x, y)
            # Bottom plate: a Metal5 tab to the left, down to Metal4
            d.rect(METAL5, x - 3.0, y + 0.5, x, y + 1.5)
            d.via(VIA4, x - 2.5, y + 1.0)
            block.terminal(bottom, "cap", None, x - 2.5, y + 1.0)
            # Top plate: a TopMetal1 tab to the right, down to a Metal5 island and Metal4
            d.rect(TOPMETAL1, x + width - 1.0, y + 2.0, x + width + 3.5, y + 4.0)
            d.rect(METAL5, x + width + 2.3, y + 2.5, x + width + 4.3, y + 3.5)
            d.square(TOPVIA1, x + width + 2.8, y + 3.0, 0.42)
            d.via(VIA4, x + width + 3.8, y + 3.0)
            block.terminal(top, "cap", None, x + width + 3.8, y + 3.0)
            x += width + 9.0
            y += 4.0


# WIRING
def wire(block):
    d = block.drawing
    tracks = Tracks(TRUNK_PITCH, lane_margin=0.45, trunk_margin=0.4, tries=2000)
    taps = {}
    for net, x1, x2, y in block.taps:
        taps.setdefault(net, []).append((x1, x2, y))
    nets = sorted(set(block.terminals) | set(taps), key=lambda n: (-len(block.terminals.get(n, [])), n))
    m4_lines = []
    for net in nets:
        points = block.terminals.get(net, [])
        groups = {}
        for kind, band, x, where in points:
            groups.setdefault((kind, band, x if kind == "cap" else None), []).append((x, where))
        tap_groups = taps.get(net, [])
        if len(points) + len(tap_groups) == 1 and net not in PORTS:
            fail(f"net {net} has one terminal")
        trunk_x = None
        if len(groups) + len(tap_groups) > 1:
            ys = []
            for (kind, band, _), members in groups.items():
                where = members[0][1]
                ys += [where] if kind == "cap" else [where[0], where[-1]]
            ys += [y for _, _, y in tap_groups]
            xs = sorted([x for x, _ in sum(groups.values(), [])] + [(a + b) / 2 for a, b, _ in tap_groups])
            prefer = xs[len(xs) // 2] if not tap_groups else sum(tap_groups[0][:2]) / 2
            trunk_x = tracks.trunk(min(ys), max(ys), PREFER.get(net, prefer), net)
        vias = []
        for (kind, band, _), members in groups.items():
            if kind == "cap":
                x, y = members[0]
                m4_lines.append((y, min(x, trunk_x), max(x, trunk_x), net))
                d.rect(METAL4, min(x, trunk_x) - 0.3, y - 0.15, max(x, trunk_x) + 0.3, y + 0.15)
                d.via(VIA3, trunk_x, y)
                vias.append(y)
                continue
            xs = [x for x, _ in members]
            span = xs + ([trunk_x] if trunk_x is not None else [])
            level = tracks.lane(band + (kind,), members[0][1], min(span), max(span), net)
            d.lane(min(span), max(span), level, LANE_WIDTH)
            for x in xs:
                d.via(VIA1, x, level)
            if trunk_x is not None:
                d.via(VIA2, trunk_x, level)
                vias.append(level)
            elif net in PORTS:
                d.label(METAL2, net, xs[0], level)
        for x1, x2, y in tap_groups:
            if trunk_x is None:
                d.label(METAL1, net, (x1 + x2) / 2, y)
                continue
            if not x1 + 0.3 <= trunk_x <= x2 - 0.3:
                fail(f"the trunk of {net} at {trunk_x:.2f} misses its tie from {x1:.2f} to {x2:.2f}")
            tracks.lane(("tie", y), [y], trunk_x, trunk_x, net)
            d.stack(trunk_x, y, (VIA1, VIA2))
            d.rect(METAL2, trunk_x - 0.145, y - 0.3, trunk_x + 0.145, y + 0.3)
            vias.append(y)
        if trunk_x is not None:
            d.rect(METAL3, trunk_x - TRUNK_WIDTH / 2, min(vias) - 0.25, trunk_x + TRUNK_WIDTH / 2, max(vias) + 0.25)
            if net in PORTS:
                d.label(METAL3, net, trunk_x, min(vias))
    m4_lines.sort()
    for (y1, a1, b1, n1), (y2, a2, b2, n2) in zip(m4_lines, m4_lines[1:]):
        if y2 - y1 < 0.6 and not (b1 < a2 - 0.5 or b2 < a1 - 0.5):
            fail(f"Metal4 lines of {n1} and {n2} collide")


def main():
    devices = read_schematic()
    rows = parse_units(devices)
    block = Block(devices)
    base = 0.0
    for kind, groups in rows:
        if kind == "r":
            base = resistor_row(block, groups[0][1], base)
        else:
            base = mos_row(block, kind, groups, base)
    capacitors(block)
    wire(block)
    # pbias reaches no device of the core; it keeps a pin of its own for the level above
    d = block.drawing
    d.rect(METAL3, -1.0, 0.0, -0.5, 2.0)
    d.label(METAL3, "pbias", -0.75, 1.0)
    block.drawing.write(OUTPUT)


main()
