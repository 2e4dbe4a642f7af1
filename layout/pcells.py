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


def ptap(drawing, x1, y1, x2, y2):
    """A substrate tie: Activ in pSD with Metal1 and contacts over it."""
    drawing.rect(ACTIV, x1, y1, x2, y2)
    drawing.rect(PSD, x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
    drawing.rect(METAL1, x1, y1, x2, y2)
    contacts(drawing, x1, y1, x2, y2)
