import math

import pytest

from cuecells.layout.checks import farthest_from_ties
from cuecells.layout.place import Footprint, place_rows

PITCH = 500
TAPS = {"ptap": Footprint("ptap", "ptap", (0, 0, 1000, 1000)),
        "ntap": Footprint("ntap", "ntap", (0, 0, 1000, 1000), well=(-240, -240, 1240, 1240))}


def nmos(name, group="", width=2000):
    return Footprint(name, "nmos", (-100, -700, width, 1800), group=group)


def pmos(name, body, group="", width=2000, top=1800):
    return Footprint(name, "pmos", (-300, -700, width, top), well=(-310, -310, width - 370, top - 490), group=group,
                     body=body)


def extent(row):
    boxes = shapes(row)
    return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))


def shapes(row):
    return [row.box] + [box for box in [row.well, *row.strips, *row.columns] if box]


def apart(first, second):
    """The larger of the x and y gaps between two boxes; negative where they overlap."""
    return max(second[0] - first[2], first[0] - second[2], second[1] - first[3], first[1] - second[3])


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
    assert apart(placement.rows[0].well, placement.rows[1].well) >= 4000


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
    assert apart(extent(nmos_row), pmos_row.well) >= 4000


def test_tie_strips_keep_a_long_group_whole():
    units = [nmos(f"u{k}", "units") for k in range(12)]

    split = place_rows(units, TAPS, "vss", pitch=PITCH, row_width=16000)
    whole = place_rows(units + [nmos("lone")], TAPS, "vss", pitch=PITCH, row_width=16000, strip=1000)

    assert len(split.rows) > 1
    assert [set(row.names) for row in whole.rows] == [{f"u{k}" for k in range(12)}, {"lone"}]


def test_negative_strip_is_refused():
    with pytest.raises(ValueError, match="strip"):
        place_rows([nmos("a")], TAPS, "vss", strip=-5)



def tall(name, group="", width=2000, top=40000):
    # 40 um is out of reach of both strips, with its middle 21.85 um from each
    return Footprint(name, "nmos", (0, -700, width, top), group=group)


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

    first, second, pmos_row = placement.rows
    assert [first.names, second.names] == [["a0", "a1"], ["b0"]]
    # the wider row goes in first and the other lands on its top strip
    lower, upper = sorted((first, second), key=lambda row: row.box[1])
    assert upper is first
    assert len(lower.strips) == 2 and len(upper.strips) == 1
    shared = lower.strips[1]
    assert lower.box[3] + 1000 <= shared[1] and shared[3] + 1000 <= upper.box[1]
    assert upper.box[1] - lower.box[3] < 4000
    assert shared[0] <= min(lower.box[0], upper.box[0]) and shared[2] >= max(lower.box[2], upper.box[2])
    assert apart(extent(lower), pmos_row.well) >= 4000 and apart(extent(upper), pmos_row.well) >= 4000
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


def test_small_rows_stand_side_by_side_a_channel_apart():
    footprints = [pmos("p1", "a"), pmos("p2", "b"), pmos("p3", "c")]

    placement = place_rows(footprints, TAPS, "vss", pitch=PITCH, row_width=24000, channel=2000)

    wells = sorted((row.well for row in placement.rows), key=lambda well: well[0])
    assert len({well[1] for well in wells}) == 1
    assert all(2000 <= second[0] - first[2] < 2000 + PITCH for first, second in zip(wells, wells[1:]))


def test_packed_rows_keep_the_channel_between_them():
    footprints = [pmos(f"p{k}", f"w{k % 4}", width=1000 + 700 * k, top=1800 + 900 * (k % 3)) for k in range(9)]
    footprints += [nmos(f"n{k}", f"g{k % 3}", width=1000 + 1500 * k) for k in range(5)]

    placement = place_rows(footprints, TAPS, "vss", pitch=PITCH, row_width=12000, channel=2000, strip=1000)

    def on_strip(upper, lower):
        # a gap and at most a pitch of rounding over the lower row's top strip
        strip = lower.strips[-1]
        return 0 < upper.box[1] - strip[3] <= 1000 + PITCH and strip[0] <= upper.box[0] and upper.box[2] <= strip[2]

    rows = placement.rows
    shared = 0
    for index, first in enumerate(rows):
        for second in rows[index + 1:]:
            if {first.kind, second.kind} == {"nmos"} and (on_strip(first, second) or on_strip(second, first)):
                shared += 1
                continue
            assert min(apart(a, b) for a in shapes(first) for b in shapes(second)) >= 2000, (first.names, second.names)
    assert shared >= 1
    assert all(x % PITCH == 0 and y % PITCH == 0 for x, y in placement.origins.values())


def test_channel_off_the_pitch_is_refused():
    with pytest.raises(ValueError, match="multiples of the pitch"):
        place_rows([nmos("a")], TAPS, "vss", pitch=PITCH, channel=2200)


# A 2.3 um device after the tap and a gap: its far corners lie 3.5 um across and 0.8 um below
# the tap's box, sampled on the pitch.
ONE_TAP = math.hypot(3500, 800) + PITCH / math.sqrt(2)


@pytest.mark.parametrize("reach, taps", [(math.ceil(ONE_TAP), 1), (math.floor(ONE_TAP), 2), (None, 2)])
def test_a_row_within_reach_of_one_tap_gets_one(reach, taps):
    placement = place_rows([pmos("p", "vdd")], TAPS, "vss", pitch=PITCH, tap_reach=reach)

    row = placement.rows[0]
    assert [placement.kinds[name] for name in row.names].count("ntap") == taps
    assert placement.kinds[row.names[0]] == "ntap"


# The high device reaches 10 um above the tap's box and the low one 9.7 um below it, once the
# tap is centred on the high one; one tap needs 12.6 um, and a tap at each end 11 um.
@pytest.mark.parametrize("order", [("low", "high"), ("high", "low")])
@pytest.mark.parametrize("reach, taps", [(13000, 1), (11500, 2)])
def test_the_tallest_device_decides_the_taps_in_either_order(order, reach, taps):
    sizes = {"low": 1800, "high": 20000}
    footprints = [pmos(name, "vdd", "pair", top=sizes[name]) for name in order]
    lows = [pmos(name, "vdd", "pair") for name in ("low0", "low1")]

    placement = place_rows(footprints, TAPS, "vss", pitch=PITCH, tap_reach=reach)
    control = place_rows(lows, TAPS, "vss", pitch=PITCH, tap_reach=reach)

    assert [placement.kinds[name] for name in placement.rows[0].names].count("ntap") == taps
    assert [control.kinds[name] for name in control.rows[0].names].count("ntap") == 1


def test_end_taps_stand_centred_on_tall_devices():
    footprints = [pmos(f"t{k}", "vdd", "units", top=20000) for k in range(3)]

    placement = place_rows(footprints, TAPS, "vss", pitch=PITCH)

    row = placement.rows[0]
    device_middle = placement.origins["t0"][1] + (-700 + 20000) / 2
    for name in (row.names[0], row.names[-1]):
        assert abs(placement.origins[name][1] + 500 - device_middle) <= PITCH
    assert row.well[1] <= placement.origins["t0"][1] - 310 and row.well[3] >= placement.origins["t0"][1] + 20000 - 490


def test_device_out_of_reach_of_both_taps_is_refused():
    with pytest.raises(ValueError, match="out of reach of the taps"):
        place_rows([pmos("tall", "vdd", top=30000)], TAPS, "vss", pitch=PITCH, tap_reach=10000)


def test_tap_reach_without_room_for_a_device_is_refused():
    with pytest.raises(ValueError, match="tap reach"):
        place_rows([pmos("p", "vdd")], TAPS, "vss", pitch=PITCH, tap_reach=1500)


# A row 36 um tall between its strips keeps its middle 18 um + a gap + a pitch = 19.5 um from both.
@pytest.mark.parametrize("top, columns", [(35300, 0), (35800, 2)])
def test_tie_columns_only_where_a_point_is_out_of_reach_of_both_strips(top, columns):
    units = [tall(f"t{k}", "units", top=top) for k in range(2)]

    placement = place_rows(units, TAPS, "vss", pitch=PITCH, strip=1000, reach=19500)

    assert len(placement.rows[0].columns) == columns
    assert farthest(placement, units) <= 19500


def test_pmos_groups_are_cut_between_runs_of_identical_devices():
    # the three units and the first wide one would fill a row of 19 um
    footprints = [pmos(f"a{k}", "vdd", "g") for k in range(3)]
    footprints += [pmos(f"b{k}", "vdd", "g", width=3000) for k in range(2)]

    placement = place_rows(footprints, TAPS, "vss", pitch=PITCH, row_width=19000)

    rows = [[name for name in row.names if ":" not in name] for row in placement.rows]
    assert rows == [["a0", "a1", "a2"], ["b0", "b1"]]


@pytest.mark.parametrize("count, rows", [(4, [4]), (5, [3, 2]), (6, [3, 3]), (9, [3, 3, 3])])
def test_a_pmos_run_longer_than_a_row_is_cut_into_near_equal_pieces(count, rows):
    # four units fill a row of 18 um
    units = [pmos(f"u{k}", "vdd", "units") for k in range(count)]

    placement = place_rows(units, TAPS, "vss", pitch=PITCH, row_width=18000)

    assert [len([n for n in row.names if ":" not in n]) for row in placement.rows] == rows
