"""Time-step halving study of the loop bench"""

import argparse
import re
import sys
from pathlib import Path

FIGURES = ("dj_pp_ps", "model_error_pct", "transistor_response_ps")
LIMIT_PCT = 10.0
LINE = re.compile(r"^(\w+) = ([-+0-9.eE]+|nan|inf)$")


def read_figures(path, names=FIGURES):
    """The "name = value" lines of a loop bench log, which must hold time_step_ps and every named figure."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such log")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        match = LINE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    missing = [name for name in ("time_step_ps", *names) if name not in figures]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)} line")
    return figures


def compare(runs, names=FIGURES):
    """Rows of (figure, coarse step, fine step, coarse value, fine value, change %) for each halving.

    runs are figure dictionaries. Each step must be half the one before, within 1 %.
    """
    runs = sorted(runs, key=lambda figures: -figures["time_step_ps"])
    if len(runs) < 2:
        raise ValueError("a halving needs runs at two steps")
    rows = []
    for coarse, fine in zip(runs, runs[1:]):
        ratio = fine["time_step_ps"] / coarse["time_step_ps"]
        if abs(ratio - 0.5) > 0.005:
            raise ValueError(f"{fine['time_step_ps']:g} ps is not half of {coarse['time_step_ps']:g} ps")
        for name in names:
            change = 100.0 * abs(fine[name] - coarse[name]) / abs(fine[name]) if fine[name] else float("inf")
            rows.append((name, coarse["time_step_ps"], fine["time_step_ps"], coarse[name], fine[name], change))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("logs", nargs="+", help="loop bench logs, one for each time step")
    parser.add_argument("--figures", default=",".join(FIGURES),
                        help="comma-separated figures to compare (dj_pp_ps comes only from the jitter run at slow)")
    arguments = parser.parse_args(argv)
    names = tuple(name for name in arguments.figures.split(",") if name)
    try:
        if not names:
            raise ValueError("no figure to compare")
        rows = compare([read_figures(path, names) for path in arguments.logs], names)
    except ValueError as error:
        print(f"halving: {error}", file=sys.stderr)
        return 1

    # Report each figure's change, judged against the fine step's value
    print(f"{'figure':<24}{'step (ps)':>12}{'value':>12}{'halved':>12}{'change (%)':>12}")
    for name, coarse_step, fine_step, coarse, fine, change in rows:
        print(f"{name:<24}{f'{coarse_step:g}/{fine_step:g}':>12}{coarse:>12.4g}{fine:>12.4g}{change:>12.2f}")
    moved = [row for row in rows if not row[5] < LIMIT_PCT]
    print(f"halving: {len(rows) - len(moved)} of {len(rows)} figures moved under {LIMIT_PCT:g} %")
    return 1 if moved else 0


if __name__ == "__main__":
    sys.exit(main())
