import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "studies" / "reference_settle_estimate.py"
_spec = importlib.util.spec_from_file_location("reference_settle_estimate", SCRIPT)
study = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(study)

# t_fill = 10 fF * 10 MOhm + 10 fF * 20 MOhm = 0.3 us; t_charge = 10 fF * 0.5 V / 10 nA = 0.5 us;
# tail = 2 us * ln(e^2 mV / 1 mV) = 4 us
HAND = {"ladder": [(100e-9, 10e-15), (100e-9, 10e-15)], "c_q": 10e-15, "i_pullup": 10e-9, "v_th": 0.5,
        "tau": 2e-6, "swing": 1e-3 * math.e ** 2, "bench_s": 4.8e-6}
ESTIMATE_S = 4.8e-6
OUTSIDE = "outside 0.7 to 1.4"


def hand(**changes):
    return study.figures(**{**HAND, **changes})


def test_estimate_by_hand():
    result = hand()
    assert result["t_fill"] == pytest.approx(0.3e-6, rel=1e-12)
    assert result["t_charge"] == pytest.approx(0.5e-6, rel=1e-12)
    assert result["t_kick"] == pytest.approx(0.8e-6, rel=1e-12)
    assert result["tail"] == pytest.approx(4e-6, rel=1e-12)
    assert result["estimate"] == pytest.approx(ESTIMATE_S, rel=1e-12)
    assert result["ratio"] == pytest.approx(1.0, rel=1e-12)
    assert set(result) == set(study.UNITS)


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_bench_doubled_or_halved_fails(factor):
    with pytest.raises(study.EstimateError, match=OUTSIDE):
        study.check_ratio(hand(bench_s=ESTIMATE_S * factor)["ratio"])


@pytest.mark.parametrize("ratio", [0.7, 0.701, 1.0, 1.399, 1.4])
def test_ratio_inside_passes(ratio):
    study.check_ratio(ratio)


@pytest.mark.parametrize("ratio", [0.699, 1.401, math.nan, math.inf, None])
def test_ratio_outside_fails(ratio):
    with pytest.raises(study.EstimateError, match=OUTSIDE):
        study.check_ratio(ratio)


@pytest.mark.parametrize("inside, outside", [(0.701, 0.699), (1.399, 1.401)])
def test_bench_just_past_the_limit_fails(inside, outside):
    study.check_ratio(hand(bench_s=ESTIMATE_S / inside)["ratio"])
    with pytest.raises(study.EstimateError, match=OUTSIDE):
        study.check_ratio(hand(bench_s=ESTIMATE_S / outside)["ratio"])


@pytest.mark.parametrize("name, label", [("c_q", "c_q"), ("i_pullup", "i_pullup"), ("v_th", "v_th"),
                                         ("tau", "tau"), ("swing", "swing"), ("bench_s", "bench")])
@pytest.mark.parametrize("value", [None, math.nan, math.inf, 0.0])
def test_missing_or_non_finite_input_fails(name, label, value):
    with pytest.raises(study.EstimateError, match=f"^{label} is (missing|{value}, expected a finite positive)"):
        hand(**{name: value})


@pytest.mark.parametrize("ladder, message", [
    ([], "no upper unit"),
    ([(math.nan, 10e-15)], "g_fill1 is nan"),
    ([(100e-9, 10e-15), (100e-9, None)], "c_fill2 is missing"),
])
def test_missing_or_bad_ladder_fails(ladder, message):
    with pytest.raises(study.EstimateError, match=message):
        hand(ladder=ladder)


def test_swing_inside_the_band_fails():
    with pytest.raises(study.EstimateError, match="inside the 1 mV band"):
        hand(swing=0.9e-3)


def test_elmore_of_unequal_rungs_in_both_orders():
    # 10 MOhm then 5 MOhm, 10 fF then 40 fF, and reversed
    assert study.elmore_s([(100e-9, 10e-15), (200e-9, 40e-15)]) == pytest.approx(0.1e-6 + 0.6e-6, rel=1e-12)
    assert study.elmore_s([(200e-9, 40e-15), (100e-9, 10e-15)]) == pytest.approx(0.2e-6 + 0.15e-6, rel=1e-12)


def test_node_capacitance_of_a_diode():
    caps = {name: 0.0 for name in study.INTRINSIC + tuple(study.EXTRINSIC)}
    caps.update(cgg=20e-15, cdd=1e-15, cgd=2e-15, cdg=3e-15, cgsol=1e-15, cgdol=4e-15, cjd=5e-15, cjs=7e-15)
    # gate and drain tied: cgg + cdd - cgd - cdg, gate-source overlap and drain junction; cgdol and cjs are inside
    assert study.node_capacitance(caps, "gd") == pytest.approx(16e-15 + 1e-15 + 5e-15, rel=1e-12)
    assert study.node_capacitance(caps, "d", channel=False) == pytest.approx(4e-15 + 5e-15, rel=1e-12)


def diode_values(**changes):
    values = {name: 0.0 for name in study.PARAMETERS}
    values.update(gm=300e-9, gds=2e-9, gmb=100e-9, cgg=20e-15, cdd=1e-15, cgd=2e-15, cdg=3e-15,
                  cgsol=1e-15, cgdol=4e-15, cjd=5e-15, cjs=7e-15)
    values.update(changes)
    return values


DIODE = {"name": "m1", "d": "n", "g": "n", "s": "vss", "b": "vss"}


def test_linearize_a_diode():
    values = diode_values()
    nodes, g, c = study.linearize([DIODE], lambda part, name: values[name], {"vss"})
    assert nodes == ["n"]
    assert g[0, 0] == pytest.approx(302e-9, rel=1e-12)
    assert c[0, 0] == pytest.approx(22e-15, rel=1e-12)
    tau, vector = study.slowest_mode(g, c)
    assert tau == pytest.approx(22e-15 / 302e-9, rel=1e-9)
    assert vector == pytest.approx([1.0])


def test_linearize_a_nan_value_fails():
    values = diode_values(gds=math.nan)
    with pytest.raises(study.EstimateError, match="is nan"):
        study.linearize([DIODE], lambda part, name: values[name], {"vss"})


@pytest.mark.parametrize("caps", [(1e-12, 3e-12), (3e-12, 1e-12)])
def test_slowest_mode_picks_the_slower_node_in_either_order(caps):
    tau, vector = study.slowest_mode(np.diag([1e-6, 1e-6]), np.diag(caps))
    assert tau == pytest.approx(3e-6, rel=1e-9)
    assert abs(vector[int(np.argmax(caps))]) == pytest.approx(1.0)
    assert vector[int(np.argmin(caps))] == pytest.approx(0.0, abs=1e-9)


def test_slowest_mode_of_a_positive_feedback_pair():
    # two nodes each driving the other with half its own conductance: poles at -(1 -+ 0.5) g / C
    g = 1e-6 * np.array([[1.0, -0.5], [-0.5, 1.0]])
    tau, vector = study.slowest_mode(g, 1e-12 * np.eye(2))
    assert tau == pytest.approx(2e-6, rel=1e-9)
    assert vector == pytest.approx([1.0, 1.0])


def test_pole_in_the_right_half_plane_fails():
    g = 1e-6 * np.array([[1.0, -1.5], [-1.5, 1.0]])
    with pytest.raises(study.EstimateError, match="not in the left half-plane"):
        study.slowest_mode(g, 1e-12 * np.eye(2))


def test_non_finite_matrix_fails():
    with pytest.raises(study.EstimateError, match="not finite"):
        study.slowest_mode(np.array([[math.nan]]), np.array([[1e-12]]))


def test_current_change_by_hand():
    values = diode_values()
    part = {"name": "m1", "d": "d", "g": "g", "s": "s", "b": "vss"}
    change = study.current_change(part, lambda part, name: values[name], {"d": 0.1, "g": 0.02, "s": 0.01})
    assert change == pytest.approx(300e-9 * 0.01 + 2e-9 * 0.09 - 100e-9 * 0.01, rel=1e-12)


def chain(*drop):
    parts = [{"name": "msp1", "d": "q", "s": "msp_1"}, {"name": "msp2", "d": "msp_1", "s": "msp_2"},
             {"name": "msp3", "d": "msp_2", "s": "vf"}, {"name": "msk", "d": "pbias", "s": "vss"}]
    return [part for part in parts if part["name"] not in drop]


def test_pullup_ladder_runs_from_the_rail_to_the_lowest_unit():
    gds = {"msp2": 200e-9, "msp3": 300e-9}
    ladder, lowest = study.pullup_ladder(chain(), {"msp_1": 1e-15, "msp_2": 2e-15}.get,
                                         lambda part, name: gds[part["name"]])
    assert ladder == [(300e-9, 2e-15), (200e-9, 1e-15)]
    assert lowest["name"] == "msp1"


def test_broken_pullup_chain_fails():
    with pytest.raises(study.EstimateError, match="does not reach q"):
        study.pullup_ladder(chain("msp2"), lambda node: 1e-15, lambda part, name: 1e-7)


BENCH = """* title
.subckt reference vdd vref pbias nbias vss
xm1 a b c d sg13_lv_nmos w=1u l=1u
.ends reference
vrail rail 0 dc 1.05
xdut rail vref pbias nbias 0 reference
btemp runtemp 0 v=temper
xtail tail nbias 0 0 sg13_lv_nmos w=0.3u l=20u
vtail tail 0 dc 0.5
"""


def test_bench_parts_in_the_cell_names():
    parts, fixed = study.bench_parts(BENCH)
    assert parts == [{"name": "xtail", "path": "xtail", "model": "sg13_lv_nmos",
                      "d": "tail", "g": "nbias", "s": "vss", "b": "vss"}]
    assert fixed == {"vss", "vdd", "tail", "runtemp"}


@pytest.mark.parametrize("bench, message", [
    (BENCH + "rload vref 0 1meg\n", "cannot linearize the bench line 'rload vref 0 1meg'"),
    (BENCH.replace("xdut rail vref pbias nbias 0 reference\n", ""), "no xdut line"),
])
def test_bench_it_cannot_linearize_fails(bench, message):
    with pytest.raises(study.EstimateError, match=message):
        study.bench_parts(bench)


def test_garbled_op_value_reads_as_nan():
    values = study.read_op("@n.xdut.xmb1.nsg13_hv_pmos[gm] = 3.16e-07\n@n.xtail.nsg13_lv_nmos[vth] = junk\n")
    assert values["@n.xdut.xmb1.nsg13_hv_pmos[gm]"] == pytest.approx(3.16e-7)
    assert math.isnan(values["@n.xtail.nsg13_lv_nmos[vth]"])


def test_op_deck_runs_one_thread_and_needs_one_control_block():
    part = {"name": "mb1", "path": "xdut.xmb1", "model": "sg13_hv_pmos"}
    deck = study.op_deck("* title\nr1 a 0 1k\n.control\nop\n.endc\n.end\n", [part])
    assert "set num_threads=1" in deck and "print @n.xdut.xmb1.nsg13_hv_pmos[gmb]" in deck
    with pytest.raises(study.EstimateError, match="one .control block"):
        study.op_deck("* title\nr1 a 0 1k\n.end\n", [part])
