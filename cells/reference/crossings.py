"""Reference at the crossings that CI does not run: every process at both ends of vin_low."""

import sys
import tomllib
from pathlib import Path

here = Path(__file__).resolve().parent
sys.path.insert(0, str(here.parents[1]))

from cuecells.sizing import reference_sim  # noqa: E402
from cuecells.sizing.reference_circuit import ReferenceSizing  # noqa: E402

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
SUPPLIES = (0.45, 0.55)
LIMIT_PPM = 150.0


def main() -> int:
    sizing = ReferenceSizing(**tomllib.loads((here / "sizes.toml").read_text())["sizing"])
    cases = {f"{process}_{int(vin_low * 100)}": (process, vin_low) for process in PROCESSES for vin_low in SUPPLIES}
    reference_sim.CORNERS.update(cases)
    runs = reference_sim.simulate([sizing], Path("build/crossings/reference"), 2, corners=tuple(cases))[0]

    failed = []
    print("case      vin_low  TC ppm/C  vref 27C   least V_DS/4U_T")
    for name, run in runs.items():
        margin = min(run.vds_margins().values())
        print(f"{name:<9} {run.vin_low:6.2f} {run.tc_ppm:9.1f} {run.vref_at(27) * 1e3:8.2f} mV {margin:8.2f}")
        if run.tc_ppm > LIMIT_PPM or margin < 1.0:
            failed.append(name)
    if failed:
        print(f"over the TC limit or under 4 U_T: {', '.join(failed)}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
