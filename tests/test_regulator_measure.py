"""Margins and settling of the loop bench against hand calculations."""

import cmath
import math

import pytest

from cuecells.blocks.regulator import loop, measure


def three_pole(gain, poles_hz):
    def value(frequency):
        s = 1j * frequency
        result = complex(gain)
        for pole in poles_hz:
            result /= 1 + s / pole
        return result
    return value


def sampled(function, start=0.01, stop=1e9, per_decade=200):
    count = int(math.log10(stop / start) * per_decade) + 1
    return [(start * 10 ** (k / per_decade), function(start * 10 ** (k / per_decade))) for k in range(count)]


def bisect(function, low, high):
    for _ in range(200):
        middle = math.sqrt(low * high)
        if function(low) * function(middle) <= 0:
            high = middle
        else:
            low = middle
    return math.sqrt(low * high)


def test_combine_matches_the_ideal_break_of_a_loop_with_loaded_sides():
    # in side 1 kohm; out side 10 kohm from a source of -100 v(in) and 5 kohm to ground: the ideal
    # break gives 100 * 833.3 / 10833.3; voltage injection 33.33 + 3.333, current injection 10.3
    expected = 100 * (5e3 * 1e3 / 6e3) / (10e3 + 5e3 * 1e3 / 6e3)
    tv = 100 / 3 + 10 / 3
    ti = 0.3 + 10
    assert measure.combine(tv, ti) == pytest.approx(expected, rel=1e-6)
    with pytest.raises(measure.MeasureError):
        measure.combine(-1, -1)


def test_margins_of_three_poles_against_the_closed_form():
    poles = (10.0, 2e5, 3e6)
    function = three_pole(1e5, poles)
    result = measure.margins(sampled(function))

    # unity gain and the -180 degree point found by bisection on the closed form
    ugf = bisect(lambda f: abs(function(f)) - 1, 1.0, 1e8)
    phase_margin = 180 - sum(math.degrees(math.atan(ugf / p)) for p in poles)
    f180 = bisect(lambda f: sum(math.degrees(math.atan(f / p)) for p in poles) - 180, 1e4, 1e9)
    gain_margin = -20 * math.log10(abs(function(f180)))

    assert result["loop_gain_db"] == pytest.approx(100, abs=0.01)
    assert result["ugf_hz"] == pytest.approx(ugf, rel=0.01)
    assert result["pm_deg"] == pytest.approx(phase_margin, abs=0.3)
    assert result["gain_margin_db"] == pytest.approx(gain_margin, abs=0.1)


def test_halving_the_gain_raises_the_gain_margin_by_6_db():
    poles = (10.0, 2e5, 3e6)
    full = measure.margins(sampled(three_pole(1e5, poles)))
    half = measure.margins(sampled(three_pole(5e4, poles)))
    assert half["gain_margin_db"] - full["gain_margin_db"] == pytest.approx(20 * math.log10(2), abs=0.05)
    assert half["pm_deg"] > full["pm_deg"]


def rows_from(magnitudes, phases_deg, frequencies=(1, 10, 100, 1e3, 1e4, 1e5)):
    return [(f, m * cmath.exp(1j * math.radians(p))) for f, m, p in zip(frequencies, magnitudes, phases_deg)]


@pytest.mark.parametrize("phases, worst", [
    # three unity crossings; the least margin is at the first, then at the last
    ((0, -170, -100, -100, -120, -190), "first"),
    ((0, -100, -100, -170, -170, -190), "last"),
])
def test_the_least_phase_margin_of_several_crossings(phases, worst):
    magnitudes = (100, 0.5, 2, 0.5, 0.2, 0.05)
    result = measure.margins(rows_from(magnitudes, phases))
    margins = [margin for _, margin in result["crossings"]]
    assert len(margins) == 3
    assert result["pm_deg"] == min(margins)
    assert result["pm_deg"] == (margins[0] if worst == "first" else margins[-1])
    assert margins[0] != margins[-1]


@pytest.mark.parametrize("magnitudes, expected", [
    # the phase crosses -180 twice above the unity gain; the smaller margin first, then second
    ((100, 0.5, 0.4, 0.3, 0.05, 0.01), -20 * math.log10(math.sqrt(0.4 * 0.3))),
    ((100, 0.5, 0.1, 0.05, 0.6, 0.4), -20 * math.log10(math.sqrt(0.6 * 0.4))),
])
def test_the_least_gain_margin_of_several_phase_crossings(magnitudes, expected):
    phases = (0, -120, -170, -190, -170, -190)
    result = measure.margins(rows_from(magnitudes, phases))
    assert result["gain_margin_db"] == pytest.approx(expected)


def test_a_loop_measured_inverted_fails():
    rows = sampled(lambda f: -three_pole(1e5, (10.0, 2e5, 3e6))(f))
    with pytest.raises(measure.MeasureError, match="positive feedback"):
        measure.margins(rows)


@pytest.mark.parametrize("rows, message", [
    (sampled(three_pole(1e5, (10.0,)), stop=1e3), "does not fall to 1"),
    (sampled(three_pole(1e3, (10.0, 1e3)), stop=1e9), "not decided"),
    (sampled(three_pole(0.5, (10.0, 1e3, 1e4))), "under 1"),
    ([(1, 10), (1, 5), (2, 0.1)], "do not rise"),
    ([(1, 10), (2, complex(math.nan, 0)), (3, 0.1)], "not finite"),
    ([(1, 10), (2, 0.1)], "too few"),
])
def test_undecided_or_garbled_loops_fail(rows, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.margins(rows)


def exponential(final, start, tau, t0, t1, points=2000):
    return [(t0 + (t1 - t0) * k / points,
             final + (start - final) * math.exp(-(t1 - t0) * k / points / tau)) for k in range(points + 1)]


def test_settling_time_against_the_exponential():
    # from 0.95 to 1.05 with tau = 5 us: within 2 % of 1.05 after tau ln(0.1 / 0.021)
    rows = exponential(1.05, 0.95, 5e-6, 10e-6, 70e-6)
    expected = 5e-6 * math.log(0.1 / (0.02 * 1.05))
    assert measure.settling_time_s(rows, 10e-6, 70e-6, 0.02) == pytest.approx(expected, rel=0.01)


def test_settling_just_inside_and_past_the_band():
    rows = [(0, 1.0), (1e-6, 1.0), (2e-6, 1.0)]
    assert measure.settling_time_s(rows, 0, 2e-6, 0.02) == 0.0
    inside = [(0, 1.0 + 0.0199), (1e-6, 1.0), (2e-6, 1.0), (3e-6, 1.0)]
    past = [(0, 1.0 + 0.0201), (1e-6, 1.0), (2e-6, 1.0), (3e-6, 1.0)]
    assert measure.settling_time_s(inside, 0, 3e-6, 0.02) == 0.0
    assert measure.settling_time_s(past, 0, 3e-6, 0.02) > 0.0


def test_a_step_still_moving_at_the_end_fails():
    rows = exponential(1.05, 0.5, 50e-6, 10e-6, 70e-6)
    with pytest.raises(measure.MeasureError, match="still moving"):
        measure.settling_time_s(rows, 10e-6, 70e-6, 0.02)


def test_peak_excursion_either_sense():
    rows = [(0, 1.05), (1, 0.9), (2, 1.1), (3, 1.05)]
    assert measure.peak_excursion(rows, 0, 3, 1.05) == pytest.approx(0.15)
    rows = [(0, 1.05), (1, 1.2), (2, 1.0), (3, 1.05)]
    assert measure.peak_excursion(rows, 0, 3, 1.05) == pytest.approx(0.15)


RAW = """Title: test
Plotname: DC transfer characteristic
Flags: real
No. Variables: 6
No. Points: 3
Variables:
\t0\tv(v-sweep)\tvoltage
\t1\ti(error)\tcurrent
\t2\tv(vout)\tvoltage
\t3\tv(vsense)\tvoltage
\t4\tv(vref)\tvoltage
\t5\tv(n.xreg.xm1.nsg13_lv_nmos#gp)\tvoltage
Values:
 0\t1.0
\t-3e-6
\t1.0
\t1.0
\t0.53
\t0.1
 1\t1.1
\t1e-6
\t1.1
\t1.1
\t0.54
\t0.2
 2\t1.2
\t5e-6
\t1.2
\t1.2
\t0.55
\t0.3
"""


def test_root_nodes_interpolate_where_the_error_rises_through_zero(tmp_path):
    path = tmp_path / "open_sweep.raw"
    path.write_text(RAW)
    nodes = loop.root_nodes(loop.read_raw(path))
    assert nodes == pytest.approx({"vout": 1.075, "vsense": 1.075, "vref": 0.5375})


def test_root_nodes_take_the_last_rise():
    vectors = {"i(error)": [-1, 1, -1, 1], "v(vout)": [0.8, 0.9, 1.0, 1.1], "v(vsense)": [0.8, 0.9, 1.0, 1.1],
               "v(vref)": [0.5, 0.5, 0.5, 0.5]}
    assert loop.root_nodes(vectors)["vout"] == pytest.approx(1.05)
    vectors["i(error)"] = [-1, 1, 2, 3]
    assert loop.root_nodes(vectors)["vout"] == pytest.approx(0.85)


def test_root_nodes_of_a_downward_sweep():
    vectors = {"v(v-sweep)": [1.1, 1.0, 0.9, 0.8], "i(error)": [1, -1, 1, -1], "v(vout)": [1.1, 1.0, 0.9, 0.8],
               "v(vsense)": [1.1, 1.0, 0.9, 0.8], "v(vref)": [0.5, 0.5, 0.5, 0.5]}
    assert loop.root_nodes(vectors)["vout"] == pytest.approx(1.05)


@pytest.mark.parametrize("text, message", [
    (RAW.replace("No. Points: 3", "No. Points: 4"), "values where"),
    (RAW.replace("\t0.3\n", "\tgarbled\n"), "not an ASCII rawfile"),
    (RAW.replace("Values:", "Numbers:"), "not an ASCII rawfile"),
])
def test_a_garbled_rawfile_fails(tmp_path, text, message):
    path = tmp_path / "open_sweep.raw"
    path.write_text(text)
    with pytest.raises(measure.MeasureError, match=message):
        loop.read_raw(path)


def test_no_rise_or_no_output_nodes_fail(tmp_path):
    with pytest.raises(measure.MeasureError, match="not written"):
        loop.read_raw(tmp_path / "missing.raw")
    with pytest.raises(measure.MeasureError, match="never rises"):
        loop.root_nodes({"i(error)": [1, 2, 3], "v(vout)": [1, 1, 1], "v(vsense)": [1, 1, 1], "v(vref)": [1, 1, 1]})
    with pytest.raises(measure.MeasureError, match="vref"):
        loop.root_nodes({"i(error)": [-1, 1], "v(vout)": [1, 1], "v(vsense)": [1, 1]})


@pytest.mark.parametrize("text, value", [("5u", 5e-6), ("100u", 1e-4), ("1e-6", 1e-6), ("2.5MEG", 2.5e6), (" 3m ", 3e-3)])
def test_spice_values(text, value):
    assert loop.spice_value(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "u5", "5x", "five"])
def test_garbled_spice_values_fail(text):
    with pytest.raises(measure.MeasureError):
        loop.spice_value(text)


def test_the_step_windows_are_the_decks_edges():
    deck = loop.LOOP_DECK.read_text()
    level = next(line for line in deck.splitlines() if line.startswith("vlevel "))
    points = level.split("pwl(")[1].rstrip(")").split()
    times = [loop.spice_value(value) for value in points[0::2]]
    # the edges start at 10 us and 110 us and each window ends where the next edge or the run ends
    (rise, rise_end), (fall, fall_end) = loop.STEP_EDGES_S
    assert times[1] == pytest.approx(rise) and times[3] == pytest.approx(rise_end)
    assert times[4] == pytest.approx(fall) and times[5] == pytest.approx(fall_end)
    assert f"tran 0.1u {points[-2]}" in deck


@pytest.mark.parametrize("pm, gm, expected", [
    (0.01, 0.01, 1), (-0.01, 0.01, 0), (0.01, -0.01, 0), (-0.01, -0.01, 0),
    (60.0, -0.2, 0), (-1.3, 12.0, 0), (0.0, 5.0, 0), (5.0, 0.0, 0),
])
def test_stable_needs_both_margins_positive(pm, gm, expected):
    assert measure.stable(pm, gm) == expected


@pytest.mark.parametrize("pm, gm", [(float("nan"), 10.0), (45.0, float("inf"))])
def test_stable_refuses_a_margin_that_is_not_finite(pm, gm):
    with pytest.raises(measure.MeasureError):
        measure.stable(pm, gm)


def _fake_sweeps(monkeypatch, failing_starts, aborted_starts=()):
    """run_deck stand-in: fails without data at failing_starts, fails after a coarse sweep with no root
    at aborted_starts, else writes RAW as both sweeps."""
    starts = []

    def run_deck(deck, folder):
        line = next(line for line in deck.splitlines() if line.startswith("dc vforce ") and " 1.3 2m" in line)
        start = float(line.split()[2])
        starts.append(start)
        if start in failing_starts:
            raise loop.spice.SpiceError("ngspice exited with 1: Transient op failed")
        if start in aborted_starts:
            (folder / "open_coarse.raw").write_text(RAW.replace("\t1e-6\n", "\t-1e-6\n").replace("\t5e-6\n", "\t-5e-6\n"))
            raise loop.spice.SpiceError("ngspice exited with 1: Timestep too small")
        for name in ("open_coarse.raw", "open_sweep.raw"):
            (folder / name).write_text(RAW)

    monkeypatch.setattr(loop.spice, "run_deck", run_deck)
    return starts


def test_the_open_sweep_starts_higher_where_its_first_point_fails(tmp_path, monkeypatch):
    starts = _fake_sweeps(monkeypatch, {0.8})
    candidates = loop.open_root("* header", "* cells", tmp_path)
    assert starts == [0.8, 0.85]
    assert candidates[0]["vout"] == pytest.approx(1.075)


def test_the_open_sweep_fails_when_every_start_fails(tmp_path, monkeypatch):
    starts = _fake_sweeps(monkeypatch, set(loop.OPEN_STARTS_V))
    with pytest.raises(loop.spice.SpiceError):
        loop.open_root("* header", "* cells", tmp_path)
    assert starts == list(loop.OPEN_STARTS_V)


def test_an_open_deck_without_its_sweep_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(loop, "OPEN_SWEEP", "dc vforce 0.7 1.3 2m")
    with pytest.raises(measure.MeasureError, match="no 'dc vforce"):
        loop.open_root("* header", "* cells", tmp_path)


def test_the_open_sweep_starts_higher_where_its_coarse_sweep_stops_short(tmp_path, monkeypatch):
    starts = _fake_sweeps(monkeypatch, set(), aborted_starts={0.8, 0.85})
    candidates = loop.open_root("* header", "* cells", tmp_path)
    assert starts == [0.8, 0.85, 0.9]
    assert candidates[0]["vout"] == pytest.approx(1.075)


def test_a_coarse_sweep_without_a_root_at_every_start_fails(tmp_path, monkeypatch):
    _fake_sweeps(monkeypatch, set(), aborted_starts=set(loop.OPEN_STARTS_V))
    with pytest.raises(measure.MeasureError, match="no operating point"):
        loop.open_root("* header", "* cells", tmp_path)
