import pathlib
import re
import subprocess
import sys
import tempfile
import unittest

import klayout.db as db

SCRIPT = pathlib.Path(__file__).resolve().parents[1] / "layout" / "check_rules.py"
ACTIV, CONT, PSD, NWELL = (1, 0), (6, 0), (14, 0), (31, 0)
METAL1, METAL2, METAL3, TOPMETAL2 = (8, 0), (10, 0), (30, 0), (134, 0)


class Case:
    """A small layout drawn in um, with an N+ area and a tie beside it unless told otherwise."""

    def __init__(self, tied=True):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell("case")
        if tied:
            self.n_plus(-100, -100, -99, -99)
            self.tie(-98, -100, -97, -99)

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))

    def n_plus(self, x1, y1, x2, y2):
        self.box(ACTIV, x1, y1, x2, y2)

    def tie(self, x1, y1, x2, y2, contact=True):
        self.box(ACTIV, x1, y1, x2, y2)
        self.box(PSD, x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
        if contact:
            x, y = (x1 + x2) / 2, (y1 + y2) / 2
            self.box(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)

    def run(self, *options):
        folder = tempfile.mkdtemp()
        path = pathlib.Path(folder) / "case.gds"
        self.layout.write(str(path))
        return check(path, *options)


def check(path, *options):
    done = subprocess.run([sys.executable, str(SCRIPT), str(path), *options], capture_output=True, text=True)
    figures = dict(re.findall(r"^(\w+) = (\S+)", done.stdout, re.M))
    return done, figures


class TieDistance(unittest.TestCase):
    def test_tie_at_19_um_passes(self):
        case = Case(tied=False)
        case.n_plus(0, 0, 1, 1)
        case.tie(19, 0, 20, 1)
        done, figures = case.run()
        self.assertEqual(done.returncode, 0, done.stdout + done.stderr)
        self.assertAlmostEqual(float(figures["tie_distance_um"]), 19.0, delta=0.005)

    def test_tie_at_21_um_fails(self):
        case = Case(tied=False)
        case.n_plus(0, 0, 1, 1)
        case.tie(21, 0, 22, 1)
        done, figures = case.run()
        self.assertEqual(done.returncode, 1, done.stdout + done.stderr)
        self.assertAlmostEqual(float(figures["tie_distance_um"]), 21.0, delta=0.005)
        self.assertIn("violation: LU.b", done.stdout)

    def test_distance_is_euclidean(self):
        # The far corner of the N+ lies 4 um across and 5 um up from the tie's corner
        case = Case(tied=False)
        case.n_plus(0, 0, 1, 1)
        case.tie(4, 5, 5, 6)
        done, figures = case.run()
        self.assertEqual(done.returncode, 0, done.stdout + done.stderr)
        self.assertAlmostEqual(float(figures["tie_distance_um"]), 41 ** 0.5, delta=0.005)

    def test_worst_of_two_areas_in_both_orders(self):
        for far, near in (((-19, -18), (13, 14)), ((19, 20), (-13, -12))):
            with self.subTest(far=far):
                case = Case(tied=False)
                case.tie(0, 0, 1, 1)
                case.n_plus(far[0], 0, far[1], 1)
                case.n_plus(near[0], 0, near[1], 1)
                done, figures = case.run()
                self.assertEqual(done.returncode, 0, done.stdout + done.stderr)
                self.assertAlmostEqual(float(figures["tie_distance_um"]), 19.0, delta=0.005)

    def test_nearest_of_two_ties_in_both_orders(self):
        for ties in (((-6, -5), (17, 18)), ((17, 18), (-6, -5))):
            with self.subTest(ties=ties):
                case = Case(tied=False)
                case.n_plus(0, 0, 1, 1)
                for x1, x2 in ties:
                    case.tie(x1, 0, x2, 1)
                done, figures = case.run()
                self.assertAlmostEqual(float(figures["tie_distance_um"]), 6.0, delta=0.005)

    def test_tie_without_contact_does_not_count(self):
        case = Case(tied=False)
        case.n_plus(0, 0, 1, 1)
        case.tie(2, 0, 3, 1, contact=False)
        case.tie(19, 0, 20, 1)
        done, figures = case.run()
        self.assertAlmostEqual(float(figures["tie_distance_um"]), 19.0, delta=0.005)

    def test_tie_in_nwell_does_not_count(self):
        case = Case(tied=False)
        case.n_plus(0, 0, 1, 1)
        case.tie(2, 0, 3, 1)
        case.box(NWELL, 1.5, -1, 3.5, 2)
        done, figures = case.run()
        self.assertEqual(done.returncode, 1, done.stdout + done.stderr)
        self.assertEqual(figures["tie_distance_um"], "none")

    def test_n_plus_in_nwell_is_not_judged(self):
        case = Case()
        case.n_plus(0, 0, 1, 1)
        case.box(NWELL, -1, -1, 2, 2)
        done, figures = case.run()
        self.assertEqual(done.returncode, 0, done.stdout + done.stderr)
        self.assertAlmostEqual(float(figures["tie_distance_um"]), 2.0, delta=0.005)


class WideSpacing(unittest.TestCase):
    def pair(self, layer, wide, narrow, space, run, wide_on_left=True):
        """A wide and a narrow line side by side along y, the given space apart."""
        case = Case()
        widths = (wide, narrow) if wide_on_left else (narrow, wide)
        case.box(layer, 0, 0, widths[0], run)
        case.box(layer, widths[0] + space, 0, widths[0] + space + widths[1], run)
        return case.run()

    def test_metal2_at_its_space_and_under_it_in_both_orders(self):
        for wide_on_left in (True, False):
            with self.subTest(wide_on_left=wide_on_left):
                done, figures = self.pair(METAL2, 0.5, 0.2, 0.24, 5, wide_on_left)
                self.assertEqual(done.returncode, 0, done.stdout + done.stderr)
                self.assertAlmostEqual(float(figures["metal2_wide_space_um"]), 0.24, delta=0.0005)
                done, figures = self.pair(METAL2, 0.5, 0.2, 0.23, 5, wide_on_left)
                self.assertEqual(done.returncode, 1, done.stdout + done.stderr)
                self.assertAlmostEqual(float(figures["metal2_wide_space_um"]), 0.23, delta=0.0005)
                self.assertIn("violation: metal2", done.stdout)

    def test_metal1_at_its_space_and_under_it_in_both_orders(self):
        for wide_on_left in (True, False):
            with self.subTest(wide_on_left=wide_on_left):
                done, figures = self.pair(METAL1, 0.31, 0.16, 0.22, 3, wide_on_left)
                self.assertEqual(done.returncode, 0, done.stdout + done.stderr)
                done, figures = self.pair(METAL1, 0.31, 0.16, 0.21, 3, wide_on_left)
                self.assertEqual(done.returncode, 1, done.stdout + done.stderr)
                self.assertAlmostEqual(float(figures["metal1_wide_space_um"]), 0.21, delta=0.0005)

    def test_line_of_exactly_the_width_is_not_wide(self):
        done, figures = self.pair(METAL2, 0.39, 0.2, 0.22, 5)
        self.assertEqual(done.returncode, 0, done.stdout + done.stderr)
        self.assertTrue(figures["metal2_wide_space_um"].startswith("none"))

    def test_run_of_one_um_is_not_judged_and_a_longer_one_is(self):
        done, figures = self.pair(METAL2, 0.5, 0.2, 0.22, 1.0)
        self.assertEqual(done.returncode, 0, done.stdout + done.stderr)
        done, figures = self.pair(METAL2, 0.5, 0.2, 0.22, 1.2)
        self.assertEqual(done.returncode, 1, done.stdout + done.stderr)

    def test_ten_um_rule(self):
        done, figures = self.pair(METAL3, 10.5, 0.2, 0.5, 12)
        self.assertEqual(done.returncode, 1, done.stdout + done.stderr)
        self.assertAlmostEqual(float(figures["metal3_wide10_space_um"]), 0.5, delta=0.0005)
        self.assertIn("violation: metal3: 0.500 um beside a line wider than 10 um", done.stdout)
        done, figures = self.pair(METAL3, 10.5, 0.2, 0.6, 12)
        self.assertEqual(done.returncode, 0, done.stdout + done.stderr)

    def test_topmetal2(self):
        done, figures = self.pair(TOPMETAL2, 6, 2, 4.9, 60)
        self.assertEqual(done.returncode, 1, done.stdout + done.stderr)
        self.assertAlmostEqual(float(figures["topmetal2_wide_space_um"]), 4.9, delta=0.0005)
        done, figures = self.pair(TOPMETAL2, 6, 2, 5.0, 60)
        self.assertEqual(done.returncode, 0, done.stdout + done.stderr)

    def test_least_of_two_neighbours_in_both_orders(self):
        for spaces in ((0.5, 0.3), (0.3, 0.5)):
            with self.subTest(spaces=spaces):
                case = Case()
                case.box(METAL2, -spaces[0] - 0.2, 0, -spaces[0], 5)
                case.box(METAL2, 0, 0, 0.5, 5)
                case.box(METAL2, 0.5 + spaces[1], 0, 0.7 + spaces[1], 5)
                done, figures = case.run()
                self.assertEqual(done.returncode, 0, done.stdout + done.stderr)
                self.assertAlmostEqual(float(figures["metal2_wide_space_um"]), 0.3, delta=0.0005)


class Inputs(unittest.TestCase):
    def test_missing_layout_fails(self):
        done, figures = check(pathlib.Path(tempfile.mkdtemp()) / "absent.gds")
        self.assertNotEqual(done.returncode, 0)
        self.assertEqual(figures, {})

    def test_garbled_layout_fails(self):
        path = pathlib.Path(tempfile.mkdtemp()) / "garbled.gds"
        path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(7, 250)))
        done, figures = check(path)
        self.assertNotEqual(done.returncode, 0)
        self.assertEqual(figures, {})

    def test_layout_without_n_plus_fails(self):
        case = Case(tied=False)
        case.box(METAL1, 0, 0, 1, 1)
        done, figures = case.run()
        self.assertNotEqual(done.returncode, 0)

    def test_passive_layout_without_n_plus_passes(self):
        case = Case(tied=False)
        case.box(METAL1, 0, 0, 1, 1)
        done, figures = case.run("--passive")
        self.assertEqual(done.returncode, 0, done.stdout + done.stderr)
        self.assertEqual(figures["tie_distance_um"], "none")

    def test_passive_flag_on_a_layout_with_n_plus_is_judged(self):
        case = Case(tied=False)
        case.n_plus(0, 0, 1, 1)
        case.tie(21, 0, 22, 1)
        done, figures = case.run("--passive")
        self.assertEqual(done.returncode, 1, done.stdout + done.stderr)
        self.assertAlmostEqual(float(figures["tie_distance_um"]), 21.0, delta=0.005)


if __name__ == "__main__":
    unittest.main()
