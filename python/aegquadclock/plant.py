"""Analog plant around the logic"""

import math
from dataclasses import dataclass, field
from typing import Callable, Optional, Union

import numpy as np

from . import johnson, model

BANDS = 32
STATE_STEPS = 8
CYCLES_PER_STATE = model.DIVIDE // STATE_STEPS
REFERENCES_HZ = (121.9e6, 125.0e6, 128.1e6)

# Typical figures of the first loop (tuning bench and loop bench at tt)
TYPICAL_FMAX_HZ = 4.413e9
TYPICAL_FMIN_HZ = 3.632e9
TYPICAL_FINE_SPAN_STEPS = 5.2
TYPICAL_DRIFT_STEPS = 1.40
TYPICAL_APERTURE_S = 42.5e-12
TYPICAL_SIGMA_S = 0.35e-12

# Drift of the tank at fixed codes is taken over the whole temperature range
DRIFT_SPAN_K = 165.0

# Oscillator start after osc_pd falls, and the state flops' own window
START_DELAY_S = 100e-9
STATE_SKEW_S = 0.5e-9
STATE_WINDOW_S = 20e-12


@dataclass(frozen=True)
class CornerFit:
    bands_hz: np.ndarray
    fine_curve: Union[Callable, np.ndarray]
    fine_tail_fraction: float
    fine_tail_tau_s: float
    coarse_settle_tau_s: float
    detector_offset_s: float
    detector_sigma_s: float
    metastable_window_s: float
    divider_delay_s: float
    reference_hz: float = model.REFERENCE_HZ
    tables: np.ndarray = field(init=False, repr=False, compare=False)

    def __post_init__(self):
        bands = np.asarray(self.bands_hz, dtype=float)
        if bands.shape != (BANDS,) or not np.all(np.isfinite(bands)) or np.any(bands <= 0):
            raise ValueError(f"bands_hz must hold {BANDS} positive frequencies")
        if np.any(np.diff(bands) >= 0):
            raise ValueError("bands_hz must fall with every coarse code")

        # Fine curve as a function, one shared shape, or one shape a band
        if callable(self.fine_curve):
            curve = np.asarray(self.fine_curve(np.arange(model.FINE_CODES)), dtype=float)
        else:
            curve = np.asarray(self.fine_curve, dtype=float)
        if curve.shape == (model.FINE_CODES,):
            curve = np.tile(curve, (BANDS, 1))
        if curve.shape != (BANDS, model.FINE_CODES) or not np.all(np.isfinite(curve)) or np.any(curve <= 0):
            raise ValueError(f"fine_curve must give {model.FINE_CODES} positive ratios, shared or for each band")
        if np.any(np.diff(curve, axis=1) >= 0):
            raise ValueError("fine_curve must fall with every fine code")

        for name in ("fine_tail_tau_s", "coarse_settle_tau_s", "detector_sigma_s", "metastable_window_s"):
            value = getattr(self, name)
            if not np.isfinite(value) or value < 0:
                raise ValueError(f"{name} = {value} must be finite and not negative")
        if not 0 <= self.fine_tail_fraction < 1:
            raise ValueError(f"fine_tail_fraction = {self.fine_tail_fraction} is outside 0 to 1")
        for name in ("detector_offset_s", "divider_delay_s"):
            if not np.isfinite(getattr(self, name)):
                raise ValueError(f"{name} must be finite")
        if not np.isfinite(self.reference_hz) or self.reference_hz <= 0:
            raise ValueError(f"reference_hz = {self.reference_hz} is not a frequency")

        # Normalise the fine curve to fine 1024 so that each band sits at its own figure
        curve = curve / curve[:, 1024:1025]
        object.__setattr__(self, "bands_hz", bands)
        object.__setattr__(self, "tables", bands[:, None] * curve)

    def frequency(self, coarse, fine):
        return float(self.tables[int(coarse), int(fine)])

    def step_hz(self):
        """Mean coarse step at fine 1024."""
        return float(-np.mean(np.diff(self.bands_hz)))


def typical_fit():
    """Fit from the first loop's typical figures, so that benches run without ngspice.

    The bands follow the tank's capacitance law through the tuning bench's band ends
    and fine span at tt. The fine tail and the coarse settling take the limits the
    reworked banks must meet, because the first loop's own figures are faults.
    """
    ratio = (TYPICAL_FMAX_HZ / TYPICAL_FMIN_HZ) ** 2 - 1
    coarse_c = ratio / (BANDS - 1 + TYPICAL_FINE_SPAN_STEPS)
    fine_c = TYPICAL_FINE_SPAN_STEPS * coarse_c / (model.FINE_CODES - 1)
    codes = np.arange(model.FINE_CODES)
    tables = np.array([TYPICAL_FMAX_HZ / np.sqrt(1 + coarse * coarse_c + codes * fine_c) for coarse in range(BANDS)])
    return CornerFit(
        bands_hz=tables[:, 1024],
        fine_curve=tables,
        fine_tail_fraction=0.01,
        fine_tail_tau_s=0.25e-6,
        coarse_settle_tau_s=33e-9,
        detector_offset_s=TYPICAL_APERTURE_S,
        detector_sigma_s=TYPICAL_SIGMA_S,
        metastable_window_s=0.1e-12,
        divider_delay_s=0.0,
    )


def _lag_average(tau, period):
    """Share of a lagging step still missing, averaged over one period, and its decay."""
    if tau <= 0:
        return 0.0, 0.0
    decay = math.exp(-period / tau)
    return tau / period * (1 - decay), decay


class Plant:
    """Oscillator, dividers and detector, stepped once a reference cycle.

    Call step() after every ref_clk edge with the codes the logic gives after that
    edge. It returns the detector's decision for the edge just passed, which the logic
    captures at the next edge, and div8's state as the logic samples it at the next edge.
    """

    def __init__(self, fit, seed=1, reference_hz=None, start_delay_s=START_DELAY_S, starts=True,
                 temperature: Optional[Callable] = None, drift_steps=TYPICAL_DRIFT_STEPS,
                 state_skew_s=STATE_SKEW_S, state_window_s=STATE_WINDOW_S, fb_phase=None,
                 reference_phase: Optional[Callable] = None):
        self.fit = fit
        self.reference_hz = float(reference_hz if reference_hz is not None else fit.reference_hz)
        self.period = 1.0 / self.reference_hz
        self.start_delay_s = float(start_delay_s)
        self.starts = bool(starts)
        self.temperature = temperature
        self.drift_per_kelvin = -drift_steps * fit.step_hz() / float(np.mean(fit.bands_hz)) / DRIFT_SPAN_K
        self.state_skew_s = float(state_skew_s)
        self.state_window_s = float(state_window_s)
        self.reference_phase = reference_phase
        self.jitter_rng = np.random.default_rng(seed)
        self.pick_rng = np.random.default_rng([seed, 1])
        self.fb_phase = fb_phase
        self.sequence = johnson.count_sequence()
        self.fine_average, self.fine_decay = _lag_average(fit.fine_tail_tau_s, self.period)
        self.coarse_average, self.coarse_decay = _lag_average(fit.coarse_settle_tau_s, self.period)

        self.cycle = 0
        self.running = False
        self.start_time = None
        self.lead = 0.0
        self.previous_hz = 0.0
        self.codes = None
        self.coarse_lag_hz = 0.0
        self.fine_lag_hz = 0.0
        self.state = (0, 0, 0, 0)
        self.phase_error = 0.0

    # Oscillator

    def _static_hz(self, coarse, fine):
        hz = self.fit.frequency(coarse, fine)
        if self.temperature is not None:
            hz *= 1 + self.drift_per_kelvin * self.temperature(self.cycle * self.period)
        return hz

    def _frequency(self, coarse, fine):
        """Mean tank frequency over the coming period, with the bank lags."""
        if self.codes is not None and (coarse, fine) != self.codes:
            old_coarse, old_fine = self.codes
            self.coarse_lag_hz += self.fit.frequency(coarse, old_fine) - self.fit.frequency(old_coarse, old_fine)
            self.fine_lag_hz += self.fit.fine_tail_fraction * (
                self.fit.frequency(coarse, fine) - self.fit.frequency(coarse, old_fine))
        self.codes = (coarse, fine)
        hz = self._static_hz(coarse, fine) - self.coarse_lag_hz * self.coarse_average - self.fine_lag_hz * self.fine_average
        self.coarse_lag_hz *= self.coarse_decay
        self.fine_lag_hz *= self.fine_decay
        return hz

    # Detector and divider

    def _decide(self, error):
        sampled = error + self.fit.detector_sigma_s * self.jitter_rng.standard_normal()
        offset = self.fit.detector_offset_s
        if self.reference_phase is not None:
            sampled -= self.reference_phase(self.cycle)
        wrapped = sampled - offset - self.period * math.floor((sampled - offset) / self.period + 0.5)
        if abs(wrapped) < self.fit.metastable_window_s / 2:
            return int(self.pick_rng.integers(2))
        return model.detect(sampled, self.period, offset)

    def _sample_state(self, lead, hz):
        """Johnson state at the next edge plus a random skew, as the logic's flops see it."""
        skew = self.state_skew_s * self.pick_rng.uniform(-1, 1)
        position = (lead + hz * (skew - self.fit.divider_delay_s)) % model.DIVIDE
        index = position / CYCLES_PER_STATE
        step = int(index)

        # A sample within the flops' window of a change picks either neighbour
        distance = (index - step) * CYCLES_PER_STATE / hz
        if distance < self.state_window_s / 2 and self.pick_rng.integers(2):
            step -= 1
        elif CYCLES_PER_STATE / hz - distance < self.state_window_s / 2 and self.pick_rng.integers(2):
            step += 1

        # fb is s3, which rises on entering state 4 of the count
        return self.sequence[(step + 4) % STATE_STEPS]

    def div_state_word(self):
        """State bits as the logic's div_state port {s3, s2, s1, s0}."""
        return sum(bit << position for position, bit in enumerate(self.state))

    # Reference cycle

    def step(self, coarse, fine, osc_pd):
        coarse, fine = int(coarse), int(fine)
        if not (0 <= coarse < BANDS and 0 <= fine < model.FINE_CODES):
            raise ValueError(f"codes {coarse}, {fine} are out of range")
        now = self.cycle * self.period
        hz = self._frequency(coarse, fine)

        # Start and stop the oscillator
        if osc_pd:
            self.running = False
            self.start_time = None
        elif not self.running and self.start_time is None:
            self.start_time = now + self.start_delay_s if self.starts else math.inf
        if not self.running and self.start_time is not None and self.start_time < now + self.period:
            self.running = True
            # fb_phase is the first fb edge's delay after the start, in fb periods
            phase = self.fb_phase if self.fb_phase is not None else self.pick_rng.uniform(0, 1)
            self.lead = -phase * model.DIVIDE - hz * (self.start_time - now)
            self.previous_hz = hz

        # fb stays low while the tank is off, so the detector reads late
        if not self.running:
            self.cycle += 1
            return 0, self.div_state_word()

        # Time fb from the tank's lead at this edge, as the model does
        if self.lead >= 0.0:
            error = -self.lead / self.previous_hz
        else:
            error = -self.lead / hz
        self.phase_error = error + self.fit.divider_delay_s
        early = self._decide(self.phase_error)

        self.lead += hz * self.period - model.DIVIDE
        self.previous_hz = hz
        self.state = self._sample_state(self.lead, hz)
        self.cycle += 1
        return early, self.div_state_word()
