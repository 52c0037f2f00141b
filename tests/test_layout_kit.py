import pytest

from cuecells.layout import devices
from cuecells.layout.kit import SG13G2, kit


def test_grid_and_rules_in_database_units():
    assert SG13G2.grid_nm == 5
    assert SG13G2.snap(1237) == 1235
    assert SG13G2.snap(1238) == 1240
    assert SG13G2.nm(0.16) == 160
    assert SG13G2.rule("M1.b") == 180
    assert SG13G2.rule("M2.c") == 5
    assert SG13G2.rule("LU.b") == 20000


def test_layers_match_the_kit_map():
    assert SG13G2.layer("GatPoly").pair == (5, 0)
    assert SG13G2.layer("Metal1.text").pair == (8, 25)
    assert SG13G2.layer("Metal2.pin").pair == (10, 2)
    assert SG13G2.layer("ThickGateOx").pair == (44, 0)
    assert SG13G2.layer("TopMetal1").pair == (126, 0)


def test_unknown_names_are_errors():
    with pytest.raises(ValueError):
        kit("nokit")
    with pytest.raises(ValueError):
        SG13G2.rule("M9.z")
    with pytest.raises(ValueError):
        SG13G2.layer("Metal9")


def test_unknown_device_is_an_error():
    with pytest.raises(ValueError, match="nokit"):
        devices.device_type("nokit")
    with pytest.raises(ValueError, match="nokit"):
        devices.check_size("nokit", 1.0, 1.0, 1)


def test_short_finger_off_10_nm_is_refused():
    devices.check_size("sg13_lv_nmos", 0.29, 0.13, 1)
    with pytest.raises(ValueError, match="10 nm"):
        devices.check_size("sg13_lv_nmos", 0.295, 0.13, 1)
    devices.check_size("sg13_lv_nmos", 0.305, 0.13, 1)


def test_sizes_under_the_minimum_are_refused():
    with pytest.raises(ValueError, match="finger"):
        devices.check_size("sg13_hv_nmos", 0.5, 0.45, 2)
    with pytest.raises(ValueError, match="minimum"):
        devices.check_size("sg13_hv_pmos", 1.0, 0.35, 1)
    devices.check_size("sg13_hv_pmos", 1.0, 0.40, 1)


def test_fingers_that_share_width_off_grid_are_refused():
    with pytest.raises(ValueError, match="grid"):
        devices.check_size("sg13_lv_nmos", 1.0, 1.0, 3)
    with pytest.raises(ValueError, match="positive integer"):
        devices.check_size("sg13_lv_nmos", 1.0, 1.0, 0)


def test_taps_under_their_minimum_are_refused_before_the_pcell():
    with pytest.raises(ValueError, match="0.78"):
        devices.tap(None, "ptap1", 20.0, 0.775)
    with pytest.raises(ValueError, match="NBL.a"):
        devices.tap(None, "ntap1", 0.995, 20.0)
    with pytest.raises(ValueError, match="nokit"):
        devices.tap(None, "nokit")
