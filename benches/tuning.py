#!/usr/bin/env python3
"""Oscillator tuning bench"""

import os
import re
import sys
import time
from pathlib import Path
from typing import NamedTuple

import numpy as np

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT / "python"))

from aegquadclock import bands, deckfile, spicerun, tuning  # noqa: E402
from aegquadclock.loaded_tank import stdcell_include  # noqa: E402
from aegquadclock.rawfile import read_raw  # noqa: E402
from aegquadclock.spicerun import BenchError  # noqa: E402

DECKS = ROOT / "benches" / "decks"
TANK_DECK = DECKS / "tuning_tank.sp"
BANK_DECK = DECKS / "tuning_bank.sp"

# Run the fast corner at 4.5 ps. At 5 ps (and 4.9 ps) ngspice stops on "Timestep too small" at 125 C
# once div2 and the dummy load the tank, so every run of that corner takes the finer step and its
# frequencies are compared only with each other. TUNING_STEP (seconds) sets the step of a run by hand.
FINE_STEP_CORNERS = {"fast": 4.5e-12}
# The corner's name may carry its temperature (tt_temp_125.0) when a make target runs the bench.
CORNER = os.environ.get("SIGNOFF_CORNER", "").split("_")[0]
STEP = float(os.environ.get("TUNING_STEP", FINE_STEP_CORNERS.get(CORNER, 5e-12)))

# Time before each frequency window, and the windows' own lengths. Shorter windows move band edges by
# hundreds of kHz, because the divider's loading beats with the window. That time is set by the kick: a
# swing 2 % off its settled value still moves the tank by up to 70 ppm 0.4 ns after the kick and by up to
# 50 ppm after 0.8 ns, while the slow bias nodes start at their settled values.
LEAD_IN = 0.8e-9
BAND_WINDOW = 1.2e-9
CARRY_WINDOW = 1.4e-9
CORNER_STOP = 4e-9
SWING_START = 2.5e-9
RATING_START = 3e-9
DRIFT_STOP = 3.5e-9
DRIFT_START = 1.2e-9
COARSE_WATCH = 40e-9
COARSE_LIMIT = 0.05
CHANGE_AT = LEAD_IN + BAND_WINDOW
CARRY_WATCH = 10.5e-9
REFERENCE_CYCLE = 8e-9

COIL_HENRY = 0.8e-9
PULSE = 21e-12
FIRST_KICK = 0.05
# The kick that starts the tank at its settled swing, as a share of swing x C / PULSE. At band 0 and fine 0
# the best share was 0.94 at tt and 125 C, 0.97 at slow and -40 C and 0.99 at fast and -40 C.
KICK_SHARE = 0.94

ENDS = (-40.0, 125.0)
FULL = 2 ** tuning.FINE_BITS - 1
TOP_COARSE = tuning.COARSE_CODES - 1
RATED_CODES = [(0, 0), (0, FULL), (TOP_COARSE, 0), (TOP_COARSE, FULL)]
DRIFT_TARGETS = (3.90e9, 4.00e9, 4.10e9)
MID = 1024
BAND_RESIDUAL = 0.6
REPEAT_LIMIT_HZ = 1e3
MSB_TRANSITION = (16, 15)

# Every carry of the highest band runs in CI. The three major carries alone read 2 to 7 kHz below the
# largest step, which came at 7 to 8 at tt and 125 C and at 127 to 128 in a sweep at fast and -40 C.
CI_CARRIES = tuning.carry_codes()
BANK_COARSE = 16
BANK_CHANGE = 1.5e-9
BANK_CODES = (1023, 1024, 1025)
BANK_COPIES = {"moved first": 0, "moved second": 1, "held first": 2, "held second": 3, "held third": 4}
# Each case: the copy that moves, the copy that holds its new code and the copy that holds its old one
BANK_CASES = {"major carry": ("moved first", "held second", "held first"),
              "one LSB": ("moved second", "held third", "held second")}

IQDIV_OUTPUTS = ["ip", "in", "qp", "qn"]
OPERATING_NODES = ["vbn", "vbd", "xdco.emit", "xdco.tailc", "xdco.tails", "xdco.fvb", "xdco.vbb", "xdco.bp", "xdco.bn"]
OPERATING_DEVICES = ["xq3", "xqt3", "xqt4"]
# Slow nodes set by .ic: deck parameter and node
SLOW_NODES = {"fvb": "xdco.fvb", "fxh": "xdco.fxh", "fyh": "xdco.fyh", "fxl": "xdco.fxl",
              "fyl": "xdco.fyl", "vbb": "xdco.vbb"}

# Decks side by side, each ngspice single-threaded; signoff's core slots hold them to the bench's share
PROCESSES = 4
# Yield the cores to the loop's and blocks' chains of runs when signoff runs every bench at once. Every tuning deck
# stands alone, so only its end moves.
NICENESS = 19
# Deck cost for the running order, in simulated ns: a run's own operating point is worth about 0.5 ns,
# and the bank deck's five oscillators without their loads about 2 ns a ns.
OPERATING_POINT_COST = 0.5e-9
BANK_COST = 2.0
BAND_PART = 7
CARRY_PART = 8

NPN_VCE, NPN_VCB, NPN_VEB = 1.4, 3.8, 1.0
THIN_OXIDE, THICK_OXIDE, MIM = 1.32, 3.63, 15.0

CODE_PORTS = [f"c{k}" for k in range(5)] + [f"f{k}" for k in range(tuning.FINE_BITS)]


def tail_units(coarse):
    """Unit tails of the oscillator at a coarse code: 30, with 8 more for c3 and 15 more for c4."""
    return 30 + 8 * (coarse >> 3 & 1) + 15 * (coarse >> 4 & 1)


class Run(NamedTuple):
    coarse: int
    fine: int
    kick: float
    stop: float
    lead: float
    rated: bool = False
    then: tuple = None
    start: dict = None


def progress(message):
    print(f"tuning: {message}", file=sys.stderr, flush=True)


def settings():
    found = spicerun.environment([], ["SIGNOFF_VDD", "SIGNOFF_TEMP"])
    for deck in (TANK_DECK, BANK_DECK):
        if not deck.is_file():
            raise BenchError(f"deck {deck} is missing")
    found["corner"] = os.environ.get("SIGNOFF_CORNER", "?")
    return found


# Decks from their files

def corner_block(config, temperature=None):
    lines = [f'.include "{config["SIGNOFF_HEADER"]}"']
    if temperature is not None:
        lines.append(f".temp {temperature:g}")
    lines.append(f'.include "{config["SIGNOFF_NETLIST"]}"')
    stdcells = stdcell_include(config["SIGNOFF_NETLIST"])
    if stdcells:
        lines.append(stdcells)
    return "\n".join(lines)


def from_file(path, corner, parameters, control):
    """A deck file with the run's corner block, its first parameters set and its .control block replaced."""
    try:
        text = deckfile.block(path.read_text(), "corner", corner)
        text = deckfile.set_parameters(text, {name: f"{value:.7g}" for name, value in parameters.items()})
    except BenchError as error:
        raise BenchError(f"{path.name}: {error}") from None
    text = deckfile.absolute_includes(text, path.parent)
    start = text.rfind("\n.control\n")
    if start < 0:
        raise BenchError(f"{path.name} has no .control block")
    return text[:start + 1] + ".control\n" + control


def code_parameters(run):
    after = (run.coarse, run.fine) if run.then is None else run.then
    values = {"coarse": run.coarse, "fine": run.fine, "next_coarse": after[0], "next_fine": after[1],
              "change": CHANGE_AT if run.then is not None else run.stop, "kick": run.kick}
    if run.start:
        values.update(run.start)
    return values


def own_start_lines():
    """Set the slow nodes' .ic to this run's own operating point, for runs with no earlier run to start from."""
    lines = ["op"]
    for name, node in SLOW_NODES.items():
        lines += [f"let start_{name} = v({node})", f"alterparam {name} = $&start_{name}"]
    return lines + ["reset"]


def rating_probes():
    nodes = ["outp", "outn", "vbd", "vddd", "xdco.emit", "xdco.tailc", "xdco.tails", "xdco.te3", "xdco.te4",
             "xdco.fxh", "xdco.fyh", "xdco.bp", "xdco.bn", "xdco.fvb", "xdco.vbb"] + IQDIV_OUTPUTS
    if tuning.FINE_LOW_BITS:
        nodes += ["xdco.fxl", "xdco.fyl"]
    nodes += [f"xdco.{name}{k}" for k in range(5) for name in ("ca", "cb", "cg")]
    nodes += [f"f{k}" for k in range(tuning.FINE_BITS)] + [f"xdco.fl{k}" for k in range(tuning.FINE_BITS)]
    return [f"v({node})" for node in nodes] + ["i(vscc)", "i(vsdd)"]


def operating_point_lines(name):
    """Print the operating point for the log and write it for the bench."""
    devices = [f"@q.xdco.{device}.qnpn13g2[ic]" for device in OPERATING_DEVICES]
    lines = ["op", "print " + " ".join(f"v({node})" for node in OPERATING_NODES), "print i(vscc) i(vsdd)",
             "print " + " ".join(devices)]
    lines += [f"let ic_{device} = {value}" for device, value in zip(OPERATING_DEVICES, devices)]
    saved = [f"v({node})" for node in OPERATING_NODES] + ["i(vscc)", "i(vsdd)"]
    lines.append(f"write {name}_op.raw {' '.join(saved)} {' '.join(f'ic_{device}' for device in OPERATING_DEVICES)}")
    return lines


def code_alters(vdd, run):
    """Code sources and kick of a later run in the same deck, set in place so that its operating point starts
    from the one before. The slow nodes keep the deck's first values."""
    parameters = code_parameters(run)
    before = parameters["coarse"] | parameters["fine"] << 5
    after = parameters["next_coarse"] | parameters["next_fine"] << 5
    change = parameters["change"]
    lines = []
    for bit, port in enumerate(CODE_PORTS):
        first, second = (vdd if code >> bit & 1 else 0 for code in (before, after))
        lines.append(f"alter @v{port}[pwl] = [ 0 {first:g} {change:.7g} {first:g} {change + 50e-12:.7g} {second:g} ]")
    kick = parameters["kick"]
    lines.append(f"alter @ikick[pwl] = [ 0 0 1e-12 {kick:.7g} 2.1e-11 {kick:.7g} 2.2e-11 0 ]")
    return lines


def deck(config, name, runs, temperature=None, operating_point=False):
    control = ["set num_threads=1", "set filetype=binary"]
    if operating_point:
        control += operating_point_lines(name)
    if not runs[0].start:
        control += own_start_lines()
    for index, run in enumerate(runs):
        if index:
            control += code_alters(config["vdd"], run)
        probes = " ".join(rating_probes()) if run.rated else ""
        control += [f'echo "run {index}: {run.lead * 1e9:.2f} ns before its window"',
                    f"tran {STEP:g} {run.stop:g} 0 {STEP:g}", "let vd = v(outp) - v(outn)",
                    f"write {name}_{index:03d}.raw vd {probes}".rstrip(), f'echo "run {index} done"']
    control += ["rusage time", ".endc", ".end"]
    return from_file(TANK_DECK, corner_block(config, temperature), code_parameters(runs[0]), "\n".join(control))


# Simulation

class Deck(NamedTuple):
    text: str
    runs: list = ()
    stop: float = 0.0
    cost: float = 0.0
    temperature: float = None


def tuning_deck(config, name, runs, temperature=None, operating_point=False):
    cost = sum(run.stop for run in runs) + OPERATING_POINT_COST * len(runs)
    return Deck(deck(config, name, runs, temperature, operating_point), list(runs), cost=cost,
                temperature=temperature)


def run_decks(config, decks):
    """Run {name: Deck} side by side, longest first; {name: (waveforms, Run)} in the given order.

    Every deck runs to its end; a failed run is raised first, then a failed check in the given order.
    A deck whose operating point fails on KLU runs again on the default solver, as the bank deck's does at
    tt and -40 C, where the default solver converges (and fails at fast and 125 C, where KLU converges).
    Any other failure fails the stage."""
    work = config["work"]
    for name in decks:
        for old in [work / f"{name}.raw", work / f"{name}_op.raw", *work.glob(f"{name}_[0-9][0-9][0-9].raw")]:
            old.unlink(missing_ok=True)

    def ended(name, outcome):
        if isinstance(outcome, BenchError):
            progress(f"{name} failed: {outcome}")
        else:
            progress(f"{name} done: {outcome.wall:.0f} s wall, {outcome.cpu:.1f} s CPU")

    def falling_back(name):
        progress(f"{name}: the operating point did not converge on KLU ({name}_klu.log), so the deck runs "
                 f"again on the default solver")

    longest_first = sorted(decks, key=lambda name: -decks[name].cost)
    found, _ = spicerun.run_many_on_either_solver(work, {name: decks[name].text for name in longest_first}, PROCESSES,
                                                  ended=ended, falling_back=falling_back)
    try:
        return {name: (checked(config, name, decks[name], found[name]), found[name]) for name in decks}
    except ValueError as error:
        raise BenchError(str(error)) from None


def checked(config, name, entry, done):
    """The waveforms of a finished deck, each checked for its temperature and length."""
    temps = {float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", done.log)}
    wanted = config["temp"] if entry.temperature is None else entry.temperature
    if not temps or any(abs(value - wanted) > 0.01 for value in temps):
        raise BenchError(f"{name} ran at {sorted(temps)} C, not {wanted:g} C")
    work = config["work"]
    if not entry.runs:
        return finished(work / f"{name}.raw", entry.stop, name)
    return [finished(work / f"{name}_{index:03d}.raw", run.stop, f"{name}: run {index}")
            for index, run in enumerate(entry.runs)]


def finished(raw, stop, label):
    """A waveform that reaches its run's stop time."""
    if not raw.is_file():
        raise BenchError(f"{label} wrote no waveform")
    data = read_raw(raw)
    if data["time"][-1] < stop * (1 - 1e-6):
        raise BenchError(f"{label} stopped at {data['time'][-1]:.4g} s")
    return data


def operating_point(config, name):
    raw = config["work"] / f"{name}_op.raw"
    if not raw.is_file():
        raise BenchError(f"{name} wrote no operating point")
    data = read_raw(raw)
    found = {f"v({node})": float(data[f"v({node})"][0]) for node in OPERATING_NODES}
    found.update({name: float(data[name][0]) for name in ("i(vscc)", "i(vsdd)")})
    found.update({f"@q.xdco.{device}.qnpn13g2[ic]": float(data[f"ic_{device}"][0]) for device in OPERATING_DEVICES})
    return found


def frequency(data, start, stop=None):
    keep = data["time"] >= start if stop is None else (data["time"] >= start) & (data["time"] <= stop)
    return tuning.frequency(data["time"][keep], data["vd"][keep], minimum=4)


def settled(data, name, start):
    keep = data["time"] >= start
    return data[name][keep]


def amplitude(data):
    """Peak differential swing over the last nanosecond."""
    return float(np.max(np.abs(settled(data, "vd", data["time"][-1] - 1e-9))))


def slow_averages(data):
    """Each slow node's mean over the whole tank cycles of the run's last nanosecond.

    The fine bank's inner nodes carry nearly the tank's own swing, so a mean over a part cycle
    would read them off by tens of millivolts, the two sides in opposite directions."""
    edges = tuning.crossings(data["time"], data["vd"], "rising")
    edges = edges[edges >= data["time"][-1] - 1e-9]
    if edges.size < 2:
        raise BenchError("no whole tank cycle in the last nanosecond for the slow nodes")
    grid = np.linspace(edges[0], edges[-1], 200 * (edges.size - 1), endpoint=False)
    return {name: float(np.mean(np.interp(grid, data["time"], data[f"v({node})"]))) for name, node in SLOW_NODES.items()}


def carry_late(moved, twin, before, after):
    """Frequency left to come one reference cycle after a fine change, against its twin."""
    start = CHANGE_AT + REFERENCE_CYCLE
    found = []
    for data in (moved, twin):
        keep = (data["time"] >= start) & (data["time"] <= start + 2e-9)
        found.append(tuning.frequency(data["time"][keep], data["vd"][keep], minimum=4))
    return found[0] - found[1], before - after


class Starts:
    """Start-up kick and slow-node averages for any code, from the four corner codes.

    A kick that matches the settled swing removes most of the start-up
    transient. Along the coarse code, 1/f^2 is taken as linear and the swing
    as the tail's unit count times a conductance that goes as a power of the
    frequency, both fitted to the highest and the lowest band; along the fine
    code every value is linear."""

    def __init__(self, corners):
        self.corners = corners

    def _along_fine(self, fine, value):
        return value(0) + (value(FULL) - value(0)) * fine / FULL

    def _along_coarse(self, coarse, end):
        """Frequency at a coarse code and fine end, with 1/f^2 linear between bands 0 and 31."""
        low, high = (self.corners[code, end]["frequency"] for code in (0, TOP_COARSE))
        return 1.0 / np.sqrt(low ** -2 + (high ** -2 - low ** -2) * coarse / TOP_COARSE)

    def frequency(self, coarse, fine):
        return self._along_fine(fine, lambda end: self._along_coarse(coarse, end))

    def amplitude(self, coarse, fine):
        def at(end):
            ends = [self.corners[code, end] for code in (0, TOP_COARSE)]
            gains = [corner["amplitude"] / tail_units(code) for corner, code in zip(ends, (0, TOP_COARSE))]
            power = np.log(gains[0] / gains[1]) / np.log(ends[0]["frequency"] / ends[1]["frequency"])
            return tail_units(coarse) * gains[0] * (self._along_coarse(coarse, end) / ends[0]["frequency"]) ** power
        return self._along_fine(fine, at)

    def kick(self, coarse, fine):
        omega = 2 * np.pi * self.frequency(coarse, fine)
        return KICK_SHARE * self.amplitude(coarse, fine) / (omega ** 2 * COIL_HENRY * PULSE)

    def slow(self, coarse, fine):
        x = coarse / TOP_COARSE
        return {name: self._along_fine(fine, lambda end: (1 - x) * self.corners[0, end]["slow"][name]
                                       + x * self.corners[TOP_COARSE, end]["slow"][name])
                for name in SLOW_NODES}

    def run(self, coarse, fine, stop, lead, then=None):
        return Run(coarse, fine, self.kick(coarse, fine), stop, lead, then=then, start=self.slow(coarse, fine))


# Fine-bank transient

BANK_STOP = BANK_CHANGE + REFERENCE_CYCLE + 2.5e-9


def bank_deck(config, label, frequency, swing, start):
    stop = BANK_STOP
    first, second, third = BANK_CODES
    parameters = {"coarse": BANK_COARSE, "first": first, "second": second, "third": third, "change": BANK_CHANGE,
                  "frequency": frequency, "swing": swing, **start}
    saved = " ".join(f"i(vsp{index}) i(vsn{index})" for index in BANK_COPIES.values())
    control = ["set num_threads=1", "set filetype=binary",
               f'echo "{BANK_CHANGE * 1e9:.2f} ns before the change"',
               f"tran {STEP:g} {stop:g} 0 {STEP:g}", f"write {label}.raw v(drivep) v(driven) {saved}",
               "rusage time", ".endc", ".end"]
    return from_file(BANK_DECK, corner_block(config), parameters, "\n".join(control)), stop


def bank_tails(data, frequency):
    """{case: (share still to come one reference cycle after the change, step in farads)}."""
    voltage = data["v(drivep)"] - data["v(driven)"]
    currents = {name: 0.5 * (data[f"i(vsp{index})"] - data[f"i(vsn{index})"]) for name, index in BANK_COPIES.items()}
    starts, admittance = tuning.cycle_admittance(data["time"], voltage, currents, frequency,
                                                 0.5e-9, BANK_STOP)
    capacitance = {name: value.imag / (2 * np.pi * frequency) for name, value in admittance.items()}
    keep = (starts >= BANK_CHANGE + REFERENCE_CYCLE) & (starts < BANK_CHANGE + REFERENCE_CYCLE + 2e-9)
    found = {}
    for case, (moved, after, before) in BANK_CASES.items():
        share = tuning.late_share(starts, capacitance[moved], capacitance[after], capacitance[before],
                                  BANK_CHANGE, REFERENCE_CYCLE)
        found[case] = (share, float(np.mean(capacitance[after][keep] - capacitance[before][keep])))
    return found


# Ratings of every device on the tank

def stresses(data):
    node = {name[2:-1]: settled(data, name, RATING_START) for name in data if name.startswith("v(")}
    items = []

    def both(name, a, b, rating):
        items.append((f"{name} +", a - b, rating))
        items.append((f"{name} -", b - a, rating))

    zero = np.zeros_like(node["outp"])
    for name, collector, base, emitter in (("core Q1", "outp", "xdco.bp", "xdco.emit"),
                                           ("core Q2", "outn", "xdco.bn", "xdco.emit"),
                                           ("tail Q3", "xdco.tailc", "vbd", "xdco.tails"),
                                           ("tail QT3", "xdco.tailc", "vbd", "xdco.te3"),
                                           ("tail QT4", "xdco.tailc", "vbd", "xdco.te4")):
        items.append((f"{name} Vce", node[collector] - node[emitter], NPN_VCE))
        items.append((f"{name} Vcb", node[collector] - node[base], NPN_VCB))
        items.append((f"{name} reverse Vbe", node[emitter] - node[base], NPN_VEB))
    for k in range(5):
        drain, gate, source = node[f"xdco.ca{k}"], node[f"xdco.cg{k}"], node[f"xdco.cb{k}"]
        for pair, a, b in (("ds", drain, source), ("gd", gate, drain), ("gs", gate, source),
                           ("db", drain, zero), ("sb", source, zero), ("gb", gate, zero)):
            both(f"coarse switch {k} {pair}", a, b, THICK_OXIDE)
        both(f"coarse cmim {k} p", node["outp"], drain, MIM)
        both(f"coarse cmim {k} n", node["outn"], source, MIM)
    supply = node["vddd"]
    for k in range(tuning.FINE_BITS):
        line, driven = node[f"xdco.fl{k}"], node[f"f{k}"]
        level = "l" if k < tuning.FINE_LOW_BITS else "h"
        for side, inner in (("p", node[f"xdco.fx{level}"]), ("n", node[f"xdco.fy{level}"])):
            both(f"fine capacitor {k}{side} gate-channel", inner, line, THIN_OXIDE)
            both(f"fine capacitor {k}{side} gate-body", inner, zero, THIN_OXIDE)
        both(f"fine capacitor {k} channel-body", line, zero, THIN_OXIDE)
        both(f"fine driver {k} gate-drain", driven, line, THIN_OXIDE)
        both(f"fine driver {k} n gate-source", driven, zero, THIN_OXIDE)
        both(f"fine driver {k} p gate-source", supply, driven, THIN_OXIDE)
        both(f"fine driver {k} p drain-source", supply, line, THIN_OXIDE)
    both("fine cmim p", node["outp"], node["xdco.fxh"], MIM)
    both("fine cmim n", node["outn"], node["xdco.fyh"], MIM)
    both("fixed cmim", node["outp"], node["outn"], MIM)
    both("base cmim p", node["outn"], node["xdco.bp"], MIM)
    both("base cmim n", node["outp"], node["xdco.bn"], MIM)
    return items


# Coarse settling, one run each way


def coarse_runs(starts, first, second):
    return {f"settle_{before}_{after}": starts.run(before, MID, CHANGE_AT + COARSE_WATCH, LEAD_IN, then=(after, MID))
            for before, after in ((first, second), (second, first))}


def coarse_settle(found, names):
    """{name: (settling time, before, after)} of each settling run, against its own end."""
    result = {}
    for name in names:
        data = found[name][0]
        try:
            result[name] = tuning.own_settling(data["time"], data["vd"], CHANGE_AT, LEAD_IN, COARSE_LIMIT)
        except ValueError as error:
            raise BenchError(f"{name}: {error}") from None
    return result


# Recorded sweeps, outside CI

def band_sweep(stage, make, starts):
    """Every band at both fine ends and every fine carry of the highest band, each a direct run."""
    band_runs = [starts.run(coarse, fine, LEAD_IN + BAND_WINDOW, LEAD_IN)
                 for coarse in range(tuning.COARSE_CODES) for fine in (0, FULL)]
    carries = sorted({code for pair in tuning.carry_codes() for code in pair})
    carry_runs = [starts.run(0, fine, LEAD_IN + CARRY_WINDOW, LEAD_IN) for fine in carries]
    decks = {f"sweep_bands_{part}": make(f"sweep_bands_{part}", band_runs[start:start + 8])
             for part, start in enumerate(range(0, len(band_runs), 8))}
    decks.update({f"sweep_carries_{part}": make(f"sweep_carries_{part}", carry_runs[start:start + 8])
                  for part, start in enumerate(range(0, len(carry_runs), 8))})
    found = stage("band sweep", decks)
    static = {}
    for name, entry in decks.items():
        for run, data in zip(entry.runs, found[name]):
            static[run.coarse, run.fine, run.stop] = frequency(data, run.lead)
    band_stop, carry_stop = LEAD_IN + BAND_WINDOW, LEAD_IN + CARRY_WINDOW
    for fine in (0, FULL):
        direct = np.array([static[coarse, fine, band_stop] for coarse in range(tuning.COARSE_CODES)])
        summed = bands.from_bits({code: direct[code] for code in bands.simulated_codes()}, limit=np.inf)
        misses = (direct - summed.summed) / bands.local_steps(summed.summed)
        for coarse in range(tuning.COARSE_CODES):
            print(f"sweep: band {coarse} at fine {fine}: {direct[coarse] / 1e9:.7f} GHz, "
                  f"{misses[coarse]:+.4f} step from the sum of its bits", flush=True)
        print(f"sweep_band_miss_steps_fine_{fine} = {np.max(np.abs(misses)):.6g}")
    steps = tuning.fine_steps({fine: static[0, fine, carry_stop] for fine in carries})
    for (low, high), step in zip(tuning.carry_codes(), steps):
        print(f"sweep: fine {low} -> {high}: {step / 1e3:.2f} kHz", flush=True)
    print(f"sweep_fine_step_khz = {tuning.largest_step(steps) / 1e3:.6g}")


def settling_sweep(stage, make, starts):
    """Every coarse transition each way at fine mid-scale, each against its own end, and every fine carry
    of the highest band beside a twin that holds the new code."""
    decks = {}
    for coarse in range(tuning.COARSE_CODES - 1):
        for name, run in coarse_runs(starts, coarse, coarse + 1).items():
            decks[f"sweep_{name}"] = make(f"sweep_{name}", [run])
    for low, high in tuning.carry_codes():
        stop = CHANGE_AT + CARRY_WATCH
        runs = [starts.run(0, low, stop, LEAD_IN, then=(0, high)),
                Run(0, high, starts.kick(0, low), stop, LEAD_IN, then=(0, high), start=starts.slow(0, low))]
        decks[f"sweep_fine_{high}"] = make(f"sweep_fine_{high}", runs)
    found = stage("settling sweep", decks)

    worst_coarse = worst_carry = 0.0
    settles = coarse_settle(found, [name for name in decks if name.startswith("sweep_settle_")])
    for name, (value, before, after) in settles.items():
        worst_coarse = max(worst_coarse, value)
        print(f"sweep: coarse {name.removeprefix('sweep_settle_').replace('_', ' -> ')}: {before / 1e9:.5f} -> "
              f"{after / 1e9:.5f} GHz, settled after {value * 1e9:.1f} ns", flush=True)
    for low, high in tuning.carry_codes():
        moved, twin = found[f"sweep_fine_{high}"]
        before = frequency(moved, LEAD_IN, CHANGE_AT)
        after = frequency(twin, moved["time"][-1] - 2e-9)
        late, step = carry_late(moved, twin, before, after)
        worst_carry = max(worst_carry, abs(late / step))
        print(f"sweep: fine {low} -> {high}: step {step / 1e3:.2f} kHz, {late / 1e3:+.2f} kHz still to come "
              f"after one reference cycle", flush=True)
    print(f"sweep_coarse_settle_ns = {worst_coarse * 1e9:.6g}")
    print(f"sweep_carry_late_pct = {worst_carry * 100:.6g}")


# Figures

def main():
    os.nice(NICENESS)
    started, wall = time.process_time(), time.time()
    config = settings()
    progress(f"corner {config['corner']}, {config['temp']:g} C, vdd {config['vdd']:g} V, time step {STEP * 1e12:g} ps, "
             f"{PROCESSES} decks at once")
    cpu = simulated = 0.0
    stages = []

    def stage(label, decks):
        nonlocal cpu, simulated
        began = time.time()
        runs = sum(max(1, len(entry.runs)) for entry in decks.values())
        progress(f"{label}: {len(decks)} decks, {runs} runs")
        for name, entry in decks.items():
            if entry.runs:
                leads = sorted({run.lead for run in entry.runs})
                progress(f"{name}: " + ", ".join(f"{lead * 1e9:.2f}" for lead in leads)
                         + f" ns before its windows, {sum(run.stop for run in entry.runs) * 1e9:.1f} ns in all")
        found = run_decks(config, decks)
        spent = sum(done.cpu for _, done in found.values())
        cpu += spent
        simulated += sum(sum(run.stop for run in entry.runs) or entry.stop for entry in decks.values())
        stages.append((label, time.time() - began, spent))
        progress(f"{label}: {time.time() - began:.0f} s wall, {spent:.0f} s CPU")
        return {name: data for name, (data, _) in found.items()}

    def make(name, runs, temperature=None, operating_point=False):
        return tuning_deck(config, name, runs, temperature, operating_point)

    # Settled swing, frequency and slow nodes at the four corner codes and at the bank's band, each from its own
    # operating point
    guess = {f"corners_{index}": make(f"corners_{index}",
                                      [Run(coarse, fine, FIRST_KICK, CORNER_STOP, SWING_START, rated=True)],
                                      operating_point=index == 0)
             for index, (coarse, fine) in enumerate(RATED_CODES)}
    guess["drive"] = make("drive", [Run(BANK_COARSE, MID, FIRST_KICK, CORNER_STOP, SWING_START, rated=True)])
    first_stage = stage("corners", guess)
    corner_results = [first_stage[f"corners_{index}"][0] for index in range(len(RATED_CODES))]
    point = operating_point(config, "corners_0")
    corners = {code: {"frequency": frequency(data, CORNER_STOP - BAND_WINDOW), "amplitude": amplitude(data),
                      "slow": slow_averages(data)}
               for code, data in zip(RATED_CODES, corner_results)}
    starts = Starts(corners)
    margin, weakest = min(tuning.rating_margin(stresses(data)) for data in corner_results)
    if os.environ.get("TUNING_SWEEP") or os.environ.get("TUNING_BANDS"):
        (settling_sweep if os.environ.get("TUNING_SWEEP") else band_sweep)(stage, make, starts)
        progress(f"ngspice {cpu:.1f} s CPU for {simulated * 1e9:.0f} ns, {time.time() - wall:.0f} s wall in all")
        return

    # Bands at both fine ends: the low bits, each tail group's base and top, and codes 3 and 27 to check the sums
    band_stop = LEAD_IN + BAND_WINDOW
    band_runs = [starts.run(coarse, fine, band_stop, LEAD_IN)
                 for fine in (0, FULL) for coarse in bands.simulated_codes()]
    plan = {f"bands_{part}": band_runs[start:start + BAND_PART]
            for part, start in enumerate(range(0, len(band_runs), BAND_PART))}

    # Carries of the highest band, and 1023 again after its own neighbours in the same deck, so that a state
    # left by a run would show
    carry_stop = LEAD_IN + CARRY_WINDOW
    carry_codes = sorted({code for pair in CI_CARRIES for code in pair})
    carry_runs = [starts.run(0, fine, carry_stop, LEAD_IN) for fine in carry_codes]
    carry_runs.append(starts.run(0, 1023, carry_stop, LEAD_IN))
    for part, start in enumerate(range(0, len(carry_runs), CARRY_PART)):
        plan[f"carries_{part}"] = carry_runs[start:start + CARRY_PART]

    # Drift codes near 3.9, 4.0 and 4.1 GHz, at both ends of the temperature range
    drift_codes = []
    for target in DRIFT_TARGETS:
        band = min(range(tuning.COARSE_CODES), key=lambda coarse: abs(starts.frequency(coarse, MID) - target))
        if (band, MID) not in drift_codes:
            drift_codes.append((band, MID))
    plan["drift_here"] = [starts.run(coarse, fine, DRIFT_STOP, DRIFT_START) for coarse, fine in drift_codes]
    decks = {name: make(name, runs) for name, runs in plan.items()}

    # Other end: its own operating point, and the swing's kick of this end
    other_end = [end for end in ENDS if abs(end - config["temp"]) >= 0.01]
    for end in other_end:
        runs = [run._replace(start=None) for run in plan["drift_here"]]
        decks[f"drift{end:+.0f}"] = make(f"drift{end:+.0f}", runs, end)

    # MSB coarse transition each way on the loaded oscillator
    first, second = MSB_TRANSITION
    watched = coarse_runs(starts, first, second)
    for name, run in watched.items():
        decks[name] = make(name, [run])

    # Fine tail from the bank alone, driven at the loaded tank's own frequency and swing at its band
    held = first_stage["drive"][0]
    drive = (frequency(held, CORNER_STOP - BAND_WINDOW), amplitude(held))
    progress(f"bank: driven at {drive[0] / 1e9:.4f} GHz and {drive[1]:.3f} V, {BANK_CHANGE * 1e9:.2f} ns before "
             f"the change, {BANK_STOP * 1e9:.1f} ns in all")
    text, bank_stop = bank_deck(config, "bank", *drive, slow_averages(held))
    decks["bank"] = Deck(text, stop=bank_stop, cost=BANK_COST * bank_stop)

    found = stage("bands, carries, drift, settling and bank", decks)

    # Bands: the simulated codes, every other band from the sum of its bits
    band_frequency = {}
    for name in plan:
        if name.startswith("bands_"):
            for run, data in zip(plan[name], found[name]):
                band_frequency[run.coarse, run.fine] = frequency(data, run.lead)
    try:
        top, bottom = (bands.from_bits({coarse: band_frequency[coarse, fine] for coarse in bands.simulated_codes()})
                       for fine in (0, FULL))
    except bands.BandMiss as error:
        raise BenchError(f"bands from bit capacitances: {error}") from None
    bands_found = tuning.band_figures(top.frequencies, bottom.frequencies)

    # Carries and the repeat, each from runs of one length
    fine_curve = {}
    for name in [name for name in plan if name.startswith("carries_")]:
        for run, data in zip(plan[name], found[name]):
            fine_curve.setdefault(run.fine, []).append(frequency(data, run.lead))
    repeat = fine_curve[1023][1] - fine_curve[1023][0]
    if abs(repeat) > REPEAT_LIMIT_HZ:
        raise BenchError(f"the same code measured twice differs by {repeat:.4g} Hz")
    steps = tuning.fine_steps({fine: values[0] for fine, values in fine_curve.items()}, pairs=CI_CARRIES)
    fine_step = tuning.largest_step(steps)

    # Drift between the two ends of the temperature range, at fixed codes
    ends = {}
    for end in ENDS:
        name = "drift_here" if abs(end - config["temp"]) < 0.01 else f"drift{end:+.0f}"
        ends[end] = [frequency(data, DRIFT_START) for data in found[name]]
    local = bands.local_steps(0.5 * (top.frequencies + bottom.frequencies))
    drift = tuning.drift_steps(ends[ENDS[0]], ends[ENDS[1]], [local[coarse] for coarse, _ in drift_codes])
    headroom = bands_found.fine_span_steps / 2 - BAND_RESIDUAL - drift

    # Swing at iqdiv's outputs in the highest and the lowest band
    waves = {f"{pin} at {code}": settled(data, f"v({pin})", SWING_START)
             for code, data in zip(RATED_CODES, corner_results) for pin in IQDIV_OUTPUTS}
    iq_swing, iq_weakest = tuning.least_swing(waves)
    tank_swing = {code: min(float(np.ptp(settled(data, f"v({side})", SWING_START))) for side in ("outp", "outn"))
                  for code, data in zip(RATED_CODES, corner_results)}

    # Coarse settling each way, against each run's own end
    settles = coarse_settle(found, list(watched))
    coarse_settle_time = max(value for value, _, _ in settles.values())

    # Fine tail of the bank
    tails = bank_tails(found["bank"], drive[0])
    fine_tail = max(abs(share) for share, _ in tails.values()) * 100

    # Report
    near = int(np.argmin(np.abs(top.frequencies - 4.0e9)))
    current = {code: float(np.mean(settled(data, "i(vscc)", SWING_START)))
               for code, data in zip(RATED_CODES, corner_results)}
    progress(f"band {near} at fine 0: {top.frequencies[near] / 1e9:.4f} GHz, coarse step "
             f"{bands_found.steps[near] / 1e6:.2f} MHz, mean fine LSB "
             f"{(top.frequencies[near] - bottom.frequencies[near]) / FULL / 1e3:.2f} kHz")
    for label, found_bands in (("0", top), (str(FULL), bottom)):
        progress(f"bands at fine {label} from their bits: tail groups' scales "
                 + " ".join(f"{scale:.4f}" for scale in found_bands.scales) + ", "
                 + ", ".join(f"code {code} {miss:+.4f}" for code, miss in found_bands.misses.items())
                 + " step from the sum")
    worst = max((top, bottom), key=lambda found_bands: abs(found_bands.worst_miss))
    progress(f"worst miss of a simulated band from the sum of its bits: {worst.worst_miss:+.4f} step "
             f"at code {worst.worst_code} (limit {bands.MISS_LIMIT} step)")
    progress("fine carries in band 0 (kHz): " + ", ".join(f"{low} -> {high} {step / 1e3:.1f}"
                                                          for (low, high), step in zip(CI_CARRIES, steps)))
    progress(f"bands at fine 0 and {FULL} (GHz): "
             + ", ".join(f"{coarse} {top.frequencies[coarse] / 1e9:.7f} {bottom.frequencies[coarse] / 1e9:.7f}"
                         for coarse in range(tuning.COARSE_CODES))
             + "; band 0 over fine (GHz): "
             + ", ".join(f"{code} {fine_curve[code][0] / 1e9:.7f}" for code in sorted(fine_curve)))
    progress(f"repeated code differs by {repeat:.3g} Hz")
    progress(f"least overlap at transition {int(np.argmin(bands_found.overlaps))}, "
             f"least span in band {int(np.argmin(bands_found.spans))}")
    progress(f"weakest rating: {weakest} ({margin:.3f} V)")
    progress("settled swing and frequency at the corner codes: "
             + ", ".join(f"{code} {value['amplitude']:.3f} V {value['frequency'] / 1e9:.4f} GHz"
                         for code, value in corners.items()))
    progress("slow nodes at the corner codes (V): " + "; ".join(
        f"{code} " + " ".join(f"{name} {value:.4f}" for name, value in corners[code]["slow"].items())
        for code in RATED_CODES))
    progress("oscillator vcc current (mA): " + ", ".join(f"{code}: {value * 1e3:.3f}" for code, value in current.items()))
    progress("operating point: " + ", ".join(f"{name} {value:.4g}" for name, value in point.items()))
    progress(f"drift codes {drift_codes}: " + ", ".join(f"{a / 1e9:.5f} / {b / 1e9:.5f} GHz"
                                                       for a, b in zip(ends[ENDS[0]], ends[ENDS[1]])))
    progress(f"least swing at iqdiv's outputs: {iq_swing:.3f} V ({iq_weakest}); tank swing a side: "
             + ", ".join(f"{code} {value:.3f} V" for code, value in tank_swing.items()))
    for name, (value, before, after) in settles.items():
        progress(f"coarse {name.removeprefix('settle_').replace('_', ' -> ')} at fine {MID}: {before / 1e9:.5f} -> "
                 f"{after / 1e9:.5f} GHz, within {COARSE_LIMIT} step of its own end after {value * 1e9:.1f} ns")
    for case, (share, step) in tails.items():
        progress(f"bank transient, {case}: {share * 100:+.3f} % of a {step * 1e18:.2f} aF step after one reference cycle")
    progress("stages: " + ", ".join(f"{label} {spent_wall:.0f} s wall and {spent:.0f} s CPU"
                                    for label, spent_wall, spent in stages))
    progress(f"ngspice {cpu:.1f} s CPU for {simulated * 1e9:.0f} ns, {cpu / (simulated * 1e9):.3f} s per ns; "
             f"bench {time.process_time() - started + cpu:.1f} s CPU and {time.time() - wall:.0f} s wall in all")

    figures = {
        "fmin_ghz": min(bottom.frequencies) / 1e9,
        "fmax_ghz": max(top.frequencies) / 1e9,
        "overlap_steps": bands_found.overlap_steps,
        "fine_span_steps": bands_found.fine_span_steps,
        "fine_step_khz": fine_step / 1e3,
        "rating_margin_v": margin,
        "drift_steps": drift,
        "headroom_steps": headroom,
        "fine_tail_pct": fine_tail,
        "coarse_settle_ns": coarse_settle_time * 1e9,
        "tank_swing_v": iq_swing,
    }
    spicerun.print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, KeyError) as error:
        print(f"tuning: FAILED: {error}", file=sys.stderr)
        sys.exit(1)
