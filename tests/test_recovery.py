import pathlib
import subprocess
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "measure"))
import recovery  # noqa: E402

SCRIPT = pathlib.Path(__file__).resolve().parents[1] / "measure" / "recovery.py"
FREQUENCY = 1e3
START, END = 1e-3, 2e-3


def overload(deviation=None, amplitude=0.5, stop=3e-3, step=1e-6):
    """Differential output of a stage driven fourfold from START to END, clipped at 1.2 V, with a
    deviation added after the overload."""
    time = np.arange(0, stop + step / 2, step)
    level = np.where((time > START) & (time < END), 4 * amplitude, amplitude)
    output = np.clip(level * np.sin(2 * np.pi * FREQUENCY * time), -1.2, 1.2)
    if deviation is not None:
        after = time >= END
        output[after] += deviation(time[after] - END)
    return time, output


def write(folder, time, output, name="overload_record"):
    path = pathlib.Path(folder) / name
    np.savetxt(path, np.column_stack([time, output / 4, output]))
    return path


def decay(size, constant):
    return lambda since: size * np.exp(-since / constant)


class KnownRecovery(unittest.TestCase):
    def test_clean_recovery(self):
        time, output = overload()
        error, settle, amplitude, peak = recovery.recovery(time, output, FREQUENCY, START, END)
        self.assertLess(error, 0.01)
        self.assertAlmostEqual(settle, recovery.SKIP, delta=1e-6)
        self.assertAlmostEqual(amplitude, 0.5, delta=1e-4)
        self.assertAlmostEqual(peak, 1.2, delta=1e-6)

    def test_exponential_offset(self):
        # 50 mV decaying with 50 us: 50 mV exp(-2) at 100 us is 1.353% of 0.5 V, and it falls
        # under 1% (5 mV) at 50 us ln 10 = 115.1 us.
        for sign in (1, -1):
            time, output = overload(decay(sign * 0.05, 50e-6))
            error, settle, _, _ = recovery.recovery(time, output, FREQUENCY, START, END)
            self.assertAlmostEqual(error, 100 * 0.05 * np.exp(-2) / 0.5, delta=0.01)
            self.assertAlmostEqual(settle, 50e-6 * np.log(10), delta=1e-6)

    def test_error_is_relative_to_the_settled_amplitude(self):
        time, output = overload(decay(0.05, 50e-6), amplitude=0.25)
        error, _, amplitude, _ = recovery.recovery(time, output, FREQUENCY, START, END)
        self.assertAlmostEqual(amplitude, 0.25, delta=1e-4)
        self.assertAlmostEqual(error, 2 * 1.3534, delta=0.02)

    def test_gain_error_after_the_overload(self):
        # The swing comes back 3% low and recovers with 200 us.
        time, output = overload()
        after = time >= END
        output[after] *= 1 - 0.03 * np.exp(-(time[after] - END) / 200e-6)
        error, _, _, _ = recovery.recovery(time, output, FREQUENCY, START, END)
        expected = max(3 * np.exp(-since / 200e-6) * abs(np.sin(2 * np.pi * FREQUENCY * (END + since)))
                       for since in np.linspace(100e-6, 1e-3, 9001))
        self.assertAlmostEqual(error, expected, delta=0.01)

    def test_largest_of_two_bumps_in_either_order(self):
        def bumps(first, second):
            return lambda since: (first * np.exp(-((since - 200e-6) / 20e-6) ** 2)
                                  + second * np.exp(-((since - 600e-6) / 20e-6) ** 2))
        for first, second in ((0.01, 0.03), (0.03, 0.01)):
            time, output = overload(bumps(first, second))
            error, settle, _, _ = recovery.recovery(time, output, FREQUENCY, START, END)
            self.assertAlmostEqual(error, 6.0, delta=0.02)
            # Both bumps pass 1% (5 mV), so the output settles as the later one falls under it.
            self.assertAlmostEqual(settle, 600e-6 + 20e-6 * np.sqrt(np.log(second / 0.005)), delta=1e-6)

    def test_deviation_before_the_delay_is_not_judged(self):
        time, output = overload(lambda since: np.where(since < 90e-6, 0.2, 0.0))
        error, settle, _, _ = recovery.recovery(time, output, FREQUENCY, START, END)
        self.assertLess(error, 0.01)
        self.assertAlmostEqual(settle, 90e-6, delta=2e-6)


class Command(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def run_script(self, path, *extra):
        return subprocess.run([sys.executable, str(SCRIPT), str(path), "--frequency", "1e3", "--start", "1e-3",
                               "--end", "2e-3", *extra], capture_output=True, text=True)

    def test_prints_each_figure(self):
        done = self.run_script(write(self.folder, *overload(decay(0.05, 50e-6))))
        self.assertEqual(done.returncode, 0, done.stderr)
        values = dict(line.split(" = ") for line in done.stdout.splitlines())
        self.assertEqual(list(values), ["recovery_error_pct", "recovery_us", "settled_vpp", "overload_peak_v"])
        self.assertAlmostEqual(float(values["recovery_error_pct"]), 1.353, delta=0.01)
        self.assertAlmostEqual(float(values["recovery_us"]), 115.13, delta=1)
        self.assertAlmostEqual(float(values["settled_vpp"]), 1.0, delta=1e-3)

    def test_missing_record_fails(self):
        done = self.run_script(pathlib.Path(self.folder) / "overload_record")
        self.assertNotEqual(done.returncode, 0)
        self.assertEqual(done.stdout, "")

    def test_garbled_record_fails(self):
        path = write(self.folder, *overload())
        lines = path.read_text().splitlines()
        lines[1200] = lines[1200].split()[0] + " nan 0.1"
        path.write_text("\n".join(lines) + "\n")
        done = self.run_script(path)
        self.assertNotEqual(done.returncode, 0)
        self.assertEqual(done.stdout, "")

    def test_record_with_a_word_fails(self):
        path = write(self.folder, *overload())
        lines = path.read_text().splitlines()
        lines[2500] = "2.5e-3 x 0.1"
        path.write_text("\n".join(lines) + "\n")
        self.assertNotEqual(self.run_script(path).returncode, 0)

    def test_record_that_ends_too_soon_fails(self):
        done = self.run_script(write(self.folder, *overload(stop=2.3e-3)))
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("too soon", done.stderr)

    def test_record_with_one_output_column_fails(self):
        time, output = overload()
        path = pathlib.Path(self.folder) / "overload_record"
        np.savetxt(path, np.column_stack([time, output]))
        self.assertNotEqual(self.run_script(path).returncode, 0)

    def test_flat_output_fails(self):
        time, _ = overload()
        self.assertNotEqual(self.run_script(write(self.folder, time, np.zeros_like(time))).returncode, 0)


if __name__ == "__main__":
    unittest.main()
