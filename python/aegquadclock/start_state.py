"""Start states of slow nodes"""

import re

import numpy as np

from aegquadclock import edges
from aegquadclock.loopbench import average

THERMAL = re.compile(r"^v\((.+\.t)\)$", re.IGNORECASE)
# Largest ratio of successive steps that the extrapolation trusts; nearer 1 the geometric sum runs away
RATIO_LIMIT = 0.9
REFERENCE_PERIOD = 8e-9


def window_means(time, value, bounds, width):
    """Means of value over three windows of width cycles, equally spaced, the last ending at bounds[-1]."""
    time, value = edges._waveform(time, value)
    bounds = edges._edges(bounds, 3 * width + 1, "cycle bounds")
    cycles = bounds.size - 1
    spacing = (cycles - width) // 2
    means = []
    for first in (cycles - width - 2 * spacing, cycles - width - spacing, cycles - width):
        start, stop = bounds[first], bounds[first + width]
        inside = (time >= start) & (time <= stop)
        if np.count_nonzero(inside) < 2:
            raise ValueError(f"the window from {start:g} s holds too few samples")
        means.append(float(np.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0])))
    return means


def settled_value(means, resolution=1e-4):
    """Where three equally spaced means of a first-order settling head, by Aitken's extrapolation.

    Steps smaller than resolution, or steps that do not shrink in the same direction, give the
    last mean as it is."""
    first, middle, last = means
    if not np.all(np.isfinite(means)):
        raise ValueError("a window mean is not a number")
    earlier, later = middle - first, last - middle
    if abs(earlier) < resolution or abs(later) < resolution:
        return last
    ratio = later / earlier
    if not 0 < ratio < RATIO_LIMIT:
        return last
    return last + later * ratio / (1 - ratio)


def thermal_nodes(data):
    """Thermal node names in a raw file's vectors, such as xdivider.xiqdiv_xq12.t."""
    return sorted(match.group(1) for match in map(THERMAL.match, data) if match)


def settled_start(data, bounds, others=(), width=4):
    """{node: settled value} for every HBT thermal node and each of others, from a run whose clock cycles are bounds."""
    nodes = thermal_nodes(data)
    if not nodes:
        raise ValueError("the run holds no HBT thermal node")
    missing = [node for node in others if f"v({node})" not in data]
    if missing:
        raise ValueError(f"the run lacks {', '.join(missing)}")
    return {node: settled_value(window_means(data["time"], data[f"v({node})"], bounds, width))
            for node in [*nodes, *others]}


def ic_lines(values):
    """A .ic card that holds each node at its value in the operating point."""
    if not values:
        raise ValueError("no node to start")
    cards = [f"v({node})={value:.4f}" for node, value in sorted(values.items())]
    return ".ic " + "\n+ ".join(cards)


def oscillator_start(time, tank, coil, fvb, inner, slow, cycles=16, width=4):
    """.ic values that start an oscillator where the steady oscillation of a run before leaves it.

    tank and coil are (positive, negative) pairs of waveforms. The coil's are its nodes between
    inductance and series resistance, whose voltage from the centre tap is the coil current
    times that resistance. At the operating point the inductance is a short, so the tank set
    to the coil's voltages at the instant of the positive side's peak current carries exactly
    that current. inner maps each inner node of the fine bank to (waveform, side), side +1
    for tankp's and -1 for tankn's. Each starts at fvb's operating point (the run's first
    sample, since fvb is never held) plus its share of the tank's offset, so that after the
    release it swings about fvb's own level, which no direct current moves. slow maps the bias,
    decoupling and self-heating nodes to waveforms, each started at its settled value, from
    three window means of width tank cycles spread over the run (settled_value).
    """
    time = np.asarray(time, dtype=float)
    waveforms = [*tank, *coil, fvb, *(wave for wave, _ in inner.values()), *slow.values()]
    for wave in waveforms:
        wave = np.asarray(wave, dtype=float)
        if wave.shape != time.shape or not np.all(np.isfinite(wave)):
            raise ValueError("a waveform is missing samples or holds NaN")
    positive, negative = (np.asarray(wave, dtype=float) for wave in tank)
    coil_positive = np.asarray(coil[0], dtype=float)
    coil_negative = np.asarray(coil[1], dtype=float)
    bounds = edges.crossings(time, positive - negative, 0.0, "rising")
    if bounds.size < max(cycles, 3 * width) + 1:
        raise ValueError(f"{bounds.size} tank crossings are too few for {cycles} cycles")
    last = bounds[-cycles - 1:]

    # Take the coil at its peak current in each of the last cycles
    peaks = []
    for begin, end in zip(last[:-1], last[1:]):
        inside = np.flatnonzero((time >= begin) & (time < end))
        peaks.append(inside[np.argmax(coil_positive[inside])])
    peaks = np.array(peaks)
    start = {"tankp": float(np.mean(coil_positive[peaks])), "tankn": float(np.mean(coil_negative[peaks]))}

    def swing(wave):
        inside = (time >= last[0]) & (time <= last[-1])
        return float(np.ptp(np.asarray(wave, dtype=float)[inside]))

    # Offset the inner nodes by their share of the tank's offset
    centre = float(np.asarray(fvb, dtype=float)[0])
    offsets = {1: (start["tankp"] - average(time, positive, last[0], last[-1]), swing(positive)),
               -1: (start["tankn"] - average(time, negative, last[0], last[-1]), swing(negative))}
    for name, (wave, side) in inner.items():
        if side not in offsets:
            raise ValueError(f"inner node {name} has side {side}, not +1 or -1")
        offset, tank_swing = offsets[side]
        start[name] = centre + swing(wave) / tank_swing * offset

    # Settle the slow nodes
    for name, wave in slow.items():
        start[name] = settled_value(window_means(time, wave, bounds, width))
    return start


def drift_ppm(time, differential, bounds, ratios=None, reference_period=REFERENCE_PERIOD):
    """The tank's frequency drift at a fixed code, in ppm a reference cycle.

    The tank's mean frequency in each interval between successive bounds, from its first to its
    last rising crossing there, is divided by ratios (the frequency that interval's code gives over
    the codes' mean, all 1 at a fixed code) and fitted with a straight line against the intervals'
    mid-times. The slope over a reference period, against the mean, is the drift."""
    time, value = edges._waveform(time, differential)
    bounds = edges._edges(bounds, 4, "interval bounds")
    ratios = np.ones(bounds.size - 1) if ratios is None else np.asarray(ratios, dtype=float)
    if ratios.shape != (bounds.size - 1,) or not np.all(np.isfinite(ratios)) or np.any(ratios <= 0):
        raise ValueError("ratios must hold one positive number for each interval")
    if bounds[0] < time[0] or bounds[-1] > time[-1]:
        raise ValueError("the intervals reach outside the record")
    rising = edges.crossings(time, value, 0.0, "rising")
    middles, frequencies = [], []
    for begin, end in zip(bounds[:-1], bounds[1:]):
        inside = rising[(rising >= begin) & (rising < end)]
        if inside.size < 3:
            raise ValueError(f"the interval from {begin:g} s holds {inside.size} tank crossings, too few")
        middles.append((begin + end) / 2)
        frequencies.append((inside.size - 1) / (inside[-1] - inside[0]))
    frequencies = np.array(frequencies) / ratios
    slope = np.polyfit(np.array(middles), frequencies, 1)[0]
    return float(slope * reference_period / np.mean(frequencies) * 1e6)
