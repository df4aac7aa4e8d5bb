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

from aegquadclock import spicerun, tuning  # noqa: E402
from aegquadclock.loaded_tank import BIAS_FIXTURE, oscillator_and_loads, stdcell_include  # noqa: E402
from aegquadclock.rawfile import read_raw  # noqa: E402
from aegquadclock.spicerun import BenchError  # noqa: E402

COIL = (ROOT / "spice" / "coil.spice").resolve()
# Run the fast corner at 4.5 ps. At 5 ps (and 4.9 ps) ngspice stops on "Timestep too small" at 125 C
# once div2 and the dummy load the tank, so every run of that corner takes the finer step and its
# frequencies are compared only with each other. TUNING_STEP (seconds) sets the step of a run by hand.
FINE_STEP_CORNERS = {"fast": 4.5e-12}
STEP = float(os.environ.get("TUNING_STEP", FINE_STEP_CORNERS.get(os.environ.get("SIGNOFF_CORNER", ""), 5e-12)))
STOP = 2.2e-9
EDGE_STOP = 2.0e-9
CORNER_STOP = 4e-9
SWING_START = 2.5e-9
FIT_START = 0.8e-9
DRIFT_STOP = 3.5e-9
DRIFT_START = 1.2e-9
COIL_HENRY = 0.8e-9
PULSE = 21e-12
ENDS = (-40.0, 125.0)
FULL = 2 ** tuning.FINE_BITS - 1
TOP_COARSE = tuning.COARSE_CODES - 1
RATED_CODES = [(0, 0), (0, FULL), (TOP_COARSE, 0), (TOP_COARSE, FULL)]
DRIFT_TARGETS = (3.90e9, 4.00e9, 4.10e9)
MID = 1024
BAND_RESIDUAL = 0.6
REPEAT_LIMIT_HZ = 1e3
CHANGE_AT = 2.0e-9
COARSE_WATCH = 40e-9
COARSE_LIMIT = 0.05
CARRY_WATCH = 10.5e-9
REFERENCE_CYCLE = 8e-9
BANK_COARSE = 16
BANK_START = 3e-9
BANK_WATCH = 11e-9
MSB_TRANSITION = (16, 15)
CARRY_CASES = {"major carry": (1023, 1024), "one LSB": (1024, 1025)}
IQDIV_OUTPUTS = ["ip", "in", "qp", "qn"]
OPERATING_NODES = ["vbn", "xdco.emit", "xdco.tailc", "xdco.tails", "xdco.fvb", "xdco.vbb", "xdco.bp", "xdco.bn"]
OPERATING_DEVICES = ["xq3", "xqt3", "xqt4"]

# Decks side by side, each ngspice single-threaded. Four fill the bench's share of the machine in CI,
# and the two 42 ns settling runs then set the bench's wall time.
PROCESSES = 4
# Yield the cores to the loop's and blocks' chains of runs when signoff runs every bench at once. Every tuning deck
# stands alone, so only its end moves.
NICENESS = 19
# Band edge runs in one deck: 11 runs of 2 ns take about as long as a 25 ns run, so six decks
# fill the time beside the settling runs.
EDGE_PART = 11
# Deck cost for the running order, in simulated ns: a run's own operating point is worth about 0.5 ns,
# and the bank deck's three oscillators without their loads about 1.2 ns a ns.
OPERATING_POINT_COST = 0.5e-9
BANK_COST = 1.2

# Start each operating point with gmin stepping. Plain Newton from zero meets the HBT temperature NaN
# and did not converge even in 2000 iterations at tt and 125 C, so its first 100 were lost every run.
OPTIONS = "method=trap noopiter"

NPN_VCE, NPN_VCB, NPN_VEB = 1.4, 3.8, 1.0
THIN_OXIDE, THICK_OXIDE, MIM = 1.32, 3.63, 15.0

CODE_PORTS = [f"c{k}" for k in range(5)] + [f"f{k}" for k in range(tuning.FINE_BITS)]


class Run(NamedTuple):
    coarse: int
    fine: int
    kick: float
    stop: float = STOP
    rated: bool = False
    then: tuple = None


def progress(message):
    print(f"tuning: {message}", file=sys.stderr, flush=True)


def settings():
    found = spicerun.environment([], ["SIGNOFF_VDD", "SIGNOFF_TEMP"])
    if not COIL.is_file():
        raise BenchError(f"coil model {COIL} is missing")
    found["corner"] = os.environ.get("SIGNOFF_CORNER", "?")
    return found


# Deck

def rating_probes():
    nodes = ["outp", "outn", "vbn", "vddd", "xdco.emit", "xdco.tailc", "xdco.tails", "xdco.te3", "xdco.te4",
             "xdco.fxh", "xdco.fyh", "xdco.bp", "xdco.bn"] + IQDIV_OUTPUTS
    if tuning.FINE_LOW_BITS:
        nodes += ["xdco.fxl", "xdco.fyl"]
    nodes += [f"xdco.{name}{k}" for k in range(5) for name in ("ca", "cb", "cg")]
    nodes += [f"f{k}" for k in range(tuning.FINE_BITS)] + [f"xdco.fl{k}" for k in range(tuning.FINE_BITS)]
    return [f"v({node})" for node in nodes] + ["i(vscc)", "i(vsdd)"]


def code_levels(vdd, run):
    """PWL levels on every code input, stepping to run.then at CHANGE_AT when given."""
    before = run.coarse | run.fine << 5
    after = before if run.then is None else run.then[0] | run.then[1] << 5
    lines = []
    for bit, port in enumerate(CODE_PORTS):
        first, second = (vdd if code >> bit & 1 else 0 for code in (before, after))
        lines.append(f"alter @v{port}[pwl] = [ 0 {first:g} {CHANGE_AT:.4g} {first:g} {CHANGE_AT + 50e-12:.4g} {second:g} ]")
    return lines


def operating_point_lines(name):
    """Print the operating point for the log and write it for the bench."""
    devices = [f"@q.xdco.{device}.qnpn13g2[ic]" for device in OPERATING_DEVICES]
    lines = ["op", "print " + " ".join(f"v({node})" for node in OPERATING_NODES), "print i(vscc) i(vsdd)",
             "print " + " ".join(devices)]
    lines += [f"let ic_{device} = {value}" for device, value in zip(OPERATING_DEVICES, devices)]
    saved = [f"v({node})" for node in OPERATING_NODES] + ["i(vscc)", "i(vsdd)"]
    lines.append(f"write {name}_op.raw {' '.join(saved)} {' '.join(f'ic_{device}' for device in OPERATING_DEVICES)}")
    return lines


def deck(config, name, runs, temperature=None, guesses=None, operating_point=False):
    header = f'.include "{config["SIGNOFF_HEADER"]}"'
    if temperature is not None:
        header += f"\n.temp {temperature:g}"
    nodeset = ""
    if guesses:
        nodeset = ".nodeset " + " ".join(f"{name}={value:.5g}" for name, value in guesses.items() if name.startswith("v("))
    code_sources = "\n".join(f"v{port} {port}_in 0 pwl(0 0 1 0)" for port in CODE_PORTS)
    inputs = " ".join(f"{port}_in" for port in CODE_PORTS)
    outputs = " ".join(CODE_PORTS)
    control = ["set num_threads=1", "set filetype=binary"]
    if operating_point:
        control += operating_point_lines(name)
    for index, run in enumerate(runs):
        control += code_levels(config["vdd"], run)
        control.append(f"alter @ikick[pwl] = [ 0 0 1e-12 {run.kick:.5g} 2.1e-11 {run.kick:.5g} 2.2e-11 0 ]")
        probes = " ".join(rating_probes()) if run.rated else ""
        control += [f"tran {STEP:g} {run.stop:g} 0 {STEP:g}", "let vd = v(outp) - v(outn)",
                    f"write {name}_{index:03d}.raw vd {probes}".rstrip(), f'echo "run {index} done"']
    control.append("rusage time")
    return f"""* dco tuning bench at {config['corner']}
{header}
.include "{config['SIGNOFF_NETLIST']}"
{stdcell_include(config['SIGNOFF_NETLIST'])}
.include "{COIL}"
.options {OPTIONS}
{nodeset}

* supplies, the oscillator's own through sense sources
vcc vcc 0 {{vcc}}
vdd vdd 0 {{vdd}}
vscc vcc vccd 0
vsdd vdd vddd 0

{BIAS_FIXTURE}

* code levels into the kit buffers
{code_sources}
xcodes {inputs} {outputs} vdd 0 codebuf

{oscillator_and_loads(outputs, "vccd", "vddd")}

* start-up kick: a 21 ps charge pulse sets the tank near its own swing without moving the operating point
ikick outn outp pwl(0 0 1p 0.05 21p 0.05 22p 0)

.control
{chr(10).join(control)}
.endc
.end
"""


# Simulation

class Deck(NamedTuple):
    text: str
    runs: list = ()
    stop: float = 0.0
    cost: float = 0.0
    temperature: float = None


def tuning_deck(config, name, runs, temperature=None, guesses=None, operating_point=False):
    cost = sum(run.stop for run in runs) + OPERATING_POINT_COST * len(runs)
    return Deck(deck(config, name, runs, temperature, guesses, operating_point), list(runs), cost=cost,
                temperature=temperature)


def run_decks(config, decks):
    """Run {name: Deck} side by side, longest first; {name: (waveforms, Run)} in the given order.

    Every deck runs to its end; a failed run is raised first, then a failed check in the given order."""
    work = config["work"]
    for name in decks:
        for old in [work / f"{name}.raw", work / f"{name}_op.raw", *work.glob(f"{name}_[0-9][0-9][0-9].raw")]:
            old.unlink(missing_ok=True)

    def ended(name, outcome):
        if isinstance(outcome, BenchError):
            progress(f"{name} failed: {outcome}")
        else:
            progress(f"{name} done: {outcome.wall:.0f} s wall, {outcome.cpu:.0f} s CPU")

    longest_first = sorted(decks, key=lambda name: -decks[name].cost)
    found = spicerun.run_many(work, {name: decks[name].text for name in longest_first}, PROCESSES, ended=ended)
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


def frequency(data, start=FIT_START):
    return tuning.frequency(data["time"], data["vd"], start=start, minimum=4)


def settled(data, name, start=FIT_START):
    keep = data["time"] >= start
    return data[name][keep]


def amplitude(data):
    """Peak differential swing over the last nanosecond."""
    return float(np.max(np.abs(settled(data, "vd", data["time"][-1] - 1e-9))))


def coarse_settling(moved, twin, before, after):
    """Time from the change until the tank stays within COARSE_LIMIT of a step of its twin."""
    centres, frequencies = tuning.frequency_trace(moved["time"], moved["vd"], start=FIT_START)
    twin_centres, held = tuning.frequency_trace(twin["time"], twin["vd"], start=FIT_START)
    if twin_centres.shape != centres.shape:
        raise BenchError("a settling run and its twin cover different times")
    return tuning.settling_time(centres, frequencies, CHANGE_AT, held, COARSE_LIMIT * abs(after - before))


def carry_late(moved, twin, before, after):
    """Frequency left to come one reference cycle after a fine change, against its twin."""
    start = CHANGE_AT + REFERENCE_CYCLE
    found = []
    for data in (moved, twin):
        keep = (data["time"] >= start) & (data["time"] <= start + 2e-9)
        found.append(tuning.frequency(data["time"][keep], data["vd"][keep], minimum=4))
    return found[0] - found[1], before - after


class Kicker:
    """Start-up kick for a code, from the swing and frequency at the four corner codes.

    A kick that matches the settled swing removes most of the start-up
    transient, and the frequency follows the swing."""

    def __init__(self, corners):
        self.corners = corners

    def _blend(self, coarse, fine, index):
        x, y = coarse / TOP_COARSE, fine / FULL
        value = {code: self.corners[code][index] for code in RATED_CODES}
        return ((1 - x) * (1 - y) * value[0, 0] + (1 - x) * y * value[0, FULL]
                + x * (1 - y) * value[TOP_COARSE, 0] + x * y * value[TOP_COARSE, FULL])

    def frequency(self, coarse, fine):
        return self._blend(coarse, fine, 0)

    def amplitude(self, coarse, fine):
        return self._blend(coarse, fine, 1)

    def __call__(self, coarse, fine):
        omega = 2 * np.pi * self.frequency(coarse, fine)
        return self.amplitude(coarse, fine) / (omega ** 2 * COIL_HENRY * PULSE)


# Fine-bank transient

BANK_SETS = {"moved": 0, "after": 1, "before": 2}


def bank_deck(config, label, before, after, frequency, amplitude):
    """Three oscillators driven from one source at the tank's frequency and swing.

    They differ only in the fine code: one steps from before to after, the
    others hold each code, so their current differences isolate the bank."""
    vdd = config["vdd"]
    blocks = []
    for name, index in BANK_SETS.items():
        first = before if name in ("moved", "before") else after
        second = before if name == "before" else after
        ports = []
        for bit, port in enumerate(CODE_PORTS):
            code = (BANK_COARSE | first << 5, BANK_COARSE | second << 5)
            a, b = (vdd if value >> bit & 1 else 0 for value in code)
            blocks.append(f"v{port}_{name} {port}_{name}_in 0 pwl(0 {a:g} {BANK_START:.4g} {a:g} "
                          f"{BANK_START + 50e-12:.4g} {b:g})")
            ports.append(f"{port}_{name}")
        inputs = " ".join(f"{port}_in" for port in ports)
        blocks.append(f"xcodes{index} {inputs} {' '.join(ports)} vdd 0 codebuf")
        blocks.append(f"vsp{index} drivep p{index} 0\nvsn{index} driven n{index} 0")
        blocks.append(f"xdco{index} p{index} n{index} {' '.join(ports)} vbn vcc vdd 0 dco")
    saved = " ".join(f"i(vsp{index}) i(vsn{index})" for index in BANK_SETS.values())
    stop = BANK_START + BANK_WATCH
    return f"""* fine bank transient at {config['corner']}
.include "{config['SIGNOFF_HEADER']}"
.include "{config['SIGNOFF_NETLIST']}"
{stdcell_include(config['SIGNOFF_NETLIST'])}
.options {OPTIONS} reltol=1e-5

* supplies
vcc vcc 0 {{vcc}}
vdd vdd 0 {{vdd}}

{BIAS_FIXTURE}

* tank drive at the settled swing through 5 Ohm a side
vdp sourcep 0 sin({{vcc}} {amplitude / 2:.5g} {frequency:.6g} 0 0 0)
vdn sourcen 0 sin({{vcc}} {-amplitude / 2:.5g} {frequency:.6g} 0 0 0)
xrdp sourcep drivep 0 rppd w=50u l=1u b=0 m=1
xrdn sourcen driven 0 rppd w=50u l=1u b=0 m=1

{chr(10).join(blocks)}

.control
set num_threads=1
set filetype=binary
tran {STEP:g} {stop:g} 0 {STEP:g}
write {label}.raw v(drivep) v(driven) {saved}
rusage time
.endc
.end
"""


def bank_late_share(data, frequency):
    voltage = data["v(drivep)"] - data["v(driven)"]
    currents = {name: 0.5 * (data[f"i(vsp{index})"] - data[f"i(vsn{index})"]) for name, index in BANK_SETS.items()}
    starts, admittance = tuning.cycle_admittance(data["time"], voltage, currents, frequency,
                                                 BANK_START - 2e-9, BANK_START + BANK_WATCH - 0.5e-9)
    capacitance = {name: value.imag / (2 * np.pi * frequency) for name, value in admittance.items()}
    share = tuning.late_share(starts, capacitance["moved"], capacitance["after"], capacitance["before"],
                              BANK_START, REFERENCE_CYCLE)
    keep = (starts >= BANK_START + REFERENCE_CYCLE) & (starts < BANK_START + REFERENCE_CYCLE + 2e-9)
    step = float(np.mean(capacitance["after"][keep] - capacitance["before"][keep]))
    return share, step


# Ratings of every device on the tank

def stresses(data):
    node = {name[2:-1]: settled(data, name, CORNER_STOP - 1e-9) for name in data if name.startswith("v(")}
    items = []

    def both(name, a, b, rating):
        items.append((f"{name} +", a - b, rating))
        items.append((f"{name} -", b - a, rating))

    zero = np.zeros_like(node["outp"])
    for name, collector, base, emitter in (("core Q1", "outp", "xdco.bp", "xdco.emit"),
                                           ("core Q2", "outn", "xdco.bn", "xdco.emit"),
                                           ("tail Q3", "xdco.tailc", "vbn", "xdco.tails"),
                                           ("tail QT3", "xdco.tailc", "vbn", "xdco.te3"),
                                           ("tail QT4", "xdco.tailc", "vbn", "xdco.te4")):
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


# Full settling sweep, outside CI

def sweep(stage, make, kick, point):
    """Every coarse transition at fine mid-scale and every fine carry in band 0, on the loaded oscillator."""
    transitions = [(coarse, coarse + 1) for coarse in range(tuning.COARSE_CODES - 1)]
    statics = [Run(coarse, MID, kick(coarse, MID)) for coarse in range(tuning.COARSE_CODES)]
    statics += [Run(0, fine, kick(0, fine)) for fine in sorted({code for pair in tuning.carry_codes() for code in pair})]
    results = stage("static", {"sweep_static": make("sweep_static", statics, guesses=point)})
    static = {(run.coarse, run.fine): frequency(data) for run, data in zip(statics, results["sweep_static"])}

    # Queue every transition, each beside its twin
    pairs = [pair for first, second in transitions for pair in ((first, second), (second, first))]
    decks = {}
    for before, after in pairs:
        runs = [Run(before, MID, kick(before, MID), CHANGE_AT + COARSE_WATCH, then=(after, MID)),
                Run(after, MID, kick(before, MID), CHANGE_AT + COARSE_WATCH, then=(after, MID))]
        decks[f"sweep_coarse_{before}_{after}"] = make(f"sweep_coarse_{before}_{after}", runs, guesses=point)
    for low, high in tuning.carry_codes():
        runs = [Run(0, low, kick(0, low), CHANGE_AT + CARRY_WATCH, then=(0, high)),
                Run(0, high, kick(0, low), CHANGE_AT + CARRY_WATCH, then=(0, high))]
        decks[f"sweep_fine_{high}"] = make(f"sweep_fine_{high}", runs, guesses=point)
    results = stage("transitions", decks)

    worst_coarse = worst_carry = 0.0
    for before, after in pairs:
        value = coarse_settling(*results[f"sweep_coarse_{before}_{after}"], static[before, MID], static[after, MID])
        worst_coarse = max(worst_coarse, value)
        print(f"sweep: coarse {before} -> {after}: {static[before, MID] / 1e9:.5f} -> "
              f"{static[after, MID] / 1e9:.5f} GHz, settled after {value * 1e9:.1f} ns", flush=True)
    for low, high in tuning.carry_codes():
        late, step = carry_late(*results[f"sweep_fine_{high}"], static[0, low], static[0, high])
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
        found = run_decks(config, decks)
        spent = sum(done.cpu for _, done in found.values())
        cpu += spent
        simulated += sum(sum(run.stop for run in entry.runs) or entry.stop for entry in decks.values())
        stages.append((label, time.time() - began, spent))
        progress(f"{label}: {time.time() - began:.0f} s wall, {spent:.0f} s CPU")
        return {name: data for name, (data, _) in found.items()}

    def make(name, runs, temperature=None, guesses=None, operating_point=False):
        return tuning_deck(config, name, runs, temperature, guesses, operating_point)

    # Settled swing and frequency at the four corner codes, kicked by a guess, and the operating point at code 0
    guess = {f"corners_{index}": make(f"corners_{index}", [Run(coarse, fine, 0.05, CORNER_STOP, rated=True)],
                                      operating_point=index == 0)
             for index, (coarse, fine) in enumerate(RATED_CODES)}
    corner_results = [runs[0] for runs in stage("corners", guess).values()]
    point = operating_point(config, "corners_0")
    corners = {code: (frequency(data), amplitude(data)) for code, data in zip(RATED_CODES, corner_results)}
    kick = Kicker(corners)
    margin, weakest = min(tuning.rating_margin(stresses(data)) for data in corner_results)
    if os.environ.get("TUNING_SWEEP"):
        sweep(stage, make, kick, point)
        progress(f"ngspice {cpu:.1f} s CPU for {simulated * 1e9:.0f} ns, {time.time() - wall:.0f} s wall in all")
        return

    # Band edges, fine carries in the top band with a repeated code, the MSB pair and the drift codes
    carries = sorted({code for pair in tuning.carry_codes() for code in pair})
    drift_codes = []
    for target in DRIFT_TARGETS:
        band = min(range(tuning.COARSE_CODES), key=lambda coarse: abs(kick.frequency(coarse, MID) - target))
        if (band, MID) not in drift_codes:
            drift_codes.append((band, MID))
    edges = [Run(coarse, fine, kick(coarse, fine), EDGE_STOP) for coarse in range(tuning.COARSE_CODES) for fine in (0, FULL)]
    carry_runs = [Run(0, fine, kick(0, fine)) for fine in carries]
    half = len(carry_runs) // 2

    # The repeat follows its own code's neighbours in the same deck, so a state left by a run would show
    bands = {f"edges_{part}": edges[start:start + EDGE_PART] for part, start in enumerate(range(0, len(edges), EDGE_PART))}
    bands["carries_low"] = carry_runs[:half]
    bands["carries_high"] = carry_runs[half:] + [Run(0, 1023, kick(0, 1023))]
    bands["msb"] = [Run(coarse, MID, kick(coarse, MID)) for coarse in sorted(MSB_TRANSITION)]
    bands["drift_here"] = [Run(coarse, fine, kick(coarse, fine), DRIFT_STOP) for coarse, fine in drift_codes]
    decks = {name: make(name, runs, guesses=point) for name, runs in bands.items()}

    # Drift runs at the other end of the temperature range
    other_end = [end for end in ENDS if abs(end - config["temp"]) >= 0.01]
    for end in other_end:
        decks[f"drift{end:+.0f}"] = make(f"drift{end:+.0f}", bands["drift_here"], end, point)

    # MSB coarse transition and the major fine carry on the loaded oscillator, each beside a twin
    # that holds the new code from the start, because the loaded tank still drifts by some 100 ppm
    # over the first 10 ns
    first, second = MSB_TRANSITION
    watched = {"settle_coarse": Run(first, MID, kick(first, MID), CHANGE_AT + COARSE_WATCH, then=(second, MID)),
               "settle_coarse_twin": Run(second, MID, kick(first, MID), CHANGE_AT + COARSE_WATCH, then=(second, MID)),
               "settle_carry": Run(0, 1023, kick(0, 1023), CHANGE_AT + CARRY_WATCH, then=(0, 1024)),
               "settle_carry_twin": Run(0, 1024, kick(0, 1023), CHANGE_AT + CARRY_WATCH, then=(0, 1024))}
    for name, run in watched.items():
        decks[name] = make(name, [run], guesses=point)

    # Fine tail from the bank alone, driven at the tank's own swing
    drive = (kick.frequency(BANK_COARSE, MID), kick.amplitude(BANK_COARSE, MID))
    progress(f"bank transients at {drive[0] / 1e9:.4f} GHz, {drive[1]:.3f} V")
    for case, (before, after) in CARRY_CASES.items():
        name = f"bank_{before}_{after}"
        decks[name] = Deck(bank_deck(config, name, before, after, *drive), stop=BANK_START + BANK_WATCH,
                           cost=BANK_COST * (BANK_START + BANK_WATCH))

    found = stage("bands, drift, settling and bank", decks)

    # Edges, carries and the repeat each come from runs of one length only
    edge, fine_curve, static = {}, {}, {}
    for name, runs in bands.items():
        for run, data in zip(runs, found[name]):
            if run.stop == EDGE_STOP:
                edge[run.coarse, run.fine] = frequency(data)
            elif run.stop == STOP:
                static.setdefault((run.coarse, run.fine), frequency(data))
                if run.coarse == 0:
                    fine_curve.setdefault(run.fine, []).append(frequency(data))
    repeat = fine_curve[1023][1] - fine_curve[1023][0]
    if abs(repeat) > REPEAT_LIMIT_HZ:
        raise BenchError(f"the same code measured twice differs by {repeat:.4g} Hz")

    top = [edge[coarse, 0] for coarse in range(tuning.COARSE_CODES)]
    bottom = [edge[coarse, FULL] for coarse in range(tuning.COARSE_CODES)]
    bands_found = tuning.band_figures(top, bottom)
    steps = tuning.fine_steps({fine: values[0] for fine, values in fine_curve.items()})
    fine_step = tuning.largest_step(steps)

    # Drift between the two ends of the temperature range, at fixed codes
    ends = {}
    for end in ENDS:
        name = "drift_here" if abs(end - config["temp"]) < 0.01 else f"drift{end:+.0f}"
        ends[end] = [frequency(data, DRIFT_START) for data in found[name]]
    local = np.empty(tuning.COARSE_CODES)
    local[0], local[-1] = bands_found.steps[0], bands_found.steps[-1]
    local[1:-1] = 0.5 * (bands_found.steps[:-1] + bands_found.steps[1:])
    drift = tuning.drift_steps(ends[ENDS[0]], ends[ENDS[1]], [local[coarse] for coarse, _ in drift_codes])
    headroom = bands_found.fine_span_steps / 2 - BAND_RESIDUAL - drift

    # Swing at iqdiv's outputs in the highest and the lowest band
    waves = {f"{pin} at {code}": settled(data, f"v({pin})", SWING_START)
             for code, data in zip(RATED_CODES, corner_results) for pin in IQDIV_OUTPUTS}
    iq_swing, iq_weakest = tuning.least_swing(waves)
    tank_swing = {code: min(float(np.ptp(settled(data, f"v({side})", SWING_START))) for side in ("outp", "outn"))
                  for code, data in zip(RATED_CODES, corner_results)}

    # Settling on the loaded oscillator
    coarse_settle = coarse_settling(found["settle_coarse"][0], found["settle_coarse_twin"][0],
                                    static[first, MID], static[second, MID])
    carry_error = carry_late(found["settle_carry"][0], found["settle_carry_twin"][0], static[0, 1023], static[0, 1024])

    # Fine tail of the bank
    tails = {case: bank_late_share(found[f"bank_{before}_{after}"], drive[0])
             for case, (before, after) in CARRY_CASES.items()}
    fine_tail = max(abs(share) for share, _ in tails.values()) * 100

    # Report
    near = int(np.argmin(np.abs(np.array(top) - 4.0e9)))
    current = {code: float(np.mean(settled(data, "i(vscc)"))) for code, data in zip(RATED_CODES, corner_results)}
    progress(f"band {near} at fine 0: {top[near] / 1e9:.4f} GHz, coarse step {bands_found.steps[near] / 1e6:.2f} MHz, "
             f"mean fine LSB {(top[near] - bottom[near]) / FULL / 1e3:.2f} kHz")
    progress("fine carries in band 0 (kHz): " + " ".join(f"{step / 1e3:.1f}" for step in steps))
    progress(f"bands at fine 0 and {FULL} (GHz): "
             + ", ".join(f"{coarse} {top[coarse] / 1e9:.7f} {bottom[coarse] / 1e9:.7f}" for coarse in range(len(top)))
             + "; band 0 over fine (GHz): "
             + ", ".join(f"{code} {fine_curve[code][0] / 1e9:.7f}" for code in sorted(fine_curve)))
    progress(f"repeated code differs by {repeat:.3g} Hz")
    progress(f"least overlap at transition {int(np.argmin(bands_found.overlaps))}, "
             f"least span in band {int(np.argmin(bands_found.spans))}")
    progress(f"weakest rating: {weakest} ({margin:.3f} V)")
    progress("settled swing and frequency at the corner codes: "
             + ", ".join(f"{code} {value[1]:.3f} V {value[0] / 1e9:.4f} GHz" for code, value in corners.items()))
    progress("oscillator vcc current (mA): " + ", ".join(f"{code}: {value * 1e3:.3f}" for code, value in current.items()))
    if point:
        progress("operating point: " + ", ".join(f"{name} {value:.4g}" for name, value in point.items()))
    progress(f"drift codes {drift_codes}: " + ", ".join(f"{a / 1e9:.5f} / {b / 1e9:.5f} GHz"
                                                       for a, b in zip(ends[ENDS[0]], ends[ENDS[1]])))
    progress(f"least swing at iqdiv's outputs: {iq_swing:.3f} V ({iq_weakest}); tank swing a side: "
             + ", ".join(f"{code} {value:.3f} V" for code, value in tank_swing.items()))
    progress(f"coarse {first} -> {second}: {static[first, MID] / 1e9:.5f} -> {static[second, MID] / 1e9:.5f} GHz, "
             f"within {COARSE_LIMIT} step of its twin after {coarse_settle * 1e9:.1f} ns")
    progress(f"fine carry 1023 -> 1024 on the loaded oscillator: {carry_error[0] / 1e3:+.2f} kHz from its twin "
             f"8 to 10 ns after the change, a step of {carry_error[1] / 1e3:.2f} kHz")
    for case, (share, step) in tails.items():
        progress(f"bank transient, {case}: {share * 100:+.3f} % of a {step * 1e18:.2f} aF step after one reference cycle")
    progress("stages: " + ", ".join(f"{label} {spent_wall:.0f} s wall and {spent:.0f} s CPU"
                                    for label, spent_wall, spent in stages))
    progress(f"ngspice {cpu:.1f} s CPU for {simulated * 1e9:.0f} ns, {cpu / (simulated * 1e9):.3f} s per ns; "
             f"bench {time.process_time() - started + cpu:.1f} s CPU and {time.time() - wall:.0f} s wall in all")

    figures = {
        "fmin_ghz": min(bottom) / 1e9,
        "fmax_ghz": max(top) / 1e9,
        "overlap_steps": bands_found.overlap_steps,
        "fine_span_steps": bands_found.fine_span_steps,
        "fine_step_khz": fine_step / 1e3,
        "rating_margin_v": margin,
        "drift_steps": drift,
        "headroom_steps": headroom,
        "fine_tail_pct": fine_tail,
        "coarse_settle_ns": coarse_settle * 1e9,
        "tank_swing_v": iq_swing,
    }
    spicerun.print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, KeyError) as error:
        print(f"tuning: FAILED: {error}", file=sys.stderr)
        sys.exit(1)
