"""Solve the reference's K and K' for the smallest box TC at the worst of the five corners.

ngspice runs the whole cell over a grid of (K, K') at every corner, and the choice is the
simulated optimum among the sizings that keep every pair device at 4 U_T of V_DS or more. The
device laws fitted from the kit's models then predict vref(T) over the same K at a few HV widths
and at the chosen one, and their prediction is reported beside the simulation. The choice rests
on the simulation because a model error of 1 mV in vref is already 40 ppm/C here.
"""

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from cuecells.measure import NOMINAL_C
from cuecells.sizing import reference_model
from cuecells.sizing.reference_circuit import ReferenceSizing
from cuecells.sizing.reference_sim import CORNERS, PAIR_DEVICES, least_margin, simulate, worst_tc

PTAT_UNITS = tuple(range(3, 13))
HV_WIDTHS_UM = tuple(round(0.3 + 0.025 * i, 3) for i in range(13))
MODEL_HV_WIDTHS_UM = (0.3, 0.45, 0.6)
PAPER_TC_PPM = 40.0


@dataclass
class Solution:
    sizing: ReferenceSizing
    tc_ppm: dict                 # corner: simulated box TC
    predicted_tc_ppm: dict       # corner: model's box TC
    vref_v: dict                 # corner: vref at 27 C
    margins: dict                # corner: {device: least V_DS / 4 U_T}
    supply_na: dict              # corner: largest supply current over temperature
    model_choice: tuple          # (ptat_units, hv_width_um) that the model alone would take
    candidates: int
    feasible: int
    solved_margins_met: bool     # the solved sizing, before it is written
    notes: list = field(default_factory=list)

    @property
    def worst_tc_ppm(self) -> float:
        return max(self.tc_ppm.values())

    @property
    def margins_met(self) -> bool:
        return self.solved_margins_met

    @property
    def vref_spread_mv(self) -> float:
        return (max(self.vref_v.values()) - min(self.vref_v.values())) * 1e3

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

    def report(self) -> str:
        s = self.sizing
        lines = [
            f"reference: K = {s.k:g} ({s.ptat_units} of {s.ptat_reference_units} units), "
            f"K' = {s.k_prime:.4g} (mh {s.hv_width_um} / {s.hv_l_um} um), "
            f"{self.feasible} of {self.candidates} sizings keep 4 U_T",
            f"model alone, at mh widths of {MODEL_HV_WIDTHS_UM} um and the chosen one, would take K = {self.model_choice[0] / s.ptat_reference_units:g}, "
            f"mh width {self.model_choice[1]} um",
            "",
            "corner         TC sim  TC model  vref 27C  supply max",
        ]
        for corner in CORNERS:
            lines.append(f"{corner:<13} {self.tc_ppm[corner]:7.1f} {self.predicted_tc_ppm[corner]:9.1f} "
                         f"{self.vref_v[corner] * 1e3:8.2f} mV {self.supply_na[corner]:7.1f} nA")
        lines.append(f"vref spread over the corners at {NOMINAL_C:g} C: {self.vref_spread_mv:.2f} mV")
        lines += ["", "V_DS / 4 U_T, least over -40 to 125 C", "corner        " + "".join(f"{d:>7}" for d in PAIR_DEVICES)]
        for corner in CORNERS:
            lines.append(f"{corner:<13} " + "".join(f"{self.margins[corner][d]:7.2f}" for d in PAIR_DEVICES))
        lines += self.notes
        return "\n".join(lines)


def candidates(base: ReferenceSizing = ReferenceSizing()) -> list[ReferenceSizing]:
    return [base.with_solution(units, width) for units in PTAT_UNITS for width in HV_WIDTHS_UM]


def written_sizing(chosen: ReferenceSizing) -> ReferenceSizing:
    """The sizing that goes to sizes.toml."""
    return chosen


def solve(run_dir: Path, jobs: int) -> Solution:
    grid = candidates()

    # ngspice over the grid
    runs = simulate(grid, run_dir / "grid", jobs)
    feasible = [i for i, corner_runs in enumerate(runs) if least_margin(corner_runs) >= 1.0]
    pool = feasible or list(range(len(grid)))
    chosen = min(pool, key=lambda i: (worst_tc(runs[i]), runs[i]["tt"].tc_ppm))
    sizing = written_sizing(grid[chosen])

    # fitted laws and the model's TC
    widths = sorted(set(MODEL_HV_WIDTHS_UM) | {grid[chosen].hv_width_um})
    model_grid = [sizing for sizing in grid if sizing.hv_width_um in widths]
    laws = reference_model.fit_laws(model_grid + [sizing], run_dir / "fits", jobs)
    predicted = {index: reference_model.predict_tc(laws, item) for index, item in enumerate(model_grid)}
    model_best = min(predicted, key=lambda index: max(predicted[index].values()))
    final_predicted = reference_model.predict_tc(laws, sizing)

    if sizing != grid[chosen]:
        final_runs = simulate([sizing], run_dir / "written", jobs)[0]
    else:
        final_runs = runs[chosen]

    return Solution(
        sizing=sizing,
        tc_ppm={corner: run.tc_ppm for corner, run in final_runs.items()},
        predicted_tc_ppm=final_predicted,
        vref_v={corner: run.vref_at(NOMINAL_C) for corner, run in final_runs.items()},
        margins={corner: run.vds_margins() for corner, run in final_runs.items()},
        supply_na={corner: float(np.max(run.supply_current)) * 1e9 for corner, run in final_runs.items()},
        model_choice=(model_grid[model_best].ptat_units, model_grid[model_best].hv_width_um),
        candidates=len(grid),
        feasible=len(feasible),
        solved_margins_met=least_margin(runs[chosen]) >= 1.0,
        notes=[f"paper's reference: 0.34 mV over -40 to 130 C on 50 mV is "
               f"{0.34e-3 / (50e-3 * 170) * 1e6:.0f} ppm/C (box method)"],
    )
