# Liberty library of characterised cells

import argparse
import json
import re
import subprocess
import sys
import tempfile
from decimal import Decimal
from pathlib import Path

from . import function
from . import template as template_module
from .errors import UnfoldError

LIBRARY = "unfold15t"
CORNER = re.compile(r"([a-z]+)_(n?)(\d+)C_(\d+)v(\d+)")
# Supply types, as the kit declares
SUPPLIES = {"VGND": ("primary_ground", "VNB"), "VNB": ("pwell", None), "VPB": ("nwell", None), "VPWR": ("primary_power", "VPB")}
GROUNDED = ("VGND", "VNB")
TIMING = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
ENERGY = {"rise_power": "rise_energy_pj", "fall_power": "fall_energy_pj"}
RESULT_KEYS = ("cell", "corner", "vdd", "temp", "index_slew_ns", "index_load_pf", "pins", "arcs", "leakage")
PIN_BLOCK = re.compile(r"^\s*PIN\s+(\S+)(.*?)^\s*END\s+\1\s*$", re.M | re.S)


class LibertyError(UnfoldError):
    pass


def corner_conditions(corner):
    """(process, temperature, voltage) from a corner name such as tt_025C_1v80 or ss_n40C_1v60."""
    match = CORNER.fullmatch(corner)
    if not match:
        raise LibertyError(f"corner {corner!r} is not of the form tt_025C_1v80")
    process, negative, temperature, volts, hundredths = match.groups()
    return process, -int(temperature) if negative else int(temperature), float(f"{volts}.{hundredths}")


def condition(when, inputs, where):
    """Verilog and SDF condition of a Liberty when, such as ~A0 & A1 for !A0&A1."""
    node = function.Parser(when, where).parse()
    unknown = sorted(node.pins() - set(inputs))
    if unknown:
        raise LibertyError(f"{where}: {when!r} names {', '.join(unknown)}, which is not an input pin")
    return function.flat(node)


def read_lef(name, folders):
    """(area in um2, supply pins, {signal pin: direction}) from the first CELL.lef in folders."""
    paths = [Path(folder) / f"{name}.lef" for folder in folders]
    path = next((path for path in paths if path.is_file()), None)
    if path is None:
        raise LibertyError(f"no LEF for {name}: none of {', '.join(map(str, paths))}")
    text = path.read_text(encoding="utf-8", errors="replace")
    size = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", text, re.M)
    if size is None:
        raise LibertyError(f"{path}: no SIZE W BY H")
    area = (Decimal(size[1]) * Decimal(size[2])).normalize()
    supplies, signals = [], {}
    for pin, body in PIN_BLOCK.findall(text):
        use = re.search(r"\bUSE\s+(\w+)", body)
        direction = re.search(r"\bDIRECTION\s+(\w+)", body)
        if use and use[1] in ("POWER", "GROUND"):
            if pin not in SUPPLIES:
                raise LibertyError(f"{path}: supply pin {pin} is none of {', '.join(SUPPLIES)}")
            supplies.append(pin)
        else:
            signals[pin] = direction[1].lower() if direction else "input"
    return f"{area:f}", supplies, signals


def read_result(path, corner):
    """A characterisation result, checked for its corner and the shape of its tables."""
    try:
        data = json.loads(Path(path).read_text(encoding="utf-8"))
    except FileNotFoundError:
        raise LibertyError(f"{path}: no characterisation result; characterise the cell at {corner} first") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as exc:
        raise LibertyError(f"{path}: unreadable result: {exc}") from None
    if not isinstance(data, dict):
        raise LibertyError(f"{path}: unreadable result: not a JSON object")
    missing = [key for key in RESULT_KEYS if key not in data]
    if missing:
        raise LibertyError(f"{path}: unreadable result: no {', '.join(missing)}")
    if data["corner"] != corner:
        raise LibertyError(f"{path}: result of corner {data['corner']}, not {corner}")
    process, temperature, volts = corner_conditions(corner)
    if data.get("process", process) != process:
        raise LibertyError(f"{path}: process {data['process']}, but corner {corner} is {process}")
    if abs(data["vdd"] - volts) > 1e-6 or abs(data["temp"] - temperature) > 1e-6:
        raise LibertyError(f"{path}: {data['vdd']} V and {data['temp']} C, but corner {corner} is {volts} V and {temperature} C")

    # Check tables
    rows, columns = len(data["index_slew_ns"]), len(data["index_load_pf"])
    for number, arc in enumerate(data["arcs"]):
        for key in (*TIMING, *ENERGY.values()):
            table = arc.get(key) if isinstance(arc, dict) else None
            if not isinstance(table, list) or len(table) != rows or any(len(row) != columns for row in table):
                raise LibertyError(f"{path}: arcs[{number}] {key} is not a {rows} by {columns} table")
    return data


def text(value):
    return f"{value:.6g}"


def row(values):
    return '"' + ", ".join(map(text, values)) + '"'


def table(kind, template, slews, loads, values, depth):
    pad, inner = "  " * depth, "  " * (depth + 1)
    lines = [f'{pad}{kind} ("{template}") {{', f"{inner}index_1 ({row(slews)});", f"{inner}index_2 ({row(loads)});"]
    joint = ", \\\n" + inner + " " * 8
    lines.append(f"{inner}values ({joint.join(map(row, values))});")
    return lines + [f"{pad}}}"]


def supply_pins(supplies):
    lines = []
    for pin in sorted(supplies):
        kind, bias = SUPPLIES[pin]
        lines += [f'    pg_pin ("{pin}") {{', f'      voltage_name : "{pin}";', f'      pg_type : "{kind}";']
        if bias in supplies:
            lines.append(f'      related_bias_pin : "{bias}";')
        if bias is None:
            lines.append('      physical_connection : "device_layer";')
        lines.append("    }")
    return lines


def physical_cell(name, area, supplies):
    """A tap or filler: its area and supplies, with no pin, arc or leakage."""
    return [f'  cell ("{name}") {{', f"    area : {area};", *supply_pins(supplies), "  }"]


def logic_cell(name, area, supplies, signals, data, path, templates):
    slews, loads = data["index_slew_ns"], data["index_load_pf"]
    pins = data["pins"]
    inputs = [pin for pin, entry in pins.items() if entry.get("direction") == "input"]
    outputs = [pin for pin, entry in pins.items() if entry.get("direction") == "output"]
    stated = {pin: entry.get("direction") for pin, entry in pins.items()}
    if stated != signals:
        raise LibertyError(f"{path}: pins {stated} differ from the LEF's {signals}")
    power = "VPWR" if "VPWR" in supplies else None
    ground = "VGND" if "VGND" in supplies else None
    related = [f'      related_power_pin : "{power}";'] * bool(power) + [f'      related_ground_pin : "{ground}";'] * bool(ground)

    # Leakage of each state, or of the one state of a cell with no input
    lines = [f'  cell ("{name}") {{', f"    area : {area};"]
    states = data["leakage"]
    if not inputs and len(states) != 1:
        raise LibertyError(f"{path}: a cell with no input has {len(states)} leakage states, not one")
    for state in states if inputs else ():
        condition(state["when"], inputs, f"{path}: leakage when")
        lines += ["    leakage_power () {", f'      when : "{state["when"]}";', f"      value : {text(state['power_nw'])};", "    }"]
    if states:
        lines.append(f"    cell_leakage_power : {text(sum(state['power_nw'] for state in states) / len(states))};")
    lines += supply_pins(supplies)

    # Input pins
    for pin in inputs:
        entry = pins[pin]
        lines += [f'    pin ("{pin}") {{', '      direction : "input";', f"      capacitance : {text(entry['capacitance_pf'])};",
                  f"      rise_capacitance : {text(entry['rise_capacitance_pf'])};",
                  f"      fall_capacitance : {text(entry['fall_capacitance_pf'])};", *related, "    }"]

    # Output pins and arcs
    for pin in outputs:
        condition(pins[pin]["function"], inputs, f"{path}: pins.{pin}.function")
        lines += [f'    pin ("{pin}") {{', '      direction : "output";', f'      function : "{pins[pin]["function"]}";',
                  f"      max_capacitance : {text(max(loads))};", *related]
        for number, arc in enumerate(data["arcs"]):
            if arc["pin"] not in outputs or arc["related_pin"] not in inputs:
                raise LibertyError(f"{path}: arcs[{number}] runs from {arc['related_pin']} to {arc['pin']}, not from an input to an output")
            if arc["pin"] != pin:
                continue
            delay, energy = templates[tuple(slews), tuple(loads)]
            when = arc.get("when")
            guard, sdf = [], []
            if when:
                guard = [f'        when : "{when}";']
                sdf = [f'        sdf_cond : "{condition(when, inputs, f"{path}: arcs[{number}]")}";']
            lines += ["      internal_power () {", f'        related_pin : "{arc["related_pin"]}";', *guard]
            for kind, key in ENERGY.items():
                lines += table(kind, energy, slews, loads, arc[key], 4)
            lines += ["      }", "      timing () {", f'        related_pin : "{arc["related_pin"]}";',
                      f'        timing_sense : "{arc["timing_sense"]}";', '        timing_type : "combinational";', *guard, *sdf]
            for kind in TIMING:
                lines += table(kind, delay, slews, loads, arc[kind], 4)
            lines.append("      }")
        lines.append("    }")
    return lines + ["  }"]


def header(name, corner, grids, command):
    _, temperature, volts = corner_conditions(corner)
    lines = [f"/* {name}: written by {command} */", f'library ("{name}") {{', '  technology ("cmos");', '  delay_model : "table_lookup";',
             '  time_unit : "1ns";', '  voltage_unit : "1V";', '  current_unit : "1mA";', '  leakage_power_unit : "1nW";',
             '  pulling_resistance_unit : "1kohm";', '  capacitive_load_unit (1, "pf");']
    for edge in ("rise", "fall"):
        lines += [f"  input_threshold_pct_{edge} : 50;", f"  output_threshold_pct_{edge} : 50;",
                  f"  slew_lower_threshold_pct_{edge} : 20;", f"  slew_upper_threshold_pct_{edge} : 80;"]
    lines += ["  slew_derate_from_library : 1;", "  nom_process : 1;", f"  nom_temperature : {temperature};", f"  nom_voltage : {text(volts)};"]
    if grids:
        lines.append(f"  default_max_transition : {text(max(max(slews) for slews, _ in grids))};")
    lines += [f'  operating_conditions ("{corner}") {{', "    process : 1;", f"    temperature : {temperature};",
              f"    voltage : {text(volts)};", "  }", f'  default_operating_conditions : "{corner}";']
    for pin in SUPPLIES:
        lines.append(f'  voltage_map ("{pin}", {0 if pin in GROUNDED else text(volts)});')
    for (slews, loads), (delay, energy) in grids.items():
        for kind, template, first in (("lu_table_template", delay, "input_net_transition"), ("power_lut_template", energy, "input_transition_time")):
            lines += [f'  {kind} ("{template}") {{', f'    variable_1 : "{first}";', '    variable_2 : "total_output_net_capacitance";',
                      f"    index_1 ({row(slews)});", f"    index_2 ({row(loads)});", "  }"]
    return lines


def write(corner, cells, output, characterised="build/char", lefs=("build/lef", "lef"), rules=None, command=None):
    """Write the library of one corner from each cell's result.json and LEF; gives the library's text."""
    rules = rules or template_module.load()
    physical = {rules.tap_cell, *rules.fillers}
    name = f"{LIBRARY}__{corner}"
    corner_conditions(corner)
    command = command or f"python -m unfold_pass.liberty --corner {corner} --output {output} {' '.join(cells)}"

    # Read results and views
    found, grids = [], {}
    for cell in cells:
        area, supplies, signals = read_lef(cell, lefs)
        if cell in physical:
            print(f"liberty: {cell} is a tap or filler, area {area} um2 and supplies only", flush=True)
            found.append((cell, area, supplies, signals, None, None))
            continue
        path = Path(characterised) / corner / cell / "result.json"
        data = read_result(path, corner)
        if data["cell"] != cell:
            raise LibertyError(f"{path}: result of cell {data['cell']}, not {cell}")
        key = (tuple(data["index_slew_ns"]), tuple(data["index_load_pf"]))
        size = f"{len(key[0])}x{len(key[1])}_{len(grids) + 1}"
        arcs = len(data["arcs"])
        if arcs:
            grids.setdefault(key, (f"delay_{size}", f"energy_{size}"))
        print(f"liberty: {cell} from {path}, {arcs} {'arc' if arcs == 1 else 'arcs'}, area {area} um2", flush=True)
        found.append((cell, area, supplies, signals, data, path))

    # Write the library
    lines = header(name, corner, grids, command)
    for cell, area, supplies, signals, data, path in found:
        lines.append("")
        if data is None:
            lines += physical_cell(cell, area, supplies)
        else:
            try:
                lines += logic_cell(cell, area, supplies, signals, data, path, grids)
            except (KeyError, TypeError, AttributeError, ValueError) as exc:
                raise LibertyError(f"{path}: unreadable result: {type(exc).__name__} {exc}") from None
    content = "\n".join(lines + ["}"]) + "\n"
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(content)
    print(f"liberty: wrote {output}, {len(found)} cells", flush=True)
    return content


def reader(command):
    """Run a tool that reads the library; a missing tool is an error that names it."""
    try:
        return subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError:
        raise LibertyError(f"{command[0]} is not on the PATH, so the library cannot be checked") from None


def check(path):
    """Complaints of OpenSTA and Yosys about a library; an empty list when both read it cleanly."""
    path = Path(path).resolve()
    with tempfile.TemporaryDirectory() as folder:
        script = Path(folder) / "read.tcl"
        script.write_text(f"read_liberty {{{path}}}\nputs \"CELLS [llength [get_lib_cells */*]]\"\nexit\n")
        sta = reader(["sta", "-no_init", "-no_splash", "-exit", str(script)])
    said = sta.stdout + sta.stderr
    complaints = re.findall(r"(?im)^\[?(?:warning|error).*", said)
    if sta.returncode or "CELLS 0" in said or "CELLS" not in said:
        complaints.append(f"OpenSTA exited with {sta.returncode}: {said.strip()[-500:]}")
    yosys = reader(["yosys", "-q", "-p", f'read_liberty -lib "{path}"'])
    if yosys.returncode or yosys.stdout.strip() or yosys.stderr.strip():
        complaints.append(f"Yosys exited with {yosys.returncode}: {(yosys.stdout + yosys.stderr).strip()[-500:]}")
    return complaints


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="python -m unfold_pass.liberty", description="write one corner's Liberty library")
    parser.add_argument("--corner", required=True, help="corner, such as tt_025C_1v80")
    parser.add_argument("--output", required=True, help="library file to write")
    parser.add_argument("--char", default="build/char", help="folder of CORNER/CELL/result.json (default build/char)")
    parser.add_argument("--lef", action="append", help="folder of CELL.lef, first found wins (default build/lef, then lef)")
    parser.add_argument("--check", action="store_true", help="then read the library with OpenSTA and Yosys")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    args = parser.parse_args(argv)
    output = Path(args.output)
    partial = output.with_name(output.name + ".partial")
    try:
        # Write and check under a temporary name
        write(args.corner, args.cells, partial, args.char, args.lef or ("build/lef", "lef"),
              command=f"python -m unfold_pass.liberty {' '.join(argv)}")
        if args.check:
            complaints = check(partial)
            if complaints:
                raise LibertyError(f"{partial}: " + "; ".join(complaints))
            print(f"liberty: OpenSTA and Yosys read {partial} with no complaint", flush=True)
        partial.replace(output)
        print(f"liberty: moved {partial} to {output}", flush=True)
    except UnfoldError as exc:
        print(f"liberty: {exc}", file=sys.stderr)
        return 1
    except OSError as exc:
        print(f"liberty: cannot write {exc.filename or output}: {exc.strerror}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
