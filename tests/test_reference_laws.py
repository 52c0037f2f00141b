import math

import numpy as np
import pytest

from cuecells import fit, physics
from cuecells.blocks import SizingError
from cuecells.blocks.reference import laws
from cuecells.blocks.reference.circuit import ReferenceSizing

# made-up weak-inversion laws: threshold slope alpha, constant eta, no body or DIBL terms
ETA = 1.3
SPECIFIC_CURRENT = 1e-4
UNIT_CURRENT = 10e-9
FIT_LENGTH = 10.0
VTH_HV, VTH_LV = 0.70, 0.40
ALPHA_LV = -1.0e-3
SLOPE_PER_LOG = ETA * physics.BOLTZMANN / physics.CHARGE      # V/K per neper of current density
TEMPS = np.arange(-40.0, 126.0)


def made_up_law(device, vth0, alpha):
    values = dict.fromkeys(fit.PARAMETERS, 0.0)
    values.update(log_is=math.log(SPECIFIC_CURRENT), vth0=vth0, alpha=alpha, eta=ETA)
    return fit.SubthresholdFit(device=device, w=1.0, l=FIT_LENGTH, ng=1, corner="mos_tt", **values,
                               window=(), worst_error_pct=math.nan, worst_error_mv=math.nan)


def no_floor():
    return laws.Floor(np.array([-40.0, 125.0]), np.array([0.08, 0.5]), np.full((2, 2), math.log(1e-30)))


def made_up_bias(temps=TEMPS):
    flat = np.full(len(temps), UNIT_CURRENT)
    return laws.Bias(
        temps=temps, vref=np.full(len(temps), 0.5),
        current={"mh": flat, "ml": flat, "mf": 2 * flat, "mr": flat},
        vsd={device: np.full(len(temps), 0.4) for device in laws.TERMS},
        source_gate={device: np.full(len(temps), 0.3) for device in laws.TERMS},
    )


def made_up_corner(alpha_hv, floor=None):
    return laws.Corner(laws.Device(made_up_law("sg13_hv_pmos", VTH_HV, alpha_hv), floor or no_floor()),
                       laws.Device(made_up_law("sg13_lv_pmos", VTH_LV, ALPHA_LV), floor or no_floor()),
                       (made_up_bias(),), (FIT_LENGTH,), FIT_LENGTH)


def alpha_for(units):
    """The HV threshold slope that gives zero TC at these mr units and mh at the fit length (K = 2 units)."""
    return ALPHA_LV - SLOPE_PER_LOG * math.log(2 * units)


# the PTAT relation

@pytest.mark.parametrize("shift", [-0.5e-4, 0.5e-4])
def test_a_threshold_slope_shift_moves_k_as_the_ptat_relation_says(shift):
    base = laws.Laws({"tt": made_up_corner(alpha_for(8))})
    moved = laws.Laws({"tt": made_up_corner(alpha_for(8) + shift)})

    units, _, drift = base.solve(lengths_um=[FIT_LENGTH])
    moved_units, _, moved_drift = moved.solve(lengths_um=[FIT_LENGTH])

    # ln K moves by -shift / (eta k / q): a CTAT side that falls faster needs more K
    assert units == pytest.approx(8.0, abs=laws.FINE_STEP)
    assert math.log(moved_units / units) == pytest.approx(-shift / SLOPE_PER_LOG, rel=0.03)
    # the fine step of 0.05 units leaves about 0.1 mV
    assert drift < 0.2 and moved_drift < 0.2


def test_vref_tc_and_drift_against_the_hand_calculation():
    # 8 units and a threshold slope 1e-4 V/K steeper than zero TC needs
    corner = made_up_corner(alpha_for(8) - 1e-4)
    prediction = laws.Laws({"tt": corner}).predict(8, FIT_LENGTH)

    ut = physics.thermal_voltage(27.0)
    vref = VTH_HV - VTH_LV + ETA * ut * math.log(16)
    assert prediction.vref_v["tt"] == pytest.approx(vref, abs=2e-5)
    assert prediction.tc_ppm["tt"] == pytest.approx(1e-4 / vref * 1e6, rel=0.01)
    # the hot end is 98 K from 27 C, the cold end 67 K
    assert prediction.drift_mv["tt"] == pytest.approx(1e-4 * 98 * laws.RAIL_V / vref * 1e3, rel=0.01)
    assert prediction.unit_na["tt"] == pytest.approx(UNIT_CURRENT * 1e9)


def test_mh_length_counts_as_k_prime():
    # doubling mh's length doubles K', which halving the mr units makes good
    corner = made_up_corner(alpha_for(8))
    long_mh = corner.vref(4, 2 * FIT_LENGTH)
    assert np.max(np.abs(long_mh - corner.vref(8, FIT_LENGTH))) < 2e-5


def test_leakage_floor_takes_current_from_the_mr_units():
    # a floor of a tenth of each unit's share reads as a tenth less channel current
    share = UNIT_CURRENT / 8
    floor = laws.Floor(np.array([-40.0, 125.0]), np.array([0.08, 0.5]), np.full((2, 2), math.log(share / 10)))
    leaky = made_up_corner(alpha_for(8), floor)
    mr = leaky.terms(8, FIT_LENGTH)["mr"]
    plain = made_up_corner(alpha_for(8)).terms(8, FIT_LENGTH)["mr"]
    ut = physics.thermal_voltage(TEMPS)
    assert np.allclose(plain - mr, -ETA * ut * math.log(0.9), atol=2e-6)


# picking the worst and the least

@pytest.mark.parametrize("order", [("steep", "flat"), ("flat", "steep")])
def test_worst_drift_is_the_larger_corner_in_either_order(order):
    corners = {"steep": made_up_corner(alpha_for(8) - 2e-4), "flat": made_up_corner(alpha_for(8) - 1e-4)}
    both = laws.Laws({name: corners[name] for name in order})
    steep = laws.Laws({"steep": corners["steep"]}).predict(8, FIT_LENGTH).drift_mv["steep"]
    assert both.worst_drift([8.0], [FIT_LENGTH])[0, 0] == pytest.approx(steep)


@pytest.mark.parametrize("table, expected", [([[3.0, 1.0], [2.0, 4.0]], (2.0, 10.0, 1.0)),
                                             ([[1.0, 3.0], [4.0, 2.0]], (1.0, 10.0, 1.0)),
                                             ([[3.0, 4.0], [1.0, 2.0]], (1.0, 20.0, 1.0))])
def test_least_takes_the_smallest_worst_drift(table, expected):
    assert laws._least(np.array(table), np.array([1.0, 2.0]), np.array([10.0, 20.0])) == expected


def test_least_without_a_finite_drift_raises():
    with pytest.raises(SizingError, match="no finite drift"):
        laws._least(np.full((2, 2), np.inf), np.array([1.0, 2.0]), np.array([10.0, 20.0]))


# bias interpolation between lengths

def test_bias_between_two_lengths_is_interpolated_in_ln_l():
    low, high = made_up_bias(), made_up_bias()
    high.current["mh"] = high.current["mh"] * 4
    corner = laws.Corner(made_up_corner(alpha_for(8)).hv, made_up_corner(alpha_for(8)).lv, (low, high), (4.0, 16.0), FIT_LENGTH)
    current, _ = corner.bias_at(np.array(8.0))
    assert np.allclose(current["mh"], 2 * UNIT_CURRENT)
    beyond, _ = corner.bias_at(np.array(30.0))
    assert np.allclose(beyond["mh"], 4 * UNIT_CURRENT)


# missing and garbled inputs

def test_bias_with_a_missing_value_fails():
    bias = made_up_bias()
    current = dict(bias.current, mf=np.where(TEMPS == 80.0, np.nan, bias.current["mf"]))
    with pytest.raises(ValueError, match="current of mf is missing values"):
        laws.Bias(TEMPS, bias.vref, current, bias.vsd, bias.source_gate)


def test_bias_without_a_device_fails():
    bias = made_up_bias()
    with pytest.raises(ValueError, match="vsd lacks mr"):
        laws.Bias(TEMPS, bias.vref, bias.current, {k: v for k, v in bias.vsd.items() if k != "mr"}, bias.source_gate)


def test_bias_without_27_c_fails():
    with pytest.raises(ValueError, match="must hold 27 C"):
        made_up_bias(np.arange(-40.0, 126.0, 2.0))


def test_read_bias_refuses_tables_of_another_shape_or_sweep():
    temps = TEMPS[::-1]
    sweep = np.column_stack([temps, np.full(len(temps), 0.5)])
    nodes = np.column_stack([temps] + [np.full(len(temps), 0.4)] * len(laws.NODES))
    currents = np.column_stack([temps] + [np.full(len(temps), 1e-8)] * len(laws.PROBES) + [np.full(len(temps), 0.2)])
    bias = laws.read_bias(sweep, nodes, currents)
    assert bias.temps[0] == -40.0 and np.allclose(bias.vsd["mh"], 0.4)

    with pytest.raises(ValueError, match="unexpected shape"):
        laws.read_bias(sweep, nodes[:, :-1], currents)
    shifted = currents.copy()
    shifted[:, 0] += 1.0
    with pytest.raises(ValueError, match="not on one temperature sweep"):
        laws.read_bias(sweep, nodes, shifted)


def test_floor_with_a_missing_value_fails():
    with pytest.raises(ValueError, match="missing value"):
        laws.Floor(np.array([-40.0, 125.0]), np.array([0.08, 0.5]), np.array([[1.0, np.nan], [1.0, 1.0]]))


def test_a_current_that_the_law_cannot_reach_fails():
    device = made_up_corner(alpha_for(8)).lv
    with pytest.raises(ValueError, match="outside V_SG"):
        device.source_gate(1.0, 0.4, 27.0)


def test_leakage_above_the_drain_current_fails():
    floor = laws.Floor(np.array([-40.0, 125.0]), np.array([0.08, 0.5]), np.full((2, 2), math.log(UNIT_CURRENT)))
    with pytest.raises(ValueError, match="leakage of a pair device"):
        made_up_corner(alpha_for(8), floor).vref(8, FIT_LENGTH)


def test_the_laws_take_one_lv_size():
    with pytest.raises(SizingError, match="one LV PMOS size"):
        laws.lv_unit(ReferenceSizing(ptat_w_um=3.0))


def test_bias_deck_cuts_each_pair_drain_once():
    text = laws.bias_deck(ReferenceSizing(), laws.Case("tt", 27.0))
    for _, _, probe in laws.PROBES:
        assert text.count(f"v{probe} ") == 1
    assert f"wrdata {laws.CURRENT_FILE}" in text
