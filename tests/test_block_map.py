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


CELLS = sorted(logic_cells())
MODELS = [CASES / "cell_models.v", ROOT / "verilog" / "MUX4_4.v"]
INSTANCE = re.compile(r"^[ \t]+([A-Za-z_][\w$]*)\s+\\?\S+[ \t]*\($", re.M)
LITERAL = re.compile(r"\d*'[sS]?[bBoOdDhH]")
MISSING = re.compile(r"Assertion failed: selection contains 0 elements, less than the minimum number 1: t:(\w+)")


def cell_types(netlist):
    return set(INSTANCE.findall(netlist))


def missing_cells(netlist, cells):
    used = cell_types(netlist)
    return [cell for cell in cells if cell not in used]


def missing_in_log(log):
    """Cell that the map script found missing, from its failed assertion."""
    found = MISSING.search(log)
    return found and found.group(1)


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
    assert types == set(CELLS)
    assert not LITERAL.search(netlist), "constant in netlist"
    assert not LITERAL.search(RTL.read_text()), "constant in RTL"


def test_mapping_equals_rtl(mapped, tmp_path):
    def load(models):
        return [
            f"read_slang {RTL}",
            "rename shifter gold",
            f"read_verilog {mapped} {' '.join(map(str, models))}",
            "rename shifter gate",
        ]

    # gold and gate
    holds, log = prove(load(MODELS) + miter_commands("gold", "gate"))
    print("mapped netlist against RTL: " + ("proved" if holds else "failed"))
    assert holds, log

    # swapped selects refuted
    swaps = {
        "cell_models.v": ("S ? A1 : A0", "S ? A0 : A1"),
        "MUX4_4.v": ("S1 ? (S0 ? A3 : A2) : (S0 ? A1 : A0)", "S0 ? (S1 ? A3 : A2) : (S1 ? A1 : A0)"),
    }
    for name, (old, new) in swaps.items():
        models = []
        for path in MODELS:
            if path.name == name:
                text = path.read_text()
                assert old in text
                path = tmp_path / f"swapped_{name}"
                path.write_text(text.replace(old, new))
            models.append(path)
        holds, _ = prove(load(models) + miter_commands("gold", "gate"))
        print(f"swapped select in {name}: " + ("proved" if holds else "refuted"))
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
    log = result.stdout + result.stderr
    print(f"techmap without AND: exit {result.returncode}, missing {missing_in_log(log)}")
    assert result.returncode != 0
    assert missing_in_log(log) == "GDIAND2_4", log


def test_techmap_without_select_lacks_mux4(tmp_path):
    result, netlist = run_map(tmp_path, techmap=CASES / "techmap_no_select.v")
    log = result.stdout + result.stderr
    print(f"techmap without four-way select: exit {result.returncode}, missing {missing_in_log(log)}")
    assert result.returncode != 0
    assert missing_in_log(log) == "MUX4_4", log
    assert not netlist.exists()


def test_rotate_only_lacks_and(tmp_path):
    result, netlist = run_map(tmp_path, rtl=CASES / "rotate_only.sv")
    log = result.stdout + result.stderr
    print(f"rotate only: exit {result.returncode}, missing {missing_in_log(log)}")
    assert result.returncode != 0
    assert missing_in_log(log) == "GDIAND2_4", log
    assert not netlist.exists()
