"""Logic cells on one row template: inverters, NAND gates and the flip-flop"""

import math
from collections import defaultdict
from dataclasses import dataclass, field, replace

import klayout.db as db

from ..channels import GATE_MET1, MET2_SPACING, RISER, RISER_END, RISER_PITCH, RISER_REACH, STUB, TRACK, RouteError
from ..devices import Device
from ..layout import (CONTACT, IMPLANT_ENCLOSURE, MET4_WIDTH, VIA, VIA3, VIA3_MET4, VIA_ENCLOSURE, VIA_END, CellLayout,
                      LayoutError, box, centred, read_device)
from ..netlist import Circuit, NetlistError, Port
from ..tiler import unit_labels

# Row template (nm). Every logic cell is HEIGHT tall, with the VSS rail centred on its bottom edge and
# the VDD rail on its top edge, each over a tap strip, so that rows mirror onto a shared rail. Cell
# widths are whole sites and the tap contacts sit on every site boundary inside the cell.
HEIGHT = 6495
SITE = 500
RAIL = 480
TAP = 410
TAP_LI1 = 330
N_BOTTOM = 1000          # nfet diffusions stand on this line
P_TOP = 5400             # pfet diffusions hang from this line
WIDTH_MAX = 1.0          # um, the widest finger either row takes
WELL_BOTTOM = 3800
ROW_DIFF = round(WIDTH_MAX * 1000)
N_IMPLANT = (N_BOTTOM - IMPLANT_ENCLOSURE, N_BOTTOM + ROW_DIFF + IMPLANT_ENCLOSURE)
P_IMPLANT = (P_TOP - ROW_DIFF - IMPLANT_ENCLOSURE, P_TOP + IMPLANT_ENCLOSURE)
WELL_TOP = HEIGHT + TAP // 2 + 180
WELL_TAP_INSET = 180     # the well tap stops short of the cell's sides, where the well ends
SUB_TAP_INSET = 135      # the substrate tap stops short of the cell's sides, inside its psdm (psd.5b)
EDGE = 135               # diffusion to the cell's side, half the diffusion spacing
LI1_SPACING = 170
LI1_STRAP = 170
MET1_SPACING = 140
RISER_EDGE = 315         # met3 riser centre to the cell's side, half the riser pitch
TRACK_EDGE = 70          # met2 track end to the cell's side

# track heights of each channel, tried in this order: 0 under the nfets, 1 between the rows for the
# gates, 2 over the pfets; "low" and "high" give a net a second gate track under or over the others
TRACKS = {
    0: (570, 1030, 1490),
    1: (2750, 3210, 3670, 2290, 4130, 1830, 4590),
    2: (5900, 5440, 4980),
    "low": (1830, 2290, 2750),
    "high": (4590, 4130, 3670),
}
RAILS = {"VSS": 0, "VDD": HEIGHT}
PAD_MET1 = (VIA + 2 * VIA_ENCLOSURE, VIA + 2 * VIA_END)


@dataclass(frozen=True)
class Fet:
    """One transistor of a cell: the net of each source/drain column from left to right, and its gate."""

    name: str
    device: Device
    columns: tuple
    gate: str
    track: object = 1

    def __post_init__(self):
        nf = self.device.nf
        if len(self.columns) != nf + 1:
            raise NetlistError(f"{self.name}: {nf} fingers need {nf + 1} column nets, not {len(self.columns)}")
        if any(net != self.columns[i % 2] for i, net in enumerate(self.columns)):
            raise NetlistError(f"{self.name}: the columns of a multi-finger device must alternate two nets")
        if self.device.w > WIDTH_MAX + 1e-9:
            raise NetlistError(f"{self.name}: W = {self.device.w:g} um is wider than the row's {WIDTH_MAX:g} um")

    @property
    def body(self):
        return "VSS" if self.device.model == "nfet_01v8" else "VDD"


@dataclass(frozen=True)
class Slot:
    """One column of the row: an nfet, a pfet or both, centred on the same x."""

    n: Fet = None
    p: Fet = None


@dataclass(frozen=True)
class Frame:
    """What a block asks of one of its rows beyond the cell's own drawing (nm, in the row's own
    coordinates before any mirror).

    width: the row's width, at least that of its slots, which start at x = left.
    buses: net -> x of a met3 line over the row's full height, so that the lines of stacked rows
        meet; it is tied by via2 to the net's gate track, or by via and via2 to a rail.
    risers: net -> x of the net's riser, given instead of found; the net gets one even on one track.
    drops: net -> x where a met4 line from outside lands by via3 and via2 on the net's gate track.
    through: net -> y of the net's gate track, drawn across the row's full width.
    exits: net -> (y1, y2) of a met2 stub from the net's riser to the row's right side.
    keep: x of met3 lines that pass over the row, where no riser may stand.
    """

    width: int = 0
    left: int = 0
    buses: dict = field(default_factory=dict)
    risers: dict = field(default_factory=dict)
    drops: dict = field(default_factory=dict)
    through: dict = field(default_factory=dict)
    exits: dict = field(default_factory=dict)
    keep: tuple = ()


# met3 pad under a via3, tall enough for the met3 and met4 minimum areas (nm)
DROP_PAD = (330, 730)


def nfet(w, nf=1):
    return Device("nfet_01v8", w, 0.15, nf=nf, gate="top")


def pfet(w, nf=1):
    return Device("pfet_01v8", w, 0.15, nf=nf, gate="bottom")


class LogicCell:
    """A cell on the row template, described once as slots from which both views are written."""

    def __init__(self, name, ports, slots, frame=None):
        self.name = name
        self.ports = ports
        self.slots = slots
        self.frame = frame or Frame()
        for slot in slots:
            for fet, model in ((slot.n, "nfet_01v8"), (slot.p, "pfet_01v8")):
                if fet is not None and fet.device.model != model:
                    raise NetlistError(f"{name}: {fet.name} is placed in the {model[0]}fet row")

    def fets(self):
        return [fet for slot in self.slots for fet in (slot.n, slot.p) if fet is not None]

    def describe(self):
        circuit = Circuit(self.name, self.ports)
        for fet in self.fets():
            circuit.add(fet.name, fet.device, fet.columns[1], fet.gate, fet.columns[0], fet.body)
        return circuit

    def devices(self):
        return list(dict.fromkeys(fet.device for fet in self.fets()))

    def draw(self, paths):
        return _Drawing(self, paths).run()


class _Drawing:
    def __init__(self, spec, paths):
        self.spec = spec
        self.paths = paths
        self.cell = CellLayout(spec.name)
        self.fixed = []                       # met1 shapes with their nets
        self.landings = defaultdict(list)     # (channel, net): [(x, y of the stub's start)]
        self.rail_points = defaultdict(list)  # the same for source columns tied straight to a rail
        self.points = defaultdict(list)       # (channel, net): x that a track reaches for a via2 from above
        self.obstacles = []                   # met2 boxes drawn apart from the tracks, with their nets
        self.width = 0
        self.frame = spec.frame

    def run(self):
        frame = self.frame
        left = frame.left
        for slot in self.spec.slots:
            left += self._slot(slot, left)
        if frame.width and frame.width < left:
            raise LayoutError(f"{self.spec.name}: the slots need {left} nm, more than the row's {frame.width} nm")
        self.width = self.cell.width = max(frame.width, left)
        self._rails()
        for net, x in list(frame.buses.items()) + list(frame.drops.items()):
            if net not in RAILS:
                self.points[(1, net)].append(x)
        tracks = self._route()
        self._frame(tracks)
        self._label(tracks)
        return self.cell

    # devices

    def _slot(self, slot, left):
        """Place one slot's devices from x = left and return the slot's width."""
        fets = [fet for fet in (slot.n, slot.p) if fet is not None]
        diffs = {fet.name: read_device(self.paths[fet.device])[2].diff.width() for fet in fets}
        straps = {fet.name: LI1_SPACING + LI1_STRAP if fet.device.nf > 1 else 0 for fet in fets}
        width = max(SITE * 2, *(SITE * math.ceil((diffs[f.name] + straps[f.name] + 2 * EDGE) / SITE) for f in fets))
        for fet in fets:
            if fet.device.nf > 1:
                x = left + EDGE + straps[fet.name] + diffs[fet.name] // 2
            else:
                x = left + width // 2
            self._place(fet, x)
        return width

    def _place(self, fet, x):
        cell = self.cell
        is_n = fet.device.model == "nfet_01v8"
        if is_n:
            placed = cell.place(fet.name, self.paths[fet.device], x, diff_bottom=N_BOTTOM)
        else:
            placed = cell.place(fet.name, self.paths[fet.device], x, diff_top=P_TOP)
        columns = placed.terminals.sd_met1
        if len(columns) != len(fet.columns):
            raise LayoutError(f"{self.spec.name}: {fet.name} has {len(columns)} source/drain columns, "
                              f"not {len(fet.columns)}")

        # source/drain columns: straight to the rail, or to a track outside the row
        for column, net in zip(columns, fet.columns):
            centre = column.center().x
            self.fixed.append((column, net))
            rail = "VSS" if is_n else "VDD"
            end = column.bottom if is_n else column.top
            if net == rail:
                stub = self.cell.rect("met1", box(centre - STUB // 2, RAILS[rail], centre + STUB // 2, end))
                self.fixed.append((stub, net))
                self.rail_points[(0 if is_n else 2, net)].append((centre, end))
            else:
                self.landings[(0 if is_n else 2, net)].append((centre, end))

        # gate pads facing the other row carry the gate to its track; the far pads of a multi-finger
        # device are joined to them in li1 around its left end
        near, far = ("top", "bottom") if is_n else ("bottom", "top")
        pads = placed.pads(near)
        if not pads:
            raise LayoutError(f"{self.spec.name}: {fet.name} has no gate pad facing the other row")
        for pad in pads:
            centre = pad.center()
            cell.rect("mcon", centred(centre.x, centre.y, CONTACT, CONTACT))
            met1 = cell.rect("met1", centred(centre.x, centre.y, *GATE_MET1))
            self.fixed.append((met1, fet.gate))
            self.landings[(fet.track, fet.gate)].append((centre.x, centre.y))
        far_pads = placed.pads(far)
        if far_pads:
            strap_right = placed.terminals.sd_li1[0].left - LI1_SPACING
            strap_left = strap_right - LI1_STRAP
            for row in (pads, far_pads):
                cell.rect("li1", box(strap_left, row[0].bottom, row[-1].right, row[0].top))
            ys = [pads[0].bottom, pads[0].top, far_pads[0].bottom, far_pads[0].top]
            cell.rect("li1", box(strap_left, min(ys), strap_right, max(ys)))

    # rails, taps, wells and implants

    def _rails(self):
        cell, width = self.cell, self.width
        for net, y in RAILS.items():
            rail = cell.rect("met1", box(0, y - RAIL // 2, width, y + RAIL // 2))
            self.fixed.append((rail, net))
            kind = "psdm" if net == "VSS" else "nsdm"
            inset = WELL_TAP_INSET if net == "VDD" else SUB_TAP_INSET
            cell.rect("tap", box(inset, y - TAP // 2, width - inset, y + TAP // 2))
            cell.rect(kind, box(0, y - TAP // 2 - IMPLANT_ENCLOSURE, width, y + TAP // 2 + IMPLANT_ENCLOSURE))
            cell.rect("li1", box(0, y - TAP_LI1 // 2, width, y + TAP_LI1 // 2))
            for x in range(SITE, width, SITE):
                cell.rect("licon", centred(x, y, CONTACT, CONTACT))
                cell.rect("mcon", centred(x, y, CONTACT, CONTACT))
        cell.rect("nsdm", box(0, N_IMPLANT[0], width, N_IMPLANT[1]))
        cell.rect("psdm", box(0, P_IMPLANT[0], width, P_IMPLANT[1]))
        cell.rect("nwell", box(0, WELL_BOTTOM, width, WELL_TOP))

    # routing

    def _route(self):
        """Risers for nets on more than one track, then a height for every track, then the metal."""
        frame = self.frame
        # a supply that a device reaches away from its rail joins the rail's source columns in their
        # channel, so that no riser leaves the cell's own height
        for (channel, net), points in list(self.rail_points.items()):
            routed = [x for (_, other), found in list(self.landings.items()) if other == net for x, _ in found]
            if routed:
                middle = sum(routed) / len(routed)
                self.landings[(channel, net)].append(min(points, key=lambda point: abs(point[0] - middle)))
        # a bus or a drop joins only the nets that the row has
        present = {net for _, net in self.landings}
        for key in list(self.points):
            if key[1] not in present:
                del self.points[key]
        for net in frame.risers:
            if net not in present:
                raise RouteError(f"{self.spec.name}: a riser is given for {net}, which the row does not have")
        nets = defaultdict(list)
        for channel, net in self.landings:
            nets[net].append(channel)
        risers = {}
        for net in sorted(nets, key=lambda n: self._mean_x(n)):
            if net in frame.risers:
                risers[net] = frame.risers[net]
            elif len(nets[net]) > 1:
                risers[net] = self._riser_x(net, risers)
            elif net in RAILS:
                raise RouteError(f"{self.spec.name}: {net} is routed but reaches no column tied to its rail")

        # stubs from a riser to the right side, and tracks across the row, are there before any track
        for net, (y1, y2) in frame.exits.items():
            if net not in risers:
                raise RouteError(f"{self.spec.name}: {net} leaves at the right side but has no riser")
            self.obstacles.append((box(risers[net] - RISER_END, y1, self.width, y2), net))
        for net, y in frame.through.items():
            if net not in present:
                raise RouteError(f"{self.spec.name}: a track across the row is given for {net}, which the row "
                                 f"does not have")
            self.obstacles.append((box(0, y - TRACK // 2, self.width, y + TRACK // 2), net))

        heights, spans, met1 = {}, [], []
        keys = sorted(self.landings, key=lambda k: (k[1] not in frame.through, str(k[0]) not in ("low", "high"),
                                                    -self._extent(k, risers)))
        for key in keys:
            heights[key] = self._height(key, risers, spans, met1)

        cell = self.cell
        tracks = {}
        for key, y in heights.items():
            channel, net = key
            xs = self._xs(key, risers)
            for x, start in self.landings[key]:
                cell.rect("met1", box(x - STUB // 2, start, x + STUB - STUB // 2, y))
                cell.via(x, y, horizontal=False)
            for x in self.points.get(key, []):
                cell.via2(x, y)
            if channel == 1 and net in frame.through:
                tracks[key] = cell.rect("met2", box(0, y - TRACK // 2, self.width, y + TRACK // 2))
            else:
                tracks[key] = cell.rect("met2", box(min(xs) - RISER_END, y - TRACK // 2, max(xs) + RISER_END,
                                                    y + TRACK // 2))
        self.risers = risers
        for net, x in risers.items():
            ys = [y for (channel, other), y in heights.items() if other == net]
            for y in ys:
                cell.via2(x, y)
            if net in frame.exits:
                y1, y2 = frame.exits[net]
                ys.append((y1 + y2) // 2)
            cell.rect("met3", box(x - RISER // 2, min(ys) - RISER_REACH, x + RISER - RISER // 2,
                                  max(ys) + RISER_REACH))
        self.heights = heights
        return tracks

    def _xs(self, key, risers):
        """Every x that the key's track must reach."""
        return ([x for x, _ in self.landings[key]] + ([risers[key[1]]] if key[1] in risers else [])
                + self.points.get(key, []))

    def _mean_x(self, net):
        """Middle of the net's drains, or of its gates where it has no drain."""
        found = [(channel, x) for (channel, other), points in self.landings.items() if other == net
                 for x, _ in points]
        xs = [x for channel, x in found if channel in (0, 2)] or [x for _, x in found]
        return sum(xs) / len(xs)

    def _extent(self, key, risers):
        xs = self._xs(key, risers)
        return max(xs) - min(xs)

    def _riser_x(self, net, risers):
        """The free riser position nearest the middle of the net's landings, clear of buses, drops and
        lines that pass over the row."""
        frame = self.frame
        target = round(self._mean_x(net) / 5) * 5
        low, high = frame.left + RISER_EDGE, self.width - RISER_EDGE
        taken = (list(risers.values()) + [x for other, x in frame.risers.items() if other != net]
                 + list(frame.keep) + list(frame.buses.values()) + list(frame.drops.values()))
        for offset in range(0, self.width, 5):
            for x in (target - offset, target + offset):
                if low <= x <= high and all(abs(x - other) >= RISER_PITCH for other in taken):
                    return x
        raise RouteError(f"{self.spec.name}: no room for the riser of {net}")

    def _height(self, key, risers, spans, met1):
        """The first height of the key's channel where its track and stubs clear every other net."""
        channel, net = key
        points = self.landings[key]
        xs = self._xs(key, risers)
        left, right = min(xs) - RISER_END, max(xs) + RISER_END
        through = channel == 1 and net in self.frame.through
        if through:
            left, right = 0, self.width
        elif left < TRACK_EDGE or right > self.width - TRACK_EDGE:
            raise RouteError(f"{self.spec.name}: the track of {net} runs past the cell's side")
        if channel not in TRACKS:
            raise RouteError(f"{self.spec.name}: {net} asks for channel {channel!r}, not one of {list(TRACKS)}")
        heights = (self.frame.through[net],) if through else TRACKS[channel]
        for y in heights:
            if any(y == other_y and other != net and left < other_right + MET2_SPACING
                   and other_left < right + MET2_SPACING for other_y, other_left, other_right, other in spans):
                continue
            track = box(left, y - TRACK // 2, right, y + TRACK // 2)
            if any(other != net and _near(track, shape, MET2_SPACING) for shape, other in self.obstacles):
                continue
            shapes = []
            for x, start in points:
                shapes.append(box(x - STUB // 2, start, x + STUB - STUB // 2, y))
                shapes.append(centred(x, y, *PAD_MET1))
            if any(_near(shape, other) for shape in shapes for other, other_net in self.fixed + met1
                   if other_net != net):
                continue
            spans.append((y, left, right, net))
            met1.extend((shape, net) for shape in shapes)
            return y
        raise RouteError(f"{self.spec.name}: no height of channel {channel} takes the track of {net}")

    def _frame(self, tracks):
        """Buses, drops and exits that the block asked for."""
        cell, frame = self.cell, self.frame
        for net, x in frame.buses.items():
            # past both sides, over the via2 on a rail; the lines of stacked rows overlap there
            cell.rect("met3", box(x - RISER // 2, -RISER_REACH, x + RISER - RISER // 2, HEIGHT + RISER_REACH))
            if net in RAILS:
                cell.via(x, RAILS[net])
                cell.via2(x, RAILS[net])
        for net, x in frame.drops.items():
            key = (1, net)
            if key not in self.heights:
                continue
            y = self.heights[key]
            cell.rect("met3", centred(x, y, *DROP_PAD))
            cell.rect("via3", centred(x, y, VIA3, VIA3))
            cell.rect("met4", centred(x, y, max(MET4_WIDTH, VIA3 + 2 * VIA3_MET4), DROP_PAD[1]))
        for net, (y1, y2) in frame.exits.items():
            # a track of the net near the exit's height takes the stub in met2 instead of a second via2
            x = self.risers[net]
            near = [y for (_, other), y in self.heights.items()
                    if other == net and y - TRACK // 2 - MET2_SPACING < y2 and y1 < y + TRACK // 2 + MET2_SPACING]
            if near:
                y1, y2 = min(y1, *(y - TRACK // 2 for y in near)), max(y2, *(y + TRACK // 2 for y in near))
            else:
                cell.via2(x, (y1 + y2) // 2)
            cell.rect("met2", box(x - RISER_END, y1, self.width, y2))

    def _label(self, tracks):
        order = [1, "low", "high", 0, 2]
        for port in self.spec.ports:
            name = port.name
            if name in RAILS:
                y = RAILS[name]
                self.cell.label(name, "met1", box(0, y - RAIL // 2, self.width, y + RAIL // 2))
                continue
            keys = sorted((k for k in tracks if k[1] == name), key=lambda k: order.index(k[0])
                          if k[0] in order else len(order))
            if not keys:
                raise LayoutError(f"{self.spec.name}: port {name} has no track")
            self.cell.label(name, "met2", tracks[keys[0]])


def _near(a, b, spacing=MET1_SPACING):
    """True when two boxes come closer than the spacing (by default met1's) in both x and y."""
    dx = max(b.left - a.right, a.left - b.right)
    dy = max(b.bottom - a.top, a.bottom - b.top)
    return dx < spacing and dy < spacing


# device sizes (W in um, L = 0.15 um)
INVERTER_N, INVERTER_P = 0.5, 1.0
STACK_N = nfet(1.0)
WEAK_N, WEAK_P = nfet(0.42), pfet(0.42)
PASS_W = 0.5
RESET_N = nfet(1.0)

SUPPLIES = [Port("VDD", "inout"), Port("VSS", "inout")]


def inverter(name, source, sink, fingers=1):
    """An inverter slot; multi-finger devices alternate the rail and the output."""
    n_columns = tuple("VSS" if i % 2 == 0 else sink for i in range(fingers + 1))
    p_columns = tuple("VDD" if i % 2 == 0 else sink for i in range(fingers + 1))
    return Slot(Fet(f"{name}N", nfet(INVERTER_N, fingers), n_columns, source),
                Fet(f"{name}P", pfet(INVERTER_P, fingers), p_columns, source))


def inv_cell(name, fingers):
    ports = [Port("A", "in"), Port("Y", "out")] + SUPPLIES
    return LogicCell(name, ports, [inverter("M", "A", "Y", fingers)])


def nand_cell(name, inputs):
    """NAND with its nfet stack from VSS (last input) up to Y (first input)."""
    ports = [Port(p, "in") for p in inputs] + [Port("Y", "out")] + SUPPLIES
    stack = ["VSS"] + [f"X{i}" for i in range(len(inputs) - 1, 0, -1)] + ["Y"]
    slots = []
    for number, gate in enumerate(reversed(inputs)):
        p_columns = ("VDD", "Y") if number % 2 == 0 else ("Y", "VDD")
        slots.append(Slot(Fet(f"MN{gate}", STACK_N, (stack[number], stack[number + 1]), gate),
                          Fet(f"MP{gate}", pfet(INVERTER_P), p_columns, gate)))
    return LogicCell(name, ports, slots)


def clocked_feedback(name, out, source, on_n, on_p, middle):
    """Feedback clocked inverter from source to out, on while on_n is high: two slots."""
    return [
        Slot(Fet(f"{name}N2", WEAK_N, (out, f"{middle}N"), on_n, "low"),
             Fet(f"{name}P2", WEAK_P, (out, f"{middle}P"), on_p, "high")),
        Slot(Fet(f"{name}N1", WEAK_N, (f"{middle}N", "VSS"), source),
             Fet(f"{name}P1", WEAK_P, (f"{middle}P", "VDD"), source)),
    ]


def transmission_gate(name, source, sink, on_n, on_p, fingers=1):
    columns = tuple(source if i % 2 == 0 else sink for i in range(fingers + 1))
    return Slot(Fet(f"{name}N", nfet(PASS_W, fingers), columns, on_n, "low"),
                Fet(f"{name}P", pfet(PASS_W, fingers), columns, on_p, "high"))


def slave_stage():
    """Slave latch after its transmission gate, and the output inverters: Q from S2, QB from Q."""
    return [
        *clocked_feedback("MSF", "S1", "S2", "CKB", "CKP", "SF"),
        inverter("MS", "S1", "S2", 2),
        inverter("MQ", "S2", "Q", 2),
        inverter("MQB", "Q", "QB"),
    ]


def dff_cell():
    ports = [Port("D", "in"), Port("CLK", "in"), Port("Q", "out"), Port("QB", "out")] + SUPPLIES
    slots = [
        inverter("MC1", "CLK", "CKB", 2),
        inverter("MC2", "CKB", "CKP", 2),
        inverter("MD", "D", "DB"),
        transmission_gate("MTM", "DB", "M1", "CKB", "CKP"),
        *clocked_feedback("MMF", "M1", "M2", "CKP", "CKB", "MF"),
        inverter("MM", "M1", "M2", 2),
        transmission_gate("MTS", "M2", "S1", "CKP", "CKB", 2),
        *slave_stage(),
    ]
    return LogicCell("gm_dff", ports, slots)


def dff_replica_cell():
    """The slave stage of gm_dff with its input tied high and S1 held low while CLK is low.

    The input is held high by a copy of gm_dff's master inverter with its gate on VSS, so that the
    transmission gate opens onto the same source as in gm_dff.
    """
    ports = [Port("CLK", "in"), Port("Q", "out"), Port("QB", "out")] + SUPPLIES
    slots = [
        inverter("MC1", "CLK", "CKB", 2),
        inverter("MC2", "CKB", "CKP", 2),
        inverter("MM", "VSS", "M2", 2),
        transmission_gate("MTS", "M2", "S1", "CKP", "CKB", 2),
        Slot(Fet("MR", RESET_N, ("S1", "VSS"), "CKB", "low")),
        *slave_stage(),
    ]
    return LogicCell("gm_dff_replica", ports, slots)


LOGIC = [
    inv_cell("gm_inv_x1", 1),
    inv_cell("gm_inv_x4", 4),
    inv_cell("gm_inv_x16", 16),
    nand_cell("gm_nand2", ["A", "B"]),
    nand_cell("gm_nand3", ["A", "B", "C"]),
    dff_cell(),
    dff_replica_cell(),
]
BY_NAME = {cell.name: cell for cell in LOGIC}


def placed(name, instance, nets):
    """The slots of logic cell name as one instance in a block's row: its ports on the given nets,
    its inner nets and its devices prefixed with the instance's name."""
    cell = BY_NAME[name]
    ports = [port.name for port in cell.ports if port.name not in RAILS]
    if sorted(nets) != sorted(ports):
        raise NetlistError(f"{instance}: {name} has ports {', '.join(ports)}, not {', '.join(sorted(nets))}")

    def net(old):
        if old in RAILS:
            return old
        return nets[old] if old in nets else f"{instance}_{old}"

    def moved(fet):
        if fet is None:
            return None
        return replace(fet, name=f"{instance}_{fet.name}", columns=tuple(net(c) for c in fet.columns),
                       gate=net(fet.gate))

    return [Slot(moved(slot.n), moved(slot.p)) for slot in cell.slots]


def slot_lefts(slots, paths, left=0):
    """The x at which each slot starts when the slots are placed in a row from left, and the x where
    the last one ends."""
    drawing = _Drawing(LogicCell("gm_measure", [], []), paths)
    lefts = []
    for slot in slots:
        lefts.append(left)
        left += drawing._slot(slot, left)
    return lefts, left


def port_nets(cell, nets):
    """The nets of an instance of cell in its port order: each port on the net that nets gives, else
    on the port's own name (the rails)."""
    return [nets.get(port.name, port.name) for port in cell.ports]


def join_risers(top, drawn, placements, rows, x, net):
    """Draw in top one met3 line over the risers that the placed rows have at x, so that a net climbs
    from one row into the next; a row without met3 there is an error."""
    spans = []
    for index in rows:
        found = None
        for shape in drawn[index].top.shapes(drawn[index].layers["met3"]).each():
            placed_box = shape.bbox().transformed(placements[index])
            if placed_box.left < x < placed_box.right:
                found = (placed_box.bottom, placed_box.top) if found is None else \
                    (min(found[0], placed_box.bottom), max(found[1], placed_box.top))
        if found is None:
            raise LayoutError(f"{top.name}: {net} has no riser at {x} nm in row {index}")
        spans.append(found)
    top.rect("met3", box(x - RISER // 2, min(s[0] for s in spans), x + RISER - RISER // 2, max(s[1] for s in spans)))


def stack(top, rows, x=0, y=0, mirror_first=False):
    """Insert drawn rows one above the other from (x, y), every other one mirrored so that
    neighbours share a rail; return each row's transformation."""
    placements = []
    for index, drawn in enumerate(rows):
        bottom = y + index * HEIGHT
        if (index % 2 == 1) != mirror_first:
            trans = db.Trans(db.Trans.M0, x, bottom + HEIGHT)
        else:
            trans = db.Trans(x, bottom)
        top.insert(drawn, trans)
        placements.append(trans)
    return placements


def label_rows(top, rows, placements, skip=()):
    """Label in the block every port of its rows but the rails and the nets in skip."""
    for drawn, trans in zip(rows, placements):
        for port, (metal, point) in unit_labels(drawn).items():
            if port not in RAILS and port not in skip:
                top.label(port, metal, trans * point)


class LogicRow:
    """Two rows of logic cells abutting side by side, the upper row mirrored onto the shared VDD rail."""

    def __init__(self, name, rows):
        self.name = name
        self.rows = rows
        self.placed = [[(f"R{row}C{column}", BY_NAME[cell]) for column, cell in enumerate(names)]
                       for row, names in enumerate(rows)]

    def _instances(self):
        return [instance for row in self.placed for instance in row]

    def describe(self):
        ports = []
        for instance, cell in self._instances():
            ports += [Port(f"{instance}_{port.name}", port.direction) for port in cell.ports
                      if port.name not in RAILS]
        circuit = Circuit(self.name, ports + SUPPLIES)
        described = {}
        for instance, cell in self._instances():
            nets = [port.name if port.name in RAILS else f"{instance}_{port.name}" for port in cell.ports]
            if cell.name not in described:
                described[cell.name] = cell.describe()
            circuit.instantiate(instance, described[cell.name], nets)
        return circuit

    def devices(self):
        return list(dict.fromkeys(d for _, cell in self._instances() for d in cell.devices()))

    def draw(self, paths):
        top = CellLayout(self.name)
        drawn = {}
        widths = []
        for row, instances in enumerate(self.placed):
            x = 0
            for instance, spec in instances:
                if spec.name not in drawn:
                    drawn[spec.name] = spec.draw(paths)
                child = drawn[spec.name]
                trans = db.Trans(x, 0) if row == 0 else db.Trans(db.Trans.M0, x, 2 * HEIGHT)
                top.insert(child, trans)
                for port, (metal, point) in unit_labels(child).items():
                    if port not in RAILS:
                        top.label(f"{instance}_{port}", metal, trans * point)
                x += child.width
            widths.append(x)
        for y, width in zip((0, 2 * HEIGHT), widths):
            top.label("VSS", "met1", db.Point(width // 2, y))
        top.label("VDD", "met1", db.Point(min(widths) // 2, HEIGHT))
        return top


ROW = LogicRow("gm_logic_row", [
    ["gm_inv_x1", "gm_inv_x4", "gm_nand2", "gm_nand3", "gm_dff", "gm_inv_x16", "gm_dff_replica"],
    ["gm_dff_replica", "gm_nand3", "gm_inv_x1", "gm_dff", "gm_nand2", "gm_inv_x16", "gm_inv_x4"],
])
