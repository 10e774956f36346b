"""Logic cells on the row template"""

import re

import klayout.db as db
import pytest

from gosmatch.cells import CELLS
from gosmatch.cells.logic import HEIGHT, LOGIC, RAIL, ROW, SITE, Fet, LogicCell, Slot, nfet, pfet
from gosmatch.channels import RouteError
from gosmatch.devices import DeviceCache
from gosmatch.layout import LAYERS, CellLayout, LayoutError, gds_labels, read_device
from gosmatch.netlist import NetlistError, Port

NAMES = [cell.name for cell in LOGIC]


def subckt_ports(path, name):
    for line in path.read_text().splitlines():
        if line.lower().startswith(f".subckt {name} "):
            return line.split()[2:]
    raise AssertionError(f"{path} has no .subckt {name} line")


def rails(gds, name):
    """The width of a built cell and the heights of the met1 rails that run that whole width."""
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(name)
    region = db.Region(cell.begin_shapes_rec(layout.find_layer(*LAYERS["met1"]))).merged()
    bounds = region.bbox()
    assert bounds.left == 0, f"{name}: met1 starts at x = {bounds.left} nm"
    found = []
    for y in (0, HEIGHT):
        rail = db.Region(db.Box(0, y - RAIL // 2, bounds.right, y + RAIL // 2))
        if (rail - region).is_empty():
            found.append(y)
    return found, bounds.right


# multi-finger devices

def test_every_gate_pad_of_a_four_finger_device_is_kept(tmp_path):
    device = nfet(0.5, 4)
    path = DeviceCache(tmp_path / "devices").ensure([device])[device]
    _, _, terminals = read_device(path)
    pads = terminals.gate_pads
    print(f"top pads {pads.get('top')}, bottom pads {pads.get('bottom')}")
    assert len(pads["top"]) + len(pads["bottom"]) == 4
    assert len(terminals.sd_met1) == 5
    for side in pads.values():
        assert [b.left for b in side] == sorted(b.left for b in side)

    cell = CellLayout("probe")
    placed = cell.place("MN", path, 0, diff_bottom=0)
    assert len(placed.pads("top")) == 2 and len(placed.pads("bottom")) == 2
    with pytest.raises(LayoutError, match="2 gate pads at the top; wire each"):
        placed.pad("top")


def test_single_finger_device_still_gives_its_one_pad(tmp_path):
    device = nfet(0.5)
    path = DeviceCache(tmp_path / "devices").ensure([device])[device]
    placed = CellLayout("probe").place("MN", path, 0, diff_bottom=0)
    assert placed.pad("top") == placed.pads("top")[0]
    assert placed.pads("bottom") == []


# cell descriptions

def test_fet_needs_one_net_per_column():
    with pytest.raises(NetlistError, match="4 fingers need 5 column nets"):
        Fet("MN", nfet(0.5, 4), ("VSS", "Y", "VSS", "Y"), "A")


def test_fet_columns_must_alternate():
    with pytest.raises(NetlistError, match="must alternate"):
        Fet("MN", nfet(0.5, 2), ("VSS", "Y", "Y"), "A")


def test_fet_wider_than_the_row_is_refused():
    with pytest.raises(NetlistError, match="wider than the row"):
        Fet("MN", nfet(1.05), ("VSS", "Y"), "A")


def test_fet_in_the_wrong_row_is_refused():
    with pytest.raises(NetlistError, match="MP is placed in the nfet row"):
        LogicCell("gm_bad", [Port("A", "in")], [Slot(n=Fet("MP", pfet(1.0), ("VDD", "Y"), "A"))])


def test_inverter_fingers_are_written_one_instance_each():
    text = CELLS["gm_inv_x16"][0]().spice()
    assert len(re.findall(r"(?m)^XMN_\d+ Y A VSS VSS", text)) == 16
    assert len(re.findall(r"(?m)^XMP_\d+ Y A VDD VDD", text)) == 16
    assert not re.search(r"\bm\s*=", text, re.IGNORECASE)


def test_replica_is_the_flip_flops_slave_stage_with_a_reset():
    dff = {t.name: t for t in CELLS["gm_dff"][0]().transistors}
    replica = {t.name: t for t in CELLS["gm_dff_replica"][0]().transistors}
    extra = sorted(set(replica) - set(dff))
    print(f"replica devices not in gm_dff: {extra}")
    assert extra == ["MR"]
    assert replica["MR"].gate == "CKB" and {replica["MR"].drain, replica["MR"].source} == {"S1", "VSS"}

    # the input is held high by a copy of the master inverter with its gate on VSS
    for name in ("MMN", "MMP"):
        assert replica[name].gate == "VSS" and replica[name].device == dff[name].device
        assert (replica[name].drain, replica[name].source) == (dff[name].drain, dff[name].source)
    for name in set(replica) - {"MR", "MMN", "MMP"}:
        assert replica[name] == dff[name], name
    assert not {"D", "DB", "M1"} & {net for t in replica.values() for net in (t.drain, t.gate, t.source)}


# built cells

@pytest.mark.parametrize("name", NAMES)
def test_cell_sits_on_the_row_template(built, name):
    root, gds = built
    found, width = rails(gds[name], name)
    print(f"{name}: {width} nm wide, rails {found}")
    assert width % SITE == 0
    assert found == [0, HEIGHT]


@pytest.mark.parametrize("name", NAMES + ["gm_logic_row"])
def test_ports_match_labels(built, name):
    root, gds = built
    ports = subckt_ports(root / "spice" / f"{name}.spice", name)
    labels = gds_labels(gds[name], name)
    assert ports == CELLS[name][0]().port_names
    assert set(labels) == set(ports)


def test_logic_row_places_every_cell_in_each_row_without_gaps(built):
    root, gds = built
    widths = {name: rails(gds[name], name)[1] for name in NAMES}
    for row in ROW.rows:
        assert sorted(row) == sorted(NAMES)
    assert sum(widths[name] for name in ROW.rows[0]) == sum(widths[name] for name in ROW.rows[1])

    # each instance starts where the one before it ends, the upper row mirrored about y = HEIGHT
    layout = db.Layout()
    layout.read(str(gds["gm_logic_row"]))
    top = layout.cell("gm_logic_row")
    placed = sorted(((i.trans.disp.y, i.trans.disp.x, i.trans.is_mirror(), layout.cell(i.cell_index).name)
                     for i in top.each_inst()))
    print(placed)
    for row, (y, mirrored) in enumerate(((0, False), (2 * HEIGHT, True))):
        found = [(x, m, name) for yy, x, m, name in placed if yy == y]
        x = 0
        for (at, m, name), wanted in zip(found, ROW.rows[row]):
            assert name == f"{wanted}_unlabelled" and at == x and m == mirrored
            x += widths[wanted]
        assert len(found) == len(ROW.rows[row])


def test_gate_on_an_unknown_channel_is_refused(tmp_path):
    cell = LogicCell("gm_bad", [Port("A", "in"), Port("Y", "out")],
                     [Slot(Fet("MN", nfet(0.5), ("VSS", "Y"), "A", "middle"),
                           Fet("MP", pfet(1.0), ("VDD", "Y"), "A", "middle"))])
    paths = DeviceCache(tmp_path / "devices").ensure(cell.devices())
    with pytest.raises(RouteError, match="asks for channel 'middle'"):
        cell.draw(paths)
