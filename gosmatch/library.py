"""Every cell and block that gosmatch builds"""

from .blocks import sense_amp, vref
from .cells import CELLS as CELL_VIEWS

# name: (description, device list, layout)
CELLS = dict(CELL_VIEWS)
for block in (sense_amp, vref):
    CELLS[block.NAME] = (block.describe, block.devices, block.draw)
