"""Tests of the benches' ngspice runner"""

import pytest

from aegquadclock import spicerun


@pytest.fixture
def work(tmp_path, stand_in_ngspice):
    folder = tmp_path / "work"
    folder.mkdir()
    return folder


def deck(work, log, code=0, raw=None):
    """Deck text that makes the stand-in print log, exit with code and bring in an empty raw if named."""
    stock = work.parent / "stock"
    stock.mkdir(exist_ok=True)
    path = stock / f"log_{abs(hash(log))}.txt"
    path.write_text(log)
    if raw is None:
        return f"stand-in {path} {code}"
    (stock / raw).write_text("")
    return f"stand-in {path} {code} {stock / raw}"


GOOD = "Transient timepoints = 120\nTransient timepoints = 80\n"


def test_counts_points_of_every_transient(work):
    done = spicerun.run(work, "good", deck(work, GOOD, raw="good.raw"), raws=["good.raw"])
    assert done.points == 200
    assert (work / "good.log").read_text() == GOOD


def test_a_singular_matrix_that_gmin_clears_is_a_warning(work):
    log = "Warning: singular matrix: check node xdco.vbb\nNote: Dynamic gmin stepping completed\n" + GOOD
    assert spicerun.run(work, "singular", deck(work, log)).points == 200


@pytest.mark.parametrize("line", ["Error: Timestep too small", "doAnalyses: TRAN:  Timestep too small",
                                  "Simulation interrupted due to error!", "gmin stepping failed: iteration limit",
                                  "Unable to find definition of model xr:res_rppd: not found"])
def test_a_fatal_line_fails(work, line):
    with pytest.raises(spicerun.BenchError, match="ngspice failed on bad"):
        spicerun.run(work, "bad", deck(work, GOOD + line + "\n"))


def test_a_nonzero_exit_fails(work):
    with pytest.raises(spicerun.BenchError, match="exit 1"):
        spicerun.run(work, "crash", deck(work, GOOD, code=1))


def test_a_missing_raw_fails(work):
    with pytest.raises(spicerun.BenchError, match="wrote no lost.raw"):
        spicerun.run(work, "lost", deck(work, GOOD), raws=["lost.raw"])


def test_many_keep_their_order_and_raise_the_first_failure_after_all(work):
    decks = {"b": deck(work, GOOD), "a": deck(work, "Transient timepoints = 5\n")}
    assert [(name, run.points) for name, run in spicerun.run_many(work, decks, 2).items()] == [("b", 200), ("a", 5)]
    decks = {"first": deck(work, "Error: no such vector\n"), "second": deck(work, GOOD, raw="second.raw")}
    with pytest.raises(spicerun.BenchError, match="first"):
        spicerun.run_many(work, decks, 2)
    assert (work / "second.raw").is_file()


def test_many_start_in_the_given_order_and_report_each_end(work):
    decks = {"late": deck(work, GOOD), "early": deck(work, "Error: no such vector\n"), "last": deck(work, GOOD)}
    seen = []
    with pytest.raises(spicerun.BenchError, match="early"):
        spicerun.run_many(work, decks, 1, ended=lambda name, outcome: seen.append((name, type(outcome).__name__)))
    assert seen == [("late", "Run"), ("early", "BenchError"), ("last", "Run")]


def test_figures_print_as_name_and_value_and_a_nan_fails_before_any(capsys):
    spicerun.print_figures({"fmax_ghz": 4.617523, "overlap_steps": -0.25})
    assert capsys.readouterr().out == "fmax_ghz = 4.61752\noverlap_steps = -0.25\n"
    with pytest.raises(spicerun.BenchError, match="drift_steps is not a number"):
        spicerun.print_figures({"fmin_ghz": 3.8, "drift_steps": float("nan")})
    assert capsys.readouterr().out == ""


def test_a_run_carries_its_wall_time(work):
    done = spicerun.run(work, "timed", deck(work, GOOD))
    assert 0 < done.wall < 60


def test_environment_reads_numbers_and_fails_on_gaps(tmp_path, monkeypatch):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    for name, value in {"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": netlist, "SIGNOFF_DIR": tmp_path / "run",
                        "SIGNOFF_VDD": "1.08", "SIGNOFF_CORNER": "slow"}.items():
        monkeypatch.setenv(name, str(value))
    settings = spicerun.environment(["SIGNOFF_CORNER"], ["SIGNOFF_VDD"])
    assert settings["vdd"] == 1.08 and settings["SIGNOFF_CORNER"] == "slow"
    assert settings["work"].is_dir()
    monkeypatch.setenv("SIGNOFF_VDD", "1.08V")
    with pytest.raises(spicerun.BenchError, match="not a number"):
        spicerun.environment([], ["SIGNOFF_VDD"])
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "absent.spice"))
    with pytest.raises(spicerun.BenchError, match="missing file"):
        spicerun.environment([])
    monkeypatch.delenv("SIGNOFF_CORNER")
    with pytest.raises(spicerun.BenchError, match="lacks SIGNOFF_CORNER"):
        spicerun.environment(["SIGNOFF_CORNER"])

from aegquadclock import spicerun


def test_control_block_saves_and_writes_the_same_vectors():
    block = spicerun.transient_control(5e-12, 11.5e-9, ["v(ip)", "v(qn)"], "iq.raw").splitlines()
    assert block[:3] == [".control", "set num_threads=1", "set filetype=binary"]
    assert block[3] == "save v(ip) v(qn)"
    assert block[4] == "tran 5e-12 1.15e-08 0 5e-12"
    assert block[5] == "write iq.raw v(ip) v(qn)"
    assert block[-2:] == [".endc", ".end"]


DRAWN = """.subckt quadrature_divider a b gnd
X1 a b gnd rppd l=7u w=1u
X2 a b gnd rppd l=7u w=1u
.ends quadrature_divider
.subckt dco a gnd
X1 a gnd gnd rppd l=7u w=1u
X2 a gnd gnd rppd l=7u w=1u
.ends dco
"""


def test_a_nominal_run_merges_the_drawn_fingers_and_a_mismatch_sample_keeps_them(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    netlist.write_text(DRAWN)
    header.write_text(".lib /kit/cornerMOSlv.lib mos_tt\n")
    merged = spicerun.nominal_netlist(header, netlist, tmp_path)
    text = (tmp_path / "cells_nominal.spice").read_text()
    assert merged == str(tmp_path / "cells_nominal.spice")
    assert "X1 a b gnd rppd l=7u w=1u m=2" in text and "\nX2 a b gnd" not in text
    assert "X1 a gnd gnd rppd l=7u w=1u\nX2 a gnd gnd rppd l=7u w=1u" in text
    header.write_text(".lib /kit/cornerMOSlv.lib mos_tt\n.lib /kit/cornerMOSlv.lib mos_mismatch\n")
    assert spicerun.nominal_netlist(header, netlist, tmp_path) == netlist


def test_a_netlist_without_the_drawn_cell_is_used_as_it_is_and_a_garbled_one_fails(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* nominal\n")
    netlist.write_text(".subckt dco a gnd\nX1 a gnd gnd rppd l=7u w=1u\n.ends dco\n")
    assert spicerun.nominal_netlist(header, netlist, tmp_path) == netlist
    netlist.write_text(".subckt quadrature_divider a gnd\nX1 a gnd gnd rppd l=7u w=1u m=2\nX2 a gnd gnd rppd l=7u w=1u m=2\n")
    with pytest.raises(spicerun.BenchError):
        spicerun.nominal_netlist(header, netlist, tmp_path)
