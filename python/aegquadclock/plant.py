"""Analog plant around the logic"""

import json
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable, Optional, Union

import numpy as np

from . import johnson, model

BANDS = 32
STATE_STEPS = 8
CYCLES_PER_STATE = model.DIVIDE // STATE_STEPS
REFERENCES_HZ = (121.9e6, 125.0e6, 128.1e6)

COCOTB_DIR = Path(__file__).resolve().parents[2] / "tests" / "cocotb"

# Typical figures of the first loop (tuning bench and loop bench at tt)
TYPICAL_FMAX_HZ = 4.413e9
TYPICAL_FMIN_HZ = 3.632e9
TYPICAL_FINE_SPAN_STEPS = 5.2
TYPICAL_DRIFT_STEPS = 1.40
TYPICAL_APERTURE_S = 42.5e-12
TYPICAL_SIGMA_S = 0.35e-12

# Drift of the tank at fixed codes is taken over the whole temperature range
DRIFT_SPAN_K = 165.0

# Assumed start delay of the tank after osc_pd falls, and the state flops' sampling skew and window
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


def calibrated_transfer(fit, reference_hz=None, **options):
    """Tracking and acquisition figures of the calibrated loop on the band that locks the target."""
    reference_hz = reference_hz or fit.reference_hz
    coarse, integral = model.lock_codes(model.DIVIDE * reference_hz, list(fit.tables))
    return model.calibrated_transfer(fit.tables[coarse], reference_hz, fit.detector_sigma_s,
                                     fit.detector_offset_s, integral, **options)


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
        self.frequencies = []

        # Faults a bench may set while running
        self.coarse_shift = 0
        self.frequency_offset = 0.0

    # Oscillator

    def _static_hz(self, coarse, fine):
        shifted = min(max(coarse + self.coarse_shift, 0), BANDS - 1)
        hz = self.fit.frequency(shifted, fine) * (1 + self.frequency_offset)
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

    def slips(self):
        """Whole reference periods that fb has slipped since the tank started."""
        return int(round(self.phase_error * self.reference_hz))

    def frequency_error(self, cycles=512):
        """Mean tank frequency over the last cycles against 32 times the reference, as a fraction."""
        recent = np.asarray(self.frequencies[-cycles:])
        if recent.size < cycles:
            return math.nan
        return float(np.mean(recent) / (model.DIVIDE * self.reference_hz) - 1)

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
        self.frequencies.append(hz if self.running else 0.0)
        if not self.running:
            self.cycle += 1
            return 0, self.div_state_word()

        # Time fb from the tank's lead at this edge, as the model does
        turns = math.floor(self.lead / model.DIVIDE + 0.5)
        near = self.lead - turns * model.DIVIDE
        if near >= 0.0:
            error = -near / self.previous_hz
        else:
            error = -near / hz
        self.phase_error = error - turns * self.period + self.fit.divider_delay_s
        early = self._decide(self.phase_error)

        self.lead += hz * self.period - model.DIVIDE
        self.previous_hz = hz
        self.state = self._sample_state(self.lead, hz)
        self.cycle += 1
        return early, self.div_state_word()


# Logic under cocotb

REGISTERS = {"control": 0, "status": 1, "coarse": 2, "fine": 3, "fraction": 4, "kp": 5, "ki": 6, "count": 7,
             "kf": 8, "kp_kf": 9, "ki_kf": 10, "gear": 11, "monitor": 12, "lock_cycles": 13, "losses": 14,
             "monitor_code": 15}
SEQUENCER_STATES = {"idle": 0, "osc_start": 1, "band_search": 2, "band_select": 3, "calibrate": 4, "compute": 5,
                    "pull_in": 6, "acquire": 7, "lock_detect": 8, "track": 9, "fail": 10, "manual": 11}
LOGIC_SOURCES = ("reset_sync", "state_counter", "count_gate", "run_length", "decision_window", "lock_detector",
                 "divider", "gain_stage", "sequencer", "loop_filter", "register_block", "monitor_search",
                 "pll_logic")
DECISION_DELAY_NS = 2
RESET_RELEASE_CYCLES = 3


class Harness:
    """The logic's ports around a plant, one reference cycle a call."""

    def __init__(self, dut, plant_):
        self.dut = dut
        self.plant = plant_
        self.cycle = 0
        self.writes = []
        self.read_address = REGISTERS["status"]
        self.last = {}
        self.trace = []
        self.bus_address = REGISTERS["status"]
        self.last_status = 0

    async def start(self, reset_cycles=4):
        import cocotb
        from cocotb.clock import Clock

        dut = self.dut
        period_ps = int(round(1e12 / self.plant.reference_hz))
        cocotb.start_soon(Clock(dut.ref_clk, period_ps, unit="ps").start())
        for name, value in (("early", 0), ("div_state", 0), ("mon_decision", 0), ("reg_addr", self.read_address),
                            ("reg_wdata", 0), ("reg_we", 0), ("rst_n", 0)):
            getattr(dut, name).value = value
        await self.reset(self.plant, reset_cycles)

    async def reset(self, plant_, cycles=4):
        """Hold rst_n low with a new plant, then release it."""
        self.plant = plant_
        self.writes = []
        self.read_address = REGISTERS["status"]
        self.dut.rst_n.value = 0
        for _ in range(cycles):
            await self.step()
        self.dut.rst_n.value = 1
        self.cycle = 0
        self.trace = []

        # The logic releases its own reset two edges later, so a write before then is lost
        for _ in range(RESET_RELEASE_CYCLES):
            await self.step()

    async def edge(self):
        from cocotb.triggers import ReadOnly, RisingEdge

        await RisingEdge(self.dut.ref_clk)
        await ReadOnly()
        self.last = {name: getattr(self.dut, name).value for name in ("coarse", "fine", "osc_pd", "locked", "reg_rdata",
                                                                   "mon_en", "mon_tap")}

        # Keep the status and the sequencer's steps while the status register is on the bus
        if self.bus_address == REGISTERS["status"] and self.last["reg_rdata"].is_resolvable:
            self.last_status = int(self.last["reg_rdata"])
            state = (self.last_status >> 4) & 63
            if not self.trace or self.trace[-1][1] != state:
                self.trace.append((self.cycle, state))
        return self.last

    async def step(self):
        """Run one reference cycle and return the outputs after its edge."""
        from cocotb.triggers import Timer

        outputs = await self.edge()
        await Timer(DECISION_DELAY_NS, unit="ns")
        dut = self.dut
        early, state = self.plant.step(int(outputs["coarse"]), int(outputs["fine"]), int(outputs["osc_pd"]))
        dut.early.value = early
        dut.div_state.value = state

        # Drive the monitor's comparator where the plant models one
        comparator = getattr(self.plant, "comparator", None)
        if comparator is not None:
            dut.mon_decision.value = comparator(int(outputs["mon_en"]), int(outputs["mon_tap"]))

        # Present the next register access for the coming edge
        if self.writes:
            address, data = self.writes.pop(0)
            dut.reg_wdata.value = data
            dut.reg_we.value = 1
        else:
            address = self.read_address
            dut.reg_we.value = 0
        dut.reg_addr.value = address
        self.bus_address = address
        self.cycle += 1
        return outputs

    def trace_text(self):
        names = {value: key for key, value in SEQUENCER_STATES.items()}
        return " ".join(f"{names.get(state & 15, state & 15)}/{state >> 4}@{cycle}" for cycle, state in self.trace)

    def status(self):
        word = self.last_status
        return {"locked": word & 1, "cal_fail": (word >> 1) & 1, "fine_end": (word >> 2) & 1,
                "osc_fail": (word >> 3) & 1, "state": (word >> 4) & 15, "gear": (word >> 8) & 3}

    async def write(self, name, data):
        """Write a register, and step until the status is on the bus again."""
        self.writes.append((REGISTERS[name], int(data) & 0xFFFF))
        while self.writes:
            await self.step()
        await self.step()
        await self.step()

    async def read(self, name):
        self.read_address = REGISTERS[name]
        await self.step()
        await self.step()
        word = self.last["reg_rdata"]
        if not word.is_resolvable:
            raise ValueError(f"register {name} reads {word}")
        self.read_address = REGISTERS["status"]
        await self.step()
        await self.step()
        return int(word)

    async def until(self, condition, limit):
        """Step until condition(harness) holds; return the cycles taken, or None."""
        for count in range(limit):
            await self.step()
            if condition(self):
                return count + 1
        return None


def logic_sources(rtl_dir):
    rtl_dir = Path(rtl_dir)
    sources = [rtl_dir / f"{name}.sv" for name in LOGIC_SOURCES]
    missing = [str(path) for path in sources if not path.is_file()]
    if missing:
        raise FileNotFoundError(f"logic sources missing: {', '.join(missing)}")
    return sources


def run_cocotb(rtl_dir, test_module, build_dir, settings, tests=None):
    """Build pll_logic in Icarus and run a cocotb module; return the results it wrote."""
    from cocotb_tools.runner import get_runner

    build_dir = Path(build_dir).resolve()
    build_dir.mkdir(parents=True, exist_ok=True)
    results = build_dir / f"{test_module}.json"
    if results.exists():
        results.unlink()
    runner = get_runner("icarus")
    runner.build(sources=logic_sources(rtl_dir), hdl_toplevel="pll_logic", build_dir=build_dir,
                 timescale=("1ns", "1ps"), always=True, build_args=["-Wall", "-Wno-timescale"])
    if str(COCOTB_DIR) not in sys.path:
        sys.path.insert(0, str(COCOTB_DIR))
    # Pass the settings as a file, because the fit's tables overflow the environment
    settings_file = build_dir / f"{test_module}_settings.json"
    settings_file.write_text(json.dumps(settings))
    environment = {"AEGQUADCLOCK_SETTINGS": str(settings_file), "AEGQUADCLOCK_RESULTS": str(results)}
    runner.test(hdl_toplevel="pll_logic", test_module=test_module, build_dir=build_dir, test_dir=build_dir,
                extra_env=environment, testcase=tests)
    if not results.is_file():
        raise RuntimeError(f"{test_module} wrote no results, so the simulation did not run")
    return json.loads(results.read_text())


def load_settings():
    """Settings that run_cocotb handed to the simulation."""
    import os

    return json.loads(Path(os.environ["AEGQUADCLOCK_SETTINGS"]).read_text())


def save_results(results):
    import os

    Path(os.environ["AEGQUADCLOCK_RESULTS"]).write_text(json.dumps(results))


def fit_to_json(fit):
    return {"bands_hz": fit.bands_hz.tolist(), "fine_curve": fit.tables.tolist(),
            **{name: getattr(fit, name) for name in ("fine_tail_fraction", "fine_tail_tau_s", "coarse_settle_tau_s",
                                                     "detector_offset_s", "detector_sigma_s", "metastable_window_s",
                                                     "divider_delay_s", "reference_hz")}}


def fit_from_json(data):
    return CornerFit(**{**data, "bands_hz": np.array(data["bands_hz"]), "fine_curve": np.array(data["fine_curve"])})


# Cold start

COLD_START_LIMIT_S = 100e-6


def cold_start_runs(fit, seeds):
    """Targets at band edges inside the operating range, and a seed for each run."""
    low, high = 32 * REFERENCES_HZ[0], 32 * REFERENCES_HZ[-1]
    edges = [(coarse, (fit.bands_hz[coarse] + fit.bands_hz[coarse + 1]) / 2) for coarse in range(BANDS - 1)]
    edges = [(coarse, hz) for coarse, hz in edges if low <= hz <= high]
    if not edges:
        raise ValueError("no band edge lies inside the operating range")
    runs = []
    for seed in seeds:
        rng = np.random.default_rng([seed, 7])
        coarse, hz = edges[int(rng.integers(len(edges)))]
        target = hz + rng.uniform(-0.05, 0.05) * fit.step_hz()
        runs.append({"seed": int(seed), "reference_hz": float(min(max(target, low), high) / 32)})
    return runs


async def cold_start_run(harness, fit, seed, reference_hz, limit_s=COLD_START_LIMIT_S, **options):
    """One cold start from reset release; returns (lock time in us or None, the plant)."""
    plant_ = Plant(fit, seed=seed, reference_hz=reference_hz, **options)
    await harness.reset(plant_)
    found = await harness.until(lambda h: int(h.last["locked"]) == 1, int(limit_s * reference_hz))
    return (None if found is None else harness.cycle / reference_hz * 1e6), plant_


def cold_start(fit, seeds, rtl_dir, build_dir="build/cold_start"):
    """Lock times in us of cold starts of the logic in Icarus around the plant, None where no lock."""
    seeds = list(seeds)
    if not seeds:
        raise ValueError("at least one seed is needed")
    settings = {"fit": fit_to_json(fit), "runs": cold_start_runs(fit, seeds)}
    results = run_cocotb(rtl_dir, "cold_start", build_dir, settings)
    times = {run["seed"]: run["lock_us"] for run in results["runs"]}
    if set(times) != set(seeds):
        raise RuntimeError("the cold-start simulation returned another set of runs")
    return [times[seed] for seed in seeds]
