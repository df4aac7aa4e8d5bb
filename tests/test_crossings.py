"""Corner crossing runner tests"""

import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("crossings", ROOT / "benches" / "crossings.py")
crossings = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(crossings)

DECK = """* test deck
.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.param vdd=1.2 vcc=2.5 capk=1.0
.param fin=4.1e9
.temp 25
.include cells.spice
r1 a 0 1k
"""


def test_corner_lines_replaced(tmp_path):
    (tmp_path / "cells.spice").write_text("* cells\n")
    deck = tmp_path / "deck.sp"
    deck.write_text(DECK)
    text = crossings.corner_deck(deck, crossings.CORNERS["slow_cold"])

    # Only the crossing's own corner lines remain
    assert "mos_tt" not in text and "hbt_typ" not in text and ".temp 25" not in text
    assert "cornerMOSlv.lib mos_ss" in text and "cornerHBT.lib hbt_wcs" in text and "cornerRES.lib res_wcs" in text
    assert ".temp -40" in text and ".param vdd=1.14" in text and ".param vcc=2.375" in text
    assert "vdd=1.2" not in text and "vcc=2.5" not in text
    assert "capk=1.1" in text and ".param fin=4.1e9" in text
    assert f'.include "{(tmp_path / "cells.spice").resolve()}"' in text


def test_passive_crossing_keeps_transistor_corner(tmp_path):
    (tmp_path / "cells.spice").write_text("* cells\n")
    deck = tmp_path / "deck.sp"
    deck.write_text(DECK)
    text = crossings.corner_deck(deck, crossings.CORNERS["ff_wcs_passives"])
    assert "mos_ff" in text and "hbt_bcs" in text and "res_wcs" in text and "cap_wcs" in text
    assert "capk=1.1" in text and ".temp 25" in text


def test_missing_include_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text(DECK)
    with pytest.raises(crossings.BenchError, match="cells.spice"):
        crossings.corner_deck(deck, crossings.CORNERS["slow_cold"])


def test_values():
    log = "f_i_ghz = 2.0500e+00\nnote: x = y\nswing_i = -3.5e-1\nt1_top = nan\nprint 4\n"
    found = crossings.values(log)
    assert found["f_i_ghz"] == 2.05 and found["swing_i"] == -0.35
    assert math.isnan(found["t1_top"]) and "x" not in found


@pytest.mark.parametrize("value, holds", [(1.9, True), (-1.9, True), (2.1, False), (-2.1, False), (math.nan, False)])
def test_magnitude_row(value, holds):
    assert crossings.Row("iq_error_rise_deg", high=2.0, magnitude=True).holds(value) is holds


def test_failed_run_is_not_working():
    bench = crossings.BENCHES[0]
    verdict = crossings.judge(bench, {"fmin_ghz": 3.5})
    assert not verdict["works"]
    assert not any(row["holds"] for row in verdict["rows"] if row["figure"] == "fmax_ghz")
