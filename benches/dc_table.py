"""Operating point at the fixed code: drain voltage of every exponential device and leakage of every nA node."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))
import optable  # noqa: E402
from ngrun import BenchError, ngspice, value  # noqa: E402
import trim  # noqa: E402
from trim import DUT, STEADY, BENCH, bias_check, header  # noqa: E402

BOLTZMANN_OVER_Q = 8.617333e-5
QUANTITIES = ("ige", "ide", "ise", "ids", "idedge")

# every device on an exponential path, whose drain must keep 5 UT, by drain, gate and source, because
# the devices of an extracted core are renumbered
EXPONENTIAL = {
    "core_r1": ("xdut.xcore.r1", "xdut.v1f", "xdut.xcore.s1"),
    "core_p1a": ("xdut.xcore.p1a", "xdut.vin", "xdut.xcore.s1"),
    "core_p1b": ("xdut.xcore.p1b", "xdut.vdum", "xdut.xcore.s1"),
    "core_n1": ("xdut.xcore.n1", "xdut.v2f", "xdut.xcore.s1"),
    "core_r2": ("xdut.xcore.r2", "xdut.v2f", "xdut.xcore.s2"),
    "core_p2": ("xdut.xcore.p2", "xdut.v1f", "xdut.xcore.s2"),
    "core_n2": ("xdut.xcore.n2", "xdut.vdum", "xdut.xcore.s2"),
    "compressor": ("in", "xdut.vin", "xdut.vlg"),
    "dummy": ("xdut.xcomp.dd", "xdut.xcomp.vdg", "xdut.vlg"),
    "expander_bp": ("xdut.xexbp.dm", "xdut.v1f", "xdut.vlg"),
    "expander_lp": ("xdut.xexlp.dm", "xdut.v2f", "xdut.vlg"),
    "target_low": ("xdut.vlohi", "xdut.vlo", "xdut.xtarget.st"),
    "target_high": ("xdut.xtarget.vhih", "xdut.vhi", "xdut.xtarget.st"),
}

# nodes that carry Itun: the state and replica capacitors, the copies' drains, the source-driver nodes,
# the positive-term mirrors and the constant-term mirror; the row holds each to 20 pA
ITUN_NODES = {
    "v1": "xdut.xcore.v1", "v2": "xdut.xcore.v2", "ramp": "xdut.ramp", "rampsw": "xdut.rampsw",
    "d1": "xdut.xcore.d1", "d2": "xdut.xcore.d2", "g1": "xdut.xcore.g1", "g2": "xdut.xcore.g2",
    "kt": "xdut.xcore.kt", "kd": "xdut.xcore.kd", "ks": "xdut.xcore.ks",
}

# lines that carry many times Itun, held to 1 % of their own current: the DAC output and the target legs
LINE_NODES = {"idac": "xdut.idac", "vlohi": "xdut.vlohi", "vhih": "xdut.xtarget.vhih"}
LINE_CURRENT = {"idac": ("xdut.xcore.tmd", "xdut.xcore.tmd", "xdut.xcore.tm1"), "vlohi": EXPONENTIAL["target_low"],
                "vhih": EXPONENTIAL["target_high"]}


def netlist_devices():
    text = Path(os.environ["SIGNOFF_NETLIST"]).read_text() + (ROOT / "circuits" / "gatlog.spice").read_text()
    subcircuits = optable.read_subcircuits(text)
    top = optable.logical_lines(DUT)[0].split()
    return optable.flatten(subcircuits, top[0], top[1:-1], top[-1])


def probed(devices):
    """The devices whose values the table needs, and every node that it reads."""
    nodes = set(ITUN_NODES.values()) | set(LINE_NODES.values())
    chosen = list(dict.fromkeys(device for terminals in list(EXPONENTIAL.values()) + list(LINE_CURRENT.values())
                                for device in optable.matching(devices, terminals)))
    for device in devices:
        if {device.gate, device.drain, device.source} & nodes and device not in chosen:
            chosen.append(device)
    voltages = {node for device in chosen for node in (device.drain, device.gate, device.source)} - {"0"}
    return chosen, sorted(voltages)


def fixed():
    return trim.fixed_code((ROOT / "benches" / "fixed_code.inc").read_text())


def start_deck(nodes):
    """The start-up transient of the trim bench's settling run, with the target powered."""
    text = trim.settle_deck("dc_start", fixed(), 1, nodes)
    powered = f"vten trim_en 0 pwl(0 0 {trim.START_RAMP:g} {{vdd}})\n"
    if text.count("vten trim_en 0 0\n") != 1:
        raise BenchError("the settling deck holds no single trim_en source to power the target with")
    return text.replace("vten trim_en 0 0\n", powered)


def deck(devices, nodes, state):
    code = fixed()
    bits = "".join(f"vcode{bit} code{bit} 0 {{vdd*{(code >> bit) & 1}}}\n" for bit in range(6))
    nodeset = "".join(f".nodeset v({node})={voltage:.9g}\n" for node, voltage in state.items())
    prints = "".join(f"print v({node})\n" for node in nodes)
    for device in devices:
        prints += "".join(f"print {device.probe(quantity)}\n" for quantity in QUANTITIES)
    return f"""* operating point at code {code}, target powered
{header()}{DUT}
{nodeset}{STEADY}{BENCH}
{bits}vhalf half 0 {{vdd}}
vint integrate 0 0
vrr ramp_reset 0 {{vdd}}
vten trim_en 0 {{vdd}}
vpre precharge 0 0
* Newton starts from the end of a start-up transient, because gmin stepping and the pseudo-transient
* from zero either stop or land on the latched solution; at 0 C some node keeps moving by a few uV
* between iterations, and the result is held to the transient's end by the bias comparison
.option vntol=1e-5
.control
op
let bias_bp = @n.xdut.xexbp.xm2.nsg13_lv_nmos[ids]
let bias_lp = @n.xdut.xexlp.xm2.nsg13_lv_nmos[ids]
print bias_bp bias_lp
{prints}.endc
.end
"""


def readings(log, devices, nodes):
    voltages = {node: value(log, f"v({node})") for node in nodes}
    values = {}
    for device in devices:
        for quantity in QUANTITIES:
            values[device.probe(quantity)] = value(log, device.probe(quantity))
    return voltages, values


def scaled(found):
    name, current = found
    return name, current * 1e12


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    devices = netlist_devices()
    chosen, nodes = probed(devices)
    start = ngspice(start_deck(trim.state_nodes()), "dc_start", folder)
    bias_check("dc_start", start)
    state = trim.final_state(start, trim.state_nodes())
    log = ngspice(deck(chosen, nodes, state), "dc_table", folder)
    bias_check("dc_table", log)
    trim.same_solution("dc_table", start, log)
    voltages, values = readings(log, chosen, nodes)

    thermal = BOLTZMANN_OVER_Q * (float(os.environ["SIGNOFF_TEMP"]) + 273.15)
    drains = optable.drain_voltages(devices, EXPONENTIAL, voltages)
    for name, vds in drains.items():
        print(f"vds_{name}_mv = {vds * 1e3:.4g}")
    least_name, least = optable.worst({name: -vds for name, vds in drains.items()})

    supply = float(os.environ["SIGNOFF_VDD"])
    leaks = {}
    for name, node in ITUN_NODES.items():
        total, parts = optable.node_leakage(devices, node, values, voltages, supply)
        leaks[name] = total
        print(f"leak_{name}_pa = {total * 1e12:.4g}")
        print("largest leak at {}: {}, {:.3g} pA".format(name, *scaled(optable.worst(parts))))
    leakiest, leak = optable.worst(leaks)

    shares = {}
    for name, node in LINE_NODES.items():
        total, parts = optable.node_leakage(devices, node, values, voltages, supply)
        carried = sum(abs(values[device.probe("ids")]) for device in optable.matching(devices, LINE_CURRENT[name]))
        shares[name] = optable.share(total, carried)
        print(f"leak_{name}_pa = {total * 1e12:.4g}")
        print(f"leak_{name}_pct = {shares[name]:.4g}")
        print("largest leak at {}: {}, {:.3g} pA".format(name, *scaled(optable.worst(parts))))
    worst_line, line_share = optable.worst(shares)

    print(f"ut_mv = {thermal * 1e3:.4f}")
    print(f"least drain voltage: {least_name}")
    print(f"min_vds_ut = {-least / thermal:.4f}")
    print(f"leakiest node: {leakiest}")
    print(f"leak_pa = {leak * 1e12:.4f}")
    print(f"leakiest line: {worst_line}")
    print(f"leak_line_pct = {line_share:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, optable.TableError, KeyError, OSError) as error:
        print(f"dc_table bench failed: {error}", file=sys.stderr)
        sys.exit(1)
