"""The loop bench's swap of the reference and the amplifier for their extracted netlists."""

import os

import pytest

from cuecells import spec
from cuecells.blocks.regulator import loop

CELLS = """\
.subckt reference vdd vref pbias nbias vss
xm1 vref vref vss vss sg13_lv_nmos w=1u l=1u
.ends reference

.subckt amplifier vdd vref vx gate vss
xm2 gate vx vss vss sg13_lv_nmos w=1u l=1u
.ends amplifier

.subckt regulator vin vout vss
xreference vout vref pbias nbias vss reference
.ends regulator
"""


def _write(folder, name, ports, body="X0 a b c c sg13_lv_nmos w=1u l=1u"):
    path = folder / f"{name}.spice"
    path.write_text(f"* {name}, extracted by Magic\n.subckt {name} {ports}\n{body}\nC0 a 0 1f\n.ends {name}\n")
    return path


@pytest.fixture
def extracted(tmp_path, monkeypatch):
    """Extracted netlists in tmp_path/extracted, newer than layouts in a project root of tmp_path."""
    gds = tmp_path / "build" / "gds"
    gds.mkdir(parents=True)
    folder = tmp_path / "extracted"
    folder.mkdir()
    for name, ports in (("reference", "vdd vref pbias nbias vss"), ("amplifier", "vdd vref vx gate vss")):
        (gds / f"{name}.gds").write_bytes(b"")
        path = _write(folder, name, ports)
        stamp = (gds / f"{name}.gds").stat().st_mtime
        os.utime(path, (stamp + 10, stamp + 10))
    monkeypatch.setattr(loop, "ROOT", tmp_path)
    return folder


def test_both_cells_are_swapped_and_the_regulator_kept(extracted):
    text = loop.extracted_cells(CELLS, extracted)
    assert "xm1 " not in text and "xm2 " not in text
    assert text.count("C0 a 0 1f") == 2
    assert "xreference vout vref pbias nbias vss reference" in text
    assert text.count(".subckt ") == 3


def test_a_missing_netlist_fails(extracted):
    (extracted / "amplifier.spice").unlink()
    with pytest.raises(loop.measure.MeasureError, match="make extract"):
        loop.extracted_cells(CELLS, extracted)


def test_other_ports_fail(extracted):
    _write(extracted, "amplifier", "vdd vx vref gate vss")
    with pytest.raises(loop.measure.MeasureError, match="ports"):
        loop.extracted_cells(CELLS, extracted)


def test_a_garbled_netlist_fails(extracted):
    (extracted / "reference.spice").write_text("* reference\nX0 a b c c sg13_lv_nmos\n")
    with pytest.raises(loop.measure.MeasureError, match="no subcircuit"):
        loop.extracted_cells(CELLS, extracted)


def test_cells_without_the_subcircuit_fail(extracted):
    with pytest.raises(loop.measure.MeasureError, match="0 subcircuits amplifier"):
        loop.extracted_cells(CELLS.replace("amplifier", "other"), extracted)


def test_a_netlist_older_than_its_layout_fails(extracted):
    stamp = (extracted / "reference.spice").stat().st_mtime
    os.utime(loop.ROOT / "build" / "gds" / "reference.gds", (stamp + 10, stamp + 10))
    with pytest.raises(loop.measure.MeasureError, match="older"):
        loop.extracted_cells(CELLS, extracted)


def test_a_missing_layout_fails(extracted):
    (loop.ROOT / "build" / "gds" / "amplifier.gds").unlink()
    with pytest.raises(loop.measure.MeasureError, match="amplifier.gds"):
        loop.extracted_cells(CELLS, extracted)


def test_a_corner_header_of_another_process_and_temperature():
    corner = spec.Corner("sf_hot", "sf", 1.7, 125.0, {"vlow": 0.5})
    text = loop.corner_header(corner, "100u", 1)
    assert "mos_sf" in text and ".temp 125" in text and ".param vdd=1.7" in text
    assert "res_typ" in text and ".param iload=100u" in text and ".param sink=1" in text
    with pytest.raises(loop.measure.MeasureError):
        loop.corner_header(corner, "100x", 1)
    with pytest.raises(loop.measure.MeasureError):
        loop.corner_header(corner, "100u", 2)
