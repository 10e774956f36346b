"""Matched-group layout check"""

import argparse
import re
import sys
from dataclasses import dataclass, field
from fractions import Fraction
from itertools import combinations
from math import sqrt
from pathlib import Path

import klayout.db as db

from ..layout import LAYERS

LIMIT_NM = 5
RING_REACH_NM = 1000  # farthest point of a ring from a licon that joins its tap to li1

# wiring from the contact up, each layer joined to the next
STACK = ("licon", "li1", "mcon", "met1", "via", "met2", "via2", "met3")
LABELLED = ("li1", "met1", "met2", "met3")

MATCH_LINE = re.compile(r"^\*\s*gosmatch\s+match\b(.*)$", re.IGNORECASE)
SIZE = re.compile(r"^([0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(u?)$", re.IGNORECASE)


class MatchError(RuntimeError):
    """A check that cannot be carried out."""


@dataclass(frozen=True)
class Instance:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    w: Fraction  # um
    l: Fraction  # um


@dataclass
class Group:
    name: str
    dummy: str
    instances: list

    @property
    def members(self):
        """Member instances keyed by drain net, in the order of the match line."""
        found = {}
        for instance in self.instances:
            if instance.gate != self.dummy:
                found.setdefault(instance.drain, []).append(instance)
        return found


@dataclass
class MatchResult:
    cell: str
    rule_lines: list = field(default_factory=list)
    problems: list = field(default_factory=list)

    def note(self, text):
        self.rule_lines.append(text)

    def fail(self, text):
        self.rule_lines.append(f"FAIL {text}")
        self.problems.append(text)

    @property
    def passed(self):
        return not self.problems

    @property
    def verdict(self):
        if self.passed:
            return f"matching: PASS {self.cell}"
        return f"matching: FAIL {self.cell} ({plural(len(self.problems), 'problem')})"

    @property
    def lines(self):
        return self.rule_lines + [self.verdict]


def plural(count, word):
    return f"{count} {word}{'' if count == 1 else 's'}"


# schematic

def _logical_lines(text):
    """Join '+' continuations onto the element line above them."""
    lines = []
    last = None
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and last is not None:
            lines[last] += " " + line[1:].strip()
            continue
        lines.append(line)
        if line and not line.startswith("*"):
            last = len(lines) - 1
    return lines


def _size(text):
    found = SIZE.match(text)
    if not found:
        return None
    return Fraction(found.group(1))


def _instance(line):
    """A transistor line, or the reason why the line is not one."""
    words = re.sub(r"\s*=\s*", "=", line).split()
    nodes = [w for w in words[1:] if "=" not in w]
    values = dict(w.lower().split("=", 1) for w in words[1:] if "=" in w)
    if len(nodes) != 5:
        return f"it has {len(nodes)} nodes and model, not drain, gate, source, body and model"
    for key in ("m", "mult", "nf"):
        if key in values and _size(values[key]) != 1:
            return f"it has {key}={values[key]}, and each finger must be its own instance"
    sizes = {}
    for key in ("w", "l"):
        if key not in values:
            return f"it gives no {key.upper()}"
        sizes[key] = _size(values[key])
        if sizes[key] is None:
            return f"its {key.upper()}={values[key]} is not a size in um"
    drain, gate, source, body, _ = nodes
    return Instance(words[0], drain, gate, source, body, sizes["w"], sizes["l"])


def read_schematic(path, cell):
    """The matched groups of one subcircuit, with their instances."""
    path = Path(path)
    if not path.is_file():
        raise MatchError(f"schematic {path} is missing")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MatchError(f"schematic {path} is unreadable: {error}") from None

    # collect the subcircuit's transistors and match lines
    instances, match_lines = {}, []
    inside = found = False
    for line in _logical_lines(text):
        words = line.split()
        if not words:
            continue
        key = words[0].lower()
        if key == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell.lower()
            found = found or inside
        elif key == ".ends":
            inside = False
        elif inside and MATCH_LINE.match(line):
            match_lines.append(line)
        elif inside and key.startswith("x"):
            instances[words[0].upper()] = _instance(line)
    if not found:
        raise MatchError(f"schematic {path} has no subcircuit {cell}")
    if not match_lines:
        raise MatchError(f"schematic {path} has no gosmatch match line in {cell}")

    # resolve each match line into a group
    groups = []
    for line in match_lines:
        words = MATCH_LINE.match(line).group(1).split()
        if len(words) < 3 or not words[1].lower().startswith("dummy=") or len(words[1]) == 6:
            raise MatchError(f"schematic {path}: cannot read the match line {line!r}")
        name, dummy, names = words[0], words[1].split("=", 1)[1], words[2:]
        if any(g.name == name for g in groups):
            raise MatchError(f"schematic {path}: group {name} is matched twice")
        if len({n.upper() for n in names}) != len(names):
            raise MatchError(f"schematic {path}: group {name} names an instance twice")
        chosen = []
        for instance_name in names:
            instance = instances.get(instance_name.upper())
            if instance is None:
                raise MatchError(f"schematic {path}: group {name} names {instance_name}, "
                                 f"which is not an instance of {cell}")
            if isinstance(instance, str):
                raise MatchError(f"schematic {path}: group {name} names {instance_name}, "
                                 f"which cannot be read as a transistor because {instance}")
            chosen.append(instance)
        group = Group(name, dummy, chosen)
        if len(group.members) < 2:
            raise MatchError(f"schematic {path}: group {name} has "
                             f"{plural(len(group.members), 'member drain net')}, and a match needs two or more")
        groups.append(group)
    return groups


# layout

def read_layout(path, cell=None):
    path = Path(path)
    if not path.is_file():
        raise MatchError(f"GDS {path} is missing")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise MatchError(f"GDS {path} is unreadable: {error}") from None
    if cell:
        top = layout.cell(cell)
        if top is None:
            raise MatchError(f"GDS {path} has no cell {cell}")
        return layout, top
    tops = layout.top_cells()
    if len(tops) != 1:
        raise MatchError(f"GDS {path} holds {len(tops)} top cells, so name one with --cell")
    return layout, tops[0]


def moments(polygon):
    """Twice the area and six times the first moments, exact in database units."""
    contours = [list(polygon.each_point_hull())]
    contours += [list(polygon.each_point_hole(n)) for n in range(polygon.holes())]
    area2 = mx6 = my6 = 0
    for number, points in enumerate(contours):
        a = x = y = 0
        for p, q in zip(points, points[1:] + points[:1]):
            cross = p.x * q.y - q.x * p.y
            a += cross
            x += (p.x + q.x) * cross
            y += (p.y + q.y) * cross
        sign = (1 if a > 0 else -1) * (1 if number == 0 else -1)
        area2 += sign * a
        mx6 += sign * x
        my6 += sign * y
    return area2, mx6, my6


@dataclass
class Gate:
    polygon: db.Polygon
    where: str
    along: str  # the axis of L, "x" for vertical poly
    w: Fraction  # database units
    l: Fraction
    gate: str
    sides: tuple

    def centre(self, axis):
        box = self.polygon.bbox()
        return Fraction(box.left + box.right, 2) if axis == "x" else Fraction(box.bottom + box.top, 2)

    def span(self, axis):
        """The extent across a row whose gates follow the given axis."""
        box = self.polygon.bbox()
        return (box.bottom, box.top) if axis == "x" else (box.left, box.right)


class Traced:
    """The cell flattened, its nets extracted and each gate traced to its labels."""

    def __init__(self, layout, cell):
        # hold the layout for as long as the extracted nets, which point into it
        self.layout = layout
        self.dbu = Fraction(str(layout.dbu))
        cell.flatten(True)
        index = {name: layout.layer(*numbers) for name, numbers in LAYERS.items()}

        def flat(name):
            return db.Region(cell.begin_shapes_rec(index[name])).merged()

        # join the layers as the process does
        self.l2n = l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
        layers = {name: l2n.make_layer(index[name], name) for name in ("diff", "poly", "tap") + STACK}
        sd = layers["diff"] - layers["poly"]
        l2n.register(sd, "sd")
        texts = {name: l2n.make_text_layer(index[f"{name}.label"], f"{name}.label") for name in LABELLED}
        for name in STACK:
            l2n.connect(layers[name])
        for lower, upper in zip(STACK, STACK[1:]):
            l2n.connect(layers[lower], layers[upper])
        for region in (sd, layers["poly"], layers["tap"]):
            l2n.connect(region)
            l2n.connect(region, layers["licon"])
        for name in LABELLED:
            l2n.connect(layers[name], texts[name])
        l2n.extract_netlist()

        # name each net by its label
        self.nets = []
        circuit = l2n.netlist().circuit_by_name(cell.name)
        for net in circuit.each_net() if circuit else []:
            labels = {}
            for name in LABELLED:
                shapes = db.Shapes()
                l2n.shapes_of_net(net, texts[name], True, shapes)
                for text in shapes.each():
                    if text.is_text():
                        labels.setdefault(text.text_string, self.where(text.text_trans.disp))
            if len(labels) > 1:
                found = ", ".join(f"{label} at {place}" for label, place in sorted(labels.items()))
                raise MatchError(f"one net carries two different labels ({found})")
            label = next(iter(labels), None)
            shapes = {"poly": l2n.shapes_of_net(net, layers["poly"], True),
                      "sd": l2n.shapes_of_net(net, sd, True),
                      "tap": l2n.shapes_of_net(net, layers["tap"], True)}
            self.nets.append((label, shapes))

        # find the gates and their source/drain pieces
        diff, poly = flat("diff"), flat("poly")
        pieces = (diff - poly).merged()
        self.gates = [self._gate(polygon, pieces) for polygon in (poly & diff).merged().each()]
        self.diff = diff
        self.tap = flat("tap")
        self.li1 = flat("li1")
        self.licon = flat("licon")

    def where(self, point):
        return f"({float(point.x * self.dbu):.4f}, {float(point.y * self.dbu):.4f}) um"

    def label_of(self, layer, polygon):
        probe = db.Region(polygon)
        for label, shapes in self.nets:
            if not shapes[layer].overlapping(probe).is_empty():
                return label
        return None

    def _gate(self, polygon, pieces):
        where = self.where(polygon.bbox().center())
        probe = db.Region(polygon)
        sides = list(pieces.interacting(probe).each())
        if len(sides) != 2:
            raise MatchError(f"the gate at {where} touches {len(sides)} source/drain pieces, not two")

        # take W from the edges the gate shares with its sides, and L from its area
        edges = list((probe.edges() & db.Region(sides).edges()).each())
        if all(e.dx() == 0 for e in edges):
            along = "x"
        elif all(e.dy() == 0 for e in edges):
            along = "y"
        else:
            raise MatchError(f"the gate at {where} is not drawn along x or y")
        w = Fraction(sum(e.length() for e in edges), 2)
        area2, _, _ = moments(polygon)
        l = Fraction(area2, 2) / w

        gate = self.label_of("poly", polygon)
        if gate is None:
            raise MatchError(f"the poly of the gate at {where} reaches no label")
        labels = []
        for side in sides:
            label = self.label_of("sd", side)
            if label is None:
                raise MatchError(f"the source/drain piece at {self.where(side.bbox().center())} "
                                 f"beside the gate at {where} reaches no label")
            labels.append(label)
        return Gate(polygon, where, along, w, l, gate, tuple(sorted(labels)))


def _enclosing(region, diffusions):
    """The polygon of region with a hole that holds every diffusion, or None."""
    for polygon in region.merged().each():
        for n in range(polygon.holes()):
            hole = db.Region(db.Polygon(list(polygon.each_point_hole(n))))
            if diffusions.inside(hole).count() == diffusions.count():
                return polygon
    return None


def _rows(gates, axis):
    """Gates whose spans across the row overlap, lowest row first."""
    rows = []
    for gate in sorted(gates, key=lambda g: g.span(axis)):
        low, high = gate.span(axis)
        if rows and low < rows[-1][1]:
            rows[-1][1] = max(rows[-1][1], high)
            rows[-1][2].append(gate)
        else:
            rows.append([low, high, [gate]])
    return rows


class GroupCheck:
    """The members, centroid, dummies and ring rules of one group."""

    def __init__(self, group, traced, result):
        self.group = group
        self.traced = traced
        self.result = result
        self.limit = Fraction(LIMIT_NM, 1000) / traced.dbu
        self.gates = self.find_members()
        self.ends = []

    def run(self):
        self.members()
        self.centroid()
        self.dummies()
        self.ring()

    def um(self, value, digits=4):
        return f"{float(value * self.traced.dbu):.{digits}f}"

    def fail(self, rule, text):
        self.result.fail(f"{self.group.name} {rule}: {text}")

    def note(self, rule, text):
        self.result.note(f"{self.group.name} {rule}: {text}")

    def size(self, w, l):
        return f"W {self.um(w, 3)} um and L {self.um(l, 3)} um"

    def find_members(self):
        """Layout gates of each member, matched by gate net, drain and source, W and L."""
        dbu = self.traced.dbu
        classes = {}
        for drain, instances in self.group.members.items():
            for instance in instances:
                key = (instance.gate, tuple(sorted((instance.drain, instance.source))),
                       instance.w / dbu, instance.l / dbu)
                if classes.setdefault(key, drain) != drain:
                    raise MatchError(f"group {self.group.name}: members {classes[key]} and {drain} "
                                     f"cannot be told apart in the layout")
        found = {drain: [] for drain in self.group.members}
        for gate in self.traced.gates:
            drain = classes.get((gate.gate, gate.sides, gate.w, gate.l))
            if drain is not None:
                found[drain].append(gate)
        return found

    def members(self):
        passed = True
        for drain, instances in self.group.members.items():
            count = len(self.gates[drain])
            if count != len(instances):
                self.fail("members", f"{drain} has {plural(count, 'finger')} in the layout "
                                     f"and {len(instances)} in the schematic")
                passed = False
        sizes = sorted({(g.w, g.l) for gates in self.gates.values() for g in gates})
        if len(sizes) > 1:
            listed = ", ".join(self.size(w, l) for w, l in sizes)
            self.fail("members", f"the member gates come in {len(sizes)} sizes, {listed}")
            passed = False
        if passed and sizes:
            counts = ", ".join(f"{drain} {plural(len(gates), 'finger')}" for drain, gates in self.gates.items())
            w, l = sizes[0]
            self.note("members", f"{counts}, W {self.um(w, 3)} um, L {self.um(l, 3)} um")

    def centroid(self):
        missing = [drain for drain, gates in self.gates.items() if not gates]
        if missing:
            verb = "has" if len(missing) == 1 else "have"
            self.fail("centroid", f"{' and '.join(missing)} {verb} no gate in the layout")
            return

        # weigh each gate by its area, exactly
        centres = {}
        for drain, gates in self.gates.items():
            area2 = mx6 = my6 = 0
            for gate in gates:
                a, x, y = moments(gate.polygon)
                area2, mx6, my6 = area2 + a, mx6 + x, my6 + y
            centres[drain] = (Fraction(mx6, 3 * area2), Fraction(my6, 3 * area2))

        # take the farthest pair of members
        worst = None
        for first, second in combinations(centres, 2):
            (x1, y1), (x2, y2) = centres[first], centres[second]
            square = (x1 - x2) ** 2 + (y1 - y2) ** 2
            if worst is None or square > worst[0]:
                worst = (square, first, second)
        square, first, second = worst
        offset = sqrt(square) * float(self.traced.dbu) * 1000
        listed = ", ".join(f"{drain} ({self.um(x)}, {self.um(y)}) um" for drain, (x, y) in centres.items())
        if square <= self.limit ** 2:
            self.note("centroid", f"{listed}, offset {offset:.1f} nm (limit {LIMIT_NM} nm)")
        else:
            self.fail("centroid", f"offset {offset:.1f} nm between {first} and {second}, "
                                  f"limit {LIMIT_NM} nm ({listed})")

    def dummies(self):
        gates = [g for found in self.gates.values() for g in found]
        if not gates:
            self.fail("dummies", "the group has no gate in the layout")
            return
        axes = {g.along for g in gates}
        if len(axes) > 1:
            self.fail("dummies", "the member gates run along both x and y, so they form no rows")
            return
        axis = axes.pop()
        names = ("left", "right") if axis == "x" else ("bottom", "top")
        sizes = {(g.w, g.l) for g in gates}
        rows = _rows(gates, axis)
        passed = True
        for number, (low, high, row) in enumerate(rows, 1):
            row.sort(key=lambda g: g.centre(axis))
            centres = [g.centre(axis) for g in row]
            spacing = max((b - a for a, b in zip(centres, centres[1:])), default=None)
            lying = [g for g in self.traced.gates if g.span(axis)[0] < high and g.span(axis)[1] > low]
            for name, outer, sign in ((names[0], row[0], -1), (names[1], row[-1], 1)):
                beyond = [g for g in lying if sign * (g.centre(axis) - outer.centre(axis)) > 0]
                nearest = min(beyond, key=lambda g: abs(g.centre(axis) - outer.centre(axis)), default=None)
                reason = self.not_dummy(nearest, outer, axis, sizes, spacing)
                if reason is None:
                    self.ends.append(nearest)
                else:
                    self.fail("dummies", f"row {number} has no dummy at the {name} end{reason}")
                    passed = False
        if passed:
            self.note("dummies", f"{plural(len(rows), 'row')}, a dummy at both ends of every row")

    def not_dummy(self, gate, outer, axis, sizes, spacing):
        """Why a row-end gate is no dummy, or None when it is one."""
        if gate is None:
            return ""
        if gate.gate != self.group.dummy:
            return f" (the nearest gate, at {gate.where}, is on {gate.gate})"
        if (gate.w, gate.l) not in sizes:
            w, l = min(sizes)
            return (f" (the nearest gate, at {gate.where}, has {self.size(gate.w, gate.l)}, "
                    f"the members {self.size(w, l)})")
        distance = abs(gate.centre(axis) - outer.centre(axis))
        if spacing is not None and distance > spacing + self.limit:
            return (f" (the nearest dummy, at {gate.where}, lies {self.um(distance)} um from its member, "
                    f"more than {self.um(spacing + self.limit)} um)")
        return None

    def ring(self):
        traced = self.traced
        gates = [g for found in self.gates.values() for g in found] + self.ends
        diffusions = traced.diff.interacting(db.Region([g.polygon for g in gates]))
        if diffusions.is_empty():
            self.fail("ring", "the group has no diffusion in the layout")
            return
        ring = _enclosing(traced.tap, diffusions)
        if ring is None:
            self.fail("ring", "no closed tap ring around the group")
            return
        passed = True
        loop = db.Region(ring)
        if _enclosing(traced.li1 & loop, diffusions) is None:
            self.fail("ring", "li1 over the tap ring is not a closed loop")
            passed = False

        # every stretch of the loop must lie near a licon from its tap to li1
        joins = (traced.licon & loop & traced.li1).merged()
        reach = Fraction(RING_REACH_NM, 1000) / traced.dbu
        if joins.is_empty():
            self.fail("ring", "no licon joins the tap ring to li1")
            passed = False
        else:
            reached = db.Region([p.bbox().enlarged(int(reach), int(reach)) for p in joins.each()])
            bare = (loop - reached).merged()
            if not bare.is_empty():
                first = min(bare.each(), key=lambda p: (p.bbox().left, p.bbox().bottom))
                box = first.bbox()
                low, high = (traced.where(corner).removesuffix(" um") for corner in (box.p1, box.p2))
                more = bare.count() - 1
                self.fail("ring", f"the tap ring lies more than {self.um(reach, 3)} um in x or y from every "
                                  f"licon to li1 in the box {low} to {high} um"
                                  + (f" and in {plural(more, 'more place')}" if more else ""))
                passed = False

        # compare the ring's label with the body of every instance
        net = traced.label_of("tap", ring)
        bodies = sorted({i.body for i in self.group.instances})
        if len(bodies) > 1:
            self.fail("ring", f"the instances of the group have the body nets {' and '.join(bodies)}")
            passed = False
        elif net != bodies[0]:
            self.fail("ring", f"ring net is {net or 'unlabelled'}, body net is {bodies[0]}")
            passed = False
        if passed:
            self.note("ring", f"closed tap ring on {net} around {plural(diffusions.count(), 'diffusion')}, "
                              f"{plural(joins.count(), 'licon')} to li1 within {self.um(reach, 3)} um of every point")


def check_matching(gds, schematic, cell=None):
    """Check every matched group of a layout cell; MatchError when the check cannot run."""
    layout, top = read_layout(gds, cell)
    groups = read_schematic(schematic, top.name)
    traced = Traced(layout, top)
    result = MatchResult(top.name)
    for group in groups:
        GroupCheck(group, traced, result).run()
    return result


class _Parser(argparse.ArgumentParser):
    def error(self, message):
        self.print_usage(sys.stderr)
        self.exit(1, f"matching: error: {message}\n")


def main(argv=None):
    parser = _Parser(
        prog="python -m gosmatch.check.matching",
        description="Check the centroid, dummies and tap ring of each matched group in a layout cell.")
    parser.add_argument("gds", help="layout to check")
    parser.add_argument("schematic", help="SPICE file with the cell's subcircuit and match lines")
    parser.add_argument("--cell", help="cell to check (default: the single top cell)")
    args = parser.parse_args(argv)
    try:
        result = check_matching(args.gds, args.schematic, args.cell)
    except MatchError as error:
        print(f"matching: error: {error}", file=sys.stderr)
        return 1
    for line in result.lines:
        print(line)
    return 0 if result.passed else 1


if __name__ == "__main__":
    sys.exit(main())
