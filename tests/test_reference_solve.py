import math

import numpy as np
import pytest

from cuecells import blocks, sizes_file, sizing, spec
from cuecells.blocks.reference import crossings, laws, simulation, solve
from cuecells.blocks.reference.circuit import CTAT_PAIR, ReferenceSizing, devices
from cuecells.blocks.reference.simulation import CornerRun, corner_cases, least_margin, worst

TEMPS = (-40.0, 27.0, 125.0)
FIGURES = {"vref_v": 0.54, "tc_ppm": 40.0, "iref_na": 150.0, "iref_hot_na": 100.0, "drift_mv": 2.0,
           "rail_mv_per_v": 3.0, "bias_cold_na": 25.0}


def corner_run(corner="tt", sizing=None, c_minus_dr=0.3, settle_us=8.0, **figures):
    nodes = {"a": np.full(3, 0.7), "dl": np.full(3, 0.2), "c": np.full(3, 0.75),
             "dr": np.array([0.75 - c_minus_dr] * 3)}
    values = dict(FIGURES, **figures)
    return CornerRun(corner, 27.0, values, np.array(TEMPS), np.full(3, values["vref_v"]), nodes, settle_us, sizing)


def runs(drifts, sizing=None, **figures):
    """A sizing's runs at the specification's corners; drifts gives each corner's drift in turn."""
    return {corner: corner_run(corner, sizing, drift_mv=drift, **figures) for corner, drift in zip(corner_cases(), drifts)}


# margins and the worst corner

def test_margin_just_under_four_thermal_voltages_fails():
    # mr sits between c and dr: 4 U_T at 125 C is 137.2 mV
    under, over = corner_run(c_minus_dr=0.1370), corner_run(c_minus_dr=0.1375)
    assert under.vds_margins()["mr"] < 1.0 <= over.vds_margins()["mr"]


def test_least_margin_is_the_least_over_corners_in_either_order():
    low, high = corner_run(c_minus_dr=0.14), corner_run(c_minus_dr=0.2)
    expected = low.vds_margins()["mr"]
    assert least_margin({"a": low, "b": high}) == pytest.approx(expected)
    assert least_margin({"a": high, "b": low}) == pytest.approx(expected)
    with pytest.raises(ValueError, match="no corner runs"):
        least_margin({})


def test_worst_is_the_largest_in_either_order():
    small, large = corner_run(drift_mv=1.0), corner_run(drift_mv=4.0)
    assert worst({"a": small, "b": large}, lambda run: run.drift_mv) == 4.0
    assert worst({"a": large, "b": small}, lambda run: run.drift_mv) == 4.0
    with pytest.raises(ValueError, match="no corner runs"):
        worst({}, lambda run: run.drift_mv)


# the choice, smallest worst drift among the feasible

def test_choice_is_the_smaller_worst_drift_in_either_order():
    better, worse = runs([3, 4, 3, 3, 3]), runs([1, 5, 1, 1, 1])
    assert solve.choose([better, worse]) == 0
    assert solve.choose([worse, better]) == 1


def test_choice_passes_over_an_infeasible_sizing_with_a_smaller_drift():
    feasible = runs([5] * 5)
    infeasible = {corner: corner_run(corner, c_minus_dr=0.1) for corner in corner_cases()}
    assert solve.choose([infeasible, feasible]) == 1
    assert solve.choose([feasible, infeasible]) == 0


def test_choice_on_a_tie_takes_the_smaller_mean_then_the_earlier_sizing():
    lower_mean, higher_mean = runs([6, 1, 1, 1, 1]), runs([6, 5, 5, 5, 5])
    assert solve.choose([higher_mean, lower_mean]) == 1
    assert solve.choose([lower_mean, higher_mean]) == 0
    assert solve.choose([runs([6, 1, 1, 1, 1]), lower_mean]) == 0


def test_choice_without_a_feasible_sizing_raises():
    infeasible = {corner: corner_run(corner, c_minus_dr=0.1) for corner in corner_cases()}
    with pytest.raises(blocks.SizingError, match="no sizing of the 1 keeps every pair device at 4 U_T"):
        solve.choose([infeasible])


# targets

@pytest.mark.parametrize("bound, limit, value, missed", [
    ("max", 3.2, 3.19, False), ("max", 3.2, 3.21, True),
    ("min", 2.0, 2.01, False), ("min", 2.0, 1.99, True),
    ("max", 3.2, math.nan, True), ("min", 2.0, math.inf, True),
])
def test_target_just_past_its_limit(bound, limit, value, missed):
    assert solve.Target("x", None, bound, limit).missed(value) is missed


def test_targets_take_the_rows_limits():
    goals = solve.targets()
    limits = spec.load()
    assert goals["drift_mv"].limit == limits.limit("reference_drift", "max") == 3.2
    assert goals["settle_us"].limit == limits.limit("reference_settle", "max") == 20
    assert goals["bias_cold_na"].bound == "min" and goals["bias_cold_na"].limit == 2


# pair survey

def survey(levels, slopes):
    pairs = solve.SURVEY_PAIRS
    return solve.Survey({pair: dict(zip(corner_cases(), levels[i])) for i, pair in enumerate(pairs)},
                        {pair: dict(zip(corner_cases(), slopes[i])) for i, pair in enumerate(pairs)})


def test_survey_takes_the_steady_level_among_fast_falling_pairs_in_either_order():
    steady, moving = [300, 301, 302, 300, 301], [400, 450, 380, 420, 410]
    fast = [-500] * 5
    first = survey([steady, moving, moving, moving], [fast] * 4)
    second = survey([moving, steady, moving, moving], [fast] * 4)
    assert first.choice() == solve.SURVEY_PAIRS[0]
    assert second.choice() == solve.SURVEY_PAIRS[1]


def test_survey_on_a_tie_takes_the_earlier_pair():
    steady, moving = [300, 301, 302, 300, 301], [400, 450, 380, 420, 410]
    shifted = [value + 100 for value in steady]
    chosen = survey([moving, shifted, steady, moving], [[-500] * 5] * 4).choice()
    assert chosen == solve.SURVEY_PAIRS[1]


def test_survey_passes_over_a_pair_that_falls_too_slowly_at_one_corner():
    steady, moving = [300] * 5, [400, 450, 380, 420, 410]
    just_slow = [-500, -500, -249, -500, -500]
    chosen = survey([steady, moving, moving, moving], [just_slow, [-250] * 5, [-500] * 5, [-500] * 5]).choice()
    assert chosen == solve.SURVEY_PAIRS[1]


def test_survey_without_a_fast_falling_pair_raises():
    with pytest.raises(blocks.SizingError, match="no pair of the survey falls by 250 uV/K"):
        survey([[300] * 5] * 4, [[-100] * 5] * 4).choice()


# the solution's checks

def good_survey():
    levels = [[300] * 5, [400, 450, 380, 420, 410], [400, 450, 380, 420, 410], [400, 450, 380, 420, 410]]
    return survey(levels, [[-500] * 5] * 4)


def monte_carlo(tc=(30.0, 35.0, 40.0), drift=(2.0, 2.5, 3.0), settle=(8.0, 9.0, 10.0)):
    return solve.MonteCarlo(list(tc), list(drift), list(settle), [0.54, 0.545, 0.55])


def solution(sizing=None, listed=(), mc=None, prediction=None, **figures):
    sizing = sizing or ReferenceSizing()
    corner_runs = {corner: corner_run(corner, sizing, **figures) for corner in corner_cases()}
    return solve.Solution(sizing, corner_runs, {corner: 0.01 for corner in corner_cases()}, mc or monte_carlo(),
                          good_survey(), 1, 1, set(listed), prediction=prediction)


def prediction(tt_drift_mv=2.0):
    """The laws agreeing with the made-up bench (drift 2 mV) everywhere but at tt."""
    drifts = {corner: FIGURES["drift_mv"] for corner in corner_cases()}
    drifts["tt"] = tt_drift_mv
    return laws.Prediction({corner: 40.0 for corner in drifts}, drifts, {corner: 0.54 for corner in drifts},
                           {corner: 12.0 for corner in drifts})


def test_a_sizing_that_meets_every_target_has_no_failures():
    assert solution().failures() == []


@pytest.mark.parametrize("tt_drift_mv, missed", [(2.0 + 1.99, False), (2.0 + 2.01, True),
                                                  (2.0 - 1.99, False), (2.0 - 2.01, True)])
def test_laws_further_than_the_agreement_from_the_bench_fail(tt_drift_mv, missed):
    failures = solution(prediction=prediction(tt_drift_mv)).failures()
    assert any("the laws' drift at tt" in line for line in failures) == missed
    assert not any("the laws' drift at ss_low_hot" in line for line in failures)


def test_a_missed_target_fails_unless_its_row_is_listed():
    missed = solution(drift_mv=3.3)
    assert any("drift at vout at tt is 3.3, max 3.2 (reference_drift)" in line for line in missed.failures())
    assert solution(drift_mv=3.3, listed={"reference_drift"}).failures() == []


def test_a_target_without_a_row_always_fails():
    assert any("vref at tt is 0.34, min 0.35" in line for line in solution(vref_v=0.34).failures())


def test_monte_carlo_mean_plus_four_sigma_at_the_limit_fails():
    # mean 140, sigma 2.5: the bound is 150.0
    at_limit = monte_carlo(tc=(137.5, 140.0, 142.5))
    below = monte_carlo(tc=(137.4, 139.9, 142.4))
    assert any("mean plus 4 sigma is 150.0" in line for line in solution(mc=at_limit).failures())
    assert not any("mean plus" in line for line in solution(mc=below).failures())


def test_monte_carlo_samples_over_a_row_fail_unless_listed():
    mc = monte_carlo(drift=(2.0, 3.3, 3.0))
    assert any("1 of 3 Monte Carlo samples have a drift over 3.2" in line for line in solution(mc=mc).failures())
    assert solution(mc=mc, listed={"reference_drift_mc"}).failures() == []


def test_a_survey_that_picks_another_pair_fails():
    result = solution()
    levels = [[400, 450, 380, 420, 410], [300] * 5, [400, 450, 380, 420, 410], [400, 450, 380, 420, 410]]
    result.survey = survey(levels, [[-500] * 5] * 4)
    assert any(f"the circuit is built on {' - '.join(CTAT_PAIR)}" in line for line in result.failures())


def test_solution_refuses_runs_of_another_sizing_and_missing_ripple():
    sizing_a, sizing_b = ReferenceSizing(), ReferenceSizing().with_solution(4, 6.0)
    other = {corner: corner_run(corner, sizing_b) for corner in corner_cases()}
    with pytest.raises(ValueError, match="are of another sizing"):
        solve.Solution(sizing_a, other, {corner: 0.0 for corner in corner_cases()}, monte_carlo(), good_survey(), 1, 1)
    own = {corner: corner_run(corner, sizing_a) for corner in corner_cases()}
    with pytest.raises(ValueError, match="no ripple figure at tt"):
        solve.Solution(sizing_a, own, {corner: 0.0 for corner in list(corner_cases())[1:]}, monte_carlo(), good_survey(), 1, 1)


# the sizing entry on simulated runs made up here

@pytest.fixture
def made_up(monkeypatch):
    """Grid runs replaced: sizing index i gets drift drift(i); ripple, Monte Carlo and survey made up too."""
    settings = {"drift": lambda index: 3.0 - index * 0.01, "listed": set(), "failed": {}}

    def simulate(sizings, run_dir, workers, cases=None, dropped=None):
        dropped.update(settings["failed"])
        return [None if index in settings["failed"] else runs([settings["drift"](index)] * 5, sizing)
                for index, sizing in enumerate(sizings)]

    monkeypatch.setattr(solve, "simulate", simulate)
    monkeypatch.setattr(solve, "survey", lambda run_dir, jobs: good_survey())
    monkeypatch.setattr(solve, "fitted", lambda run_dir, jobs: MadeUpLaws(settings))
    monkeypatch.setattr(solve, "simulate_ripple", lambda item, run_dir, jobs: {corner: 0.01 for corner in corner_cases()})
    monkeypatch.setattr(solve, "monte_carlo", lambda item, run_dir, jobs: monte_carlo())
    monkeypatch.setattr(spec, "pending_rows", lambda: settings["listed"])
    return settings


class MadeUpLaws:
    """Laws that solve to the default grid's center and give the first sizing's drift everywhere."""

    def __init__(self, settings):
        self.settings = settings

    def solve(self):
        return 8.0, 10.0, 3.0

    def predict(self, units, length_um):
        drift = self.settings["drift"](0)
        return laws.Prediction({corner: 40.0 for corner in corner_cases()}, {corner: drift for corner in corner_cases()},
                               {corner: 0.54 for corner in corner_cases()}, {corner: 12.0 for corner in corner_cases()})


def run_sizing(tmp_path):
    out = tmp_path / "sizes.toml"
    code = sizing.main(["reference", "--run-dir", str(tmp_path / "run"), "--out", str(out)])
    return code, out


def test_sizing_writes_the_sizing_that_it_judged(tmp_path, made_up):
    code, out = run_sizing(tmp_path)

    assert code == 0
    written = sizes_file.read(out)
    last = solve.candidates()[-1]
    assert written["sizing"] == last.values()
    assert written["device"] == devices(last)
    assert written["design"]["worst_drift_mv"] == pytest.approx(3.0 - 0.01 * (len(solve.candidates()) - 1))
    assert written["design"]["ctat_pair"] == " - ".join(CTAT_PAIR)


def test_a_grid_sizing_whose_bench_failed_is_passed_over_and_named(tmp_path, made_up, capsys):
    last = len(solve.candidates()) - 1
    made_up["failed"] = {last: "sf_low_cold: vref still more than 1 mV from its DC value"}

    code, out = run_sizing(tmp_path)

    assert code == 0
    assert sizes_file.read(out)["sizing"] == solve.candidates()[last - 1].values()
    assert "is passed over, its bench failed at sf_low_cold" in capsys.readouterr().out


def test_the_grid_sits_around_the_laws_solution():
    grid = solve.candidates(ReferenceSizing(), 10.4, 8.35)
    assert sorted({item.ptat_units for item in grid}) == [8, 9, 10, 11, 12]
    assert sorted({item.ctat_l_um for item in grid}) == [6.0, 7.0, 8.0, 9.0, 10.0]


@pytest.mark.parametrize("offset, code", [(-0.01, 0), (0.01, 1)])
def test_drift_just_past_its_row_fails_with_nothing_written(tmp_path, made_up, offset, code, capsys):
    made_up["drift"] = lambda index: 3.2 + offset

    result, out = run_sizing(tmp_path)

    assert result == code
    assert out.exists() == (code == 0)
    if code:
        assert "(reference_drift)" in capsys.readouterr().err


def test_drift_past_its_row_is_written_when_the_row_is_listed(tmp_path, made_up, capsys):
    made_up["drift"] = lambda index: 5.0
    made_up["listed"] = {"reference_drift"}

    code, out = run_sizing(tmp_path)

    assert code == 0 and out.exists()
    assert "[listed in signoff/pending]" in capsys.readouterr().out


# crossings

def test_crossings_cover_every_process_at_both_rail_ends_and_temperature_ends():
    cases = crossings.cases()
    assert len(cases) == 20
    assert sorted({case.rail_v for case in cases.values()}) == [0.95, 1.15]
    assert sorted({case.temp_c for case in cases.values()}) == [-40, 125]
    assert {case.process for case in cases.values()} == {"tt", "ss", "ff", "sf", "fs"}


@pytest.mark.parametrize("settle_us, listed, code", [(19.9, set(), 0), (20.1, set(), 1), (20.1, {"reference_settle"}, 0)])
def test_crossings_fail_on_an_unlisted_miss(monkeypatch, capsys, settle_us, listed, code):
    def simulate(sizings, run_dir, workers, cases=None):
        return [{name: corner_run(name, item, settle_us=settle_us) for name in cases} for item in sizings]

    monkeypatch.setattr(crossings, "simulate", simulate)
    monkeypatch.setattr(spec, "pending_rows", lambda: listed)
    assert crossings.committed(1) == code


@pytest.mark.parametrize("c_minus_dr, code", [(0.1375, 0), (0.1370, 1)])
def test_crossings_fail_on_a_pair_device_just_under_four_thermal_voltages(monkeypatch, capsys, c_minus_dr, code):
    def simulate(sizings, run_dir, workers, cases=None):
        return [{name: corner_run(name, item, c_minus_dr=c_minus_dr) for name in cases} for item in sizings]

    monkeypatch.setattr(crossings, "simulate", simulate)
    monkeypatch.setattr(spec, "pending_rows", lambda: set())
    assert crossings.committed(1) == code
    assert ("pair device under 4 U_T" in capsys.readouterr().out) == bool(code)


def test_simulate_clears_a_stale_dc_value_before_the_runs(tmp_path, monkeypatch):
    stale = tmp_path / "s000_tt" / "reftemp_settle.txt"
    stale.parent.mkdir()
    stale.write_text("vref_dc_v = 0.5\n")
    seen = []

    def run_many(jobs, workers, failures=None):
        seen.append(stale.exists())
        raise RuntimeError("stop before ngspice")

    monkeypatch.setattr(simulation, "run_many", run_many)
    with pytest.raises(RuntimeError, match="stop before ngspice"):
        simulation.simulate([ReferenceSizing()], tmp_path, 1, {"tt": simulation.Case("tt", 27)})
    assert seen == [False]


def test_simulate_drops_a_sizing_only_for_a_failed_run(tmp_path, monkeypatch):
    sizings = [ReferenceSizing(), ReferenceSizing(ptat_units=9)]
    cases = {"tt": simulation.Case("tt", 27)}

    def run_many(jobs, workers, failures=None):
        failures[0] = "ngspice reported errors: tran simulation(s) aborted"
        return [None, {"reftemp_tc.dat": np.zeros((3, 2)), "reftemp_nodes.dat": np.zeros((3, 3))}]

    monkeypatch.setattr(simulation, "run_many", run_many)
    dropped = {}
    # the second sizing's run is garbled (a node column short), which stays an error
    with pytest.raises(ValueError, match="unexpected shape"):
        simulation.simulate(sizings, tmp_path, 1, cases, dropped=dropped)
    assert dropped == {0: "tt: ngspice reported errors: tran simulation(s) aborted"}
