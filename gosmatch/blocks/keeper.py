"""Matchline precharge device and keeper, one row of the template a word"""

from ..cells.logic import Fet, LogicCell, Slot, nfet, pfet
from ..devices import Device
from ..netlist import Port

NAME = "gm_keeper"
PORTS = [Port("ML", "inout"), Port("PCLK", "in"), Port("KEEP", "in"), Port("VDD", "inout"),
         Port("VSS", "inout")]

# The precharge device is on while PCLK, the buffered clock, is low. KEEP is one output of the
# bias's mirror, so the keeper's current source stands in the mirror's common-centroid row and only
# the switch that lets go on a miss stands here. The switch is long because it passes the KEEP line's
# charge onto a falling ML until MLB turns it off; at 0.15 um that slowed a miss at ss_hot by 6 %,
# and 10 % with 20 fF of route, where 2 um passes the nanoamperes of the keeper and little more.
SWITCH = Device("pfet_01v8", 0.42, 2.0, gate="bottom")
SLOTS = [
    Slot(p=Fet("MP", pfet(1.0), ("VDD", "ML"), "PCLK")),
    Slot(Fet("MIN", nfet(0.42), ("VSS", "MLB"), "ML"), Fet("MIP", pfet(0.42), ("VDD", "MLB"), "ML")),
    Slot(p=Fet("MK", SWITCH, ("KEEP", "ML"), "MLB")),
]


def cell():
    return LogicCell(NAME, PORTS, SLOTS)


def describe():
    return cell().describe()


def devices():
    return cell().devices()


def draw(paths):
    return cell().draw(paths)
