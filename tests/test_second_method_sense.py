"""Offset, reference and kickback benches against a second method at tt"""

import math
import os
import re
import subprocess
from pathlib import Path

import pytest

from gosmatch.measure import (MeasureError, decision, first_crossing, read_named, report_kickback, report_offset,
                              report_sense, report_vref, value_at)

from test_second_method import netlist_bench

MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
EXPECTED = ["HHHHHHHH", "MMMMMMMM", "HHHHMMMM"]


def run(deck_text, folder, name):
    """Run one deck with a single ngspice thread; return what it printed."""
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    deck = folder / f"{name}.spice"
    deck.write_text(deck_text)
    print(f"running ngspice on {deck.name}")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=1200)
    errors = [line for line in done.stdout.splitlines() if line.startswith("Error")]
    assert done.returncode == 0 and not errors, f"ngspice failed on {deck}: {errors or done.stdout[-2000:]}"
    return done.stdout


def localised(deck):
    """A netlisted bench that runs from any folder, on the schematic cells of the build."""
    return deck.read_text().replace("../spice/", str(deck.parent.parent / "spice") + "/")


@pytest.fixture(scope="module")
def benches(built):
    root, _ = built
    return {name: netlist_bench(root, name) for name in ("offset", "vref", "kickback", "sense")}


# offset: the bench's own bisection on an ideal comparator, then against a slow ramp

IDEAL = """* ideal comparator with an input offset of {offset} V
.subckt gm_sense_amp ML VREF SAE HIT MISS MATCH VDD VSS
BHIT HIT VSS V = (v(SAE, VSS) > 0.5 * v(VDD, VSS)) && (v(ML, VREF) > {offset}) ? v(VDD, VSS) : 0
BMISS MISS VSS V = (v(SAE, VSS) > 0.5 * v(VDD, VSS)) && (v(ML, VREF) <= {offset}) ? v(VDD, VSS) : 0
RMATCH MATCH VSS 1meg
.ends gm_sense_amp
"""


def ideal_deck(deck, offset):
    text = localised(deck)
    amplifier = re.search(r"(?m)^\.include .*/gm_sense_amp\.spice$", text)
    assert amplifier, "the offset deck includes no gm_sense_amp"
    return text.replace(amplifier[0], IDEAL.format(offset=offset))


@pytest.mark.parametrize("offset", [0.007, -0.007])
def test_bisection_finds_an_ideal_offset(benches, tmp_path, capsys, offset):
    run(ideal_deck(benches["offset"], offset), tmp_path, "ideal")
    figures = report_offset(tmp_path)
    found, bracket = float(figures["offset_mv"]), float(figures["offset_bracket_mv"])
    with capsys.disabled():
        print(f"\nideal comparator at {offset * 1e3:+.1f} mV: bisection {found:+.4f} mV, bracket {bracket:.4f} mV")
    assert abs(found - offset * 1e3) <= bracket / 2


def test_bisection_that_never_flips_fails(benches, tmp_path):
    run(ideal_deck(benches["offset"], 0.4), tmp_path, "ideal")
    with pytest.raises(MeasureError, match="never flips"):
        report_offset(tmp_path)


def test_bisection_with_a_garbled_output_fails(benches, tmp_path):
    run(ideal_deck(benches["offset"], 0.007), tmp_path, "ideal")
    path = tmp_path / "offset.txt"
    lines = path.read_text().splitlines()
    lines[3] = lines[3][: len(lines[3]) // 2]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="line 4"):
        report_offset(tmp_path)


SEED = 3
RAMP_SPAN = 0.004      # V either side of the bisection's offset
RAMP_STEP = 0.2e-3     # V a clock cycle
CYCLE = 4e-9           # SAE 2.9 ns high, 1.1 ns low


def ramp_deck(deck):
    """One mismatch sample: the bench's bisection, then ML - VREF ramped slowly through the trip point
    with SAE clocked, in the same session and so on the same sample."""
    text = localised(deck)
    text = re.sub(r"(?m)^\.lib (\S+) tt$", rf".lib \1 tt_mm\n.option seed={SEED}", text)
    assert "tt_mm" in text, "the offset deck loads no tt section"
    cycles = round(2 * RAMP_SPAN / RAMP_STEP)
    ramp = "\n".join([
        f"let start = (const.low + const.high) / 2 - {RAMP_SPAN}",
        "alterparam dv = $&start",
        f"alterparam slope = {RAMP_STEP / CYCLE:.6g}",
        "alterparam sae_width = 2.9n",
        f"alterparam sae_period = {CYCLE * 1e9:g}n",
        "reset",
        f"tran 20p {(cycles + 1) * CYCLE * 1e9:g}n",
        "wrdata ramp.txt v(ml) v(vref) v(sae) v(hit) v(miss) v(vdd)",
        ".endc"])
    head, tail = text.rsplit(".endc", 1)
    return head + ramp + tail


def ramp_trip(folder):
    """ML - VREF at the SAE edges between the last decided miss and the first decided hit after it."""
    table = read_named(folder / "ramp.txt", ["time", "v(ml)", "v(vref)", "v(sae)", "v(hit)", "v(miss)", "v(vdd)"])
    times, sae, vdd = table["time"], table["v(sae)"], table["v(vdd)"][0]
    last_miss = first_hit = None
    time = times[0]
    while True:
        edge = first_crossing(times, sae, 0.5 * vdd, time, times[-1], rising=True)
        if edge is None or edge + 2.85e-9 > times[-1]:
            break
        read = edge + 2.85e-9
        found = decision(value_at(times, table["v(hit)"], read), value_at(times, table["v(miss)"], read), vdd)
        difference = value_at(times, table["v(ml)"], edge) - value_at(times, table["v(vref)"], edge)
        if found == "miss" and first_hit is None:
            last_miss = difference
        elif found == "hit" and last_miss is not None and first_hit is None:
            first_hit = difference
        time = edge + 0.8 * CYCLE
    assert last_miss is not None and first_hit is not None, "the ramp never crossed from a miss to a hit"
    return (last_miss + first_hit) / 2, first_hit - last_miss


def test_offset_agrees_with_a_slow_ramp(benches, tmp_path, capsys):
    run(ramp_deck(benches["offset"]), tmp_path, "ramp")
    bisected = float(report_offset(tmp_path)["offset_mv"])
    trip, step = ramp_trip(tmp_path)
    with capsys.disabled():
        print(f"\nsample {SEED}: bisection {bisected:+.4f} mV, ramp {trip * 1e3:+.4f} mV "
              f"(decided steps {step * 1e3:.3f} mV apart)")
    assert abs(bisected - trip * 1e3) <= 1.0


# reference: capacitance, source resistance and wake-up against the parts

def parts_deck(length, cap):
    """One capacitor of the reference at the VREF level, and one leg of the divider."""
    lines = ["* reference parts", f".lib {MODELS} tt", ".options klu", ".param vdd=1.8",
             "VG G 0 dc {vdd/2} ac 1", f"XC 0 G 0 0 sky130_fd_pr__nfet_01v8 W={cap.w} L={cap.l}",
             "VR R 0 1", f"XR R 0 0 sky130_fd_pr__res_xhigh_po_0p35 L={length}",
             ".control", "op", "let leg = -1 / i(vr)", 'echo "leg $&leg"',
             "ac lin 1 1meg 1meg", "let cap = -imag(i(vg)) / (2 * pi * 1e6)", 'echo "cap $&cap"',
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def test_reference_agrees_with_its_parts(benches, tmp_path, capsys):
    from gosmatch.blocks.vref import CAPACITORS, LEG, ROLES
    run(localised(benches["vref"]), tmp_path, "vref")
    figures = {name: float(value) for name, value in report_vref(tmp_path).items()}
    printed = run(parts_deck(LEG.length, ROLES["cap"]), tmp_path, "parts")
    leg = float(re.search(r"(?m)^leg (\S+)$", printed)[1])
    cap = float(re.search(r"(?m)^cap (\S+)$", printed)[1])
    capacitance = len(CAPACITORS) * cap
    source = leg / 2
    settle = source * capacitance * math.log(100)
    with capsys.disabled():
        print(f"\nVREF {figures['vref_cap_pf']:.3f} pF against {len(CAPACITORS)} x {cap * 1e12:.3f} pF, "
              f"{figures['vref_source_kohm']:.1f} kOhm against half of {leg * 1e-3:.1f} kOhm, "
              f"wake-up {figures['vref_settle_ns']:.0f} ns against R C ln 100 = {settle * 1e9:.0f} ns")
    assert figures["vref_cap_pf"] == pytest.approx(capacitance * 1e12, rel=0.10)
    assert figures["vref_source_kohm"] == pytest.approx(source * 1e-3, rel=0.05)
    assert figures["vref_settle_ns"] == pytest.approx(settle * 1e9, rel=0.30)
    assert figures["vref_ratio_pct"] == pytest.approx(50, abs=0.5)


# kickback: the dip against the charge that the amplifiers draw from an ideal VREF

def charge_deck(deck):
    """The kickback bench with gm_vref replaced by an ideal source, its charge integrated in the first search."""
    text = localised(deck)
    text = re.sub(r"(?m)^xref .*$", "VIDEAL VREF 0 {vdd/2}", text)
    text = re.sub(r"(?m)^wrdata kickback\.txt .*$",
                  "let drawn = -integ(i(videal))\nwrdata charge.txt v(sae) v(vdd) drawn", text)
    return text


def timing_lines():
    """A meas line for each amplifier and search, from SAE to the output that should win, at 1.8 V."""
    lines = []
    for number, pattern in enumerate(EXPECTED):
        after = f"{0.9 + 4 * number:g}n"
        for index, want in enumerate(pattern):
            output = f"{'hit' if want == 'H' else 'miss'}{index}"
            lines.append(f"meas tran delay_{number}_{index} trig v(sae) val=0.9 td={after} rise=1 "
                         f"targ v({output}) val=0.9 td={after} rise=1")
    return lines


def test_kickback_dip_agrees_with_the_charge_drawn(benches, tmp_path, capsys):
    vref_folder = tmp_path / "vref"
    vref_folder.mkdir()
    run(localised(benches["vref"]), vref_folder, "vref")
    capacitance = float(report_vref(vref_folder)["vref_cap_pf"]) * 1e-12

    printed = run(localised(benches["kickback"]).replace(".endc", "\n".join(timing_lines()) + "\n.endc"),
                  tmp_path, "kickback")
    figures = report_kickback(tmp_path, EXPECTED)

    run(charge_deck(benches["kickback"]), tmp_path, "charge")
    table = read_named(tmp_path / "charge.txt", ["time", "v(sae)", "v(vdd)", "drawn"])
    times, sae, vdd = table["time"], table["v(sae)"], table["v(vdd)"][0]
    start = first_crossing(times, sae, 0.1 * vdd, times[0], times[-1], rising=True)
    top = first_crossing(times, sae, 0.9 * vdd, start, times[-1], rising=True)
    read = first_crossing(times, sae, 0.9 * vdd, top + 0.1e-9, times[-1], rising=False)
    # the charge the source gives up from the start of the SAE edge to its peak before the bench reads,
    # as SAE falls through 0.9 VDD, since the kick devices couple the start of the fall into VREF
    given = [value_at(times, table["drawn"], t) for t in times if start <= t <= read]
    dip = (max(given) - value_at(times, table["drawn"], start)) / capacitance
    delays = [float(value) for value in re.findall(r"(?m)^delay_\d+_\d+\s+=\s+(\S+)", printed)]
    with capsys.disabled():
        print(f"\nfirst search: bench dip {float(figures['dip_1_mv']):.2f} mV, charge over C "
              f"{dip * 1e3:.2f} mV; slowest decision {float(figures['sense_delay_ns']):.4f} ns, "
              f"by meas {max(delays) * 1e9:.4f} ns")
    assert len(delays) == 24
    assert float(figures["dip_1_mv"]) == pytest.approx(dip * 1e3, rel=0.25)
    assert float(figures["sense_delay_ns"]) == pytest.approx(max(delays) * 1e9, abs=0.005)


# sense: the bisection's trip against fresh single runs, and the decision times against ngspice's meas

def single_run_deck(deck, dv):
    """The sense bench as one run with ML0 floating dv from VREF, from a fresh start of ngspice."""
    text = localised(deck)
    text, count = re.subn(r"(?m)^\.param frac=.*$", f".param frac=0 follow=1 dv={dv:.6f} sae_width=4.5n", text)
    assert count == 1, "the sense deck sets no frac, follow and dv"
    control = "\n".join([".control", "tran 10p 4.7n", "meas tran vh find v(hit0) at=4.6n",
                          "meas tran vm find v(miss0) at=4.6n", "meas tran vs find v(vdd) at=4.6n", ".endc"])
    return re.sub(r"(?s)\.control.*\.endc", control, text)


def meas_lines(run):
    return "\n".join([f"meas tran delay_{run} trig v(sae) val=0.9 rise=1 targ v(miss0) val=0.9 rise=1",
                      f"wrdata sense_{run}.txt"])


def test_sense_trip_agrees_with_fresh_runs(benches, tmp_path, capsys):
    text = localised(benches["sense"])
    for run_name in ("miss", "weak"):
        text = text.replace(f"wrdata sense_{run_name}.txt", meas_lines(run_name), 1)
    printed = run(text, tmp_path, "sense")
    figures = report_sense(tmp_path)
    trip = float(figures["trip_mv"]) * 1e-3
    delays = {name: float(re.search(rf"(?m)^delay_{name}\s+=\s+(\S+)", printed)[1]) for name in ("miss", "weak")}

    found = {}
    for step in (-0.001, 0.001):
        folder = tmp_path / f"single_{step:+.3f}"
        folder.mkdir()
        single = run(single_run_deck(benches["sense"], trip + step), folder, "single")
        levels = [float(re.search(rf"(?m)^{name}\s+=\s+(\S+)", single)[1]) for name in ("vh", "vm", "vs")]
        found[step] = decision(*levels)
    with capsys.disabled():
        print(f"\nfloating trip {trip * 1e3:+.3f} mV by bisection; fresh runs 1 mV under and over decide "
              f"{found[-0.001]} and {found[0.001]}; decisions {figures['decision_ns']} and "
              f"{figures['decision_weak_ns']} ns, by meas {delays['miss'] * 1e9:.4f} and {delays['weak'] * 1e9:.4f} ns")
    assert found == {-0.001: "miss", 0.001: "hit"}
    assert float(figures["decision_ns"]) == pytest.approx(delays["miss"] * 1e9, abs=0.005)
    assert float(figures["decision_weak_ns"]) == pytest.approx(delays["weak"] * 1e9, abs=0.005)
    assert float(figures["decision_weak_level_mv"]) == pytest.approx(-45, abs=1)
