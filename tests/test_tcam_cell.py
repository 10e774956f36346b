"""TCAM cell"""

import re

import klayout.db as db
import pytest

from gosmatch.cells import CELLS, bitcell, tcam
from gosmatch.layout import LAYERS, CellLayout, gds_labels

PORTS = ["WL", "BLX", "BLBX", "BLY", "BLBY", "SL", "SLB", "ML", "VDD", "VSS"]

# stored value: (D1, D0); key: (SL, SLB)
STORED = {"1": (1, 0), "0": (0, 1), "X": (0, 0)}
KEYS = {"1": (1, 0), "0": (0, 1), "masked": (0, 0)}


def test_ports_in_order():
    circuit = tcam.describe()
    print(f"ports {circuit.port_names}")
    assert circuit.port_names == PORTS


def test_spice_has_no_multiplier(built):
    root, _ = built
    text = (root / "spice" / "gm_tcam_cell.spice").read_text()
    assert not re.search(r"\bm\s*=", text, re.IGNORECASE)


def test_labels_equal_ports(built):
    _, gds = built
    labels = gds_labels(gds["gm_tcam_cell"], "gm_tcam_cell")
    print(f"labels {labels}")
    assert sorted(labels) == sorted(PORTS)


def test_latches_are_the_storage_latch():
    """Each latch has the 8T cell's latch devices, renamed."""
    def size(device):
        return device.model, device.w, device.l, device.nf

    latch = {t.name: size(t.device) for t in bitcell.describe(read_port=False).transistors}
    circuit = tcam.describe()
    for name in "XY":
        devices = {t.name.replace(name, ""): size(t.device) for t in circuit.transistors if t.name[2:3] == name}
        print(f"latch {name}: {sorted(devices)}")
        assert devices == latch


def conducting_stacks(values):
    """Names of the stacks whose two gates are both high, from the cell description."""
    circuit = tcam.describe()
    gates = {t.name: t.gate for t in circuit.transistors}
    found = []
    for stack in "AB":
        top, bottom = gates[f"C{stack}1"], gates[f"C{stack}2"]
        if values[top] and values[bottom]:
            found.append(stack)
    return found


@pytest.mark.parametrize("stored", STORED)
@pytest.mark.parametrize("key", KEYS)
def test_compare_truth_table(stored, key):
    d1, d0 = STORED[stored]
    sl, slb = KEYS[key]
    stacks = conducting_stacks({"D1": d1, "D0": d0, "SL": sl, "SLB": slb})
    expected = {("1", "0"): ["A"], ("0", "1"): ["B"]}.get((stored, key), [])
    print(f"stored {stored}, key {key}: conducting {stacks or 'none'}")
    assert stacks == expected


def test_stacks_run_from_matchline_to_ground():
    circuit = tcam.describe()
    nets = {t.name: (t.drain, t.source) for t in circuit.transistors}
    for stack, middle in (("A", "MA"), ("B", "MB")):
        assert nets[f"C{stack}1"] == ("ML", middle)
        assert nets[f"C{stack}2"] == (middle, "VSS")


def diffusion_pieces(path, name):
    layout = db.Layout()
    layout.read(str(path))
    region = db.Region(layout.cell(name).begin_shapes_rec(layout.layer(*LAYERS["diff"])))
    return len(list(region.merged().each()))


def test_paired_devices_share_diffusion(built):
    """Sixteen devices on ten diffusions: each pull-up pair, pull-down pair and stack is one."""
    _, gds = built
    pieces = diffusion_pieces(gds["gm_tcam_cell"], "gm_tcam_cell")
    print(f"{pieces} diffusion pieces")
    assert pieces == 10


def test_cell_size(built):
    _, gds = built
    layout = db.Layout()
    layout.read(str(gds["gm_tcam_cell"]))
    size = layout.cell("gm_tcam_cell").dbbox()
    print(f"gm_tcam_cell is {size.width():.3f} x {size.height():.3f} um")
    assert (round(size.width(), 3), round(size.height(), 3)) == (
        (tcam.RIGHT - tcam.LEFT) / 1000, (tcam.TOP - tcam.BOTTOM) / 1000)


def test_block_of_four(built):
    root, gds = built
    circuit = CELLS["gm_tcam_2x2"][0]()
    print(f"gm_tcam_2x2 ports {circuit.port_names}")
    assert circuit.device_count() == 64
    assert circuit.port_names == [f"{port}[{index}]" for port in PORTS[:8] if port in ("WL", "ML")
                                  for index in (0, 1)] + [
        f"{port}[{index}]" for port in PORTS[1:7] for index in (0, 1)] + ["VDD", "VSS"]
    labels = gds_labels(gds["gm_tcam_2x2"], "gm_tcam_2x2")
    assert sorted(labels) == sorted(circuit.port_names)


@pytest.mark.parametrize("mirror", [False, True])
def test_turned_device_keeps_its_place(built, mirror):
    """A quarter turn swaps the diffusion's sides and lays the gate along x, at the same place."""
    root, _ = built
    path = root / "devices" / f"{tcam.VARIANTS['PG'].cell_name}.gds"
    cell = CellLayout("turned")
    upright = cell.place("upright", path, 500, diff_top=-100, mirror=mirror)
    turned = cell.place("turned", path, 500, diff_top=-100, mirror=mirror, rotate=True)
    print(f"upright diffusion {upright.diff}, turned {turned.diff}")
    assert (turned.diff.width(), turned.diff.height()) == (upright.diff.height(), upright.diff.width())
    assert (turned.diff.center().x, turned.diff.top) == (500, -100)
    gate = max(turned.terminals.poly, key=lambda b: b.width() * b.height())
    assert gate.width() > gate.height()
