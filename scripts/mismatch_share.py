"""Share of each device group in the mismatch spread of f0 before trim, at design time."""

import argparse
import fnmatch
import hashlib
import json
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "gatlog.toml"
CIRCUITS = ROOT / "circuits"
OUT = ROOT / "build" / "mismatch"

MOS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
PASSIVE = {"cap_cmim", "rhigh", "rppd", "rsil"}
SWITCH = "mm_ok=0"
FIGURES = ("f0_hz", "f0_bp_hz", "f0_lp_hz", "bias_bp_ua", "bias_lp_ua")

# instance paths are CELL/INSTANCE, or CELL/INSTANCE/DEVICE inside a subcircuit of the same file
CORE_PAIRS = ["xr1", "xp1a", "xp1b", "xn1", "xr2", "xp2", "xn2"]
CORE_CASCODES = ["xkr1", "xkp1a", "xkp1b", "xqp1a", "xqp1b", "xkn1", "xkr2", "xkp2", "xqp2", "xkn2"]
CORE_FOLLOWERS = ["xf1/*", "xf2/*", "xfr/*", "xfl/*"]
CORE_MIRRORS = ["xmd1", "xmc1", "xmo1", "xmk1", "xmd2", "xmc2", "xmo2", "xmk2"]
CORE_CONSTANT = ["xts[1-6]", "xtd[1-6]", "xkts", "xktd", "xkt2"]
CORE_DRIVERS = ["xfd[12]", "xle[12]", "xsd[12]", "xsd[12][bc]", "xsl[12]"]
CORE_TUNING = ["xpm/*", "xpc[1-4]/*", "xkpm", "xkc[1-4]", "xtmk", "xtm[1-3]", "xtp[1-3]", "xktp"]
BIAS_REFERENCE = ["xntk", "xnt", "xndk", "xnd", "xpd"]


def paths(cell, names):
    return [f"{cell}/{name}" for name in names]


GROUPS = {
    "pairs": paths("gatlog_core", CORE_PAIRS),
    "cascodes": paths("gatlog_core", CORE_CASCODES),
    "followers": paths("gatlog_core", CORE_FOLLOWERS),
    "mirrors": paths("gatlog_core", CORE_MIRRORS),
    "constant": paths("gatlog_core", CORE_CONSTANT),
    "drivers": paths("gatlog_core", CORE_DRIVERS),
    "tuning": paths("gatlog_core", CORE_TUNING),
    "reference": ["gatlog_dac/*"] + paths("gatlog_bias", BIAS_REFERENCE),
    "input": ["gatlog_compressor/*", "gatlog_ora/*", "gatlog_expander/*"],
    "all": ["*"],
    "none": [],
}


class NetlistError(Exception):
    """A leaf netlist that the rewriting cannot read."""


class RunError(Exception):
    """A run or a set of samples that gives no figure."""


def split_comment(line):
    match = re.search(r"[;$]", line)
    if match is None:
        return line, ""
    return line[:match.start()], line[match.start():]


def statements(lines):
    """Logical lines as lists of physical line indices, continuation lines joined."""
    result = []
    for index, raw in enumerate(lines):
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not result:
                raise NetlistError(f"line {index + 1}: a continuation line with nothing to continue")
            result[-1].append(index)
        else:
            result.append([index])
    return result


def fields_of(lines, indices):
    words = []
    for position, index in enumerate(indices):
        body = split_comment(lines[index])[0].strip()
        if position > 0:
            body = body[1:]
        words += body.split()
    return [word.lower() for word in words]


def model_of(fields):
    names = [field for field in fields[1:] if "=" not in field]
    if len(names) < 2:
        raise NetlistError(f"instance {fields[0]} has no nodes or no subcircuit")
    return names[-1]


def parse(text):
    """Subcircuits of one leaf file as name -> list of (instance, model, physical line indices)."""
    lines = text.splitlines()
    subcircuits, current = {}, None
    for indices in statements(lines):
        fields = fields_of(lines, indices)
        if fields[0] == ".subckt":
            if current is not None:
                raise NetlistError(f"subcircuit {current} has no .ends")
            if len(fields) < 2:
                raise NetlistError(f"line {indices[0] + 1}: .subckt without a name")
            current = fields[1]
            subcircuits[current] = []
        elif fields[0] == ".ends":
            if current is None:
                raise NetlistError(f"line {indices[0] + 1}: .ends without .subckt")
            current = None
        elif fields[0].startswith("."):
            continue
        elif current is None:
            raise NetlistError(f"line {indices[0] + 1}: an instance outside any subcircuit")
        elif fields[0].startswith("x"):
            subcircuits[current].append((fields[0], model_of(fields), indices))
        elif MOS & set(fields) or PASSIVE & set(fields):
            raise NetlistError(f"line {indices[0] + 1}: a kit device that is not an x instance")
    if current is not None:
        raise NetlistError(f"subcircuit {current} has no .ends")
    if not subcircuits:
        raise NetlistError("no subcircuit")
    return lines, subcircuits


def device_paths(cell, subcircuits):
    """Every kit device line as physical index -> list of instance paths that share it."""
    if cell not in subcircuits:
        raise NetlistError(f"no subcircuit {cell}")
    kit = MOS | PASSIVE
    result = {}
    for instance, model, indices in subcircuits[cell]:
        if model in kit:
            result.setdefault(indices[-1], []).append(f"{cell}/{instance}")
        elif model in subcircuits and model != cell:
            for inner, inner_model, inner_indices in subcircuits[model]:
                if inner_model not in kit:
                    raise NetlistError(f"{model}/{inner}: only kit devices may sit in a local subcircuit")
                result.setdefault(inner_indices[-1], []).append(f"{cell}/{instance}/{inner}")
        else:
            raise NetlistError(f"{cell}/{instance}: {model} is neither a kit device nor a subcircuit of this file")
    if not result:
        raise NetlistError(f"{cell} holds no kit device")
    return result


def in_group(path, patterns):
    return any(fnmatch.fnmatchcase(path, pattern) for pattern in patterns)


def rewrite(text, cell, patterns):
    """The netlist with mm_ok=0 on every kit device outside the group; returns (text, kept, switched)."""
    lines, subcircuits = parse(text)
    kept = switched = 0
    for index, shared in sorted(device_paths(cell, subcircuits).items()):
        states = {in_group(path, patterns) for path in shared}
        if len(states) > 1:
            raise NetlistError(f"{', '.join(shared)} share one subcircuit line but not one group")
        body, comment = split_comment(lines[index])
        if "mm_ok" in body.lower():
            raise NetlistError(f"line {index + 1} sets mm_ok already")
        if states == {True}:
            kept += len(shared)
            continue
        lines[index] = body.rstrip() + " " + SWITCH + (" " + comment if comment else "")
        switched += len(shared)
    return "\n".join(lines) + "\n", kept, switched


def sigma_pct(values):
    """Sample standard deviation over the mean, in %."""
    values = [float(value) for value in values]
    if len(values) < 2:
        raise RunError(f"{len(values)} samples give no sigma")
    if not all(math.isfinite(value) for value in values):
        raise RunError("a sample is not a finite number")
    mean = sum(values) / len(values)
    if mean == 0:
        raise RunError("zero mean")
    variance = sum((value - mean) ** 2 for value in values) / (len(values) - 1)
    return 100 * math.sqrt(variance) / abs(mean)


def read_figures(*texts):
    """Figures printed as "name = number" in a sample's logs; a figure printed twice or not a number fails."""
    figures = {}
    for text in texts:
        for line in text.splitlines():
            match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
            if match is None or match.group(1) not in FIGURES:
                continue
            name, value = match.groups()
            if name in figures:
                raise RunError(f"{name} printed twice")
            try:
                figures[name] = float(value)
            except ValueError:
                raise RunError(f"{name} = {value} is not a number") from None
    return figures


def read_run(folder):
    """Figures of every sample of a run as sample number -> {figure: value}, and the seed of each.

    A sample whose operating point the deck rejects has its bias currents and no f0.
    """
    samples, seeds = {}, {}
    for run in sorted((folder / "run" / "spec" / "open_loop").glob("tt_sample_*")):
        number = int(run.name.rsplit("_", 1)[1])
        texts = [(run / name).read_text(errors="replace") for name in ("run.log", "post.log") if (run / name).exists()]
        figures = {name: value for name, value in read_figures(*texts).items() if math.isfinite(value)}
        if figures:
            samples[number] = figures
        match = re.search(r"^\.option seed=(\d+)", (run / "run.sp").read_text(), re.M)
        if match:
            seeds[number] = int(match.group(1))
    return samples, seeds


def nominal(folder):
    run = folder / "run" / "spec" / "open_loop" / "tt"
    texts = [(run / name).read_text() for name in ("run.log", "post.log") if (run / name).exists()]
    figures = read_figures(*texts)
    if set(figures) != set(FIGURES):
        raise RunError(f"the run without mismatch in {run} gave {sorted(figures)}")
    return figures


def nodesets(text):
    """.nodeset lines from ngspice's "print all" of an operating point; branch currents are left out."""
    lines = []
    for line in text.splitlines():
        match = re.fullmatch(r"\s*([\w.]+)\s*=\s*(\S+)\s*", line)
        if match is None:
            continue
        node, value = match.groups()
        try:
            float(value)
        except ValueError:
            raise RunError(f"node {node} is at {value}") from None
        lines.append(f".nodeset v({node})={value}")
    if not lines:
        raise RunError("no node voltage in the operating point")
    return "\n".join(lines) + "\n"


def spread(samples):
    """Sigma in % of every figure over the samples that have it."""
    return {name: sigma_pct([figures[name] for figures in samples.values() if name in figures]) for name in FIGURES}


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + "}"
    raise NetlistError(f"no TOML form for {value!r}")


def row_name(figure):
    return "share_" + figure


# the study deck's response file, measured after each run
POST = "${PYTHON_EXE:-python3} scripts/measure.py ac open_loop.txt --bp 'i(vbp)' --lp 'i(vlp)'"


def private_config(product, limits, folder, deck, samples, reference=False):
    """The product configuration with its schematics in folder, the study's deck and one sampled row a figure.

    The locked rows are left out, because their own benches are not run here; the kind, the kit and the
    corners are copied from the locked file instead.
    """
    pattern = re.compile(r'^schematic\s*=\s*".*"\s*$', re.M)
    if len(pattern.findall(product)) != 1:
        raise NetlistError("the configuration has not exactly one schematic line")
    text = pattern.sub(f'schematic = "{folder}/{{cell}}.spice"', product)
    include = re.compile(r'^include\s*=.*$', re.M)
    text = include.sub("", text)
    # the product's open_loop bench, up to the blank line after it, becomes the study's deck
    bench = re.compile(r'\[\[bench\]\]\s*\nname\s*=\s*"open_loop"\s*\n.*?(?=\n\s*\n|\Z)', re.S)
    if len(bench.findall(text)) != 1:
        raise NetlistError("the configuration has no single open_loop bench")
    text = bench.sub(lambda match: f'[[bench]]\nname = "open_loop"\ndeck = {toml_value(deck)}\npost = {toml_value(POST)}',
                     text)

    locked = tomllib.loads(limits)
    head = [f"{key} = {toml_value(locked[key])}" for key in ("kind", "kit")]
    tables = ["", "[models]"] + [f"{key} = {toml_value(value)}" for key, value in locked["models"].items()]
    for corner in locked["corner"]:
        tables += ["", "[[corner]]"] + [f"{key} = {toml_value(value)}" for key, value in corner.items()]
    for figure in FIGURES:
        tables += ["", "[[spec]]", f'name = "{row_name(figure)}"', f'figure = "open_loop.{figure}"',
                   "stretch = true", 'corners = ["tt"]', 'reason = "design-time mismatch share"',
                   f"samples = {samples}", f'about = "{figure} over mismatch samples, one group at a time"']
        if reference:
            tables += ["", "[[spec]]", f'name = "nominal_{figure}"', f'figure = "open_loop.{figure}"',
                       "stretch = true", 'corners = ["tt"]', 'reason = "design-time reference without mismatch"',
                       f'about = "{figure} without mismatch"']
    return "\n".join(head) + "\n" + text.rstrip() + "\n" + "\n".join(tables) + "\n"


def study_deck(text, nodeset=None):
    """The open_loop deck for the study: plain Newton first, the operating point printed, and a nodeset.

    With optran's noopiter = 1 mismatch samples at tt stopped with a timestep too small after minutes,
    and so did some with Newton tried first (noopiter = 0). Started from the nominal operating point,
    Newton converges in seconds. The bias check is widened from 10 to 50 %, because a share needs the f0
    of every sample and mismatch alone moves an expander bias by more than 10 %; a latched point, with
    both biases near zero, is still rejected.
    """
    line = re.compile(r"^optran [01] 1 1 20u 10m 0\nop\n", re.M)
    check = "if worst gt 0.1*expected"
    if len(line.findall(text)) != 1 or text.count(check) != 1:
        raise NetlistError("the open_loop deck has not exactly one optran line followed by op and one bias check")
    text = line.sub("optran 0 1 1 20u 10m 0\nop\nprint all > nodes.txt\n", text)
    text = text.replace(check, "if worst gt 0.5*expected")
    if nodeset is not None:
        anchor = '.include "$ROOT/benches/fixed_code.inc"\n'
        if text.count(anchor) != 1:
            raise NetlistError("the open_loop deck does not include the fixed code once")
        text = text.replace(anchor, anchor + f'.include "$ROOT/{nodeset}"\n')
    return text


def digest(files):
    hasher = hashlib.sha256()
    for path in sorted(files):
        hasher.update(path.name.encode() + b"\0" + path.read_bytes() + b"\0")
    return hasher.hexdigest()


def prepare(group, cells, sources, product, limits, deck, samples):
    folder = OUT / group
    folder.mkdir(parents=True, exist_ok=True)
    counts = {}
    for cell in cells:
        text, kept, switched = rewrite(sources[cell], cell, GROUPS[group])
        (folder / f"{cell}.spice").write_text(text)
        counts[cell] = (kept, switched)
    if group not in ("none",) and sum(kept for kept, _ in counts.values()) == 0:
        raise NetlistError(f"group {group} matches no device")
    config = private_config(product, limits, folder.relative_to(ROOT).as_posix(), deck, samples, group == "none")
    (folder / "gatlog.toml").write_text(config)
    return folder, counts


def simulate(folder, samples, jobs):
    command = ["signoff", "sim", str((folder / "gatlog.toml").relative_to(ROOT)), "open_loop", "--corner", "tt",
               "--schematic", "--samples", str(samples), "-j", str(jobs), "--out", str((folder / "run").relative_to(ROOT))]
    print(" ".join(command), flush=True)
    with open(folder / "sim.log", "w") as log:
        status = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT).returncode
    return status


def statistics(samples):
    columns = {name: [item[name] for item in samples.values() if name in item] for name in FIGURES}
    return {
        "count": {name: len(values) for name, values in columns.items()},
        "sigma_pct": spread(samples),
        "mean": {name: sum(values) / len(values) for name, values in columns.items()},
        "bias_range_pct": {name: [100 * (min(columns[name]) - 1), 100 * (max(columns[name]) - 1)]
                           for name in ("bias_bp_ua", "bias_lp_ua")},
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("groups", nargs="*", default=[name for name in GROUPS if name != "none"])
    parser.add_argument("--samples", type=int, default=50)
    parser.add_argument("--check-samples", type=int, default=5)
    parser.add_argument("-j", "--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    unknown = [group for group in args.groups if group not in GROUPS]
    if unknown:
        parser.error(f"unknown groups {unknown}; known: {', '.join(GROUPS)}")
    if args.samples < 50:
        parser.error("a share needs 50 samples or more")

    # one snapshot of the circuits for every group, since they may change during the study
    product = CONFIG.read_text()
    limits = (ROOT / "signoff" / "gatlog.limits.toml").read_text()
    cells = tomllib.loads(product)["library"]["cells"]
    files = [CIRCUITS / f"{cell}.spice" for cell in cells]
    sources = {cell: path.read_text() for cell, path in zip(cells, files)}
    bench = (ROOT / "benches" / "mismatch_ac.sp").read_text()
    OUT.mkdir(parents=True, exist_ok=True)
    summary = {"circuits_sha256": digest(files), "bench_sha256": hashlib.sha256(bench.encode()).hexdigest(), "groups": {}}
    print(f"circuits sha256 {summary['circuits_sha256']}", flush=True)

    # the switch itself: without mismatch anywhere every sample gives the same figures
    deck = OUT / "open_loop_check.sp"
    deck.write_text(study_deck(bench))
    folder, _ = prepare("none", cells, sources, product, limits, deck.relative_to(ROOT).as_posix(), args.check_samples)
    simulate(folder, args.check_samples, args.jobs)
    samples, seed_list = read_run(folder)
    reference = nominal(folder)
    if len(samples) != args.check_samples or any(set(figures) != set(FIGURES) for figures in samples.values()):
        raise RunError(f"check: {len(samples)} of {args.check_samples} samples, not every one with every figure")
    differing = [number for number, figures in samples.items() if figures != samples[1]]
    offset = {name: 100 * (samples[1][name] / reference[name] - 1) for name in FIGURES}
    summary["check"] = {"samples": len(samples), "seeds": seed_list, "figures": samples[1], "nominal": reference,
                        "offset_from_nominal_pct": offset, "differing": differing}
    print(f"check: {summary['check']}", flush=True)
    if differing:
        raise RunError(f"mm_ok=0 on every device still moves the figures on samples {differing}")

    # every group starts from the operating point without mismatch
    nodeset = OUT / "nodeset.inc"
    nodeset.write_text(nodesets((folder / "run" / "spec" / "open_loop" / "tt" / "nodes.txt").read_text()))
    deck = OUT / "open_loop.sp"
    deck.write_text(study_deck(bench, nodeset.relative_to(ROOT).as_posix()))
    deck = deck.relative_to(ROOT).as_posix()

    incomplete = []
    for group in args.groups:
        folder, counts = prepare(group, cells, sources, product, limits, deck, args.samples)
        status = simulate(folder, args.samples, args.jobs)
        samples, seed_list = read_run(folder)
        failed = [number for number in range(1, args.samples + 1) if "f0_hz" not in samples.get(number, {})]
        entry = {"devices": sum(kept for kept, _ in counts.values()), "samples": len(samples), "failed": failed,
                 "seeds": [seed_list.get(number) for number in range(1, args.samples + 1)], "signoff_exit": status}
        try:
            entry.update(statistics(samples))
        except (RunError, ValueError, ZeroDivisionError) as error:
            entry["error"] = str(error)
        if failed:
            incomplete.append(group)
        summary["groups"][group] = entry
        print(f"{group}: {entry}", flush=True)
        (OUT / "summary.json").write_text(json.dumps(summary, indent=1) + "\n")

    if incomplete:
        print(f"groups with failed samples: {', '.join(incomplete)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
