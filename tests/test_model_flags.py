import os
import pathlib
import subprocess
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))
import model_flags  # noqa: E402

SCRIPT = ROOT / "measure" / "model_flags.py"


def write_run(folder, devices, states):
    """A run folder as the testbench leaves it: {name: (d, g, s, b, kind)} and {state: {node: volts}}."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["* expanded deck", "     1 : vdd vdd 0 3.6"]
    for number, (name, (drain, gate, source, bulk, kind)) in enumerate(devices.items(), 2):
        lines.append(f"   {number} : n.{name}.nsg13_hv_{kind} {drain} {gate} {source} {bulk} "
                     f"{name}:sg13g2_hv_{kind}_psp w=    1.0e-06     l=    1.0e-06")
    (folder / model_flags.NETLIST).write_text("\n".join(lines) + "\n")
    for state, nodes in states.items():
        (folder / f"{model_flags.NODES}{state}").write_text("".join(f"{node} = {value:e}\n" for node, value in nodes.items()))
    return folder


class Voltages(unittest.TestCase):
    def test_six_voltages_in_terminal_order(self):
        voltages = model_flags.terminal_voltages(drain=2.5, gate=3.1, source=0.5, bulk=0.0)
        expected = {"V_GS": 2.6, "V_GD": 0.6, "V_GB": 3.1, "V_DS": 2.0, "V_SB": 0.5, "V_DB": 2.5}
        for name, value in expected.items():
            self.assertAlmostEqual(voltages[name], value)

    def test_swapped_drain_and_source_give_other_voltages(self):
        voltages = model_flags.terminal_voltages(drain=0.5, gate=3.1, source=2.5, bulk=0.0)
        self.assertAlmostEqual(voltages["V_GS"], 0.6)
        self.assertAlmostEqual(voltages["V_GD"], 2.6)
        self.assertAlmostEqual(voltages["V_DS"], -2.0)


class Worst(unittest.TestCase):
    def setUp(self):
        self.folder = pathlib.Path(tempfile.mkdtemp())
        self.devices = {"xa.xm1": ("xa.d", "xa.g", "0", "0", "nmos")}

    def test_largest_magnitude_of_two_states_in_both_orders(self):
        low = {"xa.d": 3.1, "xa.g": 1.0}
        high = {"xa.d": 3.3, "xa.g": 1.0}
        for first, second, name in ((low, high, "rising"), (high, low, "falling")):
            run = write_run(self.folder / name, self.devices, {"plus": first, "minus": second})
            found = model_flags.worst([run])
            self.assertAlmostEqual(found[("xa.xm1", "V_DS")][0], 3.3)
            self.assertIn("minus" if second is high else "plus", found[("xa.xm1", "V_DS")][2])

    def test_worst_over_two_runs_in_both_orders(self):
        first = write_run(self.folder / "first", self.devices, {"plus": {"xa.d": 1.0, "xa.g": 3.05}})
        second = write_run(self.folder / "second", self.devices, {"plus": {"xa.d": 1.0, "xa.g": 3.25}})
        for runs in ([first, second], [second, first]):
            entry = model_flags.worst(runs)[("xa.xm1", "V_GS")]
            self.assertAlmostEqual(entry[0], 3.25)
            self.assertIn("second", entry[2])

    def test_negative_voltage_counts_by_its_magnitude(self):
        devices = {"xa.xp1": ("xa.d", "0", "vdd", "vdd", "pmos")}
        run = write_run(self.folder, devices, {"plus": {"xa.d": 0.4, "vdd": 3.6}})
        flagged = dict(model_flags.past_limits(model_flags.worst([run])))
        self.assertAlmostEqual(flagged[("xa.xp1", "V_GS")][1], -3.6)
        self.assertAlmostEqual(flagged[("xa.xp1", "V_DS")][1], -3.2)
        self.assertAlmostEqual(flagged[("xa.xp1", "V_DB")][1], -3.2)

    def test_only_voltages_past_their_own_flag(self):
        # V_DS 2.9 V and V_GB 2.7 V stay within 3.0 V; V_SB 1.7 V and V_DB 4.6 V pass 1.6 V.
        devices = {"xa.xm1": ("xa.d", "xa.g", "xa.s", "0", "nmos")}
        run = write_run(self.folder, devices, {"plus": {"xa.d": 4.6, "xa.g": 2.7, "xa.s": 1.7}})
        flagged = [key for key, _ in model_flags.past_limits(model_flags.worst([run]))]
        self.assertEqual(flagged, [("xa.xm1", "V_DB"), ("xa.xm1", "V_SB")])


class KnownCircuit(unittest.TestCase):
    def test_kit_devices_at_known_voltages(self):
        folder = pathlib.Path(tempfile.mkdtemp())
        kit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
        (folder / "models").symlink_to(kit / "models")
        (folder / "osdi").symlink_to(kit / "osdi")
        deck = ROOT / "tests" / "cases" / "model_flags_known.sp"
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
        self.assertEqual(done.returncode, 0, done.stdout[-2000:])
        found = model_flags.worst([folder])
        flagged = {key for key, _ in model_flags.past_limits(found)}
        self.assertEqual(flagged, {("xn1", "V_GS"), ("xn1", "V_DS"), ("xn1", "V_GB"), ("xn1", "V_DB"),
                                   ("xn2", "V_GD"), ("xn2", "V_SB"), ("xn2", "V_GB"),
                                   ("xp3", "V_GS"), ("xp3", "V_GB"), ("xp3", "V_DB")})
        self.assertAlmostEqual(found[("xn1", "V_DS")][1], 3.5, delta=1e-3)
        self.assertAlmostEqual(found[("xn2", "V_GD")][1], 3.2, delta=1e-3)
        self.assertAlmostEqual(found[("xn2", "V_GS")][1], 1.2, delta=1e-3)
        self.assertAlmostEqual(found[("xn2", "V_SB")][1], 2.0, delta=1e-3)
        self.assertAlmostEqual(found[("xp3", "V_GS")][1], -3.3, delta=1e-3)
        self.assertAlmostEqual(found[("xp3", "V_DS")][1], -2.3, delta=1e-3)
        self.assertAlmostEqual(found[("xn4", "V_GS")][1], 1.5, delta=1e-3)


class BadInput(unittest.TestCase):
    def setUp(self):
        self.folder = pathlib.Path(tempfile.mkdtemp()) / "run"
        self.devices = {"xa.xm1": ("xa.d", "xa.g", "0", "0", "nmos"), "xa.xm2": ("xa.d2", "xa.g", "0", "0", "nmos")}
        self.nodes = {"xa.d": 1.0, "xa.d2": 3.2, "xa.g": 1.0}

    def run_script(self, *folders):
        return subprocess.run([sys.executable, str(SCRIPT), *map(str, folders)], capture_output=True, text=True)

    def test_command_prints_the_flagged_voltages_and_counts(self):
        done = self.run_script(write_run(self.folder, self.devices, {"plus": self.nodes}))
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertIn("xa.xm2", done.stdout)
        self.assertNotIn("xa.xm1 ", done.stdout)
        self.assertIn("transistors = 2", done.stdout)
        self.assertIn("transistors_past_flags = 1", done.stdout)

    def test_missing_run_fails(self):
        self.assertEqual(self.run_script(self.folder).returncode, 1)

    def test_run_without_node_voltages_fails(self):
        self.assertEqual(self.run_script(write_run(self.folder, self.devices, {})).returncode, 1)

    def test_listing_without_transistors_fails(self):
        run = write_run(self.folder, self.devices, {"plus": self.nodes})
        (run / model_flags.NETLIST).write_text("     1 : vdd vdd 0 3.6\n")
        self.assertEqual(self.run_script(run).returncode, 1)

    def test_garbled_voltage_fails(self):
        run = write_run(self.folder, self.devices, {"plus": self.nodes})
        path = run / f"{model_flags.NODES}plus"
        path.write_text(path.read_text().replace("3.2", "3.2x"))
        self.assertEqual(self.run_script(run).returncode, 1)

    def test_garbled_line_fails(self):
        run = write_run(self.folder, self.devices, {"plus": self.nodes})
        path = run / f"{model_flags.NODES}plus"
        path.write_text(path.read_text() + "Error: no such vector\n")
        self.assertEqual(self.run_script(run).returncode, 1)

    def test_terminal_without_a_voltage_fails(self):
        del self.nodes["xa.d2"]
        self.assertEqual(self.run_script(write_run(self.folder, self.devices, {"plus": self.nodes})).returncode, 1)


if __name__ == "__main__":
    unittest.main()
