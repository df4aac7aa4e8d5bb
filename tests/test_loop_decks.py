"""Loop bench deck files"""

import re
from pathlib import Path

import pytest

from bench_modules import load

loop = load("loop")

START = {"tankp": 2.519, "tankn": 2.477, "fxh": 0.868, "fxl": 0.868, "fyh": 0.827, "fyl": 0.827,
         "vbn": 0.9795, "vbb": 2.2276, "vbr": 1.7241, "tailc": 1.0523, "vbd": 1.0217, "vbdr": 1.7638}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


@pytest.fixture
def run_folder(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(".param vdd=1.2\n.param vcc=2.5\n")
    netlist.write_text("* cells\n")
    settings = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_CORNER": "tt"}
    return settings, tmp_path


def pair_deck(settings, work, step):
    parameters = {**loop.transistor_parameters(15, 69413000, 3.5e-9, 140e-9, START), "tstep": step}
    return loop.deck(settings, work, "pair", "transistors", parameters, loop.logic_arguments(15, 69413000, (23715, 198)))


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def source_times(text, source):
    """Every corner time of a PWL source, its brace expressions evaluated with the deck's .param values."""
    values = {"vdd": 1.2, "vcc": 2.5}
    values.update({key: number(value) for key, value in re.findall(r"^\.param (\w+)=(\S+)$", text, re.MULTILINE)})
    joined = re.sub(r"\n\+", " ", text)
    line = next(line for line in joined.splitlines() if line.startswith(f"{source} "))
    points = re.findall(r"\{[^}]*\}|[-+0-9.eE]+[fpnum]?", line[line.index("pwl(") + 4:])
    fields = [eval(point[1:-1], {}, values) if point.startswith("{") else number(point) for point in points]
    return sorted(round(when * 1e15) for when in fields[0::2])


def test_every_deck_file_takes_the_parameters_the_bench_sets(run_folder):
    print("decks: the pair, the jitter run, the anchor, the sweep, the settling run and both detector decks")
    settings, work = run_folder
    loop.probed_core(work)
    loop.detector_core(work)
    arguments = loop.logic_arguments(15, 69413000, (23715, 198))
    texts = [
        pair_deck(settings, work, 20e-12),
        loop.deck(settings, work, "lock", "lock", loop.transistor_parameters(15, 69413000, 3.5e-9, 540e-9, START),
                  arguments),
        loop.deck(settings, work, "anchor", "anchor", {"coarse": 15, "fine": 1059, "tstop": 18e-9, "tmax": 5e-12,
                                                       "tlead": 4e-9, **loop.start_parameters(START)}),
        loop.deck(settings, work, "oscillator", "sweep", {"coarse": 15, "fine": 512, "tstop": 20e-9, "tmax": 5e-12,
                                                          "tlead": 6e-9, **loop.start_parameters(START)}),
        loop.settling_deck(settings, work, 15, 69413000, (23715, 198),
                           4e9 - 5e4 * __import__("numpy").arange(2048), 1e-10, 2e-9, 1e-6, "settling"),
        loop.deck(settings, work, "detector", "detector", {"lead": 5e-11, "tref": 2e-9, "tper": 8e-9,
                                                           "tstop": 5.8e-9, "tmax": 5e-11, "tlead": 2e-9}),
        loop.deck(settings, work, "detector_divider", "divider", {"tref": 1.3e-9, "reference": 1, "tper": 8e-9,
                                                                  "tstop": 4.3e-9, "tmax": 5e-12, "tlead": 1.3e-9}),
    ]
    for text in texts:
        includes = [path.strip('"') for path in re.findall(r"^\.include (\S+)$", text, re.MULTILINE)]
        assert includes[:2] == [settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"]]
        assert all(Path(path).is_file() for path in includes)
        assert ".meas tran lead_in" in text
    assert all(".options method=trap klu" in text for text in texts if "d_osc" not in text)
    assert '"+hold=1"' in texts[0] and '"loop_cosim.vvp"' in texts[0]
    assert "write transistors.raw" in texts[0]


def test_a_parameter_or_argument_the_deck_lacks_fails(run_folder):
    print("decks: a misnamed parameter and a missing d_cosim argument must fail")
    settings, work = run_folder
    with pytest.raises(loop.BenchError):
        loop.deck(settings, work, "detector", "detector", {"lead_time": 5e-11})
    with pytest.raises(loop.BenchError):
        loop.deck(settings, work, "pair", "pair", {"tstep": 2e-11}, {"gain": 3})


def test_both_runs_of_the_pair_hold_the_same_breakpoints(run_folder):
    print("decks: the +20 ps and -20 ps runs carry each other's reference edges")
    settings, work = run_folder
    loop.probed_core(work)
    plus, minus = pair_deck(settings, work, 20e-12), pair_deck(settings, work, -20e-12)
    plus_times = source_times(plus, "vref") + source_times(plus, "vshadow")
    minus_times = source_times(minus, "vref") + source_times(minus, "vshadow")
    assert sorted(plus_times) == sorted(minus_times)

    # Move the stepped edges, and leave the earlier ones
    step_edge = round((3.5e-9 + loop.STEP_EDGE * 8e-9 + 20e-12) * 1e15)
    assert step_edge in source_times(plus, "vref") and step_edge not in source_times(minus, "vref")
    assert round((3.5e-9 + 8e-9) * 1e15) in source_times(minus, "vref")
    assert len(source_times(plus, "vref")) == 1 + 4 * (loop.STEP_EDGE + loop.RESPONSE_CYCLES + 1)


def test_the_reference_lands_within_a_period_of_the_start():
    print("placement: the earliest fb edge that leaves the first reference edge after 0.5 ns")
    fb = 3.76e-9 + 8e-9 * __import__("numpy").arange(3)
    delay = loop.place_reference((fb, 4e9), 4e9, 0.15e-9, 47e-12, -2e-12, -1e-12)
    assert delay == pytest.approx(fb[1] - 2e-12 - 8e-9 - 0.15e-9 - 47e-12 + 1e-12)
    assert loop.EARLIEST_REFERENCE <= delay < loop.EARLIEST_REFERENCE + 8e-9
    with pytest.raises(loop.BenchError):
        loop.place_reference((fb[:1], 4e9), 4e9, 0.15e-9, 47e-12, -2e-12, -1e-12)


def test_self_heating_nodes_follow_their_block_into_the_loop(run_folder):
    print("start: the oscillator deck's self-heating nodes renamed under pll_core, and written as .ic lines")
    settings, work = run_folder
    renamed = loop.loop_nodes({"xc2c_d2.xq1.t": 3.5, "xc2c_dummy.xq1.t": 3.4, "xdco.xq1.t": 12.3})
    assert renamed == {"xpll.xc2c.xq1.t": 3.5, "xpll.xc2cq.xq1.t": 3.4, "xpll.xdco.xq1.t": 12.3}
    with pytest.raises(loop.BenchError):
        loop.loop_nodes({"xdiv8.xq1.t": 1.0})
    text = pair_deck(settings, work, 20e-12)
    assert f".include {work / 'transistors_thermal.spice'}" in text
    written = loop.thermal_start(work, "anchor", renamed).read_text()
    assert ".ic v(xpll.xc2cq.xq1.t)=3.4" in written and written.count(".ic") == 3


def fake_runs(monkeypatch, failing):
    """spicerun.run_many whose decks named in failing lose their operating point on KLU alone."""
    calls = []

    def run_many(work, decks, processes, raws=None, ended=None):
        calls.append(sorted(decks))
        outcomes, first = {}, None
        for name, text in decks.items():
            klu = "klu" in text
            (Path(work) / f"{name}.log").write_text("Using KLU\n" if klu else "")
            if name in failing and (klu or failing[name] == "always"):
                outcome = loop.BenchError(f"ngspice failed on {name}: Error: The operating point could not be "
                                          "simulated successfully.")
                first = first or outcome
            else:
                outcome = loop.spicerun.Run(name, "Using KLU\nlead_in = 1e-9\n" if klu else "lead_in = 1e-9\n",
                                            10.0, 100, 5.0)
            outcomes[name] = outcome
            if ended:
                ended(name, outcome)
        if first:
            raise first
        return outcomes

    monkeypatch.setattr(loop.spicerun, "run_many", run_many)
    return calls


DECK = "* deck\n.options method=trap klu\n.end\n"


def test_a_deck_whose_klu_operating_point_fails_runs_again_on_the_default_solver(monkeypatch, tmp_path, capsys):
    print("solver: the minus run loses its operating point on KLU and runs again without it")
    calls = fake_runs(monkeypatch, {"minus": "klu"})
    found = loop.run_side_by_side(tmp_path, {"plus": DECK, "minus": DECK})
    assert calls == [["minus", "plus"], ["minus"]]
    assert set(found) == {"plus", "minus"}
    assert (tmp_path / "minus_klu.log").is_file()
    said = capsys.readouterr().err
    assert "minus_klu.log" in said and "Error" not in said


def test_a_failure_on_both_solvers_fails(monkeypatch, tmp_path):
    fake_runs(monkeypatch, {"minus": "always"})
    with pytest.raises(loop.BenchError, match="operating point"):
        loop.run_side_by_side(tmp_path, {"plus": DECK, "minus": DECK})


def test_an_operating_point_without_klu_is_not_run_again(monkeypatch, tmp_path):
    calls = fake_runs(monkeypatch, {"plus": "always"})
    with pytest.raises(loop.BenchError):
        loop.run_side_by_side(tmp_path, {"plus": "* deck\n.options method=trap\n.end\n"})
    assert calls == [["plus"]]
