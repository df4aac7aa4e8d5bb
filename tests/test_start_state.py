"""Thermal start state tests"""

import numpy as np
import pytest

from aegquadclock import start_state

PERIOD = 500e-12
STEP = 5e-12


def run(final=6.0, begin=10.0, tau=12e-9, ripple=0.2, stop=30e-9):
    """A thermal node settling from begin to final with a ripple at the clock, and the clock's cycle bounds."""
    time = np.arange(0.0, stop + STEP / 2, STEP)
    value = final + (begin - final) * np.exp(-time / tau) + ripple * np.sin(2 * np.pi * time / PERIOD)
    bounds = np.arange(0.0, stop + PERIOD / 2, PERIOD)
    return time, value, bounds


def test_settling_node_is_extrapolated_to_its_end():
    time, value, bounds = run()
    found = start_state.settled_value(start_state.window_means(time, value, bounds, 4))
    print(f"settled value {found:.4f} K against 6.0, last sample {value[-1]:.4f}")
    assert found == pytest.approx(6.0, abs=0.02)
    assert abs(value[-1] - 6.0) > 0.3


@pytest.mark.parametrize("begin, final", [(2.0, 9.0), (9.0, 2.0)])
def test_either_direction_of_settling(begin, final):
    time, value, bounds = run(final=final, begin=begin)
    found = start_state.settled_value(start_state.window_means(time, value, bounds, 4))
    assert found == pytest.approx(final, abs=0.03)


def test_settled_node_keeps_its_mean():
    time, value, bounds = run(begin=6.0)
    assert start_state.settled_value(start_state.window_means(time, value, bounds, 4)) == pytest.approx(6.0, abs=1e-3)


def test_growing_steps_give_the_last_mean():
    assert start_state.settled_value([1.0, 1.1, 1.4]) == 1.4
    assert start_state.settled_value([1.0, 1.2, 1.1]) == 1.1


def test_garbled_means_fail():
    with pytest.raises(ValueError, match="not a number"):
        start_state.settled_value([1.0, float("nan"), 1.1])


def test_run_too_short_for_three_windows_fails():
    time, value, bounds = run(stop=4e-9)
    with pytest.raises(ValueError):
        start_state.window_means(time, value, bounds, 4)


def test_thermal_nodes_are_picked_by_name():
    time, value, bounds = run()
    data = {"time": time, "v(xdivider.xiqdiv_xq12.t)": value, "v(xdco.xq1.t)": value + 1, "v(ip)": value,
            "v(xdco.tail)": value, "i(vcc)": value}
    found = start_state.settled_start(data, bounds)
    assert sorted(found) == ["xdco.xq1.t", "xdivider.xiqdiv_xq12.t"]
    assert found["xdco.xq1.t"] - found["xdivider.xiqdiv_xq12.t"] == pytest.approx(1.0, abs=1e-3)


def test_other_nodes_join_the_thermal_ones():
    time, value, bounds = run()
    data = {"time": time, "v(xq1.t)": value, "v(filtered)": 0.8 - 0.3 * np.exp(-time / 32e-9)}
    found = start_state.settled_start(data, bounds, ["filtered"])
    assert found["filtered"] == pytest.approx(0.8, abs=2e-3)
    with pytest.raises(ValueError, match="lacks xp"):
        start_state.settled_start(data, bounds, ["xp"])


def test_run_without_thermal_nodes_fails():
    time, value, bounds = run()
    with pytest.raises(ValueError, match="no HBT thermal node"):
        start_state.settled_start({"time": time, "v(ip)": value}, bounds)


def test_ic_card():
    card = start_state.ic_lines({"xb.t": 2.0, "xa.t": 1.23456})
    assert card == ".ic v(xa.t)=1.2346\n+ v(xb.t)=2.0000"
    with pytest.raises(ValueError):
        start_state.ic_lines({})
