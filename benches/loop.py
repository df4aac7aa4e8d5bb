#!/usr/bin/env python3
"""Closed-loop bench"""

import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT / "python"))

from aegquadclock import (deckfile, edges, jitter, lock, loopbench, model, spicerun, start_state,  # noqa: E402
                          tank_frequency as tank_check, tuning)
from aegquadclock.rawfile import read_raw  # noqa: E402
from aegquadclock.spicerun import BenchError  # noqa: E402

DECKS = ROOT / "benches" / "decks"
TARGET_HZ = 4.0e9
REFERENCE_PERIOD = 8e-9
PHASE_STEP = -20e-12
REFERENCE_STEP = 20e-12

# Reference edges of the transistor runs: one edge before the logic loads the preset, the
# load at the first judged edge, four locked cycles and twelve after the step
HOLD_EDGES = 1
LOCK_CYCLES = 4
STEP_EDGE = HOLD_EDGES + LOCK_CYCLES
RESPONSE_CYCLES = 12
QUIET_CYCLES = 3
SETTLING_CYCLES = 800

# The step of every transistor run, 5 ps at every corner. The halving study (doc/loop_swaps.md) finds no
# corner where the pair's response trace holds within 10 % of its RMS from 5 to 2.5 ps, since a step of
# the other size moves the lock code and with it the decisions, and at fast the pair stopped at 1.25 ps.
# LOOP_STEP (seconds) sets it by hand, for the halving study. The sweep, the anchor and the detector's flip
# point take it too, because trap reads the tank low by (2 pi / N)^2 / 12 at N steps a cycle and codes found
# at one step walk off lock at another.
CORNER_STEPS = {}
MAX_STEP = float(os.environ.get("LOOP_STEP") or CORNER_STEPS.get(os.environ.get("SIGNOFF_CORNER", ""), 5e-12))
BEHAVIOURAL_STEP = 50e-12

# Band search on short runs, fitted from 1.5 ns, since neighbouring bands lie 0.5 % apart
BAND_STOP = 4e-9
BAND_START = 1.5e-9

# Fine curve from 20 ns runs fitted from 6 ns. A fit from 5 to 12 ns moved the fine gain by 0.003 % at tt,
# which changed Kp by one and with it the settling run's path.
SWEEP_STOP = 20e-9
SWEEP_START = 6e-9
START_CYCLES = 8
# A change of fine code moves the tank's swing and with it the self-heating of the core, so the ends of
# the fine curve settle for 12 ns at their own code before their measured runs
SETTLE_STOP = 12e-9
SETTLE_START = 4e-9

# The anchor runs past the fb edge that places the pair's first judged edge, which comes at
# most one reference period after the earliest first edge
EARLIEST_REFERENCE = 0.5e-9
ANCHOR_START = 4e-9
ANCHOR_STOP = EARLIEST_REFERENCE + (HOLD_EDGES + 1) * REFERENCE_PERIOD + 1.5e-9

# Test the detector at div8's first fb edge, which comes on its second clock (1.76 ns at tt),
# and at the next one
DIVIDER_EDGE = 2e-9
DIVIDER_FREE_STOP = DIVIDER_EDGE + REFERENCE_PERIOD + 1e-9
REFERENCE_DELAY = 2e-9
WINDOW = lock.WINDOW
DIVIDE = 32
JITTER_CYCLES = 64
# Cycles of the jitter run before its judged window. It starts at the settling run's end phase from the held
# run's flip point, which lies up to half a cycle's walk (0.2 ps) from the loop's own, and the proportional path
# walks 0.04 ps a cycle, so the window starts once that walk is over.
JITTER_LEAD = 16
JITTER_EDGES = HOLD_EDGES + JITTER_LEAD + JITTER_CYCLES + 2
JITTER_CORNERS = ("slow",)
# The held run: the tank at a static code HELD_CODES below the preset, so that fb walks about 0.4 ps a cycle
# early, from HELD_PHASE late of the flip point behind div8 to 2.8 ps early of it over HELD_CYCLES cycles, with
# the reference running. The closed loop flips about 1.2 ps early of that point at slow. The walk sets the
# flip point's resolution, half a cycle's walk: at 0.8 ps a cycle the jitter run started 0.6 ps from the
# loop's own flip point and spent 20 cycles of its window walking to it at the proportional path's 0.04 ps.
HELD_CODES = 4
HELD_CYCLES = 12
HELD_PHASE = 1.6e-12
HELD_WINDOW = 3
WANDER_CYCLES = 5000
I_PER_REFERENCE = 16
CODE_NODES = ["c4", "c3", "c2", "c1", "c0"] + [f"f{bit}" for bit in range(10, -1, -1)]
JITTER_SAVES = (["v(ref_clk)", "v(fb)", "v(xpll.fbb)", "v(early)", "v(xpll.tankp)", "v(xpll.tankn)", "v(clk_ip)",
                 "v(clk_in)"] + [f"v({node}_in)" for node in CODE_NODES])

# Fine codes measured around the anchored lock code for the model's fine curve, two runs at a time. The
# modulator holds the pair's code between floor(integral - kp) and floor(integral + kp) + 1, and kp is under
# one LSB at every corner, so these four codes hold every code that it reaches.
STEP_CODES = (-1, 0, 1, 2)
STEP_PROCESSES = 2

# Delay from a reference edge to its code at the bank, where a closed deck's drift interval starts
CODE_SETTLE = 0.5e-9

# Nodes of the oscillator's start, as named in the oscillator deck, and its blocks in pll_core
INNER_NODES = {"fxh": 1, "fxl": 1, "fyh": -1, "fyl": -1}
BIAS_NODES = {"vbn": "vbn", "vbb": "xdco.vbb", "vbr": "xbias.r", "tailc": "xdco.tailc", "vbd": "vbd",
              "vbdr": "xbias.rd"}
LOOP_INSTANCES = {"xdco": "xpll.xdco", "xdivider": "xpll.xdivider", "xbufi": "xpll.xbufi", "xbufq": "xpll.xbufq",
                  "xc2c_d2": "xpll.xc2c", "xc2c_dummy": "xpll.xc2cq", "xbias": "xpll.xbias"}


def progress(message):
    print(f"loop: {message}", file=sys.stderr, flush=True)


def since(began):
    return f"{time.monotonic() - began:.0f} s of wall time"


# Decks

def deck(settings, work, template, name, parameters, arguments=None, thermal=None):
    """benches/decks/loop_TEMPLATE.sp through deckfile, with this run's .param values, d_cosim arguments and files.

    Every parameter and argument must be in the deck once, so that a renamed one fails.
    thermal maps self-heating nodes to their start, written to the run's own NAME_thermal.spice.
    """
    source = f"loop_{template}"
    text = (DECKS / f"{source}.sp").read_text()
    blocks = {"raw": f"write {name}.raw"}
    files = {"core": "pll_core_probed.spice", "detector": "pll_detector.spice"}
    for block, file in files.items():
        if f"* begin {block}\n" in text:
            blocks[block] = f".include {work / file}"
    if "* begin thermal\n" in text:
        blocks["thermal"] = f".include {thermal_start(work, name, thermal or {})}"
    values = {key: f"{value:.12g}" if isinstance(value, float) else str(value) for key, value in parameters.items()}
    text = deckfile.fill(source, settings, values, blocks, title=name)

    # Point d_cosim at this run's logic
    if arguments is not None:
        text, count = re.subn(r'"[^"\s]*loop_cosim\.vvp"', '"loop_cosim.vvp"', text)
        if count != 1:
            raise BenchError(f"{source}.sp names the logic's vvp file {count} times, not once")
        for key, value in arguments.items():
            text, count = re.subn(rf'"\+{key}=[^"]*"', f'"+{key}={value}"', text)
            if count != 1:
                raise BenchError(f"{source}.sp holds the d_cosim argument {key} {count} times, not once")
    return text


def start_parameters(start):
    return {f"ic_{name}": value for name, value in start.items() if name != "thermal"}


def thermal_start(work, name, thermal):
    """NAME_thermal.spice: an .ic line for each self-heating node, none for a start from the operating point."""
    path = work / f"{name}_thermal.spice"
    lines = ["* Self-heating nodes of the npn13G2 devices at their means in the run before"]
    lines += [f".ic v({node})={value:.6g}" for node, value in sorted(thermal.items())]
    path.write_text("\n".join(lines) + "\n")
    return path


def loop_nodes(thermal):
    """Self-heating nodes of the oscillator deck named as in the whole loop."""
    renamed = {}
    for node, value in thermal.items():
        instance, rest = node.split(".", 1)
        if instance not in LOOP_INSTANCES:
            raise BenchError(f"self-heating node {node} lies in no block of pll_core")
        renamed[f"{LOOP_INSTANCES[instance]}.{rest}"] = value
    return renamed


def probed_core(work):
    """pll_core with a 0 V current probe in each block's supply, for the per-block currents."""
    text = (ROOT / "spice" / "pll_core.spice").read_text()
    joined = re.sub(r"\n\+", " ", text)
    lines, probes = [], []
    for line in joined.splitlines():
        fields = line.split()
        if fields and fields[0].lower().startswith("x") and fields[0].lower() != "xcoil":
            block = fields[0][1:].lower()
            nodes = fields[1:-1]
            for supply in ("vcc", "vdd"):
                if supply in nodes:
                    nodes = [f"{supply}_{block}" if node == supply else node for node in nodes]
                    probes.append(f"vprobe_{supply}_{block} {supply} {supply}_{block} 0")
            line = " ".join([fields[0]] + nodes + [fields[-1]])
        if line.strip().lower().startswith(".ends"):
            lines += probes
        lines.append(line)
    path = work / "pll_core_probed.spice"
    path.write_text("\n".join(lines) + "\n")
    return path, [probe.split()[0] for probe in probes]


def detector_core(work):
    """refbuf and bbpd as pll_core joins them to the logic, as one subcircuit for the settling run."""
    lines = [line for line in (ROOT / "spice" / "pll_core.spice").read_text().splitlines()
             if re.match(r"(?i)x(refbuf|bbpd)\s", line)]
    if len(lines) != 2:
        raise BenchError(f"pll_core.spice holds {len(lines)} refbuf and bbpd lines, not 2")
    path = work / "pll_detector.spice"
    path.write_text("\n".join(["* refbuf and bbpd as pll_core joins them",
                               ".subckt pll_detector ref_in ref_clk early fb fbb vdd gnd", *lines, ".ends pll_detector"])
                    + "\n")
    return path


def logic_arguments(coarse, integral, gains):
    return {"coarse": coarse, "integral": integral, "kp": gains[0], "ki": gains[1], "gear": 0, "hold": HOLD_EDGES}


# Running ngspice

def measures(log):
    return {match.group(1).lower(): float(match.group(2))
            for match in re.finditer(r"^(\w+)\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE)}


def finished(run, text):
    """Measures of a finished run, which must have counted its time points and printed its time before the window."""
    if not run.points:
        raise BenchError(f"{run.name}: ngspice printed no count of time points")
    found = measures(run.log)
    if "lead_in" not in found:
        raise BenchError(f"{run.name}: the deck printed no lead_in")
    if re.search(r"^\.options\b.*\bklu\b", text, re.IGNORECASE | re.MULTILINE) and "Using KLU" not in run.log:
        raise BenchError(f"{run.name}: the deck asks for KLU, and ngspice did not use it")
    progress(f"{run.name}: {run.cpu:.0f} s of CPU, {run.wall:.0f} s of wall time, {run.points} time points, "
             f"{found['lead_in'] * 1e9:.2f} ns before its window")
    return found


def run_ngspice(work, name, text):
    measured, cpu, points, _ = run_side_by_side(work, {name: text})[name]
    return read_raw(work / f"{name}.raw"), measured, cpu, points


def run_side_by_side(work, decks):
    """Run decks at once, one ngspice process each; {name: (measures, CPU, time points, wall)}.

    KLU's operating point fails on some starts of the whole loop (the transistor pair at slow, with the
    self-heating nodes held), where the default solver converges, so a deck whose operating point fails
    on KLU runs again on the default solver. Any other failure fails the bench."""
    # Keep the KLU run's log, and leave ngspice's own message out of the bench's output, since the
    # deck's figures come from the run on the default solver
    def falling_back(name):
        progress(f"{name}: the operating point did not converge on KLU ({name}_klu.log), so the deck runs again "
                 f"on the default solver")

    raws = {name: [f"{name}.raw"] for name in decks}
    runs, decks = spicerun.run_many_on_either_solver(work, decks, len(decks), raws=raws, falling_back=falling_back)
    return {name: (finished(run, decks[name]), run.cpu, run.points, run.wall) for name, run in runs.items()}


def tank_frequency(time, positive, negative, start):
    return 1.0 / tuning.fit_period(time, positive - negative, start=start).period


def static_drift(data, prefix, start, stop, name):
    """Drift of a deck at static codes over its window, from intervals of 2 ns."""
    bounds = np.arange(start, stop - tank_check.DRIFT_INTERVAL / 2, tank_check.DRIFT_INTERVAL)
    try:
        return start_state.drift_ppm(data["time"], data[f"v({prefix}tankp)"] - data[f"v({prefix}tankn)"], bounds)
    except ValueError as error:
        raise BenchError(f"{name}: the tank's drift: {error}") from None


def loop_drift(data, ref, codes, table, name):
    """Drift of a closed-loop deck at a fixed code, each reference cycle's frequency divided by its code's.

    A cycle's interval starts CODE_SETTLE after its reference edge, once the code the logic drove
    there has reached the bank, and its code is read where code_words reads it."""
    fine = np.asarray(codes) % model.FINE_CODES
    ratios = table[fine] / np.mean(table[fine])
    try:
        return start_state.drift_ppm(data["time"], data["v(xpll.tankp)"] - data["v(xpll.tankn)"],
                                     np.asarray(ref) + CODE_SETTLE, ratios[:len(ref) - 1])
    except ValueError as error:
        raise BenchError(f"{name}: the tank's drift: {error}") from None


def oscillator_start(data, vcc, prefix=""):
    """The next deck's start from the last cycles of an oscillator or whole-loop run (prefix "xpll.").

    The self-heating nodes come back under "thermal", named as in the oscillator deck.
    """
    def vector(node):
        return f"v({prefix}{node})"

    missing = [vector(node) for node in ["tankp", "tankn", "xcoil.mp", "xcoil.mn", "xdco.fvb"]
               + [f"xdco.{node}" for node in INNER_NODES] + list(BIAS_NODES.values())
               if vector(node) not in data]
    if missing:
        raise BenchError(f"the run before saved no {', '.join(missing)}")
    outside = {loop: own for own, loop in LOOP_INSTANCES.items()}
    thermal = {}
    for key in data:
        if key.startswith(f"v({prefix}") and key.endswith(".t)"):
            node = key[2 + len(prefix):-1]
            instance, rest = node.split(".", 1)
            thermal[node if not prefix else f"{outside.get(prefix + instance, instance)}.{rest}"] = key
    if not thermal:
        raise BenchError("the run before saved no self-heating node")
    try:
        start = start_state.oscillator_start(
            data["time"], (data[vector("tankp")], data[vector("tankn")]),
            (data[vector("xcoil.mp")], data[vector("xcoil.mn")]), data[vector("xdco.fvb")],
            {node: (data[vector(f"xdco.{node}")], side) for node, side in INNER_NODES.items()},
            {**{name: data[vector(node)] for name, node in BIAS_NODES.items()},
             **{node: data[key] for node, key in thermal.items()}}, cycles=START_CYCLES)
    except ValueError as error:
        raise BenchError(f"the oscillator's start: {error}") from None
    if abs(start["tankp"] - vcc) > 0.2 or abs(start["tankn"] - vcc) > 0.2:
        raise BenchError(f"the oscillator's start lies {start['tankp'] - vcc:.3f} V and {start['tankn'] - vcc:.3f} V "
                         f"from vcc, so the run before was not oscillating in steady state")
    start["thermal"] = {node: start.pop(node) for node in thermal}
    return start


# Lock codes from the run's own oscillator sweep

def sweep(settings, work):
    measured, starts, drifts = {}, {}, {}

    def measure(points, stop, begin, fit, prefix):
        """Frequencies of (coarse, fine) points, each run started from begin[point]."""
        names = {point: f"{prefix}_{point[0]}_{point[1]}" for point in points if point not in measured}
        parameters = {point: {"coarse": point[0], "fine": point[1], "tstop": stop, "tmax": MAX_STEP, "tlead": fit,
                              **start_parameters(begin[point])} for point in names}
        run_side_by_side(work, {name: deck(settings, work, "oscillator", name, parameters[point],
                                           thermal=begin[point].get("thermal"))
                                for point, name in names.items()})
        for point, name in names.items():
            data = read_raw(work / f"{name}.raw")
            measured[point] = tank_frequency(data["time"], data["v(tankp)"], data["v(tankn)"], fit)
            starts[point] = oscillator_start(data, settings["vcc"])
            note = ""
            if prefix == "sweep":
                drifts[name] = static_drift(data, "", fit, stop, name)
                note = f", {tank_check.drift_text(drifts[name])}"
            progress(f"coarse {point[0]} fine {point[1]}: {measured[point] / 1e9:.5f} GHz{note}")
        return {point: measured[point] for point in points}

    # Find the band at mid-scale fine, two bands a round, from the deck's own start
    try:
        coarse = loopbench.find_band(
            lambda bands: {band: hz for (band, _), hz in measure([(band, 1024) for band in bands], BAND_STOP,
                                                                 {(band, 1024): {} for band in bands},
                                                                 BAND_START, "band").items()},
            TARGET_HZ)
    except ValueError as error:
        raise BenchError(f"the bands at mid-scale fine: {error}") from None
    band_start = starts[coarse, 1024]

    # Settle the band at mid-scale from the band run's end, then fit the fine curve from the
    # settled run's end, mid-scale first and the other two codes from the mid-scale run's end.
    # The self-heating nodes of the buffers and dividers settle with a time constant near 16 ns, and
    # a 4 ns band run leaves them near their operating point, so the extra run is needed for the
    # extrapolation of their settled values.
    codes = [512, 1024, 1536]
    measured.pop((coarse, 1024))
    measure([(coarse, 1024)], SWEEP_STOP, {(coarse, 1024): band_start}, SWEEP_START, "settle")
    settled_start = starts[coarse, 1024]
    measured.pop((coarse, 1024))
    measure([(coarse, 1024)], SWEEP_STOP, {(coarse, 1024): settled_start}, SWEEP_START, "sweep")
    start = starts[coarse, 1024]
    ends = [(coarse, 512), (coarse, 1536)]
    measure(ends, SETTLE_STOP, {point: start for point in ends}, SETTLE_START, "settle")
    for point in ends:
        measured.pop(point)
    measure(ends, SWEEP_STOP, {point: starts[point] for point in ends}, SWEEP_START, "sweep")
    table = loopbench.fine_table(codes, [measured[coarse, code] for code in codes])
    progress("oscillator start: " + describe(start))
    return coarse, model.lock_integral(table, TARGET_HZ), table, start, drifts


def describe(start):
    thermal = list(start["thermal"].values())
    return (", ".join(f"{name} {value:.4f} V" for name, value in start.items() if name != "thermal")
            + f", {len(thermal)} self-heating nodes from {min(thermal):.2f} to {max(thermal):.2f} K")


def anchor(settings, work, coarse, integral, table, start):
    """Rescale the sweep's fine curve to the whole loop's frequency at the expected lock code.

    The run goes past the fb edge that places the transistor runs' first judged edge. Its fb
    edges are returned to place their reference, and its last cycles to start them.
    """
    code = integral >> model.FRACTION_BITS
    parameters = {"coarse": coarse, "fine": code, "tstop": ANCHOR_STOP, "tmax": MAX_STEP, "tlead": ANCHOR_START,
                  **start_parameters(start)}
    data = run_ngspice(work, "anchor", deck(settings, work, "anchor", "anchor", parameters,
                                            thermal=loop_nodes(start["thermal"])))[0]
    found = tank_frequency(data["time"], data["v(xpll.tankp)"], data["v(xpll.tankn)"], ANCHOR_START)
    drift = static_drift(data, "xpll.", ANCHOR_START, ANCHOR_STOP, "anchor")
    progress(f"whole loop at coarse {coarse} fine {code}: {found / 1e9:.6f} GHz, "
             f"sweep {table[code] / 1e9:.6f} GHz, {tank_check.drift_text(drift)}")
    table = table * found / table[code]
    loop_start = oscillator_start(data, settings["vcc"], "xpll.")
    progress("transistor runs' start: " + describe(loop_start))
    return (model.lock_integral(table, TARGET_HZ), table, (differential_edges(data, "v(fb)", "v(xpll.fbb)"), found),
            loop_start, drift)


def aperture(settings, work, vdd, step, label):
    """fb edge minus ref_clk edge at which the detector's decision flips, and ref_clk's delay.

    The search runs at the time step of the run that uses it.
    """

    def decide(lead, name):
        parameters = {"lead": lead, "tref": REFERENCE_DELAY, "tper": REFERENCE_PERIOD,
                      "tstop": REFERENCE_DELAY + REFERENCE_PERIOD / 2 - 0.2e-9, "tmax": step, "tlead": REFERENCE_DELAY}
        data = run_ngspice(work, name, deck(settings, work, "detector", name, parameters))[0]
        ref = edges.crossings(data["time"], data["v(ref_clk)"], vdd / 2, "rising")
        fb = differential_edges(data, "v(fb)", "v(fbb)")
        if ref.size != 1 or fb.size != 1:
            raise BenchError(f"{name}: the detector bench saw {ref.size} ref_clk and {fb.size} fb edges, not one each")
        sample = np.searchsorted(data["time"], ref[0] + 2.5e-9)
        return int(data["v(early)"][sample] > vdd / 2), float(fb[0] - ref[0]), float(ref[0] - REFERENCE_DELAY)

    early, late = -400e-12, 600e-12
    if decide(early, f"aperture_{label}_early")[0] != 1 or decide(late, f"aperture_{label}_late")[0] != 0:
        raise BenchError("the detector does not decide early and late at the ends of its search")
    for number in range(12):
        middle = (early + late) / 2
        if decide(middle, f"aperture_{label}_{number}")[0]:
            early = middle
        else:
            late = middle
    _, flip, delay = decide((early + late) / 2, f"aperture_{label}_final")
    return flip, delay


def divider_aperture(settings, work, vdd, step, ref_delay):
    """Flip point of fb - ref_clk behind div8, and the kickback's shift of fb at that point.

    fb is timed at the crossing of fb - fbb, as the detector sees it. The search runs on
    div8's first fb edge, and is then refined on its second, one reference period later at
    the same lead, where bbpd decides after a decision of its own as it does in the loop.
    """

    def parameters(delay, stop):
        return {"tref": DIVIDER_EDGE if delay is None else delay, "reference": 0 if delay is None else 1,
                "tper": REFERENCE_PERIOD,
                "tstop": stop, "tmax": step, "tlead": DIVIDER_EDGE if delay is None else delay}

    free = run_ngspice(work, "aperture_divider_free",
                       deck(settings, work, "detector_divider", "aperture_divider_free",
                            parameters(None, DIVIDER_FREE_STOP)))[0]
    fb_free = differential_edges(free, "v(fb)", "v(fbb)")
    targets = [fb_free[np.argmin(np.abs(fb_free - when))] if fb_free.size else np.nan
               for when in (DIVIDER_EDGE, DIVIDER_EDGE + REFERENCE_PERIOD)]
    if not np.all(np.abs(np.array(targets) - [DIVIDER_EDGE, DIVIDER_EDGE + REFERENCE_PERIOD]) < 1e-9):
        raise BenchError("aperture_divider_free: div8 gave no fb edge near each of its first two reference edges")

    def decide(lead, name, edge):
        delay = targets[0] - ref_delay - lead
        if delay <= 0:
            raise BenchError(f"{name}: the reference edge would come before the run starts")
        data = run_ngspice(work, name, deck(settings, work, "detector_divider", name,
                                            parameters(delay, delay + edge * REFERENCE_PERIOD + 3e-9)))[0]
        ref = edges.crossings(data["time"], data["v(ref_clk)"], vdd / 2, "rising")
        fb = differential_edges(data, "v(fb)", "v(fbb)")
        if ref.size != edge + 1:
            raise BenchError(f"{name}: the detector bench saw {ref.size} ref_clk edges, not {edge + 1}")
        nearest = fb[np.argmin(np.abs(fb - ref[edge]))]
        sample = np.searchsorted(data["time"], ref[edge] + 2.5e-9)
        return (int(data["v(early)"][sample] > vdd / 2), float(nearest - ref[edge]), float(nearest - targets[edge]),
                float(ref[0] - delay))

    def bisect(early, late, steps, edge, label, moves=0):
        # Move a bracket that misses the flip point by its own width, at most `moves` times
        for move in range(moves + 1):
            suffix = f"_{move}" if move else ""
            early_right = decide(early, f"{label}_early{suffix}", edge)[0] == 1
            late_right = early_right and decide(late, f"{label}_late{suffix}", edge)[0] == 0
            if late_right:
                break
            width = late - early
            early, late = (early - width, early) if not early_right else (late, late + width)
        else:
            raise BenchError(f"the detector behind div8 does not decide early and late at the ends of its search "
                             f"on fb edge {edge + 1}")
        for number in range(steps):
            middle = (early + late) / 2
            if decide(middle, f"{label}_{number}", edge)[0]:
                early = middle
            else:
                late = middle
        return early, late

    # Search on the first edge, then refine on the second, a few picoseconds earlier
    early, late = bisect(-400e-12, 600e-12, 12, 0, "aperture_divider")
    centre = (early + late) / 2
    early, late = bisect(centre - 4e-12, centre + 2e-12, 5, 1, "aperture_second", moves=4)
    _, flip, kickback, delay = decide((early + late) / 2, "aperture_second_final", 1)
    progress(f"detector behind div8 flips {(late + early) / 2 * 1e12 - centre * 1e12:+.2f} ps from its first edge "
             f"at its second")
    return flip, kickback, delay


def differential_edges(data, positive, negative):
    return edges.crossings(data["time"], data[positive] - data[negative], 0.0, "rising")


def align(record, edge, offset_zero):
    """Shift of the reference that puts fb PHASE_STEP from the detector's flip point at a ref edge."""
    offset = loopbench.phase_errors([record.ref_edges[edge]], record.fb_edges)[0] - offset_zero
    shift = offset - PHASE_STEP
    return (shift + REFERENCE_PERIOD / 2) % REFERENCE_PERIOD - REFERENCE_PERIOD / 2, offset


# Settling run: behavioural oscillator and dividers fitted to this corner

def settling_deck(settings, work, coarse, integral, gains, table, fb_edge, reference_delay, stop, name):
    fit2, fit1, fit0 = np.polyfit(np.arange(model.FINE_CODES), table, 2)
    parameters = {"coarse": coarse, "fine": integral >> model.FRACTION_BITS, "tref": reference_delay,
                  "tper": REFERENCE_PERIOD, "tstop": stop, "tmax": BEHAVIOURAL_STEP,
                  "tlead": reference_delay + HOLD_EDGES * REFERENCE_PERIOD,
                  "fit0": fit0 / 1e9 - 1, "fit1": fit1 / 1e9, "fit2": fit2 / 1e9, "fbdelay": fb_edge}
    return deck(settings, work, "settling", name, parameters, logic_arguments(coarse, integral, gains))


def settling_run(settings, work, vdd, coarse, integral, table, gains, offset_zero):
    detector_core(work)
    reference_delay = REFERENCE_DELAY
    edge_zero = REFERENCE_DELAY + HOLD_EDGES * REFERENCE_PERIOD
    fb_edge = 100e-12
    data = run_ngspice(work, "settling_align",
                       settling_deck(settings, work, coarse, integral, gains, table, fb_edge, reference_delay,
                                     edge_zero + 2e-9, "settling_align"))[0]
    record = loopbench.detector_record(data["time"], data["v(ref_clk)"], data["v(fb)"], data["v(early)"], vdd / 2,
                                       fbb=data["v(fbb)"])
    shift, _ = align(record, HOLD_EDGES, offset_zero)
    reference_delay += shift
    if reference_delay <= EARLIEST_REFERENCE:
        reference_delay += REFERENCE_PERIOD
    stop = reference_delay + (HOLD_EDGES + SETTLING_CYCLES) * REFERENCE_PERIOD + REFERENCE_PERIOD / 2
    data, _, cpu, points = run_ngspice(work, "settling",
                                       settling_deck(settings, work, coarse, integral, gains, table, fb_edge,
                                                     reference_delay, stop, "settling"))
    record = loopbench.detector_record(data["time"], data["v(ref_clk)"], data["v(fb)"], data["v(early)"], vdd / 2,
                                       fbb=data["v(fbb)"])
    if record.ref_edges.size != HOLD_EDGES + 1 + SETTLING_CYCLES:
        raise BenchError(f"the settling run saw {record.ref_edges.size} reference edges")
    zero = record.ref_edges[HOLD_EDGES]
    loop_record = lock.Record(ref_edges=record.ref_edges[HOLD_EDGES:],
                              fb_edges=record.fb_edges[record.fb_edges > zero - REFERENCE_PERIOD / 2],
                              early_times=record.early_times, early_levels=record.early_levels, end=record.end)
    result = lock.check(loop_record, aperture=offset_zero)
    settled = lock.check(loop_record, settle=2e-12, aperture=offset_zero).settling_cycles

    # Replay the run's decisions through the filter for its final integral, and check the
    # replay against the fine code that the logic drove
    ref = record.ref_edges
    decisions = loopbench.levels_at(record.early_times, record.early_levels, ref + REFERENCE_PERIOD / 2)
    settings_loop = model.LoopSettings(kp=gains[0], ki=gains[1])
    fine, integrals = model.run_filter(decisions[HOLD_EDGES:-1], settings_loop, integral,
                                       previous_decision=int(decisions[HOLD_EDGES - 1]))
    driven = np.rint(np.interp(ref[HOLD_EDGES:-1] + REFERENCE_PERIOD / 2, data["time"], data["v(fine)"]))
    mismatches = int(np.count_nonzero(driven != fine))
    if mismatches:
        raise BenchError(f"the filter replay differs from the settling run's fine code in {mismatches} cycles")
    return {"result": result, "settled": settled, "cpu": cpu, "points": points,
            "integral": int(integrals[-1])}


# Transistor runs: one start in lock, a reference step of +20 ps in one and -20 ps in the other

def place_reference(anchor, preset_hz, ref_delay, aperture_zero, kickback, phase):
    """First reference edge that puts fb `phase` from the aperture at the first judged edge.

    The anchor run has no reference, so the detector's kickback at the flip point is added
    to its fb edges. It also ran at the sweep's code, so its edges are scaled to the preset's
    frequency from the start of the run. The earliest fb edge that leaves the first reference
    edge at or after EARLIEST_REFERENCE is taken, so that the run before the first judged edge stays under two periods.
    """
    anchor_fb, anchor_hz = anchor
    delays = anchor_fb * anchor_hz / preset_hz + kickback - HOLD_EDGES * REFERENCE_PERIOD - ref_delay \
        - aperture_zero - phase
    later = delays[delays >= EARLIEST_REFERENCE]
    if not later.size or later[0] > EARLIEST_REFERENCE + REFERENCE_PERIOD:
        raise BenchError("the anchor run has no fb edge that places the first reference edge within a period")
    return float(later[0])


def pair_record(data, vdd, name):
    for vector in ["v(ref_clk)", "v(fb)", "v(xpll.fbb)", "v(early)", "v(xpll.tankp)", "v(xpll.tankn)"] + \
            [f"v({node}_in)" for node in CODE_NODES]:
        if vector not in data:
            raise BenchError(f"{vector} is not in the raw file of {name}")
    record = loopbench.detector_record(data["time"], data["v(ref_clk)"], data["v(fb)"], data["v(early)"], vdd / 2,
                                       fbb=data["v(xpll.fbb)"])
    if record.ref_edges.size != STEP_EDGE + RESPONSE_CYCLES:
        raise BenchError(f"{name} saw {record.ref_edges.size} reference edges, "
                         f"not {STEP_EDGE + RESPONSE_CYCLES}")
    ref = record.ref_edges
    codes = loopbench.code_words(data["time"], [data[f"v({node}_in)"] for node in CODE_NODES],
                                 ref[HOLD_EDGES:] + REFERENCE_PERIOD / 2, vdd)
    tank = tuning.crossings(data["time"], data["v(xpll.tankp)"] - data["v(xpll.tankn)"], "rising")
    fb = record.fb_edges[record.fb_edges > ref[HOLD_EDGES] - REFERENCE_PERIOD / 2]
    return {"record": record, "codes": codes, "tank": tank,
            "counts": loopbench.cycle_counts(tank, fb)}


def supply_currents(data, probes, window, name):
    """Mean current of each block's supply probe and of both supplies over the window (A)."""
    currents = {}
    for source in [f"v.xpll.{probe}" for probe in probes] + ["vvcc", "vvdd"]:
        vector = next((key for key in (f"i({source})", f"{source}#branch") if key in data), None)
        if vector is None:
            raise BenchError(f"the current of {source} is not in the raw file of {name}")
        currents[source.removeprefix("v.xpll.")] = loopbench.average(data["time"], data[vector], *window)
    return currents


def ratings_margin(deck_path, data, start):
    """Least margin below its rating of any device under xpll, or None when the rating check is missing."""
    try:
        from aegquadclock import ratings
    except ImportError as error:
        progress(f"the device rating check is missing: {error}")
        return None
    margin = ratings.worst_margin(ratings.read_deck(deck_path), data, start, within="xpll")
    progress(f"{deck_path.stem}: least rating margin {margin.margin_v:.3f} V at {margin.device} {margin.pair}, "
             f"{margin.volts:.3f} V against {margin.rating_v:.2f} V")
    return margin.margin_v


def transistor_parameters(coarse, integral, reference_delay, stop, start):
    return {"coarse": coarse, "fine": integral >> model.FRACTION_BITS, "tref": reference_delay,
            "tper": REFERENCE_PERIOD, "tstop": stop, "tmax": MAX_STEP,
            "tlead": reference_delay + HOLD_EDGES * REFERENCE_PERIOD, **start_parameters(start)}


def transistor_pair(settings, work, vdd, coarse, integral, table, aperture_zero, kickback, ref_delay, anchor_run,
                    phase, start, steps):
    _, probes = probed_core(work)
    gains = model.gains(model.fine_gain(table, integral))
    preset_hz = table[integral >> model.FRACTION_BITS]
    reference_delay = place_reference(anchor_run, preset_hz, ref_delay, aperture_zero, kickback, phase)
    stop = reference_delay + (STEP_EDGE + RESPONSE_CYCLES - 0.5) * REFERENCE_PERIOD + 0.5e-9
    names = {"plus": REFERENCE_STEP, "minus": -REFERENCE_STEP}
    decks = {f"transistors_{label}": deck(settings, work, "pair", f"transistors_{label}",
                                          {**transistor_parameters(coarse, integral, reference_delay, stop, start),
                                           "tstep": step},
                                          logic_arguments(coarse, integral, gains), loop_nodes(start["thermal"]))
             for label, step in names.items()}
    progress(f"transistor runs from fine {integral / model.ONE:.3f}, reference at {reference_delay * 1e9:.4f} ns, "
             f"step at edge {STEP_EDGE}, {len(decks)} ngspice processes at {MAX_STEP * 1e12:g} ps steps")

    # Run the jitter run's chain beside the pair
    with ThreadPoolExecutor(max_workers=1) as pool:
        chain = pool.submit(jitter_chain, settings, work, vdd, coarse, integral, gains, start, table, aperture_zero,
                            kickback, ref_delay, anchor_run, phase) if jitter_wanted() else None
        results = run_side_by_side(work, decks)
        try:
            jitter_found = chain.result() if chain else {}
        except BenchError as error:
            progress(f"the jitter run gives no figure: {error}")
            jitter_found = {"dj_locked": 0}

    # Read both runs
    window = (reference_delay + HOLD_EDGES * REFERENCE_PERIOD, reference_delay + STEP_EDGE * REFERENCE_PERIOD)
    runs, margins = {}, []
    for label in names:
        name = f"transistors_{label}"
        data = read_raw(work / f"{name}.raw")
        runs[label] = pair_record(data, vdd, name)
        runs[label]["currents"] = supply_currents(data, probes, window, name)
        runs[label]["drift"] = loop_drift(data, runs[label]["record"].ref_edges[HOLD_EDGES:], runs[label]["codes"],
                                          table, name)
        progress(f"{name}: {tank_check.drift_text(runs[label]['drift'])}")
        margins.append(ratings_margin(work / f"{name}.sp", data, window[0]))
        del data

    # The runs must hold the same codes until the step, and part toward it after
    parted = loopbench.first_difference(runs["plus"]["codes"], runs["minus"]["codes"])
    codes_same = int(parted >= STEP_EDGE - HOLD_EDGES)
    codes_toward = int(loopbench.codes_toward_step(runs["plus"]["codes"], runs["minus"]["codes"]))

    # Phase at the start and the response to the step
    minus, plus = runs["minus"]["record"], runs["plus"]["record"]
    start_errors = loopbench.phase_errors(minus.ref_edges[HOLD_EDGES:STEP_EDGE], minus.fb_edges) - aperture_zero
    grid = (plus.ref_edges + minus.ref_edges) / 2
    response = loopbench.tank_response(runs["plus"]["tank"], runs["minus"]["tank"], grid[STEP_EDGE:])
    # The model runs on the fine curve with the bank's measured steps around the lock code, which
    # must hold every code of both runs, and on the quadratic alone for comparison
    step_codes, step_frequencies = steps
    reached = np.concatenate([runs[label]["codes"] % model.FINE_CODES for label in names])
    if reached.min() < step_codes[0] or reached.max() > step_codes[-1]:
        raise BenchError(f"the transistor runs reached fine codes {int(reached.min())} to {int(reached.max())}, "
                         f"outside the measured {step_codes[0]} to {step_codes[-1]}")
    local = loopbench.local_table(table, step_codes, step_frequencies, integral >> model.FRACTION_BITS)
    modelled, quadratic = (loopbench.model_response(model.LoopSettings(kp=gains[0], ki=gains[1]), curve,
                                                    LOCK_CYCLES + RESPONSE_CYCLES, integral, float(start_errors[0]),
                                                    LOCK_CYCLES, REFERENCE_STEP)[LOCK_CYCLES:]
                           for curve in (local, table))
    counts = np.concatenate([runs["plus"]["counts"], runs["minus"]["counts"]])
    currents = runs["minus"]["currents"]
    power = -(currents["vvcc"] * float(settings["SIGNOFF_VCC"]) + currents["vvdd"] * vdd) * 1e3
    points = {label: results[f"transistors_{label}"][2] for label in names}
    progress(f"transistor runs: {points['plus']} and {points['minus']} time points, plus and minus; tank "
             f"difference before the first code change: " + ", ".join(
                 f"{value * 1e15:.1f}" for value in response[:max(1, min(parted - LOCK_CYCLES + 1, response.size))])
             + " fs")
    return {
        "gains": gains, "start_errors": start_errors, "response": response, "modelled": modelled,
        "quadratic": quadratic,
        "counts": counts, "codes_same": codes_same, "codes_toward": codes_toward, "parted": parted, "power": power,
        "currents": {name: value * 1e3 for name, value in currents.items() if name.startswith("vprobe_")},
        "margin": None if None in margins else min(margins), "cpu": sum(result[1] for result in results.values()),
        "points": max(points.values()), "points_apart": points["plus"] - points["minus"], "jitter": jitter_found,
        "drift": max((runs[label]["drift"] for label in names), key=abs),
    }


# Deterministic jitter: a third run from the same start in lock, with no reference step

def jitter_wanted():
    """Whether to make the jitter run: at slow alone, where its row is judged."""
    return os.environ.get("SIGNOFF_CORNER", "") in JITTER_CORNERS


def jitter_deck(settings, work, name, coarse, integral, gains, reference_delay, start, edges_run, hold):
    stop = reference_delay + (edges_run - 0.5) * REFERENCE_PERIOD + 0.5e-9
    return deck(settings, work, "lock", name, transistor_parameters(coarse, integral, reference_delay, stop, start),
                {**logic_arguments(coarse, integral, gains), "hold": hold}, loop_nodes(start["thermal"]))


def held_sweep(data, vdd, name):
    """The closed loop's flip point and the tank's frequency from the held run.

    The held code runs the tank fast, so fb walks early of the reference by about 0.4 ps a cycle
    and the detector turns from late to early (early high) once as fb crosses its flip point,
    which is taken halfway between the phases of the two edges around the turn. The frequency is
    the tank's mean over the last HELD_WINDOW reference cycles, each from CODE_SETTLE after its edge,
    since the reference's pull on the tank builds up over its first cycles."""
    for vector in ("v(ref_clk)", "v(fb)", "v(xpll.fbb)", "v(early)", "v(xpll.tankp)", "v(xpll.tankn)"):
        if vector not in data:
            raise BenchError(f"{vector} is not in the raw file of {name}")
    record = loopbench.detector_record(data["time"], data["v(ref_clk)"], data["v(fb)"], data["v(early)"], vdd / 2,
                                       fbb=data["v(xpll.fbb)"])
    ref = record.ref_edges
    if ref.size != HELD_CYCLES + 1:
        raise BenchError(f"{name} saw {ref.size} reference edges, not {HELD_CYCLES + 1}")
    phases = loopbench.phase_errors(ref[HOLD_EDGES:], record.fb_edges)
    if np.any(np.diff(phases) >= 0):
        raise BenchError(f"{name}: fb did not walk early of the reference in every cycle")
    decisions = loopbench.levels_at(record.early_times, record.early_levels, ref[HOLD_EDGES:] + REFERENCE_PERIOD / 2)
    turns = np.flatnonzero(np.diff(decisions.astype(int)))
    if turns.size != 1 or decisions[0] or not decisions[-1]:
        raise BenchError(f"{name}: the detector did not turn once from late to early as fb walked from "
                         f"{phases[0] * 1e12:.2f} to {phases[-1] * 1e12:.2f} ps "
                         f"(decisions {''.join(str(int(level)) for level in decisions)})")
    flip = float(phases[turns[0]] + phases[turns[0] + 1]) / 2
    tank = tuning.crossings(data["time"], data["v(xpll.tankp)"] - data["v(xpll.tankn)"], "rising")
    inside = tank[(tank >= ref[-HELD_WINDOW - 1] + CODE_SETTLE) & (tank <= ref[-1] + CODE_SETTLE)]
    if inside.size < 2:
        raise BenchError(f"{name}: too few tank crossings over its last reference cycles")
    return flip, (inside.size - 1) / (inside[-1] - inside[0])


def pulled_integral(table, integral, code, held_hz):
    """The integral moved by the reference's pull: the fine curve rescaled to the held run's frequency at its code."""
    pulled = table * held_hz / table[code]
    return integral + model.lock_integral(pulled, TARGET_HZ) - model.lock_integral(table, TARGET_HZ), pulled


def jitter_chain(settings, work, vdd, coarse, integral, gains, start, table, aperture_zero, kickback, ref_delay,
                 anchor_run, phase):
    """The held run with the reference running, then the jitter run at the flip point and integral it gives.

    The anchor runs with no reference, and the reference pulls the tank (about +10 ppm at slow), more than
    the proportional path's 5 ppm holds. The closed loop also flips about 1.3 ps early of the flip point
    found behind div8 at slow. Started from the pair's placement, the jitter run spent its window slewing."""
    code = (integral >> model.FRACTION_BITS) - HELD_CODES
    held_delay = place_reference(anchor_run, table[code], ref_delay, aperture_zero, kickback, HELD_PHASE)
    held = run_side_by_side(work, {"transistors_held": jitter_deck(
        settings, work, "transistors_held", coarse, code << model.FRACTION_BITS, gains, held_delay, start,
        HELD_CYCLES + 1, HELD_CYCLES + 2)})["transistors_held"]
    data = read_raw(work / "transistors_held.raw")
    flip, held_hz = held_sweep(data, vdd, "transistors_held")
    del data
    pull_ppm = (held_hz / table[code] - 1) * 1e6
    moved, pulled = pulled_integral(table, integral, code, held_hz)
    reference_delay = place_reference(anchor_run, pulled[moved >> model.FRACTION_BITS], ref_delay, flip, kickback,
                                      phase)
    progress(f"held run at fine {code} with the reference: {held_hz / 1e9:.6f} GHz against the anchor's "
             f"{table[code] / 1e9:.6f} GHz ({pull_ppm:+.2f} ppm), detector flips with fb {flip * 1e12:.2f} ps "
             f"after ref_clk; the jitter run starts from fine {moved / model.ONE:.3f} in place of "
             f"{integral / model.ONE:.3f}, reference at {reference_delay * 1e9:.4f} ns")
    results = run_side_by_side(work, {"transistors_lock": jitter_deck(
        settings, work, "transistors_lock", coarse, moved, gains, reference_delay, start, JITTER_EDGES, HOLD_EDGES)})
    figures = jitter_figures(work, vdd, results, aperture_zero, table)
    figures.update({"dj_pull_ppm": pull_ppm, "dj_flip_ps": flip * 1e12, "dj_start_fine": moved / model.ONE,
                    "dj_held_cpu_s": held[1]})
    return figures


def jitter_figures(work, vdd, results, aperture_zero, table):
    """dj_pp_ps and the lock of the jitter run, judged over its last JITTER_CYCLES cycles."""
    _, cpu, points, wall = results["transistors_lock"]
    data = read_raw(work / "transistors_lock.raw")
    for vector in JITTER_SAVES:
        if vector not in data:
            raise BenchError(f"{vector} is not in the raw file of transistors_lock")
    record = loopbench.detector_record(data["time"], data["v(ref_clk)"], data["v(fb)"], data["v(early)"], vdd / 2,
                                       fbb=data["v(xpll.fbb)"])
    if record.ref_edges.size != JITTER_EDGES:
        raise BenchError(f"transistors_lock saw {record.ref_edges.size} reference edges, not {JITTER_EDGES}")

    # Lock over the last JITTER_CYCLES decided cycles
    ref = record.ref_edges
    after_hold = record.fb_edges[record.fb_edges > ref[HOLD_EDGES] - REFERENCE_PERIOD / 2]
    closed = lock.Record(ref_edges=ref[HOLD_EDGES:], fb_edges=after_hold,
                         early_times=record.early_times, early_levels=record.early_levels, end=record.end)
    result = lock.check(closed, window=JITTER_CYCLES, aperture=aperture_zero)
    tank = tuning.crossings(data["time"], data["v(xpll.tankp)"] - data["v(xpll.tankn)"], "rising")
    window_start = ref[-JITTER_CYCLES - 1]
    fb = closed.fb_edges[closed.fb_edges > window_start - REFERENCE_PERIOD / 2]
    counts = loopbench.cycle_counts(tank, fb)
    codes = loopbench.code_words(data["time"], [data[f"v({node}_in)"] for node in CODE_NODES],
                                 ref[-JITTER_CYCLES - 1:-1] + REFERENCE_PERIOD / 2, vdd)
    fine = codes % model.FINE_CODES
    drift = loop_drift(data, ref[-JITTER_CYCLES - 1:], codes, table, "transistors_lock")

    # TIE of I over the same cycles
    try:
        found = jitter.clock_jitter(data["time"], data["v(clk_ip)"], data["v(clk_in)"], window_start,
                                    I_PER_REFERENCE * JITTER_CYCLES)
    except ValueError as error:
        raise BenchError(f"transistors_lock: {error}") from None
    locked = int(result.locked and counts.size > 0 and np.all(counts == DIVIDE))
    progress(f"jitter run: locked {locked}, period {result.period_error_ppm:.3f} ppm, longest run "
             f"{result.longest_run}, worst phase {result.max_phase_error * 1e12:.2f} ps, counts "
             f"{sorted(set(counts.tolist()))}, fine codes {int(fine.min())} to {int(fine.max())}, "
             f"{tank_check.drift_text(drift)}")
    progress(f"jitter run: TIE of I {found.peak_to_peak * 1e12:.3f} ps peak to peak over {found.edges.size} "
             f"crossings, period {found.period * 1e12:.4f} ps, {cpu:.0f} s of CPU, {wall:.0f} s of wall time")
    figures = {"dj_locked": locked, "dj_max_phase_error_ps": result.max_phase_error * 1e12,
               "dj_longest_run": result.longest_run, "dj_fine_low": int(fine.min()), "dj_fine_high": int(fine.max()),
               "dj_cpu_s": cpu, "dj_wall_s": wall, "dj_points": points, "dj_drift_ppm": drift}

    # A run out of lock gives no dj_pp_ps, so the row reads as not measured
    if locked:
        figures["dj_pp_ps"] = found.peak_to_peak * 1e12
    else:
        progress("the jitter run is not in lock, so dj_pp_ps is not given")
    return figures


def lock_steps(settings, work, coarse, integral, start):
    """Frequencies of the codes around the lock code that the pair's modulator reaches, from one start.

    The runs differ only in their fine code and share the sweep's settled start, so the drift of
    the start is common to them and their differences are the bank's own steps."""
    code = integral >> model.FRACTION_BITS
    codes = [code + offset for offset in STEP_CODES]
    found = {}
    for first in range(0, len(codes), STEP_PROCESSES):
        names = {point: f"step_{coarse}_{point}" for point in codes[first:first + STEP_PROCESSES]}
        run_side_by_side(work, {name: deck(settings, work, "oscillator", name,
                                           {"coarse": coarse, "fine": point, "tstop": SWEEP_STOP, "tmax": MAX_STEP,
                                            "tlead": SWEEP_START, **start_parameters(start)},
                                           thermal=start.get("thermal"))
                                for point, name in names.items()})
        for point, name in names.items():
            data = read_raw(work / f"{name}.raw")
            found[point] = tank_frequency(data["time"], data["v(tankp)"], data["v(tankn)"], SWEEP_START)
            del data
    frequencies = [found[point] for point in codes]
    progress(f"fine steps around code {code}: " + ", ".join(
        f"{low} to {low + 1} {(frequencies[index + 1] - frequencies[index]) / 1e3:.2f} kHz"
        for index, low in enumerate(codes[:-1])))
    return codes, frequencies


def lock_codes(settings, work):
    """Band and fine curve from the oscillator sweep, with the curve anchored on the whole loop."""
    began = time.monotonic()
    progress("sweeping the oscillator for the lock codes")
    coarse, integral, table, start, drifts = sweep(settings, work)
    progress(f"sweep done in {since(began)}")

    began = time.monotonic()
    probed_core(work)
    integral, table, anchor_edges, loop_start, drifts["anchor"] = anchor(settings, work, coarse, integral, table,
                                                                         start)
    progress(f"lock codes: coarse {coarse}, fine {integral / model.ONE:.3f}, anchor done in {since(began)}")

    began = time.monotonic()
    steps = lock_steps(settings, work, coarse, integral, start)
    progress(f"fine steps done in {since(began)}")
    return coarse, integral, table, anchor_edges, loop_start, drifts, steps


def main():
    began = time.monotonic()
    settings = spicerun.environment(["SIGNOFF_CORNER"], ["SIGNOFF_VDD", "SIGNOFF_VCC"])
    work = settings["work"]
    vdd = settings["vdd"]

    # Build the logic for d_cosim
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    subprocess.run(["iverilog", "-g2012", "-s", "loop_cosim", "-o", str(work / "loop_cosim.vvp"), *sources],
                   check=True)

    # Find the lock codes, and the settling run's flip point beside them in one more process
    with ThreadPoolExecutor(max_workers=1) as pool:
        detector = pool.submit(aperture, settings, work, vdd, BEHAVIOURAL_STEP, "settling")
        coarse, integral, table, anchor_edges, start, drifts, steps = lock_codes(settings, work)
        aperture_settling, settling_delay = detector.result()
    progress(f"detector flips with fb {aperture_settling * 1e12:.2f} ps after ref_clk "
             f"at {BEHAVIOURAL_STEP * 1e12:.0f} ps steps")

    # Settle from a 20 ps step on the fitted behavioural oscillator and dividers
    progress("settling run")
    stage = time.monotonic()
    gains = model.gains(model.fine_gain(table, integral))
    settling = settling_run(settings, work, vdd, coarse, integral, table, gains, aperture_settling)
    result = settling["result"]
    errors = result.phase_errors
    modelled = model.simulate(model.LoopSettings(kp=gains[0], ki=gains[1]), table, errors.size,
                              integral, phase_error=float(errors[0]))
    settling_error_pct = model.model_error_pct(modelled.phase_error, errors,
                                               cycles=min(errors.size, settling["settled"] + WINDOW))
    progress(f"settling run: step {errors[0] * 1e12:.2f} ps, settled after {settling['settled']} cycles, "
             f"longest run {result.longest_run}, worst phase {result.max_phase_error * 1e12:.2f} ps, "
             f"period {result.period_error_ppm:.3f} ppm, locked {int(result.locked)}")
    progress(f"settling run ends at integral {settling['integral'] / model.ONE:.4f}, "
             f"phase {errors[-1] * 1e12:.2f} ps, done in {since(stage)}")
    settling_figures = {
        "settling_locked": int(result.locked),
        "settling_detector_offset_ps": aperture_settling * 1e12,
        "model_error_settling_pct": settling_error_pct,
        "settling_cpu_s": settling["cpu"],
        "settling_points": settling["points"],
        "settling_step_ps": errors[0] * 1e12,
        "settling_cycles": settling["settled"],
        "longest_run": result.longest_run,
        "max_phase_error_ps": result.max_phase_error * 1e12,
        "period_error_ppm": result.period_error_ppm,
        "lock_coarse": coarse,
        "sweep_drift_ppm": max((value for name, value in drifts.items() if name.startswith("sweep")), key=abs),
        "anchor_drift_ppm": drifts["anchor"],
    }

    # Stop when the settling run misses lock, since the transistor runs start from its lock state
    if not result.locked:
        progress("the settling run did not lock, so the transistor runs have no lock state to start from "
                 "and their figures are not measured")
        figures = {"locked": 0, **settling_figures, "wall_time_s": time.monotonic() - began}
        for name, value in figures.items():
            print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
        return 0

    # Find the flip point behind div8, which only the transistor runs need
    stage = time.monotonic()
    aperture_zero, kickback, ref_delay = divider_aperture(settings, work, vdd, MAX_STEP, settling_delay)
    progress(f"detector behind div8 flips with fb {aperture_zero * 1e12:.2f} ps after ref_clk at "
             f"{MAX_STEP * 1e12:g} ps steps, kickback {kickback * 1e12:.2f} ps on fb, found in {since(stage)}")

    # Two transistor runs from the settling run's end, stepped apart at one edge
    stage = time.monotonic()
    pair = transistor_pair(settings, work, vdd, coarse, settling["integral"], table, aperture_zero, kickback,
                           ref_delay, anchor_edges, float(errors[-1]), start, steps)
    counts_right = int(pair["counts"].size > 0 and np.all(pair["counts"] == DIVIDE))
    response_right = int(pair["codes_toward"] and loopbench.sign_right(pair["response"], QUIET_CYCLES))
    error_pct = model.model_error_pct(pair["modelled"], pair["response"])
    quadratic_pct = model.model_error_pct(pair["quadratic"], pair["response"])
    progress(f"transistor runs: start phase {pair['start_errors'][0] * 1e12:.2f} ps, codes parted after "
             f"{pair['parted']} cycles, counts {sorted(set(pair['counts'].tolist()))}")
    progress("response to the step, transistors against the model (ps): " + ", ".join(
        f"{measured * 1e12:.3f}/{predicted * 1e12:.3f}" for measured, predicted in zip(pair["response"],
                                                                                    pair["modelled"])))
    progress(f"model on the quadratic fine curve alone (ps): " + ", ".join(
        f"{value * 1e12:.3f}" for value in pair["quadratic"]) + f", {quadratic_pct:.1f} % against {error_pct:.1f} %")
    progress(f"power from vcc and vdd {pair['power']:.2f} mW, the logic in d_cosim not included")
    progress(f"transistor runs done in {since(stage)}")
    wall = time.monotonic() - began
    progress(f"corner done in {wall:.0f} s of wall time")

    figures = {
        "locked": int(result.locked and counts_right and response_right and pair["codes_same"]),
        **settling_figures,
        "transistor_count_right": counts_right,
        "transistor_sign_right": response_right,
        "transistor_codes_same": pair["codes_same"],
        "transistor_codes_toward_step": pair["codes_toward"],
        "transistor_response_ps": pair["response"][-1] * 1e12,
        "model_response_ps": pair["modelled"][-1] * 1e12,
        "transistor_start_phase_ps": pair["start_errors"][0] * 1e12,
        "transistor_worst_start_phase_ps": float(np.max(np.abs(pair["start_errors"]))) * 1e12,
        "model_error_pct": error_pct,
        "model_error_quadratic_pct": quadratic_pct,
        "detector_offset_ps": aperture_zero * 1e12,
        "detector_kickback_ps": kickback * 1e12,
        "power_mw": pair["power"],
        "transistor_cpu_s": pair["cpu"],
        "transistor_points": pair["points"],
        "transistor_points_apart": pair["points_apart"],
        "wall_time_s": wall,
        "lock_fine": settling["integral"] / model.ONE,
        "fine_gain_khz": model.fine_gain(table, settling["integral"]) * TARGET_HZ / 1e3,
    }
    figures["time_step_ps"] = MAX_STEP * 1e12
    local_steps = -np.diff(steps[1]) / 1e3
    figures["lock_step_min_khz"] = float(local_steps.min())
    figures["lock_step_max_khz"] = float(local_steps.max())
    figures["transistor_drift_ppm"] = pair["drift"]
    figures.update(pair["jitter"])

    # Wander of I over a long stretch in lock, from the noiseless model at the pair's start
    if jitter_wanted():
        noiseless = model.LoopSettings(kp=pair["gains"][0], ki=pair["gains"][1])
        wander = model.phase_wander(noiseless, table, settling["integral"], cycles=WANDER_CYCLES,
                                    phase_error=float(errors[-1]))
        progress(f"model: phase wander of I {wander * 1e12:.3f} ps peak to peak over {WANDER_CYCLES} cycles in lock, "
                 f"no detector noise")
        figures["model_wander_pp_ps"] = wander * 1e12
    if pair["margin"] is not None:
        figures["ip_rating_margin_v"] = pair["margin"]
    for name, value in pair["currents"].items():
        figures[f"current_{name.removeprefix('vprobe_')}_ma"] = value
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")

    # A missing rating check fails the bench after the other figures are printed
    if pair["margin"] is None:
        raise BenchError("ip_rating_margin_v was not measured")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ValueError, subprocess.CalledProcessError) as error:
        print(f"loop: failed: {error}", file=sys.stderr)
        sys.exit(1)
