"""The reference's results table from the reftemp runs of a sign-off.

    python3 benches/studies/reference_results.py [build/signoff/regulator/spec/reftemp]

reads run.log of each corner and of each Monte Carlo sample and prints the corner table and the
sample statistics of doc/reference.rst. A missing folder, log or figure is an error.
"""

import argparse
import math
import statistics
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from cuecells.measure import MeasureError, read_deck_value  # noqa: E402

CORNERS = ("tt", "ss_low_hot", "ff_high_cold", "sf_low_cold", "fs_high_hot")
FIGURES = ("vref_v", "tc_ppm", "vref_line_mv_per_v", "iref_na", "iref_hot_na")


class ResultsError(ValueError):
    pass


def figures(log: Path) -> dict:
    """The FIGURES that one run printed, each exactly once."""
    found = {name: read_deck_value(log, name) for name in FIGURES}
    for name, value in found.items():
        if not math.isfinite(value):
            raise ResultsError(f"{log}: {name} is {value}")
    return found


def samples(folder: Path) -> list[dict]:
    logs = sorted(folder.glob("tt_sample_*/run.log"), key=lambda path: int(path.parent.name.rsplit("_", 1)[1]))
    if not logs:
        raise ResultsError(f"no Monte Carlo samples under {folder}")
    return [figures(log) for log in logs]


def report(folder: Path) -> str:
    if not folder.is_dir():
        raise ResultsError(f"no reftemp runs at {folder}")
    lines = ["corner         vref 27C   TC ppm/C  line mV/V  I 27C nA  I 125C nA"]
    for corner in CORNERS:
        values = figures(folder / corner / "run.log")
        lines.append(f"{corner:<13} {values['vref_v'] * 1e3:7.1f} mV {values['tc_ppm']:9.1f} "
                     f"{values['vref_line_mv_per_v']:10.1f} {values['iref_na']:9.1f} {values['iref_hot_na']:10.1f}")
    drawn = samples(folder)
    tcs = [values["tc_ppm"] for values in drawn]
    vrefs = [values["vref_v"] * 1e3 for values in drawn]
    lines.append(f"{len(drawn)} samples at tt: TC {min(tcs):.1f} to {max(tcs):.1f} ppm/C, mean {statistics.mean(tcs):.1f}, "
                 f"sigma {statistics.stdev(tcs):.1f}; vref mean {statistics.mean(vrefs):.1f} mV, "
                 f"sigma {statistics.stdev(vrefs):.2f} mV")
    return "\n".join(lines)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 benches/studies/reference_results.py")
    parser.add_argument("folder", nargs="?", default="build/signoff/regulator/spec/reftemp")
    arguments = parser.parse_args(argv)
    try:
        print(report(Path(arguments.folder)))
    except (ResultsError, MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
