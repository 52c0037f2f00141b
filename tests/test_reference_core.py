from pathlib import Path

import numpy as np
import pytest

from cuecells import fit, measure, spice
from cuecells.blocks.reference import model

CASES = Path(__file__).parent / "cases" / "reference"

SIZES = {"mc": (1.0, 8.0), "mct": (7.0, 1.0), "mh": (0.5, 0.45), "mf": (1.0, 8.0, 3), "mft": (20.0, 1.0), "mr": (1.0, 8.0)}
REQUESTS = [
    fit.Request("sg13_lv_nmos", 1.0, 8.0),
    fit.Request("sg13_lv_nmos", 7.0, 1.0),
    fit.Request("sg13_lv_nmos", 20.0, 1.0),
    # the diode carries at most a few nA, so its window stops at 20 nA
    fit.Request("sg13_hv_nmos", 0.5, 0.45, ceiling=20e-9),
]
ROOM_MV = 1.0
TC_SHARE = 0.20


def _law(device, w, l, vth0, log_is, corner="mos_tt"):
    values = dict.fromkeys(fit.PARAMETERS, 0.0)
    values.update(log_is=log_is, vth0=vth0, eta=1.25)
    return fit.SubthresholdFit(device=device, w=w, l=l, ng=1, corner=corner, **values,
                               window=(), worst_error_pct=0.0, worst_error_mv=0.0)


def _synthetic(corner="mos_tt"):
    return [
        _law("sg13_lv_nmos", 1.0, 8.0, 0.45, np.log(1e-7), corner),
        _law("sg13_lv_nmos", 7.0, 1.0, 0.45, np.log(5e-6), corner),
        _law("sg13_lv_nmos", 20.0, 1.0, 0.45, np.log(1e-3), corner),
        _law("sg13_hv_nmos", 0.5, 0.45, 0.90, np.log(1e-6), corner),
    ]


def test_solve_core_balances_and_hand_vref():
    laws = _synthetic()
    solution = model.solve_core(laws, SIZES, 0.5, [-40.0, 27.0, 125.0])
    by_size = {(law.w, law.l): law for law in laws}
    unit, mct, mft, mh = by_size[(1.0, 8.0)], by_size[(7.0, 1.0)], by_size[(20.0, 1.0)], by_size[(0.5, 0.45)]

    for i, t in enumerate(solution.temps):
        a, dc, vref, df = solution.a[i], solution.dc[i], solution.vref[i], solution.df[i]
        left = unit.current(a, a, dc, t)
        right = 3 * unit.current(a, vref, df, t)
        assert mct.current(a, dc, 0.5, t) == pytest.approx(left, rel=1e-6)
        assert mh.current(a, 0.0, a, t) == pytest.approx(left, rel=1e-6)
        assert mft.current(a, df, 0.5, t) == pytest.approx(right, rel=1e-6)
        assert unit.current(vref, 0.0, vref, t) == pytest.approx(right, rel=1e-6)
        assert solution.left_current[i] == pytest.approx(left, rel=1e-6)
        assert 0 < vref < a < dc < 0.5 and vref < df < 0.5

        # with equal weak-inversion laws for mf and mr, K exp((a - Vth)/(eta U_T)) exp(-vref/U_T)
        # = exp((vref - Vth)/(eta U_T)), so vref = (eta U_T ln K + a) / (eta + 1), less the
        # drain terms exp(-vref/U_T) and exp(-(df - vref)/U_T) that this leaves out
        ut = fit.thermal_voltage(t)
        assert vref == pytest.approx((1.25 * ut * np.log(3) + a) / 2.25, abs=0.5e-3)


def test_solve_core_bad_input():
    laws = _synthetic()
    with pytest.raises(ValueError, match=r"sizes lack \['mh'\]"):
        model.solve_core(laws, {role: size for role, size in SIZES.items() if role != "mh"}, 0.5, [27.0])
    with pytest.raises(ValueError, match=r"unknown devices \['mx'\]"):
        model.solve_core(laws, dict(SIZES, mx=(1.0, 1.0)), 0.5, [27.0])
    with pytest.raises(ValueError, match="mr: expected one fit of sg13_lv_nmos 2/8 um ng=1, found 0"):
        model.solve_core(laws, dict(SIZES, mr=(2.0, 8.0)), 0.5, [27.0])
    with pytest.raises(ValueError, match="mf: units must be a positive integer"):
        model.solve_core(laws, dict(SIZES, mf=(1.0, 8.0, 0)), 0.5, [27.0])
    with pytest.raises(ValueError, match="fits must share one corner"):
        model.solve_core(laws + _synthetic("mos_ff"), SIZES, 0.5, [27.0])
    with pytest.raises(ValueError, match="vin_low must exceed"):
        model.solve_core(laws, SIZES, 0.05, [27.0])

    # a diode far too weak to take the left branch's current
    weak = [law for law in laws if law.device != "sg13_hv_nmos"] + [_law("sg13_hv_nmos", 0.5, 0.45, 5.0, np.log(1e-6))]
    with pytest.raises(model.SolveError, match="a at 27 C: no balance"):
        model.solve_core(weak, SIZES, 0.5, [27.0])


@pytest.fixture(scope="module")
def model_and_simulation(tmp_path_factory):
    run_dir = tmp_path_factory.mktemp("reference")
    laws = fit.fit_devices(REQUESTS, run_dir / "fits", workers=3, corners=("mos_tt",))
    solution = model.solve_core(laws, SIZES, 0.5, fit.TEMPERATURES_C)
    nodes = spice.run_deck((CASES / "core_tt.sp").read_text(), run_dir / "core", ["nodes.txt"])["nodes.txt"]
    assert nodes[:, 0].tolist() == pytest.approx(list(fit.TEMPERATURES_C))
    return solution, nodes


def test_model_tc_against_simulation(model_and_simulation):
    solution, nodes = model_and_simulation
    simulated = measure.box_tc_ppm(list(zip(nodes[:, 0], nodes[:, 3])))
    predicted = measure.box_tc_ppm(list(zip(solution.temps, solution.vref)))
    assert abs(predicted - simulated) < TC_SHARE * simulated

    # from -10 C up, where gate tunnelling into node a is under 1 % of the left branch
    warm = solution.temps >= -10.0
    assert np.max(np.abs(solution.vref - nodes[:, 3])[warm]) < ROOM_MV * 1e-3
    assert np.max(np.abs(solution.a - nodes[:, 1])[warm]) < 2 * ROOM_MV * 1e-3


@pytest.mark.xfail(strict=True, reason=(
    "at -40 C the model's vref is 2.8 mV and its node a 5.5 mV below the simulation (box TC 57 against 66 ppm/C): "
    "the left branch carries 0.39 pA there, and gate tunnelling from vin_low through the mct and mft overlaps "
    "adds about 60 fA into node a, which the channel laws leave out"))
def test_model_vref_against_simulation_when_cold(model_and_simulation):
    solution, nodes = model_and_simulation
    assert np.max(np.abs(solution.vref - nodes[:, 3])) < ROOM_MV * 1e-3
