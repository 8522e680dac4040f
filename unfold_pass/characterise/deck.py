# The ngspice deck of one cell at one corner

import dataclasses
import itertools
import shlex

# Key of the supply among the sources, a port that no input may take
SUPPLY = "VPWR"
SUPPLY_NETS = {"VGND": "0", "VNB": "0", "VPB": "vpwr", "VPWR": "vpwr"}
# Start of the first input edge, after the operating point, in ns
LEAD_NS = 0.05
RESULTS = "results.txt"
CHOSEN = "chosen.cmd"
# Fields of each edge line of the results, after its run and window
EDGE_FIELDS = ("time_in", "time_out", "time_low", "time_high", "delay", "transition", "level_end", "charge")
LOW_SHARE = 0.2
HIGH_SHARE = 0.8
# Value that a measure keeps when ngspice cannot take it
FAILED = 1e30
# Steps simulated past the last window, so that its end is inside the transient
MARGIN_STEPS = 5
# The sparse solver, about 1.6 times as fast on RC netlists, with figures within 0.05% of the default's
SOLVER = ".options klu"


@dataclasses.dataclass(frozen=True)
class Run:
    """One transient: an input rising in the first window and falling in the second, the others held."""

    index: int
    purpose: str
    arc: int
    levels: tuple[int, ...]
    switch: int
    output: int
    slew_ns: float
    load_pf: float
    step_ps: float
    window_ns: float
    point: tuple[int, int] | None = None


def source(pin):
    return f"vin_{pin}".lower()


def load_name(pin):
    return f"cload_{pin}".lower()


def numbers(values):
    return " ".join(f"{value:.9g}" for value in values)


def run_vectors(runs, inputs):
    """compose lines that give the loop each run's settings, in SI units."""
    if not runs:
        return ["let run_count = 0"]
    lines = [
        f"compose run_number values {numbers(run.index for run in runs)}",
        f"compose run_switch values {numbers(run.switch for run in runs)}",
        f"compose run_output values {numbers(run.output for run in runs)}",
        f"compose run_slew values {numbers(run.slew_ns * 1e-9 for run in runs)}",
        f"compose run_load values {numbers(run.load_pf * 1e-12 for run in runs)}",
        f"compose run_step values {numbers(run.step_ps * 1e-12 for run in runs)}",
        f"compose run_window values {numbers(run.window_ns * 1e-9 for run in runs)}",
    ]
    for position, _ in enumerate(inputs):
        lines.append(f"compose run_level_{position} values {numbers(run.levels[position] for run in runs)}")
    lines.append(f"let run_count = {len(runs)}")
    return lines


def edge_loop(inputs, outputs, vdd, rated_pf):
    """The control loop over every run: drive, load, simulate, measure both windows, append to the results."""
    half, low, high = vdd / 2, vdd * LOW_SHARE, vdd * HIGH_SHARE
    lines = ["let run_index = 0", "while run_index < run_count"]
    lines += [
        "  let bench_ramp = run_slew[run_index]/0.6",
        "  let bench_window = run_window[run_index]",
        f"  let bench_first = {LEAD_NS}e-9",
        "  let bench_second = bench_first + bench_window",
        "  let bench_end = bench_second + bench_window",
        "  let bench_width = bench_window - bench_ramp",
        "  let bench_period = 4*bench_end",
        "  let bench_step = run_step[run_index]",
        f"  let bench_stop = bench_end + {MARGIN_STEPS}*bench_step",
        "  let bench_run = run_number[run_index]",
    ]

    # Drive the inputs
    for position, pin in enumerate(inputs):
        lines += [
            f"  if run_switch[run_index] = {position}",
            f"    alter @{source(pin)}[pulse] = [ 0 {vdd:g} $&bench_first $&bench_ramp $&bench_ramp $&bench_width $&bench_period ]",
            "  else",
            f"    let bench_level = run_level_{position}[run_index]*{vdd:g}",
            f"    alter @{source(pin)}[pulse] = [ $&bench_level $&bench_level 0 1p 1p 1 $&bench_period ]",
            "  end",
        ]

    # Load the outputs
    for position, pin in enumerate(outputs):
        lines += [
            f"  if run_output[run_index] = {position}",
            "    let bench_load = run_load[run_index]",
            f"    alter {load_name(pin)} = $&bench_load",
            "  else",
            f"    alter {load_name(pin)} = {rated_pf:g}p",
            "  end",
        ]
    lines.append("  tran $&bench_step $&bench_stop 0 $&bench_step")

    # Pick input and output
    for position, pin in enumerate(inputs):
        lines += [
            f"  if run_switch[run_index] = {position}",
            f"    let bench_in = v({pin})",
            f"    let bench_current = -i({source(pin)})",
            "  end",
        ]
    for position, pin in enumerate(outputs):
        lines += [f"  if run_output[run_index] = {position}", f"    let bench_out = v({pin})", "  end"]

    # Power of every source
    lines.append(f"  let bench_power_{SUPPLY} = -v(vpwr)*i(vsupply)")
    for pin in inputs:
        lines.append(f"  let bench_power_{pin} = -v({pin})*i({source(pin)})")

    # Measure both windows
    powers = [f"bench_power_{pin}" for pin in (SUPPLY, *inputs)]
    for window, (start, stop) in enumerate((("bench_first", "bench_second"), ("bench_second", "bench_end")), start=1):
        span = f"from=$&{start} to=$&{stop}"
        measures = [
            f"bench_time_in when bench_in={half:g} cross=1 {span}",
            f"bench_time_out when bench_out={half:g} cross=1 {span}",
            f"bench_time_low when bench_out={low:g} cross=1 {span}",
            f"bench_time_high when bench_out={high:g} cross=1 {span}",
            f"bench_level_end find bench_out at=$&{stop}",
            f"bench_charge integ bench_current {span}",
        ]
        measures += [f"bench_energy_{number} integ {power} {span}" for number, power in enumerate(powers)]
        for measure in measures:
            lines += [f"  let {measure.split()[0]} = {FAILED:g}", f"  meas tran {measure}"]
        lines += ["  let bench_delay = bench_time_out - bench_time_in", "  let bench_transition = abs(bench_time_high - bench_time_low)"]
        fields = " ".join(f"$&bench_{field}" for field in EDGE_FIELDS)
        energies = " ".join(f"$&bench_energy_{number}" for number in range(len(powers)))
        lines.append(f"  echo edge $&bench_run {window} {fields} {energies} >> {RESULTS}")

    lines += ["  destroy all", "  let run_index = run_index + 1", "end"]
    return lines


def leakage_loop(inputs, vdd):
    """An operating point in every input state, with the power of every source."""
    states = list(itertools.product((0, 1), repeat=len(inputs)))
    lines = [f"compose leak_level_{position} values {numbers(state[position] for state in states)}" for position, _ in enumerate(inputs)]
    lines += [f"let leak_count = {len(states)}", "let leak_index = 0", "while leak_index < leak_count"]
    for position, pin in enumerate(inputs):
        lines += [
            f"  let bench_level = leak_level_{position}[leak_index]*{vdd:g}",
            f"  alter @{source(pin)}[pulse] = [ $&bench_level $&bench_level 0 1p 1p 1 2 ]",
        ]
    lines += ["  op", f"  let bench_power_{SUPPLY} = -v(vpwr)*i(vsupply)"]
    lines += [f"  let bench_power_{pin} = -v({pin})*i({source(pin)})" for pin in inputs]
    powers = " ".join(f"$&bench_power_{pin}" for pin in (SUPPLY, *inputs))
    lines += [f"  echo leak $&leak_index {powers} >> {RESULTS}", "  destroy all", "  let leak_index = leak_index + 1", "end"]
    return states, lines


def chooser_command(python, folder):
    return f"shell {shlex.quote(python)} -m unfold_pass.characterise.choose {shlex.quote(str(folder))}"


def text(cell, header, vdd, netlist, first_runs, python, folder):
    """The whole deck: circuit, leakage, the first runs, the side-state choice, then the chosen runs."""
    inputs, outputs = cell.inputs, cell.outputs
    nets = [SUPPLY_NETS.get(port, port) for port in cell.ports]
    lines = [header.rstrip("\n"), f".include {netlist}", SOLVER, "Vsupply vpwr 0 {vdd}"]
    lines += [f"V{source(pin)[1:]} {pin} 0 pulse(0 0 0 1p 1p 1 2)" for pin in inputs]
    lines += [f"C{load_name(pin)[1:]} {pin} 0 {cell.rated_load_pf:g}p" for pin in outputs]
    lines += [f"X1 {' '.join(nets)} {cell.name}", ".control", "set num_threads=1"]

    # Leakage in every state
    _, leakage = leakage_loop(inputs, vdd)
    lines += ["* leakage of every input state", *leakage]

    # Step check and probes
    loop = edge_loop(inputs, outputs, vdd, cell.rated_load_pf)
    lines += ["* step check and side-state probes", *run_vectors(first_runs, inputs), *loop]

    # Choose the side states
    lines += ["* choose the slowest side states", chooser_command(python, folder), f"source {CHOSEN}", "remcirc"]

    # Tables and capacitance
    lines += ["* tables and pin capacitance", *loop, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def leakage_text(cell, header, netlist):
    """A deck of leakage alone, for a cell with no input."""
    nets = [SUPPLY_NETS.get(port, port) for port in cell.ports]
    lines = [header.rstrip("\n"), f".include {netlist}", SOLVER, "Vsupply vpwr 0 {vdd}"]
    lines += [f"C{load_name(pin)[1:]} {pin} 0 {cell.rated_load_pf:g}p" for pin in cell.outputs]
    lines += [f"X1 {' '.join(nets)} {cell.name}", ".control", "set num_threads=1"]
    _, leakage = leakage_loop((), 0)
    lines += ["* leakage of the one state", *leakage, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def chosen_text(runs, inputs):
    """The script that hands the chosen runs back to the session."""
    lines = ["* chosen runs", ".control", *run_vectors(runs, inputs), ".endc"]
    return "\n".join(lines) + "\n"


def failed_choice_text(message):
    """A script that stops the session when no choice was made."""
    quoted = message.replace('"', "'").replace("\n", " ")
    return f'* no choice\n.control\necho Error: {quoted}\nquit 1\n.endc\n'
