"""ngspice runs of the reference's own benches, for the sizing, the crossings and the Monte Carlo draw.

The sizing judges a candidate by the deck that the sign-off runs: each run takes benches/reftemp.sp
(or refripple.sp), puts the candidate's subcircuit in place of the committed netlist, the case's
model section, temperature and rail in place of the bench's own, and reads the figures that the
deck prints. Only the pair devices' drain and source nodes are added to the output.
"""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from cuecells import kit, physics, spec
from cuecells.blocks import ROOT
from cuecells.blocks.reference import measure
from cuecells.blocks.reference.circuit import GROUPS, NAME, PAIR_NODES, PORTS, ReferenceSizing, devices
from cuecells.netlist import subcircuit
from cuecells.spice import Job, read_deck_value, replace_once, run_many, with_section

BENCH = ROOT / "benches" / "reftemp.sp"
RIPPLE_BENCH = ROOT / "benches" / "refripple.sp"
RAIL_V = 1.05

FIGURES = ("vref_v", "tc_ppm", "iref_na", "iref_hot_na", "drift_mv", "rail_mv_per_v", "bias_cold_na")
RIPPLE_FIGURE = "ripple_shift_mv"
NODES = ("a", "dl", "c", "dr")
SWEEP_LINE = "wrdata reftemp_tc.dat v(vref)"
INCLUDE_LINE = ".include ../cells/reference/reference.spice"
RAIL_LINE = ".param vrail=1.05"
LOG = "ngspice.log"


@dataclass(frozen=True)
class Case:
    process: str
    temp_c: float
    rail_v: float = RAIL_V
    seed: int | None = None      # mismatch sample of the typical corner

    @property
    def section(self) -> str:
        return kit.MISMATCH_SECTION if self.seed is not None else kit.section(self.process)


def corner_cases() -> dict:
    """Each specification corner at its own temperature on the 1.05 V rail, by name."""
    return {name: Case(corner.process, corner.temp) for name, corner in spec.load().corners.items()}


def sample_cases(count: int) -> dict:
    """Mismatch samples 1 to count of the typical corner, at its temperature."""
    nominal = spec.load().nominal_temperature()
    return {f"sample{seed:03d}": Case("tt", nominal, seed=seed) for seed in range(1, count + 1)}


def deck(sizing: ReferenceSizing, case: Case, bench: Path = BENCH) -> str:
    """The bench with the candidate's netlist, the case's models, temperature, rail and seed."""
    text = with_section(bench.read_text(), case.section)
    text = replace_once(text, INCLUDE_LINE, subcircuit(devices(sizing), NAME, PORTS, GROUPS).rstrip())
    text = replace_once(text, RAIL_LINE, f".param vrail={case.rail_v:g}")
    title, rest = text.split("\n", 1)
    options = [f".temp {case.temp_c:g}"]
    if case.seed is not None:
        options.append(f".option seed={case.seed}")
    text = "\n".join([title, *options, rest])
    if bench == BENCH:
        probes = " ".join(f"v(xdut.{node})" for node in NODES)
        text = replace_once(text, SWEEP_LINE, f"{SWEEP_LINE}\nwrdata reftemp_nodes.dat {probes}")
    return text


@dataclass
class CornerRun:
    case: str
    temp_c: float
    figures: dict               # printed figures by name
    temps: np.ndarray           # sweep, cold to hot
    vref: np.ndarray
    nodes: dict                 # node name: voltages over temps
    settle_us: float
    sizing: ReferenceSizing | None = None

    @property
    def tc_ppm(self) -> float:
        return self.figures["tc_ppm"]

    @property
    def drift_mv(self) -> float:
        return self.figures["drift_mv"]

    def values(self) -> dict:
        """The printed figures and the settling time, by name."""
        return dict(self.figures, settle_us=self.settle_us)

    def vds_margins(self) -> dict:
        """Each pair device's saturation margin, its least value over temperature."""
        margins = {}
        for device, (low, high) in PAIR_NODES.items():
            vds = self._node(high) - self._node(low)
            margins[device] = float(np.min(physics.saturation_margin(vds, self.temps)))
        return margins

    def _node(self, name):
        return np.zeros_like(self.temps) if name == "vss" else self.nodes[name]


def _figures(folder: Path, names) -> dict:
    return {name: read_deck_value(folder / LOG, name) for name in names}


def simulate(sizings, run_dir, workers: int, cases=None, dropped: dict | None = None) -> list[dict | None]:
    """One CornerRun per case for each sizing, in the order given; cases default to the corners.

    Without dropped, a failed ngspice run is an error. With it, a sizing with a failed run gets None
    and dropped[index] says which case failed and why, so that a grid can pass over it.
    """
    run_dir = Path(run_dir)
    cases = corner_cases() if cases is None else cases
    jobs, keys = [], []
    for index, sizing in enumerate(sizings):
        for name, case in cases.items():
            folder = run_dir / f"s{index:03d}_{name}"
            # the deck writes its DC value as text, which run_deck does not clear between runs
            (folder / "reftemp_settle.txt").unlink(missing_ok=True)
            jobs.append(Job(deck(sizing, case), folder, ("reftemp_tc.dat", "reftemp_nodes.dat", "reftemp_settle.dat")))
            keys.append((index, name, case, folder))

    failures = None if dropped is None else {}
    results = [dict() for _ in sizings]
    for job_index, ((index, name, case, folder), output) in enumerate(zip(keys, run_many(jobs, workers, failures))):
        if output is None:
            dropped.setdefault(index, f"{name}: {failures[job_index]}")
        elif index not in (dropped or {}):
            results[index][name] = _corner_run(name, case, folder, output, sizings[index])
    return [None if index in (dropped or {}) else runs for index, runs in enumerate(results)]


def _corner_run(name, case, folder, output, sizing) -> CornerRun:
    sweep, table = output["reftemp_tc.dat"], output["reftemp_nodes.dat"]
    columns = 1 + len(NODES)
    if table.shape[1] != columns or sweep.shape[1] != 2 or len(sweep) != len(table):
        raise ValueError(f"{folder}: sweep files of unexpected shape {sweep.shape}, {table.shape}")
    order = np.argsort(sweep[:, 0])
    nodes = {node: table[order, 1 + i] for i, node in enumerate(NODES)}
    settle = measure.bench_settle_s(folder) * 1e6
    return CornerRun(name, case.temp_c, _figures(folder, FIGURES), sweep[order, 0], sweep[order, 1], nodes, settle, sizing)


def simulate_ripple(sizing: ReferenceSizing, run_dir, workers: int, cases=None) -> dict:
    """The ripple figure of one sizing at each case."""
    run_dir = Path(run_dir)
    cases = corner_cases() if cases is None else cases
    jobs = [Job(deck(sizing, case, RIPPLE_BENCH), run_dir / f"ripple_{name}") for name, case in cases.items()]
    run_many(jobs, workers)
    return {name: _figures(job.folder, (RIPPLE_FIGURE,))[RIPPLE_FIGURE] for name, job in zip(cases, jobs)}


def worst(runs: dict, key) -> float:
    """The largest of key(run) over the runs of one sizing."""
    if not runs:
        raise ValueError("no corner runs")
    return max(key(run) for run in runs.values())


def least_margin(runs: dict) -> float:
    """The least saturation margin of any pair device over the runs of one sizing."""
    if not runs:
        raise ValueError("no corner runs")
    return min(min(run.vds_margins().values()) for run in runs.values())
