"""Keeper ratio of the hold bench against a calculation from one stack and the mirror at tt"""

import re

import pytest

from gosmatch.blocks import keeper_bias
from gosmatch.measure import KEEPER_HELD, report_keeper_hold

from test_second_method import netlist_bench
from test_second_method_sense import MODELS, localised, run

VDD = 1.8
AGREEMENT = 0.25

STACK = f"""* one compare stack in its most leaking state, drain held at vd
.lib {MODELS} tt
.options klu gmin=1e-15
.param vd=1.8
VVDD VDD 0 {VDD}
VD D 0 {{vd}}
XT D VDD M 0 sky130_fd_pr__nfet_01v8 W=1.000 L=0.150
XB M 0 0 0 sky130_fd_pr__nfet_01v8 W=1.000 L=0.150
.control
op
let idrain = -i(vd)
print idrain
.endc
.end
"""

MIRROR = f"""* the keepers' mirror fed with the replica's current, every output held at the keeper's level
.lib {MODELS} tt
.options klu gmin=1e-15
.include {{spice}}
VVDD VDD 0 {VDD}
IIN IN 0 {{current}}
VOUT OUT 0 {KEEPER_HELD * VDD}
XM IN OUT OUT OUT OUT OUT OUT OUT OUT VDD gm_mirror_pfet_keeper
.control
op
let iout = i(vout)
print v(in)
print iout
.endc
.end
"""


def printed(text, name):
    found = re.search(rf"(?m)^{re.escape(name)} = (\S+)$", text)
    assert found, f"ngspice printed no {name}"
    return float(found[1])


def stack_current(folder, drain):
    text = run(STACK.replace("vd=1.8", f"vd={drain:.6f}"), folder, "stack")
    return printed(text, "idrain")


def test_keeper_ratio_against_one_stack_and_the_mirror(built, tmp_path, capsys):
    root, _ = built
    spice = root / "spice" / "gm_mirror_pfet_keeper.spice"

    # the replica's drain sits at V_KPR, which its own current sets through the diode
    leaking = stack_current(tmp_path, VDD)
    drain = VDD
    for _ in range(3):
        replica = keeper_bias.STACKS * stack_current(tmp_path, drain)
        text = run(MIRROR.format(spice=spice, current=f"{replica:.6e}"), tmp_path, "mirror")
        drain = printed(text, "v(in)")
    outputs = printed(text, "iout")
    gain = outputs / keeper_bias.KEEPERS / replica
    calculated = gain * replica / (keeper_bias.STACKS * leaking)

    # the bench on the schematic cells
    deck = netlist_bench(root, "keeper_hold")
    bench = tmp_path / "bench"
    bench.mkdir()
    run(localised(deck), bench, "keeper_hold")
    figures = report_keeper_hold(bench)
    measured = float(figures["keeper_ratio"])
    with capsys.disabled():
        print(f"\none stack leaks {leaking * 1e12:.4f} pA at VDD; the replica draws {replica * 1e12:.4f} pA with "
              f"V_KPR at {drain:.4f} V (bench {figures['kpr_v']} V); the mirror gives {gain:.3f} times it to "
              f"each keeper; ratio {calculated:.3f} calculated, {measured:.3f} from the bench")
    assert calculated == pytest.approx(measured, rel=AGREEMENT)
