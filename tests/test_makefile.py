# Makefile rebuild tests

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["INV_8", "MUX2_4", "XOR2_4", "GDIAND2_4", "TAP", "FILL1", "FILL4"]
OLD, BUILT, NEW = 1_000_000_000, 1_100_000_000, 1_200_000_000


@pytest.fixture
def tree(tmp_path):
    """A copy of the sources and a finished build, every view newer than every source."""
    shutil.copy(ROOT / "Makefile", tmp_path)
    shutil.copy(ROOT / "pyproject.toml", tmp_path)
    for folder in ("cells", "templates", "unfold_pass"):
        shutil.copytree(ROOT / folder, tmp_path / folder, ignore=shutil.ignore_patterns("__pycache__"))
    (tmp_path / ".venv" / "bin").mkdir(parents=True)
    (tmp_path / ".venv" / "bin" / "unfold-pass").write_text("")
    (tmp_path / "build" / "gds").mkdir(parents=True)
    for name in CELLS:
        (tmp_path / "build" / "gds" / f"{name}.gds").write_text("")
    for path in tmp_path.rglob("*"):
        os.utime(path, (OLD, OLD))
    for name in CELLS:
        os.utime(tmp_path / "build" / "gds" / f"{name}.gds", (BUILT, BUILT))
    return tmp_path


def rebuilt(tree):
    """Cells that make cells would build, from a dry run."""
    result = subprocess.run(["make", "-n", "cells"], cwd=tree, capture_output=True, text=True)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    return sorted(re.findall(r"unfold-pass build --build build (\w+)", result.stdout))


def touch(path):
    os.utime(path, (NEW, NEW))


def test_nothing_changed_builds_nothing(tree):
    assert rebuilt(tree) == []


@pytest.mark.parametrize(
    "changed, cells",
    [
        ("cells/MUX2_4/MUX2_4.cdl", ["MUX2_4"]),
        ("cells/XOR2_4/recipe.toml", ["XOR2_4"]),
        ("cells/TAP/TAP.cdl", ["TAP"]),
        ("templates/unfold15t.toml", sorted(CELLS)),
        ("unfold_pass/route.py", sorted(CELLS)),
    ],
    ids=["schematic", "recipe", "tap", "rule_table", "generator"],
)
def test_change_builds_what_depends_on_it(tree, changed, cells):
    touch(tree / changed)
    assert rebuilt(tree) == cells


def test_missing_view_builds_its_cell(tree):
    (tree / "build" / "gds" / "INV_8.gds").unlink()
    assert rebuilt(tree) == ["INV_8"]
