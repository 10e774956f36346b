"""Blocks of the write path: the core array, registers, CLKD, decoder and bit-line drivers"""

import itertools
from pathlib import Path

import klayout.db as db
import pytest

from gosmatch import benchgen
from gosmatch.blocks import bitline_drivers, clock_delay, core_array, wordline_decoder, write_registers
from gosmatch.cells import tcam
from gosmatch.cells.logic import (BY_NAME, HEIGHT, Fet, Frame, LogicCell, Slot, join_risers, nand_cell, nfet, pfet,
                                  placed, stack)
from gosmatch.channels import RISER_PITCH, RouteError
from gosmatch.devices import DeviceCache
from gosmatch.layout import LAYERS, CellLayout, LayoutError
from gosmatch.netlist import NetlistError, Port

ROOT = Path(__file__).parent.parent


def region(built, name, layer):
    root, _ = built
    layout = db.Layout()
    layout.read(str(root / "gds" / f"{name}.gds"))
    cell = layout.cell(name)
    return db.Region(cell.begin_shapes_rec(layout.find_layer(*LAYERS[layer]))).merged(), cell.bbox()


def test_the_array_is_eight_by_eight_cells_with_every_row_the_same_way_up(built):
    circuit = core_array.describe()
    assert len(circuit.instances) == 64
    assert core_array.ARRAY.mirror_rows is False
    met2, bounds = region(built, core_array.NAME, "met2")
    # each word line reaches the left edge of the strap, each matchline the right edge
    for row in range(core_array.WORDS):
        y1, y2 = core_array.in_row(row, *tcam.WL_TRACK)
        assert not (met2 & db.Region(db.Box(bounds.left, y1, bounds.left + 10, y2))).is_empty()
        y1, y2 = core_array.in_row(row, *tcam.ML_TRACK)
        assert not (met2 & db.Region(db.Box(bounds.right - 10, y1, bounds.right, y2))).is_empty()


def test_the_decoder_abuts_the_array_word_line_on_word_line(built):
    """With the decoder's right side on the array's left side and word 0 on row 0, every word line
    meets the array's in met2 over its whole height, and the n-wells meet."""
    array_met2, array_box = region(built, core_array.NAME, "met2")
    decoder_met2, decoder_box = region(built, wordline_decoder.NAME, "met2")
    shift = db.Trans(array_box.left - decoder_box.right, core_array.row_span(0)[0])
    decoder_met2 = decoder_met2.transformed(shift)
    outside = db.Region(db.Box(array_box.left - 1, array_box.bottom, array_box.left, array_box.top))
    inside = db.Region(db.Box(array_box.left, array_box.bottom, array_box.left + 1, array_box.top))
    for row in range(core_array.WORDS):
        y1, y2 = core_array.in_row(row, *tcam.WL_TRACK)
        band = db.Region(db.Box(array_box.left - 1, y1, array_box.left, y2))
        assert (band - decoder_met2).is_empty(), f"WL[{row}] of the decoder misses the array's"
        assert (band.moved(1, 0) - array_met2).is_empty()
    # nothing else of the decoder reaches the edge in met2
    assert ((decoder_met2 & outside).moved(1, 0) - (array_met2 & inside)).is_empty()
    array_well, _ = region(built, core_array.NAME, "nwell")
    decoder_well, _ = region(built, wordline_decoder.NAME, "nwell")
    joined = (array_well + decoder_well.transformed(shift)).merged()
    assert joined.count() < array_well.count() + decoder_well.count() - core_array.WORDS + 1


def test_the_bit_line_drivers_abut_the_array_line_on_line(built):
    """With the drivers' top on the array's bottom and column 0 under column 0, each driver's met3 bit
    line and search line continues the array's."""
    array_met3, array_box = region(built, core_array.NAME, "met3")
    driver_met3, driver_box = region(built, bitline_drivers.NAME, "met3")
    column0 = array_box.left + (tcam.LEFT - array_box.left)  # the cells' left edge, inside the strap
    shift = db.Trans(tcam.LEFT - bitline_drivers.ZONE, array_box.bottom - driver_box.top)
    moved = driver_met3.transformed(shift)
    assert column0 == tcam.LEFT
    for j in range(bitline_drivers.BITS):
        for port, x in tcam.TRACKS.items():
            x += j * bitline_drivers.PITCH
            probe = db.Region(db.Box(x - 5, array_box.bottom - 5, x + 5, array_box.bottom + 5))
            assert not (array_met3 & probe).is_empty()
            assert not (moved & probe).is_empty(), f"{port}[{j}] of the drivers misses the array's"


def evaluate(cell, inputs):
    """The output Y of a static CMOS logic cell for the given input levels, from its described devices:
    an nfet conducts with its gate high and a pfet with its gate low, and Y must reach exactly one rail."""
    levels = dict(inputs, VDD=1, VSS=0)
    parent = {}

    def find(net):
        parent.setdefault(net, net)
        while parent[net] != net:
            net = parent[net]
        return net

    for fet in cell.fets():
        if levels[fet.gate] == (1 if fet.device.model == "nfet_01v8" else 0):
            for a, b in zip(fet.columns, fet.columns[1:]):
                parent[find(a)] = find(b)
    high, low = find("Y") == find("VDD"), find("Y") == find("VSS")
    assert high != low, f"{cell.name}: Y reaches {'both rails' if high else 'no rail'} for {inputs}"
    return int(high)


def run_stages(stages, nets):
    """Evaluate stages in order, adding each output to nets; a stage is (instance, logic cell, port: net)
    as the registers give it or (logic cell, suffix, port: net) as the drivers do."""
    for stage in stages:
        name, ports = (stage[0] if stage[0] in BY_NAME else stage[1]), stage[-1]
        pins = {pin: nets[net] for pin, net in ports.items() if pin not in ("Y", "Q", "QB", "CLK")}
        if name == "gm_dff":
            nets[ports["Q"]], nets[ports["QB"]] = pins["D"], 1 - pins["D"]
        else:
            nets[ports["Y"]] = evaluate(BY_NAME[name], pins)
    return nets


@pytest.mark.parametrize("name, function", [
    ("gm_inv_x1", lambda p: not p["A"]),
    ("gm_inv_x4", lambda p: not p["A"]),
    ("gm_nand2", lambda p: not (p["A"] and p["B"])),
    ("gm_nand3", lambda p: not (p["A"] and p["B"] and p["C"])),
])
def test_each_gate_of_the_write_path_computes_its_function(name, function):
    cell = BY_NAME[name]
    pins = [port.name for port in cell.ports if port.name not in ("Y", "VDD", "VSS")]
    for values in itertools.product((0, 1), repeat=len(pins)):
        levels = dict(zip(pins, values))
        assert evaluate(cell, levels) == int(function(levels)), (name, levels)


def test_evaluate_refuses_an_output_on_both_rails():
    short = LogicCell("gm_short", [Port("A", "in"), Port("Y", "out")],
                      [Slot(Fet("MN", nfet(0.5), ("VSS", "Y"), "A"), Fet("MP", pfet(1.0), ("VDD", "Y"), "VSS"))])
    with pytest.raises(AssertionError, match="both rails"):
        evaluate(short, {"A": 1})


def test_each_bit_line_driver_forces_its_data_and_holds_its_lines_high():
    """The registers' literals, formed ahead of their flip-flops, and each line's NAND2, inverter and
    x4 against the truth table of the write path: D1 = DATA & CARE, D0 = !DATA & CARE, all four lines high
    while WE is low."""
    literals = [stage for row in write_registers.ROWS[1:3] for stage in row if stage[0][-1] == "0"]
    for we in (0, 1):
        for data in (0, 1):
            for care in (0, 1):
                nets = run_stages(literals, {"DATA[0]": data, "CARE[0]": care})
                nets = {"WE": we} | {n: nets[f"{n}[0]"] for n in bitline_drivers.INPUTS}
                for _, stages in bitline_drivers.ROWS:
                    run_stages(stages, nets)
                d1, d0 = data & care, (1 - data) & care
                expected = {"BLX": d1, "BLBX": 1 - d1, "BLY": d0, "BLBY": 1 - d0} if we else \
                    {"BLX": 1, "BLBX": 1, "BLY": 1, "BLBY": 1}
                for line, value in expected.items():
                    assert nets[line] == value, (line, we, data, care)


def test_each_line_is_driven_by_an_x4_inverter():
    for index, (line, stages) in enumerate(bitline_drivers.ROWS):
        names = [name for name, _, _ in stages]
        if index % 2:
            assert names == ["gm_inv_x4"] and stages[0][2]["Y"] == line
        else:
            assert names == ["gm_nand2", "gm_inv_x1"] and stages[0][2]["B"] == "WE"
            assert bitline_drivers.ROWS[index + 1][1][0][2]["A"] == stages[1][2]["Y"]


def test_the_crossing_nets_stand_where_both_rows_of_a_group_have_them(built):
    root, _ = built
    paths = DeviceCache(root / "devices").ensure(write_registers.devices())
    fixed = write_registers.crossings(paths)
    assert sorted(fixed) == sorted([f"CARE[{j}]" for j in range(8)] + [f"N1_{j}" for j in range(8)])
    for j in range(8):
        assert abs(fixed[f"CARE[{j}]"] - fixed[f"N1_{j}"]) >= RISER_PITCH


def test_the_decoder_opens_one_word_line_for_each_address():
    for address in range(8):
        for word in range(8):
            literals = [wordline_decoder.literal(word, bit) for bit in range(3)]
            values = {f"A{bit}": (address >> bit) & 1 for bit in range(3)}
            values.update({f"A{bit}B": 1 - ((address >> bit) & 1) for bit in range(3)})
            assert all(values[name] for name in literals) == (word == address)


def test_the_clock_chain_is_as_deep_as_the_decoder_plus_one_inverter():
    # the registered complement is one inverter after the slave stage, then NAND3 and inverter in the
    # decoder; the chain has the replica's QB, a NAND3, an inverter, one more inverter, then the AND
    names = [name for name, _, _ in clock_delay.STAGES]
    assert names == ["gm_dff_replica", "gm_nand3", "gm_inv_x1", "gm_inv_x1", "gm_nand2", "gm_inv_x4"]
    assert clock_delay.STAGES[1][2]["C"] == "RQB"
    assert clock_delay.STAGES[4][2]["A"] == "CLK" and clock_delay.STAGES[5][2]["Y"] == "CLKD"


def test_the_registers_are_twenty_flip_flops_on_one_clock():
    flops = [i for row in write_registers.ROWS for i in row if i[1] == "gm_dff"]
    assert len(flops) == 20
    assert all(ports["CLK"] == "CLK" for _, _, ports in flops)


def test_the_committed_write_path_sheet_is_the_generators():
    committed = (ROOT / "xschem" / "tb_write_path.sch").read_text()
    assert committed == benchgen.write_path_sheet(), "run python -m gosmatch.benchgen write_path > " \
                                                     "xschem/tb_write_path.sch"


def test_a_cell_placed_with_other_ports_is_refused():
    with pytest.raises(NetlistError, match="has ports A, B, C, Y"):
        placed("gm_nand3", "X1", {"A": "P", "B": "Q"})


@pytest.fixture(scope="module")
def paths(tmp_path_factory):
    cell = nand_cell("gm_nand3", ["A", "B", "C"])
    return DeviceCache(tmp_path_factory.mktemp("devices")).ensure(cell.devices())


def _nand(frame):
    cell = nand_cell("gm_nand3", ["A", "B", "C"])
    return LogicCell("probe", cell.ports, cell.slots, frame)


def test_a_row_narrower_than_its_slots_is_refused(paths):
    with pytest.raises(LayoutError, match="the slots need 3000 nm, more than the row's 2500 nm"):
        _nand(Frame(width=2500)).draw(paths)


def test_a_riser_for_a_net_the_row_lacks_is_refused(paths):
    with pytest.raises(RouteError, match="a riser is given for Z"):
        _nand(Frame(risers={"Z": 500})).draw(paths)


def test_a_track_across_for_a_net_the_row_lacks_is_refused(paths):
    with pytest.raises(RouteError, match="track across the row is given for Z"):
        _nand(Frame(through={"Z": 3210})).draw(paths)


def test_an_exit_without_a_riser_is_refused(paths):
    with pytest.raises(RouteError, match="A leaves at the right side but has no riser"):
        _nand(Frame(exits={"A": (5675, 5935)})).draw(paths)


def test_a_track_across_runs_the_full_width_and_keeps_others_off_its_height(paths):
    cell = _nand(Frame(width=3500, through={"B": 3210})).draw(paths)
    met2 = db.Region(cell.top.begin_shapes_rec(cell.layers["met2"])).merged()
    across = met2 & db.Region(db.Box(0, 3210 - 10, 3500, 3210 + 10))
    assert across.count() == 1 and across.bbox().width() == 3500
    assert cell.width == 3500 and HEIGHT == 6495


def _met3_xs(cell):
    return sorted({shape.bbox().center().x for shape in cell.top.shapes(cell.layers["met3"]).each()})


def test_a_found_riser_keeps_clear_of_a_riser_given_for_another_net(paths):
    # Y's riser where the router puts it alone; then A's riser is given at that x, and Y's must move
    # at least a riser pitch away from it, whichever of the two the router meets first
    alone = _met3_xs(_nand(Frame()).draw(paths))
    assert len(alone) == 1
    moved = _met3_xs(_nand(Frame(risers={"A": alone[0]})).draw(paths))
    print(f"Y alone at {alone[0]}, risers with A given there: {moved}")
    assert alone[0] in moved and len(moved) == 2
    assert abs(moved[0] - moved[1]) >= RISER_PITCH


def test_joined_risers_span_both_rows_and_a_missing_riser_fails(paths):
    rows = [_nand(Frame()).draw(paths) for _ in range(2)]
    top = CellLayout("gm_probe_pair")
    placements = stack(top, rows)
    x = _met3_xs(rows[0])[0]
    join_risers(top, rows, placements, (0, 1), x, "Y")
    met3 = db.Region(top.top.shapes(top.layers["met3"])).merged()
    print(f"joined met3 at {x}: {met3.bbox()}")
    assert met3.count() == 1 and met3.bbox().top > HEIGHT and met3.bbox().bottom < HEIGHT
    with pytest.raises(LayoutError, match="Z has no riser at 100 nm in row 0"):
        join_risers(top, rows, placements, (0, 1), 100, "Z")
