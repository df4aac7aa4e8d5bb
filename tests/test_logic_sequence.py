"""Sequencer of pll_logic around a behavioural plant in Icarus."""

import math

import pytest

from logic_sim import compile_bench, fields, run_bench

F_HIGH = 4.35e9
C_COARSE = 23e-15
C_FINE = 55e-18
C_FIXED = 1.97e-12
TARGET_HZ = 4.0e9
REFERENCE_HZ = 125e6
KP_KF, KI_KF = 42778, 46048

IDLE, OSC_START, BAND_SEARCH, BAND_SELECT, CALIBRATE = 0, 1, 2, 3, 4
PULL_IN, ACQUIRE, LOCK_DETECT, TRACK, FAIL = 6, 7, 8, 9, 10
LOCK_LIMIT_CYCLES = int(60e-6 * REFERENCE_HZ)


def tank(scale, coarse, fine):
    return scale * F_HIGH / math.sqrt(1 + (coarse * C_COARSE + fine * C_FINE) / C_FIXED)


def count(scale, coarse, fine, cycles):
    return 8 * cycles * tank(scale, coarse, fine) / TARGET_HZ


def expected_search(scale):
    """Trial order, the band kept and the smallest distance of any count from its threshold."""
    found, trials, margins, failed = 0, [], [], None
    for bit in range(4, -1, -1):
        trial = found | (1 << bit)
        trials.append(trial)
        value = count(scale, trial, 1024, 128)
        margins.append(abs(value - 1024))
        if value >= 1024:
            found = trial
        else:
            failed = value
    band = found
    if failed is not None:
        total = count(scale, found, 1024, 512) + 4 * failed
        margins.append(abs(total - 8192) / 4)
        band = found if total <= 8192 else found + 1
    return trials, band, min(margins)


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    return compile_bench(tmp_path_factory.mktemp("sequence"), "logic_plant_tb")


class Run:
    def __init__(self, lines):
        self.states = fields(lines, "state")
        self.coarse = fields(lines, "coarse")
        self.registers = {address: value for address, value in fields(lines, "reg")}
        locks = fields(lines, "locked")
        self.lock_cycle = locks[0][0] if locks else None
        assert len(self.registers) == 16, "register dump is incomplete"
        assert fields(lines, "done"), "the bench did not finish its cycles"

    def entered(self, state):
        return [cycle for cycle, value in self.states if value == state]

    def status(self):
        word = self.registers[1]
        return dict(locked=word & 1, cal_fail=(word >> 1) & 1, osc_fail=(word >> 3) & 1,
                    state=(word >> 4) & 15)


def simulate(bench, **options):
    arguments = [f"+{name}={value}" for name, value in options.items()]
    run = Run(run_bench(bench, *arguments))
    print(f"{options}: states {run.states}, lock at {run.lock_cycle}")
    return run


@pytest.mark.parametrize("scale", [0.952, 0.955, 1.017, 1.025, 1.088])
def test_band_search_compare_order(bench, scale):
    trials, band, margin = expected_search(scale)
    assert margin > 1.5, f"scale {scale} puts a count within {margin:.1f} of its threshold"
    run = simulate(bench, scale=scale, skew_ps=0, cycles=2400)
    start, select = run.entered(BAND_SEARCH)[0], run.entered(BAND_SELECT)[0]
    seen = [code for cycle, code in run.coarse if start <= cycle <= select]
    calibrated = [code for cycle, code in run.coarse if cycle > select]
    print(f"scale {scale}: trials {seen}, expected {trials}; band {calibrated}, expected {band}")
    assert seen == trials
    kept = calibrated[-1] if calibrated else seen[-1]
    assert kept == band == run.registers[2]


@pytest.mark.parametrize("scale, phase", [(1.0, 0.0), (1.0, 13.0), (0.97, 27.0), (1.04, 6.0)])
def test_cold_start_locks_with_calibrated_gains(bench, scale, phase):
    run = simulate(bench, scale=scale, phase_start=phase, cycles=LOCK_LIMIT_CYCLES)
    assert run.lock_cycle is not None and run.status()["locked"] == 1
    print(f"scale {scale} phase {phase}: locked after {run.lock_cycle / REFERENCE_HZ * 1e6:.1f} us")
    assert run.status()["state"] == TRACK and run.registers[14] == 0
    assert abs(run.registers[13] - run.lock_cycle) <= 8

    band = run.registers[2]
    kf = count(scale, band, 512, 512) - count(scale, band, 1536, 512)
    measured = run.registers[8]
    print(f"kf {measured}, plant {kf:.1f}; kp {run.registers[5]}, ki {run.registers[6]}")
    assert abs(measured - kf) <= 4
    assert run.registers[5] == (KP_KF * 32 + measured // 2) // measured
    assert run.registers[6] == (KI_KF + 2 * measured) // (4 * measured)
    assert abs(run.registers[7] - 4096) <= 2


def test_oscillator_never_starts(bench):
    run = simulate(bench, never_start=1, cycles=3000)
    status = run.status()
    assert status["osc_fail"] == 1 and status["cal_fail"] == 1 and status["locked"] == 0
    assert status["state"] == FAIL
    assert (run.registers[2], run.registers[3]) == (16, 1024)
    assert run.entered(BAND_SEARCH) == []


def test_oscillator_top_on_target_still_starts(bench):
    scale = TARGET_HZ / tank(1.0, 0, 0)
    run = simulate(bench, scale=scale, cycles=1500)
    assert abs(count(scale, 0, 0, 128) - 1024) < 0.5
    assert run.status()["osc_fail"] == 0 and run.entered(BAND_SEARCH)


def test_oscillator_five_us_late(bench):
    run = simulate(bench, start_us=5.0, cycles=LOCK_LIMIT_CYCLES + 700)
    assert run.entered(BAND_SEARCH)[0] > 5.0e-6 * REFERENCE_HZ
    assert run.status()["osc_fail"] == 0 and run.lock_cycle is not None


@pytest.mark.parametrize("scale", [0.85, 1.12])
def test_target_out_of_reach_fails_at_mid_scale(bench, scale):
    run = simulate(bench, scale=scale, cycles=3500)
    status = run.status()
    assert status["cal_fail"] == 1 and status["osc_fail"] == 0 and status["state"] == FAIL
    assert (run.registers[2], run.registers[3]) == (16, 1024) and run.lock_cycle is None


def test_band_forced_off_returns_to_band_search(bench):
    run = simulate(bench, coarse_offset=6, offset_us=40.0, cycles=14000)
    first = run.lock_cycle
    assert first is not None and first < 40e-6 * REFERENCE_HZ
    searches = run.entered(BAND_SEARCH)
    assert len(searches) == 2 and searches[1] > first
    assert run.registers[14] == 1 and run.status()["locked"] == 1
    assert run.registers[2] == 7


def test_reset_during_calibration(bench):
    run = simulate(bench, reset_us=15.0, cycles=7000)
    assert run.entered(IDLE)[-1] > run.entered(CALIBRATE)[0]
    assert len(run.entered(CALIBRATE)) == 2 and run.status()["locked"] == 1


def test_restart_during_band_search(bench):
    run = simulate(bench, write_us=4.0, write_addr=0, write_data=5, cycles=LOCK_LIMIT_CYCLES)
    starts = run.entered(OSC_START)
    assert len(starts) == 2 and 4.0e-6 * REFERENCE_HZ <= starts[1] <= 4.0e-6 * REFERENCE_HZ + 4
    assert run.registers[0] == 1 and run.lock_cycle is not None and run.lock_cycle > starts[1]


def test_cleared_run_holds_the_oscillator_off(bench):
    run = simulate(bench, write_us=10.0, write_addr=0, write_data=0, cycles=2000)
    assert run.states[-1][1] == IDLE and run.registers[0] == 0
    assert (run.registers[2], run.registers[3]) == (16, 1024) and run.status()["locked"] == 0


def test_written_gain_targets_set_the_calibrated_gains(bench):
    run = simulate(bench, write_us=2.0, write_addr=9, write_data=17824, cycles=3000)
    measured = run.registers[8]
    assert run.registers[9] == 17824
    assert run.registers[5] == (17824 * 32 + measured // 2) // measured
