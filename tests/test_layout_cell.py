import tomllib
from pathlib import Path

import pytest

from cuecells.layout.cell import build, validate

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"


@pytest.fixture
def run_build(run_klayout):
    def build(sizes, gds, *options):
        return run_klayout(CASES / "layout_build.py", f"sizes={sizes}", f"gds={gds}", *options)
    return build


def listed(name):
    with open(CASES / name, "rb") as handle:
        return tomllib.load(handle)


def test_unknown_device_fails_before_any_gds(tmp_path, run_build):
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


def test_channel_under_nw_b1_is_refused(tmp_path):
    sizes = listed("layout_mirror.toml")
    gds = tmp_path / "mirror.gds"

    # 1.75 um, 50 nm short of the PWell between n-wells of different nets
    with pytest.raises(ValueError, match="NW.b1"):
        build(sizes["device"], sizes["ports"], str(gds), channel=1.75)
    assert not gds.exists()


def test_mirror_cell_builds_with_a_two_um_channel(tmp_path, run_build, gds_lines):
    gds = tmp_path / "mirror.gds"

    result = run_build(CASES / "layout_mirror.toml", gds, "channel=2")

    assert result.returncode == 0, result.stderr
    assert "off_grid 0" in gds_lines(gds)


def test_mirror_cell_has_labelled_ports_on_grid(tmp_path, run_build, gds_lines):
    gds = tmp_path / "mirror.gds"

    result = run_build(CASES / "layout_mirror.toml", gds)
    assert result.returncode == 0, result.stderr
    lines = gds_lines(gds)

    assert "top mirror" in lines
    labels = {line.split()[1]: line.split()[2:] for line in lines if line.startswith("label")}
    assert set(labels) == set(listed("layout_mirror.toml")["ports"])
    assert all(layers == ["10/25"] for layers in labels.values())
    assert "off_grid 0" in lines


# A 1 um tall strip of N+ in the substrate, or of P+ in an n-well, from x = 2 um to x = END um,
# with its tie from x = 0 to 1 um; check_ties judges the drawn shapes.
TIES = """
import sys
sys.path.insert(0, root)
import klayout.db as db
from cuecells.kit import SG13G2
from cuecells.layout.cell import check_ties
layout = db.Layout()
layout.dbu = SG13G2.dbu_um
top = layout.create_cell("ties")
def draw(name, *box):
    top.shapes(layout.layer(*SG13G2.layer(name).pair)).insert(db.Box(*box))
end = int(float(end_um) * 1000)
draw("Activ", 0, 0, 1000, 1000)
draw("Activ", 2000, 0, end, 1000)
if rule == "LU.b":
    draw("pSD", -30, -30, 1030, 1030)
else:
    draw("NWell", -1000, -1000, end + 1000, 2000)
    draw("pSD", 1900, -100, end + 100, 1100)
try:
    check_ties(layout, top, {rule})
    print("pass")
except ValueError as error:
    print("fail", error)
"""


# 19.5 um and the 0.18 um of sampling lie inside the 20 um limit; 20.5 um lies past it
@pytest.mark.parametrize("rule", ["LU.a", "LU.b"])
@pytest.mark.parametrize("end_um, verdict", [("20.5", "pass"), ("21.5", "fail")])
def test_drawn_ties_out_of_reach_fail(tmp_path, run_klayout, rule, end_um, verdict):
    script = tmp_path / "ties.py"
    script.write_text(TIES)

    result = run_klayout(script, f"root={ROOT}", f"rule={rule}", f"end_um={end_um}")

    assert result.returncode == 0, result.stderr
    assert result.stdout.split()[0] == verdict, result.stdout
    if verdict == "fail":
        assert f"{rule}: the point" in result.stdout


@pytest.mark.parametrize("case", ["layout_long_row.toml", "layout_pmos_long_row.toml"])
@pytest.mark.parametrize("options", [(), ("row_width=90",)])
def test_long_row_split_by_the_placer_passes(tmp_path, run_build, case, options):
    # NMOS units with substrate ties, or PMOS units with n-well ties, at the rows' ends only: the
    # placer ends each row before a unit lies out of reach of both ties
    gds = tmp_path / "long.gds"

    result = run_build(CASES / case, gds, *options)

    assert result.returncode == 0, result.stderr
    assert gds.exists()


def test_long_row_with_tie_strips_passes_lu_b(tmp_path, run_build):
    gds = tmp_path / "long.gds"

    result = run_build(CASES / "layout_long_row.toml", gds, "row_width=90", "tie_strips=1")

    assert result.returncode == 0, result.stderr
    assert gds.exists()


# Each terminal of a turned 0.5/16 um device: inside its metal, the centre line of a strap on the
# pitch across it, and the routing nodes that the terminal holds.
TURNED = """
import sys
sys.path.insert(0, root)
import klayout.db as db
from cuecells.layout import devices
from cuecells.kit import SG13G2
pitch = 500
layout = db.Layout()
layout.dbu = SG13G2.dbu_um
flat = devices.mos(layout, "sg13_lv_nmos", 0.5, 16.0, pitch=pitch)
device = devices.turned(layout, flat)
metal = db.Region(device.cell.begin_shapes_rec(layout.layer(8, 0))).merged()
for terminal, (x0, y0, x1, y1) in sorted(device.terminals.items()):
    inside = (db.Region(db.Box(x0, y0, x1, y1)) - metal).is_empty()
    nodes = sum(1 for x in range(x0 - x0 % pitch, x1 + 1, pitch) for y in range(y0 - y0 % pitch, y1 + 1, pitch)
                if x0 <= x <= x1 and y0 <= y <= y1)
    print(terminal, inside, (x0 + x1) / 2 % pitch == 0, (y0 + y1) / 2 % pitch == 0, nodes, y1 - y0 > x1 - x0)
bbox = device.cell.bbox()
print("box", device.box == (bbox.left, bbox.bottom, bbox.right, bbox.top))
print("upright", bbox.height() > bbox.width())
"""


def test_turned_device_keeps_its_terminals_on_its_metal_and_the_pitch(tmp_path, run_klayout):
    script = tmp_path / "turned.py"
    script.write_text(TURNED)

    result = run_klayout(script, f"root={ROOT}")

    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    rows = {line.split()[0]: line.split()[1:] for line in lines[:3]}
    assert sorted(rows) == ["D", "G", "S"]
    assert all(row[0] == "True" for row in rows.values())
    # the gate pad centred on a node; each strap upright, its centre line on the pitch, over nodes
    assert rows["G"][1:3] == ["True", "True"] and int(rows["G"][3]) >= 1
    for strap in ("D", "S"):
        assert rows[strap][1] == "True" and rows[strap][4] == "True", strap
        assert int(rows[strap][3]) >= 2, strap
    assert "box True" in lines and "upright True" in lines
