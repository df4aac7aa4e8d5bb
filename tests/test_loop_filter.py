"""Loop filter against a fixed-point reference in Icarus."""

import random
import re
import shutil
import subprocess
from dataclasses import dataclass, replace
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "tests/cases/loop_filter_tb.sv", ROOT / "rtl/loop_filter.sv"]
LOGIC = sorted((ROOT / "rtl").glob("*.sv"))

FRACTION = 16
ONE = 1 << FRACTION
FULL_SCALE = 2047 << FRACTION
PIPELINE_DEPTH = 2
DECLARED_DEPTH = re.compile(r"localparam\s+int\s+PIPELINE_DEPTH\s*=\s*(\d+)\s*;")


@dataclass(frozen=True)
class Row:
    reset: int = 1
    early: int = 0
    kp: int = 0
    ki: int = 0
    load: int = 0
    coarse: int = 0
    integral: int = 0

    def line(self):
        return (f"{self.reset} {self.early} {self.kp} {self.ki} "
                f"{self.load} {self.coarse} {self.integral}")


def clamp(value):
    return min(max(value, 0), FULL_SCALE)


class Reference:
    """Same arithmetic as the RTL, one call per rising edge."""

    def __init__(self):
        self.reset()

    def reset(self):
        self.early_q = 0
        self.coarse = 16
        self.integral = 1024 << FRACTION
        self.accumulator = 0
        self.fine = 1024
        self.fine_end = 0

    def clock(self, row):
        if row.load:
            word = clamp(row.integral)
            self.coarse = row.coarse
            self.integral = word
            self.accumulator = 0
            self.fine = word >> FRACTION
            self.fine_end = int(word in (0, FULL_SCALE))
        else:
            sign = 1 if self.early_q else -1
            self.integral = clamp(self.integral + sign * row.ki)
            word = clamp(self.integral + sign * row.kp)
            total = self.accumulator + (word & (ONE - 1))
            self.accumulator = total & (ONE - 1)
            self.fine = (word >> FRACTION) + (total >> FRACTION)
            self.fine_end = int(word in (0, FULL_SCALE))
        self.early_q = row.early

    def run(self, rows):
        states = []
        previous = None
        for row in rows:
            if previous is not None and previous.reset:
                self.clock(previous)
            if not row.reset:
                self.reset()
            states.append((self.coarse, self.fine, self.fine_end))
            previous = row
        return states


@pytest.fixture(scope="module")
def testbench(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed for the loop filter bench")
    work = tmp_path_factory.mktemp("loop_filter")
    image = work / "loop_filter_tb.vvp"
    print(f"compiling {image.name}")
    subprocess.run(["iverilog", "-g2012", "-s", "loop_filter_tb", "-o", str(image)]
                   + [str(source) for source in SOURCES], check=True)
    return work, image


def simulate(testbench, rows, name):
    work, image = testbench
    stimulus = work / f"{name}.stim"
    result = work / f"{name}.out"
    stimulus.write_text("".join(row.line() + "\n" for row in rows))
    run = subprocess.run(["vvp", "-n", str(image), f"+stimulus={stimulus}", f"+result={result}"],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    states = []
    for number, line in enumerate(result.read_text().splitlines()):
        fields = line.split()
        assert len(fields) == 3 and all(field.isdigit() for field in fields), \
            f"{name}: row {number} is undefined or garbled: {line!r}"
        states.append(tuple(int(field) for field in fields))
    assert len(states) == len(rows), f"{name}: {len(states)} results for {len(rows)} rows"
    print(f"{name}: {len(rows)} cycles")
    return states


def checked(testbench, rows, name):
    states = simulate(testbench, rows, name)
    expected = Reference().run(rows)
    mismatches = [n for n, (got, want) in enumerate(zip(states, expected)) if got != want]
    assert not mismatches, (f"{name}: first mismatch at row {mismatches[0]}: "
                            f"rtl {states[mismatches[0]]}, reference {expected[mismatches[0]]}")
    return states


def preset_rows(integral, coarse=13, **gains):
    """Reset for two cycles, load the preset, then hand over."""
    base = Row(**gains)
    return [replace(base, reset=0), replace(base, reset=0),
            replace(base, load=1, coarse=coarse, integral=integral)]


def test_reset_defines_every_output(testbench):
    rows = [Row(reset=0)] * 3 + [Row()] * 3
    states = checked(testbench, rows, "reset")
    assert states[0] == (16, 1024, 0)


def test_early_raises_fine(testbench):
    gains = dict(kp=ONE // 2, ki=ONE // 64)
    start = preset_rows(1000 * ONE, **gains)
    rows = start + [Row(early=1, **gains)] * 128 + [Row(early=0, **gains)] * 256
    states = checked(testbench, rows, "sign")
    peak = states[len(start) + 128 + PIPELINE_DEPTH - 1][1]
    print(f"fine after 128 early decisions: {peak}")
    assert 1000 + 128 / 64 - 1 <= peak <= 1000 + 128 / 64 + 1.5
    assert states[-1][1] < 1000


def test_pipeline_depth(testbench):
    gains = dict(kp=4 * ONE)
    start = preset_rows(1000 * ONE, **gains)
    rows = start + [Row(early=0, **gains)] * 10 + [Row(early=1, **gains)] * 10
    states = checked(testbench, rows, "depth")
    decision = len(start) + 10
    fines = [state[1] for state in states]
    assert fines[decision - 1:decision + PIPELINE_DEPTH] == [996] * (PIPELINE_DEPTH + 1)
    assert fines[decision + PIPELINE_DEPTH] == 1004
    changed = next(n for n in range(decision, len(fines)) if fines[n] != fines[n - 1])
    print(f"decision at edge {decision}, fine changed after edge {changed}")
    assert changed - decision == PIPELINE_DEPTH
    declared = DECLARED_DEPTH.search(SOURCES[1].read_text())
    assert declared and int(declared.group(1)) == PIPELINE_DEPTH


def test_modulator_average(testbench):
    fraction = 0x5A3C
    integral = (700 << FRACTION) + fraction
    start = preset_rows(integral)
    rows = start + [Row()] * ((1 << FRACTION) + 1)
    states = checked(testbench, rows, "dsm")
    fines = [state[1] for state in states[len(start) + 1:]]
    total = sum(fines)
    print(f"sum over 2^16 cycles {total}, word {integral}")
    assert set(fines) == {700, 701}
    assert abs(total - integral) <= 1


def test_saturation_top_and_bottom(testbench):
    gains = dict(kp=ONE, ki=ONE)
    top = preset_rows(2040 * ONE, **gains) + [Row(early=1, **gains)] * 20 + [Row(early=0, **gains)] * 6
    states = checked(testbench, top, "top")
    assert states[23] == (13, 2047, 1)
    assert max(state[1] for state in states) == 2047
    assert states[-1][1] < 2047 and states[-1][2] == 0

    bottom = preset_rows(5 * ONE, **gains) + [Row(early=0, **gains)] * 20 + [Row(early=1, **gains)] * 6
    states = checked(testbench, bottom, "bottom")
    assert states[23] == (13, 0, 1)
    assert states[-1][1] > 0 and states[-1][2] == 0


def test_preset_load(testbench):
    integral = (1106 << FRACTION) + 3351
    rows = preset_rows(integral, coarse=9) + [Row()] * 4
    states = checked(testbench, rows, "preset")
    assert states[3] == (9, 1106, 0)
    assert states[0][0] == 16 and states[-1][0] == 9

    clipped = preset_rows((1 << 27) - 1, coarse=31) + [Row()] * 2
    states = checked(testbench, clipped, "preset_clip")
    assert states[3] == (31, 2047, 1)


def test_random_against_reference(testbench):
    generator = random.Random(20)
    rows = preset_rows(1106 * ONE, kp=22211, ki=185)
    kp, ki = 22211, 185
    for cycle in range(6000):
        if generator.random() < 0.01:
            kp = generator.randrange(1 << 24)
            ki = generator.randrange(1 << 20)
        load = int(generator.random() < 0.003)
        reset = int(generator.random() > 0.002)
        rows.append(Row(reset=reset, early=generator.randrange(2), kp=kp, ki=ki,
                        load=load, coarse=generator.randrange(32),
                        integral=generator.randrange(1 << 27)))
    states = checked(testbench, rows, "random")
    assert len({state[1] for state in states}) > 100


def wrapper_codes(tmp_path, *arguments):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed for the wrapper bench")
    image = tmp_path / "loop_cosim_tb.vvp"
    if not image.exists():
        subprocess.run(["iverilog", "-g2012", "-s", "loop_cosim_tb", "-o", str(image),
                        str(ROOT / "tests/cases/loop_cosim_tb.sv")] + [str(path) for path in LOGIC],
                       check=True)
    run = subprocess.run(["vvp", "-n", str(image), *arguments], capture_output=True, text=True,
                         check=True)
    return [tuple(int(field) for field in line.split()[1:])
            for line in run.stdout.splitlines() if line.startswith("codes")]


def expected_wrapper_fines(integral, kp, ki, edges):
    """Fine codes after each edge from the load, with early held at 1."""
    accumulator = 0
    fines = []
    for _ in range(edges):
        integral = clamp(integral + ki)
        word = clamp(integral + kp)
        total = accumulator + (word & (ONE - 1))
        accumulator = total & (ONE - 1)
        fines.append((word >> FRACTION) + (total >> FRACTION))
    return fines


@pytest.mark.parametrize("hold", [1, 4])
def test_cosim_wrapper(tmp_path, hold):
    integral = (1500 << FRACTION) + 0x8000
    kp, ki = ONE // 2, ONE // 4
    codes = wrapper_codes(tmp_path, "+coarse=9", f"+integral={integral}", f"+kp={kp}",
                          f"+ki={ki}", f"+hold={hold}")
    print(f"wrapper codes with hold {hold}: {codes}")
    assert len(codes) == 13
    assert codes[:hold + 2] == [(9, 1500)] * (hold + 2)
    assert all(coarse == 9 for coarse, _ in codes)
    tail = [fine for _, fine in codes[hold + 2:]]
    assert tail == expected_wrapper_fines(integral, kp, ki, len(tail))
    assert tail[:4] == [1501, 1501, 1502, 1502]


def test_cosim_wrapper_late_decision(tmp_path):
    integral = 1200 << FRACTION
    codes = wrapper_codes(tmp_path, "+coarse=20", f"+integral={integral}", "+kp=65535",
                          "+ki=0", "+hold=2", "+late=4")
    print(f"wrapper codes with early from edge 4: {codes}")
    fines = [fine for _, fine in codes]
    assert fines[:4] == [1200] * 4
    assert fines[4:7] == [1199, 1199, 1201]


def test_tracking_filter_matches_model(testbench):
    from aegquadclock import model

    settings = model.LoopSettings(kp=23042, ki=194)
    generator = random.Random(31)
    decisions = [int(generator.random() < 0.55) for _ in range(3000)]
    integral = (1106 << FRACTION) + 12345
    gains = dict(kp=settings.kp, ki=settings.ki)
    rows = preset_rows(integral, **gains) + [Row(early=decision, **gains) for decision in decisions]
    states = checked(testbench, rows, "model")
    fine_model, _ = model.run_filter(decisions, settings, integral, previous_decision=0)
    fine_rtl = [state[1] for state in states[3:]]
    mismatches = [n for n, (rtl, reference) in enumerate(zip(fine_rtl, fine_model)) if rtl != reference]
    print(f"model comparison over {len(fine_model)} edges, first mismatch {mismatches[:1]}")
    assert len(fine_rtl) == len(fine_model) and not mismatches


def test_cosim_wrapper_under_d_cosim(tmp_path):
    """The wrapper's set-up pulses run before the first reference edge inside ngspice too."""
    for tool in ("iverilog", "ngspice"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is needed for the d_cosim check")
    subprocess.run(["iverilog", "-g2012", "-s", "loop_cosim", "-o", str(tmp_path / "loop_cosim.vvp")]
                   + [str(path) for path in LOGIC], check=True)
    deck = tmp_path / "loop_cosim_d_cosim.cir"
    deck.write_text((ROOT / "tests/cases/loop_cosim_d_cosim.cir").read_text())
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
                         timeout=300)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    measured = {}
    for line in run.stdout.splitlines():
        match = re.match(r"^([fc])(\d+)n\s*=\s*(\S+)", line)
        if match:
            measured[(match.group(1), int(match.group(2)))] = float(match.group(3))
    times = [1, 13, 21, 29, 37, 45, 53, 61, 69, 77, 85, 93, 101]
    missing = [(kind, time) for kind in "fc" for time in times if (kind, time) not in measured]
    assert not missing, f"measures failed: {missing}"
    fines = [int(round(measured[("f", time)])) for time in times]
    print(f"d_cosim fine codes {fines}")
    assert all(measured[("c", time)] == 9 for time in times)
    integral = (1500 << FRACTION) + 0x8000
    assert fines[:6] == [1500] * 6
    assert fines[6:] == expected_wrapper_fines(integral, ONE // 2, ONE // 4, len(fines) - 6)
