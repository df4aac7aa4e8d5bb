"""Icarus helpers shared by the logic tests."""

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = sorted(path for path in (ROOT / "rtl").glob("*.sv") if path.name != "loop_cosim.sv")
CASES = ROOT / "tests/cases"


def compile_bench(work, top, extra=()):
    """Compile one testbench in tests/cases with the logic, failing if Icarus is missing."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed for the logic tests")
    image = Path(work) / f"{top}.vvp"
    print(f"compiling {top}")
    subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(image), str(CASES / f"{top}.sv"),
                    *[str(path) for path in extra], *[str(path) for path in RTL]],
                   check=True, capture_output=True, text=True)
    return image


def run_bench(image, *arguments, timeout=300):
    """Run a compiled bench and return its output lines."""
    run = subprocess.run(["vvp", "-n", str(image), *arguments], capture_output=True, text=True,
                         timeout=timeout)
    assert run.returncode == 0, run.stdout + run.stderr
    assert "$finish" in run.stdout + run.stderr, "the bench ended without $finish"
    return run.stdout.splitlines()


def fields(lines, key):
    """Integer fields of every line that starts with key, rejecting garbled values."""
    rows = []
    for line in lines:
        parts = line.split()
        if parts and parts[0] == key:
            assert all(part.lstrip("-").isdigit() for part in parts[1:]), f"garbled line {line!r}"
            rows.append([int(part) for part in parts[1:]])
    return rows
