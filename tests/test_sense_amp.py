"""Sense amplifier and reference blocks"""

import re
import shutil

import klayout.db as db
import pytest

from gosmatch.blocks import sense_amp, vref
from gosmatch.cells import SENSE_PAIR
from gosmatch.layout import LABEL_LAYERS, LAYERS, LayoutError, gds_labels, read_resistor

from conftest import CASES



BLOCKS = {"gm_sense_amp": sense_amp, "gm_vref": vref}


def test_ports_in_order():
    assert sense_amp.describe().port_names == ["ML", "VREF", "SAE", "HIT", "MISS", "MATCH", "VDD", "VSS"]
    assert vref.describe().port_names == ["EN", "VREF", "VDD", "VSS"]


@pytest.mark.parametrize("name", BLOCKS)
def test_spice_has_no_multiplier(built, name):
    root, _ = built
    text = (root / "spice" / f"{name}.spice").read_text()
    assert not re.search(r"\b(m|mult)\s*=", text, re.IGNORECASE)


@pytest.mark.parametrize("name", BLOCKS)
def test_labels_equal_ports(built, name):
    _, gds = built
    labels = gds_labels(gds[name], name)
    print(f"{name}: labels {labels}")
    assert sorted(labels) == sorted(BLOCKS[name].describe().port_names)


def test_halves_are_mirror_images():
    """Every device of the hit half has a twin in the miss half with the mirrored nets."""
    circuit = sense_amp.describe()
    left, right = sense_amp.HALVES["left"], sense_amp.HALVES["right"]
    twin = dict(zip(left.values(), right.values()))
    devices = {t.name: t for t in circuit.transistors}
    halves = [name for name in devices
              if not name.startswith(("MTB", "MN2", "MP2", "MR2", "MR4", "MKB", "MIM", "NR"))]
    print(f"hit half: {halves}")
    assert len(halves) * 2 == len(devices)
    for name in halves:
        device = devices[name]
        other = devices[next(twin[prefix] + name[len(prefix):] for prefix in sorted(twin, key=len, reverse=True)
                             if name.startswith(prefix))]
        nets = [twin.get(net, net) for net in (device.drain, device.gate, device.source, device.body)]
        assert device.device == other.device
        assert nets == [other.drain, other.gate, other.source, other.body], name


def test_kick_devices_hang_on_the_inputs():
    """Each input carries one device whose channel SAE opens, with both its diffusions on that input."""
    kicks = {t.name: t for t in sense_amp.describe().transistors if t.name.startswith("MK")}
    print(kicks)
    assert sorted(kicks) == ["MKA", "MKB"]
    for name, net in (("MKA", "ML"), ("MKB", "VREF")):
        kick = kicks[name]
        assert (kick.drain, kick.gate, kick.source, kick.body) == (net, "SAE", net, "VSS")
        assert kick.device == sense_amp.ROLES["kick"]


def test_amplifier_fits_two_word_pitches(built):
    """Two amplifiers side by side serve two words of the tile, so the block is at most 2 x 6.495 um tall."""
    _, gds = built
    layout = db.Layout()
    layout.read(str(gds["gm_sense_amp"]))
    width, height = layout.top_cell().dbbox().width(), layout.top_cell().dbbox().height()
    print(f"gm_sense_amp: {width:.2f} x {height:.2f} um")
    assert height <= 2 * 6.495


def test_input_pair_is_the_matched_primitive():
    circuit = sense_amp.describe()
    (pair,) = circuit.instances
    assert pair.circuit.name == SENSE_PAIR.name
    assert pair.nets == ("DA", "DB", "ML", "VREF", "S", "VSS")


def test_drawn_pair_is_the_checked_primitive(built):
    """The amplifier places the primitive's own layout, so make check-matching covers its pair."""
    _, gds = built
    amplifier, primitive = db.Layout(), db.Layout()
    amplifier.read(str(gds["gm_sense_amp"]))
    primitive.read(str(gds[SENSE_PAIR.name]))
    placed = amplifier.cell(f"{SENSE_PAIR.name}_unlabelled")
    assert placed is not None, "the amplifier holds no copy of the pair primitive"
    checked = 0
    for name, numbers in LAYERS.items():
        if name in LABEL_LAYERS.values():
            continue
        mine = db.Region(placed.begin_shapes_rec(amplifier.layer(*numbers)))
        theirs = db.Region(primitive.top_cell().begin_shapes_rec(primitive.layer(*numbers)))
        assert (mine ^ theirs).is_empty(), f"layer {name} of the placed pair differs from the primitive"
        checked += not theirs.is_empty()
    print(f"{checked} drawn layers compared")
    assert checked >= 8
    instances = [i for i in amplifier.top_cell().each_inst() if i.cell.name == placed.name]
    assert len(instances) == 1 and instances[0].trans == db.Trans()


def test_divider_legs_are_equal():
    circuit = vref.describe()
    legs = {r.name: r for r in circuit.resistors}
    print(legs)
    assert legs["RA"].device == legs["RB"].device
    assert (legs["RA"].a, legs["RA"].b, legs["RB"].a, legs["RB"].b) == ("RT", "VREF", "VREF", "RBOT")
    assert {r.body for r in legs.values()} == {"VSS"}


def test_reference_capacitors_hang_on_vref():
    caps = [t for t in vref.describe().transistors if t.name.startswith("MC")]
    area = sum(t.device.w * t.device.l for t in caps)
    print(f"{len(caps)} capacitors, {area:.0f} um2 of gate")
    assert all((t.gate, t.drain, t.source, t.body) == ("VREF", "VSS", "VSS", "VSS") for t in caps)
    assert all(t.device.model == "nfet_01v8" for t in caps)


def test_symbol_lists_every_port(built):
    root, _ = built
    text = (root / "xschem" / "gm_sense_amp.sym").read_text()
    pins = re.findall(r"\{name=(\S+) dir=(\w+)\}", text)
    assert [p for p, _ in pins] == sense_amp.describe().port_names
    assert dict(pins)["SAE"] == "in" and dict(pins)["MATCH"] == "out"


def test_missing_resistor_gds_is_an_error(tmp_path):
    with pytest.raises(LayoutError, match="resistor GDS .* is missing"):
        read_resistor(tmp_path / "absent.gds")


def test_garbled_resistor_gds_is_an_error(tmp_path):
    target = tmp_path / "resistor.gds"
    shutil.copy(CASES / "garbled_device.bin", target)
    with pytest.raises(LayoutError, match="unreadable"):
        read_resistor(target)


@pytest.mark.parametrize("heads", [1, 3])
def test_resistor_without_two_heads_is_an_error(tmp_path, heads):
    layout = db.Layout()
    top = layout.create_cell("gm_test_resistor")
    for index in range(heads):
        top.shapes(layout.layer(*LAYERS["li1"])).insert(db.Box(index * 1000, 0, index * 1000 + 350, 2000))
    layout.write(str(tmp_path / "resistor.gds"))
    with pytest.raises(LayoutError, match=f"has {heads} contact heads"):
        read_resistor(tmp_path / "resistor.gds")
