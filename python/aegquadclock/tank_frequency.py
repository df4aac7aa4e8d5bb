"""Tank frequency of the fixed-code benches"""

import math

import numpy as np

from aegquadclock import start_state

TARGET_HZ = 4.0e9
# The iq and monitor benches judge their divider only on a tank this close to 4.0 GHz
TOLERANCE = 0.002
DRIFT_INTERVAL = 2e-9
DRIFT_LIMIT = 0.05


def offset(tank_hz, target=TARGET_HZ):
    """Relative offset of tank_hz from target; anything but a positive finite frequency raises."""
    try:
        value = float(tank_hz)
    except (TypeError, ValueError):
        raise ValueError(f"the tank frequency {tank_hz!r} is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"the tank frequency {tank_hz!r} is not a positive number")
    return value / target - 1


def within(tank_hz, tolerance=TOLERANCE, target=TARGET_HZ):
    return abs(offset(tank_hz, target)) <= tolerance


def check(tank_hz, tolerance=TOLERANCE, target=TARGET_HZ):
    """The relative offset of a tank within tolerance of target; a tank further off raises."""
    share = offset(tank_hz, target)
    if abs(share) > tolerance:
        raise ValueError(f"the tank at {tank_hz / 1e9:.5f} GHz is {share * 1e6:+.0f} ppm from {target / 1e9:g} GHz, "
                         f"beyond {tolerance * 1e6:.0f} ppm")
    return share


def retuned_fine(fine, tank_hz, gain_hz, top, target=TARGET_HZ):
    """Fine code that moves a tank at tank_hz with code fine to target, at gain_hz a code.

    A larger fine code adds capacitance and lowers the tank, so a tank above target needs a larger code."""
    share = offset(tank_hz, target)
    try:
        gain = float(gain_hz)
    except (TypeError, ValueError):
        gain = math.nan
    if not math.isfinite(gain) or gain <= 0:
        raise ValueError(f"the fine gain {gain_hz!r} is not a positive number")
    code = int(fine) + round(share * target / gain)
    if not 0 <= code <= top:
        raise ValueError(f"the tank at {tank_hz / 1e9:.5f} GHz needs fine code {code}, outside 0 to {top}")
    return code


def window_drift(time, differential, start, stop=None, interval=DRIFT_INTERVAL):
    """Drift of a tank at a fixed code from start to stop (the record's end by default), in ppm a reference cycle.

    The window is split into equal intervals of about interval, at least three of them."""
    time = np.asarray(time, dtype=float)
    stop = float(time[-1]) if stop is None else stop
    if not stop > start:
        raise ValueError(f"the drift window from {start:g} s to {stop:g} s is empty")
    count = max(3, int((stop - start) / interval))
    return start_state.drift_ppm(time, differential, np.linspace(start, stop, count + 1))


def drift_text(drift):
    held = "within" if abs(drift) <= DRIFT_LIMIT else "over"
    return f"drift {drift:+.3f} ppm a reference cycle at a fixed code, {held} {DRIFT_LIMIT:g}"
