import pathlib
import subprocess
import sys
import tempfile
import unittest

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc" / "plots"))
import bode  # noqa: E402
import noise  # noqa: E402
import runs  # noqa: E402
import stopband  # noqa: E402


def response_run(folder, vc, temperature, f3db_khz, record=True):
    """A run folder as the response testbench leaves it, with a one-pole inverting gain of 4."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(
        f"Doing analysis at TEMP = {temperature:f} and TNOM = 27.000000\n"
        f"flat                =  3.999400e+00\n"
        f"vc_volts = {vc:.10e}\nf3db_khz = {f3db_khz:.10e}\n")
    if record:
        frequency = np.logspace(2, 8, 61)
        gain = -4 / (1 + 1j * frequency / (f3db_khz * 1e3))
        np.savetxt(folder / "response_record", np.column_stack([frequency, gain.real, gain.imag]))
    return folder


def thd_run(folder, vc, thd_dbc):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n")
    (folder / "run.sp").write_text(f"* run at tt\n.param vc={vc}\n.param vdd=3.3\n.param vc=0.3\n.param vc={vc}\n")
    (folder / "post.log").write_text(f"thd_dbc = {thd_dbc}\n")
    return folder


def noise_run(folder, vc, density_nv, conditions="tt, 3.3 V, 27 C", temperature=27.0, spectrum=True):
    """A run folder as the noise testbench leaves it, with a flat density up to a pole at 30 kHz."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(
        f"Doing analysis at TEMP = {temperature:f} and TNOM = 27.000000\n"
        f"noise_1k_nv = {density_nv:.6e}\nnoise_uv = {density_nv * 1e-3 * np.sqrt(30e3 * np.pi / 2):.6e}\n")
    (folder / "run.sp").write_text(f"* run at {conditions}\n.param vc=0.3\n.param vc={vc}\n")
    if spectrum:
        frequency = np.logspace(1, 6, 101)
        density = density_nv * 1e-9 / np.sqrt(1 + (frequency / 30e3) ** 2)
        np.savetxt(folder / "noise_spectrum", np.column_stack([frequency, density]))
    return folder


def thd_amplitude_run(folder, conditions, vc, vpp, thd_dbc):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(f"Doing analysis at TEMP = 27.000000\nvpp_volts = {vpp:.6e}\n")
    (folder / "run.sp").write_text(f"* run at {conditions}, res wcs, cap wcs, hbt wcs\n.param vc={vc}\n")
    (folder / "post.log").write_text(f"thd_dbc = {thd_dbc}\n")
    return folder


class Figures(unittest.TestCase):
    def setUp(self):
        self.folder = pathlib.Path(tempfile.mkdtemp())

    def test_known_figures_and_temperature(self):
        run = response_run(self.folder / "a", 0.4, -40.0, 29.789)
        values = runs.figures(run / "run.log")
        self.assertEqual(values["vc_volts"], 0.4)
        self.assertEqual(values["f3db_khz"], 29.789)
        self.assertEqual(runs.temperature(run / "run.log"), -40.0)

    def test_garbled_figure_fails(self):
        path = self.folder / "run.log"
        path.write_text("f3db_khz = 2.2x\n")
        with self.assertRaises(ValueError):
            runs.figures(path)

    def test_figure_printed_twice_with_two_values_fails(self):
        path = self.folder / "run.log"
        path.write_text("f3db_khz = 22.4\nf3db_khz = 60.8\n")
        with self.assertRaises(ValueError):
            runs.figures(path)

    def test_two_temperatures_in_one_log_fail(self):
        path = self.folder / "run.log"
        path.write_text("Doing analysis at TEMP = 27.000000\nDoing analysis at TEMP = 125.000000\n")
        with self.assertRaises(ValueError):
            runs.temperature(path)

    def test_last_vc_of_the_deck_counts(self):
        run = thd_run(self.folder / "a", 0.7, -67.9)
        self.assertEqual(runs.deck_vc(run / "run.sp"), 0.7)

    def test_deck_without_vc_fails(self):
        path = self.folder / "run.sp"
        path.write_text(".param vdd=3.3\n")
        with self.assertRaises(ValueError):
            runs.deck_vc(path)


class Runs(unittest.TestCase):
    def setUp(self):
        self.folder = pathlib.Path(tempfile.mkdtemp())

    def test_runs_are_found_by_what_they_printed_in_both_orders(self):
        response_run(self.folder / "spec" / "response" / "b", 0.8, 27.0, 60.8)
        response_run(self.folder / "spec" / "response" / "a", 0.3, 27.0, 22.46)
        found = runs.response_runs(self.folder)
        self.assertEqual(set(found), {(0.3, 27.0), (0.8, 27.0)})
        self.assertEqual(runs.f3db_khz(found[(0.3, 27.0)]), 22.46)
        self.assertEqual(runs.f3db_khz(found[(0.8, 27.0)]), 60.8)

    def test_same_point_twice_fails(self):
        response_run(self.folder / "a", 0.3, 27.0, 22.46)
        response_run(self.folder / "b", 0.3, 27.0, 22.50)
        with self.assertRaises(ValueError):
            runs.response_runs(self.folder)

    def test_run_without_its_record_fails(self):
        response_run(self.folder / "a", 0.3, 27.0, 22.46, record=False)
        with self.assertRaises(ValueError):
            runs.response_runs(self.folder)

    def test_missing_folder_fails(self):
        with self.assertRaises(ValueError):
            runs.response_runs(self.folder / "none")

    def test_missing_point_fails(self):
        response_run(self.folder / "a", 0.3, 27.0, 22.46)
        with self.assertRaises(ValueError):
            runs.require(runs.response_runs(self.folder), [(0.3, 27.0), (0.8, 27.0)], "response")

    def test_thd_by_vc(self):
        thd_run(self.folder / "a", 0.3, -58.4)
        thd_run(self.folder / "b", 0.8, -69.6)
        self.assertEqual(runs.thd_runs(self.folder), {0.3: -58.4, 0.8: -69.6})

    def test_thd_without_its_figure_fails(self):
        run = thd_run(self.folder / "a", 0.3, -58.4)
        (run / "post.log").write_text("Error: no record\n")
        with self.assertRaises(ValueError):
            runs.thd_runs(self.folder)


class Noise(unittest.TestCase):
    def setUp(self):
        self.folder = pathlib.Path(tempfile.mkdtemp())

    def test_runs_by_vc_in_both_orders(self):
        noise_run(self.folder / "b", 0.8, 560.0)
        noise_run(self.folder / "a", 0.3, 551.0)
        found = runs.noise_runs(self.folder)
        self.assertEqual(runs.figures(found[0.3] / "run.log")["noise_1k_nv"], 551.0)
        self.assertEqual(runs.figures(found[0.8] / "run.log")["noise_1k_nv"], 560.0)

    def test_known_spectrum(self):
        frequency, density = noise.read_spectrum(noise_run(self.folder / "a", 0.3, 551.0))
        self.assertAlmostEqual(density[0] * 1e9, 551.0, delta=0.1)
        self.assertAlmostEqual(np.interp(np.log(30e3), np.log(frequency), density) * 1e9, 551.0 / np.sqrt(2), delta=3)

    def test_runs_at_two_corners_fail(self):
        noise_run(self.folder / "a", 0.3, 551.0)
        noise_run(self.folder / "b", 0.8, 560.0, conditions="ss, 3 V, -40 C", temperature=-40.0)
        with self.assertRaises(ValueError):
            runs.noise_runs(self.folder)

    def test_run_without_its_spectrum_fails(self):
        noise_run(self.folder / "a", 0.3, 551.0, spectrum=False)
        with self.assertRaises(ValueError):
            runs.noise_runs(self.folder)

    def test_negative_density_fails(self):
        run = noise_run(self.folder / "a", 0.3, 551.0)
        data = np.loadtxt(run / "noise_spectrum")
        data[5, 1] = -data[5, 1]
        np.savetxt(run / "noise_spectrum", data)
        with self.assertRaises(ValueError):
            noise.read_spectrum(run)

    def test_conditions_of_a_deck(self):
        path = self.folder / "run.sp"
        path.write_text("* run at ss, 3 V, -40 C, res wcs, cap wcs, hbt wcs\n.param vc=0.3\n")
        self.assertEqual(runs.deck_conditions(path), "ss, 3 V, -40 C")

    def test_deck_without_its_conditions_fails(self):
        path = self.folder / "run.sp"
        path.write_text("AGAVE output noise\n.param vc=0.3\n")
        with self.assertRaises(ValueError):
            runs.deck_conditions(path)

    def test_plot_needs_both_ends_of_vc(self):
        noise_run(self.folder / "runs" / "a", 0.3, 551.0)
        done = subprocess.run([sys.executable, str(ROOT / "doc" / "plots" / "noise.py"), str(self.folder / "runs"),
                               str(self.folder / "out.png")], capture_output=True, text=True)
        self.assertEqual(done.returncode, 1)
        self.assertIn("0.8", done.stderr)


class ThdAmplitude(unittest.TestCase):
    def setUp(self):
        self.folder = pathlib.Path(tempfile.mkdtemp())

    def test_runs_by_corner_vc_and_amplitude(self):
        thd_amplitude_run(self.folder / "a", "tt, 3.3 V, 27 C", 0.3, 1.0, -58.4)
        thd_amplitude_run(self.folder / "b", "ss, 3 V, -40 C", 0.3, 1.0, -58.0)
        thd_amplitude_run(self.folder / "c", "tt, 3.3 V, 27 C", 0.3, 2.5, -31.0)
        self.assertEqual(runs.thd_amplitude_runs(self.folder),
                         {("tt, 3.3 V, 27 C", 0.3, 1.0): -58.4, ("ss, 3 V, -40 C", 0.3, 1.0): -58.0,
                          ("tt, 3.3 V, 27 C", 0.3, 2.5): -31.0})

    def test_same_point_twice_fails(self):
        thd_amplitude_run(self.folder / "a", "tt, 3.3 V, 27 C", 0.3, 1.0, -58.4)
        thd_amplitude_run(self.folder / "b", "tt, 3.3 V, 27 C", 0.3, 1.0, -58.3)
        with self.assertRaises(ValueError):
            runs.thd_amplitude_runs(self.folder)

    def test_plot_needs_every_amplitude(self):
        for index, vpp in enumerate((0.5, 1.0, 1.5, 2.0, 2.25, 2.5, 3.0)):
            thd_amplitude_run(self.folder / "runs" / str(index), "tt, 3.3 V, 27 C", 0.3, vpp, -58.4)
        done = subprocess.run([sys.executable, str(ROOT / "doc" / "plots" / "thd_amplitude.py"), str(self.folder / "runs"),
                               str(self.folder / "out.png")], capture_output=True, text=True)
        self.assertEqual(done.returncode, 1)
        self.assertIn("2.75", done.stderr)

    def test_run_without_its_amplitude_fails(self):
        run = thd_amplitude_run(self.folder / "a", "tt, 3.3 V, 27 C", 0.3, 1.0, -58.4)
        (run / "run.log").write_text("Doing analysis at TEMP = 27.000000\n")
        with self.assertRaises(ValueError):
            runs.thd_amplitude_runs(self.folder)


class Response(unittest.TestCase):
    def setUp(self):
        self.folder = pathlib.Path(tempfile.mkdtemp())

    def test_known_one_pole_response(self):
        run = response_run(self.folder / "a", 0.3, 27.0, 22.46)
        frequency, gain = bode.read_response(run)
        at_pole = np.interp(np.log(22.46e3), np.log(frequency), np.abs(gain))
        self.assertAlmostEqual(abs(gain[0]), 4.0, delta=1e-3)
        self.assertAlmostEqual(at_pole, 4 / np.sqrt(2), delta=0.03)
        self.assertAlmostEqual(np.degrees(np.angle(gain[0])), 180, delta=0.5)

    def test_record_without_its_imaginary_column_fails(self):
        run = response_run(self.folder / "a", 0.3, 27.0, 22.46)
        data = np.loadtxt(run / "response_record")
        np.savetxt(run / "response_record", data[:, :2])
        with self.assertRaises(ValueError):
            bode.read_response(run)

    def test_scripts_fail_without_their_runs(self):
        for script in ("bode.py", "tuning.py", "drift.py", "thd.py", "noise.py", "thd_amplitude.py", "stopband.py"):
            done = subprocess.run([sys.executable, str(ROOT / "doc" / "plots" / script), str(self.folder / "none"),
                                   str(self.folder / "out.png")], capture_output=True, text=True)
            self.assertEqual(done.returncode, 1, script)
            self.assertFalse((self.folder / "out.png").exists())

    def test_tuning_fails_with_a_step_missing(self):
        for index, vc in enumerate((0.3, 0.4, 0.5, 0.6, 0.8)):
            response_run(self.folder / "runs" / str(index), vc, 27.0, 22.46 + 76 * (vc - 0.3))
        done = subprocess.run([sys.executable, str(ROOT / "doc" / "plots" / "tuning.py"), str(self.folder / "runs"),
                               str(self.folder / "out.png")], capture_output=True, text=True)
        self.assertEqual(done.returncode, 1)
        self.assertIn("0.7", done.stderr)


class StopBand(unittest.TestCase):
    def test_one_pole_line(self):
        frequency = np.array([1e3, 22.46e3, 224.6e3])
        line = stopband.one_pole_db(frequency, 22.46e3)
        self.assertAlmostEqual(line[1], -3.0103, delta=1e-3)
        self.assertAlmostEqual(line[2], -20.043, delta=1e-3)
        self.assertLess(line[0], 0)
        with self.assertRaises(ValueError):
            stopband.one_pole_db(frequency, 0)

    def test_relative_to_the_passband(self):
        gain = np.array([-4.0, -2.0 + 0j, 0.004j])
        self.assertEqual(list(np.round(stopband.relative_db(gain), 3)), [0.0, -6.021, -60.0])
        with self.assertRaises(ValueError):
            stopband.relative_db(np.array([0.0, 1.0]))

    def test_fails_on_a_sweep_short_of_the_band(self):
        folder = pathlib.Path(tempfile.mkdtemp())
        for vc in (0.3, 0.8):
            run = response_run(folder / "runs" / str(vc), vc, 27.0, 22.46)
            data = np.loadtxt(run / "response_record")
            np.savetxt(run / "response_record", data[data[:, 0] < 50e6])
        done = subprocess.run([sys.executable, str(ROOT / "doc" / "plots" / "stopband.py"), str(folder / "runs"),
                               str(folder / "out.png")], capture_output=True, text=True)
        self.assertEqual(done.returncode, 1)
        self.assertIn("below", done.stderr)


if __name__ == "__main__":
    unittest.main()
