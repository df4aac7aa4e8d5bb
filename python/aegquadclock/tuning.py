"""Oscillator tuning measurements"""

from typing import NamedTuple

import numpy as np

FINE_BITS = 11
COARSE_CODES = 32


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


def fine_steps(frequencies, bits=FINE_BITS):
    """Frequency drop at each carry 2^k - 1 -> 2^k, from {code: frequency}.

    A step that raises the frequency raises WrongWayStep."""
    if frequencies is None:
        raise ValueError("fine frequencies are missing")
    steps = []
    for low, high in carry_codes(bits):
        if low not in frequencies or high not in frequencies:
            raise ValueError(f"fine codes {low} and {high} are both needed")
        before, after = _frequencies([frequencies[low], frequencies[high]], f"frequencies at {low} and {high}")
        steps.append(before - after)
    steps = np.array(steps)
    if np.any(steps <= 0):
        k = int(np.argmax(steps <= 0))
        raise WrongWayStep(f"fine code {2 ** k - 1} -> {2 ** k} moves the frequency by {-steps[k]:+.4g} Hz, "
                           "the wrong way")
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
