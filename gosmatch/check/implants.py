"""Implant rules of the kit that the sign-off DRC decks installed here do not check

The SKY130 periphery rules, section "n/psd" (defines opening for N+/P+ implants), give rules that
neither sky130A_mr.drc nor Magic's drc(full) on this machine reports on the project's layouts:

    nsd.5a, psd.5a   enclosure of diff by nsdm (psdm), except for a butting edge: 0.125 um
    nsd.5b, psd.5b   enclosure of tap by nsdm (psdm), except for a butting edge: 0.125 um
    nsd.7, psd.7     spacing of nsdm (psdm) to diff or tap of the opposite implant, for
                     non-butting diff/tap edges: 0.130 um
    npsd.9           diff and tap must be enclosed by their implant layers (n/psd.9)
    nsd.10a          min area of nsdm: 0.265 um2
    psd.10b          min area of psdm: 0.255 um2
    nsd.11, psd.11   min area of an nsdm (psdm) hole: 0.265 um2

An enclosure is measured straight out from each edge of the diff or tap, across the edge's own
length: the band of the rule's width outside the edge must lie in the implant. A spacing is
measured the same way from each edge of the diff or tap into the opposite implant. Width, spacing
and overlap of the implants themselves are left to the kit's deck, which checks them.
"""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from ..layout import LAYERS, LayoutError, read_gds

ENCLOSURE = 125        # nm, n/psd.5a and n/psd.5b
OPPOSITE_SPACING = 130  # nm, n/psd.7
AREA = {"nsdm": 265_000, "psdm": 255_000}   # nm2, nsd.10a and psd.10b
HOLE_AREA = 265_000    # nm2, n/psd.11
SHOWN = 3              # places printed for each rule before "and N more"

OTHER = {"nsdm": "psdm", "psdm": "nsdm"}
PREFIX = {"nsdm": "nsd", "psdm": "psd"}


class ImplantError(RuntimeError):
    """A check that cannot be carried out."""


@dataclass(frozen=True)
class Finding:
    rule: str
    text: str
    places: tuple    # (x, y) in um, sorted

    def line(self, cell):
        shown = ", ".join(f"({x:g}, {y:g})" for x, y in self.places[:SHOWN])
        more = len(self.places) - SHOWN
        tail = f" and {more} more" if more > 0 else ""
        return f"{cell}/{self.rule}: {len(self.places)} of '{self.text}' at {shown}{tail}"


def read_layout(path):
    """The layout and its one top cell."""
    try:
        return read_gds(path, "cell")
    except LayoutError as error:
        raise ImplantError(str(error)) from None


def flat(layout, cell, name):
    """Every shape of one layer in the cell and below it, merged."""
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def _places(pieces, dbu):
    """The centre of each piece's box in um, sorted, each place once."""
    found = set()
    for piece in pieces:
        centre = piece.bbox().center()
        found.add((round(centre.x * dbu, 3), round(centre.y * dbu, 3)))
    return tuple(sorted(found))


def _failing_edges(edges, region, distance, inside):
    """The edges whose band `distance` wide, straight out from the edge, leaves the region
    (inside=True) or reaches into it (inside=False)."""
    bands = edges.extended_out(distance)
    misses = bands - region if inside else bands & region
    if misses.is_empty():
        return []
    # a miss may lie at the band's far side, so grow the misses back to the edges, then measure
    # each edge that they reach alone
    failing = []
    for edge in edges.interacting(misses.sized(distance)).each():
        band = db.Edges([edge]).extended_out(distance)
        if not (band - region if inside else band & region).is_empty():
            failing.append(edge)
    return failing


def check(layout, cell):
    """Every finding of the implant rules in the cell, in the order of the rule names."""
    dbu = layout.dbu
    implants = {name: flat(layout, cell, name) for name in ("nsdm", "psdm")}
    diff, tap = flat(layout, cell, "diff"), flat(layout, cell, "tap")
    if diff.is_empty() and tap.is_empty():
        raise ImplantError(f"{cell.name} has no diff and no tap, so there is nothing to check")
    # an edge where diff meets tap is a butting edge, which the implant need not enclose
    butting = diff.edges() & tap.edges()
    findings = []
    units = lambda nm: round(nm / (dbu * 1000))
    area = lambda polygon: polygon.area() * (dbu * 1000) ** 2
    for implant, region in implants.items():
        other = implants[OTHER[implant]]
        prefix = PREFIX[implant]
        for layer, rule, kind in ((diff, "5a", "diff"), (tap, "5b", "tap")):
            # the diff or tap of this implant: what the implant overlaps and the other does not
            doped = layer.interacting(region) - layer.interacting(other)
            edges = doped.edges() - butting
            misses = _failing_edges(edges, region, units(ENCLOSURE), inside=True)
            if misses:
                findings.append(Finding(f"{prefix}.{rule}", f"min. enclosure of {kind} by {implant}: "
                                        f"{ENCLOSURE / 1000:g} um", _places(misses, dbu)))
        # n/psd.7: the opposite implant comes no nearer than 0.13 um to a diff or tap edge
        opposite = (diff + tap).interacting(other) - (diff + tap).interacting(region)
        edges = opposite.edges() - butting
        near = _failing_edges(edges, region, units(OPPOSITE_SPACING), inside=False)
        if near:
            findings.append(Finding(f"{prefix}.7", f"min. spacing of {implant} to diff or tap of "
                                    f"{OTHER[implant]}: {OPPOSITE_SPACING / 1000:g} um", _places(near, dbu)))
        small = [p for p in region.each() if area(p) < AREA[implant]]
        if small:
            rule = "nsd.10a" if implant == "nsdm" else "psd.10b"
            findings.append(Finding(rule, f"min. area of {implant}: {AREA[implant] / 1e6:g} um2",
                                    _places(small, dbu)))
        holes = region.holes()
        holes.merge()
        small = [p for p in holes.each() if area(p) < HOLE_AREA]
        if small:
            findings.append(Finding(f"{prefix}.11", f"min. area of a hole in {implant}: "
                                    f"{HOLE_AREA / 1e6:g} um2", _places(small, dbu)))
    # n/psd.9: every diff and tap lies in the one implant or the other
    bare = (diff + tap) - implants["nsdm"] - implants["psdm"]
    if not bare.is_empty():
        findings.append(Finding("npsd.9", "diff and tap must be enclosed by nsdm or psdm", _places(bare, dbu)))
    return sorted(findings, key=lambda finding: finding.rule)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m gosmatch.check.implants",
        description="check the kit's implant rules n/psd.5a, .5b, .7, .9, .10 and .11 on each GDS")
    parser.add_argument("gds", nargs="+", type=Path, help="a cell's GDS, with one top cell")
    args = parser.parse_args(argv)
    status = 0
    for path in args.gds:
        try:
            layout, cell = read_layout(path)
            findings = check(layout, cell)
        except ImplantError as error:
            print(f"implants: error: {error}", file=sys.stderr)
            status = 2
            continue
        if findings:
            for finding in findings:
                print(f"FAIL  {finding.line(cell.name)}")
            status = max(status, 1)
        else:
            print(f"pass  {cell.name}: no violation of n/psd.5a, .5b, .7, .9, .10 or .11")
    return status


if __name__ == "__main__":
    sys.exit(main())
