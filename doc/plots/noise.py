#!/usr/bin/env python3
import argparse
import pathlib
import sys

import numpy as np

import runs

ENDS = (0.3, 0.8)


def read_spectrum(run):
    """Frequency and output noise density in V/rtHz from the noise testbench's wrdata record."""
    path = pathlib.Path(run) / "noise_spectrum"
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 10 or data.shape[1] != 2:
        raise ValueError(f"{path}: expected frequency and density columns")
    if not np.all(np.isfinite(data)) or not np.all(np.diff(data[:, 0]) > 0) or np.any(data[:, 1] <= 0):
        raise ValueError(f"{path}: frequency does not rise, or a density is not a positive number")
    return data[:, 0], data[:, 1]


def draw(curves, conditions, output):
    plt = runs.pyplot()

    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    for vc, (frequency, density, total_uv) in sorted(curves.items()):
        axes.loglog(frequency, density * 1e9, label=f"vc = {vc:.1f} V, {total_uv:.0f} uV rms from 10 Hz to 1 MHz")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("output noise (nV/rtHz)")
    axes.set_title(f"Differential output noise, {conditions}, extracted array")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(output, dpi=100)


def main(argv):
    parser = argparse.ArgumentParser(description="output noise spectrum at both ends of vc")
    parser.add_argument("runs", help="signoff sim --out folder of the noise testbench at one corner")
    parser.add_argument("output")
    args = parser.parse_args(argv)
    try:
        found = runs.noise_runs(args.runs)
        runs.require(found, ENDS, "the noise testbench (vc)")
        conditions = runs.deck_conditions(found[ENDS[0]] / "run.sp")
        curves = {}
        for vc in ENDS:
            values = runs.figures(found[vc] / "run.log")
            frequency, density = read_spectrum(found[vc])
            curves[vc] = (frequency, density, values["noise_uv"])
            print(f"vc {vc:.1f} V: {values['noise_1k_nv']:.1f} nV/rtHz at 1 kHz, {values['noise_uv']:.1f} uV rms")
    except (OSError, ValueError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    draw(curves, conditions, args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
