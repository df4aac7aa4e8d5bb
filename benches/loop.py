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

from aegquadclock import edges, jitter, johnson, lock, loopbench, model, spicerun, tuning  # noqa: E402
from aegquadclock.rawfile import read_raw  # noqa: E402
from aegquadclock.spicerun import BenchError  # noqa: E402

TARGET_HZ = 4.0e9
REFERENCE_PERIOD = 8e-9
PHASE_STEP = -20e-12
REFERENCE_STEP = 20e-12
HOLD_EDGES = 4
LOCK_CYCLES = 4
STEP_EDGE = HOLD_EDGES + LOCK_CYCLES
RESPONSE_CYCLES = 12
QUIET_CYCLES = 3
SETTLING_CYCLES = 800
# The step of every transistor run: 5 ps, and 2.5 ps at fast, where at 5 ps the two runs of the pair took
# different numbers of time points after the step and trap's frequency error, which depends on the step,
# moved their tanks apart by 0.04 ps before the codes acted (doc/failures/loop_model_agreement_fast.md).
# LOOP_STEP (seconds) sets it by hand, for the halving study. The sweep, the anchor and the detector's flip
# point take it too, because trap reads the tank low by (2 pi / N)^2 / 12 at N steps a cycle and codes found
# at one step walk off lock at another.
CORNER_STEPS = {"fast": 2.5e-12}
MAX_STEP = float(os.environ.get("LOOP_STEP") or CORNER_STEPS.get(os.environ.get("SIGNOFF_CORNER", ""), 5e-12))
BEHAVIOURAL_STEP = 50e-12
# Sweep 20 ns and fit from 6 ns. A fit from 5 to 12 ns moved the fine gain by 0.003 % at tt,
# which changed Kp by one and with it the settling run's path.
SWEEP_STOP = 20e-9
SWEEP_START = 6e-9
# Test the detector at div8's first fb edge (3.76 ns at tt). From the .ic state it lies
# exactly one fb period before the next, so the decks can stop 8 ns sooner.
DIVIDER_EDGE = 4e-9
DIVIDER_FREE_STOP = 8e-9
REFERENCE_DELAY = 6e-9
WINDOW = lock.WINDOW
DIVIDE = 32
JITTER_CYCLES = 64
JITTER_CORNERS = ("slow",)
I_PER_REFERENCE = 16
CODE_NODES = ["c4", "c3", "c2", "c1", "c0"] + [f"f{bit}" for bit in range(10, -1, -1)]
JITTER_SAVES = (["v(ref_clk)", "v(fb)", "v(xpll.fbb)", "v(early)", "v(xpll.tankp)", "v(xpll.tankn)", "v(clk_ip)",
                 "v(clk_in)"] + [f"v({node}_in)" for node in CODE_NODES])


def progress(message):
    print(f"loop: {message}", file=sys.stderr, flush=True)


def since(began):
    return f"{time.monotonic() - began:.0f} s of wall time"


# Deck pieces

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


def includes(settings, *extra):
    return "\n".join([f".include {settings['SIGNOFF_HEADER']}", f".include {settings['SIGNOFF_NETLIST']}",
                      *[f".include {path}" for path in extra]])


def supplies():
    return "* Supplies\nvvcc vcc 0 {vcc}\nvvdd vdd 0 {vdd}"


def reference(delay):
    return "\n".join([
        "* Reference, 100 ps edges through its source resistance",
        f"vref refsource 0 pulse(0 {{vdd}} {delay:.6g} 100p 100p {REFERENCE_PERIOD / 2 - 100e-12:.6g}"
        f" {REFERENCE_PERIOD:.6g})",
        "xrsource refsource ref_in 0 rppd w=5u l=0.9u b=0 m=1",
    ])


def stepped_reference(delay, edges, step_edge, step):
    """The reference as a list of edges, every edge from step_edge on moved by step."""
    points = ["0 0"]
    for edge in range(edges):
        start = delay + edge * REFERENCE_PERIOD + (step if edge >= step_edge else 0.0)
        for when, level in ((start, "0"), (start + 100e-12, "{vdd}"), (start + REFERENCE_PERIOD / 2, "{vdd}"),
                            (start + REFERENCE_PERIOD / 2 + 100e-12, "0")):
            points.append(f"{when:.12g} {level}")
    lines = [f"* Reference, 100 ps edges, moved by {step * 1e12:+.1f} ps from edge {step_edge}",
             "vref refsource 0 pwl("]
    lines += [f"+ {' '.join(points[index:index + 4])}" for index in range(0, len(points), 4)]
    lines += ["+ )", "xrsource refsource ref_in 0 rppd w=5u l=0.9u b=0 m=1"]
    return "\n".join(lines)


def logic(vdd, coarse, integral, gains, hold, outputs):
    """The filter in d_cosim, with bridges to the code inputs.

    d_cosim gives 0 on every output until its first output delay, so the operating point
    would see code 0 and the banks would then settle for tens of ns. A source in series
    with each bridge holds the preset level at the operating point and hands over to the
    bridge's own edge.
    """
    kp, ki = gains
    high = 1.0 if outputs == "_level" else vdd
    word = {"c": coarse, "f": integral >> model.FRACTION_BITS}
    handover = []
    for node in CODE_NODES:
        level = high * ((word[node[0]] >> int(node[1:])) & 1)
        handover.append(f"vpreset_{node} {node}{outputs} {node}_bridge pwl(0 {level:.4g} 200p {level:.4g} 250p 0)")
    sim_args = (f'"loop_cosim.vvp" "+coarse={coarse}" "+integral={integral}" "+kp={kp}" "+ki={ki}" '
                f'"+gear=0" "+hold={hold}"')
    return "\n".join([
        "* Logic",
        "abridge_in [ref_clk early] [ref_d early_d] bridge_in",
        f".model bridge_in adc_bridge in_low={vdd / 2:.4g} in_high={vdd / 2:.4g} rise_delay=1p fall_delay=1p",
        f"alogic [ref_d early_d] [{' '.join('d' + node for node in CODE_NODES)}] logic",
        f".model logic d_cosim simulation=\"ivlng\" delay=200p sim_args=[{sim_args}]",
        f"abridge_out [{' '.join('d' + node for node in CODE_NODES)}]",
        f"+ [{' '.join(node + '_bridge' for node in CODE_NODES)}] bridge_out",
        f".model bridge_out dac_bridge out_low=0 out_high={high:.4g} out_undef=0 t_rise=50p t_fall=50p",
        *handover,
    ])


def pll_instance():
    return ("xpll ref_in ref_clk early fb s0 s1 s2 s3 c0_in c1_in c2_in c3_in c4_in\n"
            "+ f0_in f1_in f2_in f3_in f4_in f5_in f6_in f7_in f8_in f9_in f10_in\n"
            "+ clk_ip clk_in clk_qp clk_qn 0 vcc vdd 0 pll_core")


def control(stop, step, saves, raw, extra=""):
    return "\n".join([
        ".options method=trap",
        f".save {' '.join(saves)}",
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        f"tran 1p {stop:.6g} 0 {step:.3g}",
        f"write {raw}",
        extra,
        "rusage tranpoints trantime",
        ".endc",
        ".end",
    ])


def static_codes(coarse, fine):
    levels = ["* Static codes at the logic's levels"]
    for node in CODE_NODES:
        word = coarse if node[0] == "c" else fine
        levels.append(f"v{node} {node}_in 0 {{{(word >> int(node[1:])) & 1}*vdd}}")
    return "\n".join(levels)


def output_loads():
    return "\n".join(["* Output pins, 0.3 pF each"] + [f"xload_{pin} {pin} 0 cap_cmim w=14.1u l=14.1u m=1"
                                                         for pin in ("clk_ip", "clk_in", "clk_qp", "clk_qn")])


def sweep_deck(settings, coarse, fine, name):
    """The oscillator with its coil, code buffers, bias, the quadrature divider and its loads short of div8."""
    return "\n".join([
        f"* aegquadclock oscillator at coarse {coarse} fine {fine}",
        includes(settings, ROOT / "spice" / "coil.spice"),
        supplies(),
        static_codes(coarse, fine),
        "xbias 0 vbn vcc vdd 0 bias",
        "xcodes c0_in c1_in c2_in c3_in c4_in f0_in f1_in f2_in f3_in f4_in f5_in f6_in f7_in f8_in f9_in f10_in",
        "+ c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 vdd 0 codebuf",
        "xdco tankp tankn c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 vbn vcc vdd 0 dco",
        "xcoil tankp tankn vcc coil",
        "xdivider tankp tankn ip in qp qn d2_p d2_n dummy_p dummy_n vbn vcc 0 quadrature_divider",
        "xbufi ip in clk_ip clk_in vbn vcc 0 outbuf",
        "xbufq qp qn clk_qp clk_qn vbn vcc 0 outbuf",
        output_loads(),
        *[f"xc2c_{side} {side}_p {side}_n {side}_out vbn vcc vdd 0 c2c\nxload_{side} {side}_out 0 cap_cmim w=2.65u l=2.65u m=1"
          for side in ("d2", "dummy")],
        ".ic v(tankp)={vcc+0.05} v(tankn)={vcc-0.05}",
        control(SWEEP_STOP, MAX_STEP, ["v(tankp)", "v(tankn)"], f"{name}.raw"),
    ])


def divider_start(instance):
    """Initial conditions that start div8 in state 0000 with its slaves holding.

    div8's latches are symmetric, so an operating point left to itself can settle in another
    state in each run and move fb by whole nanoseconds between runs that must match.
    """
    return " ".join(johnson.start_conditions(instance, "0000"))


def anchor_deck(settings, core, coarse, fine, stop, name):
    """The whole loop with static codes and no reference."""
    return "\n".join([
        f"* aegquadclock whole loop at coarse {coarse} fine {fine}",
        includes(settings, ROOT / "spice" / "coil.spice", core),
        supplies(),
        static_codes(coarse, fine),
        output_loads(),
        "vref ref_in 0 0",
        pll_instance(),
        ".ic v(xpll.tankp)={vcc+0.05} v(xpll.tankn)={vcc-0.05} " + divider_start("xpll.xdiv8"),
        control(stop, MAX_STEP, ["v(xpll.tankp)", "v(xpll.tankn)", "v(fb)", "v(xpll.fbb)"], f"{name}.raw"),
    ])


def transistor_deck(settings, core, probes, coarse, integral, gains, reference_delay, step, stop, name):
    """The whole loop on transistors with the logic in d_cosim, every node saved."""
    vdd = float(settings["SIGNOFF_VDD"])
    start = reference_delay + HOLD_EDGES * REFERENCE_PERIOD
    window = (start, reference_delay + STEP_EDGE * REFERENCE_PERIOD)
    currents = {probe: f"i(v.xpll.{probe})" for probe in probes}
    currents.update({source: f"i({source})" for source in ("vvcc", "vvdd")})
    measures = [f"meas tran avg_{name} avg {vector} from={window[0]:.6g} to={window[1]:.6g}"
                for name, vector in currents.items()]
    edges = STEP_EDGE + RESPONSE_CYCLES + 1
    return "\n".join([
        f"* aegquadclock loop on transistors from coarse {coarse} integral {integral}, step {step * 1e12:+.0f} ps",
        includes(settings, ROOT / "spice" / "coil.spice", core),
        supplies(),
        output_loads(),
        stepped_reference(reference_delay, edges, STEP_EDGE, step),
        pll_instance(),
        ".ic v(xpll.tankp)={vcc+0.05} v(xpll.tankn)={vcc-0.05} " + divider_start("xpll.xdiv8"),
        logic(vdd, coarse, integral, gains, HOLD_EDGES, "_in"),
        control(stop, MAX_STEP, ["all"], f"{name}.raw", "\n".join(measures)),
    ])


def behavioural_deck(settings, coarse, integral, gains, table, fb_edge, reference_delay, stop, name):
    """Oscillator and dividers behavioural, fitted to this corner; refbuf, bbpd and logic as built."""
    vdd = float(settings["SIGNOFF_VDD"])
    a2, a1, a0 = np.polyfit(np.arange(model.FINE_CODES), table, 2)
    weights = " ".join(str(1 << bit) for bit in range(10, -1, -1))
    fine_levels = " ".join(f"f{bit}_level 0" for bit in range(10, -1, -1))
    return "\n".join([
        f"* aegquadclock settling run, oscillator and dividers behavioural, coarse {coarse}",
        includes(settings),
        supplies(),
        reference(reference_delay),
        *core_detector(),
        logic(vdd, coarse, integral, gains, HOLD_EDGES, "_level"),
        "",
        "* Oscillator fitted to this corner's sweep, its control in GHz less 1",
        f"efine fine 0 poly(11) {fine_levels} 0 {weights}",
        f"bcontrol control 0 v={a0 / 1e9 - 1:.12g} + {a1 / 1e9:.12g}*v(fine) + {a2 / 1e9:.12g}*v(fine)*v(fine)",
        "aoscillator control osc oscillator",
        ".model oscillator d_osc cntl_array=[0 10] freq_array=[1e9 11e9] duty_cycle=0.5 init_phase=0"
        " rise_delay=1p fall_delay=1p",
        "",
        "* Divide by 32, with the transistor chain's delay in the last stage",
        "adivide1 osc1b osc null null osc1 osc1b toggle",
        "adivide2 osc2b osc1 null null osc2 osc2b toggle",
        "adivide3 osc3b osc2 null null osc3 osc3b toggle",
        "adivide4 osc4b osc3 null null osc4 osc4b toggle",
        "adivide5 fbd_b osc4 null null fbd fbd_b last",
        ".model toggle d_dff clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0",
        f".model last d_dff clk_delay={fb_edge:.6g} set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0",
        "abridge_fb [fbd fbd_b] [fb fbb] bridge_fb",
        f".model bridge_fb dac_bridge out_low=0 out_high={vdd:.4g} out_undef=0 t_rise=60p t_fall=60p",
        control(stop, BEHAVIOURAL_STEP, ["v(ref_clk)", "v(fb)", "v(fbb)", "v(early)", "v(fine)"], f"{name}.raw"),
    ])


def core_detector():
    """refbuf and bbpd as pll_core joins them to the logic, with its ground as node 0."""
    lines = [line for line in (ROOT / "spice" / "pll_core.spice").read_text().splitlines()
             if re.match(r"(?i)x(refbuf|bbpd)\s", line)]
    if len(lines) != 2:
        raise BenchError(f"pll_core.spice holds {len(lines)} refbuf and bbpd lines, not 2")
    return [re.sub(r"\bgnd\b", "0", line) for line in lines]


def aperture_deck(settings, lead, step, name):
    """refbuf and bbpd with fb rising `lead` seconds after the reference source's edge."""
    period = REFERENCE_PERIOD
    fb_edge = REFERENCE_DELAY + lead
    return "\n".join([
        f"* aegquadclock detector aperture, fb {lead * 1e12:.3f} ps after the reference",
        includes(settings),
        supplies(),
        reference(REFERENCE_DELAY),
        "xrefbuf ref_in ref_clk vdd 0 refbuf",
        "xbbpd ref_clk fb fbb early earlyb vdd 0 bbpd",
        "* fb and fbb with the divider's 60 ps edges",
        f"vfb fb 0 pulse(0 {{vdd}} {fb_edge - 30e-12:.6g} 60p 60p {period / 2 - 60e-12:.6g} {period:.6g})",
        f"vfbb fbb 0 pulse({{vdd}} 0 {fb_edge - 30e-12:.6g} 60p 60p {period / 2 - 60e-12:.6g} {period:.6g})",
        control(REFERENCE_DELAY + period / 2 - 0.2e-9, step, ["v(ref_clk)", "v(fb)", "v(fbb)", "v(early)"],
                f"{name}.raw"),
    ])


def divider_aperture_deck(settings, delay, step, stop, name):
    """refbuf and bbpd behind div8, clocked at 1 GHz, with one reference edge at `delay`.

    div8's fbb leads its fb by some 30 ps and the detector's kickback moves fb, so the
    flip point of the loop's own detector is taken here, not with ideal fb and fbb.
    """
    placement = "no reference" if delay is None else f"reference edge at {delay * 1e9:.6f} ns"
    lines = [
        f"* aegquadclock detector aperture behind div8, {placement}",
        includes(settings),
        supplies(),
        "* 1 GHz divider clock, 40 ps edges through its source resistance",
        "vclock clocksource 0 pulse(0 {vdd} 0.5n 40p 40p 460p 1n)",
        "xrclock clocksource fbclk 0 rppd w=5u l=0.9u b=0 m=1",
        "xdiv8 fbclk fb fbb s0 s1 s2 s3 vdd 0 div8",
        "xbbpd ref_clk fb fbb early earlyb vdd 0 bbpd",
        "xrefbuf ref_in ref_clk vdd 0 refbuf",
    ]
    if delay is None:
        lines.append("vref ref_in 0 0")
    else:
        lines.append(reference(delay))

    lines.append(".ic " + divider_start("xdiv8"))
    lines.append(control(stop, step, ["v(ref_clk)", "v(fb)", "v(fbb)", "v(early)"], f"{name}.raw"))
    return "\n".join(lines)


# Running ngspice

def measures(log):
    return {match.group(1).lower(): float(match.group(2))
            for match in re.finditer(r"^(\w+)\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE)}


def finished(run):
    """Measures of a finished run, which must have counted its time points."""
    if not run.points:
        raise BenchError(f"{run.name}: ngspice printed no count of time points")
    progress(f"{run.name}: {run.cpu:.0f} s of CPU, {run.wall:.0f} s of wall time, {run.points} time points")
    return measures(run.log)


def run_ngspice(work, name, text):
    run = spicerun.run(work, name, text, raws=[f"{name}.raw"])
    return read_raw(work / f"{name}.raw"), finished(run), run.cpu, run.points


def run_side_by_side(work, decks):
    """Run decks at once, one ngspice process each; {name: (measures, CPU, time points, wall)}."""
    runs = spicerun.run_many(work, decks, len(decks), raws={name: [f"{name}.raw"] for name in decks})
    return {name: (finished(run), run.cpu, run.points, run.wall) for name, run in runs.items()}


def tank_frequency(time, positive, negative, start):
    return 1.0 / tuning.fit_period(time, positive - negative, start=start).period


# Lock codes from the run's own oscillator sweep

def sweep(settings, work):
    measured = {}

    def measure(points):
        names = {point: f"sweep_{point[0]}_{point[1]}" for point in points if point not in measured}
        run_side_by_side(work, {name: sweep_deck(settings, *point, name) for point, name in names.items()})
        for point, name in names.items():
            data = read_raw(work / f"{name}.raw")
            measured[point] = tank_frequency(data["time"], data["v(tankp)"], data["v(tankn)"], SWEEP_START)
            progress(f"coarse {point[0]} fine {point[1]}: {measured[point] / 1e9:.5f} GHz")
        return {point: measured[point] for point in points}

    # Find the band at mid-scale fine, two bands a round
    try:
        coarse = loopbench.find_band(
            lambda bands: {band: hz for (band, _), hz in measure([(band, 1024) for band in bands]).items()},
            TARGET_HZ)
    except ValueError as error:
        raise BenchError(f"the bands at mid-scale fine: {error}") from None

    # Fit the fine curve of that band
    codes = [512, 1024, 1536]
    measure([(coarse, code) for code in codes])
    table = loopbench.fine_table(codes, [measured[coarse, code] for code in codes])
    return coarse, model.lock_integral(table, TARGET_HZ), table


def anchor(settings, work, core, coarse, integral, table):
    """Rescale the sweep's fine curve to the whole loop's frequency at the expected lock code.

    The run goes past the last preset edge of the transistor runs, and its fb edges are
    returned to place their reference.
    """
    code = integral >> model.FRACTION_BITS
    stop = REFERENCE_DELAY + (HOLD_EDGES + 0.5) * REFERENCE_PERIOD + 1e-9
    data = run_ngspice(work, "anchor", anchor_deck(settings, core, coarse, code, stop, "anchor"))[0]
    found = tank_frequency(data["time"], data["v(xpll.tankp)"], data["v(xpll.tankn)"], SWEEP_START)
    progress(f"whole loop at coarse {coarse} fine {code}: {found / 1e9:.6f} GHz, "
             f"sweep {table[code] / 1e9:.6f} GHz")
    table = table * found / table[code]
    return model.lock_integral(table, TARGET_HZ), table, (differential_edges(data, "v(fb)", "v(xpll.fbb)"), found)


def aperture(settings, work, vdd, step, label):
    """fb edge minus ref_clk edge at which the detector's decision flips, and ref_clk's delay.

    The search runs at the time step of the run that uses it.
    """

    def decide(lead, name):
        data = run_ngspice(work, name, aperture_deck(settings, lead, step, name))[0]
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

    fb is timed at the crossing of fb - fbb, as the detector sees it.
    """
    free = run_ngspice(work, "aperture_divider_free",
                       divider_aperture_deck(settings, None, step, DIVIDER_FREE_STOP, "aperture_divider_free"))[0]
    fb_free = differential_edges(free, "v(fb)", "v(fbb)")
    if not fb_free.size:
        raise BenchError("aperture_divider_free: div8 gave no fb edge")
    target = fb_free[np.argmin(np.abs(fb_free - DIVIDER_EDGE))]

    def decide(lead, name):
        delay = target - ref_delay - lead
        data = run_ngspice(work, name, divider_aperture_deck(settings, delay, step, delay + 3e-9, name))[0]
        ref = edges.crossings(data["time"], data["v(ref_clk)"], vdd / 2, "rising")
        fb = differential_edges(data, "v(fb)", "v(fbb)")
        if ref.size != 1:
            raise BenchError(f"{name}: the detector bench saw {ref.size} ref_clk edges, not one")
        nearest = fb[np.argmin(np.abs(fb - ref[0]))]
        sample = np.searchsorted(data["time"], ref[0] + 2.5e-9)
        return (int(data["v(early)"][sample] > vdd / 2), float(nearest - ref[0]), float(nearest - target),
                float(ref[0] - delay))

    early, late = -400e-12, 600e-12
    if decide(early, "aperture_divider_early")[0] != 1 or decide(late, "aperture_divider_late")[0] != 0:
        raise BenchError("the detector behind div8 does not decide early and late at the ends of its search")
    for number in range(12):
        middle = (early + late) / 2
        if decide(middle, f"aperture_divider_{number}")[0]:
            early = middle
        else:
            late = middle
    _, flip, kickback, delay = decide((early + late) / 2, "aperture_divider_final")
    return flip, kickback, delay


def differential_edges(data, positive, negative):
    return edges.crossings(data["time"], data[positive] - data[negative], 0.0, "rising")


def align(record, edge, offset_zero):
    """Shift of the reference that puts fb PHASE_STEP from the detector's flip point at a ref edge."""
    offset = loopbench.phase_errors([record.ref_edges[edge]], record.fb_edges)[0] - offset_zero
    shift = offset - PHASE_STEP
    return (shift + REFERENCE_PERIOD / 2) % REFERENCE_PERIOD - REFERENCE_PERIOD / 2, offset


# Settling run: behavioural oscillator and dividers fitted to this corner

def settling_run(settings, work, vdd, coarse, integral, table, gains, offset_zero):
    reference_delay = REFERENCE_DELAY
    edge_zero = REFERENCE_DELAY + HOLD_EDGES * REFERENCE_PERIOD
    fb_edge = 100e-12
    data = run_ngspice(work, "settling_align",
                       behavioural_deck(settings, coarse, integral, gains, table, fb_edge, reference_delay,
                                        edge_zero + 2e-9, "settling_align"))[0]
    record = loopbench.detector_record(data["time"], data["v(ref_clk)"], data["v(fb)"], data["v(early)"], vdd / 2,
                                       fbb=data["v(fbb)"])
    shift, _ = align(record, HOLD_EDGES, offset_zero)
    reference_delay += shift
    stop = reference_delay + (HOLD_EDGES + SETTLING_CYCLES) * REFERENCE_PERIOD + REFERENCE_PERIOD / 2
    data, _, cpu, points = run_ngspice(work, "settling",
                                       behavioural_deck(settings, coarse, integral, gains, table, fb_edge,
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
    """Reference delay that puts fb `phase` from the aperture at the last preset edge.

    The anchor run has no reference, so the detector's kickback at the flip point is added
    to its fb edges. It also ran at the sweep's code, so its edges are scaled to the preset's
    frequency from the start of the run.
    """
    anchor_fb, anchor_hz = anchor
    planned = REFERENCE_DELAY + HOLD_EDGES * REFERENCE_PERIOD + ref_delay
    edge = anchor_fb[np.argmin(np.abs(anchor_fb - planned))] * anchor_hz / preset_hz
    if abs(edge - planned) > REFERENCE_PERIOD / 2:
        raise BenchError("the anchor run has no fb edge near the last preset edge")
    return edge + kickback - HOLD_EDGES * REFERENCE_PERIOD - ref_delay - aperture_zero - phase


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


def ratings_margin(deck, data, start):
    """Least margin below its rating of any device under xpll, or None when the rating check is missing."""
    try:
        from aegquadclock import ratings
    except ImportError as error:
        progress(f"the device rating check is missing: {error}")
        return None
    margin = ratings.worst_margin(ratings.read_deck(deck), data, start, within="xpll")
    progress(f"{deck.stem}: least rating margin {margin.margin_v:.3f} V at {margin.device} {margin.pair}, "
             f"{margin.volts:.3f} V against {margin.rating_v:.2f} V")
    return margin.margin_v


def transistor_pair(settings, work, vdd, coarse, integral, table, aperture_zero, kickback, ref_delay, anchor,
                    phase):
    core, probes = probed_core(work)
    gains = model.gains(model.fine_gain(table, integral))
    preset_hz = table[integral >> model.FRACTION_BITS]
    reference_delay = place_reference(anchor, preset_hz, ref_delay, aperture_zero, kickback, phase)
    stop = reference_delay + (STEP_EDGE + RESPONSE_CYCLES - 0.5) * REFERENCE_PERIOD + 0.5e-9
    names = {"plus": REFERENCE_STEP, "minus": -REFERENCE_STEP}
    decks = {f"transistors_{label}": transistor_deck(settings, core, probes, coarse, integral, gains,
                                                     reference_delay, step, stop, f"transistors_{label}")
             for label, step in names.items()}
    decks = {**jitter_decks(settings, core, coarse, integral, gains, reference_delay), **decks}
    progress(f"transistor runs from fine {integral / model.ONE:.3f}, reference at {reference_delay * 1e9:.4f} ns, "
             f"step at edge {STEP_EDGE}, {len(decks)} ngspice processes at {MAX_STEP * 1e12:g} ps steps")
    results = run_side_by_side(work, decks)
    jitter_found = jitter_figures(work, vdd, results, aperture_zero)
    results = {name: results[name] for name in ("transistors_plus", "transistors_minus")}

    # Read both runs
    runs, margins = {}, []
    for label in names:
        name = f"transistors_{label}"
        data = read_raw(work / f"{name}.raw")
        runs[label] = pair_record(data, vdd, name)
        margins.append(ratings_margin(work / f"{name}.sp", data, reference_delay + HOLD_EDGES * REFERENCE_PERIOD))
        del data
    measures = results["transistors_minus"][0]
    for name in probes + ["vvcc", "vvdd"]:
        if f"avg_{name}" not in measures:
            raise BenchError(f"measure avg_{name} is missing from the transistor run")

    # The runs must hold the same codes until the step, and part toward it after
    parted = loopbench.first_difference(runs["plus"]["codes"], runs["minus"]["codes"])
    codes_same = int(parted >= STEP_EDGE - HOLD_EDGES)
    codes_toward = int(loopbench.codes_toward_step(runs["plus"]["codes"], runs["minus"]["codes"]))

    # Phase at the start and the response to the step
    minus, plus = runs["minus"]["record"], runs["plus"]["record"]
    start_errors = loopbench.phase_errors(minus.ref_edges[HOLD_EDGES:STEP_EDGE], minus.fb_edges) - aperture_zero
    grid = (plus.ref_edges + minus.ref_edges) / 2
    response = loopbench.tank_response(runs["plus"]["tank"], runs["minus"]["tank"], grid[STEP_EDGE:])
    modelled = loopbench.model_response(model.LoopSettings(kp=gains[0], ki=gains[1]), table,
                                        LOCK_CYCLES + RESPONSE_CYCLES, integral, float(start_errors[0]),
                                        LOCK_CYCLES, REFERENCE_STEP)[LOCK_CYCLES:]
    counts = np.concatenate([runs["plus"]["counts"], runs["minus"]["counts"]])
    power = -(measures["avg_vvcc"] * float(settings["SIGNOFF_VCC"]) + measures["avg_vvdd"] * vdd) * 1e3
    currents = {name.removeprefix("vprobe_"): measures[f"avg_{name}"] * 1e3 for name in probes}
    return {
        "gains": gains, "start_errors": start_errors, "response": response, "modelled": modelled,
        "counts": counts, "codes_same": codes_same, "codes_toward": codes_toward, "parted": parted, "power": power, "currents": currents,
        "margin": None if None in margins else min(margins), "cpu": sum(result[1] for result in results.values()),
        "points": max(result[2] for result in results.values()), "jitter": jitter_found,
    }


# Deterministic jitter: a third run from the same start in lock, with no reference step

def jitter_wanted():
    """Whether to make the jitter run: at slow, and only when LOOP_JITTER is 1.

    The run costs about 75 minutes of CPU at 5 ps steps with the drawn divider, which would put
    the loop bench at slow past its time-out in CI, so it is left to the halving study for now.
    """
    return os.environ.get("SIGNOFF_CORNER", "") in JITTER_CORNERS and os.environ.get("LOOP_JITTER") == "1"


def jitter_deck(settings, core, coarse, integral, gains, reference_delay, name):
    """The pair's loop and start, held in lock for JITTER_CYCLES decided cycles after the hold."""
    vdd = float(settings["SIGNOFF_VDD"])
    edges_run = HOLD_EDGES + JITTER_CYCLES + 2
    stop = reference_delay + (edges_run - 0.5) * REFERENCE_PERIOD + 0.5e-9
    return "\n".join([
        f"* aegquadclock loop on transistors in lock from coarse {coarse} integral {integral}, no reference step",
        includes(settings, ROOT / "spice" / "coil.spice", core),
        supplies(),
        output_loads(),
        stepped_reference(reference_delay, edges_run, edges_run, 0.0),
        pll_instance(),
        ".ic v(xpll.tankp)={vcc+0.05} v(xpll.tankn)={vcc-0.05} " + divider_start("xpll.xdiv8"),
        logic(vdd, coarse, integral, gains, HOLD_EDGES, "_in"),
        control(stop, MAX_STEP, JITTER_SAVES, f"{name}.raw"),
    ])


def jitter_decks(settings, core, coarse, integral, gains, reference_delay):
    """The jitter run's deck at the corners that judge it, else none."""
    if not jitter_wanted():
        return {}
    return {"transistors_lock": jitter_deck(settings, core, coarse, integral, gains, reference_delay,
                                            "transistors_lock")}


def jitter_figures(work, vdd, results, aperture_zero):
    """dj_pp_ps and the lock of the jitter run, judged over its last JITTER_CYCLES cycles."""
    if "transistors_lock" not in results:
        return {}
    _, cpu, points, wall = results["transistors_lock"]
    data = read_raw(work / "transistors_lock.raw")
    for vector in JITTER_SAVES:
        if vector not in data:
            raise BenchError(f"{vector} is not in the raw file of transistors_lock")
    record = loopbench.detector_record(data["time"], data["v(ref_clk)"], data["v(fb)"], data["v(early)"], vdd / 2,
                                       fbb=data["v(xpll.fbb)"])
    if record.ref_edges.size != HOLD_EDGES + JITTER_CYCLES + 2:
        raise BenchError(f"transistors_lock saw {record.ref_edges.size} reference edges, "
                         f"not {HOLD_EDGES + JITTER_CYCLES + 2}")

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

    # TIE of I over the same cycles
    try:
        found = jitter.clock_jitter(data["time"], data["v(clk_ip)"], data["v(clk_in)"], window_start,
                                    I_PER_REFERENCE * JITTER_CYCLES)
    except ValueError as error:
        raise BenchError(f"transistors_lock: {error}") from None
    locked = int(result.locked and counts.size > 0 and np.all(counts == DIVIDE))
    progress(f"jitter run: locked {locked}, period {result.period_error_ppm:.3f} ppm, longest run "
             f"{result.longest_run}, worst phase {result.max_phase_error * 1e12:.2f} ps, counts "
             f"{sorted(set(counts.tolist()))}, fine codes {int(fine.min())} to {int(fine.max())}")
    progress(f"jitter run: TIE of I {found.peak_to_peak * 1e12:.3f} ps peak to peak over {found.edges.size} "
             f"crossings, period {found.period * 1e12:.4f} ps, {cpu:.0f} s of CPU, {wall:.0f} s of wall time")
    figures = {"dj_locked": locked, "dj_max_phase_error_ps": result.max_phase_error * 1e12,
               "dj_longest_run": result.longest_run, "dj_fine_low": int(fine.min()), "dj_fine_high": int(fine.max()),
               "dj_cpu_s": cpu, "dj_wall_s": wall, "dj_points": points}

    # A run out of lock gives no dj_pp_ps, so the row reads as not measured
    if locked:
        figures["dj_pp_ps"] = found.peak_to_peak * 1e12
    else:
        progress("the jitter run is not in lock, so dj_pp_ps is not given")
    return figures


def lock_codes(settings, work):
    """Band and fine curve from the oscillator sweep, with the curve anchored on the whole loop."""
    began = time.monotonic()
    progress("sweeping the oscillator for the lock codes")
    coarse, integral, table = sweep(settings, work)
    progress(f"sweep done in {since(began)}")

    began = time.monotonic()
    integral, table, anchor_edges = anchor(settings, work, probed_core(work)[0], coarse, integral, table)
    progress(f"lock codes: coarse {coarse}, fine {integral / model.ONE:.3f}, anchor done in {since(began)}")
    return coarse, integral, table, anchor_edges


def flip_points(settings, work, vdd):
    """The detector's flip points for the settling run and, behind div8, for the transistor runs."""
    began = time.monotonic()
    aperture_settling, settling_delay = aperture(settings, work, vdd, BEHAVIOURAL_STEP, "settling")
    progress(f"detector flips with fb {aperture_settling * 1e12:.2f} ps after ref_clk "
             f"at {BEHAVIOURAL_STEP * 1e12:.0f} ps steps, found in {since(began)}")

    began = time.monotonic()
    aperture_zero, kickback, ref_delay = divider_aperture(settings, work, vdd, MAX_STEP, settling_delay)
    progress(f"detector behind div8 flips with fb {aperture_zero * 1e12:.2f} ps after ref_clk at "
             f"{MAX_STEP * 1e12:g} ps steps, kickback {kickback * 1e12:.2f} ps on fb, found in {since(began)}")
    return aperture_settling, aperture_zero, kickback, ref_delay


def main():
    began = time.monotonic()
    settings = spicerun.environment([], ["SIGNOFF_VDD", "SIGNOFF_VCC"])
    work = settings["work"]
    vdd = settings["vdd"]

    # Build the logic for d_cosim
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    subprocess.run(["iverilog", "-g2012", "-s", "loop_cosim", "-o", str(work / "loop_cosim.vvp"), *sources],
                   check=True)

    # Find the lock codes, and the detector's flip points beside them in one more process
    with ThreadPoolExecutor(max_workers=1) as pool:
        detector = pool.submit(flip_points, settings, work, vdd)
        coarse, integral, table, anchor_edges = lock_codes(settings, work)
        aperture_settling, aperture_zero, kickback, ref_delay = detector.result()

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
    }

    # Stop when the settling run misses lock, since the transistor runs start from its lock state
    if not result.locked:
        progress("the settling run did not lock, so the transistor runs have no lock state to start from "
                 "and their figures are not measured")
        figures = {"locked": 0, **settling_figures, "wall_time_s": time.monotonic() - began}
        for name, value in figures.items():
            print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
        return 0

    # Two transistor runs from the settling run's end, stepped apart at one edge
    stage = time.monotonic()
    pair = transistor_pair(settings, work, vdd, coarse, settling["integral"], table, aperture_zero, kickback,
                           ref_delay, anchor_edges, float(errors[-1]))
    counts_right = int(pair["counts"].size > 0 and np.all(pair["counts"] == DIVIDE))
    response_right = int(pair["codes_toward"] and loopbench.sign_right(pair["response"], QUIET_CYCLES))
    error_pct = model.model_error_pct(pair["modelled"], pair["response"])
    progress(f"transistor runs: start phase {pair['start_errors'][0] * 1e12:.2f} ps, codes parted after "
             f"{pair['parted']} cycles, counts {sorted(set(pair['counts'].tolist()))}")
    progress("response to the step, transistors against the model (ps): " + ", ".join(
        f"{measured * 1e12:.3f}/{predicted * 1e12:.3f}" for measured, predicted in zip(pair["response"],
                                                                                    pair["modelled"])))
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
        "detector_offset_ps": aperture_zero * 1e12,
        "detector_kickback_ps": kickback * 1e12,
        "power_mw": pair["power"],
        "transistor_cpu_s": pair["cpu"],
        "transistor_points": pair["points"],
        "wall_time_s": wall,
        "lock_fine": settling["integral"] / model.ONE,
        "fine_gain_khz": model.fine_gain(table, settling["integral"]) * TARGET_HZ / 1e3,
    }
    figures["time_step_ps"] = MAX_STEP * 1e12
    figures.update(pair["jitter"])
    if pair["margin"] is not None:
        figures["ip_rating_margin_v"] = pair["margin"]
    for name, value in pair["currents"].items():
        figures[f"current_{name}_ma"] = value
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
