import pathlib
import subprocess
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "measure"))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import inner_loops  # noqa: E402
from test_loop_gain import FREQUENCY, amplifier, half_circuit, load, pole_pair, true_margin  # noqa: E402

SCRIPT = pathlib.Path(__file__).resolve().parents[1] / "measure" / "inner_loops.py"


def write_point(folder, point, models):
    """The two records of one opened point, one copy of the block a model, as the testbenches write them."""
    for kind in ("v", "i"):
        columns = [FREQUENCY]
        for model in models:
            side = half_circuit(*model, 1.0 if kind == "v" else 0, 1.0 if kind == "i" else 0)
            for name in ("amp_out", "out", "probe_"):
                columns += [side[name].real, side[name].imag]
        np.savetxt(pathlib.Path(folder) / f"loop_{point}_{kind}", np.column_stack(columns))


class Margins(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        # A 60 dB amplifier with poles at 10 kHz and 40 MHz into 100 kOhm and 8 pF, and one whose
        # second pole at 4 MHz and 2 kOhm output leave it far less margin.
        self.wide = (amplifier(1000, 1e4, 40e6), 0.9, 100 * np.ones_like(FREQUENCY), load(1e5, 8e-12))
        self.narrow = (amplifier(300, 1e4, 4e6), 1.0, 2e3 * np.ones_like(FREQUENCY), load(1e5, 8e-12))

    def test_each_copy_gets_its_own_margin_in_record_order(self):
        write_point(self.folder, "a", [self.wide, self.narrow])
        write_point(self.folder, "b", [self.narrow, self.wide])
        for point, order in (("a", (self.wide, self.narrow)), ("b", (self.narrow, self.wide))):
            found = inner_loops.margins(self.folder, point)
            self.assertEqual(len(found), 2)
            for (margin, crossover, faults), model in zip(found, order):
                self.assertEqual(faults, [])
                expected, where = true_margin(*model)
                self.assertAlmostEqual(margin, expected, delta=0.2)
                self.assertAlmostEqual(crossover, where / 1e6, delta=0.01 * where / 1e6)
        self.assertGreater(inner_loops.margins(self.folder, "a")[0][0], inner_loops.margins(self.folder, "a")[1][0] + 10)

    def test_command_prints_each_loop_under_its_name(self):
        write_point(self.folder, "mx", [self.wide])
        write_point(self.folder, "xo", [self.narrow, self.wide])
        done = subprocess.run([sys.executable, str(SCRIPT), self.folder, "averager=mx", "output=xo"], capture_output=True, text=True)
        self.assertEqual(done.returncode, 0, done.stderr)
        names = [line.split(" = ")[0] for line in done.stdout.splitlines()]
        self.assertEqual(names, ["pm_averager_deg", "crossover_averager_mhz", "pm_output_deg", "crossover_output_mhz",
                                 "pm_output_deg", "crossover_output_mhz"])
        values = [float(line.split(" = ")[1]) for line in done.stdout.splitlines()]
        self.assertAlmostEqual(values[2], true_margin(*self.narrow)[0], delta=0.2)
        self.assertAlmostEqual(values[4], true_margin(*self.wide)[0], delta=0.2)


class FailingLoops(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.clean = (amplifier(1000, 1e4, 40e6), 0.9, 100 * np.ones_like(FREQUENCY), load(1e5, 8e-12))
        self.unstable = (amplifier(1000, 1e4, 1e12) * pole_pair(1e5, -0.1), 0.9, 100 * np.ones_like(FREQUENCY), load(1e5, 0))
        self.ringing = (amplifier(1000, 1e4, 40e6) * pole_pair(60e6, 0.025), 0.9, 100 * np.ones_like(FREQUENCY), load(1e5, 8e-12))

    def run_script(self, *loops):
        done = subprocess.run([sys.executable, str(SCRIPT), self.folder, *loops], capture_output=True, text=True)
        self.assertEqual(done.returncode, 0, done.stderr)
        return [float(line.split(" = ")[1]) for line in done.stdout.splitlines()], done.stderr

    def test_right_half_plane_pair_fails_its_own_copy_only(self):
        write_point(self.folder, "z", [self.clean, self.unstable])
        write_point(self.folder, "n1s", [self.unstable, self.clean])
        values, complaints = self.run_script("vtr=z", "source=n1s")
        margins = values[0::2]
        clean = true_margin(*self.clean)[0]
        self.assertAlmostEqual(margins[0], clean, delta=0.2)
        self.assertEqual(margins[1], -180)
        self.assertEqual(margins[2], -180)
        self.assertAlmostEqual(margins[3], clean, delta=0.2)
        self.assertIn("vtr, copy 2: the phase rises", complaints)
        self.assertIn("source, copy 1: the phase rises", complaints)
        self.assertNotIn("vtr, copy 1", complaints)
        self.assertNotIn("source, copy 2", complaints)

    def test_second_crossing_fails(self):
        write_point(self.folder, "xo", [self.ringing])
        values, complaints = self.run_script("output=xo")
        self.assertEqual(values[0], -180)
        self.assertIn("output, copy 1: |T| crosses 1 3 times", complaints)

    def test_clean_loop_has_no_complaint(self):
        write_point(self.folder, "xo", [self.clean])
        values, complaints = self.run_script("output=xo")
        self.assertAlmostEqual(values[0], true_margin(*self.clean)[0], delta=0.2)
        self.assertEqual(complaints, "")


class KnownCircuit(unittest.TestCase):
    def test_probe_deck_on_a_known_two_pole_loop(self):
        # tests/cases/inner_loop_known.sp: 60 dB, poles at 10 kHz and 20 MHz, 1 kOhm out, 40k/10k feedback, 20k load
        folder = tempfile.mkdtemp()
        deck = pathlib.Path(__file__).resolve().parent / "cases" / "inner_loop_known.sp"
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
        self.assertEqual(done.returncode, 0, done.stdout[-2000:])
        load_impedance = 1 / (1 / 50e3 + 1 / 20e3) * np.ones_like(FREQUENCY)
        expected, where = true_margin(amplifier(1000, 1e4, 20e6), 0.2, 1e3 * np.ones_like(FREQUENCY), load_impedance)
        (margin, crossover, faults), = inner_loops.margins(folder, "out")
        self.assertEqual(faults, [])
        self.assertAlmostEqual(margin, expected, delta=0.2)
        self.assertAlmostEqual(crossover, where / 1e6, delta=0.01 * where / 1e6)


class BadInput(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.model = (amplifier(1000, 1e4, 20e6), 0.9, 2e3 * np.ones_like(FREQUENCY), load(1e5, 8e-12))

    def run_script(self, *loops):
        return subprocess.run([sys.executable, str(SCRIPT), self.folder, *loops], capture_output=True, text=True)

    def test_missing_record_fails(self):
        write_point(self.folder, "mx", [self.model])
        (pathlib.Path(self.folder) / "loop_mx_i").unlink()
        done = self.run_script("averager=mx")
        self.assertNotEqual(done.returncode, 0)
        self.assertEqual(done.stdout, "")

    def test_garbled_record_fails(self):
        write_point(self.folder, "mx", [self.model])
        with open(pathlib.Path(self.folder) / "loop_mx_v", "a") as record:
            record.write("1e10 nan\n")
        self.assertNotEqual(self.run_script("averager=mx").returncode, 0)

    def test_record_with_a_partial_copy_fails(self):
        write_point(self.folder, "mx", [self.model])
        data = np.loadtxt(pathlib.Path(self.folder) / "loop_mx_v")
        np.savetxt(pathlib.Path(self.folder) / "loop_mx_v", data[:, :-2])
        self.assertNotEqual(self.run_script("averager=mx").returncode, 0)

    def test_records_of_unequal_copies_fail(self):
        write_point(self.folder, "mx", [self.model, self.model])
        data = np.loadtxt(pathlib.Path(self.folder) / "loop_mx_i")
        np.savetxt(pathlib.Path(self.folder) / "loop_mx_i", data[:, :7])
        self.assertNotEqual(self.run_script("averager=mx").returncode, 0)

    def test_record_with_a_word_fails(self):
        write_point(self.folder, "mx", [self.model])
        record = pathlib.Path(self.folder) / "loop_mx_i"
        lines = record.read_text().splitlines()
        lines[40] = lines[40].rsplit(" ", 1)[0] + " 1.0e-3.5"
        record.write_text("\n".join(lines) + "\n")
        done = self.run_script("averager=mx")
        self.assertNotEqual(done.returncode, 0)
        self.assertEqual(done.stdout, "")

    def test_positive_feedback_fails(self):
        write_point(self.folder, "mx", [(-self.model[0], *self.model[1:])])
        self.assertNotEqual(self.run_script("averager=mx").returncode, 0)

    def test_loop_given_without_its_point_fails(self):
        write_point(self.folder, "mx", [self.model])
        self.assertNotEqual(self.run_script("averager").returncode, 0)
        self.assertNotEqual(self.run_script("averager=").returncode, 0)


if __name__ == "__main__":
    unittest.main()
