#!/usr/bin/env python3
import argparse
import pathlib
import sys

import numpy as np

# Complex columns of each record, in the order the loop testbench writes them
COLUMNS = ["amp_outp", "amp_outn", "outp", "outn", "probe_p", "probe_n", "sump", "sumn"]


def read_record(path):
    """Frequency and the complex columns of one wrdata record."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 1 + 2 * len(COLUMNS) or data.shape[0] < 10:
        raise ValueError(f"{path}: expected {1 + 2 * len(COLUMNS)} columns and at least 10 rows, found {data.shape[1]} and {data.shape[0]}")
    if not np.all(np.isfinite(data)) or not np.all(np.diff(data[:, 0]) > 0):
        raise ValueError(f"{path}: the record is not a clean frequency sweep")
    values = data[:, 1::2] + 1j * data[:, 2::2]
    return data[:, 0], dict(zip(COLUMNS, values.T))


def mode(record, sign):
    """Differential (sign -1) or common-mode (sign +1) part of each column."""
    return {name: record[name[:-1] + "p"] + sign * record[name[:-1] + "n"] for name in ("amp_outp", "outp", "probe_p", "sump")}


def tian(voltage_run, current_run, injected):
    """Loop gain from a voltage and a current injection at one break point.

    The probe source runs from the amplifier side (amp_out) to the load side (out), and ngspice
    counts its current from out to amp_out. The current run injects `injected` into out.
    """
    t_voltage = -voltage_run["amp_outp"] / voltage_run["outp"]
    from_driver = -current_run["probe_p"]
    t_current = -from_driver / (injected + from_driver)
    return (t_voltage * t_current - 1) / (t_voltage + t_current + 2)


def crossing(frequency, gain):
    """Frequency where |gain| first falls through 1, and the phase there in degrees, unwrapped from the low end."""
    magnitude = np.abs(gain)
    if gain[0].real <= 0 or magnitude[0] <= 1:
        raise ValueError("the loop gain is not a positive real gain above one at the low end, so the loop is not negative feedback")
    below = np.nonzero(magnitude < 1)[0]
    if len(below) == 0:
        raise ValueError("the loop gain never falls below one in the sweep")
    upper = below[0]
    lower = upper - 1
    share = np.log(magnitude[lower]) / (np.log(magnitude[lower]) - np.log(magnitude[upper]))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    where = np.exp(np.log(frequency[lower]) + share * (np.log(frequency[upper]) - np.log(frequency[lower])))
    return where, phase[lower] + share * (phase[upper] - phase[lower])


# Printed in place of the margin when the loop crosses unity more than once, when its phase rises
# by more than RISE_LIMIT below the crossover, or when the margin had to be wrapped. Each points to
# a right-half-plane pair, a resonance or more than a half turn of lag, and the margin at one
# crossing then says nothing about stability.
FAILED_MARGIN = -180.0
RISE_LIMIT = 90.0


def wrap(degrees):
    """An angle in degrees, brought into -180 to 180."""
    return (degrees + 180) % 360 - 180


def unity_crossings(frequency, gain):
    """Every frequency where |gain| passes through 1, interpolated in log f."""
    level = np.log(np.abs(gain))
    above = level > 0
    found = []
    for index in np.nonzero(above[:-1] != above[1:])[0]:
        share = level[index] / (level[index] - level[index + 1])
        found.append(np.exp(np.log(frequency[index]) + share * np.log(frequency[index + 1] / frequency[index])))
    return found


def phase_rise(frequency, gain, below):
    """Largest rise of the unwrapped phase over its lowest value so far, up to the frequency below."""
    phase = np.degrees(np.unwrap(np.angle(gain)))
    inside = frequency <= below
    phase = np.append(phase[inside], np.interp(np.log(below), np.log(frequency), phase))
    return float(np.max(phase - np.minimum.accumulate(phase)))


def margin(frequency, gain):
    """Phase margin in -180 to 180 degrees, the crossover, and why the margin cannot stand, if it cannot."""
    where, phase = crossing(frequency, gain)
    faults = []
    crossings = unity_crossings(frequency, gain)
    if len(crossings) > 1:
        listed = ", ".join(f"{value / 1e6:.4g}" for value in crossings)
        faults.append(f"|T| crosses 1 {len(crossings)} times (at {listed} MHz)")
    rise = phase_rise(frequency, gain, where)
    if rise > RISE_LIMIT:
        faults.append(f"the phase rises {rise:.1f} deg below the crossover at {where / 1e6:.4g} MHz")
    value = wrap(180 + phase)
    if abs(value - (180 + phase)) > 1e-9:
        faults.append(f"the phase has turned {phase:.1f} deg at the crossover, so the margin wraps from {180 + phase:.1f} deg")
    if faults:
        faults.append(f"wrapped margin {value:.1f} deg at the first crossing, printed as {FAILED_MARGIN:.0f}")
        value = FAILED_MARGIN
    return value, where, faults


def figures(folder):
    records = {name: read_record(pathlib.Path(folder) / f"loop_{name}") for name in ("dm_v", "dm_i", "cm_v", "cm_i", "dm_n")}
    frequency = records["dm_v"][0]
    if any(len(sweep) != len(frequency) or not np.allclose(sweep, frequency) for sweep, _ in records.values()):
        raise ValueError("the records do not share one frequency sweep")
    found = {}
    faults = []
    for name, sign in (("dm", -1), ("cm", 1)):
        loop = tian(mode(records[f"{name}_v"][1], sign), mode(records[f"{name}_i"][1], sign), 1.0)
        value, where, problems = margin(frequency, loop)
        found[f"pm_{name}_deg"] = value
        found[f"crossover_{name}_mhz"] = where / 1e6
        faults += [f"{name} loop: {problem}" for problem in problems]
    # The loaded GBW comes from the closed stage driven at its inputs, with the probes idle.
    normal = mode(records["dm_n"][1], -1)
    found["gbw_mhz"] = crossing(frequency, -normal["amp_outp"] / normal["sump"])[0] / 1e6
    return found, faults


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("folder")
    args = parser.parse_args(argv)
    try:
        found, faults = figures(args.folder)
    except (OSError, ValueError) as error:
        print(f"loop_gain: {error}", file=sys.stderr)
        return 1
    for fault in faults:
        print(f"loop_gain: {fault}", file=sys.stderr)
    for name, value in found.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
