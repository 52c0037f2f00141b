import shutil
from pathlib import Path

import numpy as np
import pytest

from cuecells import spice
from cuecells.sizing import devices, fit

CASES = Path(__file__).parent / "cases" / "fit"
TEMPERATURES = (-40, 27, 125)
DEVICE = ("sg13_lv_nmos", 1.0, 1.0)

# stated accuracy of the LV NMOS law at tt
LV_NMOS_ERROR_PCT = 5.0


@pytest.fixture(scope="module")
def lv_nmos(tmp_path_factory):
    run_dir = tmp_path_factory.mktemp("fit")
    (result,) = fit.fit_devices([DEVICE], run_dir, workers=1, corners=("mos_tt",), temperatures=TEMPERATURES)
    return result, fit.run_folder(run_dir, *DEVICE, "mos_tt")


def test_fit_within_stated_error(lv_nmos):
    result, folder = lv_nmos
    assert result.worst_error_pct < LV_NMOS_ERROR_PCT
    assert 1.1 < result.eta < 1.4

    # recomputed from the sweep file, independently of the fit's own bookkeeping
    table = spice.read_wrdata(folder / "main_27.txt")
    low, high = next((low, high) for temp_c, low, high in result.window if temp_c == 27)
    inside = (np.arange(len(table)) > np.argmin(table[:, 1])) & (table[:, 1] >= low) & (table[:, 1] <= high)
    assert np.count_nonzero(inside) > 20
    model = result.current(table[inside, 0], 0.0, fit.FIT_VDS, 27.0, 1.0, 1.0)
    assert np.max(np.abs(model / table[inside, 1] - 1.0)) * 100 <= result.worst_error_pct + 1e-9


def test_fit_predicts_60c(lv_nmos, tmp_path):
    result, _ = lv_nmos
    table = spice.run_deck((CASES / "holdout_60c.sp").read_text(), tmp_path, ["holdout.txt"])["holdout.txt"]
    model = result.current(table[:, 0], 0.0, 0.2, 60.0, 1.0, 1.0)
    assert np.all(np.abs(model / table[:, 1] - 1.0) < 0.05)


def test_law_by_hand():
    law = fit.SubthresholdFit(
        device="sg13_lv_pmos", w=1.0, l=1.0, corner="mos_tt", vds=0.2,
        eta=1.25, eta_slope=0.0, vth0=0.35, alpha=-1e-3, i0=1e-7, m=1.5,
        window=(), worst_error_pct=0.0, drain_error_pct=0.0, body_error_pct=0.0,
    )
    # at 77 C, V_BG = Vth(T) = 0.30 V and V_BD = 0.2 V: I0 (W/L) (T/300.15)^m (1 - exp(-0.2/U_T))
    ut = 1.380649e-23 * 350.15 / 1.602176634e-19
    expected = 1e-7 * 4.0 * (350.15 / 300.15) ** 1.5 * (1.0 - np.exp(-0.2 / ut))
    assert law.current(-0.30, 0.0, -0.2, 77.0, 4.0, 1.0) == pytest.approx(expected, rel=1e-9)

    # a PMOS turns on with its gate below the bulk
    assert law.current(-0.2, 0.0, -0.2, 27.0, 1.0, 1.0) > 100 * law.current(0.0, 0.0, -0.2, 27.0, 1.0, 1.0)
    with pytest.raises(ValueError):
        law.current(0.0, 0.0, -0.2, 27.0, 0.0, 1.0)


def test_nokit_raises(tmp_path):
    with pytest.raises(ValueError):
        devices.device("nokit")
    with pytest.raises(ValueError):
        fit.sweep_deck("nokit", 1.0, 1.0, "mos_tt")
    with pytest.raises(ValueError):
        fit.sweep_deck("sg13_lv_nmos", 1.0, 1.0, "nokit")
    with pytest.raises(ValueError):
        fit.fit_devices([("nokit", 1.0, 1.0)], tmp_path, workers=1)


def _copy(folder, tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(folder, copy)
    return copy


def test_missing_sweep_file_raises(lv_nmos, tmp_path):
    copy = _copy(lv_nmos[1], tmp_path)
    (copy / "body_125.txt").unlink()
    with pytest.raises(spice.SpiceError):
        fit.fit_folder(copy, *DEVICE, "mos_tt", TEMPERATURES)


def test_garbled_sweep_file_raises(lv_nmos, tmp_path):
    copy = _copy(lv_nmos[1], tmp_path)
    lines = (copy / "main_27.txt").read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    (copy / "main_27.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(spice.SpiceError):
        fit.fit_folder(copy, *DEVICE, "mos_tt", TEMPERATURES)


def test_truncated_sweep_file_raises(lv_nmos, tmp_path):
    copy = _copy(lv_nmos[1], tmp_path)
    lines = (copy / "drain_-40.txt").read_text().splitlines()
    (copy / "drain_-40.txt").write_text("\n".join(lines[:-10]) + "\n")
    with pytest.raises(fit.FitError):
        fit.fit_folder(copy, *DEVICE, "mos_tt", TEMPERATURES)


def _moderate_inversion(vg, floor):
    # EKV interpolation with eta 1.3, threshold 0.4 V and 1 uA specific current, at 27 C
    ut = fit.thermal_voltage(27.0)
    return 1e-6 * np.log1p(np.exp((vg - 0.4) / (2 * 1.3 * ut))) ** 2 + floor


def test_window_stays_below_falloff():
    vg = np.linspace(fit.GATE_START, fit.GATE_STOP, fit.gate_points())
    current = _moderate_inversion(vg, 1e-15)
    low, high = fit.choose_window(vg, current, 27.0)
    assert high < 1e-8
    assert low == pytest.approx(high / 10**fit.MAX_DECADES)


def test_window_at_half_decade():
    # leakage floors just inside and just past the narrowest window
    vg = np.linspace(fit.GATE_START, fit.GATE_STOP, fit.gate_points())
    low, high = fit.choose_window(vg, _moderate_inversion(vg, 1.85e-10), 27.0)
    assert 10**fit.MIN_DECADES < high / low < 10**0.51
    with pytest.raises(fit.FitError):
        fit.choose_window(vg, _moderate_inversion(vg, 1.9e-10), 27.0)


@pytest.mark.xfail(strict=True, reason="the kit's weak-inversion current per square changes with W: W = 4 um carries about 1.5 times the W = 1 um current at L = 1 um")
def test_width_scaling(lv_nmos, tmp_path):
    result, _ = lv_nmos
    folder = fit.run_folder(tmp_path, "sg13_lv_nmos", 4.0, 1.0, "mos_tt")
    spice.run_deck(fit.sweep_deck("sg13_lv_nmos", 4.0, 1.0, "mos_tt", TEMPERATURES), folder, fit.sweep_files(TEMPERATURES))
    wide = fit.read_sweeps(folder, "sg13_lv_nmos", TEMPERATURES)
    assert fit.scaling_error_pct(result, wide, 4.0, 1.0) < 5.0
