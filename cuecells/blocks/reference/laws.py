"""K and K' of the reference from the subthreshold laws of its pair devices.

The kit's models are fitted (cuecells.fit) for mh at the base sizing and for the LV PMOS unit that
ml, mf and mr share, at each process corner. Bench runs of the base sizing give each pair device's
drain current and V_SD over temperature, at five lengths of mh, because the bias source's resistor
takes its gate from c and so its current follows K'. vref is then the sum of the four source-gate
voltages that the laws give at those currents less each device's leakage floor, and K and K' are
solved for the least drift from the 27 C value at the worst corner. mh follows its length as W/L.
"""

from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import RegularGridInterpolator, interp1d

from cuecells import fit, kit, spec
from cuecells.blocks import SizingError
from cuecells.blocks.reference.circuit import ReferenceSizing, devices
from cuecells.blocks.reference.simulation import BENCH, NODES, RAIL_V, SWEEP_LINE, Case, deck
from cuecells.netlist import instance_line
from cuecells.spice import Job, replace_once, run_many

# pair device: (sign in vref, law)
TERMS = {"mh": (1, "hv"), "ml": (-1, "lv"), "mf": (1, "lv"), "mr": (-1, "lv")}

# the bench's drain nets of the pair devices, cut by a 0 V source: device, net, probe
PROBES = (("mh", "vss", "hdrain"), ("mf", "vss", "fdrain"), ("mnl", "dl", "lsink"), ("mnr", "dr", "rsink"))
CURRENT_FILE = "reftemp_currents.dat"
NODE_FILE = "reftemp_nodes.dat"

# mh lengths of the bias runs; the solve stays between the first and the last
BIAS_LENGTHS_UM = (3.0, 5.0, 8.0, 12.0, 20.0)
# solve grid, then a finer one around its best point
UNITS_RANGE = (2.0, 24.0)
COARSE_STEP = 0.5
FINE_STEP = 0.05
NOMINAL_C = 27.0

# source-gate voltage search, V
VSG_LOW, VSG_HIGH = -0.3, 1.5
BISECTIONS = 32


@dataclass(frozen=True)
class Floor:
    """Least drain current of a gate sweep with V_SB = 0, over temperature and V_DS; junction and gate-induced leakage."""

    temps: np.ndarray            # C, rising
    vds: np.ndarray              # V, rising
    log_current: np.ndarray      # ln A, [temperature, V_DS]

    def __post_init__(self):
        if self.log_current.shape != (len(self.temps), len(self.vds)):
            raise ValueError(f"floor table of shape {self.log_current.shape} for {len(self.temps)} temperatures "
                             f"and {len(self.vds)} drain voltages")
        if not np.all(np.isfinite(self.log_current)):
            raise ValueError("floor table has a missing value")

    def at(self, vds, temp_c) -> np.ndarray:
        """Floor current at each (V_DS, temperature) pair, bilinear in ln I and held at the table's edges."""
        vds, temp_c = np.broadcast_arrays(np.asarray(vds, dtype=float), np.asarray(temp_c, dtype=float))
        points = np.stack([np.clip(temp_c, self.temps[0], self.temps[-1]), np.clip(vds, self.vds[0], self.vds[-1])], axis=-1)
        return np.exp(RegularGridInterpolator((self.temps, self.vds), self.log_current)(points))

    @classmethod
    def from_sweeps(cls, sweeps) -> "Floor":
        unlifted = [sweep for sweep in sweeps if sweep.vsb == 0.0]
        temps = np.array(sorted({sweep.temp_c for sweep in unlifted}))
        drains = np.array(sorted({sweep.vds for sweep in unlifted}))
        if len(temps) < 2 or len(drains) < 2:
            raise ValueError("a floor needs unlifted sweeps at two temperatures and two drain voltages or more")
        table = np.full((len(temps), len(drains)), np.nan)
        for sweep in unlifted:
            table[np.searchsorted(temps, sweep.temp_c), np.searchsorted(drains, sweep.vds)] = np.log(np.min(sweep.current))
        return cls(temps, drains, table)


@dataclass(frozen=True)
class Device:
    """The law and leakage floor of one drawn pair device at one corner."""

    law: fit.SubthresholdFit
    floor: Floor

    def source_gate(self, current, vsd, temp_c, scale=1.0) -> np.ndarray:
        """|V_GS| at which scale times the law carries current, bulk on the source, by bisection.

        V_SD is held inside the fit's drain voltages: the law's DIBL terms are fitted to 0.5 V and
        its quadratic in V_DS runs off beyond, while a saturated channel barely moves there.
        """
        current, vsd, temp_c, scale = np.broadcast_arrays(*(np.asarray(v, dtype=float) for v in (current, vsd, temp_c, scale)))
        if not np.all(current > 0):
            raise ValueError("the channel current must be positive")
        sign = kit.device_type(self.law.device).sign
        vsd = np.clip(vsd, fit.DRAIN_VOLTAGES[0], fit.DRAIN_VOLTAGES[-1])
        low, high = np.full(current.shape, VSG_LOW), np.full(current.shape, VSG_HIGH)

        def carried(vsg):
            return scale * self.law.current(sign * vsg, 0.0, sign * vsd, temp_c)

        if np.any(carried(low) > current) or np.any(carried(high) < current):
            raise ValueError(f"{self.law.device} at {self.law.corner}: a current lies outside "
                             f"V_SG {VSG_LOW:g} to {VSG_HIGH:g} V")
        for _ in range(BISECTIONS):
            middle = (low + high) / 2
            below = carried(middle) < current
            low, high = np.where(below, middle, low), np.where(below, high, middle)
        return (low + high) / 2


@dataclass(frozen=True)
class Bias:
    """The base sizing's bench run at one corner: each pair device's drain current and V_SD over temperature."""

    temps: np.ndarray            # C, rising
    vref: np.ndarray             # simulated, V
    current: dict                # device: drain current, A; mr is the sum of its units
    vsd: dict                    # device: V
    source_gate: dict            # device: simulated |V_GS|, V

    def __post_init__(self):
        if len(self.temps) < 3 or not np.all(np.diff(self.temps) > 0):
            raise ValueError("a bias run needs three or more rising temperatures")
        if not np.any(np.isclose(self.temps, NOMINAL_C)):
            raise ValueError(f"a bias run must hold {NOMINAL_C:g} C")
        for name, table in (("current", self.current), ("vsd", self.vsd), ("source_gate", self.source_gate)):
            missing = set(TERMS) - set(table)
            if missing:
                raise ValueError(f"bias {name} lacks {', '.join(sorted(missing))}")
            for device, values in table.items():
                if np.shape(values) != np.shape(self.temps) or not np.all(np.isfinite(values)):
                    raise ValueError(f"bias {name} of {device} is missing values or of the wrong length")
        if np.shape(self.vref) != np.shape(self.temps) or not np.all(np.isfinite(self.vref)):
            raise ValueError("bias vref is missing values or of the wrong length")


@dataclass(frozen=True)
class Corner:
    """Everything the laws need at one corner: the two fitted devices and the base sizing's bias at each mh length."""

    hv: Device                   # mh at the fit's length
    lv: Device                   # the LV PMOS unit
    biases: tuple                # Bias, one per length
    lengths_um: tuple            # mh length of each bias run, rising
    fit_length_um: float

    def __post_init__(self):
        if len(self.biases) != len(self.lengths_um) or not self.biases:
            raise ValueError(f"{len(self.biases)} bias runs for {len(self.lengths_um)} lengths")
        if not np.all(np.diff(self.lengths_um) > 0) or min(self.lengths_um) <= 0:
            raise ValueError(f"bias lengths must be positive and rising, got {self.lengths_um}")
        if any(not np.array_equal(bias.temps, self.temps) for bias in self.biases):
            raise ValueError("the bias runs are not on one temperature sweep")

    @property
    def temps(self) -> np.ndarray:
        return self.biases[0].temps

    def bias_at(self, length_um) -> tuple[dict, dict]:
        """Drain currents and V_SD at each length, [..., temperature], in ln L between the runs and held beyond them."""
        length = np.asarray(length_um, dtype=float)
        if len(self.biases) == 1:
            only = self.biases[0]
            shape = length.shape + self.temps.shape
            return ({d: np.broadcast_to(v, shape) for d, v in only.current.items()},
                    {d: np.broadcast_to(v, shape) for d, v in only.vsd.items()})
        axis = np.log(np.asarray(self.lengths_um, dtype=float))
        place = np.clip(np.log(length), axis[0], axis[-1])

        def between(table):
            return interp1d(axis, np.array(table), axis=0)(place)

        current = {d: np.exp(between([np.log(bias.current[d]) for bias in self.biases])) for d in TERMS}
        vsd = {d: between([bias.vsd[d] for bias in self.biases]) for d in TERMS}
        return current, vsd

    def terms(self, units, length_um) -> dict:
        """Each pair device's |V_GS|, [..., temperature]; units and lengths broadcast together, mh, ml and mf follow the length only."""
        units, length = np.asarray(units, dtype=float), np.asarray(length_um, dtype=float)
        current, vsd = self.bias_at(length)
        t = self.temps
        floors = {d: (self.hv if law == "hv" else self.lv).floor.at(vsd[d], t) for d, (_, law) in TERMS.items()}
        channel = {d: current[d] - floors[d] for d in ("mh", "ml", "mf")}
        channel["mr"] = current["mr"] / units[..., None] - floors["mr"]
        if any(np.any(value <= 0) for value in channel.values()):
            raise ValueError("the leakage of a pair device exceeds its drain current")
        return {
            "mh": self.hv.source_gate(channel["mh"], vsd["mh"], t, self.fit_length_um / length[..., None]),
            "ml": self.lv.source_gate(channel["ml"], vsd["ml"], t),
            "mf": self.lv.source_gate(channel["mf"], vsd["mf"], t),
            "mr": self.lv.source_gate(channel["mr"], vsd["mr"], t),
        }

    def vref(self, units, length_um) -> np.ndarray:
        terms = self.terms(units, length_um)
        return sum(sign * terms[device] for device, (sign, _) in TERMS.items())


def drift_mv(temps, vref) -> np.ndarray:
    """Largest deviation from the 27 C value along the last axis, at vout through the divider's gain."""
    nominal = np.asarray(vref)[..., int(np.argmin(np.abs(np.asarray(temps) - NOMINAL_C)))][..., None]
    return np.max(np.abs(vref - nominal), axis=-1) * RAIL_V / nominal[..., 0] * 1e3


def tc_ppm(temps, vref) -> np.ndarray:
    """Box TC along the last axis, on the 27 C value."""
    temps = np.asarray(temps)
    nominal = np.asarray(vref)[..., int(np.argmin(np.abs(temps - NOMINAL_C)))]
    return (np.max(vref, axis=-1) - np.min(vref, axis=-1)) / (nominal * (temps[-1] - temps[0])) * 1e6


@dataclass(frozen=True)
class Prediction:
    tc_ppm: dict                 # corner: law's TC
    drift_mv: dict               # corner: law's drift
    vref_v: dict                 # corner: law's 27 C value
    unit_na: dict                # corner: mh's drain current at 27 C, from the bias runs


@dataclass(frozen=True)
class Laws:
    corners: dict                # corner name: Corner

    def predict(self, units, length_um) -> Prediction:
        tc, drift, vref, unit = {}, {}, {}, {}
        for name, corner in self.corners.items():
            values = corner.vref(units, length_um)
            temps = corner.temps
            nominal = int(np.argmin(np.abs(temps - NOMINAL_C)))
            tc[name], drift[name] = float(tc_ppm(temps, values)), float(drift_mv(temps, values))
            vref[name] = float(values[nominal])
            unit[name] = float(corner.bias_at(np.asarray(length_um, dtype=float))[0]["mh"][..., nominal]) * 1e9
        return Prediction(tc, drift, vref, unit)

    def worst_drift(self, units, lengths_um) -> np.ndarray:
        """Largest drift over the corners, [length, units]."""
        units, lengths = np.asarray(units, dtype=float), np.asarray(lengths_um, dtype=float)
        worst = np.full((len(lengths), len(units)), -np.inf)
        for corner in self.corners.values():
            worst = np.maximum(worst, drift_mv(corner.temps, corner.vref(units[None, :], lengths[:, None])))
        return worst

    def solve(self, units=None, lengths_um=None) -> tuple[float, float, float]:
        """(units, mh length, worst drift) of the least worst drift; a one-value axis stays fixed."""
        units = np.arange(UNITS_RANGE[0], UNITS_RANGE[1] + COARSE_STEP / 2, COARSE_STEP) if units is None else np.asarray(units, float)
        if lengths_um is None:
            first = next(iter(self.corners.values())).lengths_um
            lengths = np.arange(first[0], first[-1] + COARSE_STEP / 2, COARSE_STEP)
        else:
            lengths = np.asarray(lengths_um, float)
        best = _least(self.worst_drift(units, lengths), units, lengths)

        def finer(axis, value):
            if len(axis) == 1:
                return axis
            low, high = max(axis[0], value - COARSE_STEP), min(axis[-1], value + COARSE_STEP)
            return np.arange(low, high + FINE_STEP / 2, FINE_STEP)

        units, lengths = finer(units, best[0]), finer(lengths, best[1])
        return _least(self.worst_drift(units, lengths), units, lengths)


def _least(worst, units, lengths) -> tuple[float, float, float]:
    if not np.any(np.isfinite(worst)):
        raise SizingError("the laws give no finite drift on the grid")
    row, column = np.unravel_index(np.nanargmin(worst), worst.shape)
    return float(units[column]), float(lengths[row]), float(worst[row, column])


def lv_unit(sizing: ReferenceSizing) -> tuple[float, float]:
    """The drawn size that ml, mf and each mr unit share."""
    sizes = {(sizing.ctat_lv_w_um, sizing.ctat_lv_l_um), (sizing.ptat_w_um, sizing.ptat_l_um)}
    if len(sizes) != 1:
        raise SizingError(f"the laws take one LV PMOS size for ml, mf and mr, the sizing has {sorted(sizes)}")
    return sizes.pop()


def requests(sizing: ReferenceSizing) -> list:
    return [fit.Request("sg13_hv_pmos", sizing.ctat_hv_w_um, sizing.ctat_l_um), fit.Request("sg13_lv_pmos", *lv_unit(sizing))]


def bias_deck(sizing: ReferenceSizing, case: Case) -> str:
    """The sign-off's temperature bench with a 0 V source in each pair device's drain current."""
    text = deck(sizing, case, BENCH)
    entries = {entry["name"]: entry for entry in devices(sizing)}
    for name, net, probe in PROBES:
        entry = entries[name]
        if entry["d"] != net:
            raise SizingError(f"{name} drains to {entry['d']}, the bias probe expects {net}")
        # each source carries the pair device's drain current from its + to its - node
        upstream, downstream = (probe, net) if name in ("mh", "mf") else (net, probe)
        text = replace_once(text, instance_line(entry), f"{instance_line(dict(entry, d=probe))}\nv{probe} {upstream} {downstream} 0")
    currents = " ".join(f"i(v.xdut.v{probe})" for _, _, probe in PROBES)
    return replace_once(text, SWEEP_LINE, f"{SWEEP_LINE}\nwrdata {CURRENT_FILE} {currents} v(xdut.b)")


def read_bias(sweep, nodes, currents) -> Bias:
    """A Bias from the bench's wrdata tables (temperature first), as the bench writes them, hot to cold."""
    sweep, nodes, currents = (np.asarray(table, dtype=float) for table in (sweep, nodes, currents))
    if sweep.ndim != 2 or sweep.shape[1] != 2 or nodes.shape != (len(sweep), 1 + len(NODES)) \
            or currents.shape != (len(sweep), 2 + len(PROBES)):
        raise ValueError(f"bias tables of unexpected shape {sweep.shape}, {nodes.shape}, {currents.shape}")
    if not (np.array_equal(sweep[:, 0], nodes[:, 0]) and np.array_equal(sweep[:, 0], currents[:, 0])):
        raise ValueError("bias tables are not on one temperature sweep")
    order = np.argsort(sweep[:, 0])
    node = {name: nodes[order, 1 + i] for i, name in enumerate(NODES)}
    drain = {name: currents[order, 1 + i] for i, (name, _, _) in enumerate(PROBES)}
    gate = currents[order, -1]
    return Bias(
        temps=sweep[order, 0], vref=sweep[order, 1],
        source_gate={"mh": node["a"], "ml": node["a"] - gate, "mf": node["c"] - gate, "mr": node["c"] - sweep[order, 1]},
        current={"mh": drain["mh"], "ml": drain["mnl"], "mf": drain["mf"], "mr": drain["mnr"]},
        vsd={"mh": node["a"], "ml": node["a"] - node["dl"], "mf": node["c"], "mr": node["c"] - node["dr"]},
    )


def fitted(run_dir, jobs: int, base: ReferenceSizing = ReferenceSizing()) -> Laws:
    """Fit the pair devices and run the base sizing's bias at every corner of the specification."""
    run_dir = Path(run_dir)
    corners = spec.load().corners
    sections = tuple(dict.fromkeys(kit.section(corner.process) for corner in corners.values()))
    hv_request, lv_request = requests(base)
    laws = fit.fit_devices([hv_request, lv_request], run_dir / "fits", jobs, corners=sections)
    by_section = {}
    for request, chunk in ((hv_request, laws[:len(sections)]), (lv_request, laws[len(sections):])):
        for section, law in zip(sections, chunk):
            folder = fit.run_folder(run_dir / "fits", request.device, request.w, request.l, section, request.ng)
            by_section.setdefault(section, []).append(Device(law, Floor.from_sweeps(fit.read_sweeps(folder, request.device))))

    cases = [(name, corner, length) for name, corner in corners.items() for length in BIAS_LENGTHS_UM]
    runs = [Job(bias_deck(base.with_solution(base.ptat_units, length), Case(corner.process, corner.temp)),
                run_dir / f"bias_{name}_l{length:g}", ("reftemp_tc.dat", NODE_FILE, CURRENT_FILE))
            for name, corner, length in cases]
    biases = {}
    for (name, _, _), output in zip(cases, run_many(runs, jobs)):
        biases.setdefault(name, []).append(read_bias(output["reftemp_tc.dat"], output[NODE_FILE], output[CURRENT_FILE]))
    result = {}
    for name, corner in corners.items():
        hv, lv = by_section[kit.section(corner.process)]
        result[name] = Corner(hv, lv, tuple(biases[name]), BIAS_LENGTHS_UM, base.ctat_l_um)
    return Laws(result)
