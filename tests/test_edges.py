"""Edge measurement tests"""

from pathlib import Path

import numpy as np
import pytest

from aegquadclock import edges

CASES = Path(__file__).parent / "cases"
PERIOD = 500e-12


def square(period, duty, delay=0.0, cycles=20, edge=30e-12, step=1e-12, low=0.9, high=1.5):
    """Trapezoid clock whose mid-swing crossings give the stated duty cycle."""
    time = np.arange(0.0, cycles * period, step)
    phase = np.mod(time - delay, period)
    high_time = duty * period
    rise = np.clip((phase + edge / 2) / edge, 0, 1)
    fall = np.clip((phase - high_time + edge / 2) / edge, 0, 1)
    shape = np.where(phase < period - edge / 2, rise - fall, np.clip((phase - period + edge / 2) / edge, 0, 1))
    return time, low + (high - low) * shape


def iq_record():
    return edges.read_wrdata(CASES / "iq_skew.txt")


def rising(record, positive, negative):
    return edges.crossings(record.time, record.values[positive], negative=record.values[negative])


# ngspice file

def test_file_layout():
    record = iq_record()
    assert record.values.shape[0] == 6
    assert record.time[0] == 0.0 and record.time[-1] == pytest.approx(3e-9)


def test_duty_48_percent_differential():
    record = iq_record()
    duty, per_cycle = edges.duty_cycle(record.time, record.values[0], record.values[1])
    print(f"duty of I {100 * duty:.3f}%")
    assert duty == pytest.approx(0.48, abs=2e-4)
    assert np.all(np.abs(per_cycle - 0.48) < 5e-4)

    # Swapped legs must read the complement
    swapped, _ = edges.duty_cycle(record.time, record.values[1], record.values[0])
    assert swapped == pytest.approx(0.52, abs=2e-4)


def test_duty_48_percent_single_ended():
    time, value = square(PERIOD, 0.48)
    duty, _ = edges.duty_cycle(time, value, threshold=1.2)
    assert duty == pytest.approx(0.48, abs=2e-4)


def test_period_not_halved_or_doubled():
    record = iq_record()
    mean, per_cycle = edges.period(record.time, record.values[0], record.values[1])
    print(f"period of I {mean * 1e12:.3f} ps")
    assert mean == pytest.approx(PERIOD, rel=1e-4)
    assert np.allclose(per_cycle, PERIOD, rtol=1e-4)

    # Both directions alternate high and low times, never a full period
    both = edges.crossings(record.time, record.values[0], negative=record.values[1], direction="both")
    spacing = np.diff(both)
    assert np.allclose(spacing[0::2], 0.48 * PERIOD, rtol=1e-3)
    assert np.allclose(spacing[1::2], 0.52 * PERIOD, rtol=1e-3)


def test_skew_plus_and_minus_3ps():
    record = iq_record()
    clock_i = rising(record, 0, 1)
    late = rising(record, 2, 3)
    early = rising(record, 4, 5)

    seconds, degrees, _ = edges.phase(clock_i, late)
    print(f"Q late by {seconds * 1e12:.3f} ps, {degrees:.3f} deg")
    assert seconds == pytest.approx(128e-12, abs=0.05e-12)
    assert degrees == pytest.approx(92.16, abs=0.02)

    seconds, degrees, _ = edges.phase(clock_i, early)
    print(f"Q early by 3 ps: {seconds * 1e12:.3f} ps, {degrees:.3f} deg")
    assert seconds == pytest.approx(122e-12, abs=0.05e-12)
    assert degrees == pytest.approx(87.84, abs=0.02)

    # Reversed order gives a lead
    seconds, degrees, _ = edges.phase(late, clock_i)
    assert seconds == pytest.approx(-128e-12, abs=0.05e-12)


def test_phase_sign_small_skew():
    reference = np.arange(50) * PERIOD
    _, degrees, delay = edges.phase(reference, reference + 3e-12)
    assert degrees == pytest.approx(360 * 3 / 500, rel=1e-9)
    assert np.allclose(delay, 3e-12)
    _, degrees, _ = edges.phase(reference, reference - 3e-12)
    assert degrees == pytest.approx(-360 * 3 / 500, rel=1e-9)


# Worst pick

def test_worst_pick_both_orders():
    reference = np.arange(50) * PERIOD
    errors = []
    for skew in (1e-12, -3e-12):
        _, degrees, _ = edges.phase(reference, reference + PERIOD / 4 + skew)
        errors.append(degrees - 90.0)
    assert edges.worst(errors) == (1, pytest.approx(-2.16, abs=1e-6))
    assert edges.worst(errors[::-1]) == (0, pytest.approx(-2.16, abs=1e-6))
    assert edges.worst([48.8, 51.5], nominal=50.0) == (1, 51.5)
    assert edges.worst([51.5, 48.8], nominal=50.0) == (0, 51.5)


# Hysteresis and interpolation

def test_crossing_interpolated():
    time = np.array([0.0, 1e-12, 2e-12, 3e-12])
    value = np.array([0.0, 0.2, 1.0, 1.0])
    assert edges.crossings(time, value, 0.6) == pytest.approx([1.5e-12], abs=1e-18)
    assert edges.crossings(time, value, 0.6, "falling").size == 0


def test_hysteresis_rejects_glitch():
    time, value = square(PERIOD, 0.5, delay=10e-12, cycles=10)
    glitch = np.abs(np.mod(time, PERIOD) - 0.75 * PERIOD) < 5e-12
    value = np.where(glitch, 1.25, value)
    assert edges.crossings(time, value, 1.2).size == 20
    plain = edges.crossings(time, value, 1.2, hysteresis=0.2)
    assert plain.size == 10
    assert np.allclose(np.diff(plain), PERIOD, rtol=1e-6)


def test_hysteresis_keeps_threshold_time():
    time = np.linspace(0, 100e-12, 101)
    value = np.clip((time - 40e-12) / 20e-12, 0, 1)
    crossing = edges.crossings(time, value, 0.5, hysteresis=0.4)
    assert crossing == pytest.approx([50e-12], abs=1e-18)


# Time-interval error

def test_tie_known_answer():
    count = np.arange(400)
    period = 250e-12 * (1 + 40e-6)
    wander = 2e-12 * np.sin(2 * np.pi * count / 37)
    result = edges.time_interval_error(5e-12 + count * period + wander)
    print(f"TIE {result.peak_to_peak * 1e12:.3f} ps pp, {result.rms * 1e12:.3f} ps rms")
    assert result.period == pytest.approx(period, rel=1e-6)
    assert result.peak_to_peak == pytest.approx(4e-12, rel=0.01)
    assert result.rms == pytest.approx(2e-12 / np.sqrt(2), rel=0.01)


def test_tie_missing_edge():
    train = np.delete(np.arange(100) * 250e-12, 40)
    with pytest.raises(ValueError):
        edges.time_interval_error(train)


# Bad input

@pytest.mark.parametrize("time, value", [
    (None, [0.0, 1.0]),
    ([], []),
    ([0.0], [1.0]),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0]),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 1.0]),
])
def test_bad_waveform(time, value):
    with pytest.raises(ValueError):
        edges.crossings(time, value)


def test_too_few_edges():
    with pytest.raises(ValueError):
        edges.periods([1e-9])
    with pytest.raises(ValueError):
        edges.mean_period([])
    with pytest.raises(ValueError):
        edges.time_interval_error([0.0, 1e-9])
    with pytest.raises(ValueError):
        edges.phase([1e-9], [1.1e-9])
    time, value = square(PERIOD, 0.5, cycles=1)
    with pytest.raises(ValueError):
        edges.duty_cycle(time, value, threshold=1.2)
    with pytest.raises(ValueError):
        edges.duty_cycle(time, np.full(time.size, 1.0), threshold=1.2)


def test_bad_edges_and_values():
    with pytest.raises(ValueError):
        edges.periods([2e-9, 1e-9, 3e-9])
    with pytest.raises(ValueError):
        edges.periods([1e-9, np.nan, 3e-9])
    with pytest.raises(ValueError):
        edges.worst([])
    with pytest.raises(ValueError):
        edges.worst([1.0, np.nan])
    with pytest.raises(ValueError):
        edges.crossings([0.0, 1.0], [0.0, 1.0], direction="up")


# Garbled files

@pytest.mark.parametrize("name", ["iq_skew_text_line.txt", "iq_skew_missing_column.txt", "absent.txt"])
def test_garbled_file(name):
    with pytest.raises(ValueError):
        edges.read_wrdata(CASES / name)


def test_other_layouts(tmp_path):
    single = tmp_path / "single.txt"
    single.write_text(" time v(a) v(b)\n 0 0 1\n 1e-12 1 0\n 2e-12 0 1\n")
    record = edges.read_wrdata(single)
    assert record.names == ("v(a)", "v(b)")
    assert np.array_equal(record.values[1], [1, 0, 1])

    empty = tmp_path / "empty.txt"
    empty.write_text("\n")
    skewed = tmp_path / "skewed.txt"
    skewed.write_text(" 0 0 0 1\n 1e-12 1 2e-12 0\n")
    odd = tmp_path / "odd.txt"
    odd.write_text(" 0 0 0\n 1e-12 1 0\n")
    backwards = tmp_path / "backwards.txt"
    backwards.write_text(" 1e-12 0\n 0 1\n")
    for path in (empty, skewed, odd, backwards):
        with pytest.raises(ValueError):
            edges.read_wrdata(path)
