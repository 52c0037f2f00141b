"""The loop study's variants of the signed-off amplifier and the regulator, through the loop bench.

python benches/studies/loop_attempts.py VARIANT [--corner NAME] [--load 5u_sink] [--jobs N]
runs the loop bench (cuecells.blocks.regulator.loop) on the regulator's schematic with the variant's
amplifier and regulator sizes, at every corner and load unless narrowed, and prints the margins.
Each variant is the kept design less the changes that followed it in the study, so that a row of
the loop's design notes can be repeated on its own.
"""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from cuecells import blocks, netlist, sizes_file, spec  # noqa: E402
from cuecells.blocks.amplifier import circuit as amplifier  # noqa: E402
from cuecells.blocks.regulator import circuit as regulator, loop  # noqa: E402

FOLDER = ROOT / "build" / "studies" / "loop_attempts"
LOADS = {"5u_sink": ("5u", 1), "5u_res": ("5u", 0), "100u_sink": ("100u", 1), "100u_res": ("100u", 0)}

# the Miller network's resistor before it was lengthened for sf at 125 C, which every variant but
# the kept design undoes
MILLER_BEFORE = {"miller_resistor_l_um": 200.0}

# the feasibility run's compensation on the signed-off amplifier, as the study began
FEASIBILITY = {"amplifier": {"second_units": 32},
               "regulator": {"sink_l_um": 4.0, "cascode_gate": "vsense", "mirror_w_um": 2.0,
                             "output_cap_units": 40, "minimum_load_l_um": 0.0, **MILLER_BEFORE}}

# name: (amplifier changes, regulator changes), each from the committed sizes
VARIANTS = {
    "feasibility": (FEASIBILITY["amplifier"], FEASIBILITY["regulator"]),
    "cascode_on_vin_high": ({"second_units": 32}, {"sink_l_um": 4.0, "mirror_w_um": 2.0, "output_cap_units": 40,
                                                   "minimum_load_l_um": 0.0, **MILLER_BEFORE}),
    "plain_miller": ({"second_units": 32}, {"sink_w_um": 4.0, "sink_l_um": 4.0, "degeneration_l_um": 10.0,
                                            "miller_resistor_l_um": 0.0, "shunt_resistor_l_um": 0.0,
                                            "output_cap_units": 0, "minimum_load_l_um": 65.0}),
    "no_xo_network": ({"second_units": 32}, {"shunt_cap_units": 0, **MILLER_BEFORE}),
    "eight_units": ({"second_units": 8}, MILLER_BEFORE),
    "twelve_units": ({"second_units": 12}, MILLER_BEFORE),
    "miller_200": ({}, MILLER_BEFORE),
    "kept": ({}, {}),
}


def cells(name: str) -> str:
    amplifier_changes, regulator_changes = VARIANTS[name]
    committed = sizes_file.read(blocks.sizes_path("amplifier"))["sizing"]
    amplifier_sizing = replace(amplifier.AmplifierSizing(**committed), **amplifier_changes)
    committed = sizes_file.read(blocks.sizes_path("regulator"))["sizing"]
    regulator_sizing = replace(regulator.RegulatorSizing(**committed), **regulator_changes)
    amplifier_text = netlist.subcircuit(amplifier.devices(amplifier_sizing), amplifier.NAME, amplifier.PORTS,
                                        amplifier.GROUPS)
    if not regulator_sizing.shunt_cap_units:
        # without the xo network the amplifier keeps xo inside, as the signed-off cell did
        ports = tuple(port for port in amplifier.PORTS if port != "xo")
        amplifier_text = netlist.subcircuit(amplifier.devices(amplifier_sizing), amplifier.NAME, ports,
                                            amplifier.GROUPS)
        body = netlist.subcircuit(regulator.devices(regulator_sizing, ports), regulator.NAME, regulator.PORTS,
                                  regulator.GROUPS, regulator.UNUSED_PORTS)
    else:
        body = netlist.subcircuit(regulator.devices(regulator_sizing), regulator.NAME, regulator.PORTS,
                                  regulator.GROUPS, regulator.UNUSED_PORTS)
    return blocks.netlist_path("reference").read_text() + amplifier_text + body


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python benches/studies/loop_attempts.py")
    parser.add_argument("variant", choices=sorted(VARIANTS))
    parser.add_argument("--corner", action="append")
    parser.add_argument("--load", action="append", choices=sorted(LOADS))
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args(argv)
    corners = arguments.corner or list(spec.load().corners)
    loads = arguments.load or list(LOADS)
    text = cells(arguments.variant)

    def one(case):
        corner, load = case
        iload, sink = LOADS[load]
        try:
            return case, loop.run(FOLDER / arguments.variant / f"{corner}_{load}", loop.header(corner, iload, sink),
                                  text, step=False)
        except (loop.measure.MeasureError, loop.spice.SpiceError) as error:
            return case, str(error)

    with ThreadPoolExecutor(arguments.jobs) as pool:
        results = list(pool.map(one, [(corner, load) for corner in corners for load in loads]))
    failed = 0
    print(f"{'corner':<14}{'load':<11}{'T0 dB':>8}{'UGF kHz':>10}{'PM deg':>8}{'GM dB':>8}")
    for (corner, load), figures in results:
        if isinstance(figures, str):
            failed += 1
            print(f"{corner:<14}{load:<11} no result: {figures}")
            continue
        print(f"{corner:<14}{load:<11}{figures['loop_gain_db']:8.1f}{figures['ugf_hz'] / 1e3:10.1f}"
              f"{figures['pm_deg']:8.1f}{figures['gain_margin_db']:8.1f}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
