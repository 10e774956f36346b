"""Matchline precharge and keeper blocks: gm_keeper, gm_keeper_bias and the keepers' mirror"""

from pathlib import Path

import klayout.db as db
import pytest

from gosmatch import benchgen
from gosmatch.blocks import keeper, keeper_bias
from gosmatch.cells import KEEPER_MIRROR, PRIMITIVES, tcam
from gosmatch.cells.logic import HEIGHT, RAIL
from gosmatch.layout import DBU

ROOT = Path(__file__).parent.parent
GATE_OXIDE = 8.3  # fF/um2, the thin oxide's gate capacitance in inversion


def transistors(circuit):
    return {t.name: t for t in circuit.transistors}


def test_every_replica_stack_leaks_as_a_matched_mls_worst_stack():
    devices = transistors(keeper_bias.describe())
    compare = tcam.schematic_device("C")
    for k in range(keeper_bias.STACKS):
        top, bottom = devices[f"MS{k}T"], devices[f"MS{k}B"]
        assert (top.drain, top.gate, top.source) == ("KPR", "VDD", f"M{k}")
        assert (bottom.drain, bottom.gate, bottom.source) == (f"M{k}", "VSS", "VSS")
        assert top.device == bottom.device == compare
    assert keeper_bias.STACKS == 16 and keeper_bias.STACK_LAYOUT == tcam.VARIANTS["C"]


def test_the_bias_carries_at_least_100_ff_of_gate_on_kpr():
    capacitors = [t for t in transistors(keeper_bias.describe()).values() if t.gate == "KPR"]
    area = sum(t.device.w * t.device.l for t in capacitors)
    print(f"{len(capacitors)} capacitors, {area:.2f} um2, about {area * GATE_OXIDE:.0f} fF")
    assert all(t.drain == t.source == "VSS" for t in capacitors)
    assert area * GATE_OXIDE >= 100


def test_each_keeper_mirrors_four_times_the_replica_and_the_matching_check_covers_the_mirror():
    assert KEEPER_MIRROR in PRIMITIVES
    assert KEEPER_MIRROR.diode == 1 and KEEPER_MIRROR.outputs == (4,) * keeper_bias.KEEPERS
    instance = keeper_bias.describe().instances[0]
    assert instance.circuit.name == KEEPER_MIRROR.name
    assert instance.nets == ("KPR", *(f"KEEP[{k}]" for k in range(keeper_bias.KEEPERS)), "VDD")


def test_the_keeper_lets_go_when_ml_falls_and_the_precharge_device_follows_pclk():
    devices = transistors(keeper.describe())
    assert (devices["MK"].source, devices["MK"].gate, devices["MK"].drain) == ("KEEP", "MLB", "ML")
    assert devices["MIN"].gate == devices["MIP"].gate == "ML"
    assert devices["MIN"].drain == devices["MIP"].drain == "MLB"
    assert (devices["MP"].source, devices["MP"].gate, devices["MP"].drain) == ("VDD", "PCLK", "ML")
    assert devices["MP"].device.model == "pfet_01v8" and devices["MK"].device.model == "pfet_01v8"


def test_the_keeper_row_stands_at_the_arrays_word_pitch(built):
    root, _ = built
    layout = db.Layout()
    layout.read(str(root / "gds" / f"{keeper.NAME}.gds"))
    cell = layout.cell(keeper.NAME)
    metal = db.Region(cell.begin_shapes_rec(layout.find_layer(68, 20))).merged()
    extent = metal.bbox()
    for y in (0, HEIGHT):
        rail = db.Region(db.Box(extent.left, y - RAIL // 2, extent.right, y + RAIL // 2))
        print(f"{keeper.NAME}: met1 rail over {extent.width() * DBU:.3f} um at y = {y * DBU:.3f} um")
        assert (rail - metal).is_empty(), f"no met1 rail across the row at y = {y * DBU:.3f} um"
    assert HEIGHT == round(-tcam.BOTTOM)


@pytest.mark.parametrize("sheet", ["keeper", "keeper_hold"])
def test_the_committed_keeper_sheets_are_the_generators(sheet):
    committed = (ROOT / "xschem" / f"tb_{sheet}.sch").read_text()
    assert committed == benchgen.SHEETS[sheet](), f"run python -m gosmatch.benchgen {sheet} > xschem/tb_{sheet}.sch"
