"""The reference's circuit as a list of devices, built from its sizing.

The CTAT pair is an LV NMOS at V_GS = 0 (`mc`) feeding a diode-connected HV NMOS (`mh`), so
node `a` carries the threshold difference with a slope set by K' = S_c / S_h. The PTAT pair is
the follower `mf` (K units, gate `a`, source `vref`) over the diode `mr`, both LV, which puts
vref near (a + n U_T ln K) / (n + 1). The leaker `mc` sits under a self-cascode of the same gate
(`mct`) that holds its drain about U_T ln(1 + ratio) above `a`, so vin_low reaches the CTAT
pair only through the cascode's DIBL. The follower's drain is on vin_low, with about 8 U_T
across it and a 64 um channel that keeps its DIBL small.
"""

from dataclasses import asdict, dataclass, replace

from cuecells import netlist

NAME = "reference"
TITLE = "reference: all-MOS subthreshold voltage reference on vin_low"
PORTS = ("vin_low", "vref", "pbias", "nbias", "vss")
GROUPS = {
    "ctat": "CTAT pair with its cascode",
    "ptat": "PTAT pair",
    "caps": "averaging capacitors",
    "bias_p": "bias source",
}

# Groups with gates longer than 5 um stand upright. The 64 um units share one tall row framed by
# tie columns for LU.b, and the other NMOS devices fill rows as long as it, or 40 um, which keeps
# the mc and mh runs side by side whatever the PTAT unit count.
LAYOUT = {"row_width": 40.0, "tie_strips": True, "turn_length": 5.0}


@dataclass(frozen=True)
class ReferenceSizing:
    ptat_units: int = 6            # mf units, K = ptat_units / ptat_reference_units
    ptat_reference_units: int = 2  # mr units
    hv_width_um: float = 0.3       # mh, sets K'
    ctat_units: int = 4            # parallel (mct, mc, mh) units

    unit_w_um: float = 0.5         # PTAT pair unit
    unit_l_um: float = 64.0
    ctat_w_um: float = 0.5         # mc
    ctat_l_um: float = 3.0
    hv_l_um: float = 0.45
    ctat_cascode_ratio: float = 200.0   # S_mct / S_mc
    cascode_l_um: float = 1.0

    # averaging capacitors, a to vref and vref to vss
    cap_upper_w_um: float = 4.0
    cap_upper_l_um: float = 4.0
    cap_lower_w_um: float = 4.0
    cap_lower_l_um: float = 3.0

    # bias source
    bias_p_w_um: float = 1.0
    bias_p_l_um: float = 4.0
    bias_n_w_um: float = 0.5
    bias_n_l_um: float = 8.0
    bias_ratio: int = 4            # mb4 / mb3
    bias_set_w_um: float = 0.5     # mb5, gate on vref
    bias_set_l_um: float = 64.0
    startup_w_um: float = 0.3
    startup_l_um: float = 4.0

    def __post_init__(self):
        if self.ptat_units < 1 or self.ptat_reference_units < 1:
            raise ValueError("the PTAT pair needs at least one unit on each side")
        if self.hv_width_um <= 0:
            raise ValueError(f"hv_width_um must be positive, got {self.hv_width_um}")

    @property
    def k(self) -> float:
        return self.ptat_units / self.ptat_reference_units

    @property
    def k_prime(self) -> float:
        return (self.ctat_w_um / self.ctat_l_um) / (self.hv_width_um / self.hv_l_um)

    def with_solution(self, ptat_units: int, hv_width_um: float) -> "ReferenceSizing":
        return replace(self, ptat_units=ptat_units, hv_width_um=hv_width_um)

    def values(self) -> dict:
        return asdict(self)


def devices(sizing: ReferenceSizing) -> list[dict]:
    """Every transistor of the cell, ratio devices as repeated units."""
    s = sizing
    lv_n, lv_p, hv_n = "sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos"
    ctat_squares = s.ctat_units * s.ctat_w_um / s.ctat_l_um

    # CTAT pair, units of cascode, leaker and HV diode in parallel
    cascode_w_um = s.ctat_cascode_ratio * ctat_squares / s.ctat_units * s.cascode_l_um
    result = [netlist.device(f"mct{i + 1}", lv_n, cascode_w_um, s.cascode_l_um, "vin_low", "a", "dc", "vss", "ctat", ng=4)
              for i in range(s.ctat_units)]
    result += [netlist.device(f"mc{i + 1}", lv_n, s.ctat_w_um, s.ctat_l_um, "dc", "a", "a", "vss", "ctat")
               for i in range(s.ctat_units)]
    result += [netlist.device(f"mh{i + 1}", hv_n, s.hv_width_um, s.hv_l_um, "a", "a", "vss", "vss", "ctat")
               for i in range(s.ctat_units)]

    # PTAT pair
    result += [netlist.device(f"mf{i + 1}", lv_n, s.unit_w_um, s.unit_l_um, "vin_low", "a", "vref", "vss", "ptat")
               for i in range(s.ptat_units)]
    result += [netlist.device(f"mr{i + 1}", lv_n, s.unit_w_um, s.unit_l_um, "vref", "vref", "vss", "vss", "ptat")
               for i in range(s.ptat_reference_units)]
    result += [
        # averaging capacitors
        netlist.device("ma1", lv_n, s.cap_upper_w_um, s.cap_upper_l_um, "vref", "a", "vref", "vss", "caps"),
        netlist.device("ma2", lv_n, s.cap_lower_w_um, s.cap_lower_l_um, "vss", "vref", "vss", "vss", "caps"),
        # bias source
        netlist.device("mb1", lv_p, s.bias_p_w_um, s.bias_p_l_um, "pbias", "pbias", "vin_low", "vin_low", "bias_p"),
        netlist.device("mb2", lv_p, s.bias_p_w_um, s.bias_p_l_um, "nbias", "pbias", "vin_low", "vin_low", "bias_p"),
        netlist.device("mb3", lv_n, s.bias_n_w_um, s.bias_n_l_um, "nbias", "nbias", "vss", "vss", "bias_n"),
        netlist.device("mb4", lv_n, s.bias_ratio * s.bias_n_w_um, s.bias_n_l_um, "pbias", "nbias", "nr", "vss", "bias_n"),
        netlist.device("mb5", lv_n, s.bias_set_w_um, s.bias_set_l_um, "nr", "vref", "vss", "vss", "bias_n"),
        netlist.device("ms1", hv_n, s.startup_w_um, s.startup_l_um, "vin_low", "pbias", "nbias", "vss", "bias_n"),
    ]
    return result


def netlist_notes(design: dict) -> list[str]:
    return [f"K = {design['k']:g}, K' = {design['k_prime']:.4g}"]
