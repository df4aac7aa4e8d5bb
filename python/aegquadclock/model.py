"""Edge-by-edge loop model"""

from dataclasses import dataclass, replace
from functools import partial
from typing import NamedTuple

import numpy as np

try:
    import numba
except ImportError:
    numba = None

REFERENCE_HZ = 125e6
DIVIDE = 32
FRACTION_BITS = 16
ONE = 1 << FRACTION_BITS
FINE_CODES = 2048
WORD_MAX = (FINE_CODES - 1) << FRACTION_BITS
GAIN_LIMIT = 1 << 24
PIPELINE_DEPTH = 2
GEAR_FRACTION_BITS = 3
GEAR_KP = 22
GEAR_KI = 40
GEAR_LIMIT = 1 << 8
WANDER_SETTLE = 1000

# First-cut oscillator formula
F_HIGH = 4.35e9
C_COARSE = 23e-15
C_FINE = 55e-18
C_FIXED = 1.97e-12

# Tracking gains as fractional frequency steps. They give 2.0 MHz at sigma 0.41 ps, the
# detector's simulated input jitter at typical, and so 2.4 MHz at the plan's 0.35 ps.
KP_KF = 4.98e-6
KI_KF = 4.188e-8

# Calibration as the logic does it: counts over 512 cycles at two fine codes, and the
# kp_kf and ki_kf registers' reset values (Kp x Kf x 2^33 and Ki x Kf x 2^40)
CALIBRATION_CYCLES = 512
CALIBRATION_CODES = (512, 1536)
KP_KF_WORD = 42778
KI_KF_WORD = 46048
WORD_LIMIT = 1 << 16

# Jitter-transfer tones
TONES_HZ = np.array([0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.8, 1.0, 1.2, 1.4, 1.6, 1.8, 2.0,
                     2.2, 2.4, 2.7, 3.0, 3.5, 4.0, 5.0]) * 1e6
GEAR_TONES_HZ = np.array([0.2, 0.5, 1.0, 1.5, 1.75, 2.0, 2.25, 2.5, 3.0, 3.5, 4.0, 5.0, 6.0, 7.0,
                          7.5, 8.0, 8.5, 9.0, 10.0, 12.0, 14.0, 16.0, 20.0, 25.0, 30.0]) * 1e6


class LoopRecord(NamedTuple):
    phase_error: np.ndarray
    decision: np.ndarray
    fine: np.ndarray
    integral: np.ndarray
    stage: np.ndarray


@dataclass(frozen=True)
class LoopSettings:
    kp: int
    ki: int
    acquisition: bool = False
    gear_kp: int = GEAR_KP
    gear_ki: int = GEAR_KI
    sigma: float = 0.0
    offset: float = 0.0
    seed: int = 1
    reference_hz: float = REFERENCE_HZ
    divide: int = DIVIDE

    @property
    def reference_period(self):
        return 1.0 / self.reference_hz

    def steps(self):
        """Proportional and integral steps in fine LSB with 16 fractional bits, gear applied."""
        for name, gain in (("kp", self.kp), ("ki", self.ki)):
            if int(gain) != gain or not 0 <= gain < GAIN_LIMIT:
                raise ValueError(f"{name} = {gain} is not a 24-bit unsigned count")
        for name, factor in (("gear_kp", self.gear_kp), ("gear_ki", self.gear_ki)):
            if int(factor) != factor or not 0 <= factor < GEAR_LIMIT:
                raise ValueError(f"{name} = {factor} is not an 8-bit unsigned factor")
        if self.acquisition:
            return ((int(self.kp) * int(self.gear_kp)) >> GEAR_FRACTION_BITS,
                    (int(self.ki) * int(self.gear_ki)) >> GEAR_FRACTION_BITS)
        return int(self.kp), int(self.ki)


@dataclass(frozen=True)
class PullIn:
    """Gain stages ahead of the acquisition gear, as left shifts of the tracking Kp and Ki.

    A stage ends once `window` decisions in a row inside it hold no run of equal
    decisions longer than `run_limit`, or after `stage_limit` cycles. The last stage
    is the settings' own gear.
    """
    shifts: tuple = ((8, 10), (7, 8), (6, 6), (5, 4), (4, 3), (3, 3))
    window: int = 64
    run_limit: int = 6
    stage_limit: int = 1024

    def steps(self, settings):
        kp, ki = settings.steps()
        stages = [(int(settings.kp) << a, int(settings.ki) << b) for a, b in self.shifts] + [(kp, ki)]
        return np.array([s[0] for s in stages], dtype=np.int64), np.array([s[1] for s in stages], dtype=np.int64)


# Oscillator tuning

def dco_frequency(coarse, fine, f_high=F_HIGH, c_coarse=C_COARSE, c_fine=C_FINE, c_fixed=C_FIXED):
    """Oscillator frequency of a code from the tank's capacitance."""
    coarse = np.asarray(coarse, dtype=float)
    fine = np.asarray(fine, dtype=float)
    return f_high / np.sqrt(1.0 + (coarse * c_coarse + fine * c_fine) / c_fixed)


def fine_table(coarse, **formula):
    """Frequency of every fine code in one coarse band."""
    return dco_frequency(coarse, np.arange(FINE_CODES), **formula)


def _table(table):
    table = np.asarray(table, dtype=float)
    if table.shape != (FINE_CODES,):
        raise ValueError(f"fine table must hold {FINE_CODES} frequencies, not shape {table.shape}")
    if not np.all(np.isfinite(table)) or np.any(table <= 0):
        raise ValueError("fine table holds a frequency that is not positive and finite")
    return table


def lock_integral(table, target_hz):
    """Integral word (16 fractional bits) whose fine position gives target_hz in one band."""
    table = _table(table)
    if np.any(np.diff(table) >= 0):
        raise ValueError("fine table must fall with every code to be inverted")
    if not table[-1] <= target_hz <= table[0]:
        raise ValueError(f"{target_hz / 1e9:.4f} GHz lies outside the band")
    position = np.interp(target_hz, table[::-1], np.arange(FINE_CODES)[::-1].astype(float))
    return int(round(position * ONE))


def lock_codes(target_hz, tables=None):
    """Coarse band and integral word for target_hz with the fine code nearest mid-scale."""
    if tables is None:
        tables = [fine_table(coarse) for coarse in range(32)]
    best = None
    for coarse, table in enumerate(tables):
        try:
            integral = lock_integral(table, target_hz)
        except ValueError:
            continue
        distance = abs(integral - (FINE_CODES // 2) * ONE)
        if best is None or distance < best[2]:
            best = (coarse, integral, distance)
    if best is None:
        raise ValueError(f"no band reaches {target_hz / 1e9:.4f} GHz")
    return best[0], best[1]


def fine_gain(table, integral):
    """Fractional frequency step of one fine LSB at the integral word's code."""
    table = _table(table)
    code = min(int(integral) >> FRACTION_BITS, FINE_CODES - 2)
    return float((table[code] - table[code + 1]) / table[code])


def gains(kf, kp_kf=KP_KF, ki_kf=KI_KF):
    """Kp and Ki counts (16 fractional bits) that give the tracking gains for a fine gain kf."""
    if not np.isfinite(kf) or kf <= 0:
        raise ValueError(f"fine gain {kf} is not positive")
    return int(round(kp_kf / kf * ONE)), int(round(ki_kf / kf * ONE))


def calibration_count(table, code, reference_hz=REFERENCE_HZ, cycles=CALIBRATION_CYCLES):
    """Count of 1 GHz cycles (8 an fb period in lock) over a gate of reference cycles."""
    return int(round(8 * cycles * _table(table)[code] / (DIVIDE * reference_hz)))


def calibrated_gains(table, reference_hz=REFERENCE_HZ, kp_kf_word=KP_KF_WORD, ki_kf_word=KI_KF_WORD):
    """Kp, Ki and the count difference kf that the logic's calibration gives on one band."""
    low, high = (calibration_count(table, code, reference_hz) for code in CALIBRATION_CODES)
    kf = low - high
    if kf <= 0:
        raise ValueError(f"count difference {kf} does not fall with the fine code")

    # Rounded divisions, as the logic's divider does them, saturating at the register width
    kp = min((kp_kf_word * 32 + kf // 2) // kf, WORD_LIMIT - 1)
    ki = min((ki_kf_word + 2 * kf) // (4 * kf), WORD_LIMIT - 1)
    return kp, ki, kf


# Kernels, built once in Python and once compiled

def _kernels(jit):

    @jit
    def filter_step(integral, accumulator, early, kp_step, ki_step):
        sign = 1 if early else -1

        # Integrate, then add the proportional step
        integral = min(max(integral + sign * ki_step, 0), WORD_MAX)
        word = min(max(integral + sign * kp_step, 0), WORD_MAX)

        # Carry of the first-order modulator adds one LSB
        total = accumulator + (word & (ONE - 1))
        accumulator = total & (ONE - 1)
        fine = (word >> FRACTION_BITS) + (total >> FRACTION_BITS)
        return integral, accumulator, fine

    @jit
    def run_filter(decisions, kp_step, ki_step, integral, accumulator, early_held, fine_out, integral_out):
        fine = integral >> FRACTION_BITS
        for n in range(decisions.size):
            fine_out[n] = fine
            integral_out[n] = integral
            integral, accumulator, fine = filter_step(integral, accumulator, early_held, kp_step, ki_step)
            early_held = decisions[n]

    @jit
    def detect(error, period, offset):
        # fb has a 50 % duty cycle, so the detector reads early only within half a
        # reference period before its flip point and wraps beyond it
        sampled = error - offset
        sampled -= period * np.floor(sampled / period + 0.5)
        return 1 if sampled < 0.0 else 0

    @jit
    def run_loop(frequency, period, divide, kp_steps, ki_steps, window, run_limit, stage_limit, integral, accumulator,
                 early_held, lead, reference_phase, jitter, offset, phase_error, decision, fine_out,
                 integral_out, stage_out):
        fine = integral >> FRACTION_BITS
        previous = frequency[fine]
        stage = 0
        run = 0
        quiet = 0
        dwell = 0
        last = -1
        for n in range(reference_phase.size):
            current = frequency[fine]

            # Time the nearest fb edge from the oscillator's lead at the ref grid, and count
            # whole fb periods apart. An edge that has already passed fell in the previous
            # interval, so it is timed at that frequency.
            turns = np.floor(lead / divide + 0.5)
            near = lead - turns * divide
            if near >= 0.0:
                error = -near / previous - turns * period - reference_phase[n]
            else:
                error = -near / current - turns * period - reference_phase[n]
            early = detect(error + jitter[n], period, offset)

            phase_error[n] = error
            decision[n] = early
            fine_out[n] = fine
            integral_out[n] = integral
            stage_out[n] = stage

            # Advance one reference period, then update the bank. early_held is the capture
            # flop, so this decision reaches the bank at the edge after next.
            lead += current * period - divide
            previous = current
            integral, accumulator, fine = filter_step(integral, accumulator, early_held,
                                                      kp_steps[stage], ki_steps[stage])

            # Step the gains down once a whole window of the stage holds no long run, or at
            # its time limit. These are registers beside the filter, so they see the same
            # captured decision and the new gains apply from the next edge.
            run = run + 1 if early_held == last else 1
            last = early_held
            quiet = quiet + 1 if run <= run_limit else 0
            dwell += 1
            if stage < kp_steps.size - 1 and (quiet >= window or dwell >= stage_limit):
                stage += 1
                quiet = 0
                dwell = 0
            early_held = early

    return filter_step, run_filter, run_loop, detect


_PYTHON = _kernels(lambda function: function)
_COMPILED = _kernels(numba.njit) if numba is not None else None
filter_step = _PYTHON[0]
detect = _PYTHON[3]


def _engine(compiled):
    if compiled is None:
        compiled = _COMPILED is not None
    if compiled and _COMPILED is None:
        raise ValueError("numba is not installed")
    return _COMPILED if compiled else _PYTHON


def _state(integral, accumulator):
    if int(integral) != integral or not 0 <= integral <= WORD_MAX:
        raise ValueError(f"integral {integral} is outside 0..{WORD_MAX}")
    if int(accumulator) != accumulator or not 0 <= accumulator < ONE:
        raise ValueError(f"accumulator {accumulator} is outside 0..{ONE - 1}")
    return int(integral), int(accumulator)


# Filter alone

def run_filter(decisions, settings, integral, accumulator=0, previous_decision=0, compiled=None):
    """Fine code and integral after each ref edge for a given decision sequence.

    Entry n is the state after edge n. The integral word and an empty modulator are
    loaded at edge 0 (a preset), previous_decision is the one captured at that edge,
    and decision n reaches the fine code at edge n + 2.
    """
    decisions = np.asarray(decisions)
    if decisions.ndim != 1 or decisions.size == 0:
        raise ValueError("decisions must be a non-empty one-dimensional list")
    if not np.all((decisions == 0) | (decisions == 1)):
        raise ValueError("decisions must be 0 or 1")
    integral, accumulator = _state(integral, accumulator)
    kp_step, ki_step = settings.steps()
    fine_out = np.empty(decisions.size, dtype=np.int64)
    integral_out = np.empty(decisions.size, dtype=np.int64)
    _engine(compiled)[1](decisions.astype(np.int64), kp_step, ki_step, integral, accumulator,
                         int(bool(previous_decision)), fine_out, integral_out)
    return fine_out, integral_out


# Closed loop

def simulate(settings, table, cycles, integral, phase_error=0.0, accumulator=0,
             previous_decision=None, reference_phase=None, pull_in=None, compiled=None):
    """Run the loop for a number of reference cycles from a preset.

    phase_error is fb edge 0 minus ref edge 0 in seconds (positive when fb is late).
    previous_decision is the detector output captured at edge 0, by default the one
    that the starting phase error gives without jitter. reference_phase (seconds per
    cycle) moves the reference edges, positive when late. The oscillator's own edges
    are the output, so the fb phase against the ideal grid is phase_error + reference_phase.
    With a PullIn the loop starts in its first stage and ends in the settings' gear.
    """
    table = _table(table)
    if int(cycles) != cycles or cycles < 1:
        raise ValueError(f"cycles = {cycles} is not a positive count")
    cycles = int(cycles)
    if not np.isfinite(settings.sigma) or settings.sigma < 0:
        raise ValueError(f"sigma {settings.sigma} is not a jitter")
    if not np.isfinite(phase_error) or abs(phase_error) >= settings.reference_period / 2:
        raise ValueError(f"phase error {phase_error} is outside half a reference period")
    integral, accumulator = _state(integral, accumulator)
    if pull_in is None:
        kp_steps, ki_steps = (np.array([step], dtype=np.int64) for step in settings.steps())
        window, run_limit, stage_limit = cycles + 1, 0, cycles + 1
    else:
        kp_steps, ki_steps = pull_in.steps(settings)
        window, run_limit, stage_limit = int(pull_in.window), int(pull_in.run_limit), int(pull_in.stage_limit)
        if min(window, run_limit, stage_limit) < 1:
            raise ValueError("a pull-in needs a window, a run limit and a stage limit of at least one")

    if reference_phase is None:
        reference_phase = np.zeros(cycles)
    reference_phase = np.asarray(reference_phase, dtype=float)
    if reference_phase.shape != (cycles,) or not np.all(np.isfinite(reference_phase)):
        raise ValueError("reference phase must hold one finite value a cycle")
    jitter = np.zeros(cycles)
    if settings.sigma > 0:
        jitter = settings.sigma * np.random.default_rng(settings.seed).standard_normal(cycles)
    if previous_decision is None:
        previous_decision = phase_error < settings.offset

    # Oscillator lead at edge 0, in oscillator cycles
    lead = -(phase_error + reference_phase[0]) * table[integral >> FRACTION_BITS]

    record = LoopRecord(np.empty(cycles), *(np.empty(cycles, dtype=np.int64) for _ in range(4)))
    _engine(compiled)[2](table, settings.reference_period, float(settings.divide), kp_steps, ki_steps,
                         window, run_limit, stage_limit, integral, accumulator, int(bool(previous_decision)), lead,
                         reference_phase, jitter, float(settings.offset), *record)
    return record


# Phase wander in lock

def phase_wander(settings, table, integral, cycles=5000, settle=WANDER_SETTLE, phase_error=0.0, compiled=None):
    """Peak-to-peak phase of fb against the reference over `cycles` cycles in lock, in seconds.

    The loop starts at the integral word and phase_error, and its first `settle` cycles are
    dropped. The default of 1000 is twice what the tracking gear needs to come within 1 ps
    of lock from a 20 ps step. I's edges come from the same tank, whose phase moves with
    fb's over a reference cycle, so this is I's wander sampled once a reference cycle. The
    detector jitter is the settings' sigma and seed, and sigma 0 leaves the limit cycle and
    the delta-sigma pattern. A window shorter than the settling stretch sees too little of
    the slow wander and is refused.
    """
    # Check the counts
    for name, count in (("cycles", cycles), ("settle", settle)):
        if not np.isfinite(count) or int(count) != count or count < 0:
            raise ValueError(f"{name} = {count} is not a count")
    if cycles < max(settle, 2):
        raise ValueError(f"{cycles} cycles to measure, at least {max(settle, 2)} needed after {settle} to settle")

    # Run, then drop the settling cycles
    record = simulate(settings, table, int(settle + cycles), integral, phase_error=phase_error, compiled=compiled)
    return float(np.ptp(record.phase_error[int(settle):]))


# Jitter transfer

def jitter_transfer(settings, table, integral, frequencies_hz=TONES_HZ, amplitude=0.1e-12,
                    cycles=1 << 20, settle=1 << 13, compiled=None):
    """Closed-loop transfer from reference phase to oscillator phase at each frequency.

    Every tone is moved to the nearest whole number of periods in the record and
    measured by correlation over `cycles` after `settle`. Returns (frequencies, complex gain).
    """
    frequencies_hz = np.atleast_1d(np.asarray(frequencies_hz, dtype=float))
    if frequencies_hz.size == 0 or np.any(frequencies_hz <= 0):
        raise ValueError("tone frequencies must be positive")
    period = settings.reference_period
    length = cycles * period
    bins = np.round(frequencies_hz * length).astype(int)
    if np.any(bins < 1) or np.any(bins >= cycles // 2):
        raise ValueError("a tone lies outside the record's resolution")

    index = np.arange(settle + cycles)
    window = slice(settle, None)
    gain = np.empty(bins.size, dtype=complex)
    for number, tone in enumerate(bins):
        reference = amplitude * np.sin(2 * np.pi * tone * index / cycles)
        record = simulate(settings, table, settle + cycles, integral,
                          reference_phase=reference, compiled=compiled)
        output = record.phase_error + reference
        carrier = np.exp(-2j * np.pi * tone * index[window] / cycles)
        gain[number] = np.sum(output[window] * carrier) / np.sum(reference[window] * carrier)
    return bins / length, gain


def bandwidth(frequencies_hz, gain):
    """-3 dB frequency (log-interpolated, beyond the peak) and peaking in dB of a transfer."""
    frequencies_hz = np.asarray(frequencies_hz, dtype=float)
    level = 20 * np.log10(np.abs(np.asarray(gain)))
    if frequencies_hz.size < 2 or np.any(np.diff(frequencies_hz) <= 0):
        raise ValueError("frequencies must rise and number at least two")
    if not np.all(np.isfinite(level)):
        raise ValueError("transfer holds a zero or non-finite gain")
    peak = int(np.argmax(level))
    below = np.flatnonzero(level[peak:] < -3.0)
    if below.size == 0:
        raise ValueError("the transfer never falls 3 dB below its low-frequency level")
    upper = peak + below[0]
    if upper == 0:
        raise ValueError("the transfer is already 3 dB down at the lowest tone")
    lower = upper - 1
    fraction = (-3.0 - level[lower]) / (level[upper] - level[lower])
    corner = np.exp(np.log(frequencies_hz[lower]) + fraction * np.log(frequencies_hz[upper] / frequencies_hz[lower]))
    return float(corner), float(max(level[peak], 0.0))


def loop_bandwidth(settings, table, integral, seeds=(1, 2, 3, 4), frequencies_hz=GEAR_TONES_HZ,
                   cycles=1 << 20, compiled=None, map=map):
    """-3 dB frequency and peaking of the transfer averaged over detector-jitter seeds.

    map runs the seeds, so a process pool's map can run them side by side."""
    if len(seeds) == 0:
        raise ValueError("at least one seed is needed")
    runs = list(map(partial(jitter_transfer, table=table, integral=integral, frequencies_hz=frequencies_hz,
                            cycles=cycles, compiled=compiled),
                    [replace(settings, seed=seed) for seed in seeds]))
    return bandwidth(runs[0][0], np.mean([gain for _, gain in runs], axis=0))


class GearFigures(NamedTuple):
    ratio: float
    tracking_hz: float
    tracking_peaking_db: float
    acquisition_hz: float
    acquisition_peaking_db: float


def gear_ratio(settings, table, integral, **options):
    """Acquisition bandwidth over tracking bandwidth at the settings' gains and gear factors."""
    tracking = loop_bandwidth(replace(settings, acquisition=False), table, integral, **options)
    acquisition = loop_bandwidth(replace(settings, acquisition=True), table, integral, **options)
    return GearFigures(acquisition[0] / tracking[0], *tracking, *acquisition)


def calibrated_transfer(table, reference_hz, sigma, offset=0.0, integral=None, **options):
    """Gear figures of the loop at the gains that calibration sets on this band."""
    kp, ki, _ = calibrated_gains(table, reference_hz)
    if integral is None:
        integral = lock_integral(table, DIVIDE * reference_hz)
    settings = LoopSettings(kp, ki, sigma=sigma, offset=offset, reference_hz=reference_hz)
    return gear_ratio(settings, table, integral, **options)


# Lock and agreement

def lock_cycle(phase_error, decision, reference_period=1 / REFERENCE_HZ, window=64,
               ppm=100.0, longest_run=16, phase_limit=20e-12):
    """First cycle ending a window that meets the lock criterion, and the first after which all do.

    Over a window of cycles the fb period (from fb edge n - window to n) must be within
    ppm of the reference's, no run of equal decisions inside it longer than longest_run,
    and every phase error within phase_limit. Returns (-1, -1) when no window meets it.
    """
    phase_error = np.asarray(phase_error, dtype=float)
    decision = np.asarray(decision)
    if phase_error.ndim != 1 or phase_error.shape != decision.shape:
        raise ValueError("phase error and decision records differ in shape")
    if phase_error.size <= window:
        raise ValueError(f"{phase_error.size} cycles recorded, more than {window} needed")
    if not np.all(np.isfinite(phase_error)):
        raise ValueError("phase error holds NaN or infinite values")

    # Length of the run of equal decisions ending at each cycle
    run = np.ones(decision.size, dtype=np.int64)
    for n in range(1, decision.size):
        if decision[n] == decision[n - 1]:
            run[n] = run[n - 1] + 1

    good = np.zeros(decision.size, dtype=bool)
    drift_limit = ppm * 1e-6 * reference_period * window
    for n in range(window, decision.size):
        start = n - window + 1
        inside = np.minimum(run[start:n + 1], np.arange(1, window + 1))
        good[n] = (abs(phase_error[n] - phase_error[n - window]) <= drift_limit
                   and inside.max() <= longest_run
                   and np.all(np.abs(phase_error[start:n + 1]) <= phase_limit))
    passing = np.flatnonzero(good)
    if passing.size == 0:
        return -1, -1
    if not good[-1]:
        return int(passing[0]), -1
    failing = np.flatnonzero(~good[window:])
    holds = window + failing[-1] + 1 if failing.size else window
    return int(passing[0]), int(holds)


def model_error_pct(model, transistors, model_step=0, transistor_step=0, cycles=None):
    """RMS difference of two per-cycle phase-error records, as % of the transistors' RMS.

    The records are aligned so that model[model_step] and transistors[transistor_step]
    are the step's cycle. The comparison covers `cycles` cycles from the step, by
    default all the transistor record holds after it, and the model must cover them.
    """
    if model is None or transistors is None:
        raise ValueError("a phase-error record is missing")
    model = np.asarray(model, dtype=float)
    transistors = np.asarray(transistors, dtype=float)
    if model.ndim != 1 or transistors.ndim != 1:
        raise ValueError("phase-error records must be one-dimensional")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(transistors))):
        raise ValueError("a phase-error record holds NaN or infinite values")
    for name, step, record in (("model", model_step, model), ("transistor", transistor_step, transistors)):
        if int(step) != step or not 0 <= step < record.size:
            raise ValueError(f"{name} step cycle {step} is outside its record of {record.size}")
    if cycles is None:
        cycles = transistors.size - transistor_step
    if int(cycles) != cycles or cycles < 2:
        raise ValueError(f"{cycles} cycles to compare, at least 2 needed")
    for name, step, record in (("model", model_step, model), ("transistor", transistor_step, transistors)):
        if record.size - step < cycles:
            raise ValueError(f"{name} record holds {record.size - step} cycles after the step, {cycles} needed")

    reference = transistors[transistor_step:transistor_step + cycles]
    scale = np.sqrt(np.mean(reference**2))
    if scale == 0:
        raise ValueError("the transistor record is all zero")
    difference = model[model_step:model_step + cycles] - reference
    return float(100.0 * np.sqrt(np.mean(difference**2)) / scale)
