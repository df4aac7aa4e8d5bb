"""Halving study tests"""

import math
from pathlib import Path

import pytest

from aegquadclock import halving

CASES = Path(__file__).parent / "cases" / "halving"
BASE = [0.006, 0.019, 0.041, 0.072, 0.108, 0.149, 0.191, 0.234, 0.276, 0.318, 0.358, 0.398]
FIGURES = {"model_error_pct": 11.0, "power_mw": 40.7, "lock_fine": 819.325, "fine_gain_khz": 50.3, "dj_pp_ps": 1.4}
JUDGED = "dj_pp_ps,power_mw,model_error_pct"


def write_log(path, step, trace, **figures):
    entries = ", ".join(f"{value:.4f}/{0.9 * value:.4f}" for value in trace)
    lines = ["loop: settling run", f"loop: response to the step, transistors against the model (ps): {entries}",
             "loop: corner done in 100 s of wall time", "locked = 1"]
    lines += [f"{name} = {value}" for name, value in {**FIGURES, **figures}.items()]
    lines.append(f"time_step_ps = {step}")
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def pair(tmp_path, coarse_trace=BASE, fine_trace=BASE, coarse=None, fine=None):
    return (write_log(tmp_path / "5.log", 5, coarse_trace, **(coarse or {})),
            write_log(tmp_path / "2.5.log", 2.5, fine_trace, **(fine or {})))


def rows_of(logs, names=("power_mw", "model_error_pct"), limit=20.0):
    return {row.name.split(" (")[0]: row for row in halving.compare([halving.read_log(log) for log in logs],
                                                                      names, limit)}


def both_orders(logs, *options):
    verdicts = {halving.main([*logs, *options]), halving.main([*reversed(logs), *options])}
    assert len(verdicts) == 1
    return verdicts.pop()


def test_the_recorded_pair_passes_in_either_order(capsys):
    print("halving: the slow pair at 5 and 2.5 ps, each order")
    logs = [str(CASES / "slow_5ps.txt"), str(CASES / "slow_2.5ps.txt")]
    assert halving.main([*logs, "--figures", JUDGED]) == 0
    first = capsys.readouterr().out
    assert halving.main([*reversed(logs), "--figures", JUDGED]) == 0
    second = capsys.readouterr().out
    print(first)
    assert first[first.index("row "):] == second[second.index("row "):]
    assert "halving: 4 of 4 judged rows pass" in first
    code = [line for line in first.splitlines() if line.startswith("lock_fine")][0]
    assert "+78.2 codes" in code and "trap +78.5" in code and code.endswith("printed")
    model = [line for line in first.splitlines() if line.startswith("model_error_pct")][0]
    assert "18.4" in model and "<= 20" in model and model.endswith("pass")


def test_predicted_code_move_matches_hand_values():
    print("halving: trap's code move, by hand from pi^2 / 1e4 and pi^2 / 4e4 of 4 GHz")
    assert halving.predicted_code_move(5, 2.5, 50.30) == pytest.approx(78.486, abs=0.002)
    assert halving.predicted_code_move(5, 2.5, 60.0) == pytest.approx(65.797, abs=0.002)
    assert halving.predicted_code_move(2.5, 1.25, 50.30) == pytest.approx(19.622, abs=0.002)
    assert halving.predicted_code_move(2.5, 5, 50.30) == pytest.approx(-78.486, abs=0.002)
    assert halving.trap_error(5) == pytest.approx(0.0013159, rel=1e-4)


def test_the_trace_move_is_taken_against_the_halved_trace(tmp_path):
    print("halving: trace moves of 9.5 % and 10.5 % of the halved trace's RMS")
    for scale, passed in ((0.905, True), (1.105, False), (0.92, True), (1.12, False)):
        logs = pair(tmp_path, [scale * value for value in BASE], BASE)
        row = rows_of(logs)["response RMS"]
        assert row.passed is passed
        assert float(row.measure.split()[0]) == pytest.approx(100 * abs(scale - 1), abs=0.05)
        assert both_orders(logs) == (0 if passed else 1)


def test_a_trace_twice_or_half_the_size_fails(tmp_path):
    print("halving: a factor of 2 either way on the trace")
    for coarse, fine, moved in ((BASE, [2 * value for value in BASE], 50.0),
                                ([2 * value for value in BASE], BASE, 100.0)):
        logs = pair(tmp_path, coarse, fine)
        row = rows_of(logs)["response RMS"]
        assert not row.passed
        assert float(row.measure.split()[0]) == pytest.approx(moved, abs=0.05)
        assert both_orders(logs) == 1


def test_a_trace_of_flipped_sign_fails(tmp_path, capsys):
    print("halving: the halved trace with its sign flipped")
    logs = pair(tmp_path, BASE, [-value for value in BASE])
    row = rows_of(logs)["response RMS"]
    assert not row.passed and float(row.measure.split()[0]) == pytest.approx(200.0, abs=0.05)
    assert both_orders(logs) == 1
    assert "halving: 2 of 3 judged rows pass" in capsys.readouterr().out


def test_a_zero_halved_trace_fails(tmp_path):
    logs = pair(tmp_path, [0.0] * 12, [0.0] * 12)
    assert not rows_of(logs)["response RMS"].passed


def test_model_error_takes_the_coarse_value_plus_its_move(tmp_path, capsys):
    print("halving: model_error_pct 6.7 to 2.3, 15 to 9 and 9 to 15")
    cases = ((6.7, 2.3, 11.1, True), (15.0, 9.0, 21.0, False), (9.0, 15.0, 15.0, True), (2.3, 6.7, 6.7, True))
    for coarse, fine, bound, passed in cases:
        logs = pair(tmp_path, coarse={"model_error_pct": coarse}, fine={"model_error_pct": fine})
        row = rows_of(logs)["model_error_pct"]
        assert float(row.measure) == pytest.approx(bound, abs=1e-3)
        assert row.passed is passed
        assert both_orders(logs) == (0 if passed else 1)
    assert "21 " in capsys.readouterr().out


def test_the_model_limit_comes_from_the_limits_file(tmp_path):
    print("halving: the model agreement limit from the specification, and from a file with 10")
    assert halving.model_agreement_limit() == 20.0
    tight = tmp_path / "limits.toml"
    tight.write_text('[[spec]]\nname = "model_agreement"\nfigure = "loop.model_error_pct"\nmax = 10\n')
    logs = pair(tmp_path, coarse={"model_error_pct": 6.7}, fine={"model_error_pct": 2.3})
    assert halving.main([*logs]) == 0
    assert halving.main([*logs, "--limits", str(tight)]) == 1
    tight.write_text('[[spec]]\nname = "dj_slow"\nmax = 6\n')
    assert halving.main([*logs, "--limits", str(tight)]) == 1
    assert halving.main([*logs, "--limits", str(tmp_path / "absent.toml")]) == 1


def test_power_moves_are_taken_against_the_finer_step(tmp_path):
    print("halving: power_mw moving 12 %, and 4.4 mW against 40 and 44.4 mW")
    for coarse, fine, passed in ((44.8, 40.0, False), (44.4, 40.0, False), (40.0, 44.4, True), (40.0, 41.0, True)):
        logs = pair(tmp_path, coarse={"power_mw": coarse}, fine={"power_mw": fine})
        row = rows_of(logs)["power_mw"]
        assert float(row.measure.split()[0]) == pytest.approx(100 * abs(fine - coarse) / fine, abs=0.01)
        assert row.passed is passed
        assert both_orders(logs) == (0 if passed else 1)


def test_dj_is_judged_only_when_named(tmp_path):
    print("halving: dj_pp_ps moving 25 %, named and not")
    logs = pair(tmp_path, coarse={"dj_pp_ps": 2.0}, fine={"dj_pp_ps": 1.6})
    assert both_orders(logs) == 0
    assert both_orders(logs, "--figures", JUDGED) == 1
    assert both_orders(logs, "--figures", ",power_mw,model_error_pct") == 0


def test_steps_that_are_not_halved_fail(tmp_path):
    print("halving: 5 against 2 ps and 5 against 5 ps")
    coarse = write_log(tmp_path / "5.log", 5, BASE)
    for step in (2, 5, 1.25):
        other = write_log(tmp_path / f"other_{step}.log", step, BASE)
        with pytest.raises(ValueError, match="not half"):
            rows_of([coarse, other])
        assert both_orders([coarse, other]) == 1


def test_a_chain_of_halvings_judges_each(tmp_path, capsys):
    print("halving: 5, 2.5 and 1.25 ps")
    logs = [write_log(tmp_path / f"{step}.log", step, BASE) for step in (2.5, 5, 1.25)]
    assert halving.main(logs) == 0
    shown = capsys.readouterr().out
    assert "halving: 6 of 6 judged rows pass" in shown
    assert "5/2.5" in shown and "2.5/1.25" in shown


@pytest.mark.parametrize("entry", ["0.0x2/0.010", "0.012", "nan/0.010", "0.012/", "0.012/inf", "", "0.012/0.010/0.1"])
def test_a_garbled_trace_entry_fails(tmp_path, capsys, entry):
    coarse, fine = pair(tmp_path)
    text = Path(fine).read_text()
    Path(fine).write_text(text.replace("0.0060/0.0054, ", f"{entry}, "))
    assert both_orders([coarse, fine]) == 1
    assert "garbled response entry" in capsys.readouterr().err


def test_a_missing_or_doubled_trace_line_fails(tmp_path, capsys):
    print("halving: no trace line, two trace lines, an empty trace and traces of 12 and 11 cycles")
    coarse, fine = pair(tmp_path)
    lines = Path(fine).read_text().splitlines(keepends=True)
    Path(fine).write_text("".join(line for line in lines if "response to the step" not in line))
    assert both_orders([coarse, fine]) == 1
    assert "no response trace line" in capsys.readouterr().err
    Path(fine).write_text("".join(lines + [lines[1]]))
    assert both_orders([coarse, fine]) == 1
    assert "2 response trace lines" in capsys.readouterr().err
    Path(fine).write_text("".join(line if "response to the step" not in line else
                                  "loop: response to the step, transistors against the model (ps): \n"
                                  for line in lines))
    assert both_orders([coarse, fine]) == 1
    coarse, fine = pair(tmp_path, BASE, BASE[:-1])
    assert both_orders([coarse, fine]) == 1
    assert "12 cycles" in capsys.readouterr().err


@pytest.mark.parametrize("name", ["power_mw", "model_error_pct", "dj_pp_ps", "lock_fine", "fine_gain_khz",
                                  "time_step_ps"])
def test_a_missing_figure_fails(tmp_path, capsys, name):
    coarse, fine = pair(tmp_path)
    lines = Path(coarse).read_text().splitlines(keepends=True)
    Path(coarse).write_text("".join(line for line in lines if not line.startswith(f"{name} = ")))
    assert both_orders([coarse, fine], "--figures", JUDGED) == 1
    assert f"no {name} line" in capsys.readouterr().err


@pytest.mark.parametrize("value", ["forty", "nan", "inf", "-0", "4O.7"])
def test_a_garbled_figure_fails(tmp_path, value):
    key = "time_step_ps" if value == "-0" else "power_mw"
    coarse, fine = pair(tmp_path)
    text = Path(fine).read_text()
    Path(fine).write_text(text.replace(f"{key} = {40.7 if key == 'power_mw' else 2.5}", f"{key} = {value}"))
    assert Path(fine).read_text() != text
    assert both_orders([coarse, fine]) == 1


def test_missing_logs_and_bad_options_fail(tmp_path, capsys):
    print("halving: an absent log, one log, two runs in one log, an unknown figure and no figure")
    coarse, fine = pair(tmp_path)
    assert halving.main([coarse, str(tmp_path / "absent.log")]) == 1
    assert "no such log" in capsys.readouterr().err
    assert halving.main([coarse]) == 1
    assert "two steps" in capsys.readouterr().err
    Path(fine).write_text(Path(fine).read_text() + "power_mw = 40.1\n")
    assert halving.main([coarse, fine]) == 1
    assert "two power_mw lines" in capsys.readouterr().err
    coarse, fine = pair(tmp_path)
    assert halving.main([coarse, fine, "--figures", "model_error_pct,transistor_response_ps"]) == 1
    assert "no halving rule for transistor_response_ps" in capsys.readouterr().err
    assert halving.main([coarse, fine, "--figures", ","]) == 1
    assert "no figure to judge" in capsys.readouterr().err
    assert math.isfinite(halving.read_log(coarse).step_ps)
