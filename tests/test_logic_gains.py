"""Filter steps of the pull-in stages, the acquisition gear and tracking in a cold start."""

import pytest

from logic_sim import compile_bench, fields, run_bench

PULLIN_SHIFTS = [(8, 10), (7, 8), (6, 6), (5, 4), (4, 3), (3, 3)]
GEAR_KP, GEAR_KI = 22, 40
PULL_IN, ACQUIRE = 2, 1


@pytest.fixture(scope="module")
def cold_start(tmp_path_factory):
    image = compile_bench(tmp_path_factory.mktemp("gains"), "logic_plant_tb")
    lines = run_bench(image, "+cycles=4600")
    registers = {address: value for address, value in fields(lines, "reg")}
    return fields(lines, "steps"), fields(lines, "state"), registers


def test_each_stage_and_gear_uses_its_steps(cold_start):
    steps, _, registers = cold_start
    kp, ki = registers[5], registers[6]
    seen = set()
    for cycle, gear, stage, kp_step, ki_step in steps:
        if gear == PULL_IN:
            shift_p, shift_i = PULLIN_SHIFTS[stage]
            assert (kp_step, ki_step) == (kp << shift_p, ki << shift_i), (cycle, stage)
            seen.add(("pull-in", stage))
        elif gear == ACQUIRE:
            assert (kp_step, ki_step) == ((kp * GEAR_KP) >> 3, (ki * GEAR_KI) >> 3), cycle
            seen.add(("acquisition", 0))
    print(f"kp {kp} ki {ki}, gears seen {sorted(seen)}")
    assert seen == {("pull-in", stage) for stage in range(6)} | {("acquisition", 0)}
    assert steps[-1][3:] == [kp, ki]


def test_a_new_stage_acts_at_the_next_edge(cold_start):
    steps, _, _ = cold_start
    changes = [row for row in steps if row[1] == PULL_IN]
    stages = [row[2] for row in changes]
    print(f"stage changes at cycles {[row[0] for row in changes]}")
    assert stages == sorted(stages) and stages == list(range(6))


def test_gear_follows_the_state(cold_start):
    steps, states, _ = cold_start
    pull_in = next(cycle for cycle, state in states if state == 6)
    acquire = next(cycle for cycle, state in states if state == 7)
    tracking = next(cycle for cycle, state in states if state == 8)
    gears = {row[0]: row[1] for row in steps}
    assert gears.get(pull_in) == PULL_IN and gears.get(acquire) == ACQUIRE
    assert gears.get(tracking) == 0
