"""Matchline precharge device and keeper, one row of the template a word"""

from ..cells.logic import Fet, LogicCell, Slot, nfet, pfet
from ..netlist import Port

NAME = "gm_keeper"
PORTS = [Port("ML", "inout"), Port("PCLK", "in"), Port("KEEP", "in"), Port("VDD", "inout"),
         Port("VSS", "inout")]

# The precharge device is on while PCLK, the buffered clock, is low. KEEP is one output of the
# bias's mirror, so the keeper's current source stands in the mirror's common-centroid row and only
# the switch that lets go on a miss stands here.
SLOTS = [
    Slot(p=Fet("MP", pfet(1.0), ("VDD", "ML"), "PCLK")),
    Slot(Fet("MIN", nfet(0.42), ("VSS", "MLB"), "ML"), Fet("MIP", pfet(0.42), ("VDD", "MLB"), "ML")),
    Slot(p=Fet("MK", pfet(0.42), ("KEEP", "ML"), "MLB")),
]


def cell():
    return LogicCell(NAME, PORTS, SLOTS)


def describe():
    return cell().describe()


def devices():
    return cell().devices()


def draw(paths):
    return cell().draw(paths)
