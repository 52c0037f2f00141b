"""python -m cuecells.sizing reference: solve K and K' of the reference and write its sizes.toml."""

import argparse
import sys
from pathlib import Path

from cuecells.sizing import reference_solve
from cuecells.sizing.sizes_file import render

SIZES = Path("cells/reference/sizes.toml")
GENERATOR = "python -m cuecells.sizing reference"


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m cuecells.sizing")
    parser.add_argument("block", choices=["reference"])
    parser.add_argument("--run-dir", default="build/sizing/reference")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", default=str(SIZES))
    arguments = parser.parse_args(argv)

    result = reference_solve.solve(Path(arguments.run_dir), arguments.jobs)
    print(result.report())
    Path(arguments.out).write_text(render(result.sizing, result.design_table(), GENERATOR))
    if not result.margins_met:
        print("error: a pair device is under 4 U_T of V_DS (table above)", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
