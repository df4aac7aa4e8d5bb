"""Coarse bands from the bank's bit capacitances"""

from typing import NamedTuple

import numpy as np

BITS = 5
# Bits below the two that also add tail current (c3 and c4)
LOW_BITS = 3
# Codes that are simulated only to be compared with their sum: carry 3 to 4 in the highest tail group
# and the same low code in the lowest
CHECKED = (3, 27)
# A simulated band may miss its sum by at most this share of the local coarse step
MISS_LIMIT = 0.02


class Bands(NamedTuple):
    frequencies: np.ndarray
    summed: np.ndarray
    misses: dict
    worst_code: int
    worst_miss: float
    scales: np.ndarray


class BandMiss(ValueError):
    """A simulated band that lies further from its sum than the limit allows."""


def group_codes(bits=BITS, low_bits=LOW_BITS):
    """Base and top code of each tail group: (0, 7), (8, 15), (16, 23), (24, 31)."""
    size = 2 ** low_bits
    return [(base, base + size - 1) for base in range(0, 2 ** bits, size)]


def simulated_codes(bits=BITS, low_bits=LOW_BITS, checked=CHECKED):
    """Codes to simulate at one fine end: every low bit, the base and top of every tail group and the checked codes.

    For the present bank they are 0, 1, 2, 3, 4, 7, 8, 15, 16, 23, 24, 27 and 31, so both codes of every
    binary carry (1 and 2, 3 and 4, 7 and 8, 15 and 16) are among them."""
    codes = {2 ** k for k in range(low_bits)} | set(checked)
    for base, top in group_codes(bits, low_bits):
        codes |= {base, top}
    return sorted(codes)


def _checked(frequencies, bits, low_bits, checked):
    if not isinstance(frequencies, dict) or not frequencies:
        raise ValueError("band frequencies must be a non-empty {code: Hz} mapping")
    found = {}
    for code, value in frequencies.items():
        if not (isinstance(code, (int, np.integer)) and 0 <= code < 2 ** bits):
            raise ValueError(f"code {code!r} is not a coarse code of {bits} bits")
        try:
            value = float(value)
        except (TypeError, ValueError):
            raise ValueError(f"code {code} has no frequency ({value!r})") from None
        if not (np.isfinite(value) and value > 0):
            raise ValueError(f"code {code} has no positive frequency ({value!r})")
        found[int(code)] = value
    missing = [code for code in simulated_codes(bits, low_bits, checked) if code not in found]
    if missing:
        raise ValueError(f"codes {missing} are needed for the bands")
    return found


def local_steps(frequencies):
    """Coarse step at each band: the mean of the steps to its neighbours, the one step at either end."""
    frequencies = np.asarray(frequencies, dtype=float)
    steps = np.abs(np.diff(frequencies))
    local = np.empty(frequencies.size)
    local[0], local[-1] = steps[0], steps[-1]
    local[1:-1] = 0.5 * (steps[:-1] + steps[1:])
    return local


def from_bits(frequencies, bits=BITS, low_bits=LOW_BITS, checked=CHECKED, limit=MISS_LIMIT):
    """Every band's frequency at one fine end from the simulated codes of simulated_codes().

    frequencies maps simulated coarse codes to Hz. The bank is taken as an LC
    tank, whose 1/f^2 adds the capacitance of each bit. The top bits (c3 and
    c4) also add tail current, and with it swing, which moves the tank by more
    than their capacitance, so each tail group (the codes that share those
    bits) is a sub-bank of its own: its base code is simulated, and its low
    bits add the shares of 1/f^2 that codes 1, 2 and 4 add to code 0, scaled
    so that the group's top code is met exactly. Codes that were simulated
    keep their simulated frequency. The checked codes are compared with their
    sum: a miss (simulated less summed, in local coarse steps of the summed
    bands) beyond limit raises BandMiss for the worst one.

    Returns Bands: the frequencies of all 2^bits codes, the summed ones, the
    misses {code: steps} of the checked codes, the worst miss by magnitude,
    and each group's scale. A larger code is a lower band."""
    found = _checked(frequencies, bits, low_bits, checked)
    inverse = {code: value ** -2 for code, value in found.items()}

    # Shares of the low bits in the lowest group
    shares = np.array([inverse[2 ** k] - inverse[0] for k in range(low_bits)])
    if np.any(shares <= 0):
        raise ValueError(f"coarse code {2 ** int(np.argmax(shares <= 0))} does not lower the frequency")

    # Each group from its base, with the low bits scaled to meet its top
    summed = np.empty(2 ** bits)
    scales = []
    for base, top in group_codes(bits, low_bits):
        scale = (inverse[top] - inverse[base]) / shares.sum()
        if not scale > 0:
            raise ValueError(f"coarse code {top} does not lie below code {base}")
        scales.append(scale)
        for code in range(base, top + 1):
            ones = np.array([code >> k & 1 for k in range(low_bits)])
            summed[code] = (inverse[base] + scale * ones @ shares) ** -0.5
    steps = local_steps(summed)
    if np.any(steps <= 0):
        raise ValueError("two summed bands fall on the same frequency")

    # Compare the checked codes
    misses = {code: float((found[code] - summed[code]) / steps[code]) for code in checked}
    worst_code, worst_miss = -1, 0.0
    for code, miss in misses.items():
        if abs(miss) > abs(worst_miss):
            worst_code, worst_miss = code, miss
    if abs(worst_miss) > limit:
        raise BandMiss(f"coarse code {worst_code} misses the sum of its bits by {worst_miss:+.4f} step, "
                       f"beyond {limit} step")

    bands = summed.copy()
    for code, value in found.items():
        bands[code] = value
    return Bands(bands, summed, misses, worst_code, worst_miss, np.array(scales))
