"""Reference at the crossings that CI does not run: every process at both ends of vin_low.

With --grid it solves the sizing grid again over these ten cases, for a given cascode length.
"""

import argparse
import sys
import tomllib
from dataclasses import replace
from pathlib import Path

here = Path(__file__).resolve().parent
sys.path.insert(0, str(here.parents[1]))

from cuecells.sizing import reference_solve  # noqa: E402
from cuecells.sizing.reference_circuit import ReferenceSizing  # noqa: E402
from cuecells.sizing.reference_sim import least_margin, simulate, worst_tc  # noqa: E402

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
SUPPLIES = (0.45, 0.55)
LIMIT_PPM = 150.0


def grid(cases, cascode_l_um: float, jobs: int) -> int:
    """Best sizing of the grid over the crossings alone."""
    sizings = [replace(sizing, cascode_l_um=cascode_l_um) for sizing in reference_solve.candidates()]
    runs = simulate(sizings, Path(f"build/crossings/grid_{cascode_l_um:g}"), jobs, corners=cases)
    feasible = [(worst_tc(r), s) for s, r in zip(sizings, runs) if least_margin(r) >= 1.0]
    print(f"cascode length {cascode_l_um:g} um: {len(feasible)} of {len(sizings)} sizings keep 4 U_T")
    if feasible:
        worst, sizing = min(feasible, key=lambda item: item[0])
        print(f"best worst-case TC {worst:.1f} ppm/C at K = {sizing.k:g}, mh {sizing.hv_width_um} um")
    return 0


def main() -> int:
    parser = argparse.ArgumentParser()
    parser.add_argument("--grid", type=float, metavar="CASCODE_L_UM")
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args()

    cases = {f"{process}_{int(vin_low * 100)}": (process, vin_low) for process in PROCESSES for vin_low in SUPPLIES}
    if arguments.grid:
        return grid(cases, arguments.grid, arguments.jobs)

    sizing = ReferenceSizing(**tomllib.loads((here / "sizes.toml").read_text())["sizing"])
    runs = simulate([sizing], Path("build/crossings/reference"), arguments.jobs, corners=cases)[0]

    failed = []
    print("case      vin_low  TC ppm/C  vref 27C   least V_DS/4U_T")
    for name, run in runs.items():
        margin = min(run.vds_margins().values())
        print(f"{name:<9} {run.vin_low:6.2f} {run.tc_ppm:9.1f} {run.vref_at(27) * 1e3:8.2f} mV {margin:8.2f}")
        if run.tc_ppm > LIMIT_PPM or margin < 1.0:
            failed.append(name)
    if failed:
        print(f"over the TC limit or under 4 U_T: {', '.join(failed)}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
