"""Block measurements for the loop model"""

import numpy as np

from . import model, tuning

FINE_CODES = model.FINE_CODES
MID = 1024


def _vector(values, what, minimum=1):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < minimum:
        raise ValueError(f"{what} must be a list of at least {minimum} values")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{what} holds NaN or infinite values")
    return values


# Oscillator

def window_frequency(time, value, start, stop, minimum=5):
    """Frequency of a differential waveform from its crossings between start and stop."""
    time = _vector(time, "time", 2)
    value = _vector(value, "waveform", 2)
    if time.shape != value.shape:
        raise ValueError("time and waveform differ in length")
    if not time[0] <= start < stop <= time[-1] * (1 + 1e-9):
        raise ValueError(f"window {start:.4g} to {stop:.4g} s lies outside the record")
    inside = (time >= start) & (time <= stop)
    return tuning.frequency(time[inside], value[inside], start, minimum)


def band_frequencies(frequencies, bands=32):
    """Band frequencies at fine 1024, falling with the coarse code."""
    frequencies = _vector(frequencies, "band frequencies")
    if frequencies.size != bands:
        raise ValueError(f"{frequencies.size} band frequencies measured, {bands} needed")
    if np.any(frequencies <= 0):
        raise ValueError("a band frequency is not positive")
    if np.any(np.diff(frequencies) >= 0):
        worst = int(np.argmax(np.diff(frequencies)))
        raise ValueError(f"band {worst + 1} is not below band {worst}")
    return frequencies


def fine_curve(codes, frequencies, reference=MID):
    """Frequency of every fine code relative to the reference code, linear between measured codes.

    The measured codes must include both ends of the bank and the reference code, and the
    frequency must fall with every measured code."""
    codes = _vector(codes, "fine codes", 3)
    frequencies = _vector(frequencies, "fine frequencies", 3)
    if codes.shape != frequencies.shape:
        raise ValueError("one frequency is needed for each fine code")
    if np.any(codes != np.round(codes)) or codes.min() != 0 or codes.max() != FINE_CODES - 1:
        raise ValueError(f"fine codes must be whole and span 0 to {FINE_CODES - 1}")
    if reference not in codes:
        raise ValueError(f"fine code {reference} was not measured")
    order = np.argsort(codes)
    codes, frequencies = codes[order], frequencies[order]
    if np.any(np.diff(codes) == 0):
        raise ValueError("a fine code was measured twice")
    if np.any(np.diff(frequencies) >= 0):
        worst = codes[1:][np.diff(frequencies) >= 0][0]
        raise ValueError(f"frequency does not fall at fine code {int(worst)}")
    curve = np.interp(np.arange(FINE_CODES), codes, frequencies)
    return curve / frequencies[codes == reference][0]


def fine_gain(curve, low=512, high=1536):
    """Fractional frequency per fine LSB between two codes, as the calibration counts it."""
    curve = _vector(curve, "fine curve", FINE_CODES)
    if not 0 <= low < high < curve.size:
        raise ValueError(f"codes {low} and {high} do not lie in order inside the bank")
    gain = (curve[low] - curve[high]) / ((high - low) * curve[MID])
    if not gain > 0:
        raise ValueError("the fine bank does not lower the frequency between the calibration codes")
    return float(gain)


def tail_fraction(before, after, settled):
    """Share of a frequency step still to come at the time that `after` was measured."""
    values = _vector([before, after, settled], "tail frequencies", 3)
    step = values[0] - values[2]
    if step == 0:
        raise ValueError("the step moved the frequency by nothing")
    return float((values[1] - values[2]) / step)


def settling_tau(time, value, start, level=None):
    """Time constant of an exponential approach after start, from the 1/e point of the move.

    The final level is the record's last value unless given. The move must end within the
    record, so the record must reach at least five time constants past start."""
    time = _vector(time, "time", 4)
    value = _vector(value, "waveform", 4)
    if time.shape != value.shape:
        raise ValueError("time and waveform differ in length")
    if not time[0] <= start < time[-1]:
        raise ValueError(f"start {start:.4g} s lies outside the record")
    initial = float(np.interp(start, time, value))
    final = float(value[-1]) if level is None else float(level)
    if initial == final:
        raise ValueError("the waveform does not move after start")
    remaining = (value - final) / (initial - final)
    after = time > start
    below = np.flatnonzero(after & (remaining <= np.exp(-1)))
    if below.size == 0:
        raise ValueError("the waveform never comes within 1/e of its final level")
    index = below[0]
    previous = index - 1
    fraction = (remaining[previous] - np.exp(-1)) / (remaining[previous] - remaining[index])
    tau = time[previous] + fraction * (time[index] - time[previous]) - start
    if start + 5 * tau > time[-1]:
        raise ValueError(f"the record ends {(time[-1] - start) / tau:.1f} time constants after the step, 5 needed")
    return float(tau)



def recovery_tau(time, value, start, level=None):
    """Time constant of a node's return to its level after a kick at start, from its largest
    deviation to 1/e of it. The level is the record's last value unless given."""
    time = _vector(time, "time", 4)
    value = _vector(value, "waveform", 4)
    if time.shape != value.shape:
        raise ValueError("time and waveform differ in length")
    if not time[0] <= start < time[-1]:
        raise ValueError(f"start {start:.4g} s lies outside the record")
    final = float(value[-1]) if level is None else float(level)
    after = np.flatnonzero(time > start)
    peak = after[np.argmax(np.abs(value[after] - final))]
    if value[peak] == final:
        raise ValueError("the waveform does not move after start")
    return settling_tau(time, value, time[peak], final)

# Detector

def flip_point(leads, decisions):
    """fb lead at which the decision turns from early (1) to late (0), midway between the last pair."""
    leads = _vector(leads, "fb leads", 2)
    decisions = np.asarray(decisions)
    if decisions.shape != leads.shape or not np.all((decisions == 0) | (decisions == 1)):
        raise ValueError("one decision of 0 or 1 is needed for each lead")
    order = np.argsort(leads)
    leads, decisions = leads[order], decisions[order]
    changes = np.flatnonzero(np.diff(decisions) != 0)
    if changes.size != 1 or decisions[0] != 1:
        raise ValueError("the decisions do not turn once from early to late as fb comes later")
    index = changes[0]
    return float((leads[index] + leads[index + 1]) / 2), float(leads[index + 1] - leads[index])


def regeneration(inputs, decision_times):
    """Regeneration time constant and intercept from decision time against |input|.

    A latch decides after t0 - tau ln|dt|, so tau is minus the slope of decision time
    against the logarithm of the input's distance from the flip point."""
    inputs = _vector(inputs, "input offsets", 3)
    decision_times = _vector(decision_times, "decision times", 3)
    if inputs.shape != decision_times.shape:
        raise ValueError("one decision time is needed for each input")
    if np.any(inputs == 0):
        raise ValueError("an input sits exactly at the flip point")
    magnitude = np.log(np.abs(inputs))
    if np.ptp(magnitude) < np.log(10):
        raise ValueError("the inputs span less than a decade")
    slope, intercept = np.polyfit(magnitude, decision_times, 1)
    tau = -slope
    if not tau > 0:
        raise ValueError("decision time does not grow as the input shrinks")
    return float(tau), float(intercept)



def flip_and_regeneration(leads, decisions, decision_times, points=400):
    """Flip point, regeneration time constant and intercept from decisions around the flip.

    The flip point is searched between the latest early and the earliest late lead for the
    best fit of decision time against the log of the distance from it."""
    leads = _vector(leads, "fb leads", 4)
    decision_times = _vector(decision_times, "decision times", 4)
    decisions = np.asarray(decisions)
    if decisions.shape != leads.shape or decision_times.shape != leads.shape:
        raise ValueError("one decision and one decision time are needed for each lead")
    early, late = leads[decisions == 1], leads[decisions == 0]
    if early.size < 2 or late.size < 2 or early.max() >= late.min():
        raise ValueError("the decisions do not turn once from early to late as fb comes later")
    low, high = early.max(), late.min()
    best = None
    for flip in np.linspace(low, high, points + 2)[1:-1]:
        magnitude = np.log(np.abs(leads - flip))
        coefficients = np.polyfit(magnitude, decision_times, 1)
        error = float(np.sum((np.polyval(coefficients, magnitude) - decision_times) ** 2))
        if best is None or error < best[0]:
            best = (error, flip)
    flip = best[1]
    tau, intercept = regeneration(leads - flip, decision_times)
    return float(flip), tau, intercept

def metastable_window(tau, intercept, allowed):
    """Width of the input range, both signs, whose decision takes longer than allowed."""
    if not tau > 0 or not allowed > 0:
        raise ValueError("time constant and allowed time must be positive")
    return float(2 * np.exp((intercept - allowed) / tau))


# Dividers

def stage_delay(inputs, outputs):
    """Mean delay from each output edge back to the input edge just before it."""
    inputs = _vector(inputs, "input edges", 2)
    outputs = _vector(outputs, "output edges", 1)
    if np.any(np.diff(inputs) <= 0):
        raise ValueError("input edges are not in order")
    outputs = outputs[outputs > inputs[0]]
    if outputs.size == 0:
        raise ValueError("no output edge follows an input edge")
    before = inputs[np.searchsorted(inputs, outputs) - 1]
    delays = outputs - before
    period = np.median(np.diff(inputs))
    if np.ptp(delays) > period / 2:
        raise ValueError("the output edges do not follow one input edge each at a steady delay")
    return float(np.mean(delays))


def chain_delay(stages):
    """Sum of the stage delays of a divider chain, each stage given as (input edges, output edges)."""
    if not stages:
        raise ValueError("no stage given")
    return float(sum(stage_delay(inputs, outputs) for inputs, outputs in stages))



# Start state

def whole_cycles(crossings, start, count):
    """The last count whole cycles after start, as (first crossing, last crossing)."""
    crossings = _vector(crossings, "crossings", 2)
    after = crossings[crossings >= start]
    if after.size < count + 1:
        raise ValueError(f"{after.size - 1 if after.size else 0} whole cycles after {start:.4g} s, {count} needed")
    return float(after[-count - 1]), float(after[-1])


def cycle_average(time, value, first, last):
    """Time average of a waveform from first to last, trapezoids on the simulator's own points."""
    time = _vector(time, "time", 2)
    value = _vector(value, "waveform", 2)
    if time.shape != value.shape:
        raise ValueError("time and waveform differ in length")
    if not time[0] <= first < last <= time[-1]:
        raise ValueError(f"{first:.4g} to {last:.4g} s lies outside the record")
    inside = (time > first) & (time < last)
    grid = np.concatenate([[first], time[inside], [last]])
    values = np.interp(grid, time, value)
    return float(np.trapezoid(values, grid) / (last - first))
