"""Model bench: block runs at the corner set the real-number model's parameters, the model trims in Icarus
with the trim logic, and the whole circuit trims on transistors (runs A and B of the trim bench)."""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))
import measure  # noqa: E402
import model_measure  # noqa: E402
import trim  # noqa: E402
from ngrun import BenchError, ngspice, value  # noqa: E402

# the ramp is measured at three codes that span the trim codes of every corner
PATH_CODES = (44, 12, 28)
# b5 of run A integrates from the third rising clock edge after the release of reset
FIRST_INTEGRATION = trim.PERIOD / 2 + 4 * trim.PERIOD
EDGE = 50e-9
BEFORE = 2e-6
# the filter is measured at the code of the search's first trial, away from the trim codes
CORE_CODE = 32

CELL_DEVICES = {"fixed": "xkf", "bit0": "xk0", "bit1": "xk1", "bit2": "xk2", "bit3": "xk3", "bit4": "xk4",
                "bit5": "xk5", "half": "xkh"}
PROBES = {cell: f"@n.xdut.xdac.{device}.nsg13_lv_pmos[ids]" for cell, device in CELL_DEVICES.items()}

SOURCES = [ROOT / "model" / "gatlog.sv", ROOT / "rtl" / "gatlog_trim.sv", ROOT / "benches" / "model_bench.sv"]


def path_times(codes=PATH_CODES):
    """Start of each integration, as the logic times it: one period integrating, half a period held,
    half a period in reset."""
    return [FIRST_INTEGRATION + 2 * index * trim.PERIOD for index in range(len(codes))]


def pwl(changes):
    """A PWL source from zero, up with the supply, then to each (time, high) with real edges."""
    def level(high):
        return "{vdd}" if high else "0"

    points = [(0, "0"), (trim.START_RAMP, level(changes[0][1]))]
    for (_, before), (time, high) in zip(changes, changes[1:]):
        if high != before:
            points += [(time, level(before)), (time + EDGE, level(high))]
    return "pwl(" + " ".join(f"{time:.9g} {text}" for time, text in points) + ")"


def path_deck(codes=PATH_CODES):
    """The trim path at static codes: each code integrates for one period as in the search, with
    precharge holding the states."""
    starts = path_times(codes)
    integrate = [(0, False)]
    reset = [(0, True)]
    bits = {bit: [(0, bool((codes[0] >> bit) & 1))] for bit in range(6)}
    for index, start in enumerate(starts):
        integrate += [(start, True), (start + trim.PERIOD, False)]
        reset += [(start, False), (start + 1.5 * trim.PERIOD, True)]
        if index + 1 < len(codes):
            for bit in range(6):
                bits[bit].append((start + 1.5 * trim.PERIOD, bool((codes[index + 1] >> bit) & 1)))
    stop = starts[-1] + 1.5 * trim.PERIOD + 10e-6
    sources = "".join(f"vcode{bit} code{bit} 0 {pwl(bits[bit])}\n" for bit in range(6))
    sources += (f"vhalf half 0 0\nvint integrate 0 {pwl(integrate)}\nvrr ramp_reset 0 {pwl(reset)}\n"
                f"vten trim_en 0 {pwl([(0, True)])}\nvpre precharge 0 {pwl([(0, True)])}\n")
    probes = " ".join(PROBES.values())
    return f"""* model: trim path at codes {' '.join(map(str, codes))}
{trim.header()}{trim.DUT}
{trim.RAMP}{trim.BENCH}
{sources}
* the default truncation-error tolerance stops a slewing compressor loop with a timestep too small
.option trtol=1
.save v(xdut.rampf) v(xdut.vlo) v(xdut.vhi) v(cmp) {probes}
.control
tran {trim.STEP * 1e6:g}u {stop:.9g} 0 {trim.STEP * 1e6:g}u uic
let iptat_ua = @gipt[i]*1e6
print iptat_ua
set wr_singlescale
set wr_vecnames
wrdata model_path.txt v(xdut.rampf) v(xdut.vlo) v(xdut.vhi) {probes}
.endc
.end
"""


def trim_path(folder):
    """DAC cells, target, and the ramp fit against idac, from the trim path run."""
    log = ngspice(path_deck(), "model_path", folder)
    table = measure.read_wrdata(str(folder / "model_path.txt"))
    starts = path_times()
    samples = [start + 1.5 * trim.PERIOD - BEFORE for start in starts]
    cells = model_measure.cell_currents(table, PROBES, samples)
    points = model_measure.path_points(table, [start - BEFORE for start in starts], samples,
                                       "v(xdut.rampf)", "v(xdut.vlo)", "v(xdut.vhi)")
    currents = [model_measure.idac(cells, code, 0) for code in PATH_CODES]
    slope, offset, residual = model_measure.fit_ramp(currents, points["end"])
    high = float(value(log, "iptat_ua")) * 1e-6
    level = float(table.real("v(xdut.vhi)")[-1])
    return {"cells": cells, "iptat": high, "target": float(points["target"].mean()), "slope": slope,
            "offset": offset, "residual": residual, "start": float(points["start"].mean()), "level": level}


def comparator(folder, level):
    """The comparator's trip above its threshold at the level of its inputs, and its delay on a rising
    input, from the comparator bench's deck."""
    deck = (ROOT / "benches" / "comparator.sp").read_text().split("\n", 1)[1]
    cells = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    log = ngspice(f"* model: comparator bench\n{trim.header()}.include \"{cells}\"\n{deck}", "model_comparator",
                  folder)
    figures = {f"{kind}{suffix}_mv": value(log, f"{kind}{suffix}_mv") for _, suffix in model_measure.COMPARATOR_LEVELS
               for kind in ("offset", "hysteresis")}
    return {"offset": model_measure.offset_at(level, figures), "delay": value(log, "delay_rise_us") * 1e-6}


def core(folder, nodes, cells, state=None):
    """f0 of the filter at CORE_CODE with half high, the geometric mean of the band-pass peak and the
    low-pass -90 degree point, and idac there."""
    log_s, settled = trim.settle("model_core_settle", CORE_CODE, 1, folder, nodes, state=state)
    _, figures = trim.filter_run("model_core", CORE_CODE, 1, folder, log_s, settled)
    return {"f0": (figures["f0_bp_hz"] * figures["f0_lp_hz"]) ** 0.5,
            "idac": model_measure.idac(cells, CORE_CODE, 1)}


def blocks(folder, nodes, state=None):
    """Every block run, and the model's parameters from them."""
    temperature = float(os.environ["SIGNOFF_TEMP"])
    path = trim_path(folder)
    compared = comparator(folder, path["level"])
    filtered = core(folder, nodes, path["cells"], state)
    values = model_measure.parameters(path["cells"], path["iptat"], temperature, path["target"], path["slope"],
                                      path["offset"], trim.PERIOD, compared, filtered)
    figures = {"target_mv": path["target"] * 1e3, "ramp_start_mv": path["start"] * 1e3,
               "ramp_offset_mv": path["offset"] * 1e3, "ramp_residual_mv": path["residual"] * 1e3,
               "comparator_offset_mv": compared["offset"] * 1e3, "comparator_level_v": path["level"],
               "f0_core_hz": filtered["f0"], "idac_core_na": filtered["idac"] * 1e9}
    return values, figures


def model_run(folder, values, name="model", arguments=()):
    """Compile the model bench with the parameters in folder and run it; the log."""
    (folder / "model_parameters.svh").write_text(model_measure.overrides(values))
    vvp = folder / f"{name}.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-o", str(vvp)] + [str(path) for path in SOURCES],
                           capture_output=True, text=True)
    if build.returncode:
        raise BenchError(f"the model bench does not compile: {(build.stderr or build.stdout).strip()}")
    done = subprocess.run(["vvp", "-n", str(vvp)] + list(arguments), cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    errors = [line for line in log.splitlines() if line.lower().startswith("error")]
    if done.returncode or errors:
        raise BenchError(f"the model run {name} failed: {(errors or ['exit code %d' % done.returncode])[0]}")
    return log


def supplies(vdd, scale, temperature):
    """Plusargs for the model's supply and bias ports: ibias scaled, iptat also proportional to absolute
    temperature."""
    return [f"+vdd={vdd:g}", f"+ibias={1e-6 * scale:.9g}", f"+iptat={1e-6 * scale * (temperature + 273.15) / 300.15:.9g}"]


def model_response(folder, values, corner, name="model", arguments=()):
    """The model bench at the corner's plusargs: its log, code and recorded response."""
    log = model_run(folder, values, name, corner + [f"+record={name}_response.txt"] + list(arguments))
    if value(log, "half") != 1:
        raise BenchError(f"the model run {name} ended with half low")
    return log, int(value(log, "code")), measure.read_wrdata(str(folder / f"{name}_response.txt"))


def model_trim(folder, values, corner, name="model", arguments=()):
    """The model's trim code and its f0 from the response to a pulse after the trim."""
    _, code, response = model_response(folder, values, corner, name, arguments)
    return code, model_measure.model_f0(response)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    nodes = trim.state_nodes()
    if sys.argv[1:] == ["blocks"]:
        values, figures = blocks(folder, nodes)
        (folder / "model_parameters.svh").write_text(model_measure.overrides(values))
        for name, number in {**figures, **values}.items():
            print(f"{name} = {number:.6g}")
        return
    if sys.argv[1:]:
        raise BenchError(f"unknown arguments {sys.argv[1:]}")

    runs = trim.trim_runs(folder, nodes)
    values, figures = blocks(folder, nodes, runs["state"])
    corner = supplies(float(os.environ["SIGNOFF_VDD"]), float(os.environ.get("SIGNOFF_IBIAS_SCALE", "1")),
                      float(os.environ["SIGNOFF_TEMP"]))
    code_model, modelled = model_trim(folder, values, corner)

    for name, number in {**figures, **values}.items():
        print(f"{name} = {number:.6g}")
    print(f"code = {runs['code']}")
    print(f"code_model = {code_model}")
    print(f"f0_hz = {runs['trimmed']['f0_hz']:.6g}")
    print(f"f0_model_hz = {modelled['f0_hz']:.6g}")
    print(f"f0_model_bp_hz = {modelled['f0_bp_hz']:.6g}")
    print(f"f0_model_lp_hz = {modelled['f0_lp_hz']:.6g}")
    print(f"f0_error_pct = {model_measure.error_pct(modelled['f0_hz'], runs['trimmed']['f0_hz']):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError, trim.optable.TableError, KeyError, OSError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
