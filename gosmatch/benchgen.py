"""Testbench sheets too long to draw by hand, written from the blocks' port lists and the sequence
that the measurement reads back

    python -m gosmatch.benchgen write_path          print xschem/tb_write_path.sch
    python -m gosmatch.benchgen keeper              print xschem/tb_keeper.sch
    python -m gosmatch.benchgen keeper_hold         print xschem/tb_keeper_hold.sch
"""

import argparse
import re
import sys

from . import measure
from .blocks import bitline_drivers, clock_delay, core_array, keeper, keeper_bias, wordline_decoder, write_registers

HEADER = "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"


def _escape(text):
    return text.replace("\\", "\\\\").replace("{", "\\{").replace("}", "\\}").replace('"', '\\"')


def _text(words, x, y, size):
    return f"T {{{_escape(words)}}} {x} {y} 0 0 {size} {size} {{}}\n"


def _code(name, x, y, lines):
    return f'C {{code_shown.sym}} {x} {y} 0 0 {{name={name} only_toplevel=false value="\n{_escape(chr(10).join(lines))}\n"}}\n'


def _flat(port):
    """A deck net for a block port: the brackets of a bus bit dropped, as ngspice reads them as an index."""
    return re.sub(r"\[(\d+)\]", r"\1", port)


def _instance(name, block, nets):
    """An instance line, every port on the net that nets gives, else on the port's own name without brackets."""
    ports = [port.name for port in block.describe().ports]
    return f"{name} {' '.join(nets.get(p, _flat(p)) for p in ports)} {block.NAME}"


# the tile's clock buffer: the CLK source through an x4 and an x16 inverter
CLOCK_BUFFER = ["xck1 CLK_SRC CLKN VDD VSS gm_inv_x4", "xck2 CLKN CLK VDD VSS gm_inv_x16"]


def _points(points):
    """A PWL source through (time in s, level) points."""
    return "PWL(" + " ".join(f"{time * 1e9:g}n {level}" for time, level in points) + ")"


def _pwl(values, vdd="vdd"):
    """A source held at values[0] from the start and moved to values[k] at the falling edge before cycle k."""
    points = [f"0 {{{values[0]}*{vdd}}}"]
    for k, (edge, *_rest) in enumerate(measure.write_schedule()[1:], start=1):
        change = edge - measure.WRITE_PERIOD + measure.WRITE_HIGH
        points.append(f"{change * 1e9:g}n {{{values[k - 1]}*{vdd}}}")
        points.append(f"{(change + measure.WRITE_RAMP) * 1e9:g}n {{{values[k]}*{vdd}}}")
    return f"PWL({' '.join(points)})"


def write_path_sheet():
    schedule = measure.write_schedule()
    bits, words = measure.WRITE_BITS, measure.WRITE_WORDS
    inputs = {"WE": [we for _, we, _, _ in schedule]}
    for i in range(3):
        inputs[f"WADDR{i}"] = [(address >> i) & 1 for _, _, address, _ in schedule]
    for j in range(bits):
        stored = [measure.STORED[data[j]] for _, _, _, data in schedule]
        inputs[f"DATA{j}"] = [int(d1 == 1) for d1, _ in stored]
        inputs[f"CARE{j}"] = [int((d1, d0) != (0, 0)) for d1, d0 in stored]
    end = schedule[-1][0] + measure.WRITE_PERIOD

    netlist = [
        ".param vdd=1.8",
        ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt",
        ".options klu",
    ] + [f".include ../spice/{cell}.spice" for cell in ("gm_inv_x4", "gm_inv_x16", write_registers.NAME,
                                                        clock_delay.NAME, wordline_decoder.NAME,
                                                        bitline_drivers.NAME, core_array.NAME)] + [
        "VVDD VDD 0 {vdd}",
        "VVSS VSS 0 0",
        f"VCLK CLK_SRC 0 PULSE(0 {{vdd}} {measure.WRITE_FIRST_EDGE * 1e9:g}n 50p 50p "
        f"{measure.WRITE_HIGH * 1e9 - 0.05:g}n {measure.WRITE_PERIOD * 1e9:g}n)",
        "* the clock buffer that the tile will have",
    ] + CLOCK_BUFFER + [
        "* inputs, each moved at a falling edge",
    ] + [f"V{name} {name} 0 {_pwl(values)}" for name, values in inputs.items()] + [
        "* the blocks of the write path on the core array",
        _instance("xreg", write_registers, {f"WADDR[{i}]": f"WADDR{i}" for i in range(3)}
                  | {f"{n}[{j}]": f"{n}_{j}" for j in range(bits) for n in bitline_drivers.INPUTS}),
        _instance("xclkd", clock_delay, {}),
        _instance("xdec", wordline_decoder, {"WE": "WER"}),
        _instance("xbl", bitline_drivers, {"WE": "WER"} | {f"{n}[{j}]": f"{n}_{j}" for j in range(bits)
                                                           for n in bitline_drivers.INPUTS}),
        "* every matchline stays precharged and every search line low: no path discharges an ML in a write",
        _instance("xarr", core_array, {f"ML[{w}]": "VDD" for w in range(words)}
                  | {f"{n}[{j}]": "VSS" for n in ("SL", "SLB") for j in range(bits)}),
        "* every cell holds 1 in both latches before the first write",
    ]
    d1, d0 = measure.WRITE_INITIAL
    for w in range(words):
        levels = []
        for b in range(bits):
            for node, level in (("d1", d1), ("d1b", 1 - d1), ("d0", d0), ("d0b", 1 - d0)):
                levels.append(f"v(xarr.x{w}_{b}.{node})={{{level}*vdd}}")
        netlist.append(".ic " + " ".join(levels))

    control = [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        "* 10 ps, since at 20 ps the highest unaddressed word line moved by 2 % of its height at ff_cold",
        f"tran 10p {end * 1e9:g}n",
        "wrdata write_path.txt " + " ".join(measure.WRITE_MAIN[1:]),
    ]
    for w in range(words):
        names = measure.write_word_columns(w)[1:]
        for name in names:
            node, word, bit = name.split("_")
            control.append(f"let {name} = v(xarr.x{word}_{bit}.{node})")
        control.append(f"wrdata write_path_word{w}.txt " + " ".join(names))
    control += ["rusage all > rusage.txt", ".endc"]

    cycles = "; ".join(f"{'write' if we else 'no write'} word {address} with {data} (bit 0 first)"
                       for _, we, address, data in schedule[1:])
    return (HEADER
            + _text("Write path of the tile on the core array: gm_write_regs, gm_clkd, gm_wl_decoder and "
                    "gm_bl_driver8 driving gm_tcam_array8x8", -360, -420, 0.5)
            + _text("Generated by python -m gosmatch.benchgen write_path from the blocks' ports and the sequence "
                    "in gosmatch/measure.py; do not edit by hand.", -360, -380, 0.3)
            + _text(f"CLK period {measure.WRITE_PERIOD * 1e9:g} ns, every input moved at a falling edge. A first "
                    f"edge loads WE low, then: {cycles}. The latches are read at the end of every cycle.",
                    -360, -355, 0.3)
            + _code("netlist", -360, -300, netlist)
            + _code("control", 900, -300, control))


def _one_word(stored, lines, word_line="VSS", bit_lines=("VDD",) * 4):
    """The netlist of one ML as the tile holds it: eight gm_tcam_cell on it with their latches set by
    initial conditions, the extracted amplifier, the precharge device and keeper of the word, the bias,
    and the precharge branch of the clock buffer loaded with the other seven words' precharge devices.

    stored gives each bit's (D1, D0); lines gives each bit's SL and SLB source values; word_line and
    bit_lines (BLX, BLBX, BLY, BLBY) are the nets of every cell's write port."""
    bits = measure.KEEPER_BITS
    netlist = [
        ".param vdd=1.8 clk0=0 nokeep=0 force=0 mlforce=1 wlon=0 cut=0",
        ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt",
        "* gmin and abstol stay far under a stack's leakage, which is about 0.05 pA at -40 C: the default",
        "* 1 pS across each junction would pass 2 pA at 1.8 V and swamp the replica and the ML alike, and",
        "* with the default 1 pA current tolerance the ML's leakage at tt moved by a tenth between two",
        "* netlists of the same circuit",
        ".options klu gmin=1e-15 abstol=1e-16",
    ] + [f".include ../spice/{cell}.spice" for cell in ("gm_inv_x4", "gm_inv_x16", "gm_tcam_cell", "gm_sense_amp",
                                                        keeper.NAME, keeper_bias.NAME)] + [
        "VVDD VDD 0 {vdd}",
        "VVSS VSS 0 0",
        "* the clock buffer of the write-path bench, and its branch to the precharge devices",
        f"VCLK CLK_SRC 0 {_keeper_clock()}",
    ] + CLOCK_BUFFER + [
        "xck3 CLKN PCLK VDD VSS gm_inv_x4",
        "* PCLK's route from the clock buffer and along the column of eight words, a budget until the tile",
        f"CPCLK PCLK 0 {measure.KEEPER_PCLK_WIRE * 1e15:g}f",
        "* the word: eight cells on one ML",
    ]
    for bit in range(bits):
        netlist.append(f"xc{bit} {word_line} {' '.join(bit_lines)} SL{bit} SLB{bit} ML VDD VSS gm_tcam_cell")
    netlist += [
        "* the amplifier in reset, SAE low, as a load on ML",
        "VVREF VREF 0 {vdd/2}",
        "xsa ML VREF VSS HIT MISS MATCH VDD VSS gm_sense_amp",
        _instance("xk0", keeper, {"KEEP": "KEEPW"}),
        "* the KEEP line from the bias to the word, on its route's budget until the tile; cut it and the",
        "* keeper's switch holds no more than its own node",
        ".model tie sw vt=0.5 vh=0.1 ron=1 roff=1e15",
        "VJOIN JOIN 0 {1-cut}",
        "SJOIN KEEPW KEEP0 JOIN 0 tie",
        f"CKEEP0 KEEP0 0 {measure.KEEPER_LINE_WIRE * 1e15:g}f",
        "* the other seven words' precharge devices on PCLK, their MLs matched at VDD",
    ] + [_instance(f"xk{w}", keeper, {"ML": "VDD", "KEEP": f"KEEP{w}"}) for w in range(1, measure.WRITE_WORDS)] + [
        _instance("xb", keeper_bias, {f"KEEP[{k}]": f"KEEP{k}" for k in range(keeper_bias.KEEPERS)}),
        "* without the keeper: KPR tied to VDD, so the same devices load ML and no current is mirrored",
        "VNOKEEP NOKEEP 0 {nokeep}",
        "SNOKEEP KPR VDD NOKEEP 0 tie",
        "* ML held by a source for the DC currents, open otherwise",
        "VFORCE FORCE 0 {force}",
        "VMLF MLF 0 {mlforce*vdd}",
        "SFORCE MLF ML FORCE 0 tie",
        "* search lines",
    ]
    for bit in range(bits):
        netlist.append(f"VSL{bit} SL{bit} 0 {lines[bit][0]}")
        netlist.append(f"VSLB{bit} SLB{bit} 0 {lines[bit][1]}")
    levels = []
    for bit, (d1, d0) in enumerate(stored):
        for node, level in (("d1", d1), ("d1b", 1 - d1), ("d0", d0), ("d0b", 1 - d0)):
            levels.append(f"v(xc{bit}.{node})={{{level}*vdd}}")
    netlist.append(".ic " + " ".join(levels))
    return netlist


def _keeper_clock():
    """The CLK source: low from the start (high when clk0 is 1, for the DC runs), one evaluation, one
    precharge phase and the next rising edge; the hold bench's run ends before it falls."""
    low, high = "{clk0*vdd}", "{vdd}"
    edge, ramp = measure.KEEPER_EDGE, measure.KEEPER_RAMP
    fall = edge + measure.KEEPER_HIGH
    rise = fall + measure.KEEPER_HIGH
    return _points([(0, low), (edge, low), (edge + ramp, high), (fall, high), (fall + ramp, "0"), (rise, "0"),
                    (rise + ramp, high)])


def _keeper_search_line():
    """SLB of the missing bit: high from SL's time after the rising edge to the same time after the falling one."""
    start = measure.KEEPER_EDGE + measure.KEEPER_SL_DELAY
    stop = start + measure.KEEPER_HIGH
    ramp = measure.KEEPER_RAMP
    return _points([(0, "0"), (start, "0"), (start + ramp, "{vdd}"), (stop, "{vdd}"), (stop + ramp, "0")])


def keeper_sheet():
    high, low = "{vdd}", "0"
    search = _keeper_search_line()
    stored = [(1, 0)] + [(0, 0)] * (measure.KEEPER_BITS - 1)
    lines = [(low, search)] + [(high, high)] * (measure.KEEPER_BITS - 1)
    netlist = _one_word(stored, lines)
    columns = " ".join(measure.KEEPER_COLUMNS[1:])
    control = [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        "* a one-bit miss and the precharge after it, with the keeper and then with KPR tied to VDD",
        "alterparam nokeep = 0",
        "reset",
        f"tran 20p {measure.KEEPER_END * 1e9:g}n",
        f"wrdata keeper_on.txt {columns}",
        "alterparam nokeep = 1",
        "reset",
        f"tran 20p {measure.KEEPER_END * 1e9:g}n",
        f"wrdata keeper_off.txt {columns}",
        "* the same miss with the KEEP line cut at the word",
        "alterparam nokeep = 0",
        "alterparam cut = 1",
        "reset",
        f"tran 20p {measure.KEEPER_END * 1e9:g}n",
        f"wrdata keeper_cut.txt {columns}",
        "rusage all > rusage.txt",
        ".endc",
    ]
    return (HEADER
            + _text("Matchline keeper and precharge on one ML of the tile: gm_keeper, gm_keeper_bias, eight "
                    "gm_tcam_cell and gm_sense_amp", -360, -420, 0.5)
            + _text("Generated by python -m gosmatch.benchgen keeper from the blocks' ports and the timing in "
                    "gosmatch/measure.py; do not edit by hand.", -360, -380, 0.3)
            + _text("Bit 0 stores 1 and its SLB rises 0.75 ns after the CLK source in the one evaluation, so the ML "
                    "misses through a nominal stack; the other bits store X with SL and SLB high. The run is made "
                    "with the keeper, with KPR tied to VDD, and with the KEEP line cut at the word.", -360, -355, 0.3)
            + _code("netlist", -360, -300, netlist)
            + _code("control", 900, -300, control))


def keeper_hold_sheet():
    high = "{vdd}"
    stored = [(0, 0)] * measure.KEEPER_BITS
    lines = [(high, high)] * measure.KEEPER_BITS
    # an operating point does not keep the latches where .ic puts them, so the DC runs write X through
    # the word line, which reaches no compare stack; the hold runs keep it low as between writes
    netlist = _one_word(stored, lines, "WL", ("VSS", "VDD", "VSS", "VDD"))
    netlist.insert(-2, "VWL WL 0 {wlon*vdd}")
    operating = " ".join(measure.KEEPER_OP_COLUMNS)
    columns = " ".join(measure.KEEPER_HOLD_COLUMNS[1:])
    end = measure.KEEPER_HOLD_END
    control = [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        "* DC currents with CLK high: ML held at VDD, then at 0.9 VDD with and without the keeper",
        "alterparam clk0 = 1",
        "alterparam wlon = 1",
        "alterparam force = 1",
        "alterparam mlforce = 1",
        "reset",
        "op",
        f"wrdata keeper_op_leak.txt {operating}",
        f"alterparam mlforce = {measure.KEEPER_HELD}",
        "reset",
        "op",
        f"wrdata keeper_op_keep.txt {operating}",
        "alterparam nokeep = 1",
        "reset",
        "op",
        f"wrdata keeper_op_free.txt {operating}",
        "* a matched ML left to its leakage with the clock stopped high, with the keeper and without it;",
        "* 20 us at a fine step would take hours, so the step may grow to 20 ns once CLK has risen",
        "alterparam clk0 = 0",
        "alterparam wlon = 0",
        "alterparam force = 0",
        "alterparam nokeep = 0",
        "reset",
        f"tran 20p {end * 1e9:g}n 0 20n",
        f"wrdata keeper_hold_on.txt {columns}",
        "alterparam nokeep = 1",
        "reset",
        f"tran 20p {end * 1e9:g}n 0 20n",
        f"wrdata keeper_hold_off.txt {columns}",
        "rusage all > rusage.txt",
        ".endc",
    ]
    return (HEADER
            + _text("Matchline keeper against leakage: one ML of the tile with every stack in its most leaking state",
                    -360, -420, 0.5)
            + _text("Generated by python -m gosmatch.benchgen keeper_hold from the blocks' ports and the timing in "
                    "gosmatch/measure.py; do not edit by hand.", -360, -380, 0.3)
            + _text("Every bit stores X with SL and SLB high. DC currents with ML held by a source, then 20 us of "
                    "evaluation with the clock stopped high, with the keeper and with KPR tied to VDD.",
                    -360, -355, 0.3)
            + _code("netlist", -360, -300, netlist)
            + _code("control", 900, -300, control))


SHEETS = {"write_path": write_path_sheet, "keeper": keeper_sheet, "keeper_hold": keeper_hold_sheet}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gosmatch.benchgen", description=__doc__.splitlines()[0])
    parser.add_argument("sheet", choices=sorted(SHEETS))
    options = parser.parse_args(argv)
    sys.stdout.write(SHEETS[options.sheet]())
    return 0


if __name__ == "__main__":
    sys.exit(main())
