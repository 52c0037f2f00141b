import os
import subprocess
from pathlib import Path

import pytest

from test_layout_cell import KIT, PROBE, read_gds

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "cells" / "reference" / "sizes.toml"
PORTS = {"vin_low", "vref", "pbias", "nbias", "vss"}


def run_layout(gds, sizes=SIZES):
    command = ["klayout", "-zz", "-rd", f"sizes={sizes}", "-rd", f"gds={gds}", "-r", str(ROOT / "cells" / "reference" / "layout.py")]
    return subprocess.run(command, cwd=gds.parent, env={**os.environ, "KLAYOUT_PATH": str(KIT)},
                          capture_output=True, text=True, timeout=300)


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="the committed sizes give mh a width of 0.25 um, under the sg13_hv_nmos minimum of 0.3 um")
def test_reference_from_committed_sizes_has_its_ports_on_grid(tmp_path):
    gds = tmp_path / "reference.gds"
    probe = tmp_path / "probe.py"
    probe.write_text(PROBE)

    result = run_layout(gds)
    assert result.returncode == 0, result.stderr
    lines = read_gds(gds, probe).splitlines()

    assert "top reference" in lines
    labels = {line.split()[1] for line in lines if line.startswith("label")}
    assert labels == PORTS
    assert "off_grid 0" in lines


def test_unknown_model_writes_no_gds(tmp_path):
    gds = tmp_path / "reference.gds"
    sizes = tmp_path / "sizes.toml"
    sizes.write_text(SIZES.read_text().replace('model = "sg13_lv_nmos"', 'model = "nokit"', 1))

    result = run_layout(gds, sizes)

    assert result.returncode != 0
    assert "nokit" in result.stderr + result.stdout
    assert not gds.exists()
