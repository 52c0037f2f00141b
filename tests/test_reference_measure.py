import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from cuecells.blocks.reference import measure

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
        [sys.executable, "-m", "cuecells.blocks.reference.measure", "tc", *arguments],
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


# largest deviation from the 27 C value

@pytest.mark.parametrize("rows", [
    [(-40.0, 0.599), (27.0, 0.600), (125.0, 0.602)],
    [(-40.0, 0.602), (27.0, 0.600), (125.0, 0.599)],
    [(-40.0, 0.598), (27.0, 0.600), (125.0, 0.601)],
    [(-40.0, 0.601), (27.0, 0.600), (125.0, 0.598)],
])
def test_larger_of_rise_and_fall_wins(rows):
    # 2 mV against 1 mV, at vout 2 mV * 1.05 V / 0.6 V
    assert measure.drift_at_vout_mv(rows) == pytest.approx(3.5, abs=1e-9)


def test_drift_from_the_sweep_file():
    # 0.17 mV rise and fall on 50 mV at 27 C
    rows = measure.read_sweep(CASES / "tc_max_first.txt")
    assert measure.drift_at_vout_mv(rows) == pytest.approx(0.17 * 1.05 / 0.05, abs=1e-9)


@pytest.mark.parametrize("rows, message", [
    ([(50.0, 0.600), (125.0, 0.601)], "27 C is outside the sweep"),
    ([(-40.0, 0.601), (20.0, 0.600)], "27 C is outside the sweep"),
    ([(27.0, 0.600)], "two or more rows"),
    ([(-40.0, -0.600), (125.0, -0.601)], "needs a positive value"),
])
def test_drift_bad_rows(rows, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.drift_at_vout_mv(rows)


# settling after the rail's ramp

def test_settling_limits_are_named():
    assert measure.SETTLE_BAND_V == 1e-3 and measure.RAMP_END_S == 1e-6
    assert measure.VOUT_NOMINAL_V == 1.05


@pytest.mark.parametrize("name", ["settle_from_above.dat", "settle_from_below.dat"])
def test_settles_from_either_side(name):
    # 3 mV off at 2 us, 0.5 mV off at 3 us: the 1 mV edge at 2.8 us
    rows = measure.read_transient(CASES / name)
    assert measure.settling_time_s(rows, 0.6) * 1e6 == pytest.approx(1.8, abs=1e-9)


def test_last_excursion_sets_the_settling_time():
    # back in at 1.75 us, out to -3 mV at 2 us, -0.2 mV at 2.4 us: the edge at 2 + 0.4 * 2 / 2.8 us
    rows = measure.read_transient(CASES / "settle_ringing.dat")
    assert measure.settling_time_s(rows, 0.6) * 1e6 == pytest.approx(9 / 7, abs=1e-9)


@pytest.mark.parametrize("step_s", [20e-9, 7e-9, 130e-9])
def test_settling_does_not_depend_on_the_step(step_s):
    # 5 mV low at the ramp's end, rising 1 mV/us: inside the band from 5 us on
    count = int(9e-6 / step_s)
    times = [1e-6 + index * step_s for index in range(count + 1)]
    rows = [(0.0, 0.0)] + [(t, 0.6 - 5e-3 + min(t - 1e-6, 5e-6) * 1e3) for t in times]
    assert measure.settling_time_s(rows, 0.6) * 1e6 == pytest.approx(4.0, abs=1e-9)


def test_inside_the_band_after_the_ramp_settles_at_once():
    assert measure.settling_time_s([(0.0, 0.0), (1e-6, 0.4), (2e-6, 0.6009), (3e-6, 0.5991)], 0.6) == 0.0


@pytest.mark.parametrize("offset", [0.999e-3, -0.999e-3])
def test_just_inside_the_band_at_the_end_passes(offset):
    rows = [(0.0, 0.0), (1e-6, 0.4), (1.5e-6, 0.5), (2e-6, 0.6 + offset)]
    assert 0.5e-6 < measure.settling_time_s(rows, 0.6) < 1e-6


@pytest.mark.parametrize("offset", [1.001e-3, -1.001e-3])
def test_just_outside_the_band_at_the_end_is_undecided(offset):
    rows = [(0.0, 0.0), (1e-6, 0.6), (2e-6, 0.6 + offset)]
    with pytest.raises(measure.MeasureError, match="still more than 1 mV from its DC value"):
        measure.settling_time_s(rows, 0.6)


@pytest.mark.parametrize("name, message", [
    ("no_such_file.dat", "output file missing"),
    ("settle_garbled.dat", "not a row of numbers"),
    ("settle_one_row.dat", "two or more rows, found 1"),
    ("settle_time_backwards.dat", "row 3: time 1.5e-06 s does not increase"),
    ("settle_two_vectors.dat", "3 columns, expected 2"),
])
def test_bad_transient_files_fail(name, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.read_transient(CASES / name)


@pytest.mark.parametrize("rows, vref_dc_v, message", [
    ([(0.0, 0.0), (0.5e-6, 0.3), (1e-6, 0.6)], 0.6, "no sample after the ramp's end"),
    ([(0.0, 0.0), (2e-6, 0.6), (2e-6, 0.6)], 0.6, "does not increase"),
    ([(0.0, 0.0), (2e-6, 0.6)], float("nan"), "DC value is nan"),
])
def test_settling_bad_rows(rows, vref_dc_v, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.settling_time_s(rows, vref_dc_v)


# reftemp run folders, as the sign-off's post step sees them

def run_folder(tmp_path, deck_line="tc_ppm = 100.0", sweep=None, settle="settle_from_above.dat",
               settle_line="vref_dc_v = 0.6"):
    sweep = sweep or "-40 0.1620\n27 0.1600\n125 0.1594\n"
    (tmp_path / "reftemp_tc.dat").write_text(sweep)
    if deck_line is not None:
        (tmp_path / "reftemp_tc.txt").write_text(deck_line + "\n")
    if settle is not None:
        (tmp_path / "reftemp_settle.dat").write_text((CASES / settle).read_text())
    if settle_line is not None:
        (tmp_path / "reftemp_settle.txt").write_text(settle_line + "\n")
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


def test_post_step_imports_the_standard_library_only():
    code = ("import sys, cuecells.blocks.reference.measure; "
            "print(sorted(m for m in sys.modules if m.split('.')[0] in ('numpy', 'scipy')))")
    run = subprocess.run([sys.executable, "-c", code], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert run.stdout.strip() == "[]"


def _post_step(folder):
    return subprocess.run(
        [sys.executable, "-m", "cuecells.blocks.reference.measure", "reftemp"],
        cwd=ROOT,
        env={**os.environ, "SIGNOFF_DIR": str(folder)},
        capture_output=True,
        text=True,
    )


def test_post_step_prints_drift_and_settling(tmp_path):
    # 2 mV rise on 160 mV: 2 * 1.05 / 0.16 mV at vout
    run = _post_step(run_folder(tmp_path, "tc_ppm = 98.9"))
    assert run.returncode == 0, run.stderr
    assert run.stdout.splitlines() == [
        "tc_recomputed_ppm = 98.4848",
        "tc_agreement_ppm = 0.4152",
        "drift_recomputed_mv = 13.1250",
        "settle_us = 1.8000",
    ]


@pytest.mark.parametrize("settle, settle_line, message", [
    (None, "vref_dc_v = 0.6", "output file missing: .*reftemp_settle.dat"),
    ("settle_from_above.dat", None, "deck value file missing: .*reftemp_settle.txt"),
    ("settle_garbled.dat", "vref_dc_v = 0.6", "not a row of numbers"),
    ("settle_from_above.dat", "vref_dc_v = 0.59", "still more than 1 mV"),
])
def test_post_step_fails_without_a_settling_time(tmp_path, settle, settle_line, message):
    run = _post_step(run_folder(tmp_path, "tc_ppm = 98.9", settle=settle, settle_line=settle_line))
    assert run.returncode != 0
    assert re.search("^error: .*" + message, run.stderr, re.MULTILINE)
    assert "settle_us" not in run.stdout
