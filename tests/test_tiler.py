"""Row and column tiler"""

import re

import klayout.db as db
import pytest

from gosmatch.build import build
from gosmatch.cells import bitcell
from gosmatch.devices import DeviceCache
from gosmatch.layout import LAYERS, CellLayout, box, gds_labels
from gosmatch.netlist import Circuit, NetlistError
from gosmatch.tiler import Array, TileError

from conftest import netlist_instance

KINDS = {"WL": "row", "BL": "column", "BLB": "column", "RWL": "row", "RBL": "column",
         "VDD": "global", "VSS": "global"}
TILE = "gm_tile8t_4x2"


@pytest.fixture(scope="module")
def unit(built):
    """The 8T cell's description and a fresh layout of it, from the built device cache."""
    root, _ = built
    paths = DeviceCache(root / "devices").ensure(bitcell.devices(True))
    return bitcell.describe(True), lambda: bitcell.draw(True, paths)


def subckt_ports(text):
    for line in text.splitlines():
        if line.lower().startswith(".subckt"):
            return line.split()[2:]
    raise AssertionError("no .subckt line")


def label_points(gds, cell):
    """Each label of a cell as its metal layer and position."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    found = {}
    for metal in ("met1", "met2"):
        index = layout.find_layer(*LAYERS[f"{metal}.label"])
        for shape in top.shapes(index).each():
            if shape.is_text():
                found[shape.text.string] = (metal, db.Point(shape.text.x, shape.text.y))
    return found


def unit_rail(gds, port):
    """The met2 polygon under a port label of the standalone cell."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell("gm_bitcell8t")
    metal, point = label_points(gds, "gm_bitcell8t")[port]
    region = db.Region(top.begin_shapes_rec(layout.layer(*LAYERS[metal]))).merged()
    return region.interacting(db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1)))


def sites(gds, cell):
    """The placement of every instance in the top cell, keyed by (row, column) from its box."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    instances = [i.trans for i in top.each_inst()]
    child = next(top.each_inst()).cell.bbox()
    found = {}
    for trans in instances:
        placed = child.transformed(trans)
        found[((placed.bottom - child.bottom) // child.height(), (placed.left - child.left) // child.width())] = trans
    return found


def net_ids(gds, cell, probes, keep_top_shapes=True):
    """Trace met1, via and met2 of the flattened cell and return the net under each probe point."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    if not keep_top_shapes:
        for name in ("met1", "via", "met2"):
            top.shapes(layout.layer(*LAYERS[name])).clear()
    top.flatten(-1, True)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {name: l2n.make_layer(layout.layer(*LAYERS[name]), name) for name in ("met1", "via", "met2")}
    for region in layers.values():
        l2n.connect(region)
    l2n.connect(layers["met1"], layers["via"])
    l2n.connect(layers["via"], layers["met2"])
    l2n.extract_netlist()
    ids = []
    for metal, point in probes:
        net = l2n.probe_net(layers[metal], point)
        assert net is not None, f"no {metal} under {point}"
        ids.append(net.cluster_id)
    return ids


def write_array(unit, tmp_path, rows, columns, kinds=KINDS, name="gm_test_array"):
    circuit, draw = unit
    array = Array(name, rows, columns, kinds)
    schematic = array.describe(circuit)
    layout = array.draw(draw())
    gds = layout.write(tmp_path / f"{name}.gds")
    spice = schematic.write_spice(tmp_path / f"{name}.spice")
    return schematic, layout, gds, spice


# net names and port order

def test_port_order_of_2x3(unit, tmp_path):
    schematic, _, _, spice = write_array(unit, tmp_path, 2, 3)
    text = spice.read_text()
    expected = (["WL[0]", "WL[1]", "RWL[0]", "RWL[1]"]
                + [f"{p}[{c}]" for p in ("BL", "BLB", "RBL") for c in range(3)] + ["VDD", "VSS"])
    print(f"2 x 3 ports: {subckt_ports(text)}")
    assert subckt_ports(text) == expected
    assert schematic.port_names == expected

    print("checking one X line per site, in the cell's port order")
    lines = [line.split() for line in text.split(".ends gm_test_array")[0].splitlines() if line.startswith("X")]
    assert len(lines) == 6
    assert ["X1_2", "WL[1]", "BL[2]", "BLB[2]", "RWL[1]", "RBL[2]", "VDD", "VSS", "gm_bitcell8t"] in lines
    assert ["X0_0", "WL[0]", "BL[0]", "BLB[0]", "RWL[0]", "RBL[0]", "VDD", "VSS", "gm_bitcell8t"] in lines

    print("checking the unit subcircuit follows, and no multiplier")
    assert text.index(".ends gm_test_array") < text.index(".subckt gm_bitcell8t")
    assert text.count(".subckt") == 2
    assert not re.search(r"\bm\s*=", text, re.IGNORECASE)
    assert schematic.device_count() == 6 * 8


def test_port_directions_follow_the_cell(unit):
    schematic = Array("gm_test_array", 2, 1, KINDS).describe(unit[0])
    directions = {p.name: p.direction for p in schematic.ports}
    print(f"directions: {directions}")
    assert directions["WL[1]"] == "in" and directions["RBL[0]"] == "out" and directions["VDD"] == "inout"


def test_single_site_is_allowed(unit, tmp_path):
    print("checking a 1 x 1 array, just inside the lower limit")
    schematic, layout, gds, _ = write_array(unit, tmp_path, 1, 1)
    assert schematic.port_names == ["WL[0]", "RWL[0]", "BL[0]", "BLB[0]", "RBL[0]", "VDD", "VSS"]
    assert sorted(gds_labels(gds, "gm_test_array")) == sorted(schematic.port_names)


# layout

def test_labels_equal_ports(unit, built, tmp_path):
    root, gds = built
    schematic, _, array_gds, spice = write_array(unit, tmp_path, 2, 3)
    for name, layout, netlist in (("gm_test_array", array_gds, spice), (TILE, gds[TILE], root / "spice" / f"{TILE}.spice")):
        ports = subckt_ports(netlist.read_text())
        labels = gds_labels(layout, name)
        print(f"{name}: {len(labels)} labels, {len(ports)} ports")
        assert sorted(labels) == sorted(ports)
        assert len(labels) == len(set(labels))


def test_unit_copy_has_no_labels(built):
    _, gds = built
    layout = db.Layout()
    layout.read(str(gds[TILE]))
    names = [c.name for c in layout.each_cell()]
    print(f"cells in the tile: {names}")
    assert "gm_bitcell8t" not in names
    copy = layout.cell("gm_bitcell8t_unlabelled")
    texts = [s for i in layout.layer_indexes() for s in copy.shapes(i).each() if s.is_text()]
    assert texts == []


def test_labels_sit_at_the_sites(built):
    root, gds = built
    placed = sites(gds[TILE], TILE)
    unit_labels = label_points(gds["gm_bitcell8t"], "gm_bitcell8t")
    tile_labels = label_points(gds[TILE], TILE)
    for name, (metal, point) in tile_labels.items():
        port = name.split("[")[0]
        index = int(name[len(port) + 1:-1]) if "[" in name else 0
        site = (index, 0) if port in ("WL", "RWL") else (0, index)
        print(f"{name} at {point}, from site {site}")
        assert tile_labels[name] == (unit_labels[port][0], placed[site] * unit_labels[port][1])


def test_every_other_row_is_mirrored(built):
    _, gds = built
    placed = sites(gds[TILE], TILE)
    print(f"sites: {sorted(placed)}")
    assert sorted(placed) == [(r, c) for r in range(4) for c in range(2)]
    for (row, column), trans in placed.items():
        assert trans.is_mirror() == (row % 2 == 1)
        assert trans.angle == 0


def test_mirrored_rows_share_the_rail(built):
    _, gds = built
    placed = sites(gds[TILE], TILE)
    vdd = unit_rail(gds["gm_bitcell8t"], "VDD")
    vss = unit_rail(gds["gm_bitcell8t"], "VSS")

    def touch(rail, a, b):
        first, second = rail.transformed(placed[a]), rail.transformed(placed[b])
        return (first + second).merged().count() == 1

    print("checking that rows 0 and 1 share VDD, rows 1 and 2 share VSS, rows 2 and 3 share VDD")
    assert touch(vdd, (0, 0), (1, 0))
    assert touch(vss, (1, 0), (2, 0))
    assert touch(vdd, (2, 0), (3, 0))
    print("checking that the VDD rails of rows 1 and 2 are apart")
    assert not touch(vdd, (1, 0), (2, 0))
    assert not touch(vss, (0, 0), (1, 0))


def test_globals_are_joined(built):
    _, gds = built
    placed = sites(gds[TILE], TILE)
    unit_labels = label_points(gds["gm_bitcell8t"], "gm_bitcell8t")
    probes = {}
    for port in ("VDD", "VSS", "WL"):
        metal, point = unit_labels[port]
        probes[port] = [(metal, placed[(row, 0)] * point) for row in range(4)]

    print("tracing VDD and VSS at every row of the tile")
    vdd = net_ids(gds[TILE], TILE, probes["VDD"])
    vss = net_ids(gds[TILE], TILE, probes["VSS"])
    print(f"VDD nets {vdd}, VSS nets {vss}")
    assert len(set(vdd)) == 1 and len(set(vss)) == 1
    assert vdd[0] != vss[0]

    print("checking that the word lines stay apart")
    assert len(set(net_ids(gds[TILE], TILE, probes["WL"]))) == 4

    print("checking that the globals split again without the straps")
    assert len(set(net_ids(gds[TILE], TILE, probes["VDD"], keep_top_shapes=False))) == 2
    assert len(set(net_ids(gds[TILE], TILE, probes["VSS"], keep_top_shapes=False))) == 3


@pytest.mark.parametrize("first", ["VDD", "VSS"])
def test_first_split_global_is_strapped_on_the_left(unit, tmp_path, first):
    kinds = {k: v for k, v in KINDS.items() if v != "global"}
    kinds |= {first: "global", ({"VDD", "VSS"} - {first}).pop(): "global"}
    _, layout, gds, _ = write_array(unit, tmp_path, 4, 1, kinds)
    bbox = layout.top.bbox()
    metal, point = label_points(gds, "gm_test_array")[first]
    left = db.Point(bbox.left + 1, point.y)
    print(f"kinds list {first} first; probing the strap at {left}")
    strap, labelled = net_ids(gds, "gm_test_array", [("met1", left), (metal, point)])
    assert strap == labelled


def test_mirrored_columns_keep_the_grid(unit):
    _, draw = unit
    cell = draw()
    pitch = cell.top.bbox()
    for mirror in (False, True):
        array = Array("gm_test_array", 2, 2, KINDS, mirror_columns=mirror)
        for row in range(2):
            for column in range(2):
                trans = array.placement(pitch, row, column)
                expected = pitch.moved(column * pitch.width(), row * pitch.height())
                print(f"mirror_columns={mirror}, site {row},{column}: {trans}")
                assert pitch.transformed(trans) == expected
                assert trans.is_mirror() == ((row + (column if mirror else 0)) % 2 == 1)


def test_unmirrored_rows_keep_the_grid(unit):
    _, draw = unit
    cell = draw()
    pitch = cell.top.bbox()
    array = Array("gm_test_array", 3, 2, KINDS, mirror_rows=False)
    for row in range(3):
        for column in range(2):
            trans = array.placement(pitch, row, column)
            print(f"mirror_rows=False, site {row},{column}: {trans}")
            assert pitch.transformed(trans) == pitch.moved(column * pitch.width(), row * pitch.height())
            assert not trans.is_mirror()


def test_unmirrored_rows_join_every_rail(unit, built, tmp_path):
    _, draw = unit
    _, built_gds = built
    array = Array("gm_test_array", 3, 1, KINDS, mirror_rows=False)
    gds = array.draw(draw()).write(tmp_path / "gm_test_array.gds")
    placed = sites(gds, "gm_test_array")
    own = label_points(built_gds["gm_bitcell8t"], "gm_bitcell8t")
    assert sorted(placed) == [(r, 0) for r in range(3)]
    for port in ("VDD", "VSS"):
        metal, point = own[port]
        probes = [(metal, placed[(row, 0)] * point) for row in range(3)]
        print(f"tracing {port} at every row of the unmirrored array")
        assert len(set(net_ids(gds, "gm_test_array", probes))) == 1
        print(f"checking that the three {port} rails are apart without the straps")
        assert len(set(net_ids(gds, "gm_test_array", probes, keep_top_shapes=False))) == 3


def test_build_counts_the_array_devices(built, tmp_path):
    root, _ = built
    lines = []
    build([TILE], root=tmp_path, cache=DeviceCache(root / "devices"), report=lines.append)
    print(lines[0])
    assert lines[0].startswith(f"{TILE}: 64 devices, 11.84 x 19.92 um")


def test_xschem_netlists_through_tile_symbol(built, tmp_path):
    root, _ = built
    words = netlist_instance(root / "xschem" / f"{TILE}.sym", "tile8t_instance.sch", tmp_path)
    assert words[-1] == TILE and len(words) == 2 + 16


# bad input

@pytest.mark.parametrize("rows, columns, message", [
    (0, 2, "rows = 0 is below 1"),
    (2, 0, "columns = 0 is below 1"),
    (-1, 2, "rows = -1 is below 1"),
    (2.5, 2, "rows = 2.5 is not a whole number"),
    (True, 2, "rows = True is not a whole number"),
    (2, "3", "columns = '3' is not a whole number"),
])
def test_bad_size_is_refused(rows, columns, message):
    print(f"rows={rows!r}, columns={columns!r}")
    with pytest.raises(TileError, match=re.escape(message)):
        Array("gm_test_array", rows, columns, KINDS)


@pytest.mark.parametrize("kinds, message", [
    ({k: v for k, v in KINDS.items() if k != "BLB"}, "port BLB of gm_bitcell8t is given no kind"),
    (KINDS | {"ML": "row"}, "gm_bitcell8t has no port ML, but a kind is given for it"),
])
def test_kinds_that_differ_from_the_ports_are_refused(unit, kinds, message):
    circuit, draw = unit
    array = Array("gm_test_array", 2, 2, kinds)
    print(f"expecting: {message}")
    with pytest.raises(TileError, match=message):
        array.describe(circuit)
    with pytest.raises(TileError, match=message):
        array.draw(draw())


@pytest.mark.parametrize("kinds, message", [
    (KINDS | {"WL": "diagonal"}, "port WL has kind 'diagonal', not one of row, column, global"),
    (KINDS | {"WL": None}, "port WL has kind None"),
    (["WL", "BL"], "kinds must map each port"),
])
def test_unknown_kind_is_refused(kinds, message):
    with pytest.raises(TileError, match=re.escape(message)):
        Array("gm_test_array", 2, 2, kinds)


def toy_cell(wl=(0, 2000), vdd=(0, 2000), bl=(0, 2000), vertical_wl=False, spare_rail=False):
    """A 2 x 2 um cell of bare metal: VSS and VDD rails at the bottom and top, WL across, BL up."""
    cell = CellLayout("gm_toy")
    cell.label("VSS", "met2", cell.rect("met2", box(0, 0, 2000, 260)))
    cell.label("VDD", "met2", cell.rect("met2", box(vdd[0], 1740, vdd[1], 2000)))
    if vertical_wl:
        cell.label("WL", "met1", cell.rect("met1", box(300, 0, 440, 2000)))
    else:
        cell.label("WL", "met2", cell.rect("met2", box(wl[0], 900, wl[1], 1100)))
    cell.label("BL", "met1", cell.rect("met1", box(900, bl[0], 1040, bl[1])))
    if spare_rail:
        cell.label("VBB", "met2", cell.rect("met2", box(0, 1400, 2000, 1600)))
    return cell


TOY_KINDS = {"WL": "row", "BL": "column", "VDD": "global", "VSS": "global"}


def test_toy_cell_tiles(tmp_path):
    print("checking that the whole toy cell tiles, so the cases below fail for their own reason")
    cell = Array("gm_toy_array", 3, 2, TOY_KINDS).draw(toy_cell())
    assert sorted(cell.labels) == sorted(["WL[0]", "WL[1]", "WL[2]", "BL[0]", "BL[1]", "VDD", "VSS"])


def test_row_port_that_needs_joining_is_refused():
    array = Array("gm_toy_array", 1, 2, TOY_KINDS)
    message = "row port WL is in 2 pieces along row 0, and the tiler cannot join it"
    print(f"expecting: {message}")
    with pytest.raises(TileError, match=message):
        array.draw(toy_cell(wl=(300, 1700)))

    print("checking a word line that stops 1 nm short of one edge")
    with pytest.raises(TileError, match=message):
        array.draw(toy_cell(wl=(0, 1999)))


def test_row_ports_of_neighbouring_rows_that_touch_are_refused():
    array = Array("gm_toy_array", 2, 1, TOY_KINDS)
    with pytest.raises(TileError, match=re.escape("row port WL of neighbouring rows touch")):
        array.draw(toy_cell(vertical_wl=True))


def test_column_port_that_needs_joining_is_refused():
    print("a bit line that reaches only the top edge joins rows 0 and 1 but leaves row 2 apart")
    array = Array("gm_toy_array", 3, 1, TOY_KINDS)
    with pytest.raises(TileError, match="column port BL is in 2 pieces along column 0"):
        array.draw(toy_cell(bl=(300, 2000)))


@pytest.mark.parametrize("vdd, side", [((300, 2000), "left"), ((0, 1700), None)])
def test_global_that_does_not_reach_the_edge_is_refused(vdd, side):
    print(f"VDD rail from {vdd[0]} to {vdd[1]} nm, strapped on the left")
    array = Array("gm_toy_array", 3, 1, TOY_KINDS)
    if side:
        with pytest.raises(TileError, match="global VDD has a piece at .* that does not reach the left edge"):
            array.draw(toy_cell(vdd=vdd))
    else:
        array.draw(toy_cell(vdd=vdd))


def test_more_than_two_split_globals_are_refused():
    array = Array("gm_toy_array", 3, 1, TOY_KINDS | {"VBB": "global"})
    with pytest.raises(TileError, match="globals VDD, VSS, VBB are each in pieces"):
        array.draw(toy_cell(spare_rail=True))


def test_instance_with_wrong_net_count_is_refused(unit):
    circuit, _ = unit
    array = Circuit("gm_test_array", ["VDD"])
    with pytest.raises(NetlistError, match="is given 1 nets for 7 ports"):
        array.instantiate("0_0", circuit, ["VDD"])


def test_two_cells_with_one_name_are_refused(unit):
    circuit, _ = unit
    other = bitcell.describe(True)
    array = Circuit("gm_test_array", ["VDD", "VSS"])
    array.instantiate("a", circuit, ["WL", "BL", "BLB", "RWL", "RBL", "VDD", "VSS"])
    array.instantiate("b", other, ["WL", "BL", "BLB", "RWL", "RBL", "VDD", "VSS"])
    with pytest.raises(NetlistError, match="two different cells below it are named gm_bitcell8t"):
        array.spice()
