"""Box TC, drift and settling of the reference's bench, standard library only.

The box method takes vnom at the typical corner's temperature, and the deck's TC must agree with
the recomputed one within the limit of the specification's reference_tc_recomputed row.
"""

import argparse
import math
import os
import sys
from pathlib import Path

from cuecells import spec
from cuecells.spice import SpiceError, read_deck_value, read_rows

AGREEMENT_ROW = "reference_tc_recomputed"

# regulator output that the divider makes of vref
VOUT_NOMINAL_V = 1.05

# start-up transient of the bench
RAMP_END_S = 1e-6
SETTLE_BAND_V = 1e-3


class MeasureError(ValueError):
    pass


def nominal_c() -> float:
    return spec.load().nominal_temperature()


def tc_tolerance_ppm() -> float:
    return spec.load().limit(AGREEMENT_ROW, "max")


def _table(path):
    try:
        return read_rows(path)
    except SpiceError as error:
        raise MeasureError(str(error)) from None


def read_sweep(path) -> list[tuple[float, float]]:
    """(temperature in C, vref in V) rows of a wrdata file, sorted by temperature.

    wrdata repeats the scale before every vector it writes, so every column but
    the last must equal the first.
    """
    rows = []
    for number, fields in enumerate(_table(path), start=1):
        if len(fields) < 2:
            raise MeasureError(f"{path}: {len(fields)} column, expected 2 or more")
        if any(not math.isclose(value, fields[0], rel_tol=1e-9, abs_tol=1e-12) for value in fields[1:-1]):
            raise MeasureError(f"{path}: row {number}: more than one data column")
        rows.append((fields[0], fields[-1]))
    try:
        return checked(rows)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None


def checked(rows) -> list[tuple[float, float]]:
    """(x, y) rows sorted by x, two or more, finite, each x once."""
    rows = sorted((float(x), float(y)) for x, y in rows)
    if len(rows) < 2:
        raise MeasureError(f"needs two or more rows, found {len(rows)}")
    if not all(math.isfinite(x) and math.isfinite(y) for x, y in rows):
        raise MeasureError("non-finite value")
    for (first, _), (second, _) in zip(rows, rows[1:]):
        if first == second:
            raise MeasureError(f"{first:g} appears twice")
    return rows


def value_at(rows, temp_c: float) -> float:
    """Linear interpolation between the two points around temp_c; rows are (temperature, value)."""
    rows = checked(rows)
    if not rows[0][0] <= temp_c <= rows[-1][0]:
        raise MeasureError(f"{temp_c:g} C is outside the sweep ({rows[0][0]:g} C to {rows[-1][0]:g} C)")
    for (t0, v0), (t1, v1) in zip(rows, rows[1:]):
        if t0 <= temp_c <= t1:
            return v0 + (v1 - v0) * (temp_c - t0) / (t1 - t0)
    raise MeasureError(f"{temp_c:g} C not bracketed")


def box_tc_ppm(rows) -> float:
    """(vmax - vmin) / (vnom * (tmax - tmin)) in ppm/C, vnom at the typical corner's temperature."""
    rows = checked(rows)
    temperatures = [t for t, _ in rows]
    values = [v for _, v in rows]
    nominal_temp = nominal_c()
    nominal = value_at(rows, nominal_temp)
    if not nominal > 0:
        raise MeasureError(f"vref at {nominal_temp:g} C is {nominal} V, the TC needs a positive value")
    return (max(values) - min(values)) / (nominal * (max(temperatures) - min(temperatures))) * 1e6


def drift_at_vout_mv(rows) -> float:
    """max(vmax - vnom, vnom - vmin) of vref, at vout through the divider's gain of 1.05 V / vnom.

    vnom is vref at the typical corner's temperature.
    """
    rows = checked(rows)
    nominal_temp = nominal_c()
    nominal = value_at(rows, nominal_temp)
    if not nominal > 0:
        raise MeasureError(f"vref at {nominal_temp:g} C is {nominal} V, the drift needs a positive value")
    values = [v for _, v in rows]
    deviation = max(max(values) - nominal, nominal - min(values))
    return deviation * VOUT_NOMINAL_V / nominal * 1e3


def transient_checked(rows) -> list[tuple[float, float]]:
    """(time, value) rows in their own order, two or more, finite, time strictly increasing."""
    rows = [(float(t), float(v)) for t, v in rows]
    if len(rows) < 2:
        raise MeasureError(f"needs two or more rows, found {len(rows)}")
    if not all(math.isfinite(t) and math.isfinite(v) for t, v in rows):
        raise MeasureError("non-finite value")
    for number, ((first, _), (second, _)) in enumerate(zip(rows, rows[1:]), start=2):
        if not second > first:
            raise MeasureError(f"row {number}: time {second:g} s does not increase from {first:g} s")
    return rows


def read_transient(path) -> list[tuple[float, float]]:
    """(time in s, value) rows of a two-column wrdata file, in the file's order."""
    table = _table(path)
    if len(table[0]) != 2:
        raise MeasureError(f"{path}: {len(table[0])} columns, expected 2")
    try:
        return transient_checked(table)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None


def settling_time_s(rows, vref_dc_v: float) -> float:
    """Time after the ramp's end until vref stays within the band around its DC value.

    The crossing into the band is interpolated between the last sample outside it and the next
    one. A waveform inside the band at every sample after the ramp's end settles in 0 s.
    """
    rows = transient_checked(rows)
    if not math.isfinite(vref_dc_v):
        raise MeasureError(f"vref DC value is {vref_dc_v}")
    if not rows[-1][0] > RAMP_END_S:
        raise MeasureError(
            f"no sample after the ramp's end at {RAMP_END_S:g} s, the run ends at {rows[-1][0]:g} s"
        )

    outside = [
        index for index, (t, v) in enumerate(rows) if t > RAMP_END_S and abs(v - vref_dc_v) > SETTLE_BAND_V
    ]
    if not outside:
        return 0.0
    last = outside[-1]
    if last == len(rows) - 1:
        raise MeasureError(
            f"vref {rows[-1][1]:.6g} V is still more than {SETTLE_BAND_V * 1e3:g} mV from its DC value "
            f"{vref_dc_v:.6g} V at the end of the run, {rows[-1][0]:g} s"
        )

    (t0, v0), (t1, v1) = rows[last], rows[last + 1]
    edge = vref_dc_v + math.copysign(SETTLE_BAND_V, v0 - vref_dc_v)
    crossing = t0 + (t1 - t0) * (v0 - edge) / (v0 - v1)
    return crossing - RAMP_END_S


def check_tc(deck_ppm: float, recomputed_ppm: float) -> None:
    """Raise when the deck's tc_ppm and the recomputed one differ by more than the row's limit."""
    if not (math.isfinite(deck_ppm) and math.isfinite(recomputed_ppm)):
        raise MeasureError(f"non-finite TC: deck {deck_ppm}, recomputed {recomputed_ppm}")
    tolerance = tc_tolerance_ppm()
    if abs(deck_ppm - recomputed_ppm) > tolerance:
        raise MeasureError(
            f"deck tc_ppm {deck_ppm:.3f} and recomputed {recomputed_ppm:.3f} ppm/C differ by more than {tolerance:g} ppm/C"
        )


def _deck_value(path, name: str) -> float:
    try:
        return read_deck_value(path, name)
    except SpiceError as error:
        raise MeasureError(str(error)) from None


def bench_check(folder) -> tuple[float, float]:
    """The deck's tc_ppm of a reftemp run folder and the TC recomputed from its sweep."""
    folder = Path(folder)
    recomputed = box_tc_ppm(read_sweep(folder / "reftemp_tc.dat"))
    deck = _deck_value(folder / "reftemp_tc.txt", "tc_ppm")
    if not math.isfinite(deck):
        raise MeasureError(f"deck tc_ppm is {deck}")
    return deck, recomputed


def bench_settle_s(folder) -> float:
    """The settling time of a reftemp run folder, from its start-up transient and DC value."""
    folder = Path(folder)
    rows = read_transient(folder / "reftemp_settle.dat")
    return settling_time_s(rows, _deck_value(folder / "reftemp_settle.txt", "vref_dc_v"))


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m cuecells.blocks.reference.measure")
    commands = parser.add_subparsers(dest="command", required=True)
    tc = commands.add_parser("tc", help="recompute the box TC of a temperature sweep")
    tc.add_argument("file")
    tc.add_argument("--deck-value", type=float, required=True, help="tc_ppm printed by the deck")
    bench = commands.add_parser("reftemp", help="check a reftemp run folder, $SIGNOFF_DIR by default")
    bench.add_argument("folder", nargs="?")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "tc":
            recomputed = box_tc_ppm(read_sweep(arguments.file))
            print(f"tc_recomputed_ppm = {recomputed:.4f}")
            check_tc(arguments.deck_value, recomputed)
        else:
            folder = arguments.folder or os.environ.get("SIGNOFF_DIR")
            if not folder:
                raise MeasureError("no run folder given and SIGNOFF_DIR is not set")
            deck, recomputed = bench_check(folder)
            print(f"tc_recomputed_ppm = {recomputed:.4f}")
            print(f"tc_agreement_ppm = {abs(deck - recomputed):.4f}")
            print(f"drift_recomputed_mv = {drift_at_vout_mv(read_sweep(Path(folder) / 'reftemp_tc.dat')):.4f}")
            print(f"settle_us = {bench_settle_s(folder) * 1e6:.4f}")
            check_tc(deck, recomputed)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
