"""Operating-point table of the whole circuit: flattening the netlist, drain voltages and node leakage."""

import re
from dataclasses import dataclass

MOS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p", "sg13_hv_nmos": "n", "sg13_hv_pmos": "p"}
RAIL_MARGIN = 0.005
PASSIVE = {"cap_cmim", "rhigh", "rppd", "rsil"}


class TableError(Exception):
    """A netlist or a set of operating-point values that the table cannot use."""


@dataclass(frozen=True)
class Device:
    path: str
    kind: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str

    def probe(self, quantity):
        return f"@n.{self.path}.n{self.model}[{quantity}]"


def logical_lines(text):
    """Lines with comments removed and continuation lines joined, in lower case."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"[;$]", raw, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise TableError("a continuation line opens the netlist")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return [line.lower() for line in lines]


def read_subcircuits(text):
    """Every .subckt as name -> (ports, instances), an instance being (name, nodes, subcircuit)."""
    subcircuits, current = {}, None
    for line in logical_lines(text):
        fields = line.split()
        if fields[0] == ".subckt":
            if current is not None:
                raise TableError(f"subcircuit {current} has no .ends")
            if len(fields) < 3:
                raise TableError(f"garbled line: {line}")
            current = fields[1]
            ports = [field for field in fields[2:] if "=" not in field]
            subcircuits[current] = (ports, [])
        elif fields[0] == ".ends":
            if current is None:
                raise TableError(".ends without .subckt")
            current = None
        elif current is not None and fields[0].startswith("x"):
            nodes = [field for field in fields[1:] if "=" not in field]
            if len(nodes) < 2:
                raise TableError(f"garbled instance: {line}")
            subcircuits[current][1].append((fields[0], nodes[:-1], nodes[-1]))
    if current is not None:
        raise TableError(f"subcircuit {current} has no .ends")
    return subcircuits


def flatten(subcircuits, instance, nodes, cell, path=""):
    """The MOS devices under one instance, with nodes named as ngspice names them (xdut.xcore.v1)."""
    if cell not in subcircuits:
        raise TableError(f"no subcircuit {cell}")
    ports, instances = subcircuits[cell]
    if len(ports) != len(nodes):
        raise TableError(f"{instance} connects {len(nodes)} nodes to {cell}, which has {len(ports)} ports")
    here = f"{path}{instance}"
    mapping = dict(zip(ports, nodes))

    def outer(node):
        if node in mapping:
            return mapping[node]
        return node if node == "0" else f"{here}.{node}"

    devices = []
    for name, inner, child in instances:
        connected = [outer(node) for node in inner]
        if child in MOS:
            if len(connected) != 4:
                raise TableError(f"{here}.{name} has {len(connected)} terminals")
            devices.append(Device(f"{here}.{name}", MOS[child], *connected, child))
        elif child in subcircuits:
            devices += flatten(subcircuits, name, connected, child, f"{here}.")
        elif child not in PASSIVE:
            raise TableError(f"{here}.{name} instantiates {child}, which is neither defined nor a kit device")
    return devices


def find(devices, path):
    for device in devices:
        if device.path == path:
            return device
    raise TableError(f"no device {path} in the netlist")


def matching(devices, terminals):
    """Every device with this drain, gate and source, either way round: an extracted layout splits fingers
    into devices and may name a finger's source as its drain."""
    drain, gate, source = terminals
    found = [device for device in devices if device.gate == gate and {device.drain, device.source} == {drain, source}]
    if not found:
        raise TableError(f"no device with drain, gate and source {', '.join(terminals)}")
    return found


def drain_voltages(devices, named, voltages):
    """Drain-source voltage of each named nMOS, found by its terminals, from the node voltages."""
    table = {}
    for name, terminals in named.items():
        if any(device.kind != "n" for device in matching(devices, terminals)):
            raise TableError(f"{name} is not an nMOS")
        table[name] = voltage(voltages, terminals[0]) - voltage(voltages, terminals[2])
    return table


def voltage(voltages, node):
    if node == "0":
        return 0.0
    if node not in voltages:
        raise TableError(f"no voltage for node {node}")
    return voltages[node]


def is_off(device, voltages, supply):
    """A switch held off by a logic level: an nMOS gate at ground or a pMOS gate at the supply.

    The gate level alone decides, because a weak-inversion device at the fast corner can carry its
    current at a gate-source voltage of zero or below.
    """
    gate = voltage(voltages, device.gate)
    return gate < RAIL_MARGIN if device.kind == "n" else gate > supply - RAIL_MARGIN


def node_leakage(devices, node, values, voltages, supply):
    """Leakage into one node, as the sum of the magnitudes of its parts.

    A gate on the node adds its whole gate current. A drain or source on the node adds its current
    less the channel current, or all of it where the device is an off switch.
    """
    parts = {}
    for device in devices:
        terminals = {"gate": device.gate, "drain": device.drain, "source": device.source}
        if node not in terminals.values():
            continue
        off = is_off(device, voltages, supply)
        for terminal, connected in terminals.items():
            if connected != node:
                continue
            if terminal == "gate":
                current = reading(values, device, "ige")
            else:
                total = reading(values, device, "ide" if terminal == "drain" else "ise")
                # the model reports a pMOS's currents with the signs of an nMOS, so one rule serves both;
                # the edge transistors are part of the channel, and at nA they carry a good share of it
                channel = reading(values, device, "ids") + reading(values, device, "idedge")
                if terminal == "source":
                    channel = -channel
                current = total if off else total - channel
            parts[f"{device.path}.{terminal}"] = abs(current)
    if not parts:
        raise TableError(f"no device touches node {node}")
    return sum(parts.values()), parts


def reading(values, device, quantity):
    probe = device.probe(quantity)
    if probe not in values:
        raise TableError(f"no value for {probe}")
    return values[probe]


def worst(figures):
    """The name and value of the largest figure."""
    if not figures:
        raise TableError("no figures to choose from")
    name = max(figures, key=figures.get)
    return name, figures[name]


def share(leakage, carried):
    """Leakage as a percentage of the current that the node carries."""
    if not carried > 0:
        raise TableError(f"the node carries {carried} A, so no share can be taken")
    return 100 * leakage / carried
