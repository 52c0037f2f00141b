import importlib.util
import math
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "studies" / "reference_settle_estimate.py"
_spec = importlib.util.spec_from_file_location("reference_settle_estimate", SCRIPT)
study = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(study)

# t_kick = 1 us + 10 fF * 0.5 V / 10 nA = 1.5 us; tau = 0.5 + 1 + 0.5 us; ln(overshoot / 1 mV) = 2
HAND = {"c_q": 10e-15, "i_pullup": 10e-9, "v_th": 0.5,
        "loop": {"pbias": (100e-15, 200e-9), "nl": (100e-15, 100e-9), "a": (50e-15, 100e-9)},
        "overshoot_v": 1e-3 * math.e ** 2, "bench_s": 4.5e-6}


def hand(**changes):
    return study.figures(**{**HAND, **changes})


def test_estimate_by_hand():
    result = hand()
    assert result["t_kick"] == pytest.approx(1.5e-6, rel=1e-12)
    assert result["tau_nl"] == pytest.approx(1e-6, rel=1e-12)
    assert result["tau"] == pytest.approx(2e-6, rel=1e-12)
    assert result["estimate"] == pytest.approx(1.5e-6 + 2e-6 * 2 - 1e-6, rel=1e-12)
    assert result["ratio"] == pytest.approx(1.0, rel=1e-12)
    assert set(result) == set(study.UNITS)


@pytest.mark.parametrize("ratio", [0.5, 0.501, 1.0, 1.999, 2.0])
def test_ratio_inside_passes(ratio):
    study.check_ratio(ratio)


@pytest.mark.parametrize("ratio", [0.499, 2.001, math.nan, math.inf, None])
def test_ratio_outside_fails(ratio):
    with pytest.raises(study.EstimateError, match="outside 0.5 to 2"):
        study.check_ratio(ratio)


def test_bench_just_past_the_limit_fails():
    study.check_ratio(hand(bench_s=4.5e-6 / 1.999)["ratio"])
    with pytest.raises(study.EstimateError):
        study.check_ratio(hand(bench_s=4.5e-6 / 2.001)["ratio"])


@pytest.mark.parametrize("name", ["c_q", "i_pullup", "v_th", "overshoot_v", "bench_s"])
@pytest.mark.parametrize("value", [None, math.nan, math.inf, 0.0])
def test_missing_or_non_finite_input_fails(name, value):
    with pytest.raises(study.EstimateError):
        hand(**{name: value})


@pytest.mark.parametrize("loop", [
    {"pbias": (100e-15, 200e-9), "nl": (100e-15, 100e-9)},
    {"pbias": (100e-15, 200e-9), "nl": (math.nan, 100e-9), "a": (50e-15, 100e-9)},
])
def test_missing_or_nan_loop_node_fails(loop):
    with pytest.raises(study.EstimateError, match="c_nl|c_a"):
        hand(loop=loop)


def test_overshoot_inside_the_band_fails():
    with pytest.raises(study.EstimateError, match="inside the 1 mV band"):
        hand(overshoot_v=0.9e-3)


def test_node_capacitance_of_a_diode():
    caps = {name: 0.0 for name in study.INTRINSIC + tuple(study.EXTRINSIC)}
    caps.update(cgg=20e-15, cdd=1e-15, cgd=2e-15, cdg=3e-15, cgsol=1e-15, cgdol=4e-15, cjd=5e-15, cjs=7e-15)
    # gate and drain tied: cgg + cdd - cgd - cdg, gate-source overlap and drain junction; cgdol and cjs are inside
    assert study.node_capacitance(caps, "gd") == pytest.approx(16e-15 + 1e-15 + 5e-15, rel=1e-12)
    assert study.node_capacitance(caps, "d", channel=False) == pytest.approx(4e-15 + 5e-15, rel=1e-12)


def test_garbled_op_value_reads_as_nan():
    values = study.read_op("@n.xdut.xmb1.nsg13_hv_pmos[gm] = 3.16e-07\n@n.xdut.xmsk.nsg13_hv_nmos[vth] = junk\n")
    assert values["@n.xdut.xmb1.nsg13_hv_pmos[gm]"] == pytest.approx(3.16e-7)
    assert math.isnan(values["@n.xdut.xmsk.nsg13_hv_nmos[vth]"])


def test_op_deck_runs_one_thread_and_needs_one_control_block():
    part = {"name": "mb1", "model": "sg13_hv_pmos"}
    deck = study.op_deck("* title\nr1 a 0 1k\n.control\nop\n.endc\n.end\n", [part])
    assert "set num_threads=1" in deck and "print @n.xdut.xmb1.nsg13_hv_pmos[gm]" in deck
    with pytest.raises(study.EstimateError, match="one .control block"):
        study.op_deck("* title\nr1 a 0 1k\n.end\n", [part])
