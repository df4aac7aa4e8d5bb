"""Lock and cost figures of a closed-loop ngspice run"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from . import lock, loopbench
from .rawfile import read_raw

SETTLE = 1e-12

# user_s is the line that /usr/bin/time -f "user_s = %U" adds, and ngspice's own analysis time is wall-clock
COST_LINES = {
    "cpu_s": r"^user_s = ([0-9.]+)$",
    "elapsed_s": r"Total analysis time \(seconds\)\s*=\s*([-+0-9.eE]+)",
    "points": r"Transient timepoints\s*=\s*(\d+)",
    "accepted": r"Accepted timepoints\s*=\s*(\d+)",
    "rejected": r"Rejected timepoints\s*=\s*(\d+)",
}


def cost(log, simulated):
    """CPU and time-point figures from an ngspice log with `rusage all` and the user CPU time.

    simulated is the simulated time in seconds.
    """
    if not simulated > 0:
        raise ValueError(f"simulated time {simulated} is not positive")
    figures = {}
    for name, pattern in COST_LINES.items():
        found = re.findall(pattern, log, re.MULTILINE)
        if not found:
            raise ValueError(f"the log has no line for {name}")
        figures[name] = float(found[-1])
    if figures["points"] <= 0 or figures["cpu_s"] <= 0:
        raise ValueError("the log reports no time points or no CPU time")
    nanoseconds = simulated * 1e9
    figures["ms_per_point"] = figures["cpu_s"] * 1e3 / figures["points"]
    figures["ms_per_ns"] = figures["cpu_s"] * 1e3 / nanoseconds
    figures["points_per_ns"] = figures["points"] / nanoseconds
    return figures


def settling(phase, lock_point, tolerance=SETTLE):
    """Cycles until the phase error stays within tolerance of the lock point."""
    phase = np.asarray(phase, dtype=float)
    if phase.ndim != 1 or phase.size == 0 or not np.all(np.isfinite(phase)):
        raise ValueError("phase errors must be a non-empty finite list")
    outside = np.flatnonzero(np.abs(phase - lock_point) > tolerance)
    return int(outside[-1] + 1) if outside.size else 0


def loop_figures(data, vdd, ref="v(ref_clk)", fb="v(fb)", early="v(early)", window=lock.WINDOW, aperture=0.0):
    """Lock figures from the detector's pins, with fb - ref_clk less the aperture as the phase error."""
    for name in ("time", ref, fb, early):
        if name not in data:
            raise ValueError(f"{name} is not in the record")
    record = loopbench.detector_record(data["time"], data[ref], data[fb], data[early], vdd / 2)
    result = lock.check(record, window=window, aperture=aperture)
    phase = result.phase_errors
    lock_point = float(np.mean(phase[-window:]))
    return {
        "locked": int(result.locked),
        "phase_step_ps": phase[0] * 1e12,
        "lock_point_ps": lock_point * 1e12,
        "settling_cycles": settling(phase, lock_point),
        "settling_cycles_from_zero": settling(phase, 0.0),
        "longest_run": result.longest_run,
        "max_phase_error_ps": result.max_phase_error * 1e12,
        "period_error_ppm": result.period_error_ppm,
        "ref_edges": int(record.ref_edges.size),
    }, result


def main(argv=None):
    parser = argparse.ArgumentParser(description="Lock and cost figures of a closed-loop run.")
    parser.add_argument("raw")
    parser.add_argument("log")
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--aperture-ps", type=float, default=0.0,
                        help="fb delay after ref_clk at which the detector flips")
    parser.add_argument("--trace", help="write cycle, phase error (ps) and decision to this file")
    args = parser.parse_args(argv)

    print(f"reading {args.raw}", file=sys.stderr)
    data = read_raw(args.raw)
    figures, result = loop_figures(data, args.vdd, aperture=args.aperture_ps * 1e-12)
    print(f"reading {args.log}", file=sys.stderr)
    figures.update(cost(Path(args.log).read_text(), float(data["time"][-1])))
    if args.trace:
        cycles = np.arange(result.phase_errors.size)
        np.savetxt(args.trace, np.column_stack([cycles, result.phase_errors * 1e12, result.decisions]),
                   fmt=["%d", "%.4f", "%d"], header="cycle phase_error_ps early")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
