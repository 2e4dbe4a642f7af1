#!/usr/bin/env python3
import argparse
import sys

# Output noise of every source, as ngspice's .noise lists it with a summary count: one line
# "onoise_total_DEVICE_SOURCE = value" for each noise source of each device. The line of the
# device itself ("onoise_total_DEVICE") is not used, because for the kit's OSDI devices
# (PSP and r3_cmc) it does not hold their total. The sources' powers add up to onoise_total.
PREFIX = "onoise_total"
TOLERANCE = 1e-3

# The units of the VCFR array sit under the array's instance. The kit's resistor cells (rppd,
# and rhigh in the CMFB's filter) each hold one r3_cmc element named nr1.
GROUPS = {
    "vcfr": lambda device: ".xarray." in device,
    "resistor": lambda device: device.endswith(".nr1"),
}


def read_totals(path):
    """onoise_total and {name: value} of every other output line of a noise2 plot printout."""
    total = None
    entries = {}
    with open(path) as lines:
        for number, line in enumerate(lines, 1):
            if not line.strip():
                continue
            name, equals, word = line.rpartition(" = ")
            name = name.strip()
            try:
                value = float(word)
            except ValueError:
                raise ValueError(f"{path}, line {number}: no 'name = number'") from None
            if not equals or not name or value < 0 or value != value:
                raise ValueError(f"{path}, line {number}: no 'name = number' with a value of at least 0")
            if name == PREFIX:
                total = value
            elif name.startswith(PREFIX + "_"):
                entries.setdefault(name[len(PREFIX) + 1:], []).append(value)
    if total is None or total <= 0:
        raise ValueError(f"{path}: no positive {PREFIX}")
    if not entries:
        raise ValueError(f"{path}: no noise source")
    return total, entries


def device_powers(entries):
    """Noise power at the output of each device, summed over its sources."""
    keys = set(entries)
    devices = {key[:cut] for key in keys for cut in range(len(key)) if key[cut] == "_"} & keys
    powers = {}
    for key, values in entries.items():
        if key in devices:
            continue
        device = next((key[:cut] for cut in range(len(key) - 1, 0, -1) if key[cut] == "_" and key[:cut] in devices), None)
        if device is None:
            raise ValueError(f"{PREFIX}_{key} belongs to no device")
        powers[device] = powers.get(device, 0.0) + sum(value * value for value in values)
    return powers


def shares(path):
    """Share in % of the output noise power of each group, and the total in V rms."""
    total, entries = read_totals(path)
    powers = device_powers(entries)
    summed = sum(powers.values())
    if abs(summed / total ** 2 - 1) > TOLERANCE:
        raise ValueError(f"{path}: the sources add up to {summed ** 0.5:.6g} V, against {PREFIX} = {total:.6g} V")
    found = {name: 100 * sum(power for device, power in powers.items() if member(device)) / summed
             for name, member in GROUPS.items()}
    return found, total


def main(argv):
    parser = argparse.ArgumentParser(description="shares of the output noise by group of devices")
    parser.add_argument("totals", help="ngspice printout of the noise2 plot")
    args = parser.parse_args(argv)
    try:
        found, _ = shares(args.totals)
    except (OSError, ValueError) as error:
        print(f"noise_groups: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"noise_{name}_pct = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
