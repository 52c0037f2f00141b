"""Row placement of device footprints, with taps at both ends of every row.

NMOS devices share rows over the substrate; PMOS devices share rows by the net of their n-well,
and each such row gets one n-well over all of it. Devices of one group stay side by side in one
row, in the order given, so a matched group is never split while it fits a row:

    [tap] A1 A2 B1 B2 B3 [tap]      NMOS row, groups A and B
    [tap] C1 C2 [tap]               PMOS row, well net vin_low

With tie strips, NMOS rows have a substrate tie along their whole length instead of end taps,
one strip between two rows, and a group too long for a row is cut only between its runs of
identical devices:

    ===========================   substrate tie strip
    A1 A2 A3 A4 B1 B2 B3          NMOS row, groups A and B
    ===========================   one strip between two rows
    C1 C2 C3 C4                   group C, cut between its runs
    ===========================   of identical devices C and c
    c1 c2 c3 c4 c5 c6
    ===========================

A device too tall for the strip below it to reach its top gets tie columns across the row on both
sides of its run, and a run wider than two reaches is cut into runs of equal count. Tall devices
share one row, however long, and leave the short members of their groups to the short rows,
since devices of unequal height are never matched units. Short rows are as long as the tall row:

    ==================================
    | T1 T2 T3 T4 | T5 T6 T7 T8 | U2 |   group T in two runs, the tall member of group U
    ==================================
    U1 U3 S1 S2                          the short members of group U, group S
    ==================================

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


def _rows_of(footprints, width, gap, tap_width, pitch, split=True, columns=None):
    """Split a family into rows of groups, in the order of their first members.

    Without tie columns a group longer than a row is split over rows (with split, anywhere; else
    only between runs of identical devices). With tie columns, a group's tall and short members
    part, since devices of unequal height are never matched units. Every tall part goes into one
    tall row, and the short parts fill rows as long as the tall row or width, whichever is longer.
    """
    parts = {}
    for footprint in footprints:
        tall = columns is not None and columns.tall(footprint)
        parts.setdefault((footprint.group or footprint.name, tall), []).append(footprint)

    def step(footprint):
        return _ceil(footprint.box[2] - footprint.box[0] + gap, pitch)

    def pieces(members):
        if split:
            return [[footprint] for footprint in members]
        runs = []
        for footprint in members:
            if runs and _same(runs[-1][-1], footprint):
                runs[-1].append(footprint)
            else:
                runs.append([footprint])
        return runs

    # tall row
    rows, length = [], width - 2 * tap_width
    tall = [(order, members) for order, ((_, high), members) in enumerate(parts.items()) if high]
    if tall:
        rows.append((tall[0][0], [footprint for _, members in tall for footprint in members]))
        frames = (1 + sum(len(columns.runs(members)) for _, members in tall)) * (columns.width + gap)
        length = max(length, frames + sum(step(footprint) for footprint in rows[0][1]))

    # short rows
    current, used = [], 0
    for order, ((_, high), members) in enumerate(parts.items()):
        if high:
            continue
        if current and used + sum(step(footprint) for footprint in members) > length:
            rows.append((current[0][0], [footprint for _, footprint in current]))
            current, used = [], 0
        for piece in pieces(members):
            size = sum(step(footprint) for footprint in piece)
            if split and size > length:
                raise ValueError(f"device {piece[0].name} ({size / 1000:g} um with its gap) does not fit a row "
                                 f"of {width / 1000:g} um")
            if current and used + size > length:
                rows.append((current[0][0], [footprint for _, footprint in current]))
                current, used = [], 0
            current += [(order, footprint) for footprint in piece]
            used += size
    if current:
        rows.append((current[0][0], [footprint for _, footprint in current]))
    return [members for _, members in sorted(rows, key=lambda row: row[0])]


def place_rows(footprints, taps, substrate, pitch=500, row_width=30000, gap=1000, channel=4000, tap_well=0, strip=0,
               reach=None):
    """Place footprints in rows; taps maps 'ptap' and 'ntap' to their Footprint.

    A PMOS row's n-well reaches tap_well beyond each n-tap's own well on every side. A strip
    height above zero gives every NMOS row tie strips of that height, a gap above and below it,
    and two NMOS rows one strip between them. With a reach as well (the farthest a device may lie
    from a tie), devices too tall for the strip below them go to the tall row, framed by tie
    columns as wide as the strip.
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
        columns = None
        if stripped and reach is not None:
            columns = _Columns(min(f.box[1] for f in members), _ceil(strip, pitch), gap, pitch, reach)
        for row_members in _rows_of(members, row_width, gap, tap_width, pitch, not stripped, columns):
            # a colon keeps tap names apart from any instance name
            ends = [] if stripped else [Footprint(f"{tap.kind}:{count + side}", tap.kind, tap.box, tap.well, body=body)
                                        for side in (0, 1)]
            count += len(ends)
            placement.bodies.update({end.name: body for end in ends})
            items = [*ends[:1], *row_members, *ends[1:]]
            margin = tap_well if kind == "pmos" else 0
            # an NMOS row on top of another shares the tie strip between them
            shared = placement.rows[-1] if stripped and placement.rows and placement.rows[-1].strips else None
            floor = baseline
            if stripped:
                floor = (shared.strips[-1][1] if shared else _ceil(baseline, pitch)) + _ceil(strip, pitch) + gap
            lowest = min(f.box[1] for f in items) if stripped else min(min(f.box[1] for f in items), tap.box[1] - margin)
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
                placement.origins[item.name] = (origin_x, origin_y)
                placement.kinds[item.name] = item.kind
                boxes.append(_moved(item.box, (origin_x, origin_y)))
            row = Row(kind, body, [item.name for item in items], _union(boxes + ties), columns=ties)
            if stripped:
                left, right = row.box[0] - row.box[0] % pitch, _ceil(row.box[2], pitch)
                if shared:
                    x0, y0, x1, y1 = shared.strips[-1]
                    shared.strips[-1] = (min(x0, left), y0, max(x1, right), y1)
                else:
                    row.strips.append((left, _ceil(baseline, pitch), right, _ceil(baseline, pitch) + strip))
                bottom = _ceil(row.box[3] + gap, pitch)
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
