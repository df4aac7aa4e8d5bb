"""Lock detector's balance, run and count limits, each from both sides."""

import pytest

from logic_sim import compile_bench, fields, run_bench

WINDOW = 256


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    work = tmp_path_factory.mktemp("lock")
    return work, compile_bench(work, "logic_lock_tb")


def pattern(early, longest):
    """One window with a given early count, one run of longest and short runs elsewhere."""
    assert longest <= early and longest <= WINDOW - early
    decisions = [1] * longest + [0] * longest
    ones, total = early - longest, WINDOW - 2 * longest
    placed = 0
    for index in range(total):
        one = placed < ones * (index + 1) / total
        placed += one
        decisions.append(int(one))
    runs, run = [1], 1
    for previous, current in zip(decisions, decisions[1:]):
        run = run + 1 if current == previous else 1
        runs.append(run)
    assert sum(decisions) == early and len(decisions) == WINDOW and max(runs) == longest
    return decisions


def simulate(bench, rows, name):
    work, image = bench
    stimulus = work / f"{name}.stim"
    stimulus.write_text("".join(" ".join(str(value) for value in row) + "\n" for row in rows))
    lines = run_bench(image, f"+stimulus={stimulus}")
    flags = {key: [row[0] for row in fields(lines, key)]
             for key in ("lock_met", "run_loss", "count_loss", "fine_end_loss")}
    print(f"{name}: {len(rows)} cycles, flags {flags}")
    return flags


def lock_rows(decisions, count=4096, acquisition=0):
    """A count at the start, then the window of decisions after a short run-in."""
    rows = [(1, acquisition, (cycle + 1) % 2, int(cycle == 3), count, 0) for cycle in range(WINDOW)]
    rows += [(1, acquisition, decision, 0, 0, 0) for decision in decisions]
    return rows + [(1, acquisition, 0, 0, 0, 0)] * 4


@pytest.mark.parametrize("early, longest, locks", [
    (128, 16, True), (128, 17, False), (103, 8, True), (102, 8, False),
    (153, 8, True), (154, 8, False)])
def test_balance_and_run_limits(bench, early, longest, locks):
    flags = simulate(bench, lock_rows(pattern(early, longest)), f"window_{early}_{longest}")
    second_window = [cycle for cycle in flags["lock_met"] if cycle > WINDOW + 8]
    assert bool(second_window) == locks
    assert not flags["run_loss"] and not flags["count_loss"]


@pytest.mark.parametrize("count, locks", [(4098, True), (4099, False), (4094, True), (4093, False)])
def test_count_tolerance(bench, count, locks):
    flags = simulate(bench, lock_rows(pattern(128, 4), count=count), f"count_{count}")
    assert bool([cycle for cycle in flags["lock_met"] if cycle > WINDOW + 8]) == locks


def test_no_lock_without_a_fresh_count(bench):
    rows = [(1, 0, cycle % 2, 0, 0, 0) for cycle in range(3 * WINDOW)]
    assert not simulate(bench, rows, "stale")["lock_met"]


@pytest.mark.parametrize("acquisition, limit", [(0, 512), (1, 64)])
@pytest.mark.parametrize("extra, lost", [(0, False), (1, True)])
def test_run_loss(bench, acquisition, limit, extra, lost):
    rows = [(1, acquisition, (cycle + 1) % 2, 0, 0, 0) for cycle in range(8)]
    rows += [(1, acquisition, 1, 0, 0, 0)] * (limit + extra)
    rows += [(1, acquisition, 0, 0, 0, 0)] * 4
    flags = simulate(bench, rows, f"run_{acquisition}_{limit + extra}")
    assert bool(flags["run_loss"]) == lost
    if lost:
        assert flags["run_loss"] == [8 + limit]


@pytest.mark.parametrize("count, lost", [(4101, False), (4102, True), (4091, False), (4090, True)])
def test_count_loss(bench, count, lost):
    rows = [(1, 0, cycle % 2, int(cycle == 5), count, 0) for cycle in range(10)]
    assert bool(simulate(bench, rows, f"loss_{count}")["count_loss"]) == lost


@pytest.mark.parametrize("cycles, lost", [(63, False), (64, True)])
def test_fine_end_loss(bench, cycles, lost):
    rows = [(1, 0, cycle % 2, 0, 0, int(4 <= cycle < 4 + cycles)) for cycle in range(80)]
    assert bool(simulate(bench, rows, f"fine_end_{cycles}")["fine_end_loss"]) == lost


def test_disabled_detector_raises_nothing(bench):
    rows = [(0, 0, 1, int(cycle == 3), 3000, 1) for cycle in range(700)]
    flags = simulate(bench, rows, "disabled")
    assert not any(flags.values())
