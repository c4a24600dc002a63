"""The real-number model in Icarus with the trim logic: the code that its equations give, and f0 at that code,
for parameter sets whose answers are worked out here."""

import math
import shutil
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))
import model  # noqa: E402
import model_measure  # noqa: E402

PERIOD = 1 / 1.511e3
CELLS = {"fixed": 22e-9, "bit0": 0.55e-9, "bit1": 1.1e-9, "bit2": 2.2e-9, "bit3": 4.4e-9, "bit4": 8.8e-9,
         "bit5": 17.6e-9, "half": 0.275e-9}
BASE = {**{f"dac_{cell}_current": current for cell, current in CELLS.items()},
        "slope_factor": 1.4, "temperature": 27.0, "replica_capacitance": 12e-12, "ramp_offset": 0.2e-3,
        "target_slope_factor": 1.16, "comparator_offset": 0.25e-3, "comparator_delay": 16e-6}


def expected(values):
    """The largest code whose ramp stays below the comparator's trip, and f0 there with half high; iptat is
    proportional to absolute temperature, 1 uA at 27 C."""
    thermal = model_measure.thermal_voltage(values["temperature"])
    iptat = (values["temperature"] + 273.15) / 300.15
    cells = {cell: values[f"dac_{cell}_current"] * iptat for cell in CELLS}
    trip = values["target_slope_factor"] * thermal * math.log(64) + values["comparator_offset"]

    def ramp(code):
        return values["ramp_offset"] + model_measure.idac(cells, code, 0) / 16 * PERIOD / values["replica_capacitance"]

    code = max([code for code in range(64) if ramp(code) < trip], default=0)
    itun = model_measure.idac(cells, code, 1) / 16
    return code, itun / (2 * math.pi * values["slope_factor"] * thermal * 10e-12)


@unittest.skipUnless(shutil.which("iverilog") and shutil.which("vvp"), "Icarus is not on PATH")
class ModelTrimTest(unittest.TestCase):
    def trim(self, values):
        with tempfile.TemporaryDirectory() as folder:
            return model.model_trim(Path(folder), values, model.supplies(1.2, 1.0, values["temperature"]))

    def test_known_code_and_f0(self):
        for changes in ({}, {"target_slope_factor": 1.3}, {"replica_capacitance": 10e-12, "temperature": 70.0}):
            values = {**BASE, **changes}
            code, f0 = expected(values)
            with self.subTest(changes=changes):
                self.assertTrue(3 < code < 60)
                found, figures = self.trim(values)
                self.assertEqual(found, code)
                self.assertAlmostEqual(figures["f0_bp_hz"] / f0, 1, delta=1e-3)
                self.assertAlmostEqual(figures["f0_lp_hz"] / f0, 1, delta=1e-3)


if __name__ == "__main__":
    unittest.main()
