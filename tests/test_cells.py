"""Storage cells"""

import os
import re
import shutil
import subprocess
import sys

import pytest

from gosmatch.build import BuildError, build
from gosmatch.cells import CELLS
from gosmatch.devices import DeviceCache
from gosmatch.layout import LayoutError, gds_labels, read_device

from conftest import CASES, netlist_instance


def subckt_ports(path):
    for line in path.read_text().splitlines():
        if line.lower().startswith(".subckt"):
            return line.split()[2:]
    raise AssertionError(f"{path} has no .subckt line")


@pytest.mark.parametrize("name", ["gm_bitcell8t", "gm_bitcell6t"])
def test_spice_has_no_multiplier(built, name):
    root, _ = built
    text = (root / "spice" / f"{name}.spice").read_text()
    assert not re.search(r"\bm\s*=", text, re.IGNORECASE)
    assert not re.search(r"\bmult\s*=", text, re.IGNORECASE)


@pytest.mark.parametrize("name", ["gm_bitcell8t", "gm_bitcell6t"])
def test_ports_match_gds_labels(built, name):
    root, gds = built
    ports = subckt_ports(root / "spice" / f"{name}.spice")
    labels = gds_labels(gds[name], name)
    print(f"{name}: ports {ports}, labels {labels}")
    assert ports == CELLS[name][0]().port_names
    assert sorted(labels) == sorted(ports)


def test_read_stack_is_the_only_difference():
    eight = CELLS["gm_bitcell8t"][0]()
    six = CELLS["gm_bitcell6t"][0]()
    latch = {t for t in six.transistors}
    extra = [t.name for t in eight.transistors if t not in latch]
    assert sorted(extra) == ["RA", "RD"]
    assert [t for t in eight.transistors if t in latch] == six.transistors


def test_symbol_lists_every_port(built):
    root, _ = built
    text = (root / "xschem" / "gm_bitcell8t.sym").read_text()
    pins = re.findall(r"\{name=(\S+) dir=(\w+)\}", text)
    assert [p for p, _ in pins] == ["WL", "BL", "BLB", "RWL", "RBL", "VDD", "VSS"]
    assert dict(pins)["WL"] == "in"


def test_missing_device_gds_is_an_error(tmp_path):
    with pytest.raises(LayoutError, match="is missing"):
        read_device(tmp_path / "absent.gds")


def test_garbled_device_gds_is_an_error(tmp_path):
    target = tmp_path / "device.gds"
    shutil.copy(CASES / "garbled_device.bin", target)
    with pytest.raises(LayoutError, match="unreadable"):
        read_device(target)


def test_build_stops_on_garbled_cached_device(built, tmp_path):
    root, _ = built
    shutil.copytree(root / "devices", tmp_path / "devices")
    cache = DeviceCache(tmp_path / "devices")
    victim = sorted((tmp_path / "devices").glob("*.gds"))[0]
    shutil.copy(CASES / "garbled_device.bin", victim)
    with pytest.raises(LayoutError, match=re.escape(victim.name)):
        build(["gm_bitcell6t", "gm_bitcell8t"], root=tmp_path, cache=cache, report=print)

    # the damaged file is left for inspection, not overwritten
    assert victim.read_bytes() == (CASES / "garbled_device.bin").read_bytes()
    assert cache.runs == 0


def test_unknown_cell_is_refused(tmp_path):
    with pytest.raises(BuildError, match="unknown cell gm_nocell"):
        build(["gm_nocell"], root=tmp_path)


def test_xschem_netlists_through_symbol(built, tmp_path):
    root, _ = built
    words = netlist_instance(root / "xschem" / "gm_bitcell8t.sym", "bitcell8t_instance.sch", tmp_path)
    assert words[-1] == "gm_bitcell8t" and len(words) == 9


def test_command_line_reports_bad_cell(tmp_path, capsys):
    from gosmatch.__main__ import main
    assert main(["build", "--root", str(tmp_path), "gm_nocell"]) == 1
    assert "unknown cell gm_nocell" in capsys.readouterr().err


def test_command_line_without_pdk_root_fails_clearly(tmp_path):
    env = {k: v for k, v in os.environ.items() if k != "PDK_ROOT"}
    result = subprocess.run([sys.executable, "-m", "gosmatch", "build", "--root", str(tmp_path)],
                            capture_output=True, text=True, env=env, timeout=120)
    print(result.stderr)
    assert result.returncode == 1
    assert "PDK_ROOT is not set" in result.stderr
