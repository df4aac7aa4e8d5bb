"""Blocks bench helper tests"""

import numpy as np
import pytest

from bench_modules import load

bench = load("blocks")


def test_coil_inductance_is_the_sum_of_the_series_inductors(tmp_path, monkeypatch):
    print("0.4 nH a side gives 0.8 nH; a coil file without them fails")
    assert bench.coil_inductance() == pytest.approx(0.8e-9)
    garbled = tmp_path / "coil.spice"
    garbled.write_text(".subckt coil p n ct\nlp p mp 0.4n\n.ends\n")
    monkeypatch.setattr(bench, "COIL", garbled)
    with pytest.raises(bench.BenchError):
        bench.coil_inductance()
    monkeypatch.setattr(bench, "COIL", tmp_path / "missing.spice")
    with pytest.raises(bench.BenchError):
        bench.coil_inductance()


def test_klu_is_found_only_on_an_options_line():
    print("klu on .options counts, in a comment it does not")
    assert bench.uses_klu("* deck\n.options method=trap klu rshunt=1e9\n")
    assert not bench.uses_klu("* deck\n* klu breaks .noise\n.options method=trap\n")


def test_static_runs_cover_the_band_model_and_the_fine_curve():
    print("every simulated band at fine 1024, every fine code not read from another run")
    runs = bench.static_runs()
    bands = {coarse for name, coarse, fine in runs if name.startswith("bands_")}
    assert bands == set(bench.bands.simulated_codes())
    assert all(fine == bench.fit.MID for name, _, fine in runs if name.startswith("bands_"))
    fine = {code for name, coarse, code in runs if name.startswith("fine_")}
    assert fine == set(bench.FINE_CODES) - {bench.fit.MID, *bench.TAIL_CODES}
    assert bench.fine_source(bench.fit.MID) == f"bands_{bench.TAIL_BAND:02d}"
    assert bench.fine_source(bench.TAIL_CODES[1]) == "tail_static_01"
    assert len({name for name, _, _ in runs}) == len(runs)


def test_kick_trains_land_on_every_24th_of_the_cycle():
    print("two trains at a 250.65 ps period, where 2.5 ns is not whole periods")
    period = 250.65e-12
    schedule, spacing = bench.kick_trains(period)
    times = np.concatenate(schedule)
    assert times.size == bench.KICKS
    phases = np.sort(((times - times[0]) / period) % 1.0)
    assert phases == pytest.approx(np.arange(bench.KICKS) / bench.KICKS, abs=1e-6)
    assert all(np.allclose(np.diff(train), spacing, rtol=0, atol=1e-16) for train in schedule)


def test_tank_kick_follows_the_tank_capacitance():
    print("a band 10 % higher takes 1/1.21 of the charge")
    state = {"kick": 0.04, "frequency": 4.0e9}
    assert bench.tank_kick(state, 4.0e9) == pytest.approx(0.04)
    assert bench.tank_kick(state, 4.4e9) == pytest.approx(0.04 / 1.21)
