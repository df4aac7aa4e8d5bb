"""Time-step halving study of the loop bench"""

import argparse
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

FIGURES = ("power_mw", "model_error_pct")
SHARE_FIGURES = ("dj_pp_ps", "power_mw")
RESIDUAL_FIGURES = ("model_error_pct",)
LIMIT_PCT = 10.0
LIMITS = Path(__file__).resolve().parents[2] / "signoff" / "aegquadclock.limits.toml"
AGREEMENT_ROW = "model_agreement"
TANK_HZ = 4.0e9
TANK_PERIOD_PS = 250.0
TRACE = "loop: response to the step, transistors against the model (ps):"
LINE = re.compile(r"^(\w+) = (\S+)$")


@dataclass
class Run:
    path: Path
    figures: dict
    trace: list

    def figure(self, name):
        if name not in self.figures:
            raise ValueError(f"{self.path}: no {name} line")
        try:
            value = float(self.figures[name])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise ValueError(f"{self.path}: {name} = {self.figures[name]} is not a finite number")
        return value

    @property
    def step_ps(self):
        return self.figure("time_step_ps")


@dataclass
class Row:
    name: str
    steps: tuple
    coarse: float
    fine: float
    measure: str
    limit: str
    passed: bool | None


def read_trace(text, path):
    """Transistor values of the response line, whose entries read transistors/model in ps."""
    values = []
    for entry in text.split(","):
        measured, slash, modelled = entry.strip().partition("/")
        try:
            pair = (float(measured), float(modelled))
        except ValueError:
            pair = (math.nan, math.nan)
        if not slash or not all(math.isfinite(value) for value in pair):
            raise ValueError(f"{path}: garbled response entry '{entry.strip()}'")
        values.append(pair[0])
    return values


def read_log(path):
    """Figures and response trace of one loop bench log, stdout and stderr together."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such log")
    figures, traces = {}, []
    for line in path.read_text(errors="replace").splitlines():
        line = line.strip()
        if line.startswith(TRACE):
            traces.append(line[len(TRACE):])
            continue
        match = LINE.match(line)
        if not match:
            continue
        name, value = match.groups()
        if figures.get(name, value) != value:
            raise ValueError(f"{path}: two {name} lines")
        figures[name] = value

    # Refuse a log of two runs, whose traces could be paired wrongly
    if not traces:
        raise ValueError(f"{path}: no response trace line")
    if len(traces) > 1:
        raise ValueError(f"{path}: {len(traces)} response trace lines")
    run = Run(path, figures, read_trace(traces[0], path))
    if not run.step_ps > 0:
        raise ValueError(f"{path}: time_step_ps = {figures['time_step_ps']} is not a step")
    return run


def model_agreement_limit(path=LIMITS):
    """The max of the model agreement row in the specification limits."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such limits file")
    rows = [row for row in tomllib.loads(path.read_text()).get("spec", []) if row.get("name") == AGREEMENT_ROW]
    if len(rows) != 1 or not isinstance(rows[0].get("max"), (int, float)):
        raise ValueError(f"{path}: no single {AGREEMENT_ROW} row with a max")
    return float(rows[0]["max"])


def trap_error(step_ps):
    """How far low trap reads an oscillator, as a share of its frequency, at this step."""
    return (2 * math.pi * step_ps / TANK_PERIOD_PS) ** 2 / 12


def predicted_code_move(coarse_step_ps, fine_step_ps, fine_gain_khz):
    """Fine codes the lock gains when the step shrinks, since the tank then reads faster."""
    return TANK_HZ * (trap_error(coarse_step_ps) - trap_error(fine_step_ps)) / (fine_gain_khz * 1e3)


def trace_row(coarse, fine, steps):
    if len(coarse.trace) != len(fine.trace):
        raise ValueError(f"response traces of {len(coarse.trace)} cycles in {coarse.path} "
                         f"and {len(fine.trace)} in {fine.path}")
    before, after = np.array(coarse.trace), np.array(fine.trace)
    rms = float(np.sqrt(np.mean(after ** 2)))
    move = float(np.sqrt(np.mean((after - before) ** 2)))
    move_pct = 100.0 * move / rms if rms else math.inf
    return Row(f"response RMS ({after.size} cycles)", steps, float(np.sqrt(np.mean(before ** 2))), rms,
               f"{move_pct:.2f} %", f"< {LIMIT_PCT:g} %", move_pct < LIMIT_PCT)


def share_row(name, coarse, fine, steps):
    before, after = coarse.figure(name), fine.figure(name)
    move_pct = 100.0 * abs(after - before) / abs(after) if after else math.inf
    return Row(name, steps, before, after, f"{move_pct:.2f} %", f"< {LIMIT_PCT:g} %", move_pct < LIMIT_PCT)


def residual_row(name, coarse, fine, steps, limit):
    before, after = coarse.figure(name), fine.figure(name)
    bound = before + abs(after - before)
    return Row(name, steps, before, after, f"{bound:.4g}", f"<= {limit:g}", bound <= limit)


def code_row(coarse, fine, steps):
    before, after = coarse.figure("lock_fine"), fine.figure("lock_fine")
    predicted = predicted_code_move(*steps, coarse.figure("fine_gain_khz"))
    return Row("lock_fine", steps, before, after, f"{after - before:+.1f} codes", f"trap {predicted:+.1f}", None)


def compare(runs, names=FIGURES, limit=None):
    """Rows of each halving, coarse step against the halved one; each step must be half the one before."""
    if len(runs) < 2:
        raise ValueError("a halving needs runs at two steps")
    unknown = [name for name in names if name not in SHARE_FIGURES + RESIDUAL_FIGURES]
    if unknown:
        raise ValueError(f"no halving rule for {', '.join(unknown)}")
    if limit is None:
        limit = model_agreement_limit()
    runs = sorted(runs, key=lambda run: -run.step_ps)
    rows = []
    for coarse, fine in zip(runs, runs[1:]):
        steps = (coarse.step_ps, fine.step_ps)
        if abs(steps[1] / steps[0] - 0.5) > 0.005:
            raise ValueError(f"{steps[1]:g} ps is not half of {steps[0]:g} ps")
        rows.append(trace_row(coarse, fine, steps))
        for name in names:
            if name in SHARE_FIGURES:
                rows.append(share_row(name, coarse, fine, steps))
            else:
                rows.append(residual_row(name, coarse, fine, steps, limit))
        rows.append(code_row(coarse, fine, steps))
    return rows


def table(rows):
    lines = [f"{'row':<26}{'steps (ps)':>11}{'coarse':>11}{'halved':>11}  {'measure':<13}{'limit':<13}verdict"]
    for row in rows:
        verdict = "printed" if row.passed is None else ("pass" if row.passed else "fail")
        steps = f"{row.steps[0]:g}/{row.steps[1]:g}"
        lines.append(f"{row.name:<26}{steps:>11}{row.coarse:>11.4g}{row.fine:>11.4g}  "
                     f"{row.measure:<13}{row.limit:<13}{verdict}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("logs", nargs="+", help="loop bench logs with stdout and stderr, one for each time step")
    parser.add_argument("--figures", default=",".join(FIGURES),
                        help="comma-separated figures judged beside the response trace "
                             "(dj_pp_ps comes only from the jitter run at slow)")
    parser.add_argument("--limits", default=str(LIMITS), help="specification limits with the model agreement row")
    arguments = parser.parse_args(argv)
    names = tuple(dict.fromkeys(name for name in arguments.figures.split(",") if name))
    try:
        if not names:
            raise ValueError("no figure to judge")
        limit = model_agreement_limit(arguments.limits)
        runs = []
        for path in arguments.logs:
            runs.append(read_log(path))
            print(f"halving: {path} at {runs[-1].step_ps:g} ps, {len(runs[-1].trace)} response cycles")
        rows = compare(runs, names, limit)
    except ValueError as error:
        print(f"halving: {error}", file=sys.stderr)
        return 1

    # Judge every row but the lock code, whose move trap explains
    print(table(rows))
    judged = [row for row in rows if row.passed is not None]
    failed = [row for row in judged if not row.passed]
    print(f"halving: {len(judged) - len(failed)} of {len(judged)} judged rows pass")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
