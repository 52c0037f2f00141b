import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from cuecells import spec

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "studies" / "reference_results.py"
CASES = Path(__file__).parent / "cases" / "reference_results"

# the hand-made cases miss these limits: TC 160 in tt_sample_1, drift 4 in tt_sample_2
LIMITS = {"reference_tc_mc": 150, "reference_settle_mc": 20, "reference_drift_mc": 3.2}

# corners 500 to 510 mV, TC 10 to 50; samples 1, 2, 10 with TC 160, 100, 130 (mean 130, sigma 30),
# vref 500, 510, 520 mV (mean 510, sigma 10), drift 2, 4, 3 mV (mean 3, sigma 1), settle 5, 7.5, 10 us
EXPECTED = """\
corner         vref mV  TC ppm/C  drift mV  settle us  rail mV/V  bias cold nA  I 27C nA  I 125C nA
tt               500.0      10.0      1.00       5.00       2.00          20.0     100.0       70.0
ss_low_hot       490.0      20.0      1.50       6.00       2.50          15.0      90.0       60.0
ff_high_cold     510.0      30.0      2.00       4.00       3.00          25.0     110.0       80.0
sf_low_cold      495.0      40.0      2.50       7.00       3.50          18.0      95.0       65.0
fs_high_hot      505.0      50.0      3.00       8.00       4.00          22.0     105.0       75.0

3 Monte Carlo samples at tt
row                  figure                max misses  worst
reference_tc_mc      reftemp.tc_ppm        150      1  160 (tt_sample_1)
reference_settle_mc  reftemp.settle_us      20      0  10 (tt_sample_10)
reference_drift_mc   reftemp.drift_mv      3.2      1  4 (tt_sample_2)
TC     mean 130.0 ppm/C, sigma 30.0 ppm/C
vref   mean 510.0 mV, sigma 10.00 mV
drift  mean 3.00 mV, sigma 1.00 mV
"""


def run(folder):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True, text=True, timeout=60)


@pytest.fixture
def cases(tmp_path):
    folder = tmp_path / "reftemp"
    shutil.copytree(CASES, folder)
    return folder


def set_figure(log, name, value):
    lines = log.read_text().splitlines()
    kept = [line for line in lines if line.partition("=")[0].strip() != name]
    assert len(kept) == len(lines) - 1, f"{log} has no single {name} line"
    log.write_text("\n".join(kept + [f"{name} = {value}"]) + "\n")


def drop_figure(log, name):
    log.write_text("".join(line for line in log.read_text().splitlines(keepends=True)
                           if line.partition("=")[0].strip() != name))


def add_line(log, line):
    log.write_text(log.read_text() + line + "\n")


def test_table_and_sample_statistics_by_hand():
    specification = spec.load()
    assert {row: specification.limit(row, "max") for row in LIMITS} == LIMITS, "cases made for other limits"

    result = run(CASES)

    assert result.returncode == 0, result.stderr
    assert result.stdout == EXPECTED


@pytest.mark.parametrize("row, log, figure", [
    ("reference_tc_mc", "run.log", "tc_ppm"),
    ("reference_settle_mc", "post.log", "settle_us"),
    ("reference_drift_mc", "run.log", "drift_mv"),
])
def test_sample_just_over_the_limit_misses_and_one_at_or_under_passes(cases, row, log, figure):
    limit = spec.load().limit(row, "max")
    set_figure(cases / "tt_sample_1" / log, figure, limit - 0.001)
    set_figure(cases / "tt_sample_2" / log, figure, limit)
    set_figure(cases / "tt_sample_10" / log, figure, limit + 0.001)

    result = run(cases)

    assert result.returncode == 0, result.stderr
    fields = next(line for line in result.stdout.splitlines() if line.startswith(row + " ")).split()
    assert fields[3] == "1"
    assert float(fields[4]) == pytest.approx(limit + 0.001, rel=1e-6) and fields[5] == "(tt_sample_10)"


def test_tie_for_worst_goes_to_the_lowest_n_not_the_first_name(cases):
    set_figure(cases / "tt_sample_2" / "run.log", "tc_ppm", 170)
    set_figure(cases / "tt_sample_10" / "run.log", "tc_ppm", 170)

    result = run(cases)

    assert result.returncode == 0, result.stderr
    assert "reference_tc_mc      reftemp.tc_ppm        150      3  170 (tt_sample_2)" in result.stdout.splitlines()


def remove_samples(folder):
    for path in folder.glob("tt_sample_*"):
        shutil.rmtree(path)


def keep_one_sample(folder):
    shutil.rmtree(folder / "tt_sample_2")
    shutil.rmtree(folder / "tt_sample_10")


@pytest.mark.parametrize("edit, message", [
    pytest.param(lambda folder: (folder / "ss_low_hot" / "run.log").unlink(),
                 "deck value file missing", id="corner run.log missing"),
    pytest.param(lambda folder: (folder / "tt_sample_10" / "run.log").unlink(),
                 "deck value file missing", id="sample run.log missing"),
    pytest.param(lambda folder: (folder / "tt" / "post.log").unlink(),
                 "deck value file missing", id="post.log missing"),
    pytest.param(lambda folder: drop_figure(folder / "fs_high_hot" / "run.log", "drift_mv"),
                 "expected one drift_mv line, found 0", id="figure missing"),
    pytest.param(lambda folder: add_line(folder / "tt_sample_2" / "post.log", "settle_us = 6.0"),
                 "expected one settle_us line, found 2", id="figure twice"),
    pytest.param(lambda folder: set_figure(folder / "tt" / "run.log", "tc_ppm", "lots"),
                 "tc_ppm is not a number", id="not a number"),
    pytest.param(lambda folder: set_figure(folder / "sf_low_cold" / "run.log", "bias_cold_na", "nan"),
                 "bias_cold_na is nan", id="nan"),
    pytest.param(lambda folder: set_figure(folder / "tt_sample_1" / "post.log", "settle_us", "inf"),
                 "settle_us is inf", id="inf"),
    pytest.param(lambda folder: shutil.rmtree(folder / "ff_high_cold"),
                 "run folder missing", id="corner folder missing"),
    pytest.param(remove_samples, "no Monte Carlo samples", id="no samples"),
    pytest.param(keep_one_sample, "a sigma needs two", id="one sample"),
    pytest.param(lambda folder: (folder / "tt_sample_x").mkdir(),
                 "not a sample folder", id="sample folder misnamed"),
])
def test_missing_or_garbled_runs_fail(cases, edit, message):
    edit(cases)

    result = run(cases)

    assert result.returncode == 1
    assert message in result.stderr
    assert result.stdout == ""


def test_missing_folder_fails(tmp_path):
    result = run(tmp_path / "none")
    assert result.returncode == 1 and "no reftemp runs" in result.stderr
