# Block GDS merge tests

import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

import klayout.db as klayout
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "merge"
TECH_LEF = Path(os.environ["PDK_ROOT"]) / os.environ["PDK"] / "libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"
TECHNOLOGY = Path(os.environ["FLOW_HOME"]) / "platforms/sky130hd/sky130hd.lyt"


@pytest.fixture(scope="module")
def cells(tmp_path_factory):
    """INV_8 and TAP built into a scratch build folder."""
    from unfold_pass import build

    folder = tmp_path_factory.mktemp("cells")
    for name in ("INV_8", "TAP"):
        print(f"building {name}")
        build.build(name, folder / "build", ROOT / "cells")
    return folder / "build"


def merge(case, gds, output):
    command = [
        sys.executable,
        str(ROOT / "flow" / "merge_gds.py"),
        "--def", str(CASES / f"{case}.def"),
        "--design", "one_inverter",
        "--lef", str(TECH_LEF),
        "--lef", str(ROOT / "lef" / "unfold15t.tlef"),
        "--lef", str(ROOT / "lef" / "INV_8.lef"),
        "--lef", str(ROOT / "lef" / "TAP.lef"),
        "--cells", "INV_8 TAP",
        "--gds", str(gds),
        "--technology", str(TECHNOLOGY),
        "--output", str(output),
    ]
    result = subprocess.run(command, capture_output=True, text=True)
    print(result.stdout, result.stderr)
    return result


def test_merge_holds_each_cell_under_its_name(cells, tmp_path):
    output = tmp_path / "one_inverter.gds"
    assert merge("one_inverter", cells / "gds", output).returncode == 0
    layout = klayout.Layout()
    layout.read(str(output))
    assert layout.top_cell().name == "one_inverter"

    # Each cell equals its own finished GDS
    for name in ("INV_8", "TAP"):
        own = klayout.Layout()
        own.read(str(cells / "gds" / f"{name}.gds"))
        for info in own.layer_infos():
            merged = klayout.Region(layout.cell(name).begin_shapes_rec(layout.layer(info)))
            drawn = klayout.Region(own.cell(name).begin_shapes_rec(own.layer(info)))
            assert (merged ^ drawn).is_empty(), f"{name} differs on {info}"


def test_same_bytes_twice(cells, tmp_path):
    first, second = tmp_path / "first.gds", tmp_path / "second.gds"
    assert merge("one_inverter", cells / "gds", first).returncode == 0
    # Let the clock move on, so that a written time would differ
    time.sleep(1.1)
    assert merge("one_inverter", cells / "gds", second).returncode == 0
    assert first.read_bytes() == second.read_bytes()


def test_garbled_def_names_the_file(cells, tmp_path):
    result = merge("garbled", cells / "gds", tmp_path / "out.gds")
    assert result.returncode == 1
    assert f"{CASES / 'garbled.def'}:" in result.stderr
    assert not (tmp_path / "out.gds").exists()


def test_missing_cell_gds_names_the_file(cells, tmp_path):
    partial = tmp_path / "gds"
    partial.mkdir()
    shutil.copy(cells / "gds" / "TAP.gds", partial)
    result = merge("one_inverter", partial, tmp_path / "out.gds")
    assert result.returncode == 1
    assert f"{partial / 'INV_8.gds'}: the GDS of cell INV_8 is missing" in result.stderr


def test_cell_outside_the_library_named(cells, tmp_path):
    result = merge("foreign_cell", cells / "gds", tmp_path / "out.gds")
    assert result.returncode == 1
    assert "cell NOCELL is not in the library" in result.stderr
