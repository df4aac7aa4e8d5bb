"""Loop bench measurements"""

import numpy as np

from . import edges, lock, model


def detector_record(time, ref_clk, fb, early, threshold, start=0.0, fbb=None):
    """Rising edges of ref_clk and fb and the detector's level changes after start.

    The detector output is read as a level at threshold, so each change is a
    crossing of early in either direction. With fbb given, fb is timed where fb - fbb
    rises through zero.
    """
    ref_edges = edges.crossings(time, ref_clk, threshold, "rising")
    if fbb is None:
        fb_edges = edges.crossings(time, fb, threshold, "rising")
    else:
        fb_edges = edges.crossings(time, np.asarray(fb) - np.asarray(fbb), 0.0, "rising")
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


def find_band(measure, target_hz, low=0, high=31):
    """Band whose frequency lies nearest target_hz, from two measured bands a round.

    measure takes a list of bands and returns {band: Hz}; frequency falls as the band rises.
    Each round measures the two bands around the target's place on a line through the
    bracket's ends in 1/f^2, which is where an LC tank puts it.
    """
    found = dict(measure([low, high]))
    if not found[low] >= target_hz > found[high]:
        raise ValueError(f"bands {low} and {high} do not straddle {target_hz / 1e9:.4f} GHz")

    # Narrow the bracket until its ends are neighbours
    while high - low > 1:
        ends = [found[low] ** -2, found[high] ** -2]
        place = low + (high - low) * (target_hz ** -2 - ends[0]) / (ends[1] - ends[0])
        bands = sorted({min(max(band, low + 1), high - 1) for band in (int(place), int(place) + 1)})
        found.update(measure(bands))
        for band in bands:
            if found[band] >= target_hz:
                low = max(low, band)
            else:
                high = min(high, band)
    return low if found[low] - target_hz <= target_hz - found[high] else high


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


def local_table(table, codes, frequencies, anchor):
    """The fine curve with the measured steps between neighbouring codes around `anchor`.

    The quadratic through three far codes gives the bank's mean slope, but one fine code
    switches its own units (the LSB alone, or a carry through several bits), whose step may
    differ from that slope. Each measured code takes table[anchor] plus its measured
    frequency less the anchor's, so the curve keeps its value at the anchor and carries the
    bank's own steps between the measured codes.
    """
    table = np.array(table, dtype=float)
    codes = np.asarray(codes)
    frequencies = np.asarray(frequencies, dtype=float)
    if table.ndim != 1 or table.size != model.FINE_CODES:
        raise ValueError(f"the fine curve must hold {model.FINE_CODES} codes")
    if codes.ndim != 1 or codes.size < 2 or codes.shape != frequencies.shape:
        raise ValueError("two or more codes with one frequency each are needed")
    if not np.all(np.isfinite(frequencies)) or np.any(frequencies <= 0):
        raise ValueError("a measured frequency is missing or not positive")
    if np.any(codes != np.round(codes)) or np.any(np.diff(codes) != 1):
        raise ValueError("the measured codes must be neighbours in rising order")
    codes = codes.astype(int)
    if codes[0] < 0 or codes[-1] >= model.FINE_CODES or anchor not in codes:
        raise ValueError(f"the measured codes {codes[0]} to {codes[-1]} must lie in the bank and hold {anchor}")
    if np.any(np.diff(frequencies) >= 0):
        raise ValueError("frequency must fall as fine capacitance is added")
    table[codes] = table[anchor] + frequencies - frequencies[codes == anchor][0]
    return table


def levels_at(times, levels, when):
    """Level of a record of changes at each of the times in `when`."""
    times = np.asarray(times, dtype=float)
    levels = np.asarray(levels)
    when = np.asarray(when, dtype=float)
    if times.size == 0 or times.shape != levels.shape:
        raise ValueError("a record of changes needs one level for each change")
    if np.any(when < times[0]):
        raise ValueError("a sample falls before the record starts")
    return levels[np.searchsorted(times, when, side="right") - 1]


def code_words(time, bits, when, high):
    """Binary words from code lines sampled at the times in `when`, most significant line first.

    A sample between 20 and 80 % of `high` is neither level and fails.
    """
    time = np.asarray(time, dtype=float)
    when = np.asarray(when, dtype=float)
    if len(bits) == 0:
        raise ValueError("no code lines given")
    if when.size == 0 or np.any(when < time[0]) or np.any(when > time[-1]):
        raise ValueError("a code sample falls outside the record")
    words = np.zeros(when.size, dtype=np.int64)
    for line in bits:
        line = np.asarray(line, dtype=float)
        if line.shape != time.shape or not np.all(np.isfinite(line)):
            raise ValueError("a code line is missing samples or holds NaN")
        level = np.interp(when, time, line) / high
        if np.any((level > 0.2) & (level < 0.8)):
            raise ValueError("a code line is between its levels at a sample")
        words = 2 * words + (level >= 0.5)
    return words


def first_difference(first, second):
    """Index of the first entry at which two equal-length records differ, or their length."""
    first, second = np.asarray(first), np.asarray(second)
    if first.shape != second.shape or first.ndim != 1:
        raise ValueError("the records differ in length")
    differ = np.flatnonzero(first != second)
    return int(differ[0]) if differ.size else int(first.size)


def codes_toward_step(plus, minus):
    """True when the codes of the run stepped later part from the other's toward a slower tank.

    A higher fine code adds capacitance, so after a later reference the plus run's codes
    must lie above the minus run's on average from the cycle at which they part.
    """
    plus, minus = np.asarray(plus, dtype=np.int64), np.asarray(minus, dtype=np.int64)
    parted = first_difference(plus, minus)
    if parted == plus.size:
        return False
    return bool(np.mean(plus[parted:] - minus[parted:]) > 0)


def cycle_counts(tank, fb):
    """Rising tank crossings in each fb period."""
    tank, fb = np.asarray(tank, dtype=float), np.asarray(fb, dtype=float)
    if fb.size < 2:
        raise ValueError("fewer than two fb edges")
    return np.array([np.count_nonzero((tank >= start) & (tank < end)) for start, end in zip(fb[:-1], fb[1:])])


def tank_response(plus, minus, grid):
    """Half the difference of two runs' tank crossings at the crossing nearest each grid time.

    The runs must share their crossings up to the step, so the same index names the same
    cycle in both. A difference of a quarter period or more means they have lost count.
    """
    plus, minus, grid = (np.asarray(values, dtype=float) for values in (plus, minus, grid))
    if plus.size < 2 or minus.size < 2 or grid.size == 0:
        raise ValueError("too few tank crossings or grid times")
    if grid[0] < minus[0] or grid[-1] > minus[-1]:
        raise ValueError("a grid time lies outside the tank record")
    index = np.clip(np.searchsorted(minus, grid), 1, minus.size - 1)
    index = np.where(np.abs(minus[index - 1] - grid) <= np.abs(minus[index] - grid), index - 1, index)
    if index[-1] >= plus.size:
        raise ValueError("the two runs hold different numbers of tank crossings")
    difference = plus[index] - minus[index]
    if np.any(np.abs(difference) >= np.median(np.diff(minus)) / 4):
        raise ValueError("the two runs' tank crossings no longer pair")
    return difference / 2


def sign_right(response, quiet, floor=10e-15, margin=3.0):
    """True when a step response ends positive and clear of its difference before the codes part.

    The first `quiet` samples come before a code change can reach the tank, so they hold only
    the step's kickback and numerical noise.
    """
    response = np.asarray(response, dtype=float)
    if not 0 < quiet < response.size or not np.all(np.isfinite(response)):
        raise ValueError("the response must hold finite samples after its quiet part")
    noise = max(float(np.max(np.abs(response[:quiet]))), floor)
    return bool(response[-1] > margin * noise)


def model_response(settings, table, cycles, integral, phase_error, step_cycle, step=20e-12):
    """Half the difference of the model's fb phase after reference steps of +step and -step."""
    if not 0 <= step_cycle < cycles:
        raise ValueError(f"step cycle {step_cycle} is outside {cycles} cycles")
    phases = []
    for sign in (1, -1):
        reference = np.zeros(cycles)
        reference[step_cycle:] = sign * step
        record = model.simulate(settings, table, cycles, integral, phase_error=phase_error,
                                reference_phase=reference)
        phases.append(record.phase_error + reference)
    return (phases[0] - phases[1]) / 2
