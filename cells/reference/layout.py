# Reference layout from cells/reference/sizes.toml; klayout -zz -r cells/reference/layout.py [-rd sizes=F -rd gds=F]
import os
import sys
import tomllib

root = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
sys.path.insert(0, root)

from cuecells.layout.cell import build  # noqa: E402
from cuecells.sizing.reference_circuit import NAME, PORTS  # noqa: E402

sizes_path = globals().get("sizes") or os.path.join(root, "cells", "reference", "sizes.toml")
gds_path = globals().get("gds") or os.path.join(root, "build", "gds", f"{NAME}.gds")

with open(sizes_path, "rb") as handle:
    listed = tomllib.load(handle)
if not listed.get("device"):
    raise ValueError(f"{sizes_path} lists no devices")

# Groups with gates longer than 5 um stand upright. The 64 um units share one tall row framed by
# tie columns for LU.b, and the other NMOS devices fill rows as long as it, or 40 um, which keeps
# the mc and mh runs side by side whatever the PTAT unit count.
os.makedirs(os.path.dirname(os.path.abspath(gds_path)), exist_ok=True)
build(listed["device"], list(PORTS), gds_path, name=NAME, row_width=40.0, tie_strips=True, turn_length=5.0)
