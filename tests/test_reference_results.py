import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "studies" / "reference_results.py"
CASES = Path(__file__).parent / "cases" / "reference_results"


def run(folder):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True, text=True, timeout=60)


def test_table_and_sample_statistics_by_hand():
    result = run(CASES)

    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[1].split() == ["tt", "160.0", "mV", "10.0", "9.5", "6.5", "30.0"]
    assert lines[5].split()[:4] == ["fs_high_hot", "160.0", "mV", "50.0"]
    # two samples: TC 40 and 80 (sigma 28.3), vref 150 and 160 mV (sigma 7.07 mV)
    assert lines[6] == ("2 samples at tt: TC 40.0 to 80.0 ppm/C, mean 60.0, sigma 28.3; "
                        "vref mean 155.0 mV, sigma 7.07 mV")


@pytest.mark.parametrize("edit, message", [
    (lambda folder: (folder / "ss_low_hot" / "run.log").unlink(), "deck value file missing"),
    (lambda folder: (folder / "tt" / "run.log").write_text("tc_ppm = 10\n"), "expected one vref_v line, found 0"),
    (lambda folder: (folder / "tt" / "run.log").write_text("vref_v = 0.16\ntc_ppm = lots\n"), "tc_ppm is not a number"),
    (lambda folder: (folder / "tt_sample_2" / "run.log").write_text(
        "vref_v = 0.16\ntc_ppm = nan\niref_na = 6\niref_hot_na = 30\nvref_line_mv_per_v = 9\n"), "tc_ppm is nan"),
    (lambda folder: (folder / "tt" / "run.log").write_text(
        "vref_v = 0.16\nvref_v = 0.17\ntc_ppm = 10\n"), "expected one vref_v line, found 2"),
    (lambda folder: [shutil.rmtree(path) for path in folder.glob("tt_sample_*")], "no Monte Carlo samples"),
])
def test_missing_or_garbled_runs_fail(tmp_path, edit, message):
    folder = tmp_path / "reftemp"
    shutil.copytree(CASES, folder)
    edit(folder)

    result = run(folder)

    assert result.returncode == 1
    assert message in result.stderr


def test_missing_folder_fails(tmp_path):
    result = run(tmp_path / "none")
    assert result.returncode == 1 and "no reftemp runs" in result.stderr
