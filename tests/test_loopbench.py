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


def test_local_table_carries_the_measured_steps():
    table = model.fine_table(13)
    slope = table[1000] - table[1001]
    # steps of 0.8, 1.0 and 1.5 mean slopes from code 999, measured 2 kHz off the curve
    measured = table[999] + 2e3 - slope * np.array([0.0, 0.8, 1.8, 3.3])
    local = loopbench.local_table(table, [999, 1000, 1001, 1002], measured, 1000)
    assert np.isclose(local[1000], table[1000], rtol=0, atol=1e-3)
    assert np.allclose(np.diff(local[999:1003]) / -slope, [0.8, 1.0, 1.5], atol=1e-6)
    assert np.array_equal(local[:999], table[:999]) and np.array_equal(local[1003:], table[1003:])
    # the anchor moves the whole measured stretch, and a step of twice the slope shows as twice
    other = loopbench.local_table(table, [999, 1000, 1001, 1002], measured, 1001)
    assert np.isclose(other[1001], table[1001], rtol=0, atol=1e-3) and np.isclose(other[1000] - other[1001], 1.0 * slope)
    doubled = loopbench.local_table(table, [1000, 1001], [table[1000], table[1000] - 2 * slope], 1000)
    assert np.isclose((doubled[1000] - doubled[1001]) / slope, 2.0)


def test_local_table_rejects_bad_measurements():
    table = model.fine_table(13)
    falling = [table[999], table[1000], table[1001]]
    with pytest.raises(ValueError):
        loopbench.local_table(table, [999, 1000, 1001], falling[::-1], 1000)
    with pytest.raises(ValueError):
        loopbench.local_table(table, [999, 1001, 1002], falling, 1001)
    with pytest.raises(ValueError):
        loopbench.local_table(table, [999, 1000, 1001], [falling[0], float("nan"), falling[2]], 1000)
    with pytest.raises(ValueError):
        loopbench.local_table(table, [999, 1000, 1001], falling, 1005)
    with pytest.raises(ValueError):
        loopbench.local_table(table, [999, 1000], falling, 1000)
    with pytest.raises(ValueError):
        loopbench.local_table(table[:100], [99, 100, 101], falling, 100)


# Transistor pair

def test_levels_at_holds_each_level():
    times = np.array([0.0, 1e-9, 3e-9])
    levels = np.array([0, 1, 0])
    assert list(loopbench.levels_at(times, levels, [0.5e-9, 1e-9, 2.9e-9, 5e-9])) == [0, 1, 1, 0]
    with pytest.raises(ValueError):
        loopbench.levels_at(times, levels, [-1e-9])


def code_lines(words, width, high=1.2, step=1e-9):
    # Lines of a binary word held for a step each, most significant first
    time = np.arange(len(words) * 100) * step / 100
    held = np.repeat(words, 100)
    return time, [high * ((held >> bit) & 1).astype(float) for bit in range(width - 1, -1, -1)]


def test_code_words_read_back_in_order():
    words = [0b1011000110100101, 0b0000000000000001, 0b1000000000000000, 40000]
    time, lines = code_lines(words, 16)
    read = loopbench.code_words(time, lines, np.arange(4) * 1e-9 + 0.5e-9, 1.2)
    assert list(read) == words
    # reversed lines must read another word
    assert list(loopbench.code_words(time, lines[::-1], [0.5e-9], 1.2)) != [words[0]]


def test_code_words_reject_a_line_between_levels():
    time, lines = code_lines([5, 6], 3)
    lines[1] = lines[1] * 0.5
    with pytest.raises(ValueError, match="between"):
        loopbench.code_words(time, lines, [0.5e-9, 1.5e-9], 1.2)


def test_code_words_reject_missing_or_garbled_lines():
    time, lines = code_lines([5, 6], 3)
    with pytest.raises(ValueError):
        loopbench.code_words(time, [], [0.5e-9], 1.2)
    with pytest.raises(ValueError):
        loopbench.code_words(time, [lines[0][:-5]], [0.5e-9], 1.2)
    lines[2][30] = np.nan
    with pytest.raises(ValueError):
        loopbench.code_words(time, lines, [0.5e-9], 1.2)
    with pytest.raises(ValueError):
        loopbench.code_words(time, lines[:2], [3e-9], 1.2)


def test_first_difference():
    assert loopbench.first_difference([1, 2, 3, 4], [1, 2, 5, 4]) == 2
    assert loopbench.first_difference([1, 2, 3], [1, 2, 3]) == 3
    with pytest.raises(ValueError):
        loopbench.first_difference([1, 2, 3], [1, 2])


TANK_PERIOD = 250e-12


def test_cycle_counts_of_32():
    tank = np.arange(32 * 10) * TANK_PERIOD + 3e-12
    fb = np.arange(10) * 32 * TANK_PERIOD
    assert list(loopbench.cycle_counts(tank, fb)) == [32] * 9
    short = np.delete(tank, 100)
    assert sorted(set(loopbench.cycle_counts(short, fb).tolist())) == [31, 32]
    with pytest.raises(ValueError):
        loopbench.cycle_counts(tank, fb[:1])


@pytest.mark.parametrize("shift", [0.4e-12, -0.25e-12])
def test_tank_response_is_half_the_difference(shift):
    minus = np.arange(400) * TANK_PERIOD
    plus = minus + 2 * shift * (minus > 20e-9)
    grid = np.arange(1, 12) * 8e-9 + 3e-12
    response = loopbench.tank_response(plus, minus, grid)
    expected = np.where(grid > 20e-9, shift, 0.0)
    assert np.allclose(response, expected, atol=1e-18)
    assert np.allclose(loopbench.tank_response(minus, plus, grid), -expected, atol=1e-18)


def test_tank_response_fails_when_runs_lose_count():
    minus = np.arange(400) * TANK_PERIOD
    grid = np.arange(1, 12) * 8e-9
    with pytest.raises(ValueError, match="pair"):
        loopbench.tank_response(minus + TANK_PERIOD * (minus > 20e-9), minus, grid)
    with pytest.raises(ValueError):
        loopbench.tank_response(minus[:100], minus, grid)
    with pytest.raises(ValueError):
        loopbench.tank_response(minus, minus, grid + 1e-6)


def test_sign_test_passes_a_right_response_only():
    right = np.array([0.0, 2e-15, -3e-15, 30e-15, 90e-15, 160e-15, 240e-15])
    assert loopbench.sign_right(right, 3)
    assert not loopbench.sign_right(-right, 3)
    # a stuck code leaves only noise
    assert not loopbench.sign_right(np.array([0, 2e-15, -3e-15, 4e-15, -5e-15, 6e-15, 8e-15]), 3)
    # a difference before the codes part raises the bar
    assert not loopbench.sign_right(np.array([0, 0, 100e-15, 150e-15, 200e-15, 250e-15, 280e-15]), 3)
    with pytest.raises(ValueError):
        loopbench.sign_right(right, 0)
    with pytest.raises(ValueError):
        loopbench.sign_right(np.array([0, 0, np.nan, 1e-12]), 2)


def model_setup():
    table = model.fine_table(13)
    integral = model.lock_integral(table, 4e9)
    kp, ki = model.gains(model.fine_gain(table, integral))
    return table, integral, kp, ki


def test_model_response_follows_the_step():
    table, integral, kp, ki = model_setup()
    settings = model.LoopSettings(kp=kp, ki=ki)
    response = loopbench.model_response(settings, table, 16, integral, 0.5e-12, 4)
    print(response * 1e12)
    assert np.all(np.abs(response[:7]) < 1e-15)
    assert np.all(np.diff(response[7:]) > 0)
    # about Kp x Kf x 8 ns a cycle once the decisions settle, so 0.1 to 0.5 ps after 12 cycles
    assert 0.1e-12 < response[-1] < 0.5e-12
    doubled = loopbench.model_response(model.LoopSettings(kp=2 * kp, ki=ki), table, 16, integral, 0.5e-12, 4)
    assert doubled[-1] / response[-1] == pytest.approx(2, rel=0.15)
    with pytest.raises(ValueError):
        loopbench.model_response(settings, table, 16, integral, 0.5e-12, 16)


def test_codes_part_toward_a_slower_tank():
    minus = np.array([1027, 1028, 1027, 1028, 1027, 1027, 1026, 1026])
    plus = np.array([1027, 1028, 1027, 1028, 1028, 1029, 1028, 1029])
    assert loopbench.codes_toward_step(plus, minus)
    assert not loopbench.codes_toward_step(minus, plus)
    # codes that never part are stuck and fail
    assert not loopbench.codes_toward_step(minus, minus.copy())
    with pytest.raises(ValueError):
        loopbench.codes_toward_step(plus[:-1], minus)


def tank_bands(band):
    # LC tank whose capacitance grows by one step a band
    return 1 / (2 * np.pi * np.sqrt(1e-9 * (1.2e-12 + 0.01e-12 * band)))


def bisected_band(frequency, target):
    low, high = 0, 31
    while high - low > 1:
        middle = (low + high) // 2
        if frequency(middle) >= target:
            low = middle
        else:
            high = middle
    return low if abs(frequency(low) - target) <= abs(frequency(high) - target) else high


@pytest.mark.parametrize("target", [4.5e9, 4.45e9, 4.4e9, 4.3e9, 4.25e9, 4.2e9, 4.151e9])
def test_find_band_agrees_with_bisection_in_few_rounds(target):
    rounds = []

    def measure(bands):
        rounds.append(list(bands))
        assert len(bands) <= 2
        return {band: tank_bands(band) for band in bands}

    assert loopbench.find_band(measure, target) == bisected_band(tank_bands, target)
    assert len(rounds) <= 3


def test_find_band_converges_on_a_bent_curve():
    def frequency(band):
        return 4.4e9 - 2e6 * band ** 2

    for target in (4.39e9, 4.0e9, 3.0e9):
        band = loopbench.find_band(lambda bands: {b: frequency(b) for b in bands}, target)
        assert band == bisected_band(frequency, target)
        assert abs(frequency(band) - target) <= min(abs(frequency(b) - target) for b in range(32))


def test_find_band_refuses_a_target_outside_the_bands():
    with pytest.raises(ValueError):
        loopbench.find_band(lambda bands: {b: tank_bands(b) for b in bands}, 5e9)
    with pytest.raises(ValueError):
        loopbench.find_band(lambda bands: {b: tank_bands(b) for b in bands}, 4e9)
