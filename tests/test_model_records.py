"""Tests of the readers and fits of scripts/model_records.py, on tests/cases/model/blocks/ and on synthetic
numbers with known answers."""

import shutil
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import model_records  # noqa: E402

CASES = ROOT / "tests" / "cases" / "model"
NAMES = ("target_mv", "slope_factor", "ramp_offset")


class SampleTest(unittest.TestCase):
    def test_known_figures(self):
        figures = model_records.sample_figures("a = 1\nslope_factor = 1.25\ncode = 25\n", ("slope_factor", "code"))
        self.assertEqual(figures, {"slope_factor": 1.25, "code": 25.0})

    def test_figure_printed_twice_fails(self):
        with self.assertRaises(model_records.RecordError):
            model_records.sample_figures("code = 25\ncode = 26\n", ("code",))

    def test_samples_in_numeric_order_and_the_failed_one_listed(self):
        # the cases are the command logs of four runs, laid out here as signoff lays out a run
        folder = Path(self.enterContext(tempfile.TemporaryDirectory()))
        for case in (CASES / "blocks").glob("*.txt"):
            run = folder / "spec" / "model_blocks" / case.stem
            run.mkdir(parents=True)
            shutil.copy(case, run / "command.log")
        samples, failed = model_records.block_samples(folder, NAMES)
        self.assertEqual(list(samples), [1, 2, 10])
        self.assertEqual(failed, [3])
        self.assertEqual(samples[10], {"target_mv": 125.0, "slope_factor": 1.41, "ramp_offset": 0.00019})

    def test_folder_without_samples_fails(self):
        with self.assertRaises(model_records.RecordError):
            model_records.block_samples(CASES / "absent", NAMES)


class DrawTest(unittest.TestCase):
    def samples(self, sign):
        base = np.linspace(-1, 1, 20)
        return {index: {"a": 10 + 0.1 * value, "b": 5 + sign * 0.2 * value, "c": 1 + 0.01 * np.sin(7 * index)}
                for index, value in enumerate(base)}

    def test_mean_spread_and_correlation(self):
        for sign in (1, -1):
            drawn = model_records.draws(self.samples(sign), 20000, 1)
            a = np.array([values["a"] for values in drawn])
            b = np.array([values["b"] for values in drawn])
            spread = np.std(np.linspace(-1, 1, 20), ddof=1)
            self.assertAlmostEqual(a.mean(), 10, delta=0.005)
            self.assertAlmostEqual(a.std() / (0.1 * spread), 1, delta=0.03)
            self.assertAlmostEqual(b.std() / (0.2 * spread), 1, delta=0.03)
            self.assertAlmostEqual(np.corrcoef(a, b)[0, 1], sign, delta=0.01)

    def test_same_seed_same_draws(self):
        self.assertEqual(model_records.draws(self.samples(1), 5, 3), model_records.draws(self.samples(1), 5, 3))

    def test_too_few_samples_fail(self):
        with self.assertRaises(model_records.RecordError):
            model_records.draws({1: {"a": 1.0}, 2: {"a": 1.1}}, 10, 1)


class DriftTest(unittest.TestCase):
    def test_known_drift_in_either_order(self):
        temperatures = [0.0, 27.0, 70.0]
        f0_values = [1000 / (1 + 2e-4 * (temperature - 27)) for temperature in temperatures]
        self.assertAlmostEqual(model_records.drift_fit(temperatures, f0_values, 27.0), 2e-4, delta=1e-9)
        self.assertAlmostEqual(model_records.drift_fit(temperatures[::-1], f0_values[::-1], 27.0), 2e-4, delta=1e-9)

    def test_falling_slope_factor(self):
        temperatures = [0.0, 27.0, 70.0]
        f0_values = [1000 / (1 - 3e-4 * (temperature - 27)) for temperature in temperatures]
        self.assertAlmostEqual(model_records.drift_fit(temperatures, f0_values, 27.0), -3e-4, delta=1e-9)

    def test_no_reference_or_no_figure_fails(self):
        with self.assertRaises(model_records.RecordError):
            model_records.drift_fit([0.0, 70.0], [1000.0, 990.0], 27.0)
        with self.assertRaises(model_records.RecordError):
            model_records.drift_fit([0.0, 27.0], [0.0, 990.0], 27.0)


class CornerTest(unittest.TestCase):
    def test_corners_of_the_configuration(self):
        corners = model_records.corners()
        self.assertEqual(corners["tt"], (1.2, 1.0, 27))
        self.assertEqual(corners["slow"], (1.1, 0.9, 0))
        self.assertEqual(corners["fast"], (1.3, 1.1, 70))


if __name__ == "__main__":
    unittest.main()
