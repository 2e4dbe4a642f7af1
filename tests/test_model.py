import math
import pathlib
import subprocess
import sys
import tempfile
import unittest

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import model  # noqa: E402

FREQUENCY = np.logspace(2, 7, 501)


def first_order(corner):
    return 4 / np.abs(1 + 1j * FREQUENCY / corner)


def stage(w_p, w_t, gain=4.0, frequency=FREQUENCY, w_o=math.inf):
    s = 2j * np.pi * np.asarray(frequency)
    return gain / (1 + s / w_p + (1 + gain) * s / w_t + s * s / (w_p * w_t)) / (1 + s / w_o)


def stage_corner(w_p, w_t, gain=4.0, w_o=math.inf):
    """-3 dB frequency of the model's H(s), with the filter's pole, by bisection."""
    low, high = 1.0, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(stage(w_p, w_t, gain, [middle], w_o)[0]) > gain / math.sqrt(2):
            low = middle
        else:
            high = middle
    return low


class CornerFrequency(unittest.TestCase):
    def test_first_order(self):
        self.assertAlmostEqual(model.corner_frequency(FREQUENCY, first_order(23.7e3), 4.0) / 23.7e3, 1, delta=2e-4)

    def test_second_order(self):
        expected = stage_corner(1.5e5, 2 * math.pi * 2e6)
        found = model.corner_frequency(FREQUENCY, np.abs(stage(1.5e5, 2 * math.pi * 2e6)), 4.0)
        self.assertAlmostEqual(found / expected, 1, delta=2e-4)
        self.assertLess(expected, 1.5e5 / (2 * math.pi) * 0.97)

    def test_either_order(self):
        response = first_order(60e3)
        self.assertAlmostEqual(model.corner_frequency(FREQUENCY[::-1], response[::-1], 4.0),
                               model.corner_frequency(FREQUENCY, response, 4.0), delta=1e-6)

    def test_first_fall_of_a_peak(self):
        # Peaking above the reference after the first fall is not taken as the corner.
        response = first_order(20e3)
        response[FREQUENCY > 1e5] = 8.0
        self.assertAlmostEqual(model.corner_frequency(FREQUENCY, response, 4.0) / 20e3, 1, delta=2e-4)

    def test_reference_sign(self):
        self.assertAlmostEqual(model.corner_frequency(FREQUENCY, first_order(23.7e3), -4.0) / 23.7e3, 1, delta=2e-4)

    def test_bad_inputs(self):
        response = first_order(23.7e3)
        garbled = response.copy()
        garbled[100] = np.nan
        with self.assertRaises(model.BenchError):
            model.corner_frequency(FREQUENCY, garbled, 4.0)
        with self.assertRaises(model.BenchError):
            model.corner_frequency(FREQUENCY[:200], response[:200], 4.0)  # never 3 dB down
        with self.assertRaises(model.BenchError):
            model.corner_frequency(FREQUENCY, response, 100.0)  # 3 dB down from the start
        with self.assertRaises(model.BenchError):
            model.corner_frequency(FREQUENCY, response[:-1], 4.0)
        with self.assertRaises(model.BenchError):
            model.corner_frequency([], [], 4.0)


class IntegratorGbw(unittest.TestCase):
    def amplifier(self, gain, first, second, sign=1):
        s = 2j * np.pi * FREQUENCY
        return sign * gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))

    def test_two_poles(self):
        # The phase is -90 degrees at sqrt(p1 p2), where |A| f is A0 p1 / (1 + p1/p2).
        found = model.integrator_gbw(FREQUENCY, self.amplifier(4e4, 400.0, 80e6))
        self.assertAlmostEqual(found / (4e4 * 400.0 / (1 + 400.0 / 80e6)), 1, delta=1e-3)
        found = model.integrator_gbw(FREQUENCY, self.amplifier(1e4, 2e3, 1e6))
        self.assertAlmostEqual(found / (1e4 * 2e3 / (1 + 2e3 / 1e6)), 1, delta=1e-3)

    def test_wrong_sign_or_no_crossing(self):
        with self.assertRaises(model.BenchError):
            model.integrator_gbw(FREQUENCY, self.amplifier(4e4, 400.0, 80e6, sign=-1))
        with self.assertRaises(model.BenchError):
            model.integrator_gbw(FREQUENCY[:50], self.amplifier(4e4, 400.0, 80e6)[:50])
        garbled = self.amplifier(4e4, 400.0, 80e6)
        garbled[3] = np.inf
        with self.assertRaises(model.BenchError):
            model.integrator_gbw(FREQUENCY, garbled)


class Reads(unittest.TestCase):
    def test_two_point(self):
        reads = {vc: 2.8e-6 * (vc - 0.0115) for vc in (0.3, 0.8)}
        k, eps = model.two_point(reads)
        self.assertAlmostEqual(k / 2.8e-6, 1, delta=1e-9)
        self.assertAlmostEqual(eps, -0.0115, delta=1e-9)
        backwards = dict(reversed(list(reads.items())))
        self.assertEqual(model.two_point(backwards), (k, eps))

    def test_two_point_bad(self):
        with self.assertRaises(model.BenchError):
            model.two_point({0.3: 1e-6})
        with self.assertRaises(model.BenchError):
            model.two_point({0.3: 2e-6, 0.8: 1e-6})
        with self.assertRaises(model.BenchError):
            model.two_point({0.3: float("nan"), 0.8: 1e-6})

    def test_kelvin(self):
        self.assertAlmostEqual(model.kelvin_resistance(31.0e-3, -31.0e-3), 620e3, delta=1e-6)
        # A constant offset in the sense path cancels.
        self.assertAlmostEqual(model.kelvin_resistance(32.0e-3, -30.0e-3), 620e3, delta=1e-6)
        with self.assertRaises(model.BenchError):
            model.kelvin_resistance(-31.0e-3, 31.0e-3)

    def test_channel_share(self):
        self.assertAlmostEqual(model.channel_share(100e-15, 5, 5) / (1000e-15 / 48), 1, delta=1e-12)
        # Unequal halves against two R || C/12 sections in series, at a low frequency.
        unit_r, unit_c, omega = 1.0, 1e-3, 1e-2
        impedance = sum(n * unit_r / (1 + 1j * omega * n * unit_r * n * unit_c / 12) for n in (3, 7))
        share = (1 / impedance).imag / omega
        self.assertAlmostEqual(model.channel_share(unit_c, 3, 7) / share, 1, delta=1e-6)
        with self.assertRaises(model.BenchError):
            model.channel_share(100e-15, 0, 5)


class FilterPole(unittest.TestCase):
    NAMES = ["v(inp)", "v(inn)", "v(outp)", "v(outn)"]

    def write(self, folder, pole, rows=None):
        frequency = np.logspace(3, 9, 601)
        output = 0.5 / (1 + 1j * frequency / pole)
        columns = [np.full(len(frequency), 0.5 + 0j), np.full(len(frequency), -0.5 + 0j), output, -output]
        lines = [" frequency " + " ".join(f"{name} {name}" for name in self.NAMES)]
        lines += [f"{f:.9e} " + " ".join(f"{value.real:.12e} {value.imag:.12e}" for value in values)
                  for f, *values in zip(frequency, *columns)]
        (pathlib.Path(folder) / "filter_response").write_text("\n".join(lines[:rows]) + "\n")

    def test_known_pole(self):
        for pole in (0.45e6, 0.9e6):
            with tempfile.TemporaryDirectory() as folder:
                self.write(folder, pole)
                found = model.filter_pole(pathlib.Path(folder))
            self.assertAlmostEqual(found / (2 * math.pi * pole), 1, delta=1e-3)

    def test_missing_or_garbled(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(OSError):
                model.filter_pole(pathlib.Path(folder))
            self.write(folder, 0.45e6, rows=40)   # the sweep ends before the pole
            with self.assertRaises(model.BenchError):
                model.filter_pole(pathlib.Path(folder))
            path = pathlib.Path(folder) / "filter_response"
            path.write_text(path.read_text().replace("v(outn) v(outn)", "v(out) v(out)"))
            with self.assertRaises(model.BenchError):
                model.filter_pole(pathlib.Path(folder))


class SimulatorOutput(unittest.TestCase):
    def test_spice_values(self):
        log = "f1_plus             =  3.095265e-02 from=  1.25e-04 to=  1.45e-04\nc_f = 5.59e-12\n"
        self.assertEqual(model.spice_values(log, ["f1_plus", "c_f"]), {"f1_plus": 3.095265e-02, "c_f": 5.59e-12})
        with self.assertRaises(model.BenchError):
            model.spice_values(log, ["f1_minus"])
        with self.assertRaises(model.BenchError):
            model.spice_values(log + "c_f = 5.6e-12\n", ["c_f"])
        with self.assertRaises(model.BenchError):
            model.spice_values("c_f = nan\n", ["c_f"])

    def test_record(self):
        names = ["v(a)", "v(b)"]
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "record"
            rows = [f"{f:.6e} 1 0 2 0.5" for f in np.logspace(2, 4, 12)]
            path.write_text(" frequency v(a) v(a) v(b) v(b)\n" + "\n".join(rows) + "\n")
            frequency, columns = model.read_record(path, names)
            self.assertEqual(len(frequency), 12)
            self.assertEqual(columns["v(b)"][0], 2 + 0.5j)
            path.write_text(" frequency v(a) v(a) v(c) v(c)\n" + "\n".join(rows) + "\n")
            with self.assertRaises(model.BenchError):
                model.read_record(path, names)
            path.write_text(" frequency v(a) v(a) v(b) v(b)\n" + "\n".join(rows[:5]) + "\n1e5 1 0 2 oops\n")
            with self.assertRaises(model.BenchError):
                model.read_record(path, names)
            with self.assertRaises(OSError):
                model.read_record(pathlib.Path(folder) / "absent", names)

    def test_model_points(self):
        text = "reference -4.0\npoint 1e3 3.99\npoint 2e3 3.9\npoint 3e3 3.8\n"
        reference, frequency, magnitude = model.model_points(text)
        self.assertEqual(reference, -4.0)
        self.assertEqual(list(frequency), [1e3, 2e3, 3e3])
        with self.assertRaises(model.BenchError):
            model.model_points(text.replace("point 2e3 3.9", "point 2e3"))
        with self.assertRaises(model.BenchError):
            model.model_points(text.replace("reference -4.0\n", ""))
        with self.assertRaises(model.BenchError):
            model.model_points("")

    def test_model_standby(self):
        text = "reference -4.0\npoint 1e3 3.99\nstandby 0 6.005e-05 -4.0001\n"
        self.assertAlmostEqual(model.model_standby(text, -4.0), 60.05e-6)
        for garbled in ("standby 1e-3 6e-05 -4.0", "standby 0 0 -4.0", "standby 0 6e-05 -3.9", "standby 0 6e-05 4.0",
                        "standby 0 6e-05", "standby 0 oops -4.0", "standby 0 nan -4.0", ""):
            with self.assertRaises(model.BenchError, msg=garbled):
                model.model_standby(text.replace("standby 0 6.005e-05 -4.0001", garbled), -4.0)
        with self.assertRaises(model.BenchError):
            model.model_standby(text + "standby 0 6e-05 -4.0\n", -4.0)

    def test_bench_without_inputs_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            done = subprocess.run([sys.executable, str(ROOT / "model/model.py"), "--header", str(pathlib.Path(folder) / "absent.spice"),
                                   "--netlist", str(pathlib.Path(folder) / "absent.spice"), "--folder", folder],
                                  capture_output=True, text=True)
            self.assertNotEqual(done.returncode, 0)
            self.assertNotIn("f3db_error_pct", done.stdout)


class RealNumberModel(unittest.TestCase):
    """The model in Icarus against the -3 dB frequency of its own equations."""

    def corner(self, folder, vc, **parameters):
        values = {"K_F": 2.87e-6, "EPS": 0.0, "C_F_EFF": 5.6e-12, "W_T": 1.3e8, "W_O": 1e14, "K_IN": 11.48e-6} | parameters
        return model.model_corner(values, vc, pathlib.Path(folder)), values

    def test_first_order(self):
        # An op-amp a million times faster leaves the pole k_f vc / (2 pi C_F).
        with tempfile.TemporaryDirectory() as folder:
            found, values = self.corner(folder, 0.3, W_T=1e14)
        self.assertAlmostEqual(found / (values["K_F"] * 0.3 / (2 * math.pi * values["C_F_EFF"])), 1, delta=1e-3)

    def test_finite_gbw_and_eps(self):
        # A slow op-amp (2 MHz) moves the corner by about 5%, which the model must follow.
        w_t = 2 * math.pi * 2e6
        with tempfile.TemporaryDirectory() as folder:
            found, values = self.corner(folder, 0.8, W_T=w_t, EPS=-0.02)
        expected = stage_corner(values["K_F"] * 0.78 / values["C_F_EFF"], w_t)
        self.assertAlmostEqual(found / expected, 1, delta=1e-3)

    def test_output_filter(self):
        # A filter pole at 0.1 MHz, four times the stage's own, lowers the corner by about 3%.
        w_t, w_o = 2 * math.pi * 20e6, 2 * math.pi * 0.1e6
        with tempfile.TemporaryDirectory() as folder:
            found, values = self.corner(folder, 0.3, W_T=w_t, W_O=w_o)
        expected = stage_corner(values["K_F"] * 0.3 / values["C_F_EFF"], w_t, w_o=w_o)
        self.assertAlmostEqual(found / expected, 1, delta=1e-3)
        self.assertLess(expected, stage_corner(values["K_F"] * 0.3 / values["C_F_EFF"], w_t) * 0.98)

    def test_standby_wake(self):
        # The wake-up lasts T_WAKE, whatever its value, and the gain returns after it.
        with tempfile.TemporaryDirectory() as folder:
            build = subprocess.run(["iverilog", "-g2012", "-Pmodel_response.T_WAKE=2.5e-05", "-o", f"{folder}/wake.vvp",
                                    str(ROOT / "model/agave_model.sv"), str(ROOT / "model/model_response.sv")],
                                   capture_output=True, text=True)
            self.assertEqual(build.returncode, 0, build.stdout + build.stderr)
            done = subprocess.run(["vvp", "-n", f"{folder}/wake.vvp", "+vc=0.5", "+f_low=1e4", "+f_high=1e5", "+points=3"],
                                  capture_output=True, text=True)
        self.assertEqual(done.returncode, 0, done.stdout)
        reference, _, _ = model.model_points(done.stdout)
        self.assertAlmostEqual(model.model_standby(done.stdout, reference), 25e-6, delta=0.2e-6)

    def test_access(self):
        with tempfile.TemporaryDirectory() as folder:
            build = subprocess.run(["iverilog", "-g2012", "-o", f"{folder}/access.vvp", str(ROOT / "model/agave_model.sv"),
                                    str(ROOT / "tests/cases/model_access_tb.sv")], capture_output=True, text=True)
            self.assertEqual(build.returncode, 0, build.stdout + build.stderr)
            done = subprocess.run(["vvp", "-n", f"{folder}/access.vvp"], capture_output=True, text=True)
        self.assertEqual(done.returncode, 0, done.stdout)
        self.assertIn("failures = 0", done.stdout)


if __name__ == "__main__":
    unittest.main()
