import subprocess
import sys
from pathlib import Path

import pytest

from cuecells import measure

CASES = Path(__file__).parent / "cases" / "measure"
ROOT = Path(__file__).parent.parent


def test_paper_hand_calculation():
    # 0.34 mV over -40 C to 130 C on 50 mV
    rows = measure.read_sweep(CASES / "tc_max_first.txt")
    assert measure.box_tc_ppm(rows) == pytest.approx(0.34e-3 / (0.05 * 170) * 1e6, rel=1e-9)
    assert measure.box_tc_ppm(rows) == pytest.approx(40.0, abs=1e-9)


def test_order_of_extremes_does_not_matter():
    max_first = measure.box_tc_ppm(measure.read_sweep(CASES / "tc_max_first.txt"))
    min_first = measure.box_tc_ppm(measure.read_sweep(CASES / "tc_min_first.txt"))
    assert max_first == pytest.approx(min_first, rel=1e-12)


def test_nominal_interpolated_from_repeated_columns():
    # descending rows, scale repeated, vnom = 49.9 mV + 0.7 * 0.2 mV
    rows = measure.read_sweep(CASES / "tc_between_points.txt")
    assert rows[0][0] == -40.0
    assert measure.value_at(rows, 27.0) == pytest.approx(0.05004, abs=1e-12)
    assert measure.box_tc_ppm(rows) == pytest.approx(0.34e-3 / (0.05004 * 170) * 1e6, rel=1e-9)


def test_nominal_outside_sweep_fails():
    with pytest.raises(measure.MeasureError, match="27 C is outside the sweep"):
        measure.box_tc_ppm(measure.read_sweep(CASES / "tc_hot_only.txt"))


def test_nominal_and_tolerance_come_from_the_specification():
    assert measure.nominal_c() == 27.0
    assert measure.tc_tolerance_ppm() == 1.0


@pytest.mark.parametrize("name, message", [
    ("no_such_file.txt", "output file missing"),
    ("tc_garbled.txt", "not a row of numbers"),
    ("tc_empty.txt", "output file empty"),
    ("tc_two_vectors.txt", "more than one data column"),
])
def test_bad_files_fail(name, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.read_sweep(CASES / name)


@pytest.mark.parametrize("x", [-40.001, 125.001])
def test_value_just_outside_the_sweep_fails(x):
    rows = [(-40.0, 0.15), (27.0, 0.151), (125.0, 0.1505)]
    assert measure.value_at(rows, -40.0) == 0.15 and measure.value_at(rows, 125.0) == 0.1505
    with pytest.raises(measure.MeasureError, match="outside the sweep"):
        measure.value_at(rows, x)


def test_box_tc_by_hand_in_any_row_order():
    # 1 mV over 165 C on 151 mV at 27 C
    rows = [(-40.0, 0.150), (27.0, 0.151), (125.0, 0.1505)]
    expected = 1e-3 / (0.151 * 165.0) * 1e6
    assert measure.box_tc_ppm(rows) == pytest.approx(expected, rel=1e-12)
    assert measure.box_tc_ppm(rows[::-1]) == pytest.approx(expected, rel=1e-12)
    assert measure.box_tc_ppm([(-40.0, 0.150), (125.0, 0.151)]) == pytest.approx(
        1e-3 / (0.15 + 67 / 165 * 1e-3) / 165.0 * 1e6, rel=1e-12)


@pytest.mark.parametrize("rows, message", [
    ([(27.0, 0.15)], "two or more rows"),
    ([(-40.0, 0.15), (-40.0, 0.15), (125.0, 0.15)], "-40 appears twice"),
    ([(-40.0, 0.15), (125.0, float("nan"))], "non-finite"),
    ([(50.0, 0.15), (125.0, 0.151)], "outside the sweep"),
    ([(-40.0, -0.15), (125.0, -0.151)], "needs a positive value"),
])
def test_box_tc_bad_rows(rows, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.box_tc_ppm(rows)


@pytest.mark.parametrize("offset", [-1.001, 1.001])
def test_deck_value_just_past_limit_fails(offset):
    with pytest.raises(measure.MeasureError, match="differ by more than 1 ppm/C"):
        measure.check_tc(40.0 + offset, 40.0)


@pytest.mark.parametrize("offset", [-0.999, 0.999])
def test_deck_value_just_inside_limit_passes(offset):
    measure.check_tc(40.0 + offset, 40.0)


def _command(*arguments):
    return subprocess.run(
        [sys.executable, "-m", "cuecells.measure", "tc", *arguments],
        cwd=ROOT,
        capture_output=True,
        text=True,
    )


def test_command_line():
    agree = _command(str(CASES / "tc_max_first.txt"), "--deck-value", "40.9")
    assert agree.returncode == 0
    assert "tc_recomputed_ppm = 40.0000" in agree.stdout

    disagree = _command(str(CASES / "tc_max_first.txt"), "--deck-value", "41.1")
    assert disagree.returncode != 0
    assert "tc_recomputed_ppm = 40.0000" in disagree.stdout

    for name in ("no_such_file.txt", "tc_garbled.txt"):
        assert _command(str(CASES / name), "--deck-value", "40").returncode != 0


# reftemp run folders, as the sign-off's post step sees them

def run_folder(tmp_path, deck_line="tc_ppm = 100.0", sweep=None):
    sweep = sweep or "-40 0.1620\n27 0.1600\n125 0.1594\n"
    (tmp_path / "reftemp_tc.dat").write_text(sweep)
    if deck_line is not None:
        (tmp_path / "reftemp_tc.txt").write_text(deck_line + "\n")
    return tmp_path


def test_bench_check_recomputes_the_deck_tc(tmp_path):
    # (0.1620 - 0.1594) / (0.1600 * 165) = 98.485 ppm/C
    deck, recomputed = measure.bench_check(run_folder(tmp_path))
    assert recomputed == pytest.approx(98.485, abs=1e-3)
    assert deck == 100.0


@pytest.mark.parametrize("deck, code", [("tc_ppm = 99.4", 0), ("tc_ppm = 99.5", 1), ("tc_ppm = 97.4", 1)])
def test_bench_command_fails_just_past_one_ppm(tmp_path, deck, code):
    assert measure.main(["reftemp", str(run_folder(tmp_path, deck))]) == code


@pytest.mark.parametrize("deck, message", [(None, "deck value file missing"), ("tc_ppm = lots", "not a number"),
                                           ("tc_ppm = 1\ntc_ppm = 2", "expected one tc_ppm line, found 2"),
                                           ("tc_ppm = nan", "deck tc_ppm is nan")])
def test_bench_check_fails_on_a_missing_or_garbled_deck_value(tmp_path, deck, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.bench_check(run_folder(tmp_path, deck))


def test_bench_check_fails_on_a_garbled_sweep(tmp_path):
    with pytest.raises(measure.MeasureError, match="not a row of numbers"):
        measure.bench_check(run_folder(tmp_path, sweep="-40 0.16\n27 oops\n"))


def test_bench_command_without_a_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert measure.main(["reftemp"]) == 1
