"""Noise bench: low-pass output current noise at the fixed code, on the operating point that a start-up settles in."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))
import measure  # noqa: E402
import trim  # noqa: E402
from ngrun import BenchError, ngspice, value  # noqa: E402

PEAK = 1e-6

# low-pass current as a voltage for .noise, 1 V per A
NOISE = ("hlp lpsense 0 vlp 1\n",
         "noise v(lpsense) iin dec 100 50 20k\nsetplot noise1\nset wr_singlescale\nset wr_vecnames\n"
         "wrdata noise.txt onoise_spectrum\n")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    nodes = trim.state_nodes()
    code = trim.fixed_code((ROOT / "benches" / "fixed_code.inc").read_text())

    # a pseudo-transient operating point from zero stops with a timestep too small, so the
    # operating point starts from the end of a start-up at the same code
    log_start, state = trim.settle("noise_start", code, 1, folder, nodes)
    log = ngspice(trim.static_deck("noise", code, 1, state, analysis=NOISE), "noise", folder)
    trim.bias_check("noise", log)
    trim.same_solution("noise", log_start, log)
    figures = measure.measure_noise(measure.read_wrdata(str(folder / "noise.txt")), peak=PEAK)

    print(f"code = {code}")
    print(f"bias_bp_ua = {value(log, 'bias_bp') * 1e6:.6g}")
    print(f"bias_lp_ua = {value(log, 'bias_lp') * 1e6:.6g}")
    for name, number in figures.items():
        print(f"{name} = {number:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError, trim.optable.TableError, KeyError, OSError, ValueError) as error:
        print(f"noise bench failed: {error}", file=sys.stderr)
        sys.exit(1)
