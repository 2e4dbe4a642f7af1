"""Places the kit's PCells and draws rectangles, vias and labels for the block layout scripts.

Each block script in layout/ does its own placement and wiring; this module only holds what they
all repeat. A script imports it after adding layout/ to sys.path, since KLayout runs scripts with
-r and no package:

    sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
    import pcells

Needs KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout for the kit's PCells.
"""

import sys

import pya

# LAYERS (GDS layer, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
METAL1, METAL1_TEXT = (8, 0), (8, 25)
VIA1 = (19, 0)
METAL2, METAL2_TEXT = (10, 0), (10, 25)
VIA2 = (29, 0)
METAL3, METAL3_TEXT = (30, 0), (30, 25)
NWELL = (31, 0)
MIM = (36, 0)
TGO = (44, 0)
VIA3 = (49, 0)
METAL4, METAL4_TEXT = (50, 0), (50, 25)
VIA4 = (66, 0)
METAL5, METAL5_TEXT = (67, 0), (67, 25)
PSD = (14, 0)
TOPVIA1 = (125, 0)
TOPMETAL1, TOPMETAL1_TEXT = (126, 0), (126, 25)

# The metal above each via layer, and the text layer of each metal
ABOVE = {VIA1: METAL2, VIA2: METAL3, VIA3: METAL4, VIA4: METAL5}
BELOW = {VIA1: METAL1, VIA2: METAL2, VIA3: METAL3, VIA4: METAL4}
TEXT = {METAL1: METAL1_TEXT, METAL2: METAL2_TEXT, METAL3: METAL3_TEXT, METAL4: METAL4_TEXT,
        METAL5: METAL5_TEXT, TOPMETAL1: TOPMETAL1_TEXT}

# Least sizes used by the via helpers (um): a via is 0.19 square, and each metal covers it by
# at least 0.05 on two opposite sides (V1.c1 and the like), so the pads here cover it by 0.05 all
# round.
VIA_SIZE = 0.19
VIA_PAD = 0.29


def fail(message):
    # KLayout ends a script with status 0 on sys.exit with a message, so print it and exit with 1
    print(message, file=sys.stderr)
    sys.exit(1)


def box(x1, y1, x2, y2):
    return pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


class Drawing:
    """One top cell, in um, on the kit's technology."""

    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.layers = {}
        self.devices = {}

    def shapes(self, layer):
        if layer not in self.layers:
            self.layers[layer] = self.layout.layer(*layer)
        return self.top.shapes(self.layers[layer])

    def rect(self, layer, x1, y1, x2, y2):
        self.shapes(layer).insert(box(x1, y1, x2, y2))

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def lane(self, x1, x2, y, width):
        # Short lanes are stretched to 0.6 um, which keeps them over Metal2's least area (M2.d)
        middle, half = (x1 + x2) / 2, max((x2 - x1) / 2 + 0.15, 0.30)
        self.rect(METAL2, middle - half, y - width / 2, middle + half, y + width / 2)

    def label(self, layer, text, x, y):
        """A port's label, on the text purpose of a metal layer."""
        self.shapes(TEXT.get(layer, layer)).insert(pya.DText(text, pya.DTrans(pya.DVector(x, y))))

    def pcell(self, name, **params):
        """The kit's PCell of these parameters, made once; values as the kit takes them ('2u')."""
        key = (name, tuple(sorted(params.items())))
        if key not in self.devices:
            cell = self.layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
            if cell is None:
                fail(f"the kit's {name} PCell is missing: set KLAYOUT_PATH to the kit's klayout folder")
            self.devices[key] = cell
        return self.devices[key]

    def place(self, cell, x, y, rotation=0, mirror=False):
        """Places a cell with its origin at (x, y); rotation in multiples of 90 degrees."""
        trans = pya.DTrans(rotation // 90, mirror, pya.DVector(x, y))
        self.top.insert(pya.DCellInstArray(cell.cell_index(), trans))
        return cell.dbbox().transformed(trans)

    def via(self, via, x, y):
        """One via with a pad on the metal below and above."""
        self.square(via, x, y, VIA_SIZE)
        self.square(BELOW[via], x, y, VIA_PAD)
        self.square(ABOVE[via], x, y, VIA_PAD)

    def stack(self, x, y, vias):
        """Vias on one spot through several levels, such as (VIA1, VIA2)."""
        for via in vias:
            self.via(via, x, y)

    def write(self, path):
        self.layout.write(path)
        bbox = self.top.dbbox()
        print(f"width_um = {bbox.width():.2f}")
        print(f"height_um = {bbox.height():.2f}")
        print(f"area_um2 = {bbox.width() * bbox.height():.0f}")


def contacts(drawing, x1, y1, x2, y2, pitch=0.5, size=0.16, inset=0.09):
    """Contacts on a grid of pitch, inset from the edges, for ties and straps."""
    columns = max(int((x2 - x1 - 2 * inset - size) / pitch) + 1, 1)
    rows = max(int((y2 - y1 - 2 * inset - size) / pitch) + 1, 1)
    start_x = (x1 + x2) / 2 - (columns - 1) * pitch / 2
    start_y = (y1 + y2) / 2 - (rows - 1) * pitch / 2
    for i in range(columns):
        for j in range(rows):
            drawing.square(CONT, start_x + i * pitch, start_y + j * pitch, size)


def ptap(drawing, x1, y1, x2, y2, contact_span=None):
    """A substrate tie: Activ in pSD with Metal1 and contacts over it. contact_span, a pair of x,
    keeps the contacts to part of the tie."""
    drawing.rect(ACTIV, x1, y1, x2, y2)
    drawing.rect(PSD, x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
    drawing.rect(METAL1, x1, y1, x2, y2)
    contact_x1, contact_x2 = contact_span or (x1, x2)
    contacts(drawing, contact_x1, y1, contact_x2, y2)


# TRANSISTORS
# Geometry of the kit's nmosHV and pmosHV PCells (um, from the origin at the lower left of Activ)
STRIP = 0.15          # middle of the first source/drain strip
FINGER = 0.38         # a strip and its spaces between two gates
STUB = 0.40           # from an outer strip to its via, outside the Activ
BAR = (-0.75, -0.45)  # Metal1 joining the sources of a multi-finger device under its Activ
GATE_PIN = 0.85       # via of a gate above the fingers


def finger_geometry(w, l, ng):
    """Finger width, strip and gate centres from the origin, and the width of the Activ."""
    finger_width = w / ng
    strips = [STRIP + i * (l + FINGER) for i in range(ng + 1)]
    gates = [0.34 + l / 2 + i * (l + FINGER) for i in range(ng)]
    return finger_width, strips, gates, ng * (l + FINGER) + 0.3


def gate_tab(drawing, x, y, gates, l, above):
    """Poly across every finger's end with one contact a finger, and the Metal1 over it."""
    y1, y2 = (y + 0.18, y + 0.52) if above else (y - 0.52, y - 0.18)
    middle = y + 0.37 if above else y - 0.37
    drawing.rect(GATPOLY, x + gates[0] - l / 2, y1, x + gates[-1] + l / 2, y2)
    for g in gates:
        drawing.square(CONT, x + g, middle, 0.16)
    drawing.rect(METAL1, x + gates[0] - 0.15, middle - 0.15, x + gates[-1] + 0.15, middle + 0.15)


def transistor(drawing, device, x, y, rail, tie_top):
    """A MOS of (name, cell, w, l, ng, source, gate, drain) at (x, y) over a tie whose Metal1 ends
    at tie_top. Terminals on the rail drop to the tie, and a dummy has all of them there. Returns
    the pins of the other terminals as (net, x, y)."""
    name, cell, w, l, ng, source, gate, drain = device
    finger_width, strips, gates, _ = finger_geometry(w, l, ng)
    drawing.place(drawing.pcell(cell, w=f"{w}u", l=f"{l}u", ng=str(ng)), x, y)
    sources, drains = strips[0::2], strips[1::2]
    middle = y + finger_width / 2
    pins = []

    # DUMMY
    if name == "dummy":
        for s in strips:
            drawing.rect(METAL1, x + s - 0.08, tie_top, x + s + 0.08, y)
        gate_tab(drawing, x, y, gates, l, above=False)
        for g in gates:
            drawing.rect(METAL1, x + g - 0.15, tie_top, x + g + 0.15, y - 0.2)
        return pins

    # SOURCES
    if source == rail:
        for s in sources:
            drawing.rect(METAL1, x + s - 0.08, tie_top, x + s + 0.08, y)
    elif ng == 1:
        drawing.rect(METAL1, x + sources[0] - STUB, middle - 0.145, x + sources[0], middle + 0.145)
        pins.append((source, x + sources[0] - STUB, middle))
    else:
        drawing.rect(METAL1, x + sources[0] - STUB - 0.145, y + BAR[0], x + sources[-1] + 0.08, y + BAR[1])
        for s in sources:
            drawing.rect(METAL1, x + s - 0.08, y + BAR[0], x + s + 0.08, y)
        pins.append((source, x + sources[0] - STUB, y + sum(BAR) / 2))

    # DRAINS
    if ng == 1:
        drawing.rect(METAL1, x + drains[0], middle - 0.145, x + drains[0] + STUB, middle + 0.145)
        pins.append((drain, x + drains[0] + STUB, middle))
    else:
        for d in drains:
            drawing.via(VIA1, x + d, middle)
        drawing.rect(METAL2, x + drains[0] - 0.145, middle - 0.145, x + drains[-1] + 0.145, middle + 0.145)
        pins.append((drain, x + drains[0], middle))

    # GATE
    gate_tab(drawing, x, y + finger_width, gates, l, above=True)
    gate_y = y + finger_width + GATE_PIN
    drawing.rect(METAL1, x + gates[0] - 0.145, y + finger_width + 0.3, x + gates[0] + 0.145, gate_y)
    pins.append((gate, x + gates[0], gate_y))
    return pins


# ROUTING TRACKS
class Tracks:
    """Greedy allocation of lanes (along x, per band) and trunks (along y). A claim is widened by
    its margin at both ends, and a trunk is sought up to tries pitches either side of prefer."""

    def __init__(self, trunk_pitch, lane_margin, trunk_margin, tries=400):
        self.trunk_pitch = trunk_pitch
        self.lane_margin = lane_margin
        self.trunk_margin = trunk_margin
        self.tries = tries
        self.lanes = {}
        self.trunks = []

    def lane(self, band, levels, x1, x2, net):
        x1, x2 = min(x1, x2) - self.lane_margin, max(x1, x2) + self.lane_margin
        for level in levels:
            taken = self.lanes.setdefault((band, level), [])
            if all(other == net or x2 <= a or x1 >= b for a, b, other in taken):
                taken.append((x1, x2, net))
                return level
        fail(f"no free lane in {band} for {net}")

    def trunk(self, y1, y2, prefer, net):
        y1, y2 = min(y1, y2) - self.trunk_margin, max(y1, y2) + self.trunk_margin
        pitch = self.trunk_pitch
        for step in range(self.tries):
            for x in (prefer + step * pitch, prefer - step * pitch):
                if all(abs(x - a) >= pitch - 1e-6 or y2 <= b1 or y1 >= b2 for a, b1, b2 in self.trunks):
                    self.trunks.append((x, y1, y2))
                    return x
        fail(f"no free trunk for {net}")
