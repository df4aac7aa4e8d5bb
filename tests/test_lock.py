"""Lock check on synthetic records."""

import numpy as np
import pytest

from aegquadclock.lock import Record, check, main, read_vcd, runs

PERIOD = 8e-9
CYCLES = 200


def synthetic(phases=None, decisions=None, fb_scale=1.0):
    """A record with fb edges at ref plus `phases` and the given decisions."""
    ref = np.arange(1, CYCLES + 1) * PERIOD
    if phases is None:
        phases = np.zeros(CYCLES)
    fb = ref[0] + (ref - ref[0]) * fb_scale + phases
    if decisions is None:
        decisions = np.tile([1, 1, 0, 0, 0, 1], CYCLES)[:CYCLES]
    early_times = np.concatenate(([0.0], ref + 150e-12))
    early_levels = np.concatenate(([0], decisions))
    return Record(ref_edges=ref, fb_edges=fb, early_times=early_times,
                  early_levels=early_levels, end=ref[-1] + PERIOD)


def write_vcd(path, record, unit="fs", scale=1e-15, names=("ref_d", "fb", "early_d")):
    events = []
    for edge in record.ref_edges:
        events += [(edge, "!", 1), (edge + PERIOD / 2, "!", 0)]
    for edge in record.fb_edges:
        events += [(edge, '"', 1), (edge + PERIOD / 2, '"', 0)]
    for when, level in zip(record.early_times[1:], record.early_levels[1:]):
        events.append((when, "#", level))
    lines = ["$date today $end", "$version test $end", f"$timescale 1 {unit} $end"]
    lines += [f"$var wire 1 {code} {name} $end" for code, name in zip('!"#', names)]
    lines += ["$enddefinitions $end", "$dumpvars", "0!", '0"', "0#", "$end"]
    stamp = None
    for when, code, level in sorted(events):
        tick = int(round(when / scale))
        if tick != stamp:
            lines.append(f"#{tick}")
            stamp = tick
        lines.append(f"{level}{code}")
    path.write_text("\n".join(lines) + "\n")
    return path


APERTURE = 45e-12
LIMIT_CYCLE = np.tile([0.9e-12, 0.3e-12, -0.3e-12, -0.9e-12, -0.3e-12, 0.3e-12], CYCLES)[:CYCLES]


def test_locked_record():
    result = check(synthetic(phases=APERTURE + LIMIT_CYCLE), aperture=APERTURE)
    print(result.report())
    assert result.locked
    assert abs(result.period_error_ppm) < 0.5
    assert result.longest_run == 3
    assert result.max_phase_error == pytest.approx(0.9e-12, rel=1e-6)


def test_aperture_is_taken_off():
    record = synthetic(phases=APERTURE + LIMIT_CYCLE)
    assert not check(record).locked
    assert check(record, aperture=APERTURE).phase_errors[-1] == pytest.approx(LIMIT_CYCLE[-1], abs=1e-18)


@pytest.mark.parametrize("error, locked", [(3.1e-12, False), (-3.1e-12, False), (2.9e-12, True)])
def test_phase_window_of_3_ps(error, locked):
    phases = APERTURE + LIMIT_CYCLE
    phases[-10] = APERTURE + error
    result = check(synthetic(phases=phases), aperture=APERTURE)
    print(result.report())
    assert result.max_phase_error == pytest.approx(abs(error), rel=1e-6)
    assert result.locked == locked


@pytest.mark.parametrize("offset_ppm, locked", [(2.5, False), (-2.5, False), (1.5, True)])
def test_period_within_2_ppm(offset_ppm, locked):
    # Centre the drift on the aperture so the phase stays inside 3 ps
    drift = (np.arange(CYCLES) - (CYCLES - 32)) * offset_ppm * 1e-6 * PERIOD
    result = check(synthetic(phases=APERTURE + drift + LIMIT_CYCLE / 3), aperture=APERTURE)
    print(result.report())
    assert result.max_phase_error < 3e-12
    assert result.period_error_ppm == pytest.approx(offset_ppm, abs=0.1)
    assert result.locked == locked


def test_limit_cycle_is_not_a_period_error():
    # A limit cycle that ends at its peak must not read as a frequency error
    phases = APERTURE + np.where(np.arange(CYCLES) % 2, 1.4e-12, -1.4e-12)
    result = check(synthetic(phases=phases), aperture=APERTURE)
    assert abs(result.period_error_ppm) < 0.2 and result.locked


@pytest.mark.parametrize("offset_ppm", [500, 10000])
def test_slipping_record(offset_ppm):
    result = check(synthetic(fb_scale=1 + offset_ppm * 1e-6))
    print(result.report())
    assert not result.locked
    assert result.period_error_ppm == pytest.approx(offset_ppm, rel=0.01)


def test_fast_record_has_negative_error():
    result = check(synthetic(fb_scale=1 - 50e-6))
    assert result.period_error_ppm == pytest.approx(-50, abs=1)
    assert result.max_phase_error > 3e-12 and not result.locked


@pytest.mark.parametrize("length, locked", [(16, True), (17, False)])
def test_run_of_equal_decisions(length, locked):
    decisions = np.tile([1, 0], CYCLES // 2)
    decisions[-40:-40 + length] = 1
    decisions[-40 + length] = 0
    result = check(synthetic(phases=APERTURE + LIMIT_CYCLE, decisions=decisions), aperture=APERTURE)
    print(result.report())
    assert result.longest_run == length
    assert result.locked == locked


@pytest.mark.parametrize("order", [(17, 5), (5, 17)])
def test_longest_run_in_either_order(order):
    decisions = np.concatenate([np.ones(order[0]), np.zeros(order[1])] * 2)
    assert runs(decisions).max() == 17


@pytest.mark.parametrize("first, second", [(3.5e-12, -2.5e-12), (-3.5e-12, 2.5e-12), (-2.5e-12, 3.5e-12)])
def test_worst_phase_either_order(first, second):
    phases = np.zeros(CYCLES)
    phases[-30], phases[-20] = first, second
    assert check(synthetic(phases=phases)).max_phase_error == pytest.approx(3.5e-12, rel=1e-6)


def test_phase_sign_is_fb_minus_ref():
    result = check(synthetic(phases=np.full(CYCLES, 5e-12)))
    assert result.phase_errors[-1] == pytest.approx(5e-12, rel=1e-6)


def test_settling_counts_cycles_outside_one_ps():
    phases = np.zeros(CYCLES)
    phases[:37] = np.linspace(20e-12, 1.5e-12, 37)
    assert check(synthetic(phases=phases)).settling_cycles == 37


def test_vcd_round_trip(tmp_path, capsys):
    record = synthetic(phases=np.full(CYCLES, 2e-12))
    for unit, scale in [("fs", 1e-15), ("ps", 1e-12)]:
        path = write_vcd(tmp_path / f"loop_{unit}.vcd", record, unit, scale)
        read = read_vcd(path)
        assert len(read.ref_edges) == CYCLES and len(read.fb_edges) == CYCLES
        assert np.allclose(read.fb_edges - read.ref_edges, 2e-12, atol=scale)
        result = check(read)
        assert result.locked and result.longest_run == 3
    assert main([str(path)]) == 0
    output = capsys.readouterr().out
    assert "locked = 1" in output and "max_phase_error_ps = 2.000" in output


def test_missing_file_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_vcd(tmp_path / "absent.vcd")


def test_missing_signal_raises(tmp_path):
    path = write_vcd(tmp_path / "renamed.vcd", synthetic(), names=("ref_d", "fbx", "early_d"))
    with pytest.raises(ValueError, match="not in the dump"):
        read_vcd(path)


def test_garbled_line_raises(tmp_path):
    path = write_vcd(tmp_path / "garbled.vcd", synthetic())
    text = path.read_text().splitlines()
    text[len(text) // 2] = "7?"
    path.write_text("\n".join(text))
    with pytest.raises(ValueError, match="garbled"):
        read_vcd(path)


def test_undefined_decision_raises(tmp_path):
    path = write_vcd(tmp_path / "unknown.vcd", synthetic())
    text = path.read_text().replace("1#", "x#", 1)
    path.write_text(text)
    with pytest.raises(ValueError, match="undefined"):
        read_vcd(path)


def test_empty_and_truncated_inputs_raise(tmp_path):
    empty = tmp_path / "empty.vcd"
    empty.write_text("")
    with pytest.raises(ValueError):
        read_vcd(empty)
    short = synthetic()
    short.ref_edges, short.fb_edges = short.ref_edges[:40], short.fb_edges[:40]
    with pytest.raises(ValueError, match="too short"):
        check(short)


@pytest.mark.parametrize("field", ["ref_edges", "fb_edges", "early_times"])
def test_garbled_record_raises(field):
    record = synthetic(phases=APERTURE + LIMIT_CYCLE)
    values = getattr(record, field).copy()
    values[len(values) // 2] = np.nan
    setattr(record, field, values)
    with pytest.raises(ValueError):
        check(record, aperture=APERTURE)


def test_unknown_decision_level_raises():
    record = synthetic(phases=APERTURE + LIMIT_CYCLE)
    record.early_levels = record.early_levels.copy()
    record.early_levels[-20] = 2
    with pytest.raises(ValueError, match="0 or 1"):
        check(record, aperture=APERTURE)
