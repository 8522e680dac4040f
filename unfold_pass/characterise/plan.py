# Runs of a session and the files that carry them

import dataclasses
import json
from pathlib import Path

from . import arcs as arcs_module
from . import tables
from .deck import Run

PLAN = "plan.json"
TABLES = "plan_tables.json"
PROBES = "probes.json"
STEP_CHECK = "step_check.json"
PURPOSES = ("probe", "check", "window", "table", "capacitance")
DIGITS = 6


def significant(value):
    return float(f"{value:.{DIGITS}g}")


def write_json(path, data):
    """Write through a temporary file, so that a reader never sees half a file."""
    path = Path(path)
    partial = path.with_name(path.name + ".partial")
    partial.write_text(json.dumps(data, indent=1) + "\n", encoding="utf-8")
    partial.replace(path)


def read_json(path):
    return json.loads(Path(path).read_text(encoding="utf-8"))


def arc_data(arc):
    return dataclasses.asdict(arc)


def arc_from(data):
    return arcs_module.Arc(
        data["output"], data["related"], data["sense"], tuple(data["side"]),
        tuple(tuple(levels) for levels in data["states"]), data["when"],
    )


def run_from(data):
    fields = dict(data)
    fields["levels"] = tuple(fields["levels"])
    fields["point"] = tuple(fields["point"]) if fields["point"] is not None else None
    return Run(**fields)


def full_levels(arc, state, inputs):
    """Levels of every input in one side state of an arc, the switching input at 0."""
    levels = dict(zip(arc.side, state))
    return tuple(levels.get(pin, 0) for pin in inputs)


def make_run(index, purpose, number, arc, state, inputs, outputs, slews, loads, point, rated_pf, step_ps, share=1.0, stretch=1.0):
    """One run; its largest step follows its point under step_ps, times share, and its settling time is stretched."""
    if point is None:
        slew, load = tables.RATED_SLEW_NS, rated_pf
    else:
        slew, load = slews[point[0]], loads[point[1]]
    return Run(
        index=index, purpose=purpose, arc=number, levels=full_levels(arc, state, inputs),
        switch=inputs.index(arc.related), output=outputs.index(arc.output), slew_ns=slew, load_pf=load,
        step_ps=tables.step_ps(slew, load, rated_pf, step_ps) * share, window_ns=tables.window_ns(slew, load, rated_pf, stretch),
        point=point,
    )


def first_runs(arcs, inputs, outputs, slews, loads, rated_pf, step_ps):
    """Probes of every side state of every arc, and the first arc's corners again at half the step and twice the settling."""
    runs = []
    for number, arc in enumerate(arcs):
        for state in arc.states:
            for point in tables.PROBES:
                runs.append(make_run(len(runs), "probe", number, arc, state, inputs, outputs, slews, loads, point, rated_pf, step_ps))
    first = (0, arcs[0], arcs[0].states[0], inputs, outputs, slews, loads)
    for point in tables.CORNERS:
        runs.append(make_run(len(runs), "check", *first, point, rated_pf, step_ps, share=0.5))
    for point in tables.CORNERS:
        runs.append(make_run(len(runs), "window", *first, point, rated_pf, step_ps, stretch=2.0))
    return runs


def chosen_runs(arcs, chosen, inputs, outputs, slews, loads, rated_pf, step_ps, start):
    """The table of each arc in its chosen side state, less the points that its probes ran, and one edge at the rated point
    for pin capacitance."""
    runs = []
    for number, (arc, state) in enumerate(zip(arcs, chosen)):
        for row in range(len(slews)):
            for column in range(len(loads)):
                if (row, column) in tables.PROBES:
                    continue
                runs.append(make_run(start + len(runs), "table", number, arc, state, inputs, outputs, slews, loads, (row, column), rated_pf, step_ps))
        runs.append(make_run(start + len(runs), "capacitance", number, arc, state, inputs, outputs, slews, loads, None, rated_pf, step_ps))
    return runs


def output_windows(arc):
    """(window of the output's rising edge, window of its falling edge): the input rises in window 1."""
    return (1, 2) if arc.sense == arcs_module.POSITIVE else (2, 1)
