# Router tests

import os
import random
import subprocess
import sys
import textwrap
import time
from pathlib import Path

import pytest

from unfold_pass import route
from unfold_pass.errors import UnfoldError
from unfold_pass.route import Grid, Net, Route, RouteError, Routes

ROOT = Path(__file__).resolve().parent.parent


def drawn(li, m1=""):
    """Routes from pictures of li and m1, top row highest.

    A letter is a point of the net of that name, a capital one a via, and - and | are edges.
    """
    shapes = {}
    for layer, picture in (("li", li), ("m1", m1)):
        lines = textwrap.dedent(picture).strip("\n").splitlines()
        rows = (len(lines) + 1) // 2
        for number, line in enumerate(lines):
            j = rows - 1 - number // 2
            for column, symbol in enumerate(line):
                i = column // 2
                if number % 2 == 0 and column % 2 == 0 and symbol.isalpha():
                    net = shapes.setdefault(symbol.upper(), {key: set() for key in ("li", "li_edges", "m1", "m1_edges", "vias")})
                    net[layer].add((i, j))
                    if symbol.isupper():
                        net["vias"].add((i, j))
                elif symbol in "-|":
                    first = (i, j)
                    second = (i + 1, j) if symbol == "-" else (i, j - 1)
                    owner = next(name for name, net in shapes.items() if first in net[layer])
                    shapes[owner][f"{layer}_edges"].add((min(first, second), max(first, second)))
    return Routes({name: Route(**{key: frozenset(value) for key, value in net.items()}) for name, net in sorted(shapes.items())})


def full(grid):
    return {(i, j) for i in range(grid.columns) for j in range(grid.rows)}


def terminals(*points):
    return Net([{point} for point in points])


# A short vertical net A, and a longer net B that must go round its top
DETOUR_GRID = Grid(7, 4)
DETOUR_BLOCKED = {"m1": full(DETOUR_GRID)}
DETOUR_NETS = {"A": terminals((3, 0), (3, 2)), "B": terminals((1, 1), (5, 1))}
DETOUR_DRAWING = """
    . b-b-b-b-b .
      |       |
    . b . a . b .
      |   |   |
    . b . a . b .
          |
    . . . a . . .
"""

# A vertical net that a longer horizontal net must strap over
CROSS_GRID = Grid(7, 5)
CROSS_NETS = {"A": terminals((3, 0), (3, 4)), "B": terminals((0, 2), (6, 2))}

# A short net whose straight route cuts the only channel of a longer one
CHANNEL_GRID = Grid(7, 3)
CHANNEL_BLOCKED = {"m1": full(CHANNEL_GRID) - {(3, j) for j in range(3)}}
CHANNEL_NETS = {"A": terminals((3, 0), (3, 2)), "B": terminals((0, 1), (6, 1))}


def cell_case(seed=1, columns=120, rows=15, count=20):
    """Nets of a cell-sized grid, with rails in the top and bottom rows and m1 kept off the sides."""
    generator = random.Random(seed)
    grid = Grid(columns, rows)
    rails = {(i, j) for i in range(columns) for j in (0, rows - 1)}
    sides = {(i, j) for i in (0, columns - 1) for j in range(rows)}
    blocked = {"li": rails, "m1": rails | sides}
    owners = {}
    nets = {}
    for number in range(count):
        name = f"N{number}"
        centre = generator.randrange(8, columns - 8)
        found = []
        for _ in range(generator.randint(2, 4)):
            for _ in range(200):
                i = min(max(centre + generator.randint(-14, 14), 1), columns - 2)
                j = generator.randrange(1, rows - 4)
                points = {(i, j + k) for k in range(generator.randint(1, 3))}
                if all(owners.get((x + dx, y), name) == name for x, y in points for dx in (-1, 0, 1)):
                    found.append(points)
                    owners.update((point, name) for point in points)
                    break
        nets[name] = Net(found)
    return grid, blocked, nets


def digest():
    """Text of the cell-sized case's routes, to compare across processes."""
    grid, blocked, nets = cell_case()
    routes = route.route(grid, blocked, nets)
    lines = [f"passes {routes.passes}"]
    for name, path in routes.nets.items():
        lines.append(f"{name} {sorted(path.li)} {sorted(path.li_edges)} {sorted(path.m1)} {sorted(path.m1_edges)} {sorted(path.vias)}")
    return "\n".join(lines)


def test_route_matches_hand_drawing_in_one_pass():
    # B's detour (8 steps) costs less than crossing A at the first pass's price (4 steps and 3 spots at 2)
    routes = route.route(DETOUR_GRID, DETOUR_BLOCKED, DETOUR_NETS)
    expected = drawn(DETOUR_DRAWING)
    for name in ("A", "B"):
        print(f"{name}: {len(routes.nets[name].li)} li points, {len(routes.nets[name].li_edges)} li edges")
    print(f"{routes.passes} pass")
    assert routes.nets == expected.nets
    assert routes.passes == 1


def test_unroutable_net_is_named():
    grid = Grid(5, 3)
    blocked = {"li": {(2, j) for j in range(3)}, "m1": full(grid)}
    nets = {"S": terminals((0, 1), (4, 1))}
    with pytest.raises(RouteError, match=r"^MUX2_4: net S cannot be routed") as caught:
        route.route(grid, blocked, nets, cell="MUX2_4")
    print(caught.value)
    with pytest.raises(RouteError, match=r"^net S cannot be routed"):
        route.route(grid, blocked, nets)
    assert issubclass(RouteError, UnfoldError)


def test_shorter_span_first_in_both_orders():
    forward = route.route(DETOUR_GRID, DETOUR_BLOCKED, {"A": DETOUR_NETS["A"], "B": DETOUR_NETS["B"]})
    backward = route.route(DETOUR_GRID, DETOUR_BLOCKED, {"B": DETOUR_NETS["B"], "A": DETOUR_NETS["A"]})
    print(f"spans A {route.span(DETOUR_NETS['A'])}, B {route.span(DETOUR_NETS['B'])}, {forward.passes} and {backward.passes} passes")
    assert not forward.nets["A"].m1 and forward.nets["B"].li_edges >= {((1, 3), (2, 3)), ((4, 3), (5, 3))}
    assert forward == backward


def test_equal_spans_route_alike_under_either_name():
    # The names set the order within a pass, and the negotiation straps the horizontal net under either order
    grid = Grid(5, 5)
    vertical = terminals((2, 0), (2, 4))
    horizontal = terminals((0, 2), (4, 2))
    found = []
    for first, second in (("P", "Q"), ("Q", "P")):
        routes = route.route(grid, {}, {first: vertical, second: horizontal})
        print(f"vertical {first}, horizontal {second}: {routes.passes} passes, {second} strapped")
        assert not routes.nets[first].vias
        assert len(routes.nets[second].vias) == 2
        found.append((routes.nets[first], routes.nets[second], routes.passes))
    assert found[0] == found[1]


def test_crossing_gets_one_strap():
    routes = route.route(CROSS_GRID, {}, CROSS_NETS)
    crossing = routes.nets["B"]
    print(f"B: m1 {sorted(crossing.m1)}, vias {sorted(crossing.vias)}, {routes.passes} passes")
    assert routes.nets["A"].m1 == frozenset()
    assert crossing.vias == {(1, 2), (5, 2)}
    assert crossing.m1 == {(i, 2) for i in range(1, 6)}
    assert crossing.m1_edges == {((i, 2), (i + 1, 2)) for i in range(1, 5)}
    route.check(routes, CROSS_GRID, {}, CROSS_NETS)


# Spacing cases: nets and pictures at the limit, then one step past it, and the rule refused
SPACING = {
    "li": (
        Grid(3, 3),
        ({"A": terminals((0, 0), (0, 2)), "B": terminals((2, 0), (2, 2))}, "a . b\n|   |\na . b\n|   |\na . b", ""),
        ({"A": terminals((0, 0), (0, 2)), "B": terminals((2, 0), (2, 2))}, "a . b\n|   |\na b-b\n|   |\na . b", ""),
        "li spacing",
    ),
    "m1": (
        Grid(3, 5),
        ({"A": terminals((0, 0), (0, 4)), "B": terminals((2, 0), (2, 4))}, "A . B\n\n. . .\n\n. . .\n\n. . .\n\nA . B", "A . B\n|   |\na . b\n|   |\na . b\n|   |\na . b\n|   |\nA . B"),
        ({"A": terminals((0, 0), (0, 4)), "B": terminals((2, 0), (2, 4))}, "A . B\n\n. . .\n\n. . .\n\n. . .\n\nA . B", "A . B\n|   |\na . b\n|   |\na b-b\n|   |\na . b\n|   |\nA . B"),
        "m1 spacing",
    ),
    "via pad": (
        Grid(5, 3),
        ({"A": terminals((0, 0), (4, 0)), "B": terminals((0, 2), (4, 2))}, "B . . . B\n\n. . . . .\n\nA . . . A", "B-b-b-b-B\n\n. . . . .\n\nA-a-a-a-A"),
        ({"A": terminals((0, 0), (4, 0)), "B": terminals((0, 2), (4, 2))}, "B . . . B\n\n. . . . .\n\nA . . . A", "B-b-b-b-B\n|\nb . . . .\n\nA-a-a-a-A"),
        "via pad spacing",
    ),
    "via": (
        Grid(3, 3),
        ({"A": terminals((0, 0)), "B": terminals((2, 2))}, ". . B\n\n. . .\n\nA . .", ". . B\n\n. . .\n\nA . ."),
        ({"A": terminals((0, 0)), "B": terminals((1, 1))}, ". . .\n\n. B .\n\nA . .", ". . .\n\n. B .\n\nA . ."),
        "via (pad )?spacing: net A",
    ),
    "via pad diagonal": (
        Grid(5, 3),
        ({"A": terminals((0, 0), (4, 0)), "B": terminals((0, 2), (4, 2))}, "B . . . B\n\n. . . . .\n\nA . . . A", "B-b-b-b-B\n\n. . . . .\n\nA-a-a-a-A"),
        ({"A": terminals((0, 0), (4, 0)), "B": terminals((0, 2), (4, 2))}, "B . . . B\n\n. . . . .\n\nA . . . A", "B-b-b-b-B\n  |\n. b . . .\n\nA-a-a-a-A"),
        "via pad spacing: net A has a via at \\(0, 0\\) and net B m1 at \\(1, 1\\)",
    ),
    "same-net via": (
        Grid(3, 3),
        ({"A": Net([{(0, 0), (2, 1)}])}, ". . .\n\n. . A\n\nA . .", ". . .\n\n. . A\n\nA . ."),
        ({"A": Net([{(0, 0), (1, 1)}])}, ". . .\n\n. A .\n\nA . .", ". . .\n\n. A .\n\nA . ."),
        "via spacing: net A has vias",
    ),
}


@pytest.mark.parametrize("rule", list(SPACING))
def test_spacing_limit(rule):
    grid, (nets, li, m1), (past_nets, past_li, past_m1), message = SPACING[rule]
    route.check(drawn(li, m1), grid, {}, nets)
    print(f"{rule}: at the limit passes")
    with pytest.raises(RouteError, match=message) as caught:
        route.check(drawn(past_li, past_m1), grid, {}, past_nets)
    print(f"{rule}: one step past is refused, {caught.value}")


# Broken copies of the detour drawing, and the fault the checker names
BROKEN = {
    "blocked point": (DETOUR_DRAWING, {"li": {(2, 3)}}, "uses blocked li point"),
    "open terminal": (DETOUR_DRAWING.replace("  |   |   |", "  |       |"), {}, "net A leaves terminal"),
    "floating point": (DETOUR_DRAWING.replace(". . . a . . .", ". . . a . . b"), {}, "floating li point"),
    "notch": (DETOUR_DRAWING.replace("b-b-b-b-b", "b-b b-b-b"), {}, "notch: net B"),
}


@pytest.mark.parametrize("fault", list(BROKEN))
def test_checker_refuses_broken_route(fault):
    picture, blocked, message = BROKEN[fault]
    with pytest.raises(RouteError, match=message) as caught:
        route.check(drawn(picture), DETOUR_GRID, blocked, DETOUR_NETS)
    print(f"{fault}: {caught.value}")


def test_terminal_order_does_not_matter():
    grid = Grid(9, 5)
    points = [(0, 0), (8, 0), (4, 4)]
    first = route.route(grid, {}, {"A": terminals(*points)})
    second = route.route(grid, {}, {"A": terminals(*reversed(points))})
    print(f"{len(first.nets['A'].li)} li points either way")
    assert first == second
    route.check(first, grid, {}, {"A": terminals(*points)})


def test_congested_case_takes_three_passes():
    # B has no way round A, so A shares until the present factor and history make its strap (12) the cheaper
    routes = route.route(CHANNEL_GRID, CHANNEL_BLOCKED, CHANNEL_NETS)
    print(f"{routes.passes} passes, A vias {sorted(routes.nets['A'].vias)}")
    assert routes.passes == 3
    assert routes.nets["A"].vias == {(3, 0), (3, 2)}
    assert routes.nets["B"].li_edges == {((i, 1), (i + 1, 1)) for i in range(6)}


def test_pass_limit_just_past():
    with pytest.raises(RouteError, match=r"^GDIAND2_4: nets A and B still share li point \(2, 1\) after 2 passes$") as caught:
        route.route(CHANNEL_GRID, CHANNEL_BLOCKED, CHANNEL_NETS, cell="GDIAND2_4", pass_limit=2)
    print(caught.value)
    routes = route.route(CHANNEL_GRID, CHANNEL_BLOCKED, CHANNEL_NETS, cell="GDIAND2_4", pass_limit=3)
    print(f"limit 3: routed in {routes.passes} passes")
    assert routes.passes == 3


@pytest.mark.parametrize("limit", [0, -1, 2.0, None])
def test_pass_limit_must_be_a_count(limit):
    with pytest.raises(RouteError, match=r"^XOR2_4: the pass limit .* is not a whole number of at least 1$") as caught:
        route.route(CHANNEL_GRID, CHANNEL_BLOCKED, CHANNEL_NETS, cell="XOR2_4", pass_limit=limit)
    print(caught.value)


@pytest.mark.parametrize("seed", range(12))
def test_cell_sized_case_routes(seed):
    grid, blocked, nets = cell_case(seed)
    start = time.perf_counter()
    routes = route.route(grid, blocked, nets)
    elapsed = time.perf_counter() - start
    vias = sum(len(path.vias) for path in routes.nets.values())
    print(f"seed {seed}: {len(nets)} nets on {grid.columns} by {grid.rows}, {routes.passes} passes, {vias} vias, {elapsed:.2f} s")
    route.check(routes, grid, blocked, nets)


def test_same_input_same_routes():
    grid, blocked, nets = cell_case()
    first = route.route(grid, blocked, nets)
    second = route.route(grid, blocked, nets)
    print(f"{first.passes} passes")
    assert first.passes > 1
    assert first == second


def test_same_routes_in_other_dict_orders():
    grid, blocked, nets = cell_case()
    forward = route.route(grid, blocked, nets)
    backward = route.route(grid, blocked, dict(reversed(list(nets.items()))))
    shuffled = list(nets.items())
    random.Random(7).shuffle(shuffled)
    mixed = route.route(grid, blocked, dict(shuffled))
    print(f"{forward.passes}, {backward.passes} and {mixed.passes} passes")
    assert forward == backward == mixed


def test_same_routes_under_other_hash_seeds():
    texts = []
    for seed in ("1", "2"):
        environment = dict(os.environ, PYTHONHASHSEED=seed, PYTHONPATH=str(ROOT / "tests"))
        run = subprocess.run([sys.executable, "-c", "import test_route; print(test_route.digest())"], cwd=ROOT, env=environment, capture_output=True, text=True, check=True)
        texts.append(run.stdout)
        print(f"hash seed {seed}: {len(run.stdout)} characters")
    assert texts[0] == texts[1]
    assert texts[0].strip() == digest()


@pytest.mark.parametrize(
    "blocked, nets, message",
    [
        ({}, {"A": terminals((0, 0), (9, 0))}, "off the grid"),
        ({}, {"A": terminals((0, 0), (-1, 0))}, "off the grid"),
        ({"met2": {(0, 0)}}, {"A": terminals((0, 0), (2, 0))}, "unknown layer 'met2'"),
        ({"li": {(0, 7)}}, {"A": terminals((0, 0), (2, 0))}, "off the grid"),
        ({"li": {(2, 0)}}, {"A": terminals((0, 0), (2, 0))}, "blocked"),
        ({}, {"A": terminals((0, 0), (2, 0)), "B": terminals((1, 0), (3, 2))}, "too close"),
        ({}, {"A": Net([])}, "no terminal"),
        ({}, {"A": [{(0, 0)}, {(2, 0)}]}, "not a Net"),
    ],
    ids=["terminal off right", "terminal off left", "unknown layer", "blocked off grid", "owned blocked", "owned too close", "no terminal", "not a net"],
)
def test_garbled_input_fails(blocked, nets, message):
    with pytest.raises(RouteError, match=message) as caught:
        route.route(Grid(4, 3), blocked, nets)
    print(caught.value)


def test_garbled_point_fails():
    with pytest.raises(RouteError, match="garbled net") as caught:
        Net([[[0, 0]]])
    print(caught.value)
