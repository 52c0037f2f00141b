# klayout -zz -rd cell=BLOCK -r cuecells/layout/build_cell.py [-rd sizes=F] [-rd gds=F]
# The layout of a block from cells/BLOCK/sizes.toml, written to build/gds/BLOCK.gds.
import os
import sys

root = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
sys.path.insert(0, root)

from cuecells import blocks, sizes_file  # noqa: E402
from cuecells.layout.cell import build  # noqa: E402

if "cell" not in globals():
    raise ValueError("name the block with -rd cell=BLOCK")
circuit = blocks.circuit(cell)
sizes_path = globals().get("sizes") or str(blocks.sizes_path(cell))
gds_path = globals().get("gds") or os.path.join(root, "build", "gds", f"{circuit.NAME}.gds")

listed = sizes_file.read(sizes_path)
os.makedirs(os.path.dirname(os.path.abspath(gds_path)), exist_ok=True)
build(listed["device"], list(circuit.PORTS), gds_path, name=circuit.NAME, **circuit.LAYOUT)
