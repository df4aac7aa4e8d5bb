"""Device rating measurement tests"""

import numpy as np
import pytest

from aegquadclock.ratings import devices, read_deck, worst_margin

NETLIST = """* rating test deck
.subckt pair inp inn out vcc gnd
xq1 out inp tail gnd npn13G2 Nx=1
xq2 vcc inn tail gnd npn13G2 Nx=1
xr1 vcc out gnd rppd w=1e-6 l=2e-6 m=1 b=0
xc1 out gnd cparasitic C=5f
.ends
.subckt stage a b vcc vdd gnd
xpair a b mid vcc gnd pair
xm1 mid a vdd vdd sg13_lv_pmos w=1u
+ l=0.13u ng=1
xm2 mid b gnd gnd sg13_hv_nmos w=1u l=0.45u
xc2 mid gnd cap_cmim w=5e-6 l=5e-6 m=1
.ends
xtop a b vcc vdd 0 stage
vsupply vcc 0 2.5
.control
run
.endc
.end
"""

TIME = np.linspace(0.0, 1e-9, 11)


def base_data():
    # Quiet levels, every device well inside its ratings
    flat = {
        "a": 1.7, "b": 1.7, "vcc": 2.5, "vdd": 1.2,
        "xtop.mid": 1.0, "xtop.xpair.tail": 0.8,
    }
    data = {f"v({node})": np.full_like(TIME, value) for node, value in flat.items()}
    data["time"] = TIME.copy()
    return data


def test_flattening():
    found = {path: (model, nodes) for path, model, nodes in devices(NETLIST)}
    assert set(found) == {"xtop.xpair.xq1", "xtop.xpair.xq2", "xtop.xm1", "xtop.xm2", "xtop.xc2"}
    assert found["xtop.xpair.xq1"][1] == {"c": "xtop.mid", "b": "a", "e": "xtop.xpair.tail", "bn": "0"}
    assert found["xtop.xm1"][1] == {"d": "xtop.mid", "g": "a", "s": "vdd", "b": "vdd"}


def test_known_answer():
    # The worst at rest is xq2's Vce of 2.5 - 0.8 = 1.7 V against 1.4 V
    margin = worst_margin(NETLIST, base_data())
    assert margin.device == "xtop.xpair.xq2"
    assert margin.pair == "c-e"
    assert margin.volts == pytest.approx(1.7)
    assert margin.margin_v == pytest.approx(-0.3)
    assert margin.rating_v == pytest.approx(1.4)


def test_thin_oxide_pair_and_sign():
    # Pull the shared node below ground so the thin pmos drain-to-gate pair is the worst
    data = base_data()
    data["v(xtop.xpair.tail)"] = np.full_like(TIME, 1.6)
    data["v(xtop.mid)"] = np.where(TIME > 0.5e-9, -0.6, 1.0)
    margin = worst_margin(NETLIST, data)
    assert margin.device == "xtop.xm1"
    assert margin.pair == "d-g"
    assert margin.volts == pytest.approx(2.3)
    assert margin.margin_v == pytest.approx(1.32 - 2.3)


def test_reverse_emitter_base():
    # A base 1.2 V below its emitter breaks the 1.0 V reverse Vbe rating
    data = base_data()
    data["v(xtop.xpair.tail)"] = np.full_like(TIME, 1.3)
    data["v(b)"] = np.full_like(TIME, 1.8)
    data["v(a)"] = np.full_like(TIME, 0.1)
    margin = worst_margin(NETLIST, data, within="xtop.xpair")
    assert (margin.device, margin.pair) == ("xtop.xpair.xq1", "e-b")
    assert margin.volts == pytest.approx(1.2)
    assert margin.margin_v == pytest.approx(-0.2)


@pytest.mark.parametrize("first", ["xq1", "xq2"])
def test_worst_in_both_orders(first):
    # Unequal Vce peaks in each order, the larger must win
    data = base_data()
    data["v(xtop.xpair.tail)"] = np.full_like(TIME, 1.3)
    large = np.where(np.arange(TIME.size) == 4, 2.6, 2.0)
    small = np.where(np.arange(TIME.size) == 7, 2.4, 2.0)
    data["v(xtop.mid)"] = large if first == "xq1" else small
    data["v(vcc)"] = small if first == "xq1" else large
    margin = worst_margin(NETLIST, data, within="xtop.xpair")
    assert margin.device == f"xtop.xpair.{first}"
    assert margin.volts == pytest.approx(1.3)
    assert margin.margin_v == pytest.approx(0.1)


def test_start_skips_earlier_points():
    # A spike before start must not count, the same spike after it must
    data = base_data()
    spike = np.where(np.arange(TIME.size) == 2, 3.0, 1.0)
    data["v(xtop.mid)"] = spike
    early = worst_margin(NETLIST, data, start=0.5e-9, within="xtop.xpair")
    late = worst_margin(NETLIST, data, within="xtop.xpair")
    assert early.volts == pytest.approx(1.7)
    assert (late.device, late.volts) == ("xtop.xpair.xq1", pytest.approx(2.2))


def test_mim_rating():
    # Only the capacitor sees a large voltage
    data = base_data()
    data["v(xtop.mid)"] = np.full_like(TIME, -16.0)
    margin = worst_margin(NETLIST, data, within="xtop.xc2")
    assert margin.margin_v == pytest.approx(-1.0)
    assert margin.rating_v == 15.0


def test_missing_node_fails():
    data = base_data()
    del data["v(xtop.xpair.tail)"]
    with pytest.raises(KeyError, match="xtop.xpair.tail"):
        worst_margin(NETLIST, data)


def test_missing_time_and_empty_window_fail():
    data = base_data()
    with pytest.raises(ValueError):
        worst_margin(NETLIST, data, start=2e-9)
    del data["time"]
    with pytest.raises(KeyError):
        worst_margin(NETLIST, data)


def test_not_finite_fails():
    data = base_data()
    data["v(a)"][3] = np.nan
    with pytest.raises(ValueError, match="finite"):
        worst_margin(NETLIST, data)


@pytest.mark.parametrize("text", [
    NETLIST.replace("sg13_hv_nmos", "sg13_xx_nmos"),
    NETLIST.replace(".ends\n.subckt stage", ".subckt stage"),
    NETLIST.replace("xtop a b vcc vdd 0 stage", "xtop a b vcc 0 stage"),
    NETLIST + "m9 a b 0 0 nmos1\n",
    "vsupply vcc 0 2.5\n",
])
def test_garbled_netlist_fails(text):
    with pytest.raises(ValueError):
        worst_margin(text, base_data())


def test_read_deck_inlines_and_fails_on_missing(tmp_path):
    (tmp_path / "cells.spice").write_text(NETLIST.split("xtop")[0])
    (tmp_path / "deck.sp").write_text('* deck\n.include "cells.spice"\nxtop a b vcc vdd 0 stage\n')
    assert len(devices(read_deck(tmp_path / "deck.sp"))) == 5
    (tmp_path / "bad.sp").write_text("* deck\n.include nothing.spice\n")
    with pytest.raises(FileNotFoundError):
        read_deck(tmp_path / "bad.sp")
