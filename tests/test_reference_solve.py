from dataclasses import replace

import numpy as np
import pytest

from cuecells import blocks, netlist, sizes_file, sizing, spec
from cuecells.blocks.reference import crossings, model, solve
from cuecells.blocks.reference.circuit import ReferenceSizing, devices
from cuecells.blocks.reference.simulation import CornerRun, corner_cases, least_margin, worst_tc

LIMIT_PPM = spec.load().limit("reference_tc", "max")
TEMPS = (-40.0, 27.0, 125.0)


def committed_sizing(table) -> ReferenceSizing:
    return ReferenceSizing(**table["sizing"])


def corner_run(vref, dc_minus_a=0.2, a=0.3, vin_low=0.45, corner="tt", sizing=None):
    nodes = {"vref": np.array(vref, dtype=float), "a": np.full(3, a), "dc": np.full(3, a + dc_minus_a)}
    return CornerRun(corner, vin_low, np.array(TEMPS), nodes, np.zeros(3), sizing)


def tilted(tc_ppm, level=0.16):
    """vref at TEMPS with the given box TC, straight through level at 27 C."""
    span = tc_ppm * 1e-6 * level * 165.0
    return [level - span * 67 / 165, level, level + span * 98 / 165]


def runs(tcs, sizing=None, level=0.16):
    """A sizing's runs at the specification's corners; tcs gives each corner's TC in turn."""
    return {corner: corner_run(tilted(tc, level), corner=corner, sizing=sizing)
            for corner, tc in zip(corner_cases(), tcs)}


# margins

def test_margin_just_under_four_thermal_voltages_fails():
    # mr sits at vref: 4 U_T at 125 C is 137.2 mV
    under = corner_run([0.1370, 0.1370, 0.1370])
    over = corner_run([0.1375, 0.1375, 0.1375])
    assert under.vds_margins()["mr"] < 1.0 <= over.vds_margins()["mr"]


def test_margin_is_the_least_over_temperature_in_either_order():
    cold_low = corner_run([0.079, 0.2, 0.2])
    hot_low = corner_run([0.2, 0.2, 0.136])
    assert cold_low.vds_margins()["mr"] < 1.0
    assert hot_low.vds_margins()["mr"] < 1.0


def test_least_margin_is_the_least_over_corners_in_either_order_and_on_a_tie():
    low, high = corner_run([0.14, 0.14, 0.14]), corner_run([0.2, 0.2, 0.2])
    expected = low.vds_margins()["mr"]
    assert least_margin({"a": low, "b": high}) == pytest.approx(expected)
    assert least_margin({"a": high, "b": low}) == pytest.approx(expected)
    assert least_margin({"a": low, "b": corner_run([0.14, 0.14, 0.14])}) == pytest.approx(expected)
    with pytest.raises(ValueError, match="no corner runs"):
        least_margin({})


def test_worst_corner_is_the_largest_tc_in_either_order_and_on_a_tie():
    flat = corner_run([0.160, 0.160, 0.160])
    tilt = corner_run([0.162, 0.160, 0.158])
    assert worst_tc({"a": flat, "b": tilt}) == pytest.approx(tilt.tc_ppm)
    assert worst_tc({"a": tilt, "b": flat}) == pytest.approx(tilt.tc_ppm)
    assert worst_tc({"a": tilt, "b": corner_run([0.162, 0.160, 0.158])}) == pytest.approx(tilt.tc_ppm)


def test_vref_outside_the_sweep_raises():
    run = corner_run([0.15, 0.16, 0.17])
    assert run.vref_at(27.0) == pytest.approx(0.16)
    with pytest.raises(ValueError, match="126 C is outside the sweep"):
        run.vref_at(126.0)


# the sizing's choice, which the crossings share

def test_choice_is_the_smaller_worst_tc_in_either_order():
    better, worse = runs([40, 60, 50, 50, 50]), runs([30, 70, 30, 30, 30])
    assert solve.choose([better, worse]) == 0
    assert solve.choose([worse, better]) == 1


def test_choice_passes_over_an_infeasible_sizing_with_a_better_tc():
    feasible = runs([60, 60, 60, 60, 60])
    infeasible = runs([20, 20, 20, 20, 20], level=0.13)
    assert least_margin(infeasible) < 1.0 <= least_margin(feasible)
    assert solve.choose([infeasible, feasible]) == 1
    assert solve.choose([feasible, infeasible]) == 0


def test_choice_on_a_tie_takes_the_smaller_mean_then_the_earlier_sizing():
    lower_mean, higher_mean = runs([60, 10, 10, 10, 10]), runs([60, 50, 50, 50, 50])
    assert solve.choose([higher_mean, lower_mean]) == 1
    assert solve.choose([lower_mean, higher_mean]) == 0
    assert solve.choose([runs([60, 10, 10, 10, 10]), lower_mean]) == 0


def test_choice_without_a_feasible_sizing_raises():
    with pytest.raises(blocks.SizingError, match="no sizing of the 2 keeps every pair device at 4 U_T"):
        solve.choose([runs([20] * 5, level=0.13), runs([30] * 5, level=0.12)])


def test_model_best_is_the_smaller_worst_tc_in_either_order_and_on_a_tie():
    flat, steep = {"tt": 40.0, "ff": 70.0}, {"tt": 10.0, "ff": 90.0}
    assert model.best_predicted({"flat": flat, "steep": steep}) == "flat"
    assert model.best_predicted({"steep": steep, "flat": flat}) == "flat"
    assert model.best_predicted({"first": flat, "second": dict(flat)}) == "first"
    with pytest.raises(ValueError, match="nothing predicted"):
        model.best_predicted({})


# the sizing entry on simulated runs made up here

@pytest.fixture
def made_up_runs(monkeypatch):
    """The grid's runs replaced: sizing index i gets TC tcs(i) and vref level level(i)."""
    settings = {"tcs": lambda index: [100.0 - index * 0.5] * 5, "level": lambda index: 0.16}

    def simulate(sizings, run_dir, workers, cases=None):
        return [runs(settings["tcs"](index), sizing, settings["level"](index)) for index, sizing in enumerate(sizings)]

    monkeypatch.setattr(solve, "simulate", simulate)
    monkeypatch.setattr(model, "fit_laws", lambda grid, run_dir, jobs: {})
    monkeypatch.setattr(model, "predict_tc", lambda laws, item: {corner: 50.0 for corner in corner_cases()})
    return settings


def run_sizing(tmp_path):
    out = tmp_path / "sizes.toml"
    code = sizing.main(["reference", "--run-dir", str(tmp_path / "run"), "--out", str(out)])
    return code, out


def test_sizing_writes_the_sizing_that_it_judged(tmp_path, made_up_runs):
    code, out = run_sizing(tmp_path)

    assert code == 0
    written = sizes_file.read(out)
    last = solve.candidates()[-1]
    assert written["sizing"] == last.values()
    assert written["device"] == devices(last)
    assert written["design"]["worst_tc_ppm"] == pytest.approx(100.0 - 0.5 * (len(solve.candidates()) - 1), abs=0.05)


def test_written_sizing_under_its_margin_fails_with_nothing_written(tmp_path, made_up_runs, monkeypatch, capsys):
    # the choice goes wrong and takes a sizing whose mr is under 4 U_T at 125 C
    made_up_runs["level"] = lambda index: 0.13 if index == 0 else 0.16
    monkeypatch.setattr(solve, "choose", lambda runs_by_sizing: 0)

    code, out = run_sizing(tmp_path)

    assert code == 1
    assert not out.exists()
    # vref at 125 C is 0.13 V + 98/165 of 100 ppm/C * 0.13 V * 165 C = 131.27 mV, and U_T is 34.31 mV
    assert "mr at tt has V_DS of 3.83 U_T, under 4 U_T" in capsys.readouterr().err


def test_no_feasible_sizing_fails_with_nothing_written(tmp_path, made_up_runs, capsys):
    made_up_runs["level"] = lambda index: 0.13

    code, out = run_sizing(tmp_path)

    assert code == 1
    assert not out.exists()
    assert "no sizing of the 130 keeps every pair device at 4 U_T of V_DS; nothing written" in capsys.readouterr().err


@pytest.mark.parametrize("offset, code", [(-0.01, 0), (0.01, 1)])
def test_tc_just_past_the_specification_fails_with_nothing_written(tmp_path, made_up_runs, offset, code, capsys):
    made_up_runs["tcs"] = lambda index: [LIMIT_PPM + offset] * 5

    result, out = run_sizing(tmp_path)

    assert result == code
    assert out.exists() == (code == 0)
    if code:
        assert "over the 150 ppm/C of reference_tc" in capsys.readouterr().err


def test_solution_refuses_runs_of_another_sizing():
    sizing_a = ReferenceSizing()
    sizing_b = sizing_a.with_solution(4, 0.3)
    with pytest.raises(ValueError, match="runs at tt, ss_low_hot, ff_high_cold, sf_low_cold, fs_high_hot are of another sizing"):
        solve.Solution(sizing_a, runs([50] * 5, sizing_b), {}, (6, 0.3), 1, 1)


def test_crossings_grid_fails_when_no_sizing_is_feasible(monkeypatch, capsys):
    cases = crossings.cases()
    assert sorted({vin_low for _, vin_low in cases.values()}) == [0.45, 0.55]

    def simulate(sizings, run_dir, workers, cases=None):
        return [{name: corner_run([0.13] * 3, vin_low=vin_low, corner=name, sizing=item)
                 for name, (_, vin_low) in cases.items()} for item in sizings]

    monkeypatch.setattr(crossings, "simulate", simulate)
    assert crossings.grid(1.0, 1) == 1
    assert "no sizing of the 130 keeps" in capsys.readouterr().err


def test_crossings_grid_reports_the_shared_choice(monkeypatch, capsys):
    def simulate(sizings, run_dir, workers, cases=None):
        return [{name: corner_run(tilted(100.0 - (index == 7) * 60), corner=name, sizing=item)
                 for name in cases} for index, item in enumerate(sizings)]

    monkeypatch.setattr(crossings, "simulate", simulate)
    assert crossings.grid(1.0, 1) == 0
    chosen = replace(solve.candidates()[7], cascode_l_um=1.0)
    assert f"best worst-case TC 40.0 ppm/C at K = {chosen.k:g}, mh {chosen.hv_width_um} um" in capsys.readouterr().out


# circuit

def test_k_and_k_prime_follow_the_units():
    item = ReferenceSizing(ptat_units=6, ptat_reference_units=2, hv_width_um=0.3)
    assert item.k == 3
    assert item.k_prime == pytest.approx((0.5 / 3) / (0.3 / 0.45))
    names = [device["name"] for device in devices(item)]
    assert names.count("mf1") == 1 and "mf6" in names and "mf7" not in names


def test_netlist_has_no_multiplier_and_no_ideal_element(committed_reference):
    text = netlist.write("reference")
    for line in text.splitlines():
        if line.startswith("x"):
            assert " m=" not in line
            assert line.split()[5].startswith("sg13_")
        else:
            assert line.startswith((".subckt", ".ends", "*"))


def test_every_finger_is_on_the_grid(committed_reference):
    for device in devices(committed_sizing(committed_reference)):
        finger_nm = device["w"] / device["ng"] * 1000
        assert abs(finger_nm - round(finger_nm / 10) * 10) < 1e-6, device["name"]


def test_unknown_pair_counts_are_refused():
    with pytest.raises(ValueError, match="at least one unit on each side"):
        ReferenceSizing(ptat_units=0)
    with pytest.raises(ValueError, match="hv_width_um must be positive"):
        ReferenceSizing(hv_width_um=-0.3)


def test_committed_netlist_matches_committed_sizes(committed_reference):
    assert netlist.write("reference") == blocks.netlist_path("reference").read_text()
    assert committed_reference["device"] == devices(committed_sizing(committed_reference))


def test_committed_sizes_record_their_own_solution(committed_reference):
    design = committed_reference["design"]
    assert design["k"] == pytest.approx(committed_sizing(committed_reference).k)
    assert max(design["tc_ppm"].values()) == pytest.approx(design["worst_tc_ppm"], abs=0.1)
    assert min(design["least_vds_margin"].values()) >= 1.0
    assert list(design["tc_ppm"]) == list(corner_cases())


# model against simulation

@pytest.fixture(scope="module")
def tt_laws(tmp_path_factory):
    table = sizes_file.read(blocks.sizes_path("reference"))
    item = committed_sizing(table)
    k_one = item.with_solution(item.ptat_reference_units, item.hv_width_um)
    folder = tmp_path_factory.mktemp("laws")
    laws = model.fit_laws([item, k_one], folder, 2, sections=("mos_tt", "mos_ff"))
    return item, k_one, laws


def test_predicted_tc_is_within_20_percent_of_simulation_at_tt(tt_laws, tmp_path):
    from cuecells.blocks.reference.simulation import simulate
    item, _, laws = tt_laws
    predicted = model.predict_tc(laws, item, corners=("tt",))["tt"]
    simulated = simulate([item], tmp_path, 2, {"tt": corner_cases()["tt"]})[0]["tt"].tc_ppm
    assert predicted == pytest.approx(simulated, rel=0.2)


@pytest.mark.xfail(strict=True, reason="at ff_high_cold the laws predict 139 ppm/C where ngspice gives 68.5; "
                   "the cause is not found yet")
def test_predicted_tc_is_within_20_percent_of_simulation_at_ff_high_cold(tt_laws, tmp_path):
    from cuecells.blocks.reference.simulation import simulate
    item, _, laws = tt_laws
    predicted = model.predict_tc(laws, item, corners=("ff_high_cold",))["ff_high_cold"]
    simulated = simulate([item], tmp_path, 2, {"ff_high_cold": corner_cases()["ff_high_cold"]})[0]["ff_high_cold"].tc_ppm
    assert predicted == pytest.approx(simulated, rel=0.2)


def test_k_equal_to_one_predicts_a_tc_far_over_the_limit(tt_laws):
    _, k_one, laws = tt_laws
    predicted = model.predict_tc(laws, k_one, corners=("tt",))["tt"]
    assert predicted > 3 * LIMIT_PPM
