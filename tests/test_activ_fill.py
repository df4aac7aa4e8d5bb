"""Activ fill of the routed block on a small drawn layout."""

import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

db = pytest.importorskip("klayout.db")

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "flow" / "activ_fill.py"


def load_fill():
    spec = importlib.util.spec_from_file_location("activ_fill", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def draw(path):
    """A 100 um square with an Activ block, a gate and an NWell."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("block")
    shapes = {spec: top.shapes(layout.layer(*spec)) for spec in ((1, 0), (5, 0), (31, 0), (189, 4))}
    shapes[(189, 4)].insert(db.Box(0, 0, 100000, 100000))
    shapes[(1, 0)].insert(db.Box(10000, 10000, 30000, 30000))
    shapes[(5, 0)].insert(db.Box(40000, 10000, 41000, 30000))
    shapes[(31, 0)].insert(db.Box(50000, 50000, 80000, 80000))
    layout.write(str(path))


def read_fill(path):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()

    def region(spec):
        index = layout.find_layer(*spec)
        return db.Region() if index is None else db.Region(top.begin_shapes_rec(index))

    return layout, region


def test_fill_keeps_the_kit_spacings(tmp_path):
    path = tmp_path / "block.gds"
    draw(path)
    print("filling a 100 um test layout")
    run = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    layout, region = read_fill(path)
    fills = region((1, 22))
    activ = region((1, 0))
    gate = region((5, 0))
    well = region((31, 0))
    print(run.stdout)

    # Coverage well above a single pass of small squares, yet no square over the keep-outs
    covered = fills.area() * layout.dbu ** 2 / 100.0 ** 2
    assert 0.55 < covered < 0.85
    assert fills.separation_check(activ, int(0.42 / layout.dbu)).is_empty()
    assert fills.separation_check(gate, int(1.1 / layout.dbu)).is_empty()
    assert (fills & activ).is_empty() and (fills & gate).is_empty()
    edge = well.sized(1000) - well.sized(-1000)
    assert (fills & edge).is_empty()
    assert fills.space_check(int(0.42 / layout.dbu)).is_empty()
    assert fills.width_check(int(1.0 / layout.dbu)).is_empty()
    assert "Activ density" in run.stdout


def test_squares_sit_on_the_grid_inside_the_region():
    module = load_fill()
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("block")
    top.shapes(layout.layer(189, 4)).insert(db.Box(0, 0, 20000, 20000))
    allowed = db.Region(db.Box(0, 0, 20000, 11000))
    placed = module.squares(layout, top, allowed, 5.0)

    # Three columns of 5 um squares at a 5.42 um pitch, and two rows below 11 um
    assert placed.count() == 6
    assert placed.bbox() == db.Box(420, 420, 16260, 10840)


def test_missing_layout_fails(tmp_path):
    run = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.gds")], capture_output=True, text=True)
    assert run.returncode != 0
