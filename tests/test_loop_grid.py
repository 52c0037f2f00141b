"""The loop grid study's cases, sizes and verdict, with the loop bench stubbed."""

import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "studies" / "loop_grid.py"
_spec = importlib.util.spec_from_file_location("loop_grid", SCRIPT)
study = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(study)


def _stub(monkeypatch, tmp_path, margins):
    """loop.run stand-in giving margins[label] as (pm, gm), or an error for None."""
    monkeypatch.setattr(study, "FOLDER", tmp_path)

    def run(folder, header, cells, step=True):
        pm_gm = margins[Path(folder).name.rsplit("_", 2)[0]]
        if pm_gm is None:
            raise study.loop.measure.MeasureError("no regulating operating point")
        pm, gm = pm_gm
        return {"loop_gain_db": 80.0, "ugf_hz": 3e4, "pm_deg": pm, "gain_margin_db": gm,
                "stable": study.loop.measure.stable(pm, gm)}

    monkeypatch.setattr(study.loop, "run", run)


ARGS = ["--cells", "schematic", "--process", "sf", "--temp", "125", "--load", "100u_sink"]


def test_every_tap_with_its_passives(monkeypatch, tmp_path, capsys):
    _stub(monkeypatch, tmp_path, {f"sf_{tap}V_125C_bcs": (50.0, 12.0) for tap in ("1.3", "1.5", "1.7")})
    assert study.main(ARGS + ["--passives", "bcs"]) == 0
    out = capsys.readouterr().out
    assert "sf_1.7V_125C_bcs" in out and "3 cases, 0 unstable, 0 without a result" in out


@pytest.mark.parametrize("margins", [(-0.1, 3.0), (3.0, -0.1)])
def test_one_unstable_point_fails(monkeypatch, tmp_path, capsys, margins):
    _stub(monkeypatch, tmp_path, {"sf_1.3V_125C": (50.0, 12.0), "sf_1.5V_125C": margins,
                                  "sf_1.7V_125C": (50.0, 12.0)})
    assert study.main(ARGS) == 1
    assert "1 unstable" in capsys.readouterr().out


def test_a_point_without_a_result_fails(monkeypatch, tmp_path, capsys):
    _stub(monkeypatch, tmp_path, {"sf_1.3V_125C": (50.0, 12.0), "sf_1.5V_125C": None, "sf_1.7V_125C": (50.0, 12.0)})
    assert study.main(ARGS) == 1
    assert "1 without a result" in capsys.readouterr().out


def test_a_size_the_sizing_lacks_fails():
    with pytest.raises(SystemExit, match="no miller_length"):
        study.regulator_text({"miller_length": "400"})


def test_a_size_change_reaches_the_netlist():
    assert "xrmiller miller_rc comp vss rhigh w=0.5u l=300u" in study.regulator_text({"miller_resistor_l_um": "300"})
