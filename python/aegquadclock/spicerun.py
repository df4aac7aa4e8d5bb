"""ngspice runner for the command benches"""

import os
import re
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from typing import NamedTuple

import numpy as np

from . import cores, extraction

# A line like these voids a run. "singular matrix" is left out: when gmin stepping then clears it,
# the operating point stands, and a run it does not clear ends in one of these lines.
FATAL = re.compile(r"\berror\b|could not|not found|no such|too small|aborted|convergence failed|iteration limit",
                   re.IGNORECASE)
POINTS = re.compile(r"Transient timepoints\s*=\s*(\d+)")
# A header line that draws mismatch for one kind of device (mos, hbt, res, cap)
MISMATCH = re.compile(r"(?im)^\.lib\s+\S+\s+(\w+)_mismatch\b")
DRAWN_CELLS = ("quadrature_divider",)


class BenchError(RuntimeError):
    pass


class Run(NamedTuple):
    """One ngspice process: its log, its own CPU seconds, the time points of its transients and its wall seconds."""
    name: str
    log: str
    cpu: float
    points: int
    wall: float = 0.0


def environment(names, numbers=()):
    """The variables signoff sets for a command bench, each required, with the work folder made.

    names are read as text, numbers also as floats under their name in lower case without
    the SIGNOFF_ prefix (SIGNOFF_VDD gives "vdd"); "work" is SIGNOFF_DIR, resolved."""
    wanted = list(dict.fromkeys([*names, *numbers, "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]))
    missing = [name for name in wanted if not os.environ.get(name)]
    if missing:
        raise BenchError(f"environment lacks {', '.join(missing)}")
    settings = {name: os.environ[name] for name in wanted}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(settings[name]).is_file():
            raise BenchError(f"{name} names a missing file {settings[name]}")
    for name in numbers:
        try:
            settings[name.removeprefix("SIGNOFF_").lower()] = float(settings[name])
        except ValueError:
            raise BenchError(f"{name} is not a number: {settings[name]!r}") from None
    settings["work"] = Path(settings["SIGNOFF_DIR"]).resolve()
    settings["work"].mkdir(parents=True, exist_ok=True)
    settings["SIGNOFF_NETLIST"] = nominal_netlist(settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"], settings["work"])
    return settings


# ngspice's words when a deck's operating point fails, and the deck text on the default solver in place of KLU
OPERATING_POINT_FAILED = "operating point could not be simulated"


def without_klu(text):
    return re.sub(r"^(\.options\b[^\n]*?)\s+klu\b", r"\1", text, flags=re.IGNORECASE | re.MULTILINE)


def run_many_on_either_solver(work, decks, processes, raws=None, ended=None, falling_back=None):
    """run_many, where a deck whose operating point fails on KLU runs again on the default solver.

    Returns ({name: Run}, {name: text of the deck as it last ran}). ended sees each deck's last outcome
    only, so ngspice's message of a KLU operating point stays out of a bench's output; falling_back(name)
    is called as such a deck is run again, with its KLU log kept as NAME_klu.log. Any other failure is raised."""
    outcomes = {}

    def fell(name, outcome):
        return (isinstance(outcome, BenchError) and OPERATING_POINT_FAILED in str(outcome)
                and without_klu(decks[name]) != decks[name])

    def first(name, outcome):
        outcomes[name] = outcome
        if ended and not fell(name, outcome):
            ended(name, outcome)

    try:
        return run_many(work, decks, processes, raws=raws, ended=first), dict(decks)
    except BenchError:
        failed = {name for name, outcome in outcomes.items() if isinstance(outcome, BenchError)}
        retry = {name: without_klu(decks[name]) for name in failed if fell(name, outcomes[name])}
        if set(retry) != failed:
            raise
        for name in retry:
            (Path(work) / f"{name}.log").rename(Path(work) / f"{name}_klu.log")
            if falling_back:
                falling_back(name)
        runs = {name: outcome for name, outcome in outcomes.items() if name not in retry}
        runs.update(run_many(work, retry, min(processes, len(retry)), raws=raws, ended=ended))
        return runs, {**decks, **retry}


def nominal_netlist(header, netlist, work):
    """The netlist to simulate: in a run that draws no mismatch, a copy in work with the drawn cells'
    identical parallel fingers merged, else netlist itself.

    The kit draws mismatch once an instance, so a mismatch sample keeps every finger."""
    text = Path(netlist).read_text()
    drawn = [cell for cell in DRAWN_CELLS if re.search(rf"(?im)^\.subckt\s+{cell}\s", text)]
    if not drawn or MISMATCH.search(Path(header).read_text()):
        return netlist
    try:
        for cell in drawn:
            text = extraction.merge_fingers(text, cell)
    except extraction.ExtractionError as error:
        raise BenchError(f"{netlist}: {error}") from None
    merged = Path(work) / "cells_nominal.spice"
    merged.write_text(text)
    return str(merged)


def transient_control(step, stop, saved, raw):
    """The closing .control block of a single-threaded transient that writes the saved vectors to a binary raw."""
    vectors = " ".join(saved)
    return f""".control
set num_threads=1
set filetype=binary
save {vectors}
tran {step:g} {stop:g} 0 {step:g}
write {raw} {vectors}
rusage trantime tranpoints
.endc
.end
"""


def print_figures(figures):
    """Print each figure as "name = value"; a figure that is not a finite number fails the bench first."""
    for name, value in figures.items():
        if not np.isfinite(value):
            raise BenchError(f"{name} is not a number")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def verdict(name, log, returncode):
    """The count of transient time points, or BenchError for a failed run."""
    fatal = [line.strip() for line in log.splitlines() if FATAL.search(line)]
    if returncode != 0 or fatal:
        raise BenchError(f"ngspice failed on {name}: {'; '.join(fatal[:3]) or f'exit {returncode}'}")
    return sum(int(count) for count in POINTS.findall(log))


def run(work, name, text, raws=()):
    """Write NAME.sp in work, run it in one of the project's core slots, keep NAME.log; raws are files the deck must have written."""
    work = Path(work)
    (work / f"{name}.sp").write_text(text + "\n")
    with cores.core(), open(work / f"{name}.log", "w") as output:
        began = time.monotonic()
        process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=work, stdout=output,
                                   stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        wall = time.monotonic() - began
    log = (work / f"{name}.log").read_text(errors="replace")
    points = verdict(name, log, process.returncode)
    absent = [raw for raw in raws if not (work / raw).is_file()]
    if absent:
        raise BenchError(f"{name} wrote no {', '.join(absent)}")
    return Run(name, log, usage.ru_utime + usage.ru_stime, points, wall)


def run_many(work, decks, processes, raws=None, ended=None):
    """Run {name: text} side by side, at most `processes` at once and started in the given order; {name: Run}.

    ended(name, outcome), if given, is called as each deck ends, with its Run or its BenchError.
    Every deck runs to its end; the first failure, in the given order, is raised after all."""
    raws = raws or {}

    def one(name, text):
        try:
            done = run(work, name, text, raws.get(name, ()))
        except BenchError as error:
            if ended:
                ended(name, error)
            raise
        if ended:
            ended(name, done)
        return done

    with ThreadPoolExecutor(max_workers=max(1, processes)) as pool:
        futures = {name: pool.submit(one, name, text) for name, text in decks.items()}
    return {name: future.result() for name, future in futures.items()}
