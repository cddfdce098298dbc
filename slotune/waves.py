"""Waveform measurements"""

import math
from pathlib import Path

import numpy as np


class MeasureError(RuntimeError):
    """A measurement that cannot give a trustworthy number."""


def read_table(path, names, stop=None):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no waveform file")
    lines = path.read_text().split("\n")
    header = lines[0].split()
    if not header:
        raise MeasureError(f"{path}: empty waveform file")
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)} (has {', '.join(header)})")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        try:
            rows.append([float(word) for word in line.split()])
        except ValueError:
            raise MeasureError(f"{path}:{number}: unreadable row {line[:60]!r}") from None
        if len(rows[-1]) != len(header):
            raise MeasureError(f"{path}:{number}: {len(rows[-1])} values for {len(header)} columns")
    data = np.array(rows)
    if len(data) < 2 or not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: fewer than two rows, or a value that is not finite")
    table = {name: data[:, header.index(name)] for name in header}
    time = table[header[0]]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    if stop is not None and time[-1] < stop * (1 - 1e-6):
        raise MeasureError(f"{path}: the run ends at {time[-1]:.4g} s, short of {stop:.4g} s")
    table["time"] = time
    return table


def crossings(time, value, level, edge="rise"):
    """Times at which value crosses level, interpolated linearly between points."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if len(time) != len(value) or len(time) < 2:
        raise MeasureError("a crossing needs two or more points of equal-length time and value")
    above = value > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif edge == "fall":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise MeasureError(f"edge is rise or fall, not {edge!r}")
    left, right = value[index], value[index + 1]
    share = (level - left) / (right - left)
    return time[index] + share * (time[index + 1] - time[index])


def frequency(edges, start=-math.inf, stop=math.inf, least=3):
    """Mean frequency of the rising edges inside a window."""
    inside = np.asarray(edges)[(np.asarray(edges) >= start) & (np.asarray(edges) <= stop)]
    if len(inside) < least:
        raise MeasureError(f"{len(inside)} edges between {start:.4g} s and {stop:.4g} s, fewer than {least}")
    return (len(inside) - 1) / (inside[-1] - inside[0])


def phase_errors(reference, feedback, period):
    """Feedback edge time less the nearest reference edge, for every reference edge that has a
    feedback edge within half a period (a late feedback edge is positive)."""
    reference, feedback = np.asarray(reference, float), np.asarray(feedback, float)
    if len(reference) == 0 or len(feedback) == 0:
        raise MeasureError("phase error needs reference and feedback edges")
    errors = []
    for edge in reference:
        nearest = feedback[np.argmin(np.abs(feedback - edge))]
        if abs(nearest - edge) < period / 2:
            errors.append(nearest - edge)
        else:
            errors.append(math.nan)
    return np.array(errors)


def pulse_widths(time, value, level):
    """Durations of the high pulses that begin and end inside the record."""
    rises, falls = crossings(time, value, level, "rise"), crossings(time, value, level, "fall")
    widths = []
    for rise in rises:
        later = falls[falls > rise]
        if len(later):
            widths.append(later[0] - rise)
    return np.array(widths)


def settled_error(reference, feedback, period, cycles=20):
    """Mean phase error over the last reference cycles, each of which must have its feedback edge."""
    errors = phase_errors(reference, feedback, period)
    if len(errors) < cycles:
        raise MeasureError(f"{len(errors)} reference edges, fewer than the {cycles} to average")
    last = errors[-cycles:]
    if np.any(np.isnan(last)):
        raise MeasureError("a reference edge in the averaging window has no feedback edge within half a period")
    return float(np.mean(last))


def supply_power(time, current, volts, start, stop):
    """Mean power drawn from a supply between two times; ngspice gives a source's current flowing into its + node."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    if len(time) < 2 or len(current) != len(time):
        raise MeasureError("a power window needs two or more points of equal-length time and current")
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"power window {start:.4g} to {stop:.4g} s lies outside the record")
    inside = (time > start) & (time < stop)

    # Interpolate the current at both ends of the window
    times = np.concatenate(([start], time[inside], [stop]))
    currents = np.concatenate(([np.interp(start, time, current)], current[inside], [np.interp(stop, time, current)]))
    return -volts * np.trapezoid(currents, times) / (stop - start)


def edge_durations(time, value, swing):
    """20-80% durations of every whole rising and falling edge, for a signal that swings from 0 to swing."""
    low, high = 0.2 * swing, 0.8 * swing
    durations = []
    for edge, start_level, end_level in (("rise", low, high), ("fall", high, low)):
        starts = crossings(time, value, start_level, edge)
        for end in crossings(time, value, end_level, edge):
            before = starts[starts < end]
            if len(before):
                durations.append(end - before[-1])
    if not durations:
        raise MeasureError(f"no whole edge between {0.2 * swing:.3g} and {0.8 * swing:.3g}")
    return np.array(durations)
