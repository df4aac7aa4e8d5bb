"""Self-checking cases of the logic around the plant"""

import math
import time

import cocotb
import numpy as np

from aegquadclock import johnson, model, plant

LOCK_LIMIT_US = 60.0
COUNT_TOLERANCE = 2
FALSE_LOCK_FRACTION = COUNT_TOLERANCE / 4096
FALSE_LOCK_WINDOW = 256
FALSE_LOCK_GRACE = 2 * 512 + 64
RAMP_S = 3.6e-3
MID_COARSE = 16
MID_FINE = 1024
MONITOR_STEP_DEG = 0.5
MONITOR_REST_DEG = -90.0
MONITOR_POLE_HZ = 5e6
MONITOR_SLOW_POLE_HZ = 2.5e6
MONITOR_SETTLE_RESET = 64
MONITOR_SEARCH_CYCLES = 6 * (MONITOR_SETTLE_RESET + 4)
MONITOR_SEARCH_LIMIT = 2 * MONITOR_SEARCH_CYCLES
COUNT_GATE_CYCLES = 512


class Scripted:
    """Stands in for the plant where a case sets the decisions itself."""

    def __init__(self, reference_hz, decisions):
        self.reference_hz = reference_hz
        self.decisions = decisions
        self.cycle = 0

    def step(self, coarse, fine, osc_pd):
        early = self.decisions(self.cycle)
        self.cycle += 1
        return early, 0


def locked(harness):
    return int(harness.last["locked"]) == 1


def in_state(name):
    return lambda harness: harness.status()["state"] == plant.SEQUENCER_STATES[name]


class Watch:
    """Counts false locks and lock drops while a case runs.

    A false lock is locked asserted while the tank is off frequency, or held for longer
    than two count gates after the tank has gone off, since a 512-cycle gate must end
    before the count can see a wrong frequency.
    """

    def __init__(self, harness):
        self.harness = harness
        self.false_locks = 0
        self.drops = 0
        self.was_locked = False
        self.wrong_locked = 0

    async def step(self):
        outputs = await self.harness.step()
        now = int(outputs["locked"]) == 1
        error = self.harness.plant.frequency_error(FALSE_LOCK_WINDOW)
        wrong = bool(np.isfinite(error) and abs(error) > FALSE_LOCK_FRACTION)
        self.wrong_locked = self.wrong_locked + 1 if now and wrong else 0
        if (now and wrong and not self.was_locked) or self.wrong_locked == FALSE_LOCK_GRACE:
            self.false_locks += 1
        if self.was_locked and not now:
            self.drops += 1
        self.was_locked = now
        return outputs

    async def run(self, cycles):
        for _ in range(cycles):
            await self.step()

    async def until(self, condition, limit):
        for count in range(limit):
            await self.step()
            if condition(self.harness):
                return count + 1
        return None


async def start_and_lock(harness, fit, seed, reference_hz=None, limit_us=LOCK_LIMIT_US, **options):
    reference_hz = reference_hz or fit.reference_hz
    plant_ = plant.Plant(fit, seed=seed, reference_hz=reference_hz, **options)
    await harness.reset(plant_)
    watch = Watch(harness)
    found = await watch.until(locked, int(limit_us * 1e-6 * reference_hz))
    return (None if found is None else harness.cycle), watch


def lock_text(cycles, reference_hz):
    return "no lock" if cycles is None else f"lock after {cycles / reference_hz * 1e6:.1f} us"


# Cold start

def cold_start_case(reference_hz, seed):
    async def case(harness, fit):
        cycles, watch = await start_and_lock(harness, fit, seed, reference_hz)
        status = harness.status()
        await watch.run(600)
        error = harness.plant.frequency_error()
        ok = (cycles is not None and watch.false_locks == 0 and status["cal_fail"] == 0
              and abs(error) < FALSE_LOCK_FRACTION and locked(harness))
        return ok, (f"{lock_text(cycles, reference_hz)}, coarse {int(harness.last['coarse'])}, "
                    f"fine {int(harness.last['fine'])}, error {error * 1e6:.1f} ppm, false-lock cycles {watch.false_locks}")
    return case


def band_targets(fit):
    """Targets across the band nearest 4.0 GHz, its last 5 % included."""
    coarse = int(np.argmin(np.abs(fit.bands_hz - 4.0e9)))
    low, high = fit.bands_hz[coarse + 1], fit.bands_hz[coarse]
    return [(fraction, high - fraction * (high - low)) for fraction in (0.0, 0.25, 0.5, 0.75, 0.95, 0.99)]


# Pipeline latency (R2)

async def latency(harness, fit):
    pulse = 200
    scripted = Scripted(fit.reference_hz, lambda cycle: 1 if cycle == pulse else 0)
    await harness.reset(scripted)
    await harness.write("control", 0b11)
    # Half an LSB each way about a half-LSB integral keeps the word whole, so the modulator is still
    await harness.write("kp", model.ONE >> 1)
    await harness.write("ki", 0)
    await harness.write("fraction", model.ONE >> 1)
    await harness.write("fine", 1000)
    codes = {}
    while scripted.cycle < pulse + 20:
        outputs = await harness.step()
        codes[scripted.cycle - 1] = int(outputs["fine"])
    quiet = codes[pulse - 5]
    changed = [cycle - pulse for cycle in sorted(codes) if cycle >= pulse and codes[cycle] != quiet]
    measured = changed[0] if changed else None
    return measured == model.PIPELINE_DEPTH, (f"decision reaches fine after {measured} edges, "
                                              f"model {model.PIPELINE_DEPTH}")


# Temperature ramp (R4)

async def temperature_ramp(harness, fit):
    cycles, watch = await start_and_lock(harness, fit, seed=41)
    if cycles is None:
        return False, "no lock before the ramp"
    await watch.run(1000)

    # Ramp 165 K in 3.6 ms, which asks the integral for about half its slew in tracking
    start = harness.plant.cycle * harness.plant.period
    harness.plant.temperature = lambda now: 165.0 * min(max((now - start) / RAMP_S, 0.0), 1.0)
    coarse = int(harness.last["coarse"])
    fine_before = int(harness.last["fine"])
    changes = 0
    for _ in range(int(RAMP_S * harness.plant.reference_hz) + 2000):
        await watch.step()
        changes += int(harness.last["coarse"]) != coarse
    ok = watch.drops == 0 and changes == 0 and watch.false_locks == 0 and locked(harness)
    return ok, (f"165 K over {RAMP_S * 1e3:.1f} ms: fine {fine_before} to {int(harness.last['fine'])}, "
                f"lock drops {watch.drops}, cycles on another band {changes}")


# Counter samples (R5)

async def state_samples(harness, fit):
    offset = 3.3 / 4096
    coarse, fine = 14, 1100
    reference_hz = fit.frequency(coarse, fine) / model.DIVIDE / (1 + offset)
    plant_ = plant.Plant(fit, seed=51, reference_hz=reference_hz, start_delay_s=0.0, state_skew_s=0.5e-9,
                         state_window_s=200e-12)
    await harness.reset(plant_)
    await harness.write("control", 0b11)
    await harness.write("kp", 0)
    await harness.write("ki", 0)
    await harness.write("coarse", coarse)
    await harness.write("fraction", 0)
    await harness.write("fine", fine)
    for _ in range(1100):
        await harness.step()
    expected = 4096 * (1 + offset)
    counts = []
    for _ in range(6):
        for _ in range(520):
            await harness.step()
        counts.append(await harness.read("count"))
    errors = [count - expected for count in counts]
    ok = all(abs(error) <= COUNT_TOLERANCE for error in errors)
    return ok, f"counts {counts} against {expected:.1f}, worst error {max(errors, key=abs):+.1f}"


# Start faults (R6)

async def late_start(harness, fit):
    cycles, watch = await start_and_lock(harness, fit, seed=61, start_delay_s=5e-6, limit_us=LOCK_LIMIT_US + 5)
    await watch.run(600)
    error = harness.plant.frequency_error()
    ok = cycles is not None and watch.false_locks == 0 and abs(error) < FALSE_LOCK_FRACTION
    return ok, f"{lock_text(cycles, fit.reference_hz)}, error {error * 1e6:.1f} ppm, false-lock cycles {watch.false_locks}"


async def band_off(harness, fit):
    cycles, watch = await start_and_lock(harness, fit, seed=62)
    if cycles is None:
        return False, "no lock before the band was forced off"
    await watch.run(600)
    start = int(harness.last["coarse"])
    shift = 6 if start < 16 else -6
    harness.plant.coarse_shift = shift
    searched = await watch.until(in_state("band_search"), 20000)
    relock = await watch.until(locked, int(LOCK_LIMIT_US * 1e-6 * fit.reference_hz))
    await watch.run(600)
    error = harness.plant.frequency_error()
    ok = (searched is not None and relock is not None and watch.false_locks == 0
          and abs(error) < FALSE_LOCK_FRACTION and int(harness.last["coarse"]) == start - shift)
    return ok, (f"band {shift:+d} steps: band search after {searched} cycles, relock after {relock}, "
                f"coarse {start} to {int(harness.last['coarse'])}, false-lock cycles {watch.false_locks}")


async def never_starts(harness, fit):
    plant_ = plant.Plant(fit, seed=63, starts=False)
    await harness.reset(plant_)
    watch = Watch(harness)
    failed = await watch.until(lambda h: h.status()["cal_fail"] == 1, 40000)
    await watch.run(100)
    status = harness.status()
    coarse, fine = int(harness.last["coarse"]), int(harness.last["fine"])
    ok = (failed is not None and status["osc_fail"] == 1 and coarse == MID_COARSE and fine == MID_FINE
          and not locked(harness) and watch.drops == 0)
    return ok, (f"cal_fail after {failed} cycles, osc_fail {status['osc_fail']}, codes {coarse}, {fine}, "
                f"locked {int(harness.last['locked'])}")


# Phase step in tracking (R8)

async def phase_step(harness, fit):
    cycles, watch = await start_and_lock(harness, fit, seed=81)
    if cycles is None:
        return False, "no lock before the step"
    await watch.until(in_state("track"), 5000)
    await watch.run(1000)
    losses = await harness.read("losses")
    step_cycle = harness.plant.cycle
    harness.plant.reference_phase = lambda cycle: 20e-12 if cycle >= step_cycle else 0.0
    await watch.run(3000)
    after = await harness.read("losses")
    ok = watch.drops == 0 and after == losses and locked(harness)
    return ok, f"20 ps step in tracking: lock drops {watch.drops}, losses {losses} to {after}"


# Preset residual (S2)

async def preset_residual(harness, fit):
    plant_ = plant.Plant(fit, seed=91)
    await harness.reset(plant_)
    watch = Watch(harness)
    entered = await watch.until(in_state("pull_in"), 20000)
    if entered is None:
        return False, "pull-in never started"

    # Leave exactly 1 MHz at the preset
    coarse, fine = int(harness.last["coarse"]), int(harness.last["fine"])
    residual = fit.frequency(coarse, fine) / (model.DIVIDE * plant_.reference_hz) - 1
    wanted = 1e6 / (model.DIVIDE * plant_.reference_hz)
    plant_.frequency_offset = (1 + (wanted if residual >= 0 else -wanted)) / (1 + residual) - 1
    begun = harness.cycle
    relock = await watch.until(locked, int(LOCK_LIMIT_US * 1e-6 * fit.reference_hz))
    losses = await harness.read("losses")
    returns = sum(1 for cycle, state in harness.trace if cycle > begun and state & 15 == plant.SEQUENCER_STATES["acquire"])
    ok = relock is not None and losses == 0 and watch.false_locks == 0
    shown = "never" if relock is None else f"{relock / plant_.reference_hz * 1e6:.1f} us"
    return ok, f"1 MHz residual: lock {shown} after pull-in began, losses {losses}, acquisition entries {returns}"


# Cycle slip (F7)

async def cycle_slip(harness, fit):
    cycles, watch = await start_and_lock(harness, fit, seed=71)
    if cycles is None:
        return False, "no lock before the step"
    await watch.until(in_state("track"), 5000)
    await watch.run(500)

    # Move the reference 5 ns late. Because the detector wraps, fb should meet it 3 ns early
    # instead, one period away.
    plant_ = harness.plant
    before = plant_.phase_error
    step_cycle = plant_.cycle
    plant_.reference_phase = lambda cycle: 5e-9 if cycle >= step_cycle else 0.0
    relock = await watch.until(lambda h: locked(h) and watch.drops > 0, int(LOCK_LIMIT_US * 1e-6 * fit.reference_hz))
    await watch.run(2000)
    moved = plant_.phase_error - before
    settled = plant_.phase_error
    await watch.run(2000)
    drift = plant_.phase_error - settled
    slipped = abs(moved - 5e-9) > plant_.period / 2
    ok = slipped and relock is not None and abs(drift) < 20e-12 and watch.false_locks == 0
    shown = "never" if relock is None else f"{relock / fit.reference_hz * 1e6:.1f} us"
    return ok, (f"5 ns reference step: fb moved {moved * 1e9:+.2f} ns ({'one period slipped' if slipped else 'no slip'}), "
                f"lock drops {watch.drops}, relock {shown}, drift afterwards {drift * 1e12:.1f} ps")


async def frequency_step(harness, fit):
    cycles, watch = await start_and_lock(harness, fit, seed=72)
    if cycles is None:
        return False, "no lock before the step"
    await watch.until(in_state("track"), 5000)
    await watch.run(500)
    harness.plant.frequency_offset = 1e6 / (model.DIVIDE * harness.plant.reference_hz)
    first = harness.plant.slips()
    limit = int(LOCK_LIMIT_US * 1e-6 * fit.reference_hz)
    relock = await watch.until(lambda h: locked(h) and watch.drops > 0, limit)
    if relock is None:
        relock_late = await watch.until(lambda h: locked(h) and watch.drops > 0, 8 * limit)
        late = "never" if relock_late is None else f"{(limit + relock_late) / fit.reference_hz * 1e6:.0f} us"
    held = watch.drops == 0 and locked(harness)
    ok = (held or relock is not None) and watch.false_locks == 0
    shown = "held lock" if held else (f"relock {relock / fit.reference_hz * 1e6:.1f} us" if relock is not None
                                      else f"no relock in {LOCK_LIMIT_US:.0f} us (relock {late})")
    return ok, (f"1 MHz step in tracking: {shown}, lock drops {watch.drops}, "
                f"periods slipped {harness.plant.slips() - first}")


# Reset during calibration

async def reset_in_calibration(harness, fit):
    plant_ = plant.Plant(fit, seed=101)
    await harness.reset(plant_)
    watch = Watch(harness)
    found = await watch.until(in_state("calibrate"), 20000)
    if found is None:
        return False, "calibration never started"
    await watch.run(200)
    harness.dut.rst_n.value = 0
    for _ in range(3):
        outputs = await harness.step()
    unknown = [name for name, value in outputs.items() if not value.is_resolvable]
    harness.dut.rst_n.value = 1
    harness.cycle = 0
    harness.trace = []
    cycles = await watch.until(locked, int(LOCK_LIMIT_US * 1e-6 * fit.reference_hz))
    ok = not unknown and cycles is not None and watch.false_locks == 0
    return ok, f"unknown outputs in reset {unknown or 'none'}, {lock_text(cycles, fit.reference_hz)} after release"


# Registers

async def registers(harness, fit):
    plant_ = plant.Plant(fit, seed=111)
    await harness.reset(plant_)
    misses = []

    # Reset values that the model sets
    gear = await harness.read("gear")
    if gear != (model.GEAR_KI << 8 | model.GEAR_KP):
        misses.append(f"gear reset 0x{gear:04x}, model 0x{model.GEAR_KI << 8 | model.GEAR_KP:04x}")
    if await harness.read("monitor") != MONITOR_SETTLE_RESET:
        misses.append("monitor settling time is not 64 at reset")
    if await harness.read("monitor_code") != 32 << 8:
        misses.append("monitor tap is not 32, or a code is set, at reset")
    if (await harness.read("control")) & 1 != 1:
        misses.append("run is not set at reset")

    # Read back what is written
    for name, value in (("kp_kf", 0x1234), ("ki_kf", 0x0BCD), ("gear", 0x2A11), ("kp", 0x4321), ("ki", 0x00F0)):
        await harness.write(name, value)
        back = await harness.read(name)
        if back != value:
            misses.append(f"{name} wrote 0x{value:04x}, read 0x{back:04x}")
    await harness.write("monitor", 0x2D)
    if await harness.read("monitor") != 0x2D or int(harness.last["mon_en"]) != 0:
        misses.append("monitor settling time not taken, or a search started without its bit")

    # Read-only registers keep their contents (status, count and lock_cycles move by themselves)
    for name in ("kf", "losses", "monitor_code"):
        before = await harness.read(name)
        await harness.write(name, 0xFFFF ^ before)
        if await harness.read(name) != before:
            misses.append(f"{name} changed on a write")

    # Manual codes reach the bank
    await harness.write("control", 0b11)
    await harness.write("coarse", 21)
    await harness.write("fraction", 0)
    await harness.write("fine", 777)
    state = harness.status()["state"]
    if int(harness.last["coarse"]) != 21 or abs(int(harness.last["fine"]) - 777) > 1:
        misses.append(f"manual codes {int(harness.last['coarse'])}, {int(harness.last['fine'])}")
    if state != plant.SEQUENCER_STATES["manual"]:
        misses.append(f"manual state {state}")

    # Restart clears itself and returns to the oscillator start
    await harness.write("control", 0b101)
    control = await harness.read("control")
    if control & 0b100:
        misses.append("restart did not clear itself")
    started = await harness.until(in_state("osc_start"), 50)
    if started is None:
        misses.append("restart did not return to the oscillator start")
    return not misses, "; ".join(misses) or "every register as mapped"


# Quadrature monitor

class MonitorComparator:
    """The monitor's low-pass and clocked comparator around a fixed Q skew.

    The filtered XOR is kept in degrees of skew. It rests at -90 (the XOR output held low) while
    the monitor is off, and follows a single pole once it is enabled. The comparator decides 1
    when the filtered skew is at or above the tap's threshold, (tap - 32) x 0.5 degrees.
    """

    def __init__(self, skew_deg, reference_hz, pole_hz=MONITOR_POLE_HZ):
        self.skew_deg = skew_deg
        self.reference_hz = reference_hz
        self.decay = math.exp(-2 * math.pi * pole_hz / reference_hz)
        self.level = MONITOR_REST_DEG
        self.cycle = 0

    def step(self, coarse, fine, osc_pd):
        self.cycle += 1
        return 0, 0

    def comparator(self, enabled, tap):
        if not enabled:
            self.level = MONITOR_REST_DEG
            return 0
        self.level = self.skew_deg + (self.level - self.skew_deg) * self.decay
        return int(self.level >= (tap - 32) * MONITOR_STEP_DEG)


def monitor_expected(skew_deg):
    """The code that a comparator with thresholds on every tap gives for a skew."""
    return min(max(math.floor(skew_deg / MONITOR_STEP_DEG) + 32, 0), 63)


async def monitor_search(harness, limit=MONITOR_SEARCH_LIMIT):
    """Start a search, wait for done; return (code, cycles, mon_en after done, tap after done)."""
    await harness.write("monitor", 0x8000 | MONITOR_SETTLE_RESET)
    taken = None
    for count in range(limit):
        await harness.step()
        if int(harness.last["mon_en"]) == 0:
            taken = count + 1
            break
    state = await harness.read("monitor")
    word = await harness.read("monitor_code")
    if taken is None or not state & 0x4000 or state & 0x8000:
        return None, taken, int(harness.last["mon_en"]), (word >> 8) & 63
    return word & 63, taken, int(harness.last["mon_en"]), (word >> 8) & 63


def monitor_skew_case(skews, pole_hz=MONITOR_POLE_HZ):
    async def case(harness, fit):
        misses = []
        shown = []
        for skew in skews:
            await harness.reset(MonitorComparator(skew, fit.reference_hz, pole_hz))
            code, taken, enabled, tap = await monitor_search(harness)
            expected = monitor_expected(skew)
            shown.append(f"{skew:+.2f} deg: {code} ({expected})")
            if code != expected or enabled != 0 or tap != expected:
                misses.append(f"{skew:+.2f} deg gave code {code} and tap {tap} against {expected}, mon_en {enabled}")
            if taken is not None and taken > MONITOR_SEARCH_CYCLES:
                misses.append(f"{skew:+.2f} deg took {taken} cycles")
        return not misses, "; ".join(misses) or f"codes {', '.join(shown)}, pole {pole_hz / 1e6:.1f} MHz"
    return case


async def monitor_reset(harness, fit):
    skew = 6.3
    comparator = MonitorComparator(skew, fit.reference_hz)
    await harness.reset(comparator)
    await harness.write("monitor", 0x8000 | MONITOR_SETTLE_RESET)
    for _ in range(MONITOR_SEARCH_CYCLES // 2):
        await harness.step()
    midway = int(harness.last["mon_en"])

    # Reset in the middle of the search, and check the monitor is off and cleared
    harness.dut.rst_n.value = 0
    for _ in range(3):
        outputs = await harness.step()
    unknown = [name for name, value in outputs.items() if not value.is_resolvable]
    held = (int(outputs["mon_en"]), int(outputs["mon_tap"])) if not unknown else None
    harness.dut.rst_n.value = 1
    for _ in range(plant.RESET_RELEASE_CYCLES):
        await harness.step()
    state = await harness.read("monitor")
    word = await harness.read("monitor_code")

    # A new search after the reset still finds the skew
    comparator.skew_deg = -skew
    code, _, enabled, _ = await monitor_search(harness)
    expected = monitor_expected(-skew)
    ok = (midway == 1 and not unknown and held == (0, 32) and state == MONITOR_SETTLE_RESET
          and word & 0x3F3F == 32 << 8 and code == expected and enabled == 0)
    return ok, (f"mon_en {midway} midway, in reset mon_en and tap {held}, unknown {unknown or 'none'}, "
                f"after release monitor 0x{state:04x} and code word 0x{word:04x}, "
                f"next search {code} against {expected}")


class FixedOscillator:
    """div8's Johnson states from an oscillator at a fixed frequency, sampled on every reference edge."""

    def __init__(self, oscillator_hz, reference_hz):
        self.oscillator_hz = oscillator_hz
        self.reference_hz = reference_hz
        self.sequence = johnson.count_sequence()
        self.cycle = 0

    def step(self, coarse, fine, osc_pd):
        # The counter's states move once for every four tank cycles
        position = self.cycle * self.oscillator_hz / (plant.CYCLES_PER_STATE * self.reference_hz) + 0.37
        state = self.sequence[int(position) % plant.STATE_STEPS]
        self.cycle += 1
        return 0, sum(bit << index for index, bit in enumerate(state))


def frequency_monitor_case(oscillator_hz, reference_hz):
    async def case(harness, fit):
        await harness.reset(FixedOscillator(oscillator_hz, reference_hz))
        expected = COUNT_GATE_CYCLES * oscillator_hz / (plant.CYCLES_PER_STATE * reference_hz)
        counts = []
        for _ in range(4):
            for _ in range(COUNT_GATE_CYCLES + 8):
                await harness.step()
            counts.append(await harness.read("count"))
        shown = [count * reference_hz / COUNT_GATE_CYCLES * plant.CYCLES_PER_STATE / 1e9 for count in counts]
        ok = all(abs(count - expected) <= 1 for count in counts)
        return ok, (f"{oscillator_hz / 1e9:.4f} GHz at {reference_hz / 1e6:.1f} MHz: counts {counts} against "
                    f"{expected:.1f}, read as {', '.join(f'{value:.4f}' for value in shown)} GHz")
    return case


def cases(fit):
    listed = [(f"cold_start_{reference / 1e6:.1f}MHz", cold_start_case(reference, seed))
              for seed, reference in enumerate(plant.REFERENCES_HZ, start=1)]
    for number, (fraction, target) in enumerate(band_targets(fit)):
        listed.append((f"cold_start_band_{fraction * 100:.0f}pct", cold_start_case(target / model.DIVIDE, 10 + number)))
    listed += [
        ("R2_latency", latency),
        ("R4_temperature_ramp", temperature_ramp),
        ("R5_state_samples", state_samples),
        ("R6_late_start", late_start),
        ("R6_band_off", band_off),
        ("R6_never_starts", never_starts),
        ("R8_phase_step", phase_step),
        ("S2_preset_residual", preset_residual),
        ("F7_cycle_slip", cycle_slip),
        ("F7_frequency_step", frequency_step),
        ("reset_in_calibration", reset_in_calibration),
        ("registers", registers),
        ("monitor_negative_skew", monitor_skew_case((-0.2, -3.1, -7.9))),
        ("monitor_positive_skew", monitor_skew_case((0.1, 3.7, 8.05))),
        ("monitor_range_ends", monitor_skew_case((-16.0, -15.8, 15.6, -20.0, 20.0))),
        ("monitor_slow_pole", monitor_skew_case((-7.45, 7.55), pole_hz=MONITOR_SLOW_POLE_HZ)),
        ("monitor_reset_in_search", monitor_reset),
        ("frequency_monitor_3.9GHz", frequency_monitor_case(3.9e9, 125.0e6)),
        ("frequency_monitor_4.1GHz", frequency_monitor_case(4.1e9, 121.9e6)),
    ]
    return listed


@cocotb.test()
async def logic_cases(dut):
    settings = plant.load_settings()
    fit = plant.fit_from_json(settings["fit"])
    harness = plant.Harness(dut, plant.Plant(fit))
    await harness.start()

    results = []
    chosen = settings.get("cases")
    for name, case in cases(fit):
        if chosen and name not in chosen:
            continue
        begun = time.process_time()
        try:
            ok, detail = await case(harness, fit)
        except Exception as error:
            ok, detail = False, f"{type(error).__name__}: {error}"
        print(f"case {name}: {'pass' if ok else 'FAIL'} ({detail}) [{time.process_time() - begun:.1f} s]", flush=True)
        if not ok:
            print(f"  sequence: {harness.trace_text()}", flush=True)
        results.append({"name": name, "passed": bool(ok), "detail": detail})
        plant.save_results({"cases": results})
