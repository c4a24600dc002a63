"""Loop gains of the compressor loop and of both core source-driver loops, by Middlebrook's double injection."""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import measure  # noqa: E402
from ngrun import BenchError, ngspice, value  # noqa: E402

# input DC on top of the internal class-A bias, in units of ibias: 0.05 and 2 times the bias in the compressor
LEVELS = {"low": -0.95, "high": 1.0}
BIAS_TOLERANCE = 0.10
SWEEP = "dec 20 1 100meg"

# Each loop is cut at a node that only drives gates, so no DC flows in the probe:
#   compressor: vin, between the ORA output (Miller stage) and the gates of M1, the core input pair and the wire load
#   driver1, driver2: e1 and e2, between the follower that the drain node d drives and the gates of the sink stack
# The probe is a 0 V source in series and a current source into the load side. Double injection takes the
# loading of both sides into account, so the figure does not depend on the impedances at the cut.
# The cuts lie inside gatlog and gatlog_core, which a deck cannot reach, so the bench writes copies of both
# with the cut nodes brought out to ports; the product netlists are not touched.
LOOPS = {"compressor": ("vin_drive", "vin_load"), "driver1": ("e1", "e1_load"), "driver2": ("e2", "e2_load")}

DUT = ("xdut vdd 0 ibias in bp lp code5 code4 code3 code2 code1 code0 half integrate ramp_reset "
       "trim_en precharge cmp vin_drive vin_load e1 e1_load e2 e2_load gatlog_probe")

PROBES = ("@n.xdut.xexbp.xm2.nsg13_lv_nmos[ids]", "@n.xdut.xexlp.xm2.nsg13_lv_nmos[ids]")


def subcircuit(text, name):
    found = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*\n?", text)
    if not found:
        raise BenchError(f"no subcircuit {name} in the netlist")
    return found[0]


def probe_core(netlist):
    """gatlog_core with the gates of each sink stack moved from e1, e2 to their own ports."""
    core = subcircuit(netlist, "gatlog_core")
    if re.search(r"(?m)^\+", core):
        raise BenchError("gatlog_core has continuation lines; the cut handles one device a line")
    lines = core.splitlines()
    header = lines[0].split()
    if any(node in header for node in ("e1", "e2", "e1_load", "e2_load")):
        raise BenchError("gatlog_core already has a port named like a cut node")
    lines[0] = " ".join([header[0], "gatlog_core_probe"] + header[2:] + ["e1", "e1_load", "e2", "e2_load"])

    for node in ("e1", "e2"):
        moved, kept = 0, 0
        for index, line in enumerate(lines[1:], start=1):
            fields = line.split()
            if not fields or not fields[0].lower().startswith("x") or node not in fields[1:5]:
                continue
            if fields[2] == node:
                fields[2] = f"{node}_load"
                lines[index] = " ".join(fields)
                moved += 1
            else:
                kept += 1
        if moved == 0 or kept == 0:
            raise BenchError(f"gatlog_core: {node} has {moved} gates and {kept} other terminals; the cut needs both")
    return "\n".join(lines) + "\n"


def probe_top():
    """The top level with the ORA output split from the rest of vin and the core's cut nodes brought out."""
    top = subcircuit((ROOT / "circuits" / "gatlog.spice").read_text(), "gatlog")
    lines = top.splitlines()
    header = lines[0].split()
    lines[0] = " ".join([header[0], "gatlog_probe"] + header[2:] + ["vin_drive", "vin", "e1", "e1_load", "e2", "e2_load"])
    found = set()
    for index, line in enumerate(lines[1:], start=1):
        fields = line.split()
        if fields and fields[-1] == "gatlog_ora":
            if fields[4] != "vin":
                raise BenchError("the ORA output is not its fourth port")
            fields[4] = "vin_drive"
            found.add("ora")
        elif fields and fields[-1] == "gatlog_core":
            fields[-1:] = ["e1", "e1_load", "e2", "e2_load", "gatlog_core_probe"]
            found.add("core")
        else:
            continue
        lines[index] = " ".join(fields)
    if found != {"ora", "core"}:
        raise BenchError("the top level lacks the ORA or the core instance")
    return "\n".join(lines) + "\n"


def deck(level, netlist):
    fixed = int(re.search(r"fixed_code\s*=\s*(\d+)", (ROOT / "benches" / "fixed_code.inc").read_text())[1])
    bits = "".join(f"vcode{bit} code{bit} 0 {{vdd*{(fixed >> bit) & 1}}}\n" for bit in range(6))
    probes = ""
    for loop, (drive, load) in LOOPS.items():
        probes += f"vp_{loop} {load} {drive} dc 0 ac 0\nip_{loop} 0 {load} dc 0 ac 0\n"

    runs = ""
    loop_gains = ""
    for number, (loop, (drive, load)) in enumerate(LOOPS.items()):
        voltage, current = 2 * number + 1, 2 * number + 2
        runs += f"""alter @vp_{loop}[acmag] = 1
ac {SWEEP}
let tv = -v({drive})/v({load})
alter @vp_{loop}[acmag] = 0
alter @ip_{loop}[acmag] = 1
ac {SWEEP}
let ti = i(vp_{loop})/(1 - i(vp_{loop}))
alter @ip_{loop}[acmag] = 0
"""
        loop_gains += (f"let t_{loop} = (ac{voltage}.tv*ac{current}.ti - 1)"
                       f"/(ac{voltage}.tv + ac{current}.ti + 2)\n")
    last = 2 * len(LOOPS)
    columns = " ".join(f"t_{loop}" for loop in LOOPS)
    return f"""* stability at input level {level}
.include "{os.environ['SIGNOFF_HEADER']}"
.include "{os.environ['SIGNOFF_NETLIST']}"
{probe_core(netlist)}
{probe_top()}
{DUT}
vdd vdd 0 {{vdd}}
vbs vbs 0 {{vdd}}
iib vbs ibias {{1u*ibias_scale}}
iin 0 in dc {{{LEVELS[level]}u*ibias_scale}} ac 0
rin in 0 1g
cin in 0 2p
vbp bp 0 0.6
vlp lp 0 0.6
{bits}vhalf half 0 {{vdd}}
vint integrate 0 0
vrr ramp_reset 0 {{vdd}}
vten trim_en 0 0
vpre precharge 0 0
{probes}
.control
set num_threads=1
optran 1 1 1 20u 10m 0
op
let bias_bp = {PROBES[0]}
let bias_lp = {PROBES[1]}
let compressor = @n.xdut.xcomp.xm1.nsg13_lv_nmos[ids]
print bias_bp bias_lp compressor

* voltage and current injection at each cut in turn; the loop gain is (Tv*Ti - 1)/(Tv + Ti + 2)
{runs}setplot ac{last}
{loop_gains}set wr_singlescale
set wr_vecnames
wrdata stability_{level}.txt {columns}
.endc
.end
"""


def bias_check(level, log):
    """A latched core leaves an expander near zero.

    The band-pass expander carries its bias at any DC input. The low-pass one carries the bias plus the
    input DC, which at the low level is 5 % of the bias, where the low-pass DC offset is a large part of
    it, so that one is only held within a factor of two.
    """
    scale = float(os.environ.get("SIGNOFF_IBIAS_SCALE", "1"))
    bias = 1e-6 * scale
    band_pass = value(log, "bias_bp")
    if abs(band_pass - bias) > BIAS_TOLERANCE * bias:
        raise BenchError(f"level {level}: the bp expander carries {band_pass * 1e6:.4f} uA, "
                         f"not within 10 % of {bias * 1e6:.4f} uA (latched or wrong operating point)")
    low_pass, expected = value(log, "bias_lp"), bias * (1 + LEVELS[level])
    if not expected / 2 < low_pass < 2 * expected:
        raise BenchError(f"level {level}: the lp expander carries {low_pass * 1e6:.4f} uA, "
                         f"not within a factor of 2 of {expected * 1e6:.4f} uA (latched or wrong operating point)")
    return value(log, "compressor")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    figures, failures = {}, []
    for level in LEVELS:
        log = ngspice(deck(level, netlist), f"stability_{level}", folder)
        figures[f"compressor_{level}_ua"] = bias_check(level, log) * 1e6
        table = measure.read_wrdata(str(folder / f"stability_{level}.txt"))
        # each loop on its own, so that one out of regulation still leaves the others' figures
        for loop in LOOPS:
            try:
                margin = measure.measure_margin(table, {f"{loop}_{level}": f"t_{loop}"})
            except measure.MeasureError as error:
                failures.append(f"{loop} at level {level}: {error}")
                continue
            figures[f"pm_deg_{loop}_{level}"] = margin["pm_deg"]

    for name, figure in figures.items():
        print(f"{name} = {figure:.6g}")
    if failures:
        raise BenchError("no phase margin for " + "; ".join(failures))
    least = min(figure for name, figure in figures.items() if name.startswith("pm_deg_"))
    print(f"pm_deg = {least:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError, KeyError, OSError) as error:
        print(f"stability bench failed: {error}", file=sys.stderr)
        sys.exit(1)
