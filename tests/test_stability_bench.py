import importlib.util
import math
import sys
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import measure  # noqa: E402

path = ROOT / "benches" / "stability.py"
spec = importlib.util.spec_from_file_location("stability_bench", path)
stability = importlib.util.module_from_spec(spec)
spec.loader.exec_module(stability)
BenchError = stability.BenchError

CHILD = """.subckt child vdd vss a out
xdrv mid a vss vss sg13_lv_nmos w=1u l=1u
xfol vdd mid n vss sg13_lv_nmos w=1u l=1u ; follower
xsink n bias vss vss sg13_lv_nmos w=1u l=1u
xgate out n vss vss sg13_lv_nmos w=1u l=1u ; the load
xcap n vss cap_cmim w=7u l=7u
.ends child
"""

TOP = """.subckt top vdd vss a out
xone vdd vss a p child
xwire p vss cap_cmim w=7u l=7u
xtwo vdd vss p out child
.ends top
"""

TOP_ONE = """.subckt top vdd vss a out
xone vdd vss a p child
xwire p vss cap_cmim w=7u l=7u
xtwo out p vss vss sg13_lv_nmos w=1u l=1u
.ends top
"""


def injections(amplifier, source, load):
    """Probe vectors of an inverting amplifier -A with output impedance Zo driving a load Zl.

    Solved by hand for the deck's probe: vp from the load side (+) to the drive side (-), ip into the load.
    """
    drive_voltage = 1 / (1 + amplifier + source / load) - 1
    load_voltage = drive_voltage + 1
    probe_current = 1 / (1 + source / (load * (1 + amplifier)))
    return drive_voltage, load_voltage, probe_current


class CutTest(unittest.TestCase):
    def test_gates_move_to_the_load_side(self):
        text, added = stability.cut(CHILD, "child", "n", "gates")
        self.assertEqual(added, ["n", "n_load"])
        lines = text.splitlines()
        self.assertEqual(lines[0], ".subckt child_probe vdd vss a out n n_load")
        self.assertIn("xgate out n_load vss vss", text)
        self.assertIn("xfol vdd mid n vss", text)
        self.assertIn("xsink n bias vss vss", text)
        self.assertIn("xcap n vss cap_cmim", text)

    def test_named_instances_move(self):
        text, added = stability.cut(TOP, "top", "p", ("xtwo",))
        self.assertEqual(added, ["p", "p_load"])
        self.assertIn("xone vdd vss a p child", text)
        self.assertIn("xtwo vdd vss p_load out child", text)

    def test_port_node_adds_only_the_load(self):
        text, added = stability.cut(CHILD, "child", "a", "gates")
        self.assertEqual(added, ["a_load"])
        self.assertTrue(text.startswith(".subckt child_probe vdd vss a out a_load\n"))

    def test_missing_node_fails(self):
        with self.assertRaises(BenchError):
            stability.cut(CHILD, "child", "nowhere", "gates")

    def test_missing_subcircuit_fails(self):
        with self.assertRaises(BenchError):
            stability.cut(CHILD, "other", "n", "gates")

    def test_missing_instance_fails(self):
        with self.assertRaises(BenchError):
            stability.cut(TOP, "top", "p", ("xtwo", "xthree"))

    def test_node_without_drive_side_fails(self):
        with self.assertRaises(BenchError):
            stability.cut(TOP, "top", "p", ("xone", "xtwo", "xwire"))

    def test_continuation_line_fails(self):
        garbled = CHILD.replace("xcap n vss cap_cmim w=7u l=7u", "xcap n vss cap_cmim\n+ w=7u l=7u")
        with self.assertRaises(BenchError):
            stability.cut(garbled, "child", "n", "gates")


EXTRACTED = (ROOT / "tests" / "cases" / "stability" / "extracted_driver.spice").read_text()


class ExtractedCutTest(unittest.TestCase):
    def test_gates_move_and_wiring_stays(self):
        text, added = stability.cut(EXTRACTED, "core", "e1", "gates")
        self.assertEqual(added, ["e1", "e1_load"])
        lines = text.splitlines()
        self.assertEqual(lines[0], ".subckt core_probe vdd vss vbnl d1 s1 e1 e1_load")
        self.assertTrue(lines[4].startswith("X3 s1 e1_load sa1 vss sg13_lv_nmos"))
        self.assertTrue(lines[5].startswith("X4 sa1 e1_load vss vss sg13_lv_nmos"))
        for kept in ("X0 vdd d1 e1 vss", "X1 e1 vbnl vss vss", "X2 vss vbnl e1 vss", "Cw0 d1 e1 2.63128e-15",
                     "Cw1 e1 sa1 3.39015e-15", "Cw2 e1 vss 1.49429e-14"):
            self.assertIn(kept, text)
        self.assertEqual(text.count("e1_load"), 3)

    def test_garbled_capacitor_on_the_node_fails(self):
        for bad in ("Cw2 e1 vss", "Cw2 e1 vss 1.5e-14 m=2", "Cw2 e1 vss {cwire}", "Cw2 e1 vss 1.5x",
                    "Cw2 e1 e1 1.5e-14"):
            with self.subTest(bad=bad), self.assertRaises(BenchError):
                stability.cut(EXTRACTED.replace("Cw2 e1 vss 1.49429e-14", bad), "core", "e1", "gates")

    def test_other_element_on_the_node_fails(self):
        for bad in ("Rw2 e1 vss 12", "Mw2 s1 e1 vss vss nmos", "Dw2 vss e1 dnw"):
            with self.subTest(bad=bad), self.assertRaises(BenchError):
                stability.cut(EXTRACTED.replace("Cw2 e1 vss 1.49429e-14", bad), "core", "e1", "gates")

    def test_capacitors_only_give_no_drive_side(self):
        driverless = "\n".join(line for line in EXTRACTED.splitlines() if not line.startswith(("X0", "X1", "X2")))
        with self.assertRaises(BenchError):
            stability.cut(driverless + "\n", "core", "e1", "gates")

    def test_extraction_without_net_names_fails(self):
        unnamed = EXTRACTED.replace(" e1 ", " net_230_68_126_39 ")
        with self.assertRaisesRegex(BenchError, "no node e1"):
            stability.cut(unnamed, "core", "e1", "gates")

    def test_dummy_cut_opens_both_followers(self):
        text, added = stability.cut((ROOT / "circuits" / "gatlog_compressor.spice").read_text(),
                                    "gatlog_compressor", *stability.CUTS["dummy"][1:])
        moved = [line.split()[0] for line in text.splitlines() if "vdumh_load" in line.split(";")[0]]
        self.assertEqual(sorted(moved[1:]), ["xfa", "xfb"])
        self.assertIn("xcf vdumh vdg cap_cmim", text)

class ProbeNetlistTest(unittest.TestCase):
    def test_child_and_top_cuts_reach_the_top_ports(self):
        cuts = {"inner": ("child", "n", "gates"), "outer": ("top", "p", ("xtwo",))}
        text, ports, nets = stability.probe_netlist(CHILD, TOP_ONE, cuts, top="top")
        self.assertEqual(ports, ["vdd", "vss", "a", "out"])
        self.assertIn("xone vdd vss a p inner_drive inner_load child_probe", text)
        self.assertIn("xtwo out p_load vss vss", text)
        header = [line for line in text.splitlines() if line.startswith(".subckt top_probe")][0]
        self.assertEqual(header.split()[2:], ["vdd", "vss", "a", "out", "p", "p_load",
                                              "inner_drive", "inner_load"])
        self.assertEqual(nets, ["outer_drive", "outer_load", "inner_drive", "inner_load"])

    def test_two_instances_of_a_cut_child_fail(self):
        with self.assertRaises(BenchError):
            stability.probe_netlist(CHILD, TOP, {"inner": ("child", "n", "gates")}, top="top")

    def test_missing_child_fails(self):
        with self.assertRaises(BenchError):
            stability.probe_netlist("", TOP, {"inner": ("child", "n", "gates")}, top="top")


class LoopGainTest(unittest.TestCase):
    def test_known_loop_gain(self):
        frequency = np.logspace(0, 6, 61)
        s = 2j * math.pi * frequency
        amplifier = 100 / (1 + s / (2 * math.pi * 1e3))
        source, load = 1e3 + 0 * s, 1 / (s * 1e-9) + 2e3
        gain = stability.loop_gain(*injections(amplifier, source, load))
        np.testing.assert_allclose(gain, amplifier * load / (source + load), rtol=1e-9)

    def test_known_margin(self):
        # T = wu / (s (1 + s/p)) with wu = p crosses unity at 0.786 p: 51.83 degrees; with wu = 2p, 38.67
        frequency = np.logspace(2, 7, 2001)
        s = 2j * math.pi * frequency
        pole = 2 * math.pi * 1e5
        for factor, expected in ((1, 51.83), (2, 38.67)):
            amplifier = factor * pole / (s * (1 + s / pole))
            columns = {}
            for name, vector in zip(("loop_vd", "loop_vl", "loop_ip"), injections(amplifier, 1e-3 + 0 * s, 1e9 + 0 * s)):
                columns[name] = vector
            table = measure.Table("synthetic", "frequency", frequency, columns)
            self.assertAlmostEqual(stability.margins(table, ["loop"])["loop"], expected, delta=0.1)

    def test_inverted_sign_fails(self):
        frequency = np.logspace(2, 7, 201)
        s = 2j * math.pi * frequency
        amplifier = -1e5 / s
        columns = dict(zip(("loop_vd", "loop_vl", "loop_ip"), injections(amplifier, 1e-3 + 0 * s, 1e9 + 0 * s)))
        table = measure.Table("synthetic", "frequency", frequency, columns)
        with self.assertRaises(measure.MeasureError):
            stability.margins(table, ["loop"])

    def test_missing_column_fails(self):
        frequency = np.logspace(2, 7, 11)
        columns = {"loop_vd": frequency * 1j, "loop_vl": frequency * 1j}
        table = measure.Table("synthetic", "frequency", frequency, columns)
        with self.assertRaises(measure.MeasureError):
            stability.margins(table, ["loop"])

    def test_unequal_lengths_fail(self):
        with self.assertRaises(BenchError):
            stability.loop_gain([1j, 2j], [1j], [0.5j, 0.5j])


class LeastTest(unittest.TestCase):
    def test_least_in_both_orders(self):
        figures = {("compressor", "low"): 92.0, ("compressor", "high"): 48.0, ("dummy", "low"): 61.0}
        for order in (list(figures.items()), list(reversed(figures.items()))):
            per_loop, overall = stability.least(dict(order))
            self.assertEqual(per_loop, {"compressor": 48.0, "dummy": 61.0})
            self.assertEqual(overall, 48.0)

    def test_nothing_measured_fails(self):
        with self.assertRaises(BenchError):
            stability.least({})


class NodesetTest(unittest.TestCase):
    def test_nodes_kept_and_currents_dropped(self):
        text = "in = 4.3678e-01\nvdd#branch = -1.2e-06\nxdut.xbias.vbn = 2.5e-01\ncompressor = 7.0e-08\n"
        self.assertEqual(stability.nodesets(text),
                         ".nodeset v(in)=4.3678e-01\n.nodeset v(xdut.xbias.vbn)=2.5e-01\n")

    def test_garbled_line_fails(self):
        with self.assertRaises(BenchError):
            stability.nodesets("in = 4.3e-01\nno value here\n")

    def test_not_a_number_fails(self):
        for bad in ("in = nan\n", "in = -nan\n", "in = high\n"):
            with self.assertRaises(BenchError):
                stability.nodesets(bad)

    def test_empty_fails(self):
        with self.assertRaises(BenchError):
            stability.nodesets("vdd#branch = 1e-6\n")


class StartTest(unittest.TestCase):
    GUESS = (".nodeset v(in)=4.1e-01\n.nodeset v(xdut.ramp)=6.3e-01\n.nodeset v(ramp_reset)=1.2e+00\n"
             ".nodeset v(xdut.vlg)=1.37e-01\n")

    def test_guess_comes_first(self):
        tries = stability.starts("free", self.GUESS)
        self.assertEqual(tries[0], ".nodeset v(xdut.ramp)={vdd}\n.nodeset v(in)=4.1e-01\n"
                                   ".nodeset v(ramp_reset)={vdd*0}\n.nodeset v(xdut.vlg)=1.37e-01\n")
        self.assertEqual(tries[1], ".nodeset v(xdut.ramp)={vdd}\n")

    def test_guess_keeps_every_other_node(self):
        self.assertEqual(stability.starts("high", self.GUESS),
                         [".nodeset v(in)=4.1e-01\n.nodeset v(xdut.ramp)=6.3e-01\n"
                          ".nodeset v(ramp_reset)={vdd*1}\n.nodeset v(xdut.vlg)=1.37e-01\n", ""])

    def test_first_point_starts_from_nothing(self):
        self.assertEqual(stability.starts("low", ""), [""])

    def test_crep_tries_its_own_start_first(self):
        self.assertEqual(stability.starts("crep", self.GUESS),
                         ["", ".nodeset v(in)=4.1e-01\n.nodeset v(xdut.ramp)=6.3e-01\n"
                              ".nodeset v(ramp_reset)={vdd*1}\n.nodeset v(xdut.vlg)=1.37e-01\n"])

class StateNodesetsTest(unittest.TestCase):
    def test_known_lines(self):
        self.assertEqual(stability.state_nodesets({"xdut.v1": 0.5, "in": 0.55}),
                         ".nodeset v(xdut.v1)=0.5\n.nodeset v(in)=0.55\n")

    def test_empty_state_fails(self):
        with self.assertRaises(BenchError):
            stability.state_nodesets({})


class SettleDeckTest(unittest.TestCase):
    def setUp(self):
        self.saved = stability.trim.settle_deck

    def tearDown(self):
        stability.trim.settle_deck = self.saved

    def test_input_dc_of_the_point(self):
        stability.trim.settle_deck = lambda *args, **kwargs: "iin 0 in dc 0\nrin in 0 1g\n"
        self.assertEqual(stability.settle_deck("low", 27, []), "iin 0 in dc {-0.95u*ibias_scale}\nrin in 0 1g\n")
        self.assertEqual(stability.settle_deck("high", 27, []), "iin 0 in dc {1.0u*ibias_scale}\nrin in 0 1g\n")

    def test_missing_input_source_fails(self):
        stability.trim.settle_deck = lambda *args, **kwargs: "rin in 0 1g\n"
        with self.assertRaises(BenchError):
            stability.settle_deck("low", 27, [])


class BiasCheckTest(unittest.TestCase):
    def test_within_passes(self):
        stability.bias_check("high", "bias_bp = 1.05e-6\nbias_lp = 2.1e-6\ncompressor = 2.0e-6\n", 1.0)
        stability.bias_check("low", "bias_bp = 1.05e-6\nbias_lp = 1.5e-7\ncompressor = 8.6e-8\n", 1.0)

    def test_low_pass_held_to_the_compressor_current(self):
        for lp, compressor in ((2.5e-7, 1e-7), (1e-7, 2.5e-7)):
            with self.assertRaises(BenchError):
                stability.bias_check("low", f"bias_bp = 1e-6\nbias_lp = {lp}\ncompressor = {compressor}\n", 1.0)

    def test_latched_output_fails_in_both_orders(self):
        for bp, lp in ((1.0e-6, 7e-11), (7e-11, 2.0e-6)):
            with self.assertRaises(BenchError):
                stability.bias_check("high", f"bias_bp = {bp}\nbias_lp = {lp}\ncompressor = 2e-6\n", 1.0)

    def test_missing_value_fails(self):
        for log in ("bias_bp = 1e-6\n", "bias_bp = 1e-6\nbias_lp = 2e-6\n"):
            with self.assertRaises(BenchError):
                stability.bias_check("high", log, 1.0)


if __name__ == "__main__":
    unittest.main()
