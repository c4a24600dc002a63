import math
import sys
import tomllib
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import mismatch_share  # noqa: E402

CASES = ROOT / "tests" / "cases" / "mismatch"
LEAF = (CASES / "leaf.spice").read_text()


def line_of(text, start):
    return next(line for line in text.splitlines() if line.startswith(start))


class Rewrite(unittest.TestCase):
    def test_group_line_keeps_its_mismatch(self):
        text, kept, switched = mismatch_share.rewrite(LEAF, "leaf", ["leaf/xpair"])
        self.assertEqual(line_of(text, "xpair"), "xpair a g s vss sg13_lv_nmos w=4u l=4u ; pair device")
        self.assertEqual((kept, switched), (1, 4))

    def test_other_devices_get_the_switch_before_their_comment(self):
        text, _, _ = mismatch_share.rewrite(LEAF, "leaf", ["leaf/xpair"])
        self.assertEqual(line_of(text, "xcap"), "xcap a vss cap_cmim w=7u l=7u mm_ok=0")
        self.assertEqual(line_of(text, "xa "), "xa out in vdd vdd sg13_lv_pmos w=3u l=10u mm_ok=0")
        self.assertEqual(text.count("mm_ok=0"), 3)

    def test_continued_line_gets_the_switch_on_its_last_line(self):
        text, _, _ = mismatch_share.rewrite(LEAF, "leaf", ["leaf/xpair"])
        self.assertEqual(line_of(text, "xload"), "xload b g vdd vdd sg13_lv_pmos")
        self.assertEqual(line_of(text, "+"), "+ w=3u l=8u mm_ok=0 $ continued")

    def test_group_by_instance_path_inside_a_subcircuit(self):
        text, kept, switched = mismatch_share.rewrite(LEAF, "leaf", ["leaf/xf*/*"])
        self.assertEqual(line_of(text, "xa "), "xa out in vdd vdd sg13_lv_pmos w=3u l=10u")
        self.assertEqual((kept, switched), (2, 3))

    def test_every_device_kept_leaves_the_text(self):
        text, kept, switched = mismatch_share.rewrite(LEAF, "leaf", ["*"])
        self.assertEqual(text, LEAF)
        self.assertEqual((kept, switched), (5, 0))

    def test_no_device_kept(self):
        text, kept, switched = mismatch_share.rewrite(LEAF, "leaf", [])
        self.assertEqual((kept, switched), (0, 5))
        self.assertEqual(text.count("mm_ok=0"), 4)

    def test_one_subcircuit_split_between_groups_fails(self):
        with self.assertRaises(mismatch_share.NetlistError):
            mismatch_share.rewrite(LEAF, "leaf", ["leaf/xf1/*"])

    def test_empty_netlist_fails(self):
        for text in ("", "* only a title\n"):
            with self.assertRaises(mismatch_share.NetlistError):
                mismatch_share.rewrite(text, "leaf", [])

    def test_garbled_netlists_fail(self):
        garbled = [
            LEAF.replace(".ends leaf\n", ""),
            "+ w=1u\n" + LEAF,
            LEAF.replace("xcap a vss cap_cmim w=7u l=7u", "xcap"),
            LEAF.replace("xcap a vss cap_cmim w=7u l=7u", "xcap a vss nosuchcell"),
            LEAF.replace("w=4u l=4u ;", "w=4u l=4u mm_ok=1 ;"),
            LEAF.replace(".subckt leaf", ".subckt other"),
            "m1 d g s b sg13_lv_nmos\n" + LEAF,
        ]
        for text in garbled:
            with self.subTest(text=text.splitlines()[0]), self.assertRaises(mismatch_share.NetlistError):
                mismatch_share.rewrite(text, "leaf", ["leaf/xpair"])

    def test_core_groups_cover_their_devices(self):
        core = (ROOT / "circuits" / "gatlog_core.spice").read_text()
        lines, subcircuits = mismatch_share.parse(core)
        found = mismatch_share.device_paths("gatlog_core", subcircuits)
        every = {path for shared in found.values() for path in shared}
        for group in ("pairs", "followers", "mirrors", "constant", "drivers"):
            with self.subTest(group=group):
                self.assertTrue(any(mismatch_share.in_group(path, mismatch_share.GROUPS[group]) for path in every))


class Sigma(unittest.TestCase):
    def test_known_answer(self):
        self.assertAlmostEqual(mismatch_share.sigma_pct([99.0, 101.0]), 100 * math.sqrt(2) / 100, places=9)
        self.assertAlmostEqual(mismatch_share.sigma_pct([101.0, 99.0]), math.sqrt(2), places=9)
        self.assertAlmostEqual(mismatch_share.sigma_pct([2.0, 4.0, 4.0, 4.0, 5.0, 5.0, 7.0, 9.0]),
                               100 * math.sqrt(32 / 7) / 5, places=9)

    def test_fewer_than_two_samples_fail(self):
        for values in ([], [1000.0]):
            with self.assertRaises(mismatch_share.RunError):
                mismatch_share.sigma_pct(values)

    def test_bad_values_fail(self):
        for values in ([1000.0, float("nan")], [1.0, -1.0]):
            with self.assertRaises(mismatch_share.RunError):
                mismatch_share.sigma_pct(values)

    def test_bias_range_in_both_orders(self):
        base = {"f0_hz": 1000.0, "f0_bp_hz": 1000.0, "f0_lp_hz": 960.0}
        low = dict(base, bias_bp_ua=0.9, bias_lp_ua=1.2)
        high = dict(base, bias_bp_ua=1.1, bias_lp_ua=0.8)
        for samples in ({1: low, 2: high}, {1: high, 2: low}):
            ranges = mismatch_share.statistics(samples)["bias_range_pct"]
            self.assertAlmostEqual(ranges["bias_bp_ua"][0], -10)
            self.assertAlmostEqual(ranges["bias_bp_ua"][1], 10)
            self.assertAlmostEqual(ranges["bias_lp_ua"][0], -20)
            self.assertAlmostEqual(ranges["bias_lp_ua"][1], 20)


    def test_rejected_sample_counts_for_the_biases_only(self):
        full = {"f0_hz": 990.0, "f0_bp_hz": 990.0, "f0_lp_hz": 950.0, "bias_bp_ua": 1.0, "bias_lp_ua": 1.0}
        other = {"f0_hz": 1010.0, "f0_bp_hz": 1010.0, "f0_lp_hz": 970.0, "bias_bp_ua": 1.0, "bias_lp_ua": 1.0}
        rejected = {"bias_bp_ua": 1.3, "bias_lp_ua": 1.0}
        result = mismatch_share.statistics({1: full, 2: other, 3: rejected})
        self.assertEqual(result["count"]["f0_hz"], 2)
        self.assertEqual(result["count"]["bias_bp_ua"], 3)
        self.assertAlmostEqual(result["sigma_pct"]["f0_hz"], 100 * math.sqrt(200) / 1000, places=9)
        self.assertAlmostEqual(result["bias_range_pct"]["bias_bp_ua"][1], 30)


class Figures(unittest.TestCase):
    def test_sample_logs(self):
        figures = mismatch_share.read_figures((CASES / "sample.txt").read_text(), (CASES / "post.txt").read_text())
        self.assertEqual(figures, {"bias_bp_ua": 1.07499, "bias_lp_ua": 0.979337, "f0_hz": 1142.95,
                                   "f0_bp_hz": 1142.95, "f0_lp_hz": 1098.33})

    def test_garbled_logs_fail(self):
        post = (CASES / "post.txt").read_text()
        for texts in ([post, post], [post.replace("1142.95", "x", 1)]):
            with self.assertRaises(mismatch_share.RunError):
                mismatch_share.read_figures(*texts)

    def test_nodeset_from_operating_point(self):
        lines = mismatch_share.nodesets((CASES / "nodes.txt").read_text()).splitlines()
        self.assertEqual(lines, [".nodeset v(bp)=6.0000000000e-01", ".nodeset v(xdut.xcore.v1)=4.1250000000e-01"])
        with self.assertRaises(mismatch_share.RunError):
            mismatch_share.nodesets("")
        with self.assertRaises(mismatch_share.RunError):
            mismatch_share.nodesets("xdut.v1 = nan-ish\n")


class Configuration(unittest.TestCase):
    def setUp(self):
        self.product = (ROOT / "signoff" / "gatlog.toml").read_text()
        self.limits = (ROOT / "signoff" / "gatlog.limits.toml").read_text()

    def test_points_at_the_group_folder(self):
        text = mismatch_share.private_config(self.product, self.limits, "build/mismatch/pairs",
                                             "build/mismatch/open_loop.sp", 50)
        config = tomllib.loads(text)
        self.assertEqual(config["library"]["schematic"], "build/mismatch/pairs/{cell}.spice")
        bench = next(item for item in config["bench"] if item["name"] == "open_loop")
        self.assertEqual(bench["deck"], "build/mismatch/open_loop.sp")
        self.assertEqual(set(bench), {"name", "deck", "post"})
        self.assertIn("scripts/measure.py ac open_loop.txt", bench["post"])
        self.assertNotIn("include", config)
        sampled = [row for row in config["spec"] if row.get("samples") == 50]
        self.assertEqual(len(sampled), len(mismatch_share.FIGURES))
        self.assertIn("tt", [corner["name"] for corner in config["corner"]])

    def test_missing_open_loop_bench_fails(self):
        with self.assertRaises(mismatch_share.NetlistError):
            mismatch_share.private_config(self.product.replace('name = "open_loop"', 'name = "other"'),
                                          self.limits, "f", "d", 50)

    def test_missing_schematic_fails(self):
        with self.assertRaises(mismatch_share.NetlistError):
            mismatch_share.private_config(self.product.replace("schematic", "netlist"), self.limits, "f", "d", 50)

    def test_study_deck(self):
        bench = (ROOT / "benches" / "mismatch_ac.sp").read_text()
        deck = mismatch_share.study_deck(bench, "build/mismatch/nodeset.inc")
        self.assertIn("optran 0 1 1 20u 10m 0\nop\nprint all > nodes.txt\n", deck)
        self.assertIn("if worst gt 0.5*expected", deck)
        self.assertNotIn("0.1*expected", deck)
        self.assertIn('.include "$ROOT/build/mismatch/nodeset.inc"', deck)
        for older in ("optran 0 1 1", "optran 1 1 1"):
            deck = mismatch_share.study_deck(bench.replace("optran 0 1 1", older).replace("optran 1 1 1", older))
            self.assertEqual(deck.count("optran 0 1 1 20u 10m 0\nop\nprint all"), 1)
        with self.assertRaises(mismatch_share.NetlistError):
            mismatch_share.study_deck(bench.replace("10m 0", "5m 0"))
        with self.assertRaises(mismatch_share.NetlistError):
            mismatch_share.study_deck(bench.replace("0.1*expected", "0.2*expected"))


if __name__ == "__main__":
    unittest.main()
