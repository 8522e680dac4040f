# Characterisation engine tests

import json
import math
from pathlib import Path

import pytest

from unfold_pass import function
from unfold_pass.characterise import arcs, corners, deck, engine, measure, plan, tables
from unfold_pass.characterise import __main__ as command
from unfold_pass.characterise.engine import CharacteriseError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "characterise"
CORNER = corners.Corner("ideal_025C_1v80", "tt", 1.8, 25)
# Ideal elements need no model files
HEADER = "* ideal elements at 1.8 V, 25 C\n.temp 25\n.param vdd=1.8\n"
PORTS = ("VGND", "VNB", "VPB", "VPWR")
TOLERANCE = 0.01


def fixture_cell(name, inputs, function_text, rated_pf):
    ports = (*inputs, *PORTS, "Y")
    return engine.Cell(name, ports, inputs, ("Y",), function.parse(function_text, list(inputs), ["Y"]), rated_pf)


RC_STAGE = fixture_cell("RC_STAGE", ("A",), "Y = A", 0.1)
SWITCH_AND = fixture_cell("SWITCH_AND", ("D", "G"), "Y = G & D", 0.1)
# The RC stage: 1 kohm into its own 100 fF and the load, 2 fF on its input
RESISTANCE, STAGE_F, PIN_F = 1e3, 100e-15, 2e-15
# The switches' node
NODE_F = 50e-15


def close(value, expected, tolerance=TOLERANCE, scale=None):
    return abs(value - expected) <= tolerance * (scale if scale is not None else abs(expected))


def run(cell, netlist, folder, step_ps=engine.MAX_STEP_PS):
    print(f"characterising {cell.name} from {netlist.name} at a {step_ps:g} ps step")
    return engine.characterise(cell, CORNER, HEADER, netlist, folder, step_ps)


@pytest.fixture(scope="module")
def rc_result(tmp_path_factory):
    return run(RC_STAGE, CASES / "rc_stage.spice", tmp_path_factory.mktemp("rc") / "RC_STAGE")


@pytest.fixture(scope="module")
def switch_folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("switch") / "SWITCH_AND"
    # Ideal switches close at once, which no transistor does, so their charge is resolved at the floor step
    run(SWITCH_AND, CASES / "switch_and.spice", folder, tables.STEP_FLOOR_PS)
    return folder


def ramp_response(ramp, tau, share):
    """Time from the start of a linear ramp of length ramp until RC's output crosses share of the swing."""
    def level(time):
        if time <= ramp:
            return (time - tau * (1 - math.exp(-time / tau))) / ramp
        return 1 - (tau / ramp) * (math.exp(ramp / tau) - 1) * math.exp(-time / tau)

    low, high = 0.0, ramp + 50 * tau
    for _ in range(200):
        middle = (low + high) / 2
        low, high = (middle, high) if level(middle) < share else (low, middle)
    return (low + high) / 2


def test_rc_delay_and_slew_in_closed_form(rc_result):
    arc = rc_result["arcs"][0]
    worst = 0.0
    for row, slew in enumerate(rc_result["index_slew_ns"]):
        for column, load in enumerate(rc_result["index_load_pf"]):
            tau = RESISTANCE * (STAGE_F + load * 1e-12)
            ramp = slew * 1e-9 / 0.6
            delay = ramp_response(ramp, tau, 0.5) - ramp / 2
            slew_out = ramp_response(ramp, tau, 0.8) - ramp_response(ramp, tau, 0.2)
            for key, expected in (("cell_rise", delay), ("cell_fall", delay), ("rise_transition", slew_out), ("fall_transition", slew_out)):
                measured = arc[key][row][column] * 1e-9
                worst = max(worst, abs(measured - expected) / expected)
                assert close(measured, expected), f"{key} at slew {slew} ns, load {load} pF: {measured} s, not {expected} s"

    # Report the step limit
    tau = RESISTANCE * (STAGE_F + 0.5e-15)
    print(f"worst error against the closed form {worst:.3%}; step limit {tau * math.log(2):.4g} s, table {arc['cell_rise'][0][0]} ns")
    assert close(arc["rise_transition"][0][-1] * 1e-9, RESISTANCE * (STAGE_F + 0.4e-12) * math.log(4))


def test_pin_capacitance_of_known_capacitor(rc_result):
    pin = rc_result["pins"]["A"]
    print(f"A: {pin}")
    for key in ("capacitance_pf", "rise_capacitance_pf", "fall_capacitance_pf"):
        assert close(pin[key] * 1e-12, PIN_F)


def switch_edges(folder):
    """The G arc's rising-output edges at every table point, with their runs."""
    data = plan.read_json(folder / plan.PLAN)
    later = [plan.run_from(entry) for entry in plan.read_json(folder / plan.TABLES)["runs"]]
    number = next(index for index, entry in enumerate(data["arcs"]) if entry["related"] == "G")
    arc = plan.arc_from(data["arcs"][number])
    edges, _ = measure.read_results(folder / deck.RESULTS, ["D", "G"])
    return [(run, *measure.output_edges(edges, run, arc, CORNER.vdd, folder)) for run in later if run.arc == number and run.purpose == "table"]


def rise_energy(run, energies):
    idle = {source: 0.0 for source in energies}
    return measure.edge_energy(energies, "G", idle, run.window_ns * 1e-9, run.load_pf * 1e-12, CORNER.vdd, True)


def test_energy_of_held_input_through_switch(switch_folder):
    result = json.loads((switch_folder / engine.RESULT).read_text())
    arc = next(arc for arc in result["arcs"] if arc["related_pin"] == "G")
    expected = NODE_F * CORNER.vdd**2
    assert arc["when"] == "D" and arc["side_state"] == {"D": 1}

    # Check the tables
    for row in range(tables.POINTS):
        for column in range(tables.POINTS):
            assert close(arc["rise_energy_pj"][row][column] * 1e-12, expected)
            assert close(arc["fall_energy_pj"][row][column] * 1e-12, 0.0, scale=expected)
    print(f"rise energy {arc['rise_energy_pj'][3][3]} pJ for C V^2 = {expected * 1e12:.4g} pJ")

    # Catch lost sources, swapped signs
    for run, rising, _ in switch_edges(switch_folder):
        energies = rising.energies
        assert close(energies["D"], (NODE_F + run.load_pf * 1e-12) * CORNER.vdd**2)
        assert close(energies[measure.SUPPLY], 0.0, scale=expected)
        assert close(rise_energy(run, energies), expected)
        without_held = {source: value for source, value in energies.items() if source != "D"}
        swapped = {source: -value for source, value in energies.items()}
        assert not close(rise_energy(run, without_held), expected)
        assert not close(rise_energy(run, swapped), expected)


def test_energy_parts():
    energies = {measure.SUPPLY: 5e-13, "A": 1e-13, "B": 2e-14}
    leakage = {measure.SUPPLY: 1e-9, "A": 5e-10, "B": 2e-10}
    window, load, vdd = 2e-9, 1e-13, 1.8
    rising = measure.edge_energy(energies, "A", leakage, window, load, vdd, True)
    falling = measure.edge_energy(energies, "A", leakage, window, load, vdd, False)
    assert rising == pytest.approx(5e-13 - 2e-18 + 2e-14 - 4e-19 - 1e-13 * 1.8**2)
    assert falling == pytest.approx(5e-13 - 2e-18 + 2e-14 - 4e-19)

    # The other input switching
    assert measure.edge_energy(energies, "B", leakage, window, load, vdd, False) == pytest.approx(6e-13 - 2e-18 - 1e-18)


def test_energy_refuses_missing_sources():
    energies = {measure.SUPPLY: 5e-13, "A": 1e-13, "B": 2e-14}
    leakage = {measure.SUPPLY: 1e-9, "A": 5e-10, "B": 2e-10}
    with pytest.raises(measure.MeasureError, match="switching input C"):
        measure.edge_energy(energies, "C", leakage, 2e-9, 1e-13, 1.8, True)
    with pytest.raises(measure.MeasureError, match="no leakage of source B"):
        measure.edge_energy(energies, "A", {measure.SUPPLY: 1e-9, "A": 5e-10}, 2e-9, 1e-13, 1.8, True)


def test_slowest_state_in_both_orders():
    slow, fast = [0.30, 0.31, 0.90, 0.95], [0.20, 0.21, 0.60, 0.62]
    assert arcs.slowest_state([slow, fast]) == 0
    assert arcs.slowest_state([fast, slow]) == 1
    # Slowest at one point
    assert arcs.slowest_state([[0.5, 0.5, 0.7, 0.7], [0.4, 0.4, 0.6, 0.8]]) == 1
    # Ties go to the first
    near = [value * 1.005 for value in fast]
    assert arcs.slowest_state([fast, near]) == 0
    assert arcs.slowest_state([near, fast]) == 0
    assert arcs.slowest_state([fast, slow, [value * 1.005 for value in slow]]) == 1


def test_tie_recipe_reads_without_inputs():
    cell = engine.library_cell("TIEHI", CASES / "cells")
    print(cell)
    assert (cell.inputs, cell.outputs) == ((), ("HI",))
    assert arcs.derive_arcs(cell.expressions, cell.inputs) == []
    assert arcs.liberty_function(cell.expressions["HI"]) == "1"


def test_cell_without_input_has_leakage_alone(tmp_path):
    cell = engine.Cell("TIE_HIGH", (*PORTS, "HI"), (), ("HI",), function.parse("HI = 1", [], ["HI"]), 0.02)
    result = run(cell, CASES / "tie_high.spice", tmp_path / "TIE_HIGH")
    print(result["pins"], result["leakage"])
    assert result["arcs"] == []
    assert result["pins"] == {"HI": {"direction": "output", "function": "1"}}
    expected = CORNER.vdd**2 / (1e3 + 1e6)
    [state] = result["leakage"]
    assert state["when"] == "" and close(state["power_nw"] * 1e-9, expected)
    assert result["index_load_pf"][-1] == pytest.approx(0.08)


def expect_stop(cell, netlist, folder, wanted):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / engine.RESULT).write_text("0\n")
    with pytest.raises(CharacteriseError) as caught:
        engine.characterise(cell, CORNER, HEADER, netlist, folder)
    message = str(caught.value)
    print(message)
    assert message.startswith(f"{cell.name} at {CORNER.name}: ")
    assert wanted in message
    assert not (folder / engine.RESULT).exists()
    return message


def test_missing_netlist_stops(tmp_path):
    message = expect_stop(RC_STAGE, CASES / "no_such.spice", tmp_path / "missing", "no extracted netlist")
    assert str(CASES / "no_such.spice") in message


def test_garbled_netlist_stops(tmp_path):
    message = expect_stop(RC_STAGE, CASES / "garbled.spice", tmp_path / "garbled", "garbled")
    assert str(CASES / "garbled.spice") in message
    wrong = fixture_cell("RC_STAGE", ("A",), "Y = A", 0.1)
    wrong = engine.Cell(wrong.name, ("Y", *PORTS, "A"), ("A",), ("Y",), wrong.expressions, 0.1)
    expect_stop(wrong, CASES / "rc_stage.spice", tmp_path / "ports", "are not the schematic's")


def test_ngspice_error_stops(tmp_path):
    message = expect_stop(RC_STAGE, CASES / "unknown_model.spice", tmp_path / "error", "ngspice error")
    assert str(tmp_path / "error" / engine.LOG) in message


def test_failed_measure_stops(tmp_path):
    message = expect_stop(RC_STAGE, CASES / "stuck_output.spice", tmp_path / "stuck", "measure ")
    assert "failed" in message and str(tmp_path / "stuck") in message


def library_arcs(name):
    cell = engine.library_cell(name, ROOT / "cells")
    found = arcs.derive_arcs(cell.expressions, cell.inputs)
    print(name, [(arc.related, arc.output, arc.sense, arc.when) for arc in found])
    return [(arc.related, arc.output, arc.sense, arc.when) for arc in found], cell


def test_arcs_of_library_cells():
    found, cell = library_arcs("INV_8")
    assert found == [("A", "Y", "negative_unate", None)]
    assert arcs.liberty_function(cell.expressions["Y"]) == "!A"

    found, cell = library_arcs("GDIAND2_4")
    assert found == [("A", "X", "positive_unate", "B"), ("B", "X", "positive_unate", "A")]
    assert arcs.liberty_function(cell.expressions["X"]) == "A&B"

    found, cell = library_arcs("XOR2_4")
    assert found == [
        ("A", "X", "positive_unate", "!B"), ("A", "X", "negative_unate", "B"),
        ("B", "X", "positive_unate", "!A"), ("B", "X", "negative_unate", "A"),
    ]
    assert arcs.liberty_function(cell.expressions["X"]) == "A^B"

    found, cell = library_arcs("MUX2_4")
    assert found == [
        ("A0", "X", "positive_unate", "!S"), ("A1", "X", "positive_unate", "S"),
        ("S", "X", "positive_unate", "!A0&A1"), ("S", "X", "negative_unate", "A0&!A1"),
    ]
    assert arcs.liberty_function(cell.expressions["X"]) == "(S&A1)|(!S&A0)"


def test_when_and_function_text():
    assert arcs.when_text(("A", "B"), [(0, 1), (1, 0), (1, 1)]) == "A|B"
    assert arcs.when_text(("A", "B", "C"), [(0, 0, 1), (0, 1, 1), (1, 1, 0), (1, 1, 1)]) == "!A&C|A&B"
    assert arcs.when_text(("A",), [(0,), (1,)]) is None
    node = function.parse("Y = !(A & B) | C ^ D", ["A", "B", "C", "D"], ["Y"])["Y"]
    assert arcs.liberty_function(node) == "!(A&B)|(C^D)"


def test_table_indices():
    slews, loads = tables.slew_index(), tables.load_index(0.08)
    print(slews, loads)
    assert slews[0] == 0.01 and slews[-1] == 1.5 and loads[0] == 0.0005 and loads[-1] == 0.32
    assert len(slews) == len(loads) == tables.POINTS
    assert slews[0] < tables.RATED_SLEW_NS < slews[-1] and loads[0] < 0.08 < loads[-1]
    ratios = [later / earlier for earlier, later in zip(slews, slews[1:])]
    assert max(ratios) / min(ratios) < 1.001


def test_header_is_signoffs(tmp_path, monkeypatch):
    kit = tmp_path / "pdk" / "sky130A" / "libs.tech" / "combined"
    expected = (CASES / "tt_header.sp").read_text().splitlines()[1:]
    for line in expected:
        if line.startswith(".include KIT/"):
            (kit / line.split("KIT/")[1]).parent.mkdir(parents=True, exist_ok=True)
            (kit / line.split("KIT/")[1]).write_text("")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    monkeypatch.setenv("PDK", "sky130A")
    text = corners.header(corners.Corner("tt_025C_1v80", "tt", 1.8, 25))
    assert text.splitlines() == [line.replace("KIT", str(kit)) for line in expected]

    # Refuse a partial kit
    with pytest.raises(corners.CornerError, match="no model file .*parameters_fet_ff.spice"):
        corners.header(corners.Corner("ff_n40C_1v95", "ff", 1.95, -40))


# Energy against signoff's own count
def test_energy_less_held_inputs_equals_supply_only():
    """At one arc of MUX2_4, the energy less the held inputs' share is the supplies' alone.

    signoff run --only arcs simulated the same point of the ss library itself and gave 81.12 fJ from
    the supplies beyond leakage and the load's C V squared.
    """
    lines = (CASES / "mux2_4_s_edges.txt").read_text().splitlines()[1:]
    vdd, load = 1.6, 0.5e-15
    total = supplies = held = switching = 0.0
    for line in lines:
        values = [float(field) for field in line.split()[3:]]
        fields = dict(zip(deck.EDGE_FIELDS, values))
        energies = dict(zip((measure.SUPPLY, "A0", "A1", "S"), values[len(deck.EDGE_FIELDS):]))
        idle = {source: 0.0 for source in energies}
        rises = fields["level_end"] > vdd / 2
        total += measure.edge_energy(energies, "S", idle, 0.0, load, vdd, rises)
        supplies += energies[measure.SUPPLY] - (load * vdd**2 if rises else 0.0)
        held += energies["A0"] + energies["A1"]
        switching += energies["S"]
    print(f"counted {total * 1e15:.2f} fJ, supplies {supplies * 1e15:.2f} fJ, held inputs {held * 1e15:.2f} fJ, "
          f"S left out {switching * 1e15:.2f} fJ")
    assert supplies * 1e15 == pytest.approx(81.12, rel=1e-2)
    assert held * 1e15 == pytest.approx(33.4, rel=1e-2)
    assert total == pytest.approx(supplies + held, rel=1e-9)


# The command
def test_out_under_a_file_is_a_message(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    blocker = tmp_path / "file"
    blocker.write_text("")
    status = command.main(["--corner", "tt_025C_1v80", "--out", str(blocker / "char"), "INV_8"])
    said = capsys.readouterr().err
    print(said)
    assert status == 1 and f"cannot make the run folder {blocker / 'char'}" in said

    # One job alone
    corner = corners.load(ROOT)["tt_025C_1v80"]
    name, _, result, error, _ = command.job("INV_8", corner, ROOT / "cells", tmp_path, blocker, engine.MAX_STEP_PS)
    print(error)
    assert result is None and error.startswith("INV_8 at tt_025C_1v80: cannot write ") and str(blocker) in error


def test_jobs_follow_affinity(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(command.os, "sched_getaffinity", lambda pid: {0, 1, 2})
    status = command.main(["--corner", "tt_025C_1v80", "--corner", "ss_100C_1v60", "--extracted", str(tmp_path),
                           "--out", str(tmp_path / "char"), "INV_8", "MUX2_4"])
    said = capsys.readouterr()
    print(said.out, said.err)
    assert "characterising 4 cell and corner pairs with 3 jobs" in said.out
    assert status == 1 and "no extracted netlist" in said.out


# The step's halving and the window's doubling
def evidence(delay=0.0, slews=(), key="half_step"):
    found = {"half_step": {"largest_change": 0.0, "largest_slew_change": 0.0},
             "twice_settling": {"largest_change": 0.0, "largest_slew_change": 0.0}}
    found[key] = {"largest_change": delay, "largest_slew_change": engine.slew_excess(slews)}
    return found


@pytest.mark.parametrize("key, change", [("half_step", "halving the time step"), ("twice_settling", "doubling the settling time")])
@pytest.mark.parametrize("delay, slews, refused", [
    (0.0049, [(0.0199, 5.0), (0.5, 0.49)], None),
    (0.0051, [], "moves a delay by 0.51%"),
    (0.0, [(0.0201, 0.51)], "moves a slew by 2.01%"),
])
def test_step_check_just_past_each_tolerance(key, change, delay, slews, refused):
    if refused is None:
        engine.judge_step(evidence(delay, slews, key), "CELL at tt", "step_check.json")
        return
    with pytest.raises(CharacteriseError, match=refused) as caught:
        engine.judge_step(evidence(delay, slews, key), "CELL at tt", "step_check.json")
    print(caught.value)
    assert change in str(caught.value) and "step_check.json" in str(caught.value)


def test_slew_excess_takes_the_largest_past_the_floor():
    assert engine.slew_excess([(0.03, 0.6), (0.05, 0.7)]) == 0.05
    assert engine.slew_excess([(0.05, 0.7), (0.03, 0.6)]) == 0.05
    assert engine.slew_excess([(0.09, 0.4), (0.03, 0.6)]) == 0.03
    assert engine.slew_excess([]) == 0.0


def test_step_follows_the_slower_edge_within_floor_and_cap():
    slews, loads = tables.slew_index(), tables.load_index(0.08)
    steps = [[tables.step_ps(slew, load, 0.08, engine.MAX_STEP_PS) for load in loads] for slew in slews]
    print(steps)
    assert steps[0][0] == tables.STEP_FLOOR_PS and steps[-1][0] == steps[0][-1] == engine.MAX_STEP_PS
    assert all(row == sorted(row) for row in steps)
    assert tables.step_ps(0.06, 0.0005, 0.08, 100) == pytest.approx(10.0)
    assert tables.step_ps(0.01, 0.01, 0.08, 100) == pytest.approx(10.0)
    assert tables.step_ps(1.5, 0.0005, 0.08, 1.0) == 1.0


def test_window_stretches_the_settling_alone():
    usual, stretched = tables.window_ns(0.6, 0.08, 0.08), tables.window_ns(0.6, 0.08, 0.08, 2.0)
    assert usual == pytest.approx(1.0 + tables.SETTLE_NS + tables.SETTLE_PER_RATED_NS)
    assert stretched - usual == pytest.approx(tables.SETTLE_NS + tables.SETTLE_PER_RATED_NS)
