# One cell at one corner: deck, session and result

import dataclasses
import itertools
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

from .. import netlist as netlist_module
from ..errors import UnfoldError
from . import arcs as arcs_module
from . import deck, measure, plan, tables
from .plan import significant

RESULT = "result.json"
LOG = "run.log"
DECK = "run.sp"
NETLIST = "cells.spice"
CHOICE_ERROR = "choice_error.txt"
# Cap of every transient's largest time step, in ps. Halving a run's step, or doubling its settling time,
# must move no delay by more than STEP_TOLERANCE, and no slew by more than SLEW_STEP_TOLERANCE where it
# moves by more than SLEW_STEP_FLOOR_PS
MAX_STEP_PS = 4.0
STEP_TOLERANCE = 0.005
SLEW_STEP_TOLERANCE = 0.02
SLEW_STEP_FLOOR_PS = 0.5
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
# Files of an earlier session, removed before a new one
STALE = (RESULT, LOG, deck.RESULTS, deck.CHOSEN, plan.PLAN, plan.TABLES, plan.PROBES, plan.STEP_CHECK, CHOICE_ERROR)
SUBCKT = re.compile(r"^[ \t]*\.subckt[ \t]+(\S+)((?:[ \t]+[^\s=]+)*)[ \t]*$", re.I | re.M)
ENDS = re.compile(r"^\s*\.ends\b", re.I | re.M)


class CharacteriseError(UnfoldError):
    pass


@dataclasses.dataclass(frozen=True)
class Cell:
    """What characterisation needs of a cell: its ports in order, signal pins, function and rated load."""

    name: str
    ports: tuple[str, ...]
    inputs: tuple[str, ...]
    outputs: tuple[str, ...]
    expressions: dict
    rated_load_pf: float


def library_cell(name, cells="cells"):
    """A cell of the library, from its schematic and recipe."""
    folder = Path(cells) / name
    subckt = netlist_module.read_cell(folder / f"{name}.cdl", name)
    recipe = netlist_module.read_recipe(folder / "recipe.toml")
    expressions = netlist_module.cell_function(recipe, subckt)
    if expressions is None:
        raise CharacteriseError(f"{name}: {recipe.source} has no function, so the cell has no arc to characterise")
    inputs = tuple(port for port in subckt.ports if recipe.pins.get(port) == "input")
    outputs = tuple(port for port in subckt.ports if recipe.pins.get(port) == "output")
    return Cell(name, subckt.ports, inputs, outputs, expressions, recipe.rated_load_ff / 1000)


def check_netlist(cell, path, where):
    """Refuse a missing netlist, or one without the cell's subcircuit in the schematic's port order."""
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise CharacteriseError(f"{where}: no extracted netlist {path}; run signoff extract first") from None
    except (OSError, UnicodeDecodeError) as exc:
        raise CharacteriseError(f"{where}: cannot read the extracted netlist {path}: {exc}") from None
    text = re.sub(r"\n[ \t]*\+", " ", text)
    found = {match[1]: match[2].split() for match in SUBCKT.finditer(text)}
    if cell.name not in found:
        raise CharacteriseError(f"{where}: the extracted netlist {path} is garbled, it has no .subckt {cell.name}")
    if tuple(found[cell.name]) != cell.ports:
        raise CharacteriseError(
            f"{where}: the extracted netlist {path} is garbled, its ports {' '.join(found[cell.name])} "
            f"are not the schematic's {' '.join(cell.ports)}"
        )
    if len(ENDS.findall(text)) != len(found):
        raise CharacteriseError(f"{where}: the extracted netlist {path} is garbled, a .subckt has no .ends")


def grid(values):
    return [[significant(value) for value in row] for row in values]


def run_session(folder, where):
    """Run ngspice in batch on the deck; give the log and the CPU time of ngspice and its children."""
    package_root = str(Path(__file__).resolve().parents[2])
    path = os.pathsep.join(filter(None, [package_root, os.environ.get("PYTHONPATH")]))
    environment = dict(os.environ, OMP_NUM_THREADS="1", HOME=str(folder), PYTHONPATH=path)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(folder / LOG, "w", encoding="utf-8") as log:
        try:
            finished = subprocess.run(
                ["ngspice", "-b", DECK], cwd=folder, stdout=log, stderr=subprocess.STDOUT, env=environment, check=False
            )
        except FileNotFoundError:
            raise CharacteriseError(f"{where}: ngspice is not on the PATH") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    text = (folder / LOG).read_text(encoding="utf-8", errors="replace")
    return finished.returncode, text, seconds


def check_session(returncode, text, folder, where):
    """Stop on a failed choice, a failed measure or any ngspice error, naming the file that shows it."""
    if (folder / CHOICE_ERROR).is_file():
        first = (folder / CHOICE_ERROR).read_text(encoding="utf-8").splitlines()[0]
        raise CharacteriseError(f"{where}: {first} ({folder / CHOICE_ERROR})")
    failed = [line.strip() for line in text.splitlines() if line.strip().startswith("meas ") and line.strip().endswith("failed!")]
    if failed:
        raise CharacteriseError(f"{where}: failed measurement: {failed[0]} ({folder / LOG})")
    lines = text.splitlines()
    errors = [number for number, line in enumerate(lines) if re.match(r"\s*(Error|Fatal)\b", line, re.I)]
    if errors:
        # Explain the first error
        shown = [line.strip() for line in lines[errors[0]:errors[0] + 3] if line.strip()]
        raise CharacteriseError(f"{where}: ngspice error: {' / '.join(shown)} ({folder / LOG})")
    if returncode != 0:
        raise CharacteriseError(f"{where}: ngspice stopped with status {returncode} ({folder / LOG})")


def variations(runs, arcs, edges, vdd, path, purpose):
    """Delays, slews and energies of the first arc at the table's corners, in its probes and in the runs of one purpose."""
    points = []
    for check in (run for run in runs if run.purpose == purpose):
        arc = arcs[check.arc]
        probe = next(run for run in runs if run.purpose == "probe" and run.arc == check.arc
                     and run.levels == check.levels and run.point == check.point)
        usual = measure.output_edges(edges, probe, arc, vdd, path)
        varied = measure.output_edges(edges, check, arc, vdd, path)
        entry = {"slew_ns": check.slew_ns, "load_pf": check.load_pf, "step_ps": probe.step_ps, "varied_step_ps": check.step_ps,
                 "window_ns": probe.window_ns, "varied_window_ns": check.window_ns}
        for name, first, second in zip(("cell_rise", "cell_fall"), usual, varied):
            change = abs(second.delay - first.delay) / abs(second.delay)
            entry[name] = {"usual_ns": significant(first.delay * 1e9), "varied_ns": significant(second.delay * 1e9),
                           "change": significant(change)}
        for name, first, second in zip(("rise_transition", "fall_transition"), usual, varied):
            entry[name + "_change"] = significant(abs(second.transition - first.transition) / abs(second.transition))
            entry[name + "_change_ps"] = significant(abs(second.transition - first.transition) * 1e12)
        for name, first, second in zip(("rise_energy", "fall_energy"), usual, varied):
            total, other = sum(first.energies.values()), sum(second.energies.values())
            entry[name + "_change"] = significant(abs(other - total) / max(abs(other), abs(total)))
        points.append(entry)
    worst = max(max(point["cell_rise"]["change"], point["cell_fall"]["change"]) for point in points)
    slews = [(point[f"{name}_change"], point[f"{name}_change_ps"]) for point in points for name in ("rise_transition", "fall_transition")]
    return {"largest_change": worst, "largest_slew_change": slew_excess(slews), "points": points}


def step_check(runs, arcs, edges, vdd, path, step_ps):
    """The first arc at the table's corners at half each run's step, and with twice its settling time."""
    return {
        "arc": f"{arcs[0].related} to {arcs[0].output} {arcs[0].sense}", "side_state": arcs[0].state(arcs[0].states[0]),
        "largest_step_ps": step_ps, "tolerance": STEP_TOLERANCE, "slew_tolerance": SLEW_STEP_TOLERANCE,
        "slew_floor_ps": SLEW_STEP_FLOOR_PS,
        "half_step": variations(runs, arcs, edges, vdd, path, "check"),
        "twice_settling": variations(runs, arcs, edges, vdd, path, "window"),
    }


def slew_excess(changes):
    """The largest relative change of a slew among those that also move by more than the floor; 0 where none does."""
    return max((share for share, picoseconds in changes if picoseconds > SLEW_STEP_FLOOR_PS), default=0.0)


def judge_step(evidence, where, path):
    """Refuse a step or a window whose variation moves a delay or a slew past its tolerance."""
    for key, change in (("half_step", "halving the time step"), ("twice_settling", "doubling the settling time")):
        found = evidence[key]
        if found["largest_change"] > STEP_TOLERANCE:
            raise CharacteriseError(f"{where}: {change} moves a delay by {found['largest_change']:.2%}, "
                                    f"more than {STEP_TOLERANCE:.1%} ({path})")
        if found["largest_slew_change"] > SLEW_STEP_TOLERANCE:
            raise CharacteriseError(f"{where}: {change} moves a slew by {found['largest_slew_change']:.2%}, "
                                    f"more than {SLEW_STEP_TOLERANCE:.1%} and {SLEW_STEP_FLOOR_PS:g} ps ({path})")


def assemble(cell, corner, folder, step_ps, seconds):
    """The result of a finished session: tables, pins and leakage, in Liberty's units."""
    where = f"{cell.name} at {corner.name}"
    data = plan.read_json(folder / plan.PLAN)
    arcs = [plan.arc_from(entry) for entry in data["arcs"]]
    runs = [plan.run_from(entry) for entry in data["runs"]]
    runs += [plan.run_from(entry) for entry in plan.read_json(folder / plan.TABLES)["runs"]]
    results = folder / deck.RESULTS
    edges, powers = measure.read_results(results, cell.inputs)
    vdd, slews, loads = corner.vdd, data["slews"], data["loads"]

    # Check the step
    evidence = step_check(runs, arcs, edges, vdd, results, step_ps)
    plan.write_json(folder / plan.STEP_CHECK, evidence)
    judge_step(evidence, where, folder / plan.STEP_CHECK)

    # Leakage of every input state
    states = [tuple(state) for state in itertools.product((0, 1), repeat=len(cell.inputs))]
    missing = [index for index in range(len(states)) if index not in powers]
    if missing:
        raise CharacteriseError(f"{where}: no leakage of input state {missing[0]} ({results})")
    sources = {state: powers[index] for index, state in enumerate(states)}
    leak = {state: measure.leakage_power(sources[state]) for state in states}

    # Tables of every arc
    entries, charges = [], {pin: {"rise": [], "fall": []} for pin in cell.inputs}
    for number, arc in enumerate(arcs):
        mine = [run for run in runs if run.arc == number and run.purpose in ("table", "capacitance")]
        capacitance = next((run for run in mine if run.purpose == "capacitance"), None)
        if capacitance is None:
            raise CharacteriseError(f"{where}: arc {arc.related} to {arc.output} has no chosen runs ({folder / plan.TABLES})")
        chosen = capacitance.levels
        table_runs = {run.point: run for run in runs if run.purpose == "probe" and run.arc == number and run.levels == chosen}
        table_runs.update({run.point: run for run in mine if run.purpose == "table"})
        if len(table_runs) != len(slews) * len(loads):
            raise CharacteriseError(f"{where}: arc {arc.related} to {arc.output} has no full table ({folder / plan.TABLES})")
        values = {key: [[None] * len(loads) for _ in slews] for key in
                  ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_energy_pj", "fall_energy_pj")}
        for (row, column), run in table_runs.items():
            rising, falling = measure.output_edges(edges, run, arc, vdd, results)
            before = run.levels
            after = tuple(1 if position == run.switch else level for position, level in enumerate(run.levels))
            for edge, name, window in ((rising, "rise", plan.output_windows(arc)[0]), (falling, "fall", plan.output_windows(arc)[1])):
                start, end = (before, after) if window == 1 else (after, before)
                mean_leakage = measure.mean_leakage(sources[start], sources[end])
                energy = measure.edge_energy(edge.energies, arc.related, mean_leakage, run.window_ns * 1e-9,
                                             run.load_pf * 1e-12, vdd, name == "rise")
                values[f"cell_{name}"][row][column] = edge.delay * 1e9
                values[f"{name}_transition"][row][column] = edge.transition * 1e9
                values[f"{name}_energy_pj"][row][column] = energy * 1e12
        if any(value is None for table in values.values() for line in table for value in line):
            raise CharacteriseError(f"{where}: arc {arc.related} to {arc.output} has a point with no measure ({results})")

        # Pin capacitance at rated point
        for run in (run for run in mine if run.purpose == "capacitance"):
            first = edges.get((run.index, 1))
            second = edges.get((run.index, 2))
            if first is None or second is None:
                raise CharacteriseError(f"{where}: no capacitance measure of {arc.related} ({results})")
            measure.output_edges(edges, run, arc, vdd, results)
            charges[arc.related]["rise"].append(measure.capacitance(first.charge, vdd, True))
            charges[arc.related]["fall"].append(measure.capacitance(second.charge, vdd, False))

        side = {pin: level for pin, level in zip(cell.inputs, chosen) if pin != arc.related}
        entries.append({"pin": arc.output, "related_pin": arc.related, "timing_sense": arc.sense, "when": arc.when,
                        "side_state": side, **{key: grid(table) for key, table in values.items()}})

    # Describe the pins
    leakage = [{"when": arcs_module.state_text(cell.inputs, state), "power_nw": significant(leak[state] * 1e9)} for state in states]
    return summary(cell, corner, step_ps, seconds, slews, loads, pin_entries(cell, charges), entries, leakage)


def pin_entries(cell, charges):
    """Liberty's pins: each input's capacitance from its charges, each output's function."""
    pins = {}
    for pin in cell.ports:
        if pin in cell.inputs:
            rise, fall = max(charges[pin]["rise"]) * 1e12, max(charges[pin]["fall"]) * 1e12
            pins[pin] = {"direction": "input", "capacitance_pf": significant((rise + fall) / 2),
                         "rise_capacitance_pf": significant(rise), "fall_capacitance_pf": significant(fall)}
        elif pin in cell.outputs:
            pins[pin] = {"direction": "output", "function": arcs_module.liberty_function(cell.expressions[pin])}
    return pins


def summary(cell, corner, step_ps, seconds, slews, loads, pins, arcs, leakage):
    temp = int(corner.temp) if float(corner.temp).is_integer() else corner.temp
    return {
        "cell": cell.name, "corner": corner.name, "process": corner.process, "vdd": corner.vdd, "temp": temp,
        "rated_load_pf": cell.rated_load_pf, "max_step_ps": step_ps, "cpu_seconds": round(seconds, 2),
        "index_slew_ns": slews, "index_load_pf": loads,
        "pins": pins, "arcs": arcs, "leakage": leakage,
    }


def characterise_leakage(cell, corner, header, folder, step_ps):
    """A cell with no input, such as a tie cell: its one state's leakage, its outputs' functions and no arc."""
    where = f"{cell.name} at {corner.name}"
    (folder / ".spiceinit").write_text(SPICEINIT, encoding="utf-8")
    (folder / DECK).write_text(deck.leakage_text(cell, header, NETLIST), encoding="utf-8")

    # Run the session
    start = time.monotonic()
    returncode, text, seconds = run_session(folder, where)
    check_session(returncode, text, folder, where)
    results = folder / deck.RESULTS
    try:
        _, powers = measure.read_results(results, ())
    except measure.MeasureError as exc:
        raise CharacteriseError(f"{where}: failed measurement: {exc}") from None
    if sorted(powers) != [0]:
        raise CharacteriseError(f"{where}: no leakage of the cell's one state ({results})")

    # Write the result
    leakage = [{"when": "", "power_nw": significant(measure.leakage_power(powers[0]) * 1e9)}]
    result = summary(cell, corner, step_ps, seconds, tables.slew_index(), tables.load_index(cell.rated_load_pf),
                     pin_entries(cell, {}), [], leakage)
    result["wall_seconds"] = round(time.monotonic() - start, 2)
    plan.write_json(folder / RESULT, result)
    return result


def characterise(cell, corner, header, netlist, folder, step_ps=MAX_STEP_PS, python=sys.executable):
    """Characterise one cell at one corner in one ngspice session in folder; write and give result.json's data."""
    folder = Path(folder).resolve()
    where = f"{cell.name} at {corner.name}"
    folder.mkdir(parents=True, exist_ok=True)
    for name in STALE:
        (folder / name).unlink(missing_ok=True)

    # Take the netlist
    check_netlist(cell, netlist, where)
    shutil.copyfile(netlist, folder / NETLIST)

    # Leakage alone without inputs
    if not cell.inputs:
        return characterise_leakage(cell, corner, header, folder, step_ps)

    # Plan the first runs
    arcs = arcs_module.derive_arcs(cell.expressions, cell.inputs)
    idle = [pin for pin in cell.inputs if not any(arc.related == pin for arc in arcs)]
    if idle:
        raise CharacteriseError(f"{where}: input {', '.join(idle)} toggles no output, so it has no arc")
    slews, loads = tables.slew_index(), tables.load_index(cell.rated_load_pf)
    runs = plan.first_runs(arcs, list(cell.inputs), list(cell.outputs), slews, loads, cell.rated_load_pf, step_ps)
    plan.write_json(folder / plan.PLAN, {
        "cell": cell.name, "corner": corner.name, "inputs": list(cell.inputs), "outputs": list(cell.outputs),
        "vdd": corner.vdd, "rated_load_pf": cell.rated_load_pf, "max_step_ps": step_ps, "slews": slews, "loads": loads,
        "arcs": [plan.arc_data(arc) for arc in arcs], "runs": [dataclasses.asdict(run) for run in runs],
    })

    # Write the deck
    (folder / ".spiceinit").write_text(SPICEINIT, encoding="utf-8")
    (folder / deck.CHOSEN).write_text(deck.failed_choice_text("the side-state choice did not run"), encoding="utf-8")
    (folder / DECK).write_text(deck.text(cell, header, corner.vdd, NETLIST, runs, python, folder), encoding="utf-8")

    # Run the session
    start = time.monotonic()
    returncode, text, seconds = run_session(folder, where)
    check_session(returncode, text, folder, where)
    try:
        result = assemble(cell, corner, folder, step_ps, seconds)
    except measure.MeasureError as exc:
        raise CharacteriseError(f"{where}: failed measurement: {exc}") from None
    result["wall_seconds"] = round(time.monotonic() - start, 2)
    plan.write_json(folder / RESULT, result)
    return result
