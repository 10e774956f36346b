"""Every cell and block that gosmatch builds"""

from .blocks import (bitline_drivers, clock_delay, core_array, keeper, keeper_bias, sense_amp, vref,
                     wordline_decoder, write_registers)
from .cells import CELLS as CELL_VIEWS

# name: (description, device list, layout)
CELLS = dict(CELL_VIEWS)
for block in (sense_amp, vref, core_array, clock_delay, write_registers, wordline_decoder, bitline_drivers,
              keeper, keeper_bias):
    CELLS[block.NAME] = (block.describe, block.devices, block.draw)
