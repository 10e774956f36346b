"""Two-by-two block of TCAM cells"""

from ..tiler import Array
from . import tcam

ARRAY = Array("gm_tcam_2x2", rows=2, columns=2, kinds={
    "WL": "row", "ML": "row",
    "BLX": "column", "BLBX": "column", "BLY": "column", "BLBY": "column", "SL": "column", "SLB": "column",
    "VDD": "global", "VSS": "global",
})


def describe():
    return ARRAY.describe(tcam.describe())


def devices():
    return tcam.devices()


def draw(paths):
    return ARRAY.draw(tcam.draw(paths))
