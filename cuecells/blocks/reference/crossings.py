"""The reference at the crossings that CI does not run: every process at both ends of vin_low.

python -m cuecells.blocks.reference.crossings runs the committed sizing; with --grid L it solves
the sizing grid again over these cases alone, for a cascode length of L um.
"""

import argparse
import sys
from dataclasses import replace
from pathlib import Path

from cuecells import blocks, sizes_file, spec
from cuecells.blocks.reference import solve
from cuecells.blocks.reference.circuit import ReferenceSizing
from cuecells.blocks.reference.simulation import least_margin, simulate, worst_tc

PROCESSES = ("tt", "ss", "ff", "sf", "fs")


def cases() -> dict:
    """Each process at the lowest and the highest vin_low of the specification's corners."""
    supplies = sorted({corner.vin_low for corner in spec.load().corners.values()})
    return {f"{process}_{round(vin_low * 100)}": (process, vin_low)
            for process in PROCESSES for vin_low in (supplies[0], supplies[-1])}


def grid(cascode_l_um: float, jobs: int) -> int:
    """Best sizing of the grid over the crossings alone; non-zero when no sizing is feasible."""
    sizings = [replace(sizing, cascode_l_um=cascode_l_um) for sizing in solve.candidates()]
    runs = simulate(sizings, Path(f"build/crossings/grid_{cascode_l_um:g}"), jobs, cases())
    feasible = sum(1 for item in runs if least_margin(item) >= 1.0)
    print(f"cascode length {cascode_l_um:g} um: {feasible} of {len(sizings)} sizings keep every pair device saturated")
    try:
        chosen = solve.choose(runs)
    except blocks.SizingError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"best worst-case TC {worst_tc(runs[chosen]):.1f} ppm/C at K = {sizings[chosen].k:g}, "
          f"mh {sizings[chosen].hv_width_um} um")
    return 0


def committed(jobs: int) -> int:
    """The committed sizing at every crossing; non-zero when one breaks the TC row or the saturation rule."""
    sizing = ReferenceSizing(**sizes_file.read(blocks.sizes_path("reference"))["sizing"])
    runs = simulate([sizing], Path("build/crossings/reference"), jobs, cases())[0]
    limit = spec.load().limit(solve.TC_ROW, "max")
    nominal = spec.load().nominal_temperature()

    failed = []
    print(f"case      vin_low  TC ppm/C  vref {nominal:g}C   least V_DS margin")
    for name, run in runs.items():
        margin = min(run.vds_margins().values())
        print(f"{name:<9} {run.vin_low:6.2f} {run.tc_ppm:9.1f} {run.vref_at(nominal) * 1e3:8.2f} mV {margin:8.2f}")
        if run.tc_ppm > limit or margin < 1.0:
            failed.append(name)
    if failed:
        print(f"over the {limit:g} ppm/C of {solve.TC_ROW} or not saturated: {', '.join(failed)}")
        return 1
    return 0


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m cuecells.blocks.reference.crossings")
    parser.add_argument("--grid", type=float, metavar="CASCODE_L_UM")
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args(argv)
    if arguments.grid is not None:
        return grid(arguments.grid, arguments.jobs)
    return committed(arguments.jobs)


if __name__ == "__main__":
    sys.exit(main())
