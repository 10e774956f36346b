"""Input registers of the write path: WE, WADDR[2:0], DATA[7:0] and CARE[7:0] on gm_dff, with the
buffer of the registered WE, the inverters of the address complements and the literals of the
bit-line drivers

Each address line drives four NAND3 inputs of the decoder and a line the decoder's height, more than
the flip-flop's own QB inverter drives quickly; the complements come from an x4 inverter on Q, so
that they settle well before CLKD rises.

The bit-line drivers take four literals a bit, D1 = DATA & CARE, D0 = !DATA & CARE and their
complements, so that each line needs one 2-input gate with the registered WE. The literals are
formed ahead of the flip-flops and registered, so that each one is a flip-flop's Q or QB: each bit
has a row with N1 = !(DATA & CARE), its inverter and the flip-flop of D1, and right above it, in the
next row, one with !(N1 & CARE), its inverter and the flip-flop of D0 = N1 & CARE = !DATA & CARE.
CARE and N1 climb from the lower row into the upper one on met3 lines at fixed x over the NAND2s,
which stand at the same x in both rows."""

from dataclasses import replace

import klayout.db as db

from ..cells.logic import (BY_NAME, HEIGHT, RAILS, Frame, LogicCell, join_risers, label_rows, placed, port_nets,
                           slot_lefts, stack)
from ..channels import RISER_PITCH
from ..layout import CellLayout
from ..netlist import Circuit, Port

NAME = "gm_write_regs"
BITS = 8
BITS_A_ROW = 4


def _flop(d, q, qb):
    return ("gm_dff", {"D": d, "CLK": "CLK", "Q": q, "QB": qb})


def _one(j):
    """D1 = DATA & CARE, registered: Q is D1 and QB is D1B."""
    return [(f"XL1N{j}", "gm_nand2", {"A": f"DATA[{j}]", "B": f"CARE[{j}]", "Y": f"N1_{j}"}),
            (f"XL1I{j}", "gm_inv_x1", {"A": f"N1_{j}", "Y": f"L1_{j}"}),
            (f"XD1{j}", *_flop(f"L1_{j}", f"D1[{j}]", f"D1B[{j}]"))]


def _zero(j):
    """D0 = !DATA & CARE = N1 & CARE, registered: Q is D0 and QB is D0B."""
    return [(f"XL0N{j}", "gm_nand2", {"A": f"N1_{j}", "B": f"CARE[{j}]", "Y": f"N0_{j}"}),
            (f"XL0I{j}", "gm_inv_x1", {"A": f"N0_{j}", "Y": f"L0_{j}"}),
            (f"XD0{j}", *_flop(f"L0_{j}", f"D0[{j}]", f"D0B[{j}]"))]


GROUPS = [range(first, first + BITS_A_ROW) for first in range(0, BITS, BITS_A_ROW)]
# each row: (instance, logic cell, port: net), left to right
ROWS = [
    [("XWE", *_flop("WE", "WEQ", "WEQB")),
     ("XWB1", "gm_inv_x4", {"A": "WEQ", "Y": "WEN"}),
     ("XWB2", "gm_inv_x16", {"A": "WEN", "Y": "WER"})]
    + [stage for i in range(3) for stage in (
        (f"XA{i}", *_flop(f"WADDR[{i}]", f"A{i}", f"A{i}Q")),
        (f"XAB{i}", "gm_inv_x4", {"A": f"A{i}", "Y": f"A{i}B"}))],
]
for group in GROUPS:
    ROWS.append([stage for j in group for stage in _one(j)])
    ROWS.append([stage for j in group for stage in _zero(j)])
# the nets that climb from one row of a group into the other, at x from the NAND2's first slot: CARE
# over the B input of both NAND2s, N1 over the A input of the second
CROSSING = {"CARE": 500, "N1": 1500}

INPUTS = ["CLK", "WE"] + [f"WADDR[{i}]" for i in range(3)] + [f"DATA[{j}]" for j in range(BITS)] + \
    [f"CARE[{j}]" for j in range(BITS)]
OUTPUTS = ["WER"] + [f"A{i}{b}" for i in range(3) for b in ("", "B")] + \
    [f"{n}[{j}]" for n in ("D1", "D1B", "D0", "D0B") for j in range(BITS)]
PORTS = [Port(p, "in") for p in INPUTS] + [Port(p, "out") for p in OUTPUTS] + \
    [Port("VDD", "inout"), Port("VSS", "inout")]

# buses at the rows' left end join the clock and the rails of the rows
BUSES = {"VSS": RISER_PITCH // 2, "VDD": RISER_PITCH * 3 // 2, "CLK": RISER_PITCH * 5 // 2}
FRAME = Frame(left=2000, buses=BUSES)


def describe():
    circuit = Circuit(NAME, PORTS)
    described = {}
    for row in ROWS:
        for instance, name, nets in row:
            cell = BY_NAME[name]
            described.setdefault(name, cell.describe())
            circuit.instantiate(instance, described[name], port_nets(cell, nets))
    return circuit


def _slots(row):
    """The row's slots, and the index of each instance's first slot."""
    slots, first = [], {}
    for instance, name, ports in row:
        first[instance] = len(slots)
        slots += placed(name, instance, ports)
    return slots, first


def _crossing(net, j):
    return f"{net}[{j}]" if net == "CARE" else f"{net}_{j}"


def crossings(paths):
    """x of each net that climbs between the two rows of a group: the same in both rows, since they
    hold the same cells in the same order."""
    found = {}
    for row in ROWS[1:]:
        slots, first = _slots(row)
        lefts, _ = slot_lefts(slots, paths, FRAME.left)
        for instance, _, ports in row:
            if instance.startswith(("XL1N", "XL0N")):
                j = instance[4:]
                for net, offset in CROSSING.items():
                    x = lefts[first[instance]] + offset
                    if found.setdefault(_crossing(net, j), x) != x:
                        raise ValueError(f"{NAME}: {_crossing(net, j)} stands at {found[_crossing(net, j)]} and "
                                         f"{x} nm in the two rows of its group")
    return found


def rows(width=0, fixed=None):
    """Each row as one cell of the template, drawn from gm_dff's and the gates' own slots, all as
    wide as the widest, so that the wells of mirrored rows meet along their whole length; fixed gives
    the x of the nets that climb into the other row of a group."""
    names = {p.name for p in PORTS}
    cells = []
    for index, row in enumerate(ROWS):
        slots, _ = _slots(row)
        nets = []
        for _, _, ports in row:
            nets += [n for n in ports.values() if n in names and n not in nets]
        row_nets = {n for _, _, ports in row for n in ports.values()}
        risers = {net: x for net, x in (fixed or {}).items() if net in row_nets}
        ports = [Port(n, "inout") for n in nets] + [Port(r, "inout") for r in RAILS]
        cells.append(LogicCell(f"{NAME}_row{index}", ports, slots, replace(FRAME, width=width, risers=risers)))
    return cells


def devices():
    return list(dict.fromkeys(d for row in rows() for d in row.devices()))


def draw(paths):
    cell = CellLayout(NAME)
    fixed = crossings(paths)
    drawn = [row.draw(paths) for row in rows(fixed=fixed)]
    width = max(d.width for d in drawn)
    drawn = [row.draw(paths) for row in rows(width, fixed)]
    placements = stack(cell, drawn)

    # each crossing net: one met3 line over its risers in the two rows of its group
    for g, group in enumerate(GROUPS):
        pair = (1 + 2 * g, 2 + 2 * g)
        for j in group:
            for net in CROSSING:
                join_risers(cell, drawn, placements, pair, fixed[_crossing(net, j)], _crossing(net, j))

    label_rows(cell, drawn, placements, skip=set(BUSES))
    for net, x in BUSES.items():
        cell.label(net, "met3", db.Point(x, HEIGHT // 2))
    return cell
