"""Tests of scripts/measure.py on synthetic signals, on what ngspice writes for tests/cases/measure/rlc.sp and on
the garbled files beside it."""

import importlib.util
import math
import os
import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "measure.py"
CASES = ROOT / "tests" / "cases" / "measure"
BOLTZMANN = 1.380649e-23
RLC_FILES = ("rlc_ac.txt", "rlc_noise.txt", "rlc_tran.txt")
NGSPICE_SECONDS = 120


def load_measure():
    spec = importlib.util.spec_from_file_location("measure", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


measure = load_measure()


def run_rlc(folder):
    """Run ngspice on rlc.sp in folder and return what went wrong, or None."""
    try:
        done = subprocess.run(["ngspice", "-b", str(CASES / "rlc.sp")], cwd=folder, capture_output=True, text=True,
                              stdin=subprocess.DEVNULL, timeout=NGSPICE_SECONDS)
    except FileNotFoundError:
        return "ngspice is not on PATH"
    except subprocess.TimeoutExpired:
        return f"ngspice ran over {NGSPICE_SECONDS} s on rlc.sp"
    lines = (done.stdout + done.stderr).splitlines()
    errors = [line.strip() for line in lines if re.match(r"\s*error", line, re.IGNORECASE)]
    missing = [name for name in RLC_FILES if not (folder / name).is_file()]
    if done.returncode or errors or missing:
        return (f"ngspice on rlc.sp exited with {done.returncode}, printed {errors[:3] or lines[-3:]} "
                f"and did not write {missing}")
    return None


_rlc = {}


def rlc(name):
    """Path of a file that ngspice writes for rlc.sp, which runs once, on first use, in a temporary folder."""
    if "folder" not in _rlc:
        _rlc["folder"] = tempfile.TemporaryDirectory(prefix="measure_rlc")
        _rlc["error"] = run_rlc(Path(_rlc["folder"].name))
    if _rlc["error"]:
        raise RuntimeError(_rlc["error"])
    return Path(_rlc["folder"].name) / name


def tearDownModule():
    if "folder" in _rlc:
        _rlc.pop("folder").cleanup()


def write_wrdata(path, scale_name, scale, columns):
    """Write columns as ngspice wrdata does with wr_singlescale and wr_vecnames."""
    names = [scale_name]
    data = [np.asarray(scale, dtype=float)]
    for name, values in columns:
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            data += [values.real, values.imag]
        else:
            names.append(name)
            data.append(values.astype(float))
    with open(path, "w") as stream:
        stream.write(" " + "".join(f"{name:<16}" for name in names) + "\n")
        for row in zip(*data):
            stream.write("".join(f"{value: .8e} " for value in row) + "\n")
    return path


def run_command(*arguments, environment=None, folder=None):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env.update(environment or {})
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], capture_output=True, text=True,
                          env=env, cwd=folder, timeout=60)


def figures(output):
    result = {}
    for line in output.splitlines():
        name, value = line.split(" = ")
        result[name] = float(value)
    return result


def log_grid(start, stop, per_decade=41):
    count = int(round(per_decade * math.log10(stop / start))) + 1
    return np.logspace(math.log10(start), math.log10(stop), count)


def biquad(frequency, centre, quality, sign=1):
    """Low-pass and band-pass responses 1/(s^2/w0^2 + s/(Q w0) + 1) and (s/(Q w0)) times that."""
    s = 2j * np.pi * frequency
    w0 = 2 * np.pi * centre
    low_pass = 1 / (s**2 / w0**2 + s / (quality * w0) + 1)
    return sign * low_pass, sign * s / (quality * w0) * low_pass


def poles_loop(frequency, gain, poles):
    response = np.full(len(frequency), gain, dtype=complex)
    for pole in poles:
        response /= 1 + 1j * frequency / pole
    return response


def analytic_margin(gain, poles):
    """Phase margin of gain/prod(1 + s/p) by bisection on the unity crossing."""
    def magnitude(f):
        return gain / math.prod(math.hypot(1, f / pole) for pole in poles)

    low, high = min(poles) * 1e-3, max(poles) * 1e3
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if magnitude(middle) > 1 else (low, middle)
    return 180 - sum(math.degrees(math.atan(low / pole)) for pole in poles)


def ramp_step(time, at, edge, low=0.0, high=1.2):
    """A step from low to high whose linear edge is centred on at."""
    return low + (high - low) * np.clip((time - at) / edge + 0.5, 0, 1)


def square_wave(time, period, edge, delay=0.0, high=1.2):
    """A clock whose rising edges are centred on delay + k period."""
    phase = ((time - delay + edge / 2) % period) / period
    knots = [0, edge / period, 0.5, 0.5 + edge / period, 1]
    return high * np.interp(phase, knots, [0, 1, 1, 0, 0])


class Folder(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def table(self, scale_name, scale, *columns):
        path = write_wrdata(Path(self.folder.name) / "case.txt", scale_name, scale, columns)
        return measure.read_wrdata(str(path))


class ReadTest(Folder):
    def test_ngspice_ac_file(self):
        table = measure.read_wrdata(str(rlc("rlc_ac.txt")))
        self.assertEqual(table.scale_name, "frequency")
        self.assertEqual(list(table.columns), ["i(vbp)", "i(vlp)", "v(t)"])
        self.assertTrue(np.iscomplexobj(table.complex("I(VBP)")))
        self.assertAlmostEqual(table.scale[0], 10.0)
        self.assertAlmostEqual(table.complex("i(vlp)")[0].real, -1e-6, delta=1e-12)

    def test_ngspice_noise_file(self):
        table = measure.read_wrdata(str(rlc("rlc_noise.txt")))
        self.assertEqual(list(table.columns), ["onoise_spectrum", "inoise_spectrum"])
        self.assertFalse(np.iscomplexobj(table.real("onoise_spectrum")))

    def test_ngspice_tran_file(self):
        table = measure.read_wrdata(str(rlc("rlc_tran.txt")))
        self.assertEqual(table.scale_name, "time")
        self.assertAlmostEqual(table.real("i(vdd)")[0], -1.2e-6, delta=1e-15)

    def test_missing_file(self):
        with self.assertRaisesRegex(measure.MeasureError, "no such file"):
            measure.read_wrdata(str(CASES / "absent.txt"))

    def test_empty_file(self):
        path = Path(self.folder.name) / "empty.txt"
        path.write_text("\n")
        with self.assertRaisesRegex(measure.MeasureError, "empty"):
            measure.read_wrdata(str(path))

    def test_missing_column(self):
        table = measure.read_wrdata(str(rlc("rlc_ac.txt")))
        with self.assertRaisesRegex(measure.MeasureError, "no column 'i\\(vout\\)'"):
            table.column("i(vout)")

    def test_real_and_complex_kinds(self):
        ac = measure.read_wrdata(str(rlc("rlc_ac.txt")))
        noise = measure.read_wrdata(str(rlc("rlc_noise.txt")))
        with self.assertRaisesRegex(measure.MeasureError, "complex"):
            ac.real("v(t)")
        with self.assertRaisesRegex(measure.MeasureError, "real"):
            noise.complex("onoise_spectrum")

    def test_garbled_files(self):
        expected = {
            "truncated.txt": "garbled line 5",
            "word.txt": "garbled line 4",
            "appended.txt": "garbled line 4",
            "nan.txt": "NaN or infinite value on line 3",
            "no_header.txt": "no header",
            "unscaled.txt": "wr_singlescale",
        }
        for name, message in expected.items():
            with self.subTest(name=name), self.assertRaisesRegex(measure.MeasureError, message):
                measure.read_wrdata(str(CASES / name))

    def test_too_few_points(self):
        with self.assertRaisesRegex(measure.MeasureError, "too few points"):
            self.table("time", [0.0], ("i(vdd)", [-1e-6]))

    def test_repeated_vector(self):
        path = Path(self.folder.name) / "repeat.txt"
        path.write_text(" time v(a) v(b) v(a)\n 0 1 2 3\n 1 1 2 3\n")
        with self.assertRaisesRegex(measure.MeasureError, "more than once"):
            measure.read_wrdata(str(path))

    def test_decreasing_time(self):
        table = self.table("time", [0.0, 2.0, 1.0], ("i(vdd)", [-1.0, -1.0, -1.0]))
        with self.assertRaisesRegex(measure.MeasureError, "decreases"):
            measure.measure_supply(table, "i(vdd)", 0.0)


class AcTest(Folder):
    def ac_table(self, frequency, low_pass, band_pass):
        return self.table("frequency", frequency, ("i(vbp)", band_pass), ("i(vlp)", low_pass))

    def test_known_centre_and_quality(self):
        frequency = log_grid(10, 100e3)
        for centre, quality in [(1000, 1.0), (500, 1.0), (2000, 1.0), (1000, 2.0), (730, 0.7), (1300, 5.0)]:
            with self.subTest(centre=centre, quality=quality):
                figures = measure.measure_ac(self.ac_table(frequency, *biquad(frequency, centre, quality)),
                                             "i(vbp)", "i(vlp)")
                self.assertAlmostEqual(figures["f0_bp_hz"], centre, delta=centre * 1e-3)
                self.assertAlmostEqual(figures["f0_lp_hz"], centre, delta=centre * 1e-3)
                self.assertAlmostEqual(figures["q_bp"], quality, delta=quality * 5e-3)

    def test_inverted_outputs(self):
        frequency = log_grid(10, 100e3)
        low_pass, band_pass = biquad(frequency, 1000, 1.0, sign=-1)
        figures = measure.measure_ac(self.ac_table(frequency, low_pass, band_pass), "i(vbp)", "i(vlp)")
        self.assertAlmostEqual(figures["f0_lp_hz"], 1000, delta=1)
        self.assertAlmostEqual(figures["f0_bp_hz"], 1000, delta=1)
        self.assertAlmostEqual(figures["q_bp"], 1.0, delta=5e-3)

    def test_worse_of_two_in_both_orders(self):
        frequency = log_grid(10, 100e3)
        for band_pass_centre, low_pass_centre, worse in [(1000, 1040, 1040), (1040, 1000, 1040),
                                                         (960, 1020, 960), (1020, 960, 960)]:
            with self.subTest(band_pass=band_pass_centre, low_pass=low_pass_centre):
                low_pass = biquad(frequency, low_pass_centre, 1.0)[0]
                band_pass = biquad(frequency, band_pass_centre, 1.0)[1]
                figures = measure.measure_ac(self.ac_table(frequency, low_pass, band_pass), "i(vbp)", "i(vlp)")
                self.assertAlmostEqual(figures["f0_hz"], worse, delta=1)

    def test_target(self):
        frequency = log_grid(10, 100e3)
        low_pass = biquad(frequency, 600, 1.0)[0]
        band_pass = biquad(frequency, 1000, 1.0)[1]
        table = self.ac_table(frequency, low_pass, band_pass)
        self.assertAlmostEqual(measure.measure_ac(table, "i(vbp)", "i(vlp)", target=1000)["f0_hz"], 600, delta=1)
        self.assertAlmostEqual(measure.measure_ac(table, "i(vbp)", "i(vlp)", target=600)["f0_hz"], 1000, delta=1)

    def test_ngspice_biquad(self):
        table = measure.read_wrdata(str(rlc("rlc_ac.txt")))
        figures = measure.measure_ac(table, "i(vbp)", "i(vlp)")
        self.assertAlmostEqual(figures["f0_bp_hz"], 1000, delta=1)
        self.assertAlmostEqual(figures["f0_lp_hz"], 1000, delta=1)
        self.assertAlmostEqual(figures["q_bp"], 1.0, delta=5e-3)

    def test_peak_outside_sweep(self):
        frequency = log_grid(10, 700)
        with self.assertRaisesRegex(measure.MeasureError, "edge of the sweep"):
            measure.measure_ac(self.ac_table(frequency, *biquad(frequency, 1000, 1.0)), "i(vbp)", "i(vlp)")

    def test_low_pass_never_turns(self):
        frequency = log_grid(10, 100e3)
        low_pass = biquad(frequency, 200e3, 1.0)[0]
        band_pass = biquad(frequency, 1000, 1.0)[1]
        with self.assertRaisesRegex(measure.MeasureError, "never turns"):
            measure.measure_ac(self.ac_table(frequency, low_pass, band_pass), "i(vbp)", "i(vlp)")

    def test_sweep_starting_too_high(self):
        frequency = log_grid(300, 100e3)
        with self.assertRaisesRegex(measure.MeasureError, "start the sweep lower"):
            measure.measure_ac(self.ac_table(frequency, *biquad(frequency, 1000, 1.0)), "i(vbp)", "i(vlp)")

    def test_band_edge_outside_sweep(self):
        frequency = log_grid(10, 1200)
        with self.assertRaisesRegex(measure.MeasureError, "3 dB"):
            measure.measure_ac(self.ac_table(frequency, *biquad(frequency, 1000, 1.0)), "i(vbp)", "i(vlp)")

    def test_sweep_too_coarse_for_quality(self):
        frequency = log_grid(10, 100e3)
        with self.assertRaisesRegex(measure.MeasureError, "finer sweep"):
            measure.measure_ac(self.ac_table(frequency, *biquad(frequency, 1000, 10.0)), "i(vbp)", "i(vlp)")

    def test_transient_file_refused(self):
        table = measure.read_wrdata(str(rlc("rlc_tran.txt")))
        with self.assertRaisesRegex(measure.MeasureError, "expected 'frequency'"):
            measure.measure_ac(table, "i(vdd)", "i(vhd)")


class FreezeTest(Folder):
    period = 661.8e-6

    def signals(self, release_periods=2.3, done_periods=14.5, clock_period=None):
        period = clock_period or self.period
        time = np.arange(0, 20 * self.period, self.period / 200)
        release = release_periods * self.period
        edge = self.period / 50
        reset = ramp_step(time, release, 10 * edge)
        done = ramp_step(time, release + done_periods * self.period, edge)
        clock = square_wave(time, period, edge, delay=0.1 * self.period)
        return time, reset, done, clock

    def freeze(self, time, reset, done, clock):
        table = self.table("time", time, ("v(rst_n)", reset), ("v(done)", done), ("v(clk)", clock))
        return measure.measure_freeze(table, "v(rst_n)", "v(done)", "v(clk)", 1.2)["freeze_cycles"]

    def test_known_answer(self):
        self.assertAlmostEqual(self.freeze(*self.signals()), 14.5, delta=0.01)

    def test_other_count(self):
        self.assertAlmostEqual(self.freeze(*self.signals(done_periods=9.5)), 9.5, delta=0.01)

    def test_clock_period_used(self):
        self.assertAlmostEqual(self.freeze(*self.signals(clock_period=2 * self.period)), 7.25, delta=0.01)

    def test_rising_clock_edges(self):
        time, reset, done, clock = self.signals()
        edge = self.period / 50
        duty = np.clip(0.1 + 0.8 * time / time[-1], 0.1, 0.9)
        phase = ((time - 0.1 * self.period + edge / 2) % self.period) / self.period
        clock = 1.2 * np.clip(np.minimum(phase * self.period / edge, (duty - phase) * self.period / edge + 1), 0, 1)
        self.assertAlmostEqual(self.freeze(time, reset, done, clock), 14.5, delta=0.01)

    def test_clock_before_release_ignored(self):
        time, reset, done, clock = self.signals()
        slow = square_wave(time, 2 * self.period, self.period / 50, delay=0.1 * self.period)
        clock = np.where(time < 2.3 * self.period, slow, clock)
        self.assertAlmostEqual(self.freeze(time, reset, done, clock), 14.5, delta=0.01)

    def test_falling_done_does_not_count(self):
        time, reset, done, clock = self.signals()
        later = done - ramp_step(time, 17.5 * self.period, self.period / 50)
        self.assertAlmostEqual(self.freeze(time, reset, later, clock), 14.5, delta=0.01)
        with self.assertRaisesRegex(measure.MeasureError, "already high at reset release"):
            self.freeze(time, reset, 1.2 - done, clock)

    def test_inverted_reset(self):
        time, reset, done, clock = self.signals()
        with self.assertRaisesRegex(measure.MeasureError, "never rises"):
            self.freeze(time, 1.2 - reset, done, clock)

    def test_done_before_release(self):
        time, reset, done, clock = self.signals(release_periods=16.0, done_periods=-2.0)
        with self.assertRaisesRegex(measure.MeasureError, "before reset release"):
            self.freeze(time, reset, done, clock)

    def test_swapped_reset_and_done(self):
        time, reset, done, clock = self.signals()
        with self.assertRaisesRegex(measure.MeasureError, "before reset release"):
            self.freeze(time, done, reset, clock)

    def test_reset_never_released(self):
        time, reset, done, clock = self.signals()
        with self.assertRaisesRegex(measure.MeasureError, "never rises"):
            self.freeze(time, np.zeros_like(time), done, clock)

    def test_reset_asserted_again(self):
        time, reset, done, clock = self.signals()
        reset = reset - ramp_step(time, 8 * self.period, self.period / 50)
        with self.assertRaisesRegex(measure.MeasureError, "falls again"):
            self.freeze(time, reset, done, clock)

    def test_ngspice_sources(self):
        table = measure.read_wrdata(str(rlc("rlc_tran.txt")))
        cycles = measure.measure_freeze(table, "v(rst_n)", "v(done)", "v(clk)", 1.2)["freeze_cycles"]
        self.assertAlmostEqual(cycles, 14.5, delta=0.01)


class SupplyTest(Folder):
    def test_constant_and_double(self):
        time = np.linspace(0, 1e-3, 101)
        for current, expected in [(-2e-6, 2.0), (-4e-6, 4.0)]:
            with self.subTest(current=current):
                table = self.table("time", time, ("i(vdd)", np.full_like(time, current)))
                self.assertAlmostEqual(measure.measure_supply(table, "i(vdd)", 0.0)["idd_ua"], expected, places=6)

    def test_sine_over_whole_periods(self):
        time = np.sort(np.concatenate(([0.0, 1e-3], np.random.default_rng(1).uniform(0, 1e-3, 3000))))
        current = -1e-6 * (3 + np.sin(2 * np.pi * 5e3 * time))
        table = self.table("time", time, ("i(vdd)", current))
        self.assertAlmostEqual(measure.measure_supply(table, "i(vdd)", 0.0, 1e-3)["idd_ua"], 3.0, delta=1e-3)

    def test_window_edges_interpolated(self):
        time = np.array([0.0, 1e-3, 4e-3, 4e-3, 10e-3])
        current = np.array([-1e-6, -1e-6, -1e-6, -3e-6, -3e-6])
        table = self.table("time", time, ("i(vdd)", current))
        self.assertAlmostEqual(measure.measure_supply(table, "i(vdd)", 2e-3, 6e-3)["idd_ua"], 2.0, places=6)
        self.assertAlmostEqual(measure.measure_supply(table, "i(vdd)", 5e-3)["idd_ua"], 3.0, places=6)

    def test_current_into_supply(self):
        time = np.linspace(0, 1e-3, 11)
        table = self.table("time", time, ("i(vdd)", np.full_like(time, 2e-6)))
        with self.assertRaisesRegex(measure.MeasureError, "into the supply"):
            measure.measure_supply(table, "i(vdd)", 0.0)

    def test_window_outside_run(self):
        time = np.linspace(0, 1e-3, 11)
        table = self.table("time", time, ("i(vdd)", np.full_like(time, -2e-6)))
        for start, stop in [(-1e-4, 1e-3), (0.0, 2e-3), (5e-4, 5e-4)]:
            with self.subTest(start=start, stop=stop), self.assertRaisesRegex(measure.MeasureError, "window"):
                measure.measure_supply(table, "i(vdd)", start, stop)

    def test_ngspice_supply(self):
        table = measure.read_wrdata(str(rlc("rlc_tran.txt")))
        figures = measure.measure_supply(table, "i(vdd)", 0.0, 10e-3)
        self.assertAlmostEqual(figures["idd_ua"], 1.2 + 1.0 * 2.001e-3 / 10e-3, delta=1e-4)


class ThdTest(Folder):
    frequency = 200.0

    def signal(self, harmonics, offset=0.0, periods=5, uniform=False, amplitude=500e-9):
        period = 1 / self.frequency
        if uniform:
            time = np.arange(0, periods * period, period / 300)
        else:
            steps = period / 300 * (0.3 + 1.4 * np.random.default_rng(7).random(400 * periods))
            time = np.concatenate(([0.0], np.cumsum(steps)))
        omega = 2 * np.pi * self.frequency
        values = offset + amplitude * np.sin(omega * time + 0.4)
        for order, fraction in harmonics.items():
            values += fraction * amplitude * np.sin(order * omega * time + 0.3 * order)
        return time, values

    def thd(self, time, values, periods=2, frequency=None):
        table = self.table("time", time, ("i(vlp)", values))
        return measure.measure_thd(table, "i(vlp)", frequency or self.frequency, periods)["thd_pct"]

    def test_known_harmonics(self):
        cases = [({2: 0.01}, 1.0), ({3: 0.003}, 0.3), ({2: 0.005}, 0.5), ({2: 0.01, 3: 0.003}, math.hypot(1, 0.3)),
                 ({9: 0.002}, 0.2), ({}, 0.0)]
        for harmonics, expected in cases:
            with self.subTest(harmonics=harmonics):
                self.assertAlmostEqual(self.thd(*self.signal(harmonics)), expected, delta=0.005)

    def test_offset_ignored(self):
        self.assertAlmostEqual(self.thd(*self.signal({2: 0.01}, offset=2e-6)), 1.0, delta=0.005)

    def test_uniform_steps(self):
        self.assertAlmostEqual(self.thd(*self.signal({3: 0.003}, uniform=True)), 0.3, delta=0.002)

    def test_tenth_harmonic_left_out(self):
        self.assertAlmostEqual(self.thd(*self.signal({10: 0.01})), 0.0, delta=0.005)

    def test_only_last_periods(self):
        time, values = self.signal({2: 0.01})
        early = time < time[-1] - 2 / self.frequency
        values[early] += 0.05 * 500e-9 * np.sin(3 * 2 * np.pi * self.frequency * time[early])
        self.assertAlmostEqual(self.thd(time, values, periods=2), 1.0, delta=0.005)
        self.assertGreater(self.thd(time, values, periods=4), 1.5)

    def test_run_too_short(self):
        time, values = self.signal({2: 0.01}, periods=1)
        with self.assertRaisesRegex(measure.MeasureError, "shorter than 2 periods"):
            self.thd(time, values)

    def test_wrong_frequency(self):
        time, values = self.signal({2: 0.01})
        with self.assertRaisesRegex(measure.MeasureError, "no dominant component"):
            self.thd(time, values, frequency=self.frequency / 2)

    def test_too_few_points(self):
        period = 1 / self.frequency
        time = np.arange(0, 3 * period, period / 20)
        with self.assertRaisesRegex(measure.MeasureError, "too few points"):
            self.thd(time, np.sin(2 * np.pi * self.frequency * time))

    def test_ngspice_sources(self):
        table = measure.read_wrdata(str(rlc("rlc_tran.txt")))
        self.assertAlmostEqual(measure.measure_thd(table, "i(vhd)", 200.0)["thd_pct"], 1.0, delta=0.01)


class NoiseTest(Folder):
    def test_white_density(self):
        frequency = log_grid(13, 77e3, 20)
        for density, expected_db in [(1e-11, 57.0333), (2e-11, 51.0127)]:
            with self.subTest(density=density):
                table = self.table("frequency", frequency, ("onoise_spectrum", np.full_like(frequency, density)))
                figures = measure.measure_noise(table)
                self.assertAlmostEqual(figures["noise_rms"], density * math.sqrt(9900), delta=density * 1e-6)
                self.assertAlmostEqual(figures["dr_db"], expected_db, delta=1e-3)

    def test_band_and_peak(self):
        frequency = log_grid(13, 77e3, 20)
        table = self.table("frequency", frequency, ("onoise_spectrum", np.full_like(frequency, 1e-9)))
        figures = measure.measure_noise(table, low=1000.0, high=2000.0, peak=2.0)
        self.assertAlmostEqual(figures["noise_rms"], 1e-9 * math.sqrt(1000), delta=1e-15)
        self.assertAlmostEqual(figures["dr_db"], 20 * math.log10(math.sqrt(2) / (1e-9 * math.sqrt(1000))), delta=1e-6)

    def test_flicker_density(self):
        frequency = log_grid(13, 77e3)
        table = self.table("frequency", frequency, ("v(out)", np.sqrt(1e-16 / frequency)))
        figures = measure.measure_noise(table, "v(out)")
        self.assertAlmostEqual(figures["noise_rms"] ** 2, 1e-16 * math.log(100), delta=1e-16 * math.log(100) * 1e-3)

    def test_ngspice_resistor_noise(self):
        table = measure.read_wrdata(str(rlc("rlc_noise.txt")))
        frequency = np.linspace(100, 10e3, 200001)
        low_pass = biquad(frequency, 1000.0, 1.0)[0]
        density = 4 * BOLTZMANN * 300.15 * 6283.185 * np.abs(low_pass) ** 2
        expected = math.sqrt(np.trapezoid(density, frequency))
        figures = measure.measure_noise(table, peak=1.0)
        self.assertAlmostEqual(figures["noise_rms"], expected, delta=expected * 5e-3)

    def test_band_outside_sweep(self):
        frequency = log_grid(200, 77e3, 20)
        table = self.table("frequency", frequency, ("onoise_spectrum", np.full_like(frequency, 1e-11)))
        with self.assertRaisesRegex(measure.MeasureError, "not inside the sweep"):
            measure.measure_noise(table)

    def test_complex_column(self):
        table = measure.read_wrdata(str(rlc("rlc_ac.txt")))
        with self.assertRaisesRegex(measure.MeasureError, "complex"):
            measure.measure_noise(table, "i(vlp)")

    def test_negative_density(self):
        frequency = log_grid(13, 77e3, 20)
        table = self.table("frequency", frequency, ("onoise_spectrum", np.full_like(frequency, -1e-11)))
        with self.assertRaisesRegex(measure.MeasureError, "negative"):
            measure.measure_noise(table)

    def test_silent_output(self):
        frequency = log_grid(13, 77e3, 20)
        table = self.table("frequency", frequency, ("onoise_spectrum", np.zeros_like(frequency)))
        with self.assertRaisesRegex(measure.MeasureError, "no noise"):
            measure.measure_noise(table)


class MarginTest(Folder):
    frequency = log_grid(1, 10e6)

    def margins(self, loops, inverting=False):
        table = self.table("frequency", self.frequency,
                           *((name, poles_loop(self.frequency, gain, poles)) for name, (gain, poles) in loops.items()))
        return measure.measure_margin(table, {name.strip("v()"): name for name in loops}, inverting)

    def test_two_pole_loops(self):
        for gain, poles in [(100, (10, 1e3)), (1000, (100, 10e3)), (30, (50, 200))]:
            with self.subTest(gain=gain, poles=poles):
                margin = self.margins({"v(t)": (gain, poles)})["pm_deg"]
                self.assertAlmostEqual(margin, analytic_margin(gain, poles), delta=0.2)

    def test_phase_beyond_minus_180(self):
        margin = self.margins({"v(t)": (20, (100, 100, 100))})["pm_deg"]
        self.assertAlmostEqual(margin, analytic_margin(20, (100, 100, 100)), delta=0.2)
        self.assertLess(margin, 0)

    def test_least_in_both_orders(self):
        wide = (100, (10, 10e3))
        narrow = (1000, (10, 10e3))
        expected = analytic_margin(*narrow)
        self.assertLess(expected + 10, analytic_margin(*wide))
        for loops in [{"v(ta)": wide, "v(tb)": narrow}, {"v(ta)": narrow, "v(tb)": wide}]:
            with self.subTest(first=list(loops.values())[0]):
                figures = self.margins(loops)
                self.assertAlmostEqual(figures["pm_deg"], expected, delta=0.2)
                self.assertEqual(set(figures), {"pm_deg", "pm_deg_ta", "pm_deg_tb"})
                self.assertAlmostEqual(figures["pm_deg_ta"], analytic_margin(*loops["v(ta)"]), delta=0.2)

    def test_inverting_column(self):
        gain, poles = 100, (10, 1e3)
        inverted = -poles_loop(self.frequency, gain, poles)
        table = self.table("frequency", self.frequency, ("v(t)", inverted))
        with self.assertRaisesRegex(measure.MeasureError, "--inverting"):
            measure.measure_margin(table, {"t": "v(t)"})
        margin = measure.measure_margin(table, {"t": "v(t)"}, inverting=True)["pm_deg"]
        self.assertAlmostEqual(margin, analytic_margin(gain, poles), delta=0.2)

    def test_never_crosses_unity(self):
        with self.assertRaisesRegex(measure.MeasureError, "never falls through unity"):
            self.margins({"v(t)": (0.5, (10, 1e3))})

    def test_crossing_beyond_sweep(self):
        with self.assertRaisesRegex(measure.MeasureError, "never falls through unity"):
            self.margins({"v(t)": (1e9, (1e3, 1e6))})

    def test_one_failing_loop_fails(self):
        with self.assertRaisesRegex(measure.MeasureError, "v\\(tb\\)"):
            self.margins({"v(ta)": (100, (10, 1e3)), "v(tb)": (0.5, (10, 1e3))})

    def test_ngspice_loop(self):
        table = measure.read_wrdata(str(rlc("rlc_ac.txt")))
        margin = measure.measure_margin(table, {"t": "v(t)"})["pm_deg"]
        self.assertAlmostEqual(margin, analytic_margin(100, (10, 1e3)), delta=0.2)


class OffsetTest(Folder):
    vdd = 1.2

    def comparator(self, offset, hysteresis, up_first=True, reference=0.6, output_high_at_start=False):
        """A triangle ramp of 0.4 V around the reference and an ideal comparator with finite edges."""
        slope = 100.0
        half = 0.4 / slope
        time = np.arange(0, 2 * half, half / 4000)
        low, high = reference - 0.2, reference + 0.2
        up_trip = reference + offset + hysteresis / 2
        down_trip = reference + offset - hysteresis / 2
        edge = half / 500
        if up_first:
            ramp = np.where(time < half, low + slope * time, high - slope * (time - half))
            up_time, down_time = (up_trip - low) / slope, half + (high - down_trip) / slope
            output = ramp_step(time, up_time, edge, high=self.vdd) - ramp_step(time, down_time, edge, high=self.vdd)
        else:
            ramp = np.where(time < half, high - slope * time, low + slope * (time - half))
            down_time, up_time = (high - down_trip) / slope, half + (up_trip - low) / slope
            output = (self.vdd - ramp_step(time, down_time, edge, high=self.vdd)
                      + ramp_step(time, up_time, edge, high=self.vdd))
        if output_high_at_start:
            output = np.maximum(output, ramp_step(-time, -edge, edge, high=self.vdd))
        return time, ramp, output

    def offset(self, time, ramp, output, reference=0.6, reference_values=None):
        columns = [("v(inp)", ramp), ("v(out)", output)]
        if reference_values is not None:
            columns.append(("v(vhi)", reference_values))
            table = self.table("time", time, *columns)
            return measure.measure_offset(table, "v(inp)", "v(out)", self.vdd, reference_name="v(vhi)")
        table = self.table("time", time, *columns)
        return measure.measure_offset(table, "v(inp)", "v(out)", self.vdd, reference=reference)

    def test_known_offset_and_hysteresis(self):
        for offset, hysteresis, up_first in [(3e-3, 10e-3, True), (-3e-3, 10e-3, True), (3e-3, 20e-3, False),
                                             (-5e-3, 4e-3, False)]:
            with self.subTest(offset=offset, hysteresis=hysteresis, up_first=up_first):
                figures = self.offset(*self.comparator(offset, hysteresis, up_first))
                self.assertAlmostEqual(figures["offset_mv"], offset * 1e3, delta=0.02)
                self.assertAlmostEqual(figures["hysteresis_mv"], hysteresis * 1e3, delta=0.02)

    def test_reference_column(self):
        time, ramp, output = self.comparator(2e-3, 6e-3, reference=0.7)
        figures = self.offset(time, ramp, output, reference_values=np.full_like(time, 0.7))
        self.assertAlmostEqual(figures["offset_mv"], 2.0, delta=0.02)
        self.assertAlmostEqual(figures["hysteresis_mv"], 6.0, delta=0.02)
        figures = self.offset(time, ramp, output, reference=0.6)
        self.assertAlmostEqual(figures["offset_mv"], 102.0, delta=0.02)

    def test_falling_edge_in_rising_ramp_ignored(self):
        time, ramp, output = self.comparator(3e-3, 10e-3, output_high_at_start=True)
        figures = self.offset(time, ramp, output)
        self.assertAlmostEqual(figures["offset_mv"], 3.0, delta=0.02)
        self.assertAlmostEqual(figures["hysteresis_mv"], 10.0, delta=0.02)

    def test_inverted_output(self):
        time, ramp, output = self.comparator(3e-3, 10e-3)
        with self.assertRaisesRegex(measure.MeasureError, "rising ramp"):
            self.offset(time, ramp, self.vdd - output)

    def test_missing_fall(self):
        time, ramp, output = self.comparator(3e-3, 10e-3)
        output = ramp_step(time, time[np.argmax(output > 0.6)], time[1] * 4, high=self.vdd)
        with self.assertRaisesRegex(measure.MeasureError, "never falls"):
            self.offset(time, ramp, output)

    def test_one_ramp_only(self):
        time, ramp, output = self.comparator(3e-3, 10e-3)
        rising = time < time[-1] / 2
        with self.assertRaisesRegex(measure.MeasureError, "falling ramp"):
            self.offset(time[rising], ramp[rising], output[rising])

    def test_flat_input(self):
        time, ramp, output = self.comparator(3e-3, 10e-3)
        with self.assertRaisesRegex(measure.MeasureError, "does not ramp"):
            self.offset(time, np.full_like(ramp, 0.6), output)


class CommandTest(unittest.TestCase):
    def test_ac(self):
        result = run_command("ac", str(rlc("rlc_ac.txt")), "--bp", "i(vbp)", "--lp", "i(vlp)", "--target", "1000")
        self.assertEqual(result.returncode, 0, result.stderr)
        values = figures(result.stdout)
        self.assertEqual(list(values), ["f0_hz", "f0_bp_hz", "f0_lp_hz", "q_bp"])
        self.assertAlmostEqual(values["f0_hz"], 1000, delta=1)

    def test_freeze_with_vdd_from_environment(self):
        arguments = ["freeze", str(rlc("rlc_tran.txt")),
                     "--rst", "v(rst_n)", "--done", "v(done)", "--clock", "v(clk)"]
        result = run_command(*arguments, environment={"SIGNOFF_VDD": "1.2"})
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertAlmostEqual(figures(result.stdout)["freeze_cycles"], 14.5, delta=0.01)
        result = run_command(*arguments)
        self.assertEqual(result.returncode, 1)
        self.assertIn("SIGNOFF_VDD", result.stderr)

    def test_supply_thd_noise(self):
        cases = [
            (["supply", "rlc_tran.txt", "--column", "i(vdd)", "--start", "0", "--stop", "10e-3"], "idd_ua", 1.4001),
            (["thd", "rlc_tran.txt", "--column", "i(vhd)", "--freq", "200", "--periods", "2"], "thd_pct", 1.0),
            (["noise", "rlc_noise.txt", "--column", "onoise_spectrum", "--fmin", "100", "--fmax", "10e3",
              "--peak", "1e-6"], "dr_db", 20 * math.log10(1e-6 / math.sqrt(2) / 3.914e-7)),
        ]
        for arguments, name, expected in cases:
            with self.subTest(command=arguments[0]):
                result = run_command(*arguments, environment={"SIGNOFF_DIR": str(rlc("rlc_tran.txt").parent)})
                self.assertEqual(result.returncode, 0, result.stderr)
                self.assertAlmostEqual(figures(result.stdout)[name], expected, delta=abs(expected) * 1e-2)

    def test_margin_labels(self):
        result = run_command("margin", str(rlc("rlc_ac.txt")), "--loop", "main=v(t)", "--loop", "v(t)")
        self.assertEqual(result.returncode, 0, result.stderr)
        values = figures(result.stdout)
        self.assertEqual(list(values), ["pm_deg", "pm_deg_main", "pm_deg_v_t"])
        result = run_command("margin", str(rlc("rlc_ac.txt")), "--loop", "t=v(t)", "--loop", "t=v(t)")
        self.assertEqual(result.returncode, 1)
        result = run_command("margin", str(rlc("rlc_ac.txt")), "--loop", "v(t)", "--inverting")
        self.assertEqual(result.returncode, 1)

    def test_offset(self):
        with tempfile.TemporaryDirectory() as folder:
            time = np.linspace(0, 2e-3, 2001)
            ramp = 0.4 + 400 * np.minimum(time, 2e-3 - time)
            up_time, down_time = (0.604 - 0.4) / 400, 1e-3 + (0.8 - 0.598) / 400
            output = ramp_step(time, up_time, 4e-6) - ramp_step(time, down_time, 4e-6)
            path = write_wrdata(Path(folder) / "cmp.txt", "time", time, [("v(inp)", ramp), ("v(out)", output)])
            result = run_command("offset", str(path), "--input", "v(inp)", "--output", "v(out)",
                                 "--ref", "0.6", "--vdd", "1.2")
        self.assertEqual(result.returncode, 0, result.stderr)
        values = figures(result.stdout)
        self.assertAlmostEqual(values["offset_mv"], 1.0, delta=0.05)
        self.assertAlmostEqual(values["hysteresis_mv"], 6.0, delta=0.05)

    def test_errors_take_one_line(self):
        cases = [
            (["ac", str(CASES / "absent.txt"), "--bp", "i(vbp)", "--lp", "i(vlp)"], 1),
            (["ac", str(rlc("rlc_ac.txt")), "--bp", "i(vbx)", "--lp", "i(vlp)"], 1),
            (["supply", str(CASES / "nan.txt"), "--column", "i(vdd)", "--start", "0"], 1),
            (["supply", str(CASES / "truncated.txt"), "--column", "i(vdd)", "--start", "0"], 1),
            (["margin", str(rlc("rlc_ac.txt")), "--loop", "i(vbp)"], 1),
            (["thd", str(rlc("rlc_tran.txt")), "--column", "i(vhd)"], 2),
            (["noise", str(rlc("rlc_noise.txt")), "--peak", "one"], 2),
            (["nosuch", "file.txt"], 2),
        ]
        for arguments, status in cases:
            with self.subTest(arguments=arguments):
                result = run_command(*arguments)
                self.assertEqual(result.returncode, status)
                self.assertEqual(result.stdout, "")
                self.assertEqual(len(result.stderr.strip().splitlines()), 1, result.stderr)


if __name__ == "__main__":
    unittest.main()
