import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
from ngrun import BenchError, ngspice, value  # noqa: E402


class ValueTest(unittest.TestCase):
    def test_last_value_wins(self):
        log = "bias_bp = 1.0e-6\nother = 3\nbias_bp = 2.5e-6\n"
        self.assertEqual(value(log, "bias_bp"), 2.5e-6)

    def test_name_is_matched_whole(self):
        self.assertEqual(value("bias_bp_ua = 7\nbias_bp = 1\n", "bias_bp"), 1.0)

    def test_missing_name_fails(self):
        with self.assertRaises(BenchError):
            value("bias_lp = 1\n", "bias_bp")

    def test_garbled_number_fails(self):
        with self.assertRaises(ValueError):
            value("bias_bp = one\n", "bias_bp")


class NgspiceTest(unittest.TestCase):
    def run_deck(self, body):
        with tempfile.TemporaryDirectory() as folder:
            return ngspice(f"* test deck\n{body}\n.end\n", "deck", Path(folder))

    def test_divider_known_answer(self):
        log = self.run_deck("v1 a 0 1\nr1 a b 3k\nr2 b 0 1k\n.control\nop\nprint v(b)\n.endc")
        self.assertAlmostEqual(value(log, "v(b)"), 0.25, places=6)

    def test_error_in_deck_fails(self):
        with self.assertRaises(BenchError):
            self.run_deck("v1 a 0 1\nx1 a 0 nosuchcell\n.control\nop\n.endc")


if __name__ == "__main__":
    unittest.main()
