#!/usr/bin/env python3
"""Datasheet plots from the benches' run logs"""

import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "python"))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from aegquadclock import coldtrace, runlog  # noqa: E402

RUNS = ROOT / "build/signoff/aegquadclock/spec"
PLOTS = ("tuning", "lock", "phase_noise")
CORNERS = ("tt", "slow", "fast")
SEED = 1
RANGE_GHZ = (3.90, 4.10)
FLOOR_DBC = -200.0
NOTE = ("Estimate from simulated sensitivities and device noise: .noise at the cycle's bias points and the\n"
        "oscillator's impulse sensitivity from charge kicks. ngspice has no periodic noise analysis.")


def progress(message):
    print(f"plots: {message}", flush=True)


def load(path):
    progress(f"reading {path}")
    return runlog.read(path)


# Tuning curves

def tuning_inputs(runs):
    curves = {}
    for corner in CORNERS:
        for temperature, folder in runlog.temperature_runs(runs, "tuning", corner).items():
            curves[corner, temperature] = runlog.tuning_curves(load(folder / runlog.LOG_NAME))
    return curves


def draw_tuning(curves, target):
    figure, axes = plt.subplots(1, len(CORNERS), figsize=(8.0, 3.8), dpi=100, sharey=True)
    colours = {-40.0: "tab:blue", 125.0: "tab:red"}
    for axis, corner in zip(axes, CORNERS):
        axis.axhspan(*RANGE_GHZ, color="0.88", zorder=0)

        # Draw each band as the line between its two printed ends
        for temperature, colour in colours.items():
            found = curves[corner, temperature]
            for top, bottom in zip(found.top_hz, found.bottom_hz):
                axis.plot([0, runlog.FULL_FINE], [top / 1e9, bottom / 1e9], color=colour, linewidth=0.6)
            axis.plot(found.band0_codes, found.band0_hz / 1e9, ".", color=colour, markersize=3,
                      label=f"{temperature:g} C")
        axis.set_title(corner, fontsize=9)
        axis.set_xlabel("Fine code")
        axis.set_xlim(0, runlog.FULL_FINE)
        axis.grid(True, alpha=0.3)
    axes[0].set_ylabel("Oscillator (GHz)")
    axes[0].legend(fontsize=7, loc="lower left")
    figure.suptitle("Every coarse band over the fine code (tuning bench, lines between the printed ends, "
                    "dots: band 0 measured)", fontsize=8)
    figure.tight_layout()
    figure.savefig(target)
    progress(f"wrote {target}")


# Lock transient

def lock_inputs(runs, build):
    text = load(runlog.run_log(runs, "blocks", "tt"))
    fit = coldtrace.fit_from_figures(runlog.figures(text, coldtrace.FIT_FIGURES))
    log = build / "cold_trace.log"
    progress(f"cold start of seed {SEED} in Icarus, simulator output in {log}")

    # Send the simulator's output to a file, so that the progress lines stay readable
    sys.stdout.flush()
    saved = os.dup(1), os.dup(2)
    with open(log, "w") as sink:
        os.dup2(sink.fileno(), 1)
        os.dup2(sink.fileno(), 2)
        try:
            trace = coldtrace.cold_start_trace(fit, SEED, ROOT / "rtl", build / "cold_trace")
        finally:
            sys.stdout.flush()
            sys.stderr.flush()
            os.dup2(saved[0], 1)
            os.dup2(saved[1], 2)
            for handle in saved:
                os.close(handle)
    progress(f"lock after {trace['lock_us']:.1f} us")
    return trace


def draw_lock(trace, target):
    figure, axes = plt.subplots(3, 1, figsize=(7.0, 5.6), dpi=100, sharex=True,
                                gridspec_kw={"height_ratios": [1, 1, 1.4]})
    time = trace["time_us"]
    axes[0].step(time, trace["coarse"], where="post", color="tab:blue")
    axes[0].set_ylabel("Coarse code")
    axes[1].step(time, trace["fine"], where="post", color="tab:green")
    axes[1].set_ylabel("Fine code")

    # Show the error from the detector's flip point, folded into one reference period
    period = 1.0 / trace["run"]["reference_hz"]
    error_ps = coldtrace.wrapped(trace["phase_error_s"] - trace["offset_s"], period) * 1e12
    axes[2].plot(time, error_ps, color="black", linewidth=0.6)
    axes[2].set_yscale("symlog", linthresh=10)
    axes[2].set_ylabel("Phase error from\nthe flip point (ps)")
    axes[2].set_xlabel("Time after reset release (us)")

    # Mark the sequencer's steps
    for axis in axes:
        for start, _ in trace["steps"][1:]:
            axis.axvline(start, color="0.6", linewidth=0.6, linestyle=":")
        axis.axvline(trace["lock_us"], color="tab:red", linewidth=0.8)
        axis.grid(True, axis="y", alpha=0.3)
    for start, name in trace["steps"][1:]:
        axes[0].annotate(name.replace("_", " "), (start, 1.0), xycoords=("data", "axes fraction"),
                         xytext=(2, 2), textcoords="offset points", rotation=60, fontsize=6, va="bottom")
    axes[0].set_xlim(0, time[-1])
    target_ghz = 32 * trace["run"]["reference_hz"] / 1e9
    figure.suptitle(f"Cold start to {target_ghz:.4f} GHz, seed {trace['run']['seed']}, locked after "
                    f"{trace['lock_us']:.1f} us (model fitted to the blocks bench at tt, logic in Icarus)",
                    fontsize=8, y=0.995)
    figure.tight_layout()
    figure.savefig(target)
    progress(f"wrote {target}")


# Phase noise

def phase_noise_inputs(runs):
    log = runlog.run_log(runs, "blocks", "tt")
    text = load(log)
    jitter = runlog.jitter_by_source(text)
    total = runlog.figures(text, ["jitter_rms_ps"])["jitter_rms_ps"] * 1e-12
    table = log.parent / "phase_noise.csv"
    return runlog.phase_noise(load(table), jitter), jitter, total


def draw_phase_noise(inputs, target):
    table, jitter, total = inputs
    figure, axis = plt.subplots(figsize=(6.4, 4.4), dpi=100)
    for name, levels in table.levels_dbc.items():
        rms = total if name == "total" else jitter[name]
        style = {"color": "black", "linewidth": 2.0} if name == "total" else {"linewidth": 1.2}
        shown = np.where(levels > FLOOR_DBC, levels, np.nan)
        axis.semilogx(table.offsets_hz, shown, label=f"{name} ({rms * 1e12:.3f} ps)", **style)
    top = np.nanmax([np.max(levels) for levels in table.levels_dbc.values()])
    axis.set_ylim(top - 70, top + 5)
    axis.set_xlim(table.offsets_hz[0], table.offsets_hz[-1])
    axis.set_xlabel("Offset from 2 GHz (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.set_title("Phase noise of I by source at tt, jitter from 10 kHz to 62.5 MHz (blocks bench)", fontsize=8)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7, loc="lower left")
    axis.text(0.99, 0.98, NOTE, transform=axis.transAxes, fontsize=6, ha="right", va="top",
              bbox={"facecolor": "white", "edgecolor": "0.7"})
    figure.tight_layout()
    figure.savefig(target)
    progress(f"wrote {target}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", type=Path, default=RUNS, help="folder that holds BENCH/CORNER/command.log")
    parser.add_argument("--only", default=",".join(PLOTS), help="plots to draw, of " + ", ".join(PLOTS))
    parser.add_argument("--out", type=Path, default=ROOT / "doc/plots")
    arguments = parser.parse_args()
    chosen = [name.strip() for name in arguments.only.split(",") if name.strip()]
    unknown = [name for name in chosen if name not in PLOTS]
    if unknown or not chosen:
        parser.error("choose plots from " + ", ".join(PLOTS))
    build = ROOT / "build/plots"
    build.mkdir(parents=True, exist_ok=True)
    progress(f"run logs from {arguments.runs}")

    # Read every input before drawing, so that a missing log leaves the plots as they were
    try:
        inputs = {}
        if "tuning" in chosen:
            inputs["tuning"] = tuning_inputs(arguments.runs)
        if "phase_noise" in chosen:
            inputs["phase_noise"] = phase_noise_inputs(arguments.runs)
        if "lock" in chosen:
            inputs["lock"] = lock_inputs(arguments.runs, build)
    except (ValueError, RuntimeError) as error:
        progress(f"FAILED: {error}")
        return 1

    drawers = {"tuning": draw_tuning, "lock": draw_lock, "phase_noise": draw_phase_noise}
    for name in chosen:
        drawers[name](inputs[name], arguments.out / f"{name}.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
