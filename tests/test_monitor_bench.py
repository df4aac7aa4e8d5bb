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


def run(skew_deg, drift=0.0):
    time = np.arange(0, bench.STOP + 1e-12, 1e-12)
    ip, in_ = clock(time, 0.0)
    qp, qn = clock(time, PERIOD / 4 + skew_deg / 360 * PERIOD)
    xp = 2.18 - 3.5e-3 * skew_deg + drift * time / bench.STOP
    return {"time": time, "v(ip)": ip, "v(in)": in_, "v(qp)": qp, "v(qn)": qn, "v(xp)": np.full_like(time, 1.0) * xp}


@pytest.mark.parametrize("skew", [3.0, -5.0])
def test_xor_figures_read_the_skew_and_the_level(skew):
    found, level, _ = bench.xor_figures(run(skew))
    assert found == pytest.approx(skew, abs=0.05)
    assert level == pytest.approx(2.18 - 3.5e-3 * skew, abs=1e-6)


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
    keep = data["time"] < bench.STOP / 2
    with pytest.raises(bench.BenchError):
        bench.xor_figures({name: value[keep] for name, value in data.items()})


def test_decks_name_the_corner_files_and_the_skew_legs(tmp_path):
    config = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
              "amplitude": 0.2, "vdd": 1.2}
    (tmp_path / "cells.spice").write_text(".subckt sg13g2_buf_2 a b\n.ends\n")
    deck = bench.xor_deck(config, "q", 5.6)
    assert "xskew_qp qp 0 cap_cmim w=5.6u" in deck and "xskew_qn qn 0 cap_cmim w=5.6u" in deck
    assert "set num_threads=1" in deck
    off = bench.xor_deck(config, "q", 0.0, enabled=False)
    assert "vmon_en mon_en 0 0" in off and "xskew" not in off
    compare = bench.compare_deck(config, 0.79, 37)
    assert "vtap0 tap0 0 1.2" in compare and "vtap1 tap1 0 0" in compare and "vtap5 tap5 0 1.2" in compare
