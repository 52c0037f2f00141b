"""Weak-inversion fits of the kit's MOS models over process corners and temperature.

Each (device, W, L, corner) gets one ngspice run in its own folder, which sweeps
the gate at every temperature with the source on the bulk and the drain at a
fixed voltage, and repeats the sweep at a lower drain voltage and with the
source lifted above the bulk. The bulk-referred EKV weak-inversion law is fitted
to the first sweeps in log-current inside a window that each sweep chooses for
itself, and the other two are only compared with the fitted law.
"""

import math
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from cuecells import spice
from cuecells.sizing import devices

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
T_REF = 300.15

TEMPERATURES_C = (-40, -25, -10, 5, 20, 27, 35, 50, 65, 80, 95, 110, 125)
GATE_START, GATE_STOP, GATE_STEP = -1.3, 1.3, 0.005

FIT_VDS = 0.2
CHECK_VDS = 0.1
CHECK_VSB = 0.2

# I0, Vth0 and alpha are not separable (Vth0 + d, alpha + d/T_REF and a matching
# I0 give the same current at constant eta), so I0 is fixed and Vth(T) is the gate
# voltage at which the extrapolated weak-inversion current reaches I0 (T/T_REF)^m
# per square. m is weakly determined as well, because ln T is close to a mix of 1
# and 1/T from -40 C to 125 C, so m and alpha must be read together.
I0 = 100e-9

# fit window, per sweep
LEAKAGE_MARGIN = 20.0
FALLOFF_RISE = 1.10
FALLOFF_MARGIN = 10.0
MAX_DECADES = 3.0
MIN_DECADES = 0.5


class FitError(RuntimeError):
    pass


def thermal_voltage(temp_c):
    return BOLTZMANN * (np.asarray(temp_c, dtype=float) + 273.15) / CHARGE


@dataclass(frozen=True)
class SubthresholdFit:
    """Fitted law of one device geometry at one corner; sizes in um, voltages in V."""

    device: str
    w: float
    l: float
    corner: str
    vds: float
    eta: float
    eta_slope: float
    vth0: float
    alpha: float
    i0: float
    m: float
    window: tuple[tuple[float, float, float], ...]
    worst_error_pct: float
    drain_error_pct: float
    body_error_pct: float

    def eta_at(self, temp_c):
        return self.eta + self.eta_slope * (np.asarray(temp_c, dtype=float) + 273.15 - T_REF)

    def vth(self, temp_c):
        return self.vth0 + self.alpha * (np.asarray(temp_c, dtype=float) + 273.15 - T_REF)

    def current(self, vg, vs, vd, temp_c, w, l):
        """Drain current magnitude, terminal voltages referred to the bulk.

        PMOS voltages are given as they are (gate below the bulk to turn on) and
        mirrored here. The result is positive when the channel carries current
        from drain to source in an NMOS or from source to drain in a PMOS.
        """
        if not (w > 0 and l > 0):
            raise ValueError(f"w and l must be positive, got {w}, {l}")
        sign = devices.device(self.device).sign
        vg, vs, vd = (sign * np.asarray(v, dtype=float) for v in (vg, vs, vd))
        temp_k = np.asarray(temp_c, dtype=float) + 273.15
        ut = thermal_voltage(temp_c)

        gate = np.exp((vg - self.vth(temp_c)) / (self.eta_at(temp_c) * ut))
        channel = np.exp(-vs / ut) - np.exp(-vd / ut)
        return self.i0 * (w / l) * (temp_k / T_REF) ** self.m * gate * channel


@dataclass(frozen=True)
class Sweeps:
    """Bulk-referred gate voltage (mirrored for PMOS) and current, one array pair per temperature."""

    main: dict
    drain: dict
    body: dict


def gate_points() -> int:
    return int(round((GATE_STOP - GATE_START) / GATE_STEP)) + 1


def run_folder(run_dir, name: str, w: float, l: float, corner: str) -> Path:
    return Path(run_dir) / f"{name}_w{w:g}_l{l:g}_{corner}"


def _temperature_label(temp_c) -> str:
    return f"{temp_c:g}"


def sweep_files(temperatures) -> tuple[str, ...]:
    return tuple(f"{kind}_{_temperature_label(t)}.txt" for t in temperatures for kind in ("main", "drain", "body"))


def sweep_deck(name: str, w: float, l: float, corner: str, temperatures=TEMPERATURES_C, vds: float = FIT_VDS) -> str:
    part = devices.device(name)
    devices.check_section(corner)
    if not vds > 0:
        raise ValueError(f"vds must be positive, got {vds}")
    sign = part.sign
    current = "-i(vd)" if sign > 0 else "i(vd)"
    labels = " ".join(_temperature_label(t) for t in temperatures)

    def sweep(source: float, drain: float, kind: str) -> list[str]:
        return [
            f"  alter vs dc={sign * source:g}",
            f"  alter vd dc={sign * drain:g}",
            f"  dc vg {GATE_START:g} {GATE_STOP:g} {GATE_STEP:g}",
            f"  let id = {current}",
            f"  wrdata {kind}_{{$t}}.txt id",
        ]

    lines = [
        f"* weak-inversion sweeps of {name} W/L {w:g}/{l:g} um at {corner}",
        devices.library_line(name, corner),
        "",
        "vg g 0 0",
        "vs s 0 0",
        f"vd d 0 {sign * vds:g}",
        "vb b 0 0",
        devices.instance("x1", "d", "g", "s", "b", name, w, l),
        "",
        ".control",
        "set num_threads=1",
        f"foreach t {labels}",
        "  option temp=$t",
        *sweep(0.0, vds, "main"),
        *sweep(0.0, CHECK_VDS, "drain"),
        *sweep(CHECK_VSB, CHECK_VSB + vds, "body"),
        "end",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def _read_sweep(path: Path, sign: int):
    table = spice.read_wrdata(path)
    if table.shape != (gate_points(), 2):
        raise FitError(f"{path}: expected {gate_points()} rows of 2 columns, got {table.shape}")
    grid = np.linspace(GATE_START, GATE_STOP, gate_points())
    if not np.allclose(table[:, 0], grid, atol=1e-6):
        raise FitError(f"{path}: gate column does not match the sweep")
    if np.any(table[:, 1] <= 0):
        raise FitError(f"{path}: non-positive drain current")

    vg = sign * table[:, 0]
    order = np.argsort(vg)
    return vg[order], table[order, 1]


def read_sweeps(folder, name: str, temperatures=TEMPERATURES_C) -> Sweeps:
    sign = devices.device(name).sign
    folder = Path(folder)
    kinds = {"main": {}, "drain": {}, "body": {}}
    for temp_c in temperatures:
        for kind, table in kinds.items():
            table[temp_c] = _read_sweep(folder / f"{kind}_{_temperature_label(temp_c)}.txt", sign)
    return Sweeps(**kinds)


def ideality(vg, current, temp_c):
    """Local eta from the log-slope over four steps."""
    slope = np.full_like(current, np.nan)
    log_current = np.log(current)
    slope[2:-2] = (log_current[4:] - log_current[:-4]) / (vg[4:] - vg[:-4])
    with np.errstate(divide="ignore", invalid="ignore"):
        return 1.0 / (slope * thermal_voltage(temp_c))


def choose_window(vg, current, temp_c) -> tuple[float, float]:
    """Current limits of the weak-inversion window of one sweep, in A.

    The floor is the sweep's least current (junction and gate-induced leakage),
    and the window starts LEAKAGE_MARGIN above it. The top is FALLOFF_MARGIN
    below the current at which the local eta finally rises more than
    FALLOFF_RISE above its least value, and the window spans at most MAX_DECADES.
    """
    floor_index = int(np.argmin(current))
    low = LEAKAGE_MARGIN * current[floor_index]

    eta = ideality(vg, current, temp_c)
    above = np.arange(len(current)) > floor_index
    candidates = above & (current > low) & np.isfinite(eta) & (eta > 0)
    if not np.any(candidates):
        raise FitError(f"no weak-inversion region above the leakage floor at {temp_c} C")
    least = np.min(eta[candidates])

    # humps of eta at low current stay in the window, the falloff is where it last rises
    flat = np.nonzero(candidates & (eta <= FALLOFF_RISE * least))[0]
    if flat[-1] + 1 >= len(current):
        raise FitError(f"log-slope never falls off in the sweep at {temp_c} C")
    high = current[flat[-1] + 1] / FALLOFF_MARGIN

    low = max(low, high / 10**MAX_DECADES)
    if not high > 10**MIN_DECADES * low:
        raise FitError(f"weak-inversion window under {MIN_DECADES} decade at {temp_c} C ({low:.3g} A to {high:.3g} A)")
    return low, high


def _points(sweep: dict, windows: dict):
    vg, current, temp = [], [], []
    for temp_c, (gate, drain_current) in sweep.items():
        low, high = windows[temp_c]
        above_floor = np.arange(len(gate)) > np.argmin(drain_current)
        inside = above_floor & (drain_current >= low) & (drain_current <= high)
        vg.append(gate[inside])
        current.append(drain_current[inside])
        temp.append(np.full(np.count_nonzero(inside), float(temp_c)))
    return np.concatenate(vg), np.concatenate(current), np.concatenate(temp)


def _worst_error_pct(fit: SubthresholdFit, sweep: dict, windows: dict, vs: float, vd: float, w: float, l: float) -> float:
    vg, current, temp = _points(sweep, windows)
    if len(vg) == 0:
        raise FitError("no check points inside the window")
    sign = devices.device(fit.device).sign
    model = fit.current(sign * vg, sign * vs, sign * vd, temp, w, l)
    return float(np.max(np.abs(model / current - 1.0)) * 100.0)


def scaling_error_pct(fit: SubthresholdFit, sweeps: Sweeps, w: float, l: float) -> float:
    """Worst error of a fit against the main sweeps of another geometry, in their own window."""
    windows = {temp_c: choose_window(*sweeps.main[temp_c], temp_c) for temp_c in sweeps.main}
    return _worst_error_pct(fit, sweeps.main, windows, 0.0, fit.vds, w, l)


def fit_sweeps(name: str, w: float, l: float, corner: str, sweeps: Sweeps, vds: float = FIT_VDS) -> SubthresholdFit:
    devices.device(name)
    devices.check_section(corner)
    try:
        windows = {temp_c: choose_window(*sweeps.main[temp_c], temp_c) for temp_c in sweeps.main}
    except FitError as error:
        raise FitError(f"{name} {w:g}/{l:g} um at {corner}: {error}") from error
    vg, current, temp_c = _points(sweeps.main, windows)
    if len(set(temp_c)) < 3:
        raise FitError("a temperature fit needs sweeps at three temperatures or more")

    temp_k = temp_c + 273.15
    ut = thermal_voltage(temp_c)
    delta = temp_k - T_REF
    target = np.log(current) - np.log(I0 * w / l) - np.log(1.0 - np.exp(-vds / ut))

    # for a given eta(T) the law is linear in m, vth0 and alpha
    def linear_part(eta_pair):
        scale = (eta_pair[0] + eta_pair[1] * delta) * ut
        basis = np.column_stack([np.log(temp_k / T_REF), -1.0 / scale, -delta / scale])
        rest = target - vg / scale
        coefficients = np.linalg.lstsq(basis, rest, rcond=None)[0]
        return coefficients, basis @ coefficients - rest

    # start from the log-slope of each temperature's points
    temps = np.array(sorted(set(temp_c)))
    etas = []
    for t in temps:
        pick = temp_c == t
        slope = np.polyfit(vg[pick], target[pick], 1)[0]
        etas.append(1.0 / (slope * thermal_voltage(t)))
    start = np.polyfit(temps + 273.15 - T_REF, etas, 1)[::-1]

    solution = least_squares(lambda pair: linear_part(pair)[1], start, x_scale=[0.1, 1e-3])
    if not solution.success:
        raise FitError(f"fit of {name} {w:g}/{l:g} at {corner} did not converge: {solution.message}")
    eta, eta_slope = (float(value) for value in solution.x)
    m, vth0, alpha = (float(value) for value in linear_part(solution.x)[0])

    fit = SubthresholdFit(
        device=name,
        w=w,
        l=l,
        corner=corner,
        vds=vds,
        eta=eta,
        eta_slope=eta_slope,
        vth0=vth0,
        alpha=alpha,
        i0=I0,
        m=m,
        window=tuple((float(t), low * l / w, high * l / w) for t, (low, high) in sorted(windows.items())),
        worst_error_pct=math.nan,
        drain_error_pct=math.nan,
        body_error_pct=math.nan,
    )
    return replace(
        fit,
        worst_error_pct=_worst_error_pct(fit, sweeps.main, windows, 0.0, vds, w, l),
        drain_error_pct=_worst_error_pct(fit, sweeps.drain, windows, 0.0, CHECK_VDS, w, l),
        body_error_pct=_worst_error_pct(fit, sweeps.body, windows, CHECK_VSB, CHECK_VSB + vds, w, l),
    )


def fit_folder(folder, name: str, w: float, l: float, corner: str, temperatures=TEMPERATURES_C, vds: float = FIT_VDS) -> SubthresholdFit:
    """Fit from sweep files already in folder."""
    return fit_sweeps(name, w, l, corner, read_sweeps(folder, name, temperatures), vds)


def fit_devices(requests, run_dir, workers: int, corners=devices.CORNERS, temperatures=TEMPERATURES_C, vds: float = FIT_VDS) -> list[SubthresholdFit]:
    """Simulate and fit every (device, w, l) of requests at every corner, in request then corner order."""
    cases = []
    for name, w, l in requests:
        for corner in corners:
            deck = sweep_deck(name, w, l, corner, temperatures, vds)
            cases.append((name, w, l, corner, spice.Job(deck, run_folder(run_dir, name, w, l, corner), sweep_files(temperatures))))

    spice.run_many([case[-1] for case in cases], workers)
    return [fit_folder(job.folder, name, w, l, corner, temperatures, vds) for name, w, l, corner, job in cases]
