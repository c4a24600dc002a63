import importlib.util
import math
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import measure  # noqa: E402
import recovery  # noqa: E402

bench_path = Path(__file__).resolve().parent.parent / "benches" / "recovery.py"
bench_spec = importlib.util.spec_from_file_location("recovery_bench", bench_path)
bench = importlib.util.module_from_spec(bench_spec)
bench_spec.loader.exec_module(bench)

BIAS = 1e-6
STEP = 5e-6
TIME = np.arange(0, 30e-3 + STEP / 2, STEP)
TONE = recovery.Tone("low", 5e-3, 10e-3, 20e-3)
LATER = recovery.Tone("centre", 20e-3, 22e-3, 30e-3)


def settling(time, stop, tau, dip=0.5):
    """Bias that falls to (1 - dip) at stop and returns exponentially with tau."""
    values = np.full_like(time, BIAS)
    after = time >= stop
    values[after] = BIAS * (1 - dip * np.exp(-(time[after] - stop) / tau))
    return values


def collapse(time, tone, tau):
    """Bias that sits at a tenth of itself through the tone and returns with tau after it."""
    values = settling(time, tone.stop, tau, dip=0.9)
    values[(time > tone.start) & (time < tone.stop)] = 0.1 * BIAS
    return values


def table(**columns):
    return measure.Table("synthetic", "time", TIME, {name.lower(): values for name, values in columns.items()})


class RecoveryTimeTest(unittest.TestCase):
    def test_exponential_known_answer(self):
        # 0.5 exp(-t/tau) = 0.1 at t = tau ln 5
        taken = recovery.recovery_time(TIME, settling(TIME, 10e-3, 1e-3), 10e-3, 20e-3, BIAS)
        self.assertAlmostEqual(taken, 1e-3 * math.log(5), delta=10e-6)

    def test_measured_from_the_end_of_the_tone(self):
        result = recovery.measure_recovery(table(bp=collapse(TIME, TONE, 1e-3)), {"bp": "bp"}, [TONE])
        self.assertAlmostEqual(result["recover_ms"], math.log(9), delta=0.01)
        self.assertAlmostEqual(result["before_low_bp_ua"], 1.0, places=6)

    def test_a_later_excursion_counts(self):
        values = settling(TIME, 10e-3, 0.2e-3)
        values[(TIME > 14e-3) & (TIME < 15e-3)] = 1.3 * BIAS
        taken = recovery.recovery_time(TIME, values, 10e-3, 20e-3, BIAS)
        self.assertAlmostEqual(taken, 5e-3, delta=2 * STEP)

    def test_undisturbed_is_zero(self):
        self.assertEqual(recovery.recovery_time(TIME, np.full_like(TIME, BIAS), 10e-3, 20e-3, BIAS), 0.0)

    def test_overshoot_counts_as_outside(self):
        values = settling(TIME, 10e-3, 1e-3, dip=-0.5)
        taken = recovery.recovery_time(TIME, values, 10e-3, 20e-3, BIAS)
        self.assertAlmostEqual(taken, 1e-3 * math.log(5), delta=10e-6)


class WorstTest(unittest.TestCase):
    def result(self, bp_tau, lp_tau):
        data = table(bias_bp=collapse(TIME, TONE, bp_tau), bias_lp=collapse(TIME, TONE, lp_tau))
        return recovery.measure_recovery(data, {"bp": "bias_bp", "lp": "bias_lp"}, [TONE])

    def test_worse_output_in_both_orders(self):
        for bp_tau, lp_tau in ((1e-3, 2e-3), (2e-3, 1e-3)):
            result = self.result(bp_tau, lp_tau)
            self.assertAlmostEqual(result["recover_ms"], 2 * math.log(9), delta=0.01)
            self.assertAlmostEqual(result["recover_low_bp_ms"], 1e3 * bp_tau * math.log(9), delta=0.01)
            self.assertAlmostEqual(result["recover_low_lp_ms"], 1e3 * lp_tau * math.log(9), delta=0.01)

    def test_worse_tone_in_both_orders(self):
        for first_tau, second_tau in ((0.5e-3, 1.5e-3), (1.5e-3, 0.5e-3)):
            values = collapse(TIME, TONE, first_tau)
            later = collapse(TIME, LATER, second_tau)
            values[TIME > LATER.start] = later[TIME > LATER.start]
            result = recovery.measure_recovery(table(bp=values), {"bp": "bp"}, [TONE, LATER])
            self.assertAlmostEqual(result["recover_low_ms"], 1e3 * first_tau * math.log(9), delta=0.01)
            self.assertAlmostEqual(result["recover_centre_ms"], 1e3 * second_tau * math.log(9), delta=0.01)
            self.assertAlmostEqual(result["recover_ms"], 1.5 * math.log(9), delta=0.01)


class BadInputTest(unittest.TestCase):
    def test_never_back_fails(self):
        values = np.where(TIME >= 10e-3, 0.2 * BIAS, BIAS)
        with self.assertRaises(measure.MeasureError):
            recovery.measure_recovery(table(bp=values), {"bp": "bp"}, [TONE])

    def test_back_too_late_to_stay_fails(self):
        with self.assertRaises(measure.MeasureError):
            recovery.recovery_time(TIME, settling(TIME, 10e-3, 5e-3), 10e-3, 20e-3, BIAS)

    def test_missing_column_fails(self):
        with self.assertRaises(measure.MeasureError):
            recovery.measure_recovery(table(bp=np.full_like(TIME, BIAS)), {"lp": "lp"}, [TONE])

    def test_tone_beyond_the_run_fails(self):
        late = recovery.Tone("late", 25e-3, 28e-3, 35e-3)
        with self.assertRaises(measure.MeasureError):
            recovery.measure_recovery(table(bp=np.full_like(TIME, BIAS)), {"bp": "bp"}, [late])

    def test_tone_out_of_order_fails(self):
        swapped = recovery.Tone("low", 10e-3, 5e-3, 20e-3)
        with self.assertRaises(measure.MeasureError):
            recovery.measure_recovery(table(bp=np.full_like(TIME, BIAS)), {"bp": "bp"}, [swapped])

    def test_no_bias_before_the_tone_fails(self):
        with self.assertRaises(measure.MeasureError):
            recovery.measure_recovery(table(bp=np.zeros_like(TIME)), {"bp": "bp"}, [TONE])

    def test_nothing_to_measure_fails(self):
        with self.assertRaises(measure.MeasureError):
            recovery.measure_recovery(table(bp=np.full_like(TIME, BIAS)), {}, [TONE])
        with self.assertRaises(measure.MeasureError):
            recovery.measure_recovery(table(bp=np.full_like(TIME, BIAS)), {"bp": "bp"}, [])

    def test_garbled_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "recovery.txt"
            path.write_text("time bias_bp bias_lp\n0 1e-6 1e-6\n1e-5 1e-6\n2e-5 1e-6 1e-6\n")
            with self.assertRaises(measure.MeasureError):
                measure.read_wrdata(str(path))


class FinalVoltagesTest(unittest.TestCase):
    HEADER = " time a x1.m time v1#branch\n"

    def voltages(self, text):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "startup.txt"
            path.write_text(text)
            return bench.final_voltages(path)

    def test_last_row_without_branches(self):
        text = self.HEADER + " 0 0 0 0 0\n 1e-3 0.5 0.25 1e-3 -1e-6\n 2e-3 1.2 0.61 2e-3 -2e-6\n\n"
        self.assertEqual(self.voltages(text), {"a": 1.2, "x1.m": 0.61})

    def test_truncated_last_line_fails(self):
        with self.assertRaises(bench.BenchError):
            self.voltages(self.HEADER + " 0 0 0 0 0\n 1e-3 0.5 0.25\n")

    def test_nan_or_word_fails(self):
        for bad in ("nan", "volts"):
            with self.assertRaises(bench.BenchError):
                self.voltages(self.HEADER + f" 0 0 0 0 0\n 1e-3 {bad} 0.25 1e-3 0\n")

    def test_header_only_or_missing_fails(self):
        with self.assertRaises(bench.BenchError):
            self.voltages(self.HEADER)
        with self.assertRaises(bench.BenchError):
            bench.final_voltages(Path(tempfile.gettempdir()) / "no_such_folder" / "startup.txt")


class TonePlanTest(unittest.TestCase):
    def test_whole_periods_in_order(self):
        (low, low_frequency), (centre, centre_frequency) = bench.tone_plan(1000.0)
        self.assertAlmostEqual(low_frequency, 710.0)
        self.assertAlmostEqual(centre_frequency, 1000.0)
        self.assertEqual([low.name, centre.name], ["low", "centre"])
        self.assertAlmostEqual((low.stop - low.start) * low_frequency, 14.0)
        self.assertAlmostEqual(centre.stop - centre.start, 20e-3)
        self.assertAlmostEqual(centre.start, low.until)
        self.assertAlmostEqual(centre.until - centre.stop, bench.SILENCE)

    def test_no_f0_fails(self):
        for bad in (0.0, -1000.0, float("nan")):
            with self.assertRaises(bench.BenchError):
                bench.tone_plan(bad)


if __name__ == "__main__":
    unittest.main()
