# Shifter block mapping tests

import os
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "block"
RTL = ROOT / "block" / "rtl" / "shifter.sv"


def logic_cells():
    """Cells of the sign-off list that hold devices, each of which the block must use."""
    listed = tomllib.loads((ROOT / "signoff" / "unfold.toml").read_text())["library"]["cells"]
    return [name for name in listed if (ROOT / "cells" / name / "recipe.toml").is_file()]


CELLS = logic_cells()
INSTANCE = re.compile(r"^[ \t]+([A-Za-z_][\w$]*)\s+\\?\S+[ \t]*\($", re.M)
LITERAL = re.compile(r"\d*'[sS]?[bBoOdDhH]")


def cell_types(netlist):
    return set(INSTANCE.findall(netlist))


def missing_cells(netlist, cells):
    used = cell_types(netlist)
    return [cell for cell in cells if cell not in used]


def run_map(folder, rtl=None, techmap=None):
    netlist = folder / "shifter.v"
    environment = dict(os.environ, TMPDIR="/tmp", BLOCK_NETLIST=str(netlist))
    if rtl:
        environment["BLOCK_RTL"] = str(rtl)
    if techmap:
        environment["BLOCK_TECHMAP"] = str(techmap)
    result = subprocess.run(
        ["yosys", "-q", "-c", "block/map.tcl"],
        cwd=ROOT, env=environment, capture_output=True, text=True, timeout=120,
    )
    return result, netlist


def prove(commands):
    script = "; ".join(commands)
    result = subprocess.run(
        ["yosys", "-q", "-p", script],
        cwd=ROOT, env=dict(os.environ, TMPDIR="/tmp"),
        capture_output=True, text=True, timeout=120,
    )
    return result.returncode == 0, result.stdout + result.stderr


def miter_commands(gold, gate):
    return [
        f"miter -equiv -flatten -make_assert {gold} {gate} miter",
        "hierarchy -top miter",
        "sat -verify -prove-asserts miter",
    ]


@pytest.fixture(scope="module")
def mapped(tmp_path_factory):
    folder = tmp_path_factory.mktemp("block")
    result, netlist = run_map(folder)
    assert result.returncode == 0, result.stdout + result.stderr
    print(f"mapped into {netlist}")
    print(result.stdout.strip())
    return netlist


def test_every_cell_and_no_constant(mapped):
    assert CELLS, "the sign-off list holds no logic cell"
    netlist = mapped.read_text()
    types = cell_types(netlist)
    print(f"cell types: {sorted(types)}")
    assert missing_cells(netlist, CELLS) == []
    assert types <= set(CELLS)
    assert not LITERAL.search(netlist), "constant in netlist"
    assert not LITERAL.search(RTL.read_text()), "constant in RTL"


def test_mapping_equals_rtl(mapped, tmp_path):
    # gold and gate
    load = [
        f"read_slang {RTL}",
        "rename shifter gold",
        f"read_verilog {mapped} {CASES / 'cell_models.v'}",
        "rename shifter gate",
    ]
    holds, log = prove(load + miter_commands("gold", "gate"))
    print("mapped netlist against RTL: " + ("proved" if holds else "failed"))
    assert holds, log

    # swapped mux refuted
    models = (CASES / "cell_models.v").read_text().replace("S ? A1 : A0", "S ? A0 : A1")
    swapped = tmp_path / "swapped_models.v"
    swapped.write_text(models)
    load[2] = f"read_verilog {mapped} {swapped}"
    holds, _ = prove(load + miter_commands("gold", "gate"))
    print("swapped mux model: " + ("proved" if holds else "refuted"))
    assert not holds


def test_rtl_equals_reference():
    commands = [
        f"read_slang {RTL}",
        f"read_verilog {CASES / 'reference.v'}",
    ]
    holds, log = prove(commands + miter_commands("reference", "shifter"))
    print("RTL against reference: " + ("proved" if holds else "failed"))
    assert holds, log


def test_techmap_without_and_fails(tmp_path):
    result, _ = run_map(tmp_path, techmap=CASES / "techmap_no_and.v")
    print(f"techmap without AND: exit {result.returncode}")
    assert result.returncode != 0
    assert "Assertion failed" in result.stdout + result.stderr


def test_rotate_only_lacks_and(tmp_path):
    result, netlist = run_map(tmp_path, rtl=CASES / "rotate_only.sv")
    assert result.returncode == 0, result.stdout + result.stderr
    missing = missing_cells(netlist.read_text(), CELLS)
    print(f"rotate only: missing {missing}")
    assert missing == ["GDIAND2_4"]
