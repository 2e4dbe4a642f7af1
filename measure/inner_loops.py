#!/usr/bin/env python3
import argparse
import pathlib
import sys

import numpy as np

import loop_gain

# Complex columns for each opened copy of the block, in the order the testbenches write them
COLUMNS = ("amp_outp", "outp", "probe_p")


def read_record(path):
    """Frequency and, for each opened copy, its driving-side voltage, load-side voltage and probe current."""
    data = np.loadtxt(path, ndmin=2)
    copies, extra = divmod(data.shape[1] - 1, 2 * len(COLUMNS))
    if extra or copies < 1 or data.shape[0] < 10:
        raise ValueError(f"{path}: expected 1 + 6 n columns and at least 10 rows, found {data.shape[1]} and {data.shape[0]}")
    if not np.all(np.isfinite(data)) or not np.all(np.diff(data[:, 0]) > 0):
        raise ValueError(f"{path}: the record is not a clean frequency sweep")
    values = data[:, 1::2] + 1j * data[:, 2::2]
    return data[:, 0], [dict(zip(COLUMNS, values[:, 3 * n:3 * n + 3].T)) for n in range(copies)]


def margins(folder, point):
    """Phase margin, crossover and faults of the loop opened at one point, for each copy, in record order."""
    frequency, voltage_runs = read_record(pathlib.Path(folder) / f"loop_{point}_v")
    other, current_runs = read_record(pathlib.Path(folder) / f"loop_{point}_i")
    if len(other) != len(frequency) or not np.allclose(other, frequency) or len(current_runs) != len(voltage_runs):
        raise ValueError(f"the two records of {point} do not share one sweep and one set of copies")
    found = []
    for voltage_run, current_run in zip(voltage_runs, current_runs):
        value, where, faults = loop_gain.margin(frequency, loop_gain.tian(voltage_run, current_run, 1.0))
        found.append((value, where / 1e6, faults))
    return found


def main(argv):
    parser = argparse.ArgumentParser(description="phase margins of loops opened at named points")
    parser.add_argument("folder")
    parser.add_argument("loops", nargs="+", metavar="NAME=POINT")
    args = parser.parse_args(argv)
    try:
        pairs = [loop.split("=") for loop in args.loops]
        if any(len(pair) != 2 or not all(pair) for pair in pairs):
            raise ValueError("each loop is given as NAME=POINT")
        found = {name: margins(args.folder, point) for name, point in pairs}
    except (OSError, ValueError) as error:
        print(f"inner_loops: {error}", file=sys.stderr)
        return 1
    for name, copies in found.items():
        for copy, (margin, crossover, faults) in enumerate(copies):
            for fault in faults:
                print(f"inner_loops: {name}, copy {copy + 1}: {fault}", file=sys.stderr)
            print(f"pm_{name}_deg = {margin:.4f}")
            print(f"crossover_{name}_mhz = {crossover:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
