# CDL and recipe reader tests

from pathlib import Path

import pytest

from unfold_pass import draw, fold, layout, place, template
from unfold_pass.netlist import Device, NetlistError, check_recipe, read_cdl, read_cell, read_recipe

CASES = Path(__file__).resolve().parent / "cases" / "netlist"
CELLS = Path(__file__).resolve().parent.parent / "cells"


@pytest.fixture(scope="module")
def rules():
    return template.load()


def test_good_file_parses(rules):
    subckts = read_cdl(CASES / "good.cdl", rules)
    assert list(subckts) == ["INV_8", "TGATE"]

    # Check the inverter
    inverter = subckts["INV_8"]
    assert inverter.ports == ("A", "VGND", "VNB", "VPB", "VPWR", "Y")
    assert [device.name for device in inverter.devices] == ["MN1", "XMP1"]
    n, p = inverter.devices
    assert (n.drain, n.gate, n.source, n.bulk) == ("Y", "A", "VGND", "VNB")
    assert (n.model, n.width, n.length, n.multiplier, n.fingers, n.line) == (
        "sky130_fd_pr__nfet_01v8", 78, 15, 4, 1, 5,
    )
    assert (p.drain, p.gate, p.source, p.bulk) == ("Y", "A", "VPWR", "VPB")
    assert (p.model, p.width, p.length, p.multiplier, p.fingers, p.line) == (
        "sky130_fd_pr__pfet_01v8", 226, 15, 2, 2, 6,
    )

    # Check lower-case keywords and a mixed-case model
    gate = subckts["TGATE"]
    assert gate.ports == ("A", "S", "SB", "VGND", "VNB", "VPB", "VPWR", "Y")
    assert [device.model for device in gate.devices] == [
        "sky130_fd_pr__nfet_01v8_lvt",
        "sky130_fd_pr__pfet_01v8",
    ]
    assert [device.width for device in gate.devices] == [41, 120]


def test_read_cell(rules):
    cell = read_cell(CASES / "good.cdl", "TGATE", rules)
    assert cell.name == "TGATE"
    assert cell.device("mp1").line == 14


def test_missing_cell_named(rules):
    path = CASES / "good.cdl"
    with pytest.raises(NetlistError) as caught:
        read_cell(path, "MUX2_4", rules)
    assert str(caught.value).startswith(f"{path}:")
    assert "MUX2_4" in str(caught.value)


@pytest.mark.parametrize(
    "case, line, phrase",
    [
        ("too_few_fields", 2, "too few fields"),
        ("unknown_model", 3, "unknown model sky130_fd_pr__pfet_01v8_hvt"),
        ("bad_width", 2, "'wide' is not a length"),
        ("suffix_width", 2, "'0.78u' is not a length"),
        ("off_grid", 3, "0.415 um is off the 0.01 um grid"),
        ("bad_param", 2, "bad parameter 'm2'"),
        ("no_length", 2, "has no l"),
        ("bad_multiplier", 2, "'1.5' is not a positive whole number"),
        ("missing_ends", 3, ".subckt INV has no .ends"),
        ("outside", 4, "outside a .subckt"),
        ("duplicate", 4, "already defined on line 2"),
        ("stray_continuation", 1, "nothing to continue"),
    ],
)
def test_garbled_cdl_fails_with_line(rules, case, line, phrase):
    path = CASES / f"{case}.cdl"
    with pytest.raises(NetlistError) as caught:
        read_cdl(path, rules)
    message = str(caught.value)
    assert message.startswith(f"{path}:{line}: ")
    assert phrase in message


def test_missing_file_fails():
    path = CASES / "absent.cdl"
    with pytest.raises(NetlistError, match="absent.cdl"):
        read_cdl(path)


def test_good_recipe(rules):
    recipe = read_recipe(CASES / "good.toml")
    assert recipe.drive == 8
    assert recipe.rated_load_ff == 160.0
    assert recipe.pins == {"A": "input", "Y": "output"}
    assert recipe.pair == [("MN1", "XMP1")]
    assert recipe.restoring == ["MN1"]
    check_recipe(recipe, read_cell(CASES / "good.cdl", "INV_8", rules))


@pytest.mark.parametrize(
    "case, phrase",
    [
        ("missing_key", "missing key rated_load_ff"),
        ("unknown_key", "unknown key keeper"),
        ("bad_pin", "pins.Y is 'inout'"),
        ("garbled", "line 3"),
    ],
)
def test_bad_recipe_fails(case, phrase):
    path = CASES / f"{case}.toml"
    with pytest.raises(NetlistError) as caught:
        read_recipe(path)
    message = str(caught.value)
    assert message.startswith(f"{path}: ")
    assert phrase in message


@pytest.mark.parametrize(
    "case, phrase",
    [
        ("foreign_pin", "pins.Z is not a port of INV_8"),
        ("foreign_device", "names MP1, not a device of INV_8"),
    ],
)
def test_recipe_checked_against_cell(rules, case, phrase):
    cell = read_cell(CASES / "good.cdl", "INV_8", rules)
    recipe = read_recipe(CASES / f"{case}.toml")
    with pytest.raises(NetlistError, match=phrase):
        check_recipe(recipe, cell)


def test_flavours_match_the_recipe(rules):
    cell = read_cell(CASES / "flavours.cdl", "PASS_GATE", rules)
    check_recipe(read_recipe(CASES / "flavours_good.toml"), cell, rules)


@pytest.mark.parametrize(
    "case, phrase",
    [
        ("flavours_lvt_restoring", "XMN1 is a restoring device, so it must be sky130_fd_pr__nfet_01v8"),
        ("flavours_standard_pass", "XMN2 is a pass device, so it must be sky130_fd_pr__nfet_01v8_lvt"),
    ],
)
def test_flavour_against_recipe_fails(rules, case, phrase):
    cell = read_cell(CASES / "flavours.cdl", "PASS_GATE", rules)
    with pytest.raises(NetlistError, match=phrase):
        check_recipe(read_recipe(CASES / f"{case}.toml"), cell, rules)


def cdl_problem(case, rules):
    """Message of a case that the reader refuses, checked to start with the file."""
    path = CASES / f"{case}.cdl"
    with pytest.raises(NetlistError) as caught:
        read_cdl(path, rules)
    return path, str(caught.value)


def read_and_check(case, name, recipe, rules):
    cell = read_cell(CASES / f"{case}.cdl", name, rules)
    check_recipe(read_recipe(CASES / f"{recipe}.toml"), cell, rules)
    return cell


def test_committed_cells_read(rules):
    cell = read_cell(CELLS / "INV_8" / "INV_8.cdl", "INV_8", rules)
    check_recipe(read_recipe(CELLS / "INV_8" / "recipe.toml"), cell, rules)

    # A tap has only the two rails and no recipe
    tap = read_cell(CELLS / "TAP" / "TAP.cdl", "TAP", rules)
    assert tap.ports == ("VGND", "VPWR")
    assert tap.devices == ()


# Ports that Magic's script and LEF take as written
@pytest.mark.parametrize(
    "case, port",
    [("port_bracket", "A[0]"), ("port_dollar", "A$"), ("port_semicolon", "A;B"), ("port_digit", "0A")],
)
def test_port_not_a_plain_name(rules, case, port):
    path, message = cdl_problem(case, rules)
    assert message.startswith(f"{path}:2: ")
    assert f"has port {port!r}, which is not a plain name" in message


def test_plain_port_names_pass(rules):
    cell = read_and_check("plain_ports", "PLAIN", "plain_ports", rules)
    assert cell.ports == ("_a9", "VGND", "VNB", "VPB", "VPWR", "Y_0")


# The template draws one set of supplies
@pytest.mark.parametrize(
    "case, name, missing",
    [("no_body_ports", "NOBODY", "ports VNB, VPB"), ("no_vnb_port", "NOVNB", "port VNB")],
)
def test_missing_supply_fails(rules, case, name, missing):
    path = CASES / f"{case}.cdl"
    with pytest.raises(NetlistError) as caught:
        read_and_check(case, name, "inv_8", rules)
    assert str(caught.value) == (
        f"{path}:2: .subckt {name} lacks supply {missing}; a logic cell has all of VGND, VNB, VPB, VPWR"
    )


# One channel length, and bodies on their wells
BODIES_AND_LENGTHS = [
    ("long_channel", 3, "device XMN1 has length 0.50 um, but every device is drawn 0.15 um long"),
    ("long_channel_1u", 5, "device XMP1 has length 1.00 um, but every device is drawn 0.15 um long"),
    ("channel_0_16", 3, "device XMN1 has length 0.16 um, but every device is drawn 0.15 um long"),
    ("channel_0_14", 4, "device XMP1 has length 0.14 um, but every device is drawn 0.15 um long"),
    ("n_body_on_vpb", 3, "device XMN1 is an n device, so its body must be VNB, not VPB"),
    ("p_body_on_vgnd", 4, "device XMP1 is a p device, so its body must be VPB, not VGND"),
]


@pytest.mark.parametrize("case, line, expected", BODIES_AND_LENGTHS, ids=[case for case, _, _ in BODIES_AND_LENGTHS])
def test_length_and_body_fail_with_line(rules, case, line, expected):
    path, message = cdl_problem(case, rules)
    assert message == f"{path}:{line}: {expected}"


# Ports that no device touches vanish from the LEF
@pytest.mark.parametrize(
    "case, port, name",
    [("unused_port", "B", "UNUSED"), ("gate_on_internal_net", "A", "GATED")],
)
def test_unused_port_fails(rules, case, port, name):
    path, message = cdl_problem(case, rules)
    assert message == f"{path}:2: port {port} of {name} connects to no drain, gate or source"


def test_port_on_one_drain_passes(rules):
    cell = read_and_check("one_terminal_port", "ONCE", "one_terminal_port", rules)
    assert cell.device("XMN2").drain == "B"


def test_max_columns_by_hand(rules):
    # Taps 28.00 um apart leave a cell 28.00 - 0.46 = 27.54 um, or 59 whole sites of 27.14 um
    # Margins, end contacts and the last cut take 2 * 0.14 + 2 * 0.04 + 0.17 = 0.53 um
    # (27.14 - 0.53) / 0.46 = 57.8, so 57 gate columns
    assert (rules.tap_pitch, rules.site_width, rules.gate_pitch) == (2800, 46, 46)
    assert 2 * rules.side_margin + 2 * rules.diff_contact_side + rules.cut == 53
    assert (2800 - 46) // 46 == 59
    assert (59 * 46 - 53) // 46 == 57
    assert rules.max_columns == 57


def inverter_width(rules, multiplier):
    """Drawn width of an inverter of INV_8's devices with this many copies each."""
    devices = [
        Device("XMN1", "Y", "A", "VGND", "VNB", rules.restoring_device, 83, 15, multiplier, 1, 1),
        Device("XMP1", "Y", "A", "VPWR", "VPB", rules.pull_up_device, 227, 15, multiplier, 1, 2),
    ]
    n_fingers, p_fingers = (fold.fold_device(device, rules) for device in devices)
    placement = place.in_order(n_fingers, p_fingers)
    cell = draw.draw(rules, "WIDTH", placement, ("A", "VGND", "VNB", "VPB", "VPWR", "Y"))
    return cell.bbox[2]


def test_max_columns_match_the_layout(rules):
    # 57 columns draw 59 sites; 58 would need 0.14 + 0.04 + 58 x 0.46 + 0.17 + 0.04 + 0.14 = 27.21 um, so 60 sites
    limit = rules.tap_pitch - rules.site_width
    assert inverter_width(rules, rules.max_columns) == 59 * 46 <= limit
    assert -(-(14 + 4 + 58 * 46 + 17 + 4 + 14) // 46) * 46 == 60 * 46 > limit
    with pytest.raises(layout.LayoutError, match="58 columns are more than the 57"):
        inverter_width(rules, rules.max_columns + 1)


@pytest.mark.parametrize(
    "case, name",
    [("columns_at_limit", "INV_57"), ("width_at_limit", "WIDE_57")],
)
def test_columns_at_limit_pass(rules, case, name):
    cell = read_and_check(case, name, "inv_8", rules)
    assert len(fold.fold_cell(cell, rules)) == 2 * rules.max_columns


# Devices too big for a cell between taps
SIZES = [
    ("huge_multiplier", "2000 copies of 0.83 um need 2000 columns"),
    ("huge_width", "1 copy of 1000000000000.00 um needs 1052631578948 columns"),
    ("columns_past_limit", "58 copies of 0.83 um need 58 columns"),
    ("width_past_limit", "1 copy of 54.16 um needs 58 columns"),
    ("fingers_past_limit", "60 copies of 0.83 um need 60 columns"),
    ("width_18_digits", "6 copies of 100000000000000000.00 um need 631578947368421058 columns"),
    ("count_18_digits", f"{'9' * 18} copies of 0.83 um need {'9' * 18} columns"),
]


@pytest.mark.parametrize("case, expected", SIZES, ids=[case for case, _ in SIZES])
def test_too_many_columns_fail(rules, case, expected):
    path, message = cdl_problem(case, rules)
    assert message == f"{path}:3: device XMN1: {expected}, more than the 57 that a cell between taps holds"


# Numbers too long to read
@pytest.mark.parametrize(
    "case, expected",
    [
        ("width_19_digits", "device XMN1 w: 1e18 um is too long to draw"),
        ("huge_exponent", "device XMN1 w: 1e999999 um is too long to draw"),
        ("count_19_digits", f"device XMN1 m: 1{'0' * 18} is too many to draw"),
        ("huge_count", "is too many to draw"),
    ],
)
def test_huge_number_fails(rules, case, expected):
    path, message = cdl_problem(case, rules)
    assert message.startswith(f"{path}:3: ")
    assert expected in message


def test_binary_cdl_fails(rules):
    path, message = cdl_problem("binary", rules)
    assert message == f"{path}: not UTF-8 text, byte 0 is 0xff"


def test_binary_recipe_fails():
    path = CASES / "binary.toml"
    with pytest.raises(NetlistError) as caught:
        read_recipe(path)
    assert str(caught.value) == f"{path}: not UTF-8 text, byte 0 is 0xff"
