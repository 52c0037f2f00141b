"""The loop bench: python3 -m cuecells.blocks.regulator.loop, run by the sign-off once a corner and load.

ngspice cannot find the regulating operating point of the closed loop from scratch, so the bench
finds it open-loop first (benches/loop_open.sp: vout and vsense forced together and swept until
the pass device carries what they draw), and hands every node voltage of that point to the
closed-loop deck (benches/loop.sp) as a nodeset. The closed-loop deck runs the two injections and
the load step; the margins and the settling are taken here from its data files.
"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

from cuecells import blocks, kit, spec, spice
from cuecells.blocks.regulator import measure

ROOT = Path(__file__).resolve().parents[3]
OPEN_DECK = ROOT / "benches" / "loop_open.sp"
LOOP_DECK = ROOT / "benches" / "loop.sp"

# the step's edges in benches/loop.sp, and the band of the load_step_settle row; the step starts
# from 5 uA, so only the runs at that load make it
STEP_EDGES_S = ((10e-6, 110e-6), (111e-6, 210e-6))
STEP_BAND = 0.02
STEP_LOAD_A = 5e-6
AID_LIMIT_UA = 1.0

# the amplifier's input at a regulating operating point; tens of millivolts mean a saturated loop
REGULATING_MV = 5.0

# the coarse sweep's first point; where ngspice finds no operating point there (fs, 1.3 V, -40 C),
# the sweep starts higher, still well under the root near 1.05 V
OPEN_SWEEP = "dc vforce 0.8 1.3 2m"
OPEN_STARTS_V = (0.8, 0.85, 0.9)

# where Newton strays from the root's nodeset (into ngspice's transient op), the step's ends and
# points between are tried in turn
NODESET_FRACTIONS = (0.0, 1.0, 0.25, 0.75)

# the cells that the loop_extracted bench takes from their layouts; the regulator has none yet
EXTRACTED_CELLS = ("reference", "amplifier")

_SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_value(text: str) -> float:
    """A SPICE number with an optional scale suffix (5u, 100u, 1e-6)."""
    match = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?\s*", text.lower())
    if not match:
        raise measure.MeasureError(f"not a SPICE number such as 5u: {text!r}")
    return float(match.group(1)) * _SUFFIXES.get(match.group(2), 1.0)


def model_lines(corner: spec.Corner) -> list[str]:
    """A corner's model sections and temperature, as the sign-off's header gives them."""
    section = kit.section(corner.process)
    return [kit.library_line("sg13_lv_nmos", section), kit.library_line("sg13_hv_nmos", section),
            f".lib cornerRES.lib res_{corner.res}", f".lib cornerCAP.lib cap_{corner.cap}", f".temp {corner.temp:g}"]


def header(corner_name: str, iload: str, sink: int) -> str:
    """The models, temperature and parameters of a corner and load, as the sign-off writes them."""
    corners = spec.load().corners
    if corner_name not in corners:
        raise measure.MeasureError(f"unknown corner {corner_name!r}; the corners are {', '.join(corners)}")
    return corner_header(corners[corner_name], iload, sink)


def corner_header(corner: spec.Corner, iload: str, sink: int) -> str:
    """header() for a corner of any process, temperature, tap and passives."""
    spice_value(iload)
    if sink not in (0, 1):
        raise measure.MeasureError(f"sink is 0 (resistive) or 1 (current sink), not {sink}")
    lines = model_lines(corner) + [f".param vdd={corner.vdd:g}"]
    lines += [f".param {name}={value}" for name, value in corner.params.items()]
    lines += [f".param iload={iload}", f".param sink={sink}"]
    return "\n".join(lines)


def committed_cells() -> str:
    """The committed netlists of the reference, the amplifier and the regulator."""
    return "".join(blocks.netlist_path(name).read_text() for name in ("reference", "amplifier", "regulator"))


def extracted_cells(cells: str, folder, names=EXTRACTED_CELLS) -> str:
    """The cells with each named subcircuit replaced by its extracted netlist, folder/NAME.spice, which
    must be newer than the cell's layout."""
    folder = Path(folder)
    for name in names:
        path = folder / f"{name}.spice"
        layout = ROOT / "build" / "gds" / f"{name}.gds"
        for needed in (path, layout):
            if not needed.is_file():
                raise measure.MeasureError(f"no {needed}; run make extract")
        if layout.stat().st_mtime > path.stat().st_mtime:
            raise measure.MeasureError(f"{path} is older than {layout}; run make extract")
        pattern = re.compile(rf"^\.subckt {name} .*?^\.ends {name}\s*$", flags=re.S | re.M)
        body = pattern.search(path.read_text())
        if body is None:
            raise measure.MeasureError(f"{path} holds no subcircuit {name}")
        found = pattern.findall(cells)
        if len(found) != 1:
            raise measure.MeasureError(f"the cells hold {len(found)} subcircuits {name}, not one")
        if found[0].splitlines()[0].split() != body.group(0).splitlines()[0].split():
            raise measure.MeasureError(f"the ports of the extracted {name} differ from the schematic's")
        cells = pattern.sub(lambda _: body.group(0), cells)
    return cells


def _compose(header: str, cells: str, deck: Path) -> str:
    body = deck.read_text()
    title, _, rest = body.partition("\n")
    return "\n".join([title, header, cells, rest])


def read_raw(path) -> dict:
    """The real vectors of an ASCII rawfile by name."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"{path} was not written")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        first = lines.index("Variables:") + 1
        names = [lines[first + k].split()[1] for k in range(count)]
        values_at = lines.index("Values:") + 1
        numbers = [float(line.split()[-1]) for line in lines[values_at:] if line.strip()]
    except (StopIteration, ValueError, IndexError):
        raise measure.MeasureError(f"{path}: not an ASCII rawfile of real vectors") from None
    if len(numbers) != count * points:
        raise measure.MeasureError(f"{path}: {len(numbers)} values where {count} vectors of {points} points belong")
    return {name: numbers[k::count] for k, name in enumerate(names)}


def root_nodes(vectors: dict, fraction: float | None = None) -> dict:
    """Every node voltage of the open-loop sweep, interpolated where the error vector last rises through 0.

    Below the balance the amplifier holds the pass device fully on; an earlier rise, where the
    start-up aid gives way to a pass device that cannot yet carry the load, is not the operating
    point."""
    # a vector of currents made by let is named i(...) in the rawfile
    error = next((vectors[name] for name in ("error", "v(error)", "i(error)") if name in vectors), None)
    if error is None:
        raise measure.MeasureError("the open-loop sweep has no error vector")
    sweep = vectors.get("v(v-sweep)")
    if sweep and len(sweep) > 1 and sweep[-1] < sweep[0]:
        vectors = {name: values[::-1] for name, values in vectors.items()}
        error = error[::-1]
    rises = [k for k in range(len(error) - 1) if error[k] < 0 <= error[k + 1]]
    if not rises:
        raise measure.MeasureError("the open-loop sweep finds no operating point: its error never rises through 0")
    crossing = rises[-1]
    if fraction is None:
        fraction = error[crossing] / (error[crossing] - error[crossing + 1])
    nodes = {}
    for name, values in vectors.items():
        # device-internal nodes (v(n.x...#...)) are the models' own
        if not (name.startswith("v(") and name.endswith(")")) or name.startswith("v(n.") or "#" in name:
            continue
        node = name[2:-1]
        if node in ("v-sweep", "level", "error"):
            continue
        nodes[node] = values[crossing] + fraction * (values[crossing + 1] - values[crossing])
    for needed in ("vout", "vsense", "vref"):
        if needed not in nodes:
            raise measure.MeasureError(f"the open-loop sweep has no voltage of {needed}")
    return nodes


def nodeset_text(nodes: dict) -> str:
    lines = ["* operating point of the open loop, written by python3 -m cuecells.blocks.regulator.loop"]
    lines += [f".nodeset v({name})={value:.9g}" for name, value in sorted(nodes.items())]
    return "\n".join(lines) + "\n"


def loop_rows(folder) -> list:
    """(frequency, T) from the two injections' data files."""
    voltage = spice.read_rows(Path(folder) / "loop_voltage.dat")
    current = spice.read_rows(Path(folder) / "loop_current.dat")
    if len(voltage) != len(current):
        raise measure.MeasureError("the two injections have different frequency points")
    rows = []
    for v_row, i_row in zip(voltage, current):
        if len(v_row) < 8 or len(i_row) < 4:
            raise measure.MeasureError("a data row of the injections is short")
        frequency = v_row[0]
        if abs(i_row[0] - frequency) > 1e-6 * frequency:
            raise measure.MeasureError(f"frequency {frequency:g} of one injection meets {i_row[0]:g} of the other")
        v_in = complex(v_row[1], v_row[3])
        v_out = complex(v_row[5], v_row[7])
        i_probe = complex(i_row[1], i_row[3])
        if v_in == 0 or i_probe == 0:
            raise measure.MeasureError(f"no signal at the probe at {frequency:g} Hz")
        tv = -v_out / v_in
        # i(vprobe) flows from vsense into the source, so the in side takes -i and the out side 1 + i
        ti = (1 + i_probe) / (-i_probe)
        rows.append((frequency, measure.combine(tv, ti)))
    return rows


def step_figures(folder, aid_ua: float) -> dict:
    """Settling after each edge and the peak excursion. An edge after which vout is still outside the
    band, or still moving, at the end of its window is given the whole window, which is more than the
    row allows, and load_step_settled says so. So is a step in which the bench's start-up aid gave
    more than AID_LIMIT_UA, because then the loop did not recover alone."""
    rows = [(row[0], row[1]) for row in spice.read_rows(Path(folder) / "loop_step.dat")]
    aided = aid_ua > AID_LIMIT_UA
    settle, settled = [], 0 if aided else 1
    for start, end in STEP_EDGES_S:
        try:
            settle.append(end - start if aided else measure.settling_time_s(rows, start, end, STEP_BAND))
        except measure.NotSettledError:
            settle.append(end - start)
            settled = 0
    before = [v for t, v in rows if t <= STEP_EDGES_S[0][0]]
    if not before:
        raise measure.MeasureError("no sample before the first edge")
    peak = measure.peak_excursion(rows, STEP_EDGES_S[0][0], STEP_EDGES_S[1][1], before[-1])
    figures = {"load_step_settle_us": max(settle) * 1e6, "load_step_rise_settle_us": settle[0] * 1e6,
               "load_step_fall_settle_us": settle[1] * 1e6, "load_step_peak_mv": peak * 1e3,
               "load_step_settled": settled}
    if aided:
        # what the edges took with the aid's help, for the notes; no row reads these
        for name, (start, end) in zip(("rise", "fall"), STEP_EDGES_S):
            try:
                figures[f"load_step_{name}_aided_us"] = measure.settling_time_s(rows, start, end, STEP_BAND) * 1e6
            except measure.NotSettledError:
                figures[f"load_step_{name}_aided_us"] = (end - start) * 1e6
    return figures


def open_root(header: str, cells: str, open_folder: Path) -> list:
    """Nodesets to try, best first: every node at the open-loop root, then at the two ends of the
    sweep step that holds it and between; the fine sweep's, or the coarse one's where the fine
    stalls, from a higher start where the sweep yields no root."""
    deck = _compose(header, cells, OPEN_DECK)
    if OPEN_SWEEP not in deck:
        raise measure.MeasureError(f"the open-loop deck has no {OPEN_SWEEP!r}")
    for start in OPEN_STARTS_V:
        for name in ("open_coarse.raw", "open_sweep.raw"):
            (open_folder / name).unlink(missing_ok=True)
        # no data, or a coarse sweep that ngspice gave up on before the root, tries the next start
        try:
            try:
                spice.run_deck(deck.replace(OPEN_SWEEP, f"dc vforce {start:g} 1.3 2m"), open_folder)
                sweep = "open_sweep.raw"
            except spice.SpiceError:
                if not (open_folder / "open_coarse.raw").is_file():
                    raise
                sweep = "open_coarse.raw"
            vectors = read_raw(open_folder / sweep)
            return [root_nodes(vectors)] + [root_nodes(vectors, fraction) for fraction in NODESET_FRACTIONS]
        except (spice.SpiceError, measure.MeasureError):
            if start == OPEN_STARTS_V[-1]:
                raise


def closed_loop(folder: Path, deck: str, candidates: list) -> Path:
    """Run the closed-loop deck from each nodeset in turn until its operating point is a Newton
    solution that regulates; the folder of that run."""
    seen = []
    for index, nodes in enumerate(candidates):
        loop_folder = folder / "loop" if index == 0 else folder / f"loop_retry{index}"
        loop_folder.mkdir(parents=True, exist_ok=True)
        (loop_folder / "nodeset.spice").write_text(nodeset_text(nodes))
        # stale data from an earlier run must not pass for new ones; the readers fail on missing files
        for name in ("loop_voltage.dat", "loop_current.dat", "loop_step.dat"):
            (loop_folder / name).unlink(missing_ok=True)
        try:
            spice.run_deck(deck, loop_folder)
        except spice.SpiceError as error:
            seen.append(f"ngspice failed ({str(error).split(': ', 1)[-1][:80]})")
            continue
        log = loop_folder / spice.LOG_NAME
        vout = spice.read_deck_value(log, "vout_op_v")
        offset = spice.read_deck_value(log, "vx_minus_vref_mv")
        transient = "Transient op started" in log.read_text()
        if 0.9 < vout < 1.2 and abs(offset) < REGULATING_MV and not transient:
            return loop_folder
        seen.append(f"vout {vout:.4g} V, vx - vref {offset:.3g} mV" + (" (transient op)" if transient else ""))
    raise measure.MeasureError("no regulating operating point from any nodeset: " + "; ".join(seen))


def without_step(deck: str) -> str:
    return re.sub(r"\* load step from.*?wrdata loop_step\.dat v\(vout\)\n", "", deck, flags=re.S)


def run(folder, header: str, cells: str, step: bool = True) -> dict:
    """Both decks in folder; every figure of the bench."""
    folder = Path(folder)
    candidates = open_root(header, cells, folder / "open")
    deck = _compose(header, cells, LOOP_DECK)
    if not step:
        deck = without_step(deck)
    loop_folder = closed_loop(folder, deck, candidates)

    log = loop_folder / spice.LOG_NAME
    figures = {"vout_op_v": spice.read_deck_value(log, "vout_op_v"),
               "vx_minus_vref_mv": spice.read_deck_value(log, "vx_minus_vref_mv")}
    result = measure.margins(loop_rows(loop_folder))
    figures.update({key: result[key] for key in ("loop_gain_db", "ugf_hz", "pm_deg", "gain_margin_db")})
    figures["stable"] = measure.stable(result["pm_deg"], result["gain_margin_db"])
    if step:
        figures["start_aid_ua"] = spice.read_deck_value(log, "start_aid_ua")
        figures.update(step_figures(loop_folder, figures["start_aid_ua"]))
    return figures


def _regulator_lines(cells: str):
    lines = cells.splitlines()
    sinks = [index for index, line in enumerate(lines) if line.startswith("xmsink ")]
    ends = [index for index, line in enumerate(lines) if line.strip() == ".ends regulator"]
    if len(sinks) != 1 or len(ends) != 1:
        raise measure.MeasureError("the cells hold no single regulator with one sink")
    if lines[sinks[0]].split()[2] != "gate":
        raise measure.MeasureError(f"the sink's gate is on {lines[sinks[0]].split()[2]}, not gate")
    return lines, sinks[0], ends[0]


def sink_gate_cells(cells: str) -> str:
    """The cells with the regulator's loop opened at the sink's gate by a probe of the same kind."""
    lines, sink, end = _regulator_lines(cells)
    drain, gate, *rest = lines[sink].split()[1:]
    lines[sink] = " ".join(["xmsink", drain, "sink_gate", *rest])
    lines[end:end] = ["vgate_probe sink_gate gate dc 0 ac 1", "igate_probe 0 gate dc 0 ac 0"]
    return "\n".join(lines) + "\n"


def break_at_sink_gate(folder, header: str, cells: str) -> dict:
    """Margins of the loop broken at the sink's gate instead of the joint, as a second method."""
    folder = Path(folder)
    opened = sink_gate_cells(cells)
    candidates = open_root(header, opened, folder / "open")
    for nodes in candidates:
        nodes["xreg.sink_gate"] = nodes["xreg.gate"]
    deck = without_step(_compose(header, opened, LOOP_DECK))
    for old, new in (("vprobe vsense joint dc 0 ac 1", "vprobe vsense joint dc 0 ac 0"),
                     ("v(vsense)", "v(xreg.sink_gate)"), ("v(joint)", "v(xreg.gate)"),
                     ("alter vprobe acmag = 0", "alter v.xreg.vgate_probe acmag = 0"),
                     ("alter iprobe acmag = 1", "alter i.xreg.igate_probe acmag = 1"),
                     ("i(vprobe)", "i(v.xreg.vgate_probe)")):
        if old not in deck:
            raise measure.MeasureError(f"the loop deck has no {old!r} to move to the sink's gate")
        deck = deck.replace(old, new)
    loop_folder = closed_loop(folder, deck, candidates)
    return measure.margins(loop_rows(loop_folder))


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m cuecells.blocks.regulator.loop")
    parser.add_argument("--folder", help="default $SIGNOFF_DIR")
    parser.add_argument("--header", help="default $SIGNOFF_HEADER")
    parser.add_argument("--cells", help="default $SIGNOFF_NETLIST")
    parser.add_argument("--extracted", metavar="FOLDER",
                        help="take the reference and the amplifier from FOLDER/NAME.spice (make extract)")
    parser.add_argument("--no-step", action="store_true", help="margins only, at every load")
    arguments = parser.parse_args(argv)
    try:
        paths = {}
        for key, variable in (("folder", "SIGNOFF_DIR"), ("header", "SIGNOFF_HEADER"), ("cells", "SIGNOFF_NETLIST")):
            paths[key] = getattr(arguments, key) or os.environ.get(variable)
            if not paths[key]:
                raise measure.MeasureError(f"no {key} given and {variable} is not set")
        load = os.environ.get("SIGNOFF_ILOAD")
        if load is None:
            raise measure.MeasureError("SIGNOFF_ILOAD is not set")
        step = math.isclose(spice_value(load), STEP_LOAD_A, rel_tol=1e-6) and not arguments.no_step
        cells = Path(paths["cells"]).read_text()
        if arguments.extracted:
            cells = extracted_cells(cells, ROOT / arguments.extracted)
        figures = run(Path(paths["folder"]) / "loop_bench", Path(paths["header"]).read_text(), cells, step)
    except (measure.MeasureError, spice.SpiceError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
