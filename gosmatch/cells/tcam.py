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
    "PG": Device("nfet_01v8", 0.42, 0.15, gate="none"),
    "C": Device("nfet_01v8", 1.00, 0.15, nf=2, gate="both"),
}


def devices():
    return list(VARIANTS.values())


# floorplan (nm), top edge at 0: pass gates on a poly word line, word-line track, VDD, pull-ups,
# cross-coupling, pull-downs, VSS, compare stacks, matchline; latch X drawn at x < 0 and latch Y
# mirrored, the taps at the left
LEFT, RIGHT = -2125, 1655
TOP, BOTTOM = 0, -6495
PG_TOP = -135          # diffusion tops of each row
P_TOP = -1705
N_TOP = -3210
C_TOP = -4600
WL_TRACK = (-820, -560)
VDD_RAIL = (-1335, -1075)
VSS_RAIL = (-4455, -4195)
ML_TRACK = (-6425, -6165)
MET3_WIDTH = VIA2 + 2 * MET3_ENCLOSURE
TRACKS = {"SLB": -1810, "BLBX": -1180, "BLX": -550, "SL": 80, "BLY": 710, "BLBY": 1340}

# latch X columns: complement node, supply, true node; gates between them
COLUMNS = (-1240, -760, -280)
GATES = (-1000, -520)
PASS_GATES = {"outer": -1250, "inner": -400}
WL_CONTACT_X = -1760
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
    cell.rect("nsdm", box(LEFT, PG_TOP - 730 - edge, RIGHT, TOP))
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
    _draw_word_line(cell)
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
    bit, bit_bar = LATCHES[latch][2:]
    stack = "A" if latch == "X" else "B"
    search = STACKS[stack][0]

    def at(x):
        return sign * x

    def span(x1, x2):
        return min(at(x1), at(x2)), max(at(x1), at(x2))

    mirrored = sign < 0
    p_bottom, n_bottom, c_bottom = P_TOP - 420, N_TOP - 840, C_TOP - 1000
    bar, supply, node = COLUMNS
    g1, g2 = GATES

    # place the devices
    cell.place(f"PU{latch}", gds["PU"], at(supply), diff_top=P_TOP, mirror=mirrored)
    cell.place(f"PD{latch}", gds["PD"], at(supply), diff_top=N_TOP, mirror=mirrored)
    for name, place in ((f"PG{latch}2", "outer"), (f"PG{latch}1", "inner")):
        cell.place(name, gds["PG"], at(PASS_GATES[place]), diff_top=PG_TOP, rotate=True)
    cell.place(f"C{stack}", gds["C"], at(supply), diff_top=C_TOP, mirror=not mirrored)

    # join the gate columns across the cross-coupling gap
    left, right = span(g1 - 75, g1 + 75)
    cell.rect("poly", box(left, N_TOP + 120, right, p_bottom - 475))
    left, right = span(g2 - 75, g2 + 75)
    cell.rect("poly", box(left, N_TOP + 430, right, p_bottom - 120))
    left, right = span(g1 - 185, g2 + 185)
    cell.rect("npc", box(left, N_TOP + 90, right, p_bottom - 135))

    # true node: pull-down and pull-up drains up to the pass gate, then across to the gate of its
    # opposite pair
    y_pass = PG_TOP - 365
    left, right = span(node - 115, node + 115)
    cell.rect("met1", box(left, N_TOP, right, y_pass - 220))
    y = p_bottom - 320
    left, right = span(g1 - 165, node + 85)
    cell.rect("li1", box(left, y - 85, right, y + 85))
    cell.rect("mcon", centred(at(node), y, CONTACT, CONTACT))

    # complement node: the same, its gate pad on the pull-down side
    left, right = span(bar - 115, bar + 115)
    cell.rect("met1", box(left, N_TOP, right, y_pass - 220))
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

    # bit lines: the contact of each pass gate at the edge side up to its met3 track
    for port, place in ((bit_bar, "outer"), (bit, "inner")):
        _riser(cell, at(PASS_GATES[place]), y_pass + 220, TRACKS[port])

    # matchline: the stack's drain column down to the track
    y_ml = (ML_TRACK[0] + ML_TRACK[1]) // 2
    left, right = span(node - 115, node + 115)
    cell.rect("met1", box(left, c_bottom, right, y_ml))
    cell.via(at(node), y_ml)

    # search line: from the top device's pad under g2 to a riser clear of the matchline column
    y = c_bottom - 275
    left, right = span(g2 - 265, g2 + 165)
    cell.rect("li1", box(left, y - 85, right, y + 85))
    cell.mcon(at(g2 - 180), y, met1=(290, 230))
    _riser(cell, at(g2 - 180), y, TRACKS[search])


def _draw_word_line(cell):
    """Poly word line through every pass gate, tied once to the met2 track.

    The poly runs to both edges, where it joins the word line of the next cell in the row.
    """
    y = PG_TOP - 365
    cell.rect("poly", box(LEFT, y - 75, RIGHT, y + 75))
    x = WL_CONTACT_X
    cell.rect("poly", centred(x, y, 330, 330))
    cell.rect("npc", centred(x, y, 370, 370))
    cell.rect("licon", centred(x, y, CONTACT, CONTACT))
    cell.rect("li1", centred(x, y, 170, 330))
    cell.rect("mcon", centred(x, y, CONTACT, CONTACT))
    y_wl = (WL_TRACK[0] + WL_TRACK[1]) // 2
    cell.rect("met1", box(x - 145, y_wl, x + 145, y + 115))
    cell.via(x, y_wl)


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
