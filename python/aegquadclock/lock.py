"""Lock check of a closed-loop record."""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

WINDOW = 64
PERIOD_LIMIT_PPM = 2.0
RUN_LIMIT = 16
PHASE_LIMIT = 3e-12

TIME_UNITS = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}


@dataclass
class Record:
    """Rising edges of ref and fb, and the detector's level changes, in seconds."""

    ref_edges: np.ndarray
    fb_edges: np.ndarray
    early_times: np.ndarray
    early_levels: np.ndarray
    end: float


@dataclass
class LockResult:
    locked: bool
    period_error_ppm: float
    longest_run: int
    max_phase_error: float
    phase_errors: np.ndarray
    decisions: np.ndarray
    settling_cycles: int

    def report(self):
        return "\n".join([
            f"period_error_ppm = {self.period_error_ppm:.3f}",
            f"longest_run = {self.longest_run}",
            f"max_phase_error_ps = {self.max_phase_error * 1e12:.3f}",
            f"settling_cycles = {self.settling_cycles}",
            f"locked = {int(self.locked)}",
        ])


def read_vcd(path, ref="ref_d", fb="fb", early="early_d"):
    """Read the three one-bit signals from an XSPICE VCD dump."""
    text = Path(path).read_text()
    scale = None
    codes = {}
    lines = iter(text.splitlines())
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0] == "$timescale":
            while "$end" not in words:
                words += next(lines).split()
            spec = "".join(words[1:words.index("$end")])
            number = spec.rstrip("munpfs")
            unit = spec[len(number):]
            if not number.isdigit() or unit not in TIME_UNITS:
                raise ValueError(f"{path}: unknown timescale {spec!r}")
            scale = int(number) * TIME_UNITS[unit]
        elif words[0] == "$var":
            if len(words) < 6 or words[2] != "1":
                raise ValueError(f"{path}: unsupported variable {line!r}")
            codes[words[3]] = words[4]
        elif words[0] == "$enddefinitions":
            break
    else:
        raise ValueError(f"{path}: no $enddefinitions")
    if scale is None:
        raise ValueError(f"{path}: no $timescale")
    wanted = {ref: "ref", fb: "fb", early: "early"}
    missing = set(wanted) - set(codes.values())
    if missing:
        raise ValueError(f"{path}: signals {sorted(missing)} not in the dump")

    changes = {"ref": [], "fb": [], "early": []}
    now = 0
    for line in lines:
        line = line.strip()
        if not line or line.startswith("$"):
            continue
        if line.startswith("#"):
            stamp = int(line[1:])
            if stamp < now:
                raise ValueError(f"{path}: time goes back at #{stamp}")
            now = stamp
            continue
        value, code = line[0], line[1:]
        if value not in "01xXzZ" or code not in codes:
            raise ValueError(f"{path}: garbled line {line!r}")
        name = codes[code]
        if name in wanted:
            changes[wanted[name]].append((now * scale, value))
    if now == 0:
        raise ValueError(f"{path}: no time steps")

    def rising(events, label):
        edges = []
        level = None
        for when, value in events:
            if value not in "01":
                raise ValueError(f"{path}: {label} is undefined at {when:.6e} s")
            if value == "1" and level == "0":
                edges.append(when)
            level = value
        return np.array(edges)

    early_events = changes["early"]
    for when, value in early_events:
        if value not in "01":
            raise ValueError(f"{path}: early is undefined at {when:.6e} s")
    return Record(ref_edges=rising(changes["ref"], "ref"),
                  fb_edges=rising(changes["fb"], "fb"),
                  early_times=np.array([when for when, _ in early_events]),
                  early_levels=np.array([int(value) for _, value in early_events]),
                  end=now * scale)


def runs(decisions):
    """Lengths of the runs of equal decisions."""
    if len(decisions) == 0:
        return np.array([], dtype=int)
    breaks = np.flatnonzero(np.diff(decisions)) + 1
    bounds = np.concatenate(([0], breaks, [len(decisions)]))
    return np.diff(bounds)


def check(record, window=WINDOW, settle=1e-12, aperture=0.0):
    """Apply the lock rule to the last `window` reference cycles.

    aperture is the fb delay after ref at which the detector flips, and every phase
    error is taken from it.
    """
    ref = np.asarray(record.ref_edges, dtype=float)
    fb = np.asarray(record.fb_edges, dtype=float)
    if len(ref) < window + 2 or len(fb) < window + 2:
        raise ValueError(f"record too short: {len(ref)} ref and {len(fb)} fb edges")
    for name, values in (("ref", ref), ("fb", fb), ("early", record.early_times)):
        if not np.all(np.isfinite(np.asarray(values, dtype=float))):
            raise ValueError(f"{name} times hold NaN or infinite values")
    if not np.isfinite(aperture) or not np.isfinite(record.end):
        raise ValueError("aperture and end must be finite")
    if np.any(np.diff(ref) <= 0) or np.any(np.diff(fb) <= 0) or np.any(np.diff(record.early_times) < 0):
        raise ValueError("edge times are not increasing")
    levels = np.asarray(record.early_levels)
    if levels.shape != np.shape(record.early_times) or not np.all((levels == 0) | (levels == 1)):
        raise ValueError("detector levels must be 0 or 1, one for each change")
    period = float(np.median(np.diff(ref)))

    # Decide each ref edge from the detector's level half a period later
    sample_times = ref + period / 2
    keep = sample_times < record.end
    ref, sample_times = ref[keep], sample_times[keep]
    if len(ref) < window + 1:
        raise ValueError("too few decided reference cycles")
    if len(record.early_times) == 0 or record.early_times[0] > sample_times[0]:
        raise ValueError("detector output starts after the first reference edge")
    index = np.searchsorted(record.early_times, sample_times, side="right") - 1
    decisions = levels[index]

    # Pair each ref edge with the nearest fb edge
    nearest = np.clip(np.searchsorted(fb, ref), 1, len(fb) - 1)
    before, after = fb[nearest - 1], fb[nearest]
    paired = np.where(np.abs(before - ref) <= np.abs(after - ref), before, after)
    phase = paired - ref - aperture

    # Take the mean periods as the slopes of straight lines through the edges. The end
    # points alone would read a limit cycle of 2 ps as several ppm over 64 cycles.
    last_ref = ref[-window - 1:]
    last_fb = fb[(fb >= last_ref[0] - period / 2) & (fb <= last_ref[-1] + period / 2)]
    if len(last_fb) < 2:
        raise ValueError("no fb edges in the last window")
    fb_period = np.polyfit(np.arange(len(last_fb)), last_fb - last_fb[0], 1)[0]
    ref_period = np.polyfit(np.arange(len(last_ref)), last_ref - last_ref[0], 1)[0]
    period_error = (fb_period / ref_period - 1) * 1e6

    # Judge the last window
    longest = int(runs(decisions[-window:]).max())
    worst = float(np.max(np.abs(phase[-window:])))
    locked = abs(period_error) <= PERIOD_LIMIT_PPM and longest <= RUN_LIMIT and worst <= PHASE_LIMIT

    outside = np.flatnonzero(np.abs(phase) > settle)
    settling = int(outside[-1] + 1) if len(outside) else 0
    return LockResult(locked=bool(locked), period_error_ppm=float(period_error),
                      longest_run=longest, max_phase_error=worst,
                      phase_errors=phase, decisions=decisions, settling_cycles=settling)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Judge lock from a closed-loop VCD dump.")
    parser.add_argument("vcd")
    parser.add_argument("--ref", default="ref_d")
    parser.add_argument("--fb", default="fb")
    parser.add_argument("--early", default="early_d")
    parser.add_argument("--aperture-ps", type=float, default=0.0,
                        help="fb delay after ref at which the detector flips")
    parser.add_argument("--trace", help="write cycle, phase error (ps) and decision to this file")
    args = parser.parse_args(argv)

    print(f"reading {args.vcd}")
    record = read_vcd(args.vcd, args.ref, args.fb, args.early)
    print(f"{len(record.ref_edges)} ref edges, {len(record.fb_edges)} fb edges")
    result = check(record, aperture=args.aperture_ps * 1e-12)
    if args.trace:
        cycles = np.arange(len(result.phase_errors))
        np.savetxt(args.trace, np.column_stack([cycles, result.phase_errors * 1e12,
                                                result.decisions]),
                   fmt=["%d", "%.4f", "%d"], header="cycle phase_error_ps early")
    print(result.report())
    return 0


if __name__ == "__main__":
    sys.exit(main())
