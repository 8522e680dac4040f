# CDL and recipe reader tests

from pathlib import Path

import pytest

from unfold_pass import template
from unfold_pass.netlist import NetlistError, check_recipe, read_cdl, read_cell, read_recipe

CASES = Path(__file__).resolve().parent / "cases" / "netlist"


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
