"""Keeper bias: sixteen leaking compare stacks on the diode of the keepers' mirror"""

import klayout.db as db

from ..cells import KEEPER_MIRROR as MIRROR
from ..cells import tcam
from ..cells.ring import RING_WIDTH
from ..channels import GATE_MET1, STUB, Channels
from ..devices import Device
from ..layout import CONTACT, IMPLANT_ENCLOSURE, TAP_ENCLOSURE, CellLayout, box, read_device
from ..netlist import Circuit, Port
from ..tiler import unit_labels

NAME = "gm_keeper_bias"
KEEPERS = 8
STACKS = 16
PORTS = ([Port(f"KEEP[{k}]", "out") for k in range(KEEPERS)]
         + [Port("KPR", "out"), Port("VDD", "inout"), Port("VSS", "inout")])

# each stack held as a matched ML's worst one: the search-line device on and the data device off
STACK_LAYOUT = tcam.VARIANTS["C"]

# About 130 fF of gate on KPR against the kick of eight MLs through the keepers. The gate is split
# into four 1.0/4.0 devices, so the row stays as low as the stacks.
CAP = Device("nfet_01v8", 1.0, 4.0, gate="bottom")
CAPACITORS = 4


def describe():
    circuit = Circuit(NAME, PORTS)
    compare = tcam.schematic_device("C")
    for k in range(STACKS):
        circuit.add(f"MS{k}T", compare, "KPR", "VDD", f"M{k}", "VSS")
        circuit.add(f"MS{k}B", compare, f"M{k}", "VSS", "VSS", "VSS")
    circuit.instantiate("XM", MIRROR.describe(), ["KPR"] + [f"KEEP[{k}]" for k in range(KEEPERS)] + ["VDD"])
    for number in range(CAPACITORS):
        circuit.add(f"MC{number}", CAP, "VSS", "KPR", "VSS", "VSS")
    return circuit


def devices():
    return [STACK_LAYOUT, CAP] + MIRROR.devices()


# Floorplan (nm): channel 0 over a substrate tap strip, the nfet row with its diffusion bottom at 0,
# and the mirror above it. The row holds eight stacks, the capacitors and eight more stacks, centred
# under the mirror, and the stacks' VDD gates reach up to the mirror's ring in met1.
CHANNEL_0 = {"KPR": -660, "VSS": -1300}
STACK_PITCH = 1600
CAP_PITCH = 5000
GROUP_GAP = 420      # diffusion gap between a stack group and the capacitors
STRIP_END = 140      # tap strip beyond the outer diffusions
STRIP = 290          # tap strip height
CUT_PITCH = {"licon": 340, "mcon": 360}
MIRROR_LIFT = 8300   # mirror origin above the row; keeps its ring's nsdm 0.42 um clear of the row's
RISER_X = 0          # KPR riser up to the mirror's IN track, between the middle capacitors


def draw(paths):
    cell = CellLayout(NAME)
    routes = Channels(cell)

    # place the mirror above the row; this cell labels its tracks and its VDD ring
    mirror = MIRROR.draw(paths)
    tracks = {net: point.y + MIRROR_LIFT for net, (_, point) in unit_labels(mirror).items()}
    outer = cell.insert(mirror, db.Trans(0, MIRROR_LIFT)).bbox().moved(0, MIRROR_LIFT)
    ring = _ring_bottom(mirror, MIRROR_LIFT)

    # set the channel tracks, the mirror's IN track among them
    for net, y in CHANNEL_0.items():
        routes.track(0, net, y)
    routes.track(1, "KPR", tracks["IN"], fixed=True)

    # place the capacitors, both columns on VSS and the gate on KPR
    row = db.Box()
    for number in range(CAPACITORS):
        x = (number - (CAPACITORS - 1) / 2) * CAP_PITCH
        cap = cell.place(f"MC{number}", paths[CAP], round(x), diff_bottom=0)
        for column in cap.terminals.sd_met1:
            routes.column(0, "VSS", column, "down")
        routes.gate(0, "KPR", cap.pad("bottom"))
        row += cap.diff

    # place the stacks, the KPR column, the VSS column and its finger's gate down, the other gate up to VDD
    first = row.right + GROUP_GAP + read_device(paths[STACK_LAYOUT])[2].diff.width() // 2
    offsets = [first + index * STACK_PITCH for index in range(STACKS // 2)]
    for k, x in enumerate([-x for x in reversed(offsets)] + offsets):
        stack = cell.place(f"MS{k}", paths[STACK_LAYOUT], x, diff_bottom=0)
        vss, _, kpr = stack.terminals.sd_met1
        routes.column(0, "KPR", kpr, "down")
        routes.column(0, "VSS", vss, "down")
        _contact(cell, stack.pad("bottom"))
        top = _contact(cell, stack.pad("top"))
        cell.rect("met1", box(top.x - STUB // 2, top.y, top.x + STUB // 2, ring))
        row += stack.diff

    # cover the row with one implant and tap the substrate under the VSS track
    cell.rect("nsdm", row.enlarged(IMPLANT_ENCLOSURE, IMPLANT_ENCLOSURE))
    _tap_strip(cell, row.left - STRIP_END, row.right + STRIP_END, CHANNEL_0["VSS"])
    for x in (row.left - STRIP_END + STRIP // 2, row.right + STRIP_END - STRIP // 2):
        routes.reach(0, "VSS", x)

    # join KPR to the mirror's IN track
    routes.riser("KPR", RISER_X, [0, 1])
    routes.draw()

    # label the ports
    cell.label("KPR", "met2", routes.shape(0, "KPR"))
    cell.label("VSS", "met2", routes.shape(0, "VSS"))
    cell.label("VDD", "met1", db.Point(outer.center().x, ring))
    for k in range(KEEPERS):
        cell.label(f"KEEP[{k}]", "met2", db.Point(outer.center().x, tracks[f"OUT{k}"]))
    return cell


def _contact(cell, pad):
    """Drop an mcon on a gate pad with met1 long across the stub, and return its centre."""
    centre = pad.center()
    cell.mcon(centre.x, centre.y, met1=GATE_MET1)
    return centre


def _ring_bottom(mirror, lift):
    """The middle of the bottom side of the mirror's ring, in this cell's coordinates."""
    tap = db.Region(mirror.top.begin_shapes_rec(mirror.layers["tap"])).merged().bbox()
    return tap.bottom + RING_WIDTH // 2 + lift


def _tap_strip(cell, left, right, y):
    """A P+ substrate tap strip in tap, li1 and met1, with contacts along it."""
    strip = box(left, y - STRIP // 2, right, y + STRIP - STRIP // 2)
    for layer in ("tap", "li1", "met1"):
        cell.rect(layer, strip)
    cell.rect("psdm", strip.enlarged(IMPLANT_ENCLOSURE, IMPLANT_ENCLOSURE))
    for layer, pitch in CUT_PITCH.items():
        count = (right - left - 2 * TAP_ENCLOSURE - CONTACT) // pitch + 1
        start = (left + right - (count - 1) * pitch) // 2
        for index in range(count):
            x = start + index * pitch
            cell.rect(layer, box(x - CONTACT // 2, y - CONTACT // 2, x + CONTACT // 2, y + CONTACT // 2))
