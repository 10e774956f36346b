"""CI tool check"""

import os
import shutil
import subprocess
from pathlib import Path

import pytest

TOOLS_SCRIPT = Path(__file__).parents[1] / ".ci" / "tools"
TOOLS = ("python3.11", "magic", "netgen", "klayout", "ngspice", "xschem", "signoff", "make", "git")


def run_tools(path, pdk_root=None):
    """Run the tool check with PATH set to path; return its exit status and output."""
    env = {"PATH": path, "PDK_ROOT": pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")}
    result = subprocess.run(["/bin/bash", str(TOOLS_SCRIPT)], env=env, capture_output=True,
                            text=True, timeout=120)
    print(result.stdout + result.stderr, end="")
    return result.returncode, result.stdout + result.stderr


def tool_folder(folder, leave_out=(), python=None):
    """A PATH folder that holds every tool but those left out, with python3.11 replaced if given."""
    folder.mkdir()
    for tool in TOOLS:
        if tool in leave_out:
            continue
        real = shutil.which(tool)
        assert real, f"{tool} is not on PATH"
        if tool == "python3.11" and python:
            script = folder / tool
            script.write_text(python.format(real=real))
            script.chmod(0o755)
        else:
            (folder / tool).symlink_to(real)
    return f"{folder}:/usr/bin:/bin"


def test_every_tool_found(tmp_path):
    status, output = run_tools(tool_folder(tmp_path / "bin"))
    assert status == 0
    assert "ci: every tool found" in output


@pytest.mark.parametrize("tool", ["magic", "signoff"])
def test_missing_tool_fails(tmp_path, tool):
    status, output = run_tools(tool_folder(tmp_path / "bin", leave_out=(tool,)))
    assert status == 1
    assert f"ci: missing tools: {tool}" in output


def test_python_without_tkinter_fails(tmp_path):
    # put a tkinter ahead of the standard library that fails as a build without Tk does
    shadow = tmp_path / "shadow" / "tkinter"
    shadow.mkdir(parents=True)
    (shadow / "__init__.py").write_text(
        "raise ModuleNotFoundError(\"No module named '_tkinter'\", name='_tkinter')\n")
    python = f"#!/bin/sh\nPYTHONPATH={shadow.parent} exec {{real}} \"$@\"\n"
    status, output = run_tools(tool_folder(tmp_path / "bin", python=python))
    assert status == 1
    assert "has no tkinter, which CACE needs for make datasheet" in output
    assert "No module named '_tkinter'" in output


def test_missing_kit_fails(tmp_path):
    status, output = run_tools(tool_folder(tmp_path / "bin"), pdk_root=str(tmp_path / "nokit"))
    assert status == 1
    assert "the sky130A kit is not under PDK_ROOT=" in output
