"""Tests of the oscillator tuning measurements"""

import numpy as np
import pytest

from aegquadclock import tuning

FREQUENCY = 4.0e9
STEP = 5e-12


def sampled_sine(frequency=FREQUENCY, cycles=40, offset=0.0, harmonic=0.0, phase=0.3):
    time = np.arange(0.0, cycles / frequency, STEP)
    angle = 2 * np.pi * frequency * time + phase
    return time, np.sin(angle) + harmonic * np.sin(2 * angle) + offset


# Crossings

def test_rising_crossings_of_a_sine():
    print("rising crossings of sin(2 pi f t)")
    time, value = sampled_sine(phase=0.0)
    found = tuning.crossings(time, value, "rising")
    expected = np.arange(1, found.size + 1) / FREQUENCY
    assert np.max(np.abs(found - expected)) < 20e-15


def test_falling_crossings_are_half_a_period_later():
    print("falling crossings of sin(2 pi f t)")
    time, value = sampled_sine(phase=0.0)
    found = tuning.crossings(time, value, "falling")
    expected = (np.arange(found.size) + 0.5) / FREQUENCY
    assert np.max(np.abs(found - expected)) < 20e-15


def test_inverted_signal_swaps_the_edges():
    print("an inverted sine swaps rising and falling")
    time, value = sampled_sine(phase=0.0)
    assert np.allclose(tuning.crossings(time, -value, "rising"), tuning.crossings(time, value, "falling"))


def test_unknown_edge_raises():
    time, value = sampled_sine()
    with pytest.raises(ValueError):
        tuning.crossings(time, value, "both")


# Period fit

@pytest.mark.parametrize("frequency", [3.6e9, 4.0e9, 4.4e9])
def test_frequency_of_a_sampled_sine(frequency):
    print(f"frequency of a {frequency / 1e9:g} GHz sine at 5 ps")
    time, value = sampled_sine(frequency)
    assert tuning.frequency(time, value) == pytest.approx(frequency, rel=1e-6)


def test_offset_and_harmonic_do_not_bias_the_period():
    print("offset and second harmonic move the edges, not the period")
    time, value = sampled_sine(offset=0.2, harmonic=0.2)
    fit = tuning.fit_period(time, value)
    assert fit.period == pytest.approx(1 / FREQUENCY, rel=1e-6)
    assert fit.count >= 70


def test_start_drops_the_early_crossings():
    print("a frequency change before start is ignored")
    time = np.arange(0.0, 20e-9, STEP)
    chirp = np.where(time < 5e-9, 3.0e9 * time, 3.0e9 * 5e-9 + FREQUENCY * (time - 5e-9))
    value = np.sin(2 * np.pi * chirp + 0.1)
    assert tuning.frequency(time, value, start=5e-9) == pytest.approx(FREQUENCY, rel=1e-5)
    assert tuning.frequency(time, value) < 0.99 * FREQUENCY


def test_two_frequencies_resolve_a_small_step():
    print("a 14 ppm step between two runs")
    time, value = sampled_sine(FREQUENCY, cycles=20)
    _, shifted = sampled_sine(FREQUENCY - 55e3, cycles=20)
    shifted = np.sin(2 * np.pi * (FREQUENCY - 55e3) * time + 0.3)
    step = tuning.frequency(time, value) - tuning.frequency(time, shifted)
    assert step == pytest.approx(55e3, rel=0.02)


@pytest.mark.parametrize("time, value", [
    (None, np.zeros(10)),
    (np.arange(10.0), None),
    (np.arange(10.0), np.zeros(9)),
    (np.arange(10.0), np.array([0, 1, np.nan, 1, 0, -1, 0, 1, 0, -1.0])),
    (np.array([0, 1, 2, 2, 3.0]), np.array([-1, 1, -1, 1, -1.0])),
    (np.zeros((2, 5)), np.zeros((2, 5))),
])
def test_garbled_waveform_raises(time, value):
    with pytest.raises(ValueError):
        tuning.fit_period(time, value)


def test_too_few_crossings_raise():
    time, value = sampled_sine(cycles=5)
    with pytest.raises(ValueError):
        tuning.fit_period(time, value)
    with pytest.raises(ValueError):
        tuning.fit_period(time, np.ones_like(value))


# Coarse bands

def ladder(count=32, top=4.35e9, step=22e6, span_steps=5.0):
    tops = top - step * np.arange(count)
    return tops, tops - span_steps * step


def test_band_figures_of_a_uniform_ladder():
    print("uniform bands: span 5 steps, overlap 4 steps")
    tops, bottoms = ladder()
    figures = tuning.band_figures(tops, bottoms)
    assert figures.fine_span_steps == pytest.approx(5.0)
    assert figures.overlap_steps == pytest.approx(4.0)
    assert np.allclose(figures.steps, 22e6)


def test_band_figures_scale_with_the_step():
    print("a halved span halves both figures")
    tops, bottoms = ladder(span_steps=2.5)
    figures = tuning.band_figures(tops, bottoms)
    assert figures.fine_span_steps == pytest.approx(2.5)
    assert figures.overlap_steps == pytest.approx(1.5)


@pytest.mark.parametrize("band", [2, 28])
def test_least_overlap_is_picked_wherever_it_is(band):
    print(f"one wide coarse step after band {band}")
    tops, bottoms = ladder()
    tops[band + 1:] -= 2 * 22e6
    bottoms[band + 1:] -= 2 * 22e6
    figures = tuning.band_figures(tops, bottoms)
    assert int(np.argmin(figures.overlaps)) == band
    assert figures.overlap_steps == pytest.approx(2 / 3)
    assert figures.fine_span_steps == pytest.approx(2.5)
    assert int(np.argmin(figures.spans)) == band


def test_reversed_coarse_code_raises():
    tops, bottoms = ladder()
    with pytest.raises(ValueError):
        tuning.band_figures(tops[::-1], bottoms[::-1])


def test_band_without_fine_span_raises():
    tops, bottoms = ladder()
    bottoms[5] = tops[5] + 1e6
    with pytest.raises(ValueError):
        tuning.band_figures(tops, bottoms)


@pytest.mark.parametrize("tops, bottoms", [
    (None, np.ones(4)),
    (np.ones(4), np.ones(3)),
    (np.array([4e9, np.nan, 3.9e9]), np.array([3.9e9, 3.8e9, 3.7e9])),
    (np.array([4e9]), np.array([3.9e9])),
])
def test_garbled_bands_raise(tops, bottoms):
    with pytest.raises(ValueError):
        tuning.band_figures(tops, bottoms)


# Fine carries

def fine_curve(lsb=55e3, top=4.35e9):
    return {code: top - lsb * code for code in range(2049)}


def test_carry_codes():
    pairs = tuning.carry_codes()
    assert pairs[0] == (0, 1) and pairs[-1] == (1023, 1024) and len(pairs) == 11


def test_fine_steps_of_a_uniform_bank():
    print("uniform fine bank, 55 kHz steps")
    steps = tuning.fine_steps(fine_curve())
    assert np.allclose(steps, 55e3)
    assert tuning.largest_step(steps) == pytest.approx(55e3)


def test_wide_carry_is_reported():
    print("a 90 kHz step at the 511 -> 512 carry")
    curve = fine_curve()
    for code in range(512, 2049):
        curve[code] -= 35e3
    steps = tuning.fine_steps(curve)
    assert tuning.largest_step(steps) == pytest.approx(90e3)
    assert int(np.argmax(steps)) == 9


def test_wrong_way_step_fails():
    print("a step that raises the frequency fails the bench")
    curve = fine_curve()
    for code in range(1024, 2049):
        curve[code] += 80e3
    with pytest.raises(tuning.WrongWayStep, match="1023 -> 1024"):
        tuning.fine_steps(curve)


def test_missing_carry_code_raises():
    curve = fine_curve()
    del curve[255]
    with pytest.raises(ValueError):
        tuning.fine_steps(curve)
    with pytest.raises(ValueError):
        tuning.fine_steps(None)


@pytest.mark.parametrize("steps, expected", [([50e3, 90e3, 60e3], 90e3), ([90e3, 50e3, 60e3], 90e3),
                                             ([50e3, -95e3], 95e3), ([-95e3, 50e3], 95e3)])
def test_largest_step_picks_the_largest_magnitude(steps, expected):
    assert tuning.largest_step(steps) == pytest.approx(expected)


@pytest.mark.parametrize("steps", [[], [np.nan, 1.0], None])
def test_largest_step_rejects_bad_input(steps):
    with pytest.raises((ValueError, TypeError)):
        tuning.largest_step(steps)


# Ratings

def test_rating_margin_of_a_sine():
    print("1.0 V peak against a 1.32 V rating leaves 0.32 V")
    time, value = sampled_sine()
    margin, name = tuning.rating_margin([("gate", value, 1.32), ("drain", 0.5 * value, 1.32)])
    assert margin == pytest.approx(0.32, abs=1e-3)
    assert name == "gate"


@pytest.mark.parametrize("order", [1, -1])
def test_rating_margin_picks_the_weakest_in_either_order(order):
    items = [("switch", np.array([0.0, 2.0]), 3.63), ("core", np.array([0.0, 1.3]), 1.4), ("cap", np.array([3.0]), 15.0)]
    margin, name = tuning.rating_margin(items[::order])
    assert name == "core"
    assert margin == pytest.approx(0.1)


def test_rating_margin_goes_negative_when_exceeded():
    margin, _ = tuning.rating_margin([("core", np.array([1.5]), 1.4)])
    assert margin == pytest.approx(-0.1)


@pytest.mark.parametrize("items", [[], [("core", np.array([]), 1.4)], [("core", np.array([np.nan]), 1.4)],
                                   [("core", np.array([1.0]), 0.0)]])
def test_rating_margin_rejects_bad_input(items):
    with pytest.raises(ValueError):
        tuning.rating_margin(items)


# Drift

@pytest.mark.parametrize("order", [1, -1])
def test_drift_picks_the_largest_in_either_order(order):
    cold = np.array([4.00e9, 3.90e9])
    hot = np.array([3.976e9, 3.885e9])
    steps = np.array([20e6, 20e6])
    assert tuning.drift_steps(cold[::order], hot[::order], steps[::order]) == pytest.approx(1.2)
    assert tuning.drift_steps(hot[::order], cold[::order], steps[::order]) == pytest.approx(1.2)


def test_drift_rejects_mismatched_input():
    with pytest.raises(ValueError):
        tuning.drift_steps([4e9], [4e9, 3.9e9], [2e7])
    with pytest.raises(ValueError):
        tuning.drift_steps([4e9], [np.nan], [2e7])


# Admittance over drive cycles

def driven_load(capacitance=50e-15, conductance=0.0, cycles=30, amplitude=0.3):
    time = np.arange(0.0, cycles / FREQUENCY + STEP / 2, STEP / 4)
    omega = 2 * np.pi * FREQUENCY
    voltage = amplitude * np.sin(omega * time)
    current = capacitance * amplitude * omega * np.cos(omega * time) + conductance * voltage
    return time, voltage, current


@pytest.mark.parametrize("capacitance", [20e-15, 50e-15, 100e-15])
def test_admittance_of_a_capacitor(capacitance):
    print(f"admittance of {capacitance * 1e15:g} fF")
    time, voltage, current = driven_load(capacitance)
    starts, found = tuning.cycle_admittance(time, voltage, {"load": current}, FREQUENCY, 1e-9, 5e-9)
    assert starts.size == 16
    assert np.allclose(found["load"].imag / (2 * np.pi * FREQUENCY), capacitance, rtol=1e-3)
    assert np.all(np.abs(found["load"].real) < 1e-3 * abs(found["load"].imag))


def test_admittance_separates_loss_and_sign():
    print("a conductance is real, a reversed current is a negative capacitance")
    time, voltage, current = driven_load(50e-15, conductance=2e-3)
    _, found = tuning.cycle_admittance(time, voltage, {"load": current, "reversed": -current}, FREQUENCY, 1e-9, 3e-9)
    assert np.allclose(found["load"].real, 2e-3, rtol=1e-3)
    assert np.all(found["reversed"].imag < 0)


@pytest.mark.parametrize("start, stop", [(-1e-9, 2e-9), (1e-9, 9e-9), (2e-9, 2.1e-9)])
def test_admittance_outside_the_waveform_raises(start, stop):
    time, voltage, current = driven_load()
    with pytest.raises(ValueError):
        tuning.cycle_admittance(time, voltage, {"load": current}, FREQUENCY, start, stop)


def test_admittance_without_drive_or_currents_raises():
    time, voltage, current = driven_load()
    with pytest.raises(ValueError):
        tuning.cycle_admittance(time, np.ones_like(time), {"load": current}, FREQUENCY, 1e-9, 3e-9)
    with pytest.raises(ValueError):
        tuning.cycle_admittance(time, voltage, {}, FREQUENCY, 1e-9, 3e-9)
    with pytest.raises(ValueError):
        tuning.cycle_admittance(time, voltage, {"load": current[:-1]}, FREQUENCY, 1e-9, 3e-9)


# Late share of a step

def step_traces(late=0.01, tau=None, step=50e-18, base=2e-12):
    starts = np.arange(0.0, 20e-9, 0.25e-9)
    initial = np.full(starts.size, base)
    final = initial + step
    switched = np.where(starts < 3e-9, initial, final - late * step)
    if tau is not None:
        switched = np.where(starts < 3e-9, initial, final - step * np.exp(-(starts - 3e-9) / tau))
    return starts, switched, final, initial


@pytest.mark.parametrize("late", [0.005, 0.01, 0.02, -0.01])
def test_late_share_of_a_held_offset(late):
    print(f"a step that keeps {late:.1%} for later")
    starts, switched, final, initial = step_traces(late)
    assert tuning.late_share(starts, switched, final, initial, 3e-9) == pytest.approx(late, rel=1e-9)


def test_late_share_of_an_exponential():
    print("an exponential step with a 2 ns time constant, read 8 to 10 ns after")
    starts, switched, final, initial = step_traces(tau=2e-9)
    expected = np.mean(np.exp(-np.arange(8e-9, 10e-9 - 1e-12, 0.25e-9) / 2e-9))
    assert tuning.late_share(starts, switched, final, initial, 3e-9) == pytest.approx(expected, rel=1e-6)


def test_late_share_does_not_depend_on_the_direction_of_the_step():
    starts, switched, final, initial = step_traces(0.01, step=-50e-18)
    assert tuning.late_share(starts, switched, final, initial, 3e-9) == pytest.approx(0.01, rel=1e-9)


def test_late_share_rejects_a_missing_step_or_window():
    starts, switched, final, initial = step_traces()
    with pytest.raises(ValueError):
        tuning.late_share(starts, switched, initial, initial, 3e-9)
    with pytest.raises(ValueError):
        tuning.late_share(starts, switched, final, initial, 15e-9)
    with pytest.raises(ValueError):
        tuning.late_share(starts, switched[:-1], final, initial, 3e-9)
    garbled = switched.copy()
    garbled[5] = np.nan
    with pytest.raises(ValueError):
        tuning.late_share(starts, garbled, final, initial, 3e-9)


# Frequency settling

def settling_oscillator(tau, first=4.00e9, second=3.98e9, change=2e-9, stop=80e-9):
    time = np.arange(0.0, stop, STEP)
    since = np.clip(time - change, 0.0, None)
    instant = np.where(time < change, first, second + (first - second) * np.exp(-since / tau))
    phase = 2 * np.pi * np.concatenate([[0.0], np.cumsum(0.5 * (instant[1:] + instant[:-1]) * STEP)])
    return time, np.sin(phase)


@pytest.mark.parametrize("tau", [5e-9, 10e-9])
def test_settling_time_of_an_exponential(tau):
    print(f"20 MHz step settling with tau {tau * 1e9:g} ns to within 1 MHz")
    time, value = settling_oscillator(tau)
    centres, frequencies = tuning.frequency_trace(time, value)
    found = tuning.settling_time(centres, frequencies, 2e-9, 3.98e9, 1e6)
    expected = tau * np.log(20.0)
    assert expected - 0.5e-9 < found < expected + 1.5e-9


def test_frequency_trace_follows_a_steady_tone():
    time, value = settling_oscillator(1e-12, stop=10e-9)
    centres, frequencies = tuning.frequency_trace(time, value, start=3e-9)
    assert centres[0] == pytest.approx(3.5e-9)
    assert np.allclose(frequencies, 3.98e9, rtol=1e-5)


def test_settling_time_against_a_drifting_twin():
    print("a drift of 2 MHz over the run, common to both runs, cancels against the twin")
    time, value = settling_oscillator(10e-9)
    _, twin = settling_oscillator(1e-15, first=3.98e9, second=3.98e9)
    centres, moved = tuning.frequency_trace(time, value)
    _, held = tuning.frequency_trace(time, twin)
    drift = 2e6 * centres / time[-1]
    found = tuning.settling_time(centres, moved + drift, 2e-9, held + drift, 1e6)
    assert 10e-9 * np.log(20.0) - 0.5e-9 < found < 10e-9 * np.log(20.0) + 1.5e-9
    with pytest.raises(ValueError):
        tuning.settling_time(centres, moved + drift, 2e-9, 3.98e9, 1e6)


def test_settling_time_rejects_a_trace_that_ends_outside():
    time, value = settling_oscillator(40e-9)
    centres, frequencies = tuning.frequency_trace(time, value)
    with pytest.raises(ValueError):
        tuning.settling_time(centres, frequencies, 2e-9, 3.98e9, 1e6)


def test_settling_time_rejects_garbled_input():
    centres = np.arange(10) * 1e-9
    with pytest.raises(ValueError):
        tuning.settling_time(centres, np.full(9, 4e9), 0.0, 4e9, 1e6)
    with pytest.raises(ValueError):
        tuning.settling_time(centres, np.full(10, np.nan), 0.0, 4e9, 1e6)
    with pytest.raises(ValueError):
        tuning.settling_time(centres, np.full(10, 4e9), 20e-9, 4e9, 1e6)


@pytest.mark.parametrize("first, second", [(4.00e9, 3.98e9), (3.98e9, 4.00e9)])
def test_own_settling_of_an_exponential_either_way(first, second):
    print(f"{first / 1e9:g} -> {second / 1e9:g} GHz with tau 5 ns, against the run's own end")
    time, value = settling_oscillator(5e-9, first=first, second=second, stop=42e-9)
    found, before, after = tuning.own_settling(time, value, 2e-9, 0.4e-9, 0.05)
    assert before == pytest.approx(first, rel=1e-6)
    assert after == pytest.approx(second, rel=1e-5)
    expected = 5e-9 * np.log(20.0)
    assert expected - 0.5e-9 < found < expected + 1.5e-9


def test_own_settling_tolerance_follows_the_step():
    print("the tolerance is 5 % of the run's own step, so a slower tau reads longer")
    time, value = settling_oscillator(8e-9, stop=60e-9)
    found, _, _ = tuning.own_settling(time, value, 2e-9, 0.4e-9, 0.05)
    assert 8e-9 * np.log(20.0) - 0.5e-9 < found < 8e-9 * np.log(20.0) + 1.5e-9
    looser, _, _ = tuning.own_settling(time, value, 2e-9, 0.4e-9, 0.10)
    assert looser < found - 3e-9


def test_own_settling_rejects_an_unsettled_end():
    print("a tau of 15 ns is not settled 40 ns after the change")
    time, value = settling_oscillator(15e-9, stop=42e-9)
    with pytest.raises(ValueError, match="not settled at its end"):
        tuning.own_settling(time, value, 2e-9, 0.4e-9, 0.05)


def test_own_settling_rejects_no_step_or_a_short_run():
    time, value = settling_oscillator(5e-9, first=4e9, second=4e9, stop=42e-9)
    with pytest.raises(ValueError, match="does not move"):
        tuning.own_settling(time, value, 2e-9, 0.4e-9, 0.05)
    time, value = settling_oscillator(5e-9, stop=10e-9)
    with pytest.raises(ValueError, match="do not fit"):
        tuning.own_settling(time, value, 2e-9, 0.4e-9, 0.05)


def test_chosen_carries_give_their_own_steps():
    print("steps at the chosen carries only, in their order, a wrong-way one named")
    curve = {0: 4.4e9, 1: 4.4e9 - 73e3, 7: 4.399e9, 8: 4.399e9 - 84e3}
    steps = tuning.fine_steps(curve, pairs=[(7, 8), (0, 1)])
    assert steps == pytest.approx([84e3, 73e3])
    curve[8] = 4.399e9 + 1e3
    with pytest.raises(tuning.WrongWayStep, match="7 -> 8"):
        tuning.fine_steps(curve, pairs=[(0, 1), (7, 8)])
    with pytest.raises(ValueError, match="255 and 256"):
        tuning.fine_steps(curve, pairs=[(255, 256)])
    with pytest.raises(ValueError, match="no carries"):
        tuning.fine_steps(curve, pairs=[])


# Swing

@pytest.mark.parametrize("order", [("ip", "qn"), ("qn", "ip")])
def test_least_swing_picks_the_smallest_in_either_order(order):
    time = np.linspace(0, 1e-9, 500)
    waves = {"ip": 0.25 * np.sin(2 * np.pi * 2e9 * time), "qn": 0.15 * np.sin(2 * np.pi * 2e9 * time) + 2.0}
    swing, name = tuning.least_swing({key: waves[key] for key in order})
    assert name == "qn"
    assert swing == pytest.approx(0.30, rel=1e-3)


def test_least_swing_rejects_missing_or_garbled_waves():
    with pytest.raises(ValueError):
        tuning.least_swing({})
    with pytest.raises(ValueError):
        tuning.least_swing({"ip": np.array([1.0, np.nan])})
    with pytest.raises(ValueError):
        tuning.least_swing({"ip": np.array([])})
