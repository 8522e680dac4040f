# Magic writer tests

import dataclasses
import itertools
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from unfold_pass import layout, template
from unfold_pass.build import draw
from unfold_pass.kit import MAGIC_PLANES
from unfold_pass.magfile import SECTIONS, MagError, Rect, check_contacts, check_labels, rasterise, write

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"


@pytest.fixture(scope="module")
def rules():
    return template.load()


@pytest.fixture(scope="module")
def inverter(rules):
    cell, _ = draw("INV_8", rules, CELLS)
    return cell


@pytest.fixture(scope="module")
def tap(rules):
    cell, _ = draw("TAP", rules, CELLS)
    return cell


def sections(text):
    """Rect lines of each layer section, in file order."""
    found = {}
    layer = None
    for line in text.splitlines():
        if line.startswith("<< "):
            layer = line[3:-3]
            found[layer] = []
        elif line.startswith("rect "):
            found[layer].append(tuple(int(value) for value in line.split()[1:]))
    return {layer: rects for layer, rects in found.items() if rects}


def overlap(first, second):
    return first[0] < second[2] and second[0] < first[2] and first[1] < second[3] and second[1] < first[3]


def area(tiles):
    return sum((x1 - x0) * (y1 - y0) for x0, y0, x1, y1 in tiles)


def test_header(inverter):
    lines = write(inverter).splitlines()
    assert lines[:3] == ["magic", "tech sky130A", "timestamp 1700000000"]
    assert not any(line.startswith("magscale") for line in lines)
    assert lines[-1] == "<< end >>"


def test_same_bytes_twice(rules, inverter):
    first = write(inverter).encode()
    assert write(inverter).encode() == first

    # Draw again from the schematic
    again, _ = draw("INV_8", rules, CELLS)
    assert write(again).encode() == first


def test_paint_order_does_not_matter(inverter):
    shuffled = dataclasses.replace(inverter, rects=list(reversed(inverter.rects)), labels=list(reversed(inverter.labels)))
    assert write(shuffled) == write(inverter)


def test_single_cut_is_17_units(rules):
    cell = layout.new_cell(rules, "CUTS")
    cell.contact("ndc", 10, 20)
    cell.contact("pdc", 100, 20, rows=2)
    assert (rules.cut, rules.cut_pitch) == (17, 34)
    assert cell.rects[0] == Rect("ndiffc", 10, 20, 27, 37)
    assert cell.rects[1] == Rect("pdiffc", 100, 20, 117, 71)
    text = sections(write(cell))
    assert text["ndiffc"] == [(10, 20, 27, 37)]
    assert text["pdiffc"] == [(100, 20, 117, 71)]


@pytest.mark.parametrize(
    "box",
    [(0, 0, 18, 18), (0, 0, 16, 16), (0, 0, 17, 18), (0, 0, 16, 17), (0, 0, 17, 52)],
    ids=["18", "16", "17_by_18", "16_by_17", "column_off_pitch"],
)
def test_contact_not_whole_cuts(rules, box):
    cell = layout.new_cell(rules, "CUTS")
    cell.paint("ndc", *box)
    with pytest.raises(MagError, match="not a whole number of cuts"):
        check_contacts(cell)
    with pytest.raises(MagError, match="not a whole number of cuts"):
        write(cell)


def test_contact_column_at_pitch(rules):
    cell = layout.new_cell(rules, "CUTS")
    cell.paint("mcon", 0, 0, 17, 51)
    check_contacts(cell)


def test_shapes_sorted(inverter):
    text = write(inverter)
    found = sections(text)
    assert list(found) == [layer for layer in SECTIONS if layer in found]
    for layer, rects in found.items():
        assert rects == sorted(rects, key=lambda r: (r[1], r[0], r[3], r[2])), layer

    # Labels by text
    labels = [line.split()[-1] for line in text.splitlines() if line.startswith("rlabel")]
    assert labels == sorted(labels)


def test_inverter_labels_on_own_patch(inverter):
    assert {label.text for label in inverter.labels} == {"A", "Y", "VGND", "VPWR", "VNB", "VPB"}
    check_labels(inverter)


def test_tap_labels_on_own_patch(tap):
    assert {label.text for label in tap.labels} == {"VGND", "VPWR"}
    check_labels(tap)


@pytest.mark.parametrize("sites", [1, 8])
def test_frame_labels(rules, sites):
    frame = layout.frame(rules, sites)
    assert frame.labels == []
    check_labels(frame)


def test_label_over_frame_only(rules):
    cell = layout.new_cell(rules, "FRAMED")
    layout.place_frame(cell, rules, 2)
    half = rules.rail_width // 2
    cell.label("VGND", "metal1", 0, -half, layout.RAIL_LABEL, half)
    with pytest.raises(MagError, match="label VGND of FRAMED"):
        check_labels(cell)


def test_inverter_without_rail_patch(inverter):
    # The frame still holds the rail, but the cell's own patch is gone
    half = template.load().rail_width // 2
    rects = [rect for rect in inverter.rects if rect != Rect("metal1", rect.x0, -half, rect.x1, half)]
    assert len(rects) == len(inverter.rects) - 1
    cell = dataclasses.replace(inverter, rects=rects)
    with pytest.raises(MagError, match="label VGND"):
        check_labels(cell)


def test_label_half_on_patch(rules):
    cell = layout.new_cell(rules, "HALF")
    cell.paint("li", 0, 0, 17, 17)
    cell.label("A", "li", 0, 0, 17, 34)
    with pytest.raises(MagError, match="label A"):
        check_labels(cell)


def test_overlap_becomes_tiles():
    rects = [
        Rect("ndiff", 0, 0, 40, 40),
        Rect("poly", 20, -10, 30, 50),
        Rect("metal1", 0, 0, 40, 40),
    ]
    tiles = rasterise(rects)
    assert tiles["poly"] == [(20, -10, 30, 50)]
    assert tiles["ndiff"] == [(0, 0, 20, 40), (30, 0, 40, 40)]

    # Other planes are untouched
    assert tiles["metal1"] == [(0, 0, 40, 40)]


def test_inverter_tiles_do_not_overlap(inverter):
    tiles = rasterise(inverter.rects)
    for plane, names in MAGIC_PLANES.items():
        placed = [tile for name in names for tile in tiles.get(name, [])]
        for first, second in itertools.combinations(placed, 2):
            assert not overlap(first, second), (plane, first, second)

    # Tiles cover the same area as the paint
    for plane, names in MAGIC_PLANES.items():
        painted = {
            (x, y)
            for rect in inverter.rects
            if rect.layer in names
            for x in range(rect.x0, rect.x1)
            for y in range(rect.y0, rect.y1)
        }
        placed = {tile for name in names for tile in tiles.get(name, [])}
        assert area(placed) == len(painted), plane


def test_magic_round_trip(tmp_path, rules):
    magic = shutil.which("magic")
    assert magic, "magic is not on the PATH"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    rc = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    assert rc.is_file(), f"no magicrc at {rc}"

    # Write 0.40..2.60 x 1.30..1.95 um of metal1
    cell = layout.new_cell(rules, "roundtrip")
    cell.paint("metal1", 40, 130, 260, 195)
    (tmp_path / "roundtrip.mag").write_text(write(cell))

    # Read it back in internal units
    script = "\n".join([
        "load roundtrip",
        "select top cell",
        'puts "ROUNDTRIP_BOX [box values]"',
        "select clear",
        "box 0um 0um 3um 3um",
        "select area metal1",
        'puts "ROUNDTRIP_METAL1 [select bbox]"',
        "quit -noprompt",
    ])
    (tmp_path / "script.tcl").write_text(script + "\n")
    result = subprocess.run(
        [magic, "-dnull", "-noconsole", "-rcfile", str(rc), "script.tcl"],
        cwd=tmp_path, capture_output=True, text=True, timeout=120, stdin=subprocess.DEVNULL,
    )
    log = result.stdout + result.stderr
    print(log)
    values = {}
    for line in log.splitlines():
        if line.startswith("ROUNDTRIP_"):
            key, *numbers = line.split()
            values[key] = [int(number) for number in numbers]
    assert values["ROUNDTRIP_BOX"] == [80, 260, 520, 390]
    assert values["ROUNDTRIP_METAL1"] == [80, 260, 520, 390]
    assert "Scaled magic input cell roundtrip geometry by factor of 2" in log
