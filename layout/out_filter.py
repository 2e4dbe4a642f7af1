"""Draws the output filter: klayout -zz -r layout/out_filter.py -rd output=build/gds/out_filter.gds

Needs KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout for the kit's PCells.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pcells
from pcells import METAL1, METAL5, TOPMETAL1, TOPVIA1, VIA1, VIA2, VIA3, VIA4, box

OUTPUT = globals().get("output", "build/gds/out_filter.gds")

# DEVICES
# 338 um of rppd folded into eight stripes, both ends at the bottom. The PCell's l is one stripe,
# and extraction counts each bend's centre line (2 w + ps = 2.8 um), so 8 x 39.8 + 7 x 2.8 = 338.
RESISTOR = {"w": "1u", "l": "39.8u", "b": "7", "ps": "0.8u"}
CAPACITOR = {"w": "36.5u", "l": "36.5u"}

# PLAN (um, right half; the left half is its mirror image about x = 0)
# Each capacitor lies over its own resistor, bottom plate at vss, so the two resistors sit side
# by side at the centre line and see the same plate above them.
RESISTOR_AT = (1.5, 3.0)
INNER_END = 0.5              # middle of the end at the centre line, from the PCell's origin
OUTER_END = 13.1             # middle of the end towards the block's edge
END_Y = -0.28
CAPACITOR_AT = (1.5, 5.0)
CAPACITOR_SIDE = 36.5
PLATE_OVERHANG = 0.6         # the PCell's Metal5 around the MIM
TOWER_Y = 1.2                # top-plate via tower below the capacitor's bottom edge
RING = (-1.8, 46.5, 41.8, 1.0)   # substrate tie ring: bottom, top, outer x, width
LANE = 0.28
PAD = 0.48                   # Metal2 to Metal4 pads in a stack, above those layers' least area


def stack_pad(drawing, x, y, vias):
    """A via stack whose inner metals meet their least area."""
    for via in vias:
        drawing.square(via, x, y, pcells.VIA_SIZE)
        drawing.square(pcells.BELOW[via], x, y, PAD)
        drawing.square(pcells.ABOVE[via], x, y, PAD)


def half(drawing, side, resistor, capacitor):
    """One half; side is +1 for the n half on the right, -1 for the p half on the left."""
    def sx(x):
        return side * x

    def rect(layer, x1, y1, x2, y2):
        drawing.rect(layer, sx(x1), y1, sx(x2), y2)

    n_or_p = "n" if side > 0 else "p"
    rotation, mirror = (0, False) if side > 0 else (180, True)

    # DEVICES
    drawing.place(resistor, sx(RESISTOR_AT[0]), RESISTOR_AT[1], rotation, mirror)
    drawing.place(capacitor, sx(CAPACITOR_AT[0]), CAPACITOR_AT[1], rotation, mirror)

    # INPUT END
    x_in = RESISTOR_AT[0] + INNER_END
    y_end = RESISTOR_AT[1] + END_Y
    rect(METAL1, x_in - 0.48, y_end - 0.15, x_in + 0.48, y_end + 0.15)
    rect(METAL1, x_in - LANE / 2, 0.0, x_in + LANE / 2, y_end)
    drawing.label(METAL1, f"in{n_or_p}", sx(x_in), 0.3)

    # OUTPUT END AND TOP-PLATE TOWER
    # The top plate comes down through TopVia1 onto a Metal5 island clear of the bottom plate,
    # then through a stack to the resistor's end.
    x_out = RESISTOR_AT[0] + OUTER_END
    rect(METAL1, x_out - LANE / 2, TOWER_Y, x_out + LANE / 2, y_end)
    stack_pad(drawing, sx(x_out), TOWER_Y, (VIA1, VIA2, VIA3, VIA4))
    drawing.square(METAL5, sx(x_out), TOWER_Y, 1.64)
    drawing.square(TOPVIA1, sx(x_out), TOWER_Y, 0.42)
    rect(TOPMETAL1, x_out - 0.82, TOWER_Y - 0.82, x_out + 0.82, CAPACITOR_AT[1] + 1.0)
    drawing.label(METAL1, f"out{n_or_p}", sx(x_out), TOWER_Y + 0.5)

    # BOTTOM PLATE TO THE RING
    plate_edge = CAPACITOR_AT[0] + CAPACITOR_SIDE + PLATE_OVERHANG
    ring_x = RING[2] - RING[3] / 2
    plate_y = (CAPACITOR_AT[1] + 4.0, CAPACITOR_AT[1] + CAPACITOR_SIDE - 4.0)
    rect(METAL5, plate_edge - 0.5, plate_y[0], RING[2], plate_y[1])
    y = plate_y[0] + 0.5
    while y < plate_y[1] - 0.4:
        stack_pad(drawing, sx(ring_x), y, (VIA1, VIA2, VIA3, VIA4))
        y += 1.0


def ring(drawing):
    bottom, top, outer, width = RING
    for x1, y1, x2, y2 in ((-outer, bottom, outer, bottom + width), (-outer, top - width, outer, top),
                           (-outer, bottom + width, -outer + width, top - width),
                           (outer - width, bottom + width, outer, top - width)):
        pcells.ptap(drawing, x1, y1, x2, y2)
    drawing.label(METAL1, "vss", outer - width / 2, (bottom + top) / 2)


def main():
    drawing = pcells.Drawing("out_filter")
    resistor = drawing.pcell("rppd", **RESISTOR)
    capacitor = drawing.pcell("cmim", **CAPACITOR)
    for side in (-1, 1):
        half(drawing, side, resistor, capacitor)
    ring(drawing)
    drawing.write(OUTPUT)


main()
