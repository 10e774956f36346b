"""Row and column tiler"""

import klayout.db as db

from .layout import LABEL_LAYERS, VIA, VIA_END, CellLayout, LayoutError, box, centred
from .netlist import Circuit, Port

KINDS = ("row", "column", "global")
SIDES = ("left", "right")

# strap a met2 rail in met1, and a met1 rail in met2
STRAP_LAYER = {"met1": "met2", "met2": "met1"}
STRAP_WIDTH = VIA + 2 * VIA_END
STRAP_GAP = 200  # strap to array edge (nm)


class TileError(LayoutError):
    """An array that the tiler cannot build."""


class Array:
    """A cell repeated in rows and columns, every other row mirrored about the horizontal axis
    unless mirror_rows is false.

    kinds gives each port of the cell as "row" (one net per row, WL[r]), "column" (one net per
    column, BL[c]) or "global" (one net for the array).
    """

    def __init__(self, name, rows, columns, kinds, mirror_columns=False, mirror_rows=True):
        for axis, count in (("rows", rows), ("columns", columns)):
            if isinstance(count, bool) or not isinstance(count, int):
                raise TileError(f"{name}: {axis} = {count!r} is not a whole number")
            if count < 1:
                raise TileError(f"{name}: {axis} = {count} is below 1")
        if not isinstance(kinds, dict):
            raise TileError(f"{name}: kinds must map each port to row, column or global, not {kinds!r}")
        for port, kind in kinds.items():
            if kind not in KINDS:
                raise TileError(f"{name}: port {port} has kind {kind!r}, not one of {', '.join(KINDS)}")
        self.name = name
        self.rows = rows
        self.columns = columns
        self.kinds = dict(kinds)
        self.mirror_columns = mirror_columns
        self.mirror_rows = mirror_rows

    def check_ports(self, unit_name, ports):
        """Refuse a port of the cell with no kind, and a kind for a port the cell does not have."""
        missing = [p for p in ports if p not in self.kinds]
        if missing:
            raise TileError(f"{self.name}: port {', '.join(missing)} of {unit_name} is given no kind "
                            f"(row, column or global)")
        extra = [p for p in self.kinds if p not in ports]
        if extra:
            raise TileError(f"{self.name}: {unit_name} has no port {', '.join(extra)}, "
                            f"but a kind is given for it")

    def net(self, port, row, column):
        kind = self.kinds[port]
        if kind == "row":
            return f"{port}[{row}]"
        if kind == "column":
            return f"{port}[{column}]"
        return port

    def port_names(self, ports):
        """Row ports for every row, then column ports for every column, then globals, each in the cell's order."""
        names = []
        for kind, count in (("row", self.rows), ("column", self.columns)):
            for port in ports:
                if self.kinds[port] == kind:
                    names += [f"{port}[{index}]" for index in range(count)]
        names += [p for p in ports if self.kinds[p] == "global"]
        return names

    def sites(self):
        return [(row, column) for row in range(self.rows) for column in range(self.columns)]

    def describe(self, unit):
        """The array subcircuit, one instance of the cell per site."""
        self.check_ports(unit.name, unit.port_names)
        directions = {p.name: p.direction for p in unit.ports}
        ports = []
        for name in self.port_names(unit.port_names):
            ports.append(Port(name, directions[name.split("[")[0]]))
        circuit = Circuit(self.name, ports)
        for row, column in self.sites():
            nets = [self.net(p, row, column) for p in unit.port_names]
            circuit.instantiate(f"{row}_{column}", unit, nets)
        return circuit

    def placement(self, pitch, row, column):
        """Where the site at row, column goes; mirrored sites keep the cell's box on the same grid."""
        mirror_row = self.mirror_rows and row % 2 == 1
        mirror_column = self.mirror_columns and column % 2 == 1
        dx = column * pitch.width()
        dy = row * pitch.height()
        if mirror_column:
            dx += pitch.left + pitch.right
        if mirror_row:
            dy += pitch.bottom + pitch.top
        rotation = {(False, False): db.Trans.R0, (True, False): db.Trans.M0,
                    (False, True): db.Trans.M90, (True, True): db.Trans.R180}
        return db.Trans(rotation[(mirror_row, mirror_column)], dx, dy)

    def draw(self, unit):
        """Place the cell at every site, label the array's ports and strap the split globals."""
        labels = unit_labels(unit)
        self.check_ports(unit.name, list(labels))
        pitch = unit.top.bbox()
        if pitch.empty():
            raise TileError(f"{self.name}: cell {unit.name} is empty")
        cell = CellLayout(self.name)

        # place the cell without its labels at every site, so that a flat extraction sees each array net once
        places = {(row, column): self.placement(pitch, row, column) for row, column in self.sites()}
        for trans in places.values():
            cell.insert(unit, trans)

        # check how each port's shape joins across the sites
        shapes = {port: port_shape(unit, port, layer, point) for port, (layer, point) in labels.items()}
        split = []
        for port in self.kinds:
            kind = self.kinds[port]
            shape = shapes[port]
            if kind == "row":
                self._check_lines(port, shape, places, "row", self.rows, lambda site: site[0])
            elif kind == "column":
                self._check_lines(port, shape, places, "column", self.columns, lambda site: site[1])
            elif len(pieces(self._union(shape, places.values()))) > 1:
                split.append(port)

        # join each global that mirroring leaves in pieces
        if len(split) > len(SIDES):
            raise TileError(f"{self.name}: globals {', '.join(split)} are each in pieces, and the tiler "
                            f"straps at most {len(SIDES)}, one on each side")
        array = box(pitch.left, pitch.bottom,
                    pitch.left + self.columns * pitch.width(), pitch.bottom + self.rows * pitch.height())
        for port, side in zip(split, SIDES):
            layer = labels[port][0]
            self._strap(cell, port, layer, self._union(shapes[port], places.values()), array, side)

        # label the array's ports at the sites' label positions
        for port, (layer, point) in labels.items():
            kind = self.kinds[port]
            count = {"row": self.rows, "column": self.columns, "global": 1}[kind]
            for index in range(count):
                where = places[(index, 0) if kind == "row" else (0, index)]
                cell.label(self.net(port, index, index), layer, where * point)
        return cell

    @staticmethod
    def _union(shape, transforms):
        region = db.Region()
        for trans in transforms:
            region += shape.transformed(trans)
        return region

    def _check_lines(self, port, shape, places, kind, count, index_of):
        """Refuse a row (or column) port that breaks along its line or touches the next line."""
        for index in range(count):
            line = [t for site, t in places.items() if index_of(site) == index]
            found = len(pieces(self._union(shape, line)))
            if found != 1:
                raise TileError(f"{self.name}: {kind} port {port} is in {found} pieces along {kind} {index}, "
                                f"and the tiler cannot join it; its shape must run across the cell")
        found = len(pieces(self._union(shape, places.values())))
        if found != count:
            raise TileError(f"{self.name}: {kind} port {port} of neighbouring {kind}s touch, "
                            f"so {count} {kind}s would share {found} nets")

    def _strap(self, cell, port, layer, rail, array, side):
        """Run a strap beside the array and tie each piece of the rail to it with a stub and a via."""
        if layer not in STRAP_LAYER:
            raise TileError(f"{self.name}: global {port} is on {layer}, and the tiler straps only met1 and met2")
        strap_layer = STRAP_LAYER[layer]
        if side == "left":
            edge = array.left
            outer, inner = edge - STRAP_GAP - STRAP_WIDTH, edge - STRAP_GAP
        else:
            edge = array.right
            inner, outer = edge + STRAP_GAP, edge + STRAP_GAP + STRAP_WIDTH
        x = (outer + inner) // 2

        # find where each piece meets the array edge
        strip = db.Region(box(edge - 1, array.bottom, edge + 1, array.top))
        ends = []
        for piece in pieces(rail):
            meets = pieces(db.Region(piece) & strip)
            if not meets:
                centre = piece.bbox().center()
                raise TileError(f"{self.name}: global {port} has a piece at ({centre.x / 1000:.3f}, "
                                f"{centre.y / 1000:.3f}) um that does not reach the {side} edge of the cell, "
                                f"so no strap can join it")
            ends += [m.bbox() for m in meets]

        # draw the stubs, their vias and the strap
        for end in ends:
            cell.rect(layer, box(outer, end.bottom, edge, end.top))
            cell.rect("via", centred(x, end.center().y, VIA, VIA))
        low = min(end.bottom for end in ends)
        high = max(end.top for end in ends)
        cell.rect(strap_layer, box(outer, low, inner, high))


def unit_labels(unit):
    """Each port label of the cell as its metal layer and position; a port labelled twice is an error."""
    found = {}
    for metal, text_layer in LABEL_LAYERS.items():
        for shape in unit.top.shapes(unit.layers[text_layer]).each():
            if not shape.is_text():
                continue
            text = shape.text
            if text.string in found:
                raise TileError(f"cell {unit.name} labels port {text.string} twice")
            found[text.string] = (metal, db.Point(text.x, text.y))
    return found


def port_shape(unit, port, layer, point):
    """The merged metal under a port's label."""
    region = db.Region(unit.top.begin_shapes_rec(unit.layers[layer]))
    region.merge()
    shape = region.interacting(db.Region(centred(point.x, point.y, 2, 2)))
    if shape.is_empty():
        raise TileError(f"cell {unit.name}: label {port} lies on no {layer} shape")
    return shape


def pieces(region):
    merged = region.merged()
    return list(merged.each())
