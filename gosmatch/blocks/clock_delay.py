"""Delayed clock CLKD: the flip-flop's slave-stage replica, a chain as deep as the decoder plus one
inverter, and an AND with CLK"""

from ..cells.logic import BY_NAME, LogicCell, placed, port_nets
from ..netlist import Circuit, Port
from ..tiler import unit_labels

NAME = "gm_clkd"
PORTS = [Port("CLK", "in"), Port("CLKD", "out"), Port("VDD", "inout"), Port("VSS", "inout")]

# (logic cell, instance, port: net). The replica's QB falls one clock-to-Q and one inverter after
# CLK rises, as the registered address complements do; a NAND3 and an inverter follow, as in the
# decoder, then one inverter of margin, and the AND with CLK lets CLKD fall two gates after CLK.
STAGES = [
    ("gm_dff_replica", "XR", {"CLK": "CLK", "Q": "RQ", "QB": "RQB"}),
    ("gm_nand3", "XD1", {"A": "VDD", "B": "VDD", "C": "RQB", "Y": "D1"}),
    ("gm_inv_x1", "XD2", {"A": "D1", "Y": "D2"}),
    ("gm_inv_x1", "XD3", {"A": "D2", "Y": "D3"}),
    ("gm_nand2", "XA", {"A": "CLK", "B": "D3", "Y": "CLKDB"}),
    ("gm_inv_x4", "XB", {"A": "CLKDB", "Y": "CLKD"}),
]


def describe():
    circuit = Circuit(NAME, PORTS)
    described = {name: BY_NAME[name].describe() for name, _, _ in STAGES}
    for name, instance, nets in STAGES:
        circuit.instantiate(instance, described[name], port_nets(BY_NAME[name], nets))
    return circuit


def row():
    """The whole chain as one row of the template, drawn from the cells' own slots."""
    slots = []
    for name, instance, nets in STAGES:
        slots += placed(name, instance, nets)
    return LogicCell(NAME, PORTS, slots)


def devices():
    return row().devices()


def draw(paths):
    cell = row().draw(paths)
    unit_labels(cell)  # every port is labelled once
    return cell
