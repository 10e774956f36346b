"""Address decoder and word-line drivers, one row of the template a word at the array's row pitch"""

import klayout.db as db

from ..cells import tcam
from ..cells.logic import (BY_NAME, HEIGHT, RAILS, WELL_BOTTOM, WELL_TOP, Frame, LogicCell, label_rows, placed,
                           port_nets, stack)
from ..channels import RISER_PITCH
from ..layout import MET4_WIDTH, CellLayout, box
from ..netlist import Circuit, Port

NAME = "gm_wl_decoder"
WORDS = 8
ADDRESS = 3

# nm. The rows start after two rail buses; the address literals come down as met4 lines over the
# address NAND3 and WE and CLKD over the word's NAND3, each landing by via3 on its gate's track.
LEFT = 2000
BUSES = {"VSS": RISER_PITCH // 2, "VDD": RISER_PITCH * 3 // 2}
LINES = {"A0": LEFT - 265, "A0B": LEFT + 365, "A1": LEFT + 995, "A1B": LEFT + 1625, "A2": LEFT + 2255,
         "A2B": LEFT + 2885, "WE": LEFT + 5815, "CLKD": LEFT + 6815}
# the word line leaves each row in met2 at the height of the array's word-line track; rows that the
# template mirrors hold it mirrored
EXIT = {False: (HEIGHT + tcam.WL_TRACK[0], HEIGHT + tcam.WL_TRACK[1]),
        True: (-tcam.WL_TRACK[1], -tcam.WL_TRACK[0])}
# room past the rows' right side, so that their rails and diffusions keep their spacing to a block
# that abuts there; the word lines and the n-wells cross it
SPACER = 340
# n-well carried from a mirrored row's well up to the array's well band (nm above the row's bottom)
WELL_FILL = (HEIGHT - WELL_BOTTOM, 4000)
WELL_FILL_IN = 500  # into the row, for the well's minimum width

INPUTS = [name for name in LINES]
PORTS = ([Port(p, "in") for p in INPUTS] + [Port(f"WL[{w}]", "out") for w in range(WORDS)]
         + [Port("VDD", "inout"), Port("VSS", "inout")])


def literal(word, bit):
    return f"A{bit}" if (word >> bit) & 1 else f"A{bit}B"


def stages(word):
    """(instance, logic cell, port: net) of one word, left to right."""
    return [
        (f"XN{word}", "gm_nand3", {"A": literal(word, 2), "B": literal(word, 1), "C": literal(word, 0),
                                   "Y": f"N{word}"}),
        (f"XI{word}", "gm_inv_x1", {"A": f"N{word}", "Y": f"DEC{word}"}),
        (f"XG{word}", "gm_nand3", {"A": "CLKD", "B": "WE", "C": f"DEC{word}", "Y": f"WB{word}"}),
        (f"XW{word}", "gm_inv_x4", {"A": f"WB{word}", "Y": f"WL[{word}]"}),
    ]


def describe():
    circuit = Circuit(NAME, PORTS)
    described = {}
    for word in range(WORDS):
        for instance, name, nets in stages(word):
            cell = BY_NAME[name]
            described.setdefault(name, cell.describe())
            circuit.instantiate(instance, described[name], port_nets(cell, nets))
    return circuit


def rows():
    cells = []
    for word in range(WORDS):
        slots, nets = [], set()
        for instance, name, ports in stages(word):
            slots += placed(name, instance, ports)
            nets |= set(ports.values())
        drops = {net: x for net, x in LINES.items() if net in nets}
        frame = Frame(left=LEFT, buses=BUSES, drops=drops, exits={f"WL[{word}]": EXIT[word % 2 == 1]})
        ports = [Port(n, "inout") for n in list(drops) + [f"WL[{word}]"]] + [Port(r, "inout") for r in RAILS]
        cells.append(LogicCell(f"{NAME}_word{word}", ports, slots, frame))
    return cells


def devices():
    return list(dict.fromkeys(d for row in rows() for d in row.devices()))


def draw(paths):
    cell = CellLayout(NAME)
    drawn = [row.draw(paths) for row in rows()]
    width = max(d.width for d in drawn)
    if any(d.width != width for d in drawn):
        raise ValueError(f"{NAME}: the word rows differ in width")
    placements = stack(cell, drawn)
    top = WORDS * HEIGHT
    for word, trans in enumerate(placements):
        mirrored = word % 2 == 1
        y1, y2 = EXIT[mirrored]
        exit_box = cell.rect("met2", box(width, y1, width + SPACER, y2).transformed(trans))
        cell.label(f"WL[{word}]", "met2", exit_box)
        cell.rect("nwell", box(width, WELL_BOTTOM, width + SPACER, WELL_TOP).transformed(trans))
        if mirrored:
            bottom = word * HEIGHT
            cell.rect("nwell", box(width - WELL_FILL_IN, bottom + WELL_FILL[0], width + SPACER, bottom + WELL_FILL[1]))
    # the literal, WE and CLKD lines over every row
    for net, x in LINES.items():
        line = cell.rect("met4", box(x - MET4_WIDTH // 2, 0, x + MET4_WIDTH - MET4_WIDTH // 2, top))
        cell.label(net, "met4", line)
    for net, x in BUSES.items():
        cell.label(net, "met3", db.Point(x, HEIGHT // 2))
    label_rows(cell, drawn, placements, skip=set(LINES) | {f"WL[{w}]" for w in range(WORDS)})
    return cell
