import pathlib
import subprocess
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "measure"))
import loop_gain  # noqa: E402

SCRIPT = pathlib.Path(__file__).resolve().parents[1] / "measure" / "loop_gain.py"
FREQUENCY = np.logspace(3, 9, 601)


def amplifier(gain, first_pole, second_pole):
    s = 2j * np.pi * FREQUENCY
    return gain / ((1 + s / (2 * np.pi * first_pole)) * (1 + s / (2 * np.pi * second_pole)))


def half_circuit(forward, feedback, driver_impedance, load_impedance, voltage, current, drive=0):
    """One half of a loop broken between an amplifier with output impedance and its load.

    The amplifier's open-circuit output is -forward times the summing node, which is feedback times
    the load side plus any drive at the input.
    """
    loop = forward * feedback
    if drive:
        loaded = forward * load_impedance / (driver_impedance + load_impedance)
        load_side = -loaded * drive / (1 + loaded * feedback)
        return {"amp_out": load_side, "out": load_side, "probe_": -load_side / load_impedance, "sum": feedback * load_side + drive}
    if voltage:
        load_side = voltage / (1 + loop + driver_impedance / load_impedance)
        driver_side = load_side - voltage
        probe = -load_side / load_impedance
    else:
        load_side = current / (1 / load_impedance + (1 + loop) / driver_impedance)
        driver_side = load_side
        probe = -(-loop * load_side - load_side) / driver_impedance
    return {"amp_out": driver_side, "out": load_side, "probe_": probe, "sum": feedback * load_side}


def write_records(folder, differential, common):
    """Records as the testbench writes them, from a differential and a common-mode half circuit."""
    for name, (model, sign) in {"dm": (differential, -1), "cm": (common, 1)}.items():
        for kind in ("v", "i", "n")[:3 if name == "dm" else 2]:
            plus = half_circuit(*model, 0.5 if kind == "v" else 0, 0.5 if kind == "i" else 0, 0.5 if kind == "n" else 0)
            columns = [FREQUENCY]
            for column in loop_gain.COLUMNS:
                value = plus[column[:-1]] * (1 if column.endswith("p") else sign)
                columns += [value.real, value.imag]
            np.savetxt(pathlib.Path(folder) / f"loop_{name}_{kind}", np.column_stack(columns))


def true_margin(forward, feedback, driver_impedance, load_impedance):
    loop = forward * feedback * load_impedance / (driver_impedance + load_impedance)
    fine = np.logspace(3, 9, 200001)
    magnitude = np.interp(np.log(fine), np.log(FREQUENCY), np.abs(loop))
    phase = np.interp(np.log(fine), np.log(FREQUENCY), np.degrees(np.unwrap(np.angle(loop))))
    index = np.nonzero(magnitude < 1)[0][0]
    return 180 + phase[index], fine[index]


def load(resistance, capacitance):
    return 1 / (1 / resistance + 2j * np.pi * FREQUENCY * capacitance)


def pole_pair(frequency, damping):
    """Unity-gain pole pair; a negative damping puts it in the right half-plane."""
    s = 2j * np.pi * FREQUENCY / (2 * np.pi * frequency)
    return 1 / (s * s + 2 * damping * s + 1)


def unwrapped_margin(forward, feedback, driver_impedance, load_impedance):
    """Margin at the first crossing from the unwrapped phase, as the script took it before R19."""
    loop = forward * feedback * load_impedance / (driver_impedance + load_impedance)
    index = np.nonzero(np.abs(loop) < 1)[0][0]
    return 180 + np.degrees(np.unwrap(np.angle(loop)))[index]


class Margins(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        # A 60 dB amplifier with poles at 10 kHz and 40 MHz, 100 Ohm out, into 100 kOhm and 8 pF.
        self.differential = (amplifier(1000, 1e4, 40e6), 0.9, 100 * np.ones_like(FREQUENCY), load(1e5, 8e-12))
        # The common-mode loop has a lower second pole and 2 kOhm out, so it has less margin.
        self.common = (amplifier(300, 1e4, 4e6), 1.0, 2e3 * np.ones_like(FREQUENCY), load(1e5, 8e-12))

    def test_margins_match_the_loops_that_made_them(self):
        write_records(self.folder, self.differential, self.common)
        found, faults = loop_gain.figures(self.folder)
        self.assertEqual(faults, [])
        for name, model in (("dm", self.differential), ("cm", self.common)):
            margin, crossover = true_margin(*model)
            self.assertAlmostEqual(found[f"pm_{name}_deg"], margin, delta=0.2)
            self.assertAlmostEqual(found[f"crossover_{name}_mhz"], crossover / 1e6, delta=0.01 * crossover / 1e6)
        self.assertLess(found["pm_cm_deg"], found["pm_dm_deg"] - 10)

    def test_modes_are_not_swapped(self):
        write_records(self.folder, self.common, self.differential)
        found, faults = loop_gain.figures(self.folder)
        self.assertEqual(faults, [])
        self.assertGreater(found["pm_cm_deg"], found["pm_dm_deg"] + 10)

    def test_gbw_is_the_loaded_amplifier_unity_gain_frequency(self):
        write_records(self.folder, self.differential, self.common)
        forward, _, driver_impedance, load_impedance = self.differential
        gain = np.abs(forward * load_impedance / (driver_impedance + load_impedance))
        expected = np.exp(np.interp(0, -np.log(gain), np.log(FREQUENCY))) / 1e6
        self.assertAlmostEqual(loop_gain.figures(self.folder)[0]["gbw_mhz"], expected, delta=0.02 * expected)

    def test_command_prints_every_figure(self):
        write_records(self.folder, self.differential, self.common)
        done = subprocess.run([sys.executable, str(SCRIPT), self.folder], capture_output=True, text=True)
        self.assertEqual(done.returncode, 0, done.stderr)
        names = [line.split(" = ")[0] for line in done.stdout.splitlines()]
        self.assertEqual(names, ["pm_dm_deg", "crossover_dm_mhz", "pm_cm_deg", "crossover_cm_mhz", "gbw_mhz"])


class FailingLoops(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.clean = (amplifier(1000, 1e4, 40e6), 0.9, 100 * np.ones_like(FREQUENCY), load(1e5, 8e-12))

    def run_script(self):
        done = subprocess.run([sys.executable, str(SCRIPT), self.folder], capture_output=True, text=True)
        self.assertEqual(done.returncode, 0, done.stderr)
        return dict((name, float(value)) for name, value in (line.split(" = ") for line in done.stdout.splitlines())), done.stderr

    def test_clean_loop_prints_its_margin_and_no_fault(self):
        write_records(self.folder, self.clean, self.clean)
        found, complaints = self.run_script()
        self.assertEqual(complaints, "")
        self.assertAlmostEqual(found["pm_dm_deg"], true_margin(*self.clean)[0], delta=0.2)
        self.assertGreater(found["pm_dm_deg"], 70)

    def test_right_half_plane_pair_fails(self):
        # Pair at 100 kHz with damping -0.1: the phase rises 180 deg below a crossover near
        # 0.7 MHz, and the unwrapped margin there is near 270 deg, which once passed.
        unstable = (amplifier(1000, 1e4, 1e12) * pole_pair(1e5, -0.1), 0.9, 100 * np.ones_like(FREQUENCY), load(1e5, 0))
        self.assertGreater(unwrapped_margin(*unstable), 200)
        write_records(self.folder, unstable, self.clean)
        found, complaints = self.run_script()
        self.assertEqual(found["pm_dm_deg"], loop_gain.FAILED_MARGIN)
        self.assertAlmostEqual(found["pm_cm_deg"], true_margin(*self.clean)[0], delta=0.2)
        self.assertIn("dm loop: the phase rises", complaints)
        self.assertNotIn("cm loop", complaints)

    def test_second_crossing_fails(self):
        # A resonance of Q 20 at 60 MHz lifts |T| back above 1 past the 9 MHz crossover.
        ringing = (amplifier(1000, 1e4, 40e6) * pole_pair(60e6, 0.025), 0.9, 100 * np.ones_like(FREQUENCY), load(1e5, 8e-12))
        write_records(self.folder, self.clean, ringing)
        found, complaints = self.run_script()
        self.assertEqual(found["pm_cm_deg"], loop_gain.FAILED_MARGIN)
        self.assertAlmostEqual(found["pm_dm_deg"], true_margin(*self.clean)[0], delta=0.2)
        self.assertIn("cm loop: |T| crosses 1 3 times", complaints)
        self.assertAlmostEqual(found["crossover_cm_mhz"], true_margin(*ringing)[1] / 1e6, delta=0.02 * true_margin(*ringing)[1] / 1e6)

    def test_lag_past_a_full_turn_fails_instead_of_wrapping(self):
        # Five coincident poles: about -400 deg at the crossover, a margin of -220 deg that wraps to +140.
        lagging = (amplifier(1e4, 1e4, 1e12) * amplifier(1, 3e4, 3e4) * amplifier(1, 3e4, 3e4), 1.0,
                   np.ones_like(FREQUENCY), load(1e9, 0))
        self.assertLess(unwrapped_margin(*lagging), -180)
        write_records(self.folder, lagging, self.clean)
        found, complaints = self.run_script()
        self.assertEqual(found["pm_dm_deg"], loop_gain.FAILED_MARGIN)
        self.assertIn("wraps from", complaints)

    def test_margin_past_minus_180_is_printed_as_it_is(self):
        # Three poles, with -65 deg of margin: an unstable loop that needs no wrapping.
        unstable = (amplifier(1e4, 1e3, 1e5) * amplifier(1, 1e5, 1e12), 1.0, np.ones_like(FREQUENCY), load(1e9, 0))
        margin, _ = true_margin(*unstable)
        self.assertLess(margin, -10)
        write_records(self.folder, unstable, self.clean)
        found, complaints = self.run_script()
        self.assertAlmostEqual(found["pm_dm_deg"], margin, delta=0.3)
        self.assertEqual(complaints, "")


class PhaseRise(unittest.TestCase):
    """Rises of known size, built from a phase profile with unit magnitude above the crossover."""

    @staticmethod
    def profile(steps):
        """A gain of falling magnitude whose phase follows straight segments between (f, degrees) points."""
        frequency = np.logspace(0, 7, 701)
        points = np.array(steps)
        phase = np.interp(np.log10(frequency), np.log10(points[:, 0]), points[:, 1])
        return frequency, 1e3 / np.sqrt(frequency) * np.exp(1j * np.radians(phase))

    def test_known_rises(self):
        frequency, gain = self.profile([(1, 0), (1e2, -150), (1e3, -30), (1e6, -30)])
        self.assertAlmostEqual(loop_gain.phase_rise(frequency, gain, 1e5), 120, delta=0.5)
        frequency, gain = self.profile([(1, 0), (1e2, -100), (1e3, -40), (1e6, -40)])
        self.assertAlmostEqual(loop_gain.phase_rise(frequency, gain, 1e5), 60, delta=0.5)

    def test_largest_rise_wins_in_either_order(self):
        small_first = [(1, 0), (10, -100), (30, -60), (1e2, -170), (1e3, -50), (1e6, -50)]
        large_first = [(1, 0), (10, -170), (30, -50), (1e2, -100), (1e3, -60), (1e6, -60)]
        for steps in (small_first, large_first):
            frequency, gain = self.profile(steps)
            self.assertAlmostEqual(loop_gain.phase_rise(frequency, gain, 1e5), 120, delta=0.5)

    def test_rise_above_the_crossover_is_not_counted(self):
        frequency, gain = self.profile([(1, 0), (1e2, -90), (1e4, -90), (1e5, 60), (1e6, 60)])
        self.assertAlmostEqual(loop_gain.phase_rise(frequency, gain, 5e3), 0, delta=0.5)
        self.assertAlmostEqual(loop_gain.phase_rise(frequency, gain, 1e6), 150, delta=0.5)

    def test_margin_of_a_rise_of_91_and_89_degrees(self):
        for rise, fails in ((91, True), (89, False)):
            frequency, gain = self.profile([(1, 0), (1e2, -150), (1e3, -150 + rise), (1e7, -150 + rise)])
            value, where, faults = loop_gain.margin(frequency, gain)
            self.assertEqual(bool(faults), fails)
            self.assertAlmostEqual(where, 1e6, delta=1e4)
            if not fails:
                self.assertAlmostEqual(value, 30 + rise, delta=0.5)


class KnownCircuit(unittest.TestCase):
    def test_probe_deck_on_a_known_two_pole_loop(self):
        # tests/cases/loop_known.sp: 60 dB, poles at 10 kHz and 20 MHz, 1 kOhm out, 40k/10k feedback, 20k load
        folder = tempfile.mkdtemp()
        deck = pathlib.Path(__file__).resolve().parent / "cases" / "loop_known.sp"
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
        self.assertEqual(done.returncode, 0, done.stdout[-2000:])
        forward = amplifier(1000, 1e4, 20e6)
        load_impedance = 1 / (1 / 50e3 + 1 / 20e3) * np.ones_like(FREQUENCY)
        model = (forward, 0.2, 1e3 * np.ones_like(FREQUENCY), load_impedance)
        margin, crossover = true_margin(*model)
        found, faults = loop_gain.figures(folder)
        self.assertEqual(faults, [])
        for name in ("dm", "cm"):
            self.assertAlmostEqual(found[f"pm_{name}_deg"], margin, delta=0.2)
            self.assertAlmostEqual(found[f"crossover_{name}_mhz"], crossover / 1e6, delta=0.01 * crossover / 1e6)
        loaded = np.abs(forward * load_impedance / (1e3 + load_impedance))
        expected = np.exp(np.interp(0, -np.log(loaded), np.log(FREQUENCY))) / 1e6
        self.assertAlmostEqual(found["gbw_mhz"], expected, delta=0.02 * expected)


class BadInput(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.model = (amplifier(1000, 1e4, 20e6), 0.9, 2e3 * np.ones_like(FREQUENCY), load(1e5, 8e-12))

    def run_script(self):
        return subprocess.run([sys.executable, str(SCRIPT), self.folder], capture_output=True, text=True)

    def test_missing_record_fails(self):
        write_records(self.folder, self.model, self.model)
        (pathlib.Path(self.folder) / "loop_cm_i").unlink()
        done = self.run_script()
        self.assertNotEqual(done.returncode, 0)
        self.assertEqual(done.stdout, "")

    def test_garbled_record_fails(self):
        write_records(self.folder, self.model, self.model)
        with open(pathlib.Path(self.folder) / "loop_dm_v", "a") as record:
            record.write("1e10 nan\n")
        self.assertNotEqual(self.run_script().returncode, 0)

    def test_positive_feedback_fails(self):
        inverted = (-self.model[0], *self.model[1:])
        write_records(self.folder, inverted, self.model)
        self.assertNotEqual(self.run_script().returncode, 0)

    def test_record_with_a_word_fails(self):
        write_records(self.folder, self.model, self.model)
        record = pathlib.Path(self.folder) / "loop_cm_v"
        lines = record.read_text().splitlines()
        lines[5] = lines[5].replace(" ", " x ", 1)
        record.write_text("\n".join(lines) + "\n")
        done = self.run_script()
        self.assertNotEqual(done.returncode, 0)
        self.assertEqual(done.stdout, "")

    def test_record_cut_short_fails(self):
        write_records(self.folder, self.model, self.model)
        record = pathlib.Path(self.folder) / "loop_dm_i"
        record.write_text("\n".join(record.read_text().splitlines()[:300]) + "\n")
        self.assertNotEqual(self.run_script().returncode, 0)

    def test_loop_that_never_crosses_fails(self):
        slow = (amplifier(1000, 1e4, 1e12) * 1e6, 0.9, 2e3 * np.ones_like(FREQUENCY), load(1e5, 0))
        write_records(self.folder, slow, self.model)
        self.assertNotEqual(self.run_script().returncode, 0)


if __name__ == "__main__":
    unittest.main()
