import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import optable  # noqa: E402

NETLIST = """* two levels and a continuation line
.subckt cell vdd vss a b
xsw a g b vss sg13_lv_nmos w=0.5u l=0.5u ; switch
xinv g en vdd vdd sg13_lv_pmos
+ w=1u l=1u
xload b b vss vss sg13_lv_nmos w=1u l=1u $ diode
xcap a vss cap_cmim w=7u l=7u
.ends cell
.subckt top vdd vss in out
xone vdd vss in mid cell
xtwo vdd vss mid out cell
.ends top
"""


def device(path, kind="n", drain="d", gate="g", source="s"):
    return optable.Device(path, kind, drain, gate, source, "0", f"sg13_lv_{'nmos' if kind == 'n' else 'pmos'}")


class Flatten(unittest.TestCase):
    def setUp(self):
        self.devices = optable.flatten(optable.read_subcircuits(NETLIST), "xdut", ["vdd", "0", "in", "out"], "top")

    def test_nodes_named_as_ngspice_names_them(self):
        by_path = {item.path: item for item in self.devices}
        self.assertEqual(len(self.devices), 6)
        switch = by_path["xdut.xone.xsw"]
        self.assertEqual((switch.drain, switch.gate, switch.source, switch.bulk), ("in", "xdut.xone.g", "xdut.mid", "0"))
        inverter = by_path["xdut.xtwo.xinv"]
        self.assertEqual((inverter.kind, inverter.gate, inverter.source), ("p", "xdut.xtwo.en", "vdd"))
        self.assertEqual(by_path["xdut.xtwo.xload"].drain, "out")

    def test_probe_names_the_kit_device(self):
        self.assertEqual(device("xdut.xm", "p").probe("ige"), "@n.xdut.xm.nsg13_lv_pmos[ige]")
        self.assertEqual(device("xdut.xm").probe("ids"), "@n.xdut.xm.nsg13_lv_nmos[ids]")

    def test_thick_oxide_device_keeps_its_model(self):
        netlist = NETLIST.replace("xload b b vss vss sg13_lv_nmos", "xload b b vss vss sg13_hv_nmos")
        devices = {item.path: item for item in optable.flatten(optable.read_subcircuits(netlist), "xdut",
                                                                 ["vdd", "0", "in", "out"], "top")}
        self.assertEqual(devices["xdut.xtwo.xload"].probe("ids"), "@n.xdut.xtwo.xload.nsg13_hv_nmos[ids]")
        self.assertEqual(devices["xdut.xone.xsw"].probe("ids"), "@n.xdut.xone.xsw.nsg13_lv_nmos[ids]")

    def test_wrong_port_count_fails(self):
        with self.assertRaises(optable.TableError):
            optable.flatten(optable.read_subcircuits(NETLIST), "xdut", ["vdd", "0", "in"], "top")

    def test_missing_subcircuit_fails(self):
        with self.assertRaises(optable.TableError):
            optable.flatten(optable.read_subcircuits(NETLIST.replace(".subckt cell", ".subckt other")),
                            "xdut", ["vdd", "0", "in", "out"], "top")

    def test_unclosed_subcircuit_fails(self):
        with self.assertRaises(optable.TableError):
            optable.read_subcircuits(NETLIST.replace(".ends top", ""))

    def test_leading_continuation_fails(self):
        with self.assertRaises(optable.TableError):
            optable.read_subcircuits("+ w=1u\n" + NETLIST)


class DrainVoltages(unittest.TestCase):
    def test_known_answer(self):
        devices = [device("xdut.xm", drain="d", source="s")]
        table = optable.drain_voltages(devices, {"pair": ("d", "g", "s")}, {"d": 0.45, "s": 0.3})
        self.assertAlmostEqual(table["pair"], 0.15)

    def test_ground_source(self):
        devices = [device("xdut.xm", drain="d", source="0")]
        self.assertAlmostEqual(optable.drain_voltages(devices, {"m": ("d", "g", "0")}, {"d": 0.2})["m"], 0.2)

    def test_missing_voltage_fails(self):
        with self.assertRaises(optable.TableError):
            optable.drain_voltages([device("xdut.xm")], {"m": ("d", "g", "s")}, {"d": 0.45})

    def test_missing_device_fails(self):
        with self.assertRaises(optable.TableError):
            optable.drain_voltages([device("xdut.xm")], {"m": ("d", "other", "s")}, {"d": 0.45, "s": 0.3})

    def test_pmos_is_refused(self):
        with self.assertRaises(optable.TableError):
            optable.drain_voltages([device("xdut.xm", "p")], {"m": ("d", "g", "s")}, {"d": 0.45, "s": 0.3})

    def test_split_fingers_are_all_found(self):
        devices = [device("xdut.x0"), device("xdut.x1", drain="s", source="d"), device("xdut.x2", drain="e")]
        self.assertEqual([item.path for item in optable.matching(devices, ("d", "g", "s"))], ["xdut.x0", "xdut.x1"])

    def test_swapped_finger_keeps_the_sign(self):
        devices = [device("xdut.x1", drain="s", source="d")]
        table = optable.drain_voltages(devices, {"m": ("d", "g", "s")}, {"d": 0.45, "s": 0.3})
        self.assertAlmostEqual(table["m"], 0.15)


class Leakage(unittest.TestCase):
    def values(self, path, kind="n", **currents):
        probe = device(path, kind)
        quantities = {"ige": 0.0, "ide": 0.0, "ise": 0.0, "ids": 0.0, "idedge": 0.0}
        quantities.update(currents)
        return {probe.probe(name): value for name, value in quantities.items()}

    def test_known_answer(self):
        # a gate on the node, an on device that carries 2 nA plus 3 pA of junction current, and an off switch
        devices = [device("x.gate", gate="node", drain="a", source="b"),
                   device("x.on", drain="node", gate="bias", source="c"),
                   device("x.off", drain="node", gate="low", source="e")]
        voltages = {"node": 0.5, "a": 1.2, "b": 0.3, "bias": 0.8, "c": 0.2, "low": 0.0, "e": 0.3}
        values = {}
        values.update(self.values("x.gate", ige=4e-12))
        values.update(self.values("x.on", ide=2.003e-9, ids=2e-9))
        values.update(self.values("x.off", ide=-7e-12, ids=-6.5e-12))
        total, parts = optable.node_leakage(devices, "node", values, voltages, 1.2)
        self.assertAlmostEqual(total, 14e-12, delta=1e-15)
        self.assertAlmostEqual(parts["x.gate.gate"], 4e-12, delta=1e-15)
        self.assertAlmostEqual(parts["x.on.drain"], 3e-12, delta=1e-15)
        self.assertAlmostEqual(parts["x.off.drain"], 7e-12, delta=1e-15)

    def test_source_side_and_edge_current(self):
        # current into a source terminal is minus the channel current; the edge transistors are channel too
        devices = [device("x.m", drain="top", gate="bias", source="node")]
        voltages = {"top": 1.0, "bias": 0.7, "node": 0.4}
        values = self.values("x.m", ise=-2.0e-9 - 5e-12, ids=1.5e-9, idedge=0.5e-9)
        total, _ = optable.node_leakage(devices, "node", values, voltages, 1.2)
        self.assertAlmostEqual(total, 5e-12, delta=1e-15)

    def test_pmos_switch_off_at_supply(self):
        devices = [device("x.p", "p", drain="node", gate="high", source="f")]
        voltages = {"node": 0.4, "high": 1.2, "f": 0.3}
        values = self.values("x.p", "p", ide=2e-12, ids=1.5e-12)
        total, _ = optable.node_leakage(devices, "node", values, voltages, 1.2)
        self.assertAlmostEqual(total, 2e-12, delta=1e-16)

    def test_weak_inversion_diode_is_not_a_switch(self):
        # a diode at 36 mV carries its channel current; only the rest is leakage
        diode = device("x.d", drain="node", gate="node", source="0")
        self.assertFalse(optable.is_off(diode, {"node": 0.036}, 1.3))
        self.assertTrue(optable.is_off(device("x.s", gate="low"), {"low": 0.0}, 1.3))

    def test_untouched_node_fails(self):
        with self.assertRaises(optable.TableError):
            optable.node_leakage([device("x.m")], "other", {}, {"d": 1, "g": 1, "s": 0}, 1.2)

    def test_missing_value_fails(self):
        devices = [device("x.m", gate="node")]
        with self.assertRaises(optable.TableError):
            optable.node_leakage(devices, "node", {}, {"d": 1.0, "node": 0.5, "s": 0.2}, 1.2)


class Choice(unittest.TestCase):
    def test_worst_in_both_orders(self):
        self.assertEqual(optable.worst({"a": 3.0, "b": 7.0}), ("b", 7.0))
        self.assertEqual(optable.worst({"b": 7.0, "a": 3.0}), ("b", 7.0))

    def test_worst_of_nothing_fails(self):
        with self.assertRaises(optable.TableError):
            optable.worst({})

    def test_share(self):
        self.assertAlmostEqual(optable.share(300e-12, 30e-9), 1.0)
        with self.assertRaises(optable.TableError):
            optable.share(1e-12, 0.0)


if __name__ == "__main__":
    unittest.main()
