import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "studies" / "amplifier_topology.py"
_spec = importlib.util.spec_from_file_location("amplifier_topology", SCRIPT)
study = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(study)


def sweep(gate_slope=-100.0, points=5, step=0.001):
    """Rows of vd, gate, comp, sp, sn, isupply with gate falling at gate_slope V/V."""
    vd = (np.arange(points) - points // 2) * step
    return np.column_stack([vd, 0.5 + gate_slope * vd, 0.5 - gate_slope * vd,
                            np.full(points, 0.8), np.full(points, 0.3), np.full(points, 3e-8)])


def test_gain_at_balance_by_hand():
    values = study.balance(sweep(gate_slope=-250.0))
    assert values["gain"] == pytest.approx(250.0, rel=1e-9)
    assert values["gate"] == pytest.approx(0.5) and values["isupply"] == pytest.approx(3e-8)


def test_a_rising_gate_gives_a_negative_gain():
    assert study.balance(sweep(gate_slope=40.0))["gain"] == pytest.approx(-40.0, rel=1e-9)


@pytest.mark.parametrize("table, message", [
    (sweep()[:, :4], "not rows of vd"),
    (sweep(points=2), "not rows of vd"),
    (sweep() + np.array([0.0005, 0, 0, 0, 0, 0]), "not at balance"),
])
def test_garbled_sweeps_fail(table, message):
    with pytest.raises(ValueError, match=message):
        study.balance(table)


def test_a_figure_that_is_not_a_number_fails():
    table = sweep()
    table[2, 5] = math.nan
    with pytest.raises(ValueError, match="not a number"):
        study.balance(table)


def op_log(path, gm_n=4.6e-7, gds_n=1.1e-8, gm_p=4.2e-7, gds_p=4.7e-10):
    path.write_text(f"@n.xamp.xmna.nsg13_lv_nmos[gm] = {gm_n}\n@n.xamp.xmna.nsg13_lv_nmos[gds] = {gds_n}\n"
                    f"@n.xamp.xmpa.nsg13_lv_pmos[gm] = {gm_p}\n@n.xamp.xmpa.nsg13_lv_pmos[gds] = {gds_p}\n")
    return path


def test_intrinsic_gains_by_hand(tmp_path):
    gains = study.intrinsic_gains(op_log(tmp_path / "ngspice.log", gm_n=4e-7, gds_n=1e-8, gm_p=4e-7, gds_p=5e-10))
    assert gains == {"xmna": pytest.approx(40.0), "xmpa": pytest.approx(800.0)}


def test_intrinsic_gain_without_output_conductance_fails(tmp_path):
    with pytest.raises(ValueError, match="xmpa: gm"):
        study.intrinsic_gains(op_log(tmp_path / "ngspice.log", gds_p=0))


def test_intrinsic_gain_with_a_missing_line_fails(tmp_path):
    log = tmp_path / "ngspice.log"
    log.write_text("@n.xamp.xmna.nsg13_lv_nmos[gm] = 4e-7\n")
    with pytest.raises(study.SpiceError, match="expected one"):
        study.intrinsic_gains(log)


def test_cases_read_process_and_temperature():
    assert study.cases("tt:27,ss:-40") == [("tt", 27.0), ("ss", -40.0)]


@pytest.mark.parametrize("text", ["nokit:27", "tt", "tt:hot"])
def test_garbled_cases_fail(text):
    with pytest.raises(ValueError, match="not a case"):
        study.cases(text)
