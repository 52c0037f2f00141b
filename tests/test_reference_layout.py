import subprocess
from pathlib import Path

import pytest

from cuecells import blocks, netlist, sizes_file
from cuecells.layout.cell import upright_groups

ROOT = Path(__file__).resolve().parents[1]
ENTRY = ROOT / "cuecells" / "layout" / "build_cell.py"
FAULT = ROOT / "tests" / "faults" / "k_equals_one.patch"
PORTS = set(blocks.circuit("reference").PORTS)


def ports_on_grid(run_klayout, gds_lines, gds, sizes):
    result = run_klayout(ENTRY, "cell=reference", f"sizes={sizes}", f"gds={gds}", cwd=gds.parent)
    assert result.returncode == 0, result.stderr
    lines = gds_lines(gds)

    assert "top reference" in lines
    labels = {line.split()[1] for line in lines if line.startswith("label")}
    assert labels == PORTS
    assert "off_grid 0" in lines


def test_reference_from_committed_sizes_has_its_ports_on_grid(tmp_path, run_klayout, gds_lines):
    ports_on_grid(run_klayout, gds_lines, tmp_path / "reference.gds", blocks.sizes_path("reference"))


def test_reference_under_the_k_equals_one_fault_builds(tmp_path, run_klayout, gds_lines):
    copy = tmp_path / "cells" / "reference"
    copy.mkdir(parents=True)
    (copy / "sizes.toml").write_text(blocks.sizes_path("reference").read_text())
    patched = subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=tmp_path, capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr

    devices = sizes_file.read(copy / "sizes.toml")["device"]
    names = [device["name"] for device in devices]
    assert names.count("mr1") == 1 and "mr2" not in names
    assert "xmr1 dr vref c c sg13_lv_pmos w=1u l=1u" in netlist.subcircuit(devices, "reference", sorted(PORTS))

    ports_on_grid(run_klayout, gds_lines, tmp_path / "reference.gds", copy / "sizes.toml")


def test_unknown_model_writes_no_gds(tmp_path, run_klayout):
    gds = tmp_path / "reference.gds"
    sizes = tmp_path / "sizes.toml"
    sizes.write_text(blocks.sizes_path("reference").read_text().replace('model = "sg13_lv_nmos"', 'model = "nokit"', 1))

    result = run_klayout(ENTRY, "cell=reference", f"sizes={sizes}", f"gds={gds}")

    assert result.returncode != 0
    assert "unknown device 'nokit'" in result.stderr + result.stdout
    assert not gds.exists()


def test_unknown_block_writes_no_gds(tmp_path, run_klayout):
    gds = tmp_path / "noblock.gds"

    result = run_klayout(ENTRY, "cell=noblock", f"gds={gds}")

    assert result.returncode != 0
    assert "unknown block 'noblock'" in result.stderr + result.stdout
    assert not gds.exists()


def test_units_of_one_mirror_share_one_orientation():
    devices = sizes_file.read(blocks.sizes_path("reference"))["device"]
    upright = upright_groups(devices, blocks.circuit("reference").LAYOUT["turn_length"])
    turns = {}
    for device in devices:
        unit = device["model"], float(device["w"]), float(device["l"]), device["g"]
        turns.setdefault(unit, set()).add((device["group"] or device["name"]) in upright)
    assert {unit: turn for unit, turn in turns.items() if len(turn) > 1} == {}


@pytest.mark.parametrize("length, upright", [(12.0, set()), (12.001, {"bias"})])
def test_a_group_stands_upright_just_past_the_turn_length(length, upright):
    entries = [{"name": "mb1", "group": "bias", "l": 1.5}, {"name": "mres1", "group": "bias", "l": length},
               {"name": "mh", "group": "", "l": 9.0}]
    assert upright_groups(entries, 12.0) == upright
    assert upright_groups(entries, None) == set()
