"""Sequential divider against Python's integer division."""

import random

import pytest

from logic_sim import compile_bench, fields, run_bench


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    work = tmp_path_factory.mktemp("divider")
    return work, compile_bench(work, "logic_divider_tb")


def divide(bench, pairs, name):
    work, image = bench
    stimulus = work / f"{name}.stim"
    stimulus.write_text("".join(f"{dividend} {divisor}\n" for dividend, divisor in pairs))
    rows = fields(run_bench(image, f"+stimulus={stimulus}"), "quotient")
    assert len(rows) == len(pairs), f"{name}: {len(rows)} results for {len(pairs)} rows"
    print(f"{name}: {len(rows)} divisions, latency {sorted({row[3] for row in rows})} cycles")
    return rows


def test_edges_of_the_range(bench):
    pairs = [(0, 1), (1, 1), (7, 2), (2**24 - 1, 1), (2**24 - 1, 4095), (4094, 4095),
             (4095, 4095), (1140736, 58), (38373 + 116, 232), (65536 * 3, 3)]
    for dividend, divisor, quotient, _ in divide(bench, pairs, "edges"):
        assert quotient == dividend // divisor, f"{dividend} / {divisor} gave {quotient}"


def test_random_operands(bench):
    generator = random.Random(17)
    pairs = [(generator.randrange(2**24), generator.randrange(1, 4096)) for _ in range(300)]
    pairs += [(generator.randrange(2**22), generator.randrange(20, 200)) for _ in range(300)]
    rows = divide(bench, pairs, "random")
    wrong = [(a, b, q) for a, b, q, _ in rows if q != a // b]
    assert not wrong, f"{len(wrong)} wrong quotients, first {wrong[0]}"
    assert {row[3] for row in rows} == {25}


def test_garbled_stimulus_fails(bench):
    work, image = bench
    stimulus = work / "garbled.stim"
    stimulus.write_text("100 7\n100 seven\n")
    with pytest.raises(AssertionError):
        run_bench(image, f"+stimulus={stimulus}")
