"""Open-loop bench: the filter's response at the fixed code, on the operating point that a start-up settles in."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))
import measure  # noqa: E402
import trim  # noqa: E402
from ngrun import BenchError, value  # noqa: E402


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    nodes = trim.state_nodes()
    code = trim.fixed_code((ROOT / "benches" / "fixed_code.inc").read_text())

    # the pseudo-transient operating point from zero stopped with a timestep too small at ff, 1.3 V and
    # 0 C after five to eight minutes, so the operating point starts from the end of a start-up at the code
    log_start, state = trim.settle("open_loop_start", code, 1, folder, nodes)
    log, figures = trim.filter_run("open_loop", code, 1, folder, log_start, state)

    print(f"code = {code}")
    print(f"bias_bp_ua = {value(log, 'bias_bp') * 1e6:.6g}")
    print(f"bias_lp_ua = {value(log, 'bias_lp') * 1e6:.6g}")
    for name in ("f0_hz", "f0_bp_hz", "f0_lp_hz", "q_bp"):
        print(f"{name} = {figures[name]:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError, trim.optable.TableError, KeyError, OSError, ValueError) as error:
        print(f"open-loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
