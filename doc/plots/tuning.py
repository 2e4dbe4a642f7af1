#!/usr/bin/env python3
import argparse
import sys

import runs

STEPS = (0.3, 0.4, 0.5, 0.6, 0.7, 0.8)
TEMPERATURE = 27.0


def draw(points, output):
    plt = runs.pyplot()

    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    vc = sorted(points)
    axes.plot(vc, [points[value] for value in vc], "o-", label="transistors")
    axes.plot([0.3], [25], "v", color="grey", label="at most 25 kHz at 0.3 V")
    axes.plot([0.8], [50], "^", color="grey", label="at least 50 kHz at 0.8 V")
    axes.legend()
    axes.set_xlabel("vc (V)")
    axes.set_ylabel("-3 dB frequency (kHz)")
    axes.set_title("Tuning, tt, 27 C, extracted array")
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=100)


def main(argv):
    parser = argparse.ArgumentParser(description="-3 dB frequency against vc")
    parser.add_argument("runs", help="signoff sim --out folder of the response testbench")
    parser.add_argument("output")
    args = parser.parse_args(argv)
    try:
        found = runs.response_runs(args.runs)
        wanted = [(vc, TEMPERATURE) for vc in STEPS]
        runs.require(found, wanted, "the response testbench (vc, temperature)")
        points = {vc: runs.f3db_khz(found[(vc, temperature)]) for vc, temperature in wanted}
    except (OSError, ValueError) as error:
        print(f"tuning: {error}", file=sys.stderr)
        return 1
    for vc, value in sorted(points.items()):
        print(f"vc {vc:.1f} V: {value:.2f} kHz")
    draw(points, args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
