import contextlib
import io
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import plot_datasheet  # noqa: E402

CODE_NAMES = [f"v(code{bit})" for bit in range(5, -1, -1)]
TRIM_A = ["time", "v(clk)", "v(rst_n)", "v(done)", "i(vdd)", "v(integrate)", "v(cmp)", "v(xdut.rampf)",
          "v(xdut.vhi)"] + CODE_NAMES


def wrdata(path, names, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("".join(f" {name:<18}" for name in names) + "\n" +
                    "".join("".join(f" {value: .10e}" for value in row) + "\n" for row in rows))


def biquad(frequency, f0):
    s = 1j * frequency / f0
    return 1e-9 * s / (s * s + s + 1), 1e-9 / (s * s + s + 1)


def write_sources(folder):
    """Small runs and records of the layout that make plot-data and make model-records leave."""
    runs, records = folder / "runs", folder / "records"
    for corner, f0 in (("tt", 998.0), ("slow", 1002.0), ("fast", 994.0)):
        rows = []
        for frequency in np.logspace(1, 4, 16):
            band, low = biquad(frequency, f0)
            rows.append([frequency, band.real, band.imag, low.real, low.imag])
        wrdata(runs / "trim/spec/trim" / corner / "trim_b.txt", ["frequency", "i(vbp)", "i(vbp)", "i(vlp)", "i(vlp)"],
               rows)
    rows = []
    for index, time in enumerate(np.linspace(0, 12e-3, 9)):
        code = 32 if time < 4e-3 else 25
        bits = [1.2 * ((code >> bit) & 1) for bit in range(5, -1, -1)]
        rows.append([time, 0, 1.2 * (time > 1e-3), 1.2 * (time > 10.6e-3), 9e-6, 0, 0, 0.3 + 0.01 * index, 0.44] + bits)
    wrdata(runs / "trim/spec/trim/tt/trim_a.txt", TRIM_A, rows)
    wrdata(runs / "noise/spec/noise/tt/noise.txt", ["frequency", "onoise_spectrum"],
           [[frequency, 3e-11 * (1 + 100 / frequency)] for frequency in np.logspace(1.7, 4.3, 12)])
    (runs / "thd/spec").mkdir(parents=True)
    (runs / "thd/spec/values.csv").write_text("row,where,value,unit,netlist\nthd,tt,0.53,%,schematic\n"
                                             "thd,slow,0.66,%,schematic\nthd,fast,0.41,%,schematic\n"
                                             "thd_stretch,tt,0.53,%,schematic\n")
    records.mkdir()
    (records / "model_temperature.csv").write_text("temperature_c,code,f0_hz,f0_bp_hz,f0_lp_hz\n"
                                                   "0,25,1004.3,1003.9,1004.3\n70,25,990.1,989.6,990.1\n")
    (records / "model_thd.csv").write_text("corner,peak_na,share_of_full_scale,thd_pct\n" + "".join(
        f"{corner},{share * scale:.1f},{share:.3f},{value}\n" for corner, scale in (("tt", 1000), ("slow", 900),
                                                                                   ("fast", 1100))
        for share, value in ((0.5, 1.6e-6), (1.0, 1.08), (1.1, 4.5))))
    (records / "model_mismatch.csv").write_text("sample,code,f0_hz,f0_untrimmed_hz\n0,26,1010.2,930.5\n"
                                                "1,24,970.9,1061.0\n")
    return runs, records


def run(arguments):
    with contextlib.redirect_stdout(io.StringIO()), contextlib.redirect_stderr(io.StringIO()) as errors:
        status = plot_datasheet.main([str(argument) for argument in arguments])
    return status, errors.getvalue()


class PlotTest(unittest.TestCase):
    def setUp(self):
        self.folder = Path(self.enterContext(tempfile.TemporaryDirectory()))
        self.runs, self.records = write_sources(self.folder)
        self.out = self.folder / "out"

    def arguments(self, *plots):
        return ["--runs", self.runs, "--records", self.records, "--out", self.out, *plots]

    def test_every_plot_is_drawn(self):
        status, errors = run(self.arguments())
        self.assertEqual(status, 0, errors)
        for _, file_name in plot_datasheet.PLOTS.values():
            self.assertGreater((self.out / file_name).stat().st_size, 5000, file_name)

    def test_code_from_the_bits(self):
        table = plot_datasheet.table(self.runs / "trim/spec/trim/tt/trim_a.txt")
        self.assertEqual(list(plot_datasheet.code_of(table)), [32, 32, 32, 25, 25, 25, 25, 25, 25])

    def test_missing_corner_fails(self):
        (self.runs / "trim/spec/trim/slow/trim_b.txt").unlink()
        status, errors = run(self.arguments("response"))
        self.assertEqual(status, 1)
        self.assertIn("no such file", errors)

    def test_garbled_record_fails(self):
        (self.records / "model_mismatch.csv").write_text("sample,code,f0_hz,f0_untrimmed_hz\n0,26,1010.2,x\n")
        status, errors = run(self.arguments("mismatch", "temperature"))
        self.assertEqual(status, 1)
        self.assertIn("f0_untrimmed_hz", errors)
        self.assertTrue((self.out / "datasheet_temperature.png").exists())

    def test_missing_transistor_thd_fails(self):
        (self.runs / "thd/spec/values.csv").write_text("row,where,value,unit,netlist\nthd,tt,0.53,%,schematic\n")
        status, errors = run(self.arguments("thd"))
        self.assertEqual(status, 1)
        self.assertIn("0 figures at slow", errors)


if __name__ == "__main__":
    unittest.main()
