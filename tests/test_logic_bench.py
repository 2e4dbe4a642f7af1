import pathlib
import re
import shutil
import subprocess
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
AMP_OFF_RESET = "            route     <= '0;\n            amp_off   <= 1'b0;\n        end else if"
LOCK_CLEARS_ROUTE = "            route <= '0;\n            if (!locked && is_select) begin"


class Copy:
    """The controller, the model and the testbenches in a folder of their own, to be edited."""

    def __init__(self):
        self.folder = pathlib.Path(tempfile.mkdtemp())
        for part in ("rtl", "model", "tests/ctrl"):
            shutil.copytree(ROOT / part, self.folder / part)

    def edit(self, path, old, new):
        file = self.folder / path
        text = file.read_text()
        if old not in text:
            raise AssertionError(f"{path} no longer holds the text that the test edits")
        file.write_text(text.replace(old, new))

    def run(self):
        result = subprocess.run(["sh", "tests/ctrl/logic.sh"], cwd=self.folder, capture_output=True, text=True,
                                env={"PATH": "/usr/local/bin:/usr/bin:/bin", "SIGNOFF_DIR": str(self.folder / "run")})
        figures = dict(re.findall(r"^(\w+) = (\d+)$", result.stdout, re.M))
        return result.returncode, {name: int(value) for name, value in figures.items()}

    def remove(self):
        shutil.rmtree(self.folder)


class LogicBench(unittest.TestCase):
    def setUp(self):
        self.copy = Copy()

    def tearDown(self):
        self.copy.remove()

    def test_clean_controller_passes(self):
        status, figures = self.copy.run()
        self.assertEqual(status, 0)
        self.assertEqual(figures, {"failures": 0, "unknown_outputs": 0})

    def test_amp_off_without_reset_is_unknown(self):
        self.copy.edit("rtl/agave_ctrl.sv", AMP_OFF_RESET, "            route     <= '0;\n        end else if")
        status, figures = self.copy.run()
        self.assertEqual(status, 0)
        self.assertGreater(figures["unknown_outputs"], 0)

    def test_lock_that_leaves_the_route_closed_fails(self):
        self.copy.edit("rtl/agave_ctrl.sv", LOCK_CLEARS_ROUTE, "            if (!locked && is_select) begin")
        status, figures = self.copy.run()
        self.assertEqual(status, 0)
        self.assertGreater(figures["failures"], 0)

    def test_model_reading_half_the_feedback_conductance_fails(self):
        self.copy.edit("model/agave_model.sv", "i_force / (2.0 * K_F * drive(vc))", "i_force / (K_F * drive(vc))")
        status, figures = self.copy.run()
        self.assertGreater(figures["failures"], 0)

    def test_missing_figure_fails(self):
        self.copy.edit("tests/ctrl/agave_system_tb.sv", '$display("failures = %0d", failures);', "")
        status, figures = self.copy.run()
        self.assertNotEqual(status, 0)
        self.assertNotIn("failures", figures)

    def test_garbled_controller_fails(self):
        self.copy.edit("rtl/agave_ctrl.sv", "endmodule", "endmodul")
        status, figures = self.copy.run()
        self.assertNotEqual(status, 0)
        self.assertEqual(figures, {})


if __name__ == "__main__":
    unittest.main()
