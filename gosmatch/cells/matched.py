"""Common-centroid differential pair and current mirror"""

from dataclasses import dataclass

import klayout.db as db

from ..devices import Device, DeviceError
from ..layout import IMPLANT_ENCLOSURE, VIA, VIA_END, VIA_ENCLOSURE, CellLayout, box, centred, read_device
from ..netlist import Circuit, Port
from .ring import draw_ring

RAILS = {"nfet_01v8": "VSS", "pfet_01v8": "VDD"}
RING_KINDS = {"nfet_01v8": "ptap", "pfet_01v8": "ntap"}

# routing geometry (nm)
DIFF_SPACING = 270
STUB = 230              # met1 stub width over a source/drain column or a gate pad
GATE_PAD = (230, 290)   # met1 over the gate mcon
SHORT_GATE_PAD = (290, 230)   # the same, short in y, where the columns stand too close beside the pad
MET1_SPACING = 140
TRACK = 320             # met2 track height
TRACK_GAP = 900         # diffusion edge to the first track centre
TRACK_PITCH = 640
STRAP_PITCH = 460
RING_CLEARANCE = 300    # device, via pad or strap to the ring's inner edge
ROW_GAP = 640           # between the tracks of two rows

# pair tracks above and below the row: split takes the drains to opposite sides, and below takes both
# drains and the source to one side for a block that wires them beside the pair
DRAIN_ROUTES = {
    "split": {"DA": ("up", 1), "GA": ("up", 2), "DB": ("down", 1), "GB": ("down", 2), "S": ("down", 3)},
    "below": {"GA": ("up", 1), "GB": ("up", 2), "DA": ("down", 1), "DB": ("down", 2), "S": ("down", 3)},
}


@dataclass(frozen=True)
class Finger:
    """One unit finger of a matched row, as it appears in the schematic."""

    instance: str
    drain: str
    gate: str
    source: str
    flip: bool = False  # drain column on the left


def symmetric_order(counts):
    """Order the fingers of each member (counts gives how many) in a mirror-symmetric row.

    Even counts split between the halves and at most one odd member takes
    the centre, so every member's centroid falls on the row's centre.
    """
    odd = [name for name, count in counts.items() if count % 2]
    if len(odd) > 1:
        raise DeviceError(f"members {', '.join(odd)} have odd finger counts, so no one-row order "
                          "is common-centroid; give every member but one an even count")
    halves = {name: count // 2 for name, count in counts.items()}
    total = sum(halves.values())

    # interleave the half row by largest remaining share
    half = []
    placed = dict.fromkeys(halves, 0)
    for step in range(total):
        name = max(halves, key=lambda n: (halves[n] * (step + 1) / total - placed[n], -list(halves).index(n)))
        half.append(name)
        placed[name] += 1
    return half + odd + half[::-1]


def _flips(count):
    """Left half drawn as placed, right half mirrored, the centre finger as placed."""
    return [index >= (count + 1) // 2 if count % 2 else index >= count // 2 for index in range(count)]


@dataclass(frozen=True)
class _UnitFingers:
    """A cell of equal unit fingers of one device, its body on the rail of its type."""

    name: str
    model: str
    w: float
    l: float

    @property
    def rail(self):
        return RAILS[self.unit().model]

    def unit(self):
        return Device(self.model, self.w, self.l, gate="both")

    def devices(self):
        return [self.unit()]


@dataclass(frozen=True)
class Pair(_UnitFingers):
    """Differential pair: devices A and B in unit fingers, ABBA in one row or cross-quad in two."""

    name: str = "gm_pair_nfet"
    model: str = "nfet_01v8"
    w: float = 1.0
    l: float = 0.5
    fingers: int = 2
    rows: int = 1
    drains: str = "split"

    def __post_init__(self):
        if self.rows not in (1, 2):
            raise DeviceError(f"{self.name}: rows = {self.rows!r} must be 1 (ABBA) or 2 (cross-quad)")
        if self.drains not in DRAIN_ROUTES:
            raise DeviceError(f"{self.name}: drains = {self.drains!r} must be one of {', '.join(DRAIN_ROUTES)}")
        if self.drains != "split" and self.rows != 1:
            raise DeviceError(f"{self.name}: drains = {self.drains!r} needs one row, and the cross-quad has two")
        if isinstance(self.fingers, bool) or not isinstance(self.fingers, int) or self.fingers < 2 \
                or self.fingers % 2:
            raise DeviceError(f"{self.name}: fingers = {self.fingers!r} per side must be an even "
                              "number of at least 2")
        self.unit()

    def rows_of_members(self):
        if self.rows == 1:
            return [symmetric_order({"A": self.fingers, "B": self.fingers})]
        first = ["A", "B"] * (self.fingers // 2)
        return [first, ["B" if m == "A" else "A" for m in first]]

    def fingers_by_row(self):
        nets = {"A": ("DA", "GA"), "B": ("DB", "GB")}
        counters = {"A": 0, "B": 0}
        rows = []
        dummies = 0
        for members in self.rows_of_members():
            flips = _flips(len(members))
            row = [Finger(f"XDUM_{dummies}", self.rail, self.rail, self.rail)]
            for member, flip in zip(members, flips):
                drain, gate = nets[member]
                row.append(Finger(f"X{member}_{counters[member]}", drain, gate, "S", flip))
                counters[member] += 1
            row.append(Finger(f"XDUM_{dummies + 1}", self.rail, self.rail, self.rail, True))
            dummies += 2
            rows.append(row)
        return rows

    def describe(self):
        ports = [Port("DA", "out"), Port("DB", "out"), Port("GA", "in"), Port("GB", "in"),
                 Port("S", "inout"), Port(self.rail, "inout")]
        return _describe(self.name, ports, self.unit(), self.fingers_by_row(), self.rail, "pair")

    def routes(self):
        routes = dict(DRAIN_ROUTES[self.drains])
        straps = {"DA": "left", "GA": "left", "DB": "right", "GB": "right", "S": "both"}
        return routes, straps if self.rows == 2 else {}

    def draw(self, paths):
        routes, straps = self.routes()
        return _draw(self.name, self.unit(), paths, self.fingers_by_row(), routes, straps, self.rail,
                     labels=["DA", "DB", "GA", "GB", "S"])


@dataclass(frozen=True)
class Mirror(_UnitFingers):
    """Cascode-free current mirror: a diode and outputs in unit fingers, sources on the rail."""

    name: str = "gm_mirror_pfet_1x4"
    model: str = "pfet_01v8"
    w: float = 1.0
    l: float = 0.5
    diode: int = 1
    outputs: tuple = (4,)

    def __post_init__(self):
        counts = (self.diode, *self.outputs)
        if not self.outputs:
            raise DeviceError(f"{self.name}: a mirror needs at least one output")
        for count in counts:
            if isinstance(count, bool) or not isinstance(count, int) or count < 1:
                raise DeviceError(f"{self.name}: finger count {count!r} must be a whole number of at least 1")
        symmetric_order(self.counts())
        self.unit()

    def output_nets(self):
        if len(self.outputs) == 1:
            return ["OUT"]
        return [f"OUT{index}" for index in range(len(self.outputs))]

    def counts(self):
        counts = {"IN": self.diode}
        counts.update(zip(self.output_nets(), self.outputs))
        return counts

    def fingers_by_row(self):
        members = symmetric_order(self.counts())
        prefixes = {"IN": "XD"} | {net: "XO" + net[3:] for net in self.output_nets()}
        counters = dict.fromkeys(prefixes, 0)
        row = [Finger("XDUM_0", self.rail, self.rail, self.rail)]
        for member, flip in zip(members, _flips(len(members))):
            row.append(Finger(f"{prefixes[member]}_{counters[member]}", member, "IN", self.rail, flip))
            counters[member] += 1
        row.append(Finger("XDUM_1", self.rail, self.rail, self.rail, True))
        return [row]

    def describe(self):
        ports = [Port("IN", "inout")] + [Port(net, "out") for net in self.output_nets()]
        ports.append(Port(self.rail, "inout"))
        return _describe(self.name, ports, self.unit(), self.fingers_by_row(), self.rail, "mirror")

    def draw(self, paths):
        routes = {"IN": ("up", 1), self.rail: ("ring", "down")}
        for level, net in enumerate(self.output_nets(), start=1):
            routes[net] = ("down", level)
        return _draw(self.name, self.unit(), paths, self.fingers_by_row(), routes, {}, self.rail,
                     labels=["IN", *self.output_nets()])


def _describe(name, ports, unit, rows, rail, group):
    circuit = Circuit(name, ports)
    for row in rows:
        for finger in row:
            circuit.add(finger.instance[1:], unit, finger.drain, finger.gate, finger.source, rail)
    circuit.match(group, rail, [f.instance[1:] for row in rows for f in row])
    return circuit


def _via(cell, x, y):
    """A via on a met2 track, its met1 pad long across the track."""
    size = (VIA + 2 * VIA_ENCLOSURE, VIA + 2 * VIA_END)
    cell.rect("via", centred(x, y, VIA, VIA))
    cell.rect("met1", centred(x, y, *size))


def _draw(name, unit, paths, rows, routes, straps, rail, labels):
    cell = CellLayout(name)
    gds = paths[unit]
    _, _, terminals = read_device(gds)
    width = terminals.diff.width()
    half = terminals.diff.height() // 2
    pitch = width + DIFF_SPACING

    # track heights of one row, relative to its diffusion centre
    levels = {side: max([route[1] for route in routes.values() if route[0] == side], default=0)
              for side in ("up", "down")}

    def track_y(centre, side, level):
        offset = half + TRACK_GAP + (level - 1) * TRACK_PITCH
        return centre + offset if side == "up" else centre - offset

    row_span = 2 * half + 2 * TRACK_GAP + (levels["up"] + levels["down"] - 2) * TRACK_PITCH
    centres = [-index * (row_span + ROW_GAP) for index in range(len(rows))]

    # place every finger of every row, under one implant per row
    implant = "nsdm" if unit.model == "nfet_01v8" else "psdm"
    placed = []
    for centre, row in zip(centres, rows):
        first = -(len(row) - 1) * pitch // 2
        line = []
        for index, finger in enumerate(row):
            device = cell.place(finger.instance, gds, first + index * pitch, diff_top=centre + half,
                                mirror=finger.flip)
            line.append((finger, device))
        placed.append(line)
        row_box = line[0][1].diff + line[-1][1].diff
        cell.rect(implant, row_box.enlarged(IMPLANT_ENCLOSURE, IMPLANT_ENCLOSURE))

    # ring box around devices, via pads and straps
    strap_nets = {side: [net for net, where in straps.items() if where in (side, "both")]
                  for side in ("left", "right")}
    devices = db.Box()
    for instance in cell.top.each_inst():
        devices += instance.bbox()
    pad = (VIA + 2 * VIA_END) // 2
    top = max(devices.top, track_y(centres[0], "up", max(levels["up"], 1)) + pad)
    bottom = min(devices.bottom, track_y(centres[-1], "down", max(levels["down"], 1)) - pad)
    strap_x = {}
    for side, sign, edge in (("left", -1, devices.left), ("right", 1, devices.right)):
        for index, net in enumerate(strap_nets[side]):
            strap_x[(side, net)] = edge + sign * (RING_CLEARANCE + STRAP_PITCH // 2 + index * STRAP_PITCH)
    left = devices.left - RING_CLEARANCE - (len(strap_nets["left"]) * STRAP_PITCH + RING_CLEARANCE
                                            if strap_nets["left"] else 0)
    right = devices.right + RING_CLEARANCE + (len(strap_nets["right"]) * STRAP_PITCH + RING_CLEARANCE
                                              if strap_nets["right"] else 0)
    inner = box(left, bottom - RING_CLEARANCE, right, top + RING_CLEARANCE)

    # stubs from every column and gate pad to its track or to the ring
    outward = ["up"] + ["down"] * (len(rows) - 1)
    tracks = {}
    for centre, line, side_out in zip(centres, placed, outward):
        for finger, device in line:
            columns = [device.left_met1, device.right_met1]
            if finger.flip:
                columns.reverse()
            source, drain = columns
            for net, column in ((finger.source, source), (finger.drain, drain)):
                side, y = _destination(net, routes, rail, side_out, centre, inner, track_y)
                x = column.center().x
                end = column.top if side == "up" else column.bottom
                cell.rect("met1", box(x - STUB // 2, end, x + STUB // 2, y))
                if net in routes and routes[net][0] != "ring":
                    _via(cell, x, y)
                    tracks.setdefault((centre, net), y)
            side, y = _destination(finger.gate, routes, rail, side_out, centre, inner, track_y)
            gate = device.pad("top" if side == "up" else "bottom").center()
            beside = min(abs(c.center().x - gate.x) - c.width() // 2 for c in columns) - GATE_PAD[0] // 2
            cell.mcon(gate.x, gate.y, met1=GATE_PAD if beside >= MET1_SPACING else SHORT_GATE_PAD)
            cell.rect("met1", box(gate.x - STUB // 2, gate.y, gate.x + STUB // 2, y))
            if finger.gate in routes and routes[finger.gate][0] != "ring":
                _via(cell, gate.x, y)
                tracks.setdefault((centre, finger.gate), y)

            # fill a dummy's three stubs into one block, since on a short finger the gate stub
            # stands closer than the met1 spacing to both column stubs
            if finger.drain == finger.gate == finger.source:
                ends = [column.top if side == "up" else column.bottom for column in columns]
                cell.rect("met1", box(min(c.left for c in columns), min(ends) if side == "up" else max(ends),
                                      max(c.right for c in columns), y))

            # fill between a diode's gate and drain vias, which would leave a met1 notch
            if finger.gate == finger.drain:
                x = drain.center().x
                half_pad = (VIA + 2 * VIA_END) // 2
                cell.rect("met1", box(gate.x, y - half_pad, x, y + half_pad))

    # ring, then tracks across it so that a parent cell reaches them in met2
    outer = draw_ring(cell, inner, RING_KINDS[unit.model], rail)
    track_shapes = {}
    for (centre, net), y in sorted(tracks.items()):
        shape = cell.rect("met2", box(outer.left, y - TRACK // 2, outer.right, y + TRACK // 2))
        track_shapes.setdefault(net, []).append(shape)

    # join the tracks of one net in different rows with met1 straps
    for (side, net), x in strap_x.items():
        ys = sorted(shape.center().y for shape in track_shapes.get(net, []))
        if len(ys) < 2:
            continue
        cell.rect("met1", box(x - STUB // 2, ys[0], x + STUB // 2, ys[-1]))
        for y in ys:
            _via(cell, x, y)

    # label the tracks
    for net in labels:
        cell.label(net, "met2", track_shapes[net][0])
    return cell


def _destination(net, routes, rail, side_out, centre, inner, track_y):
    """Where a terminal on net is wired: a track of its row, or the ring."""
    route = routes.get(net)
    if route is None and net == rail:
        route = ("ring", side_out)
    if route is None:
        raise DeviceError(f"net {net} has no route")
    if route[0] == "ring":
        side = route[1]
        return side, inner.top + 20 if side == "up" else inner.bottom - 20
    side, level = route
    return side, track_y(centre, side, level)
