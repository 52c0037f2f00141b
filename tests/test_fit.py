import shutil
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from cuecells import fit, kit, spec, spice

CASES = Path(__file__).parent / "cases" / "fit"
TEMPERATURES = (-40, 0, 27, 85, 125)
DEVICE = ("sg13_lv_nmos", 1.0, 1.0)

# stated accuracy of the LV NMOS law at tt, inside the fit window and at single points off the fit grid
LV_NMOS_ERROR_MV = 1.5
LV_NMOS_ERROR_PCT = 5.0
POINT_ERROR_MV = 0.5


@pytest.fixture(scope="module")
def lv_nmos(tmp_path_factory):
    run_dir = tmp_path_factory.mktemp("fit")
    (result,) = fit.fit_devices([DEVICE], run_dir, workers=1, corners=("mos_tt",), temperatures=TEMPERATURES)
    return result, fit.run_folder(run_dir, *DEVICE, "mos_tt")


def _run(tmp_path, deck, output):
    return spice.run_deck((CASES / deck).read_text(), tmp_path, [output])[output]


def test_fit_within_stated_error(lv_nmos):
    result, folder = lv_nmos
    assert result.worst_error_mv < LV_NMOS_ERROR_MV
    assert result.worst_error_pct < LV_NMOS_ERROR_PCT
    assert 1.1 < result.eta < 1.4

    # recomputed from one sweep file, independently of the fit's own bookkeeping
    table = spice.read_wrdata(folder / fit.sweep_name(27, 0.2, 0.15))
    low, high = next((low, high) for t, vsb, vds, low, high in result.window if (t, vsb, vds) == (27, 0.2, 0.15))
    inside = (np.arange(len(table)) > np.argmin(table[:, 1])) & (table[:, 1] >= low) & (table[:, 1] <= high)
    assert np.count_nonzero(inside) > 20
    model = result.current(table[inside, 0], 0.2, 0.35, 27.0)
    assert np.max(np.abs(model / table[inside, 1] - 1.0)) * 100 <= result.worst_error_pct + 1e-9


def test_fit_predicts_60c(lv_nmos, tmp_path):
    # neither the temperature nor V_DS = 0.2 V is on the fit grid
    result, _ = lv_nmos
    table = _run(tmp_path, "holdout_60c.sp", "holdout.txt")
    assert np.all(np.abs(result.gate_error_mv(table[:, 0], 0.0, 0.2, 60.0, table[:, 1])) < POINT_ERROR_MV)


def test_body_term_against_simulation(lv_nmos, tmp_path):
    # V_GS from 0 to 0.1 V with the source 0.25 V above the bulk, at 45 C
    result, _ = lv_nmos
    table = _run(tmp_path, "body_45c.sp", "body.txt")
    assert np.all(np.abs(result.gate_error_mv(table[:, 0], 0.25, 0.35, 45.0, table[:, 1])) < POINT_ERROR_MV)

    # without the source share of the body effect the law reads the gate more than 5 mV off
    plain = replace(result, body=0.0, body_slope=0.0)
    assert np.all(np.abs(plain.gate_error_mv(table[:, 0], 0.25, 0.35, 45.0, table[:, 1])) > 5.0)


def test_dibl_term_against_simulation(lv_nmos, tmp_path):
    # the same gate at V_DS 0.1 V and 0.4 V, at 45 C
    result, _ = lv_nmos
    table = _run(tmp_path, "drain_45c.sp", "drain.txt")
    assert table[:, 0].tolist() == pytest.approx([0.1, 0.4])
    assert np.all(np.abs(result.gate_error_mv(0.1, 0.0, table[:, 0], 45.0, table[:, 1])) < POINT_ERROR_MV)

    simulated = table[1, 1] / table[0, 1]
    model = result.current(0.1, 0.0, 0.4, 45.0) / result.current(0.1, 0.0, 0.1, 45.0)
    assert simulated > 1.2
    assert model == pytest.approx(simulated, rel=0.02)

    # without DIBL the rise from 0.1 V to 0.4 V is the channel term alone, under 5 %
    plain = replace(result, dibl=0.0, dibl_slope=0.0, dibl_drain=0.0, dibl_source=0.0, dibl_gate=0.0)
    assert plain.current(0.1, 0.0, 0.4, 45.0) / plain.current(0.1, 0.0, 0.1, 45.0) < 1.05


def _law(**terms):
    values = dict.fromkeys(fit.PARAMETERS, 0.0)
    values.update(log_is=np.log(1e-7), m=1.5, vth0=0.35, alpha=-1e-3, eta=1.25)
    values.update(terms)
    return fit.SubthresholdFit(device="sg13_lv_pmos", w=1.0, l=1.0, ng=1, corner="mos_tt", **values,
                               window=(), worst_error_pct=0.0, worst_error_mv=0.0)


def test_law_by_hand():
    law = _law()
    ut = 1.380649e-23 * 350.15 / 1.602176634e-19
    scale = 1e-7 * (350.15 / 300.15) ** 1.5

    # at 77 C Vth = 0.30 V. At the threshold 2q + ln q = 0 gives q = 0.42630, q^2 + q = 0.60803,
    # and the drain end, 0.2 V further on, is off by 0.2/U_T = 6.63
    expected = scale * (0.60803 - np.exp(-0.2 / ut))
    assert law.current(-0.30, 0.0, -0.2, 77.0) == pytest.approx(expected, rel=1e-4)

    # 0.25 V under threshold is weak inversion: exp((V_GB - Vth)/(eta U_T)) (exp(-V_SB/U_T) - exp(-V_DB/U_T))
    weak = scale * np.exp(-0.25 / (1.25 * ut)) * (np.exp(-0.05 / ut) - np.exp(-0.25 / ut))
    assert law.current(-0.05, -0.05, -0.25, 77.0) == pytest.approx(weak, rel=1e-3)

    # a source share of 0.1 and a DIBL of 0.05 lift the gate by 0.1 * 0.05 V + 0.05 * 0.2 V
    lifted = _law(body=0.1, dibl=0.05)
    assert lifted.current(-0.05, -0.05, -0.25, 77.0) == pytest.approx(law.current(-0.065, -0.05, -0.25, 77.0), rel=1e-9)

    # a PMOS turns on with its gate below the bulk
    assert law.current(-0.2, 0.0, -0.2, 27.0) > 100 * law.current(0.0, 0.0, -0.2, 27.0)
    with pytest.raises(ValueError, match="V_DS >= 0 only"):
        law.current(-0.2, -0.2, 0.0, 27.0)


def test_gate_error_by_hand():
    law = _law()
    # in weak inversion a current 1 % high reads as eta U_T ln(1.01) of gate voltage
    ut = 1.380649e-23 * 300.15 / 1.602176634e-19
    current = law.current(-0.10, 0.0, -0.3, 27.0)
    assert law.gate_error_mv(-0.10, 0.0, -0.3, 27.0, current / 1.01) == pytest.approx(1.25 * ut * np.log(1.01) * 1e3, rel=0.01)
    assert law.gate_error_mv(-0.10, 0.0, -0.3, 27.0, current * 1.01) < 0


def test_fit_temperatures_span_the_specification():
    assert (fit.TEMPERATURES_C[0], fit.TEMPERATURES_C[-1]) == spec.load().temperature_range()
    assert list(fit.TEMPERATURES_C) == sorted(set(fit.TEMPERATURES_C))


def test_nokit_raises(tmp_path):
    with pytest.raises(ValueError, match="unknown device 'nokit'"):
        kit.device_type("nokit")
    with pytest.raises(ValueError, match="unknown device 'nokit'"):
        fit.sweep_deck("nokit", 1.0, 1.0, "mos_tt")
    with pytest.raises(ValueError, match="unknown model section 'nokit'"):
        fit.sweep_deck("sg13_lv_nmos", 1.0, 1.0, "nokit")
    with pytest.raises(ValueError, match="unknown device 'nokit'"):
        fit.fit_devices([("nokit", 1.0, 1.0)], tmp_path, workers=1)


def test_starting_threshold_outside_the_sweep_raises():
    # a sweep that stays a decade under the starting specific current of 1 uA per square
    vg = _gate()
    sweep = fit.Sweep(27.0, 0.0, 0.08, vg, 1e-8 * np.exp((vg - 1.2) / 0.04) + 1e-15)
    with pytest.raises(fit.FitError, match="does not reach"):
        fit._start([sweep], 1.0, 1.0)


def test_sweep_deck_refuses_a_width_under_the_kit_limit():
    with pytest.raises(ValueError, match="under the minimum 0.3 um"):
        fit.sweep_deck("sg13_hv_nmos", 0.295, 0.45, "mos_tt")


def _copy(folder, tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(folder, copy)
    return copy


def test_missing_sweep_file_raises(lv_nmos, tmp_path):
    copy = _copy(lv_nmos[1], tmp_path)
    (copy / fit.sweep_name(125, 0.3, 0.5)).unlink()
    with pytest.raises(spice.SpiceError, match="output file missing"):
        fit.fit_folder(copy, *DEVICE, "mos_tt", TEMPERATURES)


def test_garbled_sweep_file_raises(lv_nmos, tmp_path):
    copy = _copy(lv_nmos[1], tmp_path)
    path = copy / fit.sweep_name(27, 0.1, 0.08)
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(spice.SpiceError, match="not a row of numbers"):
        fit.fit_folder(copy, *DEVICE, "mos_tt", TEMPERATURES)


def test_truncated_sweep_file_raises(lv_nmos, tmp_path):
    copy = _copy(lv_nmos[1], tmp_path)
    path = copy / fit.sweep_name(-40, 0.2, 0.3)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-10]) + "\n")
    with pytest.raises(fit.FitError, match="expected 361 rows of 2 columns"):
        fit.fit_folder(copy, *DEVICE, "mos_tt", TEMPERATURES)


def test_too_few_temperatures_raise(lv_nmos):
    sweeps = fit.read_sweeps(lv_nmos[1], DEVICE[0], TEMPERATURES[:3])
    with pytest.raises(fit.FitError, match="four temperatures or more"):
        fit.fit_sweeps(*DEVICE, "mos_tt", sweeps)


def _moderate_inversion(vg, floor):
    # EKV interpolation with eta 1.3, threshold 0.4 V and 1 uA specific current, at 27 C
    ut = fit.thermal_voltage(27.0)
    return 1e-6 * np.log1p(np.exp((vg - 0.4) / (2 * 1.3 * ut))) ** 2 + floor


def _gate():
    return np.linspace(fit.GATE_START, fit.GATE_STOP, fit.gate_points())


def test_window_ends_at_falloff_or_ceiling():
    vg = _gate()
    current = _moderate_inversion(vg, 1e-15)
    eta = fit.ideality(vg, current, 27.0)

    # eta rises to FALLOFF_RISE times its least a little above the 1 uA specific current
    low, high = fit.choose_window(vg, current, 27.0, ceiling=1e-3)
    top = np.nonzero(current == high)[0][0]
    assert eta[top] <= fit.FALLOFF_RISE * np.nanmin(eta) < eta[top + 1]
    assert low == pytest.approx(fit.LEAKAGE_MARGIN * 1e-15, rel=0.2)

    low, high = fit.choose_window(vg, current, 27.0, ceiling=1e-8)
    assert 0.9e-8 < high <= 1e-8


def test_window_at_half_decade():
    # a ceiling one gate step past and exactly at half a decade over the window's start
    vg = _gate()
    current = _moderate_inversion(vg, 1e-12)
    low, _ = fit.choose_window(vg, current, 27.0)
    assert low == pytest.approx(fit.LEAKAGE_MARGIN * 1e-12, rel=0.2)

    step = current[1:] / current[:-1]
    assert np.max(step[(current[:-1] > low) & (current[:-1] < 1e-9)]) < 1.2
    start, high = fit.choose_window(vg, current, 27.0, ceiling=low * 10**fit.MIN_DECADES * 1.2)
    assert start == low
    assert high > 10**fit.MIN_DECADES * low
    with pytest.raises(fit.FitError, match="under 0.5 decade"):
        fit.choose_window(vg, current, 27.0, ceiling=low * 10**fit.MIN_DECADES)


def _sigmoid(x):
    return 1.0 / (1.0 + np.exp(-x))


def test_window_starts_above_slope_peak():
    # eta peaks at 1.75 near V_G = 0 and drops to 0.6 below -0.12 V, as in the HV models when hot
    vg = _gate()
    ut = fit.thermal_voltage(125.0)
    eta = 1.4 + 0.35 * np.exp(-((vg / 0.12) ** 2)) - 0.8 * _sigmoid((-0.12 - vg) / 0.02) + 3.0 * _sigmoid((vg - 0.5) / 0.05)
    log_current = np.concatenate([[0.0], np.cumsum(np.diff(vg) / ((eta[1:] + eta[:-1]) / 2 * ut))])
    current = 1e-7 * np.exp(log_current - np.interp(0.45, vg, log_current)) + 1e-16
    local = fit.ideality(vg, current, 125.0)

    low, _ = fit.choose_window(vg, current, 125.0)
    peak = np.nanargmax(np.where(np.abs(vg) < 0.3, local, np.nan))
    assert fit.PEAK_MARGIN / 3 < low / current[peak] <= fit.PEAK_MARGIN
    assert np.all(local[current >= low][:-2] > 1.3)


@pytest.mark.xfail(strict=True, reason="the kit's current per square changes with W: at L = 1 um, W = 4 um carries 1.3 to 1.9 times (median 1.55) four times the W = 1 um law, 49 % or 16 mV of gate off at worst")
def test_width_scaling(lv_nmos, tmp_path):
    result, _ = lv_nmos
    folder = fit.run_folder(tmp_path, "sg13_lv_nmos", 4.0, 1.0, "mos_tt")
    spice.run_deck(fit.sweep_deck("sg13_lv_nmos", 4.0, 1.0, "mos_tt", TEMPERATURES), folder, fit.sweep_files(TEMPERATURES))
    wide = fit.read_sweeps(folder, "sg13_lv_nmos", TEMPERATURES)
    windows = [fit.choose_window(sweep.vg, sweep.current, sweep.temp_c) for sweep in wide]
    assert fit.window_errors(result, wide, windows, scale=4.0)[0] < 5.0
