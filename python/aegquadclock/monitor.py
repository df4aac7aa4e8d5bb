"""Quadrature monitor code and skew"""

import re

import numpy as np

from aegquadclock import edges

BITS = 6
MIDDLE_TAP = 32
DEGREES_PER_TAP = 0.5


def search(decide, bits=BITS):
    """The logic's successive approximation: each bit from the top is set and kept when decide(code) is 1."""
    result = 0
    for bit in reversed(range(bits)):
        trial = result | 1 << bit
        decision = decide(trial)
        if decision not in (0, 1):
            raise ValueError(f"decision {decision!r} at tap {trial} is not 0 or 1")
        if decision:
            result = trial
    return result


def code_degrees(code):
    """Skew of Q late against I that a code reads, in degrees."""
    if not 0 <= code < 1 << BITS:
        raise ValueError(f"code {code} is outside 0 to {(1 << BITS) - 1}")
    return (code - MIDDLE_TAP) * DEGREES_PER_TAP


def skew_degrees(rising_error_deg, falling_error_deg):
    """Mean lateness of Q from quadrature over rising and falling edges, which is what the XOR averages."""
    rising = np.asarray(rising_error_deg, dtype=float)
    falling = np.asarray(falling_error_deg, dtype=float)
    if rising.size == 0 or falling.size == 0:
        raise ValueError("no edge errors to average")
    if not (np.all(np.isfinite(rising)) and np.all(np.isfinite(falling))):
        raise ValueError("an edge error is not a number")
    return 0.5 * (float(rising.mean()) + float(falling.mean()))


def window_mean(time, value, start, stop):
    """Time average of a waveform between start and stop, by the trapezoid rule on its own samples."""
    time, value = edges._waveform(time, value)
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"window {start:g} to {stop:g} s lies outside the run {time[0]:g} to {time[-1]:g} s")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    level = np.interp(grid, time, value)
    return float(np.sum(0.5 * (level[1:] + level[:-1]) * np.diff(grid)) / (stop - start))


def level_bit(level, supply):
    """1 or 0 for a CMOS output level; a level between 20 and 80 % of supply raises ValueError."""
    if not np.isfinite(level):
        raise ValueError("the output level is not a number")
    if level > 0.8 * supply:
        return 1
    if level < 0.2 * supply:
        return 0
    raise ValueError(f"output at {level:.3f} V of a {supply:g} V supply is not a logic level")


def logic_level(time, value, at, supply):
    """1 or 0 for a CMOS output sampled at `at`; a level between 20 and 80 % of supply raises ValueError."""
    time, value = edges._waveform(time, value)
    if not time[0] <= at <= time[-1]:
        raise ValueError(f"sample time {at:g} s lies outside the run")
    return level_bit(float(np.interp(at, time, value)), supply)


SEARCH_STEP = re.compile(r"^tap (\d+) decision (\S+) points (\d+)\s*$", re.MULTILINE)
SEARCH_CODE = re.compile(r"^code (\d+)\s*$", re.MULTILINE)


def replay_search(log, supply, minimum_points=2):
    """Code and {tap: decision} of a search run by the deck, checked against the logic's own search.

    The log holds a line "tap T decision LEVEL points N" for each decision and "code C" at the end.
    Every level must be a logic level, every run must have reached its end, and the logic's search
    must try exactly the taps the deck tried and end on the same code."""
    tried = {}
    for tap, level, points in SEARCH_STEP.findall(log):
        if int(points) < minimum_points:
            raise ValueError(f"the run at tap {tap} has {points} time points")
        if int(tap) in tried:
            raise ValueError(f"tap {tap} was tried twice")
        tried[int(tap)] = level_bit(float(level), supply)
    codes = SEARCH_CODE.findall(log)
    if len(codes) != 1:
        raise ValueError(f"the log gives {len(codes)} codes, not one")
    asked = []

    def decide(code):
        if code not in tried:
            raise ValueError(f"the logic's search asks for tap {code}, which the deck did not try")
        asked.append(code)
        return tried[code]

    code = search(decide)
    if asked != list(tried) or code != int(codes[0]):
        raise ValueError(f"the deck's search (taps {list(tried)}, code {codes[0]}) differs from the logic's "
                         f"(taps {asked}, code {code})")
    return code, tried


def worst_error(codes, skews):
    """Largest |code in degrees - measured skew| over the sweep, and its index."""
    codes = list(codes)
    skews = np.asarray(skews, dtype=float)
    if not codes or len(codes) != skews.size:
        raise ValueError(f"{len(codes)} codes against {skews.size} skews")
    errors = np.array([abs(code_degrees(code) - skew) for code, skew in zip(codes, skews)])
    index = int(np.argmax(errors))
    return float(errors[index]), index
