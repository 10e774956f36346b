"""Matchline sense amplifier: StrongARM latch and NAND SR latch"""

import klayout.db as db

from ..cells import SENSE_PAIR as PAIR
from ..channels import RISER, RISER_REACH, Channels
from ..devices import Device
from ..layout import CellLayout, IMPLANT_ENCLOSURE, WELL_ENCLOSURE, box
from ..netlist import Circuit, Port
from ..tiler import unit_labels

NAME = "gm_sense_amp"

PORTS = [Port("ML", "in"), Port("VREF", "in"), Port("SAE", "in"), Port("HIT", "out"), Port("MISS", "out"),
         Port("MATCH", "out"), Port("VDD", "inout"), Port("VSS", "inout")]

# device of each role
ROLES = {
    "tail": Device("nfet_01v8", 2.0, 0.15, gate="top"),
    "latch_n": Device("nfet_01v8", 1.0, 0.15, gate="top"),
    "latch_p": Device("pfet_01v8", 0.5, 0.15, gate="bottom"),
    "reset": Device("pfet_01v8", 0.42, 0.15, gate="bottom"),
    "inverter_n": Device("nfet_01v8", 0.42, 0.15, gate="top"),
    "inverter_p": Device("pfet_01v8", 0.84, 0.15, gate="bottom"),
    "nand_n": Device("nfet_01v8", 0.84, 0.15, gate="top"),
    "nand_p": Device("pfet_01v8", 0.84, 0.15, gate="bottom"),
}

# the two halves of the amplifier: the left one decides a hit and sets MATCH, the right one decides a
# miss and resets it
HALVES = {
    "left": {"out": "HITB", "other": "MISSB", "drain": "DA", "buffer": "HIT", "latch_in": "SETB",
             "nand_out": "MATCH", "nand_other": "MATCHB", "stack": "SX", "tail": "MTA", "latch_n": "MN1",
             "latch_p": "MP1", "reset_out": "MR1", "reset_drain": "MR3", "inverters": "MIH", "nand": "NS"},
    "right": {"out": "MISSB", "other": "HITB", "drain": "DB", "buffer": "MISS", "latch_in": "RSTB",
              "nand_out": "MATCHB", "nand_other": "MATCH", "stack": "RX", "tail": "MTB", "latch_n": "MN2",
              "latch_p": "MP2", "reset_out": "MR2", "reset_drain": "MR4", "inverters": "MIM", "nand": "NR"},
}


def describe():
    circuit = Circuit(NAME, PORTS)
    circuit.instantiate("PAIR", PAIR.describe(), ["DA", "DB", "ML", "VREF", "S", "VSS"])
    for side in HALVES.values():
        out, other = side["out"], side["other"]
        circuit.add(side["tail"], ROLES["tail"], "S", "SAE", "VSS", "VSS")
        circuit.add(side["latch_n"], ROLES["latch_n"], out, other, side["drain"], "VSS")
        circuit.add(side["latch_p"], ROLES["latch_p"], out, other, "VDD", "VDD")
        circuit.add(side["reset_out"], ROLES["reset"], out, "SAE", "VDD", "VDD")
        circuit.add(side["reset_drain"], ROLES["reset"], side["drain"], "SAE", "VDD", "VDD")

        # two inverters give each output the same load whatever MATCH holds
        inverters = side["inverters"]
        for number, (source, sink) in enumerate(((out, side["buffer"]), (side["buffer"], side["latch_in"])), 1):
            circuit.add(f"{inverters}{number}P", ROLES["inverter_p"], sink, source, "VDD", "VDD")
            circuit.add(f"{inverters}{number}N", ROLES["inverter_n"], sink, source, "VSS", "VSS")

        # NAND of the SR latch: its input from this side, its other input from the other NAND
        nand = side["nand"]
        circuit.add(f"{nand}P1", ROLES["nand_p"], side["nand_out"], side["latch_in"], "VDD", "VDD")
        circuit.add(f"{nand}P2", ROLES["nand_p"], side["nand_out"], side["nand_other"], "VDD", "VDD")
        circuit.add(f"{nand}N1", ROLES["nand_n"], side["nand_out"], side["latch_in"], side["stack"], "VSS")
        circuit.add(f"{nand}N2", ROLES["nand_n"], side["stack"], side["nand_other"], "VSS", "VSS")
    return circuit


def devices():
    return list(ROLES.values()) + PAIR.devices()


# floorplan (nm): the pair at the origin, then channel 0 with its VSS track over the top of the pair's
# ring, the nfet row, channel 1, the pfet row and channel 2; x is given for the left half, and each
# track names the left net of a mirrored pair
N_BOTTOM = 4400
P_BOTTOM = 11000
CHANNEL_0 = {"S": 3285, "DA": 3285, "HIT": 3285, "SETB": 3285, "SX": 3285, "HITB": 3925,
             "MATCH": 3925}
CHANNEL_1 = {"MATCH": 7100, "HITB": 7740, "SAE": 8380, "SETB": 8380, "MISSB": 9020, "MATCHB": 9660,
             "HIT": 10300}
CHANNEL_2 = {"DA": 12400, "HITB": 12400, "HIT": 12400, "SETB": 12400, "MATCH": 12400, "VDD": 13040}
X = {"tail": 500, "latch": 2000, "reset_out": 3400, "reset_drain": 500, "inverter1": 4400, "inverter2": 5400,
     "nand1": 6400, "nand2": 7400, "tap": 8400}
RISERS = {"S": 0, "DA": 1200, "HITB": 3000, "HIT": 3800, "SETB": 5600, "MATCH": 8200}
PORT_EDGE = 9000   # left end of the ML and VREF tracks
WELL_BELOW = 900   # the generator draws the well 0.5 um past a pfet's gate pad


# each name of the left half and its mirror image in the right half
MIRRORED = dict(zip(HALVES["left"].values(), HALVES["right"].values()))


def _mirrored(net):
    return MIRRORED.get(net, net)


def draw(paths):
    cell = CellLayout(NAME)
    pair = PAIR.draw(paths)
    pair_y = {net: point.y for net, (_, point) in unit_labels(pair).items()}
    ring = cell.insert(pair).bbox().enlarged(-IMPLANT_ENCLOSURE, -IMPLANT_ENCLOSURE)
    routes = Channels(cell)

    # pair tracks that the amplifier reaches, and the tracks of the three channels
    for net in ("DA", "DB", "S"):
        routes.track("pair", net, pair_y[net], fixed=True)
    routes.track(0, "VSS", pair_y["VSS"])
    for channel, tracks in enumerate((CHANNEL_0, CHANNEL_1, CHANNEL_2)):
        for net, y in tracks.items():
            routes.track(channel, net, y)
            if _mirrored(net) not in tracks:
                routes.track(channel, _mirrored(net), y)

    placed = []
    for name, sign in (("left", -1), ("right", 1)):
        placed += _draw_half(cell, routes, paths, HALVES[name], sign)

    # implants over each row, and the well over the pfet row, its gate pads and the well taps
    for model, implant in (("nfet_01v8", "nsdm"), ("pfet_01v8", "psdm")):
        row = db.Box()
        for device, role in placed:
            if ROLES[role].model == model:
                row += device.diff
        cell.rect(implant, row.enlarged(IMPLANT_ENCLOSURE, IMPLANT_ENCLOSURE))
        if model == "pfet_01v8":
            edge = X["tap"] + 500
            cell.rect("nwell", box(-edge, row.bottom - WELL_BELOW, edge, row.top + WELL_ENCLOSURE + 200))

    # pair ring onto the VSS track
    for x in (-3800, -2600, 2600, 3800):
        cell.via(x, pair_y["VSS"], horizontal=True)
        routes.reach(0, "VSS", x)

    # risers between the channels and the pair
    routes.riser("S", RISERS["S"], ["pair", 0])
    for net, channels in (("DA", ["pair", 0, 2]), ("HITB", [0, 1, 2]), ("HIT", [0, 1, 2]), ("SETB", [0, 1, 2]),
                          ("MATCH", [0, 1, 2])):
        routes.riser(net, -RISERS[net], channels)
        routes.riser(_mirrored(net), RISERS[net], channels)
    routes.draw()

    # carry the DA riser down over the pair as far as the DB riser reaches, so that each latch drain
    # crosses the other's track and the same pair wiring
    x = -RISERS["DA"]
    cell.rect("met3", box(x - RISER // 2, pair_y["DB"] - RISER_REACH, x + RISER - RISER // 2, pair_y["DA"]))

    # inputs: the pair's gate tracks carried out to the left edge
    for net, track in (("ML", "GA"), ("VREF", "GB")):
        y = pair_y[track]
        cell.label(net, "met2", cell.rect("met2", box(-PORT_EDGE, y - 160, ring.left, y + 160)))

    cell.label("SAE", "met2", routes.shape(1, "SAE"))
    cell.label("VSS", "met2", routes.shape(0, "VSS"))
    cell.label("VDD", "met2", routes.shape(2, "VDD"))
    for net in ("HIT", "MISS", "MATCH"):
        cell.label(net, "met2", routes.shape(2, net))
    return cell


def _draw_half(cell, routes, paths, side, sign):
    """One half of the amplifier; sign -1 draws the left half, +1 its mirror image on the right."""
    mirror = sign > 0

    def at(x):
        return sign * x

    placed = []

    def place(name, role, x, bottom):
        device = cell.place(name, paths[ROLES[role]], at(x), diff_bottom=bottom, mirror=mirror)
        placed.append((device, role))
        return device

    def outward(device):
        """Source/drain columns from the centre of the amplifier outwards."""
        columns = device.terminals.sd_met1
        return columns if sign > 0 else columns[::-1]

    def inverter(name, gate, drain, x):
        """An nfet and a pfet of one gate, drains inward, sources outward."""
        nfet = place(f"{name}N", "inverter_n", x, N_BOTTOM)
        inner, outer = outward(nfet)
        routes.column(0, drain, inner, "down")
        routes.column(0, "VSS", outer, "down")
        routes.gate(1, gate, nfet.pad("top"))
        pfet = place(f"{name}P", "inverter_p", x, P_BOTTOM)
        inner, outer = outward(pfet)
        routes.column(2, drain, inner, "up")
        routes.column(2, "VDD", outer, "up")
        routes.gate(1, gate, pfet.pad("bottom"))

    out, other, drain = side["out"], side["other"], side["drain"]

    # tail finger, latch pair and the resets of the latch
    tail = place(side["tail"], "tail", X["tail"], N_BOTTOM)
    inner, outer = outward(tail)
    routes.column(0, "S", inner, "down")
    routes.column(0, "VSS", outer, "down")
    routes.gate(1, "SAE", tail.pad("top"))

    latch_n = place(side["latch_n"], "latch_n", X["latch"], N_BOTTOM)
    for column, net in zip(outward(latch_n), (drain, out)):
        routes.column(0, net, column, "down")
    routes.gate(1, other, latch_n.pad("top"))
    latch_p = place(side["latch_p"], "latch_p", X["latch"], P_BOTTOM)
    for column, net in zip(outward(latch_p), ("VDD", out)):
        routes.column(2, net, column, "up")
    routes.gate(1, other, latch_p.pad("bottom"))

    for name, net, x in ((side["reset_drain"], drain, X["reset_drain"]), (side["reset_out"], out, X["reset_out"])):
        reset = place(name, "reset", x, P_BOTTOM)
        inner, outer = outward(reset)
        routes.column(2, net, inner, "up")
        routes.column(2, "VDD", outer, "up")
        routes.gate(1, "SAE", reset.pad("bottom"))

    # output inverters and the NAND of the SR latch
    inverters = side["inverters"]
    inverter(f"{inverters}1", out, side["buffer"], X["inverter1"])
    inverter(f"{inverters}2", side["buffer"], side["latch_in"], X["inverter2"])
    _draw_nand(cell, routes, side, place, outward)

    n_top = N_BOTTOM + round(max(d.w for d in ROLES.values() if d.model == "nfet_01v8") * 1000)
    p_top = P_BOTTOM + round(max(d.w for d in ROLES.values() if d.model == "pfet_01v8") * 1000)

    # substrate and well taps at the outer edge
    x = at(X["tap"])
    for kind, y, channel, net in (("ptap", (N_BOTTOM + n_top) // 2, 0, "VSS"),
                                  ("ntap", (P_BOTTOM + p_top) // 2, 2, "VDD")):
        routes.tap(channel, net, x, y, kind)
    return placed


def _draw_nand(cell, routes, side, place, outward):
    """NAND of the SR latch: two pull-ups in parallel, two pull-downs in series."""
    nand, output, stack = side["nand"], side["nand_out"], side["stack"]
    for number, gate in ((1, side["latch_in"]), (2, side["nand_other"])):
        pull_up = place(f"{nand}P{number}", "nand_p", X[f"nand{number}"], P_BOTTOM)
        inner, outer = outward(pull_up)
        routes.column(2, output, inner, "up")
        routes.column(2, "VDD", outer, "up")
        routes.gate(1, gate, pull_up.pad("bottom"))

        pull_down = place(f"{nand}N{number}", "nand_n", X[f"nand{number}"], N_BOTTOM)
        inner, outer = outward(pull_down)
        routes.column(0, output if number == 1 else stack, inner, "down")
        routes.column(0, stack if number == 1 else "VSS", outer, "down")
        routes.gate(1, gate, pull_down.pad("top"))

