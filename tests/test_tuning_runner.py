"""Tests of the tuning bench's deck runner"""

import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

from aegquadclock.spicerun import BenchError
from raw_files import write_columns

BENCH = Path(__file__).resolve().parents[1] / "benches" / "tuning.py"

HOT = ("Using KLU as Direct Linear Solver\nDoing analysis at TEMP = 125.000000 and TNOM = 27.000000\n"
       "Transient timepoints = 400\n")


def load_bench():
    spec = importlib.util.spec_from_file_location("tuning_bench", BENCH)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = load_bench()


@pytest.fixture
def folders(tmp_path, stand_in_ngspice):
    stock, work = tmp_path / "stock", tmp_path / "work"
    stock.mkdir()
    work.mkdir()
    return stock, work


def stand_in(stock, name, log, raws=None, code=0):
    """Deck text that makes the stand-in print log and copy in the raws, written beforehand as {file: (stop, level)}."""
    raws = raws or {}
    (stock / f"{name}.txt").write_text(log)
    for raw, (stop, level) in raws.items():
        time = np.linspace(0, stop, 11)
        write_columns(stock / raw, {"time": time, "vd": np.full_like(time, level)})
    return f"stand-in {stock / f'{name}.txt'} {code} " + " ".join(str(stock / raw) for raw in raws)


def two_runs(stop=2e-9):
    return [bench.Run(0, 0, 0.05, stop, 0.4e-9), bench.Run(0, 1, 0.05, stop, 0.4e-9)]


def test_decks_come_back_in_the_given_order_with_their_waveforms(folders):
    stock, work = folders
    short = stand_in(stock, "short", HOT, {"short_000.raw": (2e-9, 1.0), "short_001.raw": (2e-9, 2.0)})
    long = stand_in(stock, "long", HOT, {"long_000.raw": (42e-9, 3.0)})
    decks = {"short": bench.Deck(short, two_runs(), cost=4e-9),
             "long": bench.Deck(long, [bench.Run(16, 1024, 0.05, 42e-9, 0.4e-9)], cost=42e-9)}
    found = bench.run_decks({"work": work, "temp": 125.0}, decks)
    assert list(found) == ["short", "long"]
    assert [float(data["vd"][0]) for data in found["short"][0]] == [1.0, 2.0]
    assert float(found["long"][0][0]["vd"][-1]) == 3.0
    assert found["long"][1].points == 400


def test_a_bank_deck_gives_its_one_waveform(folders):
    stock, work = folders
    text = stand_in(stock, "bank", HOT, {"bank.raw": (14e-9, 0.5)})
    found = bench.run_decks({"work": work, "temp": 125.0}, {"bank": bench.Deck(text, stop=14e-9)})
    assert float(found["bank"][0]["time"][-1]) == pytest.approx(14e-9)


def test_a_failed_deck_fails_the_stage_once_the_others_have_ended(folders):
    stock, work = folders
    bad = stand_in(stock, "bad", HOT + "doAnalyses: TRAN:  Timestep too small; time = 3.3e-09\n")
    good = stand_in(stock, "good", HOT, {"good_000.raw": (2e-9, 1.0), "good_001.raw": (2e-9, 1.0)})
    decks = {"bad": bench.Deck(bad, two_runs(), cost=9e-9), "good": bench.Deck(good, two_runs(), cost=1e-9)}
    with pytest.raises(BenchError, match="ngspice failed on bad"):
        bench.run_decks({"work": work, "temp": 125.0}, decks)
    assert (work / "good_001.raw").is_file()


def test_a_deck_at_another_temperature_fails(folders):
    stock, work = folders
    cold = HOT.replace("125.000000", "-40.000000")
    text = stand_in(stock, "cold", cold, {"cold_000.raw": (2e-9, 1.0), "cold_001.raw": (2e-9, 1.0)})
    with pytest.raises(BenchError, match="cold ran at \\[-40.0\\] C, not 125 C"):
        bench.run_decks({"work": work, "temp": 125.0}, {"cold": bench.Deck(text, two_runs())})


def test_a_drift_deck_is_checked_at_its_own_temperature(folders):
    stock, work = folders
    cold = HOT.replace("125.000000", "-40.000000")
    text = stand_in(stock, "drift", cold, {"drift_000.raw": (2e-9, 1.0), "drift_001.raw": (2e-9, 1.0)})
    found = bench.run_decks({"work": work, "temp": 125.0}, {"drift": bench.Deck(text, two_runs(), temperature=-40.0)})
    assert len(found["drift"][0]) == 2


def test_a_run_that_stops_short_fails(folders):
    stock, work = folders
    text = stand_in(stock, "cut", HOT, {"cut_000.raw": (2e-9, 1.0), "cut_001.raw": (1e-9, 1.0)})
    with pytest.raises(BenchError, match="cut: run 1 stopped at 1e-09 s"):
        bench.run_decks({"work": work, "temp": 125.0}, {"cut": bench.Deck(text, two_runs())})


def test_a_missing_waveform_fails_and_an_old_one_is_not_read(folders):
    stock, work = folders
    write_columns(work / "stale_001.raw", {"time": np.linspace(0, 2e-9, 5), "vd": np.ones(5)})
    text = stand_in(stock, "stale", HOT, {"stale_000.raw": (2e-9, 1.0)})
    with pytest.raises(BenchError, match="stale: run 1 wrote no waveform"):
        bench.run_decks({"work": work, "temp": 125.0}, {"stale": bench.Deck(text, two_runs())})


def test_the_operating_point_is_read_from_its_raw(tmp_path):
    columns = {"v(vbn)": [0.9006]}
    columns.update({f"v({node})": [1.0 + k] for k, node in enumerate(bench.OPERATING_NODES[1:])})
    columns.update({"i(vscc)": [3.474e-3], "i(vsdd)": [3.3e-5], "ic_xq3": [3.28e-3], "ic_xqt3": [3.5e-10],
                    "ic_xqt4": [6.2e-10]})
    write_columns(tmp_path / "corners_0_op.raw", {name: np.array(value) for name, value in columns.items()})
    point = bench.operating_point({"work": tmp_path}, "corners_0")
    assert point["v(vbn)"] == pytest.approx(0.9006)
    assert point["v(xdco.bn)"] == pytest.approx(1.0 + len(bench.OPERATING_NODES) - 2)
    assert point["i(vscc)"] == pytest.approx(3.474e-3)
    assert point["@q.xdco.xq3.qnpn13g2[ic]"] == pytest.approx(3.28e-3)
    with pytest.raises(BenchError, match="corners_1 wrote no operating point"):
        bench.operating_point({"work": tmp_path}, "corners_1")


SLOW = {name: 0.8 + 0.01 * index for index, name in enumerate(bench.SLOW_NODES)}
CONFIG = {"SIGNOFF_HEADER": "/corner/header.spice", "SIGNOFF_NETLIST": str(BENCH), "corner": "tt", "vdd": 1.2}


def test_a_deck_writes_each_run_under_its_own_name():
    print("two runs, the first from its own operating point, the second from set slow nodes")
    runs = [bench.Run(0, 0, 0.05, 2e-9, 0.4e-9), bench.Run(16, 1024, 0.02, 41.6e-9, 0.4e-9, then=(15, 1024), start=SLOW)]
    text = bench.deck(CONFIG, "edges_3", runs, operating_point=True)
    assert "write edges_3_000.raw vd" in text and "write edges_3_001.raw vd" in text
    assert "write edges_3_op.raw v(vbn)" in text
    assert text.count(f"\ntran {bench.STEP:g} 2e-09 0 {bench.STEP:g}") == 1
    assert text.count(f"\ntran {bench.STEP:g} 4.16e-08 0 {bench.STEP:g}") == 1
    assert "\nop\n" not in bench.deck(CONFIG, "edges_4", runs[1:])


def test_a_deck_takes_the_corner_and_parameters_of_its_first_run():
    print("the deck file's corner block and .param lines carry the run's own")
    runs = [bench.Run(3, 7, 0.025, 1.6e-9, 0.4e-9, start=SLOW)]
    text = bench.deck(CONFIG, "bands_0", runs, temperature=-40.0)
    corner = text[text.index("* begin corner"):text.index("* end corner")]
    assert '.include "/corner/header.spice"\n.temp -40\n' in corner and ".lib" not in corner
    assert ".param coarse=3 fine=7 next_coarse=3 next_fine=7 change=1.6e-09" in text
    assert ".param kick=0.025" in text
    assert f"fxh={SLOW['fxh']:.7g}" in text and f"vbb={SLOW['vbb']:.7g}" in text
    assert ".options method=trap noopiter\n" in text
    assert f'.include "{bench.ROOT / "spice" / "coil.spice"}"' in text
    assert "alterparam" not in text and "\nreset\n" not in text


def test_a_later_run_sets_its_sources_in_place():
    print("a later run alters its code sources and kick, with no reset, so its operating point starts warm")
    runs = [bench.Run(0, 0, 0.05, 2e-9, 0.8e-9, start=SLOW),
            bench.Run(16, 1024, 0.02, 42e-9, 0.8e-9, then=(15, 1024), start=SLOW)]
    control = bench.deck(CONFIG, "settle", runs).split("\n.control\n")[1]
    later = control.split('echo "run 0 done"')[1]
    change = f"{bench.CHANGE_AT:.7g}"
    edge = f"{bench.CHANGE_AT + 50e-12:.7g}"
    assert f"alter @vc4[pwl] = [ 0 1.2 {change} 1.2 {edge} 0 ]" in later
    assert f"alter @vc3[pwl] = [ 0 0 {change} 0 {edge} 1.2 ]" in later
    assert f"alter @vf10[pwl] = [ 0 1.2 {change} 1.2 {edge} 1.2 ]" in later
    assert f"alter @vf9[pwl] = [ 0 0 {change} 0 {edge} 0 ]" in later
    assert "alter @ikick[pwl] = [ 0 0 1e-12 0.02 2.1e-11 0.02 2.2e-11 0 ]" in later
    assert "reset" not in control and "alterparam" not in control
    assert later.index("alter @ikick") < later.index("tran ")


def test_a_deck_with_no_slow_nodes_starts_from_its_own_operating_point():
    runs = [bench.Run(12, 1024, 0.02, 3.5e-9, 1.2e-9), bench.Run(16, 1024, 0.02, 3.5e-9, 1.2e-9)]
    text = bench.deck(CONFIG, "drift", runs, temperature=125.0)
    control = text.split("\n.control\n")[1]
    for name, node in bench.SLOW_NODES.items():
        assert f"let start_{name} = v({node})\nalterparam {name} = $&start_{name}" in control
    assert control.count("\nreset\n") == 1
    assert control.index("\nop\n") < control.index("\nreset\n") < control.index("\ntran ")


def test_a_parameter_the_deck_file_lacks_fails(tmp_path):
    deck = tmp_path / "short.sp"
    deck.write_text("* title\n* begin corner\n.lib x\n* end corner\n.param coarse=1\n.control\n.endc\n")
    with pytest.raises(BenchError, match="short.sp: parameter fine is set 0 times"):
        bench.from_file(deck, ".include h", {"coarse": 2, "fine": 3}, "")
    deck.write_text("* title\n.param coarse=1\n.control\n.endc\n")
    with pytest.raises(BenchError, match="short.sp: the deck holds 0 blocks named corner"):
        bench.from_file(deck, ".include h", {"coarse": 2}, "")


def test_the_bank_deck_sets_its_drive_and_codes():
    text, stop = bench.bank_deck(CONFIG, "bank", 4.0043e9, 0.342, SLOW)
    assert ".param coarse=16 first=1023 second=1024 third=1025 change=1.5e-09" in text
    assert ".param frequency=4.0043e+09 swing=0.342" in text
    assert f"tran {bench.STEP:g} {stop:g} 0 {bench.STEP:g}" in text
    assert "write bank.raw v(drivep) v(driven) i(vsp0) i(vsn0)" in text and "i(vsp4) i(vsn4)" in text


def tank_run(stop=4e-9, frequency=4.4e9, swing=0.34, offset=0.0):
    time = np.arange(0.0, stop, 5e-12)
    vd = swing * np.sin(2 * np.pi * frequency * time)
    data = {"time": time, "vd": vd}
    for index, (name, node) in enumerate(bench.SLOW_NODES.items()):
        ripple = 0.5 * vd if name.startswith("fx") else -0.5 * vd if name.startswith("fy") else 0.001 * vd
        data[f"v({node})"] = 0.8 + 0.01 * index + offset + ripple
    return data


def test_slow_averages_are_taken_over_whole_cycles():
    print("inner nodes that carry half the tank's swing average to their own level")
    found = bench.slow_averages(tank_run())
    for index, name in enumerate(bench.SLOW_NODES):
        assert found[name] == pytest.approx(0.8 + 0.01 * index, abs=2e-4)


def test_slow_averages_need_a_whole_cycle():
    data = tank_run(frequency=0.8e9)
    with pytest.raises(BenchError, match="no whole tank cycle"):
        bench.slow_averages(data)


def corner_starts():
    corners = {(0, 0): (4.42e9, 0.342), (0, bench.FULL): (4.28e9, 0.317),
               (bench.TOP_COARSE, 0): (3.72e9, 0.363), (bench.TOP_COARSE, bench.FULL): (3.63e9, 0.345)}
    return bench.Starts({code: {"frequency": frequency, "amplitude": swing,
                                "slow": {name: 0.8 + (code[0] == 0) * 0.01 for name in bench.SLOW_NODES}}
                         for code, (frequency, swing) in corners.items()})


def test_starts_meet_the_corner_codes():
    print("the blends give back the four corner codes")
    starts = corner_starts()
    assert starts.frequency(0, 0) == pytest.approx(4.42e9)
    assert starts.frequency(bench.TOP_COARSE, bench.FULL) == pytest.approx(3.63e9)
    assert starts.amplitude(0, bench.FULL) == pytest.approx(0.317)
    assert starts.amplitude(bench.TOP_COARSE, 0) == pytest.approx(0.363)
    assert starts.slow(0, 0)["fxh"] == pytest.approx(0.81)
    assert starts.slow(bench.TOP_COARSE, 0)["vbb"] == pytest.approx(0.80)


def test_starts_follow_the_tail_and_the_bank():
    print("1/f^2 linear along the coarse code, the swing stepping with the tail's units")
    starts = corner_starts()
    halfway = 0.5 * (4.42e9 ** -2 + 3.72e9 ** -2)
    assert starts.frequency(15.5, 0) == pytest.approx(halfway ** -0.5)
    assert [bench.tail_units(code) for code in (0, 7, 8, 16, 24, 31)] == [30, 30, 38, 45, 53, 53]
    assert starts.amplitude(8, 0) > starts.amplitude(7, 0) * 1.2
    assert starts.amplitude(16, 0) > starts.amplitude(15, 0) * 1.1
    run = starts.run(8, 0, 2e-9, 0.8e-9)
    omega = 2 * np.pi * starts.frequency(8, 0)
    assert run.kick == pytest.approx(bench.KICK_SHARE * starts.amplitude(8, 0) / (omega ** 2 * 0.8e-9 * 21e-12))
    assert run.start == starts.slow(8, 0)


def klu_losing(monkeypatch, lost, error="Error: The operating point could not be simulated successfully."):
    """spicerun.run_many through the stand-in, where the decks named in lost fail with error while they ask for KLU."""
    real = bench.spicerun.run_many
    calls = []

    def run_many(work, decks, processes, raws=None, ended=None):
        calls.append(sorted(decks))
        failing = {name for name, text in decks.items()
                   if name in lost and re.search(r"(?im)^\.options\b.*\bklu\b", text)}
        found = real(work, {name: text for name, text in decks.items() if name not in failing}, processes,
                     raws=raws, ended=ended)
        for name in failing:
            (work / f"{name}.log").write_text("Using KLU as Direct Linear Solver\n")
            ended(name, BenchError(f"ngspice failed on {name}: {error}"))
        if failing:
            raise BenchError(f"ngspice failed on {sorted(failing)[0]}: {error}")
        return found

    monkeypatch.setattr(bench.spicerun, "run_many", run_many)
    return calls


def test_a_deck_whose_klu_operating_point_fails_runs_again_on_the_default_solver(folders, monkeypatch, capsys):
    stock, work = folders
    calls = klu_losing(monkeypatch, {"bank"})
    bank = stand_in(stock, "bank", HOT.replace("Using KLU as Direct Linear Solver\n", ""), {"bank.raw": (14e-9, 0.5)})
    good = stand_in(stock, "good", HOT, {"good_000.raw": (2e-9, 1.0), "good_001.raw": (2e-9, 1.0)})
    decks = {"bank": bench.Deck(bank + "\n.options method=trap noopiter klu reltol=1e-5\n", stop=14e-9, cost=14e-9),
             "good": bench.Deck(good + "\n.options method=trap klu\n", two_runs(), cost=1e-9)}
    found = bench.run_decks({"work": work, "temp": 125.0}, decks)
    assert calls == [["bank", "good"], ["bank"]]
    assert float(found["bank"][0]["time"][-1]) == pytest.approx(14e-9)
    assert float(found["good"][0][1]["vd"][0]) == 1.0
    assert (work / "bank_klu.log").is_file()
    said = capsys.readouterr().err
    assert "bank_klu.log" in said and "Error" not in said and "bank failed" not in said


def test_a_deck_that_fails_on_both_solvers_fails(folders, monkeypatch, capsys):
    stock, work = folders
    klu_losing(monkeypatch, {"bank"})
    bank = stand_in(stock, "bank", HOT + "Error: The operating point could not be simulated successfully.\n", code=1)
    with pytest.raises(BenchError, match="ngspice failed on bank"):
        bench.run_decks({"work": work, "temp": 125.0},
                        {"bank": bench.Deck(bank + "\n.options method=trap klu\n", stop=14e-9)})
    assert capsys.readouterr().err.count("bank failed") == 1


def test_a_klu_deck_that_fails_on_a_time_step_is_not_run_again(folders, monkeypatch):
    stock, work = folders
    calls = klu_losing(monkeypatch, {"bank"}, error="doAnalyses: TRAN:  Timestep too small; time = 3.3e-09")
    bank = stand_in(stock, "bank", HOT, {"bank.raw": (14e-9, 0.5)})
    with pytest.raises(BenchError, match="Timestep too small"):
        bench.run_decks({"work": work, "temp": 125.0},
                        {"bank": bench.Deck(bank + "\n.options method=trap klu\n", stop=14e-9)})
    assert calls == [["bank"]]
