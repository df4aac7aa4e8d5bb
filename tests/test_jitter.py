"""Deterministic jitter tests"""

import numpy as np
import pytest

from aegquadclock import jitter

PERIOD = 500e-12
AMPLITUDE = 1.5e-12


def known_tie(count, cycles=64):
    """A TIE of 3 ps peak to peak that starts and ends at zero."""
    return AMPLITUDE * np.sin(2 * np.pi * np.arange(count) / cycles)


def differential(tie_of, cycles, step=1e-12, swing=0.3):
    """clk_ip and clk_in of a 2 GHz clock whose rising crossings carry tie_of(edge number)."""
    time = np.arange(0.0, (cycles + 1) * PERIOD, step)
    edge = np.floor(time / PERIOD + 0.5)
    phase = 2 * np.pi * (time - tie_of(edge)) / PERIOD
    positive = 0.9 + swing / 2 * np.sin(phase)
    negative = 0.9 - swing / 2 * np.sin(phase)
    return time, positive, negative


# Grid

def test_grid_error_returns_the_known_tie():
    tie = known_tie(1025)
    found, period = jitter.grid_error(40e-12 + PERIOD * np.arange(tie.size) + tie)
    print(f"TIE {np.ptp(found) * 1e12:.4f} ps peak to peak, period {period * 1e12:.4f} ps")
    assert period == pytest.approx(PERIOD, rel=1e-9, abs=0)
    assert np.max(np.abs(found - (tie - np.mean(tie)))) < 1e-17


def test_grid_error_keeps_the_sign():
    tie = known_tie(129) * np.where(np.arange(129) % 2, 1.0, 0.0)
    found, _ = jitter.grid_error(PERIOD * np.arange(tie.size) + tie)
    assert np.corrcoef(found, tie)[0, 1] > 0.99


def test_grid_error_removes_a_frequency_offset():
    count = np.arange(513)
    found, period = jitter.grid_error(PERIOD * 1.0001 * count)
    assert period == pytest.approx(PERIOD * 1.0001, rel=1e-12, abs=0)
    assert np.ptp(found) < 1e-18


@pytest.mark.parametrize("crossings", [None, [], [1e-9, 2e-9], [0.0, 5e-10, np.nan, 1.5e-9],
                                       [0.0, 1e-9, 5e-10, 1.5e-9]])
def test_grid_error_refuses_missing_or_garbled_crossings(crossings):
    with pytest.raises(ValueError):
        jitter.grid_error(crossings)


def test_grid_error_refuses_a_lost_edge():
    crossings = PERIOD * np.arange(200)
    with pytest.raises(ValueError, match="lost or extra"):
        jitter.grid_error(np.delete(crossings, 100))


# Waveform

def test_clock_jitter_reads_3_ps_peak_to_peak():
    time, positive, negative = differential(lambda edge: AMPLITUDE * np.sin(2 * np.pi * edge / 64), 256)
    found = jitter.clock_jitter(time, positive, negative, 0.1e-9, 193)
    print(f"TIE {found.peak_to_peak * 1e12:.4f} ps peak to peak over {found.edges.size} crossings")
    assert found.edges.size == 193
    assert found.peak_to_peak * 1e12 == pytest.approx(2 * AMPLITUDE * 1e12, rel=0.02)
    assert found.period == pytest.approx(PERIOD, rel=1e-4, abs=0)


def test_clock_jitter_of_a_clean_clock_is_small():
    time, positive, negative = differential(lambda edge: 0.0 * edge, 64)
    found = jitter.clock_jitter(time, positive, negative, 0.0, 60)
    assert found.peak_to_peak < 0.01e-12


def test_clock_jitter_times_the_rising_crossings_of_ip_minus_in():
    time, positive, negative = differential(lambda edge: 0.0 * edge, 16)
    right = jitter.clock_jitter(time, positive, negative, 0.1e-9, 10)
    swapped = jitter.clock_jitter(time, negative, positive, 0.1e-9, 10)
    assert right.edges[0] * 1e12 == pytest.approx(PERIOD * 1e12, abs=0.1)
    assert swapped.edges[0] * 1e12 == pytest.approx(PERIOD / 2 * 1e12, abs=0.1)


def test_clock_jitter_refuses_a_short_record():
    time, positive, negative = differential(lambda edge: 0.0 * edge, 16)
    with pytest.raises(ValueError, match="needed"):
        jitter.clock_jitter(time, positive, negative, 0.0, 64)


def test_clock_jitter_refuses_garbled_waveforms():
    time, positive, negative = differential(lambda edge: 0.0 * edge, 16)
    broken = positive.copy()
    broken[500] = np.nan
    with pytest.raises(ValueError):
        jitter.clock_jitter(time, broken, negative, 0.0, 10)
    with pytest.raises(ValueError):
        jitter.clock_jitter(time, positive, negative[:-1], 0.0, 10)
    with pytest.raises(ValueError):
        jitter.clock_jitter(None, positive, negative, 0.0, 10)
    with pytest.raises(ValueError):
        jitter.clock_jitter(time, positive, negative, np.nan, 10)
