# Makefile rebuild tests

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["INV_8", "MUX2_4", "MUX4_4", "XOR2_4", "GDIAND2_4", "TAP", "FILL1", "FILL4"]
CORNERS = ["tt_025C_1v80", "ss_100C_1v60"]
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
    result = subprocess.run(["make", "-n", "cells"], cwd=tree, capture_output=True, text=True, env=clean_environment())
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


@pytest.fixture
def built(tree):
    """The tree with the libraries and views built too, each step newer than its inputs."""
    (tree / "signoff").mkdir()
    (tree / "signoff" / "unfold.toml").write_text("")
    os.utime(tree / "signoff" / "unfold.toml", (OLD, OLD))
    steps = [
        [f"build/lef/{name}.lef" for name in CELLS],
        ["build/extracted/done"],
        ["build/char/done"],
        [f"build/lib/unfold15t__{corner}.lib" for corner in CORNERS],
        [f"build/verilog/{name}.v" for name in CELLS],
        ["build/lib/specify.done"],
    ]
    for offset, paths in enumerate(steps, start=1):
        for name in paths:
            (tree / name).parent.mkdir(parents=True, exist_ok=True)
            (tree / name).write_text("")
            os.utime(tree / name, (BUILT + offset, BUILT + offset))
    return tree


def clean_environment():
    """The environment without a calling make's flags or JOBS."""
    return {name: value for name, value in os.environ.items() if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "JOBS")}


def dry_run(tree, *arguments):
    """Commands of make -n, one a line."""
    result = subprocess.run(["make", "-n", *arguments], cwd=tree, capture_output=True, text=True, env=clean_environment())
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    return result.stdout.splitlines()


def first(lines, text):
    """Index of the first line holding text."""
    return next(index for index, line in enumerate(lines) if text in line)


def copies(lines):
    return [index for index, line in enumerate(lines) if line.startswith("cp ")]


# Fail without a target
def test_failed_recipe_leaves_no_target(built):
    library = built / "build" / "lib" / "unfold15t__tt_025C_1v80.lib"
    library.unlink()
    python = built / ".venv" / "bin" / "python"
    python.write_text(
        "#!/bin/bash\n"
        "# Half a library\n"
        "while [[ $# -gt 0 ]]; do [[ $1 == --output ]] && echo partial > \"$2\"; shift; done\n"
        "exit 1\n"
    )
    python.chmod(0o755)
    target = "build/lib/unfold15t__tt_025C_1v80.lib"
    result = subprocess.run(["make", target], cwd=built, capture_output=True, text=True, env=clean_environment())
    print(result.stdout, result.stderr)
    assert result.returncode != 0
    assert not library.exists()
    again = subprocess.run(["make", "-q", target], cwd=built, capture_output=True, text=True, env=clean_environment())
    print("make -q:", again.returncode)
    assert again.returncode == 1


# Views after current builds
def test_current_views_only_copy(built):
    lines = dry_run(built, "views")
    assert len(copies(lines)) == 3
    assert [line for line in lines if not line.startswith(("missing=", "  [[", "mkdir -p lef verilog lib", "cp "))] == []


@pytest.mark.parametrize("rebuilt_cell", [False, True], ids=["recipe_changed", "cell_rebuilt"])
def test_views_after_recipe_change(built, rebuilt_cell):
    touch(built / "cells" / "INV_8" / "recipe.toml")
    if rebuilt_cell:
        for name in ("build/gds/INV_8.gds", "build/lef/INV_8.lef", "build/verilog/INV_8.v"):
            os.utime(built / name, (NEW + 1, NEW + 1))
    lines = dry_run(built, "views")
    copied = min(copies(lines))
    for step in ("signoff extract", "unfold_pass.characterise", "unfold_pass.liberty", "unfold_pass.specify"):
        assert first(lines, step) < copied, step
    assert len([line for line in lines if "unfold_pass.liberty" in line]) == 2


def test_views_without_libraries(built):
    shutil.rmtree(built / "build" / "lib")
    lines = dry_run(built, "views")
    copied = min(copies(lines))
    assert len([line for line in lines[:copied] if "unfold_pass.liberty" in line]) == 2
    assert first(lines, "unfold_pass.specify") < copied
    assert not any("unfold_pass.characterise" in line for line in lines)


def test_views_copy_after_checking_every_source(built):
    (built / "build" / "lef" / "TAP.lef").unlink()
    (built / "build" / "lef" / "XOR2_4.lef").unlink()
    result = subprocess.run(["make", "views"], cwd=built, capture_output=True, text=True, env=clean_environment())
    print(result.stdout, result.stderr)
    assert result.returncode != 0
    assert "build/lef/TAP.lef is missing" in result.stderr
    assert "build/lef/XOR2_4.lef is missing" in result.stderr
    assert not any((built / folder).exists() for folder in ("lef", "verilog", "lib"))


def test_views_copy_current_views(built):
    result = subprocess.run(["make", "views"], cwd=built, capture_output=True, text=True, env=clean_environment())
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    assert sorted(path.name for path in (built / "lef").iterdir()) == sorted(f"{name}.lef" for name in CELLS)
    assert sorted(path.name for path in (built / "verilog").iterdir()) == sorted(f"{name}.v" for name in CELLS)
    assert sorted(path.name for path in (built / "lib").iterdir()) == sorted(f"unfold15t__{corner}.lib" for corner in CORNERS)


# Recipes reach the library directly
def test_recipe_reruns_characterisation_and_specify(built):
    touch(built / "cells" / "MUX2_4" / "recipe.toml")
    old = ["-o", "build/gds/MUX2_4.gds"]
    assert any("unfold_pass.characterise" in line for line in dry_run(built, *old, "build/char/done"))
    old += ["-o", "build/char/done", "-o", "build/lib/unfold15t__tt_025C_1v80.lib"]
    lines = dry_run(built, *old, "build/lib/specify.done")
    assert any("unfold_pass.specify" in line for line in lines)
    assert not any("unfold_pass.liberty" in line for line in lines)


# Characterisation jobs
@pytest.mark.parametrize("jobs, option", [(["JOBS=3"], "--jobs 3"), ([], None)], ids=["three", "default"])
def test_jobs_reach_characteriser(built, jobs, option):
    (built / "build" / "char" / "done").unlink()
    line = next(line for line in dry_run(built, "build/char/done", *jobs) if "unfold_pass.characterise" in line)
    if option:
        assert option in line
    else:
        assert "--jobs" not in line
