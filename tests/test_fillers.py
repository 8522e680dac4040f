# Filler cells: frame only, judged by signoff

import sys
from pathlib import Path

import gdstk
import pytest

from unfold_pass import build, template
from unfold_pass.build import BuildError
from unfold_pass.implants import logic_pattern
from unfold_pass.kit import NSDM, PSDM
from unfold_pass.netlist import SUPPLIES, read_cell

sys.path.insert(0, str(Path(__file__).resolve().parent))
from scratch_signoff import items_of, judge  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "fillers"
FILLERS = {"FILL1": 1, "FILL4": 4}
CELLS = ["INV_8", "FILL1", "FILL4", "TAP"]
CHECKS = ("drc", "lvs", "lef", "abutment")


@pytest.fixture(scope="module")
def rules():
    return template.load()


@pytest.fixture(scope="module")
def judged(tmp_path_factory):
    """Both fillers, TAP and INV_8, built into a scratch project and judged by signoff."""
    folder = tmp_path_factory.mktemp("fillers")
    return folder, judge(folder, {name: ROOT / "cells" for name in CELLS}, CHECKS)


# Signoff
@pytest.mark.parametrize("name", sorted(FILLERS))
@pytest.mark.parametrize("check", ["drc", "lvs", "lef"])
def test_filler_passes(judged, name, check):
    _, report = judged
    items = items_of(report, check, name)
    assert items, f"signoff's {check} has no item of {name}"
    assert all(item["status"] == "pass" for item in items)


def test_fillers_abut_in_every_flip(judged):
    _, report = judged
    assert "abutment" in report["checks"], "signoff ran no abutment"
    items = report["checks"]["abutment"]["items"]
    for item in items:
        print("abutment", item["name"], item["status"], item.get("text", ""))
    assert items, "signoff's abutment has no item"
    assert all(item["status"] == "pass" for item in items)


# Views
@pytest.mark.parametrize("name", sorted(FILLERS))
def test_lef_is_a_spacer(judged, rules, name):
    folder, _ = judged
    text = (folder / "build" / "lef" / f"{name}.lef").read_text()
    print(text)
    assert "CLASS CORE SPACER ;" in text
    assert "SYMMETRY X Y ;" in text
    assert f"SITE {rules.name} ;" in text
    width = FILLERS[name] * rules.site_width / 100
    assert f"SIZE {width:.3f} BY {rules.height / 100:.3f} ;" in text
    assert "OBS" not in text


@pytest.mark.parametrize("name", sorted(FILLERS))
def test_implants_of_the_row_cells(judged, rules, name):
    folder, _ = judged
    library = gdstk.read_gds(str(folder / "build" / "gds" / f"{name}.gds"))
    cell = {cell.name: cell for cell in library.cells}[name]
    width = FILLERS[name] * rules.site_width
    wanted = sorted((layer, box) for layer, box in logic_pattern(rules, width))
    found = sorted(
        ((polygon.layer, polygon.datatype), tuple(round(value * 100) for corner in polygon.bounding_box() for value in corner))
        for polygon in cell.polygons
        if (polygon.layer, polygon.datatype) in (NSDM, PSDM)
    )
    print(f"{name}: {found}")
    assert found == wanted


# Schematics and drawing
@pytest.mark.parametrize("name", sorted(FILLERS))
def test_schematic_holds_the_supplies_only(rules, name):
    path = ROOT / "cells" / name / f"{name}.cdl"
    assert path.read_text().startswith("*")
    subckt = read_cell(path, name, rules)
    assert subckt.ports == tuple(SUPPLIES) == ("VGND", "VNB", "VPB", "VPWR")
    assert subckt.devices == ()


@pytest.mark.parametrize("name", sorted(FILLERS))
def test_filler_drawn_sites_wide(rules, name):
    cell, ports = build.draw(name, rules, ROOT / "cells")
    print(f"{name}: {cell.bbox}, ports {[port for port, _, _ in ports]}")
    assert cell.bbox == (0, 0, FILLERS[name] * rules.site_width, rules.height)
    assert [port for port, _, _ in ports] == list(SUPPLIES)
    assert build.lef_class(name, rules) == "CORE SPACER"


# Refused cases
def test_filler_with_device_refused(tmp_path):
    print("building FILL4 with a device")
    with pytest.raises(BuildError) as caught:
        build.build("FILL4", tmp_path / "build", CASES, magic_command=str(tmp_path / "no-magic"))
    message = str(caught.value)
    print(message)
    assert f"{CASES / 'FILL4' / 'FILL4.cdl'}:3: FILL4 is a filler, so it holds no device, but it holds XMN1" in message
    assert not (tmp_path / "build" / "gds" / "FILL4.gds").exists()


def test_cell_without_devices_and_width_refused(tmp_path):
    print("building FILL2, which the template does not draw")
    with pytest.raises(BuildError) as caught:
        build.build("FILL2", tmp_path / "build", CASES, magic_command=str(tmp_path / "no-magic"))
    message = str(caught.value)
    print(message)
    assert f"{CASES / 'FILL2' / 'FILL2.cdl'}:2: FILL2 holds no device" in message
    assert "FILL1 (1 site), FILL4 (4 sites)" in message
    assert not (tmp_path / "build" / "gds" / "FILL2.gds").exists()
