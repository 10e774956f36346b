"""CACE templates from the xschem testbenches"""

import os
import shutil
import sys
from pathlib import Path

BUILD = Path("build")
TEMPLATES = BUILD / "cace" / "templates"
NETLISTS = BUILD / "cace" / "netlist"

# DUT of each bench and its measure call, as in the sign-off posts. Each DUT has a datasheet of its own name.
BENCHES = {
    "snm": ("gm_tcam_cell", r"snm CACE\{simpath\} hold_x hold_y --worst hold"),
    "write": ("gm_tcam_cell", r"write CACE\{simpath\} write_x write_y"),
    "read_snm": ("gm_bitcell8t", r"snm CACE\{simpath\} hold read8 read6 --against hold"),
}

# setup lines that every bench must hold
SETUP = {
    ".param vdd=1.8": r".param vdd=CACE\{vdd\}" "\n" r".temp CACE\{temperature\}",
    ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt":
        r".lib CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/combined/sky130.lib.spice CACE\{corner\}",
}

# The 6T cell is the DUT of no datasheet, so it comes from build/spice under the CACE root.
OPTIONAL = {".include ../spice/gm_bitcell6t.spice": r".include CACE\{root\}/build/spice/gm_bitcell6t.spice"}


class DeriveError(Exception):
    pass


def derive(text, bench):
    """The testbench text with the CACE tokens put in, each changed line found exactly once."""
    lines = text.split("\n")
    dut, measure = BENCHES[bench]
    changes = dict(SETUP)
    changes[f".include ../spice/{dut}.spice"] = r".include CACE\{DUT_path\}"
    changes[".endc"] = (rf"shell python3 -m gosmatch.measure {measure} "
                        r"--data CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data" "\n.endc")
    required = set(changes)
    changes.update(OPTIONAL)

    for old, new in changes.items():
        count = lines.count(old)
        if count > 1 or (count == 0 and old in required):
            raise DeriveError(f"tb_{bench}.sch holds the line '{old}' {count} times, expected once")
        if count:
            lines[lines.index(old)] = new
    return "\n".join(lines)


def main():
    try:
        # derive each template from its testbench
        TEMPLATES.mkdir(parents=True, exist_ok=True)
        for bench in BENCHES:
            source = Path("xschem") / f"tb_{bench}.sch"
            target = TEMPLATES / source.name
            print(f"cace: {source} -> {target}")
            target.write_text(derive(source.read_text(), bench))

        # copy the 6T symbol, since CACE adds only the templates folder to the kit's symbol path
        symbol = BUILD / "xschem" / "gm_bitcell6t.sym"
        if not symbol.is_file():
            raise DeriveError(f"{symbol} is missing, run make first")
        print(f"cace: {symbol} -> {TEMPLATES / symbol.name}")
        shutil.copyfile(symbol, TEMPLATES / symbol.name)

        # check the views of each DUT, which CACE takes from build/spice and build/xschem
        for dut in sorted({dut for dut, _ in BENCHES.values()}):
            for view in (BUILD / "spice" / f"{dut}.spice", BUILD / "xschem" / f"{dut}.sym"):
                if not view.is_file():
                    raise DeriveError(f"{view} is missing, run make first")

        # link CACE's schematic netlist folder to build/spice, where DUT_path points
        link = NETLISTS / "schematic"
        NETLISTS.mkdir(parents=True, exist_ok=True)
        if link.is_symlink() or link.exists():
            link.unlink()
        link.symlink_to(os.path.join("..", "..", "spice"))
        print(f"cace: {link} -> {BUILD / 'spice'}")
    except (OSError, DeriveError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
