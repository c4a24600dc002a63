"""Tests of scripts/noise_split.py on hand-written spectra in tests/cases/noise_split, on what ngspice writes for
parallel.sp there, and on garbled input."""

import math
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import noise_split  # noqa: E402
import optable  # noqa: E402
from ngrun import ngspice  # noqa: E402

CASES = ROOT / "tests" / "cases" / "noise_split"
BOLTZMANN = 1.380649e-23
KELVIN = 300.15


class BandPowerTest(unittest.TestCase):
    def test_flat_density(self):
        frequency = np.logspace(1, 5, 401)
        power = noise_split.band_power(frequency, np.full(frequency.size, 1e-9))
        self.assertAlmostEqual(power / (1e-18 * 9900), 1.0, delta=1e-9)

    def test_flicker_density(self):
        # density squared k/f integrates to k ln(100) over the band
        frequency = np.logspace(1, 5, 4001)
        power = noise_split.band_power(frequency, np.sqrt(1e-16 / frequency))
        self.assertAlmostEqual(power / (1e-16 * math.log(100)), 1.0, delta=1e-3)

    def test_band_outside_the_sweep_fails(self):
        frequency = np.logspace(2.5, 5, 11)
        with self.assertRaises(noise_split.SplitError):
            noise_split.band_power(frequency, np.ones(frequency.size))

    def test_falling_frequency_fails(self):
        frequency = np.array([10.0, 1e3, 500.0, 1e5])
        with self.assertRaises(noise_split.SplitError):
            noise_split.band_power(frequency, np.ones(4))


class RawTest(unittest.TestCase):
    def test_devices_and_their_shares(self):
        names, matrix = noise_split.read_raw(CASES / "three_points_raw.txt")
        powers, total = noise_split.device_powers(names, matrix)
        self.assertEqual(sorted(powers), ["n.xdut.xa.nsg13_lv_nmos", "rb"])
        self.assertAlmostEqual(total / (25e-18 * 9900), 1.0, delta=1e-9)
        self.assertAlmostEqual(powers["n.xdut.xa.nsg13_lv_nmos"] / total, 0.36, delta=1e-9)
        self.assertAlmostEqual(powers["rb"] / total, 0.64, delta=1e-9)

    def test_garbled_files_fail(self):
        for name in ("word_raw.txt", "short_raw.txt", "complex_raw.txt", "missing_raw.txt"):
            with self.subTest(name=name), self.assertRaises(noise_split.SplitError):
                noise_split.read_raw(CASES / name)

    def test_device_missing_from_the_sum_fails(self):
        names, matrix = noise_split.read_raw(CASES / "three_points_raw.txt")
        kept = [index for index, name in enumerate(names) if name != "onoise_rb"]
        with self.assertRaises(noise_split.SplitError):
            noise_split.device_powers([names[index] for index in kept], matrix[:, kept])


class NgspiceTest(unittest.TestCase):
    def test_parallel_resistors(self):
        # 1k and 3k in parallel on 1 nF: the node sees 4kT*750 Ohm below 212 kHz, and each resistor's
        # share is its conductance over the sum, 0.75 and 0.25
        with tempfile.TemporaryDirectory() as folder:
            deck = noise_split.split_deck((CASES / "parallel.sp").read_text())
            ngspice(deck, "split", Path(folder))
            names, matrix = noise_split.read_raw(Path(folder) / "split.raw")
        powers, total = noise_split.device_powers(names, matrix)
        resistance, corner = 750.0, 1 / (2 * math.pi * 750.0 * 1e-9)
        expected = 4 * BOLTZMANN * KELVIN * resistance * corner * (math.atan(1e4 / corner) - math.atan(1e2 / corner))
        self.assertAlmostEqual(total / expected, 1.0, delta=0.01)
        table = noise_split.group(powers, {}, [("first", r"^r1 $"), ("second", r"^r2 $"), ("source", r"^rin $")])
        self.assertAlmostEqual(table["first"] / total, 0.75, delta=0.002)
        self.assertAlmostEqual(table["second"] / total, 0.25, delta=0.002)


class DeckTest(unittest.TestCase):
    def test_summary_and_raw_file_added(self):
        text = noise_split.split_deck("x\n.control\nnoise v(o) vin dec 10 50 20k\nprint all\n.endc\n")
        self.assertIn("noise v(o) vin dec 10 50 20k 1\nsetplot noise1\nset filetype=ascii\nwrite split.raw\n"
                      "print all\n", text)

    def test_no_or_two_noise_lines_fail(self):
        for text in ("x\nop\n", "noise v(o) vin dec 10 50 20k\nnoise v(o) vin dec 10 50 20k\n",
                     "noise v(o) vin dec 10 50 20k 5\n"):
            with self.subTest(text=text), self.assertRaises(noise_split.SplitError):
                noise_split.split_deck(text)


NETLIST = """.subckt copy d g s
xa a1 g s s sg13_lv_pmos w=3u l=10u
xb d g a1 s sg13_lv_pmos w=3u l=10u
.ends copy
.subckt core vdd out pm
x1 net_4_2 pm vdd vdd sg13_lv_pmos w=3u l=10u
x2 out pm net_4_2 vdd sg13_lv_pmos w=3u l=10u
x3 pm pm vdd vdd sg13_lv_pmos w=3u l=10u
xc pc1 pm vdd copy
.ends core
"""


class GroupTest(unittest.TestCase):
    def setUp(self):
        devices = optable.flatten(optable.read_subcircuits(NETLIST), "xdut", ["vdd", "out", "xdut.pm"], "core")
        self.texts = noise_split.signatures(devices, block="xdut.")

    def test_chain_named_by_its_ends(self):
        self.assertEqual(self.texts["xdut.x1"], "xdut.x1 d=net_4_2 g=pm s=vdd ends=out,vdd")
        self.assertEqual(self.texts["xdut.x2"], "xdut.x2 d=out g=pm s=net_4_2 ends=out,vdd")
        self.assertEqual(self.texts["xdut.x3"], "xdut.x3 d=pm g=pm s=vdd ends=pm,vdd")
        self.assertEqual(self.texts["xdut.xc.xa"], "xdut.xc.xa d=xc.a1 g=pm s=vdd ends=vdd,xc.a1")

    def test_devices_summed_by_group(self):
        powers = {"n.xdut.x1.nsg13_lv_pmos": 1.0, "n.xdut.x2.nsg13_lv_pmos": 2.0, "n.xdut.x3.nsg13_lv_pmos": 4.0}
        table = noise_split.group(powers, self.texts, [("output", r"ends=out,"), ("diode", r"ends=pm,")])
        self.assertEqual(table, {"output": 3.0, "diode": 4.0})

    def test_device_without_a_group_fails(self):
        with self.assertRaises(noise_split.SplitError):
            noise_split.group({"n.xdut.x3.nsg13_lv_pmos": 1.0}, self.texts, [("output", r"ends=out,")])

    def test_instance_names(self):
        self.assertEqual(noise_split.instance("n.xdut.xcore.x3.nsg13_lv_nmos"), "xdut.xcore.x3")
        self.assertEqual(noise_split.instance("r.xdut.xbias.xcb.r1"), "xdut.xbias.xcb")
        self.assertEqual(noise_split.instance("rib"), "rib")
        with self.assertRaises(noise_split.SplitError):
            noise_split.instance("n.xdut.x3.")


if __name__ == "__main__":
    unittest.main()
