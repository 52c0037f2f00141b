import json
import os
from pathlib import Path

import pytest

from cuecells import kit
from cuecells.kit import SG13G2
from cuecells.layout import devices

TECH_FILE = (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
             / "sg13g2_pycell_lib" / "sg13g2_tech_mod.json")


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
    with pytest.raises(ValueError, match="unknown kit 'nokit'"):
        kit.kit("nokit")
    with pytest.raises(ValueError, match="no rule 'M9.z'"):
        SG13G2.rule("M9.z")
    with pytest.raises(ValueError, match="no layer 'Metal9'"):
        SG13G2.layer("Metal9")


def test_unknown_device_is_an_error():
    with pytest.raises(ValueError, match="unknown device 'nokit'"):
        kit.device_type("nokit")
    with pytest.raises(ValueError, match="unknown device 'nokit'"):
        kit.check_size("nokit", 1.0, 1.0, 1)


def test_unknown_model_section_is_an_error():
    assert kit.library_line("sg13_hv_pmos", kit.section("sf")) == ".lib cornerMOShv.lib mos_sf"
    with pytest.raises(ValueError, match="unknown model section 'mos_nokit'"):
        kit.section("nokit")
    with pytest.raises(ValueError, match="unknown model section 'nokit'"):
        kit.library_line("sg13_lv_nmos", "nokit")


def test_device_table_holds_the_kit_pcell_limits():
    parameters = json.loads(TECH_FILE.read_text())["pcells"]
    for model, kind in kit.DEVICES.items():
        assert parameters[f"{kind.pcell}_minW"] == f"{kind.min_w_um:.2f}u", model
        assert parameters[f"{kind.pcell}_minL"] == f"{kind.min_l_um:.2f}u", model


@pytest.mark.parametrize("model", ["sg13_hv_nmos", "sg13_hv_pmos"])
def test_hv_width_on_each_side_of_the_kit_limit(model):
    kit.check_size(model, 0.30, 0.45, 1)
    with pytest.raises(ValueError, match="under the minimum 0.3 um"):
        kit.check_size(model, 0.295, 0.45, 1)


@pytest.mark.parametrize("model", ["sg13_lv_nmos", "sg13_lv_pmos"])
def test_lv_width_on_each_side_of_the_kit_limit(model):
    kit.check_size(model, 0.15, 0.13, 1)
    with pytest.raises(ValueError, match="under the minimum 0.15 um"):
        kit.check_size(model, 0.145, 0.13, 1)


@pytest.mark.parametrize("model, least", [("sg13_lv_nmos", 0.13), ("sg13_hv_nmos", 0.45), ("sg13_hv_pmos", 0.40)])
def test_length_on_each_side_of_the_kit_limit(model, least):
    kit.check_size(model, 1.0, least, 1)
    with pytest.raises(ValueError, match=f"under the minimum {least} um"):
        kit.check_size(model, 1.0, round(least - 0.005, 3), 1)


def test_short_finger_off_10_nm_is_refused():
    kit.check_size("sg13_lv_nmos", 0.29, 0.13, 1)
    with pytest.raises(ValueError, match="multiple of 10 nm"):
        kit.check_size("sg13_lv_nmos", 0.295, 0.13, 1)
    kit.check_size("sg13_lv_nmos", 0.305, 0.13, 1)


def test_fingers_under_the_minimum_are_refused():
    kit.check_size("sg13_hv_nmos", 0.6, 0.45, 2)
    with pytest.raises(ValueError, match="finger width 0.295 um is under the minimum 0.3 um"):
        kit.check_size("sg13_hv_nmos", 0.59, 0.45, 2)


def test_fingers_that_share_width_off_grid_are_refused():
    with pytest.raises(ValueError, match="off the 5 nm grid"):
        kit.check_size("sg13_lv_nmos", 1.0, 1.0, 3)
    with pytest.raises(ValueError, match="positive integer"):
        kit.check_size("sg13_lv_nmos", 1.0, 1.0, 0)


def test_taps_under_their_minimum_are_refused_before_the_pcell():
    with pytest.raises(ValueError, match="0.78"):
        devices.tap(None, "ptap1", 20.0, 0.775)
    with pytest.raises(ValueError, match="NBL.a"):
        devices.tap(None, "ntap1", 0.995, 20.0)
    with pytest.raises(ValueError, match="unknown tap 'nokit'"):
        devices.tap(None, "nokit")
