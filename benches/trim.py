"""Whole-circuit trim bench: run A trims with the logic in d_cosim, run B filters at the frozen code, run C at the fixed code."""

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
STOP = 13e-3
SAME_SAMPLE_MV = 1.0
BIAS_TOLERANCE = 0.10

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
    """The node voltages at the end of run A, as printed by its deck."""
    return {node: value(log, f"v({node})[length(time)-1]") for node in nodes}


def trim_deck(logic_file, temperature=None, nodes=()):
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
* a 2 us step limit, because with 10 us the comparator's trip at the fast corner stopped the run
{start}tran 2u {STOP} 0 2u
set wr_singlescale
set wr_vecnames
wrdata trim_a.txt v(clk) v(rst_n) v(done) i(vdd)
print v(code5)[length(time)-1] v(code4)[length(time)-1] v(code3)[length(time)-1]
print v(code2)[length(time)-1] v(code1)[length(time)-1] v(code0)[length(time)-1] v(half)[length(time)-1]
let check_vdum = v(xdut.vdum)[length(time)-1]
let bias_bp = {PROBES[0]}[length(time)-1]
let bias_lp = {PROBES[1]}[length(time)-1]
print check_vdum bias_bp bias_lp
{''.join(f"print v({node})[length(time)-1]" + chr(10) for node in nodes)}{report}.endc
.end
"""


def static_deck(name, code, half, temperature=None, state=None):
    # the header's .temp holds until an option in the control section moves every later analysis
    start = "" if temperature is None else f"option temp={temperature}\n"
    report = "" if temperature is None else "let iptat_ua = @gipt[i]*1e6\nprint iptat_ua\n"
    bits = "".join(f"vcode{bit} code{bit} 0 {{vdd*{(code >> bit) & 1}}}\n" for bit in range(6))
    # The operating point has a latched solution next to the working one. Newton starts from the end of
    # run A where there is one; without it, gmin stepping comes first, because the pseudo-transient from
    # zero can stop with a timestep too small. Either way bias_check must confirm the result.
    if state:
        nodeset = "".join(f".nodeset v({node})={voltage:.9g}\n" for node, voltage in state.items())
        search = ""
    else:
        nodeset, search = "", "optran 0 1 1 20u 10m 0\n"
    return f"""* run {name}: code {code} on static sources
{header()}{DUT}
{nodeset}{STEADY}{BENCH}
{bits}vhalf half 0 {{vdd*{half}}}
vint integrate 0 0
vrr ramp_reset 0 {{vdd}}
vten trim_en 0 0
vpre precharge 0 0
.control
{start}{search}op
let check_vdum = v(xdut.vdum)
let bias_bp = {PROBES[0]}
let bias_lp = {PROBES[1]}
print check_vdum bias_bp bias_lp
{report}ac dec 100 10 10k
set wr_singlescale
set wr_vecnames
wrdata {name}.txt i(vbp) i(vlp)
.endc
.end
"""


def filter_run(name, code, half, folder, temperature=None, state=None):
    log = ngspice(static_deck(name, code, half, temperature, state), name, folder)
    bias_check(name, log)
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
        log_a = ngspice(trim_deck(str(link), nodes=nodes), "trim_a", folder)
    vdd = float(os.environ["SIGNOFF_VDD"])
    levels = [value(log_a, f"v(code{bit})[length(time)-1]") for bit in range(5, -1, -1)]
    half = value(log_a, "v(half)[length(time)-1]")
    code = frozen_code(levels, half, vdd)
    bias_check("A", log_a)
    table = measure.read_wrdata(str(folder / "trim_a.txt"))
    cycles = measure.measure_freeze(table, "v(rst_n)", "v(done)", "v(clk)", vdd)["freeze_cycles"]
    idd = measure.measure_supply(table, "i(vdd)", RELEASE)["idd_ua"]

    state = final_state(log_a, nodes)
    log_b, trimmed = filter_run("trim_b", code, 1, folder, state=state)
    same = abs(value(log_a, "check_vdum") - value(log_b, "check_vdum")) * 1e3
    if same > SAME_SAMPLE_MV:
        raise BenchError(f"runs A and B disagree by {same:.2f} mV on vdum, so they are not the same sample")

    fixed = int(re.search(r"fixed_code\s*=\s*(\d+)", (ROOT / "benches" / "fixed_code.inc").read_text())[1])
    log_c, untrimmed = filter_run("trim_c", fixed, 1, folder, state=state)

    print(f"code = {code}")
    print(f"freeze_cycles = {cycles:.4f}")
    print(f"idd_ua = {idd:.4f}")
    for name in ("f0_hz", "f0_bp_hz", "f0_lp_hz", "q_bp"):
        print(f"{name} = {trimmed[name]:.6g}")
    print(f"f0_untrimmed_hz = {untrimmed['f0_hz']:.6g}")
    print(f"same_sample_mv = {same:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError, optable.TableError, KeyError, OSError) as error:
        print(f"trim bench failed: {error}", file=sys.stderr)
        sys.exit(1)
