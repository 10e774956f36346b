"""Matchline reference: switched resistor divider with MOS capacitance"""

import klayout.db as db

from ..channels import Channels
from ..devices import Device, Resistor
from ..layout import CONTACT, IMPLANT_ENCLOSURE, WELL_ENCLOSURE, CellLayout, box, centred
from ..netlist import Circuit, Port

NAME = "gm_vref"
PORTS = [Port("EN", "in"), Port("VREF", "out"), Port("VDD", "inout"), Port("VSS", "inout")]

# about 200 kOhm a leg at tt; the ratio, not the value, sets VREF
LEG = Resistor(6.4, 4)
ROLES = {
    "cap": Device("nfet_01v8", 12.0, 13.4, gate="top"),
    "header": Device("pfet_01v8", 2.0, 0.15, gate="bottom"),
    "footer": Device("nfet_01v8", 1.0, 0.15, gate="top"),
    "inverter_n": Device("nfet_01v8", 0.42, 0.15, gate="top"),
    "inverter_p": Device("pfet_01v8", 0.84, 0.15, gate="bottom"),
}
CAPACITORS = ("MC1", "MC2", "MC3")


def describe():
    circuit = Circuit(NAME, PORTS)
    circuit.add("MIP", ROLES["inverter_p"], "ENB", "EN", "VDD", "VDD")
    circuit.add("MIN", ROLES["inverter_n"], "ENB", "EN", "VSS", "VSS")
    circuit.add("MH", ROLES["header"], "RT", "ENB", "VDD", "VDD")
    circuit.add_resistor("RA", LEG, "RT", "VREF", "VSS")
    circuit.add_resistor("RB", LEG, "VREF", "RBOT", "VSS")
    circuit.add("MF", ROLES["footer"], "RBOT", "EN", "VSS", "VSS")
    for name in CAPACITORS:
        circuit.add(name, ROLES["cap"], "VSS", "VREF", "VSS", "VSS")
    return circuit


def devices():
    return list(ROLES.values()) + [LEG]


# floorplan (nm): channel 0, the nfet row (capacitors, footer, inverter), channel 1, the resistors and
# the pfet row, channel 2
N_BOTTOM = 0
P_BOTTOM = 14600
CHANNEL_0 = {"VSS": -1300, "RBOT": -660, "ENB": -660}
CHANNEL_1 = {"VREF": 13000, "EN": 13000, "RBOT": 13640, "RT": 13640, "ENB": 13640}
CHANNEL_2 = {"ENB": 17400, "RT": 18040, "VDD": 18680}
X = {"MC1": 0, "MC2": 15000, "MC3": 30000, "MF": 37900, "inverter": 39200, "MH": 40500, "RB": 2000,
     "RA": 6700, "ptap": -8000, "ptap2": 22500, "ptap3": 40500, "ntap": 41600}
RISERS = {"RBOT": -1100, "RT": 9000, "ENB": 40000}
HEAD_CONTACT = 300   # mcon centre above the lower end of a resistor head
WELL_BELOW = 900     # the generator draws the well 0.5 um past a pfet's gate pad
WELL_SIDE = 535


def draw(paths):
    cell = CellLayout(NAME)
    routes = Channels(cell)
    for channel, tracks in enumerate((CHANNEL_0, CHANNEL_1, CHANNEL_2)):
        for net, y in tracks.items():
            routes.track(channel, net, y)

    def place(name, role, x, bottom):
        return cell.place(name, paths[ROLES[role]], x, diff_bottom=bottom)

    # capacitors: both columns on VSS, the gate on VREF
    for name in CAPACITORS:
        cap = place(name, "cap", X[name], N_BOTTOM)
        for column in cap.terminals.sd_met1:
            routes.column(0, "VSS", column, "down")
        routes.gate(1, "VREF", cap.pad("top"))

    # footer and enable inverter
    footer = place("MF", "footer", X["MF"], N_BOTTOM)
    for column, net in zip(footer.terminals.sd_met1, ("VSS", "RBOT")):
        routes.column(0, net, column, "down")
    routes.gate(1, "EN", footer.pad("top"))
    inverter_n = place("MIN", "inverter_n", X["inverter"], N_BOTTOM)
    for column, net in zip(inverter_n.terminals.sd_met1, ("VSS", "ENB")):
        routes.column(0, net, column, "down")
    routes.gate(1, "EN", inverter_n.pad("top"))
    inverter_p = place("MIP", "inverter_p", X["inverter"], P_BOTTOM)
    for column, net in zip(inverter_p.terminals.sd_met1, ("VDD", "ENB")):
        routes.column(2, net, column, "up")
    routes.gate(1, "EN", inverter_p.pad("bottom"))

    # header
    header = place("MH", "header", X["MH"], P_BOTTOM)
    for column, net in zip(header.terminals.sd_met1, ("RT", "VDD")):
        routes.column(2, net, column, "up")
    routes.gate(1, "ENB", header.pad("bottom"))

    # divider legs, their heads down to channel 1
    for name, nets in (("RB", ("RBOT", "VREF")), ("RA", ("VREF", "RT"))):
        heads = cell.place_resistor(paths[LEG], X[name], P_BOTTOM)
        for head, net in zip(heads, nets):
            x, y = head.center().x, head.bottom + HEAD_CONTACT
            cell.rect("mcon", centred(x, y, CONTACT, CONTACT))
            cell.rect("met1", centred(x, y, 260, 290))
            routes.point(1, net, x, y)

    # implants from the last capacitor to the inverter, the well over the pfet row, and the taps
    row = db.Box(cap.diff.right, footer.diff.bottom, inverter_n.diff.right, footer.diff.top)
    cell.rect("nsdm", row.enlarged(IMPLANT_ENCLOSURE, IMPLANT_ENCLOSURE))
    row = inverter_p.diff + header.diff
    cell.rect("psdm", row.enlarged(IMPLANT_ENCLOSURE, IMPLANT_ENCLOSURE))
    cell.rect("nwell", box(row.left - WELL_SIDE, row.bottom - WELL_BELOW, X["ntap"] + 500,
                           row.top + WELL_ENCLOSURE + 200))
    for kind, x, y, channel, net in (("ptap", X["ptap"], N_BOTTOM + 500, 0, "VSS"),
                                     ("ptap", X["ptap2"], N_BOTTOM + 500, 0, "VSS"),
                                     ("ptap", X["ptap3"], N_BOTTOM + 500, 0, "VSS"),
                                     ("ntap", X["ntap"], P_BOTTOM + 500, 2, "VDD")):
        routes.tap(channel, net, x, y, kind)

    routes.riser("RBOT", RISERS["RBOT"], [0, 1])
    routes.riser("RT", RISERS["RT"], [1, 2])
    routes.riser("ENB", RISERS["ENB"], [0, 1, 2])
    routes.draw()

    cell.label("EN", "met2", routes.shape(1, "EN"))
    cell.label("VREF", "met2", routes.shape(1, "VREF"))
    cell.label("VDD", "met2", routes.shape(2, "VDD"))
    cell.label("VSS", "met2", routes.shape(0, "VSS"))
    return cell
