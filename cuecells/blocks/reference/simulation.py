"""ngspice runs of the whole reference cell over temperature, for the sizing and the crossings."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from cuecells import kit, measure, physics, spec
from cuecells.blocks.reference.circuit import GROUPS, NAME, PORTS, ReferenceSizing, devices
from cuecells.netlist import subcircuit
from cuecells.spice import Job, run_many

TEMPERATURE_STEP = 5.0
ABSTOL = 1e-15

# pair devices and the nodes across their drain and source
PAIR_DEVICES = {
    "mc": ("dc", "a"),
    "mh": ("a", "vss"),
    "mf": ("vin_low", "vref"),
    "mr": ("vref", "vss"),
}
NODES = ("vref", "a", "dc")


def corner_cases() -> dict:
    """Process and vin_low of each specification corner, by corner name."""
    return {name: (corner.process, corner.vin_low) for name, corner in spec.load().corners.items()}


@dataclass
class CornerRun:
    corner: str
    vin_low: float
    temps: np.ndarray
    nodes: dict            # node name: voltages over temps
    supply_current: np.ndarray
    sizing: ReferenceSizing | None = None

    @property
    def tc_ppm(self) -> float:
        return measure.box_tc_ppm(list(zip(self.temps.tolist(), self.nodes["vref"].tolist())))

    def vref_at(self, temp_c: float) -> float:
        return measure.value_at(list(zip(self.temps.tolist(), self.nodes["vref"].tolist())), temp_c)

    def vds_margins(self) -> dict:
        """Each pair device's saturation margin, its least value over temperature."""
        margins = {}
        for device, (drain, source) in PAIR_DEVICES.items():
            vds = self._node(drain) - self._node(source)
            margins[device] = float(np.min(physics.saturation_margin(vds, self.temps)))
        return margins

    def _node(self, name):
        if name == "vss":
            return np.zeros_like(self.temps)
        if name == "vin_low":
            return np.full_like(self.temps, self.vin_low)
        return self.nodes[name]


def deck(sizing: ReferenceSizing, process: str, vin_low: float) -> str:
    start, stop = spec.load().temperature_range()
    probes = " ".join(f"v(xdut.{node})" if node not in PORTS else f"v({node})" for node in NODES)
    return f"""* reference over temperature, sizing run
{kit.library_line("sg13_lv_nmos", kit.section(process))}
{kit.library_line("sg13_hv_nmos", kit.section(process))}
{subcircuit(devices(sizing), NAME, PORTS, GROUPS)}
vlow vin_low 0 {vin_low}
xdut {' '.join(PORTS[:-1])} 0 {NAME}
.option abstol={ABSTOL:g}
.control
set num_threads=1
set wr_singlescale
dc temp {stop} {start} {-TEMPERATURE_STEP}
wrdata nodes.dat {probes} i(vlow)
.endc
.end
"""


def simulate(sizings, run_dir, workers: int, cases=None) -> list[dict]:
    """One CornerRun per case for each sizing, in the order given.

    cases maps case names to (process, vin_low); by default the specification's corners.
    """
    run_dir = Path(run_dir)
    cases = corner_cases() if cases is None else cases
    jobs, keys = [], []
    for index, sizing in enumerate(sizings):
        for corner, (process, vin_low) in cases.items():
            jobs.append(Job(deck(sizing, process, vin_low), run_dir / f"s{index:03d}_{corner}", ("nodes.dat",)))
            keys.append((index, corner, vin_low))

    results = [dict() for _ in sizings]
    for (index, corner, vin_low), output in zip(keys, run_many(jobs, workers)):
        table = output["nodes.dat"]
        if table.shape[1] != len(NODES) + 2:
            raise ValueError(f"nodes.dat of {corner} has {table.shape[1]} columns")
        # swept from hot to cold, where the currents are picoamperes
        table = table[np.argsort(table[:, 0])]
        nodes = {node: table[:, 1 + i] for i, node in enumerate(NODES)}
        results[index][corner] = CornerRun(corner, vin_low, table[:, 0], nodes, -table[:, -1], sizings[index])
    return results


def worst_tc(runs: dict) -> float:
    """The largest box TC over the runs of one sizing."""
    if not runs:
        raise ValueError("no corner runs")
    return max(run.tc_ppm for run in runs.values())


def least_margin(runs: dict) -> float:
    """The least saturation margin of any pair device over the runs of one sizing."""
    if not runs:
        raise ValueError("no corner runs")
    return min(min(run.vds_margins().values()) for run in runs.values())
