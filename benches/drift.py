"""Drift bench: trim at one end of the temperature range, keep the code and filter at the other end."""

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
from ngrun import BenchError, ngspice, value  # noqa: E402

ENDS = ((0, 70), (70, 0))
CENTRE_HZ = 1000.0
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


def worse_f0(results, centre=CENTRE_HZ):
    """The f0 farther from the centre of the window, and its name; the first one wins a tie."""
    if not results:
        raise BenchError("no f0 to choose from")
    for name, frequency in results.items():
        if not isinstance(frequency, (int, float)) or not math.isfinite(frequency) or frequency <= 0:
            raise BenchError(f"f0 {name} is {frequency!r}, not a frequency")
    name = max(results, key=lambda key: abs(results[key] - centre))
    return name, results[name]


def trim_at(temperature, folder, nodes, vdd, scale):
    """Run A at the given temperature and its run B there; the code, f0, iptat and the end state of the trim."""
    vvp = ROOT / "build" / "gatlog_trim.vvp"
    if not vvp.exists():
        raise BenchError(f"{vvp} is missing: run make first")
    name = f"drift_a_{temperature}c"

    # ngspice lowers the case of the d_cosim path, so the logic is linked from a lower-case folder
    with tempfile.TemporaryDirectory(prefix="gatlog") as link_folder:
        link = Path(link_folder) / "trim.vvp"
        link.symlink_to(vvp)
        log_a = ngspice(trim.trim_deck(str(link), temperature, nodes), name, folder)
    temperature_check(name, log_a, temperature, scale)
    done_check(name, log_a, vdd)
    code = handed_code(log_a, vdd)
    trim.bias_check(name, log_a)

    name_b = f"drift_b_{temperature}c"
    state = trim.final_state(log_a, nodes)
    log_b, trimmed = trim.filter_run(name_b, code, 1, folder, log_a, state, temperature)
    temperature_check(name_b, log_b, temperature, scale)
    same = abs(value(log_a, "check_vdum") - value(log_b, "check_vdum")) * 1e3
    if same > trim.SAME_SAMPLE_MV:
        raise BenchError(f"runs {name} and {name_b} disagree by {same:.2f} mV on vdum, so they are not the same sample")
    return code, trimmed["f0_hz"], value(log_a, "iptat_ua"), state


def keep_at(code, state, trimmed, temperature, folder, nodes, scale):
    """f0 at the other temperature, after the circuit has settled there from the end state of the trim."""
    name = f"drift_w_{trimmed}c_{temperature}c"
    log_s, settled = trim.settle(f"{name}_settle", code, 1, folder, nodes, temperature, state)
    temperature_check(f"{name}_settle", log_s, temperature, scale)
    log, filtered = trim.filter_run(name, code, 1, folder, log_s, settled, temperature)
    temperature_check(name, log, temperature, scale)
    return filtered["f0_hz"]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    scale = float(os.environ.get("SIGNOFF_IBIAS_SCALE", "1"))

    nodes = trim.state_nodes()
    figures = {}
    kept = {}
    for trimmed, worn in ENDS:
        code, f0_trimmed, iptat, state = trim_at(trimmed, folder, nodes, vdd, scale)
        figures[f"code_{trimmed}c"] = code
        figures[f"iptat_{trimmed}c_ua"] = iptat
        figures[f"f0_{trimmed}c_hz"] = f0_trimmed
        kept[f"f0_{trimmed}c_to_{worn}c_hz"] = keep_at(code, state, trimmed, worn, folder, nodes, scale)

    _, worst = worse_f0(kept)
    for name, number in figures.items():
        print(f"{name} = {number}" if name.startswith("code") else f"{name} = {number:.6g}")
    for name, number in kept.items():
        print(f"{name} = {number:.6g}")
    print(f"f0_drift_hz = {worst:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError, trim.optable.TableError, KeyError, OSError, ValueError) as error:
        print(f"drift bench failed: {error}", file=sys.stderr)
        sys.exit(1)
