import importlib.util
import os
import tempfile
import unittest
from unittest import mock
from pathlib import Path

path = Path(__file__).resolve().parent.parent / "benches" / "trim.py"
spec = importlib.util.spec_from_file_location("trim_bench", path)
trim = importlib.util.module_from_spec(spec)
spec.loader.exec_module(trim)

HIGH, LOW = 1.2, 1e-7


class FrozenCodeTest(unittest.TestCase):
    def test_known_code(self):
        levels = [LOW, HIGH, LOW, HIGH, HIGH, LOW]
        self.assertEqual(trim.frozen_code(levels, HIGH, 1.2), 22)

    def test_bit_order_matters(self):
        levels = [HIGH, LOW, LOW, LOW, LOW, LOW]
        self.assertEqual(trim.frozen_code(levels, HIGH, 1.2), 32)
        self.assertEqual(trim.frozen_code(levels[::-1], HIGH, 1.2), 1)

    def test_undecided_level_fails(self):
        with self.assertRaises(trim.BenchError):
            trim.frozen_code([LOW, 0.6, LOW, LOW, LOW, LOW], HIGH, 1.2)

    def test_half_low_fails(self):
        with self.assertRaises(trim.BenchError):
            trim.frozen_code([LOW] * 6, LOW, 1.2)

    def test_missing_bit_fails(self):
        with self.assertRaises(trim.BenchError):
            trim.frozen_code([LOW] * 5, HIGH, 1.2)


class BiasCheckTest(unittest.TestCase):
    def log(self, bp, lp):
        return f"bias_bp = {bp}\nbias_lp = {lp}\n"

    def test_within_passes(self):
        trim.bias_check("B", self.log(1.05e-6, 0.95e-6), scale=1.0)

    def test_scale_applies(self):
        trim.bias_check("B", self.log(1.1e-6, 1.05e-6), scale=1.1)
        with self.assertRaises(trim.BenchError):
            trim.bias_check("B", self.log(1.1e-6, 1.05e-6), scale=0.9)

    def test_latched_output_fails_in_both_orders(self):
        for bp, lp in ((1.0e-6, 7e-11), (7e-11, 1.0e-6)):
            with self.assertRaises(trim.BenchError):
                trim.bias_check("B", self.log(bp, lp), scale=1.0)

    def test_missing_value_fails(self):
        with self.assertRaises(trim.BenchError):
            trim.bias_check("B", "bias_bp = 1e-6\n", scale=1.0)



class FinalState(unittest.TestCase):
    def test_known_answer(self):
        log = "v(xdut.xcore.v1)[length(time)-1] = 5.5e-01\nv(in)[length(time)-1] = 4.8e-01\n"
        self.assertEqual(trim.final_state(log, ["xdut.xcore.v1", "in"]), {"xdut.xcore.v1": 0.55, "in": 0.48})

    def test_missing_node_fails(self):
        with self.assertRaises(trim.BenchError):
            trim.final_state("v(in)[length(time)-1] = 4.8e-01\n", ["xdut.xcore.v1", "in"])


class FixedCodeTest(unittest.TestCase):
    def test_known_code(self):
        self.assertEqual(trim.fixed_code("* tuning code at tt\n.param fixed_code=24\n"), 24)
        self.assertEqual(trim.fixed_code(".PARAM fixed_code = 7 \n"), 7)

    def test_missing_fails(self):
        with self.assertRaises(trim.BenchError):
            trim.fixed_code("* fixed_code=24\n.param other=3\n")

    def test_garbled_fails(self):
        for text in (".param fixed_code=2x4\n", ".param fixed_code=64\n", ".param fixed_code=-1\n",
                     ".param fixed_code=24\n.param fixed_code=25\n"):
            with self.assertRaises(trim.BenchError):
                trim.fixed_code(text)


class CodeSourcesTest(unittest.TestCase):
    def test_bits_of_a_known_code(self):
        lines = trim.code_sources(24, 1).splitlines()
        self.assertIn("vcode4 code4 0 {vdd*1}", lines)
        self.assertIn("vcode3 code3 0 {vdd*1}", lines)
        for bit in (5, 2, 1, 0):
            self.assertIn(f"vcode{bit} code{bit} 0 {{vdd*0}}", lines)
        self.assertIn("vhalf half 0 {vdd*1}", lines)

    def test_ramped_sources(self):
        lines = trim.code_sources(1, 0, 10e-6).splitlines()
        self.assertIn("vcode0 code0 0 pwl(0 0 1e-05 {vdd*1})", lines)
        self.assertIn("vcode5 code5 0 pwl(0 0 1e-05 {vdd*0})", lines)
        self.assertIn("vhalf half 0 pwl(0 0 1e-05 {vdd*0})", lines)


class SameSolutionTest(unittest.TestCase):
    def log(self, bp, lp):
        return f"bias_bp = {bp}\nbias_lp = {lp}\n"

    def test_same_passes(self):
        trim.same_solution("C", self.log(1.0e-6, 0.95e-6), self.log(1.008e-6, 0.945e-6))

    def test_other_solution_fails_in_both_orders(self):
        for op in (self.log(1.015e-6, 0.95e-6), self.log(1.0e-6, 0.935e-6)):
            with self.assertRaises(trim.BenchError):
                trim.same_solution("C", self.log(1.0e-6, 0.95e-6), op)

    def test_latch_fails(self):
        with self.assertRaises(trim.BenchError):
            trim.same_solution("C", self.log(1.0e-6, 1.0e-6), self.log(1.9e-10, 1.2e-10))

    def test_last_print_counts(self):
        op = self.log(1.0e-6, 1.0e-6) + self.log(1.9e-10, 1.2e-10)
        with self.assertRaises(trim.BenchError):
            trim.same_solution("C", self.log(1.0e-6, 1.0e-6), op)

    def test_missing_or_garbled_fails(self):
        with self.assertRaises(trim.BenchError):
            trim.same_solution("C", self.log(1.0e-6, 1.0e-6), "bias_bp = 1e-6\n")
        for bad in ("nan", "inf", "0", "-1e-6"):
            with self.assertRaises(trim.BenchError):
                trim.same_solution("C", self.log(bad, 1.0e-6), self.log(1.0e-6, 1.0e-6))
        with self.assertRaises(trim.BenchError):
            trim.same_solution("C", self.log(1.0e-6, 1.0e-6), self.log("nan", 1.0e-6))


class TrimDeckTest(unittest.TestCase):
    def deck(self, *arguments):
        with tempfile.TemporaryDirectory() as folder:
            netlist = Path(folder) / "cells.spice"
            netlist.write_text(".subckt gatlog_core a b\n.ends\n")
            environment = {"SIGNOFF_NETLIST": str(netlist), "SIGNOFF_HEADER": str(Path(folder) / "header.spice"),
                           "PDK_ROOT": folder}
            with mock.patch.dict(os.environ, environment):
                return trim.trim_deck("/tmp/logic.vvp", *arguments).splitlines()

    def test_stop(self):
        self.assertIn("tran 3u 0.012 0 3u", self.deck())

    def test_given_temperature(self):
        lines = self.deck(70, ())
        self.assertLess(lines.index("option temp=70"), lines.index("tran 3u 0.012 0 3u"))
        self.assertIn("print v(done)[length(time)-1]", lines)

    def test_run_ends_after_the_freeze(self):
        # reset releases at 1 ms and the trim freezes 14.5 periods of 1/1.511 kHz later
        freeze = trim.RELEASE + 14.489 * trim.PERIOD
        self.assertGreater(trim.STOP - freeze, 2 * trim.PERIOD)
        self.assertLess(trim.STOP - freeze, 2.5 * trim.PERIOD)


class RunATest(unittest.TestCase):
    STOPPED = trim.BenchError("run trim_a failed: doAnalyses: TRAN:  Timestep too small; time = 0.00357235")

    def run_a(self, outcomes):
        calls = []

        def fake(deck, name, folder):
            calls.append((name, [line for line in deck.splitlines() if line.startswith("tran ")]))
            outcome = outcomes[len(calls) - 1]
            if isinstance(outcome, Exception):
                raise outcome
            return outcome

        with tempfile.TemporaryDirectory() as folder:
            netlist = Path(folder) / "cells.spice"
            netlist.write_text(".subckt gatlog_core a b\n.ends\n")
            environment = {"SIGNOFF_NETLIST": str(netlist), "SIGNOFF_HEADER": str(Path(folder) / "header.spice"),
                           "PDK_ROOT": folder}
            with mock.patch.dict(os.environ, environment), mock.patch.object(trim, "ngspice", fake):
                return trim.run_a("/tmp/logic.vvp", "trim_a", Path(folder)), calls

    def test_first_run_ends(self):
        (log, step), calls = self.run_a(["first"])
        self.assertEqual((log, step), ("first", 3e-6))
        self.assertEqual(calls, [("trim_a", ["tran 3u 0.012 0 3u"])])

    def test_timestep_stop_runs_again_at_2_us(self):
        (log, step), calls = self.run_a([self.STOPPED, "second"])
        self.assertEqual((log, step), ("second", 2e-6))
        self.assertEqual(calls, [("trim_a", ["tran 3u 0.012 0 3u"]), ("trim_a_retry", ["tran 2u 0.012 0 2u"])])

    def test_other_failure_is_not_run_again(self):
        with self.assertRaises(trim.BenchError):
            self.run_a([trim.BenchError("run trim_a failed: exit code 1"), "second"])

    def test_second_stop_fails(self):
        with self.assertRaises(trim.BenchError):
            self.run_a([self.STOPPED, self.STOPPED])


if __name__ == "__main__":
    unittest.main()
