"""Monitor bench tests on synthetic runs"""

import numpy as np
import pytest

from bench_modules import load

bench = load("monitor")
PERIOD = 500e-12


def clock(time, delay):
    phase = np.mod(time - delay, PERIOD) / PERIOD
    positive = 2.3 + 0.2 * np.clip(np.sin(2 * np.pi * phase) * 4, -1, 1)
    return positive, 4.6 - positive


def run(skew_deg, drift=0.0, tank_hz=4.0e9):
    time = np.arange(0, bench.XOR_STOP + 1e-12, 1e-12)
    ip, in_ = clock(time, 0.0)
    qp, qn = clock(time, PERIOD / 4 + skew_deg / 360 * PERIOD)
    xp = 2.18 - 3.5e-3 * skew_deg + drift * time / bench.XOR_STOP
    tank = 0.1 * np.sin(2 * np.pi * tank_hz * time)
    return {"time": time, "v(ip)": ip, "v(in)": in_, "v(qp)": qp, "v(qn)": qn, "v(xp)": np.full_like(time, 1.0) * xp,
            "v(tank_p)": 2.5 + tank, "v(tank_n)": 2.5 - tank}


@pytest.mark.parametrize("skew", [3.0, -5.0])
def test_xor_figures_read_the_skew_and_the_level(skew):
    found, level, _, (tank_hz, drift) = bench.xor_figures(run(skew))
    assert found == pytest.approx(skew, abs=0.05)
    assert level == pytest.approx(2.18 - 3.5e-3 * skew, abs=1e-6)
    assert tank_hz == pytest.approx(4.0e9, rel=1e-6)
    assert abs(drift) < 0.05


LIMIT = bench.tank_frequency.TOLERANCE


@pytest.mark.parametrize("share", [0.975 * LIMIT, -0.975 * LIMIT])
def test_replica_near_4_ghz_passes(share):
    tank_hz = bench.xor_figures(run(0.0, tank_hz=4.0e9 * (1 + share)))[3][0]
    assert tank_hz == pytest.approx(4.0e9 * (1 + share), rel=1e-5)


@pytest.mark.parametrize("share", [1.025 * LIMIT, -1.025 * LIMIT])
def test_replica_just_beyond_the_limit_fails(share):
    with pytest.raises(bench.BenchError, match="ppm from 4 GHz"):
        bench.xor_figures(run(0.0, tank_hz=4.0e9 * (1 + share)))


def test_replica_missing_or_garbled_fails():
    data = run(0.0)
    del data["v(tank_n)"]
    with pytest.raises(bench.BenchError, match="tank_n"):
        bench.xor_figures(data)
    data = run(0.0)
    data["v(tank_p)"] = np.full_like(data["time"], np.nan)
    with pytest.raises(bench.BenchError, match="tank replica"):
        bench.xor_figures(data)


def test_xor_figures_refuse_a_level_still_moving():
    with pytest.raises(bench.BenchError):
        bench.xor_figures(run(0.0, drift=5e-3))


def test_xor_figures_refuse_a_missing_waveform():
    data = run(0.0)
    del data["v(xp)"]
    with pytest.raises(bench.BenchError):
        bench.xor_figures(data)


def test_xor_figures_refuse_a_short_run():
    data = run(0.0)
    keep = data["time"] < bench.XOR_STOP / 2
    with pytest.raises(bench.BenchError):
        bench.xor_figures({name: value[keep] for name, value in data.items()})


def deck_config(tmp_path):
    (tmp_path / "cells.spice").write_text(".subckt sg13g2_buf_2 a b\n.ends\n")
    (tmp_path / "monitor_start_tt.sp").write_text(".ic v(xq1.t)=1\n")
    return {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
            "SIGNOFF_CORNER": "tt", "amplitude": 0.2, "vdd": 1.2, "start_file": tmp_path / "monitor_start_tt.sp"}


def test_xor_deck_sets_the_skew_legs_and_the_start(tmp_path):
    config = deck_config(tmp_path)
    deck = bench.xor_deck(config, "q", 5.6)
    print(deck.splitlines()[0])
    assert "xskew_qp qp 0 cap_cmim w=5.6u" in deck and "xskew_qn qn 0 cap_cmim w=5.6u" in deck
    assert "xskew_i" not in deck
    assert f'.include "{tmp_path / "monitor_start_tt.sp"}"' in deck
    assert ".param enabled_first=1 enabled_then=1 " in deck and "amp=0.2\n" in deck
    assert ".param fin=4e+09 amp=0.2" in deck
    assert "save v(ip) v(in) v(qp) v(qn) v(xp) v(tank_p) v(tank_n)" in deck
    assert "set num_threads=1" in deck and "klu" in deck
    early = bench.xor_deck(config, "i", 7.6)
    assert "xskew_ip ip 0 cap_cmim w=7.6u" in early and "xskew_q" not in early


def test_xor_deck_without_skew_or_monitor(tmp_path):
    off = bench.xor_deck(deck_config(tmp_path), "q", 0.0, enabled=False)
    assert ".param enabled_first=0 enabled_then=0 " in off and "xskew" not in off


def test_xor_deck_refuses_a_missing_start_state(tmp_path):
    config = deck_config(tmp_path)
    config["start_file"].unlink()
    with pytest.raises(bench.BenchError, match="start state"):
        bench.xor_deck(config, "q", 3.8)
    bare = bench.xor_deck(config, "q", 3.8, start=False)
    assert "monitor_start_tt" not in bare and "klu" not in bare
    assert ".param enabled_first=0 enabled_then=1 " in bare


def test_decide_deck_holds_the_level(tmp_path):
    deck = bench.decide_deck(deck_config(tmp_path), 2.1832242)
    assert ".param level=2.1832242 tap=32 bits=6" in deck
    assert "vtap5 tap5 0 {bit(tap,32)}" in deck
    assert ".ic v(xdecide.xcompare.q)=0 v(xdecide.xcompare.qb)={vdd}" in deck
    assert ".param edge=0.2n stop=1.5n step=10p" in deck


def test_start_state_naming_a_lost_node_fails(tmp_path):
    from raw_files import write_columns
    write_columns(tmp_path / "xor.raw", run(0.0))
    log = "Warning : IC on non-existent node - xdivider.xq99.t, ignored\n"
    with pytest.raises(bench.BenchError, match="xdivider.xq99.t"):
        bench.xor_waveforms({}, tmp_path, bench.spicerun.Run("xor", log, 1.0, 10))
    assert bench.xor_waveforms({}, tmp_path, bench.spicerun.Run("xor", "", 1.0, 10))["time"][-1] >= bench.XOR_STOP
