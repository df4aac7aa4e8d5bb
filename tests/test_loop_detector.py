"""Tests of the loop bench's detector lines"""

import importlib.util
from pathlib import Path

import pytest

BENCH = Path(__file__).resolve().parents[1] / "benches" / "loop.py"


def load_bench():
    spec = importlib.util.spec_from_file_location("loop_bench", BENCH)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def detector_lines(path):
    return [line for line in path.read_text().splitlines() if line.startswith("x")]


def test_settling_run_takes_the_cores_own_detector_wiring(tmp_path, monkeypatch):
    print("detector: the settling run's subcircuit holds pll_core's refbuf and bbpd lines, swapped ones too")
    bench = load_bench()
    written = bench.detector_core(tmp_path)
    assert ".subckt pll_detector ref_in ref_clk early fb fbb vdd gnd" in written.read_text()
    assert detector_lines(written) == ["xrefbuf ref_in ref_clk vdd gnd refbuf",
                                       "xbbpd ref_clk fb fbb early earlyb vdd gnd bbpd"]

    # Take a core whose detector outputs are exchanged, as a designer's slip would leave them
    core = (bench.ROOT / "spice" / "pll_core.spice").read_text()
    (tmp_path / "spice").mkdir()
    swapped = core.replace("fb fbb early earlyb vdd gnd bbpd", "fb fbb earlyb early vdd gnd bbpd")
    assert swapped != core
    (tmp_path / "spice" / "pll_core.spice").write_text(swapped)
    monkeypatch.setattr(bench, "ROOT", tmp_path)
    assert detector_lines(bench.detector_core(tmp_path))[1] == "xbbpd ref_clk fb fbb earlyb early vdd gnd bbpd"


def test_a_core_without_its_detector_fails(tmp_path, monkeypatch):
    print("detector: a pll_core without refbuf and bbpd must fail")
    bench = load_bench()
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / "pll_core.spice").write_text(".subckt pll_core a b\n.ends pll_core\n")
    monkeypatch.setattr(bench, "ROOT", tmp_path)
    with pytest.raises(bench.BenchError, match="0 refbuf and bbpd lines"):
        bench.detector_core(tmp_path)
