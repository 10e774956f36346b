"""Cell description, SPICE and xschem symbol writer"""

from dataclasses import dataclass
from pathlib import Path

from .devices import Device


class NetlistError(ValueError):
    """A cell description that cannot be written."""


@dataclass(frozen=True)
class Transistor:
    name: str
    device: Device
    drain: str
    gate: str
    source: str
    body: str


@dataclass(frozen=True)
class ResistorElement:
    name: str
    device: object
    a: str
    b: str
    body: str


@dataclass(frozen=True)
class Instance:
    name: str
    circuit: "Circuit"
    nets: tuple


@dataclass(frozen=True)
class Port:
    name: str
    direction: str  # in, out, inout


class Circuit:
    """A cell as its devices and the nets between them."""

    def __init__(self, name, ports):
        self.name = name
        self.ports = [p if isinstance(p, Port) else Port(p, "inout") for p in ports]
        names = [p.name for p in self.ports]
        if len(set(names)) != len(names):
            raise NetlistError(f"{name}: a port is listed twice in {names}")
        self.transistors = []
        self.resistors = []
        self.groups = []
        self.instances = []

    @property
    def port_names(self):
        return [p.name for p in self.ports]

    def _free(self, name):
        taken = [t.name for t in self.transistors] + [r.name for r in self.resistors] + [i.name for i in self.instances]
        if name in taken:
            raise NetlistError(f"{self.name}: {name} is added twice")

    def add(self, name, device, drain, gate, source, body):
        self._free(name)
        transistor = Transistor(name, device, drain, gate, source, body)
        self.transistors.append(transistor)
        return transistor

    def add_resistor(self, name, device, a, b, body):
        """A poly resistor between a and b over the body net."""
        self._free(name)
        element = ResistorElement(name, device, a, b, body)
        self.resistors.append(element)
        return element

    def match(self, group, dummy, instances):
        """Name a matched group for the layout check: its dummy net and its instances.

        An instance is a device added earlier, which stands for all its fingers,
        or one finger as spice() names it (XA_0).
        """
        if not isinstance(group, str) or not group or len(group.split()) != 1:
            raise NetlistError(f"{self.name}: group name {group!r} must be one word")
        if any(g[0] == group for g in self.groups):
            raise NetlistError(f"{self.name}: group {group} is matched twice")
        if dummy not in self.nets():
            raise NetlistError(f"{self.name}: dummy net {dummy} of group {group} is not a net of the cell")
        fingers = {t.name: _instance_names(t) for t in self.transistors}
        written = {name for names in fingers.values() for name in names}
        chosen = []
        for name in instances:
            if name in fingers:
                chosen += fingers[name]
            elif name in written:
                chosen.append(name)
            else:
                raise NetlistError(f"{self.name}: group {group} names {name}, which is no device of the cell")
        if not chosen:
            raise NetlistError(f"{self.name}: group {group} has no instances")
        if len(set(chosen)) != len(chosen):
            raise NetlistError(f"{self.name}: group {group} names an instance twice")
        self.groups.append((group, dummy, chosen))
    def instantiate(self, name, circuit, nets):
        """Add one instance of another cell, its nets given in that cell's port order."""
        self._free(name)
        nets = tuple(nets)
        if len(nets) != len(circuit.ports):
            raise NetlistError(f"{self.name}: instance {name} of {circuit.name} is given {len(nets)} nets "
                               f"for {len(circuit.ports)} ports")
        instance = Instance(name, circuit, nets)
        self.instances.append(instance)
        return instance

    def device_count(self):
        """Transistors and resistors in the cell, counted through every instance."""
        return len(self.transistors) + len(self.resistors) + sum(i.circuit.device_count() for i in self.instances)

    def subcircuits(self):
        """The cells instantiated below this one, each once, deepest first."""
        found = {}
        for instance in self.instances:
            for circuit in instance.circuit.subcircuits() + [instance.circuit]:
                if found.setdefault(circuit.name, circuit) is not circuit:
                    raise NetlistError(f"{self.name}: two different cells below it are named {circuit.name}")
        return list(found.values())

    def nets(self):
        found = []
        terminals = [(t.drain, t.gate, t.source, t.body) for t in self.transistors]
        terminals += [(r.a, r.b, r.body) for r in self.resistors]
        for nets in terminals + [i.nets for i in self.instances]:
            for net in nets:
                if net not in found:
                    found.append(net)
        return found

    def check(self):
        """Refuse a port that no device or instance touches."""
        nets = set(self.nets())
        loose = [p for p in self.port_names if p not in nets]
        if loose:
            raise NetlistError(f"{self.name}: ports {loose} connect to no device")

    def spice(self):
        """The subcircuit, one instance per finger and never an m= multiplier.

        The subcircuits of the instantiated cells follow, so that the file stands alone.
        """
        blocks = [self._subcircuit()] + [c._subcircuit() for c in self.subcircuits()]
        return "\n".join(blocks)

    def _subcircuit(self):
        self.check()
        lines = [f"* {self.name}, written by gosmatch from its cell description",
                 f".subckt {self.name} {' '.join(self.port_names)}"]
        for t in self.transistors:
            d = t.device
            for name in _instance_names(t):
                lines.append(f"{name} {t.drain} {t.gate} {t.source} {t.body} "
                             f"{d.spice_model} W={d.w:.3f} L={d.l:.3f}")
        for r in self.resistors:
            lines.append(f"X{r.name} {r.a} {r.b} {r.body} {r.device.spice_model} L={r.device.length:.3f}")
        for instance in self.instances:
            lines.append(f"X{instance.name} {' '.join(instance.nets)} {instance.circuit.name}")

        # list each matched group just above .ends, where the layout check reads it
        for group, dummy, names in self.groups:
            lines.append(f"* gosmatch match {group} dummy={dummy} {' '.join(names)}")
        lines += [f".ends {self.name}", ""]
        return "\n".join(lines)

    def write_spice(self, path):
        return _write(path, self.spice())

    def symbol(self):
        """An xschem 3.4 symbol: inputs on the left, outputs and supplies on the right.

        The symbol is a primitive, so xschem calls the subcircuit written by
        spice() and never expands an empty one of its own.
        """
        left = [p for p in self.ports if p.direction == "in"]
        right = [p for p in self.ports if p.direction != "in"]
        rows = max(len(left), len(right), 1)
        pitch = 20
        half_width = 100
        top = -pitch * (rows + 1) // 2
        bottom = top + pitch * (rows + 1)
        lines = [
            "v {xschem version=3.4.5 file_version=1.2}",
            "G {type=subcircuit",
            "spice_primitive=true",
            'format="@name @pinlist @symname"',
            'template="name=x1"',
            "}",
            "V {}",
            "S {}",
            "E {}",
            f"B 4 {-half_width} {top} {half_width} {bottom} {{}}",
            f"T {{@symname}} {-half_width + 5} {bottom + 5} 0 0 0.25 0.25 {{}}",
            f"T {{@name}} {-half_width + 5} {top - 20} 0 0 0.25 0.25 {{}}",
        ]
        # order the pins as the subcircuit's ports, which xschem keeps in @pinlist
        places = {}
        for ports, sign in ((left, -1), (right, 1)):
            for row, port in enumerate(ports):
                y = top + pitch * (row + 1)
                places[port.name] = (sign, y)
        for port in self.ports:
            sign, y = places[port.name]
            x_end = sign * (half_width + 20)
            x_box = sign * half_width
            lines.append(f"L 4 {x_box} {y} {x_end} {y} {{}}")
            lines.append(f"B 5 {x_end - 2.5} {y - 2.5} {x_end + 2.5} {y + 2.5} "
                         f"{{name={port.name} dir={port.direction}}}")
            text_x = x_box + (5 if sign < 0 else -5)
            justify = 0 if sign < 0 else 1
            lines.append(f"T {{{port.name}}} {text_x} {y - 6} 0 {justify} 0.2 0.2 {{}}")
        lines.append("")
        return "\n".join(lines)

    def write_symbol(self, path):
        return _write(path, self.symbol())


def _instance_names(transistor):
    count = transistor.device.nf
    if count == 1:
        return [f"X{transistor.name}"]
    return [f"X{transistor.name}_{finger}" for finger in range(count)]


def _write(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path
