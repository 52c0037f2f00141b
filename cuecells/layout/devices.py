"""Placement of the kit's SG13_dev device PCells with their terminals on Metal1.

A transistor is wrapped in a cell of our own that joins its fingers: source columns down to a
strap below the channel, drain columns up to a strap above, and the gate fingers by a poly strip
above the channel to a contact pad at the right. Terminal centres lie on the routing pitch from
the cell's origin, so a router on that pitch lands on each of them. A transistor's body (B) is the
B terminal of a tap cell: ptap1 for NMOS over the substrate, ntap1 in the PMOS n-well. Only the
functions that make cells need KLayout.
"""

from dataclasses import dataclass, field

from cuecells.kit import SG13G2, check_size, device_type

TAPS = {"ptap1": "p", "ntap1": "n"}

# ntap1 draws nBuLay, which must be 1 um wide (NBL.a); ptap1 is drawn the same size
TAP_SIZE_UM = 1.0
TAP_MIN_UM = 0.78   # the PCells silently widen a smaller tap


def um_string(value_um):
    """A PCell length parameter such as '2u'."""
    return f"{value_um:.6g}u"


@dataclass
class Device:
    """A device cell: its terminals and every Metal1 box, by terminal, relative to its origin (nm)."""

    cell: object
    model: str
    terminals: dict                               # terminal name: (x0, y0, x1, y1)
    metal: list = field(default_factory=list)     # (terminal name, (x0, y0, x1, y1)) on Metal1
    box: tuple = (0, 0, 0, 0)                     # every layer
    well: tuple | None = None                     # NWell bounding box, if any
    body: str = "substrate"                       # "substrate" or "nwell"


def _ceil(value, step):
    return -(-value // step) * step


def _floor(value, step):
    return value // step * step


def _boxes(db, cell, layer):
    region = db.Region(cell.begin_shapes_rec(layer)).merged()
    return sorted(((box.left, box.bottom, box.right, box.top) for box in (poly.bbox() for poly in region.each())),
                  key=lambda b: (b[0], b[1]))


def _library(db, tech):
    library = db.Library.library_by_name(tech.library, tech.technology_name)
    if library is None:
        raise RuntimeError(f"the {tech.library} PCell library is not loaded; run in klayout with KLAYOUT_PATH "
                           f"pointing at the kit's libs.tech/klayout")
    return library


def _pcell(db, layout, tech, name, parameters):
    _library(db, tech)
    cell = layout.create_cell(name, tech.library, parameters)
    if cell is None:
        raise RuntimeError(f"the {tech.library} library has no PCell {name!r}")
    return cell


def mos(layout, model, w_um, l_um, ng=1, pitch=500, tech=SG13G2):
    """A transistor cell with S and D straps and a G pad on Metal1, all centred on the pitch."""
    import klayout.db as db

    kind = check_size(model, w_um, l_um, ng, tech)
    name = f"{kind.pcell}_w{w_um:g}_l{l_um:g}_ng{ng}".replace(".", "p")
    existing = layout.cell(name)
    inner = _pcell(db, layout, tech, kind.pcell, {"w": um_string(w_um), "l": um_string(l_um), "ng": ng})
    cell = existing or layout.create_cell(name)

    def layer(layer_name):
        entry = tech.layer(layer_name)
        return layout.layer(entry.number, entry.datatype)

    active = _boxes(db, inner, layer("Activ"))
    columns = _boxes(db, inner, layer("Metal1"))
    gates = _boxes(db, inner, layer("GatPoly"))
    if len(columns) != ng + 1 or len(gates) != ng:
        raise RuntimeError(f"{kind.pcell} drew {len(columns)} contact columns and {len(gates)} gates for ng={ng}")
    bottom, right, top = min(b[1] for b in active), max(b[2] for b in active), max(b[3] for b in active)

    pad = tech.rule("Cnt.a") // 2 + tech.rule("Cnt.d")          # half size of the gate pad
    strap = pad                                                  # half height of the straps
    contact = tech.rule("Cnt.a") // 2
    gate_x = _ceil(max(columns[-1][2] + tech.rule("M1.b") + pad, right + tech.rule("Cnt.e") + contact), pitch)
    gate_y = _ceil(top + tech.rule("Gat.d") + pad, pitch)
    drain_y = gate_y + pitch
    source_y = _floor(bottom - tech.rule("M1.b") - strap, pitch)
    if drain_y - strap - (gate_y + pad) < tech.rule("M1.b"):
        raise ValueError(f"pitch {pitch} nm is too fine for the gate pad and the drain strap")
    strap_x0, strap_x1 = columns[0][0], columns[-1][2]

    shapes = {layer_name: cell.shapes(layer(layer_name)) for layer_name in ("GatPoly", "Cont", "Metal1", "ThickGateOx")}
    if not existing:
        cell.insert(db.CellInstArray(inner.cell_index(), db.Trans()))
        # gate: finger extensions, strip, contact pad
        for gate in gates:
            shapes["GatPoly"].insert(db.Box(gate[0], gate[3], gate[2], gate_y))
        shapes["GatPoly"].insert(db.Box(gates[0][0], gate_y - pad, gate_x + pad, gate_y + pad))
        shapes["Cont"].insert(db.Box(gate_x - contact, gate_y - contact, gate_x + contact, gate_y + contact))
        shapes["Metal1"].insert(db.Box(gate_x - pad, gate_y - pad, gate_x + pad, gate_y + pad))
        # source columns down to their strap, drain columns up to theirs
        for index, column in enumerate(columns):
            if index % 2:
                shapes["Metal1"].insert(db.Box(column[0], column[3], column[2], drain_y))
            else:
                shapes["Metal1"].insert(db.Box(column[0], source_y, column[2], column[1]))
        shapes["Metal1"].insert(db.Box(strap_x0, drain_y - strap, strap_x1, drain_y + strap))
        shapes["Metal1"].insert(db.Box(strap_x0, source_y - strap, strap_x1, source_y + strap))
        if kind.thick:
            oxide = db.Region(inner.begin_shapes_rec(layer("ThickGateOx"))).bbox()
            grown = db.Box(gates[0][0], gate_y - pad, gate_x + pad, gate_y + pad).enlarged(tech.rule("TGO.a"))
            shapes["ThickGateOx"].insert(oxide + grown)

    terminals = {
        "S": (strap_x0, source_y - strap, strap_x1, source_y + strap),
        "D": (strap_x0, drain_y - strap, strap_x1, drain_y + strap),
        "G": (gate_x - pad, gate_y - pad, gate_x + pad, gate_y + pad),
    }
    metal = [("S" if index % 2 == 0 else "D", column) for index, column in enumerate(columns)]
    metal += [("S", (column[0], source_y, column[2], column[1])) for column in columns[0::2]]
    metal += [("D", (column[0], column[3], column[2], drain_y)) for column in columns[1::2]]
    metal += [(terminal, box) for terminal, box in terminals.items()]
    whole = cell.bbox()
    well_region = db.Region(cell.begin_shapes_rec(layer("NWell")))
    well = None if well_region.is_empty() else tuple(getattr(well_region.bbox(), side) for side in ("left", "bottom", "right", "top"))
    return Device(cell, model, terminals, metal, (whole.left, whole.bottom, whole.right, whole.top), well,
                  "nwell" if kind.polarity == "p" else "substrate")


def turned(layout, device):
    """The device turned by 90 degrees (drain strap left, source right, gate pad top left).

    Terminal centres on the pitch stay on it.
    """
    import klayout.db as db

    name = f"{device.cell.name}_r90"
    cell = layout.cell(name)
    if cell is None:
        cell = layout.create_cell(name)
        cell.insert(db.CellInstArray(device.cell.cell_index(), db.Trans(db.Trans.R90, 0, 0)))

    def rotated(box):
        return (-box[3], box[0], -box[1], box[2])

    return Device(cell, device.model, {terminal: rotated(box) for terminal, box in device.terminals.items()},
                  [(terminal, rotated(box)) for terminal, box in device.metal], rotated(device.box),
                  rotated(device.well) if device.well else None, device.body)


def tap(layout, model, w_um=TAP_SIZE_UM, l_um=TAP_SIZE_UM, tech=SG13G2):
    """A ptap1 (substrate tie) or ntap1 (n-well tie), its Metal1 as terminal B; its Activ starts at the origin."""
    if model not in TAPS:
        raise ValueError(f"unknown tap {model!r}; the kit table has {', '.join(sorted(TAPS))}")
    if min(w_um, l_um) + 1e-9 < TAP_SIZE_UM and TAPS[model] == "n":
        raise ValueError(f"an ntap1 must be {TAP_SIZE_UM} um wide or more (NBL.a), not {w_um} by {l_um} um")
    if min(w_um, l_um) + 1e-9 < TAP_MIN_UM:
        raise ValueError(f"a {model} must be {TAP_MIN_UM} um wide or more, not {w_um} by {l_um} um")
    import klayout.db as db

    cell = _pcell(db, layout, tech, model, {"w": um_string(w_um), "l": um_string(l_um)})
    metal = db.Region(cell.begin_shapes_rec(layout.layer(*tech.layer("Metal1").pair))).bbox()
    box = (metal.left, metal.bottom, metal.right, metal.top)
    whole = cell.bbox()
    well = None
    if TAPS[model] == "n":
        nwell = db.Region(cell.begin_shapes_rec(layout.layer(*tech.layer("NWell").pair))).bbox()
        well = (nwell.left, nwell.bottom, nwell.right, nwell.top)
    return Device(cell, model, {"B": box}, [("B", box)], (whole.left, whole.bottom, whole.right, whole.top), well,
                  "nwell" if TAPS[model] == "n" else "substrate")


def place(layout, model, w_um=None, l_um=None, ng=1, pitch=500, tech=SG13G2):
    """The cell for one entry of the kit table: a transistor model name or a tap."""
    if model in TAPS:
        return tap(layout, model, tech=tech)
    device_type(model)
    if w_um is None or l_um is None:
        raise ValueError(f"{model} needs w and l")
    return mos(layout, model, w_um, l_um, ng, pitch, tech)
