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


@pytest.mark.parametrize("name, message", [
    ("missing_vector.sp", r"ngspice (exited with \d+|reported errors) in .*nonexistent"),
    ("nokit_section.sp", r"ngspice (exited with \d+|reported errors) in .*nokit"),
    ("no_thread_limit.sp", "no 'set num_threads=1'"),
    ("wrong_output.sp", "output file missing: .*out.txt"),
])
def test_bad_decks_raise(tmp_path, name, message):
    with pytest.raises(spice.SpiceError, match=message):
        spice.run_deck(deck(name), tmp_path / "run", ["out.txt"])


def test_stale_output_does_not_pass(tmp_path):
    spice.run_deck(deck("divider.sp"), tmp_path, ["out.txt"])
    with pytest.raises(spice.SpiceError, match="output file missing"):
        spice.run_deck(deck("wrong_output.sp"), tmp_path, ["out.txt"])


def test_missing_kit_is_named(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(spice.SpiceError, match="PDK_ROOT is not set"):
        spice.run_deck(deck("divider.sp"), tmp_path, ["out.txt"])

    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(spice.SpiceError, match="kit .spiceinit not found"):
        spice.run_deck(deck("divider.sp"), tmp_path, ["out.txt"])


def test_missing_ngspice_is_named(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(spice.SpiceError, match="ngspice not found on PATH"):
        spice.run_deck(deck("divider.sp"), tmp_path, ["out.txt"])


def test_hung_run_becomes_an_error(tmp_path):
    with pytest.raises(spice.SpiceError, match="time-out of 1 s"):
        spice.run_deck(deck("long_transient.sp"), tmp_path, ["out.txt"], timeout_s=1)
    assert (tmp_path / spice.LOG_NAME).is_file()


@pytest.mark.parametrize("name, message", [
    ("no_such_file.txt", "output file missing"),
    ("empty.txt", "output file empty"),
    ("garbled.txt", "not a row of numbers"),
    ("ragged.txt", "columns, expected"),
    ("non_finite.txt", "non-finite value"),
])
def test_bad_wrdata_raises(name, message):
    with pytest.raises(spice.SpiceError, match=message):
        spice.read_wrdata(CASES / name)


def test_deck_value_read_by_its_whole_name(tmp_path):
    path = tmp_path / "ngspice.log"
    path.write_text("gain_db_cold = 40\ngain_db = 61.5\nnote: gain_db is printed below\n")
    assert spice.read_deck_value(path, "gain_db") == 61.5


@pytest.mark.parametrize("text, message", [
    (None, "deck value file missing"),
    ("gain_db = lots\n", "gain_db is not a number: 'lots'"),
    ("gain_db = 1\ngain_db = 2\n", "expected one gain_db line, found 2"),
    ("offset_mv = 1\n", "expected one gain_db line, found 0"),
])
def test_missing_or_garbled_deck_value_raises(tmp_path, text, message):
    path = tmp_path / "ngspice.log"
    if text is not None:
        path.write_text(text)
    with pytest.raises(spice.SpiceError, match=message):
        spice.read_deck_value(path, "gain_db")


MODELS = "* bench\n.lib cornerMOSlv.lib mos_tt\n.lib cornerMOShv.lib mos_tt\n"


def test_with_section_replaces_each_corner_library():
    assert spice.with_section(MODELS, "mos_ss") == "* bench\n.lib cornerMOSlv.lib mos_ss\n.lib cornerMOShv.lib mos_ss\n"


@pytest.mark.parametrize("text, section, message", [
    ("* bench\n.lib cornerMOSlv.lib mos_tt\n", "mos_ss", "'.lib cornerMOShv.lib mos_tt' exactly once"),
    (MODELS + ".lib cornerMOSlv.lib mos_tt\n", "mos_ss", "'.lib cornerMOSlv.lib mos_tt' exactly once"),
    (MODELS, "mos_xx", "unknown model section 'mos_xx'"),
])
def test_with_section_on_a_bench_without_its_lines_or_with_an_unknown_section_fails(text, section, message):
    with pytest.raises(ValueError, match=message):
        spice.with_section(text, section)


def test_run_many(tmp_path):
    jobs = [spice.Job(deck("divider.sp"), tmp_path / str(index), ("out.txt",)) for index in range(3)]
    results = spice.run_many(jobs, workers=2)
    assert [result["out.txt"][-1, 1] for result in results] == pytest.approx([0.5, 0.5, 0.5])

    with pytest.raises(spice.SpiceError, match="nonexistent"):
        spice.run_many(jobs[:1] + [spice.Job(deck("missing_vector.sp"), tmp_path / "bad", ("out.txt",))], workers=2)


def test_an_aborted_analysis_is_an_error():
    # a stretch of the log of a reference grid run whose start-up transient ngspice gave up on
    log = (CASES / "aborted_tran.txt").read_text()
    assert "Error" not in log
    assert spice._error_lines(log) == ["tran simulation(s) aborted"]


def test_run_many_keeps_failures_apart_when_asked(tmp_path):
    jobs = [spice.Job(deck("divider.sp"), tmp_path / "good", ("out.txt",)),
            spice.Job(deck("missing_vector.sp"), tmp_path / "bad", ("out.txt",))]
    failures = {}
    results = spice.run_many(jobs, workers=2, failures=failures)
    assert results[0]["out.txt"][-1, 1] == pytest.approx(0.5)
    assert results[1] is None
    assert list(failures) == [1] and "nonexistent" in failures[1]


def test_run_many_arguments(tmp_path):
    job = spice.Job(deck("divider.sp"), tmp_path, ("out.txt",))
    with pytest.raises(ValueError, match="its own folder"):
        spice.run_many([job, job], workers=1)
    with pytest.raises(ValueError, match="at least 1"):
        spice.run_many([job], workers=0)
