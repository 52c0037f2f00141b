"""MOS devices of the kit and the model library sections that select their corners."""

from dataclasses import dataclass

CORNERS = ("mos_tt", "mos_ss", "mos_ff", "mos_sf", "mos_fs")
MISMATCH = "mos_tt_mismatch"
SECTIONS = CORNERS + (MISMATCH,)

# smallest drawn sizes in um (Act.a, Gat.a, Gat.a3, Gat.a4)
MIN_WIDTH = 0.15


@dataclass(frozen=True)
class Device:
    name: str
    library: str
    polarity: str
    min_length: float

    @property
    def sign(self) -> int:
        return 1 if self.polarity == "n" else -1


DEVICES = {
    "sg13_lv_nmos": Device("sg13_lv_nmos", "cornerMOSlv.lib", "n", 0.13),
    "sg13_lv_pmos": Device("sg13_lv_pmos", "cornerMOSlv.lib", "p", 0.13),
    "sg13_hv_nmos": Device("sg13_hv_nmos", "cornerMOShv.lib", "n", 0.45),
    "sg13_hv_pmos": Device("sg13_hv_pmos", "cornerMOShv.lib", "p", 0.40),
}


def device(name: str) -> Device:
    try:
        return DEVICES[name]
    except KeyError:
        raise ValueError(f"unknown device {name!r}, expected one of {sorted(DEVICES)}") from None


def check_section(section: str) -> str:
    if section not in SECTIONS:
        raise ValueError(f"unknown model section {section!r}, expected one of {SECTIONS}")
    return section


def library_line(name: str, section: str) -> str:
    return f".lib {device(name).library} {check_section(section)}"


def instance(label: str, drain: str, gate: str, source: str, bulk: str, name: str, w: float, l: float, ng: int = 1) -> str:
    """One device line, sizes in um."""
    part = device(name)
    if not w >= MIN_WIDTH:
        raise ValueError(f"{name}: width {w} um below {MIN_WIDTH} um")
    if not l >= part.min_length:
        raise ValueError(f"{name}: length {l} um below {part.min_length} um")
    if ng < 1 or int(ng) != ng:
        raise ValueError(f"{name}: ng must be a positive integer, got {ng}")
    if not label.lower().startswith("x"):
        raise ValueError(f"kit devices are subcircuits, label {label!r} must start with x")
    return f"{label} {drain} {gate} {source} {bulk} {name} w={w:g}u l={l:g}u ng={int(ng)}"
