"""Clock edge measurements"""

from pathlib import Path
from typing import NamedTuple

import numpy as np


class Record(NamedTuple):
    time: np.ndarray
    values: np.ndarray
    names: tuple


class TimeIntervalError(NamedTuple):
    tie: np.ndarray
    peak_to_peak: float
    rms: float
    period: float


# Input checks

def _waveform(time, value, negative=None):
    """Return checked float arrays of time and (value - negative)."""
    if time is None or value is None:
        raise ValueError("time or value is missing")
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if negative is not None:
        negative = np.asarray(negative, dtype=float)
        if negative.shape != value.shape:
            raise ValueError(f"legs differ in shape: {value.shape} and {negative.shape}")
        value = value - negative
    if time.ndim != 1 or value.ndim != 1:
        raise ValueError("time and value must be one-dimensional")
    if time.size != value.size:
        raise ValueError(f"time has {time.size} points, value has {value.size}")
    if time.size < 2:
        raise ValueError(f"waveform has {time.size} points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError("waveform holds NaN or infinite values")
    if np.any(np.diff(time) < 0):
        raise ValueError("time is not monotonic")
    return time, value


def _edges(edges, minimum, what="edges"):
    """Return checked, strictly increasing edge times with at least `minimum` entries."""
    if edges is None:
        raise ValueError(f"{what} are missing")
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1:
        raise ValueError(f"{what} must be one-dimensional")
    if not np.all(np.isfinite(edges)):
        raise ValueError(f"{what} hold NaN or infinite values")
    if edges.size < minimum:
        raise ValueError(f"{edges.size} {what} found, at least {minimum} needed")
    if np.any(np.diff(edges) <= 0):
        raise ValueError(f"{what} are not strictly increasing")
    return edges


# Crossings

def crossings(time, value, threshold=0.0, direction="rising", hysteresis=0.0, negative=None):
    """Times at which value (or value - negative) crosses threshold, linearly interpolated.

    An edge counts only once the signal has gone from below threshold - hysteresis/2
    to above threshold + hysteresis/2 (or back), so ringing smaller than the hysteresis
    is ignored. The time given is that of the last threshold crossing inside the swing.
    """
    if direction not in ("rising", "falling", "both"):
        raise ValueError(f"direction must be rising, falling or both, not {direction!r}")
    if not np.isfinite(threshold) or not np.isfinite(hysteresis) or hysteresis < 0:
        raise ValueError("threshold must be finite and hysteresis finite and not negative")
    time, value = _waveform(time, value, negative)

    # Classify samples against the two levels and hold the last decided state
    high = threshold + hysteresis / 2
    low = threshold - hysteresis / 2
    state = np.where(value > high, 1, np.where(value < low, -1, 0))
    decided = np.flatnonzero(state)
    if decided.size == 0:
        return np.empty(0)
    held = state[decided]
    change = np.flatnonzero(np.diff(held)) + 1
    arrival = decided[change]
    rising = held[change] > 0

    # Interpolate the last raw threshold crossing before each arrival
    above = value >= threshold
    raw_up = np.flatnonzero(~above[:-1] & above[1:])
    raw_down = np.flatnonzero(above[:-1] & ~above[1:])
    times = np.empty(arrival.size)
    for raw, select in ((raw_up, rising), (raw_down, ~rising)):
        if not np.any(select):
            continue
        index = raw[np.searchsorted(raw, arrival[select], side="left") - 1]
        v0, v1 = value[index], value[index + 1]
        t0, t1 = time[index], time[index + 1]
        times[select] = t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)

    if direction == "rising":
        return times[rising]
    if direction == "falling":
        return times[~rising]
    return times


# Period and duty cycle

def periods(edges):
    """Per-cycle periods of a train of same-direction edges."""
    edges = _edges(edges, 2)
    return np.diff(edges)


def mean_period(edges):
    """Mean period of a train of same-direction edges."""
    edges = _edges(edges, 2)
    return (edges[-1] - edges[0]) / (edges.size - 1)


def period(time, value, negative=None, threshold=0.0, hysteresis=0.0):
    """Mean and per-cycle period between rising crossings of a waveform or differential pair."""
    rising = crossings(time, value, threshold, "rising", hysteresis, negative)
    return mean_period(rising), periods(rising)


def duty_cycles(rising, falling):
    """Per-cycle duty cycle: high time from each rising edge over the period that it starts.

    Only cycles bounded by two rising edges with exactly one falling edge between them
    are used, and a cycle with a missing or extra falling edge raises ValueError.
    """
    rising = _edges(rising, 2, "rising edges")
    falling = _edges(falling, 1, "falling edges")
    duty = np.empty(rising.size - 1)
    for cycle in range(rising.size - 1):
        start, stop = rising[cycle], rising[cycle + 1]
        inside = falling[(falling > start) & (falling < stop)]
        if inside.size != 1:
            raise ValueError(f"cycle {cycle} holds {inside.size} falling edges")
        duty[cycle] = (inside[0] - start) / (stop - start)
    return duty


def duty_cycle(time, value, negative=None, threshold=0.0, hysteresis=0.0):
    """Mean and per-cycle duty cycle (fraction high) of a waveform or differential pair."""
    rising = crossings(time, value, threshold, "rising", hysteresis, negative)
    falling = crossings(time, value, threshold, "falling", hysteresis, negative)
    duty = duty_cycles(rising, falling)
    return float(np.mean(duty)), duty


# Phase between two clocks

def phase(first, second, period=None):
    """Delay of each edge of `second` after the nearest edge of `first`.

    Returns (mean seconds, mean degrees, per-edge seconds). The sign is positive when
    the second clock lags the first, and each delay is wrapped into [-period/2, period/2),
    so a clock lagging by exactly half a period reads -period/2. Both trains must hold
    edges of one direction. The period defaults to the first clock's mean period.
    """
    first = _edges(first, 2, "edges of the first clock")
    second = _edges(second, 1, "edges of the second clock")
    if period is None:
        period = mean_period(first)
    if not np.isfinite(period) or period <= 0:
        raise ValueError(f"period {period} is not positive")

    # Pair each second edge with the nearest first edge inside the first clock's span
    inside = second[(second >= first[0] - period / 2) & (second <= first[-1] + period / 2)]
    if inside.size == 0:
        raise ValueError("no edge of the second clock falls inside the first clock's span")
    after = np.clip(np.searchsorted(first, inside), 1, first.size - 1)
    nearest = np.where(inside - first[after - 1] < first[after] - inside, after - 1, after)
    delay = inside - first[nearest]
    delay = (delay + period / 2) % period - period / 2
    seconds = float(np.mean(delay))
    return seconds, 360.0 * seconds / period, delay


def worst(values, nominal=0.0):
    """Index and value of the entry farthest from nominal (first one on a tie)."""
    if values is None:
        raise ValueError("values are missing")
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise ValueError("values must be a non-empty one-dimensional list")
    if not np.all(np.isfinite(values)):
        raise ValueError("values hold NaN or infinite entries")
    index = int(np.argmax(np.abs(values - nominal)))
    return index, float(values[index])


# Time-interval error

def time_interval_error(edges):
    """TIE of each edge against the ideal clock fitted to the edges by least squares.

    A period more than 50% off the mean means a missing or extra edge, and raises
    ValueError rather than fitting the wrong clock.
    """
    edges = _edges(edges, 3)
    spacing = np.diff(edges)
    average = (edges[-1] - edges[0]) / (edges.size - 1)
    if np.any(np.abs(spacing - average) > 0.5 * average):
        raise ValueError("edge spacing varies by more than half a period (missing or extra edge)")

    # Fit t = t0 + k * period
    count = np.arange(edges.size, dtype=float)
    period, offset = np.polyfit(count, edges - edges[0], 1)
    tie = edges - edges[0] - (offset + period * count)
    return TimeIntervalError(tie, float(np.ptp(tie)), float(np.sqrt(np.mean(tie**2))), float(period))


# ngspice wrdata files

def read_wrdata(path, single_scale=False):
    """Read an ngspice wrdata file into a Record of time, values (one row per vector) and names.

    Columns are time value [time value ...] by default, or time value [value ...] when
    written with wr_singlescale. A header line (wr_vecnames) sets the layout by itself.
    """
    if path is None:
        raise ValueError("path is missing")
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines()]
    lines = [fields for fields in lines if fields]
    if not lines:
        raise ValueError(f"{path}: empty file")

    # Take the layout from the header when there is one
    names = None
    try:
        float(lines[0][0])
    except ValueError:
        names = lines.pop(0)
        if names[0].lower() != "time":
            raise ValueError(f"{path}: header does not begin with time")
        single_scale = sum(name.lower() == "time" for name in names) == 1
    if not lines:
        raise ValueError(f"{path}: no data below the header")

    # Parse every row with one width
    width = len(names) if names else len(lines[0])
    rows = np.empty((len(lines), width))
    for number, fields in enumerate(lines):
        if len(fields) != width:
            raise ValueError(f"{path}: data row {number + 1} has {len(fields)} columns, not {width}")
        try:
            rows[number] = [float(field) for field in fields]
        except ValueError as error:
            raise ValueError(f"{path}: data row {number + 1} is not numeric") from error
    if not np.all(np.isfinite(rows)):
        raise ValueError(f"{path}: NaN or infinite values")

    # Split into time and vectors
    if single_scale:
        if width < 2:
            raise ValueError(f"{path}: {width} column, time and a value needed")
        time = rows[:, 0]
        values = rows[:, 1:].T
        labels = names[1:] if names else [f"v{index}" for index in range(width - 1)]
    else:
        if width < 2 or width % 2:
            raise ValueError(f"{path}: {width} columns do not pair as time and value")
        time = rows[:, 0]
        if not np.array_equal(rows[:, 0::2], np.repeat(time[:, None], width // 2, axis=1)):
            raise ValueError(f"{path}: time columns differ")
        values = rows[:, 1::2].T
        labels = names[1::2] if names else [f"v{index}" for index in range(width // 2)]
    if time.size < 2 or np.any(np.diff(time) < 0):
        raise ValueError(f"{path}: time is not monotonic or too short")
    return Record(time.copy(), values.copy(), tuple(labels))
