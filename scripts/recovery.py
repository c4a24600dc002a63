"""Recovery of the output bias currents after a tone ends, from an ngspice wrdata table."""

import math
from dataclasses import dataclass

import numpy as np

from measure import MeasureError, window

TOLERANCE = 0.10
BASELINE_S = 0.5e-3
HOLD_S = 2e-3


@dataclass
class Tone:
    """A tone that runs from start to stop, followed by silence until the next event."""

    name: str
    start: float
    stop: float
    until: float


def baseline(time, values, start, stop):
    """Mean of values over start to stop."""
    window_time, window_values = window(time, values, start, stop)
    return float(np.trapezoid(window_values, window_time) / (stop - start))


def recovery_time(time, values, stop, until, reference, tolerance=TOLERANCE, hold=HOLD_S):
    """Seconds from stop until values come back within tolerance of reference and stay there up to until.

    The entry into the band is interpolated between the last sample outside
    and the next one. A current that is still outside at until, or that is
    inside for less than hold before it, has not been shown to recover.
    """
    if not math.isfinite(reference) or reference <= 0:
        raise MeasureError(f"reference {reference!r} is not a positive current")
    window_time, window_values = window(time, values, stop, until)
    deviation = np.abs(window_values / reference - 1)
    outside = np.nonzero(deviation > tolerance)[0]
    if len(outside) == 0:
        return 0.0
    last = int(outside[-1])
    if last == len(deviation) - 1:
        raise MeasureError(f"still {100 * deviation[-1]:.0f} % off its value before the tone "
                           f"{1e3 * (until - stop):.2f} ms after the tone")
    before, after = deviation[last], deviation[last + 1]
    fraction = (before - tolerance) / (before - after)
    back = window_time[last] + fraction * (window_time[last + 1] - window_time[last])
    if until - back < hold:
        raise MeasureError(f"back within {100 * tolerance:g} % only {1e3 * (until - back):.2f} ms before the "
                           f"next event, less than the {1e3 * hold:g} ms needed to show that it stays")
    return float(back - stop)


def measure_recovery(table, columns, tones, tolerance=TOLERANCE, baseline_span=BASELINE_S, hold=HOLD_S):
    """Recovery in ms after every tone, for every column, with the worst of all as recover_ms.

    columns maps a label to a column name. The reference of each column is
    its mean over baseline_span before the tone starts. Returns recover_ms,
    recover_TONE_ms (worst over the columns), recover_TONE_LABEL_ms and the
    reference of each column before each tone as before_TONE_LABEL_ua.
    """
    table.require("time", 3)
    if not columns or not tones:
        raise MeasureError("no column or no tone given")
    time = table.scale
    result = {}
    for tone in tones:
        if not tone.start < tone.stop < tone.until:
            raise MeasureError(f"tone {tone.name}: start, stop and end of silence are out of order")
        worst = 0.0
        for label, column in columns.items():
            values = table.real(column)
            reference = baseline(time, values, tone.start - baseline_span, tone.start)
            try:
                taken = recovery_time(time, values, tone.stop, tone.until, reference, tolerance, hold)
            except MeasureError as error:
                raise MeasureError(f"tone {tone.name}, '{column}': {error}") from None
            result[f"before_{tone.name}_{label}_ua"] = reference * 1e6
            result[f"recover_{tone.name}_{label}_ms"] = taken * 1e3
            worst = max(worst, taken * 1e3)
        result[f"recover_{tone.name}_ms"] = worst
    result["recover_ms"] = max(result[f"recover_{tone.name}_ms"] for tone in tones)
    return result
