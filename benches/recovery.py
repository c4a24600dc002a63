"""Recovery bench: start-up, f0 from .ac at the state it reached, then full-scale tones at 0.71 f0 and at f0."""

import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))
import measure  # noqa: E402
import recovery  # noqa: E402
import trim  # noqa: E402
from ngrun import BenchError, ngspice  # noqa: E402

PEAK = 1.1e-6
RELEASE = 1e-3
RAMP = 10e-6
FIRST_TONE = 5e-3
TONE = 20e-3
SILENCE = 8e-3
LOW_RATIO = 0.71


def tone_plan(f0):
    """The two tones, each a whole number of periods long, so that it starts and ends at zero."""
    if not f0 > 0:
        raise BenchError(f"f0 of {f0} Hz gives no tones")
    plan = []
    start = FIRST_TONE
    for name, frequency in (("low", LOW_RATIO * f0), ("centre", f0)):
        stop = start + round(TONE * frequency) / frequency
        plan.append((recovery.Tone(name, start, stop, stop + SILENCE), frequency))
        start = stop + SILENCE
    return plan


def stimulus(code):
    """Supplies, outputs, code pins and precharge as in the start-up bench; the input source is added apart."""
    bits = "".join(f"vcode{bit} code{bit} 0 pwl(0 0 {RAMP} {{vdd*{(code >> bit) & 1}}})\n" for bit in range(6))
    return f"""{trim.header()}{trim.DUT}
.include "{ROOT}/benches/supply_ramp.inc"
rin in 0 1g
cin in 0 2p
vbp bp 0 pwl(0 0 {RAMP} 0.6)
vlp lp 0 pwl(0 0 {RAMP} 0.6)

* fixed code with half, on sources that follow the supply ramp
{bits}vhalf half 0 pwl(0 0 {RAMP} {{vdd}})
vint integrate 0 0
vrr ramp_reset 0 pwl(0 0 {RAMP} {{vdd}})
vten trim_en 0 0

* precharge high through the ramp and released at 1 ms, low from then on
vpre pres 0 pwl(0 0 {RAMP} {{vdd}} {RELEASE} {{vdd}} {RELEASE + 20e-9} 0)
rpre pres precharge 1k

* the default truncation-error tolerance stops the start-up with a timestep too small
.option trtol=1
"""


def startup_deck(code):
    return f"""* recovery, start-up: the state before the first tone
{stimulus(code)}iin 0 in dc 0

.control
* only the end state is needed, so the output goes on a coarse grid
option interp
tran 100u {FIRST_TONE:.9g} 0 10u uic
set wr_singlescale
set wr_vecnames
wrdata startup.txt all
.endc
.end
"""


def final_voltages(path):
    """Node voltages at the last time point of a wrdata file written with all vectors."""
    try:
        lines = Path(path).read_text(encoding="ascii").split("\n")
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"{path}: cannot read ({error})") from None
    lines = [line for line in lines if line.strip()]
    if len(lines) < 2:
        raise BenchError(f"{path}: no data")
    names, last = lines[0].split(), lines[-1].split()
    if len(names) != len(last) or names[0] != "time":
        raise BenchError(f"{path}: garbled header or last line")
    voltages = {}
    for name, field in zip(names, last):
        if name == "time" or "#" in name:
            continue
        try:
            number = float(field)
        except ValueError:
            number = math.nan
        if not math.isfinite(number):
            raise BenchError(f"{path}: {name} is {field}")
        voltages[name] = number
    if not voltages:
        raise BenchError(f"{path}: no node voltages")
    return voltages


def ac_deck(code, voltages):
    bits = "".join(f"vcode{bit} code{bit} 0 {{vdd*{(code >> bit) & 1}}}\n" for bit in range(6))
    nodeset = "".join(f".nodeset v({name})={number:.9g}\n" for name, number in voltages.items())
    return f"""* recovery, f0: .ac at the state that the start-up reached
{trim.header()}{trim.DUT}
{trim.STEADY}{trim.BENCH}
{bits}vhalf half 0 {{vdd}}
vint integrate 0 0
vrr ramp_reset 0 {{vdd}}
vten trim_en 0 0
vpre precharge 0 0

* the static operating point has a latched solution beside the working one, so Newton starts from the
* end of the start-up transient, where precharge has already steered the state nodes
{nodeset}
.control
op
let bias_bp = {trim.PROBES[0]}
let bias_lp = {trim.PROBES[1]}
print bias_bp bias_lp
ac dec 100 10 10k
set wr_singlescale
set wr_vecnames
wrdata recovery_ac.txt i(vbp) i(vlp)
.endc
.end
"""


def tone_deck(plan, code):
    terms = " + ".join(
        f"sin({2 * math.pi * frequency:.9g}*(time - {tone.start:.9g}))"
        f"*(time >= {tone.start:.9g})*(time < {tone.stop:.9g})"
        for tone, frequency in plan)
    # run a little past the last silence, so that the printed stop time cannot fall short of it
    stop = plan[-1][0].until + 0.1e-3
    probes = " ".join(trim.PROBES)
    return f"""* recovery: start-up, then tones at 0.71 f0 and f0, each followed by silence
{stimulus(code)}
* norton input
bin 0 in i = {PEAK}*({terms})

* a 20 us step limit, 50 points a period at 1 kHz; against 10 us it moved recover_ms by about 0.01 ms or less
.control
save {probes}
tran 2u {stop:.9g} 0 20u uic
let bias_bp = {trim.PROBES[0]}
let bias_lp = {trim.PROBES[1]}
set wr_singlescale
set wr_vecnames
wrdata recovery.txt bias_bp bias_lp
.endc
.end
"""


def before_check(result, scale):
    """Both outputs must carry their bias before each tone; a latched start-up leaves one far off."""
    expected = scale
    for name, current in result.items():
        if name.startswith("before_") and abs(current - expected) > trim.BIAS_TOLERANCE * expected:
            raise BenchError(f"{name} is {current:.3f} uA, not within 10 % of the {expected:.3f} uA bias")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    scale = float(os.environ.get("SIGNOFF_IBIAS_SCALE", "1"))
    fixed = int(re.search(r"fixed_code\s*=\s*(\d+)", (ROOT / "benches" / "fixed_code.inc").read_text())[1])

    ngspice(startup_deck(fixed), "recovery_startup", folder)
    voltages = final_voltages(folder / "startup.txt")
    log = ngspice(ac_deck(fixed, voltages), "recovery_ac", folder)
    trim.bias_check("recovery_ac", log)
    table = measure.read_wrdata(str(folder / "recovery_ac.txt"))
    table.require("frequency", 5)
    f0, _ = measure.band_pass_peak(table.scale, table.complex("i(vbp)"), "i(vbp)")
    plan = tone_plan(f0)

    ngspice(tone_deck(plan, fixed), "recovery_tran", folder)
    table = measure.read_wrdata(str(folder / "recovery.txt"))
    result = recovery.measure_recovery(table, {"bp": "bias_bp", "lp": "bias_lp"}, [tone for tone, _ in plan])
    before_check(result, scale)

    print(f"f0_bp_hz = {f0:.6g}")
    for tone, frequency in plan:
        print(f"tone_{tone.name}_hz = {frequency:.6g}")
    for name, number in result.items():
        print(f"{name} = {number:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError, KeyError, OSError, ValueError) as error:
        print(f"recovery bench failed: {error}", file=sys.stderr)
        sys.exit(1)
