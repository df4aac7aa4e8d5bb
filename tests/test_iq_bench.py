"""Quadrature bench tests"""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from aegquadclock.spicerun import BenchError
from raw_files import write_columns

ROOT = Path(__file__).resolve().parents[1]
TT = "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000\nTransient timepoints = 2124\n"
PERIOD = 500e-12
STEP = 2e-12


def load_bench():
    spec = importlib.util.spec_from_file_location("iq_bench", ROOT / "benches" / "iq.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = load_bench()


def trapezoid(time, period, delay, duty=0.5, edge=30e-12):
    phase = np.mod(time - delay, period)
    rise = np.clip((phase + edge / 2) / edge, 0, 1)
    fall = np.clip((phase - duty * period + edge / 2) / edge, 0, 1)
    return np.where(phase < period - edge / 2, rise - fall, np.clip((phase - period + edge / 2) / edge, 0, 1))


def waveforms(skew=3e-12, tank_hz=4.0e9, duty_q=0.5, stop=bench.STOP, ratio=2.0):
    """A settled tank at tank_hz, and I and Q at tank_hz / ratio with Q late by a quarter cycle plus skew."""
    time = np.arange(0.0, stop + STEP / 2, STEP)
    period = ratio / tank_hz
    tank = 0.225 * np.sin(2 * np.pi * tank_hz * time)
    clock_i = 0.3 * trapezoid(time, period, 40e-12)
    clock_q = 0.3 * trapezoid(time, period, 40e-12 + period / 4 + skew, duty_q)
    return {"time": time, "v(outp)": 2.3 + tank, "v(outn)": 2.3 - tank, "v(ip)": 2.2 + clock_i,
            "v(in)": 2.5 - clock_i, "v(qp)": 2.2 + clock_q, "v(qn)": 2.5 - clock_q}


def config(tmp_path, corner="tt"):
    return {"work": tmp_path, "temp": 25.0, "codes": bench.LOCK_CODES[corner],
            "fine_gain": bench.FINE_GAIN_HZ[corner]}


# Measurement of a known run

def test_known_skew_from_a_settled_run():
    start, tank_hz, result = bench.measure(waveforms())
    print(f"start {start * 1e9:.3f} ns, tank {tank_hz / 1e9:.5f} GHz, error {result.iq_error_deg:.4f} deg")
    assert tank_hz == pytest.approx(4.0e9, rel=1e-5)
    assert result.iq_error_deg == pytest.approx(2.16, abs=0.01)
    assert np.all(result.rising_error_deg > 2.15)
    assert result.duty_min_pct == pytest.approx(50.0, abs=0.02)
    assert result.cycles >= bench.CYCLES


def test_duty_of_q_reaches_the_figures():
    _, _, result = bench.measure(waveforms(skew=0.0, duty_q=0.515))
    assert result.duty_max_pct == pytest.approx(51.5, abs=0.02)
    assert result.duty_min_pct == pytest.approx(50.0, abs=0.02)


# Tank and divide ratio

LIMIT = bench.tank_frequency.TOLERANCE


@pytest.mark.parametrize("share", [0.0, 0.975 * LIMIT, -0.975 * LIMIT])
def test_tank_near_4_ghz_passes(share):
    _, tank_hz, result = bench.measure(waveforms(tank_hz=4.0e9 * (1 + share)))
    print(f"tank {tank_hz / 1e9:.6f} GHz")
    assert tank_hz == pytest.approx(4.0e9 * (1 + share), rel=1e-5)
    bench.judge(tank_hz, result)


@pytest.mark.parametrize("share", [1.025 * LIMIT, -1.025 * LIMIT])
def test_tank_just_beyond_the_limit_fails(share):
    _, tank_hz, result = bench.measure(waveforms(tank_hz=4.0e9 * (1 + share)))
    with pytest.raises(BenchError, match="ppm from 4 GHz"):
        bench.judge(tank_hz, result)


@pytest.mark.parametrize("tank_hz", [float("nan"), None, 0.0])
def test_garbled_tank_frequency_fails(tank_hz):
    _, _, result = bench.measure(waveforms())
    with pytest.raises(BenchError, match="tank frequency"):
        bench.judge(tank_hz, result)


def test_tank_without_crossings_fails():
    data = waveforms()
    data["v(outp)"] = np.full_like(data["time"], 2.3)
    data["v(outn)"] = np.full_like(data["time"], 2.3)
    with pytest.raises(ValueError):
        bench.measure(data)


def test_retune_raises_the_code_of_a_high_tank(tmp_path):
    # At tt a tank 100 codes high needs exactly 100 codes more, which add capacitance
    gain = bench.FINE_GAIN_HZ["tt"]
    coarse, fine = bench.LOCK_CODES["tt"]
    assert bench.retune(config(tmp_path), (coarse, fine), 4.0e9 + 100 * gain) == (coarse, fine + 100)
    assert bench.retune(config(tmp_path), (coarse, fine), 4.0e9 - 100 * gain) == (coarse, fine - 100)


def test_retune_beyond_the_fine_bank_fails(tmp_path):
    with pytest.raises(BenchError, match="outside 0 to 2047"):
        bench.retune(config(tmp_path), bench.LOCK_CODES["tt"], 4.06e9)


def test_divider_off_one_half_fails():
    _, tank_hz, result = bench.measure(waveforms(ratio=2.001))
    with pytest.raises(BenchError, match="times I"):
        bench.judge(tank_hz, result)


# Missing and garbled runs

def test_short_run_fails(tmp_path):
    write_columns(tmp_path / "iq.raw", waveforms(stop=8e-9))
    with pytest.raises(BenchError, match="stopped"):
        bench.waveforms(config(tmp_path), bench.spicerun.Run("iq", TT, 1.0, 10))


def test_missing_vector_fails(tmp_path):
    data = waveforms()
    del data["v(qn)"]
    write_columns(tmp_path / "iq.raw", data)
    with pytest.raises(BenchError, match="lacks v\\(qn\\)"):
        bench.waveforms(config(tmp_path), bench.spicerun.Run("iq", TT, 1.0, 10))


def test_wrong_temperature_fails(tmp_path):
    write_columns(tmp_path / "iq.raw", waveforms())
    hot = TT.replace("25.000000", "125.000000", 1)
    with pytest.raises(BenchError, match="125"):
        bench.waveforms(config(tmp_path), bench.spicerun.Run("iq", hot, 1.0, 10))


def test_cut_raw_file_fails(tmp_path):
    write_columns(tmp_path / "iq.raw", waveforms())
    text = (tmp_path / "iq.raw").read_text()
    (tmp_path / "iq.raw").write_text(text[: len(text) // 2])
    with pytest.raises(ValueError):
        bench.waveforms(config(tmp_path), bench.spicerun.Run("iq", TT, 1.0, 10))


def test_stuck_q_fails():
    data = waveforms()
    data["v(qp)"] = np.full_like(data["time"], 2.5)
    with pytest.raises(ValueError):
        bench.measure(data)


# Whole bench on a stand-in ngspice

@pytest.fixture
def environment(tmp_path, monkeypatch, stand_in_ngspice):
    work = tmp_path / "work"
    work.mkdir()
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* stand-in\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(work))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_TEMP", "25")
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    monkeypatch.setattr(bench, "COIL", ROOT / "spice" / "coil.spice")
    monkeypatch.setattr(bench.os, "nice", lambda increment: 0)
    return tmp_path


def stand_in(monkeypatch, folder, code=0, raw=True, tanks=None):
    """Decks that replay a run; tanks maps a fine code to its tank frequency (4.0 GHz when absent)."""
    (folder / "log.txt").write_text(TT)
    decks = []

    def deck(config, codes):
        decks.append(codes)
        source = folder / f"fine{codes[1]}"
        source.mkdir(exist_ok=True)
        if raw:
            write_columns(source / "iq.raw", waveforms(tank_hz=(tanks or {}).get(codes[1], 4.0e9)))
        return f"stand-in {folder / 'log.txt'} {code}" + (f" {source / 'iq.raw'}" if raw else "")

    monkeypatch.setattr(bench, "deck", deck)
    return decks


def figures_of(printed):
    return {name: float(value) for name, value in (line.split(" = ") for line in printed.splitlines())}


def test_bench_prints_its_figures(environment, monkeypatch, capsys):
    decks = stand_in(monkeypatch, environment)
    bench.main()
    figures = figures_of(capsys.readouterr().out)
    assert figures["iq_error_deg"] == pytest.approx(2.16, abs=0.01)
    assert figures["duty_min_pct"] == pytest.approx(50.0, abs=0.02)
    assert figures["fine_code"] == 1058 and decks == [(15, 1058)]
    assert abs(figures["tank_drift_ppm"]) < 0.05
    assert "cpu_s" in figures


def test_bench_retunes_a_tank_off_4_ghz(environment, monkeypatch, capsys):
    # Mismatch puts the tank 163 codes high at fine 1058, and the retuned code brings it back
    high = 4.0e9 + 163 * bench.FINE_GAIN_HZ["tt"]
    decks = stand_in(monkeypatch, environment, tanks={1058: high})
    bench.main()
    captured = capsys.readouterr()
    print(captured.err)
    figures = figures_of(captured.out)
    assert decks == [(15, 1058), (15, 1221)]
    assert figures["fine_code"] == 1221
    assert figures["tank_ghz"] == pytest.approx(4.0, abs=1e-4)
    assert (environment / "work" / "retuned" / "iq.raw").is_file()


def test_bench_fails_when_the_retuned_tank_is_still_off(environment, monkeypatch, capsys):
    high = 4.0e9 + 163 * bench.FINE_GAIN_HZ["tt"]
    stand_in(monkeypatch, environment, tanks={1058: high, 1221: 4.0e9 * 1.0025})
    with pytest.raises(BenchError, match="ppm from 4 GHz"):
        bench.main()
    assert "iq_error_deg" not in capsys.readouterr().out


def test_bench_fails_on_a_failed_run(environment, monkeypatch):
    stand_in(monkeypatch, environment, code=1)
    with pytest.raises(BenchError):
        bench.main()


def test_bench_fails_without_a_waveform(environment, monkeypatch):
    stand_in(monkeypatch, environment, raw=False)
    with pytest.raises(BenchError, match="iq.raw"):
        bench.main()


def test_sample_without_mismatch_fails(environment, monkeypatch):
    stand_in(monkeypatch, environment)
    monkeypatch.setenv("SIGNOFF_SEED", "3")
    (environment / "header.spice").write_text(".lib cornerMOSlv.lib mos_tt_mismatch\n.lib cornerHBT.lib hbt_typ\n")
    with pytest.raises(BenchError, match="hbt, res, cap"):
        bench.main()


def test_sample_with_mismatch_runs(environment, monkeypatch, capsys):
    stand_in(monkeypatch, environment)
    monkeypatch.setenv("SIGNOFF_SEED", "3")
    sections = ["cornerMOSlv.lib mos_tt", "cornerMOShv.lib mos_tt", "cornerRES.lib res_typ", "cornerCAP.lib cap_typ",
                "cornerHBT.lib hbt_typ"]
    (environment / "header.spice").write_text("".join(f".lib {line}_mismatch\n" for line in sections))
    bench.main()
    assert "iq_error_deg" in capsys.readouterr().out


def test_bench_fails_on_an_unknown_corner(environment, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "slow_cold")
    with pytest.raises(BenchError, match="slow_cold"):
        bench.main()


# Deck from the deck file

def test_deck_sets_codes_kick_and_run(tmp_path):
    settings = {"SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
                "SIGNOFF_CORNER": "slow", "codes": bench.LOCK_CODES["slow"], "kick": 0.0229}
    deck = bench.deck(settings, bench.LOCK_CODES["slow"])
    print(deck.splitlines()[0])
    assert deck.startswith("* Quadrature divider") and "(coarse 8, fine 819, slow)" in deck.splitlines()[0]
    assert ".param coarse=8 fine=819" in deck
    assert ".param kick=0.0229" in deck
    assert ".param step=5e-12 stop=1.05e-08" in deck
    assert f".include {tmp_path / 'header.spice'}" in deck and "cornerMOSlv" not in deck
    assert ".options method=trap noopiter\n" in deck and "klu" not in deck
    assert "save v(outp) v(outn) v(ip) v(in) v(qp) v(qn)" in deck


def kick_settings(monkeypatch, tmp_path, corner, vdd, temp):
    """The bench's settings for a nominal run at corner and temp, on stand-in netlists."""
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* stand-in\n")
    for name, value in {"SIGNOFF_HEADER": tmp_path / "header.spice", "SIGNOFF_NETLIST": tmp_path / "cells.spice",
                        "SIGNOFF_DIR": tmp_path, "SIGNOFF_CORNER": corner, "SIGNOFF_VDD": vdd,
                        "SIGNOFF_TEMP": temp}.items():
        monkeypatch.setenv(name, str(value))
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    return bench.settings()


def test_kick_is_trimmed_below_the_bare_pulse_charge(monkeypatch, tmp_path):
    found = kick_settings(monkeypatch, tmp_path, "slow", 1.14, 125)
    bare = 0.401 / ((2 * np.pi * 4.0e9) ** 2 * bench.COIL_HENRY * bench.PULSE)
    assert found["kick"] == pytest.approx(0.971 * bare, rel=1e-6)


def test_kick_follows_the_temperature(monkeypatch, tmp_path):
    kicks = {temp: kick_settings(monkeypatch, tmp_path, "tt", 1.2, temp)["kick"] for temp in (25, 125)}
    assert kicks[125] / kicks[25] == pytest.approx(0.451 / 0.512)


def test_temperature_without_a_settled_peak_fails(monkeypatch, tmp_path):
    with pytest.raises(BenchError, match="no settled tank peak for slow at -40 C"):
        kick_settings(monkeypatch, tmp_path, "slow", 1.14, -40)
