"""Whole-circuit trim bench: run A trims with the logic in d_cosim, run B filters at the frozen code, run C at the fixed code."""

import math
import os
import re
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import measure  # noqa: E402
import optable  # noqa: E402
from ngrun import BenchError, ngspice, value  # noqa: E402

PERIOD = 1 / 1.511e3
RELEASE = 1e-3
# reset releases at 1 ms and the trim freezes 14.5 periods later, at 10.59 ms; the run ends 1.4 ms after,
# once the loops have settled enough for the filter runs to start from its end state (at 1 ms the
# 0 C filter run fell back to a latch)
STOP = 12e-3
# run A's step limit: with 10 us the comparator's trip at the fast corner stopped the run. 3 us takes
# about a fifth fewer time points than 2 us, but stopped tt sample 4 of CI's draw with a timestep too
# small at 3.57 ms, where 2 us and 2.5 us ran to the end, so a run that stops so is run once more at 2 us
STEP = 3e-6
RETRY_STEP = 2e-6
SAME_SAMPLE_MV = 1.0
BIAS_TOLERANCE = 0.10
SETTLE = 5e-3
START = 10e-3
START_RAMP = 10e-6
START_RELEASE = 1e-3
SAME_SOLUTION = 0.01

DUT = ("xdut vdd 0 ibias iptat in bp lp code5 code4 code3 code2 code1 code0 half integrate ramp_reset "
       "trim_en precharge cmp gatlog")

# the DUT comes first in every deck, so that runs A, B and C draw the same mismatch for it
RAMP = f'.include "{ROOT}/benches/supply_ramp.inc"\n'

STEADY = f'.include "{ROOT}/benches/supply.inc"\n'

BENCH = """iin 0 in dc 0 ac 1n
rin in 0 1g
cin in 0 2p
vbp bp 0 0.6
vlp lp 0 0.6
"""

PROBES = ("@n.xdut.xexbp.xm2.nsg13_lv_nmos[ids]", "@n.xdut.xexlp.xm2.nsg13_lv_nmos[ids]")


def header():
    # a configuration that draws only some blocks hands over only those; the rest come from their schematics
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    given = set(re.findall(r"^\s*\.subckt\s+(\S+)", netlist, re.MULTILINE | re.IGNORECASE))
    leaves = sorted(path for path in (ROOT / "circuits").glob("gatlog_*.spice") if path.stem not in given)
    return "".join(f'.include "{os.environ[key]}"\n' for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST")) + \
        "".join(f'.include "{path}"\n' for path in leaves) + f'.include "{ROOT}/circuits/gatlog.spice"\n'


# ports that the static runs drive from sources, which take no nodeset
DRIVEN = {"vdd", "code5", "code4", "code3", "code2", "code1", "code0", "half", "integrate", "ramp_reset",
          "trim_en", "precharge", "bp", "lp"}


def state_nodes():
    """Every node of the whole circuit's transistors but ground and the ports that sources drive."""
    text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    for line in header().splitlines()[2:]:
        text += Path(line.split('"')[1]).read_text()
    fields = optable.logical_lines(DUT)[0].split()
    devices = optable.flatten(optable.read_subcircuits(text), fields[0], fields[1:-1], fields[-1])
    nodes = {node for device in devices for node in (device.drain, device.gate, device.source)}
    return sorted(nodes - DRIVEN - {"0"})


def final_state(log, nodes):
    """The node voltages at the end of a transient, as printed by its deck."""
    return {node: value(log, f"v({node})[length(time)-1]") for node in nodes}


def fixed_code(text):
    """The fixed code that benches/fixed_code.inc sets, 0 to 63."""
    found = re.findall(r"(?im)^\s*\.param\s+fixed_code\s*=\s*(\S+)\s*$", text)
    if len(found) != 1 or not re.fullmatch(r"\d+", found[0]) or int(found[0]) > 63:
        raise BenchError(f"fixed_code.inc sets no single code from 0 to 63: {found}")
    return int(found[0])


def end_prints(nodes):
    """Control lines that print vdum, both expander biases and the node voltages at the last time point."""
    return (f"let check_vdum = v(xdut.vdum)[length(time)-1]\nlet bias_bp = {PROBES[0]}[length(time)-1]\n"
            f"let bias_lp = {PROBES[1]}[length(time)-1]\nprint check_vdum bias_bp bias_lp\n" +
            "".join(f"print v({node})[length(time)-1]\n" for node in nodes))


def trim_deck(logic_file, temperature=None, nodes=(), step=STEP):
    include = (ROOT / "benches" / "trim_logic.inc").read_text().replace("$ROOT/build/gatlog_trim.vvp", logic_file)
    rise = 50e-9
    cells = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    # the header's .temp holds until an option in the control section moves every later analysis
    start = "" if temperature is None else f"option temp={temperature}\n"
    report = "" if temperature is None else "let iptat_ua = @gipt[i]*1e6\nprint iptat_ua\n"
    return f"""* run A: supply ramp, reset, trim
{header()}.include "{cells}"
{DUT}
{RAMP}{BENCH}
vclk clks 0 pulse(0 {{vdd}} {PERIOD / 2} {rise} {rise} {PERIOD / 2 - rise} {PERIOD})
rclk clks clk 1k
vrst rsts 0 pwl(0 0 {RELEASE} 0 {RELEASE + rise} {{vdd}})
rrst rsts rst_n 1k
{include}
.save v(clk) v(rst_n) v(done) i(vdd) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(half)
.save v(xdut.vdum) {' '.join(PROBES)}
{''.join(f".save v({node})" + chr(10) for node in nodes)}.control
{start}tran {step * 1e6:g}u {STOP:g} 0 {step * 1e6:g}u
set wr_singlescale
set wr_vecnames
wrdata trim_a.txt v(clk) v(rst_n) v(done) i(vdd)
print v(code5)[length(time)-1] v(code4)[length(time)-1] v(code3)[length(time)-1]
print v(code2)[length(time)-1] v(code1)[length(time)-1] v(code0)[length(time)-1] v(half)[length(time)-1]
print v(done)[length(time)-1]
{end_prints(nodes)}{report}.endc
.end
"""


def run_a(logic_file, name, folder, temperature=None, nodes=()):
    """Run A at STEP, and once more at RETRY_STEP as NAME_retry when ngspice stops with a timestep too
    small; the log and the step limit of the run that ended."""
    try:
        return ngspice(trim_deck(logic_file, temperature, nodes), name, folder), STEP
    except BenchError as error:
        if "Timestep too small" not in str(error):
            raise
    return ngspice(trim_deck(logic_file, temperature, nodes, RETRY_STEP), f"{name}_retry", folder), RETRY_STEP


def code_sources(code, half, ramp=None):
    """Static sources for the code, half and the idle trim controls; with ramp, those that are high follow the supply."""
    def level(high):
        return f"{{vdd*{high}}}" if ramp is None else f"pwl(0 0 {ramp:g} {{vdd*{high}}})"
    bits = "".join(f"vcode{bit} code{bit} 0 {level((code >> bit) & 1)}\n" for bit in range(6))
    return f"{bits}vhalf half 0 {level(half)}\nvint integrate 0 0\nvrr ramp_reset 0 {level(1)}\nvten trim_en 0 0\n"


def settle_deck(name, code, half, nodes, temperature=None, state=None):
    """A transient at the code on static sources: from state held as the initial condition, else a supply ramp."""
    start = "" if temperature is None else f"option temp={temperature}\n"
    report = "" if temperature is None else "let iptat_ua = @gipt[i]*1e6\nprint iptat_ua\n"
    if state is not None:
        if not state:
            raise BenchError(f"run {name} has an empty state to start from")
        # .ic without uic holds the nodes only through the initial operating point, so every
        # node that the list leaves out starts consistent with the rest
        initial = "".join(f".ic v({node})={voltage:.9g}\n" for node, voltage in state.items())
        supply, bench = STEADY, BENCH
        controls = code_sources(code, half) + "vpre precharge 0 0\n"
        analysis = f"tran 2u {SETTLE:g} 0 10u"
    else:
        # the start-up bench's sequence: precharge high through the ramp and released 1 ms later
        initial, supply = "", RAMP
        bench = (f"iin 0 in dc 0\nrin in 0 1g\ncin in 0 2p\nvbp bp 0 pwl(0 0 {START_RAMP:g} 0.6)\n"
                 f"vlp lp 0 pwl(0 0 {START_RAMP:g} 0.6)\n")
        controls = code_sources(code, half, START_RAMP) + (
            f"vpre pres 0 pwl(0 0 {START_RAMP:g} {{vdd}} {START_RELEASE:g} {{vdd}} {START_RELEASE + 20e-9:g} 0)\n"
            "rpre pres precharge 1k\n")
        analysis = f"tran 2u {START:g} 0 10u uic"
    return f"""* run {name}: code {code} settling on static sources
{header()}{DUT}
{initial}{supply}{bench}
{controls}
* the default truncation-error tolerance stops a slewing compressor loop with a timestep too small
.option trtol=1
.save v(xdut.vdum) {' '.join(PROBES)}
{''.join(f".save v({node})" + chr(10) for node in nodes)}.control
{start}{analysis}
{end_prints(nodes)}{report}.endc
.end
"""


AC = ("", "ac dec 100 10 10k\nset wr_singlescale\nset wr_vecnames\nwrdata {name}.txt i(vbp) i(vlp)\n")


def static_deck(name, code, half, state, temperature=None, analysis=AC):
    """The operating point from state as nodesets, then the analysis (netlist lines, control lines) on it."""
    if not state:
        raise BenchError(f"run {name} has no state to start its operating point from")
    # the header's .temp holds until an option in the control section moves every later analysis
    start = "" if temperature is None else f"option temp={temperature}\n"
    report = "" if temperature is None else "let iptat_ua = @gipt[i]*1e6\nprint iptat_ua\n"
    elements, commands = analysis
    nodeset = "".join(f".nodeset v({node})={voltage:.9g}\n" for node, voltage in state.items())
    probe = f"let bias_bp = {PROBES[0]}\nlet bias_lp = {PROBES[1]}\nprint bias_bp bias_lp\n"
    # The analysis solves its own operating point again, so the biases are printed once more after it;
    # the checks read that last print, which is the solution the analysis used.
    return f"""* run {name}: code {code} on static sources
{header()}{DUT}
{nodeset}{STEADY}{BENCH}{elements}
* At 0 C Newton reaches the settled state but some node keeps moving by a few uV between iterations,
* so with the default 1 uV the operating point fell back to a latch; the result is held to the transient.
.option vntol=1e-5
{code_sources(code, half)}vpre precharge 0 0
.control
{start}op
let check_vdum = v(xdut.vdum)
print check_vdum
{probe}{report}{commands.format(name=name)}{probe}.endc
.end
"""


def settle(name, code, half, folder, nodes, temperature=None, state=None):
    """Run a settling transient and return its log and end state; both expanders must carry their bias."""
    log = ngspice(settle_deck(name, code, half, nodes, temperature, state), name, folder)
    bias_check(name, log)
    return log, final_state(log, nodes)


def same_solution(name, transient, log, tolerance=SAME_SOLUTION):
    """The operating point must be the one the transient ended in: both expander biases within tolerance."""
    for output in ("bp", "lp"):
        settled, solved = value(transient, f"bias_{output}"), value(log, f"bias_{output}")
        if not (math.isfinite(settled) and math.isfinite(solved)) or settled <= 0:
            raise BenchError(f"run {name}: the {output} expander bias is {solved} A against {settled} A settled")
        if abs(solved / settled - 1) > tolerance:
            raise BenchError(f"run {name}: the {output} expander carries {solved * 1e6:.3f} uA at the operating "
                             f"point against {settled * 1e6:.3f} uA at the end of the transient")


def filter_run(name, code, half, folder, transient, state, temperature=None):
    """The .ac run at the code from the end state of a transient at the same code and temperature."""
    log = ngspice(static_deck(name, code, half, state, temperature), name, folder)
    bias_check(name, log)
    same_solution(name, transient, log)
    table = measure.read_wrdata(str(folder / f"{name}.txt"))
    return log, measure.measure_ac(table, "i(vbp)", "i(vlp)")


def frozen_code(levels, half, vdd):
    """The code from the final levels of code5 down to code0; every level and half must be decided, half high."""
    if len(levels) != 6 or any(0.1 * vdd < level < 0.9 * vdd for level in levels + [half]) or half < 0.9 * vdd:
        raise BenchError(f"run A ended with undecided code levels {levels} or half low ({half:.3f} V)")
    return int("".join("1" if level > vdd / 2 else "0" for level in levels), 2)


def bias_check(name, log, scale=None):
    """Both expanders must carry their bias, 1 uA times the corner's ibias_scale; a latched state leaves one near zero."""
    if scale is None:
        scale = float(os.environ.get("SIGNOFF_IBIAS_SCALE", "1"))
    expected = 1e-6 * scale
    for output in ("bp", "lp"):
        current = value(log, f"bias_{output}")
        if abs(current - expected) > BIAS_TOLERANCE * expected:
            raise BenchError(f"run {name}: the {output} expander carries {current * 1e6:.3f} uA, not within 10 % of its bias")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vvp = ROOT / "build" / "gatlog_trim.vvp"
    if not vvp.exists():
        raise BenchError(f"{vvp} is missing: run make first")
    # ngspice lowers the case of the d_cosim path, so the logic is linked from a lower-case folder
    with tempfile.TemporaryDirectory(prefix="gatlog") as link_folder:
        link = Path(link_folder) / "trim.vvp"
        link.symlink_to(vvp)
        nodes = state_nodes()
        log_a, step = run_a(str(link), "trim_a", folder, nodes=nodes)
    vdd = float(os.environ["SIGNOFF_VDD"])
    levels = [value(log_a, f"v(code{bit})[length(time)-1]") for bit in range(5, -1, -1)]
    half = value(log_a, "v(half)[length(time)-1]")
    code = frozen_code(levels, half, vdd)
    bias_check("A", log_a)
    table = measure.read_wrdata(str(folder / "trim_a.txt"))
    cycles = measure.measure_freeze(table, "v(rst_n)", "v(done)", "v(clk)", vdd)["freeze_cycles"]
    idd = measure.measure_supply(table, "i(vdd)", RELEASE)["idd_ua"]

    # run B at the trimmed code starts from the end of run A; run C first settles at the fixed code
    # from there, because Newton from a state at another code can fail and fall back to a latch
    state = final_state(log_a, nodes)
    log_b, trimmed = filter_run("trim_b", code, 1, folder, log_a, state)
    same = abs(value(log_a, "check_vdum") - value(log_b, "check_vdum")) * 1e3
    if same > SAME_SAMPLE_MV:
        raise BenchError(f"runs A and B disagree by {same:.2f} mV on vdum, so they are not the same sample")

    fixed = fixed_code((ROOT / "benches" / "fixed_code.inc").read_text())
    log_s, settled = settle("trim_c_settle", fixed, 1, folder, nodes, state=state)
    _, untrimmed = filter_run("trim_c", fixed, 1, folder, log_s, settled)

    print(f"code = {code}")
    print(f"freeze_cycles = {cycles:.4f}")
    print(f"idd_ua = {idd:.4f}")
    for name in ("f0_hz", "f0_bp_hz", "f0_lp_hz", "q_bp"):
        print(f"{name} = {trimmed[name]:.6g}")
    print(f"f0_untrimmed_hz = {untrimmed['f0_hz']:.6g}")
    print(f"same_sample_mv = {same:.4f}")
    print(f"run_a_step_us = {step * 1e6:g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError, optable.TableError, KeyError, OSError) as error:
        print(f"trim bench failed: {error}", file=sys.stderr)
        sys.exit(1)
