"""NOR TCAM cell: two storage latches and two compare stacks"""

from ..devices import Device
from ..netlist import Circuit, Port

# starting sizes (W, L in um); the latch is the 8T cell's
SIZES = {
    "PU": ("pfet_01v8", 0.42, 0.15),
    "PD": ("nfet_01v8", 0.84, 0.15),
    "PG": ("nfet_01v8", 0.42, 0.15),
    "C": ("nfet_01v8", 1.00, 0.15),
}

PORTS = ["WL", "BLX", "BLBX", "BLY", "BLBY", "SL", "SLB", "ML", "VDD", "VSS"]

# latch: (true node, complement node, bit line of the true node, of the complement)
LATCHES = {"X": ("D1", "D1B", "BLX", "BLBX"), "Y": ("D0", "D0B", "BLY", "BLBY")}

# compare stack: (top gate on the ML side, bottom gate on the VSS side, midpoint)
STACKS = {"A": ("SLB", "D1", "MA"), "B": ("SL", "D0", "MB")}


def schematic_device(role):
    model, w, l = SIZES[role]
    return Device(model, w, l)


def describe():
    directions = {"WL": "in", "SL": "in", "SLB": "in", "ML": "inout"}
    circuit = Circuit("gm_tcam_cell", [Port(p, directions.get(p, "inout")) for p in PORTS])
    pu, pd, pg, compare = (schematic_device(r) for r in ("PU", "PD", "PG", "C"))
    for latch, (true, complement, bit, bit_bar) in LATCHES.items():
        circuit.add(f"PU{latch}1", pu, true, complement, "VDD", "VDD")
        circuit.add(f"PU{latch}2", pu, complement, true, "VDD", "VDD")
        circuit.add(f"PD{latch}1", pd, true, complement, "VSS", "VSS")
        circuit.add(f"PD{latch}2", pd, complement, true, "VSS", "VSS")
        circuit.add(f"PG{latch}1", pg, bit, "WL", true, "VSS")
        circuit.add(f"PG{latch}2", pg, bit_bar, "WL", complement, "VSS")
    for stack, (top, bottom, middle) in STACKS.items():
        circuit.add(f"C{stack}1", compare, "ML", top, middle, "VSS")
        circuit.add(f"C{stack}2", compare, middle, bottom, "VSS", "VSS")
    return circuit
