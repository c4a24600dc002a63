import importlib.util
import math
import unittest
from pathlib import Path

path = Path(__file__).resolve().parent.parent / "benches" / "drift.py"
spec = importlib.util.spec_from_file_location("drift_bench", path)
drift = importlib.util.module_from_spec(spec)
spec.loader.exec_module(drift)

HIGH, LOW = 1.1, 2e-7


def trim_log(levels, half=HIGH):
    lines = [f"v(code{bit})[length(time)-1] = {level}" for bit, level in zip(range(5, -1, -1), levels)]
    return "\n".join(lines + [f"v(half)[length(time)-1] = {half}", ""])


class EndTest(unittest.TestCase):
    def test_each_end_keeps_at_the_other(self):
        self.assertEqual(drift.kept_end("0"), (0.0, 70.0))
        self.assertEqual(drift.kept_end("70"), (70.0, 0.0))
        self.assertEqual(drift.kept_end("70.0"), (70.0, 0.0))

    def test_inside_the_range_fails(self):
        for temperature in ("27", "-0.5", "71"):
            with self.assertRaises(drift.BenchError):
                drift.kept_end(temperature)

    def test_missing_or_garbled_fails(self):
        for text in (None, "", "x", "nan"):
            with self.assertRaises(drift.BenchError):
                drift.kept_end(text)


class HandOverTest(unittest.TestCase):
    def test_known_code(self):
        self.assertEqual(drift.handed_code(trim_log([LOW, HIGH, HIGH, LOW, LOW, HIGH]), 1.1), 25)

    def test_bit_order(self):
        self.assertEqual(drift.handed_code(trim_log([HIGH, LOW, LOW, LOW, LOW, LOW]), 1.1), 32)
        self.assertEqual(drift.handed_code(trim_log([LOW, LOW, LOW, LOW, LOW, HIGH]), 1.1), 1)

    def test_last_print_wins(self):
        log = trim_log([LOW] * 6) + trim_log([HIGH] + [LOW] * 5)
        self.assertEqual(drift.handed_code(log, 1.1), 32)

    def test_missing_bit_fails(self):
        log = trim_log([LOW] * 6).replace("v(code3)", "v(codex)")
        with self.assertRaises(drift.BenchError):
            drift.handed_code(log, 1.1)

    def test_undecided_bit_fails(self):
        with self.assertRaises(drift.BenchError):
            drift.handed_code(trim_log([LOW, 0.55, LOW, LOW, LOW, LOW]), 1.1)

    def test_half_low_fails(self):
        with self.assertRaises(drift.BenchError):
            drift.handed_code(trim_log([LOW] * 6, half=LOW), 1.1)

    def test_garbled_level_fails(self):
        log = trim_log([LOW] * 6).replace(f"v(code0)[length(time)-1] = {LOW}", "v(code0)[length(time)-1] = x")
        with self.assertRaises(ValueError):
            drift.handed_code(log, 1.1)


class TemperatureTest(unittest.TestCase):
    def test_known_answer(self):
        # 0.9 uA at 27 C scales to 0.9 * 343.15 / 300.15 at 70 C
        log = f"iptat_ua = {0.9 * 343.15 / 300.15}\n"
        self.assertAlmostEqual(drift.run_temperature(log, 0.9), 70.0, places=6)
        drift.temperature_check("w", log, 70, 0.9)

    def test_header_temperature_fails(self):
        log = f"iptat_ua = {1.1 * 343.15 / 300.15}\n"
        with self.assertRaises(drift.BenchError):
            drift.temperature_check("w", log, 0, 1.1)

    def test_scale_applies(self):
        log = f"iptat_ua = {1.1 * 273.15 / 300.15}\n"
        drift.temperature_check("w", log, 0, 1.1)
        with self.assertRaises(drift.BenchError):
            drift.temperature_check("w", log, 0, 1.0)

    def test_missing_or_garbled_fails(self):
        with self.assertRaises(drift.BenchError):
            drift.run_temperature("check_vdum = 0.3\n", 1.0)
        for bad in ("nan", "-1.0", "0"):
            with self.assertRaises(drift.BenchError):
                drift.run_temperature(f"iptat_ua = {bad}\n", 1.0)
        self.assertTrue(math.isfinite(drift.run_temperature("iptat_ua = 1.0\n", 1.0)))


class DoneTest(unittest.TestCase):
    def test_high_passes(self):
        drift.done_check("a", "v(done)[length(time)-1] = 1.0999\n", 1.1)

    def test_low_or_undecided_fails(self):
        for level in (LOW, 0.55, 0.95):
            with self.assertRaises(drift.BenchError):
                drift.done_check("a", f"v(done)[length(time)-1] = {level}\n", 1.1)

    def test_missing_or_garbled_fails(self):
        with self.assertRaises(drift.BenchError):
            drift.done_check("a", trim_log([LOW] * 6), 1.1)
        with self.assertRaises(drift.BenchError):
            drift.done_check("a", "v(done)[length(time)-1] = nan\n", 1.1)
        with self.assertRaises(ValueError):
            drift.done_check("a", "v(done)[length(time)-1] = x\n", 1.1)


if __name__ == "__main__":
    unittest.main()
