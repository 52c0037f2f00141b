"""Operating point of the reference core from fitted device laws.

The core has two branches under vin_low. In the left one a zero-V_GS device mc,
cascoded by mct, feeds the HV diode mh, which sets node a. In the right one K
units mf, biased from a and cascoded by mft where there is one, feed the diode mr,
which sets vref.
Every bulk is on vss. The solver nests one-dimensional root searches, each on a
current balance that is monotonic in its node: the cascode node inside the
branch node, the left branch before the right one.
"""

from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

from cuecells import measure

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


def _solve_one(parts: dict, vin_low: float, temp_c: float) -> tuple[float, ...]:
    mc, mct, mh, mf, mft, mr = (parts.get(role) for role in ROLES)

    # left branch: dc balances mct against mc, then a balances mc against mh
    def dc_at(a):
        return _cascode_node(lambda dc: np.log(mct.current(a, dc, vin_low, temp_c)) - np.log(mc.current(a, a, dc, temp_c)),
                             a + EDGE, vin_low - EDGE)

    def left(a):
        return np.log(mc.current(a, a, dc_at(a)[0], temp_c)) - np.log(mh.current(a, 0.0, a, temp_c))

    a = _root(left, EDGE, vin_low - HEADROOM, f"a at {temp_c:g} C")
    dc, balanced = dc_at(a)
    if not balanced:
        raise SolveError(f"mct and mc do not balance at {temp_c:g} C")

    # right branch: df balances mft against mf, then vref balances mf against mr
    def df_at(vref):
        if mft is None:
            return vin_low, True
        return _cascode_node(lambda df: np.log(mft.current(a, df, vin_low, temp_c)) - np.log(mf.current(a, vref, df, temp_c)),
                             vref + EDGE, vin_low - EDGE)

    def right(vref):
        return np.log(mf.current(a, vref, df_at(vref)[0], temp_c)) - np.log(mr.current(vref, 0.0, vref, temp_c))

    vref = _root(right, EDGE, vin_low - HEADROOM, f"vref at {temp_c:g} C")
    df, balanced = df_at(vref)
    if not balanced:
        raise SolveError(f"mft and mf do not balance at {temp_c:g} C")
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


def box_tc_ppm(temps, vref) -> float:
    """Box-method TC in ppm/C of vref sampled at temps."""
    temps = [float(t) for t in temps]
    vref = [float(v) for v in vref]
    if len(temps) != len(vref):
        raise ValueError(f"{len(temps)} temperatures for {len(vref)} values")
    if len(set(temps)) != len(temps):
        raise ValueError("a temperature appears twice")
    if not all(np.isfinite(temps + vref)):
        raise ValueError("non-finite temperature or vref")
    if len(temps) < 2:
        raise ValueError("the TC needs two temperatures or more")
    return measure.box_tc_ppm(sorted(zip(temps, vref)))
