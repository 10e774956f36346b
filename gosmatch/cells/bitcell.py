"""Decoupled-read 8T cell and 6T reference"""

from ..devices import Device
from ..layout import VIA, VIA_END, VIA_ENCLOSURE, VIA_SPACING, CellLayout, box, centred
from ..netlist import Circuit, Port

# starting sizes of the storage cell (W, L in um)
SIZES = {
    "PU": ("pfet_01v8", 0.42, 0.15),
    "PD": ("nfet_01v8", 0.84, 0.15),
    "PG": ("nfet_01v8", 0.42, 0.15),
    "RA": ("nfet_01v8", 1.00, 0.15),
    "RD": ("nfet_01v8", 1.00, 0.15),
}

# floorplan (nm): four device columns, the nfet row below the pfet row, the read stack below
PITCH = 1200
COLUMNS = (900, 2100, 3300, 4500)
WIDTH = 5400
N_TOP = 0              # top of every nfet diffusion in the latch row
R_TOP = -1320          # top of the read-stack diffusions
P_BOTTOM = 1000        # bottom of the pfet diffusions
VSS_RAIL = (-3140, -2880)
VDD_RAIL = (1580, 1840)
WL_TRACK = (-825, -565)
RWL_TRACK = (-2710, -2450)  # a met2 space clear of the VSS via pads
LINE = 140             # met1 bit-line width

# A rail via sits half a via space in from the cell edge, so that the via of a row mirrored
# onto this edge stays a full space away; its met2 pad then reaches past the rail.
RAIL_VIA_INSET = VIA_SPACING // 2 + VIA // 2


GATES = {"PU": "bottom", "PD": "top", "PG": "bottom", "RA": "bottom", "RD": "none"}


def device(role):
    model, w, l = SIZES[role]
    return Device(model, w, l, gate=GATES[role])


def describe(read_port):
    """The latch, with the RA/RD read stack when read_port is set."""
    name = "gm_bitcell8t" if read_port else "gm_bitcell6t"
    ports = [Port("WL", "in"), Port("BL", "inout"), Port("BLB", "inout")]
    if read_port:
        ports += [Port("RWL", "in"), Port("RBL", "out")]
    ports += [Port("VDD", "inout"), Port("VSS", "inout")]
    circuit = Circuit(name, ports)
    d = {role: device(role) for role in SIZES}
    circuit.add("PU1", d["PU"], "Q", "QB", "VDD", "VDD")
    circuit.add("PU2", d["PU"], "QB", "Q", "VDD", "VDD")
    circuit.add("PD1", d["PD"], "Q", "QB", "VSS", "VSS")
    circuit.add("PD2", d["PD"], "QB", "Q", "VSS", "VSS")
    circuit.add("PG1", d["PG"], "BL", "WL", "Q", "VSS")
    circuit.add("PG2", d["PG"], "BLB", "WL", "QB", "VSS")
    if read_port:
        circuit.add("RA", d["RA"], "RBL", "RWL", "RN", "VSS")
        circuit.add("RD", d["RD"], "RN", "QB", "VSS", "VSS")
    return circuit


def devices(read_port):
    roles = ["PU", "PD", "PG"] + (["RA", "RD"] if read_port else [])
    return [device(r) for r in roles]


def draw(read_port, paths):
    """Place and wire the cell; paths maps each Device to its GDS."""
    c0, c1, c2, c3 = COLUMNS
    cell = CellLayout("gm_bitcell8t" if read_port else "gm_bitcell6t")
    gds = {role: paths[variant] for role in SIZES if (variant := device(role)) in paths}

    # place the latch: access devices outside, inverters in the middle
    pg1 = cell.place("PG1", gds["PG"], c0, diff_top=N_TOP)
    pd1 = cell.place("PD1", gds["PD"], c1, diff_top=N_TOP)
    pd2 = cell.place("PD2", gds["PD"], c2, diff_top=N_TOP)
    pg2 = cell.place("PG2", gds["PG"], c3, diff_top=N_TOP)
    pu1 = cell.place("PU1", gds["PU"], c1, diff_bottom=P_BOTTOM)
    pu2 = cell.place("PU2", gds["PU"], c2, diff_bottom=P_BOTTOM)

    # join each inverter's gates in poly across the well edge
    for nfet, pfet in ((pd1, pu1), (pd2, pu2)):
        x = nfet.diff.center().x
        low = nfet.pad("top").center().y
        high = pfet.pad("bottom").center().y
        cell.rect("poly", box(x - 165, low, x + 165, high))
        cell.rect("npc", box(x - 185, low, x + 185, high))

    # implants over each row, so that neighbouring devices share them
    cell.rect("nsdm", box(c0 - 490, pd1.diff.bottom - 125, c3 + 490, N_TOP + 125))
    cell.rect("psdm", box(c1 - 490, P_BOTTOM - 125, c2 + 490, pu1.diff.top + 125))

    # Run the well up to the VDD edge, so that it merges with the well of a row mirrored
    # onto that edge instead of sitting 0.22 um from it.
    cell.rect("nwell", box(c1 - 545, P_BOTTOM - 500, c3 + 385, VDD_RAIL[1]))

    # node Q: PG1 to PD1 in li1, PD1 drain up to the link over to PD2's gate
    cell.rect("li1", box(pg1.right.left, -250, pd1.left.right, -80))
    cell.rect("met1", box(pd1.left_met1.left, N_TOP, pd1.left_met1.right, 420))
    pad = pd2.pad("top")
    cell.rect("met1", box(pd1.left_met1.left, 150, pad.center().x + 160, 420))
    cell.mcon(pad.center().x, pad.center().y, met1=None)

    # node Q: met2 riser from the link to PU1's drain
    x_q = c1 - 190
    cell.via(x_q, 280, horizontal=True)
    cell.via(x_q, (pu1.diff.top + pu1.diff.bottom) // 2, horizontal=False)
    cell.rect("met2", box(x_q - 130, 150, x_q + 130, 1370))

    # node QB: PD2 to PG2 in li1, PU2 drain down to the link over to PU1's gate
    cell.rect("li1", box(pd2.right.left, -250, pg2.left.right, -80))
    cell.rect("met1", box(pu2.right_met1.left, 565, pu2.right_met1.right, P_BOTTOM))
    pad = pu1.pad("bottom")
    cell.rect("met1", box(pad.center().x - 145, 565, pu2.right_met1.right, 835))
    cell.mcon(pad.center().x, pad.center().y, met1=None)

    # node QB: met2 riser from PD2's drain to the link
    x_qb = pd2.right_met1.center().x
    cell.via(x_qb, -250, horizontal=False)
    cell.via(x_qb, 700, horizontal=True)
    cell.rect("met2", box(x_qb - 130, -410, x_qb + 130, 830))

    # supply rails across the cell in met2
    vss = cell.rect("met2", box(0, VSS_RAIL[0], WIDTH, VSS_RAIL[1]))
    vdd = cell.rect("met2", box(0, VDD_RAIL[0], WIDTH, VDD_RAIL[1]))
    y_vss = VSS_RAIL[0] + RAIL_VIA_INSET
    y_vdd = VDD_RAIL[1] - RAIL_VIA_INSET

    # VSS: both pull-down sources to a met1 strap that drops to the rail
    x_strap = (c1 + c2) // 2
    cell.rect("met1", box(pd1.right_met1.left, -600, pd2.left_met1.right, -340))
    cell.rect("met1", box(x_strap - LINE // 2, y_vss, x_strap + LINE // 2, -340))
    _rail_via(cell, x_strap, y_vss, VSS_RAIL[0])

    # VDD: both pull-up sources up to the rail
    for strip in (pu1.right_met1, pu2.left_met1):
        x = strip.center().x
        cell.rect("met1", box(strip.left, strip.top, strip.right, y_vdd))
        _rail_via(cell, x, y_vdd, VDD_RAIL[1])

    # taps: substrate in the empty read-row corner, well beside PU2
    cell.tap(c0, -1800, "ptap")
    cell.rect("met1", box(c0 - 145, -1800 + 115, c0 + 145, y_vss))
    _rail_via(cell, c0, y_vss, VSS_RAIL[0])
    cell.tap(c3, 1210, "ntap")
    cell.rect("met1", box(c3 - 145, 1210 - 115, c3 + 145, y_vdd))
    _rail_via(cell, c3, y_vdd, VDD_RAIL[1])

    # word line: both access gates to a met2 track
    wl = cell.rect("met2", box(0, WL_TRACK[0], WIDTH, WL_TRACK[1]))
    for access in (pg1, pg2):
        pad = access.pad("bottom")
        x, y = pad.center().x, pad.center().y
        cell.mcon(x, y, met1=None)
        cell.via(x, y, horizontal=True)

    # bit lines in met1 between the columns
    bottom, top = VSS_RAIL[0], VDD_RAIL[1]
    bl = cell.rect("met1", box(c0 - PITCH // 2 - LINE // 2, bottom, c0 - PITCH // 2 + LINE // 2, top))
    blb = cell.rect("met1", box(c3 + PITCH // 2 - LINE // 2, bottom, c3 + PITCH // 2 + LINE // 2, top))
    cell.rect("met1", box(bl.left, -300, pg1.left_met1.center().x, -100))
    cell.rect("met1", box(pg2.right_met1.center().x, -300, blb.right, -100))

    cell.label("WL", "met2", wl)
    cell.label("BL", "met1", bl)
    cell.label("BLB", "met1", blb)

    if read_port:
        _draw_read_stack(cell, gds, pd1, bottom, top, y_vss)

    cell.label("VDD", "met2", vdd)
    cell.label("VSS", "met2", vss)
    return cell


def _draw_read_stack(cell, gds, pd1, bottom, top, y_vss):
    c0, c1, c2, c3 = COLUMNS
    rd = cell.place("RD", gds["RD"], c1, diff_top=R_TOP)
    ra = cell.place("RA", gds["RA"], c2, diff_top=R_TOP)
    cell.rect("nsdm", box(c1 - 490, ra.diff.bottom - 125, c2 + 490, pd1.diff.bottom - 125))

    # RD shares the QB gate of PD1 through a poly bridge
    x = rd.diff.center().x
    upper = min(b.bottom for b in pd1.terminals.poly if b.left <= x <= b.right)
    lower = max(b.top for b in rd.terminals.poly if b.left <= x <= b.right)
    cell.rect("poly", box(x - 75, lower - 10, x + 75, upper + 10))

    # RN between the stack devices in li1, under the VSS strap
    cell.rect("li1", box(rd.right.left, -1900, ra.left.right, -1730))

    # RD source down to the VSS rail
    strip = rd.left_met1
    cell.rect("met1", box(strip.left, y_vss, strip.right, strip.bottom))
    _rail_via(cell, strip.center().x, y_vss, VSS_RAIL[0])

    # read word line on its own met2 track
    rwl = cell.rect("met2", box(0, RWL_TRACK[0], WIDTH, RWL_TRACK[1]))
    pad = ra.pad("bottom")
    cell.mcon(pad.center().x, pad.center().y, met1=None)
    cell.via(pad.center().x, pad.center().y, horizontal=True)

    # read bit line between the last two columns
    x_rbl = c2 + PITCH // 2
    rbl = cell.rect("met1", box(x_rbl - LINE // 2, bottom, x_rbl + LINE // 2, top))
    cell.rect("met1", box(ra.right_met1.center().x, -1900, rbl.right, -1700))

    cell.label("RWL", "met2", rwl)
    cell.label("RBL", "met1", rbl)


def _rail_via(cell, x, y, edge):
    """Drop a via into a supply rail, its met1 pad running out to the cell edge.

    The met1 pads of two mirrored rows then merge at the edge instead of facing each other
    closer than the met1 space.
    """
    half_long = VIA // 2 + VIA_END
    half_short = VIA // 2 + VIA_ENCLOSURE
    inner = y - half_short if edge > y else y + half_short
    cell.rect("via", centred(x, y, VIA, VIA))
    cell.rect("met1", box(x - half_long, edge, x + half_long, inner))
    cell.rect("met2", box(x - half_long, y - half_short, x + half_long, y + half_short))
