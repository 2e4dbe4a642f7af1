#!/usr/bin/env python3
import argparse
import sys

import runs

AMPLITUDES = (0.5, 1.0, 1.5, 2.0, 2.25, 2.5, 2.75, 3.0)


def draw(curves, output):
    plt = runs.pyplot()

    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    for (conditions, vc), points in sorted(curves.items()):
        vpp = sorted(points)
        axes.plot(vpp, [points[value] for value in vpp], "o-", label=f"{conditions}, vc = {vc:.1f} V")
    axes.axhline(-50, color="grey", linestyle="--", linewidth=0.8, label="limit at 1 Vpp")
    axes.axvline(1.0, color="grey", linestyle=":", linewidth=0.8)
    axes.legend()
    axes.set_xlabel("differential output at a gain of 4 (Vpp)")
    axes.set_ylabel("THD (dBc)")
    axes.set_title("THD at 1 kHz against amplitude, extracted array")
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=100)


def main(argv):
    parser = argparse.ArgumentParser(description="THD against output amplitude")
    parser.add_argument("runs", help="signoff sim --out folder of the thd_amplitude testbench")
    parser.add_argument("output")
    args = parser.parse_args(argv)
    try:
        found = runs.thd_amplitude_runs(args.runs)
        curves = {}
        for (conditions, vc, vpp), value in found.items():
            curves.setdefault((conditions, vc), {})[vpp] = value
        if not curves:
            raise ValueError(f"{args.runs}: no run")
        for (conditions, vc), points in curves.items():
            runs.require(points, AMPLITUDES, f"the thd_amplitude testbench at {conditions}, vc = {vc} V (Vpp)")
    except (OSError, ValueError) as error:
        print(f"thd_amplitude: {error}", file=sys.stderr)
        return 1
    for (conditions, vc), points in sorted(curves.items()):
        print(f"{conditions}, vc {vc:.1f} V: " + ", ".join(f"{vpp:g} Vpp {points[vpp]:.1f} dBc" for vpp in AMPLITUDES))
    draw(curves, args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
