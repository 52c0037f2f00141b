"""The reference's results table from the reftemp runs of a sign-off.

    python3 benches/studies/reference_results.py [build/signoff/regulator/spec/reftemp]

reads run.log (the deck's figures) and post.log (python3 -m cuecells.blocks.reference.measure
reftemp) of each corner's run folder and of each Monte Carlo sample's folder tt_sample_<n>, and
prints

- the corner table: vref at 27 C, box TC, drift at vout, settling, rail sensitivity, cold bias
  and supply current at 27 C and 125 C, one line for each corner of the specification;
- the number of samples, and for each sample row of the specification on a reftemp figure its
  max, how many samples are over it (a value equal to the max passes) and the worst sample, the
  lowest n of a tie;
- the samples' mean and sigma (n - 1) of TC, vref and drift.

Corners, limits and the rows' figures come from cuecells.spec. A missing folder, log or figure,
a figure printed twice, or a value that is not a finite number is an error, exit code 1.
"""

import argparse
import math
import re
import statistics
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from cuecells import spec  # noqa: E402
from cuecells.spice import SpiceError, read_deck_value  # noqa: E402

BENCH = "reftemp"
LOGS = {
    "run.log": ("vref_v", "tc_ppm", "drift_mv", "rail_mv_per_v", "bias_cold_na", "iref_na", "iref_hot_na"),
    "post.log": ("settle_us",),
}
SAMPLE_ROWS = ("reference_tc_mc", "reference_settle_mc", "reference_drift_mc")
SAMPLE = re.compile(r"tt_sample_([1-9][0-9]*)")

# label, figure, scale, decimals
COLUMNS = (
    ("vref mV", "vref_v", 1e3, 1),
    ("TC ppm/C", "tc_ppm", 1, 1),
    ("drift mV", "drift_mv", 1, 2),
    ("settle us", "settle_us", 1, 2),
    ("rail mV/V", "rail_mv_per_v", 1, 2),
    ("bias cold nA", "bias_cold_na", 1, 1),
    ("I 27C nA", "iref_na", 1, 1),
    ("I 125C nA", "iref_hot_na", 1, 1),
)


class ResultsError(ValueError):
    pass


def figures(run: Path) -> dict:
    """The figures of one run folder, each printed exactly once in its log."""
    if not run.is_dir():
        raise ResultsError(f"run folder missing: {run}")
    found = {}
    for log, names in LOGS.items():
        for name in names:
            value = read_deck_value(run / log, name)
            if not math.isfinite(value):
                raise ResultsError(f"{run / log}: {name} is {value}")
            found[name] = value
    return found


def samples(folder: Path) -> list[tuple[str, dict]]:
    """(name, figures) of each Monte Carlo sample, in the order of n."""
    numbered = []
    for path in folder.glob("tt_sample_*"):
        match = SAMPLE.fullmatch(path.name)
        if not match:
            raise ResultsError(f"not a sample folder: {path}")
        numbered.append((int(match.group(1)), path))
    if not numbered:
        raise ResultsError(f"no Monte Carlo samples under {folder}")
    if len(numbered) == 1:
        raise ResultsError(f"one Monte Carlo sample under {folder}, a sigma needs two")
    return [(path.name, figures(path)) for _, path in sorted(numbered)]


def sample_rows(specification) -> list[tuple[str, str, float]]:
    """(row, figure, max) of each sample row, figure and limit from the specification."""
    rows = []
    for row in SAMPLE_ROWS:
        limit = specification.limit(row, "max")
        reads = specification.rows[row].get("figure")
        bench, _, figure = str(reads).partition(".")
        if bench != BENCH or figure not in LOGS["run.log"] + LOGS["post.log"]:
            raise ResultsError(f"row {row} reads {reads!r}, which is no figure of this study")
        rows.append((row, figure, limit))
    return rows


def report(folder: Path) -> str:
    specification = spec.load()
    rows = sample_rows(specification)
    if not folder.is_dir():
        raise ResultsError(f"no reftemp runs at {folder}")

    lines = [f"{'corner':<13}" + "".join(f"  {label}" for label, *_ in COLUMNS)]
    for corner in specification.corners:
        values = figures(folder / corner)
        lines.append(f"{corner:<13}" + "".join(
            f"  {values[figure] * scale:{len(label)}.{decimals}f}" for label, figure, scale, decimals in COLUMNS
        ))

    drawn = samples(folder)
    lines += ["", f"{len(drawn)} Monte Carlo samples at tt",
              f"{'row':<20} {'figure':<18} {'max':>6} {'misses':>6}  worst"]
    for row, figure, limit in rows:
        misses = sum(1 for _, values in drawn if values[figure] > limit)
        name, values = max(drawn, key=lambda sample: sample[1][figure])
        lines.append(f"{row:<20} {BENCH + '.' + figure:<18} {limit:>6g} {misses:>6}  {values[figure]:g} ({name})")

    tcs = [values["tc_ppm"] for _, values in drawn]
    vrefs = [values["vref_v"] * 1e3 for _, values in drawn]
    drifts = [values["drift_mv"] for _, values in drawn]
    lines += [
        f"TC     mean {statistics.mean(tcs):.1f} ppm/C, sigma {statistics.stdev(tcs):.1f} ppm/C",
        f"vref   mean {statistics.mean(vrefs):.1f} mV, sigma {statistics.stdev(vrefs):.2f} mV",
        f"drift  mean {statistics.mean(drifts):.2f} mV, sigma {statistics.stdev(drifts):.2f} mV",
    ]
    return "\n".join(lines)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 benches/studies/reference_results.py")
    parser.add_argument("folder", nargs="?", default="build/signoff/regulator/spec/reftemp")
    arguments = parser.parse_args(argv)
    try:
        print(report(Path(arguments.folder)))
    except (ResultsError, SpiceError, spec.SpecError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
