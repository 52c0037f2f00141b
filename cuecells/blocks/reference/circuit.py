"""The reference's circuit as a list of devices, built from its sizing.

A self-biased source sets one unit current I, which HV PMOS mirrors copy into every branch. The
CTAT pair is the HV PMOS mh (gate and drain on vss, source a) and the LV PMOS ml from a down to b,
so b = |V_GS| of mh - |V_GS| of ml, which falls by about 0.5 mV/K. The PTAT pair is the follower mf
(gate b, source c) over K units mr from c down to vref. ml and mr carry sink currents and their
gates are servoed by the followers mxl and mxr, so each keeps several U_T of V_DS at 125 C however
sparse it is. The bias source is an HV NMOS pair of ratio 4 over the LV NMOS resistor mr_ (gate on
c), cascoded by mb5. The whole cell runs from vf, the rail behind an RC filter, which keeps the
960 MHz ripple of vdd off the rectifying devices.
"""

from dataclasses import asdict, dataclass, replace

from cuecells import netlist

NAME = "reference"
TITLE = "reference: subthreshold MOS voltage reference on its own rail (vout in the regulator)"
PORTS = ("vdd", "vref", "pbias", "nbias", "vss")
GROUPS = {
    "filter": "rail filter",
    "bias": "bias source",
    "startup": "start-up",
    "mirror": "pbias mirror",
    "sinks": "sinks",
    "ctat": "CTAT pair",
    "ptat": "PTAT pair",
    "caps": "averaging capacitors",
}

# Gates longer than 5 um stand upright; the resistor and the pull-up are chains of such units.
LAYOUT = {"row_width": 36.0, "channel": 2.0, "tie_strips": True, "turn_length": 12.0}

# the CTAT pair's flavours, falling one minus falling less
CTAT_PAIR = ("sg13_hv_pmos", "sg13_lv_pmos")

# pair devices and the nodes across their drain and source
PAIR_NODES = {
    "mh": ("vss", "a"),
    "ml": ("dl", "a"),
    "mf": ("vss", "c"),
    "mr": ("dr", "c"),
}


@dataclass(frozen=True)
class ReferenceSizing:
    ptat_units: int = 8              # mr units; mf carries two units of current, so K = 2 ptat_units
    ctat_l_um: float = 10.0          # mh length, sets K'

    # CTAT pair
    ctat_hv_w_um: float = 1.0        # mh
    ctat_lv_w_um: float = 2.0        # ml
    ctat_lv_l_um: float = 1.0
    # PTAT pair, mf and each mr unit
    ptat_w_um: float = 2.0
    ptat_l_um: float = 1.0
    # gate servos of ml and mr
    servo_ctat_w_um: float = 1.0
    servo_ctat_l_um: float = 1.0
    servo_ptat_w_um: float = 1.0
    servo_ptat_l_um: float = 8.0

    # HV PMOS mirror: precise units feed a and c, feed units drive servos and bias outputs
    mirror_w_um: float = 6.0
    mirror_l_um: float = 1.5
    feed_w_um: float = 4.0
    feed_l_um: float = 1.0
    ctat_feed_units: int = 2
    ptat_feed_units: int = 3
    # HV NMOS sinks and their diode
    sink_w_um: float = 4.0
    sink_l_um: float = 4.0
    # nbias diode for the amplifier's LV tails
    nbias_w_um: float = 0.3
    nbias_l_um: float = 20.0

    # bias source
    loop_w_um: float = 4.0
    loop_l_um: float = 4.0
    loop_ratio: int = 4
    cascode_w_um: float = 1.0
    cascode_l_um: float = 1.0
    resistor_w_um: float = 0.15
    resistor_l_um: float = 21.0
    resistor_units: int = 4

    # start-up
    pullup_w_um: float = 0.3
    pullup_l_um: float = 20.0
    pullup_units: int = 4
    detector_units: int = 4
    kick_w_um: float = 0.3
    kick_l_um: float = 1.0

    # rail filter
    filter_w_um: float = 0.5
    filter_l_um: float = 2.0
    filter_cap_w_um: float = 6.0
    filter_cap_l_um: float = 6.0
    filter_cap_units: int = 3

    # averaging capacitors, vref to b and vref to c
    cap_w_um: float = 2.0
    cap_l_um: float = 2.0
    cap_ctat_units: int = 2
    cap_ptat_units: int = 1

    def __post_init__(self):
        if self.ptat_units < 1:
            raise ValueError(f"the PTAT pair needs at least one mr unit, got {self.ptat_units}")
        if self.ctat_l_um <= 0:
            raise ValueError(f"ctat_l_um must be positive, got {self.ctat_l_um}")
        if self.ptat_feed_units < 2 or self.ctat_feed_units < 2:
            raise ValueError("the pair nodes need at least two feed units, one for each device")

    @property
    def k(self) -> float:
        """Current density of mf over that of mr."""
        return (self.ptat_feed_units - 1) * self.ptat_units

    @property
    def k_prime(self) -> float:
        """Current density of mh over that of ml."""
        hv = (self.ctat_feed_units - 1) / (self.ctat_hv_w_um / self.ctat_l_um)
        return hv / (1 / (self.ctat_lv_w_um / self.ctat_lv_l_um))

    def with_solution(self, ptat_units: int, ctat_l_um: float) -> "ReferenceSizing":
        return replace(self, ptat_units=ptat_units, ctat_l_um=ctat_l_um)

    def values(self) -> dict:
        return asdict(self)


def _chain(prefix, model, w, l, first, gate, last, body, group, units):
    """Series units from first to last with one gate, named prefix1 (at first) onward."""
    nodes = [first] + [f"{prefix}_{i}" for i in range(1, units)] + [last]
    return [netlist.device(f"{prefix}{i + 1}", model, w, l, nodes[i], gate, nodes[i + 1], body, group)
            for i in range(units)]


def devices(sizing: ReferenceSizing) -> list[dict]:
    """Every transistor of the cell, ratio devices as repeated units."""
    s = sizing
    lv_n, lv_p, hv_n, hv_p = "sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"
    result = []

    def unit(*arguments):
        result.extend(netlist.units(*arguments))

    # rail filter
    unit("mfr", lv_p, s.filter_w_um, s.filter_l_um, "vf", "vss", "vdd", "vdd", "filter")
    unit("mfc", hv_n, s.filter_cap_w_um, s.filter_cap_l_um, "vss", "vf", "vss", "vss", "filter", s.filter_cap_units)

    # bias source; its PMOS mb1 and mb2 are units of the pbias mirror, below
    unit("mb3", hv_n, s.loop_w_um, s.loop_l_um, "nl", "nl", "vss", "vss", "bias")
    unit("mb4", hv_n, s.loop_w_um, s.loop_l_um, "x", "nl", "r", "vss", "bias", s.loop_ratio)
    unit("mb5", hv_n, s.cascode_w_um, s.cascode_l_um, "pbias", "c", "x", "vss", "bias")
    result += _chain("mres", lv_n, s.resistor_w_um, s.resistor_l_um, "r", "c", "vss", "vss", "bias", s.resistor_units)

    # start-up
    result += _chain("msp", hv_p, s.pullup_w_um, s.pullup_l_um, "q", "vss", "vf", "vf", "startup", s.pullup_units)
    unit("msd", hv_n, s.loop_w_um, s.loop_l_um, "q", "nl", "vss", "vss", "startup", s.detector_units)
    unit("msk", hv_n, s.kick_w_um, s.kick_l_um, "pbias", "q", "vss", "vss", "startup")

    # pbias mirror: the feeds, then the source's diode mb1, its loop unit mb2 and the outputs, so
    # that the rows put the two halves of the 6/1.5 um units next to each other
    unit("mpb", hv_p, s.feed_w_um, s.feed_l_um, "b", "pbias", "vf", "vf", "mirror")
    unit("mpv", hv_p, s.feed_w_um, s.feed_l_um, "vref", "pbias", "vf", "vf", "mirror")
    unit("mpo", hv_p, s.feed_w_um, s.feed_l_um, "nbias", "pbias", "vf", "vf", "mirror")
    unit("mb1", hv_p, s.mirror_w_um, s.mirror_l_um, "pbias", "pbias", "vf", "vf", "mirror")
    unit("mb2", hv_p, s.mirror_w_um, s.mirror_l_um, "nl", "pbias", "vf", "vf", "mirror")
    unit("mpa", hv_p, s.mirror_w_um, s.mirror_l_um, "a", "pbias", "vf", "vf", "mirror", s.ctat_feed_units)
    unit("mpc", hv_p, s.mirror_w_um, s.mirror_l_um, "c", "pbias", "vf", "vf", "mirror", s.ptat_feed_units)
    unit("mpn", hv_p, s.mirror_w_um, s.mirror_l_um, "nb", "pbias", "vf", "vf", "mirror")

    # sinks
    unit("mn", hv_n, s.sink_w_um, s.sink_l_um, "nb", "nb", "vss", "vss", "sinks")
    unit("mnl", hv_n, s.sink_w_um, s.sink_l_um, "dl", "nb", "vss", "vss", "sinks")
    unit("mnr", hv_n, s.sink_w_um, s.sink_l_um, "dr", "nb", "vss", "vss", "sinks")
    unit("mno", lv_n, s.nbias_w_um, s.nbias_l_um, "nbias", "nbias", "vss", "vss", "sinks")

    # CTAT pair and the servo of ml
    unit("mh", hv_p, s.ctat_hv_w_um, s.ctat_l_um, "vss", "vss", "a", "a", "ctat")
    unit("ml", lv_p, s.ctat_lv_w_um, s.ctat_lv_l_um, "dl", "b", "a", "a", "ctat")
    unit("mxl", lv_p, s.servo_ctat_w_um, s.servo_ctat_l_um, "vss", "dl", "b", "b", "ctat")

    # PTAT pair and the servo of mr
    unit("mf", lv_p, s.ptat_w_um, s.ptat_l_um, "vss", "b", "c", "c", "ptat")
    unit("mr", lv_p, s.ptat_w_um, s.ptat_l_um, "dr", "vref", "c", "c", "ptat", s.ptat_units)
    unit("mxr", lv_p, s.servo_ptat_w_um, s.servo_ptat_l_um, "vss", "dr", "vref", "vref", "ptat")

    # averaging capacitors
    unit("mab", lv_p, s.cap_w_um, s.cap_l_um, "b", "vref", "b", "b", "caps", s.cap_ctat_units)
    unit("mac", lv_p, s.cap_w_um, s.cap_l_um, "c", "vref", "c", "c", "caps", s.cap_ptat_units)
    return result


def netlist_notes(design: dict) -> list[str]:
    return [f"K = {design['k']:g}, K' = {design['k_prime']:.4g}"]
