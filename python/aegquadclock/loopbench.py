"""Loop bench measurements"""

import numpy as np

from . import edges, lock, model


def detector_record(time, ref_clk, fb, early, threshold, start=0.0):
    """Rising edges of ref_clk and fb and the detector's level changes after start.

    The detector output is read as a level at threshold, so each change is a
    crossing of early in either direction.
    """
    ref_edges = edges.crossings(time, ref_clk, threshold, "rising")
    fb_edges = edges.crossings(time, fb, threshold, "rising")
    rising = edges.crossings(time, early, threshold, "rising")
    falling = edges.crossings(time, early, threshold, "falling")
    changes = np.concatenate(([start], rising, falling))
    levels = np.concatenate(([int(np.interp(start, time, early) > threshold)],
                             np.ones(rising.size, dtype=int), np.zeros(falling.size, dtype=int)))
    order = np.argsort(changes, kind="stable")
    changes, levels = changes[order], levels[order]
    keep = changes >= start
    return lock.Record(ref_edges=ref_edges[ref_edges >= start], fb_edges=fb_edges[fb_edges >= start],
                       early_times=changes[keep], early_levels=levels[keep], end=float(time[-1]))


def phase_errors(ref_edges, fb_edges):
    """fb edge minus the nearest-in-time ref edge, for each ref edge (seconds)."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if ref_edges.size < 1 or fb_edges.size < 2:
        raise ValueError(f"{ref_edges.size} ref and {fb_edges.size} fb edges are too few")
    after = np.clip(np.searchsorted(fb_edges, ref_edges), 1, fb_edges.size - 1)
    before = fb_edges[after - 1]
    later = fb_edges[after]
    return np.where(np.abs(before - ref_edges) <= np.abs(later - ref_edges), before, later) - ref_edges


def average(time, value, start, stop):
    """Time average of a waveform from start to stop by the trapezoid rule."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1:
        raise ValueError("time and value must be matching vectors")
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"window {start:.4g} to {stop:.4g} s lies outside the record")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(points, time, value)
    return float(np.sum((samples[1:] + samples[:-1]) * np.diff(points)) / 2 / (stop - start))


def fine_table(codes, frequencies):
    """Frequency of every fine code from a quadratic through three or more measured codes."""
    codes = np.asarray(codes, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if codes.size < 3 or codes.shape != frequencies.shape:
        raise ValueError("three or more codes with one frequency each are needed")
    if not np.all(np.isfinite(frequencies)) or np.any(frequencies <= 0):
        raise ValueError("a measured frequency is missing or not positive")
    order = np.argsort(codes)
    if np.any(np.diff(frequencies[order]) >= 0):
        raise ValueError("frequency must fall as fine capacitance is added")
    coefficients = np.polyfit(codes, frequencies, 2)
    table = np.polyval(coefficients, np.arange(model.FINE_CODES))
    if np.any(np.diff(table) >= 0):
        raise ValueError("the fitted fine curve is not monotonic over the bank")
    return table
