"""Row placement of device footprints with their taps, the rows packed side by side.

NMOS devices share rows over the substrate; PMOS devices share rows by the net of their n-well,
and each such row gets one n-well over all of it. Devices of one group stay side by side in one
row, in the order given, so a matched group is never split while it fits a row, and a longer
group is cut between its runs of identical devices. A row ends before a device would lie out of
reach of the taps at its ends, and a row that one tap reaches gets only that one. End taps stand
centred on the height of the row's devices:

    [tap] A1 A2 B1 B2 B3 [tap]      NMOS row, groups A and B
    [tap] C1 C2                     PMOS row, well net vin_low, one tap reaches it

With tie strips, NMOS rows have a substrate tie along their whole length instead of end taps,
and two rows stacked share the strip between them:

    ===========================   substrate tie strip
    A1 A2 A3 A4 B1 B2 B3          NMOS row, groups A and B
    ===========================   one strip between two rows
    C1 C2 C3 C4                   group C, cut between its runs
    ===========================   of identical devices C and c
    c1 c2 c3 c4 c5 c6
    ===========================

A device too tall for the strip below it to reach its top goes to the tall row. Tall devices
share one row, however long, and leave the short members of their groups to the short rows,
since devices of unequal height are never matched units. Short rows are as long as the tall
row. Where a point of the tall row lies out of reach of both strips, tie columns stand across
it on both sides of each run, and a run wider than two reaches is cut into runs of equal count:

    ==================================
    | T1 T2 T3 T4 | T5 T6 T7 T8 | U2 |   group T in two runs, the tall member of group U
    ==================================
    U1 U3 S1 S2                          the short members of group U, group S
    ==================================

The rows are then packed, widest first, each at its lowest free place a channel from the others,
so that short rows of any family stand side by side; of the widths from the widest row to twice
it, the one that gives the smallest box is kept. Origins are on the routing pitch, so terminals
that lie on the pitch in a device stay on it.
"""

import copy
import functools
import math
from dataclasses import dataclass, field

from cuecells.layout.checks import farthest_from_ties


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
    strips: list = field(default_factory=list)    # tie strip boxes, corners on the pitch
    columns: list = field(default_factory=list)   # tie column boxes, corners on the pitch


@dataclass
class Placement:
    origins: dict = field(default_factory=dict)   # name: (x, y)
    kinds: dict = field(default_factory=dict)     # name: footprint kind
    bodies: dict = field(default_factory=dict)    # tap name: its net
    rows: list = field(default_factory=list)

    def box(self):
        boxes = [row.box for row in self.rows] + [row.well for row in self.rows if row.well]
        boxes += [tie for row in self.rows for tie in row.strips + row.columns]
        return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))


def _ceil(value, step):
    return -(-value // step) * step


@dataclass(frozen=True)
class _Columns:
    """Tie columns of a stripped NMOS family: which devices need them and how a group is cut."""

    bottom: int   # lowest box edge in the family
    width: int    # column width on the pitch
    gap: int
    pitch: int
    reach: int

    def tall(self, footprint):
        # the strip below lies a gap and up to a pitch of rounding under the row
        return footprint.box[3] - self.bottom + self.gap + self.pitch > self.reach

    def needed(self, members):
        """Whether some point of a row of members lies out of reach of both its strips."""
        # each strip lies a gap and up to a pitch of rounding from the row
        height = max(f.box[3] for f in members) - self.bottom
        return height / 2 + self.gap + self.pitch > self.reach

    def runs(self, members):
        """The fewest runs of near-equal count that each keep every point within reach of a column."""
        for count in range(1, len(members) + 1):
            sizes = [len(members) // count + (k < len(members) % count) for k in range(count)]
            starts = [sum(sizes[:k]) for k in range(count)]
            runs = [members[start:start + size] for start, size in zip(starts, sizes)]
            spans = [sum(f.box[2] - f.box[0] + self.gap + self.pitch for f in run) + self.gap for run in runs]
            if max(spans) <= 2 * self.reach:
                return runs
        widest = max(members, key=lambda f: f.box[2] - f.box[0])
        raise ValueError(f"device {widest.name} is too large to lie within {self.reach / 1000:g} um of a tie")

    def framed(self, items, column):
        """Items with column on both sides of every run of a tall group; neighbours share one."""
        groups = []
        for item in items:
            key = item.group or item.name
            if groups and groups[-1][0] == key:
                groups[-1][1].append(item)
            else:
                groups.append((key, [item]))
        framed = []
        for _, members in groups:
            if not any(self.tall(f) for f in members):
                framed += members
                continue
            for run in self.runs(members):
                if not framed or framed[-1] is not column:
                    framed.append(column)
                framed += run + [column]
        return framed


def _same(first, second):
    return (first.kind, first.box, first.well, first.body) == (second.kind, second.box, second.well, second.body)


def _rows_of(footprints, width, gap, tap_width, pitch, split=True, columns=None, fits=None):
    """Split a family into rows of groups, in the order of their first members.

    Without tie columns a group longer than a row is split over rows between runs of identical
    devices; with split, a run longer than a row is cut too, into near-equal pieces. A row also ends where fits, given its
    members, says that they would not all reach their ties. With tie columns, a group's tall and
    short members part, since devices of unequal height are never matched units. Every tall part
    goes into one tall row, and the short parts fill rows as long as the tall row or width,
    whichever is longer.
    """
    parts = {}
    for footprint in footprints:
        tall = columns is not None and columns.tall(footprint)
        parts.setdefault((footprint.group or footprint.name, tall), []).append(footprint)

    def step(footprint):
        return _ceil(footprint.box[2] - footprint.box[0] + gap, pitch)

    def room(row, more):
        return sum(step(f) for f in row + more) <= length and (fits is None or fits(row + more))

    def pieces(members):
        runs = []
        for footprint in members:
            if runs and _same(runs[-1][-1], footprint):
                runs[-1].append(footprint)
            else:
                runs.append([footprint])
        if not split:
            return runs
        # a run too long for a row is cut into the fewest near-equal pieces that fit
        cut = []
        for run in runs:
            for count in range(1, len(run) + 1):
                sizes = [len(run) // count + (k < len(run) % count) for k in range(count)]
                starts = [sum(sizes[:k]) for k in range(count)]
                even = [run[start:start + size] for start, size in zip(starts, sizes)]
                if all(room([], piece) for piece in even):
                    break
            cut += even
        return cut

    # tall row
    rows, length = [], width - 2 * tap_width
    tall = [(order, members) for order, ((_, high), members) in enumerate(parts.items()) if high]
    if tall:
        rows.append((tall[0][0], [footprint for _, members in tall for footprint in members]))
        frames = 0
        if columns.needed(rows[0][1]):
            frames = (1 + sum(len(columns.runs(members)) for _, members in tall)) * (columns.width + gap)
        length = max(length, frames + sum(step(footprint) for footprint in rows[0][1]))

    # short rows
    current = []
    for order, ((_, high), members) in enumerate(parts.items()):
        if high:
            continue
        if current and not room([footprint for _, footprint in current], members):
            rows.append((current[0][0], [footprint for _, footprint in current]))
            current = []
        for piece in pieces(members):
            size = sum(step(footprint) for footprint in piece)
            if split and size > length:
                raise ValueError(f"device {piece[0].name} ({size / 1000:g} um with its gap) does not fit a row "
                                 f"of {width / 1000:g} um")
            if split and fits and not fits(piece):
                raise ValueError(f"device {piece[0].name} lies out of reach of the taps at the ends of a row")
            if current and not room([footprint for _, footprint in current], piece):
                rows.append((current[0][0], [footprint for _, footprint in current]))
                current = []
            current += [(order, footprint) for footprint in piece]
    if current:
        rows.append((current[0][0], [footprint for _, footprint in current]))
    return [members for _, members in sorted(rows, key=lambda row: row[0])]


def place_rows(footprints, taps, substrate, pitch=500, row_width=30000, gap=1000, channel=4000, tap_well=0, strip=0,
               reach=None, tap_reach=None):
    """Place footprints in rows; taps maps 'ptap' and 'ntap' to their Footprint.

    A PMOS row's n-well reaches tap_well beyond each n-tap's own well on every side. With a
    tap_reach, a row ends before a device would lie farther than that from the box of a tap at
    either end, and a row whose devices all lie within it of a tap at its left end gets that tap
    alone; without one, every row gets a tap at each end. A strip
    height above zero gives every NMOS row tie strips of that height, a gap above and below it.
    With a reach as well (the farthest a device may lie from a tie), devices too tall for the
    strip below them go to the tall row, which gets tie columns as wide as the strip where a
    point lies out of reach of both strips. The rows stand a channel apart, side by side where
    they fit.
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
    if reach is not None and reach <= gap + pitch:
        raise ValueError(f"a tie reach of {reach} nm leaves no room for a device")
    if tap_reach is not None and tap_reach <= gap + pitch:
        raise ValueError(f"a tap reach of {tap_reach} nm leaves no room for a device")

    families = [("nmos", substrate, [f for f in footprints if f.kind == "nmos"])]
    wells = []
    for footprint in footprints:
        if footprint.kind == "pmos" and footprint.body not in wells:
            wells.append(footprint.body)
    families += [("pmos", net, [f for f in footprints if f.kind == "pmos" and f.body == net]) for net in wells]

    placement = Placement()
    count = 0
    for kind, body, members in families:
        if not members:
            continue
        tap = taps["ptap" if kind == "nmos" else "ntap"]
        stripped = kind == "nmos" and strip > 0
        tap_width = 0 if stripped else tap.box[2] - tap.box[0] + gap
        columns = None
        if stripped and reach is not None:
            columns = _Columns(min(f.box[1] for f in members), _ceil(strip, pitch), gap, pitch, reach)
        reaches = None
        if not stripped and tap_reach is not None:
            reaches = functools.partial(_reaches, tap, gap=gap, pitch=pitch, reach=tap_reach)
        fits = reaches and (lambda row_members: reaches(row_members, 2))
        for row_members in _rows_of(members, row_width, gap, tap_width, pitch, not stripped, columns, fits):
            sides = 0 if stripped else 1 if reaches and reaches(row_members, 1) else 2
            # a colon keeps tap names apart from any instance name
            ends = [Footprint(f"{tap.kind}:{count + side}", tap.kind, tap.box, tap.well, body=body)
                    for side in range(sides)]
            count += len(ends)
            placement.bodies.update({end.name: body for end in ends})
            framing = columns if columns and columns.needed(row_members) else None
            row = _row(placement, kind, body, [*ends[:1], *row_members, *ends[1:]], ends, tap, framing, pitch, gap,
                       strip if stripped else 0, tap_well if kind == "pmos" else 0)
            placement.rows.append(row)
    if not placement.rows:
        raise ValueError("there is no device to place")
    return _packed(placement, max([row_width] + [_width(_extent(row)) for row in placement.rows]), channel, pitch)


def _packed(placement, width, channel, pitch):
    """The placement packed at the width, or a wider one up to twice it, that gives the smallest box."""
    best = None
    for trial_width in range(width, 2 * width + 1, 2 * pitch):
        trial = copy.deepcopy(placement)
        _pack(trial, trial_width, channel, pitch)
        box = trial.box()
        area = (box[2] - box[0]) * (box[3] - box[1])
        if best is None or area < best[0]:
            best = (area, trial)
    return best[1]


def _reaches(tap, members, sides, gap, pitch, reach):
    """Whether every member of a row lies within reach of the box of a tap at its left end, or at both ends."""
    lift = _lift(tap, members, pitch)
    cursor, boxes = 0, []
    for footprint in [tap, *members, tap][:len(members) + 1 + sides]:
        origin = _ceil(cursor - footprint.box[0], pitch)
        cursor = origin + footprint.box[2] + gap
        boxes.append(_moved(footprint.box, (origin, lift if footprint is tap else 0)))
    ties = [boxes[0], boxes[-1]] if sides == 2 else boxes[:1]
    # the sampling error counts against the reach, as in check_tie_distance
    _, distance = farthest_from_ties(boxes[1:len(members) + 1], ties, pitch)
    return distance + pitch / math.sqrt(2) <= reach


def _lift(tap, members, pitch):
    """How far a row's end taps stand above its devices' origin, on the pitch: centred on the devices."""
    middle = min(f.box[1] for f in members) + max(f.box[3] for f in members) - tap.box[1] - tap.box[3]
    return middle // 2 // pitch * pitch


def _row(placement, kind, body, items, ends, tap, columns, pitch, gap, strip, margin):
    """Lay out one row with its lowest edge at y = 0 and its first item at x = 0; its end taps centred."""
    devices = [item for item in items if item not in ends]
    lift = _lift(tap, devices, pitch) if ends else 0
    floor = _ceil(strip, pitch) + gap if strip else 0
    lowest = min(f.box[1] for f in devices)
    if not strip:
        lowest = min(lowest, tap.box[1] + lift - margin)
    origin_y = _ceil(floor - lowest, pitch)
    column = Footprint("column", "ptap", (0, _ceil(lowest, pitch), _ceil(strip, pitch),
                                          max(f.box[3] for f in items) // pitch * pitch))
    cursor, boxes, ties = 0, [], []
    for item in columns.framed(items, column) if columns else items:
        origin_x = _ceil(cursor - item.box[0], pitch)
        cursor = origin_x + item.box[2] + gap
        if item is column:
            ties.append(_moved(item.box, (origin_x, origin_y)))
            continue
        origin = (origin_x, origin_y + (lift if item in ends else 0))
        placement.origins[item.name] = origin
        placement.kinds[item.name] = item.kind
        boxes.append(_moved(item.box, origin))
    row = Row(kind, body, [item.name for item in items], _union(boxes + ties), columns=ties)
    if strip:
        left, right = row.box[0] - row.box[0] % pitch, _ceil(row.box[2], pitch)
        top = _ceil(row.box[3] + gap, pitch)
        row.strips = [(left, 0, right, strip), (left, top, right, top + strip)]
    if kind == "pmos":
        wells = [_moved(item.well, placement.origins[item.name]) for item in items if item.well]
        wells += [_grown(_moved(end.well, placement.origins[end.name]), margin) for end in ends]
        row.well = _union(wells)
    return row


def _pack(placement, width, channel, pitch):
    """Move the rows, widest first, each to its lowest place and then its leftmost, a channel from the others.

    Rows stand side by side as long as they fit the width. An NMOS row that lands on the top
    strip of one NMOS row shares that strip, which grows to span them both.
    """
    placed = []   # (row, extent)
    for row in sorted(placement.rows, key=lambda row: -_width(_extent(row))):
        extent = _extent(row)
        first = _ceil(-extent[0], pitch)
        best = None
        for dx in range(first, max(first, width - extent[2]) + 1, pitch):
            near = [(other, box) for other, box in placed
                    if box[0] < extent[2] + dx + channel and extent[0] + dx < box[2] + channel]
            top = max([box[3] for _, box in near], default=None)
            floor = top + channel if near else 0
            candidate = (_ceil(floor - extent[1], pitch), dx, None)
            under = [other for other, box in near if box[3] == top]
            if row.strips and len(under) == 1 and under[0].strips:
                shared = under[0]
                strip_bottom = shared.strips[-1][1]
                if all(box[3] <= strip_bottom - channel for other, box in near if other is not shared):
                    candidate = (strip_bottom - row.strips[0][1], dx, shared)
            if best is None or candidate[:2] < best[:2]:
                best = candidate
        dy, dx, shared = best
        _move(placement, row, dx, dy)
        if shared:
            x0, y0, x1, y1 = shared.strips[-1]
            shared.strips[-1] = (min(x0, row.strips[0][0]), y0, max(x1, row.strips[0][2]), y1)
            row.strips = row.strips[1:]
            placed = [(other, _extent(other) if other is shared else box) for other, box in placed]
        placed.append((row, _extent(row)))


def _move(placement, row, dx, dy):
    for name in row.names:
        x, y = placement.origins[name]
        placement.origins[name] = (x + dx, y + dy)
    row.box = _moved(row.box, (dx, dy))
    row.well = row.well and _moved(row.well, (dx, dy))
    row.strips = [_moved(box, (dx, dy)) for box in row.strips]
    row.columns = [_moved(box, (dx, dy)) for box in row.columns]


def _extent(row):
    return _union([row.box] + [box for box in [row.well, *row.strips, *row.columns] if box])


def _width(box):
    return box[2] - box[0]


def _moved(box, origin):
    return (box[0] + origin[0], box[1] + origin[1], box[2] + origin[0], box[3] + origin[1])


def _grown(box, margin):
    return (box[0] - margin, box[1] - margin, box[2] + margin, box[3] + margin)


def _union(boxes):
    return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))
