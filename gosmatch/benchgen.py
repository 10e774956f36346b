"""Testbench sheets too long to draw by hand, written from the blocks' port lists and the sequence
that the measurement reads back

    python -m gosmatch.benchgen write_path          print xschem/tb_write_path.sch
"""

import argparse
import re
import sys

from . import measure
from .blocks import bitline_drivers, clock_delay, core_array, wordline_decoder, write_registers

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
        "xck1 CLK_SRC CLKN VDD VSS gm_inv_x4",
        "xck2 CLKN CLK VDD VSS gm_inv_x16",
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


SHEETS = {"write_path": write_path_sheet}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gosmatch.benchgen", description=__doc__.splitlines()[0])
    parser.add_argument("sheet", choices=sorted(SHEETS))
    options = parser.parse_args(argv)
    sys.stdout.write(SHEETS[options.sheet]())
    return 0


if __name__ == "__main__":
    sys.exit(main())
