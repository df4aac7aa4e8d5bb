"""Filter steps of the tracking gear, the acquisition gear and the pull-in stages."""

import pytest

from logic_sim import compile_bench, fields, run_bench

PULLIN_SHIFTS = [(8, 10), (7, 8), (6, 6), (5, 4), (4, 3), (3, 3)]
LIMIT = (1 << 24) - 1


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    return compile_bench(tmp_path_factory.mktemp("gains"), "logic_gain_tb")


def expected(kp, ki, factors, gear, stage):
    if gear == 1:
        return (kp * (factors & 255)) >> 3, (ki * (factors >> 8)) >> 3
    if gear == 2:
        shift_p, shift_i = PULLIN_SHIFTS[stage]
        return min(kp << shift_p, LIMIT), min(ki << shift_i, LIMIT)
    return kp, ki


@pytest.mark.parametrize("kp, ki, factors", [(23042, 194, 0x2816), (19668, 165, 0x2816),
                                             (65535, 65535, 0xFFFF), (1, 1, 0x0808)])
def test_steps_of_each_gear(bench, kp, ki, factors):
    rows = fields(run_bench(bench, f"+kp={kp}", f"+ki={ki}", f"+gear_factors={factors}"), "step")
    assert len(rows) == 18
    for gear, stage, kp_step, ki_step in rows:
        assert (kp_step, ki_step) == expected(kp, ki, factors, gear, stage), (gear, stage)
    print(f"kp {kp} ki {ki} gear {factors:#06x}: acquisition {rows[6][2:]}, pull-in 0 {rows[12][2:]}")
