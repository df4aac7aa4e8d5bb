#!/usr/bin/env python3
"""Closed-loop bench on transistors"""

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
HOLD_EDGES = 12
LOOP_CYCLES = int(os.environ.get("LOOP_CYCLES", "800"))
MAX_STEP = 5e-12
SWEEP_STOP = 40e-9
SWEEP_START = 15e-9
REFERENCE_DELAY = 6e-9
PRERUN_TRIES = 3
WINDOW = lock.WINDOW

BLOCKS = ["bias", "codes", "dco", "iqdiv", "bufi", "bufq", "dummy", "div2", "c2c", "div8", "refbuf", "bbpd"]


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


# Decks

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


def common(settings, core):
    return "\n".join([
        f".include {settings['SIGNOFF_HEADER']}",
        f".include {settings['SIGNOFF_NETLIST']}",
        f".include {ROOT / 'spice' / 'coil.spice'}",
        f".include {core}",
        "",
        "* Supplies",
        "vvcc vcc 0 {vcc}",
        "vvdd vdd 0 {vdd}",
        "",
        "* Output pins, 0.3 pF each",
        *[f"xload_{pin} {pin} 0 cap_cmim w=14.1u l=14.1u m=1" for pin in ("clk_ip", "clk_in", "clk_qp", "clk_qn")],
        "",
        "* Start the tank off balance",
        ".ic v(xpll.tankp)={vcc+0.05} v(xpll.tankn)={vcc-0.05}",
    ])


def code_sources(coarse, fine):
    lines = ["* Static codes from the logic's levels"]
    for bit in range(5):
        lines.append(f"vc{bit} c{bit}_in 0 {{{(coarse >> bit) & 1}*vdd}}")
    for bit in range(11):
        lines.append(f"vf{bit} f{bit}_in 0 {{{(fine >> bit) & 1}*vdd}}")
    return "\n".join(lines)


def pll_instance():
    return ("xpll ref_in ref_clk early fb s0 s1 s2 s3 c0_in c1_in c2_in c3_in c4_in\n"
            "+ f0_in f1_in f2_in f3_in f4_in f5_in f6_in f7_in f8_in f9_in f10_in\n"
            "+ clk_ip clk_in clk_qp clk_qn 0 vcc vdd 0 pll_core")


def control(stop, saves, raw, extra=""):
    return "\n".join([
        ".options method=trap",
        f".save {' '.join(saves)}",
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        f"tran 1p {stop:.6g} 0 {MAX_STEP:.3g}",
        f"write {raw}",
        extra,
        "rusage tranpoints trantime",
        ".endc",
        ".end",
    ])


def sweep_deck(settings, core, coarse, fine, name):
    return "\n".join([
        f"* aegquadclock oscillator point {coarse} {fine}",
        common(settings, core),
        code_sources(coarse, fine),
        "vref ref_in 0 0",
        pll_instance(),
        control(SWEEP_STOP, ["v(xpll.tankp)", "v(xpll.tankn)"], f"{name}.raw"),
    ])


def loop_deck(settings, core, probes, coarse, integral, gains, reference_delay, stop, name, measure=True):
    kp, ki = gains
    vdd = float(settings["SIGNOFF_VDD"])
    window = (stop - WINDOW * REFERENCE_PERIOD, stop)
    measures = []
    if measure:
        measures = [f"meas tran avg_{source} avg i({source}) from={window[0]:.6g} to={window[1]:.6g}"
                    for source in probes + ["vvcc", "vvdd"]]
    sim_args = (f'"loop_cosim.vvp" "+coarse={coarse}" "+integral={integral}" "+kp={kp}" "+ki={ki}" '
                f'"+gear=0" "+hold={HOLD_EDGES}"')
    return "\n".join([
        f"* aegquadclock closed loop from coarse {coarse} integral {integral}",
        common(settings, core),
        "",
        "* Reference, 100 ps edges through its source resistance",
        f"vref refsource 0 pulse(0 {{vdd}} {reference_delay:.6g} 100p 100p {REFERENCE_PERIOD / 2 - 100e-12:.6g}"
        f" {REFERENCE_PERIOD:.6g})",
        "xrsource refsource ref_in 0 rppd w=5u l=0.9u b=0 m=1",
        pll_instance(),
        "",
        "* Logic",
        "abridge_in [ref_clk early] [ref_d early_d] bridge_in",
        f".model bridge_in adc_bridge in_low={vdd / 2:.4g} in_high={vdd / 2:.4g} rise_delay=1p fall_delay=1p",
        "alogic [ref_d early_d] [dc4 dc3 dc2 dc1 dc0 df10 df9 df8 df7 df6 df5 df4 df3 df2 df1 df0] logic",
        f".model logic d_cosim simulation=\"ivlng\" delay=200p sim_args=[{sim_args}]",
        "abridge_out [dc4 dc3 dc2 dc1 dc0 df10 df9 df8 df7 df6 df5 df4 df3 df2 df1 df0]",
        "+ [c4_in c3_in c2_in c1_in c0_in f10_in f9_in f8_in f7_in f6_in f5_in f4_in f3_in f2_in f1_in f0_in]"
        " bridge_out",
        f".model bridge_out dac_bridge out_low=0 out_high={vdd:.4g} out_undef={vdd / 2:.4g} t_rise=50p t_fall=50p",
        control(stop, ["v(ref_in)", "v(ref_clk)", "v(fb)", "v(early)", "v(clk_ip)", "v(clk_in)",
                       "v(xpll.tankp)", "v(xpll.tankn)"],
                f"{name}.raw", "\n".join(measures)),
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
             if re.search(r"\berror\b|could not|not found|singular|too small", line, re.IGNORECASE)
             and "frequency 0 is not positive" not in line]
    if result.returncode != 0 or fatal or not (work / f"{name}.raw").is_file():
        detail = "; ".join(fatal[:3]) or f"exit {result.returncode}"
        raise BenchError(f"ngspice failed on {name}: {detail}")
    points = re.search(r"Transient time-?points\s*=\s*(\d+)", log, re.IGNORECASE)
    if not points:
        raise BenchError(f"{name}: ngspice printed no count of time points")
    measures = {match.group(1).lower(): float(match.group(2))
                for match in re.finditer(r"^(\w+)\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE)}
    return read_raw(work / f"{name}.raw"), measures, cpu, int(points.group(1))


def tank_frequency(data, start):
    time = data["time"]
    fit = tuning.fit_period(time, data["v(xpll.tankp)"] - data["v(xpll.tankn)"], start=start)
    return 1.0 / fit.period


# Lock codes from the run's own oscillator sweep

def sweep(settings, work, core):
    measured = {}

    def frequency(coarse, fine):
        if (coarse, fine) not in measured:
            data, _, cpu, _ = run_ngspice(work, f"sweep_{coarse}_{fine}",
                                          sweep_deck(settings, core, coarse, fine, f"sweep_{coarse}_{fine}"))
            measured[coarse, fine] = tank_frequency(data, SWEEP_START)
            progress(f"coarse {coarse} fine {fine}: {measured[coarse, fine] / 1e9:.5f} GHz ({cpu:.0f} s)")
        return measured[coarse, fine]

    # Find the band at mid-scale fine by bisection
    low, high = 0, 31
    if frequency(low, 1024) < TARGET_HZ or frequency(high, 1024) > TARGET_HZ:
        raise BenchError("the oscillator's bands at mid-scale fine do not straddle the target")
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
    integral = model.lock_integral(table, TARGET_HZ)
    return coarse, integral, table, measured


# Figures

def decisions_before(record, edge_time):
    index = np.searchsorted(record.early_times, edge_time - REFERENCE_PERIOD / 2, side="right") - 1
    return int(record.early_levels[max(index, 0)])


def main():
    settings = environment()
    work = Path(settings["SIGNOFF_DIR"])
    vdd, vcc = float(settings["SIGNOFF_VDD"]), float(settings["SIGNOFF_VCC"])
    core, probes = probed_core(work)

    # Build the logic for d_cosim
    subprocess.run(["iverilog", "-g2012", "-o", str(work / "loop_cosim.vvp"),
                    str(ROOT / "rtl" / "loop_cosim.sv"), str(ROOT / "rtl" / "loop_filter.sv")], check=True)

    # Sweep the oscillator
    progress("sweeping the oscillator for the lock codes")
    coarse, integral, table, measured = sweep(settings, work, core)
    progress(f"lock codes: coarse {coarse}, fine {integral / model.ONE:.3f}")

    # Place the reference 20 ps behind fb at the last preset edge
    reference_delay = REFERENCE_DELAY
    for attempt in range(PRERUN_TRIES):
        kf = model.fine_gain(table, integral)
        gains = model.gains(kf)
        name = f"prerun{attempt}"
        edge_zero = reference_delay + HOLD_EDGES * REFERENCE_PERIOD
        data, _, cpu, _ = run_ngspice(work, name, loop_deck(settings, core, probes, coarse, integral, gains,
                                                            reference_delay, edge_zero + 2e-9, name,
                                                            measure=False))
        found = tank_frequency(data, edge_zero - 60e-9)
        code = integral >> model.FRACTION_BITS
        table = table * found / table[code]
        corrected = model.lock_integral(table, TARGET_HZ)
        record = loopbench.detector_record(data["time"], data["v(ref_clk)"], data["v(fb)"], data["v(early)"],
                                           vdd / 2)
        last_ref = record.ref_edges[-1]
        offset = loopbench.phase_errors([last_ref], record.fb_edges)[0]
        shift = offset - PHASE_STEP
        shift = (shift + REFERENCE_PERIOD / 2) % REFERENCE_PERIOD - REFERENCE_PERIOD / 2
        progress(f"prerun {attempt}: {found / 1e9:.6f} GHz at fine {code}, phase {offset * 1e12:.2f} ps, "
                 f"ref edges {record.ref_edges.size} ({cpu:.0f} s)")
        if record.ref_edges.size != HOLD_EDGES + 1:
            raise BenchError(f"prerun saw {record.ref_edges.size} reference edges, {HOLD_EDGES + 1} expected")
        reference_delay += shift
        if corrected >> model.FRACTION_BITS == code:
            integral = corrected
            break
        integral = corrected
    else:
        raise BenchError("the lock code did not settle in the preruns")
    kf = model.fine_gain(table, integral)
    gains = model.gains(kf)
    progress(f"preset fine {integral / model.ONE:.4f}, Kf {kf:.4e}, Kp {gains[0]}, Ki {gains[1]}")

    # Run the closed loop
    stop = reference_delay + (HOLD_EDGES + LOOP_CYCLES) * REFERENCE_PERIOD + REFERENCE_PERIOD / 2
    progress(f"closed loop to {stop * 1e6:.3f} us")
    data, measures, cpu, steps = run_ngspice(work, "loop", loop_deck(settings, core, probes, coarse, integral,
                                                                      gains, reference_delay, stop, "loop"))
    for name in probes + ["vvcc", "vvdd"]:
        if f"avg_{name}" not in measures:
            raise BenchError(f"measure avg_{name} is missing from the loop log")

    # Judge lock from the last preset edge on
    record = loopbench.detector_record(data["time"], data["v(ref_clk)"], data["v(fb)"], data["v(early)"], vdd / 2)
    if record.ref_edges.size != HOLD_EDGES + 1 + LOOP_CYCLES:
        raise BenchError(f"loop saw {record.ref_edges.size} reference edges, {HOLD_EDGES + 1 + LOOP_CYCLES} expected")
    zero = record.ref_edges[HOLD_EDGES]
    loop_record = lock.Record(ref_edges=record.ref_edges[HOLD_EDGES:], fb_edges=record.fb_edges[record.fb_edges > zero - 4e-9],
                              early_times=record.early_times, early_levels=record.early_levels, end=record.end)
    result = lock.check(loop_record)
    errors = loopbench.phase_errors(loop_record.ref_edges, loop_record.fb_edges)
    settled = lock.check(loop_record, settle=2e-12).settling_cycles

    # Compare with the model from the same start
    settings_model = model.LoopSettings(kp=gains[0], ki=gains[1])
    previous = decisions_before(record, zero)
    modelled = model.simulate(settings_model, table, errors.size, integral, phase_error=float(errors[0]),
                              previous_decision=previous)
    compared = min(errors.size, settled + WINDOW)
    error_pct = model.model_error_pct(modelled.phase_error, errors, cycles=compared)

    # Power and block currents over the last window
    power = -(measures["avg_vvcc"] * vcc + measures["avg_vvdd"] * vdd) * 1e3
    currents = {name: measures[f"avg_{name}"] * 1e3 for name in probes}

    # Deterministic jitter of I on the schematic, over the last window
    window_start = record.ref_edges[-WINDOW - 1]
    clock = edges.crossings(data["time"], data["v(clk_ip)"], 0.0, "rising", negative=data["v(clk_in)"])
    tie = edges.time_interval_error(clock[clock >= window_start])

    progress(f"phase step {errors[0] * 1e12:.2f} ps, settled after {settled} cycles, "
             f"longest run {result.longest_run}, worst phase {result.max_phase_error * 1e12:.2f} ps")
    figures = {
        "locked": int(result.locked),
        "model_error_pct": error_pct,
        "power_mw": power,
        "run_time_s": cpu,
        "steps": steps,
        "phase_step_ps": errors[0] * 1e12,
        "settling_cycles": settled,
        "longest_run": result.longest_run,
        "max_phase_error_ps": result.max_phase_error * 1e12,
        "period_error_ppm": result.period_error_ppm,
        "dj_schematic_pp_ps": tie.peak_to_peak * 1e12,
        "lock_coarse": coarse,
        "lock_fine": integral / model.ONE,
        "fine_gain_khz": kf * TARGET_HZ / 1e3,
    }
    for name, value in currents.items():
        figures[f"current_{name.removeprefix('vprobe_')}_ma"] = value
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ValueError, subprocess.CalledProcessError) as error:
        print(f"loop: failed: {error}", file=sys.stderr)
        sys.exit(1)
