#!/usr/bin/env python3
"""Share of each device group in the low-pass output noise of the noise bench.

The noise bench's own deck (noise.sp in its run folder) is run once more with a per-device summary,
the output density of every device is integrated over the band, and the devices are grouped by the
rules below. Devices of an extracted core are numbered, so the rules match a device by its nets; a
chain of devices joined by unnamed nets (net_...) is matched by the named nets at its ends.
"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import optable  # noqa: E402
from ngrun import BenchError, ngspice  # noqa: E402

LOW, HIGH = 100.0, 10e3
# the per-device powers must add up to the total, or the summary missed a source
SUM_TOLERANCE = 0.01
UNNAMED = re.compile(r"(^|\.)net_[^.]*$")
DUT = "xdut vdd 0 ibias iptat in bp lp code5 code4 code3 code2 code1 code0 half integrate ramp_reset trim_en precharge cmp gatlog"

# groups of the circuit as built, first match wins; a device is matched as
# "PATH d=DRAIN g=GATE s=SOURCE ends=END,END" with nets written without the xdut.xcore and xdut prefixes,
# and the ends sorted, because an extraction may swap a finger's drain and source
CORE = r"^xdut\.xcore\.\S+ "
GROUPS = [
    ("ibias diode and vbn line", r"^xdut\.xbias\.(xnck|xnin) "),
    ("vbp diode and its feed", r"^xdut\.xbias\.(xpp|xnp|xnpk) "),
    ("vr diode and its feed", r"^xdut\.xbias\.(xpr|xnr) "),
    ("vlg follower", r"^xdut\.xbias\.(xpa|xpac|xnac|xna|xnb|xpb1|xpb2|xnbc) "),
    ("vbnl line", r"^xdut\.xbias\.(xpl|xnl) "),
    ("bias, other lines", r"^xdut\.xbias\."),
    ("compressor and dummy", r"^xdut\.xcomp\."),
    ("ora", r"^xdut\.xora\."),
    ("expanders", r"^xdut\.xex(bp|lp)\."),
    ("dac and trim blocks", r"^xdut\.(xdac|xtarget|xreplica|xcmp)\."),
    ("node-1 mirror", CORE + r".*ends=(m1,vdd|o1,vdd|g1,m1|o1,v1)$"),
    ("node-2 mirror", CORE + r".*ends=(m2,vdd|o2,vdd|g2,m2|o2,v2)$"),
    ("follower f1", CORE + r".*(xf1[._]|ends=0,v1f$)"),
    ("follower f2", CORE + r".*(xf2[._]|ends=0,v2f$)"),
    ("node-1 constant term, its diode and feed pc4", CORE + r".*(g=kd |g=kt |ends=.*pc4|ends=kt,)"),
    ("node-1 reference r1 and feed pc1", CORE + r".*(g=v1f .*ends=r1,s1$|g=pm .*ends=pc1,)"),
    ("node-1 terms p1a, p1b, n1", CORE + r".*ends=(n1|p1a|p1b),s1$"),
    ("node-2 reference r2 and feed pc2", CORE + r".*(g=v2f .*ends=r2,s2$|g=pm .*ends=pc2,)"),
    ("node-2 terms p2, n2", CORE + r".*ends=(n2|p2),s2$"),
    ("source drivers", CORE + r".*(g=d[12] |g=e[12] |ends=.*(e[12]|sa[12]|sb[12]|sl[12]))"),
    ("cascodes", CORE + r".*ends=.*(r1|r2|p1a|p1b|p2|n1|n2)(,|$)"),
    ("replica and level followers", CORE + r".*(xfr[._]|xfl[._]|ends=0,rampf$|ends=0,vlo$)"),
    ("tuning master, replica feed and cascode bias", CORE + r".*(g=pm |g=tmd |g=idac |g=vcp |ends=.*pm)"),
    ("core, other", CORE),
    ("top level", r"^xdut\.[^.]+ "),
    ("bench sources", r"^[a-z]\w* $"),
]


class SplitError(Exception):
    """A run or a file that gives no usable split."""


def split_deck(text, raw="split.raw"):
    """The noise deck with a per-device summary and the spectra written to an ASCII raw file."""
    lines = text.splitlines()
    found = [index for index, line in enumerate(lines) if re.match(r"\s*noise\s", line, re.IGNORECASE)]
    if len(found) != 1:
        raise SplitError(f"the deck holds {len(found)} noise lines, not one")
    index = found[0]
    fields = lines[index].split()
    if len(fields) != 7:
        raise SplitError(f"the noise line has no plain sweep: {lines[index].strip()}")
    lines[index:index + 1] = [" ".join(fields + ["1"]), "setplot noise1", "set filetype=ascii", f"write {raw}"]
    return "\n".join(lines) + "\n"


def read_raw(path):
    """Scale and real vectors of the first plot of an ASCII raw file, as (names, matrix of points)."""
    try:
        text = Path(path).read_text(encoding="ascii")
    except (OSError, UnicodeDecodeError) as error:
        raise SplitError(f"{path}: {error}") from error
    header, _, body = text.partition("Values:\n")
    counts = {key: re.search(rf"^No\. {key}:\s*(\d+)\s*$", header, re.MULTILINE) for key in ("Variables", "Points")}
    if not body or not all(counts.values()) or "Flags: real" not in header:
        raise SplitError(f"{path}: not an ASCII raw file of real vectors")
    variables, points = (int(counts[key].group(1)) for key in ("Variables", "Points"))
    listed = header.partition("Variables:\n")[2].splitlines()[:variables]
    names = [line.split()[1] if len(line.split()) >= 3 else "" for line in listed]
    if len(names) != variables or "" in names:
        raise SplitError(f"{path}: the list of variables is short or garbled")
    tokens = body.split()
    if len(tokens) < points * (variables + 1):
        raise SplitError(f"{path}: {len(tokens)} values for {points} points of {variables} vectors")
    try:
        matrix = np.array([[float(tokens[point * (variables + 1) + 1 + index]) for index in range(variables)]
                           for point in range(points)])
        indices = [int(tokens[point * (variables + 1)]) for point in range(points)]
    except ValueError as error:
        raise SplitError(f"{path}: {error}") from error
    if indices != list(range(points)):
        raise SplitError(f"{path}: points are not numbered in order")
    return names, matrix


def band_power(frequency, density, low=LOW, high=HIGH):
    """Power of a noise density over low to high, trapezoidal on linear frequency, edges interpolated."""
    if np.any(np.diff(frequency) <= 0) or not frequency[0] <= low < high <= frequency[-1]:
        raise SplitError(f"the sweep {frequency[0]:g} to {frequency[-1]:g} Hz does not cover {low:g} to {high:g} Hz")
    power = density ** 2
    inside = (frequency > low) & (frequency < high)
    band = np.concatenate(([low], frequency[inside], [high]))
    values = np.concatenate(([np.interp(low, frequency, power)], power[inside], [np.interp(high, frequency, power)]))
    return float(np.trapezoid(values, band))


def device_powers(names, matrix, low=LOW, high=HIGH):
    """Band power of every device's summary vector, and of the whole output."""
    if names[0] != "frequency" or "onoise_spectrum" not in names:
        raise SplitError("the raw file has no frequency scale or no onoise_spectrum")
    frequency = matrix[:, 0]
    total = band_power(frequency, matrix[:, names.index("onoise_spectrum")], low, high)
    summaries = [name for name in names if name.startswith("onoise_") and name != "onoise_spectrum"]
    listed = set(summaries)
    # a source of a device is named as the device plus a suffix, so a name is a device when no shorter
    # name is its prefix
    devices = [name for name in summaries
               if not any(name[:cut] in listed for cut in [match.start() for match in re.finditer("_", name)][1:])]
    powers = {name[len("onoise_"):]: band_power(frequency, matrix[:, names.index(name)], low, high) for name in devices}
    if not powers or total <= 0:
        raise SplitError("the raw file has no device summaries or no output noise")
    if abs(sum(powers.values()) / total - 1) > SUM_TOLERANCE:
        raise SplitError(f"the devices add up to {sum(powers.values()) / total:.4f} of the output noise power")
    return powers, total


def instance(summary):
    """The instance path of a summary name: n.xdut.xcore.x3.nsg13_lv_nmos gives xdut.xcore.x3."""
    if re.fullmatch(r"[a-z]\w*", summary):
        return summary
    match = re.fullmatch(r"[a-z]\.(.+?)(\.n?sg13_\w+|\.r\d*)", summary)
    if not match:
        raise SplitError(f"summary {summary} names no instance")
    return match.group(1)


def signatures(devices, block="xdut.xcore."):
    """A text per device for the rules: path, drain, gate, source and the named ends of its chain."""
    def short(node):
        for prefix in (block, "xdut."):
            if node.startswith(prefix):
                return node[len(prefix):]
        return node

    parent = {}

    def root(node):
        while parent.get(node, node) != node:
            node = parent[node]
        return node

    # devices joined by an unnamed net form one chain
    for device in devices:
        for node in (device.drain, device.source):
            if UNNAMED.search(node):
                parent.setdefault(node, node)
                parent[root(node)] = root(device.path)
                parent.setdefault(device.path, device.path)
    ends = {}
    for device in devices:
        for node in (device.drain, device.source):
            if not UNNAMED.search(node):
                ends.setdefault(root(device.path), set()).add(short(node))
    texts = {}
    for device in devices:
        chain = sorted(ends.get(root(device.path), set()))
        texts[device.path] = (f"{device.path} d={short(device.drain)} g={short(device.gate)} "
                              f"s={short(device.source)} ends={','.join(chain)}")
    return texts


def group(powers, texts, rules=GROUPS):
    """Band power by group; a device that no rule takes, or that the netlist lacks, fails."""
    table = {label: 0.0 for label, _ in rules}
    for summary, power in powers.items():
        path = instance(summary)
        text = texts.get(path)
        if text is None:
            # resistors of the kit's capacitor and resistor models carry their own summaries
            text = path + " "
        label = next((label for label, pattern in rules if re.search(pattern, text)), None)
        if label is None:
            raise SplitError(f"no group takes {text}")
        table[label] += power
    return table


def run(folder, keep):
    deck = (folder / "noise.sp").read_text()
    work = folder / "split"
    work.mkdir(exist_ok=True)
    # a deck run outside signoff needs the .spiceinit that signoff wrote for its run (kit's OSDI models)
    init = next((path for path in [folder / ".spiceinit"] + [parent / "spice" / ".spiceinit"
                                                             for parent in folder.resolve().parents]
                 if path.exists()), None)
    if init is None:
        raise SplitError(f"no .spiceinit in {folder} or in a spice folder above it")
    (work / ".spiceinit").write_text(init.read_text())
    try:
        ngspice(split_deck(deck), "split", work)
    except BenchError as error:
        raise SplitError(str(error)) from error
    names, matrix = read_raw(work / "split.raw")
    if not keep:
        (work / "split.raw").unlink()
    powers, total = device_powers(names, matrix)
    netlist = (folder / "cells.spice").read_text() + (Path(__file__).resolve().parent.parent / "circuits" /
                                                      "gatlog.spice").read_text()
    top = optable.logical_lines(DUT)[0].split()
    devices = optable.flatten(optable.read_subcircuits(netlist), top[0], top[1:-1], top[-1])
    return group(powers, signatures(devices)), powers, total


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", type=Path, help="run folder of the noise bench, with noise.sp and cells.spice")
    parser.add_argument("--devices", type=int, default=0, help="also list this many loudest devices")
    parser.add_argument("--keep", action="store_true", help="keep the raw file of the spectra")
    arguments = parser.parse_args(argv)
    try:
        table, powers, total = run(arguments.folder, arguments.keep)
    except (SplitError, optable.TableError, OSError) as error:
        print(f"noise split failed: {error}", file=sys.stderr)
        return 1
    print(f"noise_rms = {total ** 0.5:.6g}")
    for label, power in sorted(table.items(), key=lambda item: -item[1]):
        print(f"{100 * power / total:6.2f} %  {label}")
    for summary, power in sorted(powers.items(), key=lambda item: -item[1])[:arguments.devices]:
        print(f"{100 * power / total:6.2f} %  {instance(summary)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
