#!/usr/bin/env python3
import argparse
import sys

import runs

STEPS = (0.3, 0.4, 0.5, 0.6, 0.7, 0.8)


def draw(points, output):
    plt = runs.pyplot()

    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    vc = sorted(points)
    axes.plot(vc, [points[value] for value in vc], "o-", label="transistors")
    axes.axhline(-50, color="grey", linestyle="--", linewidth=0.8, label="limit at vc = 0.3 V")
    axes.axhline(-60, color="grey", linestyle=":", linewidth=0.8, label="stretch")
    axes.legend()
    axes.set_xlabel("vc (V)")
    axes.set_ylabel("THD (dBc)")
    axes.set_title("THD, 1 kHz, 1 Vpp differential, tt, 27 C, extracted array")
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=100)


def main(argv):
    parser = argparse.ArgumentParser(description="THD against vc")
    parser.add_argument("runs", help="signoff sim --out folder of the thd testbench")
    parser.add_argument("output")
    args = parser.parse_args(argv)
    try:
        points = runs.thd_runs(args.runs)
        runs.require(points, STEPS, "the thd testbench (vc)")
    except (OSError, ValueError) as error:
        print(f"thd: {error}", file=sys.stderr)
        return 1
    for vc, value in sorted(points.items()):
        print(f"vc {vc:.1f} V: {value:.2f} dBc")
    draw({vc: points[vc] for vc in STEPS}, args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
