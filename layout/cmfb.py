"""Draws the CMFB: klayout -zz -r layout/cmfb.py -rd output=build/gds/cmfb.gds

Needs KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout for the kit's PCells. The rows are drawn
and routed by the op-amp script's draw().
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from opamp import METAL2, draw

OUTPUT = globals().get("output", "build/gds/cmfb.gds")

# PLACEMENT
# Rows from the bottom, as in the op-amp. Each pair shares a well with its tail node and is split
# A B B A; the degenerated mirror is split A B B A with dummies; its two resistors lie side by side.
ROWS = [
    ("ties", "ptap"),
    ("resistors", [("xrlead", "rppd", 0.5, 170, 3, "lead", "vss"),
                   ("xrdiode", "rppd", 2, 154, 3, "sdiode", "vss"),
                   ("xrout", "rppd", 2, 154, 3, "sout", "vss"),
                   ("xrfilter", "rhigh", 0.5, 400, 7, "mirror", "filtered")]),
    ("ties", "ptap"),
    ("mirror", [("dummy", "nmosHV", 12.5, 10, 1, "vss", "vss", "vss"),
                ("xdiode", "nmosHV", 12.5, 10, 2, "mirror", "mirror", "sdiode"),
                ("xout", "nmosHV", 12.5, 10, 2, "cmfb", "filtered", "sout"),
                ("xout", "nmosHV", 12.5, 10, 2, "cmfb", "filtered", "sout"),
                ("xdiode", "nmosHV", 12.5, 10, 2, "mirror", "mirror", "sdiode"),
                ("dummy", "nmosHV", 12.5, 10, 1, "vss", "vss", "vss")]),
    ("ties", "ptap"),
    ("well_a", "ntap"),
    ("pair_a", [("dummy", "pmosHV", 6, 6, 1, "sa", "sa", "sa"),
                ("xsensep", "pmosHV", 6, 6, 1, "cmfb", "outp", "sa"),
                ("xrefa", "pmosHV", 6, 6, 1, "mirror", "vcm", "sa"),
                ("xrefa", "pmosHV", 6, 6, 1, "mirror", "vcm", "sa"),
                ("xsensep", "pmosHV", 6, 6, 1, "cmfb", "outp", "sa"),
                ("dummy", "pmosHV", 6, 6, 1, "sa", "sa", "sa")]),
    ("well_b", "ntap"),
    ("pair_b", [("dummy", "pmosHV", 6, 6, 1, "sb", "sb", "sb"),
                ("xsensen", "pmosHV", 6, 6, 1, "cmfb", "outn", "sb"),
                ("xrefb", "pmosHV", 6, 6, 1, "mirror", "vcm", "sb"),
                ("xrefb", "pmosHV", 6, 6, 1, "mirror", "vcm", "sb"),
                ("xsensen", "pmosHV", 6, 6, 1, "cmfb", "outn", "sb"),
                ("dummy", "pmosHV", 6, 6, 1, "sb", "sb", "sb")]),
    ("well_vdd", "ntap"),
    ("tails", [("dummy", "pmosHV", 8, 4, 1, "vdd", "vdd", "vdd"),
               ("xtaila", "pmosHV", 8, 4, 1, "sa", "pbias", "vdd"),
               ("xtailb", "pmosHV", 8, 4, 1, "sb", "pbias", "vdd"),
               ("dummy", "pmosHV", 8, 4, 1, "vdd", "vdd", "vdd")]),
]
TIE_NETS = {"ties": "vss", "well_a": "sa", "well_b": "sb", "well_vdd": "vdd"}
WELLS = [("well_a", "pair_a", "sa"), ("well_b", "pair_b", "sb"), ("well_vdd", "tails", "vdd")]
# The lead capacitor's 10,000 um2 is drawn as two MIMs of 5,000 um2, under the kit's largest MIM
# (5,625 um2, MIM.g), one over the resistors and the mirror and one over the pairs:
# (name, side, top, bottom, x, y)
CAPACITORS = [("xclead", 70.71, "cmfb", "lead", -35.36, 14.0), ("xclead", 70.71, "cmfb", "lead", -35.36, 92.0)]
PORTS = ["outp", "outn", "vcm", "cmfb", "pbias", "vdd", "vss"]

# nbias is a port of the cell that none of its devices uses; it gets a labelled pad of its own.
drawing = draw("cmfb", ROWS, TIE_NETS, WELLS, CAPACITORS, PORTS)
box = drawing.top.dbbox()
drawing.rect(METAL2, box.left + 2.0, box.bottom + 4.0, box.left + 3.0, box.bottom + 5.0)
drawing.label(METAL2, "nbias", box.left + 2.5, box.bottom + 4.5)
drawing.write(OUTPUT)
