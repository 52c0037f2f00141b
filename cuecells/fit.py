"""Weak- and moderate-inversion fits of the kit's MOS models over corners and temperature.

Each (device, W, L, ng, corner) gets one ngspice run in its own folder, which
sweeps the gate at every temperature for a grid of source lifts and drain-source
voltages. A bulk-referred charge-based law is fitted to all sweeps in log-current,
each sweep inside a window that it chooses for itself, with every residual
weighted by the sweep's local slope so that the fit works in gate millivolts.
The current per square depends on the drawn width, so a law holds only for the
W, L and ng that it was fitted at.
"""

import math
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares
from scipy.special import lambertw

from cuecells import kit, physics, spice
from cuecells.netlist import instance_line

T_REF = 300.15

TEMPERATURES_C = (-40, -25, -10, 5, 20, 27, 35, 50, 65, 80, 95, 110, 125)
GATE_START, GATE_STOP, GATE_STEP = -0.6, 1.2, 0.005
SOURCE_VOLTAGES = (0.0, 0.1, 0.2, 0.3)
DRAIN_VOLTAGES = (0.08, 0.15, 0.3, 0.5)

# fit window, per sweep
LEAKAGE_MARGIN = 50.0
FALLOFF_RISE = 2.0
CURRENT_CEILING = 200e-9
SLOPE_TOLERANCE = 0.005
PEAK_MARGIN = 10.0
MIN_DECADES = 0.5

# starting point: about 1 uA per square of specific current and a typical slope
START_CURRENT_PER_SQUARE = 1e-6
START_ETA = 1.3

# below this forward argument the charge relation is its weak-inversion limit
WEAK_LIMIT = -30.0

PARAMETERS = (
    "log_is", "m", "vth0", "alpha", "alpha2",
    "eta", "eta_slope", "eta_curve", "eta_gate", "eta_gate2", "eta_gate3", "eta_gate_slope",
    "body", "body_slope",
    "dibl", "dibl_slope", "dibl_drain", "dibl_source", "dibl_gate",
)
FIRST_STAGE = ("log_is", "m", "vth0", "alpha", "eta", "eta_slope")


class FitError(RuntimeError):
    pass


def thermal_voltage(temp_c):
    return physics.thermal_voltage(np.asarray(temp_c, dtype=float))


def forward_current(x):
    """Normalised forward current q^2 + q, where 2q + ln q = x."""
    x = np.asarray(x, dtype=float)
    weak = np.exp(np.minimum(x, WEAK_LIMIT))
    charge = lambertw(2.0 * np.exp(np.clip(x, WEAK_LIMIT, 500.0))).real / 2.0
    charge = np.where(x > WEAK_LIMIT, charge, weak)
    return charge * charge + charge


def log_current(p, vg, vs, vd, temp_c):
    """ln of the drain current for the parameter vector p, in PARAMETERS order.

    The gate voltage is lifted by a share of the source voltage (the part of the
    body effect that the slope factor does not carry, seen as interface states in
    the kit's models) and by a DIBL term in V_DS, then divided by a slope factor
    that depends on temperature and on the gate voltage above threshold.
    """
    (log_is, m, vth0, alpha, alpha2, eta, eta_slope, eta_curve, eta_gate, eta_gate2, eta_gate3, eta_gate_slope,
     body, body_slope, dibl, dibl_slope, dibl_drain, dibl_source, dibl_gate) = p
    temp_k = np.asarray(temp_c, dtype=float) + physics.ZERO_CELSIUS
    delta = temp_k - T_REF
    ut = thermal_voltage(temp_c)
    vds = vd - vs

    gate = vg - (vth0 + alpha * delta + alpha2 * delta**2)
    lowering = dibl + dibl_slope * delta + dibl_drain * vds + dibl_source * vs + dibl_gate * gate
    overdrive = gate + (body + body_slope * delta) * vs + lowering * vds
    slope = (
        eta + eta_slope * delta + eta_curve * delta**2
        + (eta_gate + eta_gate_slope * delta) * gate + eta_gate2 * gate**2 + eta_gate3 * gate**3
    )
    pinch = overdrive / slope

    channel = forward_current((pinch - vs) / ut) - forward_current((pinch - vd) / ut)
    with np.errstate(divide="ignore", invalid="ignore"):
        return log_is + m * np.log(temp_k / T_REF) + np.log(channel)


@dataclass(frozen=True)
class SubthresholdFit:
    """Fitted law of one drawn device at one corner; sizes in um, voltages in V."""

    device: str
    w: float
    l: float
    ng: int
    corner: str
    log_is: float
    m: float
    vth0: float
    alpha: float
    alpha2: float
    eta: float
    eta_slope: float
    eta_curve: float
    eta_gate: float
    eta_gate2: float
    eta_gate3: float
    eta_gate_slope: float
    body: float
    body_slope: float
    dibl: float
    dibl_slope: float
    dibl_drain: float
    dibl_source: float
    dibl_gate: float
    window: tuple[tuple[float, float, float, float, float], ...]
    worst_error_pct: float
    worst_error_mv: float

    @property
    def parameters(self) -> np.ndarray:
        return np.array([getattr(self, name) for name in PARAMETERS])

    def current(self, vg, vs, vd, temp_c):
        """Drain current magnitude of the drawn device, terminal voltages referred to the bulk.

        PMOS voltages are given as they are (gate below the bulk to turn on) and
        mirrored here. The result is positive when the channel carries current
        from drain to source in an NMOS or from source to drain in a PMOS.
        """
        sign = kit.device_type(self.device).sign
        vg, vs, vd = (sign * np.asarray(v, dtype=float) for v in (vg, vs, vd))
        if np.any(vd < vs):
            raise ValueError("the law holds for V_DS >= 0 only, swap drain and source")
        return np.exp(log_current(self.parameters, vg, vs, vd, temp_c))

    def gate_error_mv(self, vg, vs, vd, temp_c, current):
        """Gate-voltage error of the law at the given currents, in mV, positive where the law gives more current."""
        sign = kit.device_type(self.device).sign
        step = 1e-4
        log_model = np.log(self.current(vg, vs, vd, temp_c))
        rise = np.log(self.current(np.asarray(vg) + sign * step, vs, vd, temp_c)) - np.log(
            self.current(np.asarray(vg) - sign * step, vs, vd, temp_c)
        )
        return (log_model - np.log(current)) / (rise / (2 * step)) * 1e3


@dataclass(frozen=True)
class Sweep:
    temp_c: float
    vsb: float
    vds: float
    vg: np.ndarray
    current: np.ndarray


def gate_points() -> int:
    return int(round((GATE_STOP - GATE_START) / GATE_STEP)) + 1


def run_folder(run_dir, name: str, w: float, l: float, corner: str, ng: int = 1) -> Path:
    return Path(run_dir) / f"{name}_w{w:g}_l{l:g}_ng{ng}_{corner}"


def sweep_name(temp_c, vsb: float, vds: float) -> str:
    return f"vsb{vsb:g}_vds{vds:g}_{temp_c:g}.txt"


def sweep_files(temperatures) -> tuple[str, ...]:
    return tuple(sweep_name(t, vsb, vds) for t in temperatures for vsb in SOURCE_VOLTAGES for vds in DRAIN_VOLTAGES)


def sweep_deck(name: str, w: float, l: float, corner: str, temperatures=TEMPERATURES_C, ng: int = 1) -> str:
    sign = kit.device_type(name).sign
    kit.check_section(corner)
    current = "-i(vd)" if sign > 0 else "i(vd)"
    labels = " ".join(f"{t:g}" for t in temperatures)

    lines = [
        f"* gate sweeps of {name} W/L {w:g}/{l:g} um ng={ng} at {corner}",
        kit.library_line(name, corner),
        "",
        "vg g 0 0",
        "vs s 0 0",
        "vd d 0 0",
        "vb b 0 0",
        instance_line({"name": "1", "model": name, "w": w, "l": l, "ng": ng, "d": "d", "g": "g", "s": "s", "b": "b"}),
        "",
        ".control",
        "set num_threads=1",
        f"foreach t {labels}",
        "  option temp=$t",
    ]
    for vsb in SOURCE_VOLTAGES:
        for vds in DRAIN_VOLTAGES:
            lines += [
                f"  alter vs dc={sign * vsb:g}",
                f"  alter vd dc={sign * (vsb + vds):g}",
                f"  dc vg {sign * GATE_START:g} {sign * GATE_STOP:g} {sign * GATE_STEP:g}",
                f"  let id = {current}",
                f"  wrdata vsb{vsb:g}_vds{vds:g}_{{$t}}.txt id",
            ]
    lines += ["end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _read_sweep(path: Path, sign: int):
    table = spice.read_wrdata(path)
    if table.shape != (gate_points(), 2):
        raise FitError(f"{path}: expected {gate_points()} rows of 2 columns, got {table.shape}")
    grid = sign * np.linspace(GATE_START, GATE_STOP, gate_points())
    if not np.allclose(table[:, 0], grid, atol=1e-6):
        raise FitError(f"{path}: gate column does not match the sweep")
    if np.any(table[:, 1] <= 0):
        raise FitError(f"{path}: non-positive drain current")
    return sign * table[:, 0], table[:, 1]


def read_sweeps(folder, name: str, temperatures=TEMPERATURES_C) -> list[Sweep]:
    sign = kit.device_type(name).sign
    folder = Path(folder)
    sweeps = []
    for temp_c in temperatures:
        for vsb in SOURCE_VOLTAGES:
            for vds in DRAIN_VOLTAGES:
                vg, current = _read_sweep(folder / sweep_name(temp_c, vsb, vds), sign)
                sweeps.append(Sweep(float(temp_c), vsb, vds, vg, current))
    return sweeps


def ideality(vg, current, temp_c):
    """Local eta from the log-slope over four steps."""
    slope = np.full_like(current, np.nan)
    log_current = np.log(current)
    slope[2:-2] = (log_current[4:] - log_current[:-4]) / (vg[4:] - vg[:-4])
    with np.errstate(divide="ignore", invalid="ignore"):
        return 1.0 / (slope * thermal_voltage(temp_c))


def choose_window(vg, current, temp_c, ceiling: float = CURRENT_CEILING) -> tuple[float, float]:
    """Current limits of the fit window of one sweep, in A.

    The window starts LEAKAGE_MARGIN above the sweep's least current (junction,
    tunnel and gate-induced leakage) and ends where the local eta has risen to
    FALLOFF_RISE times its weak-inversion least, or at the ceiling current. Below the
    least, the slope factor of a channel only grows toward low current. Where it
    falls again (the HV models show this near 1 pA when hot) the current is no
    longer the channel's alone, so the window starts PEAK_MARGIN above that point.
    """
    floor_index = int(np.argmin(current))
    eta = ideality(vg, current, temp_c)
    index = np.arange(len(current))
    usable = (index > floor_index) & (current > LEAKAGE_MARGIN * current[floor_index]) & np.isfinite(eta) & (eta > 0)
    if not np.any(usable):
        raise FitError(f"no channel current above the leakage floor at {temp_c:g} C")

    # from the ceiling down, eta falls to its weak-inversion least, then rises
    below_ceiling = np.nonzero(usable & (current <= ceiling))[0]
    if len(below_ceiling) == 0:
        raise FitError(f"no usable point below {ceiling:g} A at {temp_c:g} C")
    highest = int(below_ceiling[-1])
    start = highest
    while start - 1 >= 0 and usable[start - 1] and eta[start - 1] <= eta[start] + SLOPE_TOLERANCE:
        start -= 1
    least_index = start + int(np.argmin(eta[start:highest + 1]))
    least = eta[least_index]

    while start - 1 >= 0 and usable[start - 1] and eta[start - 1] >= eta[start] - SLOPE_TOLERANCE:
        start -= 1
    low = current[start]
    if start - 1 >= 0 and usable[start - 1]:
        low *= PEAK_MARGIN

    top = least_index
    while top + 1 < len(current) and usable[top + 1] and eta[top + 1] <= FALLOFF_RISE * least and current[top + 1] <= ceiling:
        top += 1

    high = current[top]
    if not high > 10**MIN_DECADES * low:
        raise FitError(f"fit window under {MIN_DECADES} decade at {temp_c:g} C ({low:.3g} A to {high:.3g} A)")
    return float(low), float(high)


def _inside(sweep: Sweep, low: float, high: float) -> np.ndarray:
    above_floor = np.arange(len(sweep.current)) > np.argmin(sweep.current)
    return above_floor & (sweep.current >= low) & (sweep.current <= high)


def _points(sweeps, windows):
    columns = [[] for _ in range(6)]
    for sweep, (low, high) in zip(sweeps, windows):
        inside = _inside(sweep, low, high)
        count = np.count_nonzero(inside)
        # local slope in gate millivolts per neper, from the sweep itself
        with np.errstate(divide="ignore"):
            millivolts = 1e3 / np.gradient(np.log(sweep.current), sweep.vg)
        for column, values in zip(columns, (sweep.vg[inside], np.full(count, sweep.vsb), np.full(count, sweep.vsb + sweep.vds),
                                            np.full(count, sweep.temp_c), sweep.current[inside], millivolts[inside])):
            column.append(values)
    return [np.concatenate(column) for column in columns]


def window_errors(law: SubthresholdFit, sweeps, windows=None, scale: float = 1.0) -> tuple[float, float]:
    """Worst error of scale times a law, in percent of current and in gate millivolts, inside each sweep's window."""
    if windows is None:
        windows = [(low, high) for (_, _, _, low, high) in law.window]
    if len(windows) != len(sweeps):
        raise FitError(f"{len(sweeps)} sweeps for {len(windows)} windows")
    vg, vs, vd, temp_c, current, _ = _points(sweeps, windows)
    if len(vg) == 0:
        raise FitError("no check points inside the windows")
    sign = kit.device_type(law.device).sign
    model = scale * law.current(sign * vg, sign * vs, sign * vd, temp_c)
    millivolts = law.gate_error_mv(sign * vg, sign * vs, sign * vd, temp_c, current / scale)
    return float(np.max(np.abs(model / current - 1.0)) * 100.0), float(np.max(np.abs(millivolts)))


def _start(sweeps, w: float, l: float) -> dict:
    """Starting values, with the threshold where the unlifted sweep nearest 27 C reaches 0.6 Is."""
    log_is = math.log(START_CURRENT_PER_SQUARE * w / l)
    reference = min((s for s in sweeps if s.vsb == 0.0), key=lambda s: (abs(s.temp_c - 27.0), s.vds))
    order = np.argsort(reference.current)
    log_currents = np.log(reference.current[order])
    target = math.log(0.6 * math.exp(log_is))
    if not log_currents[0] <= target <= log_currents[-1]:
        raise FitError(f"the sweep at {reference.temp_c:g} C does not reach {0.6 * math.exp(log_is):.3g} A")
    vth0 = float(np.interp(target, log_currents, reference.vg[order]))
    start = dict.fromkeys(PARAMETERS, 0.0)
    start.update(log_is=log_is, m=1.5, vth0=vth0, alpha=-1e-3, eta=START_ETA)
    return start


def fit_sweeps(name: str, w: float, l: float, corner: str, sweeps, ng: int = 1, ceiling: float = CURRENT_CEILING) -> SubthresholdFit:
    kit.device_type(name)
    kit.check_section(corner)
    if not (w > 0 and l > 0):
        raise ValueError(f"w and l must be positive, got {w}, {l}")
    if not ceiling > 0:
        raise ValueError(f"ceiling must be a positive current, got {ceiling}")
    if len({s.temp_c for s in sweeps}) < 4:
        raise FitError("a temperature fit needs sweeps at four temperatures or more")
    label = f"{name} {w:g}/{l:g} um ng={ng} at {corner}"
    windows = []
    for sweep in sweeps:
        try:
            windows.append(choose_window(sweep.vg, sweep.current, sweep.temp_c, ceiling))
        except FitError as error:
            raise FitError(f"{label}, V_SB {sweep.vsb:g} V, V_DS {sweep.vds:g} V: {error}") from error
    vg, vs, vd, temp_c, current, millivolts = _points(sweeps, windows)
    log_measured = np.log(current)

    def solve(start: dict, free) -> dict:
        def residual(values):
            p = dict(start, **dict(zip(free, values)))
            return (log_current([p[n] for n in PARAMETERS], vg, vs, vd, temp_c) - log_measured) * millivolts

        solution = least_squares(residual, [start[n] for n in free], x_scale="jac", method="trf", max_nfev=200 * len(free))
        if not solution.success or not np.all(np.isfinite(solution.fun)):
            raise FitError(f"fit of {label} did not converge: {solution.message}")
        return dict(start, **dict(zip(free, solution.x)))

    # threshold and slope first, then every term
    first = solve(_start(sweeps, w, l), FIRST_STAGE)
    final = solve(first, PARAMETERS)

    law = SubthresholdFit(
        device=name, w=w, l=l, ng=ng, corner=corner,
        **{n: float(final[n]) for n in PARAMETERS},
        window=tuple((s.temp_c, s.vsb, s.vds, low, high) for s, (low, high) in zip(sweeps, windows)),
        worst_error_pct=math.nan,
        worst_error_mv=math.nan,
    )
    worst_pct, worst_mv = window_errors(law, sweeps, windows)
    return replace(law, worst_error_pct=worst_pct, worst_error_mv=worst_mv)


def fit_folder(folder, name: str, w: float, l: float, corner: str, temperatures=TEMPERATURES_C, ng: int = 1,
               ceiling: float = CURRENT_CEILING) -> SubthresholdFit:
    """Fit from sweep files already in folder."""
    return fit_sweeps(name, w, l, corner, read_sweeps(folder, name, temperatures), ng, ceiling)


@dataclass(frozen=True)
class Request:
    """One drawn device to fit; ceiling is the highest current the fit window takes, in A."""

    device: str
    w: float
    l: float
    ng: int = 1
    ceiling: float = CURRENT_CEILING


def fit_devices(requests, run_dir, workers: int, corners=kit.PROCESS_SECTIONS, temperatures=TEMPERATURES_C) -> list[SubthresholdFit]:
    """Simulate and fit every request at every corner, in request then corner order.

    A request is a Request or a tuple of its fields, (device, w, l) at least.
    """
    requests = [request if isinstance(request, Request) else Request(*request) for request in requests]
    cases = []
    for request in requests:
        for corner in corners:
            deck = sweep_deck(request.device, request.w, request.l, corner, temperatures, request.ng)
            folder = run_folder(run_dir, request.device, request.w, request.l, corner, request.ng)
            cases.append((request, corner, spice.Job(deck, folder, sweep_files(temperatures))))

    spice.run_many([job for _, _, job in cases], workers)
    return [
        fit_folder(job.folder, request.device, request.w, request.l, corner, temperatures, request.ng, request.ceiling)
        for request, corner, job in cases
    ]
