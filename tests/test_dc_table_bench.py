import importlib.util
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))
spec = importlib.util.spec_from_file_location("dc_table_bench", ROOT / "benches" / "dc_table.py")
dc_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(dc_table)

SETTLE = "* run dc_start\nvint integrate 0 0\nvrr ramp_reset 0 1\nvten trim_en 0 0\n.control\n.endc\n"


class StartDeckTest(unittest.TestCase):
    def setUp(self):
        self.saved = dc_table.trim.settle_deck

    def tearDown(self):
        dc_table.trim.settle_deck = self.saved

    def test_target_is_powered_through_the_ramp(self):
        dc_table.trim.settle_deck = lambda *args, **kwargs: SETTLE
        text = dc_table.start_deck(["xdut.v1"])
        self.assertIn("vten trim_en 0 pwl(0 0 1e-05 {vdd})\n", text)
        self.assertNotIn("vten trim_en 0 0\n", text)
        self.assertIn("vint integrate 0 0\n", text)

    def test_missing_or_doubled_source_fails(self):
        for settle in (SETTLE.replace("vten trim_en 0 0\n", ""), SETTLE + "vten trim_en 0 0\n"):
            dc_table.trim.settle_deck = lambda *args, settle=settle, **kwargs: settle
            with self.assertRaises(dc_table.BenchError):
                dc_table.start_deck(["xdut.v1"])


class OperatingPointDeckTest(unittest.TestCase):
    def test_nodesets_come_from_the_state(self):
        saved = dc_table.header
        dc_table.header = lambda: "* header\n"
        try:
            text = dc_table.deck([], ["xdut.v1"], {"xdut.v1": 0.5, "xdut.v2": 0.25})
        finally:
            dc_table.header = saved
        self.assertIn(".nodeset v(xdut.v1)=0.5\n.nodeset v(xdut.v2)=0.25\n", text)
        self.assertIn("vten trim_en 0 {vdd}\n", text)
        self.assertNotIn("optran", text)


if __name__ == "__main__":
    unittest.main()
