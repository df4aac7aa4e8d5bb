"""Loop bench measurement tests"""

import numpy as np
import pytest

from aegquadclock import loopbench, model


def square(time, period, delay, high=1.2, edge=20e-12):
    # Trapezoid clock with linear edges
    phase = np.mod(time - delay, period)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - period / 2) / edge, 0, 1)
    return high * (rise - fall)


TIME = np.arange(0, 200e-9, 1e-12)
PERIOD = 8e-9


@pytest.mark.parametrize("offset", [-20e-12, 13e-12])
def test_phase_error_sign(offset):
    ref = np.arange(10) * PERIOD + 1e-9
    fb = ref + offset
    assert np.allclose(loopbench.phase_errors(ref, fb), offset, atol=1e-18)


def test_phase_error_picks_nearest_edge():
    ref = np.array([8e-9, 16e-9])
    fb = np.array([0.5e-9, 7.99e-9, 16.03e-9, 24e-9])
    assert np.allclose(loopbench.phase_errors(ref, fb), [-10e-12, 30e-12])


def test_phase_error_too_few_edges():
    with pytest.raises(ValueError):
        loopbench.phase_errors([1e-9], [1e-9])


def test_detector_record_edges_and_levels():
    ref = square(TIME, PERIOD, 1e-9)
    fb = square(TIME, PERIOD, 1e-9 - 20e-12)
    early = np.where((TIME > 30e-9) & (TIME < 70e-9), 1.2, 0.0)
    record = loopbench.detector_record(TIME, ref, fb, early, 0.6, start=5e-9)
    assert record.ref_edges.size == 24
    assert np.allclose(record.fb_edges - record.ref_edges, -20e-12, atol=1e-15)
    assert list(record.early_levels) == [0, 1, 0]
    assert record.early_times[1] == pytest.approx(30e-9, abs=2e-12)


def test_average_of_square_wave():
    value = square(TIME, PERIOD, 0.0, high=1.0, edge=1e-12)
    assert loopbench.average(TIME, value, 16e-9, 160e-9) == pytest.approx(0.5, abs=1e-3)
    ramp = TIME / TIME[-1]
    assert loopbench.average(TIME, ramp, 0.0, TIME[-1]) == pytest.approx(0.5, rel=1e-9)


def test_average_window_outside_fails():
    with pytest.raises(ValueError):
        loopbench.average(TIME, TIME, 100e-9, 300e-9)
    with pytest.raises(ValueError):
        loopbench.average(TIME, TIME[:-1], 0, 1e-9)


def test_fine_table_follows_the_tank():
    codes = np.array([512, 1024, 1536])
    exact = model.fine_table(13)
    table = loopbench.fine_table(codes, exact[codes])
    error = np.abs(table - exact) / exact
    assert np.max(error[512:1537]) < 3e-7
    assert np.max(error) < 5e-6
    # a factor of 2 in the slope must show
    doubled = exact[1024] + 2 * (exact[codes] - exact[1024])
    assert abs(loopbench.fine_table(codes, doubled)[0] - exact[0]) > 1e7


def test_fine_table_rejects_rising_or_missing():
    with pytest.raises(ValueError):
        loopbench.fine_table([0, 1024, 2047], [3.9e9, 4.0e9, 4.1e9])
    with pytest.raises(ValueError):
        loopbench.fine_table([0, 1024], [4.1e9, 4.0e9])
    with pytest.raises(ValueError):
        loopbench.fine_table([0, 1024, 2047], [4.1e9, float("nan"), 3.9e9])
