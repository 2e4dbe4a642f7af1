#!/usr/bin/env python3
import argparse
import json
import math
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import model  # noqa: E402
from model import BenchError  # noqa: E402

VC_STEPS = np.round(np.arange(0.30, 0.801, 0.05), 3)
GAIN_FREQUENCY = 1e3
AMPLITUDES = (0.00125, 0.0125, 0.125, 0.25)   # V peak differential in; 0.125 V gives 1 Vpp out
POLE_TARGETS = (25e3, 50e3)
C_F_NOMINAL = 5.6e-12                         # what the tester assumes for every part
KEYS = ("vc", "K_F", "EPS", "C_F_EFF", "W_T", "W_O", "K_IN", "C_F", "transistors_hz", "model_hz")


def load_sets(folders):
    """Every model_parameters.json that the model testbench left under these folders."""
    sets = []
    for folder in folders:
        for path in sorted(pathlib.Path(folder).rglob("model_parameters.json")):
            try:
                found = json.loads(path.read_text())
                ends = sorted(found["ends"], key=lambda end: end["vc"])
                if len(ends) != 2 or any(not all(isinstance(end.get(key), (int, float)) for key in KEYS) for end in ends):
                    raise BenchError(f"{path}: each of the two ends needs {', '.join(KEYS)}")
                sets.append({"name": f"{found['corner']} {float(found['temp']):g} C", "ends": ends})
            except (ValueError, KeyError, TypeError) as error:
                raise BenchError(f"{path}: {error}") from None
    if not sets:
        raise BenchError(f"no model_parameters.json under {', '.join(map(str, folders))}")
    return sets


def at_vc(ends, key, vc):
    """A parameter between the two ends of vc, on the straight line through them."""
    low, high = sorted(ends, key=lambda end: end["vc"])
    share = (vc - low["vc"]) / (high["vc"] - low["vc"])
    return low[key] + share * (high[key] - low[key])


def parameters(ends, vc):
    return {key: at_vc(ends, key, vc) for key in ("K_F", "EPS", "C_F_EFF", "W_T", "W_O", "K_IN")}


def vc_for_pole(target, k_f, eps, c_f):
    """The tester's setting of vc for a pole target, from its two-point read and a C_F it assumes."""
    return 2 * math.pi * target * c_f / k_f - eps


def model_gain(values, vc, amplitude, folder):
    """Gain of the model at GAIN_FREQUENCY, from model_response.sv with two close points."""
    name = f"gain_{len(list(folder.glob('gain_*.vvp')))}"
    build = [f"-Pmodel_response.{key}={value:.9g}" for key, value in (values | {"AMPLITUDE": amplitude}).items()]
    model.run(["iverilog", "-g2012", *build, "-o", f"{name}.vvp", str(model.MODEL / "agave_model.sv"),
               str(model.MODEL / "model_response.sv")], folder, f"{name}_build")
    text = model.run(["vvp", "-n", f"{name}.vvp", f"+vc={vc:g}", f"+f_low={GAIN_FREQUENCY:g}", f"+f_high={GAIN_FREQUENCY * 1.001:g}",
                      "+points=3"], folder, name)
    return model.model_points(text)[2][0]


def tester_reads(values, folder):
    """k_f and eps that the tester procedure takes from the model's own test access."""
    name = f"reads_{len(list(folder.glob('reads_*.vvp')))}"
    build = [f"-Pmodel_reads.{key}={values[key]:.9g}" for key in ("K_F", "EPS", "K_IN")]
    model.run(["iverilog", "-g2012", *build, "-o", f"{name}.vvp", str(model.MODEL / "agave_model.sv"),
               str(model.MODEL / "model_reads.sv")], folder, f"{name}_build")
    sensed = {}
    for line in model.run(["vvp", "-n", f"{name}.vvp"], folder, name).split("\n"):
        words = line.split()
        if words[:1] == ["read"]:
            if len(words) != 5:
                raise BenchError(f"garbled read: {line}")
            sensed[int(words[1]), float(words[2]), float(words[3]) > 0] = float(words[4])
    if len(sensed) != 24:
        raise BenchError(f"the model gave {len(sensed)} reads, not 24")
    resistance = {(route, vc): model.kelvin_resistance(sensed[route, vc, True], sensed[route, vc, False]) for route, vc, _ in sensed}
    return model.two_point({vc: 1 / (resistance[3, vc] + resistance[6, vc]) for vc in (0.3, 0.8)})


def records(sets, folder):
    lines = []

    # POLE AGAINST VC
    lines.append("Pole of the model against vc (kHz); last two columns: transistors at 0.3 and 0.8 V")
    lines.append("set " + " ".join(f"{vc:.2f}" for vc in VC_STEPS) + " | 0.30 0.80")
    poles = {}
    for one in sets:
        poles[one["name"]] = [model.model_corner(parameters(one["ends"], vc), vc, folder) for vc in VC_STEPS]
        lines.append(f"{one['name']}: " + " ".join(f"{pole / 1e3:.2f}" for pole in poles[one["name"]]) + " | "
                     + " ".join(f"{end['transistors_hz'] / 1e3:.2f}" for end in one["ends"]))

    # GAIN
    first = next((one for one in sets if one["name"] == "tt 27 C"), sets[0])
    lines.append(f"Gain at {GAIN_FREQUENCY / 1e3:g} kHz, {first['name']}, against vc (amplitude 0.125 V in)")
    lines.append(" ".join(f"{vc:.2f}:{model_gain(parameters(first['ends'], vc), vc, 0.125, folder):.5f}" for vc in VC_STEPS))
    lines.append(f"Gain at {GAIN_FREQUENCY / 1e3:g} kHz, {first['name']}, vc = 0.3 V, against the differential input amplitude")
    lines.append(" ".join(f"{amplitude:g} V:{model_gain(parameters(first['ends'], 0.3), 0.3, amplitude, folder):.6f}" for amplitude in AMPLITUDES))

    # CALIBRATION
    lines.append(f"Tester procedure on the model, then vc set for each pole target with C_F taken as {C_F_NOMINAL * 1e12:g} pF")
    for one in sets:
        values = parameters(one["ends"], 0.3)
        k_f, eps = tester_reads(values, folder)
        words = [f"{one['name']}: k_f {k_f * 1e6:.4f} uA/V2 (error {(k_f / values['K_F'] - 1) * 100:.2e}%), eps {eps * 1e3:.3f} mV"
                 f" (error {(eps - values['EPS']) * 1e3:.2e} mV)"]
        for target in POLE_TARGETS:
            vc = vc_for_pole(target, k_f, eps, C_F_NOMINAL)
            if 0.3 <= vc <= 0.8:
                found = model.model_corner(parameters(one["ends"], vc), vc, folder)
                words.append(f"{target / 1e3:g} kHz: vc {vc:.4f} V, pole {found / 1e3:.3f} kHz ({(found / target - 1) * 100:+.2f}%)")
            else:
                words.append(f"{target / 1e3:g} kHz: vc {vc:.4f} V, outside 0.3 to 0.8 V")
        lines.append(", ".join(words))
    return lines


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("folders", nargs="+", help="signoff sim output folders of the model testbench")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    out = pathlib.Path(args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    try:
        lines = records(load_sets(args.folders), out)
    except (BenchError, OSError) as error:
        print(f"model_records: {error}", file=sys.stderr)
        return 1
    (out / "records.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
