# Block views after a failed step

import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["INV_8", "MUX2_4", "MUX4_4", "XOR2_4", "GDIAND2_4", "TAP", "FILL1", "FILL4"]
OLD, BUILT = 1_000_000_000, 1_100_000_000
DOWNSTREAM = ["proof.log", "6_final.odb", "6_final.gds", "6_final.def", "6_final.v", "simulation.log"]


@pytest.fixture
def tree(tmp_path):
    """A copy of the sources, built cells and an earlier block's views."""
    shutil.copy(ROOT / "Makefile", tmp_path)
    shutil.copy(ROOT / "pyproject.toml", tmp_path)
    for folder in ("block", "cells", "flow", "lef", "templates", "unfold_pass", "verilog"):
        shutil.copytree(ROOT / folder, tmp_path / folder, ignore=shutil.ignore_patterns("__pycache__"))
    (tmp_path / ".venv" / "bin").mkdir(parents=True)
    (tmp_path / ".venv" / "bin" / "unfold-pass").write_text("")
    build = tmp_path / "build"
    for folder in ("gds", "lef", "verilog", "block"):
        (build / folder).mkdir(parents=True)
    for name in CELLS:
        (build / "gds" / f"{name}.gds").write_text("")
        shutil.copy(ROOT / "lef" / f"{name}.lef", build / "lef")
        shutil.copy(ROOT / "verilog" / f"{name}.v", build / "verilog")
    for name in DOWNSTREAM:
        (build / "block" / name).write_text("earlier block\n")
    for path in tmp_path.rglob("*"):
        os.utime(path, (OLD, OLD))
    for folder in ("gds", "lef", "verilog", "block"):
        for path in (build / folder).iterdir():
            os.utime(path, (BUILT, BUILT))
    return tmp_path


def make(tree, *arguments, path=None):
    environment = {name: value for name, value in os.environ.items() if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    if path:
        environment["PATH"] = f"{path}:{environment['PATH']}"
    print("make", *arguments)
    result = subprocess.run(["make", *arguments], cwd=tree, capture_output=True, text=True, env=environment)
    print(result.stdout, result.stderr)
    return result


def left(tree):
    """Downstream views of the block still in place."""
    folder = tree / "build" / "block"
    names = sorted(path.name for path in folder.iterdir() if path.name.startswith("6_final."))
    names += [name for name in ("proof.log", "simulation.log") if (folder / name).exists()]
    print("left:", names)
    return names


# Swapped multiplexer inputs
def test_failed_proof_leaves_no_block(tree):
    techmap = tree / "block" / "techmap.v"
    text = techmap.read_text()
    assert ".A0(A), .A1(B)" in text
    techmap.write_text(text.replace(".A0(A), .A1(B)", ".A0(B), .A1(A)"))
    result = make(tree, "block")
    assert result.returncode != 0
    assert "proof: FAILED" in result.stdout
    assert "== place and route" not in result.stdout
    assert (tree / "build" / "block" / "shifter.v").exists()
    assert left(tree) == []


# Killed OpenROAD
def test_killed_openroad_leaves_no_block(tree):
    block = tree / "build" / "block"
    for name in ("shifter.v", "proof.log", "settings.tcl"):
        (block / name).write_text("")
        os.utime(block / name, (BUILT + 1, BUILT + 1))
    fake = tree / "fake"
    fake.mkdir()
    (fake / "openroad").write_text(
        "#!/bin/bash\n"
        "# Killed after two views\n"
        'echo partial > "$BLOCK_OUT/6_final.odb"\n'
        'echo partial > "$BLOCK_OUT/6_final.def"\n'
        "exit 137\n"
    )
    (fake / "openroad").chmod(0o755)
    result = make(tree, "build/block/6_final.odb", path=fake)
    assert result.returncode != 0
    assert "== place and route" in result.stdout
    assert left(tree) == ["proof.log"]


# Routing waits for proof
def test_routing_needs_proof(tree):
    block = tree / "build" / "block"
    (block / "proof.log").unlink()
    for name in ("shifter.v", "settings.tcl"):
        (block / name).write_text("")
        os.utime(block / name, (BUILT + 1, BUILT + 1))
    result = make(tree, "-n", "build/block/6_final.odb")
    assert result.returncode == 0
    lines = result.stdout.splitlines()
    proof = next(index for index, line in enumerate(lines) if "block/prove.tcl" in line)
    route = next(index for index, line in enumerate(lines) if "openroad" in line)
    assert proof < route
