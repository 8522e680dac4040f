# Rule table tests

import re
import tomllib
from pathlib import Path

import pytest

from unfold_pass import template
from unfold_pass.template import SCHEMA, TemplateError, channel_problems, parse

PATH = template.TEMPLATES / "unfold15t.toml"
TEXT = PATH.read_text()
VALUES = tomllib.loads(TEXT)
SOURCE = "unfold15t.toml"
CASES = Path(__file__).resolve().parent / "cases" / "template"

LENGTHS = [
    f"{table}.{key}" for table, entries in SCHEMA.items() for key, kind in entries.items() if kind == "length"
]
SCALARS = [f"{table}.{key}" for table, entries in SCHEMA.items() for key, kind in entries.items() if kind != "map"]


def edit(name, value):
    """Table text with one `key = value` line replaced."""
    key = name.split(".")[1]
    text, count = re.subn(rf"^{key} = .*$", f"{key} = {value}", TEXT, flags=re.MULTILINE)
    assert count == 1, f"{key} is not on exactly one line"
    return text


def drop(name):
    key = name.split(".")[1]
    text, count = re.subn(rf"^{key} = .*\n", "", TEXT, flags=re.MULTILINE)
    assert count == 1, f"{key} is not on exactly one line"
    return text


def committed(name):
    table, key = name.split(".")
    return VALUES[table][key]


def field(name):
    table, key = name.split(".")
    return template.FIELDS.get((table, key), key)


def problem(text):
    with pytest.raises(TemplateError) as caught:
        parse(text, SOURCE)
    message = str(caught.value)
    assert message.startswith(f"{SOURCE}: ")
    return message


@pytest.fixture(scope="module")
def rules():
    return template.load()


def test_committed_table_loads(rules):
    assert rules.name == "unfold15t"
    assert rules.height == 510
    assert rules.row_line == 204
    assert channel_problems(rules) == []


def test_every_table_key_is_known():
    # The helpers rely on each key sitting on one line of its own
    for name in SCALARS:
        edit(name, repr(committed(name)).replace("'", '"'))


@pytest.mark.parametrize("name", LENGTHS)
def test_length_off_grid(name):
    value = f"{committed(name) + 0.005:.3f}"
    message = problem(edit(name, value))
    assert name in message
    assert "off the 0.01 um grid" in message


def test_row_line_off_grid():
    message = problem(edit("rows.row_line", "2.045"))
    assert message == f"{SOURCE}: rows.row_line: 2.045 um is off the 0.01 um grid"


@pytest.mark.parametrize("name", ["rows.row_line", "rules.psdm_enclosure", "cell.name", "taps.pitch", "devices.pass"])
def test_missing_key(name):
    message = problem(drop(name))
    assert message == f"{SOURCE}: missing key {name}"


def test_missing_magic_table():
    text, count = re.subn(r"^\[devices\.magic\]\n(.+\n)+", "", TEXT, flags=re.MULTILINE)
    assert count == 1
    assert problem(text) == f"{SOURCE}: missing key devices.magic"


def test_unknown_key():
    text = TEXT.replace("[rows]\n", "[rows]\nrow_gap = 0.50\n")
    assert problem(text) == f"{SOURCE}: unknown key rows.row_gap"


def test_unknown_table():
    text = TEXT + "\n[wells]\nnwell_width = 0.84\n"
    assert problem(text) == f"{SOURCE}: unknown table [wells]"


def test_garbled_toml_gives_line():
    text = edit("rows.p_band_low", "= 2.53")
    line = text.splitlines().index("p_band_low = = 2.53") + 1
    message = problem(text)
    assert f"line {line}" in message


@pytest.mark.parametrize("value", ['"2.04"', "true", "[2.04]"], ids=["string", "boolean", "array"])
def test_length_not_a_number(value):
    message = problem(edit("rows.row_line", value))
    assert message.startswith(f"{SOURCE}: rows.row_line: ")
    assert message.endswith("is not a length")


def test_negative_length():
    message = problem(edit("rules.li_space", "-0.17"))
    assert "rules.li_space" in message
    assert "negative" in message


def test_missing_file(tmp_path):
    with pytest.raises(TemplateError, match="unfold15t.toml"):
        template.load("unfold15t", tmp_path)


# Channel limits at and past each rule
LIMITS = [
    ("rows.n_contact_row", "1.52", "1.51", "n gate contact to n diffusion is 0.18 um, under 0.19 um"),
    ("rows.p_contact_row", "2.21", "2.22", "p gate contact to p diffusion is 0.23 um, under 0.24 um"),
    ("rows.n_contact_row", "1.72", "1.73", "n gate contact to p gate contact is 0.30 um, under 0.31 um"),
    ("rules.psdm_to_poly_contact", "0.11", "0.12", "PSDM edge to p diffusion is 0.12 um, under 0.13 um"),
    ("rows.lvt_band_low", "0.37", "0.36", "LVTN of an lvt gate to the cell edge is 0.18 um, under 0.19 um"),
]
LIMIT_IDS = ["n_contact", "p_contact", "contact_stack", "psdm_edge", "lvtn_edge"]


@pytest.mark.parametrize("name, limit, past, expected", LIMITS, ids=LIMIT_IDS)
def test_limit_passes(name, limit, past, expected):
    rules = parse(edit(name, limit), SOURCE)
    assert channel_problems(rules) == []


@pytest.mark.parametrize("name, limit, past, expected", LIMITS, ids=LIMIT_IDS)
def test_step_past_limit_fails(name, limit, past, expected):
    assert problem(edit(name, past)) == f"{SOURCE}: {expected}"


def test_limit_gaps_by_hand(rules):
    # Gate cuts sit 0.005 um off the rows, towards the row line
    assert rules.gate_cut(rules.n_contact_row) == 145
    assert rules.gate_cut(rules.p_contact_row) == 212
    assert rules.gate_cut(152) - rules.n_band_high == rules.poly_contact_to_diff
    assert rules.p_band_low - (212 + rules.cut) == rules.poly_contact_to_pdiff
    assert 212 - (rules.gate_cut(172) + rules.cut) == 2 * 5 + 21
    assert rules.p_band_low - rules.psdm_low == rules.psdm_enclosure
    assert rules.lvt_band_low - rules.lvtn_enclosure == 38 // 2


@pytest.mark.parametrize(
    "name, value, expected",
    [
        ("rows.n_contact_row", "2.04", "rows.n_contact_row must lie below rows.row_line"),
        ("rows.p_contact_row", "2.04", "rows.row_line must lie below rows.p_contact_row"),
        ("rows.lvt_band_low", "0.30", "rows.n_band_low must lie below rows.lvt_band_low"),
        ("rows.p_band_high", "5.10", "rows.p_band_high must lie below cell.height"),
    ],
    ids=["n_contact_on_row_line", "p_contact_on_row_line", "lvt_band_at_n_band", "p_band_at_top"],
)
def test_row_order(name, value, expected):
    assert problem(edit(name, value)) == f"{SOURCE}: {expected}"


def test_channel_meets_bands():
    message = problem(edit("rows.channel_low", "1.26"))
    assert "rows.channel_low and rows.channel_high must meet the bands" in message


def test_split_gate_column(rules):
    # Hand sum in um, with 0.235 um for the p diffusion rule
    column = 0.19 + 0.17 + 0.05 + 0.21 + 0.05 + 0.17 + 0.235
    assert column == pytest.approx(1.075)
    channel = rules.channel_high - rules.channel_low
    assert channel == 128
    assert column * 100 <= channel

    # The table rounds 0.235 um up to 0.24 um
    assert rules.poly_contact_to_pdiff == 24
    stack = (
        rules.poly_contact_to_diff
        + rules.cut
        + rules.poly_contact_enclosure
        + rules.poly_space
        + rules.poly_contact_enclosure
        + rules.cut
        + rules.poly_contact_to_pdiff
    )
    assert stack == 108
    assert stack <= channel
    print(f"split gate column {stack / 100:.2f} um in a {channel / 100:.2f} um channel")


# Sizes that divide or step must be positive
SIZES = [name for name in LENGTHS if name not in ("tracks.x_origin", "tracks.y_origin")]


@pytest.mark.parametrize("name", ["rules.cut_pitch", "cell.site_width", "tracks.x_pitch"])
def test_zero_divisor_refused(name):
    assert problem(edit(name, "0.00")) == f"{SOURCE}: {name}: 0.0 um is not a positive length"


@pytest.mark.parametrize("name", SIZES)
def test_every_zero_size_refused(name):
    assert problem(edit(name, "0")) == f"{SOURCE}: {name}: 0 um is not a positive length"


@pytest.mark.parametrize("name", ["rules.cut_pitch", "cell.site_width", "tracks.x_pitch"])
def test_smallest_divisor_loads(name):
    # One grid step past zero passes the positivity check and every other check
    rules = parse(edit(name, "0.01"), SOURCE)
    assert getattr(rules, field(name)) == 1


@pytest.mark.parametrize("name", ["tracks.x_origin", "tracks.y_origin"])
def test_zero_origin_loads(name):
    rules = parse(edit(name, "0.00"), SOURCE)
    assert getattr(rules, field(name)) == 0


def test_binary_table_fails():
    path = CASES / "binary.toml"
    with pytest.raises(TemplateError) as caught:
        template.load("binary", CASES)
    assert str(caught.value) == f"{path}: not UTF-8 text, byte 0 is 0xff"


def magic(value):
    """Table text with the standard n device mapped to another Magic type."""
    line = '"sky130_fd_pr__nfet_01v8" = "scnfet"'
    assert TEXT.count(line) == 1
    return TEXT.replace(line, f'"sky130_fd_pr__nfet_01v8" = "{value}"')


@pytest.mark.parametrize("value", ["bogusfet", "ndiff", "poly"])
def test_magic_type_not_a_device(value):
    expected = f'{SOURCE}: devices.magic."sky130_fd_pr__nfet_01v8": {value} is not a Magic device type'
    assert problem(magic(value)) == expected


@pytest.mark.parametrize("value", ["scnmos", "scnfet"])
def test_magic_device_type_or_alias_loads(value):
    assert parse(magic(value), SOURCE).magic_type("sky130_fd_pr__nfet_01v8") == value


# Filler widths
def test_fillers_load(rules):
    assert rules.fillers == {"FILL1": 1, "FILL4": 4}


@pytest.mark.parametrize(
    "value, expected",
    [
        ("{ FILL1 = 0 }", "FILL1 = 0 is not a whole number of sites"),
        ("{ FILL1 = 1.5 }", "FILL1 = 1.5 is not a whole number of sites"),
        ("{ FILL1 = true }", "FILL1 = True is not a whole number of sites"),
        ("{}", "is not a table of cells and their widths in sites"),
        ('"FILL1"', "is not a table of cells and their widths in sites"),
    ],
    ids=["zero", "fraction", "boolean", "empty", "string"],
)
def test_filler_width_refused(value, expected):
    message = problem(edit("fillers.cells", value))
    print(message)
    assert message.startswith(f"{SOURCE}: fillers.cells: ")
    assert expected in message


def test_one_site_filler_loads():
    assert parse(edit("fillers.cells", "{ FILL1 = 1 }"), SOURCE).fillers == {"FILL1": 1}


def test_flow_settings(rules):
    settings = template.flow_settings(rules)
    print(settings)
    assert "set site unfold15t\n" in settings
    assert "set fillers {FILL4 FILL1}\n" in settings
    # tapcell puts taps twice its distance apart, so 14 um gives the 28 um pitch
    assert "set tap_distance 14.0\n" in settings
