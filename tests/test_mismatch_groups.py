import pathlib
import subprocess
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))
import mismatch_groups  # noqa: E402

SCRIPT = ROOT / "measure" / "mismatch_groups.py"

CELL = """.subckt block a b vss
xkept a g s vss sg13_hv_nmos w=2u l=10u ; kept, comment stays
xother b g s vdd sg13_hv_pmos w=4u l=4u ng=2
xres a b vss rppd w=1u l=10u ; resistor
xcap a b cap_cmim w=10u l=10u
xwire a vss cparasitic c=10f
.ends block
"""


def frozen_lines(text):
    return [line for line in text.splitlines() if "mm_ok=0" in line]


class Freeze(unittest.TestCase):
    def test_only_the_kept_device_keeps_its_mismatch(self):
        text, kept = mismatch_groups.freeze(CELL, lambda name: name == "xkept")
        self.assertEqual(kept, 1)
        names = [line.split()[0] for line in frozen_lines(text)]
        self.assertEqual(names, ["xother", "xres", "xcap"])

    def test_comment_stays_behind_the_parameter(self):
        text, _ = mismatch_groups.freeze(CELL, lambda name: False)
        self.assertIn("xkept a g s vss sg13_hv_nmos w=2u l=10u mm_ok=0 ; kept, comment stays", text)
        self.assertIn("xother b g s vdd sg13_hv_pmos w=4u l=4u ng=2 mm_ok=0", text)

    def test_wire_load_and_subcircuit_lines_are_untouched(self):
        text, _ = mismatch_groups.freeze(CELL, lambda name: False)
        self.assertIn("xwire a vss cparasitic c=10f\n", text)
        self.assertIn(".subckt block a b vss\n", text)

    def test_instance_of_a_subcircuit_of_the_same_file_is_untouched(self):
        text, _ = mismatch_groups.freeze(CELL + ".subckt outer a b vss\nxin a b vss block\n.ends outer\n", lambda name: False)
        self.assertIn("xin a b vss block\n", text)

    def test_keeping_everything_changes_nothing(self):
        text, kept = mismatch_groups.freeze(CELL, lambda name: True)
        self.assertEqual(text, CELL)
        self.assertEqual(kept, 4)

    def test_unknown_device_fails(self):
        with self.assertRaises(ValueError):
            mismatch_groups.freeze(CELL + "xodd a b nokit_nmos w=1u\n", lambda name: True)

    def test_mm_ok_already_set_fails(self):
        with self.assertRaises(ValueError):
            mismatch_groups.freeze("xm a b c d sg13_hv_nmos w=1u mm_ok=1\n", lambda name: True)

    def test_continued_instance_fails(self):
        with self.assertRaises(ValueError):
            mismatch_groups.freeze("xm a b c d sg13_hv_nmos\n+ w=1u l=1u\n", lambda name: True)


class Groups(unittest.TestCase):
    def write(self, group):
        folder = pathlib.Path(tempfile.mkdtemp())
        mismatch_groups.write_group(group, folder, ROOT / "cells")
        return {cell: (folder / f"{cell}.spice").read_text() for cell in mismatch_groups.CELLS}

    def test_replica_keeps_its_cell_and_the_four_units_of_the_array(self):
        cells = self.write("replica")
        self.assertEqual(frozen_lines(cells["vt_replica_core"]), [])
        array = cells["vcfr_array"]
        kept = [line.split()[0] for line in array.splitlines()
                if "sg13_hv_nmos" in line and "mm_ok=0" not in line]
        self.assertEqual(kept, ["xrep1", "xrep2", "xrep3", "xrep4"])
        self.assertTrue(all("mm_ok=0" in line for line in cells["vcfr_gen_core"].splitlines() if "sg13_hv" in line))

    def test_vcfr_keeps_every_string_unit_and_no_replica_unit(self):
        array = self.write("vcfr")["vcfr_array"]
        units = [line for line in array.splitlines() if "sg13_hv_nmos" in line]
        self.assertEqual(len(units), 104)
        self.assertEqual(sorted(line.split()[0] for line in frozen_lines(array)),
                         ["xrep1", "xrep2", "xrep3", "xrep4"])

    def test_none_freezes_every_kit_device(self):
        for cell, text in self.write("none").items():
            for line in text.splitlines():
                if line.lstrip().startswith("*"):
                    continue
                if any(f" {device} " in line + " " for device in mismatch_groups.WITH_MISMATCH):
                    self.assertIn("mm_ok=0", line, f"{cell}: {line}")

    def test_unknown_group_fails(self):
        result = subprocess.run([sys.executable, str(SCRIPT), "nosuchgroup", tempfile.mkdtemp()],
                                capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("unknown group", result.stderr)

    def test_missing_cell_fails(self):
        with self.assertRaises(OSError):
            mismatch_groups.write_group("all", pathlib.Path(tempfile.mkdtemp()), pathlib.Path(tempfile.mkdtemp()))


if __name__ == "__main__":
    unittest.main()
