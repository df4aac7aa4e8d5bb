#!/usr/bin/env python3
"""Logic bench"""

import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "tests" / "cocotb"))

from aegquadclock import plant  # noqa: E402

RESET_BENCH = ROOT / "tests" / "cases" / "pll_logic_reset_tb.sv"
UNKNOWN = re.compile(r"^\s*unknown_outputs\s*=\s*(\d+)\s*$", re.MULTILINE)


def run_cases(rtl_dir, work):
    """Run every case of the self-checking bench; return (failed, missing)."""
    import logic_cases

    fit = plant.typical_fit()
    names = [name for name, _ in logic_cases.cases(fit)]
    print(f"logic bench: {len(names)} cases around the typical plant, logic from {rtl_dir}", flush=True)
    try:
        results = plant.run_cocotb(rtl_dir, "logic_cases", work / "cases", {"fit": plant.fit_to_json(fit)})
    except Exception as error:
        print(f"the case simulation did not run: {error}", flush=True)
        return len(names), names

    failed, missing, verdicts = tally(names, results.get("cases", []))
    print("summary:", flush=True)
    for name in names:
        print(f"  {name:28s} {verdicts[name]}", flush=True)
    return failed, missing


def tally(names, reported):
    """Failed cases, the cases that never reported, and a verdict for each name."""
    results = {}
    for case in reported:
        if case.get("name") not in names or not isinstance(case.get("passed"), bool) or case["name"] in results:
            raise ValueError(f"unexpected case result {case!r}")
        results[case["name"]] = case["passed"]

    # A case that never reported counts as failed
    verdicts = {name: "missing" if name not in results else ("pass" if results[name] else "FAIL") for name in names}
    missing = [name for name in names if verdicts[name] == "missing"]
    failed = sum(verdict != "pass" for verdict in verdicts.values())
    return failed, missing, verdicts


def parse_unknown(text):
    """The one count of unknown outputs that the reset testbench prints."""
    found = UNKNOWN.findall(text)
    if len(found) != 1:
        raise ValueError(f"{len(found)} lines of unknown_outputs in the reset test's output")
    return int(found[0])


def run_reset(rtl_dir, work, bench):
    """Compile and run the reset testbench; return the unknown outputs it counts, or None."""
    if not bench.is_file():
        print(f"the reset testbench {bench} is missing", flush=True)
        return None
    print(f"reset test: {bench.name}", flush=True)
    binary = work / "reset.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-Wno-timescale", "-o", str(binary), str(bench),
                            *map(str, plant.logic_sources(rtl_dir))], capture_output=True, text=True)
    if build.returncode != 0:
        print(f"the reset testbench did not build:\n{build.stderr}", flush=True)
        return None
    run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, cwd=work)

    # Leave out the testbench's own count, so that it is printed once as a figure
    for line in run.stdout.splitlines():
        if not UNKNOWN.match(line):
            print(f"  reset test: {line}", flush=True)
    if run.returncode != 0:
        print(f"the reset testbench ended with code {run.returncode}", flush=True)
        return None
    try:
        return parse_unknown(run.stdout)
    except ValueError as error:
        print(f"the reset testbench's output is not read: {error}", flush=True)
        return None


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", default=str(ROOT / "rtl"), help="folder of the logic's sources")
    parser.add_argument("--reset-bench", default=str(RESET_BENCH), help="the reset testbench")
    arguments = parser.parse_args()
    rtl_dir = Path(arguments.rtl).resolve()
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic_bench")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    started = time.time()

    # Keep cocotb's own log to warnings, so that each case's line stands out
    os.environ.setdefault("COCOTB_LOG_LEVEL", "WARNING")
    os.environ.setdefault("GPI_LOG_LEVEL", "WARNING")

    failed, missing = run_cases(rtl_dir, work)
    unknown = run_reset(rtl_dir, work, Path(arguments.reset_bench).resolve())

    print(f"run_time_s = {time.time() - started:.1f}")
    print(f"failed = {failed}")
    if unknown is not None:
        print(f"unknown_outputs = {unknown}")
    if missing or unknown is None:
        sys.exit(1)


if __name__ == "__main__":
    main()
