import pathlib
import subprocess
import sys
import tempfile
import unittest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "measure"))
import noise_groups  # noqa: E402

SCRIPT = pathlib.Path(__file__).resolve().parents[1] / "measure" / "noise_groups.py"
# tests/cases/noise_totals_known: 5 uV in all, 3 uV from an array unit (9 of 25 pV2), 2 uV from
# an rppd's body (4 of 25), and 2 and 2.83 uV of flicker and channel noise from an op-amp device
# (12 of 25). Device lines hold the values that the kit's OSDI devices print there.
KNOWN = pathlib.Path(__file__).resolve().parent / "cases" / "noise_totals_known"


class Shares(unittest.TestCase):
    def setUp(self):
        self.folder = pathlib.Path(tempfile.mkdtemp())

    def edited(self, change):
        path = self.folder / "noise_totals"
        path.write_text(change(KNOWN.read_text()))
        return path

    def test_known_shares(self):
        found, total = noise_groups.shares(KNOWN)
        self.assertAlmostEqual(found["vcfr"], 36.0, delta=1e-6)
        self.assertAlmostEqual(found["resistor"], 16.0, delta=1e-6)
        self.assertAlmostEqual(total, 5e-6, delta=1e-15)

    def test_groups_follow_their_devices(self):
        # Swap the array unit's and the resistor's values, with the total kept.
        def swap(text):
            text = text.replace("nsg13_hv_nmos_idid = 3.0000000000e-06", "nsg13_hv_nmos_idid = X")
            text = text.replace("nr1_body thermal noise = 2.0000000000e-06", "nr1_body thermal noise = 3.0000000000e-06")
            return text.replace("nsg13_hv_nmos_idid = X", "nsg13_hv_nmos_idid = 2.0000000000e-06")
        found, _ = noise_groups.shares(self.edited(swap))
        self.assertAlmostEqual(found["vcfr"], 16.0, delta=1e-6)
        self.assertAlmostEqual(found["resistor"], 36.0, delta=1e-6)

    def test_command_prints_each_group(self):
        done = subprocess.run([sys.executable, str(SCRIPT), str(KNOWN)], capture_output=True, text=True)
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertEqual(done.stdout, "noise_vcfr_pct = 36.000\nnoise_resistor_pct = 16.000\n")

    def run_script(self, path):
        return subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)

    def test_missing_file_fails(self):
        done = self.run_script(self.folder / "noise_totals")
        self.assertNotEqual(done.returncode, 0)
        self.assertEqual(done.stdout, "")

    def test_garbled_line_fails(self):
        done = self.run_script(self.edited(lambda text: text.replace("= 2.0000000000e-06", "= 2.0e-06x", 1)))
        self.assertNotEqual(done.returncode, 0)
        self.assertEqual(done.stdout, "")

    def test_line_without_a_value_fails(self):
        self.assertNotEqual(self.run_script(self.edited(lambda text: text + "onoise_total_rinn_thermal\n")).returncode, 0)

    def test_missing_source_fails(self):
        done = self.run_script(self.edited(lambda text: text.replace(
            "onoise_total_n.xdut.xarray.x2.nsg13_hv_nmos_idid = 3.0000000000e-06\n", "")))
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("add up to", done.stderr)

    def test_missing_total_fails(self):
        self.assertNotEqual(self.run_script(self.edited(lambda text: text.replace("onoise_total = 5.0000000000e-06\n", ""))).returncode, 0)

    def test_nan_fails(self):
        self.assertNotEqual(self.run_script(self.edited(lambda text: text.replace(
            "xm1.nsg13_hv_nmos_idid = 2.8284271247e-06", "xm1.nsg13_hv_nmos_idid = nan"))).returncode, 0)

    def test_source_of_no_device_fails(self):
        self.assertNotEqual(self.run_script(self.edited(lambda text: text + "onoise_total_stray = 1.0e-09\n")).returncode, 0)


if __name__ == "__main__":
    unittest.main()
