# Implant step tests

import gdstk
import pytest

from unfold_pass import template
from unfold_pass.implants import ImplantError, add, licon9_problems, logic_pattern, tap_pattern
from unfold_pass.implants import shapes as pattern_shapes
from unfold_pass.kit import NSDM, PR_BOUNDARY, PSDM

NAME = "TWO_SITE"
WIDTH = 0.92
HEIGHT = 5.10
DIFF = (65, 20)


@pytest.fixture(scope="module")
def rules():
    return template.load()


def write_gds(path, boundaries=1, name=NAME):
    library = gdstk.Library()
    cell = library.new_cell(name)
    for _ in range(boundaries):
        cell.add(gdstk.rectangle((0, 0), (WIDTH, HEIGHT), layer=PR_BOUNDARY[0], datatype=PR_BOUNDARY[1]))
    cell.add(gdstk.rectangle((0.14, 0.30), (0.78, 1.25), layer=DIFF[0], datatype=DIFF[1]))
    library.write_gds(str(path))
    return path


def shapes(path, layer):
    """Bounding boxes in 0.01 um units of one layer's shapes in the named cell."""
    library = gdstk.read_gds(str(path))
    cell = {cell.name: cell for cell in library.cells}[NAME]
    boxes = []
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == layer:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            boxes.append(tuple(round(value * 100) for value in (x0, y0, x1, y1)))
    return sorted(boxes)


def test_logic_implants(tmp_path, rules):
    source = write_gds(tmp_path / "source.gds")
    target = tmp_path / "out" / "final.gds"
    add(source, target, NAME, rules)

    # Read back
    assert shapes(target, NSDM) == [(0, 0, 92, 204)]
    assert shapes(target, PSDM) == [(0, 240, 92, 510)]
    assert shapes(target, PR_BOUNDARY) == [(0, 0, 92, 510)]
    assert shapes(target, DIFF) == [(14, 30, 78, 125)]


def test_psdm_edge_by_hand(rules):
    # p gate cut top plus licon.9's 0.11 um, in nm
    cut_top = rules.gate_cut(rules.p_contact_row) + rules.cut
    assert cut_top == 212 + 17
    assert cut_top + 11 == 240
    assert rules.psdm_low == 240

    # PSDM encloses p diffusion by 0.125 um
    enclosure = rules.p_band_low - 240
    assert enclosure == 13
    assert enclosure >= 12.5


def test_tap_implants(tmp_path, rules):
    source = write_gds(tmp_path / "source.gds")
    target = tmp_path / "tap.gds"
    add(source, target, NAME, rules, tap=True)

    # Read back: strips of one implant width at both edges, tap implants between
    assert sorted(shapes(target, NSDM)) == [(0, 0, 92, 38), (0, 242, 92, 472)]
    assert sorted(shapes(target, PSDM)) == [(0, 38, 92, 202), (0, 472, 92, 510)]
    assert 240 - 38 == 202 and 510 - 38 == 472


def test_tap_corner_spacing(rules):
    width = 92
    tap = tap_pattern(rules, width)
    neighbour = dict(logic_pattern(rules, width))
    (bottom_strip, lower_psdm, inner_nsdm, top_strip) = tap

    # Abutted cells meet at a corner, so the spacing is the vertical gap
    assert inner_nsdm[1][1] - neighbour[NSDM][3] == 38
    assert neighbour[PSDM][1] - lower_psdm[1][3] == 38
    assert rules.implant_space == 38

    # Edge strips carry the neighbours' implant of that edge
    assert bottom_strip[0] == NSDM and bottom_strip[1][1] == neighbour[NSDM][1] == 0
    assert top_strip[0] == PSDM and top_strip[1][3] == neighbour[PSDM][3] == 510
    assert bottom_strip[1][3] - bottom_strip[1][1] == rules.implant_width


@pytest.mark.parametrize("count", [0, 2], ids=["no_boundary", "two_boundaries"])
def test_boundary_count(tmp_path, rules, count):
    source = write_gds(tmp_path / "source.gds", boundaries=count)
    with pytest.raises(ImplantError, match=f"{NAME} has {count} boundary shapes"):
        add(source, tmp_path / "final.gds", NAME, rules)
    assert not (tmp_path / "final.gds").exists()


def test_missing_file(tmp_path, rules):
    source = tmp_path / "absent.gds"
    with pytest.raises(ImplantError) as caught:
        add(source, tmp_path / "final.gds", NAME, rules)
    assert str(source) in str(caught.value)


def test_missing_cell(tmp_path, rules):
    source = write_gds(tmp_path / "source.gds", name="OTHER")
    with pytest.raises(ImplantError, match=f"has no cell {NAME}"):
        add(source, tmp_path / "final.gds", NAME, rules)


# licon.9 on the finished cell
def poly_contact_cell(rules, bottom, left=0.18, width=WIDTH):
    cell = gdstk.Cell(NAME)
    cell.add(gdstk.rectangle((0, 0), (width, HEIGHT), layer=PR_BOUNDARY[0], datatype=PR_BOUNDARY[1]))
    cell.add(gdstk.rectangle((left, bottom), (left + 0.17, bottom + 0.17), layer=66, datatype=44))
    cell.add(gdstk.rectangle((left - 0.05, bottom - 0.08), (left + 0.22, bottom + 0.25), layer=66, datatype=20))
    cell.add(*pattern_shapes(logic_pattern(rules, round(width * 100))))
    return cell


def test_p_gate_contact_at_licon9_limit_passes(rules):
    # Cut 2.12 to 2.29 um under PSDM from 2.40 um: 0.11 um, exactly the rule
    assert licon9_problems(poly_contact_cell(rules, 2.12), rules, 92) == []


def test_p_gate_contact_past_licon9_limit_fails(rules):
    # Cut 0.01 um higher: 0.10 um from PSDM
    problems = licon9_problems(poly_contact_cell(rules, 2.13), rules, 92)
    assert len(problems) == 1 and "licon.9" in problems[0]


def test_poly_contact_inside_psdm_fails(rules):
    assert licon9_problems(poly_contact_cell(rules, 3.00), rules, 92)


@pytest.mark.parametrize("left, count", [(0.11, 0), (0.10, 1)], ids=["at_limit", "past_limit"])
def test_poly_contact_beside_tap_psdm(rules, left, count):
    # A tap's PSDM reaches 2.02 um, so a poly contact at 1.90 um must keep 0.11 um from the side
    assert len(licon9_problems(poly_contact_cell(rules, 1.90, left=left), rules, 92)) == count


def test_add_refuses_licon9(tmp_path, rules):
    library = gdstk.Library()
    library.add(poly_contact_cell(rules, 2.20))
    source = tmp_path / "magic.gds"
    library.write_gds(str(source))
    with pytest.raises(ImplantError, match="licon.9"):
        add(source, tmp_path / "final.gds", NAME, rules)
    assert not (tmp_path / "final.gds").exists()
