"""Placement and wiring in klayout.db"""

from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

DBU = 0.001

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li1": (67, 20),
    "li1.label": (67, 5),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1.label": (68, 5),
    "via": (68, 44),
    "met2": (69, 20),
    "met2.label": (69, 5),
    "via2": (69, 44),
    "met3": (70, 20),
    "met3.label": (70, 5),
    "via3": (70, 44),
    "met4": (71, 20),
    "met4.label": (71, 5),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
}
LABEL_LAYERS = {"li1": "li1.label", "met1": "met1.label", "met2": "met2.label", "met3": "met3.label",
                "met4": "met4.label"}

# logic rules used by the helpers below (nm)
CONTACT = 170        # licon and mcon side
VIA = 150            # via side
VIA_SPACING = 170    # via to via
VIA_ENCLOSURE = 55   # met1 and met2 around a via, every side
VIA_END = 85         # met1 and met2 around a via, on two opposite sides
VIA2 = 200           # via2 side
VIA2_ENCLOSURE = 40  # met2 around via2, every side
VIA2_END = 85        # met2 around via2, on two opposite sides
MET3_ENCLOSURE = 65  # met3 around via2
VIA3 = 200           # via3 side
VIA3_MET3 = 60       # met3 around via3
VIA3_MET4 = 65       # met4 around via3
MET4_WIDTH = 300
TAP_ENCLOSURE = 120  # tap around licon
IMPLANT_ENCLOSURE = 125
WELL_ENCLOSURE = 180


class LayoutError(RuntimeError):
    """A layout that cannot be assembled."""


def box(x1, y1, x2, y2):
    return db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


def centred(x, y, width, height):
    return db.Box(x - width // 2, y - height // 2, x + width - width // 2, y + height - height // 2)


@dataclass
class Terminals:
    """Where a device's source/drain columns and gate pads lie, in its own coordinates."""

    diff: db.Box
    sd_li1: list
    sd_met1: list
    gate_pads: dict = field(default_factory=dict)
    poly: list = field(default_factory=list)

    def transformed(self, trans):
        def move(b):
            return b.transformed(trans)

        sd_li1 = sorted((move(b) for b in self.sd_li1), key=lambda b: b.left)
        sd_met1 = sorted((move(b) for b in self.sd_met1), key=lambda b: b.left)
        pads = {side: sorted((move(b) for b in boxes), key=lambda b: b.left)
                for side, boxes in self.gate_pads.items()}
        return Terminals(move(self.diff), sd_li1, sd_met1, pads, [move(b) for b in self.poly])


def read_gds(path, kind):
    """The layout and single top cell of one GDS; a missing or unreadable file is an error."""
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{kind} GDS {path} is missing")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{kind} GDS {path} is unreadable: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{kind} GDS {path} holds {len(tops)} top cells, not one")
    return layout, tops[0]


def read_device(path):
    """Read one device GDS and find its terminals; a missing or unreadable file is an error."""
    layout, top = read_gds(path, "device")

    def shapes(name):
        index = layout.find_layer(*LAYERS[name])
        if index is None:
            return []
        return [s.bbox() for s in top.shapes(index).each() if not s.is_text()]

    diffs = shapes("diff")
    if not diffs:
        raise LayoutError(f"device GDS {path} has no diffusion in cell {top.name}")
    diff = db.Box()
    for d in diffs:
        diff += d
    li1 = shapes("li1")
    sd_li1 = sorted((b for b in li1 if b.overlaps(diff)), key=lambda b: b.left)
    sd_met1 = sorted((b for b in shapes("met1") if b.overlaps(diff)), key=lambda b: b.left)
    pads = {}
    for b in li1:
        if b.overlaps(diff):
            continue
        side = "top" if b.center().y > diff.center().y else "bottom"
        pads.setdefault(side, []).append(b)
    for side in pads:
        pads[side].sort(key=lambda b: b.left)
    if len(sd_li1) < 2:
        raise LayoutError(f"device GDS {path} has {len(sd_li1)} source/drain columns, not two or more")
    return layout, top, Terminals(diff, sd_li1, sd_met1, pads, shapes("poly"))


def read_resistor(path):
    """Read one resistor GDS and find its two contact heads in li1."""
    layout, top = read_gds(path, "resistor")
    index = layout.find_layer(*LAYERS["li1"])
    heads = [] if index is None else sorted(
        (polygon.bbox() for polygon in db.Region(top.begin_shapes_rec(index)).merged().each()),
        key=lambda b: (b.left, b.bottom))
    if len(heads) != 2:
        raise LayoutError(f"resistor GDS {path} has {len(heads)} contact heads in li1, not two")
    return layout, top, heads


@dataclass
class Placed:
    """A device instance with its terminals in cell coordinates."""

    name: str
    terminals: Terminals

    @property
    def left(self):
        return self.terminals.sd_li1[0]

    @property
    def right(self):
        return self.terminals.sd_li1[-1]

    @property
    def left_met1(self):
        return self.terminals.sd_met1[0]

    @property
    def right_met1(self):
        return self.terminals.sd_met1[-1]

    @property
    def diff(self):
        return self.terminals.diff

    def pads(self, side):
        """Every gate pad on one side, left to right; a multi-finger device alternates its pads."""
        return list(self.terminals.gate_pads.get(side, []))

    def pad(self, side):
        pads = self.pads(side)
        if not pads:
            raise LayoutError(f"{self.name} has no gate pad at the {side}")
        if len(pads) > 1:
            raise LayoutError(f"{self.name} has {len(pads)} gate pads at the {side}; wire each of them")
        return pads[0]


class CellLayout:
    """One cell under construction: device instances, wires, cuts and labels."""

    def __init__(self, name):
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.top = self.layout.create_cell(name)
        self.layers = {key: self.layout.layer(*value) for key, value in LAYERS.items()}
        self.devices = {}
        self.labels = []

    def _device_cell(self, path, reader=read_device):
        key = str(Path(path).resolve())
        if key not in self.devices:
            source, source_top, terminals = reader(path)
            cell = self.layout.create_cell(source_top.name)
            cell.copy_tree(source_top)
            self.devices[key] = (cell, terminals)
        return self.devices[key]

    def place(self, name, path, x, diff_top=None, diff_bottom=None, mirror=False, rotate=False):
        """Place a device with its diffusion centred on x and one diffusion edge at the given y.

        rotate turns the device a quarter turn, so that its gate runs along x; mirror then flips it in x.
        """
        cell, terminals = self._device_cell(path)
        flip = {(False, False): db.Trans.R0, (True, False): db.Trans.M90,
                (False, True): db.Trans.R90, (True, True): db.Trans.M45}[(mirror, rotate)]
        local = terminals.transformed(db.Trans(flip, 0, 0))
        dx = x - local.diff.center().x
        if diff_top is not None:
            dy = diff_top - local.diff.top
        elif diff_bottom is not None:
            dy = diff_bottom - local.diff.bottom
        else:
            raise LayoutError(f"{name}: give diff_top or diff_bottom")
        trans = db.Trans(flip, dx, dy)
        self.top.insert(db.CellInstArray(cell.cell_index(), trans))
        return Placed(name, terminals.transformed(trans))

    def insert(self, other, trans=None):
        """Place another cell under construction as a subcell, without its labels.

        The parent labels its own ports, so a flat extraction sees each net under one name.
        """
        name = f"{other.name}_unlabelled"
        cell = self.layout.cell(name)
        if cell is None:
            cell = self.layout.create_cell(name)
            cell.copy_tree(other.top)
            for text_layer in LABEL_LAYERS.values():
                cell.shapes(self.layers[text_layer]).clear()
        self.top.insert(db.CellInstArray(cell.cell_index(), trans or db.Trans()))
        return cell

    def place_resistor(self, path, x, bottom):
        """Place a resistor with its box centred on x and its lower edge at bottom; return its heads."""
        cell, heads = self._device_cell(path, read_resistor)
        bounds = cell.bbox()
        trans = db.Trans(x - bounds.center().x, bottom - bounds.bottom)
        self.top.insert(db.CellInstArray(cell.cell_index(), trans))
        return [head.transformed(trans) for head in heads]

    def rect(self, layer, shape):
        self.top.shapes(self.layers[layer]).insert(shape)
        return shape

    def mcon(self, x, y, met1=(260, 260)):
        """Drop an mcon with a met1 pad; the li1 below is the caller's."""
        self.rect("mcon", centred(x, y, CONTACT, CONTACT))
        if met1:
            self.rect("met1", centred(x, y, *met1))

    def via(self, x, y, horizontal=True):
        """Drop a via with met1 and met2 pads, long in x or in y."""
        long, short = VIA + 2 * VIA_END, VIA + 2 * VIA_ENCLOSURE
        size = (long, short) if horizontal else (short, long)
        self.rect("via", centred(x, y, VIA, VIA))
        self.rect("met1", centred(x, y, *size))
        self.rect("met2", centred(x, y, *size))

    def via2(self, x, y, horizontal=True):
        """Drop a via2 with its met2 pad, long in x or in y; the met3 above is the caller's."""
        long, short = VIA2 + 2 * VIA2_END, VIA2 + 2 * VIA2_ENCLOSURE
        size = (long, short) if horizontal else (short, long)
        self.rect("via2", centred(x, y, VIA2, VIA2))
        self.rect("met2", centred(x, y, *size))

    def tap(self, x, y, kind, size=410):
        """Draw a square substrate (ptap) or well (ntap) tap with its contact, li1 and mcon."""
        implant = {"ptap": "psdm", "ntap": "nsdm"}[kind]
        self.rect("tap", centred(x, y, size, size))
        self.rect(implant, centred(x, y, size + 2 * IMPLANT_ENCLOSURE, size + 2 * IMPLANT_ENCLOSURE))
        self.rect("licon", centred(x, y, CONTACT, CONTACT))
        self.rect("li1", centred(x, y, size, size))
        self.rect("mcon", centred(x, y, CONTACT, CONTACT))
        if kind == "ntap":
            self.rect("nwell", centred(x, y, size + 2 * WELL_ENCLOSURE, size + 2 * WELL_ENCLOSURE))

    def label(self, text, layer, shape):
        """Label a port on a metal shape that is already drawn, at its centre or at a given point."""
        if layer not in LABEL_LAYERS:
            raise LayoutError(f"port {text} must be labelled on metal, not {layer}")
        centre = shape if isinstance(shape, db.Point) else shape.center()
        region = db.Region(self.top.begin_shapes_rec(self.layers[layer]))
        if not region.interacting(db.Region(centred(centre.x, centre.y, 2, 2))):
            raise LayoutError(f"label {text} at {centre} lies on no {layer} shape")
        self.top.shapes(self.layers[LABEL_LAYERS[layer]]).insert(db.Text(text, db.Trans(centre)))
        self.labels.append(text)

    def merge(self):
        """Merge each drawn layer of the top cell into polygons."""
        for index in self.layers.values():
            shapes = self.top.shapes(index)
            if shapes.is_empty() or index in (self.layers[v] for v in LABEL_LAYERS.values()):
                continue
            region = db.Region(shapes)
            region.merge()
            shapes.clear()
            shapes.insert(region)

    def bbox_um(self):
        b = self.top.dbbox()
        return b.width(), b.height()

    def write(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        self.merge()
        self.layout.write(str(path))
        return path


def gds_labels(path, cell=None):
    """Return the port labels of a GDS cell, grouped by label layer."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell(cell) if cell else layout.top_cell()
    if top is None:
        raise LayoutError(f"{path} has no cell {cell}")
    texts = []
    for name in LABEL_LAYERS.values():
        index = layout.find_layer(*LAYERS[name])
        if index is None:
            continue
        texts += [s.text_string for s in top.shapes(index).each() if s.is_text()]
    return texts
