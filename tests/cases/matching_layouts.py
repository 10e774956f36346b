"""Synthetic layouts for the matching check"""

import klayout.db as db

# Keep a layer table of its own rather than the check's, so that a wrong layer
# number in the check cannot pass on layouts drawn with the same mistake.
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li1": (67, 20),
    "li1.label": (67, 5),
    "nsdm": (93, 44),
    "psdm": (94, 20),
}

# finger geometry (nm)
W = 1000
L = 500
PITCH = 1400        # gate centre to gate centre in a row
ROW_PITCH = 2600    # row centre to row centre
SIDE = 260          # diffusion beyond the gate on each side
CONTACT = 170
POLY_END = 130      # poly beyond the diffusion at the bottom
PAD = 350           # gate pad height above the diffusion, centred on its licon
RING_MARGIN = 400   # space between the fingers and the tap ring
RING_WIDTH = 400
GAP = 5             # one grid

# roles of each schematic: gate, left and right source/drain nets
PAIR = {"A": ("GA", "DA", "S"), "B": ("GB", "DB", "S"), "-": ("VSS", "VSS", "VSS")}
MIRROR = {"D": ("IN", "IN", "VDD"), "O": ("IN", "OUT", "VDD"), "-": ("VDD", "VDD", "VDD")}
TRIO = PAIR | {"C": ("GC", "DC", "S")}
OTHER = {"E": ("GE", "DE", "S")}  # a device outside every group


def centred(x, y, width, height):
    return db.Box(x - width // 2, y - height // 2, x + width - width // 2, y + height - height // 2)


def split(shape, side):
    """Cut a one-grid gap across the middle of one ring side."""
    if side in ("bottom", "top"):
        middle = shape.center().x
        return [db.Box(shape.left, shape.bottom, middle, shape.top),
                db.Box(middle + GAP, shape.bottom, shape.right, shape.top)]
    middle = shape.center().y
    return [db.Box(shape.left, shape.bottom, shape.right, middle),
            db.Box(shape.left, middle + GAP, shape.right, shape.top)]


class Builder:
    def __init__(self, cell):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(cell)
        self.index = {name: self.layout.layer(*numbers) for name, numbers in LAYERS.items()}
        self.fingers = {}

    def shape(self, cell, layer, box):
        cell.shapes(self.index[layer]).insert(box)

    def label(self, text, x, y):
        self.top.shapes(self.index["li1.label"]).insert(db.Text(text, db.Trans(x, y)))

    def finger_cell(self, w, l):
        """One gate with its diffusion, contacts and li1, drawn once per size."""
        if (w, l) in self.fingers:
            return self.fingers[w, l]
        cell = self.layout.create_cell(f"finger_w{w}_l{l}")
        self.shape(cell, "diff", db.Box(-l // 2 - SIDE, -w // 2, l // 2 + SIDE, w // 2))
        self.shape(cell, "poly", db.Box(-l // 2, -w // 2 - POLY_END, l // 2, w // 2 + 2 * PAD))
        for x in self.side_centres(l):
            self.shape(cell, "licon", centred(x, 0, CONTACT, CONTACT))
            self.shape(cell, "li1", centred(x, 0, CONTACT, w - 100))
        self.shape(cell, "licon", centred(0, w // 2 + PAD, CONTACT, CONTACT))
        self.shape(cell, "li1", centred(0, w // 2 + PAD, 330, 330))
        self.fingers[w, l] = cell
        return cell

    @staticmethod
    def side_centres(l):
        return (-l // 2 - SIDE // 2, l // 2 + SIDE // 2)

    def finger(self, nets, x, y, w, l, dropped):
        cell = self.finger_cell(w, l)
        self.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x, y)))
        gate, left, right = nets
        places = {"gate": (x, y + w // 2 + PAD)}
        places["left"], places["right"] = ((x + dx, y) for dx in self.side_centres(l))
        for key, net in (("gate", gate), ("left", left), ("right", right)):
            if key not in dropped:
                self.label(net, *places[key])

    def ring(self, net, kind, tap_gap, li1_gap, licons="all", bottom_licons=None):
        """A closed tap ring with licons and an li1 loop, labelled at a corner.

        licons is "all", "one" (the first licon of the bottom side alone) or
        "none". bottom_licons replaces the bottom side's licons by licons at
        these x offsets (nm) from the middle of the side.
        """
        inner = self.top.bbox().enlarged(RING_MARGIN, RING_MARGIN)
        outer = inner.enlarged(RING_WIDTH, RING_WIDTH)
        sides = {
            "bottom": db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
            "top": db.Box(outer.left, inner.top, outer.right, outer.top),
            "left": db.Box(outer.left, outer.bottom, inner.left, outer.top),
            "right": db.Box(inner.right, outer.bottom, outer.right, outer.top),
        }
        for side, box in sides.items():
            for layer, gap in (("tap", tap_gap), ("li1", li1_gap)):
                for piece in (split(box, side) if side == gap else [box]):
                    self.shape(self.top, layer, piece)

        # place licons along each side, clear of the middle where a gap may be cut
        places = []
        for side, box in sides.items():
            long = box.width() if side in ("bottom", "top") else box.height()
            if side == "bottom" and bottom_licons is not None:
                places += [(box.center().x + offset, box.center().y) for offset in bottom_licons]
                continue
            for offset in range(RING_WIDTH // 2, long // 2 - CONTACT, 500):
                for sign in (-1, 1):
                    if side in ("bottom", "top"):
                        places.append((box.center().x + sign * (long // 2 - offset), box.center().y))
                    else:
                        places.append((box.center().x, box.center().y + sign * (long // 2 - offset)))
        keep = {"all": places, "one": places[:1], "none": []}[licons]
        for x, y in keep:
            self.shape(self.top, "licon", centred(x, y, CONTACT, CONTACT))

        # add the implant, and the well around an n tap
        ring = db.Region(outer) - db.Region(inner)
        implant = "psdm" if kind == "ptap" else "nsdm"
        self.top.shapes(self.index[implant]).insert(ring.sized(125))
        if kind == "ntap":
            self.shape(self.top, "nwell", outer.enlarged(180, 180))
        if net:
            self.label(net, outer.left + RING_WIDTH // 2, outer.bottom + RING_WIDTH // 2)


def draw(path, rows, roles, cell="gm_pair_nfet", ring="VSS", kind="ptap", moves=None, sizes=None,
         dropped=(), tap_gap=None, li1_gap=None, rotate=False, no_ring=False, licons="all",
         bottom_licons=None):
    """Write a cell of finger rows to path and return path.

    rows lists the rows from the bottom up, one letter of roles a slot, "." for
    an empty slot. moves and sizes are keyed by (row, slot) and give (dx, dy)
    and (w, l) in nm. dropped holds (row, slot, "gate" | "left" | "right")
    labels to leave out. tap_gap and li1_gap name the ring side to cut, and
    licons and bottom_licons thin out the ring's licons (see Builder.ring).
    """
    moves, sizes = moves or {}, sizes or {}
    builder = Builder(cell)
    for row, text in enumerate(rows):
        for slot, letter in enumerate(text.split()):
            if letter == ".":
                continue
            dx, dy = moves.get((row, slot), (0, 0))
            w, l = sizes.get((row, slot), (W, L))
            labels = {key for r, s, key in dropped if (r, s) == (row, slot)}
            builder.finger(roles[letter], slot * PITCH + dx, row * ROW_PITCH + dy, w, l, labels)
    if not no_ring:
        builder.ring(ring, kind, tap_gap, li1_gap, licons, bottom_licons)
    if rotate:
        builder.top.transform(db.Trans(db.Trans.R90))
    builder.layout.write(str(path))
    return path


def ring_without_licon(path):
    """The ABBA pair in a ring whose tap and li1 loops are closed and joined by no licon."""
    return draw(path, ["- A B B A -"], PAIR, licons="none")
