"""The loop bench over processes, temperatures, taps and loads beyond the sign-off's corners.

python benches/studies/loop_grid.py [--cells extracted] [--process sf] [--temp 125] [--tap 1.7]
    [--passives bcs] [--load 100u_sink] [--corners] [--set NAME=VALUE] [--jobs N]

runs the loop bench (cuecells.blocks.regulator.loop) at every combination of the processes,
temperatures and high taps given (by default all five processes, -40 C and 125 C, 1.3 V, 1.5 V and
1.7 V) with typical passives or those of --passives, or with --corners at the sign-off's five
corners with their own passives, and prints the margins. --cells extracted takes the reference and
the amplifier from build/extracted (make extract). --set changes one size of the regulator's
committed sizing.
"""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from cuecells import blocks, netlist, sizes_file, spec  # noqa: E402
from cuecells.blocks.regulator import circuit as regulator, loop  # noqa: E402

FOLDER = ROOT / "build" / "studies" / "loop_grid"
LOADS = {"5u_sink": ("5u", 1), "5u_res": ("5u", 0), "100u_sink": ("100u", 1), "100u_res": ("100u", 0)}
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES = (-40.0, 125.0)
TAPS = (1.3, 1.5, 1.7)


def regulator_text(changes: dict) -> str:
    committed = sizes_file.read(blocks.sizes_path("regulator"))["sizing"]
    sizing = regulator.RegulatorSizing(**committed)
    typed = {}
    for name, text in changes.items():
        if not hasattr(sizing, name):
            raise SystemExit(f"the regulator's sizing has no {name}")
        kind = type(getattr(sizing, name))
        typed[name] = kind(float(text)) if kind is int else kind(text)
    sizing = replace(sizing, **typed)
    return netlist.subcircuit(regulator.devices(sizing), regulator.NAME, regulator.PORTS, regulator.GROUPS,
                              regulator.UNUSED_PORTS)


def cells(kind: str, changes: dict) -> str:
    text = "".join(blocks.netlist_path(name).read_text() for name in ("reference", "amplifier"))
    text += regulator_text(changes) if changes else blocks.netlist_path("regulator").read_text()
    if kind == "extracted":
        text = loop.extracted_cells(text, ROOT / "build" / "extracted")
    return text


def grid(arguments) -> list:
    """(label, corner) pairs to run."""
    if arguments.corners:
        return [(name, corner) for name, corner in spec.load().corners.items()]
    result = []
    for process in arguments.process or PROCESSES:
        for temp in arguments.temp or TEMPERATURES:
            for tap in arguments.tap or TAPS:
                name = f"{process}_{tap:g}V_{temp:g}C" + ("" if arguments.passives == "typ" else f"_{arguments.passives}")
                result.append((name, spec.Corner(name, process, tap, temp, {"vlow": 0.5}, arguments.passives,
                                                 arguments.passives)))
    return result


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python benches/studies/loop_grid.py")
    parser.add_argument("--cells", choices=("schematic", "extracted"), default="extracted")
    parser.add_argument("--process", action="append", choices=PROCESSES)
    parser.add_argument("--temp", action="append", type=float)
    parser.add_argument("--tap", action="append", type=float)
    parser.add_argument("--passives", choices=("typ", "bcs", "wcs"), default="typ",
                        help="section of the resistor and capacitor libraries, away from --corners")
    parser.add_argument("--corners", action="store_true", help="the sign-off's corners, own passives")
    parser.add_argument("--load", action="append", choices=sorted(LOADS))
    parser.add_argument("--set", action="append", default=[], metavar="NAME=VALUE")
    parser.add_argument("--tag", default="run", help="subfolder of build/studies/loop_grid")
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args(argv)
    changes = dict(item.split("=", 1) for item in arguments.set)
    text = cells(arguments.cells, changes)
    loads = arguments.load or list(LOADS)
    cases = [(label, corner, load) for label, corner in grid(arguments) for load in loads]

    def one(case):
        label, corner, load = case
        iload, sink = LOADS[load]
        try:
            return case, loop.run(FOLDER / arguments.tag / f"{label}_{load}", loop.corner_header(corner, iload, sink),
                                  text, step=False)
        except (loop.measure.MeasureError, loop.spice.SpiceError) as error:
            return case, str(error)

    with ThreadPoolExecutor(arguments.jobs) as pool:
        results = list(pool.map(one, cases))
    failed = unstable = 0
    print(f"{'case':<18}{'load':<11}{'T0 dB':>8}{'UGF kHz':>10}{'PM deg':>8}{'GM dB':>8}")
    for (label, _, load), figures in results:
        if isinstance(figures, str):
            failed += 1
            print(f"{label:<18}{load:<11} no result: {figures}")
            continue
        unstable += not figures["stable"]
        print(f"{label:<18}{load:<11}{figures['loop_gain_db']:8.1f}{figures['ugf_hz'] / 1e3:10.1f}"
              f"{figures['pm_deg']:8.1f}{figures['gain_margin_db']:8.1f}")
    print(f"{len(results)} cases, {unstable} unstable, {failed} without a result")
    return 1 if failed or unstable else 0


if __name__ == "__main__":
    sys.exit(main())
