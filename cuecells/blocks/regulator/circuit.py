"""The regulator at schematic level: the reference and the amplifier as cells, the driver, a stand-in
divider and the compensation.

The amplifier drives an LV NMOS sink on gate. An HV NMOS cascode, its gate on vin_high, holds the
sink's drain under the LV limit and far enough above its source to keep it saturated, while the diode-connected HV PMOS above it takes the sink current from vin_high;
the pass device is the same HV PMOS unit repeated, so it carries the mirror ratio times the sink
current into vout. vsense feeds everything else: the divider, the cascode, the compensation and
the supplies of the reference and the amplifier, so that a probe in the joint of vout and vsense
breaks every loop at once. The divider is a stand-in of kit rhigh resistors until the MOS divider
with its trim exists, and the trim inputs are not yet connected.
"""

from dataclasses import asdict, dataclass

from cuecells import blocks, netlist

NAME = "regulator"
TITLE = "regulator: reference, amplifier, driver, stand-in divider and compensation (schematic level)"
PORTS = ("vin_high", "vin_low", "vout", "vsense", "trim0", "trim1", "trim2", "trim3", "vref", "vss")

# vin_low feeds soft start and the trim feeds the divider, neither of which is built yet
UNUSED_PORTS = ("vin_low", "trim0", "trim1", "trim2", "trim3")

GROUPS = {
    "cells": "reference and amplifier",
    "driver": "driver: sink, cascode, mirror and pass device",
    "divider": "stand-in divider (kit rhigh, until the MOS divider is built)",
    "miller": "compensation: gate to comp",
    "shunt": "compensation: xo to ground",
    "output": "compensation: minimum load and output capacitance",
}

LV_N, HV_N, HV_P = "sg13_lv_nmos", "sg13_hv_nmos", "sg13_hv_pmos"

# cap_cmim, per the kit's layout rules
CMIM_FF_PER_UM2 = 1.5


@dataclass(frozen=True)
class RegulatorSizing:
    # driver
    sink_w_um: float = 1.0
    sink_l_um: float = 7.0
    degeneration_l_um: float = 3.0   # rhigh under the sink, 0.5 um wide; 0 for none
    cascode_w_um: float = 8.0
    cascode_l_um: float = 0.5
    cascode_gate: str = "vin_high"   # or vsense
    mirror_w_um: float = 4.0         # HV PMOS unit of the diode and the pass device
    mirror_l_um: float = 0.45
    mirror_ratio: int = 25           # pass units per diode unit

    # stand-in divider, rhigh 0.5 um wide; the sizing sets the lengths
    divider_w_um: float = 0.5
    upper_l_um: float = 300.0
    lower_l_um: float = 314.0

    # compensation: each network a cap_cmim of cap_units squares in series with an rhigh
    miller_cap_units: int = 16
    miller_resistor_l_um: float = 400.0
    shunt_cap_units: int = 16
    shunt_resistor_l_um: float = 154.0
    cap_unit_um: float = 25.0         # side of one cap_cmim square
    network_resistor: str = "rhigh"   # kit model of both networks' resistors
    resistor_w_um: float = 0.5
    minimum_load_l_um: float = 40.0   # rhigh from vout to ground, 0.5 um wide; 0 for none
    output_cap_units: int = 160       # HV NMOS gate capacitors on vout
    output_cap_w_um: float = 10.0
    output_cap_l_um: float = 10.0

    def __post_init__(self):
        for name in ("mirror_ratio",):
            if getattr(self, name) < 1:
                raise ValueError(f"{name} must be at least 1, got {getattr(self, name)}")
        for prefix in ("miller", "shunt"):
            units, length = getattr(self, f"{prefix}_cap_units"), getattr(self, f"{prefix}_resistor_l_um")
            if units < 0 or length < 0:
                raise ValueError(f"{prefix}: negative size")

    @property
    def cap_unit_pf(self) -> float:
        return self.cap_unit_um ** 2 * CMIM_FF_PER_UM2 * 1e-3

    def capacitor_areas_um2(self) -> dict:
        """Drawn area of each compensation capacitor, plates only."""
        unit = self.cap_unit_um ** 2
        return {
            "miller": self.miller_cap_units * unit,
            "shunt": self.shunt_cap_units * unit,
            "output": self.output_cap_units * self.output_cap_w_um * self.output_cap_l_um,
        }

    def values(self) -> dict:
        return asdict(self)


def amplifier_nets(ports=None) -> list[str]:
    """The amplifier's ports as the regulator wires them; vdd is vsense. ports defaults to the cell's."""
    wiring = {"vdd": "vsense", "vref": "vref", "vx": "vx", "pbias": "pbias", "nbias": "nbias",
              "gate": "gate", "comp": "comp", "xo": "xo", "vss": "vss"}
    return [wiring[port] for port in (ports or blocks.circuit("amplifier").PORTS)]


def _network(result, prefix, sizing, top, bottom):
    """A series RC network from top to bottom: cap_cmim squares from top, then an rhigh."""
    units = getattr(sizing, f"{prefix}_cap_units")
    length = getattr(sizing, f"{prefix}_resistor_l_um")
    if units == 0:
        return
    middle = f"{prefix}_rc"
    if length == 0:
        middle = bottom
    for index in range(units):
        result.append(netlist.capacitor(f"c{prefix}{index + 1}", sizing.cap_unit_um, sizing.cap_unit_um,
                                        top, middle, prefix))
    if length:
        result.append(netlist.resistor(f"r{prefix}", sizing.network_resistor, sizing.resistor_w_um, length, middle,
                                       bottom, "vss", prefix))


def devices(sizing: RegulatorSizing, amplifier_ports=None) -> list[dict]:
    """Every element of the cell; amplifier_ports for a study's amplifier other than the cell."""
    s = sizing
    result = [
        netlist.cell("reference", "reference", ["vsense", "vref", "pbias", "nbias", "vss"], "cells"),
        netlist.cell("amplifier", "amplifier", amplifier_nets(amplifier_ports), "cells"),
    ]

    # driver
    sink_source = "ss" if s.degeneration_l_um else "vss"
    result.append(netlist.device("msink", LV_N, s.sink_w_um, s.sink_l_um, "sd", "gate", sink_source, "vss",
                                 "driver"))
    if s.degeneration_l_um:
        result.append(netlist.resistor("rdegeneration", "rhigh", s.resistor_w_um, s.degeneration_l_um, "ss", "vss",
                                       "vss", "driver"))
    result.append(netlist.device("mcascode", HV_N, s.cascode_w_um, s.cascode_l_um, "pg", s.cascode_gate, "sd", "vss",
                                 "driver"))
    result.append(netlist.device("mdiode", HV_P, s.mirror_w_um, s.mirror_l_um, "pg", "pg", "vin_high", "vin_high",
                                 "driver"))
    result += netlist.units("mpass", HV_P, s.mirror_w_um, s.mirror_l_um, "vout", "pg", "vin_high", "vin_high",
                            "driver", s.mirror_ratio)

    # stand-in divider
    result.append(netlist.resistor("rupper", "rhigh", s.divider_w_um, s.upper_l_um, "vsense", "vx", "vss", "divider"))
    result.append(netlist.resistor("rlower", "rhigh", s.divider_w_um, s.lower_l_um, "vx", "vss", "vss", "divider"))

    # compensation
    _network(result, "miller", s, "gate", "comp")
    _network(result, "shunt", s, "xo", "vss")
    if s.minimum_load_l_um:
        result.append(netlist.resistor("rminimum", "rhigh", s.resistor_w_um, s.minimum_load_l_um, "vout", "vss", "vss",
                                       "output"))
    for index in range(s.output_cap_units):
        result.append(netlist.device(f"mcout{index + 1}", HV_N, s.output_cap_w_um, s.output_cap_l_um,
                                     "vss", "vout", "vss", "vss", "output"))
    return result


def netlist_notes(design: dict) -> list[str]:
    notes = ["stand-in divider of kit rhigh resistors, to be replaced by the MOS divider with its trim"]
    if "capacitor_area_um2" in design:
        notes.append("compensation capacitors (um2): " + ", ".join(
            f"{name} {area:g}" for name, area in design["capacitor_area_um2"].items()))
    return notes
