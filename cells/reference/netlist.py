"""Write cells/reference/reference.spice from cells/reference/sizes.toml."""

import sys
import tomllib
from pathlib import Path

here = Path(__file__).resolve().parent
sys.path.insert(0, str(here.parents[1]))

from cuecells.sizing.reference_circuit import NAME, PORTS, subcircuit  # noqa: E402


def main() -> int:
    sizes = tomllib.loads((here / "sizes.toml").read_text())
    devices = sizes.get("device")
    if not devices:
        raise SystemExit("cells/reference/sizes.toml lists no devices")
    design = sizes["design"]
    text = (
        "* reference: all-MOS subthreshold voltage reference on vin_low\n"
        "* Written by cells/reference/netlist.py from cells/reference/sizes.toml; do not edit.\n"
        f"* K = {design['k']:g}, K' = {design['k_prime']:.4g}\n"
        + subcircuit(devices, NAME, PORTS)
    )
    (here / "reference.spice").write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
