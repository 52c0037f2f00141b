"""Kit facts for IHP SG13G2: the MOS devices, their model sections, layers, grid and layout rules.

Rule values are taken from the SG13G2 Layout Rules (Rev. 0.4) and kept in micrometres under their
rule names. Layer numbers agree with the kit's KLayout layer properties (sg13g2 technology). The
smallest device sizes are the PCells' own limits from the kit's sg13g2_tech_mod.json, which a test
compares with this table.
"""

from dataclasses import dataclass, field

NAME = "ihp-sg13g2"


@dataclass(frozen=True)
class DeviceType:
    model: str
    pcell: str
    polarity: str     # "n" or "p"
    thick: bool       # in ThickGateOx
    min_w_um: float   # per finger
    min_l_um: float
    library: str      # ngspice corner library

    @property
    def sign(self) -> int:
        return 1 if self.polarity == "n" else -1


DEVICES = {
    kind.model: kind
    for kind in (
        DeviceType("sg13_lv_nmos", "nmos", "n", False, 0.15, 0.13, "cornerMOSlv.lib"),
        DeviceType("sg13_lv_pmos", "pmos", "p", False, 0.15, 0.13, "cornerMOSlv.lib"),
        DeviceType("sg13_hv_nmos", "nmosHV", "n", True, 0.30, 0.45, "cornerMOShv.lib"),
        DeviceType("sg13_hv_pmos", "pmosHV", "p", True, 0.30, 0.40, "cornerMOShv.lib"),
    )
}

# process corners and the model sections of the corner libraries
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PROCESS_SECTIONS = tuple(f"mos_{process}" for process in PROCESSES)
MISMATCH_SECTION = "mos_tt_mismatch"
SECTIONS = PROCESS_SECTIONS + (MISMATCH_SECTION,)
LIBRARIES = tuple(sorted({kind.library for kind in DEVICES.values()}))


def device_type(model):
    if model not in DEVICES:
        raise ValueError(f"unknown device {model!r}; the kit table has {', '.join(sorted(DEVICES))}")
    return DEVICES[model]


def section(process):
    """The model section of a process corner (tt, ss, ff, sf, fs)."""
    return check_section(f"mos_{process}")


def check_section(name):
    if name not in SECTIONS:
        raise ValueError(f"unknown model section {name!r}, expected one of {', '.join(SECTIONS)}")
    return name


def library_line(model, section_name):
    return f".lib {device_type(model).library} {check_section(section_name)}"


def check_size(model, w_um, l_um, ng, tech=None):
    """Raise ValueError for a size that the PCell would draw broken or that the kit does not model."""
    tech = tech or SG13G2
    kind = device_type(model)
    if not isinstance(ng, int) or isinstance(ng, bool) or ng < 1:
        raise ValueError(f"{model}: ng must be a positive integer, not {ng!r}")
    if not (w_um > 0 and l_um > 0):
        raise ValueError(f"{model}: w and l must be positive (w={w_um}, l={l_um})")
    finger_nm = w_um / ng / tech.dbu_um
    if finger_nm + 1e-6 < kind.min_w_um / tech.dbu_um:
        raise ValueError(f"{model}: finger width {w_um / ng:.4g} um is under the minimum {kind.min_w_um} um")
    if l_um + 1e-9 < kind.min_l_um:
        raise ValueError(f"{model}: l = {l_um} um is under the minimum {kind.min_l_um} um")
    if abs(finger_nm - round(finger_nm / tech.grid_nm) * tech.grid_nm) > 1e-6:
        raise ValueError(f"{model}: finger width {w_um / ng:.6g} um is off the {tech.grid_nm} nm grid")
    if abs(l_um / tech.dbu_um - tech.nm(l_um)) > 1e-6:
        raise ValueError(f"{model}: l = {l_um} um is off the {tech.grid_nm} nm grid")
    # The PCell places no contacts on such a finger and still draws the device.
    if finger_nm < 300 and round(finger_nm) % 10:
        raise ValueError(f"{model}: a finger of {w_um / ng:.4g} um under 0.3 um must be a multiple of 10 nm")
    return kind


@dataclass(frozen=True)
class Layer:
    name: str
    number: int
    datatype: int

    @property
    def pair(self):
        return (self.number, self.datatype)


def _layers(*rows):
    return {name: Layer(name, number, datatype) for name, number, datatype in rows}


LAYERS = _layers(
    ("Activ", 1, 0),
    ("GatPoly", 5, 0),
    ("Cont", 6, 0),
    ("nSD", 7, 0),
    ("Metal1", 8, 0),
    ("Metal1.pin", 8, 2),
    ("Metal1.text", 8, 25),
    ("Metal2", 10, 0),
    ("Metal2.pin", 10, 2),
    ("Metal2.text", 10, 25),
    ("pSD", 14, 0),
    ("Via1", 19, 0),
    ("Metal3", 30, 0),
    ("NWell", 31, 0),
    ("nBuLay", 32, 0),
    ("Substrate", 40, 0),
    ("ThickGateOx", 44, 0),
    ("Via2", 29, 0),
    ("TopVia1", 125, 0),
    ("TopMetal1", 126, 0),
    ("TopMetal1.pin", 126, 2),
    ("TopMetal1.text", 126, 25),
    ("TopVia2", 133, 0),
    ("TopMetal2", 134, 0),
    ("TopMetal2.pin", 134, 2),
    ("TopMetal2.text", 134, 25),
)

# The layout rules name the Metal2 to Metal5 rules Mn.* and the Via1 enclosure by Metal2 Mn.c;
# we keep them under M2.* so that a router reads one name per layer.
RULES_UM = {
    "Act.a": 0.15,   # Activ width
    "Act.b": 0.21,   # Activ space
    "Gat.a": 0.13,   # GatPoly width
    "Gat.b": 0.18,   # GatPoly space
    "Gat.c": 0.18,   # GatPoly end cap over Activ
    "Gat.d": 0.07,   # GatPoly space to Activ
    "Cnt.a": 0.16,   # Cont size
    "Cnt.b": 0.18,   # Cont space
    "Cnt.c": 0.07,   # Activ enclosure of Cont
    "Cnt.d": 0.07,   # GatPoly enclosure of Cont
    "Cnt.e": 0.14,   # Cont on GatPoly space to Activ
    "Cnt.f": 0.11,   # Cont on Activ space to GatPoly
    "M1.a": 0.16,    # Metal1 width
    "M1.b": 0.18,    # Metal1 space
    "M1.c": 0.00,    # Metal1 enclosure of Cont
    "M1.c1": 0.05,   # Metal1 endcap enclosure of Cont
    "M1.d": 0.09,    # Metal1 area, um2
    "M1.e": 0.22,    # Metal1 space beside a line wider than 0.3 um
    "M1.e.width": 0.30,
    "M1.f": 0.60,    # Metal1 space beside a line wider than 10 um
    "M2.a": 0.20,    # Metal2 width (Mn.a)
    "M2.b": 0.21,    # Metal2 space (Mn.b)
    "M2.c": 0.005,   # Metal2 enclosure of Via1 (Mn.c)
    "M2.c1": 0.05,   # Metal2 endcap enclosure of Via1 (Mn.c1)
    "M2.d": 0.144,   # Metal2 area, um2 (Mn.d)
    "M2.e": 0.24,    # Metal2 space beside a line wider than 0.39 um (Mn.e)
    "M2.e.width": 0.39,
    "V1.a": 0.19,    # Via1 size
    "V1.b": 0.22,    # Via1 space
    "V1.c": 0.01,    # Metal1 enclosure of Via1
    "V1.c1": 0.05,   # Metal1 endcap enclosure of Via1
    "NW.a": 0.62,    # NWell width
    "NW.b": 0.62,    # NWell space, same net
    "NW.b1": 1.80,   # PWell width between NWells of different nets
    "NW.c": 0.31,    # NWell enclosure of P+Activ
    "NW.c1": 0.62,   # NWell enclosure of P+Activ in ThickGateOx
    "NW.d": 0.31,    # NWell space to N+Activ
    "NW.d1": 0.62,   # NWell space to N+Activ in ThickGateOx
    "NW.e": 0.24,    # NWell enclosure of an NWell tie
    "NW.f": 0.24,    # NWell space to a substrate tie
    "NW.f1": 0.62,   # NWell space to a substrate tie in ThickGateOx
    "NBL.a": 1.00,   # nBuLay width
    "NBL.b": 1.50,   # nBuLay space, same net
    "NBL.d": 2.20,   # PWell width between nBuLay and NWell of different nets
    "NBL.e": 1.00,   # nBuLay space to unrelated N+Activ
    "NBL.f": 0.50,   # nBuLay space to unrelated P+Activ
    # derived nBuLay (layout rules, section 4.2): NWell of 3 um or more, shrunk by 1 um a side
    "NBL.gen.width": 3.0,
    "NBL.gen.inset": 1.0,
    "TGO.a": 0.27,   # ThickGateOx extension over Activ
    "TGO.b": 0.27,   # ThickGateOx space to Activ
    "TGO.e": 0.86,   # ThickGateOx space
    "pSD.c": 0.18,   # pSD enclosure of P+Activ in NWell
    "pSD.d": 0.18,   # pSD space to N+Activ
    "LU.a": 20.0,    # P+Activ in NWell to an NWell tie, at most
    "LU.b": 20.0,    # N+Activ in PWell to a substrate tie, at most
}


@dataclass(frozen=True)
class Technology:
    name: str
    technology_name: str
    library: str
    grid_nm: int
    dbu_um: float
    layers: dict = field(repr=False)
    rules_um: dict = field(repr=False)

    def layer(self, name):
        if name not in self.layers:
            raise ValueError(f"{self.name} has no layer {name!r}")
        return self.layers[name]

    def rule_um(self, name):
        if name not in self.rules_um:
            raise ValueError(f"{self.name} has no rule {name!r}")
        return self.rules_um[name]

    def rule(self, name):
        """A rule value in database units (nm), rounded up to the grid."""
        return self.snap_up(round(self.rule_um(name) / self.dbu_um))

    def nm(self, value_um):
        """Micrometres to database units, snapped to the grid."""
        return self.snap(round(value_um / self.dbu_um))

    def snap(self, value_nm):
        return int(round(value_nm / self.grid_nm)) * self.grid_nm

    def snap_up(self, value_nm):
        return -(-int(value_nm) // self.grid_nm) * self.grid_nm

    def snap_down(self, value_nm):
        return int(value_nm) // self.grid_nm * self.grid_nm


SG13G2 = Technology(
    name=NAME,
    technology_name="sg13g2",
    library="SG13_dev",
    grid_nm=5,
    dbu_um=0.001,
    layers=LAYERS,
    rules_um=RULES_UM,
)

KITS = {SG13G2.name: SG13G2}


def kit(name):
    if name not in KITS:
        raise ValueError(f"unknown kit {name!r}; known: {', '.join(sorted(KITS))}")
    return KITS[name]
