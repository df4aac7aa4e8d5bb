"""Deck file tests"""

import pytest

from aegquadclock import deckfile
from aegquadclock.spicerun import BenchError

TEMPLATE = """* Test deck

* begin corner
.lib cornerMOSlv.lib mos_tt
.param vdd=1.2
* end corner
.include ../../spice/coil.spice
.param coarse=16 fine=1024 change={1n+2p}
.param kick=0.045
v1 a 0 {kick}

* begin control
.control
tran 1p 3n
.endc
* end control
.end
"""


@pytest.fixture
def decks(tmp_path, monkeypatch):
    folder = tmp_path / "benches" / "decks"
    folder.mkdir(parents=True)
    (folder / "test_deck.sp").write_text(TEMPLATE)
    monkeypatch.setattr(deckfile, "DECKS", folder)
    return folder


SETTINGS = {"SIGNOFF_HEADER": "/run/header.spice", "SIGNOFF_NETLIST": "/run/cells.spice", "SIGNOFF_CORNER": "slow"}


def test_fill_sets_the_corner_parameters_and_blocks(decks):
    print("corner block, two parameters, a block and the title")
    text = deckfile.fill("test_deck", SETTINGS, {"fine": 512, "change": 2.5e-9},
                         {"control": ".control\ntran 1p 5n\n.endc"}, title="tail")
    assert text.splitlines()[0] == "* Test deck (tail, slow)"
    assert ".include /run/header.spice\n.include /run/cells.spice" in text
    assert "mos_tt" not in text
    assert ".param coarse=16 fine=512 change=2.5e-09" in text
    assert ".param kick=0.045" in text
    assert "tran 1p 5n" in text and "tran 1p 3n" not in text
    assert f'.include "{(decks / "../../spice/coil.spice").resolve()}"' in text


def test_fill_removes_an_empty_block(decks):
    print("an empty replacement drops the block with its markers")
    text = deckfile.fill("test_deck", SETTINGS, {}, {"control": ""})
    assert "* begin control" not in text and ".control" not in text


def test_fill_refuses_an_unknown_parameter_block_or_deck(decks):
    print("a parameter or block the deck lacks, and a missing deck, fail")
    with pytest.raises(BenchError, match="parameter stop"):
        deckfile.fill("test_deck", SETTINGS, {"stop": 1e-9})
    with pytest.raises(BenchError, match="feedback"):
        deckfile.fill("test_deck", SETTINGS, {}, {"feedback": "v1 a 0 1"})
    with pytest.raises(BenchError, match="missing"):
        deckfile.fill("no_such_deck", SETTINGS)


def test_the_bench_decks_take_their_blocks():
    print("every blocks deck file has a corner and a control block")
    for path in sorted(deckfile.DECKS.glob("blocks_*.sp")):
        text = path.read_text()
        for name in ("corner", "control"):
            assert deckfile.block(text, name, "") != text, f"{path.name} lacks its {name} block"
