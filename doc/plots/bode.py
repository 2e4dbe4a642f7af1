#!/usr/bin/env python3
import argparse
import pathlib
import sys

import numpy as np

import runs

ENDS = (0.3, 0.8)
TEMPERATURE = 27.0


def read_response(run):
    """Frequency and complex gain from the response testbench's wrdata record."""
    path = pathlib.Path(run) / "response_record"
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 10 or data.shape[1] != 3:
        raise ValueError(f"{path}: expected frequency, real and imaginary columns")
    if not np.all(np.isfinite(data)) or not np.all(np.diff(data[:, 0]) > 0):
        raise ValueError(f"{path}: frequency does not rise, or a value is not finite")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def draw(curves, output):
    plt = runs.pyplot()

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 5.2))
    for vc, (frequency, gain, corner) in sorted(curves.items()):
        label = f"vc = {vc:.1f} V, -3 dB at {corner:.1f} kHz"
        upper.semilogx(frequency, 20 * np.log10(np.abs(gain)), label=label)
        lower.semilogx(frequency, np.degrees(np.unwrap(np.angle(gain))))
    upper.set_ylabel("gain (dB)")
    upper.set_ylim(-60, 20)
    upper.legend()
    lower.set_ylabel("phase (deg)")
    lower.set_xlabel("frequency (Hz)")
    for axes in (upper, lower):
        axes.grid(True, which="both", alpha=0.3)
    upper.set_title("Differential response, tt, 27 C, extracted array")
    figure.tight_layout()
    figure.savefig(output, dpi=100)


def main(argv):
    parser = argparse.ArgumentParser(description="gain and phase of the stage at both ends of vc")
    parser.add_argument("runs", help="signoff sim --out folder of the response testbench")
    parser.add_argument("output")
    args = parser.parse_args(argv)
    try:
        found = runs.response_runs(args.runs)
        wanted = [(vc, TEMPERATURE) for vc in ENDS]
        runs.require(found, wanted, "the response testbench (vc, temperature)")
        curves = {}
        for vc, temperature in wanted:
            frequency, gain = read_response(found[(vc, temperature)])
            curves[vc] = (frequency, gain, runs.f3db_khz(found[(vc, temperature)]))
    except (OSError, ValueError) as error:
        print(f"bode: {error}", file=sys.stderr)
        return 1
    draw(curves, args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
