"""Shared fixtures"""

import shutil
import subprocess
from pathlib import Path

import pytest

from gosmatch.build import build

CASES = Path(__file__).parent / "cases"


def have_magic():
    return shutil.which("magic") is not None


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    """Every cell built once into a fresh folder."""
    if not have_magic():
        pytest.fail("Magic is not on PATH, so no cell can be built")
    root = tmp_path_factory.mktemp("build")
    print(f"building every cell into {root}")
    gds = build(root=root, report=print)
    return root, gds


def netlist_instance(symbol, case, folder):
    """Netlist a case schematic that places symbol as x1 with xschem; return the x1 line's words."""
    assert shutil.which("xschem"), "xschem is not on PATH, so the symbol cannot be netlisted"
    shutil.copy(symbol, folder)
    shutil.copy(CASES / case, folder / "top.sch")
    result = subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--tcl", "set undo_type memory",
                             "-o", str(folder), "top.sch"], cwd=folder, capture_output=True,
                            text=True, timeout=120)
    print(result.stdout[-2000:], result.stderr[-2000:])
    deck = (folder / "top.spice").read_text()
    assert f".subckt {Path(symbol).stem}" not in deck, "xschem expanded the primitive symbol"
    lines = [line.split() for line in deck.splitlines() if line.lower().startswith("x1 ")]
    assert lines, "xschem wrote no x1 line"
    return lines[0]
