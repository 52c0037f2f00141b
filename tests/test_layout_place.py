import pytest

from cuecells.layout.checks import farthest_from_ties
from cuecells.layout.place import Footprint, place_rows

PITCH = 500
TAPS = {"ptap": Footprint("ptap", "ptap", (0, 0, 1000, 1000)),
        "ntap": Footprint("ntap", "ntap", (0, 0, 1000, 1000), well=(-240, -240, 1240, 1240))}


def nmos(name, group="", width=2000):
    return Footprint(name, "nmos", (-100, -700, width, 1800), group=group)


def pmos(name, body, group=""):
    return Footprint(name, "pmos", (-300, -700, 2000, 1800), well=(-310, -310, 1630, 1310), group=group, body=body)


def test_rows_hold_taps_at_both_ends_and_origins_on_pitch():
    placement = place_rows([nmos("a"), nmos("b"), pmos("c", "vdd")], TAPS, "vss", pitch=PITCH)

    assert [row.kind for row in placement.rows] == ["nmos", "pmos"]
    for row in placement.rows:
        assert placement.kinds[row.names[0]] in ("ptap", "ntap")
        assert placement.kinds[row.names[-1]] == placement.kinds[row.names[0]]
    assert all(x % PITCH == 0 and y % PITCH == 0 for x, y in placement.origins.values())
    assert placement.bodies[placement.rows[0].names[0]] == "vss"
    assert placement.bodies[placement.rows[1].names[0]] == "vdd"


def test_devices_keep_the_rule_gap():
    placement = place_rows([nmos("a"), nmos("b")], TAPS, "vss", pitch=PITCH, gap=1000)

    xa = placement.origins["a"][0] + nmos("a").box[2]
    xb = placement.origins["b"][0] + nmos("b").box[0]
    assert xb - xa >= 1000


def test_a_group_stays_in_one_row():
    footprints = [nmos("x1", "x"), nmos("x2", "x"), nmos("y1", "y"), nmos("y2", "y"), nmos("y3", "y")]

    placement = place_rows(footprints, TAPS, "vss", pitch=PITCH, row_width=16000)

    rows = [set(row.names) for row in placement.rows]
    assert any({"y1", "y2", "y3"} <= row for row in rows)
    assert any({"x1", "x2"} <= row for row in rows)


def test_wells_of_two_nets_get_their_own_rows():
    placement = place_rows([pmos("p1", "vin_low"), pmos("p2", "vout"), pmos("p3", "vin_low")], TAPS, "vss", pitch=PITCH)

    rows = [(row.body, set(row.names)) for row in placement.rows]
    assert ("vin_low", {"p1", "p3"}) == (rows[0][0], rows[0][1] & {"p1", "p2", "p3"})
    assert rows[1][0] == "vout"
    first, second = placement.rows[0].well, placement.rows[1].well
    assert second[1] - first[3] >= 1800


def test_pmos_without_well_net_is_refused():
    with pytest.raises(ValueError, match="well"):
        place_rows([pmos("p1", "")], TAPS, "vss")


def test_device_wider_than_a_row_is_refused():
    with pytest.raises(ValueError, match="does not fit"):
        place_rows([nmos("wide", width=40000)], TAPS, "vss", row_width=30000)


def test_duplicate_names_are_refused():
    with pytest.raises(ValueError, match="unique"):
        place_rows([nmos("a"), nmos("a")], TAPS, "vss")


def test_tie_strips_run_above_and_below_each_nmos_row():
    placement = place_rows([nmos("a"), nmos("b"), pmos("c", "vdd")], TAPS, "vss", pitch=PITCH, strip=1000)

    nmos_row, pmos_row = placement.rows
    assert nmos_row.names == ["a", "b"]
    below, above = nmos_row.strips
    assert below[3] + 1000 <= nmos_row.box[1] and above[1] - 1000 >= nmos_row.box[3]
    assert all(strip[0] <= nmos_row.box[0] and strip[2] >= nmos_row.box[2] for strip in nmos_row.strips)
    assert all(value % PITCH == 0 for strip in nmos_row.strips for value in strip[:3])
    assert pmos_row.strips == [] and placement.kinds[pmos_row.names[0]] == "ntap"
    assert pmos_row.well[1] - above[3] >= 4000


def test_tie_strips_keep_a_long_group_whole():
    units = [nmos(f"u{k}", "units") for k in range(12)]

    split = place_rows(units, TAPS, "vss", pitch=PITCH, row_width=16000)
    whole = place_rows(units + [nmos("lone")], TAPS, "vss", pitch=PITCH, row_width=16000, strip=1000)

    assert len(split.rows) > 1
    assert [set(row.names) for row in whole.rows] == [{f"u{k}" for k in range(12)}, {"lone"}]


def test_negative_strip_is_refused():
    with pytest.raises(ValueError, match="strip"):
        place_rows([nmos("a")], TAPS, "vss", strip=-5)



def tall(name, group="", width=2000):
    return Footprint(name, "nmos", (0, -700, width, 30000), group=group)


def farthest(placement, footprints):
    """The largest distance from a placed device box to the nearest tie strip or column."""
    boxes = []
    for footprint in footprints:
        x, y = placement.origins[footprint.name]
        boxes.append((footprint.box[0] + x, footprint.box[1] + y, footprint.box[2] + x, footprint.box[3] + y))
    ties = [tie for row in placement.rows for tie in row.strips + row.columns]
    return farthest_from_ties(boxes, ties, step=100)[1]


def test_tall_group_is_framed_by_tie_columns_within_reach():
    footprints = [tall(f"t{k}", "units") for k in range(4)] + [nmos("s0", "short"), nmos("s1", "short")]

    placement = place_rows(footprints, TAPS, "vss", pitch=PITCH, strip=1000, reach=19500)

    tall_row, short_row = placement.rows
    left, right = tall_row.columns
    assert left[2] <= placement.origins["t0"][0] and right[0] >= placement.origins["t3"][0] + 2000
    assert short_row.names == ["s0", "s1"] and short_row.columns == []
    assert all(value % PITCH == 0 for column in tall_row.columns for value in column)
    assert farthest(placement, footprints) <= 19500


def test_short_rows_get_no_columns():
    placement = place_rows([nmos("a"), nmos("b")], TAPS, "vss", pitch=PITCH, strip=1000, reach=19500)

    assert placement.rows[0].columns == []


def test_a_wide_tall_group_is_cut_into_runs_of_equal_count():
    units = [tall(f"t{k}", "units") for k in range(4)]

    # four units with their gaps and rounding span 15 um between two columns
    whole = place_rows(units, TAPS, "vss", pitch=PITCH, strip=1000, reach=7500)
    halves = place_rows(units, TAPS, "vss", pitch=PITCH, strip=1000, reach=7495)

    assert len(whole.rows[0].columns) == 2
    assert len(halves.rows[0].columns) == 3
    middle = halves.rows[0].columns[1]
    assert halves.origins["t1"][0] < middle[0] < halves.origins["t2"][0]
    assert farthest(halves, units) <= 7495


@pytest.mark.parametrize("widths, columns", [((4000, 2000, 2000), 4), ((2000, 2000, 4000), 3)])
def test_the_widest_run_decides_the_cut(widths, columns):
    units = [tall(f"t{k}", "units", width) for k, width in enumerate(widths)]

    placement = place_rows(units, TAPS, "vss", pitch=PITCH, strip=1000, reach=4000)

    assert len(placement.rows[0].columns) == columns
    assert farthest(placement, units) <= 4000


def test_tall_and_short_groups_never_share_a_row():
    short_first = place_rows([nmos("s0", "s"), tall("t0", "t"), nmos("u0", "u")], TAPS, "vss", pitch=PITCH,
                             row_width=60000, strip=1000, reach=19500)
    tall_first = place_rows([tall("t0", "t"), nmos("s0", "s"), tall("t1", "v")], TAPS, "vss", pitch=PITCH,
                            row_width=60000, strip=1000, reach=19500)

    assert [row.names for row in short_first.rows] == [["s0", "u0"], ["t0"]]
    assert [row.names for row in tall_first.rows] == [["t0", "t1"], ["s0"]]


def test_a_group_of_tall_and_short_devices_parts_by_height():
    footprints = [nmos("b0", "bias"), tall("b1", "bias"), nmos("b2", "bias"), tall("u0", "units")]

    placement = place_rows(footprints, TAPS, "vss", pitch=PITCH, strip=1000, reach=19500)

    assert [row.names for row in placement.rows] == [["b0", "b2"], ["b1", "u0"]]
    assert farthest(placement, footprints) <= 19500


# The tall row holds two 2 um column steps and four 3 um unit steps, 16 um; the short row two pairs
# of 3.5 um steps and one of 2, 2.5 or 3.5 um.
@pytest.mark.parametrize("row_width, width, rows", [(8000, 900, [4, 5]), (8000, 1400, [4, 4, 1]),
                                                    (17000, 1400, [4, 5]), (17000, 2400, [4, 4, 1])])
def test_short_rows_are_as_long_as_the_tall_row_or_the_row_width(row_width, width, rows):
    units = [tall(f"t{k}", "units") for k in range(4)]
    shorts = [nmos(f"s{k}", f"pair{k // 2}") for k in range(4)] + [nmos("last", width=width)]

    placement = place_rows(units + shorts, TAPS, "vss", pitch=PITCH, row_width=row_width, strip=1000, reach=19500)

    assert [len(row.names) for row in placement.rows] == rows


# steps of 3.5 um for a and 5.5 um for b, 18 um in all
@pytest.mark.parametrize("row_width, rows", [(18000, [["a0", "a1", "b0", "b1"]]),
                                             (17500, [["a0", "a1"], ["b0", "b1"]]),
                                             (13000, [["a0", "a1"], ["b0", "b1"]])])
def test_a_long_group_is_cut_only_between_runs_of_identical_devices(row_width, rows):
    footprints = [nmos("a0", "g"), nmos("a1", "g"), nmos("b0", "g", 4000), nmos("b1", "g", 4000)]

    placement = place_rows(footprints, TAPS, "vss", pitch=PITCH, row_width=row_width, strip=1000)

    assert [row.names for row in placement.rows] == rows


def test_stacked_nmos_rows_share_the_strip_between_them():
    footprints = [nmos("a0", "a"), nmos("a1", "a"), nmos("b0", "b", 6000), pmos("p0", "vdd")]

    placement = place_rows(footprints, TAPS, "vss", pitch=PITCH, row_width=8000, strip=1000)

    lower, upper, pmos_row = placement.rows
    assert [lower.names, upper.names] == [["a0", "a1"], ["b0"]]
    assert len(lower.strips) == 2 and len(upper.strips) == 1
    shared = lower.strips[1]
    assert lower.box[3] + 1000 <= shared[1] and shared[3] + 1000 <= upper.box[1]
    assert upper.box[1] - lower.box[3] < 4000
    assert shared[0] <= min(lower.box[0], upper.box[0]) and shared[2] >= max(lower.box[2], upper.box[2])
    assert pmos_row.well[1] - upper.strips[0][3] >= 4000
    # half a 2.5 um row, a gap and at most a pitch of rounding
    assert farthest(placement, footprints[:3]) <= 2750


def test_neighbouring_tall_groups_share_a_column():
    footprints = [tall("a0", "a"), tall("a1", "a"), tall("b0", "b")]

    placement = place_rows(footprints, TAPS, "vss", pitch=PITCH, strip=1000, reach=19500)

    assert len(placement.rows[0].columns) == 3


def test_device_beyond_reach_of_any_tie_is_refused():
    with pytest.raises(ValueError, match="too large"):
        place_rows([tall("big", width=40000)], TAPS, "vss", pitch=PITCH, row_width=60000, strip=1000, reach=19500)


def test_reach_without_room_for_a_device_is_refused():
    with pytest.raises(ValueError, match="reach"):
        place_rows([nmos("a")], TAPS, "vss", pitch=PITCH, strip=1000, reach=1500)
