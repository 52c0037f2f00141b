"""The reference's settling at tt, 27 C beside a hand estimate from its operating point.

    python3 benches/studies/reference_settle_estimate.py

runs the reftemp deck and an op of the same circuit in build/studies/settle_estimate/, prints
settle = t_kick + tau ln(overshoot / 1 mV) - ramp end term by term with the bench's figure, and
exits non-zero when a value is missing or the estimate is off the bench by more than a factor of 2.
"""

import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from cuecells import blocks, sizes_file  # noqa: E402
from cuecells.blocks.reference import simulation  # noqa: E402
from cuecells.blocks.reference.circuit import ReferenceSizing, devices  # noqa: E402
from cuecells.measure import (RAMP_END_S, SETTLE_BAND_V, MeasureError, bench_settle_s,  # noqa: E402
                              read_deck_value, read_transient)
from cuecells.spice import LOG_NAME, SpiceError, run_deck  # noqa: E402

RUN_DIR = blocks.ROOT / "build" / "studies" / "settle_estimate"
CASE = simulation.Case("tt", 27)
RATIO_LIMITS = (0.5, 2.0)

# loop node: the device whose gm + gds drives it
LOOP = {"pbias": "mb1", "nl": "mb3", "a": "mh"}
PULLUP, KICK, DETECTOR = "msp1", "msk", "msd"

TERMINALS = "dgsb"
INTRINSIC = tuple(f"c{i}{j}" for i in TERMINALS for j in TERMINALS)
# overlaps and junctions, which PSP keeps apart from its charge matrix
EXTRINSIC = {"cgsol": "gs", "cgdol": "gd", "cjs": "sb", "cjd": "db"}
PARAMETERS = INTRINSIC + tuple(EXTRINSIC) + ("gm", "gds", "ids", "vth")

# name: scale and unit for printing
UNITS = {
    "c_q": (1e15, "fF"), "i_pullup": (1e9, "nA"), "v_th": (1.0, "V"), "t_kick": (1e6, "us"),
    **{f"{kind}_{node}": unit for node in LOOP
       for kind, unit in (("c", (1e15, "fF")), ("g", (1e9, "nS")), ("tau", (1e6, "us")))},
    "tau": (1e6, "us"), "overshoot": (1e3, "mV"), "estimate": (1e6, "us"), "bench": (1e6, "us"),
    "ratio": (1.0, ""),
}

OP_LINE = re.compile(r"^(@n\.xdut\.\S+) = (\S+)\s*$", re.MULTILINE)


class EstimateError(ValueError):
    pass


def positive(name: str, value) -> float:
    if value is None:
        raise EstimateError(f"{name} is missing")
    if not (math.isfinite(value) and value > 0):
        raise EstimateError(f"{name} is {value}, expected a finite positive value")
    return float(value)


def node_capacitance(caps: dict, terminals: str, channel: bool = True) -> float:
    """Capacitance of one device's terminals on a node to its other terminals.

    PSP prints c_ii = dQ_i/dV_i and c_ij = -dQ_i/dV_j for i != j; channel=False leaves the matrix out
    and keeps only overlaps and junctions.
    """
    total = 0.0
    if channel:
        total = sum(caps[f"c{i}{j}"] * (1 if i == j else -1) for i in terminals for j in terminals)
    return total + sum(caps[name] for name, pair in EXTRINSIC.items()
                       if (pair[0] in terminals) != (pair[1] in terminals))


def figures(c_q, i_pullup, v_th, loop: dict, overshoot_v, bench_s) -> dict:
    """Each term, the estimate, the bench's figure and their ratio, in SI units; loop is node: (C, g)."""
    result = {"c_q": positive("c_q", c_q), "i_pullup": positive("i_pullup", i_pullup),
              "v_th": positive("v_th", v_th)}
    result["t_kick"] = RAMP_END_S + result["c_q"] * result["v_th"] / result["i_pullup"]
    for node in LOOP:
        capacitance, conductance = loop.get(node, (None, None))
        result[f"c_{node}"] = positive(f"c_{node}", capacitance)
        result[f"g_{node}"] = positive(f"g_{node}", conductance)
        result[f"tau_{node}"] = result[f"c_{node}"] / result[f"g_{node}"]
    result["tau"] = sum(result[f"tau_{node}"] for node in LOOP)
    result["overshoot"] = positive("overshoot", overshoot_v)
    if not result["overshoot"] > SETTLE_BAND_V:
        raise EstimateError(f"overshoot {overshoot_v * 1e3:g} mV is inside the {SETTLE_BAND_V * 1e3:g} mV band")
    result["estimate"] = result["t_kick"] + result["tau"] * math.log(result["overshoot"] / SETTLE_BAND_V) - RAMP_END_S
    result["bench"] = positive("bench", bench_s)
    result["ratio"] = result["estimate"] / result["bench"]
    return result


def check_ratio(ratio) -> None:
    low, high = RATIO_LIMITS
    if not (ratio is not None and math.isfinite(ratio) and low <= ratio <= high):
        raise EstimateError(f"estimate over bench is {ratio}, outside {low:g} to {high:g}")


def probe(part: dict, parameter: str) -> str:
    return f"@n.xdut.x{part['name']}.n{part['model']}[{parameter}]"


def op_deck(bench: str, parts) -> str:
    """The bench's circuit with an op that prints PARAMETERS of each device."""
    if bench.count("\n.control\n") != 1:
        raise EstimateError("the bench must hold one .control block")
    circuit = bench.split("\n.control\n")[0]
    prints = [f"print {probe(part, parameter)}" for part in parts for parameter in PARAMETERS]
    return "\n".join([circuit, ".control", "set num_threads=1", "op", *prints, ".endc", ".end", ""])


def read_op(log_text: str) -> dict:
    """The printed op values by probe name; a value that is not a number is nan."""
    values = {}
    for name, text in OP_LINE.findall(log_text):
        try:
            values[name] = float(text)
        except ValueError:
            values[name] = math.nan
    return values


def overshoot_v(folder: Path) -> float:
    """Highest vref after the ramp's end above its DC value, from the bench's transient."""
    dc = read_deck_value(folder / "reftemp_settle.txt", "vref_dc_v")
    return max(v for t, v in read_transient(folder / "reftemp_settle.dat") if t > RAMP_END_S) - dc


def main() -> int:
    sizing = ReferenceSizing(**sizes_file.read(blocks.sizes_path("reference"))["sizing"])
    parts = devices(sizing)
    bench, op = RUN_DIR / "bench", RUN_DIR / "op"
    try:
        deck = simulation.deck(sizing, CASE)
        run_deck(deck, bench)
        run_deck(op_deck(deck, parts), op)
        values = read_op((op / LOG_NAME).read_text())

        def value(part, parameter):
            name = probe(part, parameter)
            if name not in values:
                raise EstimateError(f"the op printed no {name}")
            return values[name]

        def node(name, without_channel=None):
            total = 0.0
            for part in parts:
                terminals = "".join(t for t in TERMINALS if part[t] == name)
                if terminals:
                    caps = {key: value(part, key) for key in INTRINSIC + tuple(EXTRINSIC)}
                    channel = without_channel is None or not part["name"].startswith(without_channel)
                    total += node_capacitance(caps, terminals, channel)
            return total

        by_name = {part["name"]: part for part in parts}
        loop = {name: (node(name), value(by_name[driver], "gm") + value(by_name[driver], "gds"))
                for name, driver in LOOP.items()}
        # The detector is in triode at the op but off while q charges, so only its overlaps and junctions count.
        c_q = node("q", without_channel=DETECTOR)
        result = figures(c_q, value(by_name[PULLUP], "ids"), value(by_name[KICK], "vth"), loop,
                         overshoot_v(bench), bench_settle_s(bench))
        folder = RUN_DIR.relative_to(blocks.ROOT)
        print(f"reference at {CASE.process}, {CASE.temp_c:g} C; runs {folder}/bench and {folder}/op")
        for name, (scale, unit) in UNITS.items():
            print(f"{name:<10} = {result[name] * scale:9.4g} {unit}".rstrip())
        check_ratio(result["ratio"])
    except (EstimateError, MeasureError, SpiceError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
