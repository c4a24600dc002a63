"""The real-number model's parameters from block runs, and f0 from the model's own response."""

import math
import re

import numpy as np

import measure
from measure import MeasureError

BOLTZMANN_OVER_CHARGE = 8.617333e-5
TARGET_RATIO = 64
IPTAT_NOMINAL = 1e-6
STATE_CAPACITANCE = 10e-12
CORE_RATIO = 1 / 16
REPLICA_RATIO = 1 / 16

# the DAC's cells as the model names them, most significant bit last
CELLS = ("fixed", "bit0", "bit1", "bit2", "bit3", "bit4", "bit5", "half")

# levels of the comparator bench's three thresholds and the suffix of the figures that it prints for each
COMPARATOR_LEVELS = ((0.40, "_low"), (0.55, ""), (0.75, "_high"))

# the response must have died down this far at the end of a record, relative to its peak
RESIDUE = 1e-3


def thermal_voltage(temperature):
    return BOLTZMANN_OVER_CHARGE * (temperature + 273.15)


def idac(cells, code, half):
    """The DAC current at a code and half from the current of each cell."""
    if not 0 <= code <= 63 or half not in (0, 1):
        raise MeasureError(f"code {code} and half {half} are not a DAC setting")
    bits = sum(cells[f"bit{bit}"] for bit in range(6) if (code >> bit) & 1)
    return cells["fixed"] + bits + half * cells["half"]


def cell_currents(table, probes, times):
    """The mean current of each DAC cell at the given times, from probe columns of one sign."""
    currents = {}
    for cell, column in probes.items():
        values = np.interp(times, table.scale, table.real(column))
        if not (np.all(values > 0) or np.all(values < 0)):
            raise MeasureError(f"the {cell} cell's current '{column}' is zero or changes sign")
        currents[cell] = float(np.mean(np.abs(values)))
    return currents


def path_points(table, starts, samples, ramp, low, high):
    """Ramp and target as the comparator sees them, all relative to the low target gate.

    starts are the times just before each integration (the reset level), samples the times at which
    the logic would sample the comparator."""
    if len(starts) != len(samples) or not starts:
        raise MeasureError("the ramp points need one start and one sample time each")
    for start, sample in zip(starts, samples):
        if not table.scale[0] <= start < sample <= table.scale[-1]:
            raise MeasureError(f"ramp point {start:g} to {sample:g} s is not inside the run")

    def relative(column, times):
        return np.interp(times, table.scale, table.real(column)) - np.interp(times, table.scale, table.real(low))

    return {"start": relative(ramp, starts), "end": relative(ramp, samples), "target": relative(high, samples)}


def fit_ramp(currents, ramps):
    """Straight line through the ramp at the end of one integration against idac: the ramp per ampere,
    the ramp at zero current and the largest residual."""
    currents, ramps = np.asarray(currents, float), np.asarray(ramps, float)
    if len(currents) < 2 or len(currents) != len(ramps) or np.ptp(currents) == 0:
        raise MeasureError("the ramp fit needs two different currents or more")
    slope, offset = np.polyfit(currents, ramps, 1)
    if slope <= 0:
        raise MeasureError(f"the ramp falls with idac ({slope:g} V/A)")
    residual = float(np.max(np.abs(ramps - (offset + slope * currents))))
    return float(slope), float(offset), residual


def offset_at(level, figures):
    """The comparator's trip on a rising input, above its other input, in V at the level of its inputs.

    The trip is the offset plus half the hysteresis at each of the three thresholds of the comparator
    bench (figures in mV keyed by their names), interpolated in the level; outside them, the nearest."""
    levels = np.array([threshold for threshold, _ in COMPARATOR_LEVELS])
    try:
        values = np.array([figures[f"offset{suffix}_mv"] + figures[f"hysteresis{suffix}_mv"] / 2
                           for _, suffix in COMPARATOR_LEVELS], float)
    except KeyError as missing:
        raise MeasureError(f"the comparator bench printed no {missing.args[0]}") from None
    if not np.all(np.isfinite(values)) or not math.isfinite(level):
        raise MeasureError("the comparator offsets or the input level are not numbers")
    return float(np.interp(level, levels, values)) * 1e-3


def parameters(cells, iptat, temperature, target, slope, offset, period, comparator, core):
    """The model's parameters, by name.

    cells: the DAC cells' currents at iptat; target: vhi - vlo; slope, offset: the ramp fit over one
    period; comparator: its offset and delay in s; core: idac and f0 of the filter at one code."""
    if iptat <= 0 or period <= 0 or core["f0"] <= 0 or core["idac"] <= 0 or target <= 0:
        raise MeasureError("iptat, the period, the core's f0 and idac and the target must be positive")
    thermal = thermal_voltage(temperature)
    values = {f"dac_{cell}_current": cells[cell] * IPTAT_NOMINAL / iptat for cell in CELLS}
    values.update({
        "temperature": temperature,
        "target_slope_factor": target / (thermal * math.log(TARGET_RATIO)),
        "replica_capacitance": REPLICA_RATIO * period / slope,
        "ramp_offset": offset,
        "comparator_offset": comparator["offset"],
        "comparator_delay": comparator["delay"],
        "slope_factor": CORE_RATIO * core["idac"] / (2 * math.pi * thermal * STATE_CAPACITANCE * core["f0"]),
    })
    for name, value in values.items():
        if not math.isfinite(value):
            raise MeasureError(f"parameter {name} is not a number")
    return values


def overrides(values):
    """The parameter list that the model bench's include file holds."""
    return ",\n".join(f"    .{name}({value:.9g})" for name, value in sorted(values.items())) + "\n"


def read_overrides(text):
    """Parameters from an include file written by overrides."""
    found = re.findall(r"^\s*\.(\w+)\(([^()]+)\),?\s*$", text, re.M)
    lines = [line for line in text.splitlines() if line.strip()]
    if not found or len(found) != len(lines):
        raise MeasureError("the parameter file has lines that are not .name(value)")
    try:
        return {name: float(value) for name, value in found}
    except ValueError:
        raise MeasureError("a parameter value is not a number") from None


def transfer(table, source, outputs, frequencies):
    """Transfer from source to each output at the given frequencies, from a record of the response to a
    pulse: the ratio of their Fourier integrals, the record taken as all of the response."""
    table.require("time", 16)
    time = table.scale
    steps = np.diff(time)
    if np.any(steps <= 0) or np.ptp(steps) > 1e-6 * steps.mean():
        raise MeasureError(f"{table.path}: the record is not evenly sampled")
    kernel = np.exp(-2j * np.pi * np.outer(frequencies, time))
    drive = kernel @ table.real(source)
    if np.any(np.abs(drive) < 1e-6 * np.abs(drive).max()) or not np.any(drive):
        raise MeasureError(f"'{source}' has no content at some frequency")
    columns = {}
    for name in outputs:
        response = table.real(name)
        peak = np.max(np.abs(response))
        tail = np.max(np.abs(response[-len(response) // 10:]))
        if peak == 0 or tail > RESIDUE * peak:
            raise MeasureError(f"'{name}' has not died down by the end of the record")
        columns[name] = (kernel @ response) / drive
    return measure.Table(table.path, "frequency", np.asarray(frequencies, float), columns)


def model_f0(table, frequencies=None):
    """f0_hz (the worse of the band-pass peak and the low-pass -90 degree point), f0_bp_hz, f0_lp_hz and
    q_bp of the model from its response to a pulse on in."""
    if frequencies is None:
        frequencies = np.logspace(1, 4, 301)
    return measure.measure_ac(transfer(table, "in", ("bp", "lp"), frequencies), "bp", "lp")


def error_pct(model, transistors):
    """Distance of the model's f0 from the transistors', in % of the latter."""
    if not (transistors > 0 and model > 0):
        raise MeasureError(f"f0 of {model} and {transistors} Hz cannot be compared")
    return abs(model / transistors - 1) * 100
