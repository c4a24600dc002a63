"""Tests of scripts/model_measure.py on synthetic signals with known answers and on the garbled files in
tests/cases/model/."""

import math
import sys
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import measure  # noqa: E402
import model_measure  # noqa: E402

CASES = ROOT / "tests" / "cases" / "model"
MeasureError = model_measure.MeasureError

CELLS = {"fixed": 22e-9, "bit0": 0.55e-9, "bit1": 1.1e-9, "bit2": 2.2e-9, "bit3": 4.4e-9, "bit4": 8.8e-9,
         "bit5": 17.6e-9, "half": 0.28e-9}


def table(scale_name, scale, **columns):
    return measure.Table("synthetic", scale_name, np.asarray(scale, float),
                         {name.lower(): np.asarray(values) for name, values in columns.items()})


def biquad_record(f0=1000.0, q=1.0, step=2e-6, length=50e-3, width=20e-6, inverted=False):
    """Band-pass and low-pass currents of an ideal biquad after a raised-cosine pulse on in, stepped
    exactly for a held input between samples."""
    omega = 2 * math.pi * f0
    # states: x1 band-pass, x2 low-pass; x1' = w(u - x1/q - x2), x2' = w x1
    system = np.array([[-omega / q, -omega], [omega, 0.0]])
    drive = np.array([omega, 0.0])
    values, vectors = np.linalg.eig(system)
    inverse = np.linalg.inv(vectors)
    hold = (vectors @ np.diag(np.exp(values * step)) @ inverse).real
    gain = (vectors @ np.diag((np.exp(values * step) - 1) / values) @ inverse @ drive).real
    time = np.arange(0, length, step)
    pulse = np.where(time < width, 0.5e-7 * (1 - np.cos(2 * math.pi * time / width)), 0.0)
    # a held input between samples lags by half a step, so the input is taken at mid-step
    middle = time + step / 2
    held = np.where(middle < width, 0.5e-7 * (1 - np.cos(2 * math.pi * middle / width)), 0.0)
    state = np.zeros(2)
    bp, lp = np.zeros(len(time)), np.zeros(len(time))
    for index, current in enumerate(held):
        bp[index], lp[index] = state
        state = hold @ state + gain * current
    return table("time", time, **{"in": pulse, "bp": bp, "lp": -lp if inverted else lp})


class DacTest(unittest.TestCase):
    def test_known_code(self):
        expected = CELLS["fixed"] + CELLS["bit0"] + CELLS["bit3"] + CELLS["bit4"] + CELLS["half"]
        self.assertAlmostEqual(model_measure.idac(CELLS, 25, 1), expected, delta=1e-15)

    def test_bit_order_matters(self):
        self.assertAlmostEqual(model_measure.idac(CELLS, 32, 0), CELLS["fixed"] + CELLS["bit5"], delta=1e-15)
        self.assertAlmostEqual(model_measure.idac(CELLS, 1, 0), CELLS["fixed"] + CELLS["bit0"], delta=1e-15)

    def test_setting_out_of_range_fails(self):
        for code, half in ((64, 0), (-1, 0), (3, 2)):
            with self.assertRaises(MeasureError):
                model_measure.idac(CELLS, code, half)

    def test_missing_cell_fails(self):
        cells = dict(CELLS)
        del cells["bit3"]
        with self.assertRaises(KeyError):
            model_measure.idac(cells, 8, 0)


class CellCurrentTest(unittest.TestCase):
    def test_mean_magnitude_of_a_pmos_probe(self):
        time = np.linspace(0, 1e-3, 11)
        data = table("time", time, a=-np.full(11, 2e-9), b=np.linspace(1e-9, 3e-9, 11))
        currents = model_measure.cell_currents(data, {"fixed": "a", "bit0": "b"}, [0.2e-3, 0.8e-3])
        self.assertAlmostEqual(currents["fixed"], 2e-9, delta=1e-15)
        self.assertAlmostEqual(currents["bit0"], 2e-9, delta=1e-15)

    def test_sign_change_fails(self):
        time = np.linspace(0, 1e-3, 11)
        data = table("time", time, a=np.linspace(-1e-9, 1e-9, 11))
        with self.assertRaises(MeasureError):
            model_measure.cell_currents(data, {"fixed": "a"}, [0.1e-3, 0.9e-3])

    def test_missing_probe_fails(self):
        data = table("time", [0, 1e-3], a=[1e-9, 1e-9])
        with self.assertRaises(MeasureError):
            model_measure.cell_currents(data, {"fixed": "b"}, [0.5e-3])


class PathTest(unittest.TestCase):
    def setUp(self):
        time = np.linspace(0, 4e-3, 4001)
        low = np.full(len(time), 0.3)
        ramp = low + np.where(time > 1e-3, np.minimum(time - 1e-3, 1e-3) * 100.0, 0.02e-3)
        self.data = table("time", time, ramp=ramp, low=low, high=low + 0.125)

    def test_known_levels(self):
        points = model_measure.path_points(self.data, [0.9e-3], [3e-3], "ramp", "low", "high")
        self.assertAlmostEqual(points["start"][0], 0.02e-3, delta=1e-9)
        self.assertAlmostEqual(points["end"][0], 0.1, delta=1e-9)
        self.assertAlmostEqual(points["target"][0], 0.125, delta=1e-9)

    def test_swapped_columns_change_the_sign(self):
        points = model_measure.path_points(self.data, [0.9e-3], [3e-3], "low", "ramp", "high")
        self.assertAlmostEqual(points["end"][0], -0.1, delta=1e-9)

    def test_point_outside_the_run_fails(self):
        with self.assertRaises(MeasureError):
            model_measure.path_points(self.data, [3.9e-3], [5e-3], "ramp", "low", "high")
        with self.assertRaises(MeasureError):
            model_measure.path_points(self.data, [], [], "ramp", "low", "high")


class RampFitTest(unittest.TestCase):
    def test_known_line_in_either_order(self):
        currents = [24e-9, 42e-9, 33e-9]
        ramps = [0.2e-3 + 3.5e6 * current for current in currents]
        for order in (slice(None), slice(None, None, -1)):
            slope, offset, residual = model_measure.fit_ramp(currents[order], ramps[order])
            self.assertAlmostEqual(slope / 3.5e6, 1, delta=1e-9)
            self.assertAlmostEqual(offset, 0.2e-3, delta=1e-9)
            self.assertLess(residual, 1e-9)

    def test_residual_of_a_bent_ramp(self):
        slope, offset, residual = model_measure.fit_ramp([10e-9, 20e-9, 30e-9], [0.035, 0.071, 0.105])
        self.assertAlmostEqual(residual, 0.00066667, delta=1e-7)

    def test_falling_ramp_fails(self):
        with self.assertRaises(MeasureError):
            model_measure.fit_ramp([10e-9, 20e-9], [0.05, 0.03])

    def test_one_current_fails(self):
        with self.assertRaises(MeasureError):
            model_measure.fit_ramp([10e-9, 10e-9], [0.05, 0.05])
        with self.assertRaises(MeasureError):
            model_measure.fit_ramp([10e-9], [0.05])


class ComparatorTest(unittest.TestCase):
    FIGURES = {"offset_low_mv": 0.2, "hysteresis_low_mv": 0.4, "offset_mv": -0.1, "hysteresis_mv": 0.6,
               "offset_high_mv": 0.5, "hysteresis_high_mv": 0.2}

    def test_trip_between_and_at_the_levels(self):
        self.assertAlmostEqual(model_measure.offset_at(0.55, self.FIGURES), 0.2e-3, delta=1e-12)
        self.assertAlmostEqual(model_measure.offset_at(0.475, self.FIGURES), 0.3e-3, delta=1e-12)
        self.assertAlmostEqual(model_measure.offset_at(0.65, self.FIGURES), 0.4e-3, delta=1e-12)

    def test_nearest_level_outside(self):
        self.assertAlmostEqual(model_measure.offset_at(0.3, self.FIGURES), 0.4e-3, delta=1e-12)
        self.assertAlmostEqual(model_measure.offset_at(0.9, self.FIGURES), 0.6e-3, delta=1e-12)

    def test_missing_or_bad_figure_fails(self):
        figures = dict(self.FIGURES)
        del figures["hysteresis_mv"]
        with self.assertRaises(MeasureError):
            model_measure.offset_at(0.5, figures)
        with self.assertRaises(MeasureError):
            model_measure.offset_at(0.5, {**self.FIGURES, "offset_mv": float("nan")})


class ParameterTest(unittest.TestCase):
    def values(self, **changes):
        arguments = {"cells": CELLS, "iptat": 1.1e-6, "temperature": 70.0, "target": 0.15, "slope": 3.0e6,
                     "offset": 0.2e-3, "period": 1 / 1.511e3, "comparator": {"offset": 0.3e-3, "delay": 20e-6},
                     "core": {"idac": 36e-9, "f0": 1100.0}}
        arguments.update(changes)
        return model_measure.parameters(**arguments)

    def test_known_values(self):
        values = self.values()
        thermal = 1.380649e-23 * 343.15 / 1.602176634e-19
        self.assertAlmostEqual(values["dac_bit5_current"], 16e-9, delta=1e-15)
        self.assertAlmostEqual(values["target_slope_factor"], 0.15 / (thermal * math.log(64)), delta=1e-5)
        self.assertAlmostEqual(values["replica_capacitance"] / (1 / 16 / 1.511e3 / 3.0e6), 1, delta=1e-9)
        self.assertAlmostEqual(values["slope_factor"], 36e-9 / 16 / (2 * math.pi * thermal * 10e-12 * 1100), delta=1e-5)
        self.assertEqual(values["temperature"], 70.0)
        self.assertEqual(values["ramp_offset"], 0.2e-3)
        self.assertEqual(values["comparator_offset"], 0.3e-3)

    def test_a_model_with_these_values_returns_the_measured_f0(self):
        values = self.values()
        itun = 36e-9 / 16
        thermal = model_measure.thermal_voltage(70.0)
        f0 = itun / (2 * math.pi * values["slope_factor"] * thermal * 10e-12)
        self.assertAlmostEqual(f0, 1100.0, delta=1e-6)

    def test_non_positive_input_fails(self):
        for change in ({"iptat": 0.0}, {"target": -0.1}, {"core": {"idac": 36e-9, "f0": 0.0}}):
            with self.assertRaises(MeasureError):
                self.values(**change)


class OverrideTest(unittest.TestCase):
    def test_round_trip(self):
        values = {"slope_factor": 1.2345678, "ramp_offset": -1.5e-4}
        text = model_measure.overrides(values)
        self.assertEqual(text, "    .ramp_offset(-0.00015),\n    .slope_factor(1.2345678)\n")
        self.assertEqual(model_measure.read_overrides(text), values)

    def test_garbled_file_fails(self):
        with self.assertRaises(MeasureError):
            model_measure.read_overrides((CASES / "garbled_parameters.svh").read_text())
        with self.assertRaises(MeasureError):
            model_measure.read_overrides("")


class ModelF0Test(unittest.TestCase):
    def test_known_biquad(self):
        for f0 in (1000.0, 2000.0):
            figures = model_measure.model_f0(biquad_record(f0))
            self.assertAlmostEqual(figures["f0_bp_hz"] / f0, 1, delta=2e-4)
            self.assertAlmostEqual(figures["f0_lp_hz"] / f0, 1, delta=2e-4)
            self.assertAlmostEqual(figures["q_bp"], 1, delta=1e-3)

    def test_inverted_low_pass(self):
        figures = model_measure.model_f0(biquad_record(inverted=True))
        self.assertAlmostEqual(figures["f0_lp_hz"] / 1000, 1, delta=2e-4)

    def test_worse_of_the_two_in_either_order(self):
        record = biquad_record(990.0)
        high = biquad_record(1020.0)
        mixed = table("time", record.scale, **{"in": record.real("in"), "bp": record.real("bp"), "lp": high.real("lp")})
        self.assertAlmostEqual(model_measure.model_f0(mixed)["f0_hz"] / 1020, 1, delta=2e-4)
        mixed = table("time", record.scale, **{"in": record.real("in"), "bp": high.real("bp"), "lp": record.real("lp")})
        self.assertAlmostEqual(model_measure.model_f0(mixed)["f0_hz"] / 1020, 1, delta=2e-4)

    def test_cut_record_fails(self):
        record = biquad_record(length=1.5e-3)
        with self.assertRaises(MeasureError):
            model_measure.model_f0(record)

    def test_garbled_records_fail(self):
        for name in ("uneven.txt", "no_input.txt", "truncated.txt"):
            with self.subTest(name=name), self.assertRaises(MeasureError):
                model_measure.model_f0(measure.read_wrdata(str(CASES / name)))

    def test_missing_file_fails(self):
        with self.assertRaises(MeasureError):
            measure.read_wrdata(str(CASES / "absent.txt"))


class ErrorTest(unittest.TestCase):
    def test_magnitude_in_either_direction(self):
        self.assertAlmostEqual(model_measure.error_pct(1030.0, 1000.0), 3.0, delta=1e-9)
        self.assertAlmostEqual(model_measure.error_pct(970.0, 1000.0), 3.0, delta=1e-9)
        self.assertAlmostEqual(model_measure.error_pct(1000.0, 970.0), 3.0928, delta=1e-4)

    def test_no_figure_fails(self):
        for model, transistors in ((float("nan"), 1000.0), (1000.0, 0.0)):
            with self.assertRaises(MeasureError):
                model_measure.error_pct(model, transistors)


if __name__ == "__main__":
    unittest.main()
