#!/usr/bin/env python3
"""Closed-loop bench"""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT / "python"))

from aegquadclock import edges, lock, loopbench, model, tuning  # noqa: E402
from aegquadclock.rawfile import read_raw  # noqa: E402

TARGET_HZ = 4.0e9
REFERENCE_PERIOD = 8e-9
PHASE_STEP = -20e-12
HOLD_EDGES = 4
HELD_FOREVER = 100000
SETTLING_CYCLES = 800
TRANSISTOR_CYCLES = 12
MAX_STEP = 5e-12
BEHAVIOURAL_STEP = 50e-12
SWEEP_STOP = 20e-9
SWEEP_START = 6e-9
REFERENCE_DELAY = 6e-9
WINDOW = lock.WINDOW
DIVIDE = 32
CODE_NODES = ["c4", "c3", "c2", "c1", "c0"] + [f"f{bit}" for bit in range(10, -1, -1)]


class BenchError(RuntimeError):
    pass


def progress(message):
    print(f"loop: {message}", file=sys.stderr, flush=True)


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VCC"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"environment lacks {', '.join(missing)}")
    settings = {name: os.environ[name] for name in names}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(settings[name]).is_file():
            raise BenchError(f"{name} names a missing file {settings[name]}")
    return settings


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
    """The oscillator with its coil, code buffers, bias and the quadrature divider it drives."""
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
        "xiqdiv tankp tankn ip in qp qn vbn vcc 0 iqdiv",
        *[f"xwire_{node} {node} 0 cparasitic C=40f" for node in ("ip", "in", "qp", "qn")],
        ".ic v(tankp)={vcc+0.05} v(tankn)={vcc-0.05}",
        control(SWEEP_STOP, MAX_STEP, ["v(tankp)", "v(tankn)"], f"{name}.raw"),
    ])


def anchor_deck(settings, core, coarse, fine, name):
    """The whole loop with static codes and no reference."""
    return "\n".join([
        f"* aegquadclock whole loop at coarse {coarse} fine {fine}",
        includes(settings, ROOT / "spice" / "coil.spice", core),
        supplies(),
        static_codes(coarse, fine),
        output_loads(),
        "vref ref_in 0 0",
        pll_instance(),
        ".ic v(xpll.tankp)={vcc+0.05} v(xpll.tankn)={vcc-0.05}",
        control(SWEEP_STOP, MAX_STEP, ["v(xpll.tankp)", "v(xpll.tankn)"], f"{name}.raw"),
    ])


def transistor_deck(settings, core, probes, coarse, integral, gains, hold, reference_delay, stop, name):
    """The whole loop on transistors, with the logic in d_cosim."""
    vdd = float(settings["SIGNOFF_VDD"])
    window = (stop - 4 * REFERENCE_PERIOD, stop)
    currents = {probe: f"i(v.xpll.{probe})" for probe in probes}
    currents.update({source: f"i({source})" for source in ("vvcc", "vvdd")})
    measures = [f"meas tran avg_{name} avg {vector} from={window[0]:.6g} to={window[1]:.6g}"
                for name, vector in currents.items()]
    return "\n".join([
        f"* aegquadclock loop on transistors from coarse {coarse} integral {integral}",
        includes(settings, ROOT / "spice" / "coil.spice", core),
        supplies(),
        output_loads(),
        reference(reference_delay),
        pll_instance(),
        ".ic v(xpll.tankp)={vcc+0.05} v(xpll.tankn)={vcc-0.05}",
        logic(vdd, coarse, integral, gains, hold, "_in"),
        control(stop, MAX_STEP, ["v(ref_clk)", "v(fb)", "v(early)", "v(xpll.tankp)", "v(xpll.tankn)",
                                 *currents.values()], f"{name}.raw", "\n".join(measures)),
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
        "xrefbuf ref_in ref_clk vdd 0 refbuf",
        "xbbpd ref_clk fb fbb early earlyb vdd 0 bbpd",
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
        control(stop, BEHAVIOURAL_STEP, ["v(ref_clk)", "v(fb)", "v(early)"], f"{name}.raw"),
    ])


def aperture_deck(settings, lead, name):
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
        control(REFERENCE_DELAY + period / 2 - 0.2e-9, 2e-12, ["v(ref_clk)", "v(fb)", "v(early)"], f"{name}.raw"),
    ])


# Running ngspice

def run_ngspice(work, name, text):
    deck = work / f"{name}.sp"
    deck.write_text(text + "\n")
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=work, capture_output=True, text=True)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    log = result.stdout + result.stderr
    (work / f"{name}.log").write_text(log)
    fatal = [line for line in log.splitlines()
             if re.search(r"\berror\b|could not|not found|singular|too small", line, re.IGNORECASE)]
    if result.returncode != 0 or fatal or not (work / f"{name}.raw").is_file():
        detail = "; ".join(fatal[:3]) or f"exit {result.returncode}"
        raise BenchError(f"ngspice failed on {name}: {detail}")
    points = re.search(r"Transient timepoints\s*=\s*(\d+)", log)
    if not points:
        raise BenchError(f"{name}: ngspice printed no count of time points")
    measures = {match.group(1).lower(): float(match.group(2))
                for match in re.finditer(r"^(\w+)\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE)}
    progress(f"{name}: {cpu:.0f} s of CPU, {points.group(1)} time points")
    return read_raw(work / f"{name}.raw"), measures, cpu, int(points.group(1))


def tank_frequency(time, positive, negative, start):
    return 1.0 / tuning.fit_period(time, positive - negative, start=start).period


# Lock codes from the run's own oscillator sweep

def sweep(settings, work):
    measured = {}

    def frequency(coarse, fine):
        if (coarse, fine) not in measured:
            name = f"sweep_{coarse}_{fine}"
            data = run_ngspice(work, name, sweep_deck(settings, coarse, fine, name))[0]
            measured[coarse, fine] = tank_frequency(data["time"], data["v(tankp)"], data["v(tankn)"], SWEEP_START)
            progress(f"coarse {coarse} fine {fine}: {measured[coarse, fine] / 1e9:.5f} GHz")
        return measured[coarse, fine]

    # Find the band at mid-scale fine by bisection
    low, high = 0, 31
    if frequency(low, 1024) < TARGET_HZ or frequency(high, 1024) > TARGET_HZ:
        raise BenchError("the bands at mid-scale fine do not straddle the target")
    while high - low > 1:
        middle = (low + high) // 2
        if frequency(middle, 1024) >= TARGET_HZ:
            low = middle
        else:
            high = middle
    coarse = low if abs(frequency(low, 1024) - TARGET_HZ) <= abs(frequency(high, 1024) - TARGET_HZ) else high

    # Fit the fine curve of that band
    codes = [512, 1024, 1536]
    table = loopbench.fine_table(codes, [frequency(coarse, code) for code in codes])
    return coarse, model.lock_integral(table, TARGET_HZ), table


def anchor(settings, work, core, coarse, integral, table):
    """Rescale the sweep's fine curve to the whole loop's frequency at the expected lock code."""
    code = integral >> model.FRACTION_BITS
    deck = anchor_deck(settings, core, coarse, code, "anchor")
    data = run_ngspice(work, "anchor", deck)[0]
    found = tank_frequency(data["time"], data["v(xpll.tankp)"], data["v(xpll.tankn)"], SWEEP_START)
    progress(f"whole loop at coarse {coarse} fine {code}: {found / 1e9:.6f} GHz, "
             f"sweep {table[code] / 1e9:.6f} GHz")
    table = table * found / table[code]
    return model.lock_integral(table, TARGET_HZ), table


def aperture(settings, work, vdd):
    """fb edge minus ref_clk edge at which the detector's decision flips, by bisection."""

    def decide(lead, name):
        data = run_ngspice(work, name, aperture_deck(settings, lead, name))[0]
        ref = edges.crossings(data["time"], data["v(ref_clk)"], vdd / 2, "rising")
        fb = edges.crossings(data["time"], data["v(fb)"], vdd / 2, "rising")
        if ref.size != 1 or fb.size != 1:
            raise BenchError(f"{name}: the detector bench saw {ref.size} ref_clk and {fb.size} fb edges, not one each")
        sample = np.searchsorted(data["time"], ref[0] + 2.5e-9)
        return int(data["v(early)"][sample] > vdd / 2), float(fb[0] - ref[0])

    early, late = -400e-12, 600e-12
    if decide(early, "aperture_early")[0] != 1 or decide(late, "aperture_late")[0] != 0:
        raise BenchError("the detector does not decide early and late at the ends of its search")
    for step in range(12):
        middle = (early + late) / 2
        if decide(middle, f"aperture_{step}")[0]:
            early = middle
        else:
            late = middle
    return decide((early + late) / 2, "aperture_final")[1]


def align(record, edge, offset_zero):
    """Shift of the reference that puts fb PHASE_STEP from the detector's flip point at a ref edge."""
    offset = loopbench.phase_errors([record.ref_edges[edge]], record.fb_edges)[0] - offset_zero
    shift = offset - PHASE_STEP
    return (shift + REFERENCE_PERIOD / 2) % REFERENCE_PERIOD - REFERENCE_PERIOD / 2, offset


# Transistor run: ten-odd cycles from the step, against a held twin

def transistor_runs(settings, work, vdd, coarse, integral, table, offset_zero):
    core, probes = probed_core(work)
    stop = REFERENCE_DELAY + (HOLD_EDGES + TRANSISTOR_CYCLES) * REFERENCE_PERIOD + REFERENCE_PERIOD / 2

    # Hold the preset codes throughout, to find the frequency, the phase and fb without correction
    gains = model.gains(model.fine_gain(table, integral))
    held = run_ngspice(work, "held", transistor_deck(settings, core, probes, coarse, integral, gains,
                                                     HELD_FOREVER, REFERENCE_DELAY, stop, "held"))[0]
    code = integral >> model.FRACTION_BITS
    found = tank_frequency(held["time"], held["v(xpll.tankp)"], held["v(xpll.tankn)"], stop / 2)
    table = table * found / table[code]
    wanted = model.lock_integral(table, TARGET_HZ)
    record = loopbench.detector_record(held["time"], held["v(ref_clk)"], held["v(fb)"], held["v(early)"], vdd / 2)
    if record.ref_edges.size != HOLD_EDGES + TRANSISTOR_CYCLES + 1:
        raise BenchError(f"the held run saw {record.ref_edges.size} reference edges")
    shift, offset = align(record, HOLD_EDGES, offset_zero)
    progress(f"held run: {found / 1e9:.6f} GHz at fine {code}, {wanted / model.ONE:.3f} wanted, "
             f"phase {offset * 1e12:.2f} ps at the last preset edge")

    # Keep the held run's code, so that both runs match up to the last preset edge
    integral = min(max(wanted, code << model.FRACTION_BITS), ((code + 1) << model.FRACTION_BITS) - 1)
    reference_delay = REFERENCE_DELAY + shift
    gains = model.gains(model.fine_gain(table, integral))

    # Run the same start with the loop closed
    data, measures, cpu, steps = run_ngspice(work, "transistors",
                                             transistor_deck(settings, core, probes, coarse, integral, gains,
                                                             HOLD_EDGES, reference_delay, stop, "transistors"))
    for name in probes + ["vvcc", "vvdd"]:
        if f"avg_{name}" not in measures:
            raise BenchError(f"measure avg_{name} is missing from the transistor run")
    record = loopbench.detector_record(data["time"], data["v(ref_clk)"], data["v(fb)"], data["v(early)"], vdd / 2)
    if record.ref_edges.size != HOLD_EDGES + TRANSISTOR_CYCLES + 1:
        raise BenchError(f"the transistor run saw {record.ref_edges.size} reference edges")
    zero = record.ref_edges[HOLD_EDGES]
    errors = loopbench.phase_errors(record.ref_edges[HOLD_EDGES:], record.fb_edges) - offset_zero

    # Count oscillator cycles in each fb period
    tank = tuning.crossings(data["time"], data["v(xpll.tankp)"] - data["v(xpll.tankn)"], "rising")
    fb = record.fb_edges[record.fb_edges > zero - REFERENCE_PERIOD / 2]
    counts = np.array([np.count_nonzero((tank >= start) & (tank < end)) for start, end in zip(fb[:-1], fb[1:])])

    # The loop's own correction: fb against the held twin's fb
    held_fb = edges.crossings(held["time"], held["v(fb)"], vdd / 2, "rising")
    pairs = min(fb.size, np.count_nonzero(held_fb > zero - REFERENCE_PERIOD / 2))
    correction = fb[:pairs] - held_fb[held_fb > zero - REFERENCE_PERIOD / 2][:pairs]
    predicted = model.simulate(model.LoopSettings(kp=gains[0], ki=gains[1]), table, errors.size, integral,
                               phase_error=float(errors[0]))
    held_model = errors[0] + np.arange(errors.size) * (DIVIDE / table[integral >> model.FRACTION_BITS] - REFERENCE_PERIOD)
    predicted_correction = predicted.phase_error - held_model

    power = -(measures["avg_vvcc"] * float(settings["SIGNOFF_VCC"]) + measures["avg_vvdd"] * vdd) * 1e3
    currents = {name.removeprefix("vprobe_"): measures[f"avg_{name}"] * 1e3 for name in probes}
    return {
        "coarse": coarse, "integral": integral, "wanted": wanted, "table": table, "gains": gains,
        "errors": errors, "counts": counts, "correction": correction,
        "predicted_correction": predicted_correction[:pairs], "decisions": record,
        "power": power, "currents": currents, "cpu": cpu, "steps": steps
    }


# Settling run: behavioural oscillator and dividers fitted to this corner

def settling_run(settings, work, vdd, coarse, integral, table, gains, offset_zero):
    reference_delay = REFERENCE_DELAY
    edge_zero = REFERENCE_DELAY + HOLD_EDGES * REFERENCE_PERIOD
    fb_edge = 100e-12
    data = run_ngspice(work, "settling_align",
                       behavioural_deck(settings, coarse, integral, gains, table, fb_edge, reference_delay,
                                        edge_zero + 2e-9, "settling_align"))[0]
    record = loopbench.detector_record(data["time"], data["v(ref_clk)"], data["v(fb)"], data["v(early)"], vdd / 2)
    shift, _ = align(record, HOLD_EDGES, offset_zero)
    reference_delay += shift
    stop = reference_delay + (HOLD_EDGES + SETTLING_CYCLES) * REFERENCE_PERIOD + REFERENCE_PERIOD / 2
    data, _, cpu, steps = run_ngspice(work, "settling",
                                      behavioural_deck(settings, coarse, integral, gains, table, fb_edge,
                                                       reference_delay, stop, "settling"))
    record = loopbench.detector_record(data["time"], data["v(ref_clk)"], data["v(fb)"], data["v(early)"], vdd / 2)
    if record.ref_edges.size != HOLD_EDGES + 1 + SETTLING_CYCLES:
        raise BenchError(f"the settling run saw {record.ref_edges.size} reference edges")
    zero = record.ref_edges[HOLD_EDGES]
    loop_record = lock.Record(ref_edges=record.ref_edges[HOLD_EDGES:] + offset_zero,
                              fb_edges=record.fb_edges[record.fb_edges > zero - REFERENCE_PERIOD / 2],
                              early_times=record.early_times, early_levels=record.early_levels, end=record.end)
    return lock.check(loop_record), lock.check(loop_record, settle=2e-12).settling_cycles, cpu, steps, record


def main():
    settings = environment()
    work = Path(settings["SIGNOFF_DIR"])
    vdd = float(settings["SIGNOFF_VDD"])

    # Build the logic for d_cosim
    subprocess.run(["iverilog", "-g2012", "-o", str(work / "loop_cosim.vvp"),
                    str(ROOT / "rtl" / "loop_cosim.sv"), str(ROOT / "rtl" / "loop_filter.sv")], check=True)

    # Find the lock codes
    progress("sweeping the oscillator for the lock codes")
    coarse, integral, table = sweep(settings, work)
    integral, table = anchor(settings, work, probed_core(work)[0], coarse, integral, table)
    progress(f"lock codes: coarse {coarse}, fine {integral / model.ONE:.3f}")

    # Transistors from the step
    progress("transistor run from the phase step")
    offset_zero = aperture(settings, work, vdd)
    progress(f"detector flips with fb {offset_zero * 1e12:.2f} ps after ref_clk")
    run = transistor_runs(settings, work, vdd, coarse, integral, table, offset_zero)
    counts_right = int(run["counts"].size > 0 and np.all(run["counts"] == DIVIDE))
    direction = -np.sign(run["errors"][0])
    sign_right = int(direction * run["correction"][-1] > 0
                     and np.sign(run["predicted_correction"][-1]) == np.sign(run["correction"][-1]))

    # Settling on the fitted behavioural oscillator and dividers
    progress("settling run")
    gains = model.gains(model.fine_gain(run["table"], run["wanted"]))
    result, settled, cpu, steps, record = settling_run(settings, work, vdd, run["coarse"], run["wanted"],
                                                       run["table"], gains, offset_zero)
    errors = result.phase_errors
    modelled = model.simulate(model.LoopSettings(kp=gains[0], ki=gains[1]), run["table"], errors.size,
                              run["wanted"], phase_error=float(errors[0]))
    settling_error_pct = model.model_error_pct(modelled.phase_error, errors, cycles=min(errors.size, settled + WINDOW))
    error_pct = model.model_error_pct(run["predicted_correction"], run["correction"])

    progress(f"settling run: step {errors[0] * 1e12:.2f} ps, settled after {settled} cycles, longest run "
             f"{result.longest_run}, worst phase {result.max_phase_error * 1e12:.2f} ps, locked {int(result.locked)}")
    progress(f"transistor run: counts {sorted(set(run['counts'].tolist()))}, correction "
             f"{run['correction'][-1] * 1e12:.3f} ps against {run['predicted_correction'][-1] * 1e12:.3f} ps modelled")
    figures = {
        "locked": int(result.locked and counts_right and sign_right),
        "settling_locked": int(result.locked),
        "transistor_count_right": counts_right,
        "transistor_sign_right": sign_right,
        "transistor_correction_ps": run["correction"][-1] * 1e12,
        "model_correction_ps": run["predicted_correction"][-1] * 1e12,
        "transistor_step_ps": run["errors"][0] * 1e12,
        "model_error_pct": error_pct,
        "detector_offset_ps": offset_zero * 1e12,
        "model_error_settling_pct": settling_error_pct,
        "power_mw": run["power"],
        "transistor_time_s": run["cpu"],
        "transistor_steps": run["steps"],
        "settling_time_s": cpu,
        "settling_steps": steps,
        "settling_step_ps": errors[0] * 1e12,
        "settling_cycles": settled,
        "longest_run": result.longest_run,
        "max_phase_error_ps": result.max_phase_error * 1e12,
        "period_error_ppm": result.period_error_ppm,
        "lock_coarse": run["coarse"],
        "lock_fine": run["wanted"] / model.ONE,
        "transistor_fine": run["integral"] / model.ONE,
        "fine_gain_khz": model.fine_gain(run["table"], run["wanted"]) * TARGET_HZ / 1e3,
    }
    for name, value in run["currents"].items():
        figures[f"current_{name}_ma"] = value
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ValueError, subprocess.CalledProcessError) as error:
        print(f"loop: failed: {error}", file=sys.stderr)
        sys.exit(1)
