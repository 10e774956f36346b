"""Input registers of the write path: WE, WADDR[2:0], DATA[7:0] and CARE[7:0] on gm_dff, with the
buffer of the registered WE and the inverters of the address complements

Each address line drives four NAND3 inputs of the decoder and a line the decoder's height, more than
the flip-flop's own QB inverter drives quickly; the complements come from an x4 inverter on Q, so
that they settle well before CLKD rises."""

from dataclasses import replace

import klayout.db as db

from ..cells.logic import BY_NAME, HEIGHT, RAILS, Frame, LogicCell, label_rows, placed, stack
from ..channels import RISER_PITCH
from ..layout import CellLayout
from ..netlist import Circuit, Port

NAME = "gm_write_regs"
BITS = 8


def _flop(d, q, qb):
    return ("gm_dff", {"D": d, "CLK": "CLK", "Q": q, "QB": qb})


# each row: (instance, logic cell, port: net), left to right
ROWS = [
    [("XWE", *_flop("WE", "WEQ", "WEQB")),
     ("XWB1", "gm_inv_x4", {"A": "WEQ", "Y": "WEN"}),
     ("XWB2", "gm_inv_x16", {"A": "WEN", "Y": "WER"})]
    + [stage for i in range(3) for stage in (
        (f"XA{i}", *_flop(f"WADDR[{i}]", f"A{i}", f"A{i}Q")),
        (f"XAB{i}", "gm_inv_x4", {"A": f"A{i}", "Y": f"A{i}B"}))],
    [(f"XD{j}", *_flop(f"DATA[{j}]", f"D[{j}]", f"DB[{j}]")) for j in range(BITS)],
    [(f"XC{j}", *_flop(f"CARE[{j}]", f"C[{j}]", f"CB[{j}]")) for j in range(BITS)],
]
INPUTS = ["CLK", "WE"] + [f"WADDR[{i}]" for i in range(3)] + [f"DATA[{j}]" for j in range(BITS)] + \
    [f"CARE[{j}]" for j in range(BITS)]
OUTPUTS = ["WER"] + [f"A{i}{b}" for i in range(3) for b in ("", "B")] + \
    [f"{n}[{j}]" for n in ("D", "DB", "C", "CB") for j in range(BITS)]
PORTS = [Port(p, "in") for p in INPUTS] + [Port(p, "out") for p in OUTPUTS] + \
    [Port("VDD", "inout"), Port("VSS", "inout")]

# buses at the rows' left end join the clock and the rails of the three rows
BUSES = {"VSS": RISER_PITCH // 2, "VDD": RISER_PITCH * 3 // 2, "CLK": RISER_PITCH * 5 // 2}
FRAME = Frame(left=2000, buses=BUSES)


def _nets(cell, nets):
    return [nets.get(port.name, port.name) for port in cell.ports]


def describe():
    circuit = Circuit(NAME, PORTS)
    described = {}
    for row in ROWS:
        for instance, name, nets in row:
            cell = BY_NAME[name]
            described.setdefault(name, cell.describe())
            circuit.instantiate(instance, described[name], _nets(cell, nets))
    return circuit


def rows(width=0):
    """Each row as one cell of the template, drawn from gm_dff's and the inverters' own slots, all
    as wide as the widest, so that the wells of mirrored rows meet along their whole length."""
    names = {p.name for p in PORTS}
    cells = []
    for index, row in enumerate(ROWS):
        slots, nets = [], []
        for instance, name, ports in row:
            slots += placed(name, instance, ports)
            nets += [n for n in ports.values() if n in names and n not in nets]
        ports = [Port(n, "inout") for n in nets] + [Port(r, "inout") for r in RAILS]
        cells.append(LogicCell(f"{NAME}_row{index}", ports, slots, replace(FRAME, width=width)))
    return cells


def devices():
    return list(dict.fromkeys(d for row in rows() for d in row.devices()))


def draw(paths):
    cell = CellLayout(NAME)
    drawn = [row.draw(paths) for row in rows()]
    width = max(d.width for d in drawn)
    drawn = [row.draw(paths) for row in rows(width)]
    placements = stack(cell, drawn)
    label_rows(cell, drawn, placements, skip=set(BUSES))
    for net, x in BUSES.items():
        cell.label(net, "met3", db.Point(x, HEIGHT // 2))
    return cell
