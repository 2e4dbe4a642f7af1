#!/usr/bin/env python3
import argparse
import pathlib
import re
import sys

# The kit's hv MOS parameter file: VGS_MAX, VGD_MAX, VGB_MAX and VDS_MAX 3.0 V, VDB_MAX and VSB_MAX 1.6 V.
LIMITS = {"V_GS": 3.0, "V_GD": 3.0, "V_GB": 3.0, "V_DS": 3.0, "V_SB": 1.6, "V_DB": 1.6}
NETLIST = "flags_netlist"
NODES = "flags_nodes_"

# An instance line of ngspice's expanded listing: line number, name, d g s b, model.
INSTANCE = re.compile(r"^\s*\d+\s*:\s*(n\.\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+:sg13g2_hv_[np]mos\S*)")
NODE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")


def device_name(instance):
    """n.xdut.xcore.xamp.xm5.nsg13_hv_pmos -> xdut.xcore.xamp.xm5"""
    parts = instance.split(".")
    if len(parts) < 3 or parts[0] != "n":
        raise ValueError(f"unexpected instance name {instance}")
    return ".".join(parts[1:-1])


def read_netlist(path):
    """{device: (drain, gate, source, bulk)} for every hv MOS of the expanded listing."""
    devices = {}
    for line in pathlib.Path(path).read_text(errors="replace").splitlines():
        match = INSTANCE.match(line)
        if match:
            name = device_name(match.group(1))
            if name in devices:
                raise ValueError(f"{path}: {name} is listed twice")
            devices[name] = match.group(2, 3, 4, 5)
    if not devices:
        raise ValueError(f"{path}: no hv MOS instance in the listing")
    return devices


def read_nodes(path):
    """{node: volts} from ngspice's 'print all' of an operating point."""
    nodes = {"0": 0.0}
    for number, line in enumerate(pathlib.Path(path).read_text(errors="replace").splitlines(), 1):
        if not line.strip():
            continue
        match = NODE.match(line)
        if not match:
            raise ValueError(f"{path}, line {number}: not a 'node = value' line")
        try:
            nodes[match.group(1)] = float(match.group(2))
        except ValueError:
            raise ValueError(f"{path}, line {number}: {match.group(2)} is not a number") from None
    if len(nodes) == 1:
        raise ValueError(f"{path}: no node voltages")
    return nodes


def terminal_voltages(drain, gate, source, bulk):
    return {"V_GS": gate - source, "V_GD": gate - drain, "V_GB": gate - bulk,
            "V_DS": drain - source, "V_SB": source - bulk, "V_DB": drain - bulk}


def read_run(folder):
    """{state: {device: terminal voltages}} for one run folder of the model_flags testbench."""
    folder = pathlib.Path(folder)
    devices = read_netlist(folder / NETLIST)
    states = sorted(folder.glob(NODES + "*"))
    if not states:
        raise ValueError(f"{folder}: no {NODES}* file, so no operating point was written")
    result = {}
    for path in states:
        nodes = read_nodes(path)
        voltages = {}
        for name, terminals in devices.items():
            missing = [node for node in terminals if node not in nodes]
            if missing:
                raise ValueError(f"{path}: no voltage for {', '.join(missing)} of {name}")
            voltages[name] = terminal_voltages(*(nodes[node] for node in terminals))
        result[path.name[len(NODES):]] = voltages
    return result


def worst(folders):
    """{(device, quantity): (magnitude, value, where)} over every state of every run."""
    found = {}
    for folder in folders:
        for state, devices in read_run(folder).items():
            for name, voltages in devices.items():
                for quantity, value in voltages.items():
                    key = (name, quantity)
                    if key not in found or abs(value) > found[key][0]:
                        found[key] = (abs(value), value, f"{pathlib.Path(folder).name} {state}")
    return found


def past_limits(found):
    return sorted((key, entry) for key, entry in found.items() if entry[0] > LIMITS[key[1]])


def main(argv):
    parser = argparse.ArgumentParser(description="transistors past the kit's hv model flags")
    parser.add_argument("runs", nargs="+", help="run folders of the model_flags testbench")
    args = parser.parse_args(argv)
    try:
        found = worst(args.runs)
    except (OSError, ValueError) as error:
        print(f"model_flags: {error}", file=sys.stderr)
        return 1
    flagged = past_limits(found)
    print(f"{'device':44} {'voltage':8} {'worst':>8} {'flag':>6}  where")
    for (name, quantity), (magnitude, value, where) in flagged:
        print(f"{name:44} {quantity:8} {value:8.3f} {LIMITS[quantity]:6.1f}  {where}")
    print(f"transistors = {len({name for name, _ in found})}")
    print(f"transistors_past_flags = {len({name for (name, _), _ in flagged})}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
