"""Cells of the library"""

from . import bitcell, tcam, tcam_tile, tile8t
from .logic import LOGIC, ROW
from .matched import Mirror, Pair

# the differential pair is also the input pair of the sense amplifier
SENSE_PAIR = Pair("gm_pair_nfet", "nfet_01v8", 5.0, 0.2, fingers=2, rows=1, drains="below")

# the keepers' mirror: the leakage replica's diode and four fingers for each of the eight keepers
KEEPER_MIRROR = Mirror("gm_mirror_pfet_keeper", "pfet_01v8", 1.0, 0.5, diode=1, outputs=(4,) * 8)

PRIMITIVES = [
    SENSE_PAIR,
    Pair("gm_pair_nfet_cq", "nfet_01v8", 1.0, 0.5, fingers=2, rows=2),
    Mirror("gm_mirror_pfet_1x4", "pfet_01v8", 1.0, 0.5, diode=1, outputs=(4,)),
    KEEPER_MIRROR,
]

# name: (description, device list, layout)
CELLS = {
    "gm_bitcell8t": (lambda: bitcell.describe(True), lambda: bitcell.devices(True),
                     lambda paths: bitcell.draw(True, paths)),
    "gm_bitcell6t": (lambda: bitcell.describe(False), lambda: bitcell.devices(False),
                     lambda paths: bitcell.draw(False, paths)),
    "gm_tile8t_4x2": (tile8t.describe, tile8t.devices, tile8t.draw),
    "gm_tcam_cell": (tcam.describe, tcam.devices, tcam.draw),
    "gm_tcam_2x2": (tcam_tile.describe, tcam_tile.devices, tcam_tile.draw),
}
for primitive in PRIMITIVES + LOGIC + [ROW]:
    CELLS[primitive.name] = (primitive.describe, primitive.devices, primitive.draw)
