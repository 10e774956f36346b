"""Set-up of the Makefile: the virtual environment that make makes and fills"""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parents[1]
INSTALL = "python -m pip install --quiet --disable-pip-version-check -e .[test,cace]"

# stands in for python3.11: makes a venv whose python only logs, and runs -c with the real one
FAKE_PYTHON3 = """#!/bin/sh
echo "python3.11 $*" >> {log}
if [ "$1" = "-m" ] && [ "$2" = "venv" ]; then
    [ -n "$VENV_FAILS" ] && {{ echo "Error: ensurepip is not available" >&2; exit 1; }}
    mkdir -p "$3/bin" && cp {venv_python} "$3/bin/python" && exit 0
fi
exec {real} "$@"
"""

# stands in for the venv's python: logs its arguments, and fails pip when PIP_FAILS is set
FAKE_VENV_PYTHON = """#!/bin/sh
echo "python $*" >> {log}
if [ "$1" = "-m" ] && [ "$2" = "pip" ] && [ -n "$PIP_FAILS" ]; then
    echo "ERROR: No matching distribution found for cace==2.13.0" >&2
    exit 1
fi
exit 0
"""


def project(tmp_path):
    """A folder with the Makefile and pyproject.toml, a fake python3.11 on PATH and a log."""
    folder = tmp_path / "project"
    folder.mkdir()
    shutil.copy(ROOT / "Makefile", folder)
    shutil.copy(ROOT / "pyproject.toml", folder)
    tools = tmp_path / "bin"
    tools.mkdir()
    log = tmp_path / "calls.log"
    log.touch()
    venv_python = tmp_path / "venv_python"
    venv_python.write_text(FAKE_VENV_PYTHON.format(log=log))
    venv_python.chmod(0o755)
    fake = tools / "python3.11"
    fake.write_text(FAKE_PYTHON3.format(log=log, venv_python=venv_python, real=sys.executable))
    fake.chmod(0o755)
    return folder, tools, log


def make(folder, tools, *args, **env):
    """Run make in folder with only the fake python3.11 ahead of /usr/bin and /bin, and no HOME."""
    environment = {"PATH": f"{tools}:/usr/bin:/bin", **env}
    result = subprocess.run(["make", "--no-print-directory", *args], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=60)
    print(result.stdout + result.stderr, end="")
    return result.returncode, result.stdout + result.stderr


def calls(log):
    """The calls logged so far, and empty the log."""
    lines = log.read_text().splitlines()
    log.write_text("")
    return lines


def test_fresh_venv_is_made_and_filled(tmp_path):
    folder, tools, log = project(tmp_path)
    status, output = make(folder, tools, "venv")
    assert status == 0
    assert ("make: installing gosmatch and klayout>=0.28, pytest>=7, matplotlib>=3.6, pyyaml>=6, "
            "cace==2.13.0 into .venv (pip install -e '.[test,cace]')") in output
    made = calls(log)
    assert "python3.11 -m venv .venv" in made
    assert made[-1] == INSTALL
    assert (folder / ".venv/.installed").is_file()


def test_filled_venv_is_left_alone(tmp_path):
    folder, tools, log = project(tmp_path)
    assert make(folder, tools, "venv")[0] == 0
    calls(log)
    status, output = make(folder, tools, "venv")
    assert status == 0
    assert "installing" not in output
    assert calls(log) == []


def test_newer_pyproject_fills_the_venv_again(tmp_path):
    folder, tools, log = project(tmp_path)
    assert make(folder, tools, "venv")[0] == 0
    calls(log)
    stamp = (folder / ".venv/.installed").stat().st_mtime
    os.utime(folder / "pyproject.toml", (stamp + 10, stamp + 10))
    status, output = make(folder, tools, "venv")
    assert status == 0
    assert "make: installing gosmatch" in output
    again = calls(log)
    assert not any("-m venv" in line for line in again)
    assert again[-1] == INSTALL


def test_failed_install_keeps_the_venv_and_is_tried_again(tmp_path):
    folder, tools, log = project(tmp_path)
    status, output = make(folder, tools, "venv", PIP_FAILS="1")
    assert status != 0
    assert "make: pip install -e '.[test,cace]' into .venv failed; .venv is kept" in output
    assert "No matching distribution found for cace==2.13.0" in output
    assert (folder / ".venv/bin/python").is_file()
    assert not (folder / ".venv/.installed").exists()
    calls(log)
    status, output = make(folder, tools, "venv")
    assert status == 0
    again = calls(log)
    assert not any("-m venv" in line for line in again)
    assert again[-1] == INSTALL
    assert (folder / ".venv/.installed").is_file()


def test_failed_venv_fails(tmp_path):
    folder, tools, log = project(tmp_path)
    status, output = make(folder, tools, "venv", VENV_FAILS="1")
    assert status != 0
    assert "make: python3.11 -m venv .venv failed" in output
    assert not (folder / ".venv/.installed").exists()


@pytest.mark.parametrize("text", ["[project\nname = ", "[project]\nname = 'gosmatch'\n"])
def test_garbled_pyproject_fails(tmp_path, text):
    folder, tools, log = project(tmp_path)
    (folder / "pyproject.toml").write_text(text)
    status, output = make(folder, tools, "venv")
    assert status != 0
    assert "make: pyproject.toml does not name the packages of gosmatch and its test,cace extras" in output
    assert not (folder / ".venv").exists()


def test_missing_python_fails(tmp_path):
    folder, tools, log = project(tmp_path)
    status, output = make(folder, tools, "venv", "PYTHON3=python3.11-missing")
    assert status != 0
    assert "make: python3.11-missing is not on PATH; the set-up needs Python 3.11 with venv and tkinter" in output
    assert not (folder / ".venv").exists()


def test_steps_run_from_the_venv_after_it_is_filled(tmp_path):
    folder, tools, log = project(tmp_path)
    status, output = make(folder, tools, "cells")
    assert status == 0
    made = calls(log)
    assert made[-2:] == [INSTALL, "python -m gosmatch build"]
    status, output = make(folder, tools, "test")
    assert status == 0
    assert calls(log) == ["python -m pytest -v tests"]
    # with no HOME, make gives xschem one inside build/
    assert (folder / "build/home/.xschem").is_dir()
