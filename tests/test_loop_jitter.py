"""Tests of the loop bench's jitter run"""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from aegquadclock import jitter

BENCH = Path(__file__).resolve().parents[1] / "benches" / "loop.py"
VDD = 1.2
DELAY = 3.4e-9
APERTURE = 70e-12
STEP = 10e-12
AMPLITUDE = 1.5e-12
TABLE = 4.0e9 - 5.0e4 * (np.arange(2048) - 821)


def load_bench(monkeypatch, corner="slow", step=None):
    monkeypatch.setenv("SIGNOFF_CORNER", corner)
    if step is None:
        monkeypatch.delenv("LOOP_STEP", raising=False)
    else:
        monkeypatch.setenv("LOOP_STEP", step)
    spec = importlib.util.spec_from_file_location("loop_bench", BENCH)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def tie_of(time):
    """The TIE given to I, 3 ps peak to peak over 33 cycles of I, so 1023 cycles span whole swings."""
    return AMPLITUDE * np.sin(2 * np.pi * time / 16.5e-9)


def lock_run(bench, alternate=True, drift=0.0):
    """Vectors of a run in lock: fb at the detector's flip point, 32 tank cycles to fb, I carrying tie_of.

    drift (ppm a reference cycle) bends the tank's frequency along the run, as a drifting oscillator would."""
    period = bench.REFERENCE_PERIOD
    count = bench.JITTER_EDGES
    stop = DELAY + (count - 0.5) * period + 0.5e-9
    time = np.arange(0.0, stop, STEP)
    data = {"time": time}
    data["v(ref_clk)"] = VDD / 2 * (1 + np.sin(2 * np.pi * (time - DELAY) / period))
    feedback = np.sin(2 * np.pi * (time - DELAY - APERTURE) / period)
    data["v(fb)"], data["v(xpll.fbb)"] = VDD / 2 * (1 + feedback), VDD / 2 * (1 - feedback)
    cycle = np.floor((time - DELAY - 1e-9) / period)
    data["v(early)"] = VDD * (cycle % 2 if alternate else np.ones_like(time))
    shifted = time - DELAY - APERTURE - 60e-12
    tank = 0.5 * np.sin(2 * np.pi * 32 * (shifted + drift * 1e-6 / period * shifted ** 2 / 2) / period)
    data["v(xpll.tankp)"], data["v(xpll.tankn)"] = 2.5 + tank, 2.5 - tank
    clock = 0.15 * np.sin(2 * np.pi * (time - 20e-12 - tie_of(time)) / (period / 16))
    data["v(clk_ip)"], data["v(clk_in)"] = 1.8 + clock, 1.8 - clock
    word = {"c": 8, "f": 821}
    for node in bench.CODE_NODES:
        data[f"v({node}_in)"] = np.full(time.size, VDD * ((word[node[0]] >> int(node[1:])) & 1))
    return data


def expected_pp(bench, data):
    """Peak-to-peak TIE of the known crossings over the bench's window, on the same mean-period grid."""
    period = bench.REFERENCE_PERIOD / 16
    start = DELAY + (bench.HOLD_EDGES + 1) * bench.REFERENCE_PERIOD
    edges = []
    for number in range(int(start / period) - 2, int(start / period) + 1100):
        guess = 20e-12 + number * period
        for _ in range(5):
            guess = 20e-12 + number * period + tie_of(guess)
        if guess >= start:
            edges.append(guess)
    tie, _ = jitter.grid_error(np.array(edges[:bench.I_PER_REFERENCE * bench.JITTER_CYCLES]))
    return float(np.ptp(tie))


def figures_of(bench, monkeypatch, data):
    monkeypatch.setattr(bench, "read_raw", lambda path: data)
    results = {"transistors_lock": ({}, 100.0, 1000, 50.0)}
    return bench.jitter_figures(Path("."), VDD, results, APERTURE, TABLE)


def test_jitter_run_reads_the_known_tie_of_i(monkeypatch):
    bench = load_bench(monkeypatch)
    data = lock_run(bench)
    found = figures_of(bench, monkeypatch, data)
    known = expected_pp(bench, data)
    print(f"dj_pp_ps {found['dj_pp_ps']:.4f} against {known * 1e12:.4f} ps")
    assert found["dj_locked"] == 1
    assert found["dj_fine_low"] == found["dj_fine_high"] == 821
    assert found["dj_pp_ps"] == pytest.approx(known * 1e12, rel=0.01)
    assert found["dj_pp_ps"] == pytest.approx(2 * AMPLITUDE * 1e12, rel=0.02)
    assert abs(found["dj_drift_ppm"]) < 0.005


@pytest.mark.parametrize("drift", [0.2, -0.1])
def test_jitter_run_reads_the_tanks_drift(monkeypatch, drift):
    bench = load_bench(monkeypatch)
    found = figures_of(bench, monkeypatch, lock_run(bench, drift=drift))
    print(f"drift {drift:+.3f} ppm a cycle, read {found['dj_drift_ppm']:+.4f}")
    assert found["dj_drift_ppm"] == pytest.approx(drift, abs=0.01)


def test_jitter_run_out_of_lock_gives_no_figure(monkeypatch):
    bench = load_bench(monkeypatch)
    found = figures_of(bench, monkeypatch, lock_run(bench, alternate=False))
    assert found["dj_locked"] == 0
    assert "dj_pp_ps" not in found


@pytest.mark.parametrize("vector", ["v(clk_in)", "v(clk_ip)", "v(f3_in)", "v(early)"])
def test_jitter_run_missing_a_vector_fails(monkeypatch, vector):
    bench = load_bench(monkeypatch)
    data = lock_run(bench)
    del data[vector]
    with pytest.raises(bench.BenchError, match="not in the raw file"):
        figures_of(bench, monkeypatch, data)


def test_jitter_run_cut_short_fails(monkeypatch):
    bench = load_bench(monkeypatch)
    data = lock_run(bench)
    keep = data["time"] < data["time"][-1] - 40e-9
    with pytest.raises(bench.BenchError, match="reference edges"):
        figures_of(bench, monkeypatch, {name: values[keep] for name, values in data.items()})


START = {"tankp": 2.519, "tankn": 2.477, "fxh": 0.868, "fxl": 0.868, "fyh": 0.827, "fyl": 0.827, "vbn": 0.9795,
         "vbb": 2.2276, "vbr": 1.7241, "tailc": 1.0523, "vbd": 1.0217, "vbdr": 1.7638, "thermal": {"xdco.xq1.t": 12.3}}


def run_folder(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(".param vdd=1.2\n.param vcc=2.5\n")
    netlist.write_text("* cells\n")
    (tmp_path / "pll_core_probed.spice").write_text("* core\n")
    return {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_VDD": "1.2", "SIGNOFF_CORNER": "slow"}


def lock_deck(bench, settings, tmp_path, name="transistors_lock", integral=821 << 16, hold=None):
    edges_run = bench.JITTER_EDGES if name == "transistors_lock" else bench.HELD_CYCLES + 1
    hold = bench.HOLD_EDGES if hold is None else hold
    return bench.jitter_deck(settings, tmp_path, name, 8, integral, (8, 2), DELAY, START, edges_run, hold)


def test_jitter_run_only_at_slow(monkeypatch, tmp_path):
    print("jitter run: made at slow alone, holding lock from the pair's start")
    settings = run_folder(tmp_path)
    for corner in ("tt", "fast"):
        assert not load_bench(monkeypatch, corner=corner).jitter_wanted()
    bench = load_bench(monkeypatch, corner="slow")
    assert bench.jitter_wanted()
    deck = lock_deck(bench, settings, tmp_path)
    assert "held in lock" in deck and "vshadow" not in deck and "tstep" not in deck
    assert f'"+hold={bench.HOLD_EDGES}"' in deck
    assert ".param tstop=6.639e-07" in deck and ".param tmax=5e-12" in deck
    assert ".ic v(xpll.xdco.xq1.t)=12.3" in (tmp_path / "transistors_lock_thermal.spice").read_text()


def test_held_run_holds_its_code_past_its_end(monkeypatch, tmp_path):
    print("held run: the logic holds the preset through every reference edge of the run")
    bench = load_bench(monkeypatch)
    settings = run_folder(tmp_path)
    deck = lock_deck(bench, settings, tmp_path, name="transistors_held", hold=bench.HELD_CYCLES + 2)
    assert f'"+hold={bench.HELD_CYCLES + 2}"' in deck
    stop = DELAY + (bench.HELD_CYCLES + 0.5) * bench.REFERENCE_PERIOD + 0.5e-9
    assert f".param tstop={stop:.12g}" in deck


def test_loop_step_comes_from_the_environment(monkeypatch, tmp_path):
    print("jitter run: LOOP_STEP sets the step of its deck")
    bench = load_bench(monkeypatch, step="2.5e-12")
    assert bench.MAX_STEP == 2.5e-12
    settings = run_folder(tmp_path)
    deck = lock_deck(bench, settings, tmp_path)
    assert ".param tstop=6.639e-07" in deck and ".param tmax=2.5e-12" in deck
    with pytest.raises(ValueError):
        load_bench(monkeypatch, step="fast")


FLIP = APERTURE - 1.3e-12


def held_run(bench, tank_hz, cycles=None, flip=FLIP, reversed_detector=False):
    """Vectors of a held run: fb walking early of the reference by 0.4 ps a cycle from HELD_PHASE late of
    APERTURE at the first judged edge, the detector turning early below flip, and a tank at tank_hz."""
    cycles = bench.HELD_CYCLES if cycles is None else cycles
    period = bench.REFERENCE_PERIOD
    feedback_period = period - 0.4e-12
    time = np.arange(0.0, DELAY + (cycles + 0.5) * period + 0.5e-9, 2e-12)
    first = DELAY + bench.HOLD_EDGES * period + APERTURE + bench.HELD_PHASE - bench.HOLD_EDGES * feedback_period
    feedback = np.sin(2 * np.pi * (time - first) / feedback_period)
    early = np.zeros(time.size)
    for edge in range(cycles + 1):
        phase = first + edge * feedback_period - (DELAY + edge * period)
        level = float(phase < flip) != reversed_detector
        early[time >= DELAY + edge * period + 200e-12] = VDD * level
    tank = 0.5 * np.sin(2 * np.pi * tank_hz * (time - 13e-12))
    return {"time": time, "v(ref_clk)": VDD / 2 * (1 + np.sin(2 * np.pi * (time - DELAY) / period)),
            "v(fb)": VDD / 2 * (1 + feedback), "v(xpll.fbb)": VDD / 2 * (1 - feedback), "v(early)": early,
            "v(xpll.tankp)": 2.5 + tank, "v(xpll.tankn)": 2.5 - tank}


@pytest.mark.parametrize("tank_hz", [4.000068e9, 3.99996e9])
def test_held_run_reads_the_tanks_frequency(monkeypatch, tank_hz):
    bench = load_bench(monkeypatch)
    _, found = bench.held_sweep(held_run(bench, tank_hz), VDD, "transistors_held")
    print(f"held run: tank at {tank_hz / 1e9:.6f} GHz read as {found / 1e9:.7f} GHz")
    assert found == pytest.approx(tank_hz, rel=0.05e-6)


@pytest.mark.parametrize("flip", [FLIP, APERTURE + 1.1e-12])
def test_held_run_finds_the_flip_point(monkeypatch, flip):
    bench = load_bench(monkeypatch)
    found, _ = bench.held_sweep(held_run(bench, 4.0e9, flip=flip), VDD, "transistors_held")
    # fb lies 1.6, 1.2, ... ps late of APERTURE at edges 1, 2, ..., so the turn lies between the two phases
    # around flip, and the midpoint is 0.1 ps below flip both for flip at -1.3 ps and at +1.1 ps
    expected = {FLIP: APERTURE - 1.4e-12, APERTURE + 1.1e-12: APERTURE + 1.0e-12}[flip]
    print(f"held run: flip at {(flip - APERTURE) * 1e12:+.2f} ps read as {(found - APERTURE) * 1e12:+.3f} ps")
    assert found == pytest.approx(expected, abs=0.02e-12, rel=0)


def test_held_run_with_a_reversed_detector_fails(monkeypatch):
    bench = load_bench(monkeypatch)
    with pytest.raises(bench.BenchError, match="did not turn once"):
        bench.held_sweep(held_run(bench, 4.0e9, reversed_detector=True), VDD, "transistors_held")


def test_held_run_whose_detector_never_turns_fails(monkeypatch):
    bench = load_bench(monkeypatch)
    with pytest.raises(bench.BenchError, match="did not turn once"):
        bench.held_sweep(held_run(bench, 4.0e9, flip=APERTURE - 20e-12), VDD, "transistors_held")


@pytest.mark.parametrize("vector", ["v(ref_clk)", "v(xpll.tankn)", "v(early)", "v(xpll.fbb)"])
def test_held_run_missing_a_vector_fails(monkeypatch, vector):
    bench = load_bench(monkeypatch)
    data = held_run(bench, 4.0e9)
    del data[vector]
    with pytest.raises(bench.BenchError, match="not in the raw file"):
        bench.held_sweep(data, VDD, "transistors_held")


def test_held_run_cut_short_fails(monkeypatch):
    bench = load_bench(monkeypatch)
    with pytest.raises(bench.BenchError, match="reference edges"):
        bench.held_sweep(held_run(bench, 4.0e9, cycles=bench.HELD_CYCLES - 1), VDD, "transistors_held")


@pytest.mark.parametrize("pull_ppm", [10.0, -6.0, 20.0])
def test_pull_moves_the_integral_toward_lock(monkeypatch, pull_ppm):
    bench = load_bench(monkeypatch)
    integral = 821 << 16
    held_hz = TABLE[813] * (1 + pull_ppm * 1e-6)
    moved, pulled = bench.pulled_integral(TABLE, integral, 813, held_hz)
    # The tank falls 50 kHz a code from 4.0 GHz at code 821, so a pull of p ppm is 4e9 p 1e-6 / 5e4 codes
    codes = 4.0e9 * pull_ppm * 1e-6 / 5.0e4
    print(f"pull {pull_ppm:+.1f} ppm moves the integral by {(moved - integral) / 65536:+.4f} codes, {codes:+.4f} expected")
    assert (moved - integral) / 65536 == pytest.approx(codes, rel=0.01)
    assert pulled[813] == held_hz


def test_the_step_is_5_ps_at_every_corner(monkeypatch):
    assert load_bench(monkeypatch, corner="tt").MAX_STEP == 5e-12
    assert load_bench(monkeypatch, corner="slow").MAX_STEP == 5e-12
    assert load_bench(monkeypatch, corner="fast").MAX_STEP == 5e-12
    # LOOP_STEP wins at every corner
    assert load_bench(monkeypatch, corner="fast", step="2.5e-12").MAX_STEP == 2.5e-12
    assert load_bench(monkeypatch, corner="tt", step="1.25e-12").MAX_STEP == 1.25e-12
