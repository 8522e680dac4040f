# Repair cases: schematics that must be drawn clean or refused

import sys
from pathlib import Path

import pytest

from unfold_pass import build, draw, route, template
from unfold_pass.build import BuildError
from unfold_pass.draw import Geometry
from unfold_pass.layout import LayoutError
from unfold_pass.netlist import NetlistError, check_recipe, read_cell, read_recipe

sys.path.insert(0, str(Path(__file__).resolve().parent))
from scratch_signoff import items_of, judge  # noqa: E402
from test_draw import PORTS, inverter_columns  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "repairs"
CHECKS = ("drc", "lvs", "lef")

# Cases drawn and judged by signoff's drc, lvs and lef
DRAWN = [
    "NAND2_M2",
    "NOR2_M2",
    "TIE_HIGH",
    "TIE_LOW",
    "N_ON_VPWR",
    "P_ON_VGND",
    "INV_NF2",
    "AOI21_RANDOM",
]

# Cases refused, with a part of each message
REFUSED = {
    "CHAIN30_LVT": "the cell is drawn 41.40 um wide, more than the 27.14 um that fits between two taps",
    "CHAIN24_INV": "the cell is drawn 33.12 um wide, more than the 27.14 um that fits between two taps",
    "INV_NF2_NARROW": "INV_NF2_NARROW.cdl:3: device XMN1: w of 0.65 um over nf=2 gives fingers off the 0.01 um grid",
    "CASE_CLASH": "CASE_CLASH.cdl:3: net y of CASE_CLASH differs from net Y only in case",
    "BODY_SOURCE": "BODY_SOURCE.cdl:3: device XMN1 has body net VNB on its source",
    "BODY_GATE": "BODY_GATE.cdl:3: device XMN1 has body net VPB on its gate",
    "GATE_OUTPUT": "pins.Z is an output, but no drain or source of GATE_OUTPUT reaches it",
    "RESTORING_P": "restoring names XMP1, a p device",
    "unfold15t_frame_16": "cell name unfold15t_frame_16 is taken",
    "ONE_GATE_24": "the cell is drawn 33.12 um wide, more than the 27.14 um that fits between two taps",
    "ONE_GATE_57": "the cell is drawn 78.66 um wide, more than the 27.14 um that fits between two taps",
}


@pytest.fixture(scope="module")
def rules():
    return template.load()


# Refused cases
@pytest.mark.parametrize("name", sorted(REFUSED))
def test_case_refused_before_magic(tmp_path, name):
    print(f"building {name}")
    with pytest.raises(BuildError) as caught:
        build.build(name, tmp_path / "build", CASES, magic_command=str(tmp_path / "no-magic"))
    message = str(caught.value)
    print(message)
    assert REFUSED[name] in message
    assert not (tmp_path / "build" / "gds" / f"{name}.gds").exists()


@pytest.mark.parametrize("name", ["unfold15t_frame_1", "Unfold15T_Frame_3"])
def test_frame_names_refused_in_any_case(tmp_path, name):
    with pytest.raises(BuildError, match="the generator writes the frames"):
        build.build(name, tmp_path / "build", CASES)


def test_plain_frame_like_name_kept():
    build.check_name("unfold15t_frames")
    build.check_name("MY_unfold15t_frame_16")


# Width between taps
@pytest.mark.parametrize("columns, breaks, fits", [(21, 18, True), (20, 19, False)], ids=["at_limit", "past_limit"])
def test_drawn_width_between_taps(rules, columns, breaks, fits):
    # Fingers that alternate by 0.01 um cannot share diffusion, so each of the first breaks costs two more pitches
    widths = [83 + (index % 2 if index <= breaks else breaks % 2) for index in range(columns)]
    placement = inverter_columns(widths, [227] * columns)
    assert rules.max_width == 2714
    if fits:
        cell = draw.draw(rules, "WIDE", placement, PORTS)
        print(f"{columns} columns, {breaks} breaks: {cell.bbox[2]} units wide")
        assert cell.bbox[2] == rules.max_width
    else:
        with pytest.raises(LayoutError, match="drawn 27.60 um wide, more than the 27.14 um"):
            draw.draw(rules, "WIDE", placement, PORTS)


# Fingers from nf
def test_nf_splits_the_width(rules):
    cell = read_cell(CASES / "INV_NF2" / "INV_NF2.cdl", "INV_NF2", rules)
    n, p = cell.devices
    assert (n.width, n.fingers, n.finger_width) == (130, 2, 65)
    assert (p.width, p.fingers, p.finger_width) == (300, 2, 150)


# Recipe values
@pytest.mark.parametrize("name", ["load_inf", "load_minus_inf", "load_nan"])
def test_load_not_finite_refused(name):
    path = CASES / "recipes" / f"{name}.toml"
    with pytest.raises(NetlistError, match="is not a finite positive number") as caught:
        read_recipe(path)
    print(caught.value)
    assert str(path) in str(caught.value)


def test_load_at_table_first_refused():
    path = CASES / "recipes" / "load_table_first.toml"
    with pytest.raises(NetlistError, match="is not above the characterisation table's first load of 0.5 fF") as caught:
        read_recipe(path)
    print(caught.value)
    assert str(path) in str(caught.value)
    assert read_recipe(CASES / "recipes" / "load_above_table_first.toml").rated_load_ff == 0.51


def test_unknown_placer_refused():
    path = CASES / "recipes" / "placer_unknown.toml"
    with pytest.raises(NetlistError, match="placer 'annealing' is not one of euler, exact") as caught:
        read_recipe(path)
    print(caught.value)
    assert str(path) in str(caught.value)
    assert read_recipe(ROOT / "cells" / "MUX4_4" / "recipe.toml").placer == "exact"
    assert read_recipe(ROOT / "cells" / "MUX2_4" / "recipe.toml").placer == "euler"


def test_largest_finite_load_kept():
    assert read_recipe(CASES / "recipes" / "load_largest.toml").rated_load_ff == 1.7e308


def test_restoring_n_device_kept(rules):
    subckt = read_cell(CASES / "RESTORING_P" / "RESTORING_P.cdl", "RESTORING_P", rules)
    check_recipe(read_recipe(CASES / "recipes" / "restoring_n.toml"), subckt, rules)


# Rail ties
def test_rail_ties_one_contact_a_run(rules):
    geometry = Geometry(width=460, grid_x=26, grid_y=17, step_x=23, step_y=34)
    row = {(i, 0) for i in range(18)}
    path = route.Route(
        li=frozenset(row),
        li_edges=frozenset({((0, 0), (1, 0)), ((1, 0), (2, 0)), ((2, 0), (2, 1)), ((5, 0), (5, 1))}),
    )
    ties = draw.rail_ties(rules, geometry, route.Routes(nets={"VGND": path}), {"VGND": row})
    print(ties)
    # Points 0 to 2 form one run, tied at its middle (x = 0.49 um), and point 5 (x = 1.41 um) ties alone.
    # Each stub covers the cut, 0.10 to 0.27 um above the edge.
    assert ties == [("VGND", False, (41, 10, 58, 27)), ("VGND", False, (133, 10, 150, 27))]


def test_rail_ties_at_the_top(rules):
    geometry = Geometry(width=460, grid_x=26, grid_y=17, step_x=23, step_y=34)
    path = route.Route(li=frozenset({(3, 13)}), li_edges=frozenset({((3, 12), (3, 13))}))
    ties = draw.rail_ties(rules, geometry, route.Routes(nets={"VPWR": path}), {"VPWR": {(3, 13)}})
    # The stub runs from the grid square at y = 4.59 um to the cut's top, 0.10 um under the edge
    assert ties == [("VPWR", True, (87, 451, 104, 500))]


# Drawn cases, judged by signoff
@pytest.fixture(scope="module")
def judged(tmp_path_factory):
    """Every drawn case and TAP, built into a scratch project and judged by signoff's drc, lvs and lef."""
    sources = {name: CASES for name in DRAWN}
    sources["TAP"] = ROOT / "cells"
    return judge(tmp_path_factory.mktemp("repairs"), sources, CHECKS)


@pytest.mark.parametrize("name", DRAWN)
@pytest.mark.parametrize("check", CHECKS)
def test_drawn_case_passes(judged, name, check):
    items = items_of(judged, check, name)
    assert items, f"signoff's {check} has no item of {name}"
    assert all(item["status"] == "pass" for item in items)
