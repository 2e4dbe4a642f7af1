#!/usr/bin/env python3
import argparse
import sys

import numpy as np

import bode
import runs

ENDS = (0.3, 0.8)
TEMPERATURE = 27.0
BAND = (10e6, 90e6)
REJECTION_DB = 60


def relative_db(gain):
    """Magnitude in dB against the first point of the sweep, the passband."""
    magnitude = np.abs(np.asarray(gain))
    if len(magnitude) == 0 or not magnitude[0] > 0:
        raise ValueError("the response has no passband point to refer to")
    return 20 * np.log10(magnitude / magnitude[0])


def one_pole_db(frequency, corner_hz):
    """The one-pole line through the -3 dB point, in dB against the passband."""
    if not corner_hz > 0:
        raise ValueError("the -3 dB frequency must be positive")
    return -10 * np.log10(1 + (np.asarray(frequency) / corner_hz) ** 2)


def draw(curves, output):
    plt = runs.pyplot()

    figure, axes = plt.subplots(figsize=(6.4, 4.4))
    for vc, (frequency, gain, corner_khz) in sorted(curves.items()):
        line, = axes.semilogx(frequency, relative_db(gain), label=f"vc = {vc:.1f} V")
        axes.semilogx(frequency, one_pole_db(frequency, corner_khz * 1e3), "--", color=line.get_color(), linewidth=0.8,
                      label=f"one pole at {corner_khz:.1f} kHz")
    axes.plot(BAND, [-REJECTION_DB] * 2, color="grey", linewidth=3, label="60 dB under the passband")
    axes.set_xlim(1e3, 1e8)
    axes.set_ylim(-120, 10)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain against the passband (dB)")
    axes.set_title("Stop band, tt, 27 C, extracted array")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(loc="lower left", fontsize="small")
    figure.tight_layout()
    figure.savefig(output, dpi=100)


def main(argv):
    parser = argparse.ArgumentParser(description="differential response into the stop band at both ends of vc")
    parser.add_argument("runs", help="signoff sim --out folder of the response testbench")
    parser.add_argument("output")
    args = parser.parse_args(argv)
    try:
        found = runs.response_runs(args.runs)
        wanted = [(vc, TEMPERATURE) for vc in ENDS]
        runs.require(found, wanted, "the response testbench (vc, temperature)")
        curves = {}
        for vc, temperature in wanted:
            frequency, gain = bode.read_response(found[(vc, temperature)])
            if frequency[-1] < BAND[1]:
                raise ValueError(f"{found[(vc, temperature)]}: the sweep ends at {frequency[-1]:g} Hz, below {BAND[1]:g} Hz")
            curves[vc] = (frequency, gain, runs.f3db_khz(found[(vc, temperature)]))
    except (OSError, ValueError) as error:
        print(f"stopband: {error}", file=sys.stderr)
        return 1
    draw(curves, args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
