import json
import math
import pathlib
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import model_records  # noqa: E402
from model import BenchError  # noqa: E402

END = {"K_F": 2.8e-6, "EPS": -0.0115, "C_F_EFF": 5.61e-12, "W_T": 8.2e7, "W_O": 2.8e6, "K_IN": 11.2e-6, "C_F": 5.59e-12,
       "transistors_hz": 22.4e3, "model_hz": 22.7e3}


def ends(low_w_t=8.2e7, high_w_t=8.0e7):
    return [END | {"vc": 0.3, "W_T": low_w_t}, END | {"vc": 0.8, "W_T": high_w_t}]


class Interpolation(unittest.TestCase):
    def test_between_ends_in_either_order(self):
        pair = ends()
        self.assertAlmostEqual(model_records.at_vc(pair, "W_T", 0.55), 8.1e7, delta=1)
        self.assertAlmostEqual(model_records.at_vc(pair[::-1], "W_T", 0.55), 8.1e7, delta=1)
        self.assertAlmostEqual(model_records.at_vc(pair, "W_T", 0.3), 8.2e7, delta=1e-6)
        self.assertAlmostEqual(model_records.at_vc(pair[::-1], "W_T", 0.8), 8.0e7, delta=1e-6)

    def test_vc_for_pole(self):
        # k_f (vc + eps) / (2 pi C) = target
        vc = model_records.vc_for_pole(25e3, 2.8e-6, -0.0115, 5.6e-12)
        self.assertAlmostEqual(2.8e-6 * (vc - 0.0115) / (2 * math.pi * 5.6e-12), 25e3, delta=1e-6)
        self.assertGreater(model_records.vc_for_pole(25e3, 2.8e-6, -0.02, 5.6e-12), vc)


class LoadSets(unittest.TestCase):
    def write(self, folder, content):
        path = pathlib.Path(folder) / "spec" / "model" / "tt" / "model_parameters.json"
        path.parent.mkdir(parents=True)
        path.write_text(content)

    def test_reads_both_ends(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write(folder, json.dumps({"corner": "tt", "temp": "27", "ends": ends()[::-1]}))
            found = model_records.load_sets([folder])
        self.assertEqual(found[0]["name"], "tt 27 C")
        self.assertEqual([end["vc"] for end in found[0]["ends"]], [0.3, 0.8])

    def test_missing_or_garbled(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(BenchError):
                model_records.load_sets([folder])
            self.write(folder, '{"corner": "tt", "temp": "27", "ends": [')
            with self.assertRaises(BenchError):
                model_records.load_sets([folder])
        with tempfile.TemporaryDirectory() as folder:
            short = ends()
            del short[1]["W_T"]
            self.write(folder, json.dumps({"corner": "tt", "temp": "27", "ends": short}))
            with self.assertRaises(BenchError):
                model_records.load_sets([folder])


class TesterReads(unittest.TestCase):
    def test_reads_recover_the_parameters(self):
        values = {"K_F": 2.5e-6, "EPS": -0.017, "K_IN": 1.0e-5}
        with tempfile.TemporaryDirectory() as folder:
            k_f, eps = model_records.tester_reads(values, pathlib.Path(folder))
        self.assertAlmostEqual(k_f / 2.5e-6, 1, delta=1e-9)
        self.assertAlmostEqual(eps, -0.017, delta=1e-9)


if __name__ == "__main__":
    unittest.main()
