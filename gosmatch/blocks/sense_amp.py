"""Matchline sense amplifier: StrongARM latch and NAND SR latch"""

import klayout.db as db

from ..cells import SENSE_PAIR as PAIR
from ..cells.ring import RING_WIDTH
from ..channels import RISER, RISER_REACH, Channels
from ..devices import Device
from ..layout import IMPLANT_ENCLOSURE, WELL_ENCLOSURE, CellLayout, box, read_device
from ..netlist import Circuit, Port
from ..tiler import unit_labels

NAME = "gm_sense_amp"

PORTS = [Port("ML", "in"), Port("VREF", "in"), Port("SAE", "in"), Port("HIT", "out"), Port("MISS", "out"),
         Port("MATCH", "out"), Port("VDD", "inout"), Port("VSS", "inout")]

# device of each role
ROLES = {
    "tail": Device("nfet_01v8", 1.0, 0.15, gate="top"),
    "latch_n": Device("nfet_01v8", 1.0, 0.15, gate="top"),
    "latch_p": Device("pfet_01v8", 0.5, 0.15, gate="bottom"),
    "reset": Device("pfet_01v8", 0.42, 0.15, gate="bottom"),
    "kick": Device("nfet_01v8", 1.8, 1.0, gate="bottom"),
    "inverter_n": Device("nfet_01v8", 0.42, 0.15, gate="top"),
    "inverter_p": Device("pfet_01v8", 0.84, 0.15, gate="bottom"),
    "nand_n": Device("nfet_01v8", 0.84, 0.15, gate="top"),
    "nand_p": Device("pfet_01v8", 0.84, 0.15, gate="bottom"),
}

# the two halves of the amplifier: the left one decides a hit and sets MATCH, the right one decides a
# miss and resets it
HALVES = {
    "left": {"input": "ML", "out": "HITB", "other": "MISSB", "drain": "DA", "buffer": "HIT", "latch_in": "SETB",
             "nand_out": "MATCH", "nand_other": "MATCHB", "stack": "SX", "tail": "MTA", "latch_n": "MN1",
             "latch_p": "MP1", "reset_out": "MR1", "reset_drain": "MR3", "kick": "MKA", "inverters": "MIH",
             "nand": "NS"},
    "right": {"input": "VREF", "out": "MISSB", "other": "HITB", "drain": "DB", "buffer": "MISS", "latch_in": "RSTB",
              "nand_out": "MATCHB", "nand_other": "MATCH", "stack": "RX", "tail": "MTB", "latch_n": "MN2",
              "latch_p": "MP2", "reset_out": "MR2", "reset_drain": "MR4", "kick": "MKB", "inverters": "MIM",
              "nand": "NR"},
}


def describe():
    circuit = Circuit(NAME, PORTS)
    circuit.instantiate("PAIR", PAIR.describe(), ["DA", "DB", "ML", "VREF", "S", "VSS"])
    for side in HALVES.values():
        out, other = side["out"], side["other"]
        for finger in range(1, len(CORE_X["tails"]) + 1):
            circuit.add(f"{side['tail']}{finger}", ROLES["tail"], "S", "SAE", "VSS", "VSS")
        circuit.add(side["latch_n"], ROLES["latch_n"], out, other, side["drain"], "VSS")
        circuit.add(side["latch_p"], ROLES["latch_p"], out, other, "VDD", "VDD")
        circuit.add(side["reset_out"], ROLES["reset"], out, "SAE", "VDD", "VDD")
        circuit.add(side["reset_drain"], ROLES["reset"], side["drain"], "SAE", "VDD", "VDD")

        # the channel that forms under SAE gives back the charge that the input device draws from a
        # floating matchline when the common source falls
        circuit.add(side["kick"], ROLES["kick"], side["input"], "SAE", side["input"], "VSS")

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


# Floorplan (nm). The pair stands at the origin with its gate tracks above it and its drain and source
# tracks below. The latch core stands to its right, mirrored about a centre line CORE_GAP right of the
# pair's ring, with the hit half on the left, in rows of channel 0, nfets, channel 1, pfets and channel
# 2, and the SR latch follows on the right. The kick devices stand left of the pair under the input
# tracks, and SAE reaches them in met3 across the pair. Channel 0 takes its S, DA and DB heights from the
# pair's own tracks.
CORE_GAP = 5070
N_BOTTOM = -1780
P_BOTTOM = 3180
KICK_BOTTOM = 600
LOCAL = -2260   # channel 0 height of the short nets that only join a riser
CHANNEL_1 = {"SAE": -80, "HITB": 560, "MISSB": 1200, "HIT": 1840, "MISS": 2480,
             "RSTB": -80, "SETB": 560, "MATCHB": 1200, "MATCH": 1840}
CHANNEL_2 = {"HITB": 4580, "MISSB": 4580, "DA": 4580, "DB": 4580, "HIT": 4580, "MISS": 4580, "SETB": 4580,
             "RSTB": 4580, "MATCH": 4580, "MATCHB": 4580, "VDD": 5220}
BRIDGE = 700    # SAE bridge ends beyond the ring on the core's side and beyond the kick gate on the other

# x from the core's centre line, for the hit half; the miss half is its mirror image
CORE_X = {"latch": 700, "reset_out": 1700, "inverter1": 2700, "reset_drain": 3700, "tails": (1700, 3700)}
RISERS = {"out": 405, "buffer": 2405, "drain": 3405}

# x of the SR latch from the centre line: inverter2 of each half, then the NANDs
LATCH_X = {"MIH2": 4700, "MIM2": 5700, "NS": (6700, 7700), "NR": (8700, 9700), "tap": 10700}
LATCH_RISERS = {"SETB": 4995, "RSTB": 5995, "MATCH": 6995, "MATCHB": 8995}
KICK_GAP = 600       # ring to the first kick diffusion
KICK_PITCH = 2080
PORT_GAP = 500       # last kick diffusion to the left end of the ML and VREF tracks
WELL_BELOW = 900     # the generator draws the well 0.5 um past a pfet's gate pad
WELL_SIDE = 400      # well past the outer pfet diffusions
WELL_TAPS = (-1500, 1500)   # well taps above the VDD track, from the centre line
WELL_TAP_Y = 5800


def draw(paths):
    cell = CellLayout(NAME)
    pair = PAIR.draw(paths)
    pair_y = {net: point.y for net, (_, point) in unit_labels(pair).items()}
    outer = cell.insert(pair).bbox().enlarged(-IMPLANT_ENCLOSURE, -IMPLANT_ENCLOSURE)
    ring_y = outer.bottom + RING_WIDTH // 2
    core = outer.right + CORE_GAP
    routes = Channels(cell)

    # channel 0 from the pair's own tracks, then channels 1 and 2 and the input and SAE tracks
    for net in ("DA", "DB", "S"):
        routes.track(0, net, pair_y[net])
    routes.track(0, "VSS", ring_y)
    for net in ("HITB", "MISSB", "HIT", "MISS", "SETB", "RSTB", "MATCH", "MATCHB"):
        routes.track(0, net, LOCAL)
    routes.track(0, "SX", pair_y["DA"])
    routes.track(0, "RX", pair_y["DA"])
    for channel, tracks in ((1, CHANNEL_1), (2, CHANNEL_2)):
        for net, y in tracks.items():
            routes.track(channel, net, y)
    routes.track("in", "ML", pair_y["GA"])
    routes.track("in", "VREF", pair_y["GB"])
    routes.track("kick", "SAE", CHANNEL_1["SAE"])

    placed = []
    for name, sign in (("left", -1), ("right", 1)):
        placed += _draw_half(cell, routes, paths, HALVES[name], sign, core)
    placed += _draw_latch(cell, routes, paths, core)
    kick_gate, port_edge = _draw_kicks(cell, routes, paths, outer)

    # implants over each row, and the well over the pfet row and its taps
    rows = {}
    for device, role in placed:
        model = ROLES[role].model
        rows[model] = rows.get(model, db.Box()) + device.diff
    cell.rect("nsdm", rows["nfet_01v8"].enlarged(IMPLANT_ENCLOSURE, IMPLANT_ENCLOSURE))
    cell.rect("psdm", rows["pfet_01v8"].enlarged(IMPLANT_ENCLOSURE, IMPLANT_ENCLOSURE))
    p_row = rows["pfet_01v8"]
    cell.rect("nwell", box(p_row.left - WELL_SIDE, p_row.bottom - WELL_BELOW, core + LATCH_X["tap"] + 500,
                           p_row.top + WELL_ENCLOSURE + 200))

    # substrate and well taps
    n_middle = N_BOTTOM + 500
    p_middle = (p_row.bottom + p_row.top) // 2
    routes.tap(0, "VSS", core + LATCH_X["tap"], n_middle, "ptap")
    routes.tap(2, "VDD", core + LATCH_X["tap"], p_middle, "ntap")
    for x in WELL_TAPS:
        routes.tap(2, "VDD", core + x, WELL_TAP_Y, "ntap")
        cell.rect("nwell", box(core + x - 500, p_row.top, core + x + 500, WELL_TAP_Y + 500))

    # pair ring onto the VSS track, and the input tracks into the pair's gate tracks
    for x in (-3200, -1600, 1600, 3200):
        cell.via(x, ring_y, horizontal=True)
        routes.reach(0, "VSS", x)
    for net in ("DA", "DB", "S"):
        routes.reach(0, net, outer.right - 300)
    routes.reach(0, "DA", core + RISERS["drain"])
    routes.reach("in", "ML", port_edge)
    routes.reach("in", "VREF", port_edge)
    routes.reach("in", "ML", outer.left + 300)
    routes.reach("in", "VREF", outer.left + 300)

    # risers of the core and the SR latch
    for name, sign in (("left", -1), ("right", 1)):
        side = HALVES[name]
        routes.riser(side["out"], core + sign * RISERS["out"], [0, 1, 2])
        routes.riser(side["buffer"], core + sign * RISERS["buffer"], [0, 1, 2])
        routes.riser(side["drain"], core + sign * RISERS["drain"], [0, 2])
    for net, x in LATCH_RISERS.items():
        routes.riser(net, core + x, [0, 1, 2])
    left, right = kick_gate + BRIDGE, outer.right + BRIDGE
    routes.reach("kick", "SAE", left)
    routes.reach(1, "SAE", right)
    routes.draw()

    # SAE bridge in met3 over the pair, from the core's SAE track to the kick devices' one
    y = CHANNEL_1["SAE"]
    for x in (left, right):
        cell.via2(x, y)
    cell.rect("met3", box(left - RISER_REACH, y - RISER // 2, right + RISER_REACH, y + RISER - RISER // 2))

    cell.label("ML", "met2", routes.shape("in", "ML"))
    cell.label("VREF", "met2", routes.shape("in", "VREF"))
    cell.label("SAE", "met2", routes.shape(1, "SAE"))
    cell.label("VSS", "met2", routes.shape(0, "VSS"))
    cell.label("VDD", "met2", routes.shape(2, "VDD"))
    for net in ("HIT", "MISS", "MATCH"):
        cell.label(net, "met2", routes.shape(1, net))
    return cell


def _columns(device, sign):
    """Source/drain columns from the centre of the core outwards."""
    columns = device.terminals.sd_met1
    return columns if sign > 0 else columns[::-1]


def _draw_half(cell, routes, paths, side, sign, core):
    """One half of the latch core; sign -1 draws the hit half, +1 its mirror image."""
    placed = []

    def place(name, role, x, bottom):
        device = cell.place(name, paths[ROLES[role]], core + sign * x, diff_bottom=bottom, mirror=sign > 0)
        placed.append((device, role))
        return device

    def wire(device, channel, nets, side_out):
        for column, net in zip(_columns(device, sign), nets):
            routes.column(channel, net, column, side_out)

    out, other, drain, buffer = side["out"], side["other"], side["drain"], side["buffer"]

    # latch pair, its resets and the tail fingers
    latch_n = place(side["latch_n"], "latch_n", CORE_X["latch"], N_BOTTOM)
    wire(latch_n, 0, (out, drain), "down")
    routes.gate(1, other, latch_n.pad("top"))
    latch_p = place(side["latch_p"], "latch_p", CORE_X["latch"], P_BOTTOM)
    wire(latch_p, 2, (out, "VDD"), "up")
    routes.gate(1, other, latch_p.pad("bottom"))
    for name, net, x in ((side["reset_out"], out, CORE_X["reset_out"]),
                         (side["reset_drain"], drain, CORE_X["reset_drain"])):
        reset = place(name, "reset", x, P_BOTTOM)
        wire(reset, 2, (net, "VDD"), "up")
        routes.gate(1, "SAE", reset.pad("bottom"))
    for finger, x in enumerate(CORE_X["tails"], 1):
        tail = place(f"{side['tail']}{finger}", "tail", x, N_BOTTOM)
        wire(tail, 0, ("S", "VSS"), "down")
        routes.gate(1, "SAE", tail.pad("top"))

    # first output inverter beside the latch
    name = f"{side['inverters']}1"
    nfet = place(f"{name}N", "inverter_n", CORE_X["inverter1"], N_BOTTOM)
    wire(nfet, 0, (buffer, "VSS"), "down")
    routes.gate(1, out, nfet.pad("top"))
    pfet = place(f"{name}P", "inverter_p", CORE_X["inverter1"], P_BOTTOM)
    wire(pfet, 2, (buffer, "VDD"), "up")
    routes.gate(1, out, pfet.pad("bottom"))
    return placed


def _draw_latch(cell, routes, paths, core):
    """Second inverters and the two NANDs of the SR latch, right of the core, left to right."""
    placed = []

    def pair_of(name, n_role, p_role, x, n_nets, p_nets, gate):
        nfet = cell.place(f"{name}N", paths[ROLES[n_role]], core + x, diff_bottom=N_BOTTOM)
        pfet = cell.place(f"{name}P", paths[ROLES[p_role]], core + x, diff_bottom=P_BOTTOM)
        for column, net in zip(nfet.terminals.sd_met1, n_nets):
            routes.column(0, net, column, "down")
        for column, net in zip(pfet.terminals.sd_met1, p_nets):
            routes.column(2, net, column, "up")
        routes.gate(1, gate, nfet.pad("top"))
        routes.gate(1, gate, pfet.pad("bottom"))
        placed.extend([(nfet, n_role), (pfet, p_role)])

    for side in HALVES.values():
        inverter = f"{side['inverters']}2"
        pair_of(inverter, "inverter_n", "inverter_p", LATCH_X[inverter], ("VSS", side["latch_in"]),
                ("VDD", side["latch_in"]), side["buffer"])
    for side in HALVES.values():
        nand, output, stack = side["nand"], side["nand_out"], side["stack"]
        first, second = LATCH_X[nand]
        pair_of(f"{nand}1", "nand_n", "nand_p", first, (stack, output), ("VDD", output), side["latch_in"])
        pair_of(f"{nand}2", "nand_n", "nand_p", second, (stack, "VSS"), (output, "VDD"), side["nand_other"])
    return placed


def _draw_kicks(cell, routes, paths, outer):
    """The kick devices under the ML and VREF tracks left of the pair, ML's nearest, gates down to their
    SAE track. Return the x of the nearest gate and of the left end of the input tracks."""
    kicks, gates = db.Box(), []
    half = read_device(paths[ROLES["kick"]])[2].diff.width() // 2
    for number, side in enumerate(HALVES.values()):
        x = round(outer.left - KICK_GAP - half - number * KICK_PITCH)
        device = cell.place(side["kick"], paths[ROLES["kick"]], x, diff_bottom=KICK_BOTTOM)
        for column in device.terminals.sd_met1:
            routes.column("in", side["input"], column, "up")
        routes.gate("kick", "SAE", device.pad("bottom"))
        kicks += device.diff
        gates.append(device.pad("bottom").center().x)
    cell.rect("nsdm", kicks.enlarged(IMPLANT_ENCLOSURE, IMPLANT_ENCLOSURE))
    return gates[0], kicks.left - PORT_GAP
