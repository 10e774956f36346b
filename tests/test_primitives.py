"""Differential pair, current mirror and guard ring"""

import re

import klayout.db as db
import pytest

from gosmatch.cells import CELLS, PRIMITIVES
from gosmatch.check.matching import check_matching
from gosmatch.cells.matched import Mirror, Pair, symmetric_order
from gosmatch.cells.ring import draw_ring
from gosmatch.devices import DeviceError
from gosmatch.layout import LAYERS, CellLayout, LayoutError, gds_labels

NAMES = [p.name for p in PRIMITIVES]


def merged(layout, cell, name):
    region = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name])))
    region.merge()
    return list(region.each())


def test_abba_order():
    order = symmetric_order({"A": 2, "B": 2})
    print("2 + 2 fingers:", order)
    assert order == ["A", "B", "B", "A"]


def test_four_fingers_a_side_stay_symmetric():
    order = symmetric_order({"A": 4, "B": 4})
    print("4 + 4 fingers:", order)
    assert order == order[::-1]
    for member in "AB":
        positions = [i for i, m in enumerate(order) if m == member]
        assert sum(positions) / len(positions) == (len(order) - 1) / 2


@pytest.mark.parametrize("counts", [{"IN": 1, "OUT": 4}, {"OUT": 4, "IN": 1}])
def test_mirror_diode_takes_the_centre(counts):
    order = symmetric_order(counts)
    print(f"1:4 mirror from {counts}:", order)
    assert order == ["OUT", "OUT", "IN", "OUT", "OUT"]


@pytest.mark.parametrize("counts", [{"A": 2, "B": 6}, {"B": 6, "A": 2}])
def test_unequal_members_stay_common_centroid(counts):
    order = symmetric_order(counts)
    print(f"{counts}:", order)
    assert order == order[::-1] and sorted(order) == ["A"] * 2 + ["B"] * 6


@pytest.mark.parametrize("counts", [{"IN": 1, "OUT0": 1, "OUT1": 2}, {"OUT1": 2, "OUT0": 1, "IN": 1}])
def test_two_odd_members_are_refused(counts):
    with pytest.raises(DeviceError, match="odd finger counts"):
        symmetric_order(counts)


def test_cross_quad_rows():
    pair = Pair("gm_pair_test", fingers=2, rows=2)
    print("cross-quad rows:", pair.rows_of_members())
    assert pair.rows_of_members() == [["A", "B"], ["B", "A"]]


@pytest.mark.parametrize("fingers", [1, 3, 0, True, 2.0])
def test_pair_refuses_odd_or_bad_finger_counts(fingers):
    with pytest.raises(DeviceError, match="fingers"):
        Pair("gm_pair_test", fingers=fingers)


def test_pair_refuses_three_rows():
    with pytest.raises(DeviceError, match="rows = 3"):
        Pair("gm_pair_test", rows=3)


def test_pair_with_drains_below_takes_both_drains_under_the_row():
    routes, straps = Pair("gm_pair_test", drains="below").routes()
    print(routes)
    assert {net for net, (side, _) in routes.items() if side == "down"} == {"DA", "DB", "S"}
    assert {net for net, (side, _) in routes.items() if side == "up"} == {"GA", "GB"}
    assert straps == {}


@pytest.mark.parametrize("drains, rows, message", [("above", 1, "must be one of split, below"),
                                                   ("below", 2, "needs one row")])
def test_pair_refuses_bad_drain_routes(drains, rows, message):
    with pytest.raises(DeviceError, match=message):
        Pair("gm_pair_test", rows=rows, drains=drains)


def test_sense_pair_tracks_lie_on_their_sides(built):
    """The amplifier's pair brings DA, DB and S out below its row and its gates above it."""
    _, gds = built
    layout = db.Layout()
    layout.read(str(gds["gm_pair_nfet"]))
    top = layout.top_cell()
    heights = {shape.text.string: shape.text.y
               for shape in top.shapes(layout.layer(*LAYERS["met2.label"])).each()}
    print(heights)
    assert max(heights[net] for net in ("DA", "DB", "S")) < 0 < min(heights[net] for net in ("GA", "GB"))


@pytest.mark.parametrize("diode, outputs, message", [
    (1, (), "at least one output"),
    (0, (4,), "at least 1"),
    (1, (1, 1), "odd finger counts"),
])
def test_mirror_refuses_bad_counts(diode, outputs, message):
    with pytest.raises(DeviceError, match=message):
        Mirror("gm_mirror_test", diode=diode, outputs=outputs)


def test_mirror_with_eight_outputs_names_each():
    mirror = Mirror("gm_mirror_test", "pfet_01v8", 0.42, 1.0, diode=2, outputs=(2,) * 8)
    circuit = mirror.describe()
    print("ports:", circuit.port_names)
    assert circuit.port_names == ["IN"] + [f"OUT{i}" for i in range(8)] + ["VDD"]
    assert len(circuit.transistors) == 2 + 16 + 2


@pytest.mark.parametrize("name", NAMES)
def test_schematic_lists_every_finger_and_dummy(built, name):
    root, _ = built
    text = (root / "spice" / f"{name}.spice").read_text()
    instances = [line.split()[0] for line in text.splitlines() if line.startswith("X")]
    match = [line for line in text.splitlines() if line.startswith("* gosmatch match")]
    print(f"{name}: {len(instances)} instances, {match}")
    assert len(match) == 1
    assert match[0].split()[5:] == instances
    assert sum(i.startswith("XDUM_") for i in instances) >= 2
    assert not re.search(r"\bm\s*=", text, re.IGNORECASE)


@pytest.mark.parametrize("name", NAMES)
def test_labels_equal_ports(built, name):
    root, gds = built
    labels = gds_labels(gds[name], name)
    ports = CELLS[name][0]().port_names
    print(f"{name}: ports {ports}, labels {labels}")
    assert sorted(labels) == sorted(ports)


@pytest.mark.parametrize("name, kind", [("gm_pair_nfet", "psdm"), ("gm_mirror_pfet_1x4", "nsdm")])
def test_built_ring_is_one_closed_loop(built, name, kind):
    _, gds = built
    layout = db.Layout()
    layout.read(str(gds[name]))
    top = layout.top_cell()
    taps = merged(layout, top, "tap")
    print(f"{name}: {len(taps)} tap polygons with {[p.holes() for p in taps]} holes")
    assert len(taps) == 1 and taps[0].holes() == 1
    assert merged(layout, top, kind), f"{name} has no {kind} over its ring"


def test_ring_is_closed_in_tap_li1_and_met1():
    cell = CellLayout("ring_test")
    outer = draw_ring(cell, db.Box(0, 0, 4000, 3000), "ptap", "VSS")
    cell.merge()
    print("outer box", outer)
    assert outer == db.Box(-290, -290, 4290, 3290)
    for name in ("tap", "li1", "met1"):
        polygons = merged(cell.layout, cell.top, name)
        assert len(polygons) == 1 and polygons[0].holes() == 1, name
    assert not merged(cell.layout, cell.top, "nwell")
    assert cell.labels == ["VSS"]


def test_ntap_ring_sits_in_a_well():
    cell = CellLayout("ring_test")
    outer = draw_ring(cell, db.Box(0, 0, 4000, 3000), "ntap", "VDD")
    wells = merged(cell.layout, cell.top, "nwell")
    assert len(wells) == 1 and wells[0].bbox() == outer.enlarged(180, 180)


@pytest.mark.parametrize("kind, inner, message", [
    ("nokit", db.Box(0, 0, 4000, 3000), "must be one of"),
    ("ptap", db.Box(0, 0, 500, 3000), "too small"),
])
def test_ring_refuses_bad_input(kind, inner, message):
    with pytest.raises(LayoutError, match=message):
        draw_ring(CellLayout("ring_test"), inner, kind, "VSS")


@pytest.mark.parametrize("name", NAMES)
def test_built_primitive_passes_the_matching_check(built, name):
    root, gds = built
    result = check_matching(gds[name], root / "spice" / f"{name}.spice")
    print("\n".join(result.lines))
    assert result.passed and not result.problems
    assert any("offset 0.0 nm" in line for line in result.lines)


def test_built_pair_without_bottom_ring_licons_fails(built, tmp_path):
    root, gds = built
    layout = db.Layout()
    layout.read(str(gds["gm_pair_nfet"]))
    top = layout.top_cell()
    ring = merged(layout, top, "tap")[0].bbox()

    # drop the licons of the ring's bottom side
    licons = top.shapes(layout.layer(*LAYERS["licon"]))
    bottom = [s for s in licons.each() if s.bbox().top <= ring.bottom + 290]
    print(f"dropping {len(bottom)} licons below y = {ring.bottom + 290} nm")
    assert bottom
    for shape in bottom:
        licons.erase(shape)
    thinned = tmp_path / "gm_pair_nfet.gds"
    layout.write(str(thinned))

    result = check_matching(thinned, root / "spice" / "gm_pair_nfet.spice")
    print("\n".join(result.lines))
    assert len(result.problems) == 1
    assert result.problems[0].startswith("pair ring: the tap ring lies more than 1.000 um in x or y")
