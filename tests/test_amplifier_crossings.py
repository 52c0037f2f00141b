"""The amplifier's crossings: its cases, and which misses fail the run."""

import math

import pytest

from cuecells import spec
from cuecells.blocks.amplifier import crossings

GOOD = {"gain_db": 60.0, "sense": 1.0, "offset_drift_mv": 0.1, "current_ua": 0.3, "boost": 12.0, "offset_mv": 0.01}


def test_cases_are_every_process_at_both_rails():
    cases = crossings.cases()
    assert len(cases) == 10
    assert cases["ss_95"].rail_v == 0.95 and cases["ss_95"].process == "ss"
    assert cases["fs_115"].rail_v == 1.15 and cases["fs_115"].seed is None


def _run(monkeypatch, figures, listed=frozenset()):
    monkeypatch.setattr(crossings, "simulate", lambda sizing, folder, jobs, cases: figures)
    monkeypatch.setattr(spec, "pending_rows", lambda: set(listed))
    return crossings.committed(1)


def test_clean_cases_pass(monkeypatch):
    assert _run(monkeypatch, {"tt_95": dict(GOOD), "tt_115": dict(GOOD)}) == 0


@pytest.mark.parametrize("order", [("tt_95", "tt_115"), ("tt_115", "tt_95")])
def test_a_miss_fails_in_either_order(monkeypatch, capsys, order):
    figures = {order[0]: dict(GOOD, boost=9.99), order[1]: dict(GOOD)}
    assert _run(monkeypatch, figures) == 1
    assert f"boost at {order[0]} is 9.99" in capsys.readouterr().out


def test_a_listed_miss_is_printed_and_passes(monkeypatch, capsys):
    assert _run(monkeypatch, {"tt_95": dict(GOOD, boost=2.0)}, {"amplifier_boost"}) == 0
    assert "listed in signoff/pending" in capsys.readouterr().out


def test_a_figure_not_a_number_fails(monkeypatch):
    assert _run(monkeypatch, {"tt_95": dict(GOOD, gain_db=math.nan)}) == 1
