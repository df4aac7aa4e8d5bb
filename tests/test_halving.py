"""Halving study tests"""

import pytest

from aegquadclock import halving


def write_log(path, step, dj, error, response):
    path.write_text("\n".join([
        "loop: transistor runs done in 100 s of wall time",
        "locked = 1",
        f"time_step_ps = {step}",
        f"dj_pp_ps = {dj}",
        f"model_error_pct = {error}",
        f"transistor_response_ps = {response}",
    ]) + "\n")
    return path


def test_figures_that_hold_pass(tmp_path, capsys):
    coarse = write_log(tmp_path / "5.log", 5, 2.0, 17.0, 0.37)
    fine = write_log(tmp_path / "2.5.log", 2.5, 2.1, 16.0, 0.36)
    assert halving.main([str(fine), str(coarse)]) == 0
    shown = capsys.readouterr().out
    print(shown)
    assert "3 of 3 figures moved under 10 %" in shown


def test_change_is_taken_against_the_finer_step(tmp_path):
    rows = halving.compare([halving.read_figures(write_log(tmp_path / "5.log", 5, 2.0, 10.0, 0.3)),
                            halving.read_figures(write_log(tmp_path / "2.5.log", 2.5, 4.0, 10.0, 0.3))])
    dj = [row for row in rows if row[0] == "dj_pp_ps"][0]
    assert dj[5] == pytest.approx(50.0)


def test_a_figure_that_moves_fails(tmp_path):
    coarse = write_log(tmp_path / "5.log", 5, 2.0, 17.0, 0.37)
    fine = write_log(tmp_path / "2.5.log", 2.5, 2.3, 16.0, 0.36)
    assert halving.main([str(coarse), str(fine)]) == 1


def test_steps_that_are_not_halved_fail(tmp_path):
    coarse = write_log(tmp_path / "5.log", 5, 2.0, 17.0, 0.37)
    fine = write_log(tmp_path / "2.log", 2, 2.0, 17.0, 0.37)
    with pytest.raises(ValueError, match="not half"):
        halving.compare([halving.read_figures(coarse), halving.read_figures(fine)])


def test_missing_or_garbled_logs_fail(tmp_path):
    coarse = write_log(tmp_path / "5.log", 5, 2.0, 17.0, 0.37)
    garbled = tmp_path / "2.5.log"
    garbled.write_text("time_step_ps = 2.5\ndj_pp_ps = two\nmodel_error_pct = 16\ntransistor_response_ps = 0.36\n")
    assert halving.main([str(coarse), str(garbled)]) == 1
    assert halving.main([str(coarse), str(tmp_path / "absent.log")]) == 1
    assert halving.main([str(coarse)]) == 1


def test_a_corner_without_the_jitter_run_compares_the_named_figures(tmp_path, capsys):
    print("halving: fast has no dj_pp_ps, so the study names its two figures")
    coarse = tmp_path / "5.log"
    coarse.write_text("time_step_ps = 5\nmodel_error_pct = 15.0\ntransistor_response_ps = 0.38\n")
    fine = tmp_path / "2.5.log"
    fine.write_text("time_step_ps = 2.5\nmodel_error_pct = 16.0\ntransistor_response_ps = 0.39\n")
    assert halving.main([str(coarse), str(fine), "--figures", "model_error_pct,transistor_response_ps"]) == 0
    assert "2 of 2 figures moved under 10 %" in capsys.readouterr().out
    assert halving.main([str(coarse), str(fine)]) == 1
    fine.write_text("time_step_ps = 2.5\nmodel_error_pct = 30.0\ntransistor_response_ps = 0.39\n")
    assert halving.main([str(coarse), str(fine), "--figures", "model_error_pct,transistor_response_ps"]) == 1
    assert halving.main([str(coarse), str(fine), "--figures", ","]) == 1
