import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "studies" / "reference_ripple_step.py"
_spec = importlib.util.spec_from_file_location("reference_ripple_step", SCRIPT)
study = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(study)

DECK = "* run\n.include cells.spice\n.control\nset num_threads=1\ntran 50p 3u 0 50p\n.endc\n.end\n"


def signoff_run(folder: Path, deck: str = DECK, cells: bool = True) -> Path:
    folder.mkdir()
    (folder / "run.sp").write_text(deck)
    if cells:
        (folder / "cells.spice").write_text(".subckt reference vdd vref pbias nbias vss\n.ends\n")
    return folder


def test_signoff_run_gives_both_steps_on_its_own_netlist(tmp_path):
    run = signoff_run(tmp_path / "ff_high_cold")
    decks = study.signoff_decks(run)
    assert list(decks) == ["50 ps", "12.5 ps"]
    assert "tran 12.5p 3u 0 12.5p" in decks["12.5 ps"] and "50p" not in decks["12.5 ps"]
    for text in decks.values():
        assert f".include {(run / 'cells.spice').resolve()}" in text


def test_signoff_run_without_netlist_fails(tmp_path):
    with pytest.raises(ValueError, match="no run.sp and cells.spice"):
        study.signoff_decks(signoff_run(tmp_path / "tt", cells=False))


@pytest.mark.parametrize("deck, message", [
    (DECK.replace("tran 50p 3u 0 50p", "tran 100p 3u 0 100p"), "exactly once"),
    (DECK.replace("tran 50p 3u 0 50p", "tran 50p 3u 0 50p\ntran 50p 3u 0 50p"), "exactly once"),
    (DECK.replace(".include cells.spice\n", ""), "include cells.spice exactly once"),
])
def test_signoff_run_with_garbled_deck_fails(tmp_path, deck, message):
    with pytest.raises(ValueError, match=message):
        study.signoff_decks(signoff_run(tmp_path / "tt", deck=deck))
