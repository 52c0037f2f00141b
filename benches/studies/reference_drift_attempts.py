"""Attempts at the reference_drift row: the sizing's grid and choice under three design variants.

    python benches/studies/reference_drift_attempts.py [--jobs 6]

runs the sizing's grid at the five corners for each variant below in build/studies/drift_attempts/
and prints the chosen K and K' with the worst drift and the drift at every corner. A failed run is
an error.
"""

import argparse
import sys
from dataclasses import replace
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from cuecells import blocks  # noqa: E402
from cuecells.blocks.reference import solve  # noqa: E402
from cuecells.blocks.reference.circuit import ReferenceSizing  # noqa: E402
from cuecells.blocks.reference.simulation import simulate  # noqa: E402
from cuecells.spice import SpiceError  # noqa: E402

FOLDER = Path("build/studies/drift_attempts")
BASE = ReferenceSizing()

# name: (what changes, sizings of the grid)
VARIANTS = {
    "larger_mirrors": ("mirror units 8/2 um instead of 6/1.5 um, for closer matching",
                       [replace(item, mirror_w_um=8.0, mirror_l_um=2.0) for item in solve.candidates(BASE)]),
    "committed": ("the committed design on the earlier grid, K 12 to 20 and K' 16 to 24", solve.candidates(BASE)),
    "finer_grid": ("K from 12 to 24 in steps of 2 and K' from 16 to 24 in steps of 1",
                   [BASE.with_solution(units, length) for units in range(6, 13) for length in (8, 8.5, 9, 9.5, 10, 10.5, 11, 11.5, 12)]),
}


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python benches/studies/reference_drift_attempts.py")
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args(argv)
    for name, (change, grid) in VARIANTS.items():
        try:
            runs = simulate(grid, FOLDER / name, arguments.jobs)
            chosen = solve.choose(runs)
        except (SpiceError, ValueError, blocks.SizingError) as error:
            print(f"error: {name}: {error}", file=sys.stderr)
            return 1
        sizing, drifts = grid[chosen], {corner: run.drift_mv for corner, run in runs[chosen].items()}
        worst = max(drifts, key=drifts.get)
        print(f"{name}: {change}; {len(grid)} sizings")
        print(f"  chosen K = {sizing.k:g}, K' = {sizing.k_prime:g}; worst drift {drifts[worst]:.2f} mV at {worst}; "
              + ", ".join(f"{corner} {value:.2f}" for corner, value in drifts.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
