#!/usr/bin/env python3
"""Oscillator tuning bench"""

import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path
from typing import NamedTuple

import numpy as np

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT / "python"))

from aegquadclock import tuning  # noqa: E402
from aegquadclock.rawfile import read_raw  # noqa: E402

COIL = (ROOT / "spice" / "coil.spice").resolve()
STEP = 5e-12
STOP = 2.2e-9
EDGE_STOP = 2.0e-9
CORNER_STOP = 3e-9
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

NPN_VCE, NPN_VCB, NPN_VEB = 1.4, 3.8, 1.0
THIN_OXIDE, THICK_OXIDE, MIM = 1.32, 3.63, 15.0

CODE_PORTS = [f"c{k}" for k in range(5)] + [f"f{k}" for k in range(tuning.FINE_BITS)]


class BenchError(RuntimeError):
    pass


class Run(NamedTuple):
    coarse: int
    fine: int
    kick: float
    stop: float = STOP
    rated: bool = False


def progress(message):
    print(f"tuning: {message}", file=sys.stderr, flush=True)


def settings():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"environment lacks {', '.join(missing)}")
    found = {name: os.environ[name] for name in names}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(found[name]).is_file():
            raise BenchError(f"{name} names a missing file {found[name]}")
    if not COIL.is_file():
        raise BenchError(f"coil model {COIL} is missing")
    found["work"] = Path(found["SIGNOFF_DIR"]).resolve()
    found["work"].mkdir(parents=True, exist_ok=True)
    found["vdd"] = float(found["SIGNOFF_VDD"])
    found["temp"] = float(found["SIGNOFF_TEMP"])
    found["corner"] = os.environ.get("SIGNOFF_CORNER", "?")
    return found


# Deck

def stdcell_include(netlist):
    """The kit's cell library, unless the netlist already carries the buffers."""
    if re.search(r"(?im)^\.subckt\s+sg13g2_buf_2\b", Path(netlist).read_text()):
        return ""
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    if not library.is_file():
        raise BenchError(f"standard cells not found at {library}")
    return f'.include "{library}"'


def rating_probes():
    nodes = ["outp", "outn", "vbn", "vddd", "xdco.emit", "xdco.tailc", "xdco.tails", "xdco.te3", "xdco.te4",
             "xdco.fx", "xdco.fy", "xdco.bp", "xdco.bn"]
    nodes += [f"xdco.{name}{k}" for k in range(5) for name in ("ca", "cb", "cg")]
    nodes += [f"f{k}" for k in range(tuning.FINE_BITS)] + [f"xdco.fl{k}" for k in range(tuning.FINE_BITS)]
    return [f"v({node})" for node in nodes] + ["i(vscc)", "i(vsdd)"]


def deck(config, runs, temperature=None, guesses=None):
    header = f'.include "{config["SIGNOFF_HEADER"]}"'
    if temperature is not None:
        header += f"\n.temp {temperature:g}"
    nodeset = ""
    if guesses:
        nodeset = ".nodeset " + " ".join(f"{name}={value:.5g}" for name, value in guesses.items() if name.startswith("v("))
    code_sources = "\n".join(f"v{port} {port}_in 0 0" for port in CODE_PORTS)
    inputs = " ".join(f"{port}_in" for port in CODE_PORTS)
    outputs = " ".join(CODE_PORTS)
    control = ["set num_threads=1", "set filetype=binary", "op",
               "print v(vbn) v(xdco.emit) v(xdco.tailc) v(xdco.tails) v(xdco.fvb) v(xdco.vbb) v(xdco.bp) v(xdco.bn)",
               "print i(vscc) i(vsdd)",
               "print @q.xdco.xq3.qnpn13g2[ic] @q.xdco.xqt3.qnpn13g2[ic] @q.xdco.xqt4.qnpn13g2[ic]"]
    for index, run in enumerate(runs):
        code = run.coarse | run.fine << 5
        control += [f"alter v{port} dc={config['vdd'] if code >> bit & 1 else 0}" for bit, port in enumerate(CODE_PORTS)]
        control.append(f"alter @ikick[pwl] = [ 0 0 1e-12 {run.kick:.5g} 2.1e-11 {run.kick:.5g} 2.2e-11 0 ]")
        probes = " ".join(rating_probes()) if run.rated else ""
        control += [f"tran {STEP:g} {run.stop:g} 0 {STEP:g}", "let vd = v(outp) - v(outn)",
                    f"write run{index:03d}.raw vd {probes}".rstrip(), f'echo "run {index} done"']
    control.append("rusage time")
    return f"""* dco tuning bench at {config['corner']}
{header}
.include "{config['SIGNOFF_NETLIST']}"
{stdcell_include(config['SIGNOFF_NETLIST'])}
.include "{COIL}"
.options method=trap
{nodeset}

* supplies, the oscillator's own through sense sources
vcc vcc 0 {{vcc}}
vdd vdd 0 {{vdd}}
vscc vcc vccd 0
vsdd vdd vddd 0

* tail bias fixture: ten diode-connected unit tails fed at 1 mA, so the base current of 45 units
* and the followers costs a few percent of the mirrored current even at hbt_wcs and 125 C
xqbias vbn vbn ebias 0 npn13G2 Nx=1 m=10
xrbias ebias 0 0 rppd w=1u l=7u b=0 m=10
xrfeed vcc vbn 0 rppd w=1u l=54.7u b=0 m=10
xcbias vbn 0 cap_cmim w=20u l=20u m=1

* code levels into the kit buffers
{code_sources}
xcodes {inputs} {outputs} vdd 0 codebuf

* oscillator and coil
xdco outp outn {outputs} vbn vccd vddd 0 dco
xcoil outp outn vccd coil

* iqdiv input replica: a 400 uA emitter follower a side, its clock-pair load and the tank wire
xfp vcc outp efp 0 npn13G2 Nx=1
xfn vcc outn efn 0 npn13G2 Nx=1
xrp efp 0 0 rppd w=0.5u l=8u b=0 m=1
xrn efn 0 0 rppd w=0.5u l=8u b=0 m=1
xlp efp 0 cparasitic C=30f
xln efn 0 cparasitic C=30f
xwp outp 0 cparasitic C=20f
xwn outn 0 cparasitic C=20f

* start-up kick: a 21 ps charge pulse sets the tank near its own swing without moving the operating point
ikick outn outp pwl(0 0 1p 0.05 21p 0.05 22p 0)

.control
{chr(10).join(control)}
.endc
.end
"""


# Simulation

def simulate(config, name, runs, temperature=None, guesses=None):
    work = config["work"]
    for old in work.glob("run*.raw"):
        old.unlink()
    path = work / f"{name}.sp"
    path.write_text(deck(config, runs, temperature, guesses))
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    # Line-buffer stdout so that notes on stderr cannot land inside a printed number
    command = ["stdbuf", "-oL", "ngspice", "-b", path.name] if shutil.which("stdbuf") else ["ngspice", "-b", path.name]
    done = subprocess.run(command, cwd=work, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    log = done.stdout
    (work / f"{name}.log").write_text(log)
    # A singular matrix that gmin stepping then clears is only a warning; anything else stops the bench
    fatal = [line.strip() for line in log.splitlines()
             if re.search(r"\berror\b|aborted|too small|not found|no such|convergence failed|iteration limit", line, re.IGNORECASE)]
    if done.returncode != 0 or fatal:
        raise BenchError(f"ngspice failed on {name}: {'; '.join(fatal[:3]) or f'exit {done.returncode}'}")
    temps = {float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", log)}
    wanted = config["temp"] if temperature is None else temperature
    if not temps or any(abs(value - wanted) > 0.01 for value in temps):
        raise BenchError(f"{name} ran at {sorted(temps)} C, not {wanted:g} C")
    results = []
    for index in range(len(runs)):
        raw = work / f"run{index:03d}.raw"
        if not raw.is_file():
            raise BenchError(f"{name}: run {index} wrote no waveform")
        data = read_raw(raw)
        if data["time"][-1] < runs[index].stop * (1 - 1e-6):
            raise BenchError(f"{name}: run {index} stopped at {data['time'][-1]:.4g} s")
        raw.rename(work / f"{name}_{index:03d}.raw")
        results.append(data)
    return results, cpu, operating_point(log)


def operating_point(log):
    found = {}
    number = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
    for name, value in re.findall(rf"^(v\(\S+\)|i\(\S+\)|@\S+)\s*=\s*({number})", log, re.MULTILINE):
        found.setdefault(name, float(value))
    return found


def frequency(data, start=FIT_START):
    return tuning.frequency(data["time"], data["vd"], start=start, minimum=4)


def settled(data, name, start=FIT_START):
    keep = data["time"] >= start
    return data[name][keep]


def amplitude(data):
    """Peak differential swing over the last nanosecond."""
    return float(np.max(np.abs(settled(data, "vd", data["time"][-1] - 1e-9))))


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

    def __call__(self, coarse, fine):
        omega = 2 * np.pi * self.frequency(coarse, fine)
        return self._blend(coarse, fine, 1) / (omega ** 2 * COIL_HENRY * PULSE)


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
        for side, inner in (("p", node["xdco.fx"]), ("n", node["xdco.fy"])):
            both(f"fine capacitor {k}{side} gate-channel", inner, line, THIN_OXIDE)
            both(f"fine capacitor {k}{side} gate-body", inner, zero, THIN_OXIDE)
        both(f"fine capacitor {k} channel-body", line, zero, THIN_OXIDE)
        both(f"fine driver {k} gate-drain", driven, line, THIN_OXIDE)
        both(f"fine driver {k} n gate-source", driven, zero, THIN_OXIDE)
        both(f"fine driver {k} p gate-source", supply, driven, THIN_OXIDE)
        both(f"fine driver {k} p drain-source", supply, line, THIN_OXIDE)
    both("fine cmim p", node["outp"], node["xdco.fx"], MIM)
    both("fine cmim n", node["outn"], node["xdco.fy"], MIM)
    both("fixed cmim", node["outp"], node["outn"], MIM)
    both("base cmim p", node["outn"], node["xdco.bp"], MIM)
    both("base cmim n", node["outp"], node["xdco.bn"], MIM)
    return items


# Figures

def main():
    started = time.process_time()
    config = settings()
    progress(f"corner {config['corner']}, {config['temp']:g} C, vdd {config['vdd']:g} V")
    cpu = simulated = 0.0

    def run_deck(name, runs, temperature=None, guesses=None):
        nonlocal cpu, simulated
        progress(f"{name}: {len(runs)} runs at {config['temp'] if temperature is None else temperature:g} C")
        results, spent, point = simulate(config, name, runs, temperature, guesses)
        cpu += spent
        simulated += sum(run.stop for run in runs)
        return results, point

    # Settled swing and frequency at the four corner codes, kicked by a guess
    guess = [Run(coarse, fine, 0.05, CORNER_STOP, rated=True) for coarse, fine in RATED_CODES]
    corner_results, point = run_deck("corners", guess)
    corners = {code: (frequency(data), amplitude(data)) for code, data in zip(RATED_CODES, corner_results)}
    kick = Kicker(corners)
    margin, weakest = min(tuning.rating_margin(stresses(data)) for data in corner_results)

    # Band edges, fine carries in the top band, a repeated code and the drift codes
    carries = sorted({code for pair in tuning.carry_codes() for code in pair})
    drift_codes = []
    for target in DRIFT_TARGETS:
        band = min(range(tuning.COARSE_CODES), key=lambda coarse: abs(kick.frequency(coarse, MID) - target))
        if (band, MID) not in drift_codes:
            drift_codes.append((band, MID))
    runs = [Run(coarse, fine, kick(coarse, fine), EDGE_STOP) for coarse in range(tuning.COARSE_CODES) for fine in (0, FULL)]
    runs += [Run(0, fine, kick(0, fine)) for fine in carries] + [Run(0, 1023, kick(0, 1023))]
    runs += [Run(coarse, fine, kick(coarse, fine), DRIFT_STOP) for coarse, fine in drift_codes]
    results, _ = run_deck("bands", runs, guesses=point)

    # Edges, carries and the repeat each come from runs of one length only
    edge, fine_curve = {}, {}
    for run, data in zip(runs, results):
        if run.stop == EDGE_STOP:
            edge[run.coarse, run.fine] = frequency(data)
        elif run.stop == STOP:
            fine_curve.setdefault(run.fine, []).append(frequency(data))
    repeat = fine_curve[1023][1] - fine_curve[1023][0]
    if abs(repeat) > REPEAT_LIMIT_HZ:
        raise BenchError(f"the same code measured twice differs by {repeat:.4g} Hz")

    top = [edge[coarse, 0] for coarse in range(tuning.COARSE_CODES)]
    bottom = [edge[coarse, FULL] for coarse in range(tuning.COARSE_CODES)]
    bands = tuning.band_figures(top, bottom)
    steps = tuning.fine_steps({fine: values[0] for fine, values in fine_curve.items()})
    fine_step = tuning.largest_step(steps)

    # Drift between the two ends of the temperature range, at fixed codes
    here = [frequency(data, DRIFT_START) for run, data in zip(runs, results) if run.stop == DRIFT_STOP]
    ends = {}
    for end in ENDS:
        if abs(end - config["temp"]) < 0.01:
            ends[end] = here
            continue
        other, _ = run_deck(f"drift{end:+.0f}", [Run(coarse, fine, kick(coarse, fine), DRIFT_STOP)
                                                  for coarse, fine in drift_codes], end, point)
        ends[end] = [frequency(data, DRIFT_START) for data in other]
    local = np.empty(tuning.COARSE_CODES)
    local[0], local[-1] = bands.steps[0], bands.steps[-1]
    local[1:-1] = 0.5 * (bands.steps[:-1] + bands.steps[1:])
    drift = tuning.drift_steps(ends[ENDS[0]], ends[ENDS[1]], [local[coarse] for coarse, _ in drift_codes])
    headroom = bands.fine_span_steps / 2 - BAND_RESIDUAL - drift

    # Report
    near = int(np.argmin(np.abs(np.array(top) - 4.0e9)))
    current = {code: float(np.mean(settled(data, "i(vscc)"))) for code, data in zip(RATED_CODES, corner_results)}
    progress(f"band {near} at fine 0: {top[near] / 1e9:.4f} GHz, coarse step {bands.steps[near] / 1e6:.2f} MHz, "
             f"mean fine LSB {(top[near] - bottom[near]) / FULL / 1e3:.2f} kHz")
    progress("fine carries in band 0 (kHz): " + " ".join(f"{step / 1e3:.1f}" for step in steps))
    progress(f"repeated code differs by {repeat:.3g} Hz")
    progress(f"least overlap at transition {int(np.argmin(bands.overlaps))}, least span in band {int(np.argmin(bands.spans))}")
    progress(f"weakest rating: {weakest} ({margin:.3f} V)")
    progress("settled swing and frequency at the corner codes: "
             + ", ".join(f"{code} {value[1]:.3f} V {value[0] / 1e9:.4f} GHz" for code, value in corners.items()))
    progress("oscillator vcc current (mA): " + ", ".join(f"{code}: {value * 1e3:.3f}" for code, value in current.items()))
    if point:
        progress("operating point: " + ", ".join(f"{name} {value:.4g}" for name, value in point.items()))
    progress(f"drift codes {drift_codes}: " + ", ".join(f"{a / 1e9:.5f} / {b / 1e9:.5f} GHz"
                                                       for a, b in zip(ends[ENDS[0]], ends[ENDS[1]])))
    progress(f"ngspice {cpu:.1f} s CPU for {simulated * 1e9:.0f} ns, {cpu / (simulated * 1e9):.3f} s per ns; "
             f"bench {time.process_time() - started + cpu:.1f} s CPU in all")

    figures = {
        "fmin_ghz": min(bottom) / 1e9,
        "fmax_ghz": max(top) / 1e9,
        "overlap_steps": bands.overlap_steps,
        "fine_span_steps": bands.fine_span_steps,
        "fine_step_khz": fine_step / 1e3,
        "rating_margin_v": margin,
        "drift_steps": drift,
        "headroom_steps": headroom,
    }
    for name, value in figures.items():
        if not np.isfinite(value):
            raise BenchError(f"{name} is not a number")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, KeyError) as error:
        print(f"tuning: FAILED: {error}", file=sys.stderr)
        sys.exit(1)
