"""Jitter estimate tests"""

import numpy as np
import pytest

from aegquadclock import noise

PERIOD = 250e-12
CHARGE = 2e-15


def kicked_train(sensitivity, charge=CHARGE, kicks=24, spacing=2.5e-9, start=6e-9):
    """Crossings of a clean oscillator and of a copy that each kick shifts by sensitivity(phase) * charge."""
    times = np.array([start + k * spacing + k * PERIOD / kicks for k in range(kicks)])
    reference = np.arange(0, int((times[-1] + spacing) / PERIOD)) * PERIOD + 10e-12
    phases = ((times - 10e-12) / PERIOD) % 1.0
    shifts = sensitivity(phases) * charge
    kicked = reference.copy()
    for moment, shift in zip(times, shifts):
        kicked[reference > moment] += shift
    return times, reference, kicked, phases


def test_isf_from_kicks_recovers_a_known_sensitivity():
    law = lambda phase: 1e2 * np.sin(2 * np.pi * phase)  # noqa: E731
    times, reference, kicked, phases = kicked_train(law)
    found_phases, isf = noise.isf_from_kicks(times, CHARGE, kicked, reference, PERIOD)
    assert found_phases == pytest.approx(np.sort(phases), abs=1e-9)
    assert isf == pytest.approx(law(found_phases), rel=1e-6, abs=1e-6)


def test_isf_from_kicks_follows_the_charge_and_its_sign():
    law = lambda phase: 50 + 1e2 * np.cos(2 * np.pi * phase)  # noqa: E731
    times, reference, kicked, _ = kicked_train(law)
    _, isf = noise.isf_from_kicks(times, CHARGE, kicked, reference, PERIOD)
    _, half = noise.isf_from_kicks(times, 2 * CHARGE, kicked, reference, PERIOD)
    _, reversed_sign = noise.isf_from_kicks(times, CHARGE, reference, kicked, PERIOD)
    assert half == pytest.approx(isf / 2)
    assert reversed_sign == pytest.approx(-isf)


def test_isf_from_kicks_refuses_runs_that_do_not_pair_up():
    law = lambda phase: 1e2 * np.sin(2 * np.pi * phase)  # noqa: E731
    times, reference, kicked, _ = kicked_train(law)
    with pytest.raises(ValueError):
        noise.isf_from_kicks(times, CHARGE, kicked[5:], reference, PERIOD)
    with pytest.raises(ValueError):
        noise.isf_from_kicks(times, 0.0, kicked, reference, PERIOD)
    with pytest.raises(ValueError):
        noise.isf_from_kicks(times[::-1], CHARGE, kicked, reference, PERIOD)


def test_kick_schedule_keeps_every_phase_over_several_decks():
    print("24 kicks over 1 and 3 decks land on every 24th of the cycle, whatever the period")
    for period in (PERIOD + 1e-12, PERIOD - 0.6e-12, 250.65e-12):
        single = noise.kick_schedule(24, 1, 6e-9, 2.5e-9, period)[0]
        whole = np.round(2.5e-9 / period) * period
        assert single[1] - single[0] == pytest.approx(whole + period / 24, rel=1e-12, abs=0)
        phases = np.sort(((single - 6e-9) / period) % 1.0)
        assert phases == pytest.approx(np.arange(24) / 24, abs=1e-9)
        shared = noise.kick_schedule(24, 3, 6e-9, 2.5e-9, period)
        assert [times.size for times in shared] == [8, 8, 8]
        moved = np.concatenate(shared) - single
        assert np.all(moved <= 0)
        assert moved / period == pytest.approx(np.round(moved / period), abs=1e-9)
        assert all(times[0] >= 6e-9 and times[0] < 6e-9 + period for times in shared)


def test_kick_schedule_spreads_kicks_where_the_spacing_is_not_whole_periods():
    print("a 2.5 ns spacing at a 250.65 ps period must not bunch the kicks into a fifth of the cycle")
    period = 250.65e-12
    times = np.concatenate(noise.kick_schedule(24, 2, 1e-9, 2.5e-9, period))
    phases = np.sort(((times - 1e-9) / period) % 1.0)
    assert np.max(np.diff(np.append(phases, phases[0] + 1))) == pytest.approx(1 / 24, abs=1e-9)


def test_kick_schedule_refuses_an_uneven_share_or_close_kicks():
    with pytest.raises(ValueError):
        noise.kick_schedule(24, 5, 6e-9, 2.5e-9, PERIOD)
    with pytest.raises(ValueError):
        noise.kick_schedule(24, 2, 6e-9, 1.5 * PERIOD, PERIOD)


def test_harmonics_of_a_known_waveform():
    phases = np.arange(8) / 8
    values = 3 + 2 * np.cos(2 * np.pi * phases) + np.sin(2 * 2 * np.pi * phases)
    found = noise.harmonics(phases, values, 3)
    assert found[0] == pytest.approx(3)
    assert found[1] == pytest.approx(1)
    assert found[2] == pytest.approx(-0.5j)
    assert abs(found[3]) < 1e-12
    with pytest.raises(ValueError):
        noise.harmonics(phases[:4], values[:4], 3)


def flat_noise(level, phases=8):
    frequencies = np.geomspace(1e3, 3e10, 200)
    return np.arange(phases) / phases, frequencies, np.full((phases, frequencies.size), level)


def test_oscillator_spectrum_of_a_constant_sensitivity():
    noise_phases, frequencies, density = flat_noise(1e-12)
    offsets = np.array([1e5, 1e6])
    spectrum = noise.oscillator_spectrum(offsets, np.linspace(0, 1, 24, endpoint=False), np.full(24, 40.0),
                                         noise_phases, frequencies, density, 4e9)
    assert spectrum == pytest.approx((40.0 * 1e-12) ** 2 / (2 * np.pi * offsets) ** 2, rel=1e-9, abs=0)


def test_oscillator_spectrum_folds_white_noise_by_the_rms_sensitivity():
    noise_phases, frequencies, density = flat_noise(1e-12)
    isf_phases = np.linspace(0, 1, 24, endpoint=False)
    offsets = np.array([1e6])
    sine = noise.oscillator_spectrum(offsets, isf_phases, 40.0 * np.sqrt(2) * np.sin(2 * np.pi * isf_phases),
                                     noise_phases, frequencies, density, 4e9)
    flat = noise.oscillator_spectrum(offsets, isf_phases, np.full(24, 40.0), noise_phases, frequencies, density, 4e9)
    assert sine == pytest.approx(flat, rel=2e-2)
    doubled = noise.oscillator_spectrum(offsets, isf_phases, np.full(24, 40.0), noise_phases, frequencies,
                                        2 * density, 4e9)
    assert doubled == pytest.approx(4 * flat)


def test_oscillator_spectrum_refuses_missing_noise():
    noise_phases, frequencies, density = flat_noise(1e-12)
    with pytest.raises(ValueError):
        noise.oscillator_spectrum([1e6], np.linspace(0, 1, 24, endpoint=False), np.ones(24), noise_phases,
                                  frequencies, density[:4], 4e9)
    with pytest.raises(ValueError, match="no noise"):
        noise.oscillator_spectrum([1e6], np.linspace(0, 1, 24, endpoint=False), np.ones(24), noise_phases,
                                  frequencies, density, 20e9)


def test_white_spectrum_integrates_to_its_sigma():
    sigma = 0.3e-12
    frequencies = np.geomspace(1.0, 62.5e6, 50)
    density = np.full(frequencies.size, noise.white_spectrum(sigma, 125e6))
    assert noise.integrate(frequencies, density, band=(1.0, 62.5e6)) == pytest.approx(sigma, rel=1e-6)


def test_integrate_over_the_band_only_and_refuses_a_short_spectrum():
    frequencies = np.geomspace(1e3, 1e8, 100)
    density = np.full(frequencies.size, 1e-30)
    expected = np.sqrt(1e-30 * (62.5e6 - 10e3))
    assert noise.integrate(frequencies, density) == pytest.approx(expected, rel=1e-6)
    assert noise.integrate(frequencies, 4 * density) == pytest.approx(2 * expected, rel=1e-6)
    with pytest.raises(ValueError):
        noise.integrate(frequencies[frequencies < 1e7], density[frequencies < 1e7])
    with pytest.raises(ValueError):
        noise.integrate(frequencies, -density)


def test_sampled_spectrum_of_white_jitter():
    sigma = 0.5e-12
    series = sigma * np.random.default_rng(3).standard_normal(1 << 16)
    found = noise.sampled_spectrum(series, 125e6, np.array([1e6, 10e6, 30e6]))
    assert found == pytest.approx(noise.white_spectrum(sigma, 125e6), rel=0.15)


def test_accumulated_jitter_of_a_random_walk():
    # Build a random walk with steps of s rms at rate r, whose change over one step is s
    step, rate = 0.1e-12, 125e6
    frequencies = np.linspace(1.0, rate / 2, 200001)
    density = 2 * step ** 2 / rate / (4 * np.sin(np.pi * frequencies / rate) ** 2)
    assert noise.accumulated(frequencies, density, 1 / rate) == pytest.approx(step, rel=1e-3)
    assert noise.accumulated(frequencies, 4 * density, 1 / rate) == pytest.approx(2 * step, rel=1e-3)


def test_edge_jitter_and_slew():
    time = np.linspace(0, 1e-9, 10001)
    ramp = np.clip((time - 0.4e-9) * 2e10, 0, 1.2)
    assert noise.slew_at(time, ramp, 0.6) == pytest.approx(2e10, rel=1e-6)
    assert noise.edge_jitter(2e-3, 2e10) == pytest.approx(0.1e-12, rel=1e-9, abs=0)
    assert noise.edge_jitter(2e-3, -4e10) == pytest.approx(0.05e-12, rel=1e-9, abs=0)
    with pytest.raises(ValueError):
        noise.edge_jitter(2e-3, 0.0)
    with pytest.raises(ValueError):
        noise.slew_at(time, np.zeros_like(time), 0.6)


def test_gain_bandwidth_of_a_single_pole():
    frequencies = np.geomspace(1e4, 2e10, 400)
    referred = np.full(frequencies.size, 1e-8)
    output = 30 * referred / np.sqrt(1 + (frequencies / 2e9) ** 2)
    assert noise.gain_bandwidth(frequencies, output, referred) == pytest.approx(2e9, rel=1e-2)
    assert noise.gain_bandwidth(frequencies, 2 * output, referred) == pytest.approx(2e9, rel=1e-2)
    with pytest.raises(ValueError):
        noise.gain_bandwidth(frequencies, referred * 30, referred)
    with pytest.raises(ValueError):
        noise.gain_bandwidth(frequencies, output, np.zeros(frequencies.size))


def test_edge_spectrum_keeps_the_variance_when_it_folds():
    frequencies = np.linspace(1e3, 20e9, 200001)
    density = np.full(frequencies.size, 1e-8)
    grid = np.geomspace(1e4, 62.5e6, 50)
    spectrum, rms = noise.edge_spectrum(frequencies, density, 1e10, grid, 125e6)
    expected = 1e-8 / 1e10 * np.sqrt(20e9 - 1e3)
    assert rms == pytest.approx(expected, rel=1e-6)
    assert noise.integrate(grid, spectrum, band=(1e4, 62.5e6)) == pytest.approx(expected, rel=1e-3)
    _, faster = noise.edge_spectrum(frequencies, density, -2e10, grid, 125e6)
    assert faster == pytest.approx(expected / 2, rel=1e-6)
    _, limited = noise.edge_spectrum(frequencies, density, 1e10, grid, 125e6, band_limit=5e9)
    assert limited == pytest.approx(1e-8 / 1e10 * np.sqrt(5e9), rel=1e-3)


def test_edge_spectrum_refuses_a_flat_edge_or_a_short_spectrum():
    frequencies = np.geomspace(1e3, 1e10, 50)
    with pytest.raises(ValueError):
        noise.edge_spectrum(frequencies, np.ones(50), 0.0, [1e6], 125e6)
    with pytest.raises(ValueError):
        noise.edge_spectrum(frequencies, np.ones(49), 1e10, [1e6], 125e6)


# Sensitivity from an LC tank's own waveform

def tank_waveform(amplitude=0.45, frequency=4e9, cycles=6, step=0.5e-12, harmonic=0.0):
    time = np.arange(0, cycles / frequency + step, step)
    phase = 2 * np.pi * frequency * time
    value = amplitude * (np.sin(phase) + harmonic * np.sin(3 * phase))
    crossings = np.arange(cycles + 1) / frequency
    return time, value, crossings[1:-1]


def test_isf_from_waveform_of_a_sine_is_a_cosine_over_the_charge_swing():
    print("sensitivity of a 0.45 V sine at 4 GHz on 0.8 nH against the LC rule")
    inductance = 0.8e-9
    time, value, crossings = tank_waveform()
    phases, isf = noise.isf_from_waveform(time, value, crossings, inductance)
    omega = 2 * np.pi * 4e9
    capacitance = 1 / (omega ** 2 * inductance)
    expected = -np.cos(2 * np.pi * phases) / (capacitance * 0.45 * omega)
    assert phases[0] == 0 and phases.size == 24
    assert isf == pytest.approx(expected, rel=1e-3, abs=1e-3 * np.max(np.abs(expected)))
    assert isf[0] < 0


def test_isf_from_waveform_scales_with_the_swing_and_the_inductance():
    print("half the swing doubles the sensitivity, twice the inductance doubles it too")
    time, value, crossings = tank_waveform()
    _, isf = noise.isf_from_waveform(time, value, crossings, 0.8e-9)
    _, small = noise.isf_from_waveform(time, value / 2, crossings, 0.8e-9)
    _, coil = noise.isf_from_waveform(time, value, crossings, 1.6e-9)
    assert small == pytest.approx(2 * isf)
    assert coil == pytest.approx(2 * isf)


def test_isf_from_waveform_refuses_unsteady_cycles_and_bad_input():
    print("uneven cycles, a missing inductance and crossings outside the record are refused")
    time, value, crossings = tank_waveform()
    with pytest.raises(ValueError):
        noise.isf_from_waveform(time, value, crossings * np.array([1, 1, 1.05, 1, 1]), 0.8e-9)
    with pytest.raises(ValueError):
        noise.isf_from_waveform(time, value, crossings, 0.0)
    with pytest.raises(ValueError):
        noise.isf_from_waveform(time, value, crossings + 1e-9, 0.8e-9)
    with pytest.raises(ValueError):
        noise.isf_from_waveform(time, np.where(time > 1e-10, np.nan, value), crossings, 0.8e-9)
