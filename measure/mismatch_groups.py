#!/usr/bin/env python3
"""Writes copies of the cells in which one group of devices keeps its mismatch and every other
kit device gets mm_ok=0: python3 measure/mismatch_groups.py GROUP FOLDER"""

import pathlib
import sys

CELLS = ("vcfr_array", "vcfr_gen_core", "vt_replica_core", "opamp", "cmfb", "bias", "test_mux", "level_shift", "vddd_detect", "supply_hold")
WITH_MISMATCH = {"sg13_hv_nmos", "sg13_hv_pmos", "rppd", "rhigh", "rsil", "cap_cmim"}
WITHOUT_MISMATCH = {"cparasitic"}


def every(name):
    return True


def replica_unit(name):
    return name.startswith("xrep")


def string_unit(name):
    return not name.startswith("xrep")


# Each group names the cells whose devices keep their mismatch, and which of their devices.
GROUPS = {
    "generator": {"vcfr_gen_core": every},
    "vcfr": {"vcfr_array": string_unit},
    "replica": {"vt_replica_core": every, "vcfr_array": replica_unit},
    "amplifier": {"opamp": every, "cmfb": every},
    "support": {"bias": every, "test_mux": every, "level_shift": every, "vddd_detect": every, "supply_hold": every},
    "all": {cell: every for cell in CELLS},
    "none": {},
}


def freeze(text, keeps, cell="cell"):
    """The netlist with mm_ok=0 on every kit device for which keeps(name) is false."""
    lines = text.splitlines()
    # A subcircuit defined in the same file is instanced like a cell: its own devices are handled where defined.
    local = {line.split()[1] for line in lines if line.lower().startswith(".subckt") and len(line.split()) > 1}
    kept = 0
    out = []
    for number, line in enumerate(lines):
        body, semicolon, comment = line.partition(";")
        words = body.split()
        if not words or not words[0].lower().startswith("x"):
            if words and words[0] == "+" and out and out[-1].split() and out[-1].split()[0].lower().startswith("x"):
                raise ValueError(f"{cell}, line {number + 1}: an instance continued on a + line")
            out.append(line)
            continue
        names = [word for word in words[1:] if "=" not in word]
        if not names:
            raise ValueError(f"{cell}, line {number + 1}: no model or subcircuit on the line")
        device = names[-1]
        if device in WITHOUT_MISMATCH or device in CELLS or device in local:
            out.append(line)
            continue
        if device not in WITH_MISMATCH:
            raise ValueError(f"{cell}, line {number + 1}: unknown device {device}")
        if any(word.lower().startswith("mm_ok=") for word in words):
            raise ValueError(f"{cell}, line {number + 1}: mm_ok is already set")
        if keeps(words[0].lower()):
            kept += 1
            out.append(line)
            continue
        out.append(body.rstrip() + " mm_ok=0" + (" ;" + comment if semicolon else ""))
    return "\n".join(out) + "\n", kept


def write_group(group, folder, source=pathlib.Path("cells")):
    if group not in GROUPS:
        raise ValueError(f"unknown group {group}; the groups are {', '.join(GROUPS)}")
    folder.mkdir(parents=True, exist_ok=True)
    for cell in CELLS:
        keeps = GROUPS[group].get(cell, lambda name: False)
        text, kept = freeze((source / f"{cell}.spice").read_text(), keeps, cell)
        if cell in GROUPS[group] and kept == 0:
            raise ValueError(f"group {group} keeps no device of {cell}")
        (folder / f"{cell}.spice").write_text(text)


def main(argv):
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        write_group(argv[0], pathlib.Path(argv[1]))
    except (OSError, ValueError) as error:
        print(f"mismatch_groups: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
