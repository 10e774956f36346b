"""Cells of the library"""

from . import bitcell

# name: (description, device list, layout)
CELLS = {
    "gm_bitcell8t": (lambda: bitcell.describe(True), lambda: bitcell.devices(True),
                     lambda paths: bitcell.draw(True, paths)),
    "gm_bitcell6t": (lambda: bitcell.describe(False), lambda: bitcell.devices(False),
                     lambda paths: bitcell.draw(False, paths)),
}
