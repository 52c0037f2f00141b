"""The reference at the crossings that CI does not run: every process at both rail ends and both temperature ends.

python -m cuecells.blocks.reference.crossings runs the committed sizing through the sign-off's
reftemp bench and exits non-zero when a case misses a row that signoff/pending does not list.
"""

import sys
from pathlib import Path

from cuecells import blocks, kit, sizes_file, spec
from cuecells.blocks.reference import solve
from cuecells.blocks.reference.circuit import ReferenceSizing
from cuecells.blocks.reference.simulation import Case, simulate

RAILS_V = (0.95, 1.15)

# figure of each run: its target in solve.targets()
CHECKED = ("tc_ppm", "drift_mv", "settle_us", "rail_mv_per_v", "bias_cold_na")


def cases() -> dict:
    """Each process at 0.95 V and 1.15 V on the rail, at the coldest and hottest temperature."""
    low, high = spec.load().temperature_range()
    return {f"{process}_{round(rail * 100)}_{'cold' if temp == low else 'hot'}": Case(process, temp, rail)
            for process in kit.PROCESSES for rail in RAILS_V for temp in (low, high)}


def committed(jobs: int) -> int:
    sizing = ReferenceSizing(**sizes_file.read(blocks.sizes_path("reference"))["sizing"])
    runs = simulate([sizing], Path("build/crossings/reference"), jobs, cases())[0]
    goals, misses = solve.targets(), []

    print("case            vref mV  TC ppm/C  drift mV  settle us  rail mV/V  bias -40C nA  least margin")
    for name, run in runs.items():
        values = run.values()
        margin = min(run.vds_margins().values())
        print(f"{name:<15} {values['vref_v'] * 1e3:7.2f} {values['tc_ppm']:9.1f} {values['drift_mv']:9.3f} "
              f"{values['settle_us']:10.2f} {values['rail_mv_per_v']:10.2f} {values['bias_cold_na']:13.2f} {margin:13.2f}")
        for key in CHECKED:
            target = goals[key]
            if target.missed(values[key]):
                misses.append((target.row, f"{name} {target.name} {values[key]:.4g} ({target.row})"))
        if margin < 1.0:
            misses.append((None, f"{name} pair device under 4 U_T"))
    return blocks.report_misses(misses)


def main(argv=None) -> int:
    return blocks.crossings_main("reference", committed, argv)


if __name__ == "__main__":
    sys.exit(main())
