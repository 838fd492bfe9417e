# ----------------------------------------------------------------------
# test_sim.py   Plain decks read for a bench run
# ----------------------------------------------------------------------

import shutil

import pytest

from pentaband import sim

CASE = sim.ROOT / "tests" / "cases" / "deck_divider.cir"


@pytest.fixture
def decks(tmp_path, monkeypatch):
    folder = tmp_path / "decks"
    folder.mkdir()
    monkeypatch.setattr(sim, "DECKS", folder)
    return folder


def where(tmp_path):
    return sim.Corner("tt", "tt", 1.8, 27, "", tmp_path / "h.spice", tmp_path / "c.spice")


def test_includes_and_params(tmp_path, decks):
    shutil.copy(CASE, decks / "divider.cir")
    text = sim.deck("divider", where(tmp_path), rbottom=1000.0)
    assert f'.include "{tmp_path / "h.spice"}"' in text
    assert f'.include "{tmp_path / "c.spice"}"' in text
    assert ".param rbottom=1000" in text and ".param rtop=1k" in text
    # the hand run's analysis, control block and .end are the bench's to set
    assert ".op" not in text and ".control" not in text and "print" not in text and ".end\n" not in text


def test_unknown_param_fails(tmp_path, decks):
    shutil.copy(CASE, decks / "divider.cir")
    with pytest.raises(sim.SimError, match="no .param rmiddle"):
        sim.deck("divider", where(tmp_path), rmiddle=1.0)


def test_missing_or_garbled_deck_fails(tmp_path, decks):
    with pytest.raises(sim.SimError, match="no deck"):
        sim.deck("divider", where(tmp_path))
    (decks / "divider.cir").write_text(CASE.read_text().replace('.include "cells.spice"\n', ""))
    with pytest.raises(sim.SimError, match="both"):
        sim.deck("divider", where(tmp_path))


def test_deck_runs(tmp_path, decks):
    shutil.copy(CASE, decks / "divider.cir")
    (tmp_path / "h.spice").write_text("* no models\n")
    (tmp_path / "c.spice").write_text("* no cells\n")
    waves = sim.run(sim.deck("divider", where(tmp_path), rtop=3000.0), tmp_path / "run", "divider",
                    ["v(out)"], ".dc VIN 1 2 1")
    assert waves["v(out)"] == pytest.approx([0.5, 1.0])
