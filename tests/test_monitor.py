"""Quadrature monitor measurement tests"""

import numpy as np
import pytest

from aegquadclock import monitor


def threshold_comparator(skew_deg):
    """A comparator that says 1 when the skew is above the tap's, as the monitor's does."""
    return lambda code: int(skew_deg > monitor.code_degrees(code))


# Successive approximation

@pytest.mark.parametrize("skew, expected", [(0.1, 32), (-0.1, 31), (3.3, 38), (-8.2, 15), (7.9, 47),
                                            (20.0, 63), (-20.0, 0)])
def test_search_finds_the_tap_below_the_skew(skew, expected):
    assert monitor.search(threshold_comparator(skew)) == expected


def test_search_tries_the_bits_from_the_top():
    tried = []
    monitor.search(lambda code: tried.append(code) or 1)
    assert tried == [32, 48, 56, 60, 62, 63]


def test_search_inverted_comparator_reads_the_other_side():
    # A comparator with its inputs swapped must not land near the skew
    code = monitor.search(lambda code: 1 - threshold_comparator(5.0)(code))
    assert abs(monitor.code_degrees(code) - 5.0) > 2.5


def test_search_refuses_a_garbled_decision():
    with pytest.raises(ValueError):
        monitor.search(lambda code: None)


# Code and skew

def test_code_degrees_scale_and_sign():
    assert monitor.code_degrees(32) == 0.0
    assert monitor.code_degrees(48) == 8.0
    assert monitor.code_degrees(16) == -8.0
    with pytest.raises(ValueError):
        monitor.code_degrees(64)


def test_skew_is_the_mean_of_rising_and_falling():
    assert monitor.skew_degrees([2.0, 2.0], [4.0, 4.0]) == pytest.approx(3.0)
    assert monitor.skew_degrees([-1.0], [-3.0]) == pytest.approx(-2.0)
    with pytest.raises(ValueError):
        monitor.skew_degrees([], [1.0])
    with pytest.raises(ValueError):
        monitor.skew_degrees([np.nan], [1.0])


def test_worst_error_takes_the_largest_in_either_order():
    assert monitor.worst_error([32, 40], [0.2, 3.0]) == (pytest.approx(1.0), 1)
    assert monitor.worst_error([40, 32], [3.0, 0.2]) == (pytest.approx(1.0), 0)
    with pytest.raises(ValueError):
        monitor.worst_error([32], [0.0, 1.0])


# Window mean and logic level

def test_window_mean_of_a_square_wave_gives_its_duty():
    time = np.linspace(0, 10e-9, 10001)
    square = np.where(np.mod(time, 1e-9) < 0.3e-9, 1.0, 0.0)
    assert monitor.window_mean(time, square, 2e-9, 7e-9) == pytest.approx(0.3, abs=2e-3)
    ramp = 2.0 * time / 10e-9
    assert monitor.window_mean(time, ramp, 0.0, 5e-9) == pytest.approx(0.5, rel=1e-9)


def test_window_mean_refuses_a_window_outside_the_run():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError):
        monitor.window_mean(time, time, 0.5e-9, 2e-9)
    with pytest.raises(ValueError):
        monitor.window_mean(time, None, 0.0, 1e-9)


def test_logic_level_reads_high_low_and_refuses_between():
    time = np.array([0.0, 1e-9, 2e-9])
    value = np.array([0.0, 0.6, 1.2])
    assert monitor.logic_level(time, value, 2e-9, 1.2) == 1
    assert monitor.logic_level(time, value, 0.1e-9, 1.2) == 0
    with pytest.raises(ValueError):
        monitor.logic_level(time, value, 1e-9, 1.2)
    with pytest.raises(ValueError):
        monitor.logic_level(time, value, 3e-9, 1.2)
