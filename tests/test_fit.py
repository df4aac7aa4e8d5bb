"""Block measurement tests"""

import numpy as np
import pytest

from aegquadclock import fit


def sine(frequency, stop=4e-9, step=1e-12, phase=0.3):
    time = np.arange(0, stop, step)
    return time, np.sin(2 * np.pi * frequency * time + phase)


# Oscillator frequency in a window

def test_window_frequency_reads_a_known_tone():
    time, value = sine(4.0e9)
    assert fit.window_frequency(time, value, 1e-9, 3.5e-9) == pytest.approx(4.0e9, rel=1e-6)


def test_window_frequency_sees_only_its_window():
    time, value = sine(4.0e9, stop=6e-9)
    later = time > 2e-9
    value[later] = np.sin(2 * np.pi * 2.0e9 * time[later])
    assert fit.window_frequency(time, value, 2.1e-9, 5.9e-9) == pytest.approx(2.0e9, rel=1e-4)
    assert fit.window_frequency(time, value, 0.1e-9, 1.9e-9) == pytest.approx(4.0e9, rel=1e-4)


def test_window_frequency_refuses_a_window_outside_the_record():
    time, value = sine(4.0e9)
    with pytest.raises(ValueError):
        fit.window_frequency(time, value, 3e-9, 6e-9)


def test_window_frequency_refuses_a_flat_waveform():
    time = np.arange(0, 4e-9, 1e-12)
    with pytest.raises(ValueError):
        fit.window_frequency(time, np.ones_like(time), 1e-9, 3e-9)


# Bands and fine curve

def test_bands_must_fall_with_the_code():
    bands = np.linspace(4.3e9, 3.7e9, 32)
    assert fit.band_frequencies(bands)[0] == 4.3e9
    swapped = bands.copy()
    swapped[[10, 11]] = swapped[[11, 10]]
    with pytest.raises(ValueError, match="band 11"):
        fit.band_frequencies(swapped)
    with pytest.raises(ValueError):
        fit.band_frequencies(bands[:31])
    with pytest.raises(ValueError):
        fit.band_frequencies(np.where(np.arange(32) == 5, np.nan, bands))


def test_fine_curve_is_relative_to_code_1024_and_linear_between_codes():
    codes = [0, 1024, 2047]
    frequencies = [4.1e9, 4.0e9, 3.9e9]
    curve = fit.fine_curve(codes, frequencies)
    assert curve.size == 2048
    assert curve[1024] == 1.0
    assert curve[0] == pytest.approx(4.1 / 4.0)
    assert curve[512] == pytest.approx(4.05 / 4.0)


def test_fine_curve_refuses_a_rise_missing_ends_or_reference():
    with pytest.raises(ValueError, match="1024"):
        fit.fine_curve([0, 1023, 2047], [4.1e9, 4.0e9, 3.9e9])
    with pytest.raises(ValueError, match="span"):
        fit.fine_curve([10, 1024, 2047], [4.1e9, 4.0e9, 3.9e9])
    with pytest.raises(ValueError, match="1024"):
        fit.fine_curve([0, 1023, 1024, 2047], [4.1e9, 4.0e9, 4.01e9, 3.9e9])
    with pytest.raises(ValueError):
        fit.fine_curve([0, 1024, 2047], [4.1e9, 4.0e9])


def test_fine_gain_follows_the_slope():
    curve = 1 - 5e-6 * (np.arange(2048) - 1024)
    assert fit.fine_gain(curve) == pytest.approx(5e-6, rel=1e-9)
    double = 1 - 10e-6 * (np.arange(2048) - 1024)
    assert fit.fine_gain(double) == pytest.approx(2 * fit.fine_gain(curve), rel=1e-9)
    with pytest.raises(ValueError):
        fit.fine_gain(1 + 5e-6 * (np.arange(2048) - 1024))


def test_fine_gain_sees_a_half_weight_top_bit():
    codes = np.arange(2048)
    capacitance = (codes & 1023) + 512 * (codes >> 10)
    curve = 1 - 5e-6 * capacitance
    assert fit.fine_gain(curve) == pytest.approx(2.5e-6, rel=3e-3)


# Tail and settling

def test_tail_fraction_of_a_known_step():
    assert fit.tail_fraction(4.000e9, 3.9996e9, 3.9995e9) == pytest.approx(0.2)
    assert fit.tail_fraction(3.9995e9, 3.9999e9, 4.000e9) == pytest.approx(0.2)
    assert fit.tail_fraction(4.000e9, 3.9994e9, 3.9995e9) == pytest.approx(-0.2)
    with pytest.raises(ValueError):
        fit.tail_fraction(4e9, 4e9, 4e9)
    with pytest.raises(ValueError):
        fit.tail_fraction(4e9, np.nan, 3.9e9)


def test_settling_tau_of_an_exponential():
    time = np.linspace(0, 4e-6, 40001)
    start = 20e-9
    value = np.where(time < start, 2.5, 0.03 + 2.47 * np.exp(-(time - start) / 180e-9))
    assert fit.settling_tau(time, value, start) == pytest.approx(180e-9, rel=2e-3)
    rising = 2.5 - value
    assert fit.settling_tau(time, rising, start) == pytest.approx(180e-9, rel=2e-3)
    slow = np.where(time < start, 2.5, 0.03 + 2.47 * np.exp(-(time - start) / 360e-9))
    assert fit.settling_tau(time, slow, start) == pytest.approx(360e-9, rel=2e-3)


def test_settling_tau_refuses_a_record_that_ends_early_or_a_flat_one():
    time = np.linspace(0, 400e-9, 4001)
    value = np.exp(-time / 180e-9)
    with pytest.raises(ValueError, match="time constants"):
        fit.settling_tau(time, value, 0.0, level=0.0)
    with pytest.raises(ValueError):
        fit.settling_tau(time, np.ones_like(time), 0.0)



def test_recovery_tau_of_a_kicked_node():
    time = np.linspace(0, 4e-6, 40001)
    start = 20e-9
    value = np.where(time < start, 0.78, 0.78 - 0.04 * np.exp(-(time - start) / 250e-9))
    assert fit.recovery_tau(time, value, start) == pytest.approx(250e-9, rel=2e-3)
    upward = 1.56 - value
    assert fit.recovery_tau(time, upward, start) == pytest.approx(250e-9, rel=2e-3)
    slower = np.where(time < start, 0.78, 0.78 - 0.04 * np.exp(-(time - start) / 500e-9))
    assert fit.recovery_tau(time, slower, start) == pytest.approx(500e-9, rel=2e-3)
    with pytest.raises(ValueError):
        fit.recovery_tau(time, np.full(time.size, 0.78), start)
    with pytest.raises(ValueError, match="time constants"):
        fit.recovery_tau(time[time < 1e-6], value[time < 1e-6], start, level=0.78)

# Detector

def test_flip_point_between_early_and_late():
    leads = np.array([-20e-12, -10e-12, 40e-12, 50e-12, 60e-12])
    middle, gap = fit.flip_point(leads, [1, 1, 1, 0, 0])
    assert middle == pytest.approx(45e-12, rel=1e-9, abs=0)
    assert gap == pytest.approx(10e-12, rel=1e-9, abs=0)
    middle, _ = fit.flip_point(leads[::-1], [0, 0, 1, 1, 1])
    assert middle == pytest.approx(45e-12, rel=1e-9, abs=0)


def test_flip_point_refuses_a_reversed_or_ragged_detector():
    leads = np.linspace(-10e-12, 10e-12, 5)
    with pytest.raises(ValueError):
        fit.flip_point(leads, [0, 0, 0, 1, 1])
    with pytest.raises(ValueError):
        fit.flip_point(leads, [1, 0, 1, 0, 0])
    with pytest.raises(ValueError):
        fit.flip_point(leads, [1, 1, 1, 1, 1])
    with pytest.raises(ValueError):
        fit.flip_point(leads, [1, 1, 0])


def test_regeneration_of_a_known_latch():
    inputs = np.array([1e-12, -1e-12, 1e-13, -1e-13, 1e-14, -1e-14])
    times = 100e-12 - 20e-12 * np.log(np.abs(inputs))
    tau, intercept = fit.regeneration(inputs, times)
    assert tau == pytest.approx(20e-12, rel=1e-9, abs=0)
    assert intercept == pytest.approx(100e-12, rel=1e-9, abs=0)
    tau_double, _ = fit.regeneration(inputs, 100e-12 - 40e-12 * np.log(np.abs(inputs)))
    assert tau_double == pytest.approx(2 * tau, rel=1e-9, abs=0)


def test_regeneration_refuses_a_latch_that_speeds_up_or_a_narrow_sweep():
    inputs = np.array([1e-12, 1e-13, 1e-14])
    with pytest.raises(ValueError):
        fit.regeneration(inputs, 100e-12 + 20e-12 * np.log(inputs))
    with pytest.raises(ValueError, match="decade"):
        fit.regeneration([1e-12, 2e-12, 3e-12], [1e-10, 2e-10, 3e-10])
    with pytest.raises(ValueError):
        fit.regeneration([0.0, 1e-13, 1e-12], [1e-10, 2e-10, 3e-10])



def test_flip_and_regeneration_finds_the_flip_between_the_decisions():
    flip = 39.83e-12
    offsets = np.array([1e-12, 3e-13, 1e-13, 3e-14, 1e-14])
    leads = np.concatenate([flip + offsets, flip - offsets]) + 7e-15
    decisions = (leads < flip).astype(int)
    times = 100e-12 - 55e-12 * np.log(np.abs(leads - flip))
    found, tau, intercept = fit.flip_and_regeneration(leads, decisions, times)
    assert found == pytest.approx(flip, abs=0.2e-15)
    assert tau == pytest.approx(55e-12, rel=1e-3, abs=0)
    _, tau_double, _ = fit.flip_and_regeneration(leads, decisions, 100e-12 - 110e-12 * np.log(np.abs(leads - flip)))
    assert tau_double == pytest.approx(2 * tau, rel=1e-3, abs=0)


def test_flip_and_regeneration_refuses_a_reversed_detector():
    leads = np.array([-2e-12, -1e-12, 1e-12, 2e-12])
    times = 100e-12 - 20e-12 * np.log(np.abs(leads))
    with pytest.raises(ValueError):
        fit.flip_and_regeneration(leads, [0, 0, 1, 1], times)
    with pytest.raises(ValueError):
        fit.flip_and_regeneration(leads, [1, 0, 1, 0], times)

def test_metastable_window_from_the_latch_law():
    tau, intercept = 20e-12, 100e-12
    window = fit.metastable_window(tau, intercept, 500e-12)
    half = window / 2
    assert intercept - tau * np.log(half) == pytest.approx(500e-12)
    assert fit.metastable_window(tau, intercept, 520e-12) == pytest.approx(window / np.e)


# Dividers

def test_stage_delay_of_a_divide_by_two():
    inputs = np.arange(0, 40) * 250e-12
    outputs = inputs[::2] + 37e-12
    assert fit.stage_delay(inputs, outputs) == pytest.approx(37e-12)
    later = inputs[1::2] + 37e-12
    assert fit.stage_delay(inputs, later) == pytest.approx(37e-12)


def test_chain_delay_adds_the_stages_and_refuses_an_unsteady_one():
    tank = np.arange(0, 200) * 250e-12
    quadrature = tank[::2] + 30e-12
    divided = quadrature[::2] + 60e-12
    assert fit.chain_delay([(tank, quadrature), (quadrature, divided)]) == pytest.approx(90e-12)
    ragged = divided.copy()
    ragged[3] += 300e-12
    with pytest.raises(ValueError):
        fit.chain_delay([(quadrature, ragged)])
    with pytest.raises(ValueError):
        fit.chain_delay([])



# Start state

def test_whole_cycles_takes_the_last_cycles_after_start():
    print("the last 3 whole cycles of 10 after 1 ns")
    crossings = np.arange(10) * 250e-12
    assert fit.whole_cycles(crossings, 1e-9, 3) == pytest.approx((1.5e-9, 2.25e-9))
    with pytest.raises(ValueError):
        fit.whole_cycles(crossings, 2e-9, 3)
    with pytest.raises(ValueError):
        fit.whole_cycles([np.nan, 1e-9], 0, 1)


def test_cycle_average_of_a_sine_on_an_offset():
    print("a 0.3 V sine on 0.9 V averages to 0.9 V over whole cycles, to 0.9 + 0.6/pi over a positive half")
    time = np.linspace(0, 1e-9, 4001)
    value = 0.9 + 0.3 * np.sin(2 * np.pi * 4e9 * time)
    assert fit.cycle_average(time, value, 0.25e-9, 0.75e-9) == pytest.approx(0.9, abs=1e-6)
    assert fit.cycle_average(time, value, 0.25e-9, 0.375e-9) == pytest.approx(0.9 + 0.6 / np.pi, abs=1e-5)
    with pytest.raises(ValueError):
        fit.cycle_average(time, value, 0.5e-9, 1.5e-9)
    with pytest.raises(ValueError):
        fit.cycle_average(time, value[:-1], 0.25e-9, 0.75e-9)
