"""Drift bench: trim at the run's temperature, one end of the range, keep the code and filter at the other end.

Row f0_drift runs it at 0 C and at 70 C (at = {temp = [0, 70]}), so each run is one direction and the row
holds the worse of the two."""

import math
import os
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))
import measure  # noqa: E402
import trim  # noqa: E402
from ngrun import BenchError, value  # noqa: E402

# each end of the temperature range and the end at which its code is kept
ENDS = {0.0: 70.0, 70.0: 0.0}
KELVIN = 273.15
IPTAT_REFERENCE_K = 300.15
TEMPERATURE_TOLERANCE = 0.5


def handed_code(log, vdd):
    """The code that a trim run left on its pins, from the final levels that it printed."""
    levels = [value(log, f"v(code{bit})[length(time)-1]") for bit in range(5, -1, -1)]
    half = value(log, "v(half)[length(time)-1]")
    return trim.frozen_code(levels, half, vdd)


def done_check(name, log, vdd):
    """The trim must have frozen before the run ended: done high at the last time point."""
    level = value(log, "v(done)[length(time)-1]")
    if not level > 0.9 * vdd:
        raise BenchError(f"run {name} ended with done at {level:.3f} V, before the trim froze")


def run_temperature(log, scale):
    """The temperature in C that the run's iptat source saw, from its printed current."""
    current = value(log, "iptat_ua")
    if not math.isfinite(current) or current <= 0 or scale <= 0:
        raise BenchError(f"iptat of {current} uA at ibias_scale {scale} gives no temperature")
    return current / scale * IPTAT_REFERENCE_K - KELVIN


def temperature_check(name, log, temperature, scale):
    seen = run_temperature(log, scale)
    if abs(seen - temperature) > TEMPERATURE_TOLERANCE:
        raise BenchError(f"run {name} ran at {seen:.2f} C by its iptat current, not at {temperature} C")
    return seen


def kept_end(text):
    """The end of the temperature range at which the code trimmed at the run's temperature is kept."""
    try:
        temperature = float(text)
    except (TypeError, ValueError):
        raise BenchError(f"run temperature {text!r} is not a number") from None
    if temperature not in ENDS:
        raise BenchError(f"run temperature {text} C is not an end of the range {sorted(ENDS)}")
    return temperature, ENDS[temperature]


def trim_at(temperature, folder, nodes, vdd, scale):
    """Run A at the given temperature and its run B there; the code, f0, iptat, the end state of the trim
    and run A's step limit."""
    vvp = ROOT / "build" / "gatlog_trim.vvp"
    if not vvp.exists():
        raise BenchError(f"{vvp} is missing: run make first")
    name = f"drift_a_{temperature:g}c"

    # ngspice lowers the case of the d_cosim path, so the logic is linked from a lower-case folder
    with tempfile.TemporaryDirectory(prefix="gatlog") as link_folder:
        link = Path(link_folder) / "trim.vvp"
        link.symlink_to(vvp)
        log_a, step = trim.run_a(str(link), name, folder, temperature, nodes)
    temperature_check(name, log_a, temperature, scale)
    done_check(name, log_a, vdd)
    code = handed_code(log_a, vdd)
    trim.bias_check(name, log_a)

    name_b = f"drift_b_{temperature:g}c"
    state = trim.final_state(log_a, nodes)
    log_b, trimmed = trim.filter_run(name_b, code, 1, folder, log_a, state, temperature)
    temperature_check(name_b, log_b, temperature, scale)
    same = abs(value(log_a, "check_vdum") - value(log_b, "check_vdum")) * 1e3
    if same > trim.SAME_SAMPLE_MV:
        raise BenchError(f"runs {name} and {name_b} disagree by {same:.2f} mV on vdum, so they are not the same sample")
    return code, trimmed["f0_hz"], value(log_a, "iptat_ua"), state, step


def keep_at(code, state, trimmed, temperature, folder, nodes, scale):
    """f0 at the other temperature, after the circuit has settled there from the end state of the trim."""
    name = f"drift_w_{trimmed:g}c_{temperature:g}c"
    log_s, settled = trim.settle(f"{name}_settle", code, 1, folder, nodes, temperature, state)
    temperature_check(f"{name}_settle", log_s, temperature, scale)
    log, filtered = trim.filter_run(name, code, 1, folder, log_s, settled, temperature)
    temperature_check(name, log, temperature, scale)
    return filtered["f0_hz"]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    scale = float(os.environ.get("SIGNOFF_IBIAS_SCALE", "1"))
    trimmed, worn = kept_end(os.environ.get("SIGNOFF_TEMP"))

    nodes = trim.state_nodes()
    code, f0_trimmed, iptat, state, step = trim_at(trimmed, folder, nodes, vdd, scale)
    kept = keep_at(code, state, trimmed, worn, folder, nodes, scale)

    print(f"code = {code}")
    print(f"iptat_ua = {iptat:.6g}")
    print(f"f0_trimmed_hz = {f0_trimmed:.6g}")
    print(f"run_a_step_us = {step * 1e6:g}")
    print(f"kept_at_c = {worn:g}")
    print(f"f0_drift_hz = {kept:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError, trim.optable.TableError, KeyError, OSError, ValueError) as error:
        print(f"drift bench failed: {error}", file=sys.stderr)
        sys.exit(1)
