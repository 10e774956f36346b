"""Storage-cell and compare benches against a second method at tt, 1.8 V, 27 C"""

import os
import re
import subprocess
from pathlib import Path

import pytest

from gosmatch.cells.tcam import LATCHES, describe
from gosmatch.measure import butterfly, curve, read_table, report_compare, report_snm, report_write

ROOT = Path(__file__).resolve().parent.parent
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
VDD = 1.8


def netlist_bench(root, name):
    """Netlist xschem/tb_NAME.sch against the freshly built symbols into ROOT/benches."""
    folder = root / "benches"
    folder.mkdir(exist_ok=True)
    environment = dict(os.environ, GOSMATCH_BUILD=str(root))
    (Path(environment.get("HOME", root)) / ".xschem").mkdir(parents=True, exist_ok=True)
    print(f"netlisting xschem/tb_{name}.sch")
    done = subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(ROOT / "xschem/xschemrc"),
                           "--tcl", "set undo_type memory", "-o", str(folder), "-N", f"{name}.spice",
                           str(ROOT / f"xschem/tb_{name}.sch")], capture_output=True, text=True, timeout=120,
                          env=environment)
    if not (folder / f"{name}.spice").is_file():
        pytest.fail(f"xschem wrote no netlist for tb_{name}: {done.stdout[-1000:]} {done.stderr[-1000:]}")
    return folder / f"{name}.spice"


@pytest.fixture(scope="module")
def decks(built):
    """The snm and write testbenches netlisted against the freshly built symbols."""
    root, _ = built
    for name in ("snm", "write"):
        netlist_bench(root, name)
    return root / "benches"


def ngspice(deck, folder):
    print(f"running ngspice on {deck.name}")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=600)
    errors = [line for line in done.stdout.splitlines() if line.startswith("Error")]
    assert done.returncode == 0 and not errors, f"ngspice failed on {deck}: {errors or done.stdout[-2000:]}"
    return done.stdout


def noise_source_deck():
    """The TCAM cell with a DC source in series with each inverter input, both adverse to the stored states.

    Copy HIGH starts with both true nodes at 1 and copy LOW with both at 0. Raising vn pushes each latch
    of each copy towards its other state, and the vn at which it flips is the static noise margin of that lobe.
    """
    circuit = describe()
    inputs = {}
    for latch, (true, complement, _, _) in LATCHES.items():
        inputs.update({f"PU{latch}1": complement, f"PD{latch}1": complement, f"PU{latch}2": true, f"PD{latch}2": true})
    lines = ["* hold SNM by series noise sources", f".lib {MODELS} tt", ".options klu", f".param vdd={VDD}"]
    nodesets = []
    for copy, sign in (("high", 1), ("low", -1)):
        for device in circuit.transistors:
            gate = f"{inputs[device.name]}IN" if device.name in inputs else device.gate
            nets = [f"{net}_{copy}" if net not in ("VDD", "VSS") else net
                    for net in (device.drain, gate, device.source, device.body)]
            lines.append(f"X{device.name}_{copy} {' '.join(nets)} {device.device.spice_model} "
                         f"W={device.device.w} L={device.device.l}")
        for true, complement, bit, bit_bar in LATCHES.values():
            lines += [f"E{complement}_{copy} {complement}IN_{copy} {complement}_{copy} vn 0 {sign}",
                      f"E{true}_{copy} {true}IN_{copy} {true}_{copy} vn 0 {-sign}",
                      f"V{bit}_{copy} {bit}_{copy} 0 {{vdd}}", f"V{bit_bar}_{copy} {bit_bar}_{copy} 0 {{vdd}}"]
            high, low = (true, complement) if sign > 0 else (complement, true)
            nodesets += [f"v({high}_{copy})={{vdd}}", f"v({low}_{copy})=0"]
        lines += [f"VWL_{copy} WL_{copy} 0 0", f"VSL_{copy} SL_{copy} 0 0", f"VSLB_{copy} SLB_{copy} 0 0",
                  f"VML_{copy} ML_{copy} 0 {{vdd}}"]
    probes = [f"v({node}_{copy})" for copy in ("high", "low") for true, complement, _, _ in LATCHES.values()
              for node in (true, complement)]
    lines += ["VVDD VDD 0 {vdd}", "VVSS VSS 0 0", "VN vn 0 0", f".nodeset {' '.join(nodesets)}",
              ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
              f"dc vn 0 {VDD / 2} 0.5m", f"wrdata noise.txt {' '.join(probes)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def flip_point(sweep, starts_high, starts_low):
    """First swept value at which the node that starts high reaches the other one."""
    for index in range(1, len(sweep)):
        before = starts_high[index - 1] - starts_low[index - 1]
        after = starts_high[index] - starts_low[index]
        if after <= 0 < before:
            return sweep[index - 1] + (sweep[index] - sweep[index - 1]) * before / (before - after)
    raise AssertionError("the latch never flipped")


def test_butterfly_agrees_with_series_noise_sources(decks, tmp_path, capsys):
    ngspice(decks / "snm.spice", tmp_path)
    lobes = {latch: butterfly(curve(tmp_path, f"hold_{latch}", "q"), curve(tmp_path, f"hold_{latch}", "qb"))
             for latch in ("x", "y")}

    deck = tmp_path / "noise.spice"
    deck.write_text(noise_source_deck())
    ngspice(deck, tmp_path)
    sweep, x_high, xb_high, y_high, yb_high, x_low, xb_low, y_low, yb_low = read_table(tmp_path / "noise.txt", 9)
    noise = {"x": (flip_point(sweep, x_high, xb_high), flip_point(sweep, xb_low, x_low)),
             "y": (flip_point(sweep, y_high, yb_high), flip_point(sweep, yb_low, y_low))}
    hold = report_snm(tmp_path, ["hold_x", "hold_y"], worst="hold")["hold"]
    worst_noise = min(min(pair) for pair in noise.values())
    with capsys.disabled():
        for latch, (high, low) in lobes.items():
            print(f"\nlatch {latch.upper()}: butterfly lobes {high * 1e3:.1f} and {low * 1e3:.1f} mV, "
                  f"noise sources {noise[latch][0] * 1e3:.1f} and {noise[latch][1] * 1e3:.1f} mV")
        print(f"hold_snm_mv {hold * 1e3:.1f} against {worst_noise * 1e3:.1f} mV by noise sources")
    for latch in ("x", "y"):
        assert lobes[latch][0] == pytest.approx(noise[latch][0], rel=0.10)
        assert lobes[latch][1] == pytest.approx(noise[latch][1], rel=0.10)
    assert hold == pytest.approx(worst_noise, rel=0.10)


def ramp_deck(dc_deck, ramp_us):
    """The write testbench with its DC sweep replaced by a slow transient ramp of the bit line."""
    text = dc_deck.read_text()
    text = re.sub(r"(?m)^VBLSWEEP .*$", f"VBLSWEEP BLSWEEP 0 PWL(0 {{vdd}} 100n {{vdd}} {ramp_us + 0.1:g}u -0.3)", text)
    text = re.sub(r"(?m)^\.nodeset ", ".ic ", text)
    text = re.sub(r"(?s)\.control.*?\.endc", "\n".join([
        ".control", f"tran 2n {ramp_us + 0.1:g}u",
        *(f"meas tran time_{instance}_{node} when v(x{instance}.{node})=v(x{instance}.{node}b)"
          for instance in ("a", "b") for node in ("d1", "d0")),
        *(f"meas tran ramp_{latch}_{side}_trip find v(blsweep) at=time_{instance}_{node}"
          for latch, node in (("x", "d1"), ("y", "d0")) for side, instance in (("bl", "a"), ("blb", "b"))),
        ".endc"]), text)
    return text.replace("../spice/", str(dc_deck.parent.parent / "spice") + "/")


def test_write_trip_agrees_with_a_slow_ramp(decks, tmp_path, capsys):
    ngspice(decks / "write.spice", tmp_path)
    trips = report_write(tmp_path, ["write_x", "write_y"])

    deck = tmp_path / "ramp.spice"
    deck.write_text(ramp_deck(decks / "write.spice", ramp_us=20))
    printed = ngspice(deck, tmp_path)
    ramp = {name: float(value) for name, value in re.findall(r"(?m)^(ramp_\w+)\s*=\s*(\S+)", printed)}
    margin = min(min(pair) for pair in trips.values())
    with capsys.disabled():
        for latch in ("x", "y"):
            trip_bl, trip_blb = trips[f"write_{latch}"]
            ramp_bl, ramp_blb = ramp[f"ramp_{latch}_bl_trip"], ramp[f"ramp_{latch}_blb_trip"]
            print(f"\nlatch {latch.upper()}: DC trip {trip_bl * 1e3:.1f} and {trip_blb * 1e3:.1f} mV, "
                  f"20 us ramp {ramp_bl * 1e3:.1f} and {ramp_blb * 1e3:.1f} mV")
        print(f"write_margin_mv {margin * 1e3:.1f} against {min(ramp.values()) * 1e3:.1f} mV by the ramp")
    for latch in ("x", "y"):
        trip_bl, trip_blb = trips[f"write_{latch}"]
        assert trip_bl == pytest.approx(ramp[f"ramp_{latch}_bl_trip"], rel=0.10)
        assert trip_blb == pytest.approx(ramp[f"ramp_{latch}_blb_trip"], rel=0.10)
    assert margin == pytest.approx(min(ramp.values()), rel=0.10)


@pytest.fixture(scope="module")
def compare_deck(built):
    """The compare testbench netlisted against the freshly built gm_tcam_cell."""
    root, _ = built
    return netlist_bench(root, "compare")


# ML levels from 0.2 VDD to VDD
LEVELS = [round(VDD * (0.2 + 0.05 * step), 3) for step in range(17)]


def stack_deck(cell_spice, precharge):
    """Stack B of a cell holding 0 under key 1, and an off precharge device, each with its ML forced.

    WL stays high with the bit lines driven, so that the DC solution keeps D0 at VDD.
    """
    lines = ["* compare stack current and ML capacitance", f".lib {MODELS} tt", ".options klu",
             f".include {cell_spice}",
             f".param vdd={VDD}",
             "XCELL VDD VSS VDD VDD VSS VDD VSS ML VDD VSS gm_tcam_cell",
             f"XPRE MLP VDD VDD VDD {precharge}",
             "VVDD VDD 0 {vdd}", "VVSS VSS 0 0", "VML ML 0 dc {vdd} ac 1", "VMLP MLP 0 dc {vdd} ac 1",
             ".control", f"foreach level {' '.join(f'{level:g}' for level in LEVELS)}",
             "alter vml dc = $level", "alter vmlp dc = $level", "op",
             "let current = -i(vml)", "let stored = v(xcell.d0)", 'echo "current $level $&current $&stored"',
             "ac lin 1 1meg 1meg",
             "let cell = -imag(i(vml)) / (2 * pi * 1e6)", "let precharge = -imag(i(vmlp)) / (2 * pi * 1e6)",
             'echo "capacitance $level $&cell $&precharge"', "end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def test_discharge_agrees_with_stack_current(compare_deck, tmp_path, capsys):
    ngspice(compare_deck, tmp_path)
    bench = float(report_compare(tmp_path)["discharge_s0_k1_ns"]) * 1e-9

    # take the ML capacitor and the precharge device of the case from the bench
    netlist = compare_deck.read_text()
    capacitor = re.search(r"(?m)^CML_S0_K1 ML_S0_K1 0 ([0-9.]+)f m=1$", netlist)
    device = re.search(r"(?m)^XMPRE_S0_K1 ML_S0_K1 PREB VDD VDD (.+) m=1$", netlist)
    assert capacitor and device, "the compare deck has no ML capacitor or precharge device for stored 0, key 1"
    print(f"ML capacitor {capacitor[1]} fF, precharge device {device[1]}")

    deck = tmp_path / "stack.spice"
    deck.write_text(stack_deck(compare_deck.parent.parent / "spice/gm_tcam_cell.spice", device[1]))
    printed = ngspice(deck, tmp_path)
    currents = {float(level): (float(current), float(stored)) for level, current, stored
                in re.findall(r"(?m)^current (\S+) (\S+) (\S+)$", printed)}
    capacitances = {float(level): (float(cell), float(precharge)) for level, cell, precharge
                    in re.findall(r"(?m)^capacitance (\S+) (\S+) (\S+)$", printed)}
    assert sorted(currents) == sorted(capacitances) == LEVELS, "the stack deck left out an ML level"
    assert all(stored > 0.95 * VDD for _, stored in currents.values()), "D0 did not stay high"

    # load at each ML level: the capacitor, the cell's drains on ML and the precharge drain
    load = {level: float(capacitor[1]) * 1e-15 + sum(capacitances[level]) for level in LEVELS}
    for level in LEVELS:
        cell, precharge = capacitances[level]
        print(f"ML {level:.2f} V: stack {currents[level][0] * 1e6:.1f} uA, cell {cell * 1e15:.2f} fF, "
              f"precharge {precharge * 1e15:.2f} fF, load {load[level] * 1e15:.2f} fF")

    # add up C dV / I from VDD down to 0.2 VDD, trapezoids on C / I
    hand = sum((high - low) * (load[low] / currents[low][0] + load[high] / currents[high][0]) / 2
               for low, high in zip(LEVELS, LEVELS[1:]))
    with capsys.disabled():
        print(f"\nstored 0, key 1: bench {bench * 1e9:.4f} ns, C dV / I {hand * 1e9:.4f} ns")
    assert bench == pytest.approx(hand, rel=0.25)
