"""Tank frequency check, retune and drift tests"""

import numpy as np
import pytest

from aegquadclock import tank_frequency

LIMIT = tank_frequency.TOLERANCE
TARGET = tank_frequency.TARGET_HZ


# Check against 4.0 GHz

@pytest.mark.parametrize("share", [0.0, 0.999 * LIMIT, -0.999 * LIMIT])
def test_tank_within_the_limit_passes(share):
    assert tank_frequency.check(TARGET * (1 + share)) == pytest.approx(share, abs=1e-12)
    assert tank_frequency.within(TARGET * (1 + share))


@pytest.mark.parametrize("share", [1.001 * LIMIT, -1.001 * LIMIT])
def test_tank_just_beyond_the_limit_fails(share):
    with pytest.raises(ValueError, match="beyond 2000 ppm"):
        tank_frequency.check(TARGET * (1 + share))
    assert not tank_frequency.within(TARGET * (1 + share))


def test_offset_has_the_sign_of_the_tank():
    assert tank_frequency.offset(4.008e9) == pytest.approx(0.002)
    assert tank_frequency.offset(3.992e9) == pytest.approx(-0.002)


@pytest.mark.parametrize("garbled", [None, float("nan"), float("inf"), "4 GHz", 0.0, -4.0e9])
def test_garbled_frequency_fails(garbled):
    with pytest.raises(ValueError, match="tank frequency"):
        tank_frequency.check(garbled)
    with pytest.raises(ValueError, match="tank frequency"):
        tank_frequency.retuned_fine(1000, garbled, 55e3, 2047)


# Retune of the fine code

def test_high_tank_takes_a_larger_code():
    # 5.5 MHz high at 55 kHz a code is 100 codes of added capacitance
    assert tank_frequency.retuned_fine(1058, TARGET + 5.5e6, 55e3, 2047) == 1158


def test_low_tank_takes_a_smaller_code():
    assert tank_frequency.retuned_fine(1058, TARGET - 5.5e6, 55e3, 2047) == 958


def test_retune_rounds_to_the_nearest_code():
    assert tank_frequency.retuned_fine(500, TARGET + 40.4 * 50e3, 50e3, 2047) == 540
    assert tank_frequency.retuned_fine(500, TARGET - 40.6 * 50e3, 50e3, 2047) == 459


@pytest.mark.parametrize("tank_hz", [TARGET + 1000 * 55e3, TARGET - 1059 * 55e3])
def test_retune_beyond_the_bank_fails(tank_hz):
    with pytest.raises(ValueError, match="outside 0 to 2047"):
        tank_frequency.retuned_fine(1058, tank_hz, 55e3, 2047)


@pytest.mark.parametrize("gain", [0.0, -55e3, float("nan"), None])
def test_garbled_gain_fails(gain):
    with pytest.raises(ValueError, match="fine gain"):
        tank_frequency.retuned_fine(1058, TARGET + 1e6, gain, 2047)


# Drift at a fixed code

def chirp(drift_ppm, step=1e-12, stop=10.5e-9):
    """A tank from 4.0 GHz whose frequency moves by drift_ppm every 8 ns."""
    time = np.arange(0.0, stop, step)
    rate = drift_ppm * 1e-6 / 8e-9
    return time, 0.4 * np.sin(2 * np.pi * TARGET * (time + rate * time ** 2 / 2))


@pytest.mark.parametrize("drift", [100.0, -100.0, 10.0])
def test_known_drift_is_read_with_its_sign(drift):
    time, tank = chirp(drift)
    found = tank_frequency.window_drift(time, tank, 0.5e-9)
    print(f"drift {drift:+.1f} ppm read {found:+.3f} ppm a reference cycle")
    assert found == pytest.approx(drift, rel=0.05)


def test_steady_tank_reads_no_drift():
    time, tank = chirp(0.0, step=5e-12)
    assert abs(tank_frequency.window_drift(time, tank, 0.5e-9)) < 1e-6


def test_short_window_takes_three_intervals():
    time, tank = chirp(100.0)
    assert tank_frequency.window_drift(time, tank, 6.5e-9, 10.5e-9 - 1e-12) == pytest.approx(100.0, rel=0.1)


def test_garbled_or_short_tank_fails_the_drift():
    time, tank = chirp(10.0)
    broken = tank.copy()
    broken[3000] = np.nan
    with pytest.raises(ValueError):
        tank_frequency.window_drift(time, broken, 0.5e-9)
    with pytest.raises(ValueError, match="tank crossings"):
        tank_frequency.window_drift(time, tank, 10.0e-9)
    with pytest.raises(ValueError, match="empty"):
        tank_frequency.window_drift(time, tank, 11e-9, 10e-9)


def test_drift_text_names_the_limit():
    assert tank_frequency.drift_text(0.04).endswith("within 0.05")
    assert tank_frequency.drift_text(-0.06).endswith("over 0.05")
