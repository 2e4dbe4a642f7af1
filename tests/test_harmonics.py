import pathlib
import subprocess
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "measure"))
import harmonics  # noqa: E402

SCRIPT = pathlib.Path(__file__).resolve().parents[1] / "measure" / "harmonics.py"
FREQUENCY = 1e3


def uneven_time(stop=4e-3):
    # Transient steps are never even, so the record is sampled unevenly as well.
    steps = 1e-6 * (0.6 + 0.8 * np.random.default_rng(7).random(int(stop / 1e-6) * 2))
    time = np.concatenate([[0], np.cumsum(steps)])
    return np.append(time[time < stop], stop)


def write(rows):
    handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
    np.savetxt(handle, rows)
    handle.close()
    return handle.name


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *args], capture_output=True, text=True)


class Distortion(unittest.TestCase):
    def test_third_harmonic_of_one_percent_is_minus_40_dbc(self):
        time = uneven_time()
        signal = np.sin(2 * np.pi * FREQUENCY * time) + 0.01 * np.sin(2 * np.pi * 3 * FREQUENCY * time + 0.3)
        self.assertAlmostEqual(harmonics.thd_dbc(time, signal, FREQUENCY, 2e-3, 2), -40.0, delta=0.05)

    def test_two_harmonics_add_in_power(self):
        time = uneven_time()
        signal = 0.5 * np.sin(2 * np.pi * FREQUENCY * time) + 0.005 * np.cos(4 * np.pi * FREQUENCY * time) + 0.005 * np.sin(6 * np.pi * FREQUENCY * time)
        self.assertAlmostEqual(harmonics.thd_dbc(time, signal, FREQUENCY, 2e-3, 2), 20 * np.log10(np.sqrt(2) * 0.01), delta=0.05)

    def test_offset_is_not_distortion(self):
        time = uneven_time()
        signal = 0.6 + 0.25 * np.sin(2 * np.pi * FREQUENCY * time) + 0.0025 * np.sin(2 * np.pi * 5 * FREQUENCY * time)
        self.assertAlmostEqual(harmonics.thd_dbc(time, signal, FREQUENCY, 2e-3, 2), -40.0, delta=0.05)

    def test_command_prints_the_figure(self):
        time = uneven_time()
        path = write(np.column_stack([time, np.sin(2 * np.pi * FREQUENCY * time) + 0.001 * np.sin(6 * np.pi * FREQUENCY * time)]))
        done = run("thd", path, "--frequency", "1e3", "--start", "2e-3")
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertRegex(done.stdout, r"^thd_dbc = -60\.0\d*\n$")


class Gain(unittest.TestCase):
    def record(self, gains, step=4e-3, stop=8e-3):
        time = uneven_time(stop)
        source = 0.125 * np.sin(2 * np.pi * FREQUENCY * time)
        gain = np.where(time < step, gains[0], gains[1])
        return write(np.column_stack([time, source, -gain * np.sin(2 * np.pi * FREQUENCY * time - 0.05) * 0.125]))

    def test_each_window_in_its_own_order(self):
        for gains in ((4.08, 3.9), (3.9, 4.08)):
            done = run("gain", self.record(gains), "--frequency", "1e3", "--start", "2e-3", "6e-3")
            self.assertEqual(done.returncode, 0, done.stderr)
            values = [float(line.split("=")[1]) for line in done.stdout.splitlines() if line.startswith("gain_error_pct")]
            self.assertEqual(len(values), 2)
            for value, gain in zip(values, gains):
                self.assertAlmostEqual(value, (gain / 4 - 1) * 100, delta=0.01)

    def test_a_stage_that_does_not_invert_reads_minus_200_percent(self):
        time = uneven_time()
        source = 0.125 * np.sin(2 * np.pi * FREQUENCY * time)
        self.assertAlmostEqual(harmonics.inverting_gain(time, source, 4 * source, FREQUENCY, 2e-3, 2), -4.0, places=4)
        path = write(np.column_stack([time, source, 4 * source]))
        done = run("gain", path, "--frequency", "1e3", "--start", "2e-3")
        self.assertEqual(done.stdout.splitlines()[0], "gain = -4.00000")
        self.assertAlmostEqual(float(done.stdout.splitlines()[1].split("=")[1]), -200.0, delta=0.01)


class BadInput(unittest.TestCase):
    def test_missing_record_fails(self):
        done = run("thd", "/nonexistent/record.txt", "--frequency", "1e3", "--start", "2e-3")
        self.assertNotEqual(done.returncode, 0)
        self.assertEqual(done.stdout, "")

    def test_garbled_record_fails(self):
        handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
        handle.write("0.0 0.6\n1e-6 0.61\nError: timestep too small\n")
        handle.close()
        done = run("thd", handle.name, "--frequency", "1e3", "--start", "0")
        self.assertNotEqual(done.returncode, 0)
        self.assertEqual(done.stdout, "")

    def test_window_past_the_end_fails(self):
        time = uneven_time(3e-3)
        path = write(np.column_stack([time, np.sin(2 * np.pi * FREQUENCY * time)]))
        done = run("thd", path, "--frequency", "1e3", "--start", "2e-3")
        self.assertNotEqual(done.returncode, 0)

    def test_gain_without_an_output_column_fails(self):
        time = uneven_time()
        done = run("gain", write(np.column_stack([time, np.sin(2 * np.pi * FREQUENCY * time)])), "--frequency", "1e3", "--start", "2e-3")
        self.assertNotEqual(done.returncode, 0)

    def test_record_that_never_advances_fails(self):
        done = run("thd", write(np.column_stack([np.zeros(40), np.ones(40)])), "--frequency", "1e3", "--start", "0")
        self.assertNotEqual(done.returncode, 0)


if __name__ == "__main__":
    unittest.main()
