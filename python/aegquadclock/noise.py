"""Jitter estimate from device noise"""

import numpy as np

from . import edges

BAND = (10e3, 62.5e6)


def _vector(values, what, minimum=1):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < minimum:
        raise ValueError(f"{what} must be a list of at least {minimum} values")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{what} holds NaN or infinite values")
    return values


# Impulse sensitivity

def kick_schedule(count, decks, start, spacing, period):
    """Kick times of each deck when count kicks are shared by several decks that run side by side.

    In one deck kick k falls at start + k * (whole + period / count), where whole is spacing
    rounded to whole periods, so that kick k lands k / count of a cycle after kick 0. Deck d
    takes the next count / decks kicks and moves them earlier by whole periods, to start
    within a period of the first deck's first kick, so that each kick keeps its phase."""
    if count < 1 or decks < 1 or count % decks:
        raise ValueError(f"{count} kicks do not share evenly over {decks} decks")
    if not start > 0 or not spacing > 0 or not period > 0 or spacing <= 2 * period:
        raise ValueError("start, period and a spacing of more than two periods must be positive")
    share = count // decks
    step = np.round(spacing / period) * period + period / count
    schedule = []
    for deck in range(decks):
        first = deck * share
        shift = np.floor(first * step / period + 1e-9) * period
        schedule.append(np.array([start + k * step - shift for k in range(first, first + share)]))
    return schedule


def isf_from_kicks(kick_times, charge, kicked, reference, period, settle=0.5e-9):
    """Timing shift per charge (s/C) and phase in the cycle of each kick.

    kicked and reference are the rising crossings of the same oscillator with and without
    the kicks. A kick's shift is the change of their difference over the kick, each side
    taken from the crossings in the settle time before the kick and before the next one.
    The phase counts from the reference run's rising crossing."""
    kick_times = _vector(kick_times, "kick times", 2)
    kicked = _vector(kicked, "kicked crossings", 4)
    reference = _vector(reference, "reference crossings", 4)
    if not charge or not np.isfinite(charge):
        raise ValueError("the kick charge must be finite and not zero")
    if not period > 0:
        raise ValueError("the period must be positive")
    if np.any(np.diff(kick_times) <= 0):
        raise ValueError("kick times are not in order")
    count = min(kicked.size, reference.size)
    if abs(kicked.size - reference.size) > 1 or np.any(np.abs(kicked[:count] - reference[:count]) > period / 4):
        raise ValueError("the kicked and reference runs do not keep one crossing each for the other")
    kicked, reference = kicked[:count], reference[:count]
    difference = kicked - reference
    boundaries = np.append(kick_times, reference[-1] + 1e-15)

    def level(moment):
        chosen = (reference < moment) & (reference >= moment - settle)
        if not np.any(chosen):
            raise ValueError(f"no crossing in the {settle:.3g} s before {moment:.6g} s")
        return float(np.mean(difference[chosen]))

    shifts = np.array([level(boundaries[k + 1]) - level(boundaries[k]) for k in range(kick_times.size)])
    previous = reference[np.clip(np.searchsorted(reference, kick_times) - 1, 0, None)]
    if np.any(previous > kick_times):
        raise ValueError("a kick lies before the first reference crossing")
    phases = ((kick_times - previous) / period) % 1.0
    order = np.argsort(phases)
    return phases[order], shifts[order] / charge


def harmonics(phases, values, count):
    """Complex Fourier coefficients c_0 .. c_count of a periodic function sampled at phases (cycles)."""
    phases = _vector(phases, "phases", 1)
    values = np.asarray(values, dtype=complex)
    if values.shape != phases.shape:
        raise ValueError("one value is needed for each phase")
    if phases.size < 2 * count + 1:
        raise ValueError(f"{phases.size} samples cannot resolve {count} harmonics")
    design = np.exp(2j * np.pi * np.outer(phases, np.arange(-count, count + 1)))
    solution, *_ = np.linalg.lstsq(design, values, rcond=None)
    return solution[count:]


def oscillator_spectrum(offsets, isf_phases, isf, noise_phases, noise_frequencies, noise_density, carrier_hz,
                        count=3):
    """Timing-noise PSD (s^2/Hz) of the free-running oscillator at each offset frequency.

    noise_density[j, k] is the one-sided current noise (A/sqrt(Hz)) into the tank at bias
    point j of the cycle and frequency k. Each harmonic m of the sensitivity times the
    noise of that bias point folds the noise at m times the carrier to the offset."""
    offsets = _vector(offsets, "offsets", 1)
    noise_phases = _vector(noise_phases, "noise phases", 2 * count + 1)
    noise_frequencies = _vector(noise_frequencies, "noise frequencies", 2)
    noise_density = np.asarray(noise_density, dtype=float)
    if noise_density.shape != (noise_phases.size, noise_frequencies.size):
        raise ValueError("noise density must hold one spectrum for each bias point")
    if np.any(offsets <= 0) or carrier_hz <= 0:
        raise ValueError("offsets and carrier must be positive")
    isf_phases = _vector(isf_phases, "sensitivity phases", 3)
    isf = _vector(isf, "sensitivities", 3)
    sensitivity = np.interp(noise_phases, isf_phases, isf, period=1.0)
    log_frequencies = np.log(noise_frequencies)

    def density(frequency):
        if not noise_frequencies[0] <= frequency <= noise_frequencies[-1]:
            raise ValueError(f"no noise computed at {frequency:.4g} Hz")
        return np.exp([np.interp(np.log(frequency), log_frequencies, np.log(row)) for row in noise_density])

    rate = np.zeros(offsets.size)
    folded = 0.0
    for harmonic in range(1, count + 1):
        folded += 2 * abs(harmonics(noise_phases, sensitivity * density(harmonic * carrier_hz), count)[harmonic]) ** 2
    for index, offset in enumerate(offsets):
        rate[index] = abs(harmonics(noise_phases, sensitivity * density(offset), count)[0]) ** 2 + folded
    return rate / (2 * np.pi * offsets) ** 2


def white_spectrum(sigma, sample_hz):
    """One-sided PSD (s^2/Hz) of white jitter of sigma rms sampled at sample_hz."""
    if not sigma >= 0 or not sample_hz > 0:
        raise ValueError("sigma must not be negative and the sample rate must be positive")
    return sigma ** 2 / (sample_hz / 2)


def integrate(frequencies, density, band=BAND):
    """RMS jitter from a one-sided PSD over a band, trapezoids in log-log."""
    frequencies = _vector(frequencies, "frequencies", 2)
    density = _vector(density, "density", 2)
    if density.shape != frequencies.shape or np.any(np.diff(frequencies) <= 0):
        raise ValueError("frequencies must rise with one density each")
    if np.any(density < 0):
        raise ValueError("a density is negative")
    low, high = band
    if frequencies[0] > low * (1 + 1e-9) or frequencies[-1] < high * (1 - 1e-9):
        raise ValueError(f"the spectrum does not cover {low:.3g} to {high:.3g} Hz")
    grid = np.geomspace(low, high, 2000)
    floor = np.maximum(density, 1e-300)
    values = np.exp(np.interp(np.log(grid), np.log(frequencies), np.log(floor)))
    return float(np.sqrt(np.trapezoid(values, grid)))


def accumulated(frequencies, density, interval):
    """RMS of the timing change over one interval from a timing-noise PSD (s^2/Hz)."""
    frequencies = _vector(frequencies, "frequencies", 2)
    density = _vector(density, "density", 2)
    weight = 4 * np.sin(np.pi * frequencies * interval) ** 2
    return float(np.sqrt(np.trapezoid(density * weight, frequencies)))


def sampled_spectrum(series, sample_hz, frequencies, segments=16):
    """One-sided PSD (s^2/Hz) of a sampled timing series at given frequencies, by Welch averaging."""
    series = _vector(series, "series", 64)
    length = series.size // segments
    if length < 64:
        raise ValueError("the series is too short for its segments")
    window = np.hanning(length)
    scale = 2.0 / (sample_hz * np.sum(window ** 2))
    total = np.zeros(length // 2 + 1)
    for segment in range(segments):
        piece = series[segment * length:(segment + 1) * length]
        total += np.abs(np.fft.rfft((piece - piece.mean()) * window)) ** 2
    bins = np.fft.rfftfreq(length, 1.0 / sample_hz)
    density = total / segments * scale
    return np.interp(frequencies, bins[1:], density[1:])


# Bias-point noise to edge jitter

def edge_jitter(noise_rms, slew):
    """RMS timing error of an edge from its node's noise voltage and slew rate."""
    if not noise_rms >= 0 or not np.isfinite(noise_rms):
        raise ValueError(f"noise {noise_rms} is not a voltage")
    if not abs(slew) > 0 or not np.isfinite(slew):
        raise ValueError(f"slew {slew} V/s is not usable")
    return float(noise_rms / abs(slew))


def slew_at(time, value, threshold, direction="rising"):
    """Mean slope (V/s) of a waveform at its threshold crossings."""
    time = _vector(time, "time", 3)
    value = _vector(value, "waveform", 3)
    found = edges.crossings(time, value, threshold, direction)
    if found.size == 0:
        raise ValueError("the waveform never crosses its threshold")
    slope = np.gradient(value, time)
    return float(np.mean(np.interp(found, time, slope)))


def gain_bandwidth(frequencies, output, referred):
    """Frequency at which the gain from the input-referred to the output noise falls 3 dB."""
    frequencies = _vector(frequencies, "frequencies", 2)
    output = _vector(output, "output noise", 2)
    referred = _vector(referred, "input-referred noise", 2)
    if output.shape != frequencies.shape or referred.shape != frequencies.shape or np.any(referred <= 0):
        raise ValueError("output and input-referred noise must be positive at every frequency")
    gain = output / referred
    below = np.flatnonzero(gain < gain[0] / np.sqrt(2))
    if below.size == 0:
        raise ValueError("the gain never falls 3 dB inside the sweep")
    index = below[0]
    return float(np.exp(np.interp(np.log(gain[0] / np.sqrt(2)), np.log(gain[[index, index - 1]]),
                                  np.log(frequencies[[index, index - 1]]))))


def edge_spectrum(frequencies, density, slew, grid, sample_hz, band_limit=None):
    """Timing PSD (s^2/Hz) on a grid of edges sampled at sample_hz, and their rms jitter, from a
    node's noise density (V/sqrt(Hz)) and slew. Noise below half the sample rate stays where it
    is, and the rest up to band_limit folds in as white."""
    frequencies = _vector(frequencies, "frequencies", 2)
    density = _vector(density, "density", 2)
    grid = _vector(grid, "grid", 1)
    if density.shape != frequencies.shape or np.any(np.diff(frequencies) <= 0) or np.any(density < 0):
        raise ValueError("one non-negative density is needed at each rising frequency")
    if not abs(slew) > 0 or not np.isfinite(slew):
        raise ValueError(f"slew {slew} V/s is not usable")
    timing = (density / abs(slew)) ** 2
    if band_limit is not None:
        timing = np.where(frequencies <= band_limit, timing, 0.0)
    nyquist = sample_hz / 2
    above = frequencies > nyquist
    folded = np.trapezoid(timing[above], frequencies[above]) / nyquist
    inside = np.exp(np.interp(np.log(grid), np.log(frequencies), np.log(np.maximum(timing, 1e-300))))
    inside = np.where(grid <= nyquist, inside, 0.0)
    return inside + folded, float(np.sqrt(np.trapezoid(timing, frequencies)))


def isf_from_waveform(time, value, crossings, inductance, phases=24):
    """Timing shift per charge (s/C) of a differential LC tank at evenly spaced phases, from its
    own waveform, averaged over the whole cycles between the given rising crossings.

    A charge q into the tank moves its voltage by q / C, with C = 1 / (w^2 L). If the swing comes
    back to its size at once, the state (v, v'/w) turns by w v' q / C / (v'^2 + w^2 v^2), and an
    edge moves by minus that over w. The phase counts from the rising crossing."""
    time = _vector(time, "time", 3)
    value = _vector(value, "waveform", 3)
    crossings = _vector(crossings, "crossings", 2)
    if value.shape != time.shape:
        raise ValueError("time and waveform differ in length")
    if not inductance > 0 or phases < 3:
        raise ValueError("the inductance must be positive and at least three phases are needed")
    if np.any(np.diff(crossings) <= 0) or crossings[0] < time[0] or crossings[-1] > time[-1]:
        raise ValueError("the crossings are not in order inside the record")
    periods = np.diff(crossings)
    period = float(np.mean(periods))
    if np.ptp(periods) > 0.01 * period:
        raise ValueError("the cycles between the crossings are not steady")
    omega = 2 * np.pi / period
    capacitance = 1 / (omega ** 2 * inductance)
    grid = np.arange(phases) / phases
    slope = np.gradient(value, time)
    shifts = np.zeros(phases)
    for first, last in zip(crossings[:-1], crossings[1:]):
        moments = first + grid * (last - first)
        inside = (time >= first) & (time <= last)
        centre = np.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0])
        level = np.interp(moments, time, value) - centre
        rate = np.interp(moments, time, slope)
        shifts += -rate / (rate ** 2 + (omega * level) ** 2) / capacitance
    return grid, shifts / periods.size
