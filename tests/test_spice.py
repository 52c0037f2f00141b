from pathlib import Path

import pytest

from cuecells import spice

CASES = Path(__file__).parent / "cases" / "spice"


def deck(name):
    return (CASES / name).read_text()


def test_divider_runs(tmp_path):
    table = spice.run_deck(deck("divider.sp"), tmp_path / "run", ["out.txt"])["out.txt"]
    assert table[:, 0].tolist() == pytest.approx([0.0, 0.5, 1.0])
    assert table[:, 1].tolist() == pytest.approx([0.0, 0.25, 0.5])
    assert (tmp_path / "run" / ".spiceinit").is_file()


@pytest.mark.parametrize("name", ["missing_vector.sp", "nokit_section.sp", "no_thread_limit.sp", "wrong_output.sp"])
def test_bad_decks_raise(tmp_path, name):
    with pytest.raises(spice.SpiceError):
        spice.run_deck(deck(name), tmp_path / "run", ["out.txt"])


def test_stale_output_does_not_pass(tmp_path):
    spice.run_deck(deck("divider.sp"), tmp_path, ["out.txt"])
    with pytest.raises(spice.SpiceError):
        spice.run_deck(deck("wrong_output.sp"), tmp_path, ["out.txt"])


@pytest.mark.parametrize("name", ["no_such_file.txt", "empty.txt", "garbled.txt", "ragged.txt"])
def test_bad_wrdata_raises(name):
    with pytest.raises(spice.SpiceError):
        spice.read_wrdata(CASES / name)


def test_run_many(tmp_path):
    jobs = [spice.Job(deck("divider.sp"), tmp_path / str(index), ("out.txt",)) for index in range(3)]
    results = spice.run_many(jobs, workers=2)
    assert [result["out.txt"][-1, 1] for result in results] == pytest.approx([0.5, 0.5, 0.5])

    with pytest.raises(spice.SpiceError):
        spice.run_many(jobs[:1] + [spice.Job(deck("missing_vector.sp"), tmp_path / "bad", ("out.txt",))], workers=2)


def test_run_many_arguments(tmp_path):
    job = spice.Job(deck("divider.sp"), tmp_path, ("out.txt",))
    with pytest.raises(ValueError):
        spice.run_many([job, job], workers=1)
    with pytest.raises(ValueError):
        spice.run_many([job], workers=0)
