# klayout -zz -r tests/cases/layout_build.py -rd sizes=FILE.toml -rd gds=OUT.gds [-rd row_width=UM] [-rd channel=UM]
#   [-rd tie_strips=1] [-rd turn_length=UM]
import os
import sys
import tomllib

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
from cuecells.layout.cell import build

with open(sizes, "rb") as handle:
    listed = tomllib.load(handle)
options = {"row_width": float(row_width)} if "row_width" in globals() else {}
if "channel" in globals():
    options["channel"] = float(channel)
if "tie_strips" in globals():
    options["tie_strips"] = tie_strips == "1"
if "turn_length" in globals():
    options["turn_length"] = float(turn_length)
build(listed["device"], listed["ports"], gds, **options)
