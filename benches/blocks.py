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
DIV2_SCHEMATIC = ROOT / "build" / "netlist" / "div2.spice"
sys.path.insert(0, str(ROOT / "python"))
os.environ["PYTHONPATH"] = os.pathsep.join(filter(None, [str(ROOT / "python"), os.environ.get("PYTHONPATH")]))

from aegquadclock import edges, fit, model, noise, plant, spicerun, tuning  # noqa: E402
from aegquadclock.rawfile import read_raw  # noqa: E402
from aegquadclock.spicerun import BenchError  # noqa: E402

STEP = 5e-12
DETECTOR_STEP = 2e-12
BAND_STOP = 3e-9
BAND_START = 1.5e-9
TAIL_EDGE = 3e-9
TAIL_STOP = 13e-9
TAIL_WINDOW = 2e-9
TAIL_BAND = 16
TAIL_CODES = (512, 1536)
FINE_CODES = [0, 256, 512, 768, 1023, 1024, 1280, 1536, 1792, 2047]
COARSE_STEP_TIME = 20e-9
COARSE_STOP = 8e-6
COARSE_MAX_STEP = 1e-9
KICKS = 24
# Two kicked decks and their shared unkicked twin take three cores while the detector holds the fourth
KICK_DECKS = 2
KICK_START = 6e-9
KICK_SPACING = 2.5e-9
KICK_WIDTH = 2e-12
KICK_CHARGE = 2e-15
NOISE_PHASES = 8
BIAS_NODES = ("v(tankp)", "v(tankn)", "v(xdco.bp)", "v(xdco.bn)")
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
# Four codes make a deck about as long as a 13 ns tail static, so the static decks end together
CODES_PER_DECK = 4
CODE_PORTS = [f"c{bit}" for bit in range(5)] + [f"f{bit}" for bit in range(11)]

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


# Deck pieces

def head(settings, title, coil=False):
    lines = [f"* aegquadclock {title} at {settings['SIGNOFF_CORNER']}",
             f".include {settings['SIGNOFF_HEADER']}", f".include {settings['SIGNOFF_NETLIST']}"]
    if coil:
        lines.append(f".include {ROOT / 'spice' / 'coil.spice'}")
    lines += [".options method=trap", "vvcc vcc 0 {vcc}", "vvdd vdd 0 {vdd}"]
    return "\n".join(lines)


def code_bits(coarse, fine):
    word = {"c": coarse, "f": fine}
    return {port: (word[port[0]] >> int(port[1:])) & 1 for port in CODE_PORTS}


def code_sources(settings, coarse, fine, change=None):
    """Code levels into the code buffers, optionally changed to another word with 50 ps edges."""
    vdd = settings["vdd"]
    start = code_bits(coarse, fine)
    final = code_bits(*change[1:]) if change else start
    lines = []
    for port in CODE_PORTS:
        if final[port] == start[port]:
            lines.append(f"v{port} {port}_in 0 {start[port] * vdd:g}")
        else:
            moment = change[0]
            lines.append(f"v{port} {port}_in 0 pwl(0 {start[port] * vdd:g} {moment:.6g} {start[port] * vdd:g} "
                         f"{moment + 50e-12:.6g} {final[port] * vdd:g})")
    return "\n".join(lines)


def oscillator(pd="0", chain=False):
    """The dco with its coil, code buffers and bias, loaded by the drawn divider, the dummy converter and both outbufs."""
    lines = [
        f"xbias {pd} vbn vcc vdd 0 bias",
        "xcodes " + " ".join(f"{port}_in" for port in CODE_PORTS) + " " + " ".join(CODE_PORTS) + " vdd 0 codebuf",
        "xdco tankp tankn " + " ".join(CODE_PORTS) + " vbn vcc vdd 0 dco",
        "xcoil tankp tankn vcc coil",
        "xdivider tankp tankn ip in qp qn d2p d2n dummy_p dummy_n vbn vcc 0 quadrature_divider",
        "xbufi ip in clk_ip clk_in vbn vcc 0 outbuf",
        "xbufq qp qn clk_qp clk_qn vbn vcc 0 outbuf",
        "xc2cq dummy_p dummy_n dummy_out vbn vcc vdd 0 c2c",
        "xdummy_load dummy_out 0 cap_cmim w=2.65u l=2.65u m=1",
        *[f"xload_{pin} {pin} 0 cap_cmim w=14.1u l=14.1u m=1" for pin in ("clk_ip", "clk_in", "clk_qp", "clk_qn")],
    ]
    if chain:
        lines += ["xc2c d2p d2n fbclk vbn vcc vdd 0 c2c", "xdiv8 fbclk fb fbb s0 s1 s2 s3 vdd 0 div8",
                  "xrefbuf 0 ref_clk vdd 0 refbuf", "xbbpd ref_clk fb fbb early earlyb vdd 0 bbpd"]
    else:
        lines.append("xc2c d2p d2n fbclk vbn vcc vdd 0 c2c")
    return "\n".join(lines)


def start_kick():
    return "ikick tankn tankp pwl(0 0 1p 0.05 21p 0.05 22p 0)"


def control(lines):
    return "\n".join([".control", "set num_threads=1", "set filetype=binary", *lines,
                      "rusage tranpoints", ".endc", ".end"])


def code_alters(settings, coarse, fine):
    return [f"alter v{port} dc={level * settings['vdd']:g}" for port, level in code_bits(coarse, fine).items()]


def static_deck(settings, name, runs, stop):
    """One deck that runs a transient for each (raw, coarse, fine) from its own operating point."""
    lines = []
    for raw_name, coarse, fine in runs:
        lines += code_alters(settings, coarse, fine)
        lines += [f"tran 1p {stop:.6g} 0 {STEP:g}", "let vd = v(tankp) - v(tankn)", f"write {raw_name}.raw vd",
                  f'echo "{raw_name} done"']
    return "\n".join([head(settings, name, coil=True), code_sources(settings, 0, 0), oscillator(), start_kick(),
                      control(lines)])


def tail_deck(settings, coarse, fine, change, name):
    return "\n".join([
        head(settings, name, coil=True), code_sources(settings, coarse, fine, change), oscillator(), start_kick(),
        control([f"tran 1p {TAIL_STOP:.6g} 0 {STEP:g}", "let vd = v(tankp) - v(tankn)", f"write {name}.raw vd"]),
    ])


def bank_deck(settings, name):
    """MSB coarse change and the fine step together with the oscillator powered down, long enough
    for the bias behind both banks to settle."""
    saves = ["v(xdco.cg4)", "v(xdco.cgb4)", "v(xdco.ca4)", "v(xdco.cb4)", "v(xdco.fxh)", "v(xdco.fyh)", "v(xdco.fxl)", "v(xdco.fyl)"]
    return "\n".join([
        head(settings, name, coil=True),
        code_sources(settings, 15, TAIL_CODES[0], (COARSE_STEP_TIME, 16, TAIL_CODES[1])),
        oscillator(pd="vdd"),
        control([f"tran 1p {COARSE_STOP:.6g} 0 {COARSE_MAX_STEP:g}", f"write {name}.raw {' '.join(saves)}"]),
    ])


def kick_deck(settings, coarse, fine, schedule, deck, stop, name):
    """Small differential charge kicks spread over the cycle, from one deck of the schedule.

    The other decks' kicks stay in the source at zero charge, so that every deck, and the
    reference run with deck None, steps through the same breakpoints."""
    points = ["0 0"]
    moments = sorted((moment, index == deck) for index, times in enumerate(schedule) for moment in times)
    for moment, kicked in moments:
        current = KICK_CHARGE / KICK_WIDTH if kicked else 0.0
        points += [f"{moment:.9g} 0", f"{moment + 0.2e-12:.9g} {current:.6g}",
                   f"{moment + KICK_WIDTH:.9g} {current:.6g}", f"{moment + KICK_WIDTH + 0.2e-12:.9g} 0"]
    saves = "vd" if deck is not None else \
        "vd v(ip) v(in) v(d2p) v(d2n) v(fbclk) v(fb) v(tankp) v(tankn) v(xdco.bp) v(xdco.bn)"
    return "\n".join([
        head(settings, name, coil=True), code_sources(settings, coarse, fine), oscillator(chain=True), start_kick(),
        f"ipulse tankn tankp pwl({' '.join(points)})",
        control([f"tran 1p {stop:.9g} 0 {STEP:g}", "let vd = v(tankp) - v(tankn)", f"write {name}.raw {saves}"]),
    ])


def reference_source():
    return "\n".join([
        f"vref refsource 0 pulse(0 {{vdd}} {REFERENCE_DELAY:.6g} 100p 100p {REFERENCE_PERIOD / 2 - 100e-12:.6g}"
        f" {REFERENCE_PERIOD:.6g})",
        "xrsource refsource ref_in 0 rppd w=5u l=0.9u b=0 m=1",
    ])


def detector_deck(settings, leads, name):
    """refbuf and bbpd, fb from kit buffers with one lead on the reference source for each cycle.

    A first cycle far from the flip point is added, because the buffers and the latch start
    from the operating point and decide that cycle differently."""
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
    return "\n".join([
        head(settings, name), reference_source(),
        "xrefbuf ref_in ref_clk vdd 0 refbuf",
        f"vfb fbsource 0 pwl({' '.join(points_fb)})",
        f"vfbb fbbsource 0 pwl({' '.join(points_fbb)})",
        "xfbdrive fb fbsource vdd 0 sg13g2_buf_1",
        "xfbbdrive fbb fbbsource vdd 0 sg13g2_buf_1",
        "xbbpd ref_clk fb fbb early earlyb vdd 0 bbpd",
        "xlogic early 0 cparasitic C=5f",
        control([f"tran 1p {stop:.9g} 0 {DETECTOR_STEP:g}",
                 f"write {name}.raw v(ref_in) v(ref_clk) v(fb) v(xbbpd.xd) v(xbbpd.xdb) v(early)"]),
    ])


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
    return done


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


# Oscillator

def fine_sources():
    """Raw file that holds each fine code at the tail band. A code that a band or tail static
    run holds is read from it, because the deck and its first 3 ns are the same."""
    sources = {}
    for index, code in enumerate(FINE_CODES):
        if code == fit.MID:
            sources[code] = f"bands_{TAIL_BAND:02d}"
        elif code in TAIL_CODES:
            sources[code] = f"tail_static_{TAIL_CODES.index(code):02d}"
        else:
            sources[code] = f"fine_{index:02d}"
    return sources


def static_decks(settings):
    """Band, fine and tail static decks, the long ones first, and the raws that each must write."""
    bands = [(f"bands_{coarse:02d}", coarse, fit.MID) for coarse in range(32)]
    fine = [(name, TAIL_BAND, code) for code, name in fine_sources().items() if name.startswith("fine_")]
    groups = [([(f"tail_static_{index:02d}", TAIL_BAND, code)], TAIL_STOP) for index, code in enumerate(TAIL_CODES)]
    for runs in (bands, fine):
        groups += [(runs[index:index + CODES_PER_DECK], BAND_STOP) for index in range(0, len(runs), CODES_PER_DECK)]
    decks, raws = {}, {}
    for runs, stop in groups:
        name = runs[0][0] if len(runs) == 1 else f"{runs[0][0]}_{runs[-1][0].rsplit('_', 1)[1]}"
        decks[name] = static_deck(settings, name, runs, stop)
        raws[name] = [f"{run[0]}.raw" for run in runs]
    return decks, raws


def frequency(settings, name, start, stop):
    data = raw(settings, name)
    return fit.window_frequency(data["time"], data["vd"], start, stop)


def measure_statics(settings, cores):
    """Band frequencies and the fine curve.

    The fine step's tail deck runs among the static decks, so that it does not wait behind the kicks."""
    decks, raws = static_decks(settings)
    step = tail_deck(settings, TAIL_BAND, TAIL_CODES[0], (TAIL_EDGE, TAIL_BAND, TAIL_CODES[1]), "tail")
    decks, raws = {"tail": step, **decks}, {"tail": ["tail.raw"], **raws}
    batch(settings, cores, decks, FIRST, raws)
    bands = fit.band_frequencies([frequency(settings, f"bands_{index:02d}", BAND_START, BAND_STOP)
                                  for index in range(32)])
    sources = fine_sources()
    fine = [frequency(settings, sources[code], BAND_START, BAND_STOP) for code in FINE_CODES]
    return {"bands": bands, "fine": np.array(fine), "curve": fit.fine_curve(FINE_CODES, fine)}


def oscillator_fit(settings, statics):
    """The static figures with the fine tail and the settling of the banks."""

    # Tail of the major carry, one reference cycle after it
    after = (TAIL_EDGE + REFERENCE_PERIOD - TAIL_WINDOW / 2, TAIL_EDGE + REFERENCE_PERIOD + TAIL_WINDOW / 2)
    before = frequency(settings, "tail_static_00", *after)
    settled = frequency(settings, "tail_static_01", *after)
    stepped = frequency(settings, "tail", *after)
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

def reference_run(settings, period):
    """The oscillator without kicks: divider delays, slews and the cycle's bias points."""
    unkicked = raw(settings, "unkicked")
    time, vdd = unkicked["time"], settings["vdd"]
    crossings = tuning.crossings(time, unkicked["vd"], "rising")

    # Divider delays from the tank to fb, stage by stage
    start = KICK_START
    tank = crossings[crossings > start]
    quadrature = edges.crossings(time, unkicked["v(ip)"], 0.0, "rising", negative=unkicked["v(in)"])
    divided = edges.crossings(time, unkicked["v(d2p)"], 0.0, "rising", negative=unkicked["v(d2n)"])
    converted = edges.crossings(time, unkicked["v(fbclk)"], vdd / 2, "rising")
    feedback = edges.crossings(time, unkicked["v(fb)"], vdd / 2, "rising")
    stages = [(tank, quadrature[quadrature > start]), (quadrature, divided[divided > start]),
              (divided, converted[converted > start]), (converted, feedback[feedback > start])]
    delays = [fit.stage_delay(inputs, outputs) for inputs, outputs in stages]

    # Bias points and slews of one cycle
    points = crossings[-3] + np.arange(NOISE_PHASES) * period / NOISE_PHASES
    bias = [tuple(float(np.interp(moment, time, unkicked[node])) for node in BIAS_NODES) for moment in points]
    window = time > start
    slews = {
        "div2": noise.slew_at(time[window], (unkicked["v(d2p)"] - unkicked["v(d2n)"])[window], 0.0),
        "c2c": noise.slew_at(time[window], unkicked["v(fbclk)"][window], vdd / 2),
        "div8": noise.slew_at(time[window], unkicked["v(fb)"][window], vdd / 2),
    }
    levels = {"div2": float(np.mean(unkicked["v(ip)"][window])),
              "c2c": float(np.mean(unkicked["v(d2p)"][window]))}
    return {"crossings": crossings, "delays": delays, "bias": bias,
            "bias_phases": np.arange(NOISE_PHASES) / NOISE_PHASES, "slews": slews, "levels": levels,
            "period": period}


def measure_kicks(settings, cores, coarse, fine, period):
    """Kicked decks beside their unkicked twin; the twin's figures and the sensitivity over the cycle."""
    schedule = noise.kick_schedule(KICKS, KICK_DECKS, KICK_START, KICK_SPACING, period)
    stop = max(times[-1] for times in schedule) + KICK_SPACING
    names = [f"kicked_{deck}" for deck in range(KICK_DECKS)]
    decks = {name: kick_deck(settings, coarse, fine, schedule, deck, stop, name) for deck, name in enumerate(names)}
    decks["unkicked"] = kick_deck(settings, coarse, fine, schedule, None, stop, "unkicked")
    holding = itertools.count(1)

    # Let the side decks in once every kicked deck and the twin hold a core
    def granted():
        if next(holding) == len(decks):
            cores.open()

    batch(settings, cores, decks, FIRST, {name: [f"{name}.raw"] for name in decks}, granted)

    # Read each deck's kicks against the shared twin
    reference = reference_run(settings, period)
    phases, isf = [], []
    for name, times in zip(names, schedule):
        kicked = raw(settings, name)
        crossings = tuning.crossings(kicked["time"], kicked["vd"], "rising")
        deck_phases, deck_isf = noise.isf_from_kicks(times, KICK_CHARGE, crossings, reference["crossings"], period)
        phases.append(deck_phases)
        isf.append(deck_isf)
    phases, isf = np.concatenate(phases), np.concatenate(isf)
    order = np.argsort(phases)
    return {**reference, "phases": phases[order], "isf": isf[order]}


# Detector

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
    low, high = -300e-12, 300e-12
    for round_index in range(APERTURE_ROUNDS):
        if cores.stopped:
            raise BenchError("stopped after a failure elsewhere in the bench")
        name = f"aperture_{round_index}"
        leads = np.linspace(low, high, DETECTOR_CYCLES)
        ngspice(settings, name, detector_deck(settings, leads, name), [f"{name}.raw"])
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

def noise_deck(settings, name, body, runs, output, source, spectrum=None, first=0):
    """A deck that holds a block at each bias point and writes its noise spectrum; (deck, spectrum files)."""
    lines, files = [], []
    for index, alters in enumerate(runs, start=first):
        files.append(f"{spectrum or name}_{index:02d}.txt")
        lines += alters + [f"noise {output} {source} dec 20 1e4 2e10", "setplot previous",
                           f"wrdata {files[-1]} onoise_spectrum inoise_spectrum"]
    return "\n".join([head(settings, name, coil=True), body, control(lines)]), files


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
    decks = {"banks": bank_deck(settings, "banks")}
    raws = {"banks": ["banks.raw"]}

    # refbuf at its threshold, loaded by bbpd
    body = "\n".join(["vin ref_in 0 dc {vdd/2} ac 1", "xrefbuf ref_in ref_clk vdd 0 refbuf",
                      "vfb fb 0 dc {vdd/2}", "vfbb fbb 0 dc {vdd/2}", "xbbpd ref_clk fb fbb early earlyb vdd 0 bbpd"])
    threshold = [f"dc vin 0 {vdd:g} 0.001", f"meas dc vth find v(ref_in) when v(ref_clk)={vdd / 2:g}",
                 "alter vin dc = $&vth", "op"]
    decks["refbuf_noise"], raws["refbuf_noise"] = noise_deck(settings, "refbuf_noise", body, [threshold],
                                                             "v(ref_clk)", "vin")

    # bbpd at the evaluation phase with equal inputs, referred to fb
    body = "\n".join(["vclk ref_clk 0 dc {vdd}", "vfb fb 0 dc {vdd/2} ac 1", "vfbb fbb 0 dc {vdd/2}",
                      "xbbpd ref_clk fb fbb early earlyb vdd 0 bbpd"])
    decks["bbpd_noise"], raws["bbpd_noise"] = noise_deck(settings, "bbpd_noise", body, [["op"]],
                                                         "v(xbbpd.xd,xbbpd.xdb)", "vfb")

    # div8 with its input held at its threshold, loaded by refbuf and bbpd
    body = "\n".join(["vclk fbclk 0 dc {vdd/2} ac 1", "xdiv8 fbclk fb fbb s0 s1 s2 s3 vdd 0 div8",
                      "xrefbuf 0 ref_clk vdd 0 refbuf", "xbbpd ref_clk fb fbb early earlyb vdd 0 bbpd"])
    decks["div8_noise"], raws["div8_noise"] = noise_deck(settings, "div8_noise", body, [[]], "v(fb)", "vclk")

    batch(settings, cores, decks, LATER, raws)
    return {name: spectra(settings, raws[f"{name}_noise"])[0] for name in ("refbuf", "bbpd", "div8")}


def measure_noise(settings, cores, coarse, fine, kicks):
    """Noise into the tank at the cycle's bias points, and of div2 and c2c at their crossings."""
    parts = shares(list(enumerate(kicks["bias"])), CORES)
    held = "\n".join([code_sources(settings, coarse, fine), oscillator(),
                      "vtp holdp 0 dc {vcc} ac 1", "vtn holdn 0 dc {vcc}",
                      "vsensep holdp tankp 0", "vsensen holdn tankn 0",
                      "hsensep sensep 0 vsensep 1", "hsensen sensen 0 vsensen 1"])

    # Find the base currents that hold the pair's bases at each bias point of the cycle
    decks = {}
    for part in parts:
        name = f"oscillator_bias_{part[0][0]}_{part[-1][0]}"
        forced = []
        for _, (positive, negative, base_p, base_n) in part:
            forced += [f"alter vtp dc={positive:.6g}", f"alter vtn dc={negative:.6g}",
                       f"alter vbasep dc={base_p:.6g}", f"alter vbasen dc={base_n:.6g}", "op",
                       "print i(vbasep) i(vbasen)"]
        decks[name] = "\n".join([head(settings, name, coil=True), held,
                                 "vbasep xdco.bp 0 dc 0", "vbasen xdco.bn 0 dc 0", control(forced)])
    bias_names = list(decks)

    # Dividers, each stage alone with its input held at its crossing and its next stage as load. div2 is
    # taken from its schematic, because the drawn divider's extraction holds it only inside the cell.
    raws = {}
    if not DIV2_SCHEMATIC.is_file():
        raise BenchError(f"div2's schematic netlist {DIV2_SCHEMATIC} is missing")
    div2 = "\n".join([f'.include "{DIV2_SCHEMATIC}"', f"vip ip 0 dc {kicks['levels']['div2']:.6g} ac 1", f"vin in 0 dc {kicks['levels']['div2']:.6g}",
                      "xbias 0 vbn vcc vdd 0 bias", "xdiv2 ip in d2p d2n vbn vcc 0 div2",
                      "xload d2p d2n fbclk vbn vcc vdd 0 c2c"])
    # Hold every node through 1 GOhm: at its crossing c2c clocks div8 at mid-rail, and at fast the
    # operating point otherwise ends in the HBTs' NaN (doc/failures/c2c_operating_point.md)
    c2c = "\n".join([f"vdp d2p 0 dc {kicks['levels']['c2c']:.6g} ac 1", f"vdn d2n 0 dc {kicks['levels']['c2c']:.6g}",
                     "xbias 0 vbn vcc vdd 0 bias", "xc2c d2p d2n fbclk vbn vcc vdd 0 c2c",
                     "xload fbclk fb fbb s0 s1 s2 s3 vdd 0 div8", ".options rshunt=1e9"])
    decks["div2_noise"], raws["div2_noise"] = noise_deck(settings, "div2_noise", div2, [[]], "v(d2p,d2n)", "vip")
    decks["c2c_noise"], raws["c2c_noise"] = noise_deck(settings, "c2c_noise", c2c, [[]], "v(fbclk)", "vdp")
    done = batch(settings, cores, decks, FIRST, raws)
    dividers = {name: spectra(settings, raws[f"{name}_noise"])[0] for name in ("div2", "c2c")}
    currents = [float(value) for name in bias_names
                for value in re.findall(r"^i\(vbase[pn]\)\s*=\s*(\S+)", done[name].log, re.MULTILINE)]
    if len(currents) != 2 * len(kicks["bias"]):
        raise BenchError(f"oscillator_bias printed {len(currents)} base currents, {2 * len(kicks['bias'])} expected")

    # Hold the tank by sources and the bases by those currents, so that the base network keeps its noise
    decks, raws = {}, {}
    body = "\n".join([held, "ibasep xdco.bp 0 dc 0", "ibasen xdco.bn 0 dc 0"])
    for part in parts:
        name = f"oscillator_noise_{part[0][0]}_{part[-1][0]}"
        runs = [[f"alter vtp dc={positive:.6g}", f"alter vtn dc={negative:.6g}",
                 f"alter ibasep dc={currents[2 * index]:.6g}", f"alter ibasen dc={currents[2 * index + 1]:.6g}",
                 "op", "print v(xdco.bp) v(xdco.bn)"] for index, (positive, negative, _, _) in part]
        decks[name], raws[name] = noise_deck(settings, name, body, runs, "v(sensep,sensen)", "vtp",
                                             spectrum="oscillator_noise", first=part[0][0])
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

    # Send the simulators' output to stderr, so that stdout carries figures alone
    sys.stdout.flush()
    saved = os.dup(1)
    os.dup2(2, 1)
    try:
        with ProcessPoolExecutor(CORES, mp_context=multiprocessing.get_context("fork")) as pool:

            # Share the tones and the seeds over the pool
            transfers = [pool.submit(model.jitter_transfer, loop, table, integral, frequencies_hz=part)
                         for part in np.array_split(tones, CORES)]
            starts = [pool.submit(plant.cold_start, fit_for_model, group, ROOT / "rtl",
                                  build_dir=settings["work"] / "cold_start" / f"seeds_{group[0]:02d}_{group[-1]:02d}")
                      for group in shares(seeds, CORES)]
            gears = model.calibrated_transfer(table, model.REFERENCE_HZ, loop.sigma, offset=detector["aperture"],
                                              integral=integral, map=pool.map)
            measured = [future.result() for future in transfers]
            times = [lock_us for future in starts for lock_us in future.result()]
    finally:
        sys.stdout.flush()
        os.dup2(saved, 1)
        os.close(saved)

    if len(times) != len(seeds):
        raise BenchError(f"{len(times)} cold starts came back from {len(seeds)}")
    for seed, lock_us in zip(seeds, times):
        progress(f"cold start {seed}: " + ("no lock within the run" if lock_us is None else f"lock after {lock_us:.1f} us"))
    tones = np.concatenate([part[0] for part in measured])
    gain = np.concatenate([part[1] for part in measured])
    return tones, gain, gears, times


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
            statics = timed("bands, fine curve and fine tail", measure_statics, settings, cores)
            coarse, integral, table = lock_table(statics)
            band = int(coarse)
            progress(f"bands {statics['bands'][0] / 1e9:.4f} to {statics['bands'][-1] / 1e9:.4f} GHz, "
                     f"lock near band {band} fine {integral / model.ONE:.1f}")
            period = 1.0 / statics["bands"][band]
            kicks = timed("impulse sensitivity and divider delays", measure_kicks, settings, cores, band, fit.MID,
                          period)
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
    progress("sensitivity over the cycle (ps per fC): " + " ".join(f"{value * 1e-3:.3f}" for value in kicks["isf"]))
    parts = detector_sources(detector, kicks, spectra)
    sigma = parts["sigma"]
    loop = calibrated_settings(table, detector, sigma)

    # Run the bang-bang model here first, so that the pool's forked workers inherit its compiled kernels
    record = model.simulate(loop, table, MODEL_CYCLES + MODEL_SETTLE, integral, phase_error=detector["aperture"])

    progress("calibrated jitter transfer, tracking and acquisition gears, and cold starts of the logic in Icarus")
    fit_for_model = corner_fit(oscillator, detector, kicks, sigma)
    tones, gain, gears, times = timed("model and cold starts", model_runs, settings, loop, table, integral,
                                      transfer_tones(parts["grid"]), detector, fit_for_model)
    budget = jitter_budget(parts, loop, tones, gain, record)
    path = write_phase_noise(settings, budget)
    progress(f"phase noise written to {path.name}")
    print("blocks: integrated jitter of I by source, 10 kHz to 62.5 MHz (estimate from .noise and the "
          "impulse sensitivity, schematic and model):", file=sys.stderr)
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
        "jitter_rms_ps": budget["jitter"] * 1e12,
        "bandwidth_mhz": gears.tracking_hz / 1e6,
        "peaking_db": gears.tracking_peaking_db,
        "acquisition_bandwidth_mhz": gears.acquisition_hz / 1e6,
        "acquisition_peaking_db": gears.acquisition_peaking_db,
        "gear_ratio": gears.ratio,
    })
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    progress(f"{clock.time() - START:.0f} s wall, {sum(item.ru_utime + item.ru_stime for item in usage):.0f} s CPU")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, subprocess.CalledProcessError) as error:
        print(f"blocks: failed: {error}", file=sys.stderr)
        sys.exit(1)
