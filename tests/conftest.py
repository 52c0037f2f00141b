import os
import subprocess
from pathlib import Path

import pytest

from cuecells import blocks, sizes_file

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"

# ports, top cell name and off-grid vertices of a GDS, run inside klayout with -rd gds=FILE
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


def _klayout(script, *options, cwd=None):
    command = ["klayout", "-zz"]
    for option in options:
        command += ["-rd", option]
    command += ["-r", str(script)]
    return subprocess.run(command, cwd=cwd, env={**os.environ, "KLAYOUT_PATH": str(KIT)},
                          capture_output=True, text=True, timeout=300)


@pytest.fixture
def run_klayout():
    """Runs a script in klayout with the kit's PCells; options are -rd NAME=VALUE strings."""
    return _klayout


@pytest.fixture
def gds_lines(tmp_path):
    """Reads a GDS with PROBE: its top cell, labels and off-grid vertex count, as lines."""
    def read(gds):
        probe = tmp_path / "probe.py"
        probe.write_text(PROBE)
        result = _klayout(probe, f"gds={gds}")
        assert result.returncode == 0, result.stderr
        return result.stdout.splitlines()
    return read


@pytest.fixture
def committed_reference():
    """The reference's committed sizes.toml as a table."""
    return sizes_file.read(blocks.sizes_path("reference"))
