#!/usr/bin/env python3
import argparse
import sys

import runs

ENDS = (0.3, 0.8)
TEMPERATURES = (-40.0, 27.0, 125.0)


def draw(points, output):
    plt = runs.pyplot()

    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    for vc in ENDS:
        axes.plot(TEMPERATURES, [points[(vc, temperature)] for temperature in TEMPERATURES], "o-",
                  label=f"vc = {vc:.1f} V")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("-3 dB frequency (kHz)")
    axes.set_title("Pole drift at fixed vc, tt process and 3.3 V, extracted array")
    axes.legend()
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=100)


def main(argv):
    parser = argparse.ArgumentParser(description="-3 dB frequency against temperature at both ends of vc")
    parser.add_argument("runs", nargs="+", help="signoff sim --out folders of the response testbench")
    parser.add_argument("output")
    args = parser.parse_args(argv)
    try:
        found = {}
        for folder in args.runs:
            for key, run in runs.response_runs(folder).items():
                if key in found:
                    raise ValueError(f"vc {key[0]} V at {key[1]} C ran in both {found[key]} and {run}")
                found[key] = run
        wanted = [(vc, temperature) for vc in ENDS for temperature in TEMPERATURES]
        runs.require(found, wanted, "the response testbench (vc, temperature)")
        points = {key: runs.f3db_khz(found[key]) for key in wanted}
    except (OSError, ValueError) as error:
        print(f"drift: {error}", file=sys.stderr)
        return 1
    for (vc, temperature), value in sorted(points.items()):
        print(f"vc {vc:.1f} V, {temperature:g} C: {value:.2f} kHz")
    draw(points, args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
