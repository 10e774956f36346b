"""Shared fixtures"""

import shutil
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
