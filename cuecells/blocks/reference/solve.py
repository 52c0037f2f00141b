"""Solve the reference's K and K' for the smallest box TC at the worst of the five corners.

ngspice runs the whole cell over a grid of (K, K') at every corner, and the choice is the
simulated optimum among the sizings that keep every pair device saturated (4 U_T of V_DS). The
device laws fitted from the kit's models then predict vref(T) over the same K at a few HV widths
and at the chosen one, and their prediction is reported beside the simulation. The choice rests
on the simulation because a model error of 1 mV in vref is already 40 ppm/C here. The chosen
sizing is judged on its own runs, and sizes.toml is written only when it passes.
"""

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from cuecells import sizes_file, spec
from cuecells.blocks import SizingError
from cuecells.blocks.reference import model
from cuecells.blocks.reference.circuit import ReferenceSizing, devices
from cuecells.blocks.reference.simulation import PAIR_DEVICES, least_margin, simulate, worst_tc
from cuecells.physics import SATURATION_THERMAL_VOLTAGES

PTAT_UNITS = tuple(range(3, 13))
HV_WIDTHS_UM = tuple(round(0.3 + 0.025 * i, 3) for i in range(13))
MODEL_HV_WIDTHS_UM = (0.3, 0.45, 0.6)
TC_ROW = "reference_tc"
GENERATOR = "python -m cuecells.sizing reference"


@dataclass
class Solution:
    sizing: ReferenceSizing
    runs: dict                   # corner: CornerRun of this sizing
    predicted_tc_ppm: dict       # corner: model's box TC
    model_choice: tuple          # (ptat_units, hv_width_um) that the model alone would take
    candidates: int
    feasible: int
    notes: list = field(default_factory=list)

    def __post_init__(self):
        if not self.runs:
            raise ValueError("a solution needs the runs of its sizing")
        strangers = [corner for corner, run in self.runs.items() if run.sizing != self.sizing]
        if strangers:
            raise ValueError(f"the runs at {', '.join(strangers)} are of another sizing")

    @property
    def tc_ppm(self) -> dict:
        return {corner: run.tc_ppm for corner, run in self.runs.items()}

    @property
    def vref_v(self) -> dict:
        nominal = spec.load().nominal_temperature()
        return {corner: run.vref_at(nominal) for corner, run in self.runs.items()}

    @property
    def margins(self) -> dict:
        return {corner: run.vds_margins() for corner, run in self.runs.items()}

    @property
    def supply_na(self) -> dict:
        return {corner: float(np.max(run.supply_current)) * 1e9 for corner, run in self.runs.items()}

    @property
    def worst_tc_ppm(self) -> float:
        return worst_tc(self.runs)

    @property
    def vref_spread_mv(self) -> float:
        return (max(self.vref_v.values()) - min(self.vref_v.values())) * 1e3

    def failures(self) -> list[str]:
        """What keeps this sizing from being written, one line each."""
        found = []
        for corner, margins in self.margins.items():
            for device, margin in margins.items():
                if margin < 1.0:
                    found.append(f"{device} at {corner} has V_DS of {margin * SATURATION_THERMAL_VOLTAGES:.2f} U_T, "
                                 f"under {SATURATION_THERMAL_VOLTAGES} U_T")
        limit = spec.load().limit(TC_ROW, "max")
        if self.worst_tc_ppm > limit:
            found.append(f"the box TC reaches {self.worst_tc_ppm:.1f} ppm/C, over the {limit:g} ppm/C of {TC_ROW}")
        return found

    def design_table(self) -> dict:
        s = self.sizing
        return {
            "k": s.k,
            "k_prime": round(s.k_prime, 5),
            "worst_tc_ppm": round(self.worst_tc_ppm, 1),
            "vref_spread_mv": round(self.vref_spread_mv, 2),
            "tc_ppm": {corner: round(value, 1) for corner, value in self.tc_ppm.items()},
            "predicted_tc_ppm": {corner: round(value, 1) for corner, value in self.predicted_tc_ppm.items()},
            "vref_v": {corner: round(value, 5) for corner, value in self.vref_v.items()},
            "supply_na": {corner: round(value, 2) for corner, value in self.supply_na.items()},
            "least_vds_margin": {corner: round(min(values.values()), 3) for corner, values in self.margins.items()},
        }

    def render(self) -> str:
        """The text of sizes.toml."""
        return sizes_file.render(self.sizing.values(), self.design_table(), devices(self.sizing), GENERATOR)

    def report(self) -> str:
        s = self.sizing
        nominal = spec.load().nominal_temperature()
        tc, predicted, vref, supply, margins = self.tc_ppm, self.predicted_tc_ppm, self.vref_v, self.supply_na, self.margins
        lines = [
            f"reference: K = {s.k:g} ({s.ptat_units} of {s.ptat_reference_units} units), "
            f"K' = {s.k_prime:.4g} (mh {s.hv_width_um} / {s.hv_l_um} um), "
            f"{self.feasible} of {self.candidates} sizings keep {SATURATION_THERMAL_VOLTAGES} U_T",
            f"model alone, at mh widths of {MODEL_HV_WIDTHS_UM} um and the chosen one, would take "
            f"K = {self.model_choice[0] / s.ptat_reference_units:g}, mh width {self.model_choice[1]} um",
            "",
            f"corner         TC sim  TC model  vref {nominal:g}C  supply max",
        ]
        for corner in self.runs:
            lines.append(f"{corner:<13} {tc[corner]:7.1f} {predicted[corner]:9.1f} "
                         f"{vref[corner] * 1e3:8.2f} mV {supply[corner]:7.1f} nA")
        lines.append(f"vref spread over the corners at {nominal:g} C: {self.vref_spread_mv:.2f} mV")
        lines += ["", f"V_DS / {SATURATION_THERMAL_VOLTAGES} U_T, least over the temperature range",
                  "corner        " + "".join(f"{d:>7}" for d in PAIR_DEVICES)]
        for corner in self.runs:
            lines.append(f"{corner:<13} " + "".join(f"{margins[corner][d]:7.2f}" for d in PAIR_DEVICES))
        lines += self.notes
        return "\n".join(lines)


def candidates(base: ReferenceSizing = ReferenceSizing()) -> list[ReferenceSizing]:
    return [base.with_solution(units, width) for units in PTAT_UNITS for width in HV_WIDTHS_UM]


def choose(runs_by_sizing: list) -> int:
    """Index of the sizing to keep, from each sizing's runs ({case: CornerRun}).

    Among the sizings whose pair devices stay saturated in every run, the smallest TC at the worst
    run wins, then the smaller mean TC; a full tie goes to the earlier sizing.
    """
    pool = [index for index, runs in enumerate(runs_by_sizing) if least_margin(runs) >= 1.0]
    if not pool:
        raise SizingError(f"no sizing of the {len(runs_by_sizing)} keeps every pair device at "
                          f"{SATURATION_THERMAL_VOLTAGES} U_T of V_DS")

    def rank(index):
        tcs = [run.tc_ppm for run in runs_by_sizing[index].values()]
        return max(tcs), sum(tcs) / len(tcs)

    return min(pool, key=rank)


def solve(run_dir: Path, jobs: int) -> Solution:
    grid = candidates()

    # ngspice over the grid
    runs = simulate(grid, run_dir / "grid", jobs)
    chosen = choose(runs)
    sizing = grid[chosen]

    # fitted laws and the model's TC
    widths = sorted(set(MODEL_HV_WIDTHS_UM) | {sizing.hv_width_um})
    model_grid = [item for item in grid if item.hv_width_um in widths]
    laws = model.fit_laws(model_grid + [sizing], run_dir / "fits", jobs)
    predicted = {index: model.predict_tc(laws, item) for index, item in enumerate(model_grid)}
    model_best = model_grid[model.best_predicted(predicted)]

    return Solution(
        sizing=sizing,
        runs=runs[chosen],
        predicted_tc_ppm=model.predict_tc(laws, sizing),
        model_choice=(model_best.ptat_units, model_best.hv_width_um),
        candidates=len(grid),
        feasible=sum(1 for item in runs if least_margin(item) >= 1.0),
        notes=[f"paper's reference: 0.34 mV over -40 to 130 C on 50 mV is "
               f"{0.34e-3 / (50e-3 * 170) * 1e6:.0f} ppm/C (box method)"],
    )
