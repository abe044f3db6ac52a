import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("type_decks", ROOT / "benches" / "type_decks.py")
type_decks = importlib.util.module_from_spec(spec)
spec.loader.exec_module(type_decks)


@pytest.mark.parametrize("cell", ["ltsa", "clsa"])
@pytest.mark.parametrize("bench", type_decks.BENCHES)
def test_the_committed_decks_are_their_typing(cell, bench):
    assert type_decks.deck_path(cell, bench).read_text() == type_decks.deck_text(cell, bench)


def test_each_cell_deck_instantiates_its_own_cell_and_clock():
    read = type_decks.deck_text("clsa", "read")
    assert "xdut bl blb outp outn clk en vdd vss clsa\n" in read
    assert ".include $ROOT/build/clsa/clock.spice" in read
    assert "ltsa" not in read.split("\n", 2)[2]


def test_a_deck_for_a_cell_that_does_not_exist_fails():
    with pytest.raises(type_decks.DeckError, match="no cell named 'nocell'"):
        type_decks.deck_text("nocell", "read")
    with pytest.raises(type_decks.DeckError, match="no cell named"):
        type_decks.deck_path("nocell", "read")


def test_a_template_that_never_names_the_cell_fails(tmp_path, monkeypatch):
    (tmp_path / "read.sp").write_text("read bench\nxdut bl blb outp outn clk en vdd vss ltsa\n")
    monkeypatch.setattr(type_decks, "TEMPLATES", tmp_path)
    with pytest.raises(type_decks.DeckError, match="never names the cell"):
        type_decks.deck_text("ltsa", "read")
    with pytest.raises(type_decks.DeckError, match="cannot read"):
        type_decks.deck_text("ltsa", "offset")
