# Timing arcs, conditions and functions in Liberty syntax

import dataclasses
import itertools

POSITIVE = "positive_unate"
NEGATIVE = "negative_unate"
# Side states whose probe delays differ by no more than this share count as one
TIE = 0.01
ASSOCIATIVE = {"and": "&", "or": "|", "xor": "^"}


@dataclasses.dataclass(frozen=True)
class Arc:
    """From one input to one output, in the side states where toggling the input toggles the output with one sense."""

    output: str
    related: str
    sense: str
    side: tuple[str, ...]
    states: tuple[tuple[int, ...], ...]
    when: str | None

    def state(self, levels):
        return dict(zip(self.side, levels))


def derive_arcs(expressions, inputs):
    """Arcs of every output from every input, split by sense where the side inputs set it."""
    arcs = []
    for output, node in expressions.items():
        for pin in inputs:
            side = tuple(other for other in inputs if other != pin)
            senses = {POSITIVE: [], NEGATIVE: []}

            # Toggle in each state
            for levels in itertools.product((0, 1), repeat=len(side)):
                state = dict(zip(side, levels))
                low = node.evaluate({**state, pin: 0})
                high = node.evaluate({**state, pin: 1})
                if low != high:
                    senses[POSITIVE if high else NEGATIVE].append(levels)

            # One arc per sense
            for sense, states in senses.items():
                if states:
                    arcs.append(Arc(output, pin, sense, side, tuple(states), when_text(side, states)))
    return arcs


def when_text(side, states):
    """Smallest sum of products over the side inputs that holds in exactly these states, or None for all states."""
    wanted = set(states)
    if len(wanted) == 2 ** len(side):
        return None

    # Implicants of the states
    cubes = []
    for cube in itertools.product((0, 1, None), repeat=len(side)):
        covered = {levels for levels in wanted if all(bit is None or bit == level for bit, level in zip(cube, levels))}
        if len(covered) == 2 ** cube.count(None):
            cubes.append((cube, covered))
    primes = [
        (cube, covered)
        for cube, covered in cubes
        if not any(other != cube and covered < wider for other, wider in cubes)
    ]

    # Cover greedily, widest cube first
    terms = []
    left = set(wanted)
    while left:
        cube, covered = max(primes, key=lambda entry: (len(entry[1] & left), entry[0].count(None)))
        terms.append(cube)
        left -= covered
    return "|".join(
        "&".join(("" if bit else "!") + pin for pin, bit in zip(side, cube) if bit is not None) for cube in terms
    )


def state_text(names, levels):
    """A Liberty condition that holds in one input state, such as !A0&A1."""
    return "&".join(("" if level else "!") + name for name, level in zip(names, levels))


def liberty_function(node):
    """An expression tree in Liberty syntax: ! & | ^, and the select as (S&A1)|(!S&A0)."""
    kind = node.kind
    if kind in ("pin", "constant"):
        return node.value
    if kind == "not":
        return "!" + operand(node.operands[0])
    if kind == "select":
        condition, high, low = (operand(part) for part in node.operands)
        return f"({condition}&{high})|(!{condition}&{low})"
    symbol = ASSOCIATIVE[kind]
    return symbol.join(liberty_function(part) if part.kind == kind else operand(part) for part in node.operands)


def operand(node):
    text = liberty_function(node)
    return text if node.kind in ("pin", "constant", "not") else f"({text})"


def ties(first, second):
    """Whether two states' probe delays lie within TIE of each other at every point."""
    return all(abs(one - two) <= TIE * max(abs(one), abs(two)) for one, two in zip(first, second, strict=True))


def slowest_state(delays):
    """Index of the slowest side state from each state's probe delays (cell_rise and cell_fall at every probe point).

    The slowest has the largest delay at any point. States within TIE of it at every point count as one
    with it, and the first of them stands for them all.
    """
    if not delays:
        raise ValueError("no side state to choose from")
    worst = max(range(len(delays)), key=lambda index: max(delays[index]))
    return next(index for index in range(len(delays)) if ties(delays[index], delays[worst]))
