"""Solve the reference's K and K' for the smallest largest deviation from the 27 C value at the worst corner.

A survey first measures the four flavours at the bias current over the five corners and picks the
CTAT pair. The subthreshold laws of the pair devices then solve K and K' (laws.py), and the
sign-off's own bench runs over a grid of (K, K') around that solution at every corner. The choice
is the sizing whose worst drift is least among those that keep every pair device at 4 U_T. The
chosen sizing is run again for ripple and over a Monte Carlo draw of the typical corner, and every
target of the plan is judged on these runs. A missed target fails the sizing unless the sign-off
row behind it is listed in signoff/pending; sizes.toml is written only when nothing fails.
"""

import statistics
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from cuecells import kit, sizes_file, spec
from cuecells.blocks import SizingError
from cuecells.blocks.reference.circuit import CTAT_PAIR, PAIR_NODES, ReferenceSizing, devices
from cuecells.blocks.reference.laws import Prediction, fitted
from cuecells.blocks.reference.simulation import corner_cases, least_margin, sample_cases, simulate, simulate_ripple, worst
from cuecells.physics import SATURATION_THERMAL_VOLTAGES
from cuecells.spice import Job, run_many
from cuecells.spec import Target

# grid around the laws' solution, in mr units and um of mh length
UNITS_STEPS = (-2, -1, 0, 1, 2)
LENGTH_STEPS_UM = (-2.0, -1.0, 0.0, 1.0, 2.0)
MC_SAMPLES = 100
# The laws place the grid; further from the bench than this, the placement is not trusted.
LAW_AGREEMENT_MV = 2.0
SIGMA_COUNT = 4
GENERATOR = "python -m cuecells.sizing reference"

# plan targets without a sign-off row
VREF_RANGE_V = (0.35, 0.6)
SUPPLY_HOT_MAX_NA = 1000.0
AREA_GOAL_UM2 = 1500.0

# pair survey: each flavour as a diode of W/L = 1 at about the unit current of the bias source at 27 C
SURVEY_CURRENT_NA = 30.0
SURVEY_FLAVOURS = ("sg13_lv_nmos", "sg13_hv_nmos", "sg13_lv_pmos", "sg13_hv_pmos")
# A pair must fall by at least this much at every corner; the two NMOS flavours differ by far less.
SURVEY_MIN_SLOPE_UV_PER_K = 250.0
SURVEY_PAIRS = (("sg13_hv_pmos", "sg13_lv_pmos"), ("sg13_hv_nmos", "sg13_lv_nmos"),
                ("sg13_hv_pmos", "sg13_lv_nmos"), ("sg13_hv_nmos", "sg13_lv_pmos"))


def targets() -> dict:
    """The plan's targets at each corner, with the sign-off rows' limits."""
    return spec.row_targets({
        "tc_ppm": ("reference_tc", "max", "box TC"),
        "drift_mv": ("reference_drift", "max", "drift at vout"),
        "settle_us": ("reference_settle", "max", "settling"),
        "rail_mv_per_v": ("reference_rail", "max", "rail sensitivity"),
        "ripple_mv": ("reference_ripple", "max", "ripple shift"),
        "bias_cold_na": ("reference_bias_cold", "min", "cold bias"),
    }) | {
        "supply_hot_na": Target("supply at 125 C", None, "max", SUPPLY_HOT_MAX_NA),
        "vref_low_v": Target("vref", None, "min", VREF_RANGE_V[0]),
        "vref_high_v": Target("vref", None, "max", VREF_RANGE_V[1]),
    }


@dataclass
class Survey:
    level_mv: dict           # pair: {corner: difference at 27 C}
    slope_uv_per_k: dict     # pair: {corner: fitted slope}

    def spread(self, table, pair) -> float:
        values = list(table[pair].values())
        return max(values) - min(values)

    def choice(self) -> tuple:
        """The pair whose level moves least over the corners, among those falling fast enough at every corner."""
        falling = [pair for pair in self.level_mv
                   if all(value <= -SURVEY_MIN_SLOPE_UV_PER_K for value in self.slope_uv_per_k[pair].values())]
        if not falling:
            raise SizingError(f"no pair of the survey falls by {SURVEY_MIN_SLOPE_UV_PER_K:g} uV/K at every corner")
        return min(falling, key=lambda pair: (self.spread(self.level_mv, pair), SURVEY_PAIRS.index(pair)))


def survey_deck(process: str) -> str:
    lines = [f"* pair survey: diodes of W/L = 1 at {SURVEY_CURRENT_NA:g} nA, process {process}",
             kit.library_line("sg13_lv_nmos", kit.section(process)),
             kit.library_line("sg13_hv_nmos", kit.section(process)),
             "vrail rail 0 1.05"]
    for index, model in enumerate(SURVEY_FLAVOURS):
        if kit.device_type(model).polarity == "n":
            lines += [f"i{index} rail d{index} {SURVEY_CURRENT_NA:g}n", f"x{index} d{index} d{index} 0 0 {model} w=1u l=1u",
                      f"e{index} g{index} 0 d{index} 0 1"]
        else:
            lines += [f"i{index} d{index} 0 {SURVEY_CURRENT_NA:g}n", f"x{index} d{index} d{index} rail rail {model} w=1u l=1u",
                      f"e{index} g{index} 0 rail d{index} 1"]
    probes = " ".join(f"v(g{index})" for index in range(len(SURVEY_FLAVOURS)))
    start, stop = spec.load().temperature_range()
    lines += [".control", "set num_threads=1", "set wr_singlescale", f"dc temp {start:g} {stop:g} 5",
              f"wrdata survey.dat {probes}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def survey(run_dir: Path, jobs: int) -> Survey:
    corners = spec.load().corners
    nominal = spec.load().nominal_temperature()
    outputs = run_many([Job(survey_deck(corner.process), run_dir / f"survey_{name}", ("survey.dat",))
                        for name, corner in corners.items()], jobs)
    level, slope = {pair: {} for pair in SURVEY_PAIRS}, {pair: {} for pair in SURVEY_PAIRS}
    for name, output in zip(corners, outputs):
        table = output["survey.dat"]
        temps = table[:, 0]
        vgs = {model: table[:, 1 + index] for index, model in enumerate(SURVEY_FLAVOURS)}
        for pair in SURVEY_PAIRS:
            difference = vgs[pair[0]] - vgs[pair[1]]
            level[pair][name] = float(np.interp(nominal, temps, difference)) * 1e3
            slope[pair][name] = float(np.polyfit(temps, difference, 1)[0]) * 1e6
    return Survey(level, slope)


def candidates(base: ReferenceSizing = ReferenceSizing(), units: float = 8, length_um: float = 10.0) -> list[ReferenceSizing]:
    """The grid around (units, length), both rounded to whole steps; mh stays 2 um long or more."""
    center_units, center_length = round(units), round(length_um)
    return [base.with_solution(center_units + step, center_length + offset)
            for step in UNITS_STEPS if center_units + step >= 1
            for offset in LENGTH_STEPS_UM if center_length + offset >= 2.0]


def choose(runs_by_sizing: list) -> int:
    """Index of the sizing to keep, from each sizing's runs ({case: CornerRun}).

    Among the sizings whose pair devices keep 4 U_T in every run, the smallest drift at the worst
    run wins, then the smaller mean drift; a full tie goes to the earlier sizing. A sizing whose
    bench failed comes as None and is passed over.
    """
    pool = [index for index, runs in enumerate(runs_by_sizing) if runs is not None and least_margin(runs) >= 1.0]
    if not pool:
        raise SizingError(f"no sizing of the {len(runs_by_sizing)} keeps every pair device at "
                          f"{SATURATION_THERMAL_VOLTAGES} U_T of V_DS")

    def rank(index):
        drifts = [run.drift_mv for run in runs_by_sizing[index].values()]
        return max(drifts), sum(drifts) / len(drifts)

    return min(pool, key=rank)


@dataclass
class MonteCarlo:
    tc_ppm: list
    drift_mv: list
    settle_us: list
    vref_v: list

    @staticmethod
    def summary(values) -> tuple:
        return statistics.fmean(values), statistics.stdev(values), max(values)

    @property
    def tc_bound_ppm(self) -> float:
        mean, sigma, _ = self.summary(self.tc_ppm)
        return mean + SIGMA_COUNT * sigma


@dataclass
class Solution:
    sizing: ReferenceSizing
    runs: dict                   # corner: CornerRun of this sizing
    ripple_mv: dict              # corner: ripple shift
    monte_carlo: MonteCarlo
    survey: Survey
    candidates: int
    feasible: int
    listed: set = field(default_factory=set)
    notes: list = field(default_factory=list)
    solved: tuple | None = None          # the laws' (mr units, mh length, worst drift)
    prediction: Prediction | None = None  # the laws at the chosen sizing

    def __post_init__(self):
        if not self.runs:
            raise ValueError("a solution needs the runs of its sizing")
        strangers = [corner for corner, run in self.runs.items() if run.sizing != self.sizing]
        if strangers:
            raise ValueError(f"the runs at {', '.join(strangers)} are of another sizing")
        missing = set(self.runs) - set(self.ripple_mv)
        if missing:
            raise ValueError(f"no ripple figure at {', '.join(sorted(missing))}")

    def corner_figures(self) -> dict:
        """Every target's figure at each corner."""
        table = {}
        for corner, run in self.runs.items():
            f = run.values()
            table[corner] = {
                "tc_ppm": f["tc_ppm"], "drift_mv": f["drift_mv"], "settle_us": f["settle_us"],
                "rail_mv_per_v": f["rail_mv_per_v"], "ripple_mv": self.ripple_mv[corner],
                "bias_cold_na": f["bias_cold_na"], "supply_na": f["iref_na"], "supply_hot_na": f["iref_hot_na"],
                "vref_low_v": f["vref_v"], "vref_high_v": f["vref_v"],
            }
        return table

    @property
    def vref_spread_mv(self) -> float:
        values = [run.figures["vref_v"] for run in self.runs.values()]
        return (max(values) - min(values)) * 1e3

    @property
    def gate_area_um2(self) -> float:
        return sum(float(entry["w"]) * float(entry["l"]) for entry in devices(self.sizing))

    def misses(self) -> list[tuple[str, bool]]:
        """(line, listed) for every missed target; listed ones stand in signoff/pending."""
        found = []
        goals = targets()
        for corner, figures in self.corner_figures().items():
            for key, target in goals.items():
                if target.missed(figures[key]):
                    found.append((f"{target.name} at {corner} is {figures[key]:.4g}, {target.bound} {target.limit:g}"
                                  + (f" ({target.row})" if target.row else ""), target.row in self.listed))
        for corner, run in self.runs.items():
            for device, margin in run.vds_margins().items():
                if margin < 1.0:
                    found.append((f"{device} at {corner} has V_DS of {margin * SATURATION_THERMAL_VOLTAGES:.2f} U_T, "
                                  f"under {SATURATION_THERMAL_VOLTAGES} U_T", False))

        if self.prediction is not None:
            for corner, run in self.runs.items():
                law = self.prediction.drift_mv[corner]
                if abs(law - run.drift_mv) > LAW_AGREEMENT_MV:
                    found.append((f"the laws' drift at {corner} is {law:.3g} mV, the bench's {run.drift_mv:.3g} mV, "
                                  f"more than {LAW_AGREEMENT_MV:g} mV apart", False))

        mc = self.monte_carlo
        limits = spec.load()
        tc_limit = limits.limit("reference_tc_mc", "max")
        if mc.tc_bound_ppm >= tc_limit:
            found.append((f"Monte Carlo TC mean plus {SIGMA_COUNT} sigma is {mc.tc_bound_ppm:.1f} ppm/C, "
                          f"not under {tc_limit:g}", False))
        for row, values, name in (("reference_tc_mc", mc.tc_ppm, "TC"), ("reference_drift_mc", mc.drift_mv, "drift"),
                                  ("reference_settle_mc", mc.settle_us, "settling")):
            limit = limits.limit(row, "max")
            over = sum(1 for value in values if value > limit)
            if over:
                found.append((f"{over} of {len(values)} Monte Carlo samples have a {name} over {limit:g} "
                              f"(worst {max(values):.4g}, {row})", row in self.listed))
        return found

    def failures(self) -> list[str]:
        """What keeps this sizing from being written, one line each."""
        found = [line for line, listed in self.misses() if not listed]
        chosen = self.survey.choice()
        if chosen != CTAT_PAIR:
            found.append(f"the survey picks {' - '.join(chosen)} for the CTAT pair, the circuit is built on {' - '.join(CTAT_PAIR)}")
        return found

    def design_table(self) -> dict:
        s, mc = self.sizing, self.monte_carlo
        figures = self.corner_figures()

        def per_corner(key, digits):
            return {corner: round(values[key], digits) for corner, values in figures.items()}

        tc_mean, tc_sigma, tc_max = mc.summary(mc.tc_ppm)
        drift_mean, drift_sigma, drift_max = mc.summary(mc.drift_mv)
        chosen = self.survey.choice()
        return {
            "k": s.k,
            "k_prime": round(s.k_prime, 5),
            "ctat_pair": " - ".join(chosen),
            "survey_level_mv": {_pair_key(pair): round(statistics.fmean(self.survey.level_mv[pair].values()), 1)
                                for pair in SURVEY_PAIRS},
            "survey_level_spread_mv": {_pair_key(pair): round(self.survey.spread(self.survey.level_mv, pair), 1)
                                       for pair in SURVEY_PAIRS},
            "survey_slope_uv_per_k": {_pair_key(pair): round(statistics.fmean(self.survey.slope_uv_per_k[pair].values()))
                                      for pair in SURVEY_PAIRS},
            "survey_slope_spread_uv_per_k": {_pair_key(pair): round(self.survey.spread(self.survey.slope_uv_per_k, pair))
                                             for pair in SURVEY_PAIRS},
            "worst_drift_mv": round(worst(self.runs, lambda run: run.drift_mv), 3),
            "worst_tc_ppm": round(worst(self.runs, lambda run: run.tc_ppm), 1),
            "vref_spread_mv": round(self.vref_spread_mv, 2),
            "vref_v": per_corner("vref_low_v", 5),
            "tc_ppm": per_corner("tc_ppm", 1),
            "drift_mv": per_corner("drift_mv", 3),
            "settle_us": per_corner("settle_us", 2),
            "rail_mv_per_v": per_corner("rail_mv_per_v", 2),
            "ripple_mv": per_corner("ripple_mv", 4),
            "bias_cold_na": per_corner("bias_cold_na", 2),
            "supply_na": per_corner("supply_na", 1),
            "supply_hot_na": per_corner("supply_hot_na", 1),
            "least_vds_margin": {corner: round(min(run.vds_margins().values()), 3) for corner, run in self.runs.items()},
            "mc_samples": len(mc.tc_ppm),
            "mc_tc_ppm": {"mean": round(tc_mean, 1), "sigma": round(tc_sigma, 1), "max": round(tc_max, 1),
                          "mean_plus_4_sigma": round(mc.tc_bound_ppm, 1)},
            "mc_drift_mv": {"mean": round(drift_mean, 3), "sigma": round(drift_sigma, 3), "max": round(drift_max, 3)},
            "mc_vref_mv": {"mean": round(statistics.fmean(mc.vref_v) * 1e3, 2),
                           "sigma": round(statistics.stdev(mc.vref_v) * 1e3, 2)},
            "mc_settle_us_max": round(max(mc.settle_us), 2),
            "gate_area_um2": round(self.gate_area_um2, 1),
        }

    def render(self) -> str:
        """The text of sizes.toml."""
        return sizes_file.render(self.sizing.values(), self.design_table(), devices(self.sizing), GENERATOR)

    def report(self) -> str:
        s, mc = self.sizing, self.monte_carlo
        figures = self.corner_figures()
        lines = [
            f"reference: K = {s.k:g} ({s.ptat_units} mr units), K' = {s.k_prime:.4g} (mh {s.ctat_hv_w_um}/{s.ctat_l_um} um), "
            f"{self.feasible} of {self.candidates} sizings keep {SATURATION_THERMAL_VOLTAGES} U_T",
            "",
            f"pair survey, diodes of W/L = 1 at {SURVEY_CURRENT_NA:g} nA: level at 27 C and slope, mean and spread over the corners",
        ]
        for pair in SURVEY_PAIRS:
            level, slope = self.survey.level_mv[pair], self.survey.slope_uv_per_k[pair]
            lines.append(f"  {pair[0]} - {pair[1]}: {statistics.fmean(level.values()):7.1f} mV "
                         f"(spread {self.survey.spread(self.survey.level_mv, pair):5.1f}), "
                         f"{statistics.fmean(slope.values()):6.0f} uV/K (spread {self.survey.spread(self.survey.slope_uv_per_k, pair):4.0f})")
        lines.append(f"  chosen: {' - '.join(self.survey.choice())}")
        if self.solved is not None:
            units, length, drift = self.solved
            solved_sizing = replace(s, ptat_units=units, ctat_l_um=length)
            lines += ["", f"subthreshold laws: solved K = {solved_sizing.k:.1f}, "
                          f"K' = {solved_sizing.k_prime:.1f} ({units:.2f} mr units, mh {s.ctat_hv_w_um:g}/{length:.2f} um), "
                          f"worst drift {drift:.2f} mV; chosen K = {s.k:g}, K' = {s.k_prime:.4g}"]
        if self.prediction is not None:
            lines.append("corner        TC law / bench ppm/C   drift law / bench mV   vref at 27 C law / bench mV   "
                         "unit current at 27 C nA")
            for corner, run in self.runs.items():
                p = self.prediction
                lines.append(f"{corner:<13} {p.tc_ppm[corner]:9.1f} / {run.tc_ppm:<9.1f}  {p.drift_mv[corner]:8.2f} / "
                             f"{run.drift_mv:<9.2f}  {p.vref_v[corner] * 1e3:11.2f} / {run.figures['vref_v'] * 1e3:<11.2f}  "
                             f"{p.unit_na[corner]:8.2f}")
        lines += ["", "corner         vref mV   TC ppm/C  drift mV  settle us  rail mV/V  ripple mV  bias -40C nA  "
                      "supply 27C / 125C nA"]
        for corner, f in figures.items():
            lines.append(f"{corner:<13} {f['vref_low_v'] * 1e3:8.2f} {f['tc_ppm']:9.1f} {f['drift_mv']:9.3f} {f['settle_us']:10.2f} "
                         f"{f['rail_mv_per_v']:10.2f} {f['ripple_mv']:10.4f} {f['bias_cold_na']:13.2f} "
                         f"{f['supply_na']:9.1f} / {f['supply_hot_na']:.1f}")
        lines.append(f"vref spread over the corners at their own temperatures: {self.vref_spread_mv:.2f} mV")
        lines += ["", f"V_DS / {SATURATION_THERMAL_VOLTAGES} U_T, least over the temperature range",
                  "corner        " + "".join(f"{d:>7}" for d in PAIR_NODES)]
        for corner, run in self.runs.items():
            margins = run.vds_margins()
            lines.append(f"{corner:<13} " + "".join(f"{margins[d]:7.2f}" for d in PAIR_NODES))
        tc_mean, tc_sigma, tc_max = mc.summary(mc.tc_ppm)
        drift_mean, drift_sigma, drift_max = mc.summary(mc.drift_mv)
        lines += ["", f"Monte Carlo, {len(mc.tc_ppm)} schematic samples of the typical corner:",
                  f"  TC mean {tc_mean:.1f}, sigma {tc_sigma:.1f}, worst {tc_max:.1f} ppm/C; "
                  f"mean + {SIGMA_COUNT} sigma {mc.tc_bound_ppm:.1f} ppm/C",
                  f"  drift mean {drift_mean:.3f}, sigma {drift_sigma:.3f}, worst {drift_max:.3f} mV",
                  f"  vref sigma {statistics.stdev(mc.vref_v) * 1e3:.2f} mV, settling worst {max(mc.settle_us):.2f} us",
                  f"gate area {self.gate_area_um2:.0f} um2 (the layout's area is the sign-off's reference.area_um2, "
                  f"goal {AREA_GOAL_UM2:g} um2)"]
        misses = self.misses()
        if misses:
            lines += ["", "missed targets:"]
            lines += [f"  {line}" + ("  [listed in signoff/pending]" if listed else "") for line, listed in misses]
        lines += self.notes
        return "\n".join(lines)


def _pair_key(pair) -> str:
    return "_".join(model.removeprefix("sg13_") for model in pair)


def monte_carlo(sizing: ReferenceSizing, run_dir: Path, jobs: int, count: int = MC_SAMPLES) -> MonteCarlo:
    runs = simulate([sizing], run_dir, jobs, sample_cases(count))[0]
    return MonteCarlo([run.tc_ppm for run in runs.values()], [run.drift_mv for run in runs.values()],
                      [run.settle_us for run in runs.values()], [run.figures["vref_v"] for run in runs.values()])


def solve(run_dir: Path, jobs: int) -> Solution:
    pairs = survey(run_dir / "survey", jobs)
    laws = fitted(run_dir / "laws", jobs)
    solved = laws.solve()
    grid = candidates(ReferenceSizing(), solved[0], solved[1])

    # the sign-off's bench over the grid
    dropped = {}
    runs = simulate(grid, run_dir / "grid", jobs, dropped=dropped)
    chosen = choose(runs)
    sizing = grid[chosen]
    failed = [f"grid sizing K = {grid[index].k:g}, K' = {grid[index].k_prime:.4g} is passed over, its bench failed at {reason}"
              for index, reason in sorted(dropped.items())]

    return Solution(
        sizing=sizing,
        runs=runs[chosen],
        ripple_mv=simulate_ripple(sizing, run_dir / "ripple", jobs),
        monte_carlo=monte_carlo(sizing, run_dir / "monte_carlo", jobs),
        survey=pairs,
        candidates=len(grid),
        feasible=sum(1 for item in runs if item is not None and least_margin(item) >= 1.0),
        listed=spec.pending_rows(),
        solved=solved,
        prediction=laws.predict(sizing.ptat_units, sizing.ctat_l_um),
        notes=failed + [f"paper's reference: 0.34 mV over -40 to 130 C on 50 mV is "
               f"{0.34e-3 / (50e-3 * 170) * 1e6:.0f} ppm/C (box method)"],
    )
