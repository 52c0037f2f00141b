import os
import re
import subprocess
from pathlib import Path

from test_layout_cell import KIT, PROBE, read_gds

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "cells" / "reference" / "sizes.toml"
PORTS = {"vin_low", "vref", "pbias", "nbias", "vss"}


def run_layout(gds, sizes=SIZES):
    command = ["klayout", "-zz", "-rd", f"sizes={sizes}", "-rd", f"gds={gds}", "-r", str(ROOT / "cells" / "reference" / "layout.py")]
    return subprocess.run(command, cwd=gds.parent, env={**os.environ, "KLAYOUT_PATH": str(KIT)},
                          capture_output=True, text=True, timeout=300)


def ports_on_grid(gds, sizes=SIZES):
    probe = gds.parent / "probe.py"
    probe.write_text(PROBE)

    result = run_layout(gds, sizes)
    assert result.returncode == 0, result.stderr
    lines = read_gds(gds, probe).splitlines()

    assert "top reference" in lines
    labels = {line.split()[1] for line in lines if line.startswith("label")}
    assert labels == PORTS
    assert "off_grid 0" in lines


def test_reference_from_committed_sizes_has_its_ports_on_grid(tmp_path):
    ports_on_grid(tmp_path / "reference.gds")


def test_reference_with_as_many_mf_as_mr_units_builds(tmp_path):
    devices = SIZES.read_text().split("[[device]]")
    references = sum('name = "mr' in device for device in devices)
    kept = [device for device in devices if int((re.findall(r'name = "mf(\d+)"', device) or [0])[0]) <= references]
    sizes = tmp_path / "sizes.toml"
    sizes.write_text("[[device]]".join(kept))
    assert sum('name = "mf' in device for device in kept) == references

    ports_on_grid(tmp_path / "reference.gds", sizes)


def test_unknown_model_writes_no_gds(tmp_path):
    gds = tmp_path / "reference.gds"
    sizes = tmp_path / "sizes.toml"
    sizes.write_text(SIZES.read_text().replace('model = "sg13_lv_nmos"', 'model = "nokit"', 1))

    result = run_layout(gds, sizes)

    assert result.returncode != 0
    assert "nokit" in result.stderr + result.stdout
    assert not gds.exists()
