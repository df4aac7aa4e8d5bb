"""Oscillator tuning measurements"""

from typing import NamedTuple

import numpy as np

FINE_BITS = 11
COARSE_CODES = 32
FINE_LOW_BITS = 3


class PeriodFit(NamedTuple):
    period: float
    residual_rms: float
    count: int


class BandFigures(NamedTuple):
    overlap_steps: float
    fine_span_steps: float
    overlaps: np.ndarray
    spans: np.ndarray
    steps: np.ndarray


class WrongWayStep(ValueError):
    """A fine step that raises the frequency when capacitance is added."""


# Input checks

def _waveform(time, value):
    if time is None or value is None:
        raise ValueError("time or value is missing")
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or value.shape != time.shape:
        raise ValueError(f"time {time.shape} and value {value.shape} must be matching vectors")
    if time.size < 3:
        raise ValueError(f"waveform has {time.size} points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError("waveform holds NaN or infinite values")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time is not strictly increasing")
    return time, value


def _frequencies(values, what, count=None):
    if values is None:
        raise ValueError(f"{what} are missing")
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or (count is not None and values.size != count):
        raise ValueError(f"{what} must be {count or 'a vector of'} values, got shape {values.shape}")
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise ValueError(f"{what} hold a missing, infinite or non-positive frequency")
    return values


# Zero crossings and period

def crossings(time, value, edge="rising"):
    """Times where value crosses zero on the given edge, by linear interpolation."""
    time, value = _waveform(time, value)
    if edge == "rising":
        index = np.nonzero((value[:-1] < 0) & (value[1:] >= 0))[0]
    elif edge == "falling":
        index = np.nonzero((value[:-1] > 0) & (value[1:] <= 0))[0]
    else:
        raise ValueError(f"edge must be 'rising' or 'falling', not {edge!r}")
    fraction = value[index] / (value[index] - value[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def fit_period(time, value, start=0.0, minimum=8):
    """Period from a least-squares line through the crossing times after start.

    Rising and falling crossings share the slope and keep their own intercepts,
    so an offset or duty-cycle error does not bias the period."""
    rising = crossings(time, value, "rising")
    falling = crossings(time, value, "falling")
    rising, falling = rising[rising >= start], falling[falling >= start]
    if min(rising.size, falling.size) < minimum:
        raise ValueError(f"{rising.size} rising and {falling.size} falling crossings after {start:g} s, "
                         f"at least {minimum} of each needed")

    # Solve t = intercept_edge + period * n for both edges at once
    rows = rising.size + falling.size
    design = np.zeros((rows, 3))
    design[:rising.size, 0] = 1.0
    design[rising.size:, 1] = 1.0
    design[:rising.size, 2] = np.arange(rising.size)
    design[rising.size:, 2] = np.arange(falling.size)
    times = np.concatenate([rising, falling])
    solution, *_ = np.linalg.lstsq(design, times, rcond=None)
    period = solution[2]
    if not period > 0:
        raise ValueError("crossings give no positive period")
    residual = times - design @ solution
    return PeriodFit(period, float(np.sqrt(np.mean(residual ** 2))), rows)


def frequency(time, value, start=0.0, minimum=8):
    return 1.0 / fit_period(time, value, start, minimum).period


# Coarse bands

def band_figures(top, bottom):
    """Overlap and fine span of the coarse bands, in local coarse steps.

    top[k] is band k with the fine bank at least capacitance, bottom[k] with it
    at most. A larger coarse code is a lower band."""
    top = _frequencies(top, "band tops")
    bottom = _frequencies(bottom, "band bottoms", top.size)
    if top.size < 2:
        raise ValueError("at least two bands are needed")
    if np.any(bottom >= top):
        band = int(np.argmax(bottom >= top))
        raise ValueError(f"band {band} has no fine span: top {top[band]:.6g}, bottom {bottom[band]:.6g}")

    # Local step between band k and k + 1, from both ends of the fine range
    steps = 0.5 * ((top[:-1] - top[1:]) + (bottom[:-1] - bottom[1:]))
    if np.any(steps <= 0):
        band = int(np.argmax(steps <= 0))
        raise ValueError(f"coarse code {band + 1} does not lower the frequency")
    overlaps = (top[1:] - bottom[:-1]) / steps

    # Fine span against the mean of the steps on either side of the band
    local = np.empty(top.size)
    local[0], local[-1] = steps[0], steps[-1]
    local[1:-1] = 0.5 * (steps[:-1] + steps[1:])
    spans = (top - bottom) / local
    return BandFigures(float(overlaps.min()), float(spans.min()), overlaps, spans, steps)


# Fine carries

def carry_codes(bits=FINE_BITS):
    """Pairs (2^k - 1, 2^k) for every fine carry."""
    return [(2 ** k - 1, 2 ** k) for k in range(bits)]


def fine_steps(frequencies, bits=FINE_BITS, pairs=None):
    """Frequency drop at each carry 2^k - 1 -> 2^k, from {code: frequency}, or at the given (low, high) pairs.

    A step that raises the frequency raises WrongWayStep."""
    if frequencies is None:
        raise ValueError("fine frequencies are missing")
    pairs = carry_codes(bits) if pairs is None else list(pairs)
    if not pairs:
        raise ValueError("no carries given")
    steps = []
    for low, high in pairs:
        if low not in frequencies or high not in frequencies:
            raise ValueError(f"fine codes {low} and {high} are both needed")
        before, after = _frequencies([frequencies[low], frequencies[high]], f"frequencies at {low} and {high}")
        steps.append(before - after)
    steps = np.array(steps)
    if np.any(steps <= 0):
        k = int(np.argmax(steps <= 0))
        low, high = pairs[k]
        raise WrongWayStep(f"fine code {low} -> {high} moves the frequency by {-steps[k]:+.4g} Hz, the wrong way")
    return steps


def largest_step(steps):
    steps = np.asarray(steps, dtype=float)
    if steps.ndim != 1 or steps.size == 0 or not np.all(np.isfinite(steps)):
        raise ValueError("steps must be a non-empty vector of numbers")
    return float(np.max(np.abs(steps)))


# Voltage ratings

def rating_margin(stresses):
    """Least margin below rating, from (name, waveform, rating) items.

    A waveform is the voltage across one terminal pair in the direction the
    rating bounds; pass both directions where both are bounded."""
    worst = None
    for name, waveform, rating in stresses:
        waveform = np.asarray(waveform, dtype=float)
        if waveform.size == 0 or not np.all(np.isfinite(waveform)):
            raise ValueError(f"{name}: waveform is empty or not finite")
        if not rating > 0:
            raise ValueError(f"{name}: rating {rating} is not positive")
        margin = rating - float(np.max(waveform))
        if worst is None or margin < worst[0]:
            worst = (margin, name)
    if worst is None:
        raise ValueError("no stresses given")
    return worst


def drift_steps(cold, hot, steps):
    """Largest drift between two temperatures at fixed codes, in local coarse steps."""
    cold = _frequencies(cold, "frequencies at one end")
    hot = _frequencies(hot, "frequencies at the other end", cold.size)
    steps = _frequencies(steps, "local coarse steps", cold.size)
    return float(np.max(np.abs(hot - cold) / steps))


# Settling after a code change

def cycle_admittance(time, voltage, currents, frequency, start, stop, points=200):
    """Admittance at the drive frequency, one value per drive cycle from start to stop.

    voltage is the drive across the load and currents maps a name to the
    current into each load in the same sense. Returns the cycle start times
    and {name: complex admittance}."""
    time, voltage = _waveform(time, voltage)
    if not frequency > 0:
        raise ValueError(f"drive frequency {frequency} is not positive")
    if not currents:
        raise ValueError("no load currents given")
    period = 1.0 / frequency
    if start < time[0] or stop > time[-1] or stop - start < period:
        raise ValueError(f"cycles from {start:g} to {stop:g} s lie outside the waveform or hold no cycle")
    starts = start + period * np.arange(int(np.floor((stop - start) / period + 1e-9)))
    offsets = np.arange(points) * (period / points)
    grid = starts[:, None] + offsets[None, :]
    rotation = np.exp(-2j * np.pi * frequency * grid)
    drive = np.mean(np.interp(grid, time, voltage) * rotation, axis=1)
    if np.any(np.abs(drive) < 1e-6 * np.max(np.abs(voltage))):
        raise ValueError("the drive has no component at the drive frequency")
    result = {}
    for name, current in currents.items():
        _, current = _waveform(time, current)
        result[name] = np.mean(np.interp(grid, time, current) * rotation, axis=1) / drive
    return starts, result


def late_share(starts, switched, final, initial, change_at, delay=8e-9, window=2e-9):
    """Share of a step still to come `delay` after the change, from three capacitance traces.

    switched changes code at change_at, final and initial hold the codes
    after and before it. The share is averaged over the cycles that start
    within `window` after change_at + delay."""
    starts = np.asarray(starts, dtype=float)
    traces = [np.asarray(trace, dtype=float) for trace in (switched, final, initial)]
    if any(trace.shape != starts.shape for trace in traces) or starts.size == 0:
        raise ValueError("capacitance traces must match the cycle times")
    if not all(np.all(np.isfinite(trace)) for trace in traces):
        raise ValueError("a capacitance trace holds NaN or infinite values")
    switched, final, initial = traces
    keep = (starts >= change_at + delay) & (starts < change_at + delay + window)
    if not np.any(keep):
        raise ValueError(f"no cycle starts between {change_at + delay:g} and {change_at + delay + window:g} s")
    step = np.mean(final[keep] - initial[keep])
    noise = np.max(np.abs(final - initial)) * 1e-9
    if not abs(step) > noise:
        raise ValueError("the two static codes give the same capacitance")
    return float(np.mean(final[keep] - switched[keep]) / step)


def frequency_trace(time, value, window=1e-9, hop=0.5e-9, start=0.0):
    """Frequency from period fits over sliding windows; returns window centres and frequencies."""
    time, value = _waveform(time, value)
    if not 0 < hop <= window:
        raise ValueError(f"hop {hop:g} s must be positive and at most the window {window:g} s")
    centres, frequencies = [], []
    begin = max(start, time[0])
    while begin + window <= time[-1] + 1e-15:
        keep = (time >= begin) & (time <= begin + window)
        frequencies.append(frequency(time[keep], value[keep], minimum=3))
        centres.append(begin + window / 2)
        begin += hop
    if not centres:
        raise ValueError(f"the waveform is shorter than one window of {window:g} s")
    return np.array(centres), np.array(frequencies)


def settling_time(centres, frequencies, change_at, final, tolerance, window=1e-9):
    """Time from the change until the trace stays within tolerance of its final frequency.

    final is one frequency or, window by window, the trace of a twin run that
    holds the new code from the start. The figure runs to the end of the first
    window that stays within tolerance from then on. A trace that never
    settles, or ends outside, raises."""
    centres = np.asarray(centres, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    final = np.broadcast_to(np.asarray(final, dtype=float), frequencies.shape) if np.ndim(final) == 0 \
        else np.asarray(final, dtype=float)
    if centres.shape != frequencies.shape or final.shape != frequencies.shape or centres.size == 0:
        raise ValueError("window centres, frequencies and final frequencies must be matching vectors")
    if not (np.all(np.isfinite(frequencies)) and np.all(final > 0)) or not tolerance > 0:
        raise ValueError("frequencies, final frequencies and tolerance must be positive numbers")
    after = centres - window / 2 >= change_at
    if not np.any(after):
        raise ValueError("no window starts after the change")
    error = np.abs(frequencies[after] - final[after])
    if error[-1] > tolerance:
        raise ValueError(f"the trace ends {error[-1]:.4g} Hz from its final frequency, beyond {tolerance:.4g} Hz")
    outside = np.nonzero(error > tolerance)[0]
    first = 0 if outside.size == 0 else outside[-1] + 1
    if first == error.size - 1 and outside.size:
        raise ValueError("the trace settles only in its last window")
    return float(centres[after][first] + window / 2 - change_at)


def own_settling(time, value, change_at, lead, limit, end=4e-9, steady=10e-9, steady_share=0.25):
    """Settling after a code change against the same run's settled end; returns (time, before, after).

    before is the frequency from lead to change_at and after the frequency
    over the last `end` seconds. The tolerance is limit times the step
    between them. The end counts as settled only when every 1 ns window of the
    last `steady` seconds lies within steady_share of the tolerance of it, so
    a run too short for its tail raises instead of reading short."""
    time, value = _waveform(time, value)
    if not 0 <= lead < change_at < time[-1] - steady:
        raise ValueError(f"lead {lead:g} s, change {change_at:g} s and a steady end of {steady:g} s "
                         f"do not fit in {time[-1]:g} s")
    keep = (time >= lead) & (time <= change_at)
    before = frequency(time[keep], value[keep], minimum=4)
    after = frequency(time, value, start=time[-1] - end)
    if not abs(after - before) > 1e-6 * after or not limit > 0:
        raise ValueError("the code change does not move the frequency, or the limit is not positive")
    tolerance = limit * abs(after - before)
    centres, frequencies = frequency_trace(time, value, start=change_at)
    tail = centres >= time[-1] - steady + 0.5e-9
    drift = np.max(np.abs(frequencies[tail] - after))
    if drift > steady_share * tolerance:
        raise ValueError(f"the run is not settled at its end: its last {steady * 1e9:g} ns move {drift:.4g} Hz "
                         f"from its end, over {steady_share} of the {tolerance:.4g} Hz tolerance")
    return settling_time(centres, frequencies, change_at, after, tolerance), before, after


def least_swing(waveforms):
    """Least peak-to-peak swing among named waveforms; returns (swing, name)."""
    worst = None
    for name, waveform in waveforms.items():
        waveform = np.asarray(waveform, dtype=float)
        if waveform.size < 2 or not np.all(np.isfinite(waveform)):
            raise ValueError(f"{name}: waveform is empty or not finite")
        swing = float(np.max(waveform) - np.min(waveform))
        if worst is None or swing < worst[0]:
            worst = (swing, name)
    if worst is None:
        raise ValueError("no waveforms given")
    return worst
