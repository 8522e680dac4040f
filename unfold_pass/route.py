# In-cell router

import dataclasses

import networkx

from .errors import UnfoldError
from .route_grid import ENDS, KINDS, LAYERS, LI, M1, RING, SIDES, Costs, Grid, Route, edge, offsets
from .route_search import Search

# Passes allowed in one cell
PASS_LIMIT = 400


class RouteError(UnfoldError):
    pass


@dataclasses.dataclass(frozen=True)
class Net:
    """Terminals, each a set of li points joined by a fixed shape, and the li points the net owns.

    Every terminal point is owned, so owned need only name the points of fixed shapes beyond them.
    """

    terminals: tuple
    owned: frozenset = frozenset()

    def __post_init__(self):
        try:
            terminals = tuple(sorted((frozenset(terminal) for terminal in self.terminals), key=sorted))
            owned = frozenset(self.owned).union(*terminals)
        except TypeError as error:
            raise RouteError(f"garbled net: {error}") from None
        object.__setattr__(self, "terminals", terminals)
        object.__setattr__(self, "owned", owned)


@dataclasses.dataclass(frozen=True)
class Routes:
    """Route of every net by name, and the passes taken."""

    nets: dict
    passes: int = 0


def span(net):
    """Half-perimeter of the box around the net's terminal points."""
    points = [point for terminal in net.terminals for point in terminal]
    xs = [point[0] for point in points]
    ys = [point[1] for point in points]
    return max(xs) - min(xs) + max(ys) - min(ys)


def is_point(value):
    return isinstance(value, tuple) and len(value) == 2 and all(type(part) is int for part in value)


# Input


def validate(grid, blocked, nets, prefix=""):
    """Refuse input that the router cannot read, or whose fixed shapes already clash."""
    if not (isinstance(grid, Grid) and type(grid.columns) is int and type(grid.rows) is int):
        raise RouteError(f"{prefix}the grid is not a Grid of whole columns and rows")
    if grid.columns < 1 or grid.rows < 1:
        raise RouteError(f"{prefix}the grid of {grid.columns} by {grid.rows} is empty")

    def check_point(point, where):
        if not is_point(point):
            raise RouteError(f"{prefix}{where} holds {point!r}, which is not a grid point")
        if not grid.contains(point):
            raise RouteError(f"{prefix}{where} holds {point}, off the grid of {grid.columns} by {grid.rows}")

    # Check blocked points
    if not isinstance(blocked, dict):
        raise RouteError(f"{prefix}blocked points must be given per layer")
    for layer in sorted(blocked, key=str):
        if layer not in LAYERS:
            raise RouteError(f"{prefix}blocked points on unknown layer {layer!r}, not one of {', '.join(LAYERS)}")
        for point in blocked[layer]:
            check_point(point, f"blocked {layer}")

    # Check nets
    if not isinstance(nets, dict):
        raise RouteError(f"{prefix}nets must be given by name")
    owners = {}
    for name in sorted(nets, key=str):
        net = nets[name]
        if not isinstance(name, str) or not name:
            raise RouteError(f"{prefix}net name {name!r} is not a string")
        if not isinstance(net, Net):
            raise RouteError(f"{prefix}net {name} is not a Net")
        if not net.terminals:
            raise RouteError(f"{prefix}net {name} has no terminal")
        for terminal in net.terminals:
            if not terminal:
                raise RouteError(f"{prefix}net {name} has an empty terminal")
        for point in sorted(net.owned, key=repr):
            check_point(point, f"net {name}")
            if point in blocked.get(LI, ()):
                raise RouteError(f"{prefix}net {name} owns li point {point}, which is blocked")
            owners.setdefault(point, name)

    # Check fixed shapes of different nets
    for point, name in sorted(owners.items()):
        for near in [point, *offsets(point, SIDES)]:
            other = owners.get(near)
            if other is not None and other != name:
                raise RouteError(f"{prefix}nets {name} and {other} own li points {point} and {near}, too close")
    for name in sorted(nets):
        for point in nets[name].owned:
            if owners[point] != name:
                raise RouteError(f"{prefix}nets {owners[point]} and {name} both own li point {point}")


# Router


def listed(names):
    return " and ".join([", ".join(names[:-1]), names[-1]]) if len(names) > 1 else names[0]


def route(grid, blocked, nets, *, cell=None, pass_limit=PASS_LIMIT):
    """Route every net of two or more terminals in each pass, shortest span first, until no spot is shared.

    A spot that other nets close costs the present factor for each of them, which grows each pass, and the
    history of the passes in which it was shared.
    """
    prefix = f"{cell}: " if cell else ""
    if type(pass_limit) is not int or pass_limit < 1:
        raise RouteError(f"{prefix}the pass limit {pass_limit!r} is not a whole number of at least 1")
    validate(grid, blocked, nets, prefix)
    costs = Costs(grid, blocked, nets)
    search = Search(costs)
    names = sorted((name for name, net in nets.items() if len(net.terminals) > 1), key=lambda name: (span(nets[name]), name))

    for passes in range(1, pass_limit + 1):
        # Route every net over the others
        for name in names:
            costs.lift(name)
            found = search.connect(name)
            if found is None:
                raise RouteError(f"{prefix}net {name} cannot be routed, even through the other nets' routes")
            costs.lay(name, found)

        # Stop when no spot is shared
        shared = costs.shared()
        if not shared:
            break
        costs.remember(shared)
    else:
        kind, spot, sharing = shared[0]
        count = f"{passes} pass" if passes == 1 else f"{passes} passes"
        raise RouteError(f"{prefix}nets {listed(sharing)} still share {KINDS[kind]} {costs.point(spot)} after {count}")

    # Collect every net
    result = {}
    for name in sorted(nets):
        result[name] = costs.routes.get(name) or Route(li=nets[name].owned)
    routes = Routes(result, passes)
    check(routes, grid, blocked, nets, cell=cell)
    return routes


# Checker


def check(routes, grid, blocked, nets, *, cell=None):
    """Raise RouteError at the first broken rule of the routes."""
    prefix = f"{cell}: " if cell else ""
    validate(grid, blocked, nets, prefix)

    def fail(message):
        raise RouteError(f"{prefix}{message}")

    if not isinstance(routes, Routes):
        fail("the routes are not Routes")
    for name in sorted(routes.nets, key=str):
        if name not in nets:
            fail(f"route of unknown net {name!r}")
    paths = {}
    for name in sorted(nets):
        path = routes.nets.get(name)
        if path is None:
            if len(nets[name].terminals) > 1:
                fail(f"net {name} has no route")
            path = Route(li=nets[name].owned)
        if not isinstance(path, Route):
            fail(f"route of net {name} is not a Route")
        paths[name] = path

    # Check points, edges and vias
    for name, path in paths.items():
        for layer in LAYERS:
            for point in sorted(path.points(layer), key=repr):
                if not is_point(point) or not grid.contains(point):
                    fail(f"net {name} has {layer} point {point!r} off the grid")
                if point in blocked.get(layer, ()):
                    fail(f"net {name} uses blocked {layer} point {point}")
            for pair in sorted(path.edges(layer), key=repr):
                if not (isinstance(pair, tuple) and len(pair) == 2 and all(is_point(point) for point in pair)):
                    fail(f"net {name} has {layer} edge {pair!r}, which is not two points")
                first, second = pair
                if abs(first[0] - second[0]) + abs(first[1] - second[1]) != 1:
                    fail(f"net {name} has {layer} edge {first} to {second}, which are not neighbours")
                if first not in path.points(layer) or second not in path.points(layer):
                    fail(f"net {name} has {layer} edge {first} to {second} off its own points")
        for via in sorted(path.vias, key=repr):
            if via not in path.li or via not in path.m1:
                fail(f"net {name} has via {via!r} without li and m1 points")
        missing = nets[name].owned - path.li
        if missing:
            fail(f"net {name} does not hold its owned li point {min(missing)}")

    # Check spacing between nets
    owners = {LI: {}, M1: {}}
    via_owners = {}
    for name, path in paths.items():
        for layer in LAYERS:
            for point in sorted(path.points(layer)):
                other = owners[layer].setdefault(point, name)
                if other != name:
                    fail(f"nets {other} and {name} share {layer} point {point}")
        for via in path.vias:
            via_owners[via] = name
    for layer in LAYERS:
        for point, name in sorted(owners[layer].items()):
            right = (point[0] + 1, point[1])
            other = owners[layer].get(right)
            if other is not None and other != name:
                fail(f"{layer} spacing: net {name} at {point} and net {other} at {right}")
    for via, name in sorted(via_owners.items()):
        for end in offsets(via, RING):
            other = owners[M1].get(end)
            if other is not None and other != name:
                fail(f"via pad spacing: net {name} has a via at {via} and net {other} m1 at {end}")
        for near in offsets(via, RING):
            other = via_owners.get(near)
            if other is not None and other != name:
                fail(f"via spacing: net {name} at {via} and net {other} at {near}")
            if other == name:
                fail(f"via spacing: net {name} has vias at {via} and {near}")

    # Check notches within a net
    for name, path in paths.items():
        owned = nets[name].owned
        joined = {layer: {edge(*pair) for pair in path.edges(layer)} for layer in LAYERS}
        for layer in LAYERS:
            for point in sorted(path.points(layer)):
                right = (point[0] + 1, point[1])
                if layer == LI and point in owned and right in owned:
                    continue
                if right in path.points(layer) and edge(point, right) not in joined[layer]:
                    fail(f"notch: net {name} has {layer} points {point} and {right} apart")
        for via in sorted(path.vias):
            for end in offsets(via, ENDS):
                if end in path.m1 and edge(via, end) not in joined[M1]:
                    fail(f"notch: net {name} has a via at {via} apart from its m1 point {end}")

    # Check connections
    for name, path in paths.items():
        net = nets[name]
        find = networkx.utils.UnionFind()
        for layer in LAYERS:
            for first, second in path.edges(layer):
                find.union((layer, first), (layer, second))
        for via in path.vias:
            find.union((LI, via), (M1, via))
        for terminal in net.terminals:
            find.union(*[(LI, point) for point in terminal])
        root = find[(LI, min(net.terminals[0]))]
        for terminal in net.terminals[1:]:
            if find[(LI, min(terminal))] != root:
                fail(f"net {name} leaves terminal at {min(terminal)} unconnected")
        for layer in LAYERS:
            for point in sorted(path.points(layer)):
                if layer == LI and point in net.owned:
                    continue
                if find[(layer, point)] != root:
                    fail(f"net {name} has a floating {layer} point {point}")
