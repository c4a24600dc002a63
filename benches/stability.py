"""Loop gains of every feedback loop of gatlog, by Middlebrook's double injection."""

import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import trim  # noqa: E402
from ngrun import BenchError, ngspice, value  # noqa: E402

TOP = "gatlog"
BIAS_TOLERANCE = 0.10
SWEEP = "dec 20 1 100meg"

# Each loop is cut at a node that drives gates only, so no DC flows in the probe. A cut names the
# subcircuit that holds the node, the node, and what moves to the load side: "gates" (every MOS gate on
# the node) or a list of instances. Double injection accounts for the loading on both sides, so any
# device left on the drive side (a wire load, a compensation capacitor) does not bias the figure.
# The dummy is cut at vdumh, ahead of both its followers. A cut at vdg leaves closed a positive-feedback
# path from vdumh through xfb, the core and the expanders into vlg, the source of xmd. With the diode loop
# open that path has a gain above one at the low input level, so the loop gain started at -180 degrees.
CUTS = {
    "compressor": (TOP, "vin", ("xcomp", "xcore")),
    "driver1": ("gatlog_core", "e1", "gates"),
    "driver2": ("gatlog_core", "e2", "gates"),
    "regulator": ("gatlog_bias", "xa", "gates"),
    "dummy": ("gatlog_compressor", "vdumh", "gates"),
    "target_low": (TOP, "vlo", ("xtarget",)),
    "target_high": ("gatlog_target", "vhi", "gates"),
}

# Operating points. The input DC adds to the internal class-A bias (units of ibias), so the compressor
# carries 0.05 and 2 times the bias; the same two points take the vlg regulator to the ends of its sink
# current, which is printed. The target legs only carry current with trim_en high, and the low leg sees
# Crep through the replica reset switch while ramp_reset is high. With the switch open the ramp integrates
# to its rail, which gives Crep a DC level. The extracted core's operating point finds it only from there,
# and the point with Crep may start from it: from the point at the high input level it stopped with a
# timestep too small at tt once the core had its lead capacitor and the dummy its longer followers.
# From the free point's solution, whose ramp sits at the rail, the point with Crep failed at tt after
# four minutes in the homotopies, while its own start solved it in about a minute, so it tries that first.
CONDITIONS = {
    "low": {"level": -0.95, "trim": 0, "reset": 1, "integrate": 0,
            "loops": ("compressor", "driver1", "driver2", "regulator", "dummy")},
    "high": {"level": 1.0, "trim": 0, "reset": 1, "integrate": 0,
             "loops": ("compressor", "driver1", "driver2", "regulator", "dummy")},
    "free": {"level": 0.0, "trim": 1, "reset": 0, "integrate": 1, "loops": ("target_low",),
             "start": {"xdut.ramp": "{vdd}"}},
    "crep": {"level": 0.0, "trim": 1, "reset": 1, "integrate": 0, "loops": ("target_low", "target_high"),
             "own_first": True},
}

# deck nodes held by sources that differ between operating points, and the setting of each
DRIVEN = {"integrate": "integrate", "ramp_reset": "reset", "trim_en": "trim"}

PROBES = {
    "bias_bp": "@n.xdut.xexbp.xm2.nsg13_lv_nmos[ids]",
    "bias_lp": "@n.xdut.xexlp.xm2.nsg13_lv_nmos[ids]",
    "compressor": "@n.xdut.xcomp.xm1.nsg13_lv_nmos[ids]",
    "vlg_sink": "@n.xdut.xbias.xnb.nsg13_lv_nmos[ids]",
}


def subcircuit(text, name):
    found = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*\n?", text)
    if not found:
        raise BenchError(f"no subcircuit {name} in the netlist")
    return found[0]


def instance_nodes(fields):
    """Terminal fields of an x instance: everything between its name and its model."""
    end = len(fields)
    while end > 1 and "=" in fields[end - 1]:
        end -= 1
    if end < 3:
        raise BenchError(f"instance {fields[0]} has no terminals")
    return range(1, end - 1), fields[end - 1]


def capacitor(fields):
    """Refuse a capacitor line that is not a name, two distinct nodes and a plain value."""
    if len(fields) != 4 or fields[1] == fields[2]:
        raise BenchError(f"capacitor line '{' '.join(fields)}' is not a name, two nodes and a value")
    if not re.fullmatch(r"\d*\.?\d+(e[-+]?\d+)?(meg|[fpnumk])?f?", fields[3].lower()):
        raise BenchError(f"capacitor {fields[0]} has no plain value: {fields[3]}")


def cut(text, name, node, load):
    """Move the load side of node in subcircuit name to a new node NODE_load.

    Returns the subcircuit renamed NAME_probe with its new ports appended (node itself if it was internal,
    then NODE_load), and the list of those ports.
    """
    body = subcircuit(text, name)
    if re.search(r"(?m)^\+", body):
        raise BenchError(f"{name} has continuation lines; the cut handles one device a line")
    lines = body.splitlines()
    header = lines[0].split()
    ports = header[2:]
    moved_node = f"{node}_load"
    if re.search(rf"(?<![\w.]){re.escape(moved_node)}(?![\w.])", body):
        raise BenchError(f"{name} already has a node {moved_node}")
    wanted = None if load == "gates" else {item.lower() for item in load}
    if wanted is not None and not wanted:
        raise BenchError(f"cut of {node} in {name} names no load")

    # Wiring capacitors of an extraction stay on the drive side, with the wire that the driver charges.
    # The two injections see the impedance on both sides, so one to ground gives the same loop gain on
    # either side. One to another net is a few fF beside the gates' own capacitance; moving every one on
    # e1 and e2 to the load side lowered those margins by under 1 degree at tt.
    moved, kept, capacitors, seen = 0, 0, 0, set()
    for index, line in enumerate(lines[1:], start=1):
        code, _, comment = line.partition(";")
        fields = code.split()
        if not fields or fields[0].startswith("*") or fields[0].startswith("."):
            continue
        if not fields[0].lower().startswith("x"):
            if node not in fields[1:]:
                continue
            if not fields[0].lower().startswith("c"):
                raise BenchError(f"{name}: {fields[0]} on {node} is not an x instance or a capacitor")
            capacitor(fields)
            capacitors += 1
            continue
        terminals, model = instance_nodes(fields)
        on_node = [position for position in terminals if fields[position] == node]
        if not on_node:
            continue
        instance = fields[0].lower()
        if wanted is None:
            chosen = [position for position in on_node if "mos" in model.lower() and position == 2]
        else:
            chosen = on_node if instance in wanted else []
            if chosen:
                seen.add(instance)
        for position in chosen:
            fields[position] = moved_node
        moved += len(chosen)
        kept += len(on_node) - len(chosen)
        if chosen:
            lines[index] = " ".join(fields) + (f" ;{comment}" if comment else "")

    if wanted is not None and seen != wanted:
        missing = ", ".join(sorted(wanted - seen))
        raise BenchError(f"{name}: {missing} not on node {node}")
    if moved == 0 and kept == 0 and capacitors == 0 and node not in ports:
        raise BenchError(f"{name} has no node {node} (an extraction that does not match its schematic "
                         f"keeps no schematic net names)")
    if moved == 0 or (kept == 0 and node not in ports):
        raise BenchError(f"{name}: node {node} has {moved} load and {kept} drive terminals; the cut needs both")

    added = ([] if node in ports else [node]) + [moved_node]
    lines[0] = " ".join([header[0], f"{name}_probe"] + ports + added)
    return "\n".join(lines) + "\n", added


def probe_netlist(netlist, top_text, cuts, top=TOP):
    """Copies of the cut subcircuits and of the top level, every cut brought out to top-level ports.

    Returns the text, the top level's original ports, and for each added top port the deck net it goes to
    (LOOP_drive or LOOP_load).
    """
    children = {}
    for loop, (name, node, load) in cuts.items():
        if name != top:
            children.setdefault(name, []).append((loop, node, load))

    texts, wiring = [], {}
    for name, entries in children.items():
        text = subcircuit(netlist, name)
        nets = []
        for loop, node, load in entries:
            ports = text.splitlines()[0].split()[2:]
            text, added = cut(text.replace(f"{name}_probe", name, 1), name, node, load)
            if len(added) == 2:
                nets += [f"{loop}_drive", f"{loop}_load"]
            else:
                nets += [("port", ports.index(node), loop), f"{loop}_load"]
        texts.append(text)
        wiring[name] = nets

    body = subcircuit(top_text, top)
    header = body.splitlines()[0].split()
    top_ports = header[2:]
    added_top = []
    for loop, (name, node, load) in cuts.items():
        if name != top:
            continue
        body, added = cut(body.replace(f"{top}_probe", top, 1), top, node, load)
        if len(added) != 2:
            raise BenchError(f"{node} is a port of the top level; cut it inside")
        added_top += [(added[0], f"{loop}_drive"), (added[1], f"{loop}_load")]

    lines = body.splitlines()
    for name, nets in wiring.items():
        found = []
        for index, line in enumerate(lines[1:], start=1):
            fields = line.split(";")[0].split()
            if fields and fields[0].lower().startswith("x") and instance_nodes(fields)[1] == name:
                found.append(index)
        if len(found) != 1:
            raise BenchError(f"the top level has {len(found)} instances of {name}, the cut needs one")
        index = found[0]
        fields = lines[index].split(";")[0].split()
        positions, _ = instance_nodes(fields)
        terminals = [fields[position] for position in positions]
        appended = []
        for net in nets:
            if isinstance(net, tuple):
                _, position, loop = net
                existing = terminals[position]
                if existing in top_ports:
                    raise BenchError(f"{existing} is a port of the top level; cut it inside")
                added_top.append((existing, f"{loop}_drive"))
            else:
                appended.append(net)
                added_top.append((net, net))
        last = positions[-1] + 1
        lines[index] = " ".join(fields[:last] + appended + [f"{name}_probe"] + fields[last + 1:])

    names = [port for port, _ in added_top]
    if len(set(names)) != len(names):
        raise BenchError("two cuts share a top-level net")
    header = lines[0].split()
    lines[0] = " ".join([header[0], f"{top}_probe"] + top_ports + names)
    texts.append("\n".join(lines) + "\n")
    return "".join(texts), top_ports, [net for _, net in added_top]


def loop_gain(drive_voltage, load_voltage, probe_current):
    """Loop gain T from one voltage injection (drive and load voltages) and one current injection.

    The probe source runs from the load side (+) to the drive side (-), the current source injects into
    the load side, and T is defined so that the closed loop goes as 1/(1 + T).
    """
    drive_voltage, load_voltage, probe_current = (np.asarray(vector, dtype=complex)
                                                 for vector in (drive_voltage, load_voltage, probe_current))
    if not drive_voltage.shape == load_voltage.shape == probe_current.shape:
        raise BenchError("the injection vectors differ in length")
    if np.any(load_voltage == 0) or np.any(probe_current == 1):
        raise BenchError("an injection vector is degenerate (zero load voltage or all current in the probe)")
    voltage_ratio = -drive_voltage / load_voltage
    current_ratio = probe_current / (1 - probe_current)
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def margins(table, loops):
    """Phase margin of each loop whose injection vectors the table holds."""
    table.require("frequency", 3)
    found = {}
    for loop in loops:
        gain = loop_gain(table.complex(f"{loop}_vd"), table.complex(f"{loop}_vl"), table.complex(f"{loop}_ip"))
        found[loop] = measure.phase_margin(table.scale, gain, loop)
    return found


def least(figures):
    """Each loop's least margin over its operating points, and the least of all."""
    if not figures:
        raise BenchError("no phase margin measured")
    per_loop = {}
    for (loop, _), margin in figures.items():
        per_loop[loop] = min(margin, per_loop.get(loop, margin))
    return per_loop, min(per_loop.values())


def nodesets(text):
    """.nodeset lines from an operating point printed by 'print all'.

    Every ac analysis solves the operating point again, which on its own can fall back to a transient
    operating point or fail. Starting it at the solution found once makes it converge in a few steps.
    """
    lines = []
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        found = re.fullmatch(r"\s*(\S+)\s*=\s*(\S+)\s*", line)
        if not found:
            raise BenchError(f"operating point line {number} is garbled: {line.strip()}")
        name, number_text = found[1], found[2]
        try:
            level = float(number_text)
        except ValueError:
            raise BenchError(f"operating point line {number} is not a number: {line.strip()}") from None
        if not np.isfinite(level):
            raise BenchError(f"operating point of {name} is {number_text}")
        if "#" in name or name in PROBES:
            continue
        lines.append(f".nodeset v({name})={number_text}")
    if not lines:
        raise BenchError("the operating point holds no node voltage")
    return "\n".join(lines) + "\n"


def deck(condition, netlist, start=None, guess=""):
    setting = CONDITIONS[condition]
    probes_text, top_ports, nets = probe_netlist(netlist, (ROOT / "circuits" / f"{TOP}.spice").read_text(), CUTS)
    dut = " ".join(["xdut"] + ["0" if port == "vss" else port for port in top_ports] + nets + [f"{TOP}_probe"])

    fixed = int(re.search(r"fixed_code\s*=\s*(\d+)", (ROOT / "benches" / "fixed_code.inc").read_text())[1])
    bits = "".join(f"vcode{bit} code{bit} 0 {{vdd*{(fixed >> bit) & 1}}}\n" for bit in range(6))
    probes = "".join(f"vp_{loop} {loop}_load {loop}_drive dc 0 ac 0\nip_{loop} 0 {loop}_load dc 0 ac 0\n"
                     for loop in CUTS)

    runs, gather, columns = "", "", []
    for number, loop in enumerate(setting["loops"]):
        voltage, current = 2 * number + 1, 2 * number + 2
        runs += f"""alter @vp_{loop}[acmag] = 1
ac {SWEEP}
let {loop}_vd = v({loop}_drive)
let {loop}_vl = v({loop}_load)
alter @vp_{loop}[acmag] = 0
alter @ip_{loop}[acmag] = 1
ac {SWEEP}
let {loop}_ip = i(vp_{loop})
alter @ip_{loop}[acmag] = 0
"""
        gather += (f"let {loop}_vd = ac{voltage}.{loop}_vd\nlet {loop}_vl = ac{voltage}.{loop}_vl\n"
                   f"let {loop}_ip = ac{current}.{loop}_ip\n")
        columns += [f"{loop}_vd", f"{loop}_vl", f"{loop}_ip"]
    runs += f"setplot ac{2 * len(setting['loops'])}\n" + gather
    measures = "\n".join(f"let {name} = {probe}" for name, probe in PROBES.items())
    text = f"""* stability at operating point {condition}
.include "{os.environ['SIGNOFF_HEADER']}"
.include "{os.environ['SIGNOFF_NETLIST']}"
{probes_text}
{dut}
.include "{ROOT}/benches/supply.inc"
iin 0 in dc {{{setting['level']}u*ibias_scale}} ac 0
rin in 0 1g
cin in 0 2p
vbp bp 0 0.6
vlp lp 0 0.6
{bits}vhalf half 0 {{vdd}}
vint integrate 0 {{vdd*{setting['integrate']}}}
vrr ramp_reset 0 {{vdd*{setting['reset']}}}
vten trim_en 0 {{vdd*{setting['trim']}}}
vpre precharge 0 0
{probes}
.control
set num_threads=1
optran 1 1 1 20u 10m 0
op
{measures}
print {' '.join(PROBES)}

* voltage and current injection at each cut in turn
{runs}set wr_singlescale
set wr_vecnames
wrdata stability_{condition}.txt {' '.join(columns)}
.endc
.end
"""
    if start is None:
        text = text.replace(runs, "print all > operating_point_" + condition + ".txt\n").replace(
            "wrdata stability_", "* wrdata stability_")
        return text.replace(".control\n", guess + ".control\n", 1)
    return text.replace(".control\n", start + ".control\n", 1)


def starts(condition, guess):
    """Nodesets to try in turn: the guess (a settled transient or the last point solved), then the
    operating point's own; the other way round for a point marked own_first.

    The extracted core often fails every DC homotopy and the pseudo-transient from zero, and a settled
    state or a point solved at another input level brings it within reach. The nodes that the deck's
    sources hold keep their nodesets, at this point's own levels: the pseudo-transient from the guess
    failed without them.
    """
    setting = CONDITIONS[condition]
    own = setting.get("start", {})
    first = "".join(f".nodeset v({node})={level}\n" for node, level in own.items())
    if not guess:
        return [first]
    lines = []
    for line in guess.splitlines():
        node = line.partition("(")[2].partition(")")[0]
        if node in DRIVEN:
            lines.append(f".nodeset v({node})={{vdd*{setting[DRIVEN[node]]}}}")
        elif node not in own:
            lines.append(line)
    guessed = first + "".join(line + "\n" for line in lines)
    return [first, guessed] if setting.get("own_first") else [guessed, first]


def operating_point(condition, netlist, folder, guess):
    for start in starts(condition, guess):
        try:
            ngspice(deck(condition, netlist, guess=start), f"operating_point_{condition}", folder)
            return nodesets((folder / f"operating_point_{condition}.txt").read_text())
        except (BenchError, OSError) as error:
            failure = error
    raise failure


def bias_check(condition, log, scale):
    """A latched core leaves an expander near zero.

    The band-pass expander carries its bias at any DC input. The low-pass one carries the compressor's
    own DC current, which at the low level is a few percent of the bias and mostly the DC errors of the
    class-A bias and the core, so that one is only held within a factor of two of the compressor.
    """
    bias = 1e-6 * scale
    band_pass = value(log, "bias_bp")
    if abs(band_pass - bias) > BIAS_TOLERANCE * bias:
        raise BenchError(f"{condition}: the bp expander carries {band_pass * 1e6:.4f} uA, "
                         f"not within 10 % of {bias * 1e6:.4f} uA (latched or wrong operating point)")
    low_pass, expected = value(log, "bias_lp"), value(log, "compressor")
    if not expected / 2 < low_pass < 2 * expected:
        raise BenchError(f"{condition}: the lp expander carries {low_pass * 1e6:.4f} uA, not within a factor "
                         f"of 2 of the compressor's {expected * 1e6:.4f} uA (latched or wrong operating point)")


def state_nodesets(state):
    """Nodeset lines from the node voltages at the end of a transient."""
    if not state:
        raise BenchError("no settled state to start the operating points from")
    return "".join(f".nodeset v({node})={voltage:.9g}\n" for node, voltage in state.items())


def settle_deck(condition, code, nodes):
    """The trim bench's start-up transient at the fixed code, with the input DC of this operating point."""
    text = trim.settle_deck(f"stability_start_{condition}", code, 1, nodes)
    quiet = "iin 0 in dc 0\n"
    if text.count(quiet) != 1:
        raise BenchError("the settling deck holds no single input source to set the input DC with")
    return text.replace(quiet, f"iin 0 in dc {{{CONDITIONS[condition]['level']}u*ibias_scale}}\n")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    scale = float(os.environ.get("SIGNOFF_IBIAS_SCALE", "1"))
    unused = set(CUTS) - {loop for setting in CONDITIONS.values() for loop in setting["loops"]}
    if unused:
        raise BenchError(f"no operating point measures {', '.join(sorted(unused))}")

    figures, margin_of, failures = {}, {}, []
    # each operating point on its own, so that one that fails still leaves the others' figures; the
    # points with the target off start from the end of a start-up at their own input DC, because at tt
    # the pseudo-transient from zero or from the other level stopped with a timestep too small
    code = trim.fixed_code((ROOT / "benches" / "fixed_code.inc").read_text())
    nodes = trim.state_nodes()
    guess = ""
    for condition in CONDITIONS:
        try:
            if not CONDITIONS[condition]["trim"]:
                log = ngspice(settle_deck(condition, code, nodes), f"stability_start_{condition}", folder)
                guess = state_nodesets(trim.final_state(log, nodes))
            start = operating_point(condition, netlist, folder, guess)
            log = ngspice(deck(condition, netlist, start), f"stability_{condition}", folder)
            bias_check(condition, log, scale)
        except (BenchError, OSError) as error:
            failures.append(f"{condition}: {error}")
            continue
        guess = start
        figures[f"compressor_{condition}_ua"] = value(log, "compressor") * 1e6
        figures[f"vlg_sink_{condition}_ua"] = value(log, "vlg_sink") * 1e6
        table = measure.read_wrdata(str(folder / f"stability_{condition}.txt"))
        for loop in CONDITIONS[condition]["loops"]:
            try:
                margin = margins(table, [loop])[loop]
            except measure.MeasureError as error:
                failures.append(f"no phase margin for {loop} at {condition}: {error}")
                continue
            margin_of[loop, condition] = margin
            figures[f"pm_deg_{loop}_{condition}"] = margin

    for name, figure in figures.items():
        print(f"{name} = {figure:.6g}")
    if failures:
        raise BenchError("; ".join(failures))
    per_loop, overall = least(margin_of)
    for loop, margin in per_loop.items():
        print(f"pm_deg_{loop} = {margin:.4f}")
    print(f"pm_deg = {overall:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError, KeyError, OSError) as error:
        print(f"stability bench failed: {error}", file=sys.stderr)
        sys.exit(1)
