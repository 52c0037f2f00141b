# klayout -zz -r tests/cases/layout_build.py -rd sizes=FILE.toml -rd gds=OUT.gds [-rd row_width=UM]
import os
import sys
import tomllib

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
from cuecells.layout.cell import build

with open(sizes, "rb") as handle:
    listed = tomllib.load(handle)
options = {"row_width": float(row_width)} if "row_width" in globals() else {}
build(listed["device"], listed["ports"], gds, **options)
