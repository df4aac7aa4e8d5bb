"""Counter of div8's sampled state against known frequencies."""

import pytest

from logic_sim import compile_bench, fields, run_bench


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    return compile_bench(tmp_path_factory.mktemp("counter"), "logic_counter_tb")


def counts(bench, **options):
    arguments = [f"+{name}={value}" for name, value in options.items()]
    rows = fields(run_bench(bench, *arguments), "count")
    assert len(rows) == options.get("gates", 20), "missing gate results"
    return [row[0] for row in rows]


@pytest.mark.parametrize("ratio", [0.913, 0.99, 1.0, 1.0007, 1.0625, 1.087])
@pytest.mark.parametrize("long", [0, 1])
def test_count_within_two(bench, ratio, long):
    cycles = 512 if long else 128
    expected = 8 * cycles * ratio
    for seed in (3, 11):
        result = counts(bench, ratio=ratio, long=long, seed=seed, gates=20)
        worst = max(abs(count - expected) for count in result)
        print(f"ratio {ratio} M {cycles} seed {seed}: expected {expected:.1f}, "
              f"counts {min(result)}..{max(result)}, worst error {worst:.2f}")
        assert worst <= 2.0


def test_skew_and_metastable_picks_move_samples(bench):
    clean = counts(bench, ratio=1.0313, skew=0.0, window=0.0, seed=5, gates=30)
    noisy = counts(bench, ratio=1.0313, skew=0.45, window=0.2, seed=5, gates=30)
    print(f"clean spread {min(clean)}..{max(clean)}, skewed spread {min(noisy)}..{max(noisy)}")
    assert max(abs(count - 1056.1) for count in noisy) <= 2.0
    assert noisy != clean


def test_fast_and_slow_are_told_apart(bench):
    fast = counts(bench, ratio=1.01, long=1, seed=7, gates=10)
    slow = counts(bench, ratio=0.99, long=1, seed=7, gates=10)
    print(f"fast {fast[:4]}, slow {slow[:4]}")
    assert min(fast) > 4096 + 30 and max(slow) < 4096 - 30


def test_stopped_oscillator_reads_the_target(bench):
    result = counts(bench, stopped=1, skew=0.0, window=0.0, gates=4)
    print(f"stopped counts {result}")
    assert result == [1024] * 4
