"""The reference's settling at tt, 27 C beside a hand estimate from its operating point.

    python3 benches/studies/reference_settle_estimate.py

runs the reftemp deck and an op of the same circuit in build/studies/settle_estimate/ and prints
the estimate term by term with the bench's figure. After the rail's ramp the pull-up chain fills
its upper units (their Elmore delay) and then charges q to the kick device's threshold. The kick
leaves the bias current far above its final value, and the tail is the slowest mode of the circuit
linearized at its op, taken to start with an excess equal to the current itself. The script exits
non-zero when a value is missing or the estimate over the bench is outside RATIO_LIMITS.
"""

import math
import re
import sys
from pathlib import Path

import numpy as np
import scipy.linalg

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from cuecells import blocks, sizes_file  # noqa: E402
from cuecells.blocks.reference import simulation  # noqa: E402
from cuecells.blocks.reference.circuit import PORTS, ReferenceSizing, devices  # noqa: E402
from cuecells.blocks.reference.measure import SETTLE_BAND_V, MeasureError, bench_settle_s  # noqa: E402
from cuecells.spice import LOG_NAME, SpiceError, run_deck  # noqa: E402

RUN_DIR = blocks.ROOT / "build" / "studies" / "settle_estimate"
CASE = simulation.Case("tt", 27)
RATIO_LIMITS = (0.7, 1.4)

PULLUP, KICK, DETECTOR = "msp", "msk", "msd"
RAIL, GROUND = "vf", "vss"
# the bias source's diode, which carries the unit current
UNIT = "mb1"

TERMINALS = "dgsb"
INTRINSIC = tuple(f"c{i}{j}" for i in TERMINALS for j in TERMINALS)
# overlaps and junctions, which PSP keeps apart from its charge matrix
EXTRINSIC = {"cgsol": "gs", "cgdol": "gd", "cjs": "sb", "cjd": "db"}
PARAMETERS = INTRINSIC + tuple(EXTRINSIC) + ("gm", "gds", "gmb", "ids", "vth")

# name: scale and unit for printing
UNITS = {
    "t_fill": (1e6, "us"), "c_q": (1e15, "fF"), "i_pullup": (1e9, "nA"), "v_th": (1.0, "V"),
    "t_charge": (1e6, "us"), "t_kick": (1e6, "us"), "tau": (1e6, "us"), "swing": (1e3, "mV"),
    "tail": (1e6, "us"), "estimate": (1e6, "us"), "bench": (1e6, "us"), "ratio": (1.0, ""),
}

OP_LINE = re.compile(r"^(@n\.\S+) = (\S+)\s*$", re.MULTILINE)
BENCH_DEVICE = re.compile(r"^(x\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_\w+)\s")


class EstimateError(ValueError):
    pass


def positive(name: str, value) -> float:
    if value is None:
        raise EstimateError(f"{name} is missing")
    if not (math.isfinite(value) and value > 0):
        raise EstimateError(f"{name} is {value}, expected a finite positive value")
    return float(value)


def elmore_s(ladder) -> float:
    """Delay to the far end of an RC ladder, given as (conductance, capacitance) from its source."""
    if not ladder:
        raise EstimateError("the pull-up chain has no upper unit")
    delay, resistance = 0.0, 0.0
    for index, (conductance, capacitance) in enumerate(ladder, start=1):
        resistance += 1 / positive(f"g_fill{index}", conductance)
        delay += resistance * positive(f"c_fill{index}", capacitance)
    return delay


def figures(ladder, c_q, i_pullup, v_th, tau, swing, bench_s) -> dict:
    """Each term, the estimate, the bench's figure and their ratio, in SI units."""
    result = {"t_fill": elmore_s(ladder), "c_q": positive("c_q", c_q),
              "i_pullup": positive("i_pullup", i_pullup), "v_th": positive("v_th", v_th)}
    result["t_charge"] = result["c_q"] * result["v_th"] / result["i_pullup"]
    result["t_kick"] = result["t_fill"] + result["t_charge"]
    result["tau"] = positive("tau", tau)
    result["swing"] = positive("swing", swing)
    if not result["swing"] > SETTLE_BAND_V:
        raise EstimateError(f"swing {swing * 1e3:g} mV is inside the {SETTLE_BAND_V * 1e3:g} mV band")
    result["tail"] = result["tau"] * math.log(result["swing"] / SETTLE_BAND_V)
    result["estimate"] = result["t_kick"] + result["tail"]
    result["bench"] = positive("bench", bench_s)
    result["ratio"] = result["estimate"] / result["bench"]
    return result


def check_ratio(ratio) -> None:
    low, high = RATIO_LIMITS
    if not (ratio is not None and math.isfinite(ratio) and low <= ratio <= high):
        raise EstimateError(f"estimate over bench is {ratio}, outside {low:g} to {high:g}")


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


def linearize(parts, value, fixed) -> tuple[list, np.ndarray, np.ndarray]:
    """Node names, conductance matrix G and capacitance matrix C of the circuit at its op.

    value(part, parameter) gives a printed op value; nodes in fixed are AC ground. The current into
    a drain is gm v_gs + gds v_ds + gmb v_bs for either polarity, because PSP prints both in the
    NMOS sense.
    """
    nodes = sorted({part[t] for part in parts for t in TERMINALS} - set(fixed))
    index = {name: i for i, name in enumerate(nodes)}
    g, c = np.zeros((len(nodes), len(nodes))), np.zeros((len(nodes), len(nodes)))

    def add(matrix, row, column, amount):
        if not math.isfinite(amount):
            raise EstimateError(f"a small-signal value at {row} is {amount}")
        if row in index and column in index:
            matrix[index[row], index[column]] += amount

    for part in parts:
        pins = {t: part[t] for t in TERMINALS}
        gm, gds, gmb = (value(part, name) for name in ("gm", "gds", "gmb"))
        for pin, sign in (("d", 1), ("s", -1)):
            add(g, pins[pin], pins["g"], sign * gm)
            add(g, pins[pin], pins["d"], sign * gds)
            add(g, pins[pin], pins["b"], sign * gmb)
            add(g, pins[pin], pins["s"], -sign * (gm + gds + gmb))
        for i in TERMINALS:
            for j in TERMINALS:
                add(c, pins[i], pins[j], value(part, f"c{i}{j}") * (1 if i == j else -1))
        for name, (i, j) in EXTRINSIC.items():
            amount = value(part, name)
            add(c, pins[i], pins[i], amount)
            add(c, pins[j], pins[j], amount)
            add(c, pins[i], pins[j], -amount)
            add(c, pins[j], pins[i], -amount)
    return nodes, g, c


def slowest_mode(g, c) -> tuple[float, np.ndarray]:
    """Time constant and node vector of the least damped pole of G v + s C v = 0."""
    if not (np.all(np.isfinite(g)) and np.all(np.isfinite(c))):
        raise EstimateError("the small-signal matrices hold a value that is not finite")
    poles, vectors = scipy.linalg.eig(g, -c)
    finite = np.isfinite(poles)
    poles, vectors = poles[finite], vectors[:, finite]
    if not len(poles):
        raise EstimateError("the circuit has no finite pole")
    if np.any(poles.real >= 0):
        raise EstimateError(f"a pole at {poles[np.argmax(poles.real)]:.4g} /s is not in the left half-plane")
    slowest = int(np.argmax(poles.real))
    vector = vectors[:, slowest]
    return -1 / poles[slowest].real, (vector / vector[np.argmax(abs(vector))]).real


def current_change(part, value, voltages: dict) -> float:
    """Change of a device's drain current for changes of its terminal voltages (0 where missing)."""
    v = {t: voltages.get(part[t], 0.0) for t in TERMINALS}
    return (value(part, "gm") * (v["g"] - v["s"]) + value(part, "gds") * (v["d"] - v["s"])
            + value(part, "gmb") * (v["b"] - v["s"]))


def bench_parts(circuit: str) -> tuple[list, set]:
    """The bench's own devices in the cell's node names, and the nodes its sources hold."""
    ports, parts, fixed, inside = {"0": GROUND}, [], {GROUND}, False
    for line in circuit.splitlines()[1:]:
        text = line.strip().lower()
        if text.startswith((".subckt", ".ends")):
            inside = text.startswith(".subckt")
            continue
        if inside or not text or text[0] in "*.+":
            continue
        fields = text.split()
        if fields[0] == "xdut":
            ports.update(zip(fields[1:-1], PORTS))
        elif fields[0][0] in "vb" and len(fields) >= 3:
            fixed.update(fields[1:3])
        elif match := BENCH_DEVICE.match(text):
            name, d, g, s, b, model = match.groups()
            parts.append({"name": name, "path": name, "model": model, "d": d, "g": g, "s": s, "b": b})
        else:
            raise EstimateError(f"the estimate cannot linearize the bench line {line.strip()!r}")
    if len(ports) == 1:
        raise EstimateError("the bench has no xdut line")
    parts = [{**part, **{t: ports.get(part[t], part[t]) for t in TERMINALS}} for part in parts]
    return parts, {ports.get(node, node) for node in fixed}


def probe(part: dict, parameter: str) -> str:
    return f"@n.{part['path']}.n{part['model']}[{parameter}]"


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


def pullup_ladder(parts, capacitance, value) -> tuple[list, dict]:
    """(gds, node capacitance) of the pull-up's upper units from the rail down, and its lowest unit."""
    units = {part["s"]: part for part in parts if part["name"].startswith(PULLUP)}
    ladder, node = [], RAIL
    while node in units and units[node]["d"] != "q":
        unit = units.pop(node)
        node = unit["d"]
        ladder.append((value(unit, "gds"), capacitance(node)))
    if node not in units:
        raise EstimateError(f"the pull-up chain from {RAIL} does not reach q")
    return ladder, units[node]


def main() -> int:
    sizing = ReferenceSizing(**sizes_file.read(blocks.sizes_path("reference"))["sizing"])
    bench, op = RUN_DIR / "bench", RUN_DIR / "op"
    try:
        deck = simulation.deck(sizing, CASE)
        outer, fixed = bench_parts(deck.split("\n.control\n")[0])
        parts = [dict(part, path=f"xdut.x{part['name']}") for part in devices(sizing)] + outer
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
        ladder, lowest = pullup_ladder(parts, node, value)
        # The detector is in triode at the op but off while q charges, so only its overlaps and junctions count.
        c_q = node("q", without_channel=DETECTOR)

        nodes, g, c = linearize(parts, value, fixed)
        tau, vector = slowest_mode(g, c)
        voltages = dict(zip(nodes, vector))
        unit = by_name[UNIT]
        relative = current_change(unit, value, voltages) / value(unit, "ids")
        swing = abs(voltages["vref"] / relative) if relative else math.inf

        result = figures(ladder, c_q, value(lowest, "ids"), value(by_name[KICK], "vth"), tau, swing,
                         bench_settle_s(bench))
        folder = RUN_DIR.relative_to(blocks.ROOT)
        print(f"reference at {CASE.process}, {CASE.temp_c:g} C; runs {folder}/bench and {folder}/op")
        for name, (scale, unit_name) in UNITS.items():
            print(f"{name:<10} = {result[name] * scale:9.4g} {unit_name}".rstrip())
        check_ratio(result["ratio"])
    except (EstimateError, MeasureError, SpiceError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
