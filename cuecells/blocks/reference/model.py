"""The reference core's operating point from fitted device laws, and the TC that they predict.

The core has two branches under vin_low. In the left one a zero-V_GS device mc,
cascoded by mct, feeds the HV diode mh, which sets node a. In the right one K
units mf, biased from a and cascoded by mft where there is one, feed the diode mr,
which sets vref.
Every bulk is on vss. The solver nests one-dimensional root searches, each on a
current balance that is monotonic in its node: the cascode node inside the
branch node, the left branch before the right one.
"""

from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from cuecells import fit, kit, measure, spec, spice
from cuecells.blocks.reference.circuit import devices
from cuecells.blocks.reference.simulation import TEMPERATURE_STEP, corner_cases

ROLES = {
    "mc": "sg13_lv_nmos",
    "mct": "sg13_lv_nmos",
    "mh": "sg13_hv_nmos",
    "mf": "sg13_lv_nmos",
    "mft": "sg13_lv_nmos",
    "mr": "sg13_lv_nmos",
}
OPTIONAL = {"mft"}

# closest approach of a node to its neighbours in the search, and the room
# that the branch node search leaves the cascode under vin_low, V
EDGE = 1e-4
HEADROOM = 0.05
TOLERANCE = 1e-9


class SolveError(RuntimeError):
    pass


@dataclass(frozen=True)
class CoreSolution:
    temps: np.ndarray
    a: np.ndarray
    dc: np.ndarray
    vref: np.ndarray
    df: np.ndarray
    left_current: np.ndarray
    right_current: np.ndarray


@dataclass(frozen=True)
class _Part:
    law: object
    units: int

    def current(self, vg, vs, vd, temp_c) -> float:
        return self.units * float(self.law.current(vg, vs, vd, temp_c))


def _size(role: str, size) -> tuple[float, float, int, int]:
    ng = 1
    if len(size) == 2:
        w, l = size
        units = 1
    elif len(size) == 3:
        w, l, units = size
    elif len(size) == 4:
        w, l, units, ng = size
    else:
        raise ValueError(f"{role}: size is (w, l), (w, l, units) or (w, l, units, ng), got {size!r}")
    if not (w > 0 and l > 0):
        raise ValueError(f"{role}: w and l must be positive, got {w}, {l}")
    if units < 1 or int(units) != units:
        raise ValueError(f"{role}: units must be a positive integer, got {units}")
    return float(w), float(l), int(units), int(ng)


def _parts(fits, sizes) -> dict[str, _Part]:
    missing = sorted(set(ROLES) - OPTIONAL - set(sizes))
    if missing:
        raise ValueError(f"sizes lack {missing}")
    unknown = sorted(set(sizes) - set(ROLES))
    if unknown:
        raise ValueError(f"sizes name unknown devices {unknown}")

    fits = list(fits)
    corners = {law.corner for law in fits}
    if len(corners) != 1:
        raise ValueError(f"fits must share one corner, got {sorted(corners)}")

    parts = {}
    for role, name in ROLES.items():
        if role not in sizes:
            continue
        w, l, units, ng = _size(role, sizes[role])
        matches = [law for law in fits if law.device == name and np.isclose(law.w, w) and np.isclose(law.l, l) and law.ng == ng]
        if len(matches) != 1:
            raise ValueError(f"{role}: expected one fit of {name} {w:g}/{l:g} um ng={ng}, found {len(matches)}")
        parts[role] = _Part(matches[0], units)
    return parts


def _root(balance, low: float, high: float, what: str) -> float:
    f_low, f_high = balance(low), balance(high)
    if not (np.isfinite(f_low) and np.isfinite(f_high)) or f_low * f_high > 0:
        raise SolveError(f"{what}: no balance between {low:.4f} V and {high:.4f} V")
    return brentq(balance, low, high, xtol=TOLERANCE)


def _cascode_node(balance, low: float, high: float) -> tuple[float, bool]:
    """Root of a cascode node's balance, or the nearer end of its range and False where there is none.

    While the outer search probes branch voltages far from the answer, the
    cascode may not balance anywhere in its range, so the search goes on with the
    end where the balance comes closest.
    """
    f_low, f_high = balance(low), balance(high)
    if not (np.isfinite(f_low) and np.isfinite(f_high)):
        raise SolveError(f"cascode balance not finite between {low:.4f} V and {high:.4f} V")
    if f_low * f_high > 0:
        return (high, False) if f_low > 0 else (low, False)
    return brentq(balance, low, high, xtol=TOLERANCE), True


def _branch(unit, cascode, diode, gate, vin_low: float, temp_c: float, names: tuple) -> tuple[float, float]:
    """Node and cascode node of one branch: unit (gate at gate(node), source at node) over a diode at node.

    The cascode node balances the cascode against the unit inside each step of the node's search;
    with no cascode the unit's drain is on vin_low.
    """
    node_name, unit_name, cascode_name = names

    def drain_at(node):
        if cascode is None:
            return vin_low, True
        return _cascode_node(lambda drain: np.log(cascode.current(gate(node), drain, vin_low, temp_c))
                             - np.log(unit.current(gate(node), node, drain, temp_c)),
                             node + EDGE, vin_low - EDGE)

    def balance(node):
        return np.log(unit.current(gate(node), node, drain_at(node)[0], temp_c)) - np.log(diode.current(node, 0.0, node, temp_c))

    node = _root(balance, EDGE, vin_low - HEADROOM, f"{node_name} at {temp_c:g} C")
    drain, balanced = drain_at(node)
    if not balanced:
        raise SolveError(f"{cascode_name} and {unit_name} do not balance at {temp_c:g} C")
    return node, drain


def _solve_one(parts: dict, vin_low: float, temp_c: float) -> tuple[float, ...]:
    mc, mct, mh, mf, mft, mr = (parts.get(role) for role in ROLES)

    # left branch: mc at V_GS = 0 under mct over the diode mh sets a
    a, dc = _branch(mc, mct, mh, lambda node: node, vin_low, temp_c, ("a", "mc", "mct"))

    # right branch: mf, gate on a, under mft over the diode mr sets vref
    vref, df = _branch(mf, mft, mr, lambda node: a, vin_low, temp_c, ("vref", "mf", "mft"))
    return a, dc, vref, df, mh.current(a, 0.0, a, temp_c), mr.current(vref, 0.0, vref, temp_c)


def solve_core(fits, sizes, vin_low: float, temps) -> CoreSolution:
    """Node voltages of the core at each temperature, from laws fitted at the drawn sizes.

    sizes maps each of ROLES to (w, l) or (w, l, units) in um, units being the
    count of parallel unit devices (K for mf). fits holds laws at one corner.
    """
    if not vin_low > HEADROOM + EDGE:
        raise ValueError(f"vin_low must exceed {HEADROOM + EDGE:g} V, got {vin_low}")
    temps = np.asarray(temps, dtype=float)
    if temps.ndim != 1 or len(temps) == 0:
        raise ValueError("temps must be a non-empty list")
    parts = _parts(fits, sizes)

    rows = np.array([_solve_one(parts, vin_low, t) for t in temps])
    return CoreSolution(temps, *rows.T)


# the CTAT branch carries picoamperes, so its laws need no window above 20 nA
LOW_CEILING = 20e-9


def _role(name: str) -> str | None:
    stem = name.rstrip("0123456789")
    return stem if stem in ROLES else None


def _sizes(sizing) -> dict:
    """Each core role's (w, l, units, ng) from the cell's device list."""
    sizes = {}
    for device in devices(sizing):
        role = _role(device["name"])
        if role is None:
            continue
        key = (device["w"], device["l"], device["ng"])
        if role in sizes:
            w, l, units, ng = sizes[role]
            if (w, l, ng) != key:
                raise ValueError(f"{role} units differ in size")
            sizes[role] = (w, l, units + 1, ng)
        else:
            sizes[role] = (device["w"], device["l"], 1, device["ng"])
    return sizes


def _requests(grid) -> list[fit.Request]:
    requests = {}
    for sizing in grid:
        for role, (w, l, _, ng) in _sizes(sizing).items():
            ceiling = LOW_CEILING if role in ("mc", "mh") else fit.CURRENT_CEILING
            requests[(ROLES[role], w, l, ng)] = fit.Request(ROLES[role], w, l, ng, ceiling)
    return list(requests.values())


def _fit_one(arguments):
    folder, request, corner = arguments
    return fit.fit_folder(folder, request.device, request.w, request.l, corner, fit.TEMPERATURES_C, request.ng,
                          request.ceiling)


def fit_laws(grid, run_dir: Path, jobs: int, sections=kit.PROCESS_SECTIONS) -> dict:
    """Laws for every geometry the grid uses, by process corner section."""
    cases = []
    for request in _requests(grid):
        for section in sections:
            deck = fit.sweep_deck(request.device, request.w, request.l, section, fit.TEMPERATURES_C, request.ng)
            folder = fit.run_folder(run_dir, request.device, request.w, request.l, section, request.ng)
            cases.append((request, section, spice.Job(deck, folder, fit.sweep_files(fit.TEMPERATURES_C))))
    spice.run_many([job for _, _, job in cases], jobs)

    with ProcessPoolExecutor(max_workers=jobs) as pool:
        laws = list(pool.map(_fit_one, [(job.folder, request, section) for request, section, job in cases]))
    by_section = {}
    for law in laws:
        by_section.setdefault(law.corner, []).append(law)
    return by_section


def predict_tc(laws: dict, sizing, corners=None) -> dict:
    """Box TC at each specification corner from the laws, over the specification's temperatures."""
    start, stop = spec.load().temperature_range()
    temps = np.arange(start, stop + TEMPERATURE_STEP / 2, TEMPERATURE_STEP)
    sizes = _sizes(sizing)
    cases = corner_cases()
    result = {}
    for corner in corners or cases:
        process, vin_low = cases[corner]
        solution = solve_core(laws[kit.section(process)], sizes, vin_low, temps)
        result[corner] = measure.box_tc_ppm(list(zip(temps.tolist(), solution.vref.tolist())))
    return result


def best_predicted(predicted: dict):
    """The key of predicted ({key: {corner: TC}}) with the smallest TC at its worst corner; ties go to the first."""
    if not predicted:
        raise ValueError("nothing predicted")
    return min(predicted, key=lambda key: max(predicted[key].values()))
