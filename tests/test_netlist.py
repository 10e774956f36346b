"""Cell description and SPICE writer"""

import pytest

from conftest import CASES
from gosmatch.check.matching import read_schematic
from gosmatch.devices import Device, Resistor
from gosmatch.netlist import Circuit, NetlistError


def pair_circuit():
    finger = Device("nfet_01v8", 1.0, 0.5, nf=2)
    circuit = Circuit("gm_pair_nfet", ["DA", "DB", "GA", "GB", "S", "VSS"])
    circuit.add("A", finger, "DA", "GA", "S", "VSS")
    circuit.add("B", finger, "DB", "GB", "S", "VSS")
    circuit.add("DUM", finger, "VSS", "VSS", "VSS", "VSS")
    return circuit


def test_match_line_is_written_above_ends():
    circuit = pair_circuit()
    circuit.match("pair", "VSS", ["A", "B", "DUM"])
    text = circuit.spice()
    print(text)
    assert text == (CASES / "matching_pair.spice").read_text()


def test_match_accepts_single_fingers(tmp_path):
    circuit = pair_circuit()
    circuit.match("pair", "VSS", ["XA_0", "XA_1", "B", "XDUM_1"])
    path = circuit.write_spice(tmp_path / "pair.spice")
    [group] = read_schematic(path, "gm_pair_nfet")
    print(f"read back {group.name} dummy={group.dummy} {[i.name for i in group.instances]}")
    assert (group.name, group.dummy) == ("pair", "VSS")
    assert [i.name for i in group.instances] == ["XA_0", "XA_1", "XB_0", "XB_1", "XDUM_1"]
    assert list(group.members) == ["DA", "DB"]


@pytest.mark.parametrize("group, dummy, instances, phrase", [
    ("pair", "VSS", ["A", "C"], "names C, which is no device"),
    ("pair", "VSS", ["XA_2"], "names XA_2, which is no device"),
    ("pair", "VSS", [], "has no instances"),
    ("pair", "VDD", ["A", "B"], "dummy net VDD"),
    ("pair", "VSS", ["A", "XA_0"], "names an instance twice"),
    ("two words", "VSS", ["A"], "must be one word"),
])
def test_match_refuses_a_bad_group(group, dummy, instances, phrase):
    circuit = pair_circuit()
    print(f"match {group!r} dummy={dummy} {instances}")
    with pytest.raises(NetlistError, match=phrase):
        circuit.match(group, dummy, instances)
    assert "gosmatch match" not in circuit.spice()


def test_group_is_matched_once():
    circuit = pair_circuit()
    circuit.match("pair", "VSS", ["A", "B"])
    with pytest.raises(NetlistError, match="matched twice"):
        circuit.match("pair", "VSS", ["DUM"])


def test_resistor_line_gives_the_extracted_length():
    circuit = Circuit("gm_test_divider", ["TOP", "MID", "VSS"])
    circuit.add_resistor("RA", Resistor(8.1, 4), "TOP", "MID", "VSS")
    text = circuit.spice()
    print(text)
    assert "XRA TOP MID VSS sky130_fd_pr__res_xhigh_po_0p35 L=33.990" in text
    assert circuit.device_count() == 1
    assert circuit.nets() == ["TOP", "MID", "VSS"]


def test_resistor_name_is_taken_once():
    circuit = Circuit("gm_test_divider", ["TOP", "MID", "VSS"])
    circuit.add_resistor("RA", Resistor(8.1, 4), "TOP", "MID", "VSS")
    with pytest.raises(NetlistError, match="RA is added twice"):
        circuit.add("RA", Device("nfet_01v8", 0.42, 0.15), "TOP", "MID", "VSS", "VSS")


def test_port_on_a_resistor_only_is_connected():
    circuit = Circuit("gm_test_divider", ["TOP", "MID", "BOTTOM"])
    circuit.add_resistor("RA", Resistor(8.1, 4), "TOP", "MID", "BOTTOM")
    circuit.check()
    loose = Circuit("gm_test_divider", ["TOP", "MID", "LOOSE"])
    loose.add_resistor("RA", Resistor(8.1, 4), "TOP", "MID", "TOP")
    with pytest.raises(NetlistError, match="LOOSE"):
        loose.check()
