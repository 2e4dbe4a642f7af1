"""Tests of layout/reduce_extracted.py on small netlists with known answers."""

import os
import subprocess
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "layout"))

import reduce_extracted as rx

SCRIPT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "layout", "reduce_extracted.py")


def netlist(*lines):
    return "\n".join([".subckt blk a b g vdd vss"] + list(lines) + [".ends"]) + "\n"


def devices(text):
    """Device lines of a reduced netlist as {name: (nodes, params)}."""
    out = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith((".", "*")):
            continue
        nodes = [w for w in words[1:] if "=" not in w]
        params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
        out[words[0]] = (nodes, params)
    return out


def caps(text):
    """Wiring capacitors of a reduced netlist as {(net, net): farad}."""
    return {tuple(sorted(nodes[:2])): rx.value(nodes[2])
            for name, (nodes, _) in devices(text).items() if name.startswith("C")}


class Fingers(unittest.TestCase):
    def test_two_fingers_one_reversed_are_one_device(self):
        text, summary = rx.reduce(netlist(
            "X0 a g b vss sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=10u l=2u pre_layout=0",
            "X1 b g a vss sg13_hv_nmos ad=3p pd=8u as=5p ps=12u w=10u l=2u pre_layout=0"))
        self.assertEqual(summary["transistors_out"], 1)
        (nodes, p), = devices(text).values()
        self.assertEqual(nodes, ["a", "g", "b", "vss", "sg13_hv_nmos"])
        self.assertAlmostEqual(rx.value(p["w"]), 20e-6)
        self.assertEqual(p["ng"], "2")
        self.assertEqual(p["l"], "2u")
        # drain a: X0's drain (1p, 4u) and X1's source (5p, 12u)
        self.assertAlmostEqual(rx.value(p["ad"]), 6e-12)
        self.assertAlmostEqual(rx.value(p["as"]), 5e-12)
        self.assertAlmostEqual(rx.value(p["pd"]), 16e-6)
        self.assertAlmostEqual(rx.value(p["ps"]), 14e-6)
        self.assertEqual(p["pre_layout"], "0")

    def test_other_gate_or_length_stays_apart(self):
        text, summary = rx.reduce(netlist(
            "X0 a g b vss sg13_hv_nmos w=10u l=2u",
            "X1 a vdd b vss sg13_hv_nmos w=10u l=2u",
            "X2 a g b vss sg13_hv_nmos w=10u l=4u",
            "X3 a g b vss sg13_hv_pmos w=10u l=2u"))
        self.assertEqual(summary["transistors_out"], 4)

    def test_shorted_dummy_goes_and_tied_one_stays(self):
        text, summary = rx.reduce(netlist(
            "X0 vss vss vss vss sg13_hv_nmos w=4u l=1u",
            "X1 a vss vss vss sg13_hv_nmos w=4u l=1u"))
        self.assertEqual((summary["dummies"], summary["transistors_out"]), (1, 1))
        (nodes, _), = devices(text).values()
        self.assertIn("a", nodes)

    def test_resistors_and_mim_stay_as_extracted(self):
        text, _ = rx.reduce(netlist("X5 a b vss rppd l=48.125u w=1u b=0", "X6 a b cap_cmim l=20u w=20u"))
        self.assertIn("X5 a b vss rppd l=48.125u w=1u b=0", text)
        self.assertIn("X6 a b cap_cmim l=20u w=20u", text)


class Names(unittest.TestCase):
    SCHEMATIC = "\n".join([
        ".subckt other a b", "xa a a b b sg13_hv_nmos w=99u l=1u", ".ends",
        ".subckt blk a b g vdd vss",
        "xpair1 a g b vss sg13_hv_nmos w=10u l=2u ; first of two in parallel",
        "xpair2 a g b vss sg13_hv_nmos w=10u l=2u",
        "xtop b g mid vdd sg13_hv_pmos w=4u l=1u ; upper half of a stack",
        "xbot mid g",
        "+ a vdd sg13_hv_pmos w=4u l=1u",
        ".ends"])

    def test_parallel_schematic_devices_are_split_back(self):
        text, summary = rx.reduce(netlist(*[
            f"X{n} {'a g b' if n % 2 else 'b g a'} vss sg13_hv_nmos ad=1p pd=4u as=3p ps=8u w=5u l=2u"
            for n in range(4)]), schematic=self.SCHEMATIC)
        got = devices(text)
        self.assertEqual(sorted(got), ["xpair1", "xpair2"])
        for name in got:
            nodes, p = got[name]
            self.assertEqual(nodes[:4], ["a", "g", "b", "vss"])
            self.assertAlmostEqual(rx.value(p["w"]), 10e-6)
            self.assertEqual(p["ng"], "2")
            # drain a: twice 1p (fingers a g b) and twice 3p (fingers b g a), shared by two
            self.assertAlmostEqual(rx.value(p["ad"]), 4e-12)
            self.assertAlmostEqual(rx.value(p["as"]), 4e-12)
        self.assertEqual(summary["unnamed"], 0)

    def test_schematic_drain_comes_first(self):
        text, _ = rx.reduce(netlist(
            "X0 b g mid vdd sg13_hv_pmos ad=1p as=2p pd=1u ps=2u w=4u l=1u",
            "X1 a g mid vdd sg13_hv_pmos ad=1p as=2p pd=1u ps=2u w=4u l=1u"), schematic=self.SCHEMATIC)
        got = devices(text)
        self.assertEqual(got["xtop"][0][:4], ["b", "g", "mid", "vdd"])
        self.assertEqual(got["xbot"][0][:4], ["mid", "g", "a", "vdd"])
        self.assertAlmostEqual(rx.value(got["xbot"][1]["ad"]), 2e-12)

    def test_net_without_a_name_takes_the_schematic_name(self):
        text, summary = rx.reduce(netlist(
            "X0 b g net_3_4 vdd sg13_hv_pmos w=4u l=1u",
            "X1 net_3_4 g a vdd sg13_hv_pmos w=4u l=1u",
            "X5 net_3_4 b vss rppd l=10u w=1u b=0", "C0 net_3_4 vss 1f"), schematic=self.SCHEMATIC)
        self.assertEqual(summary["unnamed"], 0)
        self.assertNotIn("net_3_4", text)
        self.assertIn("X5 mid b vss rppd", text)
        self.assertIn(("mid", "vss"), caps(text))

    def test_device_of_another_width_stays_unnamed(self):
        text, summary = rx.reduce(netlist("X0 b g mid vdd sg13_hv_pmos w=5u l=1u"), schematic=self.SCHEMATIC)
        self.assertEqual(summary["unnamed"], 1)
        self.assertEqual(list(devices(text)), ["xunnamed0"])

    def test_schematic_without_the_cell_fails(self):
        with self.assertRaises(rx.NetlistError):
            rx.reduce(netlist("X0 b g mid vdd sg13_hv_pmos w=4u l=1u"), schematic=".subckt nokit a\n.ends\n")


class Series(unittest.TestCase):
    def test_pieces_join_and_the_joint_capacitance_splits_by_place(self):
        # x -10u- n -30u- y: n sits a quarter of the way from x
        text, summary = rx.reduce(netlist(
            "X1 a n vss rppd l=10u w=1u b=0", "X2 n b vss rppd l=30u w=1u b=0", "C0 n vss 4f"),
            merge_series=True)
        self.assertEqual(summary["series_joints"], 1)
        (nodes, p), = [d for n, d in devices(text).items() if not n.startswith("C")]
        self.assertEqual(sorted(nodes[:2]), ["a", "b"])
        self.assertAlmostEqual(rx.value(p["l"]), 40e-6)
        self.assertAlmostEqual(caps(text)[("a", "vss")], 3e-15)
        self.assertAlmostEqual(caps(text)[("b", "vss")], 1e-15)

    def test_three_pieces_in_either_order(self):
        lines = ["X1 a n1 vss rppd l=10u w=1u b=0", "X2 n1 n2 vss rppd l=10u w=1u b=0",
                 "X3 n2 b vss rppd l=20u w=1u b=0", "C0 n1 vss 2f", "C1 n2 vss 4f"]
        for order in (lines, list(reversed(lines))):
            text, summary = rx.reduce(netlist(*order), merge_series=True)
            self.assertEqual(summary["series_joints"], 2)
            # n1 at a quarter, n2 at half: a gets 1.5 + 2, b gets 0.5 + 2
            self.assertAlmostEqual(caps(text)[("a", "vss")], 3.5e-15)
            self.assertAlmostEqual(caps(text)[("b", "vss")], 2.5e-15)

    def test_joint_that_something_else_touches_stays(self):
        for extra in ("X9 n g vss vss sg13_hv_nmos w=1u l=1u", "X9 n vss cap_cmim l=5u w=5u"):
            _, summary = rx.reduce(netlist("X1 a n vss rppd l=10u w=1u b=0",
                                           "X2 n b vss rppd l=30u w=1u b=0", extra), merge_series=True)
            self.assertEqual(summary["series_joints"], 0)

    def test_other_width_bend_or_port_stays(self):
        for pair in (("X1 a n vss rppd l=10u w=1u b=0", "X2 n b vss rppd l=30u w=2u b=0"),
                     ("X1 a n vss rppd l=10u w=1u b=1", "X2 n b vss rppd l=30u w=1u b=1"),
                     ("X1 a g vss rppd l=10u w=1u b=0", "X2 g b vss rppd l=30u w=1u b=0")):
            _, summary = rx.reduce(netlist(*pair), merge_series=True)
            self.assertEqual(summary["series_joints"], 0)

    def test_off_by_default(self):
        _, summary = rx.reduce(netlist("X1 a n vss rppd l=10u w=1u b=0", "X2 n b vss rppd l=30u w=1u b=0"))
        self.assertEqual(summary["series_joints"], 0)


class Capacitors(unittest.TestCase):
    def test_floating_net_is_eliminated_exactly(self):
        # body f: 1 fF to a, 3 fF to vss; a sees 1 * 3 / 4 = 0.75 fF to vss through it
        text, summary = rx.reduce(netlist(
            "X5 a b vss rppd l=48u w=1u b=0",
            "C0 a f 1f", "C1 f vss 3f", "C2 a vss 2f", "Rfloat0 f 0 1e15"))
        self.assertEqual(summary["floating_nets"], 1)
        self.assertNotIn(" f ", text)
        self.assertNotIn("Rfloat", text)
        self.assertAlmostEqual(caps(text)[("a", "vss")], 2.75e-15)
        self.assertAlmostEqual(summary["capacitance_kept_f"] / summary["capacitance_f"], 2.75 / 6)

    def test_elimination_does_not_depend_on_line_order(self):
        lines = ["X5 a b vss rppd l=48u w=1u b=0", "C0 a f 1f", "C1 f vss 3f", "C2 b f 0.5f",
                 "C3 a vss 0.4f"]
        first, _ = rx.reduce(netlist(*lines))
        second, _ = rx.reduce(netlist(*lines[:1], *reversed(lines[1:])))
        for pair in caps(first):
            self.assertAlmostEqual(caps(first)[pair], caps(second)[pair])
        self.assertEqual(set(caps(first)), set(caps(second)))
        self.assertAlmostEqual(caps(first)[("a", "b")], 1 * 0.5 / 4.5 * 1e-15)

    def test_small_capacitors_go_and_parallel_ones_add(self):
        text, summary = rx.reduce(netlist(
            "X5 a b vss rppd l=48u w=1u b=0",
            "C0 a vss 0.05f", "C1 b vss 0.2f", "C2 vss b 0.3f"), min_cap=1e-16)
        self.assertEqual(caps(text), {("b", "vss"): 0.5e-15})
        self.assertEqual((summary["capacitors_in"], summary["capacitors_out"]), (2, 1))

    def test_tie_on_a_connected_net_fails(self):
        with self.assertRaises(rx.NetlistError):
            rx.reduce(netlist("X5 a b vss rppd l=48u w=1u b=0", "C0 a vss 1f", "Rfloat0 a 0 1e15"))


class Garbled(unittest.TestCase):
    def test_unknown_line_fails(self):
        with self.assertRaises(rx.NetlistError):
            rx.reduce(netlist("Q1 a b vss npn13G2"))

    def test_capacitor_without_value_fails(self):
        with self.assertRaises(rx.NetlistError):
            rx.reduce(netlist("C0 a vss"))

    def test_bad_number_fails(self):
        with self.assertRaises(rx.NetlistError):
            rx.reduce(netlist("X0 a g b vss sg13_hv_nmos w=ten l=2u"))

    def test_missing_ends_fails(self):
        with self.assertRaises(rx.NetlistError):
            rx.reduce(".subckt blk a b\nX0 a b b b sg13_hv_nmos w=1u l=1u\n")

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            run = subprocess.run([sys.executable, SCRIPT, os.path.join(folder, "none.spice"),
                                  os.path.join(folder, "none.spice"), os.path.join(folder, "out.spice")],
                                 capture_output=True, text=True)
        self.assertNotEqual(run.returncode, 0)
        self.assertIn("reduce_extracted", run.stderr)

    def test_written_file_states_its_source(self):
        with tempfile.TemporaryDirectory() as folder:
            source, out = os.path.join(folder, "blk.spice"), os.path.join(folder, "out.spice")
            schematic = os.path.join(folder, "sch.spice")
            with open(source, "w") as f:
                f.write(netlist("X0 a g b vss sg13_hv_nmos w=10u l=2u", "X1 a g b vss sg13_hv_nmos w=10u l=2u",
                                "C0 a vss 1f"))
            with open(schematic, "w") as f:
                f.write(Names.SCHEMATIC)
            run = subprocess.run([sys.executable, SCRIPT, source, schematic, out], capture_output=True, text=True)
            self.assertEqual(run.returncode, 0, run.stderr)
            with open(out) as f:
                first = f.readline()
        self.assertTrue(first.startswith("* Generated by layout/reduce_extracted.py"))
        self.assertIn("2 transistors", first)
        self.assertIn("merged into 1", first)
        self.assertIn("(0 not named", first)


if __name__ == "__main__":
    unittest.main()
