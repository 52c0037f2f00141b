import os
import subprocess
import tomllib
from pathlib import Path

import pytest

from cuecells.layout.cell import validate

CASES = Path(__file__).parent / "cases"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"


def run_build(sizes, gds, *options):
    command = ["klayout", "-zz", "-rd", f"sizes={sizes}", "-rd", f"gds={gds}", *options, "-r", str(CASES / "layout_build.py")]
    return subprocess.run(command, env={**os.environ, "KLAYOUT_PATH": str(KIT)}, capture_output=True, text=True, timeout=300)


def read_gds(gds, script):
    """Run a klayout.db script on gds in klayout; its stdout."""
    result = subprocess.run(["klayout", "-zz", "-rd", f"gds={gds}", "-r", str(script)],
                            env={**os.environ, "KLAYOUT_PATH": str(KIT)}, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr
    return result.stdout


def listed(name):
    with open(CASES / name, "rb") as handle:
        return tomllib.load(handle)


def test_unknown_device_fails_before_any_gds(tmp_path):
    gds = tmp_path / "nokit.gds"

    result = run_build(CASES / "layout_nokit.toml", gds)

    assert result.returncode != 0
    assert "ValueError" in result.stderr + result.stdout
    assert "nokit" in result.stderr + result.stdout
    assert not gds.exists()


def test_unknown_device_in_plain_python():
    sizes = listed("layout_nokit.toml")

    with pytest.raises(ValueError, match="nokit"):
        validate(sizes["device"], sizes["ports"])


def test_nmos_body_off_the_substrate_is_refused():
    sizes = listed("layout_mirror.toml")
    sizes["device"][0]["b"] = "nbias"

    with pytest.raises(ValueError, match="body"):
        validate(sizes["device"], sizes["ports"])


def test_port_on_no_device_is_refused():
    sizes = listed("layout_mirror.toml")

    with pytest.raises(ValueError, match="vref"):
        validate(sizes["device"], sizes["ports"] + ["vref"])


def test_missing_terminal_is_refused():
    sizes = listed("layout_mirror.toml")
    del sizes["device"][1]["g"]

    with pytest.raises(ValueError, match="lacks g"):
        validate(sizes["device"], sizes["ports"])


def test_multiplier_is_refused():
    sizes = listed("layout_mirror.toml")
    sizes["device"][1]["m"] = 2

    with pytest.raises(ValueError, match="repeat"):
        validate(sizes["device"], sizes["ports"])


PROBE = """
import klayout.db as db
layout = db.Layout()
layout.read(gds)
top = layout.top_cell()
labels = {}
off_grid = 0
for index in layout.layer_indexes():
    info = layout.get_info(index)
    for shape in top.shapes(index).each():
        if shape.is_text():
            labels.setdefault(shape.text.string, set()).add((info.layer, info.datatype))
    for item in top.begin_shapes_rec(index):
        shape = item.shape()
        if shape.is_text():
            continue
        polygon = shape.polygon.transformed(item.trans())
        off_grid += sum(1 for point in polygon.each_point_hull() if point.x % 5 or point.y % 5)
print("top", top.name)
for name, layers in sorted(labels.items()):
    print("label", name, " ".join(f"{a}/{b}" for a, b in sorted(layers)))
print("off_grid", off_grid)
"""


def test_mirror_cell_has_labelled_ports_on_grid(tmp_path):
    gds = tmp_path / "mirror.gds"
    probe = tmp_path / "probe.py"
    probe.write_text(PROBE)

    result = run_build(CASES / "layout_mirror.toml", gds)
    assert result.returncode == 0, result.stderr
    lines = read_gds(gds, probe).splitlines()

    assert "top mirror" in lines
    labels = {line.split()[1]: line.split()[2:] for line in lines if line.startswith("label")}
    assert set(labels) == set(listed("layout_mirror.toml")["ports"])
    assert all(layers == ["10/25"] for layers in labels.values())
    assert "off_grid 0" in lines


def test_long_row_without_inner_tie_fails_lu_b(tmp_path):
    gds = tmp_path / "long.gds"

    result = run_build(CASES / "layout_long_row.toml", gds, "-rd", "row_width=90")

    assert result.returncode != 0
    assert "LU.b" in result.stderr + result.stdout
    assert not gds.exists()


def test_long_row_split_by_the_placer_passes(tmp_path):
    gds = tmp_path / "long.gds"

    result = run_build(CASES / "layout_long_row.toml", gds)

    assert result.returncode == 0, result.stderr
    assert gds.exists()


def test_long_row_with_tie_strips_passes_lu_b(tmp_path):
    gds = tmp_path / "long.gds"

    result = run_build(CASES / "layout_long_row.toml", gds, "-rd", "row_width=90", "-rd", "tie_strips=1")

    assert result.returncode == 0, result.stderr
    assert gds.exists()


TURNED = """
import sys
sys.path.insert(0, root)
import klayout.db as db
from cuecells.layout import devices
from cuecells.layout.kit import SG13G2
layout = db.Layout()
layout.dbu = SG13G2.dbu_um
flat = devices.mos(layout, "sg13_lv_nmos", 0.5, 16.0)
device = devices.turned(layout, flat)
metal = db.Region(device.cell.begin_shapes_rec(layout.layer(8, 0))).merged()
for terminal, box in sorted(device.terminals.items()):
    inside = (db.Region(db.Box(*box)) - metal).is_empty()
    centre = ((box[0] + box[2]) // 2, (box[1] + box[3]) // 2)
    print(terminal, inside, centre[0] % 500 == 0 or terminal != "G", centre[1] % 500 == 0 or terminal != "G")
bbox = device.cell.bbox()
print("box", device.box == (bbox.left, bbox.bottom, bbox.right, bbox.top))
print("upright", bbox.height() > bbox.width())
"""


def test_turned_device_keeps_its_terminals_on_its_metal(tmp_path):
    script = tmp_path / "turned.py"
    script.write_text(TURNED)

    result = subprocess.run(["klayout", "-zz", "-rd", f"root={CASES.parent.parent}", "-r", str(script)],
                            env={**os.environ, "KLAYOUT_PATH": str(KIT)}, capture_output=True, text=True, timeout=300)

    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert [line.split()[0] for line in lines[:3]] == ["D", "G", "S"]
    assert all(line.split()[1:] == ["True", "True", "True"] for line in lines[:3])
    assert "box True" in lines and "upright True" in lines
