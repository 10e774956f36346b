"""NOR TCAM cell: two storage latches and two compare stacks"""

from ..devices import Device
from ..layout import CONTACT, IMPLANT_ENCLOSURE, MET3_ENCLOSURE, VIA2, CellLayout, box, centred
from ..netlist import Circuit, Port

# starting sizes (W, L in um); the latch is the 8T cell's
SIZES = {
    "PU": ("pfet_01v8", 0.42, 0.15),
    "PD": ("nfet_01v8", 0.84, 0.15),
    "PG": ("nfet_01v8", 0.42, 0.15),
    "C": ("nfet_01v8", 1.00, 0.15),
}

PORTS = ["WL", "BLX", "BLBX", "BLY", "BLBY", "SL", "SLB", "ML", "VDD", "VSS"]

# latch: (true node, complement node, bit line of the true node, of the complement)
LATCHES = {"X": ("D1", "D1B", "BLX", "BLBX"), "Y": ("D0", "D0B", "BLY", "BLBY")}

# compare stack: (top gate on the ML side, bottom gate on the VSS side, midpoint)
STACKS = {"A": ("SLB", "D1", "MA"), "B": ("SL", "D0", "MB")}


def schematic_device(role):
    model, w, l = SIZES[role]
    return Device(model, w, l)


def describe():
    directions = {"WL": "in", "SL": "in", "SLB": "in", "ML": "inout"}
    circuit = Circuit("gm_tcam_cell", [Port(p, directions.get(p, "inout")) for p in PORTS])
    pu, pd, pg, compare = (schematic_device(r) for r in ("PU", "PD", "PG", "C"))
    for latch, (true, complement, bit, bit_bar) in LATCHES.items():
        circuit.add(f"PU{latch}1", pu, true, complement, "VDD", "VDD")
        circuit.add(f"PU{latch}2", pu, complement, true, "VDD", "VDD")
        circuit.add(f"PD{latch}1", pd, true, complement, "VSS", "VSS")
        circuit.add(f"PD{latch}2", pd, complement, true, "VSS", "VSS")
        circuit.add(f"PG{latch}1", pg, bit, "WL", true, "VSS")
        circuit.add(f"PG{latch}2", pg, bit_bar, "WL", complement, "VSS")
    for stack, (top, bottom, middle) in STACKS.items():
        circuit.add(f"C{stack}1", compare, "ML", top, middle, "VSS")
        circuit.add(f"C{stack}2", compare, middle, bottom, "VSS", "VSS")
    return circuit


# layout variants: pairs that share a diffusion are one two-finger device
VARIANTS = {
    "PU": Device("pfet_01v8", 0.42, 0.15, nf=2, gate="both"),
    "PD": Device("nfet_01v8", 0.84, 0.15, nf=2, gate="both"),
    "PG": Device("nfet_01v8", 0.42, 0.15, gate="top"),
    "C": Device("nfet_01v8", 1.00, 0.15, nf=2, gate="both"),
}


def devices():
    return list(VARIANTS.values())


# floorplan (nm), top edge at 0: word line, pass gates, VDD, pull-ups, cross-coupling,
# pull-downs, VSS, compare stacks, matchline; latch X drawn at x < 0 and latch Y mirrored
LEFT, RIGHT = -2125, 2000
TOP, BOTTOM = 0, -6595
PG_TOP = -545          # diffusion tops of each row
P_TOP = -1805
N_TOP = -3310
C_TOP = -4700
WL_TRACK = (-400, -140)
VDD_RAIL = (-1435, -1175)
VSS_RAIL = (-4555, -4295)
ML_TRACK = (-6525, -6265)
MET3_WIDTH = VIA2 + 2 * MET3_ENCLOSURE
TRACKS = {"BLBX": -1650, "BLX": -1020, "SLB": -390, "SL": 240, "BLY": 870, "BLBY": 1500}

# latch X columns: complement node, supply, true node; gates between them
COLUMNS = (-1240, -760, -280)
GATES = (-1000, -520)
PASS_GATES = {"outer": -1500, "inner": -500}
TAP_X = -1800


def draw(paths):
    cell = CellLayout("gm_tcam_cell")
    gds = {role: paths[variant] for role, variant in VARIANTS.items()}

    # The generator's well reaches 0.5 um past a pull-up's pad, so the well band is drawn that
    # deep over the whole width and the pass gates stand 0.34 um clear of it.
    p_bottom = P_TOP - 420
    cell.rect("nwell", box(LEFT, p_bottom - 500, RIGHT, P_TOP + 500))

    # one implant over each row, since the devices' own implants stand too close apart
    edge = IMPLANT_ENCLOSURE
    cell.rect("nsdm", box(LEFT, PG_TOP - 420 - edge, RIGHT, PG_TOP + edge))
    cell.rect("psdm", box(-1385 - edge, p_bottom - edge, 1385 + edge, P_TOP + edge))
    cell.rect("nsdm", box(-1385 - edge, C_TOP - 1000 - edge, 1385 + edge, N_TOP + edge))
    wl = cell.rect("met2", box(LEFT, WL_TRACK[0], RIGHT, WL_TRACK[1]))
    vdd = cell.rect("met2", box(LEFT, VDD_RAIL[0], RIGHT, VDD_RAIL[1]))
    vss = cell.rect("met2", box(LEFT, VSS_RAIL[0], RIGHT, VSS_RAIL[1]))
    ml = cell.rect("met2", box(LEFT, ML_TRACK[0], RIGHT, ML_TRACK[1]))
    lines = {}
    for port, x in TRACKS.items():
        lines[port] = cell.rect("met3", box(x - MET3_WIDTH // 2, BOTTOM, x + MET3_WIDTH - MET3_WIDTH // 2, TOP))

    for latch, sign in (("X", 1), ("Y", -1)):
        _draw_half(cell, gds, latch, sign)
    _draw_taps(cell)

    cell.label("WL", "met2", wl)
    cell.label("ML", "met2", ml)
    cell.label("VDD", "met2", vdd)
    cell.label("VSS", "met2", vss)
    for port, line in lines.items():
        cell.label(port, "met3", line)
    return cell


def _draw_half(cell, gds, latch, sign):
    """One latch, its pass gates and its compare stack; sign -1 mirrors latch X into latch Y."""
    true, complement, bit, bit_bar = LATCHES[latch]
    stack = "A" if latch == "X" else "B"
    search = STACKS[stack][0]

    def at(x):
        return sign * x

    def span(x1, x2):
        return min(at(x1), at(x2)), max(at(x1), at(x2))

    mirrored = sign < 0
    p_bottom, n_bottom, c_bottom = P_TOP - 420, N_TOP - 840, C_TOP - 1000
    pg_bottom = PG_TOP - 420
    bar, supply, node = COLUMNS
    g1, g2 = GATES

    # place the devices
    pu = cell.place(f"PU{latch}", gds["PU"], at(supply), diff_top=P_TOP, mirror=mirrored)
    pd = cell.place(f"PD{latch}", gds["PD"], at(supply), diff_top=N_TOP, mirror=mirrored)
    pg_outer = cell.place(f"PG{latch}2", gds["PG"], at(PASS_GATES["outer"]), diff_top=PG_TOP, mirror=mirrored)
    pg_inner = cell.place(f"PG{latch}1", gds["PG"], at(PASS_GATES["inner"]), diff_top=PG_TOP, mirror=mirrored)
    cell.place(f"C{stack}", gds["C"], at(supply), diff_top=C_TOP, mirror=not mirrored)

    # join the gate columns across the cross-coupling gap
    left, right = span(g1 - 75, g1 + 75)
    cell.rect("poly", box(left, N_TOP + 120, right, p_bottom - 475))
    left, right = span(g2 - 75, g2 + 75)
    cell.rect("poly", box(left, N_TOP + 430, right, p_bottom - 120))
    left, right = span(g1 - 185, g2 + 185)
    cell.rect("npc", box(left, N_TOP + 90, right, p_bottom - 135))

    # true node: pull-down and pull-up drains, then across to the gate of its opposite pair
    left, right = span(node - 115, node + 115)
    cell.rect("met1", box(left, N_TOP, right, PG_TOP - 420))
    y = p_bottom - 320
    left, right = span(g1 - 165, node + 85)
    cell.rect("li1", box(left, y - 85, right, y + 85))
    cell.rect("mcon", centred(at(node), y, CONTACT, CONTACT))

    # complement node: the same, its gate pad on the pull-down side
    left, right = span(bar - 115, bar + 115)
    cell.rect("met1", box(left, N_TOP, right, P_TOP))
    left, right = span(bar - 155, bar + 115)
    cell.rect("met1", box(left, P_TOP, right, pg_bottom))
    y = N_TOP + 275
    left, right = span(bar - 85, g2 + 165)
    cell.rect("li1", box(left, y - 85, right, y + 85))
    cell.rect("mcon", centred(at(bar), y, CONTACT, CONTACT))

    # supplies: pull-up source up to VDD, pull-down source down and stack source up to VSS
    y_vdd = (VDD_RAIL[0] + VDD_RAIL[1]) // 2
    y_vss = (VSS_RAIL[0] + VSS_RAIL[1]) // 2
    left, right = span(supply - 115, supply + 115)
    cell.rect("met1", box(left, P_TOP, right, y_vdd))
    cell.via(at(supply), y_vdd)
    cell.rect("met1", box(left, n_bottom, right, y_vss))
    cell.via(at(supply), y_vss)
    left, right = span(bar - 115, bar + 115)
    cell.rect("met1", box(left, C_TOP, right, y_vss))
    cell.via(at(bar), y_vss)

    # Word line on both pass-gate pads. Their nitride cut runs to the edge, where it merges
    # with the cut of the row mirrored above instead of facing it too closely.
    y_wl = (WL_TRACK[0] + WL_TRACK[1]) // 2
    for device in (pg_outer, pg_inner):
        x = device.pad("top").center().x
        cell.mcon(x, y_wl)
        cell.via(x, y_wl)
        cell.rect("npc", box(x - 185, y_wl, x + 185, TOP))

    # bit lines: each pass gate's outer column to its met3 track
    y_bit = (PG_TOP + pg_bottom) // 2
    for port, column in ((bit_bar, PASS_GATES["outer"] - 220), (bit, PASS_GATES["inner"] - 220)):
        _riser(cell, at(column), y_bit, TRACKS[port])

    # matchline: the stack's drain column down to the track
    y_ml = (ML_TRACK[0] + ML_TRACK[1]) // 2
    left, right = span(node - 115, node + 115)
    cell.rect("met1", box(left, c_bottom, right, y_ml))
    cell.via(at(node), y_ml)

    # search line: the top device's pad to its met3 track
    y = c_bottom - 275
    left, right = span(-785, -355)
    cell.rect("li1", box(left, y - 85, right, y + 85))
    cell.mcon(at(-700), y, met1=(290, 230))
    _riser(cell, at(-700), y, TRACKS[search])


def _riser(cell, x, y, track):
    """Climb from a met1 column at (x, y) to a met3 track through via, a met2 stub and via2."""
    cell.via(x, y)
    cell.rect("met2", box(min(x, track), y - 130, max(x, track), y + 130))
    cell.via2(track, y)


def _draw_taps(cell):
    """Substrate tap beside stack A and well tap beside the pull-ups of latch X."""
    y_vss = (VSS_RAIL[0] + VSS_RAIL[1]) // 2
    y_ptap = C_TOP - 500
    _tap(cell, TAP_X, y_ptap, "psdm")
    cell.rect("met1", box(TAP_X - 115, y_ptap, TAP_X + 115, y_vss))
    cell.via(TAP_X, y_vss)

    y_ntap = P_TOP - 210
    _tap(cell, TAP_X, y_ntap, "nsdm")
    cell.via(TAP_X, y_ntap)
    cell.rect("met2", box(TAP_X - 160, y_ntap - 130, TAP_X + 160, VDD_RAIL[1]))


def _tap(cell, x, y, implant):
    cell.rect("tap", centred(x, y, 290, 410))
    cell.rect(implant, centred(x, y, 290 + 2 * IMPLANT_ENCLOSURE, 410 + 2 * IMPLANT_ENCLOSURE))
    cell.rect("licon", centred(x, y, CONTACT, CONTACT))
    cell.rect("li1", centred(x, y, 170, 330))
    cell.mcon(x, y, met1=(230, 290))
