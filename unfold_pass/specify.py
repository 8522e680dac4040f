# Verilog path delays from the typical Liberty

import argparse
import bisect
import re
import sys
from pathlib import Path

from liberty.parser import parse_liberty

from . import netlist
from .errors import UnfoldError
from .liberty import condition

COMMAND = "python -m unfold_pass.specify"
SLEW_NS = 0.1
MARK = ", specify delays by "


class SpecifyError(UnfoldError):
    pass


def plain(value):
    return str(getattr(value, "value", value))


def read_library(path):
    try:
        return parse_liberty(Path(path).read_text(encoding="utf-8"))
    except OSError as exc:
        raise SpecifyError(f"{path}: {exc.strerror}") from None
    except Exception as exc:
        raise SpecifyError(f"{path}: not readable as Liberty: {exc}") from None


def place(axis, value, what, where):
    """(index, share) of value between axis[index] and axis[index + 1]."""
    if not axis[0] - 1e-12 <= value <= axis[-1] + 1e-12:
        raise SpecifyError(f"{where}: {what} {value:g} lies outside the tables' {axis[0]:g} to {axis[-1]:g}")
    if len(axis) == 1:
        return 0, 0.0
    index = min(max(bisect.bisect_right(axis, value) - 1, 0), len(axis) - 2)
    return index, (value - axis[index]) / (axis[index + 1] - axis[index])


def interpolate(slews, loads, values, slew, load, where="table"):
    """Bilinear interpolation in a table indexed [slew][load]."""
    row, down = place(slews, slew, "input slew (ns)", where)
    column, across = place(loads, load, "load (pF)", where)
    lower = values[row][column] * (1 - across) + values[row][min(column + 1, len(loads) - 1)] * across
    upper_row = values[min(row + 1, len(slews) - 1)]
    upper = upper_row[column] * (1 - across) + upper_row[min(column + 1, len(loads) - 1)] * across
    return lower * (1 - down) + upper * down


def axes(table, library):
    """(slews, loads, values) of a table, its indices from the table or its template."""
    template = next((group for group in library.get_groups("lu_table_template") if plain(group.args[0]) == plain(table.args[0])), None)
    source = [table if key in table else template for key in ("index_1", "index_2")]
    if None in source:
        raise SpecifyError(f"table {plain(table.args[0])} has no index")
    first, second = (list(group.get_array(key).flatten()) for group, key in zip(source, ("index_1", "index_2")))
    return first, second, table.get_array("values").tolist()


def paths(cell, library, slew, load):
    """{(output, input, when): [rise, fall]} at one slew and load, the larger where an unconditioned pair repeats."""
    name = plain(cell.args[0])
    inputs = [plain(pin.args[0]) for pin in cell.get_groups("pin") if plain(pin["direction"]) == "input"]
    found = {}
    for pin in cell.get_groups("pin"):
        for timing in pin.get_groups("timing"):
            output, related, when = plain(pin.args[0]), plain(timing["related_pin"]), timing["when"]
            where = f"{name} ({related} => {output})"
            delays = []
            for kind in ("cell_rise", "cell_fall"):
                slews, loads, values = axes(timing.get_group(kind), library)
                delays.append(interpolate(slews, loads, values, slew, load, where))
            key = (output, related, condition(plain(when), inputs, where) if when else None)
            found[key] = [max(pair) for pair in zip(found.get(key, delays), delays)]
    return found


def specify_block(found):
    lines = ["  specify"]
    for (output, related, when), (rise, fall) in found.items():
        guard = f"if ({when}) " if when else ""
        lines.append(f"    {guard}({related} => {output}) = ({rise:.3f}, {fall:.3f});")
    return lines + ["  endspecify"]


def rewrite(text, block, library_name, where):
    """The model with its specify block and header replaced; the same text for a model already rewritten."""
    lines = text.splitlines()
    if not lines or not lines[0].startswith("// "):
        raise SpecifyError(f"{where}: the first line is not the model's header comment")
    lines[0] = lines[0].split(MARK)[0] + f"{MARK}{COMMAND} from {library_name}"
    if "  specify" in lines:
        start = lines.index("  specify")
        if "  endspecify" not in lines[start:]:
            raise SpecifyError(f"{where}: a specify line with no endspecify line")
        lines[start:lines.index("  endspecify", start) + 1] = []
    if "endmodule" not in lines:
        raise SpecifyError(f"{where}: no endmodule line")
    end = len(lines) - 1 - lines[::-1].index("endmodule")
    lines[end:end] = block
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="write specify delays into the cells' Verilog models")
    parser.add_argument("--lib", required=True, help="the typical corner's Liberty library")
    parser.add_argument("--verilog", required=True, help="folder of the models CELL.v, rewritten in place")
    parser.add_argument("--cells", default="cells", help="folder of CELL/recipe.toml, for rated_load_ff (default cells)")
    parser.add_argument("--slew", type=float, default=SLEW_NS, help=f"input slew in ns (default {SLEW_NS})")
    args = parser.parse_args(argv)
    try:
        library = read_library(args.lib)
        cells = {plain(cell.args[0]): cell for cell in library.get_groups("cell")}
        models = sorted(Path(args.verilog).glob("*.v"))
        if not models:
            raise SpecifyError(f"{args.verilog}: no model CELL.v")

        # Check every model before writing any
        rewritten = []
        for model in models:
            name, text = model.stem, model.read_text(encoding="utf-8")
            if not re.search(r"^\s*output\b", text, re.M):
                print(f"specify: {model} has no output, left as it is", flush=True)
                continue
            if name not in cells:
                raise SpecifyError(f"{model}: {args.lib} has no cell {name}; no model was written")
            if not any(plain(pin["direction"]) == "input" for pin in cells[name].get_groups("pin")):
                print(f"specify: {model} has no input in {args.lib}, left as it is", flush=True)
                continue
            load = netlist.read_recipe(Path(args.cells) / name / "recipe.toml").rated_load_ff / 1000
            found = paths(cells[name], library, args.slew, load)
            if not found:
                raise SpecifyError(f"{args.lib}: cell {name} has no timing arc; no model was written")
            rewritten.append((model, text, rewrite(text, specify_block(found), Path(args.lib).name, model), load, len(found)))

        # Write the models
        for model, text, updated, load, count in rewritten:
            if updated != text:
                model.write_text(updated)
            state = "rewritten" if updated != text else "unchanged"
            print(f"specify: {model} {state}, {count} {'path' if count == 1 else 'paths'} at {load:g} pF and {args.slew:g} ns", flush=True)
    except UnfoldError as exc:
        print(f"specify: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
