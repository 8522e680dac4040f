# Liberty writer and specify delays

import re
import shutil
import subprocess
from decimal import Decimal
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from unfold_pass import liberty, specify
from unfold_pass.liberty import LibertyError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "liberty"
CORNER = "tt_025C_1v80"
LOGIC = ["INV_8", "MUX2_4", "XOR2_4", "GDIAND2_4"]
CELLS = LOGIC + ["TAP", "FILL1", "FILL4"]
LEFS = [ROOT / "lef"]

# Delays read by hand from the fixtures
HAND = {
    # On an index
    ("INV_8", "(A => Y)"): (0.13632, 0.1362),
    # Between indices
    ("MUX2_4", "if (~A0 & A1) (S => X)"): (0.3066998, 0.3030009),
}


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    path = tmp_path_factory.mktemp("lib") / f"unfold15t__{CORNER}.lib"
    print(f"writing {path} from the fixtures")
    liberty.write(CORNER, CELLS, path, CASES / "char", LEFS)
    return path


@pytest.fixture(scope="module")
def parsed(library):
    return parse_liberty(library.read_text())


@pytest.fixture(scope="module")
def models(library, tmp_path_factory):
    """The committed models of the fixture library's cells, rewritten once with its delays."""
    folder = tmp_path_factory.mktemp("verilog")
    for name in CELLS:
        shutil.copy(ROOT / "verilog" / f"{name}.v", folder)
    print(f"rewriting the models in {folder}")
    assert specify.main(["--lib", str(library), "--verilog", str(folder), "--cells", str(ROOT / "cells")]) == 0
    return folder


def cell_of(parsed, name):
    return next(cell for cell in parsed.get_groups("cell") if cell.args[0] == name)


# Readers
def test_opensta_and_yosys_read_it(library):
    complaints = liberty.check(library)
    print("complaints:", complaints)
    assert complaints == []


def test_check_finds_a_warning(library, tmp_path):
    broken = tmp_path / "broken.lib"
    broken.write_text(library.read_text().replace('related_pin : "A0";', 'related_pin : "Q9";'))
    complaints = liberty.check(broken)
    print("complaints:", complaints)
    assert any("Q9" in complaint for complaint in complaints)


def test_liberty_parser_reads_it(parsed):
    assert parsed.args[0] == f"unfold15t__{CORNER}"
    names = [str(cell.args[0].value) for cell in parsed.get_groups("cell")]
    print("cells:", names)
    assert names == CELLS
    timings = cell_of(parsed, "MUX2_4").get_group("pin", "X").get_groups("timing")
    split = [(timing["when"], timing["sdf_cond"], timing["timing_sense"]) for timing in timings if timing["related_pin"] == "S"]
    print("S arcs:", split)
    assert split == [("!A0&A1", "~A0 & A1", "positive_unate"), ("A0&!A1", "A0 & ~A1", "negative_unate")]
    assert cell_of(parsed, "TAP").get_groups("pin") == []
    assert [pin.args[0] for pin in cell_of(parsed, "TAP").get_groups("pg_pin")] == ["VGND", "VPWR"]


def test_header(parsed):
    assert parsed["time_unit"] == "1ns" and parsed["leakage_power_unit"] == "1nW"
    assert parsed["slew_lower_threshold_pct_rise"] == 20 and parsed["slew_upper_threshold_pct_fall"] == 80
    assert parsed["nom_voltage"] == 1.8 and parsed["default_operating_conditions"] == CORNER


# Areas
@pytest.mark.parametrize("name", CELLS)
def test_area_equals_lef(parsed, name):
    size = re.search(r"SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", (ROOT / "lef" / f"{name}.lef").read_text())
    wanted = Decimal(size[1]) * Decimal(size[2])
    area = Decimal(str(cell_of(parsed, name)["area"]))
    print(f"{name}: Liberty {area}, LEF {size[1]} x {size[2]} = {wanted}")
    assert area == wanted


# Refusals
def test_garbled_result_fails_with_path(tmp_path):
    path = CASES / "garbled" / CORNER / "INV_8" / "result.json"
    with pytest.raises(LibertyError, match=re.escape(str(path))) as caught:
        liberty.write(CORNER, ["INV_8"], tmp_path / "out.lib", CASES / "garbled", LEFS)
    print(caught.value)


def test_missing_result_fails_with_path(tmp_path):
    path = tmp_path / CORNER / "MUX2_4" / "result.json"
    with pytest.raises(LibertyError, match=re.escape(str(path))) as caught:
        liberty.write(CORNER, ["MUX2_4"], tmp_path / "out.lib", tmp_path, LEFS)
    print(caught.value)


def test_missing_lef_fails_with_name(tmp_path, capsys):
    with pytest.raises(LibertyError, match="no LEF for XOR2_4") as caught:
        liberty.write(CORNER, ["XOR2_4"], tmp_path / "out.lib", CASES / "char", [tmp_path])
    print(caught.value)
    status = liberty.main(["--corner", CORNER, "--output", str(tmp_path / "out.lib"), "--char", str(CASES / "char"),
                           "--lef", str(tmp_path), "XOR2_4"])
    assert status == 1 and "no LEF for XOR2_4" in capsys.readouterr().err


# Specify delays
def test_interpolation_by_hand(parsed):
    """Both hand points, at 0.1 ns.

    INV_8 at 0.16 pF is row 3 (0.1 ns) and column 5 (0.16 pF) of its tables: 0.13632 and 0.1362.
    The S arc of MUX2_4 when !A0&A1 at 0.08 pF lies between slews 0.0531 and 0.1225 and loads 0.06 and 0.12; its cell_rise:

    row 0.0531 ns: 0.26949 + (0.33328 - 0.26949) / 3 = 0.2907533, since 0.08 pF is a third of the way from 0.06 to 0.12;
    row 0.1225 ns: 0.29274 + (0.35757 - 0.29274) / 3 = 0.31435;
    0.1 ns is 0.0469 / 0.0694 = 0.6757925 of the way, so 0.2907533 + 0.6757925 * 0.0235967 = 0.3066998.
    cell_fall likewise: 0.2870567, 0.31065 and 0.3030009.
    """
    found = specify.paths(cell_of(parsed, "MUX2_4"), parsed, 0.1, 0.08)
    rise, fall = found["X", "S", "~A0 & A1"]
    print(f"MUX2_4 S => X when !A0&A1: {rise:.7f}, {fall:.7f}")
    assert (rise, fall) == pytest.approx(HAND["MUX2_4", "if (~A0 & A1) (S => X)"], abs=1e-7)
    rise, fall = specify.paths(cell_of(parsed, "INV_8"), parsed, 0.1, 0.16)["Y", "A", None]
    print(f"INV_8 A => Y: {rise:.7f}, {fall:.7f}")
    assert (rise, fall) == pytest.approx(HAND["INV_8", "(A => Y)"], abs=1e-12)


def test_load_outside_tables_is_refused(parsed):
    with pytest.raises(specify.SpecifyError, match="load \\(pF\\) 0.5 lies outside the tables' 0.005 to 0.32"):
        specify.paths(cell_of(parsed, "INV_8"), parsed, 0.1, 0.5)


@pytest.mark.parametrize("name, path", sorted(HAND))
def test_specify_delay_is_hand_value(models, name, path):
    rise, fall = HAND[name, path]
    line = f"    {path} = ({rise:.3f}, {fall:.3f});"
    text = (models / f"{name}.v").read_text()
    print(f"{name}: looking for {line.strip()}")
    assert line in text.splitlines()


def test_models_read_by_iverilog_and_yosys(models):
    for path in sorted(models.glob("*.v")):
        print(f"reading {path.name}")
        subprocess.run(["iverilog", "-o", "/dev/null", str(path)], check=True)
        subprocess.run(["yosys", "-q", "-p", f"read_verilog {path}"], check=True)
    header = (models / "XOR2_4.v").read_text().splitlines()[0]
    assert header.endswith(f"specify delays by python -m unfold_pass.specify from unfold15t__{CORNER}.lib")
    assert (models / "TAP.v").read_bytes() == (ROOT / "verilog" / "TAP.v").read_bytes()


def test_rewrite_is_idempotent(library, models):
    before = {path.name: path.read_bytes() for path in models.glob("*.v")}
    assert specify.main(["--lib", str(library), "--verilog", str(models), "--cells", str(ROOT / "cells")]) == 0
    after = {path.name: path.read_bytes() for path in models.glob("*.v")}
    print("models:", ", ".join(sorted(after)))
    assert after == before


# Cells with no input
@pytest.fixture(scope="module")
def tie_library(tmp_path_factory):
    """INV_8 and a tie cell, whose result has leakage alone."""
    path = tmp_path_factory.mktemp("tie") / f"unfold15t__{CORNER}.lib"
    shutil.copytree(CASES / "char" / CORNER / "INV_8", path.parent / "char" / CORNER / "INV_8")
    shutil.copytree(CASES / "tie" / CORNER / "TIEHI", path.parent / "char" / CORNER / "TIEHI")
    print(f"writing {path} with a tie cell")
    liberty.write(CORNER, ["INV_8", "TIEHI"], path, path.parent / "char", [ROOT / "lef", CASES / "lef"])
    return path


def test_tie_cell_has_function_and_no_arc(tie_library):
    complaints = liberty.check(tie_library)
    print("complaints:", complaints)
    assert complaints == []
    tie = cell_of(parse_liberty(tie_library.read_text()), "TIEHI")
    pin = tie.get_group("pin", "HI")
    print(f"HI: direction {pin['direction']}, function {pin['function']}, leakage {tie['cell_leakage_power']}")
    assert (pin["direction"], pin["function"]) == ("output", "1")
    assert pin.get_groups("timing") == [] and pin.get_groups("internal_power") == []
    assert tie.get_groups("leakage_power") == [] and tie["cell_leakage_power"] == pytest.approx(0.0123)
    assert tie_library.read_text().count("lu_table_template") == 1


def test_specify_leaves_tie_model(tie_library, tmp_path, capsys):
    shutil.copy(ROOT / "verilog" / "INV_8.v", tmp_path)
    model = "// TIEHI model\nmodule TIEHI (VGND, VNB, VPB, VPWR, HI);\n  input VGND;\n  output HI;\n  assign HI = 1'b1;\nendmodule\n"
    (tmp_path / "TIEHI.v").write_text(model)
    assert specify.main(["--lib", str(tie_library), "--verilog", str(tmp_path), "--cells", str(ROOT / "cells")]) == 0
    assert "TIEHI.v has no input" in capsys.readouterr().out
    assert (tmp_path / "TIEHI.v").read_text() == model


# Half-written models and libraries
def test_specify_checks_every_model_first(library, tmp_path, capsys):
    for path in (ROOT / "verilog").glob("*.v"):
        shutil.copy(path, tmp_path)
    (tmp_path / "INV_4.v").write_text((ROOT / "verilog" / "INV_8.v").read_text().replace("INV_8", "INV_4"))
    before = {path.name: path.read_bytes() for path in tmp_path.glob("*.v")}
    assert specify.main(["--lib", str(library), "--verilog", str(tmp_path), "--cells", str(ROOT / "cells")]) == 1
    said = capsys.readouterr().err
    print(said)
    assert "has no cell INV_4; no model was written" in said
    assert {path.name: path.read_bytes() for path in tmp_path.glob("*.v")} == before


def tools_folder(tmp_path, names):
    """A PATH folder that holds only these tools."""
    folder = tmp_path / "tools"
    folder.mkdir()
    for name in names:
        (folder / name).symlink_to(shutil.which(name))
    return str(folder)


@pytest.mark.parametrize("present, missing", [(["yosys"], "sta"), (["sta"], "yosys")])
def test_missing_reader_leaves_no_library(tmp_path, monkeypatch, capsys, present, missing):
    output = tmp_path / "out.lib"
    monkeypatch.setenv("PATH", tools_folder(tmp_path, present))
    status = liberty.main(["--corner", CORNER, "--output", str(output), "--char", str(CASES / "char"),
                           "--lef", str(ROOT / "lef"), "--check", "INV_8"])
    said = capsys.readouterr().err
    print(said)
    assert status == 1 and f"{missing} is not on the PATH" in said
    assert not output.exists()


def test_failed_check_leaves_no_library(tmp_path, monkeypatch, capsys):
    output = tmp_path / "out.lib"
    monkeypatch.setattr(liberty, "check", lambda path: ["Warning: a made-up complaint"])
    status = liberty.main(["--corner", CORNER, "--output", str(output), "--char", str(CASES / "char"),
                           "--lef", str(ROOT / "lef"), "--check", "INV_8"])
    said = capsys.readouterr().err
    print(said)
    assert status == 1 and "a made-up complaint" in said and str(output) + ".partial" in said
    assert not output.exists()


def test_checked_library_is_moved_into_place(tmp_path):
    output = tmp_path / "out.lib"
    assert liberty.main(["--corner", CORNER, "--output", str(output), "--char", str(CASES / "char"),
                         "--lef", str(ROOT / "lef"), "--check", "INV_8"]) == 0
    assert output.is_file() and not (tmp_path / "out.lib.partial").exists()
