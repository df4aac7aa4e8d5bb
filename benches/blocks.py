#!/usr/bin/env python3
"""Block bench and model fit"""

import heapq
import itertools
import multiprocessing
import os
import re
import resource
import subprocess
import sys
import threading
import time as clock
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor
from contextlib import contextmanager
from pathlib import Path

import numpy as np

ROOT = Path.cwd()
COIL = ROOT / "spice" / "coil.spice"
sys.path.insert(0, str(ROOT / "python"))
os.environ["PYTHONPATH"] = os.pathsep.join(filter(None, [str(ROOT / "python"), os.environ.get("PYTHONPATH")]))

from aegquadclock import bands, cores as project_cores, deckfile, edges, fit, johnson, model, noise, plant, spicerun, tuning  # noqa: E402
from aegquadclock.rawfile import read_raw  # noqa: E402
from aegquadclock.spicerun import BenchError  # noqa: E402

STEP = 5e-12
# The first two aperture rounds only bracket the flip, so they run at 5 ps. The last round and the
# metastability run, which give every detector figure, keep 2 ps: at 5 ps fast read the flip 0.2 ps
# late, the regeneration 2 % fast and bbpd's jitter 6 % high (a slower fb edge between samples).
DETECTOR_STEP = 2e-12
BRACKET_STEP = 5e-12
# Every oscillator run starts from the start run's state and spends LEAD_IN before its window
LEAD_IN = 0.5e-9
WINDOW = 1.5e-9
START_STOP = 8e-9
START_CYCLES = 8
START_BAND = 16
START_KICK = 0.045
TAIL_WINDOW = 2e-9
TAIL_BAND = 16
TAIL_CODES = (512, 1536)
FINE_CODES = [0, 256, 512, 768, 1023, 1024, 1280, 1536, 1792, 2047]
COARSE_STEP_TIME = 20e-9
COARSE_STOP = 8e-6
COARSE_MAX_STEP = 1e-9
# Impulse sensitivity by charge kicks at these corners only, where the jitter row is
KICK_CORNERS = ("tt",)
KICKS = 24
KICK_DECKS = 2
KICK_SPACING = 2.5e-9
KICK_WIDTH = 2e-12
KICK_CHARGE = 2e-15
ISF_CYCLES = 8
NOISE_PHASES = 8
BIAS_NODES = ("v(tankp)", "v(tankn)", "v(xdco.bp)", "v(xdco.bn)")
# Slow nodes held at the start run's averages: the bias cell's outputs and filter nodes, the tail, and the bases
SLOW_NODES = {"vbn": "v(vbn)", "bias_r": "v(xbias.r)", "vbd": "v(vbd)", "bias_rd": "v(xbias.rd)", "tail": "v(xdco.tailc)",
              "vbb": "v(xdco.vbb)", "bp": "v(xdco.bp)", "bn": "v(xdco.bn)"}
# Long enough for div8's first fb edges from state 0000 after the time before the window
CHAIN_STOP = LEAD_IN + 10e-9
REFERENCE_PERIOD = 8e-9
REFERENCE_DELAY = 4e-9
DETECTOR_CYCLES = 16
APERTURE_ROUNDS = 3
WARM_UP_LEAD = 300e-12
DECISION_ALLOWED = 2e-9
META_OFFSETS = [3e-12, 1e-12, 3e-13, 1e-13, 3e-14, 1e-14]
REFERENCE_JITTER = 0.3e-12
TARGET_HZ = 4.0e9
COLD_STARTS = 20
MODEL_CYCLES = 1 << 19
MODEL_SETTLE = 1 << 14
ERROR_FIT_FRACTION = 0.1
# ngspice processes at once, one of them held by the detector's chain from start to end
CORES = 4
# Run behind the loop bench's chain and ahead of the tuning decks when signoff runs every bench at once
NICENESS = 10
# Static runs in one deck, so that the static decks end together with the tail decks
RUNS_PER_DECK = 4

# Slot priorities: the detector's chain, the path to the jitter estimate, then the decks that only the fit needs
DETECTOR = 0
FIRST = 1
LATER = 2

START = clock.time()


def progress(message):
    print(f"blocks: {message}", file=sys.stderr, flush=True)


def finished(stage, begun):
    now = clock.time()
    progress(f"{stage} took {now - begun:.0f} s, {now - START:.0f} s into the bench")


# Running ngspice

class Cores:
    """Slots for ngspice processes, granted to the lowest priority number first, then in order of asking.

    LATER slots are held back until open() is called."""

    def __init__(self, count):
        self.free = count
        self.waiting = []
        self.tickets = itertools.count()
        self.opened = False
        self.stopped = False
        self.condition = threading.Condition()

    @contextmanager
    def slot(self, priority):

        # Wait for a free core and this ticket's turn
        with self.condition:
            ticket = (priority, next(self.tickets))
            heapq.heappush(self.waiting, ticket)
            self.condition.wait_for(lambda: self.stopped or (self.free > 0 and self.waiting[0] == ticket
                                                             and (priority < LATER or self.opened)))
            self.waiting.remove(ticket)
            heapq.heapify(self.waiting)
            if self.stopped:
                raise BenchError("stopped after a failure elsewhere in the bench")
            self.free -= 1
            self.condition.notify_all()

        # Give the core back whatever the run did
        try:
            yield
        finally:
            with self.condition:
                self.free += 1
                self.condition.notify_all()

    def open(self):
        with self.condition:
            self.opened = True
            self.condition.notify_all()

    def stop(self):
        with self.condition:
            self.stopped = True
            self.condition.notify_all()


def ngspice(settings, name, text, raws=()):
    done = spicerun.run(settings["work"], name, text, raws)
    progress(f"{name}: {done.wall:.0f} s, {done.cpu:.0f} s CPU, {done.points} time points")
    if uses_klu(text) and "Using KLU as Direct Linear Solver" not in done.log:
        raise BenchError(f"{name} asks for KLU, but its log does not say that KLU was used")
    return done


def uses_klu(text):
    return re.search(r"^\.options\b.*\bklu\b", text, re.MULTILINE | re.IGNORECASE) is not None


def batch(settings, cores, decks, priority, raws=None, granted=None):
    """Run {name: deck} side by side, each in a free slot; {name: Run} once every deck has ended.

    granted, if given, is called as each deck gets its slot."""
    raws = raws or {}

    def one(name, text):
        with cores.slot(priority):
            if granted:
                granted()
            return ngspice(settings, name, text, raws.get(name, ()))

    with ThreadPoolExecutor(max_workers=len(decks)) as pool:
        futures = {name: pool.submit(one, name, text) for name, text in decks.items()}
    return {name: future.result() for name, future in futures.items()}


def raw(settings, name):
    path = settings["work"] / f"{name}.raw"
    if not path.is_file():
        raise BenchError(f"{name}.raw was not written")
    return read_raw(path)


def shares(items, count):
    """items in count nearly equal runs, in order."""
    bounds = np.linspace(0, len(items), min(count, len(items)) + 1).round().astype(int)
    return [items[low:high] for low, high in zip(bounds[:-1], bounds[1:])]


def coil_inductance():
    """Differential inductance of the coil's pi model, the sum of its series inductors."""
    text = COIL.read_text() if COIL.is_file() else ""
    values = re.findall(r"^l\w*\s+\S+\s+\S+\s+([\d.]+)n\b", text, re.MULTILINE | re.IGNORECASE)
    if len(values) != 2:
        raise BenchError(f"{COIL} does not hold the coil's two series inductors")
    return sum(float(value) for value in values) * 1e-9


# Oscillator decks

def tank_kick(state, frequency_hz):
    """Start kick that brings the tank at frequency_hz to the start run's settled swing.

    The kick's charge sets the swing against the tank's capacitance, which goes as 1/f^2."""
    return state["kick"] * (state["frequency"] / frequency_hz) ** 2


def oscillator_deck(settings, name, state, values, lines, replaced=None):
    """The loaded oscillator deck with its start state, parameters, control lines and any block replaced."""
    parameters = {"kick": START_KICK}
    replacements = {"control": deckfile.control(lines), **(replaced or {})}
    if state is None:
        replacements["start state"] = ""
    else:
        parameters.update({node: state[node] for node in SLOW_NODES})
    parameters.update(values)
    return deckfile.fill("blocks_oscillator", settings, parameters, replacements, title=name)


def expected_frequency(state, coarse, fine):
    """The nominal tank law's frequency at a code, scaled to the start run's measured band."""
    return state["frequency"] * model.dco_frequency(coarse, fine) / model.dco_frequency(START_BAND, fit.MID)


def code_runs(state, runs, stop):
    """Control lines of one deck that runs a transient for each (raw, coarse, fine) from its own start."""
    lines = []
    for raw_name, coarse, fine in runs:
        kick = tank_kick(state, expected_frequency(state, coarse, fine))
        lines += [f"alterparam coarse={coarse}", f"alterparam next_coarse={coarse}", f"alterparam fine={fine}",
                  f"alterparam next_fine={fine}", f"alterparam kick={kick:.6g}", "reset",
                  f"tran 1p {stop:.6g} 0 {STEP:g}", "let vd = v(tankp) - v(tankn)", f"write {raw_name}.raw vd",
                  f'echo "{raw_name} done"']
    return lines


def start_state(settings, cores):
    """Settled swing, frequency and slow-node averages at the start band, from the operating point.

    Every later oscillator run starts from these, so that it spends only LEAD_IN before its window."""
    name = "start"
    saves = " ".join(SLOW_NODES.values())
    text = oscillator_deck(settings, name, None, {"coarse": START_BAND, "next_coarse": START_BAND,
                                                  "fine": fit.MID, "next_fine": fit.MID, "kick": START_KICK},
                           [f"tran 1p {START_STOP:.6g} 0 {STEP:g}", "let vd = v(tankp) - v(tankn)",
                            f"write {name}.raw vd {saves}"])
    batch(settings, cores, {name: text}, FIRST, {name: [f"{name}.raw"]})
    data = raw(settings, name)
    time, vd = data["time"], data["vd"]
    rising = tuning.crossings(time, vd, "rising")
    first, last = fit.whole_cycles(rising, START_STOP / 2, START_CYCLES)
    inside = (time >= first) & (time <= last)
    swing = float(np.ptp(vd[inside]) / 2)
    early = time <= 1.0 / 3e9
    kicked = float(np.max(np.abs(vd[early])))
    state = {node: fit.cycle_average(time, data[vector], first, last) for node, vector in SLOW_NODES.items()}
    state.update({"frequency": START_CYCLES / (last - first), "swing": swing,
                  "kick": START_KICK * swing / kicked})
    progress(f"start state at band {START_BAND}: {state['frequency'] / 1e9:.4f} GHz, swing {swing:.3f} V, "
             + ", ".join(f"{node} {state[node]:.4f} V" for node in SLOW_NODES)
             + f"; {START_STOP * 1e9:.1f} ns simulated, every later run starts here")
    return state


def static_runs():
    """(raw, coarse, fine) of every static run: the bands' bit codes and carries at fine 1024,
    the fine codes at the tail band, and the two tail statics, which also give fine 512 and 1536."""
    runs = [(f"bands_{coarse:02d}", coarse, fit.MID) for coarse in bands.simulated_codes()]
    runs += [(f"fine_{index:02d}", TAIL_BAND, code) for index, code in enumerate(FINE_CODES)
             if code != fit.MID and code not in TAIL_CODES]
    return runs


def fine_source(code):
    if code == fit.MID:
        return f"bands_{TAIL_BAND:02d}"
    if code in TAIL_CODES:
        return f"tail_static_{TAIL_CODES.index(code):02d}"
    return f"fine_{FINE_CODES.index(code):02d}"


def tail_stop():
    return LEAD_IN + REFERENCE_PERIOD + TAIL_WINDOW / 2


def tail_window():
    middle = LEAD_IN + REFERENCE_PERIOD
    return middle - TAIL_WINDOW / 2, middle + TAIL_WINDOW / 2


def static_decks(settings, state):
    """Static and tail decks and the raws that each must write."""
    decks, raws = {}, {}

    # Tail step and its two statics, each alone in a deck
    kick = tank_kick(state, expected_frequency(state, TAIL_BAND, fit.MID))
    decks["tail"] = oscillator_deck(settings, "tail", state, {
        "coarse": TAIL_BAND, "next_coarse": TAIL_BAND, "fine": TAIL_CODES[0], "next_fine": TAIL_CODES[1],
        "change": LEAD_IN, "kick": kick},
        [f"tran 1p {tail_stop():.6g} 0 {STEP:g}", "let vd = v(tankp) - v(tankn)", "write tail.raw vd"])
    raws["tail"] = ["tail.raw"]
    for index, code in enumerate(TAIL_CODES):
        name = f"tail_static_{index:02d}"
        decks[name] = oscillator_deck(settings, name, state, {},
                                      code_runs(state, [(name, TAIL_BAND, code)], tail_stop()))
        raws[name] = [f"{name}.raw"]

    # Bands and fine codes, a few to a deck
    runs = static_runs()
    for index, part in enumerate(shares(runs, -(-len(runs) // RUNS_PER_DECK))):
        name = f"statics_{index:02d}"
        decks[name] = oscillator_deck(settings, name, state, {}, code_runs(state, part, LEAD_IN + WINDOW))
        raws[name] = [f"{run[0]}.raw" for run in part]
    return decks, raws


def frequency(settings, name, start, stop):
    data = raw(settings, name)
    return fit.window_frequency(data["time"], data["vd"], start, stop)


def measure_statics(settings, cores, state):
    """Band frequencies from the bank's bits, checked on every carry, and the fine curve."""
    decks, raws = static_decks(settings, state)
    batch(settings, cores, decks, FIRST, raws)
    progress(f"static runs: {LEAD_IN * 1e9:.2f} ns from the start state before each {WINDOW * 1e9:.2f} ns window; "
             f"tail runs: {LEAD_IN * 1e9:.2f} ns before the change")
    window = (LEAD_IN, LEAD_IN + WINDOW)
    simulated = {coarse: frequency(settings, f"bands_{coarse:02d}", *window) for coarse in bands.simulated_codes()}
    try:
        found = bands.from_bits(simulated)
    except bands.BandMiss as error:
        raise BenchError(f"bands from the bit capacitances: {error}") from None
    progress(f"bands from the bit capacitances at fine 1024 ({len(simulated)} codes simulated): worst miss "
             f"{found.worst_miss:+.4f} coarse step at code {found.worst_code}; misses "
             + " ".join(f"{code}:{miss:+.4f}" for code, miss in found.misses.items()))
    band_hz = fit.band_frequencies(found.frequencies)
    fine = [frequency(settings, fine_source(code), *window) for code in FINE_CODES]
    return {"bands": band_hz, "fine": np.array(fine), "curve": fit.fine_curve(FINE_CODES, fine)}


def oscillator_fit(settings, statics):
    """The static figures with the fine tail and the settling of the banks."""

    # Tail of the major carry, one reference cycle after it
    before = frequency(settings, "tail_static_00", *tail_window())
    settled = frequency(settings, "tail_static_01", *tail_window())
    stepped = frequency(settings, "tail", *tail_window())
    tail = fit.tail_fraction(before, stepped, settled)

    # Settling of the bias behind the banks
    data = raw(settings, "banks")
    coarse_tau = max(fit.settling_tau(data["time"], data[node], COARSE_STEP_TIME)
                     for node in ("v(xdco.cg4)", "v(xdco.cgb4)", "v(xdco.ca4)", "v(xdco.cb4)"))
    tail_tau = max(fit.recovery_tau(data["time"], data[node], COARSE_STEP_TIME)
                   for node in ("v(xdco.fxh)", "v(xdco.fyh)", "v(xdco.fxl)", "v(xdco.fyl)"))
    return {**statics, "tail_fraction": tail, "tail_tau": tail_tau, "tail_step_hz": before - settled,
            "coarse_tau": coarse_tau}


# Impulse sensitivity and the divider chain

def kick_trains(period):
    """First kick of each deck's train and their common spacing; a train's kicks keep their places in the cycle."""
    schedule = noise.kick_schedule(KICKS, KICK_DECKS, LEAD_IN + 0.5e-9, KICK_SPACING, period)
    steps = np.concatenate([np.diff(times) for times in schedule])
    if steps.size == 0 or np.ptp(steps) > 1e-16:
        raise BenchError("the decks' kicks are not evenly spaced")
    return schedule, float(steps[0])


def lock_band_decks(settings, coarse, fine, period, state, kicked):
    """The lock band's run with the whole divider chain, and where the sensitivity is measured,
    the kicked decks beside their twin without kicks; (decks, kick schedule)."""
    values = {"coarse": coarse, "next_coarse": coarse, "fine": fine, "next_fine": fine,
              "kick": tank_kick(state, 1 / period)}
    saves = "vd v(ip) v(in) v(d2p) v(d2n) v(fbclk) v(fb) v(vbn) v(tankp) v(tankn) v(xdco.bp) v(xdco.bn)"
    chain = "\n".join(["xdiv8 fbclk fb fbb s0 s1 s2 s3 vdd 0 div8", "xrefbuf 0 ref_clk vdd 0 refbuf",
                       "xbbpd ref_clk fb fbb early earlyb vdd 0 bbpd",
                       ".ic " + " ".join(johnson.start_conditions("xdiv8", "0000"))])
    decks = {"chain": oscillator_deck(settings, "chain", state, values,
                                      [f"tran 1p {CHAIN_STOP:.9g} 0 {STEP:g}", "let vd = v(tankp) - v(tankn)",
                                       f"write chain.raw {saves}"], {"feedback load": chain})}
    if not kicked:
        return decks, []
    schedule, spacing = kick_trains(period)
    stop = max(times[-1] for times in schedule) + KICK_SPACING
    values.update({"kick_width": KICK_WIDTH, "kick_spacing": spacing, "first_kick": schedule[0][0],
                   "second_kick": schedule[1][0] if len(schedule) > 1 else 1.0})
    current = KICK_CHARGE / KICK_WIDTH
    for deck, name in enumerate([*(f"kicked_{index}" for index in range(len(schedule))), "unkicked"]):
        live = {"first_current": current if deck == 0 else 0, "second_current": current if deck == 1 else 0}
        decks[name] = oscillator_deck(settings, name, state, {**values, **live},
                                      [f"tran 1p {stop:.9g} 0 {STEP:g}", "let vd = v(tankp) - v(tankn)",
                                       f"write {name}.raw vd"])
    return decks, schedule


def chain_run(settings, period):
    """Divider delays, slews, levels and the cycle's bias points from the run with the whole chain."""
    data = raw(settings, "chain")
    time, vdd = data["time"], settings["vdd"]
    crossings = tuning.crossings(time, data["vd"], "rising")

    # Divider delays from the tank to fb, stage by stage
    start = LEAD_IN
    tank = crossings[crossings > start]
    quadrature = edges.crossings(time, data["v(ip)"], 0.0, "rising", negative=data["v(in)"])
    divided = edges.crossings(time, data["v(d2p)"], 0.0, "rising", negative=data["v(d2n)"])
    converted = edges.crossings(time, data["v(fbclk)"], vdd / 2, "rising")
    feedback = edges.crossings(time, data["v(fb)"], vdd / 2, "rising")
    if feedback[feedback > start].size == 0:
        raise BenchError(f"the chain run gave no fb edge after {start * 1e9:.2f} ns")
    stages = [(tank, quadrature[quadrature > start]), (quadrature, divided[divided > start]),
              (divided, converted[converted > start]), (converted, feedback[feedback > start])]
    delays = [fit.stage_delay(inputs, outputs) for inputs, outputs in stages]

    # Bias points and slews of one cycle
    points = crossings[-3] + np.arange(NOISE_PHASES) * period / NOISE_PHASES
    bias = [tuple(float(np.interp(moment, time, data[node])) for node in BIAS_NODES) for moment in points]
    window = time > start
    slews = {
        "div2": noise.slew_at(time[window], (data["v(d2p)"] - data["v(d2n)"])[window], 0.0),
        "c2c": noise.slew_at(time[window], data["v(fbclk)"][window], vdd / 2),
        "div8": noise.slew_at(time[window], data["v(fb)"][window], vdd / 2),
    }
    levels = {"div2": float(np.mean(data["v(ip)"][window])), "c2c": float(np.mean(data["v(d2p)"][window]))}

    # Sensitivity from the tank's own waveform, over the last whole cycles
    first, last = fit.whole_cycles(crossings, start, ISF_CYCLES)
    chosen = crossings[(crossings >= first) & (crossings <= last)]
    rule_phases, rule_isf = noise.isf_from_waveform(time, data["vd"], chosen, coil_inductance(), KICKS)
    progress(f"chain run: {start * 1e9:.2f} ns from the start state before its window; stage delays "
             + " ".join(f"{delay * 1e12:.1f}" for delay in delays) + " ps")
    return {"delays": delays, "bias": bias, "bias_phases": np.arange(NOISE_PHASES) / NOISE_PHASES,
            "slews": slews, "levels": levels, "period": period, "rule_phases": rule_phases, "rule_isf": rule_isf}


def measure_oscillator(settings, cores, coarse, fine, period, state):
    """Sensitivity over the cycle, divider delays and slews, and the cycle's bias points."""
    kicked = settings["SIGNOFF_CORNER"] in KICK_CORNERS
    decks, schedule = lock_band_decks(settings, coarse, fine, period, state, kicked)
    holding = itertools.count(1)

    # Let the side decks in once every deck of the lock band holds a core
    def granted():
        if next(holding) == len(decks):
            cores.open()

    done = batch(settings, cores, decks, FIRST, {name: [f"{name}.raw"] for name in decks}, granted)
    chain = chain_run(settings, period)
    if not kicked:
        progress("sensitivity from the tank's waveform in the chain run (no kicks at this corner)")
        return {**chain, "phases": chain["rule_phases"], "isf": chain["rule_isf"], "source": "waveform"}

    # Read each deck's kicks against the shared twin
    points = {name: done[name].points for name in decks if name != "chain"}
    if len(set(points.values())) != 1:
        raise BenchError("the kicked decks and their twin took different time points: "
                         + ", ".join(f"{name} {count}" for name, count in points.items()))
    progress(f"kicked decks: {LEAD_IN * 1e9:.2f} ns from the start state and 0.5 ns before the first kick")
    twin = raw(settings, "unkicked")
    reference = tuning.crossings(twin["time"], twin["vd"], "rising")
    phases, isf = [], []
    for deck, times in enumerate(schedule):
        kicked_run = raw(settings, f"kicked_{deck}")
        crossings = tuning.crossings(kicked_run["time"], kicked_run["vd"], "rising")
        deck_phases, deck_isf = noise.isf_from_kicks(times, KICK_CHARGE, crossings, reference, period)
        phases.append(deck_phases)
        isf.append(deck_isf)
    phases, isf = np.concatenate(phases), np.concatenate(isf)
    order = np.argsort(phases)
    return {**chain, "phases": phases[order], "isf": isf[order], "source": "kicks"}


# Detector

def detector_deck(settings, leads, name, step=DETECTOR_STEP):
    """refbuf and bbpd with one fb lead on the reference a cycle, after a warm-up cycle far from the flip."""
    vdd = settings["vdd"]
    leads = [WARM_UP_LEAD, *leads]
    points_fb, points_fbb = ["0 0"], [f"0 {vdd:g}"]
    for cycle, lead in enumerate(leads):
        rise = REFERENCE_DELAY + cycle * REFERENCE_PERIOD + lead - 30e-12
        fall = rise + REFERENCE_PERIOD / 2
        points_fb += [f"{rise:.12g} 0", f"{rise + 60e-12:.12g} {vdd:g}", f"{fall:.12g} {vdd:g}",
                      f"{fall + 60e-12:.12g} 0"]
        points_fbb += [f"{rise:.12g} {vdd:g}", f"{rise + 60e-12:.12g} 0", f"{fall:.12g} 0",
                       f"{fall + 60e-12:.12g} {vdd:g}"]
    stop = REFERENCE_DELAY + len(leads) * REFERENCE_PERIOD
    sources = "\n".join([f"vfb fbsource 0 pwl({' '.join(points_fb)})", f"vfbb fbbsource 0 pwl({' '.join(points_fbb)})"])
    control = deckfile.control([f"tran 1p {stop:.9g} 0 {step:g}",
                                f"write {name}.raw v(ref_in) v(ref_clk) v(fb) v(xbbpd.xd) v(xbbpd.xdb) v(early)"])
    return deckfile.fill("blocks_detector", settings, {"period": REFERENCE_PERIOD, "delay": REFERENCE_DELAY},
                         {"feedback": sources, "control": control}, title=name)


def decisions(settings, data, count):
    """Decision and decision time of each cycle, from the latch's own nodes after each ref_clk edge."""
    vdd = settings["vdd"]
    time = data["time"]
    ref = edges.crossings(time, data["v(ref_clk)"], vdd / 2, "rising")
    fb = edges.crossings(time, data["v(fb)"], vdd / 2, "rising")
    if ref.size != count + 1 or fb.size != count + 1:
        raise BenchError(f"the detector bench saw {ref.size} ref_clk and {fb.size} fb edges, not {count + 1} each")
    ref, fb = ref[1:], fb[1:]
    difference = data["v(xbbpd.xd)"] - data["v(xbbpd.xdb)"]
    leads, chosen, delays = fb - ref, [], []
    for edge in ref:
        inside = (time > edge) & (time < edge + REFERENCE_PERIOD / 2)
        resolved = np.flatnonzero(inside & (np.abs(difference) > vdd / 2))
        if resolved.size == 0:
            raise BenchError(f"the detector did not decide after the ref_clk edge at {edge:.4g} s")
        index = resolved[0]
        # xd falls when fb is high at the edge, so a negative difference is an early decision
        chosen.append(int(difference[index] < 0))
        delays.append(float(time[index] - edge))
    return leads, np.array(chosen), np.array(delays), ref


def measure_detector(settings, cores):
    """Aperture, regeneration and input slews, in one slot held from the first round to the last."""
    with cores.slot(DETECTOR):
        return detector_chain(settings, cores)


def detector_chain(settings, cores):
    progress(f"detector runs: {(REFERENCE_DELAY + REFERENCE_PERIOD) * 1e9:.0f} ns (the reference's delay and the "
             "warm-up cycle) before the first cycle read")
    low, high = -300e-12, 300e-12
    for round_index in range(APERTURE_ROUNDS):
        if cores.stopped:
            raise BenchError("stopped after a failure elsewhere in the bench")
        name = f"aperture_{round_index}"
        leads = np.linspace(low, high, DETECTOR_CYCLES)
        step = BRACKET_STEP if round_index < APERTURE_ROUNDS - 1 else DETECTOR_STEP
        ngspice(settings, name, detector_deck(settings, leads, name, step), [f"{name}.raw"])
        measured, chosen, _, _ = decisions(settings, raw(settings, name), DETECTOR_CYCLES)
        middle, gap = fit.flip_point(measured, chosen)
        order = np.argsort(measured)
        index = int(np.searchsorted(measured[order], middle))
        low, high = leads[order][index - 1], leads[order][index]
        progress(f"{name}: flip between {measured.min() * 1e12:.3f} and {measured.max() * 1e12:.3f} ps "
                 f"narrowed to {gap * 1e15:.2f} fs")
    centre = (low + high) / 2

    # Decision time against the input's distance from the flip point
    name = "metastability"
    shifts = np.concatenate([[+value, -value] for value in META_OFFSETS])
    ngspice(settings, name, detector_deck(settings, centre + shifts, name), [f"{name}.raw"])
    measured, chosen, delays, ref = decisions(settings, raw(settings, name), shifts.size)
    aperture, tau, intercept = fit.flip_and_regeneration(measured, chosen, delays)
    data = raw(settings, name)
    source_edges = edges.crossings(data["time"], data["v(ref_in)"], settings["vdd"] / 2, "rising")
    return {"aperture": aperture, "tau": tau, "intercept": intercept,
            "window": fit.metastable_window(tau, intercept, DECISION_ALLOWED),
            "refbuf_delay": float(np.mean(ref - source_edges[1:ref.size + 1])),
            "input_slew": noise.slew_at(data["time"], data["v(ref_in)"], settings["vdd"] / 2),
            "fb_slew": noise.slew_at(data["time"], data["v(fb)"], settings["vdd"] / 2)}


# Noise at the bias points

def noise_lines(runs, output, source, spectrum, first=0):
    """Control lines that take a noise spectrum after each run's own lines; (lines, spectrum files)."""
    lines, files = ["set num_threads=1"], []
    for index, alters in enumerate(runs, start=first):
        files.append(f"{spectrum}_{index:02d}.txt")
        lines += alters + [f"noise {output} {source} dec 20 1e4 2e10", "setplot previous",
                           f"wrdata {files[-1]} onoise_spectrum inoise_spectrum"]
    return lines, files


def noise_deck(settings, deck, name, runs, output, source, spectrum=None, first=0, values=None):
    """A noise deck from its deck file, never with KLU; (deck, spectrum files)."""
    lines, files = noise_lines(runs, output, source, spectrum or name, first)
    text = deckfile.fill(deck, settings, values or {}, {"control": "\n".join([".control", *lines, ".endc"])},
                         title=name)
    if uses_klu(text):
        raise BenchError(f"{name} would run .noise under KLU")
    return text, files


def spectra(settings, files):
    tables = []
    for file_name in files:
        path = settings["work"] / file_name
        if not path.is_file():
            raise BenchError(f"{path.name} was not written")
        table = np.loadtxt(path)
        if table.ndim != 2 or table.shape[1] < 4 or table.shape[0] < 100:
            raise BenchError(f"{path.name} does not hold a noise spectrum")
        tables.append(table)
    return tables


def side_decks(settings, cores):
    """Decks that only the model's fit waits for: the banks and the noise of refbuf, bbpd and div8."""
    vdd = settings["vdd"]

    # Banks with the oscillator powered down, from their operating point
    saves = ["v(xdco.cg4)", "v(xdco.cgb4)", "v(xdco.ca4)", "v(xdco.cb4)", "v(xdco.fxh)", "v(xdco.fyh)",
             "v(xdco.fxl)", "v(xdco.fyl)"]
    decks = {"banks": oscillator_deck(settings, "banks", None, {
        "coarse": 15, "fine": TAIL_CODES[0], "next_coarse": 16, "next_fine": TAIL_CODES[1],
        "change": COARSE_STEP_TIME, "kick": 0, "powered_down": 1},
        [f"tran 1p {COARSE_STOP:.6g} 0 {COARSE_MAX_STEP:g}", f"write banks.raw {' '.join(saves)}"])}
    raws = {"banks": ["banks.raw"]}

    # refbuf at its threshold, loaded by bbpd
    threshold = [f"dc vin 0 {vdd:g} 0.001", f"meas dc vth find v(ref_in) when v(ref_clk)={vdd / 2:g}",
                 "alter vin dc = $&vth", "op"]
    decks["refbuf_noise"], raws["refbuf_noise"] = noise_deck(settings, "blocks_refbuf_noise", "refbuf_noise",
                                                             [threshold], "v(ref_clk)", "vin")

    # bbpd at the evaluation phase with equal inputs, referred to fb
    decks["bbpd_noise"], raws["bbpd_noise"] = noise_deck(settings, "blocks_bbpd_noise", "bbpd_noise", [["op"]],
                                                         "v(xbbpd.xd,xbbpd.xdb)", "vfb")

    # div8 with its input held at its threshold, loaded by refbuf and bbpd
    decks["div8_noise"], raws["div8_noise"] = noise_deck(settings, "blocks_div8_noise", "div8_noise", [[]],
                                                         "v(fb)", "vclk")

    batch(settings, cores, decks, LATER, raws)
    progress(f"banks: {COARSE_STEP_TIME * 1e9:.0f} ns from their operating point (oscillator powered down) "
             "before the code change")
    return {name: spectra(settings, raws[f"{name}_noise"])[0] for name in ("refbuf", "bbpd", "div8")}


def measure_noise(settings, cores, coarse, fine, kicks):
    """Noise into the tank at the cycle's bias points, and of div2 and c2c at their crossings."""
    parts = shares(list(enumerate(kicks["bias"])), max(1, min(CORES, project_cores.count())))
    codes = {"coarse": coarse, "fine": fine}

    # Find the base currents that hold the pair's bases at each bias point of the cycle
    decks = {}
    for part in parts:
        name = f"oscillator_bias_{part[0][0]}_{part[-1][0]}"
        forced = ["set num_threads=1"]
        for _, (positive, negative, base_p, base_n) in part:
            forced += [f"alter vtp dc={positive:.6g}", f"alter vtn dc={negative:.6g}",
                       f"alter vbasep dc={base_p:.6g}", f"alter vbasen dc={base_n:.6g}", "op",
                       "print i(vbasep) i(vbasen)"]
        decks[name] = deckfile.fill("blocks_oscillator_bias", settings, codes,
                                    {"control": "\n".join([".control", *forced, ".endc"])}, title=name)
    bias_names = list(decks)

    # Dividers, each stage alone with its input held at its crossing and its next stage as load
    raws = {}
    decks["div2_noise"], raws["div2_noise"] = noise_deck(settings, "blocks_div2_noise", "div2_noise", [[]],
                                                         "v(d2p,d2n)", "vip",
                                                         values={"level": kicks["levels"]["div2"]})
    decks["c2c_noise"], raws["c2c_noise"] = noise_deck(settings, "blocks_c2c_noise", "c2c_noise", [[]],
                                                       "v(fbclk)", "vdp", values={"level": kicks["levels"]["c2c"]})
    done = batch(settings, cores, decks, FIRST, raws)
    dividers = {name: spectra(settings, raws[f"{name}_noise"])[0] for name in ("div2", "c2c")}
    currents = [float(value) for name in bias_names
                for value in re.findall(r"^i\(vbase[pn]\)\s*=\s*(\S+)", done[name].log, re.MULTILINE)]
    if len(currents) != 2 * len(kicks["bias"]):
        raise BenchError(f"oscillator_bias printed {len(currents)} base currents, {2 * len(kicks['bias'])} expected")

    # Hold the tank by sources and the bases by those currents, so that the base network keeps its noise
    decks, raws = {}, {}
    for part in parts:
        name = f"oscillator_noise_{part[0][0]}_{part[-1][0]}"
        runs = [[f"alter vtp dc={positive:.6g}", f"alter vtn dc={negative:.6g}",
                 f"alter ibasep dc={currents[2 * index]:.6g}", f"alter ibasen dc={currents[2 * index + 1]:.6g}",
                 "op", "print v(xdco.bp) v(xdco.bn)"] for index, (positive, negative, _, _) in part]
        decks[name], raws[name] = noise_deck(settings, "blocks_oscillator_noise", name, runs, "v(sensep,sensen)",
                                             "vtp", spectrum="oscillator_noise", first=part[0][0], values=codes)
    held_runs = batch(settings, cores, decks, FIRST, raws)
    bases = [float(value) for name in decks
             for value in re.findall(r"^v\(xdco\.b[pn]\)\s*=\s*(\S+)", held_runs[name].log, re.MULTILINE)]
    wanted = [value for point in kicks["bias"] for value in point[2:]]
    if len(bases) != len(wanted) or np.max(np.abs(np.array(bases) - wanted)) > 5e-3:
        raise BenchError("the base currents did not hold the bases at their bias points")
    tables = [table for name in decks for table in spectra(settings, raws[name])]

    # The output is the difference of the two pins' currents, twice the differential current
    return {"frequencies": tables[0][:, 0], "tank": np.array([table[:, 1] / 2 for table in tables]),
            "dividers": dividers}


# Calibrated loop

def lock_table(oscillator_fit):
    tables = [band * oscillator_fit["curve"] for band in oscillator_fit["bands"]]
    coarse, integral = model.lock_codes(TARGET_HZ, tables)
    return coarse, integral, tables[coarse]


def calibrated_settings(table, detector, sigma):
    kp, ki, _ = model.calibrated_gains(table, model.REFERENCE_HZ)
    return model.LoopSettings(kp=kp, ki=ki, sigma=sigma, offset=detector["aperture"])


def detector_sources(detector, kicks, spectra):
    """Phase noise of each source before the loop, and the detector's input jitter (sigma)."""
    grid = np.geomspace(noise.BAND[0], noise.BAND[1], 60)
    reference_hz = model.REFERENCE_HZ

    # Sources at the detector, each a sampled edge
    fb_slew = detector["fb_slew"]
    # Refer refbuf to its input, because its output edge is slew-limited far below its gain at threshold
    buffer = spectra["refbuf"]
    refbuf_band = noise.gain_bandwidth(buffer[:, 0], buffer[:, 1], buffer[:, 3])
    refbuf, refbuf_rms = noise.edge_spectrum(buffer[:, 0], buffer[:, 3], detector["input_slew"], grid, reference_hz,
                                             band_limit=refbuf_band)
    latch = spectra["bbpd"]
    bbpd, bbpd_rms = noise.edge_spectrum(latch[:, 0], latch[:, 3], 2 * fb_slew, grid, reference_hz,
                                         band_limit=1 / (2 * detector["tau"]))
    divider_parts = {name: noise.edge_spectrum(spectra["dividers"][name][:, 0], spectra["dividers"][name][:, 1],
                                               kicks["slews"][name], grid, reference_hz)
                     for name in ("div2", "c2c", "div8")}
    dividers = sum(part[0] for part in divider_parts.values())
    dividers_rms = float(np.sqrt(sum(part[1] ** 2 for part in divider_parts.values())))
    reference = np.full(grid.size, noise.white_spectrum(REFERENCE_JITTER, reference_hz))

    # Free-running oscillator from its sensitivity and the noise at its bias points
    oscillator_free = noise.oscillator_spectrum(grid, kicks["phases"], kicks["isf"], kicks["bias_phases"],
                                                spectra["frequencies"], spectra["tank"], 1 / kicks["period"])
    oscillator_cycle = noise.accumulated(grid, oscillator_free, 1 / reference_hz)

    # Loop gain linearised at the detector's input jitter
    sigma = float(np.sqrt(REFERENCE_JITTER ** 2 + refbuf_rms ** 2 + bbpd_rms ** 2 + dividers_rms ** 2
                          + oscillator_cycle ** 2))
    return {"grid": grid, "reference": reference, "refbuf": refbuf, "bbpd": bbpd, "dividers": dividers,
            "oscillator": oscillator_free, "sigma": sigma,
            "edges": {"refbuf": refbuf_rms, "bbpd": bbpd_rms, "dividers": dividers_rms,
                      "oscillator": oscillator_cycle}}


def transfer_tones(grid):
    return np.geomspace(grid[0], 0.45 * model.REFERENCE_HZ, 28)


def jitter_budget(parts, loop, tones, gain, record):
    """Phase noise of I by source and its integral, an estimate from .noise and the kicks."""
    grid = parts["grid"]
    closed = np.interp(np.log(grid), np.log(tones), np.abs(gain) ** 2)
    error = np.interp(np.log(grid), np.log(tones), np.abs(1 - gain) ** 2)

    # Extend the error transfer below a tenth of the bandwidth as the type-II loop's f^4, because
    # a tone there moves the phase error less than the detector noise does
    try:
        corner = ERROR_FIT_FRACTION * model.bandwidth(tones, gain)[0]
    except ValueError as error_text:
        raise BenchError(f"the calibrated loop has no bandwidth below {tones[-1] / 1e6:.1f} MHz: {error_text}")
    low = grid < corner
    error[low] = np.interp(np.log(corner), np.log(tones), np.abs(1 - gain) ** 2) * (grid[low] / corner) ** 4

    # Bang-bang loop with the detector's sigma, on the model
    modelled = noise.sampled_spectrum(record.phase_error[MODEL_SETTLE:], model.REFERENCE_HZ, grid, segments=64)
    detector_side = (parts["reference"] + parts["refbuf"] + parts["bbpd"] + parts["dividers"]) * closed
    remainder = np.maximum(modelled - detector_side, 0.0)
    quantisation = np.convolve(np.pad(remainder, 3, mode="edge"), np.ones(7) / 7, mode="valid")
    sources = {"reference": parts["reference"] * closed, "refbuf": parts["refbuf"] * closed,
               "bbpd": parts["bbpd"] * closed, "dividers": parts["dividers"] * closed,
               "oscillator": parts["oscillator"] * error, "bang-bang": quantisation}
    total = sum(sources.values())
    return {"grid": grid, "sources": sources, "total": total, "sigma": parts["sigma"],
            "rms": {name: noise.integrate(grid, density) for name, density in sources.items()},
            "jitter": noise.integrate(grid, total), "edges": parts["edges"], "loop": loop}


def write_phase_noise(settings, budget):
    carrier = TARGET_HZ / 2
    path = settings["work"] / "phase_noise.csv"
    names = list(budget["sources"])
    lines = ["# Phase noise of I in dBc/Hz at 2 GHz, an estimate from .noise and the impulse sensitivity "
             f"(blocks bench, {settings['SIGNOFF_CORNER']}, schematic and model)",
             "offset_hz," + ",".join(names) + ",total"]
    for index, offset in enumerate(budget["grid"]):
        values = [budget["sources"][name][index] for name in names] + [budget["total"][index]]
        levels = [10 * np.log10(max((2 * np.pi * carrier) ** 2 * value / 2, 1e-30)) for value in values]
        lines.append(f"{offset:.6g}," + ",".join(f"{level:.2f}" for level in levels))
    path.write_text("\n".join(lines) + "\n")
    return path


# Model runs and the cold start of the logic in Icarus

def corner_fit(oscillator_fit, detector, kicks, sigma):
    return plant.CornerFit(
        bands_hz=oscillator_fit["bands"], fine_curve=oscillator_fit["curve"],
        fine_tail_fraction=oscillator_fit["tail_fraction"], fine_tail_tau_s=oscillator_fit["tail_tau"],
        coarse_settle_tau_s=oscillator_fit["coarse_tau"], detector_offset_s=detector["aperture"],
        detector_sigma_s=sigma, metastable_window_s=detector["window"],
        divider_delay_s=float(sum(kicks["delays"])), reference_hz=model.REFERENCE_HZ)


def model_runs(settings, loop, table, integral, tones, detector, fit_for_model):
    """Jitter transfer, gear figures and cold starts in one pool of processes.

    The pool forks after the caller has run the model once, so that its workers inherit the
    compiled kernels. A cold start does not depend on the one before it, so groups of seeds
    give the same lock times as one long Icarus run."""
    seeds = list(range(1, COLD_STARTS + 1))
    processes = max(1, min(CORES, project_cores.count()))

    # Send the simulators' output to stderr, so that stdout carries figures alone
    sys.stdout.flush()
    saved = os.dup(1)
    os.dup2(2, 1)
    try:
        with ProcessPoolExecutor(processes, mp_context=multiprocessing.get_context("fork")) as pool:

            # Share the tones and the seeds over the pool
            transfers = [pool.submit(timed_call, model.jitter_transfer, loop, table, integral, frequencies_hz=part)
                         for part in np.array_split(tones, processes)]
            starts = [pool.submit(timed_call, plant.cold_start, fit_for_model, group, ROOT / "rtl",
                                  build_dir=settings["work"] / "cold_start" / f"seeds_{group[0]:02d}_{group[-1]:02d}")
                      for group in shares(seeds, processes)]
            gears = model.calibrated_transfer(table, model.REFERENCE_HZ, loop.sigma, offset=detector["aperture"],
                                              integral=integral, map=pool.map)
            measured = [future.result() for future in transfers]
            started = [future.result() for future in starts]
            times = [lock_us for result, _ in started for lock_us in result]
    finally:
        sys.stdout.flush()
        os.dup2(saved, 1)
        os.close(saved)

    if len(times) != len(seeds):
        raise BenchError(f"{len(times)} cold starts came back from {len(seeds)}")
    for seed, lock_us in zip(seeds, times):
        progress(f"cold start {seed}: " + ("no lock within the run" if lock_us is None else f"lock after {lock_us:.1f} us"))
    progress(f"model CPU: jitter transfer {sum(cost for _, cost in measured):.0f} s, cold starts in Icarus "
             f"{sum(cost for _, cost in started):.0f} s, with the gears' runs in the rest of the stage")
    tones = np.concatenate([part[0][0] for part in measured])
    gain = np.concatenate([part[0][1] for part in measured])
    return tones, gain, gears, times


def timed_call(function, *arguments, **options):
    """function's result and the CPU seconds it took, with those of any simulator it started."""
    before = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    result = function(*arguments, **options)
    after = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    cost = sum(end.ru_utime + end.ru_stime - begin.ru_utime - begin.ru_stime for begin, end in zip(before, after))
    return result, cost


def timed(stage, function, *arguments):
    begun = clock.time()
    result = function(*arguments)
    finished(stage, begun)
    return result


def main():
    os.nice(NICENESS)
    settings = spicerun.environment(["SIGNOFF_CORNER"], ["SIGNOFF_VDD"])
    cores = Cores(CORES)
    figures = {}

    # Run the detector and the decks that only the fit needs beside the oscillator's path
    progress(f"oscillator, detector and block noise on {CORES} cores")
    with ThreadPoolExecutor(max_workers=2) as lanes:
        detector_job = lanes.submit(timed, "detector", measure_detector, settings, cores)
        side_job = lanes.submit(timed, "banks and detector noise", side_decks, settings, cores)
        for job in (detector_job, side_job):
            job.add_done_callback(lambda done: done.exception() and cores.stop())
        try:
            state = timed("start state", start_state, settings, cores)
            statics = timed("bands, fine curve and fine tail", measure_statics, settings, cores, state)
            coarse, integral, table = lock_table(statics)
            band = int(coarse)
            progress(f"bands {statics['bands'][0] / 1e9:.4f} to {statics['bands'][-1] / 1e9:.4f} GHz, "
                     f"lock near band {band} fine {integral / model.ONE:.1f}")
            period = 1.0 / statics["bands"][band]
            kicks = timed("sensitivity, divider delays and bias points", measure_oscillator, settings, cores, band,
                          fit.MID, period, state)
            spectra = timed("noise at the bias points", measure_noise, settings, cores, band, fit.MID, kicks)
            side = side_job.result()
            detector = detector_job.result()
        except BaseException:
            cores.stop()
            failed = [job.exception() for job in (detector_job, side_job) if job.done() and job.exception()]
            if failed:
                raise failed[0] from None
            raise
    oscillator = oscillator_fit(settings, statics)
    spectra["refbuf"], spectra["bbpd"] = side["refbuf"], side["bbpd"]
    spectra["dividers"]["div8"] = side["div8"]

    progress(f"detector flips with fb {detector['aperture'] * 1e12:.2f} ps after ref_clk, "
             f"regeneration {detector['tau'] * 1e12:.1f} ps")
    progress(f"sensitivity over the cycle from the {kicks['source']} (ps per fC): "
             + " ".join(f"{value * 1e-3:.3f}" for value in kicks["isf"]))
    parts = detector_sources(detector, kicks, spectra)
    sigma = parts["sigma"]
    if kicks["source"] == "kicks":
        rule = detector_sources(detector, {**kicks, "phases": kicks["rule_phases"], "isf": kicks["rule_isf"]}, spectra)
        progress("oscillator's share of the detector's input jitter: "
                 f"{parts['edges']['oscillator'] * 1e12:.4f} ps from the kicks, "
                 f"{rule['edges']['oscillator'] * 1e12:.4f} ps from the tank's waveform "
                 f"(sigma {sigma * 1e12:.4f} and {rule['sigma'] * 1e12:.4f} ps)")
    loop = calibrated_settings(table, detector, sigma)

    # Run the bang-bang model here first, so that the pool's forked workers inherit its compiled kernels
    begun = clock.process_time()
    record = model.simulate(loop, table, MODEL_CYCLES + MODEL_SETTLE, integral, phase_error=detector["aperture"])
    progress(f"model run of {MODEL_CYCLES + MODEL_SETTLE} cycles for the bang-bang share: "
             f"{clock.process_time() - begun:.0f} s CPU with the kernels' compilation")

    progress("calibrated jitter transfer, tracking and acquisition gears, and cold starts of the logic in Icarus")
    fit_for_model = corner_fit(oscillator, detector, kicks, sigma)
    tones, gain, gears, times = timed("model and cold starts", model_runs, settings, loop, table, integral,
                                      transfer_tones(parts["grid"]), detector, fit_for_model)
    budget = jitter_budget(parts, loop, tones, gain, record)
    path = write_phase_noise(settings, budget)
    progress(f"phase noise written to {path.name}")
    print("blocks: integrated jitter of I by source, 10 kHz to 62.5 MHz (estimate from .noise and the "
          f"impulse sensitivity from the {kicks['source']}, schematic and model):", file=sys.stderr)
    for name, value in budget["rms"].items():
        print(f"blocks:   {name:<12} {value * 1e12:.3f} ps rms", file=sys.stderr)

    failed = sum(lock_us is None for lock_us in times)
    if failed:
        # A start that never locks counts as the run's own length, so the figure is a lower bound
        progress(f"{failed} of {len(times)} cold starts never locked; lock_time_us is a lower bound")
        times = [plant.COLD_START_LIMIT_S * 1e6 if lock_us is None else lock_us for lock_us in times]
    figures["lock_time_us"] = max(times)
    figures["cold_start_failures"] = failed

    figures.update({
        "band_low_ghz": oscillator["bands"][-1] / 1e9,
        "band_high_ghz": oscillator["bands"][0] / 1e9,
        "fine_gain_ppm": fit.fine_gain(oscillator["curve"]) * 1e6,
        "kp": budget["loop"].kp,
        "ki": budget["loop"].ki,
        "fine_tail_fraction": oscillator["tail_fraction"],
        "fine_tail_tau_ns": oscillator["tail_tau"] * 1e9,
        "coarse_settle_tau_ns": oscillator["coarse_tau"] * 1e9,
        "detector_offset_ps": detector["aperture"] * 1e12,
        "regeneration_ps": detector["tau"] * 1e12,
        "metastable_window_fs": detector["window"] * 1e15,
        "refbuf_delay_ps": detector["refbuf_delay"] * 1e12,
        "divider_delay_ps": sum(kicks["delays"]) * 1e12,
        "detector_sigma_ps": sigma * 1e12,
        "refbuf_jitter_ps": budget["edges"]["refbuf"] * 1e12,
        "bbpd_jitter_ps": budget["edges"]["bbpd"] * 1e12,
        "divider_jitter_ps": budget["edges"]["dividers"] * 1e12,
        "oscillator_jitter_ps": budget["edges"]["oscillator"] * 1e12,
        "jitter_rms_ps": budget["jitter"] * 1e12,
        "bandwidth_mhz": gears.tracking_hz / 1e6,
        "peaking_db": gears.tracking_peaking_db,
        "acquisition_bandwidth_mhz": gears.acquisition_hz / 1e6,
        "acquisition_peaking_db": gears.acquisition_peaking_db,
        "gear_ratio": gears.ratio,
    })
    spicerun.print_figures(figures)
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    progress(f"{clock.time() - START:.0f} s wall, {sum(item.ru_utime + item.ru_stime for item in usage):.0f} s CPU")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, subprocess.CalledProcessError) as error:
        print(f"blocks: failed: {error}", file=sys.stderr)
        sys.exit(1)
