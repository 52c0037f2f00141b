import subprocess
from pathlib import Path

from cuecells import blocks, netlist, sizes_file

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
