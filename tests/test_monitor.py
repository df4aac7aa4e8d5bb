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


# Search run by the deck

def search_log(skew, supply=1.2, points=131, code=None, skip=None):
    """The lines a decide deck prints for a comparator at skew, as the logic's search would run it."""
    lines = []

    def decide(trial):
        decision = threshold_comparator(skew)(trial)
        if trial != skip:
            lines.append(f"tap {trial} decision {supply * decision + 5e-8:.6g} points {points}")
        return decision

    found = monitor.search(decide)
    lines.append(f"code {found if code is None else code}")
    return "Using KLU as Direct Linear Solver\n" + "\n".join(lines) + "\n"


@pytest.mark.parametrize("skew, expected", [(3.3, 38), (-8.2, 15)])
def test_replay_reads_the_deck_search(skew, expected):
    code, tried = monitor.replay_search(search_log(skew), 1.2)
    assert code == expected
    assert list(tried)[:2] == ([32, 48] if skew > 0 else [32, 16])
    assert tried[32] == int(skew > 0)


def test_replay_refuses_a_code_the_taps_do_not_give():
    with pytest.raises(ValueError, match="differs"):
        monitor.replay_search(search_log(3.3, code=39), 1.2)


def test_replay_refuses_a_missing_decision():
    with pytest.raises(ValueError, match="did not try"):
        monitor.replay_search(search_log(3.3, skip=40), 1.2)


def test_replay_refuses_a_level_between_the_rails():
    log = search_log(3.3).replace("decision 1.2", "decision 0.61", 1)
    with pytest.raises(ValueError, match="not a logic level"):
        monitor.replay_search(log, 1.2)


def test_replay_refuses_a_cut_log():
    log = search_log(3.3)
    with pytest.raises(ValueError, match="0 codes"):
        monitor.replay_search(log[: log.index("code")], 1.2)
    with pytest.raises(ValueError, match="time points"):
        monitor.replay_search(search_log(3.3, points=1), 1.2)
