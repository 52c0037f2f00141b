"""Fitted device laws for every geometry of the reference grid, and the TC they predict."""

from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from cuecells import spice
from cuecells.sizing import fit
from cuecells.sizing.devices import CORNERS as SECTIONS
from cuecells.sizing.reference import ROLES, box_tc_ppm, solve_core
from cuecells.sizing.reference_circuit import devices
from cuecells.sizing.reference_sim import CORNERS, TEMPERATURES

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


def fit_laws(grid, run_dir: Path, jobs: int, sections=SECTIONS) -> dict:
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


def predict_tc(laws: dict, sizing, corners=tuple(CORNERS)) -> dict:
    """Box TC at each specification corner from the laws, -40 to 125 C."""
    start, stop, step = TEMPERATURES
    temps = np.arange(start, stop + step / 2, step)
    sizes = _sizes(sizing)
    result = {}
    for corner in corners:
        process, vin_low = CORNERS[corner]
        solution = solve_core(laws[f"mos_{process}"], sizes, vin_low, temps)
        result[corner] = box_tc_ppm(temps, solution.vref)
    return result
