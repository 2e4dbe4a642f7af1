#!/usr/bin/env python3
import argparse
import sys

import numpy as np

POINTS_PER_PERIOD = 512
HIGHEST_HARMONIC = 9


def read_record(path):
    """Time and signal columns written by ngspice's wrdata with wr_singlescale."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 16 or data.shape[1] < 2:
        raise ValueError(f"{path}: too few rows or columns for a transient record")
    time = data[:, 0]
    if not np.all(np.diff(time) > 0):
        raise ValueError(f"{path}: time does not increase from row to row")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: the record holds a value that is not a finite number")
    return time, data[:, 1:]


def harmonic(time, signal, frequency, start, periods, order):
    """Complex amplitude of one harmonic over a whole number of periods from start."""
    stop = start + periods / frequency
    if start < time[0] or stop > time[-1] * (1 + 1e-9):
        raise ValueError(f"the window {start:g} s to {stop:g} s lies outside the record ({time[0]:g} s to {time[-1]:g} s)")
    count = POINTS_PER_PERIOD * periods
    grid = start + np.arange(count) * (stop - start) / count
    samples = np.interp(grid, time, signal)
    return 2 / count * np.sum(samples * np.exp(-2j * np.pi * order * frequency * grid))


def thd_dbc(time, signal, frequency, start, periods):
    fundamental = abs(harmonic(time, signal, frequency, start, periods, 1))
    if fundamental == 0:
        raise ValueError("the record has no fundamental")
    rest = sum(abs(harmonic(time, signal, frequency, start, periods, order)) ** 2 for order in range(2, HIGHEST_HARMONIC + 1))
    return 10 * np.log10(rest / fundamental ** 2)


def inverting_gain(time, source, response, frequency, start, periods):
    """Gain of an inverting stage at the fundamental: positive when the response is inverted."""
    ratio = harmonic(time, response, frequency, start, periods, 1) / harmonic(time, source, frequency, start, periods, 1)
    return abs(ratio) if ratio.real < 0 else -abs(ratio)


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("what", choices=["thd", "gain"])
    parser.add_argument("record")
    parser.add_argument("--frequency", type=float, required=True)
    parser.add_argument("--start", type=float, nargs="+", required=True)
    parser.add_argument("--periods", type=int, default=2)
    parser.add_argument("--nominal", type=float, default=4.0)
    args = parser.parse_args(argv)
    try:
        time, signals = read_record(args.record)
        for start in args.start:
            if args.what == "thd":
                print(f"thd_dbc = {thd_dbc(time, signals[:, 0], args.frequency, start, args.periods):.4f}")
            else:
                if signals.shape[1] < 2:
                    raise ValueError(f"{args.record}: a gain needs an input and an output column")
                gain = inverting_gain(time, signals[:, 0], signals[:, 1], args.frequency, start, args.periods)
                print(f"gain = {gain:.5f}")
                print(f"gain_error_pct = {(gain / args.nominal - 1) * 100:.4f}")
    except (OSError, ValueError) as error:
        print(f"harmonics: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
