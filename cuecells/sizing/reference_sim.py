"""ngspice runs of the whole reference cell, used to check and refine the model's sizing."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from cuecells.measure import box_tc_ppm
from cuecells.sizing.reference_circuit import NAME, PORTS, ReferenceSizing, devices, subcircuit
from cuecells.spice import Job, run_many

BOLTZMANN_OVER_Q = 8.617333262e-5
TEMPERATURES = (-40.0, 125.0, 5.0)
ABSTOL = 1e-15

# process section and vin_low of each specification corner
CORNERS = {
    "tt": ("tt", 0.5),
    "ss_low_hot": ("ss", 0.45),
    "ff_high_cold": ("ff", 0.55),
    "sf_low_cold": ("sf", 0.45),
    "fs_high_hot": ("fs", 0.55),
}

# pair devices and the nodes across their drain and source
PAIR_DEVICES = {
    "mc": ("dc", "a"),
    "mh": ("a", "vss"),
    "mf": ("vin_low", "vref"),
    "mr": ("vref", "vss"),
}
NODES = ("vref", "a", "dc")


@dataclass
class CornerRun:
    corner: str
    vin_low: float
    temps: np.ndarray
    nodes: dict            # node name: voltages over temps
    supply_current: np.ndarray

    @property
    def tc_ppm(self) -> float:
        return box_tc_ppm(list(zip(self.temps.tolist(), self.nodes["vref"].tolist())))

    def vref_at(self, temp_c: float) -> float:
        return float(np.interp(temp_c, self.temps, self.nodes["vref"]))

    def vds_margins(self) -> dict:
        """Each pair device's V_DS over 4 U_T, its least value over temperature."""
        thermal = BOLTZMANN_OVER_Q * (self.temps + 273.15)
        margins = {}
        for device, (drain, source) in PAIR_DEVICES.items():
            vds = self._node(drain) - self._node(source)
            margins[device] = float(np.min(vds / (4 * thermal)))
        return margins

    def _node(self, name):
        if name == "vss":
            return np.zeros_like(self.temps)
        if name == "vin_low":
            return np.full_like(self.temps, self.vin_low)
        return self.nodes[name]


def deck(sizing: ReferenceSizing, process: str, vin_low: float) -> str:
    start, stop, step = TEMPERATURES
    probes = " ".join(f"v(xdut.{node})" if node not in PORTS else f"v({node})" for node in NODES)
    return f"""* reference over temperature, sizing run
.lib cornerMOSlv.lib mos_{process}
.lib cornerMOShv.lib mos_{process}
{subcircuit(devices(sizing))}
vlow vin_low 0 {vin_low}
xdut {' '.join(PORTS[:-1])} 0 {NAME}
.option abstol={ABSTOL:g}
.control
set num_threads=1
set wr_singlescale
dc temp {stop} {start} {-step}
wrdata nodes.dat {probes} i(vlow)
.endc
.end
"""


def simulate(sizings, run_dir, workers: int, corners=tuple(CORNERS)) -> list[dict]:
    """One CornerRun per corner for each sizing, in the order given.

    corners names specification corners, or maps other case names to (process, vin_low).
    """
    run_dir = Path(run_dir)
    cases = corners if isinstance(corners, dict) else {corner: CORNERS[corner] for corner in corners}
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
        results[index][corner] = CornerRun(corner, vin_low, table[:, 0], nodes, -table[:, -1])
    return results


def worst_tc(runs: dict) -> float:
    return max(run.tc_ppm for run in runs.values())


def least_margin(runs: dict) -> float:
    return min(min(run.vds_margins().values()) for run in runs.values())
