# Cell function and model tests

import itertools
import subprocess
from pathlib import Path

import pytest

from unfold_pass import build, function, template
from unfold_pass.function import FunctionError
from unfold_pass.netlist import NetlistError, cell_function, check_recipe, read_cell, read_recipe

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "function"


@pytest.fixture(scope="module")
def rules():
    return template.load()


@pytest.fixture(scope="module")
def cell(rules):
    return read_cell(CASES / "TWO_OUT.cdl", "TWO_OUT", rules)


# Recipes refused with their file and line
REFUSED = {
    "unknown_pin": "C is not an input pin (A, B)",
    "missing_output": "no expression for output Z",
    "garbled": "expected ')' but found the end",
    "unused_input": "input B takes no part in the function",
    "twice": "output Y is assigned twice",
    "not_an_output": "'A' is not an output pin (Y, Z)",
    "no_equals": "'Y !A' is not of the form 'OUTPUT = expression'",
}


@pytest.mark.parametrize("case", sorted(REFUSED))
def test_function_refused_with_line(rules, cell, case):
    path = CASES / f"{case}.toml"
    recipe = read_recipe(path)
    with pytest.raises(NetlistError) as caught:
        check_recipe(recipe, cell, rules)
    message = str(caught.value)
    print(message)
    assert message.startswith(f"{path}:4: ")
    assert REFUSED[case] in message


def test_function_not_a_string_refused():
    path = CASES / "not_a_string.toml"
    with pytest.raises(NetlistError, match=f"{path}:4: function is not a string"):
        read_recipe(path)


def test_good_function_reads(rules, cell):
    recipe = read_recipe(CASES / "good.toml")
    check_recipe(recipe, cell, rules)
    expressions = cell_function(recipe, cell)
    assert [expressions[pin].verilog() for pin in ("Y", "Z")] == ["~A", "~B"]


# Expressions by hand
TABLES = {
    "X = S ? A1 : A0": lambda A0, A1, S: A1 if S else A0,
    "X = A0 ^ A1 & S": lambda A0, A1, S: A0 ^ (A1 & S),
    "X = A0 | A1 ^ S": lambda A0, A1, S: A0 | (A1 ^ S),
    "X = !A0 & !(A1 | S)": lambda A0, A1, S: (1 - A0) & (1 - (A1 | S)),
    "X = S ? A1 : A0 ? 1 : 0": lambda A0, A1, S: A1 if S else A0,
}


@pytest.mark.parametrize("text", sorted(TABLES))
def test_truth_table(text):
    (node,) = function.parse(text, ["A0", "A1", "S"], ["X"]).values()
    for values in itertools.product((0, 1), repeat=3):
        inputs = dict(zip(("A0", "A1", "S"), values))
        assert node.evaluate(inputs) == TABLES[text](**inputs), (text, inputs)


def test_verilog_keeps_precedence():
    (node,) = function.parse("X = A0 | A1 & S", ["A0", "A1", "S"], ["X"]).values()
    assert node.verilog() == "(A0 | (A1 & S))"


@pytest.mark.parametrize("text", ["", "   ", "X = ", "X = A0 &", "X = (A0", "X = A0 A1", "X = A0 ? A1"])
def test_garbled_expression_refused(text):
    with pytest.raises(FunctionError):
        function.parse(text, ["A0", "A1"], ["X"], "case")


# Models
def test_model_compiles_and_agrees(tmp_path, rules):
    """The model of MUX2_4 simulated in Icarus Verilog through every input vector."""
    model = build.cell_model("MUX2_4", rules, ROOT / "cells")
    print(model)
    (tmp_path / "MUX2_4.v").write_text(model)
    bench = tmp_path / "bench.v"
    bench.write_text(
        "module bench;\n"
        "  reg A0, A1, S; wire X; integer step;\n"
        "  MUX2_4 mux (.A0(A0), .A1(A1), .S(S), .X(X));\n"
        "  initial begin\n"
        "    for (step = 0; step < 8; step = step + 1) begin\n"
        "      {S, A1, A0} = step; #1 $display(\"%b%b%b %b\", S, A1, A0, X);\n"
        "    end\n"
        "  end\n"
        "endmodule\n"
    )
    subprocess.run(["iverilog", "-o", str(tmp_path / "bench"), str(bench), str(tmp_path / "MUX2_4.v")], check=True)
    lines = subprocess.run(["vvp", "-n", str(tmp_path / "bench")], capture_output=True, text=True, check=True).stdout.split()
    rows = [(lines[index], lines[index + 1]) for index in range(0, len(lines), 2)]
    print(rows)
    assert len(rows) == 8
    for vector, output in rows:
        select, high, low = (int(bit) for bit in vector)
        assert int(output) == (high if select else low)


def test_model_ports_in_schematic_order(rules):
    model = build.cell_model("MUX2_4", rules, ROOT / "cells")
    assert "module MUX2_4 (A0, A1, S, VGND, VNB, VPB, VPWR, X);" in model
    assert "  output X;" in model and "  input VPWR;" in model


@pytest.mark.parametrize("name", ["TAP", "FILL1", "FILL4"])
def test_cells_without_logic_have_empty_models(rules, name):
    model = build.cell_model(name, rules, ROOT / "cells")
    print(model)
    assert "assign" not in model and "output" not in model


def test_every_library_recipe_states_its_function():
    for recipe in sorted((ROOT / "cells").glob("*/recipe.toml")):
        assert read_recipe(recipe).function, recipe


# Conditions with the fewest parentheses
@pytest.mark.parametrize("text, inputs, expected", [
    ("!A0&A1&!S1|!A2&A3&S1", ["A0", "A1", "A2", "A3", "S1"], "~A0 & A1 & ~S1 | ~A2 & A3 & S1"),
    ("(A|B)&C", ["A", "B", "C"], "(A | B) & C"),
    ("A^(B&C)", ["A", "B", "C"], "A ^ B & C"),
    ("(A^B)&C", ["A", "B", "C"], "(A ^ B) & C"),
    ("!(A&B)", ["A", "B"], "~(A & B)"),
    ("S1 ? (S0 ? A : B) : C", ["S1", "S0", "A", "B", "C"], "S1 ? (S0 ? A : B) : C"),
])
def test_flat_condition(text, inputs, expected):
    node = function.parse(f"Y = {text}", inputs, ["Y"])["Y"]
    assert function.flat(node) == expected
    assert all(function.parse(f"Y = {expected.replace('~', '!')}", inputs, ["Y"])["Y"].evaluate(values) == node.evaluate(values)
               for values in (dict(zip(inputs, bits)) for bits in itertools.product((0, 1), repeat=len(inputs))))


def test_yosys_reads_a_flat_specify_condition(tmp_path):
    condition = function.flat(function.parse("Y = !A0&A1&!S1|!A2&A3&S1", ["A0", "A1", "A2", "A3", "S1"], ["Y"])["Y"])
    model = tmp_path / "model.v"
    model.write_text("module M (A0, A1, A2, A3, S0, S1, X);\n  input A0, A1, A2, A3, S0, S1;\n  output X;\n"
                     "  assign X = S1 ? (S0 ? A3 : A2) : (S0 ? A1 : A0);\n"
                     f"  specify\n    if ({condition}) (S0 => X) = (0.387, 0.378);\n  endspecify\nendmodule\n")
    result = subprocess.run(["yosys", "-q", "-p", f"read_verilog {model}"], capture_output=True, text=True)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
