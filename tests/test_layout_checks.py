import pytest

from cuecells.layout.checks import check_tie_distance, farthest_from_ties

LIMIT = 20000
TIE = (0, 0, 1000, 1000)


def test_area_inside_the_limit_passes():
    area = (1000, 0, 19000, 1000)

    assert check_tie_distance([area], [TIE], LIMIT) == pytest.approx(18000)


def test_area_just_past_the_limit_fails():
    # 20.05 um, 50 nm past the limit
    area = (1000, 0, 21050, 1000)

    with pytest.raises(ValueError, match="LU.b"):
        check_tie_distance([area], [TIE], LIMIT)


def test_sampling_margin_is_charged():
    # 19.9 um is inside the limit, but the 0.25 um sampling could hide up to 0.18 um more
    area = (1000, 0, 20900, 1000)

    with pytest.raises(ValueError, match="LU.b: the point"):
        check_tie_distance([area], [TIE], LIMIT)


def test_farthest_area_wins_in_either_order():
    near, far = (2000, 0, 3000, 1000), (1000, 15000, 2000, 16000)

    first = farthest_from_ties([near, far], [TIE])
    second = farthest_from_ties([far, near], [TIE])

    assert first[1] == pytest.approx(second[1])
    assert first[0] == second[0]
    assert first[1] > 15000


def test_nearest_tie_counts_in_either_order():
    area = (20000, 0, 21000, 1000)
    other = (22000, 0, 23000, 1000)

    assert check_tie_distance([area], [TIE, other], LIMIT) == pytest.approx(2000)
    assert check_tie_distance([area], [other, TIE], LIMIT) == pytest.approx(2000)


def test_no_area_fails():
    with pytest.raises(ValueError, match="LU.b: there is no area to check"):
        check_tie_distance([], [TIE], LIMIT)
    with pytest.raises(ValueError, match="no area to measure"):
        farthest_from_ties([], [TIE])


def test_no_tie_fails():
    with pytest.raises(ValueError, match="no tie"):
        check_tie_distance([(0, 0, 1000, 1000)], [], LIMIT)


def test_garbled_area_fails():
    with pytest.raises(ValueError, match="empty"):
        check_tie_distance([(1000, 0, 0, 1000)], [TIE], LIMIT)
