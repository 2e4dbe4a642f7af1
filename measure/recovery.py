#!/usr/bin/env python3
import argparse
import math
import sys

import numpy as np

import harmonics

DELAY = 100e-6
SETTLED_PCT = 1.0
# The reference period starts this long after the operating point, once the stage's own start of
# the sine has died away (its pole time constant is under 10 us).
SKIP = 30e-6
POINTS_PER_PERIOD = 2000


def recovery(time, output, frequency, start, end):
    """Deviation of the output after an overload from the same phase of the settled signal before it.

    Returns the largest deviation from DELAY after the end in % of the settled amplitude, the time
    after the end from which it stays under SETTLED_PCT, the settled amplitude and the largest
    output during the overload.
    """
    period = 1 / frequency
    if not time[0] <= SKIP < start < end < time[-1]:
        raise ValueError(f"the overload from {start:g} s to {end:g} s does not lie inside the record ({time[0]:g} s to {time[-1]:g} s)")
    if start - SKIP < 0.75 * period:
        raise ValueError("the record has less than three quarters of a period before the overload")

    shift = math.ceil((end - SKIP) / period - 1e-9) * period
    stop = min(time[-1], start + shift)
    if stop < end + DELAY + period / 2:
        raise ValueError(f"the record ends {stop - end:g} s after the overload, too soon to judge the recovery")

    reference = (time >= SKIP) & (time <= start)
    amplitude = (output[reference].max() - output[reference].min()) / 2
    if amplitude <= 0:
        raise ValueError("the output does not move before the overload")

    grid = np.linspace(end + SKIP, stop, int(round((stop - end - SKIP) / period * POINTS_PER_PERIOD)) + 1)
    deviation = np.abs(np.interp(grid, time, output) - np.interp(grid - shift, time, output)) / amplitude * 100
    error_pct = deviation[grid >= end + DELAY].max()
    outside = np.nonzero(deviation > SETTLED_PCT)[0]
    settle = (grid[outside[-1]] if len(outside) else grid[0]) - end

    during = (time >= start) & (time <= end)
    return error_pct, settle, amplitude, np.abs(output[during]).max()


def main(argv):
    parser = argparse.ArgumentParser(description="recovery of a sine output from an overload")
    parser.add_argument("record", help="wrdata record: time, input, output")
    parser.add_argument("--frequency", type=float, required=True)
    parser.add_argument("--start", type=float, required=True, help="start of the overload, s")
    parser.add_argument("--end", type=float, required=True, help="end of the overload, s")
    args = parser.parse_args(argv)
    try:
        time, signals = harmonics.read_record(args.record)
        if signals.shape[1] < 2:
            raise ValueError(f"{args.record}: expected an input and an output column")
        error_pct, settle, amplitude, peak = recovery(time, signals[:, 1], args.frequency, args.start, args.end)
    except (OSError, ValueError) as error:
        print(f"recovery: {error}", file=sys.stderr)
        return 1
    print(f"recovery_error_pct = {error_pct:.4f}")
    print(f"recovery_us = {settle * 1e6:.2f}")
    print(f"settled_vpp = {2 * amplitude:.4f}")
    print(f"overload_peak_v = {peak:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
