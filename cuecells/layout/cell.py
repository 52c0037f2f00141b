"""A block's layout from its device list: place in rows, tie the wells, route by net, pin the ports.

The device list is the one in a block's sizes.toml (one table per transistor instance, sizes in um,
nets by name). Everything is checked before KLayout is touched, so a bad list writes no GDS.
Runs inside `klayout -zz -r` with the kit's KLAYOUT_PATH, since the devices are the kit's PCells.
"""

import math
import os

from cuecells.kit import SG13G2, device_type
from cuecells.layout import checks, devices as kit_devices
from cuecells.layout.pins import pin
from cuecells.layout.place import Footprint, place_rows
from cuecells.layout.route import Rect, route, draw as draw_routing
from cuecells.netlist import check_device

# latch-up rule of each device polarity's diffusion
TIE_RULES = {"n": "LU.b", "p": "LU.a"}


def validate(devices, ports, substrate="vss"):
    """Check a device list and its ports; returns the entries with ng and group filled in."""
    if not devices:
        raise ValueError("the device list is empty")
    entries, names = [], set()
    for device in devices:
        kind = check_device(device)
        entry = dict(device)
        entry.setdefault("ng", 1)
        entry.setdefault("group", "")
        if entry["name"] in names:
            raise ValueError(f"device name {entry['name']} is used twice")
        names.add(entry["name"])
        if kind.polarity == "n" and entry["b"] != substrate:
            raise ValueError(f"NMOS {entry['name']} has its body on {entry['b']}, not the substrate net {substrate}")
        entries.append(entry)
    if len(set(ports)) != len(ports):
        raise ValueError("a port is listed twice")
    nets = {entry[t] for entry in entries for t in "dgsb"} | {substrate}
    unknown = [port for port in ports if port not in nets]
    if unknown:
        raise ValueError(f"ports {', '.join(unknown)} are on no device")
    if substrate not in ports:
        raise ValueError(f"the substrate net {substrate} must be a port")
    return entries


def upright_groups(entries, turn_length=None) -> set:
    """Groups (or lone devices) that stand upright: those with a gate longer than turn_length."""
    if turn_length is None:
        return set()
    return {entry["group"] or entry["name"] for entry in entries if float(entry["l"]) > turn_length}


def build(devices, ports, path, substrate="vss", name=None, pitch=0.5, widths=None, row_width=30.0, channel=4.0,
          tie_strips=False, turn_length=None, tech=SG13G2):
    """Write the layout of devices to path (GDS) with ports labelled in the top cell; returns the path.

    Lengths are in um: the routing pitch, the longest row, the channel between rows and in widths
    a wire width for any net that needs more than the minimum. Devices keep two pitches apart;
    rows stand side by side where they fit, so the channel must hold the PWell between n-wells
    of different nets (NW.b1). With
    tie_strips, NMOS rows get substrate ties along them, one strip between two rows, and a group
    is cut only between runs of identical devices; devices too tall for the strips to reach stand
    in one row of their own with tie columns beside them. Every device of a group with a gate
    longer than turn_length stands upright, with its channel across the row.
    """
    entries = validate(devices, ports, substrate)
    pitch, row_width, channel = tech.nm(pitch), tech.nm(row_width), tech.nm(channel)
    if channel < tech.rule("NW.b1"):
        raise ValueError(f"a channel of {channel / 1000:g} um is under the {tech.rule_um('NW.b1'):g} um between "
                         f"n-wells of different nets (NW.b1)")
    widths = {net: tech.nm(width) for net, width in (widths or {}).items()}
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = tech.dbu_um
    layout.technology_name = tech.technology_name
    top = layout.create_cell(name or os.path.splitext(os.path.basename(path))[0])

    # device cells
    upright = upright_groups(entries, turn_length)
    cells, footprints = {}, []
    for entry in entries:
        kind = device_type(entry["model"])
        key = _cell_key(entry, upright)
        if key not in cells:
            cells[key] = kit_devices.place(layout, *key[:4], pitch=pitch, tech=tech)
            if key[4]:
                cells[key] = kit_devices.turned(layout, cells[key])
        device = cells[key]
        footprints.append(Footprint(entry["name"], "nmos" if kind.polarity == "n" else "pmos", device.box,
                                    device.well, entry["group"], entry["b"] if kind.polarity == "p" else ""))
    taps = {kind: kit_devices.place(layout, model, tech=tech) for kind, model in (("ptap", "ptap1"), ("ntap", "ntap1"))}
    tap_prints = {kind: Footprint(kind, kind, device.box, device.well) for kind, device in taps.items()}

    # placement
    # The kit derives nBuLay inside every NWell of 3 um or more; a tap's own nBuLay that pokes out
    # of it leaves a neck under NBL.a, so the row's well takes each tap well deep inside.
    tap_well = _ceil(tech.rule("NBL.gen.inset") + tech.rule("NW.e"), pitch)
    strip = tech.nm(kit_devices.TAP_SIZE_UM) if tie_strips else 0
    # a pitch of margin covers the sampling of check_ties
    reach = tech.rule("LU.b") - pitch if tie_strips else None
    # an n-tap's box is its well, NW.e beyond its Activ; a p-tap's reaches less far
    tap_reach = min(tech.rule("LU.a"), tech.rule("LU.b")) - pitch - tech.rule("NW.e")
    placement = place_rows(footprints, tap_prints, substrate, pitch=pitch, row_width=row_width, gap=2 * pitch,
                           channel=channel, tap_well=tap_well, strip=strip, reach=reach, tap_reach=tap_reach)
    by_name = {entry["name"]: entry for entry in entries}
    placed = []   # (device, origin, nets by terminal)
    for item, origin in placement.origins.items():
        if item in by_name:
            entry = by_name[item]
            device = cells[_cell_key(entry, upright)]
            nets = {"D": entry["d"], "G": entry["g"], "S": entry["s"]}
        else:
            device = taps[placement.kinds[item]]
            nets = {"B": placement.bodies[item]}
        top.insert(db.CellInstArray(device.cell.cell_index(), db.Trans(db.Point(*origin))))
        placed.append((device, origin, nets))
    for row in placement.rows:
        for x0, y0, x1, y1 in row.strips + row.columns:
            device = kit_devices.tap(layout, "ptap1", (x1 - x0) * tech.dbu_um, (y1 - y0) * tech.dbu_um, tech)
            top.insert(db.CellInstArray(device.cell.cell_index(), db.Trans(db.Point(x0, y0))))
            placed.append((device, (x0, y0), {"B": substrate}))
    nwell = layout.layer(*tech.layer("NWell").pair)
    for row in placement.rows:
        if row.well:
            top.shapes(nwell).insert(db.Box(*row.well))

    # routing terminals and obstacles
    terminals, shapes = {}, []
    for device, (x, y), nets in placed:
        for terminal, box in device.terminals.items():
            moved = (box[0] + x, box[1] + y, box[2] + x, box[3] + y)
            terminals.setdefault(nets[terminal], []).append(Rect("Metal1", *moved, nets[terminal]))
        for terminal, box in device.metal:
            shapes.append(Rect("Metal1", box[0] + x, box[1] + y, box[2] + x, box[3] + y, nets[terminal]))
    x0, y0, x1, y1 = placement.box()
    # port pads as wide as a via landing and tall enough for the Metal2 area rule
    width = tech.rule("V1.a") + 2 * tech.rule("V1.c1")
    height = tech.snap_up(math.ceil(tech.rule_um("M2.d") / tech.dbu_um ** 2 / width)) + 2 * tech.grid_nm
    port_y = _ceil(y1 + 4 * pitch, pitch)
    port_boxes = {}
    for index, port in enumerate(ports):
        px = _ceil(x0, pitch) + 4 * pitch * index
        port_boxes[port] = (px - width // 2, port_y - height // 2, px + width // 2, port_y + height // 2)
        terminals.setdefault(port, []).append(Rect("Metal2", *port_boxes[port], port))
    margin = 4 * pitch
    area = (x0 - margin, y0 - margin, max(x1, max(b[2] for b in port_boxes.values())) + margin, port_y + margin)
    routing = route(terminals, shapes, area, pitch=pitch, widths=widths)
    draw_routing(layout, top, routing, tech)

    # ports
    for port, box in port_boxes.items():
        pin(layout, top, port, box, "Metal2", tech)

    check_ties(layout, top, {TIE_RULES[device_type(entry["model"]).polarity] for entry in entries}, tech)
    layout.write(path)
    return path


def _cell_key(entry, upright):
    turn = (entry["group"] or entry["name"]) in upright
    return entry["model"], float(entry["w"]), float(entry["l"]), entry["ng"], turn


def check_ties(layout, cell, rules, tech=SG13G2):
    """LU.b and LU.a on the drawn shapes: N+ in the substrate near a p-tie, P+ in an n-well near an n-tie.

    rules names the rules whose devices the cell holds; each of them must find shapes to judge, and
    the others must find none.
    """
    import klayout.db as db

    def region(name):
        return db.Region(cell.begin_shapes_rec(layout.layer(*tech.layer(name).pair))).merged()

    active, implant, well = region("Activ"), region("pSD"), region("NWell")
    pairs = [("LU.b", active - implant - well, active & implant - well),
             ("LU.a", active & implant & well, active & well - implant)]
    for rule, areas, ties in pairs:
        area_boxes = _rectangles(db, areas)
        if rule in rules:
            checks.check_tie_distance(area_boxes, _rectangles(db, ties), tech.rule(rule), rule)
        elif area_boxes:
            raise ValueError(f"{rule}: the layout has {len(area_boxes)} areas for a rule that its devices do not need")


def _rectangles(db, region):
    boxes = []
    for polygon in region.each():
        for piece in polygon.decompose_trapezoids():
            box = piece.bbox()
            boxes.append((box.left, box.bottom, box.right, box.top))
    return boxes


def _ceil(value, step):
    return -(-value // step) * step
