"""python -m cuecells.sizing BLOCK: solve a block's sizing, judge it, and write its sizes.toml."""

import argparse
import sys
from pathlib import Path

from cuecells import blocks


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m cuecells.sizing")
    parser.add_argument("block", choices=blocks.names())
    parser.add_argument("--run-dir", help="default build/sizing/BLOCK")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", help="default cells/BLOCK/sizes.toml")
    arguments = parser.parse_args(argv)
    run_dir = Path(arguments.run_dir or Path("build") / "sizing" / arguments.block)
    out = Path(arguments.out or blocks.sizes_path(arguments.block))

    try:
        solution = blocks.solve(arguments.block).solve(run_dir, arguments.jobs)
    except blocks.SizingError as error:
        print(f"error: {error}; nothing written", file=sys.stderr)
        return 1
    print(solution.report())

    failures = solution.failures()
    if failures:
        for failure in failures:
            print(f"error: {failure}", file=sys.stderr)
        print(f"error: the chosen sizing fails {len(failures)} check(s); {out} is not written", file=sys.stderr)
        return 1
    out.write_text(solution.render())
    return 0


if __name__ == "__main__":
    sys.exit(main())
