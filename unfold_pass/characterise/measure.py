# Measured edges, energies and capacitances

import dataclasses
import math
from pathlib import Path

from ..errors import UnfoldError
from . import deck

SUPPLY = deck.SUPPLY
# Output within this share of the supply from its rail at the end of a window
SETTLED = 0.01


class MeasureError(UnfoldError):
    pass


@dataclasses.dataclass(frozen=True)
class Edge:
    """The measures of one window: times in s, charge of the switching source in C, energy of each source in J."""

    time_in: float
    time_out: float
    time_low: float
    time_high: float
    delay: float
    transition: float
    level_end: float
    charge: float
    energies: dict


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{where}: {text!r} is not a finite number")
    return value


def read_results(path, inputs):
    """Edges by (run, window) and source powers by input state from the session's results file."""
    path = Path(path)
    sources = [SUPPLY, *inputs]
    edges, leakage = {}, {}
    try:
        lines = path.read_text(encoding="utf-8").splitlines()
    except OSError as exc:
        raise MeasureError(f"{path}: {exc.strerror}") from None
    for number_of_line, line in enumerate(lines, start=1):
        where = f"{path}:{number_of_line}"
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "leak" and len(fields) == 2 + len(sources):
            leakage[int(number(fields[1], where))] = dict(zip(sources, (number(field, where) for field in fields[2:])))
        elif fields[0] == "edge" and len(fields) == 3 + len(deck.EDGE_FIELDS) + len(sources):
            run, window = int(number(fields[1], where)), int(number(fields[2], where))
            values = [number(field, where) for field in fields[3:]]
            measured = dict(zip(deck.EDGE_FIELDS, values))
            energies = dict(zip(sources, values[len(deck.EDGE_FIELDS):]))
            edges[run, window] = Edge(**measured, energies=energies)
        else:
            raise MeasureError(f"{where}: garbled line {line!r}")
    return edges, leakage


def check_edge(edge, expected_high, vdd, where):
    """Refuse an edge with a measure that ngspice could not take, or whose output did not settle at its rail."""
    for name in deck.EDGE_FIELDS:
        if getattr(edge, name) >= deck.FAILED / 10:
            raise MeasureError(f"{where}: measure {name} failed")
    for source, value in edge.energies.items():
        if value >= deck.FAILED / 10:
            raise MeasureError(f"{where}: measure of the energy of source {source} failed")
    rail = vdd if expected_high else 0.0
    if abs(edge.level_end - rail) > SETTLED * vdd:
        raise MeasureError(
            f"{where}: the output ends its window at {edge.level_end:.4g} V, not within {SETTLED:.0%} of {rail:g} V"
        )


def edge_energy(energies, switching, leakage, window, load, vdd, output_rises):
    """Internal energy of one output edge in J, from the energy of each source over the edge's window.

    The supply and every held input count, since pass devices draw charge from their data inputs.
    The switching input's source is left out whole. In a block the cell that drives that pin pays
    Q V an edge for it, which the input net's switching power already books from the pin capacitance.
    Each counted source's leakage over the window leaves the sum, and so does the load's share:
    C_load V^2 on the rising edge, which the output net's switching power books, and nothing on the
    falling edge, when the load empties into ground.
    """
    if switching not in energies:
        raise MeasureError(f"no energy of the switching input {switching}")
    counted = [source for source in energies if source != switching]
    missing = [source for source in counted if source not in leakage]
    if missing:
        raise MeasureError(f"no leakage of source {missing[0]}")
    total = sum(energies[source] - leakage[source] * window for source in counted)
    load_share = load * vdd**2 if output_rises else 0.0
    return total - load_share


def capacitance(charge, vdd, rising):
    """Pin capacitance in F from the charge that the pin's source gives over one edge."""
    return (charge if rising else -charge) / vdd


def leakage_power(powers):
    """Static power of one input state in W: the supply and every input source."""
    return sum(powers.values())


def mean_leakage(first, second):
    """Each source's static power, the mean of two input states, in W."""
    return {source: (first[source] + second[source]) / 2 for source in first}


def describe(run, arc):
    where = f"slew {run.slew_ns:g} ns, load {run.load_pf:g} pF"
    return f"run {run.index} ({run.purpose}, {arc.related} to {arc.output} {arc.sense}, {where})"


def output_edges(edges, run, arc, vdd, path):
    """(rising, falling) output edges of one run, each checked; the input rises in window 1 and falls in window 2."""
    rising_window = 1 if arc.sense == "positive_unate" else 2
    found = {}
    for window in (1, 2):
        where = f"{path}: {describe(run, arc)} window {window}"
        edge = edges.get((run.index, window))
        if edge is None:
            raise MeasureError(f"{where}: no measures, the session stopped before it")
        check_edge(edge, window == rising_window, vdd, where)
        found[window] = edge
    return found[rising_window], found[3 - rising_window]
