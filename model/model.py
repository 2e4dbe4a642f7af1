#!/usr/bin/env python3
import argparse
import json
import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
MODEL = ROOT / "model"

VC_ENDS = (0.3, 0.8)
GAIN = 4.0                 # R_in is four strings of R_F's ten units in parallel
FORCE = 50e-9              # tester current, each polarity, about 0.6 V
RAMP = 5e-6
SETTLE = 100e-6            # eight time constants of R_F and the output's 7 pF at vc = 0.3 V, fast_hot
WINDOW = 20e-6
READ_ROUTES = {"f1": 3, "f2": 6}   # R_F1 and R_F2 of the p half
UNIT_VOLTS = 1e-3          # across the unit whose channel capacitance is measured
CAP_FREQUENCY = 10e3
GATE_TOP = 3.0             # V, end of the unit's gate sweep, above every corner's gate at vc = 0.8 V
FILTER_LOAD = 2e-12        # F on each pin, as in the stage testbenches
FILTER_SOURCE = 100.0      # Ohm, stands for the op-amp's closed-loop output
MODEL_POINTS = 64
MODEL_SPAN = 4.0           # the model's sweep runs from its pole over this to its pole times this

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SPICE_ERRORS = re.compile(r"(?im)^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|transient op failed|"
                          r"unable to open|no such vector|undefined parameter|singular matrix")


class BenchError(Exception):
    pass


# MEASUREMENTS
def corner_frequency(frequency, magnitude, reference):
    """Frequency where the magnitude first falls through reference/sqrt(2), interpolated in log-log."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    if frequency.ndim != 1 or frequency.shape != magnitude.shape or len(frequency) < 3:
        raise BenchError("the response needs one frequency and one magnitude a point, three points or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(magnitude)) and math.isfinite(reference)):
        raise BenchError("the response holds a value that is not a finite number")
    if np.any(frequency <= 0) or np.any(magnitude <= 0) or reference == 0:
        raise BenchError("frequencies, magnitudes and the reference must be nonzero, and frequencies positive")
    order = np.argsort(frequency)
    frequency, magnitude = frequency[order], magnitude[order]
    if np.any(np.diff(frequency) == 0):
        raise BenchError("the response has a frequency twice")
    threshold = abs(reference) / math.sqrt(2)
    if magnitude[0] <= threshold:
        raise BenchError(f"the response is already 3 dB down at its lowest frequency, {frequency[0]:g} Hz")
    below = np.nonzero(magnitude < threshold)[0]
    if len(below) == 0:
        raise BenchError(f"the response never falls 3 dB below {abs(reference):g} up to {frequency[-1]:g} Hz")
    upper = below[0]
    lower = upper - 1
    share = (math.log(magnitude[lower]) - math.log(threshold)) / (math.log(magnitude[lower]) - math.log(magnitude[upper]))
    return math.exp(math.log(frequency[lower]) + share * (math.log(frequency[upper]) - math.log(frequency[lower])))


def integrator_gbw(frequency, gain):
    """Gain-bandwidth product |A| f where the amplifier's phase first passes -90 degrees.

    There the amplifier is exactly the integrator w_t/s of the model. Its unity-gain frequency is
    no substitute, since the compensation zero lifts |A| f well above the product at the pole.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != gain.shape or len(frequency) < 3:
        raise BenchError("the amplifier's gain needs one value a frequency, three or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(gain))) or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise BenchError("the amplifier's gain is not a clean rising frequency sweep")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if not -90 < phase[0] <= 45:
        raise BenchError(f"the amplifier's phase starts at {phase[0]:.1f} degrees, so it is not an inverting gain seen from its output")
    beyond = np.nonzero(phase <= -90)[0]
    if len(beyond) == 0:
        raise BenchError("the amplifier's phase never reaches -90 degrees in the sweep")
    upper = beyond[0]
    lower = upper - 1
    share = (phase[lower] + 90) / (phase[lower] - phase[upper])
    log_f = np.log(frequency[lower]) + share * (np.log(frequency[upper]) - np.log(frequency[lower]))
    log_a = np.log(abs(gain[lower])) + share * (np.log(abs(gain[upper])) - np.log(abs(gain[lower])))
    return math.exp(log_f + log_a)


def two_point(conductance):
    """k and eps of G = k (vc + eps) through two reads, {vc: G}."""
    if len(conductance) != 2:
        raise BenchError(f"a two-point read needs two values of vc, not {len(conductance)}")
    (low, g_low), (high, g_high) = sorted(conductance.items())
    if not all(math.isfinite(value) and value > 0 for value in (g_low, g_high)):
        raise BenchError("a conductance read is not a positive finite number")
    slope = (g_high - g_low) / (high - low)
    if slope <= 0:
        raise BenchError("the conductance does not rise with vc")
    return slope, g_low / slope - low


def kelvin_resistance(plus, minus):
    """Resistance from the sense voltages at +FORCE and -FORCE, which cancels the constant terms."""
    resistance = (plus - minus) / (2 * FORCE)
    if not math.isfinite(resistance) or resistance <= 0:
        raise BenchError(f"the reads at +I and -I ({plus:g} V, {minus:g} V) give no positive resistance")
    return resistance


def channel_share(unit_capacitance, first_units, second_units):
    """Capacitance that two series RC lines add across R_F when each gate sits at its own line's midpoint.

    A line of n units is R n in parallel with C n/12. For halves of n1 and n2 units the series
    pair is, to first order in s, R (n1 + n2) in parallel with C (n1^3 + n2^3)/(12 (n1 + n2)^2),
    which is a forty-eighth of the whole for equal halves.
    """
    if first_units < 1 or second_units < 1 or not unit_capacitance > 0:
        raise BenchError("each half of R_F needs a unit, and the unit a positive capacitance")
    return unit_capacitance * (first_units ** 3 + second_units ** 3) / (12 * (first_units + second_units) ** 2)


# SIMULATOR OUTPUT
def spice_values(text, names):
    """Each name's one value in an ngspice log ('name = number', as meas and print write it)."""
    found = {}
    for name in names:
        values = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*({NUMBER})(?:\s|$)", text)
        if len(values) != 1:
            raise BenchError(f"the log gives {name} {len(values)} times, not once")
        value = float(values[0])
        if not math.isfinite(value):
            raise BenchError(f"{name} is not a finite number")
        found[name] = value
    return found


def read_record(path, names):
    """Frequency and complex columns of a wrdata record written with wr_singlescale and wr_vecnames."""
    lines = pathlib.Path(path).read_text().split("\n")
    header = lines[0].split()
    if header[1:] != [word for name in names for word in (name, name)] and header[1:] != names:
        raise BenchError(f"{path}: the columns are {' '.join(header)}, not frequency and {' '.join(names)}")
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path}: {error}") from None
    if data.shape[1] != 1 + 2 * len(names) or data.shape[0] < 10:
        raise BenchError(f"{path}: expected {1 + 2 * len(names)} columns and 10 rows or more")
    if not np.all(np.isfinite(data)) or not np.all(np.diff(data[:, 0]) > 0):
        raise BenchError(f"{path}: the record is not a clean frequency sweep")
    return data[:, 0], dict(zip(names, (data[:, 1::2] + 1j * data[:, 2::2]).T))


def model_points(text):
    """Reference gain and (frequency, gain) points that model_response.sv prints."""
    reference, points = None, []
    for line in text.split("\n"):
        words = line.split()
        if words[:1] == ["reference"] and len(words) == 2:
            reference = float(words[1])
        elif words[:1] == ["point"] and len(words) == 3:
            points.append((float(words[1]), float(words[2])))
        elif words and words[0] in ("reference", "point"):
            raise BenchError(f"the model's output has a garbled line: {line.strip()}")
    if reference is None or len(points) < 3:
        raise BenchError("the model's output lacks its reference or its points")
    frequency, magnitude = np.array(points).T
    return reference, frequency, magnitude


def model_standby(text, reference):
    """Wake-up time of the model from the line that model_response.sv prints after its points.

    In standby the outputs must not move, and after the wake-up the DC gain must be the reference
    again, within 1e-4 of it."""
    lines = [line.split() for line in text.split("\n") if line.split()[:1] == ["standby"]]
    if len(lines) != 1 or len(lines[0]) != 4:
        raise BenchError("the model's output lacks one standby line of three figures")
    try:
        released, wake, gain = (float(word) for word in lines[0][1:])
    except ValueError:
        raise BenchError(f"the model's standby line is garbled: {' '.join(lines[0])}") from None
    if not all(map(math.isfinite, (released, wake, gain))):
        raise BenchError("the model's standby line is not finite")
    if released != 0:
        raise BenchError(f"the model's outputs moved by {released:g} V in standby")
    if wake <= 0:
        raise BenchError("the model's outputs returned at once when pd fell")
    if abs(gain / reference - 1) > 1e-4:
        raise BenchError(f"the model's gain after standby is {gain:g}, against {reference:g}")
    return wake


# SIMULATORS
def run(command, folder, name):
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        done = subprocess.run(command, cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise BenchError(f"{' '.join(map(str, command[:1]))} ended with {done.returncode}; see {log}")
    return text


def ngspice(deck, folder, name):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    text = run(["ngspice", "-b", path.name], folder, name)
    if bad := SPICE_ERRORS.search(text):
        raise BenchError(f"ngspice, {name}: {bad.group(0).strip()}; see {folder / name}.log")
    return text


def model_corner(parameters, vc, folder):
    """-3 dB frequency of the real-number model in Icarus, with its DC gain as the reference."""
    name = f"model_vc{vc:g}".replace(".", "p")
    build = [f"-Pmodel_response.{key}={value:.9g}" for key, value in parameters.items()]
    run(["iverilog", "-g2012", *build, "-o", f"{name}.vvp", str(MODEL / "agave_model.sv"), str(MODEL / "model_response.sv")], folder, f"{name}_build")
    pole = parameters["K_F"] * (vc + parameters["EPS"]) / (2 * math.pi * parameters["C_F_EFF"])
    text = run(["vvp", "-n", f"{name}.vvp", f"+vc={vc:g}", f"+f_low={pole / MODEL_SPAN:.9g}", f"+f_high={pole * MODEL_SPAN:.9g}",
                f"+points={MODEL_POINTS}"], folder, name)
    reference, frequency, magnitude = model_points(text)
    model_standby(text, reference)
    return corner_frequency(frequency, magnitude, reference)


# DECKS
def stage_circuit():
    """The circuit of the pole testbench, with its includes made absolute."""
    text = (BENCHES / "pole.sp").read_text()
    circuit = re.split(r"(?im)^\.control\b", text)[0]
    lines = circuit.split("\n")[1:]
    return "\n".join(re.sub(r"(?i)^\.include\s+(\S+)", lambda match: f".include {(BENCHES / match[1]).resolve()}", line) for line in lines)


RESPONSE_NAMES = ["v(inp)", "v(inn)", "v(outp)", "v(outn)", "v(amp_outp)", "v(amp_outn)", "v(xdut.sump)", "v(xdut.sumn)"]


def response_deck(header, netlist):
    names = " ".join(RESPONSE_NAMES)
    sweeps = []
    for vc in VC_ENDS:
        sweeps += [f"alter vvc dc = {vc}", "ac dec 100 100 1g", f"wrdata response_vc{vc:g} {names}".replace(".", "p", 1)]
    return "\n".join(["AGAVE stage response for the model testbench", f".include {header}", f".include {netlist}", stage_circuit(),
                      ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", f"save {names}", *sweeps, ".endc", ".end", ""])


def steps(name, nodes, points):
    words = [f"{time:.9g} {value:.9g}" for time, value in points]
    return f"{name} {nodes} pwl(" + " ".join(words) + ")"


def levels(name, nodes, points):
    """A controller output at the shifter's input, low or at vddd."""
    return f"{name} {nodes} pwl(" + " ".join(f"{time:.9g} {'{vddd}' if level else 0}" for time, level in points) + ")"


def reads_deck(header, netlist):
    """R_F1 and R_F2 read at both ends of vc through the mux, with the amplifier off, as the tester does."""
    force, vc_points = [(0, 0)], [(0, VC_ENDS[0])]
    routes = {route: [(0, 0)] for route in READ_ROUTES.values()}
    amp_off = [(0, 0), (20e-6, 0), (20.01e-6, 1)]
    windows = {}
    now = 20e-6
    vc_now = VC_ENDS[0]
    for part, route in READ_ROUTES.items():
        routes[route] += [(now, 0), (now + 10e-9, 1)]
        now += RAMP
        for vc in (VC_ENDS if vc_now == VC_ENDS[0] else VC_ENDS[::-1]):
            vc_points += [(now, vc_now), (now + RAMP, vc)]
            vc_now = vc
            for sign, label in ((1, "plus"), (-1, "minus")):
                force += [(now, force[-1][1]), (now + RAMP, sign * FORCE)]
                windows[f"{part}_vc{vc:g}_{label}".replace(".", "p")] = (now + SETTLE, now + SETTLE + WINDOW)
                now += SETTLE + WINDOW
        force += [(now, force[-1][1]), (now + RAMP, 0)]
        now += RAMP
        routes[route] += [(now, 1), (now + 10e-9, 0)]
        now += RAMP
    stop = now
    sources = [levels(f"vroute{route}", f"ctl_route{route} 0", points) for route, points in routes.items()]
    sources.append(levels("vamp_off", "ctl_amp_off 0", amp_off))
    controls = " ".join(f"ctl_route{route}" if route in READ_ROUTES.values() else "ctl_low" for route in range(1, 8))
    measures = [f"meas tran {name} avg sensed from={start:.9g} to={end:.9g}" for name, (start, end) in windows.items()]
    deck = [
        "AGAVE Kelvin reads of R_F for the model testbench", f".include {header}", f".include {netlist}",
        f".include {ROOT / 'cells/agave.spice'}", f".include {BENCHES / 'stage_fixture.spice'}", "",
        "* INPUTS AT THE COMMON MODE", "vinp inp_source 0 0.6", "vinn inn_source 0 0.6", "rinp inp_source inp 100", "rinn inn_source inn 100", "",
        "* TESTER", "vtester_cm tester_cm 0 0.6", "vtfl tfl tester_cm 0", "rtfh tfh tester_cm 100g", "rtsh tsh tester_cm 100g",
        "rtsl tsl tester_cm 100g", steps("iforce", "tester_cm tfh", force), "",
        "* CONTROL", steps("vvc", "vc_source 0", vc_points), "vctl_low ctl_low 0 0", *sources,
        f"xdut vdd vddd vss inp inn outp outn amp_outp amp_outn amp_outp amp_outn vc vcm ibias tfh tfl tsh tsl {controls} ctl_amp_off ctl_low agave_core", "",
        ".control", "set num_threads=1", "save v(tsh) v(tsl)", f"tran 0.5u {stop:.9g} 0 1u", "let sensed = v(tsh) - v(tsl)", *measures,
        ".endc", ".end", ""]
    return "\n".join(deck), list(windows)


def feedback_parts(netlist_text, agave_text):
    """The C_F instance of the p half, and one R_F unit with the unit counts of R_F1 and R_F2."""
    capacitors = re.findall(r"(?im)^(x\S*)\s+sump\s+amp_outp\s+(cap_cmim\s+[^;\n]*)", agave_text)
    if len(capacitors) != 1:
        raise BenchError(f"cells/agave.spice has {len(capacitors)} cap_cmim from sump to amp_outp, not one")
    array = re.search(r"(?ims)^\.subckt\s+vcfr_array\b.*?^\.ends\b", netlist_text)
    if not array:
        raise BenchError("the netlist has no vcfr_array")
    units = {}
    for gate in ("g_fbp1", "g_fbp2"):
        units[gate] = re.findall(rf"(?im)^x\S*\s+\S+\s+{gate}\s+\S+\s+\S+\s+(sg13_hv_nmos\s+.*)$", array.group(0))
        if not units[gate]:
            raise BenchError(f"the array has no unit on {gate}")
    if len(set(units["g_fbp1"] + units["g_fbp2"])) != 1:
        raise BenchError("the units of R_F are not all alike")
    return capacitors[0][1].strip(), units["g_fbp1"][0].strip(), len(units["g_fbp1"]), len(units["g_fbp2"])


def capacitance_deck(header, capacitor, unit, unit_targets):
    """C_F at the corner, and the channel capacitance of one R_F unit biased to its read conductance."""
    lines = ["AGAVE feedback capacitance and R_F channel capacitance for the model testbench", f".include {header}", "",
             "* C_F", "vtop top 0 dc 0.6 ac 1", "vbottom bottom 0 dc 0.6", f"xcf top bottom {capacitor}", "",
             "* ONE R_F UNIT", f"vd d 0 dc {0.6 + UNIT_VOLTS / 2:.6g}", f"vs s 0 dc {0.6 - UNIT_VOLTS / 2:.6g}", "vg g 0 dc 1.5",
             f"xunit d g s 0 {unit}", "", ".control", "set num_threads=1",
             f"ac lin 1 {CAP_FREQUENCY:g} {CAP_FREQUENCY:g}", f"let c_f = imag(i(vbottom))/(2*pi*{CAP_FREQUENCY:g})", "print c_f"]
    for vc, target in unit_targets.items():
        label = f"vc{vc:g}".replace(".", "p")
        lines += [f"dc vg 0.6 {GATE_TOP:g} 1m", f"let conductance = -i(vd)/{UNIT_VOLTS:g}", f"meas dc gate_{label} when conductance={target:.9g} rise=1",
                  f"alter vg dc = $&gate_{label}", "alter @vd[acmag] = 1", "alter @vs[acmag] = 1", "alter @vtop[acmag] = 0",
                  f"ac lin 1 {CAP_FREQUENCY:g} {CAP_FREQUENCY:g}",
                  f"let c_unit_{label} = -imag(i(vd) + i(vs))/(2*pi*{CAP_FREQUENCY:g})", f"print c_unit_{label}",
                  "alter @vd[acmag] = 0", "alter @vs[acmag] = 0"]
    return "\n".join([*lines, ".endc", ".end", ""])


def filter_deck(header, netlist):
    """The output filter alone, driven differentially and loaded as the pins are in the stage."""
    names = "v(inp) v(inn) v(outp) v(outn)"
    return "\n".join([
        "AGAVE output filter for the model testbench", f".include {header}", f".include {netlist}", "",
        "vinp inp_source 0 dc 0.6 ac 0.5", "vinn inn_source 0 dc 0.6 ac 0.5 180",
        f"rinp inp_source inp {FILTER_SOURCE:g}", f"rinn inn_source inn {FILTER_SOURCE:g}",
        "xfilter inp inn outp outn 0 out_filter", f"cloadp outp 0 {FILTER_LOAD:g}", f"cloadn outn 0 {FILTER_LOAD:g}", "",
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", f"save {names}",
        "ac dec 100 1k 1g", f"wrdata filter_response {names}", ".endc", ".end", ""])


def filter_pole(folder):
    """Pole of the output filter in rad/s, from its -3 dB frequency against its gain at the sweep's start."""
    frequency, columns = read_record(folder / "filter_response", ["v(inp)", "v(inn)", "v(outp)", "v(outn)"])
    gain = np.abs(columns["v(outp)"] - columns["v(outn)"]) / np.abs(columns["v(inp)"] - columns["v(inn)"])
    return 2 * math.pi * corner_frequency(frequency, gain, gain[0])


# BENCH
def measure(header, netlist, folder):
    figures = []
    folder.mkdir(parents=True, exist_ok=True)

    # KELVIN READS OF R_F
    deck, windows = reads_deck(header, netlist)
    sensed = spice_values(ngspice(deck, folder, "reads"), windows)
    resistance = {}
    for part in READ_ROUTES:
        for vc in VC_ENDS:
            label = f"{part}_vc{vc:g}".replace(".", "p")
            resistance[part, vc] = kelvin_resistance(sensed[f"{label}_plus"], sensed[f"{label}_minus"])
    k_f, eps = two_point({vc: 1 / (resistance["f1", vc] + resistance["f2", vc]) for vc in VC_ENDS})
    figures += [("k_f_uav2", k_f * 1e6), ("eps_mv", eps * 1e3)]

    # C_F AND THE GATE SHARE
    capacitor, unit, first_units, second_units = feedback_parts(pathlib.Path(netlist).read_text(), (ROOT / "cells/agave.spice").read_text())
    targets = {vc: first_units / resistance["f1", vc] for vc in VC_ENDS}
    text = ngspice(capacitance_deck(header, capacitor, unit, targets), folder, "capacitance")
    labels = [f"c_unit_vc{vc:g}".replace(".", "p") for vc in VC_ENDS]
    found = spice_values(text, ["c_f", *labels])
    c_f_eff = {vc: found["c_f"] + channel_share(found[label], first_units, second_units) for vc, label in zip(VC_ENDS, labels)}
    figures += [("c_f_pf", found["c_f"] * 1e12)]

    # OUTPUT FILTER
    ngspice(filter_deck(header, netlist), folder, "filter")
    w_o = filter_pole(folder)
    figures += [("filter_mhz", w_o / (2 * math.pi) / 1e6)]

    # STAGE RESPONSE
    ends = []
    ngspice(response_deck(header, netlist), folder, "response")
    for vc in VC_ENDS:
        suffix = "low" if vc == VC_ENDS[0] else "high"
        frequency, columns = read_record(folder / f"response_vc{vc:g}".replace(".", "p", 1), RESPONSE_NAMES)
        gain = np.abs(columns["v(outp)"] - columns["v(outn)"]) / np.abs(columns["v(inp)"] - columns["v(inn)"])
        transistors = corner_frequency(frequency, gain, gain[0])
        opamp = -(columns["v(amp_outp)"] - columns["v(amp_outn)"]) / (columns["v(xdut.sump)"] - columns["v(xdut.sumn)"])
        gbw = integrator_gbw(frequency, opamp)
        parameters = {"K_F": k_f, "EPS": eps, "C_F_EFF": c_f_eff[vc], "W_T": 2 * math.pi * gbw, "W_O": w_o, "K_IN": GAIN * k_f}
        model = model_corner(parameters, vc, folder)
        figures += [(f"c_f_eff_{suffix}_pf", c_f_eff[vc] * 1e12), (f"gbw_{suffix}_mhz", gbw / 1e6),
                    (f"transistors_{suffix}_khz", transistors / 1e3), (f"model_{suffix}_khz", model / 1e3),
                    ("f3db_error_pct", (model / transistors - 1) * 100)]
        ends.append({"vc": vc, **parameters, "C_F": found["c_f"], "transistors_hz": transistors, "model_hz": model})

    # The model records (make model-records) start from these.
    (folder / "model_parameters.json").write_text(json.dumps({"corner": os.environ.get("SIGNOFF_CORNER", ""),
                                                               "temp": os.environ.get("SIGNOFF_TEMP", ""), "ends": ends}, indent=1) + "\n")
    return figures


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    if not (args.header and args.netlist and args.folder):
        print("model: give --header, --netlist and --folder, or run under signoff", file=sys.stderr)
        return 2
    try:
        figures = measure(pathlib.Path(args.header).resolve(), pathlib.Path(args.netlist).resolve(), pathlib.Path(args.folder).resolve())
    except (BenchError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
