"""Cells of the library"""

from . import bitcell, tile8t

# name: (description, device list, layout)
CELLS = {
    "gm_bitcell8t": (lambda: bitcell.describe(True), lambda: bitcell.devices(True),
                     lambda paths: bitcell.draw(True, paths)),
    "gm_bitcell6t": (lambda: bitcell.describe(False), lambda: bitcell.devices(False),
                     lambda paths: bitcell.draw(False, paths)),
    "gm_tile8t_4x2": (tile8t.describe, tile8t.devices, tile8t.draw),
}
