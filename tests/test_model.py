"""Loop model tests"""

import os
import shutil
import subprocess
from concurrent.futures import ProcessPoolExecutor
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from aegquadclock import model

RTL = Path(os.environ.get("AEGQUADCLOCK_RTL", Path(__file__).resolve().parents[1] / "rtl")) / "loop_filter.sv"
ONE = model.ONE


@pytest.fixture(scope="module")
def band():
    coarse, integral = model.lock_codes(4.0e9)
    table = model.fine_table(coarse)
    return coarse, integral, table


# Oscillator tuning

def test_formula_and_lock_codes(band):
    coarse, integral, table = band
    assert model.dco_frequency(0, 0) == pytest.approx(4.35e9)
    assert coarse == 13
    assert integral / ONE == pytest.approx(1106.05, abs=0.01)
    assert np.interp(integral / ONE, np.arange(2048), table) == pytest.approx(4.0e9, rel=1e-7)
    kf = model.fine_gain(table, integral)
    print(f"lock at coarse {coarse}, fine {integral / ONE:.3f}, Kf {kf:.4e}")
    assert kf == pytest.approx(1.180e-5, rel=0.01)


# Open loop

def test_frequency_offset_ramps_phase(band):
    _, _, table = band
    code = 1100
    offset = 50e-6
    settings = model.LoopSettings(0, 0, reference_hz=table[code] / 32 / (1 + offset))
    record = model.simulate(settings, table, 200, code * ONE, phase_error=10e-12)
    slope = np.diff(record.phase_error)
    expected = -settings.reference_period * offset / (1 + offset)
    print(f"phase slope {slope.mean() * 1e12:.4f} ps a cycle, expected {expected * 1e12:.4f}")
    assert np.allclose(slope, expected, rtol=1e-6)
    assert np.all(record.fine == code)

    # A fast oscillator pulls fb ahead, so the detector turns early
    assert record.decision[0] == 0 and record.decision[-1] == 1


def test_detector_wraps_at_half_period(band):
    _, _, table = band
    code = 1100
    offset = 1e-3
    settings = model.LoopSettings(0, 0, reference_hz=table[code] / 32 / (1 + offset))
    record = model.simulate(settings, table, 4000, code * ONE, phase_error=1e-12)

    # The phase walks about 8 ps a cycle, so the decision flips every half period
    flips = np.flatnonzero(np.diff(record.decision)) + 1
    spacing = np.diff(flips)
    period = settings.reference_period * (1 + offset) / offset
    print(f"decision flips every {spacing.mean():.1f} cycles, half a slip is {period / 2 / settings.reference_period:.1f}")
    assert spacing.size >= 6
    assert np.allclose(spacing, period / 2 / settings.reference_period, atol=1.5)

    # Early while the wrapped fb edge lies in the half period before the flip point
    wrapped = record.phase_error - settings.reference_period * np.round(record.phase_error / settings.reference_period)
    assert np.array_equal(record.decision, (wrapped < 0).astype(int))


def _step_run(table, integral, step_hz, cycles=20000):
    kf = model.fine_gain(table, integral)
    kp, ki = model.gains(kf)
    shift = int(round(step_hz / 4.0e9 / kf * ONE))
    settings = model.LoopSettings(kp, ki, sigma=0.35e-12)
    record = model.simulate(settings, table, cycles, integral - shift)
    slips = np.count_nonzero(np.diff(np.round(record.phase_error / settings.reference_period)))
    error_ppm = (np.mean(table[record.fine[-2000:]]) / 4.0e9 - 1) * 1e6
    print(f"{step_hz / 1e6:.2f} MHz step in tracking: {slips} slips, "
          f"largest phase error {np.abs(record.phase_error).max() * 1e9:.2f} ns, {error_ppm:.1f} ppm at the end")
    return slips, error_ppm


def test_large_step_slips_cycles(band):
    _, integral, table = band
    slips, error_ppm = _step_run(table, integral, 1.0e6)
    assert slips >= 2
    assert error_ppm > 100


def test_small_step_does_not_slip(band):
    _, integral, table = band
    slips, error_ppm = _step_run(table, integral, 0.1e6)
    assert slips == 0
    assert abs(error_ppm) < 1


def test_early_run_lowers_frequency(band):
    _, integral, table = band
    settings = model.LoopSettings(kp=ONE, ki=ONE // 8)
    fine, integrals = model.run_filter(np.ones(64, dtype=int), settings, integral, previous_decision=1)
    assert np.array_equal(integrals, integral + settings.ki * np.arange(64))
    assert fine[-1] > fine[1]
    assert table[fine[-1]] < table[fine[1]]

    # Closed loop, fb early by 30 ps
    record = model.simulate(settings, table, 40, integral, phase_error=-30e-12)
    assert np.all(record.decision[:20] == 1)
    assert np.all(np.diff(record.phase_error[2:20]) > 0)


def test_pipeline_depth_is_two(band):
    _, _, table = band
    settings = model.LoopSettings(kp=ONE, ki=0)
    quiet = np.zeros(100, dtype=int)
    marked = quiet.copy()
    marked[50] = 1
    fine_quiet, _ = model.run_filter(quiet, settings, 1000 * ONE)
    fine_marked, _ = model.run_filter(marked, settings, 1000 * ONE)
    changed = np.flatnonzero(fine_quiet != fine_marked)
    assert model.PIPELINE_DEPTH == 2
    assert np.array_equal(changed, [50 + model.PIPELINE_DEPTH])
    assert fine_marked[52] - fine_quiet[52] == 2

    # The closed loop drives its bank through the same pipeline
    _, integral, _ = band
    settings = model.LoopSettings(kp=20000, ki=300, sigma=0.35e-12)
    record = model.simulate(settings, table, 2000, integral, phase_error=5e-12)
    fine, integrals = model.run_filter(record.decision, settings, integral, previous_decision=0)
    assert np.array_equal(fine, record.fine) and np.array_equal(integrals, record.integral)


def test_dsm_average_equals_fraction():
    fraction = 19661
    settings = model.LoopSettings(0, 0)
    decisions = np.random.default_rng(3).integers(0, 2, ONE + 1)
    fine, _ = model.run_filter(decisions, settings, 1000 * ONE + fraction)
    assert fine[0] == 1000
    assert set(np.unique(fine[1:])) == {1000, 1001}
    assert int(np.sum(fine[1:ONE + 1])) == 1000 * ONE + fraction


def test_saturation(band):
    settings = model.LoopSettings(kp=ONE, ki=ONE, acquisition=True)
    fine, integrals = model.run_filter(np.ones(300, dtype=int), settings, 2000 * ONE)
    assert integrals.max() == model.WORD_MAX and fine.max() == 2047
    fine, integrals = model.run_filter(np.zeros(300, dtype=int), settings, 40 * ONE)
    assert integrals.min() == 0 and fine.min() == 0


def test_seed_reproducible(band):
    _, integral, table = band
    kp, ki = model.gains(model.fine_gain(table, integral))
    runs = [model.simulate(model.LoopSettings(kp, ki, sigma=0.35e-12, seed=seed), table, 3000, integral, 20e-12)
            for seed in (7, 7, 8)]
    for first, second in zip(runs[0], runs[1]):
        assert np.array_equal(first, second)
    assert not np.array_equal(runs[0].decision, runs[2].decision)


def test_compiled_matches_python(band):
    if model.numba is None:
        pytest.fail("numba is not installed, so the compiled loop cannot be checked")
    _, integral, table = band
    kp, ki = model.gains(model.fine_gain(table, integral))
    for acquisition in (False, True):
        settings = model.LoopSettings(kp, ki, acquisition=acquisition, sigma=0.35e-12, offset=0.2e-12)
        modulation = 0.1e-12 * np.sin(np.arange(5000) / 40)
        compiled = model.simulate(settings, table, 5000, integral, 20e-12, reference_phase=modulation, compiled=True)
        python = model.simulate(settings, table, 5000, integral, 20e-12, reference_phase=modulation, compiled=False)
        for first, second in zip(compiled, python):
            assert np.array_equal(first, second)


def test_bad_input(band):
    _, integral, table = band
    settings = model.LoopSettings(1000, 10)
    cases = [
        lambda: model.simulate(settings, table, 0, integral),
        lambda: model.simulate(settings, table[:100], 10, integral),
        lambda: model.simulate(settings, np.where(np.arange(2048) == 5, np.nan, table), 10, integral),
        lambda: model.simulate(settings, table, 10, model.WORD_MAX + 1),
        lambda: model.simulate(settings, table, 10, integral, phase_error=5e-9),
        lambda: model.simulate(settings, table, 10, integral, reference_phase=np.zeros(9)),
        lambda: model.simulate(model.LoopSettings(-1, 0), table, 10, integral),
        lambda: model.simulate(model.LoopSettings(1 << 24, 0), table, 10, integral),
        lambda: model.simulate(model.LoopSettings(0, 0, sigma=np.nan), table, 10, integral),
        lambda: model.run_filter([0, 2, 1], settings, integral),
        lambda: model.run_filter([], settings, integral),
        lambda: model.lock_codes(5.0e9),
    ]
    for case in cases:
        with pytest.raises(ValueError):
            case()


# Filter against the logic

def test_filter_matches_rtl(tmp_path):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog is not installed, so the filter cannot be checked against the logic")
    if not RTL.is_file():
        pytest.fail(f"{RTL} is missing")

    rng = np.random.default_rng(11)
    tracking = model.LoopSettings(23042, 194)
    acquisition = model.LoopSettings(23042, 194, acquisition=True)
    pull_in = model.PullIn().steps(model.LoopSettings(40000, 900))
    cases = [
        ("tracking", tracking.steps(), 1106 * ONE + 3351, rng.integers(0, 2, 1500)),
        ("acquisition", acquisition.steps(), 1106 * ONE + 3351, rng.integers(0, 2, 1500)),
        ("pull-in", (int(pull_in[0][0]), int(pull_in[1][0])), 1024 * ONE, np.repeat(rng.integers(0, 2, 60), 25)),
        ("top", ((1 << 24) - 1, (1 << 24) - 1), 2040 * ONE, np.r_[np.ones(50, int), np.zeros(20, int)]),
        ("bottom", ((1 << 24) - 1, (1 << 24) - 1), 9 * ONE, np.r_[np.zeros(50, int), np.ones(20, int)]),
    ]
    for name, (kp_step, ki_step), preset, decisions in cases:
        print(f"comparing {name} over {decisions.size} cycles")
        (tmp_path / "decisions.txt").write_text("".join(f"{int(d)}\n" for d in decisions))
        bench = tmp_path / "bench.sv"
        bench.write_text(f"""`timescale 1ns/1ps
module bench;
  logic ref_clk = 0, rst_n = 0, early = 0, preset_load = 0;
  logic [4:0] coarse;
  logic [10:0] fine;
  logic fine_end;
  logic decisions [0:{decisions.size - 1}];
  integer n;
  logic [26:0] integral;
  loop_filter dut (.ref_clk(ref_clk), .rst_n(rst_n), .early(early), .kp_step(24'd{kp_step}),
    .ki_step(24'd{ki_step}), .preset_load(preset_load), .preset_coarse(5'd13), .preset_integral(27'd{preset}),
    .coarse(coarse), .fine(fine), .fine_end(fine_end), .integral(integral));
  always #4 ref_clk = ~ref_clk;
  initial begin
    $readmemb("{tmp_path / 'decisions.txt'}", decisions);
    #1 rst_n = 1;
    preset_load = 1;
    for (n = 0; n < {decisions.size}; n = n + 1) begin
      @(posedge ref_clk);
      #1 preset_load = 0;
      early = decisions[n];
      $display("%0d %0d", fine, integral);
    end
    $finish;
  end
endmodule
""")
        build = subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "bench.vvp"), str(bench), str(RTL)],
                               capture_output=True, text=True)
        assert build.returncode == 0, build.stderr
        run = subprocess.run(["vvp", "-n", str(tmp_path / "bench.vvp")], capture_output=True, text=True, cwd=tmp_path)
        assert run.returncode == 0, run.stderr
        rows = [line.split() for line in run.stdout.splitlines() if line[:1].isdigit()]
        logic = np.array(rows, dtype=np.int64)
        assert logic.shape == (decisions.size, 2)

        # The logic's first update takes the reset value of its capture flop, a late decision
        fine, integral = model.run_filter(decisions, model.LoopSettings(kp_step, ki_step), preset, previous_decision=0)
        mismatch = np.flatnonzero((logic[:, 0] != fine) | (logic[:, 1] != integral))
        assert mismatch.size == 0, f"{name}: first mismatch at cycle {mismatch[0]}"


# Bandwidth and lock measurements

def test_bandwidth_known_answer():
    frequencies = np.logspace(5, 7.5, 60)
    first_order = 1 / (1 + 1j * frequencies / 2e6)
    corner, peaking = model.bandwidth(frequencies, first_order)
    assert corner == pytest.approx(2e6, rel=0.01)
    assert peaking == 0.0

    # Second order with a zero, damping 0.5
    x = 1j * frequencies / 1e6
    second_order = (1 + x) / (1 + x + x**2)
    corner, peaking = model.bandwidth(frequencies, second_order)
    assert corner == pytest.approx(1e6 * np.sqrt(1.5 + np.sqrt(3.25)), rel=0.01)
    dense = 1j * np.logspace(-1, 1, 20001)
    assert peaking == pytest.approx(np.max(20 * np.log10(np.abs((1 + dense) / (1 + dense + dense**2)))), abs=0.1)

    with pytest.raises(ValueError):
        model.bandwidth(frequencies, np.ones(frequencies.size))


def test_jitter_transfer_shape(band):
    _, integral, table = band
    kp, ki = model.gains(model.fine_gain(table, integral))
    settings = model.LoopSettings(kp, ki, sigma=0.35e-12)
    frequencies, gain = model.jitter_transfer(settings, table, integral, [0.2e6, 2e6, 20e6], cycles=1 << 15)
    level = 20 * np.log10(np.abs(gain))
    print("jitter transfer " + ", ".join(f"{f / 1e6:.2f} MHz {g:.2f} dB" for f, g in zip(frequencies, level)))
    assert abs(level[0]) < 1.5
    assert -6.0 < level[1] < 0.0
    assert level[2] < -12.0


def test_lock_cycle_known_answer():
    cycles = 400
    decision = np.tile([0, 1], cycles // 2)
    decision[:150] = 1
    phase_error = np.zeros(cycles)
    phase_error[:100] = 30e-12
    first, holds = model.lock_cycle(phase_error, decision)
    assert (first, holds) == (150 + 63 - 16, 150 + 63 - 16)

    # A late excursion keeps lock from holding
    phase_error[390] = 25e-12
    assert model.lock_cycle(phase_error, decision) == (197, -1)

    # A frequency error of 200 ppm fails the period check
    ramp = np.arange(cycles) * 200e-6 * 8e-9 - 10e-12
    assert model.lock_cycle(ramp, np.tile([0, 1], cycles // 2))[0] == -1

    with pytest.raises(ValueError):
        model.lock_cycle(np.zeros(64), np.zeros(64))


def test_settles_from_20ps_step(band):
    _, integral, table = band
    kp, ki = model.gains(model.fine_gain(table, integral))
    for acquisition, bound in ((False, 800), (True, 300)):
        record = model.simulate(model.LoopSettings(kp, ki, acquisition=acquisition), table, 3000, integral, 20e-12)
        first, holds = model.lock_cycle(record.phase_error, record.decision)
        print(f"{'acquisition' if acquisition else 'tracking'} gear locks after {holds} cycles")
        assert 0 < holds < bound


# Agreement with transistors

def test_model_error_known_answer():
    transistors = 20e-12 * np.exp(-np.arange(300) / 60.0) * np.cos(np.arange(300) / 9.0)
    assert model.model_error_pct(transistors, transistors) == 0.0
    assert model.model_error_pct(1.5 * transistors, transistors) == pytest.approx(50.0, rel=1e-12)
    assert model.model_error_pct(0.5 * transistors, transistors) == pytest.approx(50.0, rel=1e-12)

    # Aligned on the step's cycle, with a longer model record
    padded = np.r_[np.zeros(25), 1.5 * transistors, np.zeros(100)]
    assert model.model_error_pct(padded, transistors, model_step=25) == pytest.approx(50.0, rel=1e-12)
    shifted = np.r_[np.full(10, 1e-12), transistors]
    assert model.model_error_pct(padded, shifted, model_step=25, transistor_step=10) == pytest.approx(50.0, rel=1e-12)
    assert model.model_error_pct(padded, transistors) > 50.0


def test_model_error_bad_input():
    transistors = np.linspace(1e-12, 20e-12, 100)
    cases = [
        (transistors[:80], transistors, {}),
        (transistors, transistors, {"cycles": 120}),
        (transistors, transistors, {"model_step": 100}),
        (transistors, transistors, {"transistor_step": -1}),
        (None, transistors, {}),
        (np.r_[transistors[:50], np.nan, transistors[51:]], transistors, {}),
        (transistors.reshape(10, 10), transistors, {}),
        (transistors, np.zeros(100), {}),
        (transistors, transistors[:1], {}),
    ]
    for model_record, transistor_record, options in cases:
        with pytest.raises(ValueError):
            model.model_error_pct(model_record, transistor_record, **options)


# Acquisition gear and pull-in

def test_gear_ratio(band):
    _, integral, table = band
    kp, ki = model.gains(model.fine_gain(table, integral))
    settings = model.LoopSettings(kp, ki, sigma=0.35e-12)
    chosen = model.gear_ratio(settings, table, integral, seeds=(1,), cycles=1 << 17)
    print(f"gear {settings.gear_kp}/8, {settings.gear_ki}/8: tracking {chosen.tracking_hz / 1e6:.2f} MHz, "
          f"acquisition {chosen.acquisition_hz / 1e6:.2f} MHz {chosen.acquisition_peaking_db:.2f} dB, "
          f"ratio {chosen.ratio:.2f}")
    assert 3.6 < chosen.ratio < 4.4
    assert chosen.acquisition_peaking_db < 1.0

    # The old gear of Kp x 4 and Ki x 16 gives about six times
    old = model.gear_ratio(replace(settings, gear_kp=32, gear_ki=128), table, integral, seeds=(1,), cycles=1 << 17)
    print(f"Kp x 4, Ki x 16: ratio {old.ratio:.2f}, peaking {old.acquisition_peaking_db:.2f} dB")
    assert 5.3 < old.ratio < 6.7
    assert old.acquisition_peaking_db > 1.5


def test_loop_bandwidth_in_a_process_pool(band):
    _, integral, table = band
    kp, ki = model.gains(model.fine_gain(table, integral))
    settings = model.LoopSettings(kp, ki, sigma=0.35e-12)
    options = {"seeds": (1, 2), "cycles": 1 << 15}
    alone = model.loop_bandwidth(settings, table, integral, **options)
    with ProcessPoolExecutor(2) as pool:
        pooled = model.loop_bandwidth(settings, table, integral, map=pool.map, **options)
    assert pooled == alone
    assert model.loop_bandwidth(settings, table, integral, seeds=(1,), cycles=1 << 15) != alone


def test_gear_factor_format():
    settings = model.LoopSettings(1000, 100, acquisition=True, gear_kp=22, gear_ki=40)
    assert settings.steps() == (2750, 500)
    assert model.LoopSettings(7, 3, acquisition=True, gear_kp=9, gear_ki=9).steps() == (7, 3)
    for factors in ((256, 40), (22, -1), (2.5, 40)):
        with pytest.raises(ValueError):
            model.LoopSettings(1000, 100, acquisition=True, gear_kp=factors[0], gear_ki=factors[1]).steps()


def _pull_in_run(table, integral, residual_hz, phase, seed, pull_in=model.PullIn()):
    kf = model.fine_gain(table, integral)
    kp, ki = model.gains(kf)
    settings = model.LoopSettings(kp, ki, acquisition=True, sigma=0.35e-12, seed=seed)
    shift = int(round(residual_hz / 4.0e9 / kf * ONE))
    return model.simulate(settings, table, 6000, integral - shift, phase_error=phase, pull_in=pull_in)


def test_pull_in_absorbs_residual(band):
    _, integral, table = band
    period = 1 / model.REFERENCE_HZ
    stages = len(model.PullIn().shifts)
    rng = np.random.default_rng(5)
    for number, phase in enumerate(rng.uniform(-0.49, 0.49, 8) * period):
        residual = 1e6 if number % 2 else -1e6
        record = _pull_in_run(table, integral, residual, phase, seed=number)
        slips = np.count_nonzero(np.diff(np.round(record.phase_error / period)))
        gear = np.flatnonzero(record.stage == stages)
        assert gear.size, f"phase {phase * 1e9:.2f} ns never reached the gear"
        decisions = record.decision[gear[0]:]
        longest = np.diff(np.r_[-1, np.flatnonzero(np.diff(decisions)), decisions.size - 1]).max()
        print(f"{residual / 1e6:+.0f} MHz from {phase * 1e9:+.2f} ns: gear after {gear[0] * period * 1e6:.1f} us, "
              f"{slips} slips, longest run after {longest}")
        assert slips == 0
        assert gear[0] * period < 14e-6
        assert longest < 64
        assert np.all(np.diff(record.stage) >= 0)


def test_pull_in_steps_on_alternation(band):
    _, integral, table = band

    # Held far from lock, no stage ends before its time limit
    schedule = model.PullIn(stage_limit=300)
    kf = model.fine_gain(table, integral)
    settings = model.LoopSettings(0, 0, acquisition=True)
    record = model.simulate(settings, table, 2000, integral, phase_error=1e-12,
                            reference_phase=np.arange(2000) * 0.3e-12, pull_in=schedule)
    starts = np.flatnonzero(np.diff(record.stage)) + 1
    print(f"stage starts with the loop open and the phase walking: {starts.tolist()}")
    assert np.array_equal(starts, 300 * np.arange(1, len(schedule.shifts) + 1))

    # Alternating decisions end every stage after its window
    kp, ki = model.gains(kf)
    record = model.simulate(replace(settings, kp=kp, ki=ki), table, 2000, integral, pull_in=model.PullIn())
    starts = np.flatnonzero(np.diff(record.stage)) + 1
    print(f"stage starts from lock: {starts.tolist()}")
    assert starts.size == len(model.PullIn().shifts)
    assert np.all(np.diff(np.r_[0, starts]) >= 64)
    assert starts[-1] < 64 * 12

    with pytest.raises(ValueError):
        model.simulate(settings, table, 10, integral, pull_in=model.PullIn(window=0))


# Calibrated loop

def test_calibrated_gains(band):
    _, integral, table = band
    kp, ki, kf = model.calibrated_gains(table)
    exact_kp, exact_ki = model.gains(model.fine_gain(table, integral))
    print(f"calibration: kf {kf} counts, kp {kp} (exact {exact_kp}), ki {ki} (exact {exact_ki})")
    assert kf == model.calibration_count(table, 512) - model.calibration_count(table, 1536)
    assert 40 < kf < 70
    assert kp == pytest.approx(exact_kp, rel=0.06) and ki == pytest.approx(exact_ki, rel=0.06)

    # A fine bank twice as strong halves both gains
    steep = table[1024] + 2 * (table - table[1024])
    kp2, ki2, kf2 = model.calibrated_gains(steep)
    assert kf2 == pytest.approx(2 * kf, abs=1)
    assert kp2 == pytest.approx(kp / 2, rel=0.03) and ki2 == pytest.approx(ki / 2, rel=0.03)

    with pytest.raises(ValueError):
        model.calibrated_gains(table[::-1])


def test_calibrated_transfer(band):
    _, integral, table = band
    figures = model.calibrated_transfer(table, model.REFERENCE_HZ, 0.35e-12, seeds=(1,), cycles=1 << 16)
    print(f"calibrated loop: tracking {figures.tracking_hz / 1e6:.2f} MHz {figures.tracking_peaking_db:.2f} dB, "
          f"ratio {figures.ratio:.2f}")
    assert 1.6e6 < figures.tracking_hz < 2.4e6
    assert figures.tracking_peaking_db < 1.0


# Phase wander in lock

@pytest.fixture(scope="module")
def slow_band():
    code = 819
    table = 4.0e9 - 50.30e3 * (np.arange(model.FINE_CODES) - code)
    return table, code * ONE


def test_wander_limit_cycle(slow_band):
    table, integral = slow_band
    period = 1 / model.REFERENCE_HZ
    kf = model.fine_gain(table, integral)

    # Proportional steps of whole LSBs at a whole code keep the modulator idle. A decision
    # reaches the bank two edges later and the phase one edge after that, so the phase
    # ramps 2 x 2 + 1 steps each way.
    for lsb in (1, 2):
        step = lsb * kf * period
        wander = model.phase_wander(model.LoopSettings(lsb * ONE, 0), table, integral, cycles=2000)
        print(f"Kp of {lsb} LSB: wander {wander * 1e12:.4f} ps, {wander / step:.3f} steps")
        assert wander == pytest.approx((2 * model.PIPELINE_DEPTH + 1) * step, rel=0.01, abs=0)

    # A 20 ps start settles within the dropped cycles
    late = model.phase_wander(model.LoopSettings(ONE, 0), table, integral, cycles=2000, phase_error=20e-12)
    assert late == pytest.approx((2 * model.PIPELINE_DEPTH + 1) * kf * period, rel=0.01, abs=0)


def test_wander_at_tracking_gains(slow_band):
    table, integral = slow_band
    period = 1 / model.REFERENCE_HZ
    kf = model.fine_gain(table, integral)
    kp, ki = model.gains(kf)
    step = model.KP_KF * period

    # The same limit cycle, plus up to two LSBs of phase (Kf x T) from the modulator's
    # accumulator and the integral path's dither between codes
    low = (2 * model.PIPELINE_DEPTH + 1) * step
    high = low + 2 * kf * period
    wander = model.phase_wander(model.LoopSettings(kp, ki), table, integral)
    print(f"tracking gains: wander {wander * 1e12:.4f} ps, bounds {low * 1e12:.4f} to {high * 1e12:.4f} ps")
    assert low <= wander <= high

    # Kp halved or doubled falls outside
    for factor in (0.5, 2):
        other = model.phase_wander(model.LoopSettings(int(kp * factor), ki), table, integral)
        print(f"Kp x {factor}: wander {other * 1e12:.4f} ps")
        assert not low <= other <= high


def test_wander_grows_with_detector_jitter(slow_band):
    table, integral = slow_band
    kp, ki = model.gains(model.fine_gain(table, integral))
    wanders = [model.phase_wander(model.LoopSettings(kp, ki, sigma=sigma), table, integral)
               for sigma in (0.0, 0.2e-12, 1.0e-12)]
    print("wander at sigma 0, 0.2 and 1.0 ps: " + ", ".join(f"{w * 1e12:.4f} ps" for w in wanders))
    assert wanders[0] < wanders[1] < wanders[2]
    assert wanders[2] > 2 * wanders[0]


def test_wander_seed(slow_band):
    table, integral = slow_band
    kp, ki = model.gains(model.fine_gain(table, integral))
    wanders = [model.phase_wander(model.LoopSettings(kp, ki, sigma=0.57e-12, seed=seed), table, integral)
               for seed in (7, 7, 8)]
    assert wanders[0] == wanders[1]
    assert wanders[0] != wanders[2]


def test_wander_bad_input(slow_band):
    table, integral = slow_band
    settings = model.LoopSettings(1000, 10)
    cases = [
        lambda: model.phase_wander(settings, table, integral, cycles=999),
        lambda: model.phase_wander(settings, table, integral, cycles=-1),
        lambda: model.phase_wander(settings, table, integral, cycles=np.nan),
        lambda: model.phase_wander(settings, table, integral, cycles=2500.5),
        lambda: model.phase_wander(settings, table, integral, settle=-10),
        lambda: model.phase_wander(settings, table, integral, cycles=1, settle=0),
        lambda: model.phase_wander(settings, np.where(np.arange(2048) == 819, np.nan, table), integral),
        lambda: model.phase_wander(settings, table[:2000], integral),
    ]
    for case in cases:
        with pytest.raises(ValueError):
            case()
