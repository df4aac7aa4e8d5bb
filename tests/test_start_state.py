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


# Start of an oscillator deck from the run before

def oscillator_run(mean=2.498, swing=0.2125, current_drop=0.021, fvb=0.8476, ratio=0.98, cycles=24):
    """A steady 4 GHz tank with its coil nodes a quarter period apart, the inner nodes and two bias nodes."""
    time = np.arange(0, cycles * 250e-12, 0.5e-12)
    phase = 2 * np.pi * 4e9 * time
    tankp, tankn = mean + swing * np.sin(phase), mean - swing * np.sin(phase)
    coilp, coiln = mean + current_drop * np.cos(phase), mean - current_drop * np.cos(phase)
    inner = {"fxh": (fvb + ratio * swing * np.sin(phase), 1), "fyh": (fvb - 0.5 * ratio * swing * np.sin(phase), -1)}
    bias = {"vbn": 0.98 + 0.005 * np.sin(2 * phase), "vbb": np.full(time.size, 2.2276)}
    return time, (tankp, tankn), (coilp, coiln), np.full(time.size, fvb), inner, bias


def test_oscillator_start_takes_the_coil_at_its_peak_current():
    print("start: a tank at 2.498 V with 21 mV of coil drop at its peak current")
    time, tank, coil, fvb, inner, bias = oscillator_run()
    start = start_state.oscillator_start(time, tank, coil, fvb, inner, bias, cycles=8)
    assert start["tankp"] == pytest.approx(2.498 + 0.021, abs=1e-5)
    assert start["tankn"] == pytest.approx(2.498 - 0.021, abs=1e-5)

    # Offset each inner node by its own share of its side's offset
    assert start["fxh"] == pytest.approx(0.8476 + 0.98 * 0.021, abs=2e-5)
    assert start["fyh"] == pytest.approx(0.8476 - 0.49 * 0.021, abs=2e-5)
    assert "fvb" not in start
    assert start["vbn"] == pytest.approx(0.98, abs=1e-5)
    assert start["vbb"] == pytest.approx(2.2276, abs=1e-9)


def test_oscillator_start_follows_a_larger_swing_and_a_drifting_inner_node():
    print("start: double the coil drop, with fxh kicked 50 mV off fvb and fvb settling from its operating point")
    time, tank, coil, fvb, inner, bias = oscillator_run(current_drop=0.042)
    kicked = {"fxh": (inner["fxh"][0] - 0.05, 1), "fyh": inner["fyh"]}
    settling = fvb - 0.004 * (1 - np.exp(-time / 1e-9))
    start = start_state.oscillator_start(time, tank, coil, settling, kicked, bias, cycles=8)
    assert start["tankp"] - 2.498 == pytest.approx(0.042, abs=1e-5)
    assert start["fxh"] == pytest.approx(0.8476 + 0.98 * 0.042, abs=4e-5)


def test_oscillator_start_fails_on_short_or_garbled_runs():
    print("start: too few cycles, a NaN, a short waveform and a bad side must fail")
    time, tank, coil, fvb, inner, bias = oscillator_run(cycles=6)
    with pytest.raises(ValueError):
        start_state.oscillator_start(time, tank, coil, fvb, inner, bias, cycles=8)
    time, tank, coil, fvb, inner, bias = oscillator_run()
    broken = fvb.copy()
    broken[100] = np.nan
    with pytest.raises(ValueError):
        start_state.oscillator_start(time, tank, coil, broken, inner, bias, cycles=8)
    with pytest.raises(ValueError):
        start_state.oscillator_start(time, tank, coil, fvb[:-3], inner, bias, cycles=8)
    with pytest.raises(ValueError):
        start_state.oscillator_start(time, tank, coil, fvb, {"fxh": (inner["fxh"][0], 0)}, bias, cycles=8)


def test_oscillator_start_settles_the_thermal_nodes():
    print("start: a thermal node settling from 9 K to 6 K with a 5 ns time constant over a 20 ns run")
    time, tank, coil, fvb, inner, bias = oscillator_run(cycles=80)
    bias["xq1.t"] = 6.0 + 3.0 * np.exp(-time / 5e-9)
    start = start_state.oscillator_start(time, tank, coil, fvb, inner, bias, cycles=8)
    assert start["xq1.t"] == pytest.approx(6.0, abs=0.01)
    assert abs(bias["xq1.t"][-1] - 6.0) > 0.05


# Drift of the tank at a fixed code

def chirp(drift_ppm, stop=200e-9, step=2e-12, f0=4.0e9):
    """A differential tank whose frequency moves by drift_ppm each 8 ns, and 8 ns bounds over it."""
    time = np.arange(0.0, stop, step)
    rate = drift_ppm * 1e-6 / 8e-9
    value = 0.4 * np.sin(2 * np.pi * f0 * (time + rate * time ** 2 / 2))
    return time, value, np.arange(1e-9, stop - 1e-9, 8e-9)


@pytest.mark.parametrize("drift", [0.37, -0.37, 0.05, -0.1])
def test_drift_of_a_known_chirp(drift):
    time, value, bounds = chirp(drift)
    found = start_state.drift_ppm(time, value, bounds)
    print(f"drift {drift:+.3f} ppm a cycle, found {found:+.4f}")
    assert found == pytest.approx(drift, abs=0.005)


def test_drift_of_a_steady_tank_is_zero():
    time, value, bounds = chirp(0.0)
    assert abs(start_state.drift_ppm(time, value, bounds)) < 0.002


def test_drift_removes_the_codes_own_steps():
    print("drift: a steady tank stepped up 25 ppm by its code halfway reads no drift once the step is divided out")
    time, _, bounds = chirp(0.0)
    half = (bounds.size - 1) // 2
    ratios = np.where(np.arange(bounds.size - 1) >= half, 1 + 25e-6, 1.0)
    scale = np.where(time >= bounds[half], 1 + 25e-6, 1.0)
    value = 0.4 * np.sin(2 * np.pi * 4.0e9 * np.cumsum(scale) * (time[1] - time[0]))
    assert abs(start_state.drift_ppm(time, value, bounds, ratios)) < 0.01
    assert start_state.drift_ppm(time, value, bounds) > 0.1


def test_drift_fails_on_short_or_garbled_input():
    time, value, bounds = chirp(0.1)
    with pytest.raises(ValueError):
        start_state.drift_ppm(time, value, bounds[:3])
    with pytest.raises(ValueError):
        start_state.drift_ppm(time, value, bounds, np.ones(3))
    broken = value.copy()
    broken[50] = np.nan
    with pytest.raises(ValueError):
        start_state.drift_ppm(time, broken, bounds)
    with pytest.raises(ValueError):
        start_state.drift_ppm(time, value, np.append(bounds, 300e-9))
    with pytest.raises(ValueError):
        start_state.drift_ppm(time, np.zeros(time.size), bounds)
