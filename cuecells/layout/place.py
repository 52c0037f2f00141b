"""Row placement of device footprints, with taps at both ends of every row.

NMOS devices share rows over the substrate; PMOS devices share rows by the net of their n-well,
and each such row gets one n-well over all of it. Devices of one group stay side by side in one
row, in the order given, so a matched group is never split while it fits a row:

    [tap] A1 A2 B1 B2 B3 [tap]      NMOS row, groups A and B
    [tap] C1 C2 [tap]               PMOS row, well net vin_low

With tie strips, an NMOS row has a substrate tie along its whole length above and below it
instead of its end taps, and a group longer than a row keeps a row of its own:

    =============================   substrate tie strip
    A1 A2 B1 B2 B3 B4 B5 B6 B7 B8   NMOS row, groups A and B
    =============================

Origins are on the routing pitch, so terminals that lie on the pitch in a device stay on it.
"""

from dataclasses import dataclass, field


@dataclass(frozen=True)
class Footprint:
    """A device's extent relative to its origin, in nm; kind is nmos, pmos, ptap or ntap."""

    name: str
    kind: str
    box: tuple
    well: tuple | None = None
    group: str = ""
    body: str = ""


@dataclass
class Row:
    kind: str
    body: str
    names: list
    box: tuple = (0, 0, 0, 0)
    well: tuple | None = None
    strips: list = field(default_factory=list)   # tie strip boxes, corners on the pitch


@dataclass
class Placement:
    origins: dict = field(default_factory=dict)   # name: (x, y)
    kinds: dict = field(default_factory=dict)     # name: footprint kind
    bodies: dict = field(default_factory=dict)    # tap name: its net
    rows: list = field(default_factory=list)

    def box(self):
        boxes = [row.box for row in self.rows] + [row.well for row in self.rows if row.well]
        boxes += [strip for row in self.rows for strip in row.strips]
        return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))


def _ceil(value, step):
    return -(-value // step) * step


def _rows_of(footprints, width, gap, tap_width, split=True):
    """Split a family into rows of groups; a group longer than a row is split over rows, or else
    takes a row of its own."""
    groups = {}
    for footprint in footprints:
        groups.setdefault(footprint.group or footprint.name, []).append(footprint)
    available = width - 2 * tap_width
    rows, current, used = [], [], 0
    for members in groups.values():
        size = sum(f.box[2] - f.box[0] + gap for f in members)
        if current and used + size > available:
            rows.append(current)
            current, used = [], 0
        if not split:
            current += members
            used += size
            continue
        for member in members:
            step = member.box[2] - member.box[0] + gap
            if step > available:
                raise ValueError(f"device {member.name} ({step / 1000:g} um with its gap) does not fit a row of {width / 1000:g} um")
            if current and used + step > available:
                rows.append(current)
                current, used = [], 0
            current.append(member)
            used += step
    if current:
        rows.append(current)
    return rows


def place_rows(footprints, taps, substrate, pitch=500, row_width=30000, gap=1000, channel=4000, tap_well=0, strip=0):
    """Place footprints in rows; taps maps 'ptap' and 'ntap' to their Footprint.

    A PMOS row's n-well reaches tap_well beyond each n-tap's own well on every side. A strip
    height above zero gives every NMOS row tie strips of that height, a gap above and below it.
    """
    names = [f.name for f in footprints]
    if len(set(names)) != len(names):
        raise ValueError("device names must be unique")
    for footprint in footprints:
        if footprint.kind not in ("nmos", "pmos"):
            raise ValueError(f"device {footprint.name} is of kind {footprint.kind!r}, not nmos or pmos")
        if footprint.kind == "pmos" and not footprint.body:
            raise ValueError(f"PMOS {footprint.name} has no well net")
    if gap % pitch or channel % pitch:
        raise ValueError("the gap and the channel must be multiples of the pitch")
    if strip < 0:
        raise ValueError(f"the tie strip height must not be negative, not {strip}")

    families = [("nmos", substrate, [f for f in footprints if f.kind == "nmos"])]
    wells = []
    for footprint in footprints:
        if footprint.kind == "pmos" and footprint.body not in wells:
            wells.append(footprint.body)
    families += [("pmos", net, [f for f in footprints if f.kind == "pmos" and f.body == net]) for net in wells]

    placement = Placement()
    baseline, count = 0, 0
    for kind, body, members in families:
        if not members:
            continue
        tap = taps["ptap" if kind == "nmos" else "ntap"]
        stripped = kind == "nmos" and strip > 0
        tap_width = 0 if stripped else tap.box[2] - tap.box[0] + gap
        for row_members in _rows_of(members, row_width, gap, tap_width, split=not stripped):
            # a colon keeps tap names apart from any instance name
            ends = [] if stripped else [Footprint(f"{tap.kind}:{count + side}", tap.kind, tap.box, tap.well, body=body)
                                        for side in (0, 1)]
            count += len(ends)
            placement.bodies.update({end.name: body for end in ends})
            items = [*ends[:1], *row_members, *ends[1:]]
            reach = tap_well if kind == "pmos" else 0
            floor = _ceil(baseline, pitch) + _ceil(strip, pitch) + gap if stripped else baseline
            lowest = min(f.box[1] for f in items) if stripped else min(min(f.box[1] for f in items), tap.box[1] - reach)
            origin_y = _ceil(floor - lowest, pitch)
            cursor = 0
            for item in items:
                origin_x = _ceil(cursor - item.box[0], pitch)
                placement.origins[item.name] = (origin_x, origin_y)
                placement.kinds[item.name] = item.kind
                cursor = origin_x + item.box[2] + gap
            boxes = [_moved(item.box, placement.origins[item.name]) for item in items]
            row = Row(kind, body, [item.name for item in items], _union(boxes))
            if stripped:
                left, right = row.box[0] - row.box[0] % pitch, _ceil(row.box[2], pitch)
                for bottom in (_ceil(baseline, pitch), _ceil(row.box[3] + gap, pitch)):
                    row.strips.append((left, bottom, right, bottom + strip))
            if kind == "pmos":
                wells = [_moved(item.well, placement.origins[item.name]) for item in items if item.well]
                wells += [_grown(_moved(end.well, placement.origins[end.name]), tap_well) for end in ends]
                row.well = _union(wells)
            placement.rows.append(row)
            top = max([row.box[3]] + [box[3] for box in [row.well, *row.strips] if box])
            baseline = top + channel
    if not placement.rows:
        raise ValueError("there is no device to place")
    return placement


def _moved(box, origin):
    return (box[0] + origin[0], box[1] + origin[1], box[2] + origin[0], box[3] + origin[1])


def _grown(box, margin):
    return (box[0] - margin, box[1] - margin, box[2] + margin, box[3] + margin)


def _union(boxes):
    return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))
