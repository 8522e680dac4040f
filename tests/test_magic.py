# Magic driver tests

from pathlib import Path

import pytest

from unfold_pass.magic import MagicError, check_log, check_ports, empty_ports, ext_ports, finish, lef_pins, tcl_word

CASES = Path(__file__).resolve().parent / "cases" / "magic"


def read_case(name):
    return (CASES / name).read_text()


def outputs(folder):
    return {
        "mag": "views/CELL.mag",
        "lef": "views/CELL.lef",
        "gds": "magic/CELL.gds",
        "lvs": "magic/CELL.lvs.spice",
        "spice": "magic/CELL.spice",
    }


def test_log_gives_count():
    assert check_log(read_case("finished.txt")) == 8


def test_log_with_zero_count():
    log = read_case("finished.txt").replace("UNFOLD_DRC_COUNT 8", "UNFOLD_DRC_COUNT 0")
    assert check_log(log) == 0


def test_moved_label_fails():
    with pytest.raises(MagicError) as caught:
        check_log(read_case("moved_label.txt"))
    assert 'Moving label "A" from locali to space' in str(caught.value)


def test_missing_end_mark_fails():
    with pytest.raises(MagicError, match="stopped before the end"):
        check_log(read_case("no_end.txt"))


@pytest.mark.parametrize("case", ["no_count.txt", "garbled_count.txt"])
def test_bad_count_line_fails(case):
    with pytest.raises(MagicError, match="no DRC count"):
        check_log(read_case(case))


def test_ports_with_area():
    assert empty_ports(read_case("ports.ext")) == []


def test_substrate_port_not_reported():
    # VNB has a substrate line of zeros and no node line
    text = read_case("ports.ext")
    assert 'substrate "VNB"' in text
    assert 'node "VNB"' not in text
    assert "VNB" not in empty_ports(text)


def test_port_with_zero_area():
    assert empty_ports(read_case("empty_node.ext")) == ["VGND"]


def test_port_without_node_line():
    assert empty_ports(read_case("no_node.ext")) == ["VGND"]


def test_unreadable_node_line():
    with pytest.raises(MagicError, match="port A"):
        empty_ports(read_case("unreadable_node.ext"))


def test_missing_magic_named(tmp_path):
    with pytest.raises(MagicError) as caught:
        finish("CELL", [], tmp_path / "run", outputs(tmp_path), [], {}, magic="nokit-magic-missing")
    assert "nokit-magic-missing" in str(caught.value)
    assert not (tmp_path / "run").exists()


def test_empty_pdk_root(tmp_path, monkeypatch):
    empty = tmp_path / "pdk"
    empty.mkdir()
    monkeypatch.setenv("PDK_ROOT", str(empty))
    monkeypatch.setenv("PDK", "sky130A")
    with pytest.raises(MagicError) as caught:
        finish("CELL", [], tmp_path / "run", outputs(tmp_path), [], {})
    assert "magicrc" in str(caught.value)
    assert str(empty) in str(caught.value)


def test_unset_pdk_root(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(MagicError, match="PDK_ROOT"):
        finish("CELL", [], tmp_path / "run", outputs(tmp_path), [], {})


# Ports against the schematic
SCHEMATIC = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]


def test_port_index_clash_stops():
    # A schematic without VNB and VPB: port makeall numbers the bodies first
    with pytest.raises(MagicError, match='two ports one index: Index 3 is used for ports "VNB" and "VPWR"'):
        check_log(read_case("port_index.txt"))


def test_ext_ports_in_index_order():
    assert ext_ports(read_case("ports_in_order.ext")) == SCHEMATIC
    check_ports("INV_8", SCHEMATIC, ext_ports(read_case("ports_in_order.ext")), "INV_8.ext")


def test_missing_ext_port_fails():
    found = ext_ports(read_case("missing_port.ext"))
    assert found == SCHEMATIC[:-1]
    with pytest.raises(MagicError, match="are A VGND VNB VPB VPWR, not the schematic's A VGND VNB VPB VPWR Y"):
        check_ports("INV_8", SCHEMATIC, found, "INV_8.ext")


def test_reordered_ports_fail():
    with pytest.raises(MagicError, match="not the schematic's"):
        check_ports("INV_8", SCHEMATIC, ["VGND", "A", "VNB", "VPB", "VPWR", "Y"], "INV_8.lef")


def test_shared_ext_index_fails():
    with pytest.raises(MagicError, match="share an index"):
        ext_ports(read_case("port_index.ext"))


def test_garbled_ext_port_fails():
    with pytest.raises(MagicError, match='unreadable port line: port "A" one'):
        ext_ports(read_case("garbled_port.ext"))


def test_lef_without_schematic_pins_fails():
    # The same schematic's LEF lost VPWR and Y
    pins = lef_pins(read_case("port_index.lef"))
    assert pins == ["A", "VGND", "VNB", "VPB"]
    with pytest.raises(MagicError, match="not the schematic's A VGND VPWR Y"):
        check_ports("NOBODY", ["A", "VGND", "VPWR", "Y"], pins, "NOBODY.lef")


# Early stops
def test_early_stop_names_log_and_errors():
    log = read_case("no_end.txt") + 'Error parsing "finish.tcl": invalid command name "bogus"\n'
    with pytest.raises(MagicError) as caught:
        check_log(log, "build/run/INV_8/magic.log")
    message = str(caught.value)
    print(message)
    assert "Last lines of build/run/INV_8/magic.log" in message
    assert 'invalid command name "bogus"' in message


def test_early_stop_without_error_lines():
    with pytest.raises(MagicError) as caught:
        check_log(read_case("no_end.txt"))
    assert "Generating LEF output build/lef/INV_8.lef" in str(caught.value)


def test_empty_log():
    with pytest.raises(MagicError, match="the log is empty"):
        check_log("")


# Words of the script
@pytest.mark.parametrize(
    "text, word",
    [
        ("views/INV_8.lef", "views/INV_8.lef"),
        ("a b/c", "a\\ b/c"),
        ("X Y", "X\\ Y"),
        ("[pwd]", "\\[pwd\\]"),
        ("$x;{y}", '\\$x\\;\\{y\\}'),
    ],
)
def test_tcl_word(text, word):
    assert tcl_word(text) == word


@pytest.mark.parametrize("text", ["", "a\nb"], ids=["empty", "newline"])
def test_tcl_word_refused(text):
    with pytest.raises(MagicError, match="one word"):
        tcl_word(text)
