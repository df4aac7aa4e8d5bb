"""Deterministic jitter of a clock in lock"""

from typing import NamedTuple

import numpy as np

from . import edges


class Jitter(NamedTuple):
    tie: np.ndarray
    peak_to_peak: float
    period: float
    edges: np.ndarray


def grid_error(crossings):
    """Time-interval error of each crossing against the ideal grid of the crossings' mean period.

    The grid keeps the mean period from the first crossing to the last and is placed so the
    errors average to zero. A spacing more than a quarter period off the mean is a lost or
    extra edge, and raises ValueError.
    """
    if crossings is None:
        raise ValueError("crossings are missing")
    crossings = np.asarray(crossings, dtype=float)
    if crossings.ndim != 1 or crossings.size < 3:
        raise ValueError(f"{crossings.size} crossings, at least 3 needed")
    if not np.all(np.isfinite(crossings)):
        raise ValueError("crossings hold NaN or infinite values")
    spacing = np.diff(crossings)
    if np.any(spacing <= 0):
        raise ValueError("crossings are not strictly increasing")
    period = (crossings[-1] - crossings[0]) / (crossings.size - 1)
    if np.any(np.abs(spacing - period) > period / 4):
        raise ValueError("a spacing is more than a quarter period off the mean (lost or extra edge)")

    # Ideal grid at the mean period, centred on the crossings
    ideal = crossings[0] + period * np.arange(crossings.size)
    tie = crossings - ideal
    return tie - np.mean(tie), float(period)


def clock_jitter(time, positive, negative, start, count):
    """Peak-to-peak TIE of the first `count` rising crossings of positive - negative from start."""
    if not np.isfinite(start):
        raise ValueError(f"start {start} is not a time")
    if int(count) != count or count < 3:
        raise ValueError(f"count {count} is not a whole number of at least 3")
    found = edges.crossings(time, positive, 0.0, "rising", negative=negative)

    # The first count crossings from start
    after = found[found >= start]
    if after.size < count:
        raise ValueError(f"{after.size} crossings from {start:.4g} s, {count} needed")
    inside = after[:int(count)]
    tie, period = grid_error(inside)
    return Jitter(tie=tie, peak_to_peak=float(np.ptp(tie)), period=period, edges=inside)
