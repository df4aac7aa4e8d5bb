"""Flow bench tests"""

import json
import re
from pathlib import Path

import pytest

import bench_modules

FLOW = Path(__file__).resolve().parents[1] / "flow"

PATH = """Startpoint: _1_ (rising edge-triggered flip-flop clocked by ref_clk)
Endpoint: _2_ (rising edge-triggered flip-flop clocked by ref_clk)
Path Group: ref_clk
Path Type: {kind}
Corner: {corner}

  Delay    Time   Description
---------------------------------------------------------
           {slack:>8}   slack ({verdict})

"""


def report(slacks, groups=(0.0,)):
    """A per-corner report in the flow's layout, sections in the order given, a path for each group offset."""
    text = ""
    for (check, corner), slack in slacks:
        kind = "max" if check == "setup" else "min"
        text += f"== {check} {corner}\n"
        for offset in groups:
            value = slack + offset
            verdict = "VIOLATED" if value < 0 else "MET"
            text += PATH.format(kind=kind, corner=corner, slack=f"{value:.4f}", verdict=verdict)
    return text


@pytest.fixture(scope="module")
def bench():
    return bench_modules.load("flow")


def test_worst_of_both_orders(bench):
    rows = [(("setup", "slow"), 0.25), (("hold", "slow"), 0.41), (("setup", "fast"), 3.5), (("hold", "fast"), 0.12)]
    for order in (rows, rows[::-1]):
        slacks = bench.parse_corner_slacks(report(order))
        assert bench.worst_slack(slacks, "setup") == pytest.approx(0.25)
        assert bench.worst_slack(slacks, "hold") == pytest.approx(0.12)

    # The other corner worst
    swapped = [(("setup", "slow"), 3.5), (("hold", "slow"), 0.12), (("setup", "fast"), 0.25), (("hold", "fast"), 0.41)]
    slacks = bench.parse_corner_slacks(report(swapped))
    assert (bench.worst_slack(slacks, "setup"), bench.worst_slack(slacks, "hold")) == (0.25, 0.12)


def test_worst_path_group(bench):
    rows = [(("setup", "slow"), 0.3), (("hold", "slow"), 0.2), (("setup", "fast"), 1.0), (("hold", "fast"), 0.1)]
    for groups in ((0.0, 2.5, 0.7), (2.5, 0.7, 0.0)):
        slacks = bench.parse_corner_slacks(report(rows, groups))
        assert bench.worst_slack(slacks, "setup") == pytest.approx(0.3)
        assert bench.worst_slack(slacks, "hold") == pytest.approx(0.1)


def test_negative_slack(bench):
    rows = [(("setup", "slow"), -0.731), (("setup", "fast"), 2.0), (("hold", "slow"), 0.3), (("hold", "fast"), -0.02)]
    slacks = bench.parse_corner_slacks(report(rows))
    assert bench.worst_slack(slacks, "setup") == pytest.approx(-0.731)
    assert bench.worst_slack(slacks, "hold") == pytest.approx(-0.02)


def test_missing_or_garbled_report_fails(bench):
    rows = [(("setup", "slow"), 0.5), (("setup", "fast"), 2.0), (("hold", "slow"), 0.3), (("hold", "fast"), 0.1)]
    broken = [
        report(rows[:3]),
        report(rows).replace("slack (MET)", "slack", 1),
        report(rows).replace("0.5000   slack (MET)", "No paths found."),
        report(rows).replace("0.5000   slack (MET)", "-0.5000   slack (MET)"),
        report(rows + rows[:1]),
        report(rows).replace("Corner: fast", "Corner: slow", 1),
        "",
    ]
    for text in broken:
        with pytest.raises(ValueError):
            bench.parse_corner_slacks(text)


def test_counts(bench):
    assert bench.parse_count("0\n", "DRC") == 0
    assert bench.parse_count("12\n", "DRC") == 12
    for text in ("", "x\n", "-1\n"):
        with pytest.raises(ValueError):
            bench.parse_count(text, "DRC")

    metrics = '{"detailedroute__route__drc_errors": 3, "detailedroute__antenna__violating__nets": 1, "other": 7}'
    assert bench.parse_route_metrics(metrics) == (3, 1)
    for text in ("{}", '{"detailedroute__route__drc_errors": 0}', "not json",
                 '{"detailedroute__route__drc_errors": "3", "detailedroute__antenna__violating__nets": 0}',
                 '{"detailedroute__route__drc_errors": 0, "detailedroute__antenna__violating__nets": -1}'):
        with pytest.raises(ValueError):
            bench.parse_route_metrics(text)


def exported(text, name):
    """The value that a config.mk exports under name; a missing one fails."""
    found = re.findall(rf"^(?:override )?export {name}\s*\??=\s*(.+?)\s*$", text, re.M)
    assert len(found) == 1, f"config.mk sets {name} {len(found)} times"
    return found[0]


def test_exported_value():
    text = "export CTS_CLUSTER_SIZE = 8\noverride export FILL_CONFIG = a.json\n"
    assert exported(text, "CTS_CLUSTER_SIZE") == "8"
    assert exported(text, "FILL_CONFIG") == "a.json"
    for broken in ("", "# export CTS_CLUSTER_SIZE = 8\n", text + "export CTS_CLUSTER_SIZE = 4\n"):
        with pytest.raises(AssertionError):
            exported(broken, "CTS_CLUSTER_SIZE")


def test_clock_tree_within_fanout_of_8():
    print("flow settings: clock tree", flush=True)
    text = (FLOW / "config.mk").read_text()
    assert 1 <= int(exported(text, "CTS_CLUSTER_SIZE")) <= 8

    # Keep the tree to buffers of the kit below buf_16
    buffers = exported(text, "CTS_BUF_LIST").split()
    assert buffers
    for cell in buffers:
        drive = re.fullmatch(r"sg13g2_buf_(\d+)", cell)
        assert drive and int(drive.group(1)) < 16, cell


def test_metal_fill_within_kit_rules():
    print("flow settings: metal fill", flush=True)
    layers = json.loads((FLOW / "fill.json").read_text())["layers"]
    assert {"Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"} <= set(layers)

    # Check Metal1 to Metal5 against the filler rules (1 to 5 um wide, 0.42 um apart and from metal)
    for name in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5"):
        rules = layers[name]["non-opc"]
        assert rules["datatype"] == 22
        assert len(rules["width"]) == len(rules["height"]) > 0, name
        for size in rules["width"] + rules["height"]:
            assert 1.0 <= size <= 5.0, (name, size)
        assert rules["space_to_fill"] >= 0.42 and rules["space_to_non_fill"] >= 0.42, name
