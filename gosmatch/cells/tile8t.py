"""Tile of 8T cells"""

from ..tiler import Array
from . import bitcell

ARRAY = Array("gm_tile8t_4x2", rows=4, columns=2, kinds={
    "WL": "row", "BL": "column", "BLB": "column", "RWL": "row", "RBL": "column",
    "VDD": "global", "VSS": "global",
})


def describe():
    return ARRAY.describe(bitcell.describe(True))


def devices():
    return bitcell.devices(True)


def draw(paths):
    return ARRAY.draw(bitcell.draw(True, paths))
