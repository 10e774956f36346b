"""Bit-line drivers: one column a bit at the array's column pitch, abutting its bottom edge, with a
NAND2, an inverter and an x4 inverter for each of the four lines"""

import klayout.db as db

from ..cells import tcam
from ..cells.logic import (BY_NAME, DROP_PAD, HEIGHT, RAILS, Frame, LogicCell, join_risers, placed, port_nets,
                           stack, unit_labels)
from ..channels import RISER, RISER_REACH, TRACK
from ..layout import MET4_WIDTH, VIA3, VIA3_MET4, CellLayout, box, centred
from ..netlist import Circuit, Port

NAME = "gm_bl_driver8"
COLUMN = "gm_bl_driver"
BITS = 8
PITCH = tcam.RIGHT - tcam.LEFT

# x of the array's column lines in a column (nm from its left side)
X = {port: x - tcam.LEFT for port, x in tcam.TRACKS.items()}

# While WE is high a column forces BLX = D1, BLBX = !D1, BLY = D0 and BLBY = !D0, with
# D1 = DATA & CARE and D0 = !DATA & CARE; while WE is low it holds all four lines high. The registers
# give the literals D1, D1B = !D1, D0 and D0B, so each line is NAND2(WE, literal): BLX from D1B, BLY
# from D0B, BLBX from D1 and BLBY from D0. The NAND2 drives an inverter in its own row, and that
# inverter the line's x4 inverter in the row above, so that a line is pulled either way by four
# fingers.
# Rows from the bottom, two a line: (line, [(logic cell, instance suffix, port: net)]). A line climbs
# in met3 from its x4 row to the array, over the rows above; the inverter's output climbs to the x4.
LINES = [("BLX", "D1B"), ("BLY", "D0B"), ("BLBX", "D1"), ("BLBY", "D0")]


def _line_rows(line, literal):
    """The gate row and the x4 row of one line; the gate's inner nets are named after the line (NX, ZX)."""
    suffix = line[2:]
    return [(line, [("gm_nand2", "G", {"A": literal, "B": "WE", "Y": f"N{suffix}"}),
                    ("gm_inv_x1", "I", {"A": f"N{suffix}", "Y": f"Z{suffix}"})]),
            (line, [("gm_inv_x4", "D", {"A": f"Z{suffix}", "Y": line})])]


ROWS = [row for line, literal in LINES for row in _line_rows(line, literal)]
# met4 literal lines from the registers below (nm from the column's left side); each lands on the row
# that takes it, where no bit line passes in met3: D1B and D0 share the x of BLBX and BLBY, whose
# rows are above theirs
INPUTS = {"D1": X["SLB"], "D1B": X["BLBX"], "D0": X["SL"], "D0B": X["BLBY"]}
# x of each inverter output's riser, free in both rows of its line: no line from below, no literal
# landing in the gate's row and not the line's own x
GATE_OUTPUTS = {"ZX": X["BLY"], "ZY": X["BLBX"], "ZBX": X["BLBY"], "ZBY": X["SLB"]}
# the search lines pass the drivers in met4, moved onto the two x that no input line takes
PASS = {"SLB": X["BLX"], "SL": X["BLY"]}
SLOTS_LEFT = 390           # the slots of a row start here
WE_TRACK = 3210            # WE runs across every gate row on this gate track, and across the columns
STRIP = 1000               # over the top row, where the search lines step from met3 to met4
ZONE = 2000                # left of column 0, where buses join the rails and the WE tracks
BUSES = {"VSS": 315, "VDD": 945, "WE": 1575}

LINE_PORTS = ["BLX", "BLBX", "BLY", "BLBY"]
PORTS = ([Port("WE", "in")] + [Port(f"{n}[{j}]", "in") for n in INPUTS for j in range(BITS)]
         + [Port(f"{n}[{j}]", "out") for n in LINE_PORTS for j in range(BITS)]
         + [Port("VDD", "inout"), Port("VSS", "inout")])


def _gate(stages):
    return any("WE" in nets.values() for _, _, nets in stages)


def describe():
    circuit = Circuit(NAME, PORTS)
    described = {}
    for j in range(BITS):
        for line, stages in ROWS:
            for name, suffix, nets in stages:
                cell = BY_NAME[name]
                described.setdefault(name, cell.describe())
                indexed = {port: net if net == "WE" else f"{net}[{j}]" for port, net in nets.items()}
                circuit.instantiate(f"X{line}{suffix}{j}", described[name], port_nets(cell, indexed))
    return circuit


def rows():
    """The eight rows of a column, bottom first."""
    cells = []
    for index, (line, stages) in enumerate(ROWS):
        below = {other for other, st in ROWS[:index] if not _gate(st)} - {line}
        nets = [n for _, _, ports in stages for n in ports.values()]
        risers = {net: GATE_OUTPUTS[net] for net in nets if net in GATE_OUTPUTS}
        if not _gate(stages):
            risers[line] = X[line]
        drops = {net: x for net, x in INPUTS.items() if net in nets}
        frame = Frame(width=PITCH, left=SLOTS_LEFT, risers=risers, drops=drops,
                      through={"WE": WE_TRACK} if _gate(stages) else {}, keep=tuple(X[o] for o in sorted(below)))
        ports = [Port(n, "inout") for n in dict.fromkeys(nets)] + [Port(r, "inout") for r in RAILS]
        slots = [slot for name, suffix, ports_ in stages for slot in placed(name, f"X{line}{suffix}", ports_)]
        kind = "gate" if _gate(stages) else "driver"
        cells.append(LogicCell(f"{COLUMN}_{line.lower()}_{kind}", ports, slots, frame))
    return cells


def devices():
    return list(dict.fromkeys(d for row in rows() for d in row.devices()))


def column(paths):
    """One column: eight rows, each bit line from its x4 row up to the top, each inverter output
    from its row to the x4 row, the literal lines from the bottom up to their landing, and the search
    lines stepping from met3 to met4."""
    cell = CellLayout(COLUMN)
    drawn = [row.draw(paths) for row in rows()]
    placements = stack(cell, drawn)
    top = len(ROWS) * HEIGHT + STRIP
    for index, (line, stages) in enumerate(ROWS):
        if _gate(stages):
            # one met3 line over the inverter's riser and the x4's, at the inverter output's x
            net = stages[-1][2]["Y"]
            join_risers(cell, drawn, placements, (index, index + 1), GATE_OUTPUTS[net], net)
        else:
            x = X[line]
            cell.rect("met3", box(x - RISER // 2, index * HEIGHT, x + RISER - RISER // 2, top))

    # input lines up to the top of their highest via3 pad
    reach = {net: 0 for net in INPUTS}
    for drawn_row, trans in zip(drawn, placements):
        for shape in drawn_row.top.shapes(drawn_row.layers["met4"]).each():
            pad = shape.bbox().transformed(trans)
            for net, x in INPUTS.items():
                if pad.left < x < pad.right:
                    reach[net] = max(reach[net], pad.top)
    for net, x in INPUTS.items():
        if not reach[net]:
            raise ValueError(f"{COLUMN}: input line {net} lands on no row")
        cell.rect("met4", box(x - MET4_WIDTH // 2, 0, x + MET4_WIDTH - MET4_WIDTH // 2, reach[net]))

    # search lines: met3 from the array down into the strip, via3, a met4 step and met4 down
    y = len(ROWS) * HEIGHT + STRIP // 2
    pad = VIA3 + 2 * VIA3_MET4
    for line, x_new in PASS.items():
        x_old = X[line]
        cell.rect("met3", box(x_old - RISER // 2, y - DROP_PAD[1] // 2, x_old + RISER - RISER // 2, top))
        cell.rect("via3", centred(x_old, y, VIA3, VIA3))
        cell.rect("met4", box(min(x_old, x_new) - pad // 2, y - pad // 2, max(x_old, x_new) + pad // 2,
                              y + pad - pad // 2))
        cell.rect("met4", box(x_new - MET4_WIDTH // 2, 0, x_new + MET4_WIDTH - MET4_WIDTH // 2, y))
    return cell, drawn, placements


def draw(paths):
    block = CellLayout(NAME)
    unit, drawn, placements = column(paths)
    for j in range(BITS):
        block.insert(unit, db.Trans(ZONE + j * PITCH, 0))
    right = ZONE + BITS * PITCH
    height = len(ROWS) * HEIGHT

    # buses: rails and the WE tracks of every gate row, carried into the zone
    for net, x in BUSES.items():
        block.rect("met3", box(x - RISER // 2, -RISER_REACH, x + RISER - RISER // 2, height + RISER_REACH))
    for index in range(len(ROWS) + 1):
        y = index * HEIGHT
        net = "VSS" if index % 2 == 0 else "VDD"
        block.rect("met1", box(0, y - 240, ZONE, y + 240))
        block.via(BUSES[net], y)
        block.via2(BUSES[net], y)
    for trans, (_, stages) in zip(placements, ROWS):
        if not _gate(stages):
            continue
        y = (trans * db.Point(0, WE_TRACK)).y
        block.rect("met2", box(BUSES["WE"], y - TRACK // 2, ZONE, y + TRACK // 2))
        block.via2(BUSES["WE"], y)
    for net, x in BUSES.items():
        block.label(net, "met3", db.Point(x, HEIGHT // 2))

    # ports of each column: inputs at the bottom of their met4 lines, bit lines at the top
    for j in range(BITS):
        left = ZONE + j * PITCH
        for net, x in INPUTS.items():
            block.label(f"{net}[{j}]", "met4", db.Point(left + x, 200))
        for line in LINE_PORTS:
            block.label(f"{line}[{j}]", "met3", db.Point(left + X[line], height + STRIP - 100))
    unit_labels(block)
    if block.top.bbox().right < right:
        raise ValueError(f"{NAME}: the columns end short of {right} nm")
    return block
