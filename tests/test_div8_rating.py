"""div8 rating bench tests"""

import importlib.util
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
SPEC = importlib.util.spec_from_file_location("div8_rating", ROOT / "benches" / "div8_rating.py")
div8_rating = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(div8_rating)


def edge_deck(fb_delay, fbb_delay):
    """Clock at 1 GHz and an fb, fbb pair at an eighth of it, with known delays from the clock."""
    lines = ["* edge figures of known answer", "vclk clk 0 pulse(0 1.2 0 20p 20p 480p 1n)",
             f"vfb fb 0 pulse(0 1.2 {fb_delay} 20p 20p 3.98n 8n)",
             f"vfbb fbb 0 pulse(1.2 0 {fbb_delay} 20p 20p 3.98n 8n)",
             ".control", "tran 1p 40n", "let half = 0.6", div8_rating.EDGES, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_edges(tmp_path, fb_delay, fbb_delay):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    (tmp_path / "edges.sp").write_text(edge_deck(fb_delay, fbb_delay))
    done = subprocess.run(["ngspice", "-b", "edges.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return {name: float(value) for name, value in re.findall(r"^(div8_\w+) = (\S+)$", done.stdout, re.MULTILINE)}


def test_edges_of_known_delay(tmp_path):
    # Edges cross half supply 10 ps after their start
    found = run_edges(tmp_path, "150p", "160p")
    assert found["div8_clk_fb_ps"] == pytest.approx(150, abs=1)
    assert found["div8_clk_fbb_ps"] == pytest.approx(160, abs=1)
    assert found["div8_fb_fbb_skew_ps"] == pytest.approx(10, abs=1)
    assert found["div8_fbb_fb_skew_ps"] == pytest.approx(10, abs=1)


def test_skew_sign_follows_the_late_output(tmp_path):
    found = run_edges(tmp_path, "180p", "150p")
    assert found["div8_clk_fb_ps"] == pytest.approx(180, abs=1)
    assert found["div8_fb_fbb_skew_ps"] == pytest.approx(-30, abs=1)


def test_deck_takes_the_given_netlist(tmp_path):
    netlist = tmp_path / "other_div8.spice"
    netlist.write_text(".subckt div8 clk fb fbb s0 s1 s2 s3 vdd gnd\n.ends\n")
    text = div8_rating.rating_deck(div8_rating.REFERENCE["fast"], netlist)
    assert f'.include "{netlist.resolve()}"' in text
    assert "build/netlist/div8.spice" not in text
    assert "write div8_rating.raw all" in text and text.count(".endc") == 1
    assert ".temp -40" in text and ".param vdd=1.26" in text


def test_deck_without_div8_include_fails(tmp_path, monkeypatch):
    deck = tmp_path / "cmos_c2c.sp"
    deck.write_text("* no divider\n.include sg13g2_stdcell.spice\n.control\ntran 10p 1n\n.endc\n.end\n")
    monkeypatch.setattr(div8_rating, "DECKS", tmp_path)
    with pytest.raises(div8_rating.BenchError):
        div8_rating.rating_deck(div8_rating.REFERENCE["tt"], tmp_path / "div8.spice")
