# Magic driver tests

from pathlib import Path

import pytest

from unfold_pass.magic import MagicError, check_log, empty_ports, finish

CASES = Path(__file__).resolve().parent / "cases" / "magic"


def read_case(name):
    return (CASES / name).read_text()


def outputs(folder):
    return {
        "mag": folder / "out" / "CELL.mag",
        "lef": folder / "out" / "CELL.lef",
        "gds": folder / "out" / "CELL.gds",
        "lvs": folder / "out" / "CELL.lvs.spice",
        "spice": folder / "out" / "CELL.spice",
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
