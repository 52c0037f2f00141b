"""Loop gain, margins and load-step settling of the regulator's loop bench, standard library only.

The loop gain comes from Middlebrook's double injection at the probe: a voltage injection gives
Tv = -v(out side) / v(in side), a current injection Ti = i(out side) / i(in side), and
T = (Tv Ti - 1) / (Tv + Ti + 2). Phase is unwrapped from the lowest frequency, where a loop of
negative feedback sits near 0 degrees.
"""

import cmath
import math


class MeasureError(ValueError):
    pass


class NotSettledError(MeasureError):
    """A value still outside its band, or still moving, at the end of its window."""


def combine(tv: complex, ti: complex) -> complex:
    denominator = tv + ti + 2
    if denominator == 0:
        raise MeasureError("the two injections give no loop gain (Tv + Ti = -2)")
    return (tv * ti - 1) / denominator


def _checked(rows):
    if len(rows) < 3:
        raise MeasureError(f"{len(rows)} frequency points, too few for margins")
    frequencies = [row[0] for row in rows]
    if any(not (f > 0 and math.isfinite(f)) for f in frequencies):
        raise MeasureError("a frequency is not positive and finite")
    if any(b <= a for a, b in zip(frequencies, frequencies[1:])):
        raise MeasureError("frequencies do not rise")
    if any(not (math.isfinite(value.real) and math.isfinite(value.imag)) for _, value in rows):
        raise MeasureError("a loop gain value is not finite")
    if any(value == 0 for _, value in rows):
        raise MeasureError("a loop gain value is zero")


def unwrapped_phase_deg(values) -> list[float]:
    phases = []
    offset = 0.0
    previous = None
    for value in values:
        phase = math.degrees(cmath.phase(value))
        if previous is not None:
            step = phase + offset - previous
            offset -= 360.0 * round(step / 360.0)
        phases.append(phase + offset)
        previous = phases[-1]
    return phases


def _log_between(f0, f1, fraction):
    return f0 * (f1 / f0) ** fraction


def margins(rows) -> dict:
    """rows: (frequency in Hz, complex loop gain T), rising in frequency.

    Returns the DC gain in dB and its sign, every unity-gain crossing with its phase margin, the
    least phase margin, the first unity-gain frequency, and the gain margin: the least of -|T| in
    dB wherever the phase crosses -180 degrees (modulo 360)."""
    _checked(rows)
    frequencies = [f for f, _ in rows]
    values = [value for _, value in rows]
    magnitudes = [abs(value) for value in values]
    phases = unwrapped_phase_deg(values)

    # a positive DC loop gain sits at 0 degrees; a negative one at +-180, which is no margin
    dc_phase = phases[0]
    if abs(dc_phase) > 90:
        raise MeasureError(f"the loop gain at {frequencies[0]:g} Hz has phase {dc_phase:.1f} deg: "
                           "positive feedback, or a loop measured inverted")
    if magnitudes[0] <= 1:
        raise MeasureError(f"the loop gain at {frequencies[0]:g} Hz is {magnitudes[0]:.3g}, under 1")

    crossings = []
    for i in range(len(rows) - 1):
        m0, m1 = magnitudes[i], magnitudes[i + 1]
        if (m0 - 1) * (m1 - 1) < 0 or m1 == 1:
            fraction = math.log(m0) / (math.log(m0) - math.log(m1))
            frequency = _log_between(frequencies[i], frequencies[i + 1], fraction)
            phase = phases[i] + fraction * (phases[i + 1] - phases[i])
            crossings.append((frequency, 180.0 + phase))
    if not crossings:
        raise MeasureError(f"the loop gain does not fall to 1 by {frequencies[-1]:g} Hz")
    if magnitudes[-1] >= 1:
        raise MeasureError(f"the loop gain is still {magnitudes[-1]:.3g} at {frequencies[-1]:g} Hz")

    # every -180 degree crossing counts, below the unity-gain frequency too, where a loop gain above
    # 1 gives a negative margin
    gain_margins = []
    for i in range(len(rows) - 1):
        p0, p1 = phases[i], phases[i + 1]
        for turn in range(-4, 4):
            level = -180.0 + 360.0 * turn
            if (p0 - level) * (p1 - level) < 0 or p1 == level:
                fraction = (p0 - level) / (p0 - p1)
                magnitude = magnitudes[i] * (magnitudes[i + 1] / magnitudes[i]) ** fraction
                gain_margins.append(-20.0 * math.log10(magnitude))
    if not gain_margins:
        raise MeasureError(f"the phase does not reach -180 deg by {frequencies[-1]:g} Hz, so the gain margin "
                           "is not decided")

    return {
        "loop_gain_db": 20.0 * math.log10(magnitudes[0]),
        "ugf_hz": crossings[0][0],
        "crossings": crossings,
        "pm_deg": min(margin for _, margin in crossings),
        "gain_margin_db": min(gain_margins),
    }


def stable(pm_deg: float, gain_margin_db: float) -> int:
    """1 when both margins are positive, else 0."""
    for value in (pm_deg, gain_margin_db):
        if not math.isfinite(value):
            raise MeasureError(f"a margin is not finite: {value}")
    return int(pm_deg > 0 and gain_margin_db > 0)


def settling_time_s(rows, start_s: float, end_s: float, band: float) -> float:
    """Time from start_s until the value stays within band (a fraction) of its value at end_s.

    rows: (time, value) in rising time. The final value is the last sample at or before end_s."""
    window = [(t, v) for t, v in rows if start_s <= t <= end_s]
    if len(window) < 2:
        raise MeasureError(f"no samples between {start_s:g} s and {end_s:g} s")
    final = window[-1][1]
    limit = abs(final) * band

    # a value still drifting would seem settled against its own last sample
    tail_start = end_s - 0.1 * (end_s - start_s)
    tail = [v for t, v in window if t >= tail_start]
    if max(tail) - min(tail) > limit / 2:
        raise NotSettledError(f"the value is still moving by {(max(tail) - min(tail)):.3g} over the last tenth before "
                           f"{end_s:g} s, more than half the {band:.1%} band")
    outside = [index for index, (_, v) in enumerate(window) if abs(v - final) > limit]
    if not outside:
        return 0.0
    last = outside[-1]
    if last >= len(window) - 2:
        raise NotSettledError(f"the value is still outside {band:.1%} of {final:.6g} at {end_s:g} s")
    (t0, v0), (t1, v1) = window[last], window[last + 1]
    edge = final + math.copysign(limit, v0 - final)
    crossing = t0 + (t1 - t0) * (v0 - edge) / (v0 - v1)
    return crossing - start_s


def peak_excursion(rows, start_s: float, end_s: float, reference: float) -> float:
    """Largest |value - reference| between start_s and end_s."""
    window = [v for t, v in rows if start_s <= t <= end_s]
    if not window:
        raise MeasureError(f"no samples between {start_s:g} s and {end_s:g} s")
    return max(abs(v - reference) for v in window)
