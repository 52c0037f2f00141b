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
    with pytest.raises(measure.MeasureError):
        measure.box_tc_ppm(measure.read_sweep(CASES / "tc_hot_only.txt"))


@pytest.mark.parametrize("name", ["no_such_file.txt", "tc_garbled.txt", "tc_empty.txt", "tc_two_vectors.txt"])
def test_bad_files_fail(name):
    with pytest.raises(measure.MeasureError):
        measure.read_sweep(CASES / name)


@pytest.mark.parametrize("offset", [-1.001, 1.001])
def test_deck_value_just_past_limit_fails(offset):
    with pytest.raises(measure.MeasureError):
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
