"""Core array: gm_tcam_cell tiled 8 x 8, words as rows and bits as columns"""

from ..cells import tcam
from ..layout import CONTACT, IMPLANT_ENCLOSURE, box, centred
from ..tiler import STRAP_GAP, STRAP_WIDTH, Array

NAME = "gm_tcam_array8x8"
WORDS = 8
BITS = 8

# Every row stands the same way up, so that the pass gates at a row's word-line side face the next
# row's matchline side, where that row's substrate taps are. Rows mirrored about their word-line
# side would enclose the pass gates in a p-strip between two n-well bands with no tap, more than
# 15 um from the array's ends in the middle columns (latch-up rule LU.2).
ARRAY = Array(NAME, rows=WORDS, columns=BITS, mirror_rows=False, kinds={
    "WL": "row", "ML": "row",
    "BLX": "column", "BLBX": "column", "BLY": "column", "BLBY": "column", "SL": "column", "SLB": "column",
    "VDD": "global", "VSS": "global",
})
PITCH_Y = tcam.TOP - tcam.BOTTOM
PITCH_X = tcam.RIGHT - tcam.LEFT

# the cell's n-well band (nm, from its top edge), carried across the strap beside the array so that
# the well of an abutting block meets it instead of standing closer than the well spacing
WELL_BAND = (tcam.P_TOP - 420 - 500, tcam.P_TOP + 500)

# substrate tap strip over the top row's pass gates (nm above the array's top edge)
TOP_TAP = (135 + 270, 135 + 270 + 410)
TAP_PITCH = 500


def describe():
    return ARRAY.describe(tcam.describe())


def devices():
    return tcam.devices()


def row_span(row):
    """Bottom and top of a word's row in the array's coordinates (nm)."""
    bottom = tcam.BOTTOM + row * PITCH_Y
    return bottom, bottom + PITCH_Y


def in_row(row, y1, y2):
    """A band given from the cell's top edge, placed in a row."""
    top = row_span(row)[1]
    return top + y1, top + y2


def edges():
    """Left and right edges of the cells, inside the straps (nm)."""
    return tcam.LEFT, tcam.LEFT + BITS * PITCH_X


def draw(paths):
    """The tiled array, with each word line carried in met2 to the left edge of the strap beside the
    array, each matchline to the right edge, the well bands across both straps, and a tap strip tied
    to the VSS strap over the top row."""
    cell = ARRAY.draw(tcam.draw(paths))
    bounds = cell.top.bbox()
    left, right = edges()
    for row in range(WORDS):
        y1, y2 = in_row(row, *tcam.WL_TRACK)
        cell.rect("met2", box(bounds.left, y1, left, y2))
        y1, y2 = in_row(row, *tcam.ML_TRACK)
        cell.rect("met2", box(right, y1, bounds.right, y2))
        y1, y2 = in_row(row, *WELL_BAND)
        cell.rect("nwell", box(bounds.left, y1, left, y2))
        cell.rect("nwell", box(right, y1, bounds.right, y2))
    _top_taps(cell, left, right)
    return cell


def _top_taps(cell, left, right):
    """P+ tap strip over the top row with licons, li1, mcons and met1, run into the VSS strap at the right.

    The top row's pass gates lie between its n-well band and the array's top edge, and no other tap
    of that strip of substrate is nearer than the array's ends.
    """
    top = row_span(WORDS - 1)[1]
    y1, y2 = top + TOP_TAP[0], top + TOP_TAP[1]
    y = (y1 + y2) // 2
    strap_right = right + STRAP_GAP + STRAP_WIDTH
    cell.rect("tap", box(left, y1, right, y2))
    cell.rect("psdm", box(left - IMPLANT_ENCLOSURE, y1 - IMPLANT_ENCLOSURE, right + IMPLANT_ENCLOSURE,
                          y2 + IMPLANT_ENCLOSURE))
    cell.rect("li1", box(left, y - 165, right, y + 165))
    for x in range(left + TAP_PITCH // 2, right - TAP_PITCH // 4, TAP_PITCH):
        cell.rect("licon", centred(x, y, CONTACT, CONTACT))
        cell.rect("mcon", centred(x, y, CONTACT, CONTACT))
    cell.rect("met1", box(left, y - 165, strap_right, y + 165))
    # the VSS strap ends at the top row's VSS rail; carry it up to the tap strip
    vss_top = in_row(WORDS - 1, *tcam.VSS_RAIL)[1]
    cell.rect("met1", box(right + STRAP_GAP, vss_top - 10, strap_right, y + 165))
