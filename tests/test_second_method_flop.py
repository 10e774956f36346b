"""Flop bench against a second method at tt: a fixed grid of D edges, and ngspice's own measures"""

import re

import pytest

from gosmatch.measure import FLOP_MAIN, FLOP_TRIALS, edge_search, flop_main, read_named

from test_second_method import netlist_bench
from test_second_method_sense import localised, run

GRID_START = 1.8e-9
GRID_STEP = 20e-12
GRID_POINTS = 21

# ngspice measures of the first run, each against the figure that gosmatch.measure reads
MEASURES = {
    "inv_fo4_fall": "trig v(fi) val=$&half rise=1 targ v(fo) val=$&half fall=1",
    "inv_fo4_rise": "trig v(fi) val=$&half fall=1 targ v(fo) val=$&half rise=1",
    "nand3_a_rise": "trig v(na) val=$&half fall=1 targ v(ny) val=$&half rise=1",
    "nand3_c_fall": "trig v(nc) val=$&half rise=1 targ v(ny) val=$&half fall=3",
    "replica_rise": "trig v(clk) val=$&half td=1.9n rise=1 targ v(rq) val=$&half td=1.9n rise=1",
    "replica_fall": "trig v(clk) val=$&half td=1.9n fall=1 targ v(rq) val=$&half td=1.9n fall=1",
}


def sweep_deck(deck):
    """The bench's first run and its setup search for D rising, then the same trial at a fixed grid of D edges."""
    text = localised(deck)
    text, count = re.subn(r"(?m)^let searches = 4$", "let searches = 1", text)
    assert count == 1, "the flop deck has no 'let searches = 4' line"
    anchor = re.search(r"(?m)^meas tran cq_fall .*$", text)
    assert anchor, "the flop deck measures no cq_fall"
    extra = "\n".join(f"meas tran m_{name} {measure}" for name, measure in MEASURES.items())
    text = text[:anchor.end()] + "\n" + extra + text[anchor.end():]

    sweep = "\n".join([
        "setplot const",
        f"let grid = {GRID_POINTS}",
        *(f"let {name} = vector(grid) * 0" for name in FLOP_TRIALS),
        "let k = 0",
        "while k < grid",
        f"  let const.edge = {GRID_START} + {GRID_STEP} * const.k",
        "  let edge = const.edge",
        "  let mark = const.half",
        "  alterparam tb = $&edge",
        "  reset",
        "  tran 20p 3.6n",
        "  meas tran tc when v(clk)=$&mark rise=2",
        "  meas tran td when v(d)=$&mark cross=last",
        "  meas tran vs find v(vdd) at=3.5n",
        "  let check = tc + 1.1 * const.push",
        "  meas tran vq find v(q) at=$&check",
        "  meas tran vl find v(q) at=3.5n",
        "  let const.trial[const.k] = const.edge",
        "  let const.tclk[const.k] = tc",
        "  let const.tdata[const.k] = td",
        "  let const.early[const.k] = vq",
        "  let const.late[const.k] = vl",
        "  let const.level[const.k] = vs",
        "  let const.k = const.k + 1",
        "end",
        "setplot const",
        "let run = vector(grid)",
        "setscale run",
        f"wrdata sweep.txt {' '.join(FLOP_TRIALS)}",
        ".endc"])
    start = text.index("* clock stopped high")
    end = text.index(".endc", start)
    return text[:start] + sweep + text[end + len(".endc"):]


@pytest.fixture(scope="module")
def swept(built, tmp_path_factory):
    root, _ = built
    folder = tmp_path_factory.mktemp("flop")
    printed = run(sweep_deck(netlist_bench(root, "flop")), folder, "sweep")
    return folder, printed


def test_setup_agrees_with_a_grid_of_data_edges(swept, capsys):
    folder, _ = swept
    bisected, step = edge_search(read_named(folder / "flop_setup_rise.txt", FLOP_TRIALS), 1, "setup")
    grid = read_named(folder / "sweep.txt", FLOP_TRIALS)
    rows = list(zip(*(grid[name] for name in FLOP_TRIALS)))
    passes = [early > level / 2 and late > level / 2 for _, _, _, early, late, level in rows]
    print("grid:", [(round((clock - data) * 1e12, 1), ok) for (_, clock, data, *_), ok in zip(rows, passes)])

    # early edges pass and late ones fail, with one change of state along the grid
    assert passes[0] and not passes[-1], "the grid does not bracket the setup time"
    changes = [i for i in range(1, len(passes)) if passes[i] != passes[i - 1]]
    assert len(changes) == 1, f"the grid passes and fails more than once: {passes}"
    _, clock, data, *_ = rows[changes[0] - 1]
    found = clock - data
    with capsys.disabled():
        print(f"\nsetup for D rising at tt: bisection {bisected * 1e12:.2f} ps (step {step * 1e12:.2f} ps), "
              f"grid {found * 1e12:.2f} ps (step {GRID_STEP * 1e12:.0f} ps)")
    assert abs(found - bisected) <= GRID_STEP


def test_first_run_delays_agree_with_ngspice_measures(swept, capsys):
    folder, printed = swept
    found = flop_main(read_named(folder / "flop_main.txt", FLOP_MAIN))
    measured = {name: float(value) for name, value in re.findall(r"(?m)^(\w+)\s*=\s*(\S+)", printed)}
    pairs = {"clock_to_q_rise": "cq_rise", "clock_to_q_fall": "cq_fall"}
    pairs |= {name: f"m_{name}" for name in MEASURES}
    for figure, measure in pairs.items():
        assert measure in measured, f"ngspice printed no {measure}"
        with capsys.disabled():
            print(f"{figure}: {found[figure] * 1e12:.2f} ps, ngspice {measured[measure] * 1e12:.2f} ps")
        assert found[figure] == pytest.approx(measured[measure], abs=1e-12)
