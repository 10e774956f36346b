"""Guard ring"""

import klayout.db as db

from ..layout import CONTACT, IMPLANT_ENCLOSURE, WELL_ENCLOSURE, LayoutError, box

KINDS = {"ptap": "psdm", "ntap": "nsdm"}

# ring geometry (nm)
RING_WIDTH = 290
CONTACT_PITCH = {"licon": 340, "mcon": 360}
CORNER_CLEARANCE = 200  # no cut closer than this to a corner square


def _cuts(cell, layer, start, stop, fixed, vertical):
    """Drop contacts at a fixed pitch along one straight side."""
    pitch = CONTACT_PITCH[layer]
    length = stop - start
    count = max(1, (length - CONTACT) // pitch + 1)
    first = start + (length - (count - 1) * pitch) // 2
    for index in range(count):
        along = first + index * pitch
        x, y = (fixed, along) if vertical else (along, fixed)
        cell.rect(layer, db.Box(x - CONTACT // 2, y - CONTACT // 2, x + CONTACT // 2, y + CONTACT // 2))


def draw_ring(cell, inner, kind, net, width=RING_WIDTH):
    """Draw a closed tap ring on net just outside the box inner and return its outer box.

    Tap, li1 and met1 run over the whole loop, with licon and mcon along every
    side, so the ring is one net in each layer. The net is labelled on the
    met1 of the top side.
    """
    if kind not in KINDS:
        raise LayoutError(f"guard ring kind {kind!r} must be one of {', '.join(KINDS)}")
    if inner.width() < 2 * width or inner.height() < 2 * width:
        raise LayoutError(f"guard ring box {inner} is too small for a {width} nm ring")
    outer = inner.enlarged(width, width)
    sides = [
        box(outer.left, outer.bottom, outer.right, inner.bottom),
        box(outer.left, inner.top, outer.right, outer.top),
        box(outer.left, outer.bottom, inner.left, outer.top),
        box(inner.right, outer.bottom, outer.right, outer.top),
    ]
    for side in sides:
        for layer in ("tap", "li1", "met1"):
            cell.rect(layer, side)

    # cut rows along the straight part of each side
    middle = width // 2
    for layer in ("licon", "mcon"):
        low = inner.left + CORNER_CLEARANCE
        high = inner.right - CORNER_CLEARANCE
        _cuts(cell, layer, low, high, inner.bottom - middle, vertical=False)
        _cuts(cell, layer, low, high, inner.top + middle, vertical=False)
        low = inner.bottom + CORNER_CLEARANCE
        high = inner.top - CORNER_CLEARANCE
        _cuts(cell, layer, low, high, inner.left - middle, vertical=True)
        _cuts(cell, layer, low, high, inner.right + middle, vertical=True)

    # implant over the loop, and the well around an n+ ring
    implant = db.Region(outer.enlarged(IMPLANT_ENCLOSURE, IMPLANT_ENCLOSURE))
    implant -= db.Region(inner.enlarged(-IMPLANT_ENCLOSURE, -IMPLANT_ENCLOSURE))
    for polygon in implant.each():
        cell.top.shapes(cell.layers[KINDS[kind]]).insert(polygon)
    if kind == "ntap":
        cell.rect("nwell", outer.enlarged(WELL_ENCLOSURE, WELL_ENCLOSURE))
    cell.label(net, "met1", sides[1])
    return outer
