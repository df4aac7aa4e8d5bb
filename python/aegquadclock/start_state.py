"""Start states of slow nodes"""

import re

import numpy as np

from aegquadclock import edges

THERMAL = re.compile(r"^v\((.+\.t)\)$", re.IGNORECASE)
# Largest ratio of successive steps that the extrapolation trusts; nearer 1 the geometric sum runs away
RATIO_LIMIT = 0.9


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
