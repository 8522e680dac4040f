# Side-state choice, run by the ngspice session between its probes and its tables

import dataclasses
import sys
import traceback
from pathlib import Path

from . import arcs as arcs_module
from . import deck, measure, plan, tables


def probe_delays(arc, runs, edges, vdd, path):
    """cell_rise and cell_fall of one side state at each probe point, in s, in the order of tables.PROBES."""
    by_point = {run.point: run for run in runs}
    rises, falls = [], []
    for point in tables.PROBES:
        rising, falling = measure.output_edges(edges, by_point[point], arc, vdd, path)
        rises.append(rising.delay)
        falls.append(falling.delay)
    return rises, falls


def choose(folder):
    """Pick each arc's slowest side state from the probes; write the probes, the chosen runs and their script."""
    folder = Path(folder)
    data = plan.read_json(folder / plan.PLAN)
    inputs, outputs, vdd = data["inputs"], data["outputs"], data["vdd"]
    arcs = [plan.arc_from(entry) for entry in data["arcs"]]
    runs = [plan.run_from(entry) for entry in data["runs"]]
    results = folder / deck.RESULTS
    edges, _ = measure.read_results(results, inputs)

    # Probe every side state
    report, chosen = [], []
    for number, arc in enumerate(arcs):
        states = []
        for state in arc.states:
            levels = plan.full_levels(arc, state, inputs)
            mine = [run for run in runs if run.purpose == "probe" and run.arc == number and run.levels == levels]
            rises, falls = probe_delays(arc, mine, edges, vdd, results)
            states.append((state, rises, falls))

        # Keep the slowest
        delays = [rises + falls for _, rises, falls in states]
        pick = arcs_module.slowest_state(delays)
        chosen.append(states[pick][0])
        report.append({
            "pin": arc.output,
            "related_pin": arc.related,
            "timing_sense": arc.sense,
            "when": arc.when,
            "probe_points": [{"slew_ns": data["slews"][row], "load_pf": data["loads"][column]} for row, column in tables.PROBES],
            "states": [
                {
                    "side_state": arc.state(state),
                    "cell_rise_ns": [plan.significant(value * 1e9) for value in rises],
                    "cell_fall_ns": [plan.significant(value * 1e9) for value in falls],
                    "largest_ns": plan.significant(max(rises + falls) * 1e9),
                    "ties_chosen": arcs_module.ties(rises + falls, delays[pick]),
                }
                for state, rises, falls in states
            ],
            "chosen": arc.state(states[pick][0]),
        })

    # Hand back the runs
    later = plan.chosen_runs(
        arcs, chosen, inputs, outputs, data["slews"], data["loads"], data["rated_load_pf"], data["max_step_ps"], len(runs)
    )
    plan.write_json(folder / plan.PROBES, {"tie": arcs_module.TIE, "arcs": report})
    plan.write_json(folder / plan.TABLES, {"runs": [dataclasses.asdict(run) for run in later]})
    (folder / deck.CHOSEN).write_text(deck.chosen_text(later, inputs), encoding="utf-8")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0])
    try:
        choose(folder)
    except Exception as exc:
        message = f"side-state choice failed: {exc}"
        (folder / deck.CHOSEN).write_text(deck.failed_choice_text(message), encoding="utf-8")
        (folder / "choice_error.txt").write_text(message + "\n" + traceback.format_exc(), encoding="utf-8")
        print(message, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
