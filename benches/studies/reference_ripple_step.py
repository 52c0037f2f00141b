"""The reference's ripple figure at the bench's 50 ps step and at a quarter of it, at one corner.

    python benches/studies/reference_ripple_step.py [--corner tt]
    python benches/studies/reference_ripple_step.py --signoff-run build/signoff/regulator/spec/refripple/ff_high_cold

runs benches/refripple.sp on the committed schematic twice in build/studies/ripple_step/ and prints
both figures and their difference. With --signoff-run it runs that sign-off run's own deck and
extracted netlist instead. A run that prints no figure is an error.
"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from cuecells import blocks, sizes_file, spec  # noqa: E402
from cuecells.blocks.reference import simulation  # noqa: E402
from cuecells.blocks.reference.circuit import ReferenceSizing  # noqa: E402
from cuecells.spice import Job, SpiceError, read_deck_value, run_many  # noqa: E402

STEP_LINE = "tran 50p 3u 0 50p"
FOLDER = Path("build/studies/ripple_step")


def decks(corner: str) -> dict:
    sizing = ReferenceSizing(**sizes_file.read(blocks.sizes_path("reference"))["sizing"])
    setting = spec.load().corners[corner]
    text = simulation.deck(sizing, simulation.Case(setting.process, setting.temp), simulation.RIPPLE_BENCH)
    return steps(text)


def signoff_decks(run: Path) -> dict:
    """The deck of a sign-off run folder, its netlist included by absolute path."""
    deck, cells = run / "run.sp", run / "cells.spice"
    if not deck.is_file() or not cells.is_file():
        raise ValueError(f"no run.sp and cells.spice in {run}")
    text = deck.read_text()
    if text.count(".include cells.spice") != 1:
        raise ValueError(f"{deck} must include cells.spice exactly once")
    return steps(text.replace(".include cells.spice", f".include {cells.resolve()}"))


def steps(text: str) -> dict:
    if text.count(STEP_LINE) != 1:
        raise ValueError(f"the ripple bench must hold {STEP_LINE!r} exactly once")
    return {"50 ps": text, "12.5 ps": text.replace(STEP_LINE, "tran 12.5p 3u 0 12.5p")}


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python benches/studies/reference_ripple_step.py")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--signoff-run", type=Path)
    arguments = parser.parse_args(argv)
    try:
        if arguments.signoff_run:
            name, runs = f"signoff_{arguments.signoff_run.name}", signoff_decks(arguments.signoff_run)
        else:
            name, runs = arguments.corner, decks(arguments.corner)
        jobs = [Job(text, FOLDER / f"{name}_{index}") for index, text in enumerate(runs.values())]
        run_many(jobs, 2)
        figures = {step: read_deck_value(job.folder / "ngspice.log", simulation.RIPPLE_FIGURE)
                   for step, job in zip(runs, jobs)}
    except (ValueError, SpiceError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for step, value in figures.items():
        print(f"{name} step {step}: ripple_shift_mv = {value:.4f}")
    print(f"difference = {abs(figures['50 ps'] - figures['12.5 ps']):.4f} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
