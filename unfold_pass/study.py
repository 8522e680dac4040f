# Placement study

import dataclasses
import datetime
import sys
import time
from pathlib import Path

from . import netlist, place
from . import template as template_module
from .errors import UnfoldError

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
CASES = ROOT / "tests" / "cases" / "placement"
DOC = ROOT / "doc" / "placement_study.rst"
PENDING = ROOT / "signoff" / "pending"
COMMAND = "make study (python -m unfold_pass.study)"
# Least share of cells where the Euler score equals the exact score
GOAL = 0.80
MISS = "miss:placer:"


@dataclasses.dataclass
class Result:
    name: str
    source: str
    columns: int
    euler: int | None = None
    exact: int | None = None
    exact_seconds: float | None = None
    problem: str | None = None
    description: str = ""

    @property
    def matched(self):
        return self.euler is not None and self.euler == self.exact

    def reason(self):
        """The reason of the cell's row in signoff/pending."""
        if self.problem is not None:
            return self.problem
        return f"Euler {self.euler} breaks, exact {self.exact}"


def read(path, template):
    """Every .subckt of a CDL file, each with its recipe: recipe.toml beside the file, or none.

    The recipe belongs to the .subckt named like the file, or to the only one.
    """
    path = Path(path)
    subckts = netlist.read_cdl(path, template)
    if not subckts:
        raise netlist.NetlistError(f"{path}: no .subckt")
    recipe_path = path.parent / "recipe.toml"
    if not recipe_path.exists():
        return [(subckt, None) for subckt in subckts.values()]

    recipe = netlist.read_recipe(recipe_path)
    owner = path.stem if path.stem in subckts else next(iter(subckts)) if len(subckts) == 1 else None
    if owner is None:
        raise netlist.NetlistError(f"{recipe_path}: belongs to .subckt {path.stem}, which {path} does not define")
    netlist.check_recipe(recipe, subckts[owner], template)
    return [(subckt, recipe if name == owner else None) for name, subckt in subckts.items()]


def table(headers, rows):
    """Plain text table, columns padded to their widest entry."""
    rows = [[str(value) for value in row] for row in [headers, *rows]]
    widths = [max(len(row[index]) for row in rows) for index in range(len(headers))]
    return ["  ".join(value.ljust(width) for value, width in zip(row, widths)).rstrip() for row in rows]


def finger_text(finger):
    if finger is None:
        return "-", "-"
    return f"{finger.device}.{finger.index}", f"{finger.left} {finger.right}"


def placement_lines(placement):
    """A row for each column: both fingers with their nets from left to right, the gates and the breaks."""
    found = {}
    for index, kind in place.breaks(placement):
        found.setdefault(index, []).append(kind)
    rows = []
    for index, column in enumerate(placement.columns):
        n_name, n_nets = finger_text(column.n)
        p_name, p_nets = finger_text(column.p)
        if place.is_split(column):
            gates = f"{column.n.gate} (n) {column.p.gate} (p)"
        else:
            gates = (column.n or column.p).gate
        rows.append([index + 1, n_name, n_nets, p_name, p_nets, gates, ", ".join(found.get(index, []))])
    return table(["column", "n finger", "n nets", "p finger", "p nets", "gates", "breaks before"], rows)


def report(path, template=None, out=None):
    """Print both placements of every cell of a CDL file, and their scores."""
    template = template or template_module.load()
    out = out or sys.stdout
    for subckt, recipe in read(path, template):
        columns = place.cell_columns(subckt, recipe, template)
        recipe_text = f"with {recipe.source}" if recipe is not None else "with no recipe"
        print(f"{subckt.name}: {len(columns)} columns, {recipe_text}", file=out)
        scores = []
        for placer in ("euler", "exact"):
            if placer == "exact" and len(columns) > place.EXACT_LIMIT:
                scores.append([placer, "not run"])
                print(f"\nExact placement not run: the exact placer takes at most {place.EXACT_LIMIT} columns", file=out)
                continue
            placement = place.PLACERS[placer](columns)
            value = place.score(placement)
            scores.append([placer, value])
            print(f"\n{placer.capitalize()} placement, score {value}", file=out)
            for line in placement_lines(placement):
                print(f"  {line}", file=out)
            out.flush()
        print("", file=out)
        for line in table(["placer", "score"], scores):
            print(line, file=out)


def sources(cells=CELLS, cases=CASES):
    """Library cells that have a recipe, then the study set, as (source, name, path)."""
    found = []
    for folder in sorted(Path(cells).iterdir()):
        if (folder / "recipe.toml").is_file() and (folder / f"{folder.name}.cdl").is_file():
            found.append(("library", folder.name, folder / f"{folder.name}.cdl"))
    for folder in sorted(Path(cases).iterdir()):
        if folder.is_dir():
            found.append(("study", folder.name, folder / f"{folder.name}.cdl"))
    return found


def describe(path):
    """The first comment line of a netlist, which says what the cell is."""
    try:
        lines = Path(path).read_text(encoding="utf-8").splitlines()
    except (OSError, UnicodeDecodeError):
        return ""
    return next((line.lstrip("* ").strip() for line in lines if line.startswith("*")), "")


def run_one(source, name, path, template):
    """Both placers on one cell; a cell that cannot be placed is a result with its problem."""
    try:
        (subckt, recipe), *others = read(path, template)
        if others:
            raise place.PlaceError(f"{path}: holds {1 + len(others)} .subckt, the study takes one")
        columns = place.cell_columns(subckt, recipe, template)
    except UnfoldError as exc:
        return Result(name, source, 0, problem=str(exc))
    result = Result(name, source, len(columns), description=describe(path))
    result.euler = place.score(place.euler(columns))
    try:
        start = time.perf_counter()
        result.exact = place.score(place.exact(columns))
        result.exact_seconds = time.perf_counter() - start
    except place.PlaceError as exc:
        result.problem = f"Euler {result.euler} breaks, no exact score: {exc}"
    return result


def pending_rows(path=PENDING):
    """The placer rows of the pending list, name to reason."""
    rows = {}
    for line in Path(path).read_text(encoding="utf-8").splitlines():
        if line.startswith(MISS):
            name, _, reason = line[len(MISS):].partition(" ")
            rows[name] = reason.strip()
    return rows


def compare_pending(results, rows):
    """Problems between the misses found and the rows listed."""
    problems = []
    misses = {result.name: result for result in results if not result.matched}
    for name, result in misses.items():
        if name not in rows:
            problems.append(f"{name} misses and is not listed; add: {MISS}{name}  {result.reason()}")
        elif not rows[name].startswith(result.reason()):
            problems.append(f"{MISS}{name} says {rows[name]!r}, but the run gives {result.reason()!r}")
    for name in rows:
        if name not in misses:
            problems.append(f"{MISS}{name} is listed, but {name} no longer misses")
    return problems


def largest(results):
    """The cell of most columns that the exact placer took, the slowest of equals."""
    timed = [result for result in results if result.exact_seconds is not None]
    return max(timed, key=lambda result: (result.columns, result.exact_seconds), default=None)


def rst_table(headers, rows, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for row in [headers, *rows]:
        for index, value in enumerate(row):
            lines.append(f"   {'*' if index == 0 else ' '} - {value}")
    return lines


def document(results, started, seconds):
    """The study page, generated."""
    matched = sum(result.matched for result in results)
    share = matched / len(results)
    slowest = largest(results)
    date = started.strftime("%Y-%m-%d %H:%M UTC")
    lines = [
        f".. Generated by {COMMAND} on {date}. Edits are lost at the next run.",
        "",
        "Placement study",
        "===============",
        "",
        f"This page is generated by ``make study``. The run shown here was made on {date} with "
        "``python -m unfold_pass.study``.",
        "",
        "The generator places the folded fingers of a cell in columns, one gate pitch each, with an n row "
        "below and a p row above. The Euler placer (``place.euler``) follows Euler trails of each row's "
        "diffusion graph. The exact placer (``place.exact``) searches every column order, finger "
        "orientation and contact row choice, and is the reference for cells of up to "
        f"{place.EXACT_LIMIT} columns. The study runs both on the library's cells and on the study set, "
        "and you use it to see how often the Euler placer reaches the optimum.",
        "",
        "Columns",
        "-------",
        "",
        "A column holds an n finger, a p finger, or one of each. Partners share a column. The halves of a "
        "transmission gate or GDI stage named in the recipe's ``pair`` are partners finger by finger. The "
        "other n and p fingers are partners when they share a gate net, first those that also share a "
        "diffusion net (an inverter's drain). The rest stand alone. A column whose n and p gates differ is "
        "split, with the poly cut in the channel. GDI halves on one gate need no cut and are drawn as an "
        "inverter's column.",
        "",
        "Score",
        "-----",
        "",
        "Both placers use one score, ``place.score``, the number of breaks:",
        "",
        "- In each row, every two neighbouring fingers that cannot share diffusion count one break. "
        "Neighbours are consecutive fingers of the row, with any empty columns of that row between them, "
        "because an empty column leaves 0.21 um between their diffusions, under the 0.27 um of difftap.3. "
        "Two fingers share diffusion only when the "
        "right net of the first is the left net of the second, their widths are exactly equal (a step "
        "between two gates breaks poly.7) and their models are equal (an lvt gate next to a standard gate "
        "needs room for LVTN). A pair counts one break, whatever the number of reasons.",
        "- Every two neighbouring columns whose gate contacts clash count one break. A split column puts "
        "its n gate on the n contact row (y = 1.53 um) and its p gate on the p contact row (y = 2.21 um). "
        "Any other column puts its one gate on either row. Two neighbouring columns clash when they use "
        "the same row for different gate nets, because two contact pads one gate pitch apart leave 0.19 um "
        "of poly spacing, under the 0.21 um of poly.2. The same gate net on one row shares a poly bar. The row choices with the fewest clashes are taken.",
        "",
        "For example, two neighbouring n fingers of 0.83 um and 0.83 um sharing net Y count no break, and "
        "fingers of 0.83 um and 0.84 um count one.",
        "",
        "Placers",
        "-------",
        "",
        "The Euler placer builds one networkx multigraph per row, with nets as nodes and fingers as edges "
        "labelled with gate, flavour and width. In each class of equal width and flavour it joins the odd "
        "nodes to a virtual net, so that an Euler circuit exists, and cuts the circuit at the virtual net "
        "into the fewest trails. The trails of one row give the column order of their columns, and are "
        f"joined in every order and direction when there are at most {place.JOIN_LIMIT}, and otherwise "
        f"greedily, from at most {place.CHAIN_LIMIT} first trails and directions. The columns with no finger "
        "in that row are then added one at a time where they cost least. Both rows lead in turn, from no "
        f"start net and then from each net by name, at most {place.START_LIMIT} starts in all, and the best "
        "placement is kept. The fingers "
        "of a column order are turned for the fewest breaks, and among equal counts so that the n and p "
        "fingers of a column meet the same net (an inverter's drains line up).",
        "",
        "The exact placer runs a dynamic program over the multiset of placed columns (interchangeable "
        "columns are counted, not named) and the open end: the last n end and the last p end, each a net, "
        "width and flavour, and the contact rows of the last column. It searches under a bound on the "
        "score, raised one break at a time from a lower bound, and drops states whose cost and least "
        f"breaks to come pass the bound. A cell of more than {place.EXACT_LIMIT} columns is refused with "
        "its column count.",
        "",
        "Running the study",
        "-----------------",
        "",
        "You run ``make study`` from the repository's root. It places every cell in ``cells/`` that has a "
        "``recipe.toml`` and every netlist in ``tests/cases/placement/``, prints each result as it goes, "
        "writes this page, and prints the share of cells where both scores are equal and the exact "
        "placer's time on the largest cell. It fails when the share is under "
        f"{GOAL:.0%}, when a cell cannot be placed, or when the rows ``miss:placer:NAME`` of "
        "``signoff/pending`` do not list exactly the cells that miss, each with both scores. You place one "
        "file with ``unfold-pass place FILE.cdl``.",
        "",
        "Results",
        "-------",
        "",
    ]
    rows = []
    for result in results:
        if result.euler is None:
            rows.append([result.name, result.problem, "", "", "", "", ""])
            continue
        exact = result.exact if result.exact is not None else "refused"
        taken = f"{result.exact_seconds:.2f}" if result.exact_seconds is not None else ""
        what = f"{result.description} ({result.source})" if result.description else result.source
        rows.append([result.name, what, result.columns, result.euler, exact, "yes" if result.matched else "no", taken])
    lines += rst_table(
        ["Cell", "What it is", "Columns", "Euler score", "Exact score", "Equal", "Exact time (s)"],
        rows,
        [14, 40, 8, 8, 8, 6, 10],
    )
    summary = [
        ["Cells", len(results)],
        ["Cells with equal scores", matched],
        ["Share", f"{share:.0%}"],
        ["Goal", f"at least {GOAL:.0%}"],
        ["Whole study", f"{seconds:.1f} s"],
    ]
    if slowest is not None:
        summary.insert(
            4, ["Exact placer on the largest cell", f"{slowest.name}, {slowest.columns} columns, {slowest.exact_seconds:.2f} s"]
        )
    lines += ["", "The study in figures:", ""]
    lines += rst_table(["Item", "Value"], summary, [40, 60])
    misses = [result for result in results if not result.matched]
    lines += ["", "Misses", "------", ""]
    if misses:
        lines += ["Each miss is listed in ``signoff/pending`` with both scores.", ""]
        lines += rst_table(["Cell", "Row of signoff/pending"], [[m.name, f"``{MISS}{m.name}``  {m.reason()}"] for m in misses], [20, 80])
    else:
        lines.append("Every cell of the study has equal scores.")
    return "\n".join(lines) + "\n"


def main(argv=None):
    started = datetime.datetime.now(datetime.timezone.utc)
    clock = time.perf_counter()
    template = template_module.load()

    # Place every cell
    results = []
    for source, name, path in sources():
        result = run_one(source, name, path, template)
        results.append(result)
        if result.euler is None:
            print(f"{name}: {result.problem}", flush=True)
            continue
        exact = result.exact if result.exact is not None else "refused"
        timing = f" in {result.exact_seconds:.2f} s" if result.exact_seconds is not None else ""
        print(f"{name} ({source}): {result.columns} columns, Euler {result.euler}, exact {exact}{timing}", flush=True)
    seconds = time.perf_counter() - clock

    # Write the page
    DOC.write_text(document(results, started, seconds), encoding="utf-8")
    print(f"wrote {DOC.relative_to(ROOT)}")

    # Summarise
    matched = sum(result.matched for result in results)
    share = matched / len(results) if results else 0.0
    print(f"Euler equals exact on {matched} of {len(results)} cells ({share:.0%}, goal {GOAL:.0%})")
    slowest = largest(results)
    if slowest is not None:
        print(f"exact placer on the largest cell, {slowest.name} of {slowest.columns} columns: {slowest.exact_seconds:.2f} s")
    print(f"study took {seconds:.1f} s")

    # Check the misses against the pending list
    status = 0
    if share < GOAL:
        print(f"study: the share {share:.0%} is under the goal of {GOAL:.0%}", file=sys.stderr)
        status = 1
    unplaced = [result.name for result in results if result.euler is None]
    if unplaced:
        print(f"study: cannot place {', '.join(unplaced)}", file=sys.stderr)
        status = 1
    for problem in compare_pending(results, pending_rows()):
        print(f"study: {problem}", file=sys.stderr)
        status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
