#!/usr/bin/env python3
"""Figures from ngspice wrdata files.

The files must be written after `set wr_singlescale` and `set wr_vecnames`:
one header line of vector names, the scale (time or frequency) in the first
column, and a complex vector as two columns of the same name (real, then
imaginary). Columns are looked up by name, case-insensitively. Every figure is
printed as "name = value". A figure that cannot be measured raises
MeasureError, and the command then exits with status 1 and a one-line message.
"""

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass

import numpy as np

HALF_POWER_DB = 10 * math.log10(2)
LOW_PASS_START_TOLERANCE_DEG = 5.0
LOOP_START_RANGE_DEG = (-135.0, 45.0)
BAND_PASS_MIN_POINTS = 3
THD_HARMONICS = range(2, 10)
THD_POINTS_PER_PERIOD = 1024
THD_MIN_SAMPLES_PER_PERIOD = 32


class MeasureError(Exception):
    """A figure that cannot be measured from the data at hand."""


@dataclass
class Table:
    """The vectors of one wrdata file, keyed by lower-case name."""

    path: str
    scale_name: str
    scale: np.ndarray
    columns: dict

    def column(self, name):
        key = name.strip().lower()
        if key not in self.columns:
            available = ", ".join(self.columns) or "none"
            raise MeasureError(f"{self.path}: no column '{name}' (columns: {available})")
        return self.columns[key]

    def real(self, name):
        values = self.column(name)
        if np.iscomplexobj(values):
            raise MeasureError(f"{self.path}: column '{name}' is complex, a real vector is needed")
        return values

    def complex(self, name):
        values = self.column(name)
        if not np.iscomplexobj(values):
            raise MeasureError(f"{self.path}: column '{name}' is real, a complex vector from an .ac run is needed")
        return values

    def require(self, scale_name, points):
        if self.scale_name != scale_name:
            raise MeasureError(f"{self.path}: scale is '{self.scale_name}', expected '{scale_name}'")
        if len(self.scale) < points:
            raise MeasureError(f"{self.path}: too few points ({len(self.scale)}, at least {points} needed)")
        steps = np.diff(self.scale)
        if scale_name == "frequency":
            if self.scale[0] <= 0 or np.any(steps <= 0):
                raise MeasureError(f"{self.path}: frequency is not positive and strictly increasing")
        elif np.any(steps < 0):
            raise MeasureError(f"{self.path}: {scale_name} decreases")


def read_wrdata(path):
    """Read a wrdata file into a Table, rejecting anything malformed."""
    try:
        with open(path, encoding="ascii") as stream:
            lines = stream.read().splitlines()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read ({error})") from None

    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise MeasureError(f"{path}: empty file")

    names = [name.lower() for name in lines[0].split()]
    if not names or _is_number(names[0]):
        raise MeasureError(f"{path}: no header line of vector names (set wr_vecnames)")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}: garbled line {number} ({len(fields)} fields, {len(names)} expected)")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}: garbled line {number} (not a number)") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: too few points ({len(rows)})")

    data = np.array(rows)
    bad = ~np.isfinite(data)
    if bad.any():
        row = int(np.nonzero(bad.any(axis=1))[0][0])
        raise MeasureError(f"{path}: NaN or infinite value on line {row + 2}")

    columns = {}
    index = 1
    while index < len(names):
        name = names[index]
        if name == names[0]:
            raise MeasureError(f"{path}: scale '{name}' repeats (set wr_singlescale)")
        if name in columns:
            raise MeasureError(f"{path}: vector '{name}' appears more than once")
        if index + 1 < len(names) and names[index + 1] == name:
            columns[name] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            columns[name] = data[:, index]
            index += 1
    return Table(path, names[0], data[:, 0], columns)


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def crossings(values, level, rising):
    """Fractional sample positions where values pass level in one direction."""
    above = values >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return index + fraction


def at_position(values, position):
    """Linear interpolation of values at a fractional sample position."""
    return np.interp(position, np.arange(len(values)), values)


def magnitude_db(values, name):
    magnitude = np.abs(values)
    if np.any(magnitude == 0):
        raise MeasureError(f"column '{name}' is zero at some frequency")
    return 20 * np.log10(magnitude)


def unwrapped_phase_deg(values):
    return np.degrees(np.unwrap(np.angle(values)))


# biquad centre frequency and Q

def band_pass_peak(frequency, response, name):
    """Peak frequency and Q from the -3 dB points, both on log frequency.

    The peak is the vertex of a parabola through the three highest points of
    the inverse power, which near a second-order resonance is quadratic in log
    frequency even at high Q, where dB is not.
    """
    level_db = magnitude_db(response, name)
    log_frequency = np.log10(frequency)
    peak = int(np.argmax(level_db))
    if peak == 0 or peak == len(level_db) - 1:
        raise MeasureError(f"band-pass '{name}' peaks at the edge of the sweep")

    near = slice(peak - 1, peak + 2)
    inverse_power = 10 ** ((level_db[peak] - level_db[near]) / 10)
    curvature, slope, constant = np.polyfit(log_frequency[near] - log_frequency[peak], inverse_power, 2)
    if curvature <= 0:
        raise MeasureError(f"band-pass '{name}' has a flat peak")
    peak_log_frequency = log_frequency[peak] - slope / (2 * curvature)
    peak_db = level_db[peak] - 10 * math.log10(constant - slope**2 / (4 * curvature))

    edge_db = peak_db - HALF_POWER_DB
    lower = crossings(level_db, edge_db, rising=True)
    lower = lower[lower < peak]
    upper = crossings(level_db, edge_db, rising=False)
    upper = upper[upper >= peak]
    if len(lower) == 0 or len(upper) == 0:
        raise MeasureError(f"band-pass '{name}' does not fall 3 dB below its peak on both sides")
    inside = math.floor(upper[0]) - math.floor(lower[-1])
    if inside < BAND_PASS_MIN_POINTS:
        raise MeasureError(f"too few points ({inside}) within the band-pass -3 dB band; use a finer sweep")
    lower_frequency = 10 ** at_position(log_frequency, lower[-1])
    upper_frequency = 10 ** at_position(log_frequency, upper[0])

    centre = 10**peak_log_frequency
    return centre, centre / (upper_frequency - lower_frequency)


def low_pass_turn(frequency, response, name):
    """Frequency where the phase has turned by -90 degrees from its DC value.

    The DC phase is 0 or 180 degrees (an inverted output), whichever is
    nearer the phase at the lowest frequency.
    """
    magnitude_db(response, name)
    phase = unwrapped_phase_deg(response)
    direct = 180 * round(phase[0] / 180)
    if abs(phase[0] - direct) > LOW_PASS_START_TOLERANCE_DEG:
        raise MeasureError(
            f"low-pass '{name}' phase is {phase[0]:.1f} deg at the lowest frequency, "
            f"not within {LOW_PASS_START_TOLERANCE_DEG:g} deg of 0 or 180; start the sweep lower")
    turn = crossings(phase - direct, -90.0, rising=False)
    if len(turn) == 0:
        raise MeasureError(f"low-pass '{name}' phase never turns by -90 deg")
    return 10 ** at_position(np.log10(frequency), turn[0])


def measure_ac(table, band_pass, low_pass, target=1000.0):
    """Biquad f0 from the band-pass peak and the low-pass -90 degree point.

    f0_hz is whichever of the two lies farther from target.
    """
    table.require("frequency", 5)
    f0_bp, q_bp = band_pass_peak(table.scale, table.complex(band_pass), band_pass)
    f0_lp = low_pass_turn(table.scale, table.complex(low_pass), low_pass)
    worse = f0_bp if abs(f0_bp - target) >= abs(f0_lp - target) else f0_lp
    return {"f0_hz": worse, "f0_bp_hz": f0_bp, "f0_lp_hz": f0_lp, "q_bp": q_bp}


# trim freeze time

def measure_freeze(table, reset, done, clock, vdd):
    """Clock cycles from reset release (reset rising) to done rising, both through vdd/2.

    The period is the mean of the clock's rising-edge periods after the release.
    """
    table.require("time", 3)
    time = table.scale
    threshold = vdd / 2
    reset_values = table.real(reset)
    done_values = table.real(done)
    clock_values = table.real(clock)

    releases = crossings(reset_values, threshold, rising=True)
    if len(releases) == 0:
        raise MeasureError(f"'{reset}' never rises through {threshold:g} V")
    release = releases[0]
    done_rises = crossings(done_values, threshold, rising=True)
    if np.any(done_rises <= release):
        raise MeasureError(f"'{done}' rises before reset release")
    if at_position(done_values, release) >= threshold:
        raise MeasureError(f"'{done}' is already high at reset release")
    done_rises = done_rises[done_rises > release]
    if len(done_rises) == 0:
        raise MeasureError(f"'{done}' never rises after reset release")
    finish = done_rises[0]
    resets = crossings(reset_values, threshold, rising=False)
    if np.any((resets > release) & (resets < finish)):
        raise MeasureError(f"'{reset}' falls again before '{done}' rises")

    edges = crossings(clock_values, threshold, rising=True)
    edges = at_position(time, edges[edges > release])
    if len(edges) < 2:
        raise MeasureError(f"'{clock}' has fewer than two rising edges after reset release")
    period = float(np.mean(np.diff(edges)))

    cycles = (at_position(time, finish) - at_position(time, release)) / period
    return {"freeze_cycles": cycles}


# average supply current

def window(time, values, start, stop):
    """Samples inside [start, stop] with interpolated end points."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s is not inside the run ({time[0]:g} to {time[-1]:g} s)")
    inside = (time > start) & (time < stop)
    edge_values = np.interp([start, stop], time, values)
    window_time = np.concatenate(([start], time[inside], [stop]))
    window_values = np.concatenate(([edge_values[0]], values[inside], [edge_values[1]]))
    return window_time, window_values


def measure_supply(table, column, start, stop=None):
    """Average current drawn from a supply between start and stop, in uA.

    The column is the supply source's branch current as ngspice writes it
    (i(vdd)), which is negative while the source delivers current, so the
    figure is minus its average. A net current into the source is an error.
    """
    table.require("time", 2)
    time = table.scale
    stop = time[-1] if stop is None else stop
    window_time, current = window(time, table.real(column), start, stop)
    drawn = -np.trapezoid(current, window_time) / (stop - start)
    if drawn <= 0:
        raise MeasureError(f"'{column}' flows into the supply on average ({drawn:g} A drawn); "
                           "give the source's branch current")
    return {"idd_ua": drawn * 1e6}


# harmonic distortion

def measure_thd(table, column, frequency, periods=2):
    """THD in percent (harmonics 2 to 9) over the last whole periods of a transient.

    The transient is resampled uniformly, so every harmonic falls on one bin.
    """
    table.require("time", 3)
    if frequency <= 0 or periods < 1:
        raise MeasureError("the frequency and the number of periods must be positive")
    time = table.scale
    values = table.real(column)
    duration = periods / frequency
    start = time[-1] - duration
    if start < time[0]:
        raise MeasureError(f"the run is shorter than {periods} periods of {frequency:g} Hz")
    samples = np.count_nonzero(time >= start)
    if samples < THD_MIN_SAMPLES_PER_PERIOD * periods:
        raise MeasureError(f"too few points ({samples}) in the last {periods} periods; limit the time step")

    count = THD_POINTS_PER_PERIOD * periods
    grid = start + np.arange(count) * (duration / count)
    spectrum = np.abs(np.fft.rfft(np.interp(grid, time, values)))
    fundamental = spectrum[periods]
    harmonics = spectrum[[order * periods for order in THD_HARMONICS]]
    if fundamental**2 < 0.5 * np.sum(spectrum[1:] ** 2):
        raise MeasureError(f"'{column}' has no dominant component at {frequency:g} Hz")
    return {"thd_pct": 100 * math.sqrt(np.sum(harmonics**2)) / fundamental}


# dynamic range from .noise

def measure_noise(table, column="onoise_spectrum", low=100.0, high=10e3, peak=1e-6):
    """Noise integrated over low to high and the dynamic range against a sine of the given peak.

    The density is squared and integrated trapezoidally over linear
    frequency, with the band edges interpolated on the power density.
    """
    table.require("frequency", 2)
    frequency = table.scale
    density = table.real(column)
    if np.any(density < 0):
        raise MeasureError(f"'{column}' is negative, not a noise spectral density")
    if not frequency[0] <= low < high <= frequency[-1]:
        raise MeasureError(f"band {low:g} to {high:g} Hz is not inside the sweep "
                           f"({frequency[0]:g} to {frequency[-1]:g} Hz)")
    band, power = window(frequency, density**2, low, high)
    rms = math.sqrt(np.trapezoid(power, band))
    if rms == 0:
        raise MeasureError(f"'{column}' has no noise in the band")
    return {"noise_rms": rms, "dr_db": 20 * math.log10(peak / math.sqrt(2) / rms)}


# loop phase margin

def phase_margin(frequency, gain, name):
    """180 degrees plus the phase of gain where its magnitude first falls through 1."""
    level_db = magnitude_db(gain, name)
    phase = unwrapped_phase_deg(gain)
    lowest, highest = LOOP_START_RANGE_DEG
    if not lowest <= phase[0] <= highest:
        raise MeasureError(
            f"loop gain '{name}' has a phase of {phase[0]:.1f} deg at the lowest frequency, "
            f"outside {lowest:g} to {highest:g}; an inverting loop needs --inverting")
    unity = crossings(level_db, 0.0, rising=False)
    if len(unity) == 0:
        raise MeasureError(f"loop gain '{name}' never falls through unity")
    return 180 + at_position(phase, unity[0])


def measure_margin(table, loops, inverting=False):
    """Least phase margin over several loop gains, and each one's own.

    loops maps a label to a complex column holding the loop gain T, defined so
    that the closed loop goes as 1/(1 + T): positive at low frequency for
    negative feedback. With inverting, each column holds -T (for example a
    broken-loop gain out/in of an inverting loop) and is negated first. The
    phase is unwrapped from the lowest frequency, where it must lie between
    -135 and +45 degrees, and read where |T| first falls through 1.
    """
    table.require("frequency", 3)
    if not loops:
        raise MeasureError("no loop gain given")
    sign = -1 if inverting else 1
    margins = {label: phase_margin(table.scale, sign * table.complex(column), column)
               for label, column in loops.items()}
    result = {"pm_deg": min(margins.values())}
    result.update({f"pm_deg_{label}": margin for label, margin in margins.items()})
    return result


# comparator trip points

def measure_offset(table, input_name, output_name, vdd, reference=None, reference_name=None):
    """Offset and hysteresis of a comparator from a ramp up and a ramp down.

    The ramp that comes first is read from where the input starts (nearer its
    minimum: up first). The upper trip point is the input where the output
    first rises through vdd/2 during the rising ramp, the lower one where it
    first falls during the falling ramp. The reference is a level or a column
    read at each trip.
    """
    table.require("time", 3)
    if (reference is None) == (reference_name is None):
        raise MeasureError("give exactly one of a reference level and a reference column")
    ramp = table.real(input_name)
    output = table.real(output_name)
    reference_values = np.full(len(ramp), reference) if reference_name is None else table.real(reference_name)

    low, high = int(np.argmin(ramp)), int(np.argmax(ramp))
    if ramp[high] == ramp[low]:
        raise MeasureError(f"'{input_name}' does not ramp")
    last = len(ramp) - 1
    if ramp[0] - ramp[low] < ramp[high] - ramp[0]:
        rising_span, falling_span = (0, high), (high, last)
    else:
        falling_span, rising_span = (0, low), (low, last)

    def trip(rising, span):
        direction = "rises" if rising else "falls"
        found = crossings(output, vdd / 2, rising)
        found = found[(found >= span[0]) & (found < span[1])]
        if len(found) == 0:
            ramp_name = "rising" if rising else "falling"
            raise MeasureError(
                f"'{output_name}' never {direction} through {vdd / 2:g} V during the {ramp_name} ramp")
        return at_position(ramp, found[0]) - at_position(reference_values, found[0])

    up = trip(True, rising_span)
    down = trip(False, falling_span)
    return {"offset_mv": (up + down) / 2 * 1000, "hysteresis_mv": (up - down) * 1000}


# command line

class Parser(argparse.ArgumentParser):
    """Argument parser whose errors take one line."""

    def error(self, message):
        self.exit(2, f"{self.prog}: error: {message}\n")


def resolve(path):
    """A relative path is taken from $SIGNOFF_DIR when that is set."""
    folder = os.environ.get("SIGNOFF_DIR")
    if folder and not os.path.isabs(path):
        return os.path.join(folder, path)
    return path


def supply_voltage(value):
    if value is not None:
        return value
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise MeasureError("no --vdd given and SIGNOFF_VDD is not set to a number") from None


def loop_entries(entries):
    loops = {}
    for entry in entries:
        label, separator, column = entry.partition("=")
        if not separator:
            column = entry
            label = re.sub(r"[^0-9a-z]+", "_", entry.lower()).strip("_")
        if not re.fullmatch(r"[0-9A-Za-z_]+", label) or not column:
            raise MeasureError(f"bad --loop '{entry}' (LABEL=COLUMN or COLUMN)")
        if label in loops:
            raise MeasureError(f"loop label '{label}' given twice")
        loops[label] = column
    return loops


def build_parser():
    parser = Parser(prog="measure.py", description=__doc__.splitlines()[0])
    commands = parser.add_subparsers(dest="command", required=True, metavar="COMMAND")

    def command(name, summary):
        sub = commands.add_parser(name, help=summary, description=summary)
        sub.add_argument("file", help="wrdata file; a relative path is taken from $SIGNOFF_DIR when set")
        return sub

    ac = command("ac", "f0_hz, f0_bp_hz, f0_lp_hz and q_bp of a biquad from an .ac run")
    ac.add_argument("--bp", required=True, help="complex band-pass column, e.g. i(vbp)")
    ac.add_argument("--lp", required=True, help="complex low-pass column, e.g. i(vlp)")
    ac.add_argument("--target", type=float, default=1000.0, help="f0 target in Hz (default 1000)")

    freeze = command("freeze", "freeze_cycles from reset release to done, from a transient")
    freeze.add_argument("--rst", required=True, help="reset column (active low), e.g. v(rst_n)")
    freeze.add_argument("--done", required=True, help="done column")
    freeze.add_argument("--clock", required=True, help="clock column")
    freeze.add_argument("--vdd", type=float, help="supply in V (default $SIGNOFF_VDD)")

    supply = command("supply", "idd_ua, average current drawn from a supply, from a transient")
    supply.add_argument("--column", required=True,
                        help="the source's branch current, e.g. i(vdd); its sign is inverted")
    supply.add_argument("--start", type=float, required=True, help="window start in s")
    supply.add_argument("--stop", type=float, help="window end in s (default the end of the run)")

    thd = command("thd", "thd_pct over the last whole periods of a transient")
    thd.add_argument("--column", required=True, help="signal column, e.g. i(vlp)")
    thd.add_argument("--freq", type=float, required=True, help="fundamental in Hz")
    thd.add_argument("--periods", type=int, default=2, help="periods measured at the end of the run (default 2)")

    noise = command("noise", "noise_rms and dr_db from a .noise run")
    noise.add_argument("--column", default="onoise_spectrum", help="output noise density (default onoise_spectrum)")
    noise.add_argument("--fmin", type=float, default=100.0, help="band start in Hz (default 100)")
    noise.add_argument("--fmax", type=float, default=10e3, help="band end in Hz (default 10000)")
    noise.add_argument("--peak", type=float, default=1e-6,
                       help="full-scale sine peak in the column's unit (default 1e-6)")

    margin = command("margin", "pm_deg, the least phase margin, and pm_deg_LABEL for each loop gain")
    margin.add_argument("--loop", action="append", required=True, metavar="[LABEL=]COLUMN",
                        help="complex loop-gain column T, closed loop as 1/(1+T); repeat for each loop")
    margin.add_argument("--inverting", action="store_true", help="the columns hold -T and are negated")

    offset = command("offset", "offset_mv and hysteresis_mv of a comparator from a ramp up and down")
    offset.add_argument("--input", required=True, help="ramped input column")
    offset.add_argument("--output", required=True, help="comparator output column")
    reference = offset.add_mutually_exclusive_group(required=True)
    reference.add_argument("--ref", type=float, help="reference level in V")
    reference.add_argument("--ref-column", help="reference column, read at each trip")
    offset.add_argument("--vdd", type=float, help="supply in V (default $SIGNOFF_VDD)")
    return parser


def run(arguments):
    table = read_wrdata(resolve(arguments.file))
    if arguments.command == "ac":
        return measure_ac(table, arguments.bp, arguments.lp, arguments.target)
    if arguments.command == "freeze":
        return measure_freeze(table, arguments.rst, arguments.done, arguments.clock, supply_voltage(arguments.vdd))
    if arguments.command == "supply":
        return measure_supply(table, arguments.column, arguments.start, arguments.stop)
    if arguments.command == "thd":
        return measure_thd(table, arguments.column, arguments.freq, arguments.periods)
    if arguments.command == "noise":
        return measure_noise(table, arguments.column, arguments.fmin, arguments.fmax, arguments.peak)
    if arguments.command == "margin":
        return measure_margin(table, loop_entries(arguments.loop), arguments.inverting)
    return measure_offset(table, arguments.input, arguments.output, supply_voltage(arguments.vdd),
                          arguments.ref, arguments.ref_column)


def main(argv=None):
    parser = build_parser()
    arguments = parser.parse_args(argv)
    try:
        figures = run(arguments)
    except MeasureError as error:
        print(f"measure.py {arguments.command}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
