"""The helpers shared by the blocks: the crossings' report and command line."""

import pytest

from cuecells import blocks, spec


@pytest.fixture
def listed(monkeypatch):
    monkeypatch.setattr(spec, "pending_rows", lambda: {"reference_tc"})


@pytest.mark.parametrize("misses", [
    [("reference_tc", "tc at ss"), ("reference_settle", "settle at ff")],
    [("reference_settle", "settle at ff"), ("reference_tc", "tc at ss")],
])
def test_an_unlisted_miss_fails_and_prints_last_in_either_order(listed, capsys, misses):
    assert blocks.report_misses(misses) == 1
    assert capsys.readouterr().out.splitlines() == ["missed, listed in signoff/pending: tc at ss",
                                                    "missed: settle at ff"]


def test_listed_misses_pass(listed, capsys):
    assert blocks.report_misses([("reference_tc", "tc at ss"), ("reference_tc", "tc at ff")]) == 0
    assert capsys.readouterr().out.count("listed in signoff/pending") == 2


def test_a_miss_without_a_row_fails(listed):
    assert blocks.report_misses([(None, "ss pair device under 4 U_T")]) == 1


def test_no_miss_passes_quietly(listed, capsys):
    assert blocks.report_misses([]) == 0
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("argv, jobs", [([], 2), (["--jobs", "3"], 3)])
def test_crossings_command_passes_the_jobs(argv, jobs):
    assert blocks.crossings_main("reference", lambda count: count, argv) == jobs


def test_crossings_command_with_a_garbled_count_fails():
    with pytest.raises(SystemExit):
        blocks.crossings_main("reference", lambda count: 0, ["--jobs", "two"])
