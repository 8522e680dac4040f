# In-cell router

import dataclasses
import heapq

import networkx

from .errors import UnfoldError

LI = "li"
M1 = "m1"
LAYERS = (LI, M1)

# Costs of one step on each layer and of one via
LI_STEP = 1
M1_STEP = 2
VIA_COST = 4
# Added to a point's cost each time a rip-up is made over it
HISTORY_COST = 3
# Cost of entering another net's route while looking for the nets to rip up
CONFLICT_COST = 100
# Rip-ups allowed in one cell, counted over all its nets
RIPUP_LIMIT = 100

STEPS = ((1, 0), (-1, 0), (0, 1), (0, -1))
SIDES = ((-1, 0), (1, 0))
ENDS = ((0, -1), (0, 1))
RING = tuple((di, dj) for di in (-1, 0, 1) for dj in (-1, 0, 1) if (di, dj) != (0, 0))


class RouteError(UnfoldError):
    pass


@dataclasses.dataclass(frozen=True)
class Grid:
    """Routing grid, columns at 0.23 um and rows at 0.34 um."""

    columns: int
    rows: int

    def contains(self, point):
        return 0 <= point[0] < self.columns and 0 <= point[1] < self.rows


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
class Route:
    """Points, edges and vias of one net. The li points include every point the net owns."""

    li: frozenset = frozenset()
    li_edges: frozenset = frozenset()
    m1: frozenset = frozenset()
    m1_edges: frozenset = frozenset()
    vias: frozenset = frozenset()

    def points(self, layer):
        return self.li if layer == LI else self.m1

    def edges(self, layer):
        return self.li_edges if layer == LI else self.m1_edges


@dataclasses.dataclass(frozen=True)
class Routes:
    """Route of every net by name, the nets routed in the order their routes were laid, and the rip-ups spent."""

    nets: dict
    order: tuple = ()
    ripups: int = 0


@dataclasses.dataclass(frozen=True)
class Laid:
    """One net's tree, with the other nets it runs into and the nodes where it does."""

    route: Route
    conflicts: frozenset
    contested: frozenset


def edge(first, second):
    return (first, second) if first < second else (second, first)


def offsets(point, moves):
    i, j = point
    return [(i + di, j + dj) for di, dj in moves]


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


class Router:
    """Nets routed so far, and the cost that rip-ups have left on the grid."""

    def __init__(self, grid, blocked, nets):
        self.grid = grid
        self.size = grid.columns * grid.rows
        self.nets = nets
        self.routes = {}
        self.footprints = {}
        self.history = [0] * (2 * self.size)
        self.distances = {}
        self.adjacent = [[self.index(near) for near in self.near(self.point(spot), STEPS)] for spot in range(self.size)]
        self.open = [[0] * self.size for _ in range(3)]
        for kind, layer in enumerate(LAYERS):
            for point in blocked.get(layer, ()):
                self.open[kind][self.index(point)] = None

    def index(self, point):
        return point[1] * self.grid.columns + point[0]

    def point(self, index):
        j, i = divmod(index, self.grid.columns)
        return (i, j)

    def near(self, point, moves):
        return [near for near in offsets(point, moves) if self.grid.contains(near)]

    def spots(self, point, moves):
        return [self.index(near) for near in [point, *offsets(point, moves)] if self.grid.contains(near)]

    def lay(self, name, route):
        self.routes[name] = route
        self.footprints.pop(name, None)

    def footprint(self, name):
        """Spots that a net closes to every other net: on li by its owned shapes, then on li, m1 and for a via by its route."""
        cached = self.footprints.get(name)
        if cached is not None:
            return cached
        owned = self.nets[name].owned
        fixed = set()
        for point in owned:
            fixed.update(self.spots(point, SIDES))
        closed = [set(), set(), set()]
        route = self.routes.get(name)
        if route is not None:
            for point in route.li - owned:
                closed[0].update(self.spots(point, SIDES))
            for point in route.m1:
                closed[1].update(self.spots(point, SIDES))
                closed[2].update(self.index(near) for near in self.near(point, RING))
            for point in route.vias:
                closed[1].update(self.index(near) for near in self.near(point, RING))
                closed[2].update(self.spots(point, RING))
        self.footprints[name] = (fixed, closed)
        return fixed, closed

    def entry_costs(self, name, soft_mode):
        """Extra cost of entering each spot on li, on m1 and for a via, None where it is closed.

        Blocked spots and other nets' owned shapes are always closed. In soft mode the other nets' routes can be
        entered at a cost.
        """
        costs = [list(row) for row in self.open]
        mark = CONFLICT_COST if soft_mode else None
        others = [other for other in sorted(self.nets) if other != name]
        for other in others:
            for row, spots in zip(costs, self.footprint(other)[1]):
                for spot in spots:
                    if row[spot] is not None:
                        row[spot] = mark
        for other in others:
            for spot in self.footprint(other)[0]:
                costs[0][spot] = None
        return costs

    def distance(self, terminal):
        """Steps from every spot to a terminal's box, the search's estimate of the cost left."""
        cached = self.distances.get(terminal)
        if cached is None:
            columns, rows = self.grid.columns, self.grid.rows
            xs = [point[0] for point in terminal]
            ys = [point[1] for point in terminal]
            across = [max(min(xs) - i, 0, i - max(xs)) for i in range(columns)]
            up = [max(min(ys) - j, 0, j - max(ys)) for j in range(rows)]
            cached = [across[i] + up[j] for j in range(rows) for i in range(columns)]
            self.distances[terminal] = cached
        return cached

    def search(self, tree, remaining, costs, closed_vias):
        """Cheapest path from the tree to the nearest point of a remaining terminal, as node ids."""
        size = self.size
        history = self.history
        adjacent = self.adjacent
        targets = {self.index(point) for terminal in remaining for point in terminal}
        entries = costs[0] + costs[1]
        via_entries = costs[2]

        # Estimate the cost left
        estimate = self.distance(remaining[0])
        for terminal in remaining[1:]:
            estimate = list(map(min, estimate, self.distance(terminal)))
        estimate = estimate + [value + VIA_COST for value in estimate]

        unreached = 1 << 60
        best = [unreached] * (2 * size)
        parent = [None] * (2 * size)
        heap = []
        for node in sorted(tree):
            best[node] = 0
            heap.append((estimate[node], 0, node))
        heapq.heapify(heap)
        while heap:
            _, cost, node = heapq.heappop(heap)
            cost = -cost
            if cost > best[node]:
                continue

            # Stop at a terminal
            if node in targets:
                path = [node]
                while parent[path[-1]] is not None:
                    path.append(parent[path[-1]])
                return path[::-1]

            layer, spot = divmod(node, size)
            base = layer * size
            step = LI_STEP if layer == 0 else M1_STEP

            # Step along the layer
            for near in adjacent[spot]:
                following = base + near
                extra = entries[following]
                if extra is None:
                    continue
                total = cost + step + extra + history[following]
                if total < best[following]:
                    best[following] = total
                    parent[following] = node
                    heapq.heappush(heap, (total + estimate[following], -total, following))

            # Change layer
            following = (1 - layer) * size + spot
            if spot in closed_vias or via_entries[spot] is None or entries[following] is None:
                continue
            total = cost + VIA_COST + via_entries[spot] + entries[following] + history[following]
            if total < best[following]:
                best[following] = total
                parent[following] = node
                heapq.heappush(heap, (total + estimate[following], -total, following))
        return None

    def connect(self, name, soft_mode=False):
        """Route one net as a tree, nearest terminal first, or give None when a terminal cannot be reached.

        In soft mode the other nets' routes can be entered at a cost, and the nets entered are returned.
        """
        net = self.nets[name]
        costs = self.entry_costs(name, soft_mode)
        points = [set(), set()]
        edges = [set(), set()]
        vias = set()
        nodes = set()
        refused = set()
        remaining = list(net.terminals)
        tree = {self.index(point) for point in remaining.pop(0)}

        while remaining:
            closed = set(refused)
            for via in vias:
                closed.update(self.index(near) for near in [via, *self.near(via, RING)])
            path = self.search(tree, remaining, costs, closed)
            if path is None:
                return None
            steps = [(node // self.size, self.point(node % self.size)) for node in path]

            # Refuse a via next to an earlier one of this path
            placed = [first[1] for first, second in zip(steps, steps[1:]) if first[0] != second[0]]
            crowded = [via for k, via in enumerate(placed) if set(offsets(via, RING)) & set(placed[:k])]
            if crowded:
                refused.add(self.index(crowded[0]))
                continue

            # Add the path to the tree
            for first, second in zip(steps, steps[1:]):
                if first[0] != second[0]:
                    vias.add(first[1])
                else:
                    edges[first[0]].add(edge(first[1], second[1]))
            for layer, point in steps:
                points[layer].add(point)
            nodes.update(steps)
            tree.update(path)

            # Join the terminals touched
            for terminal in list(remaining):
                if terminal & points[0]:
                    remaining.remove(terminal)
                    tree.update(self.index(point) for point in terminal)

        # Join neighbours that would leave a notch
        li = points[0] | net.owned
        for point in li:
            right = (point[0] + 1, point[1])
            if right in li and not (point in net.owned and right in net.owned):
                edges[0].add(edge(point, right))
        for point in points[1]:
            right = (point[0] + 1, point[1])
            if right in points[1]:
                edges[1].add(edge(point, right))
        for via in vias:
            for end in offsets(via, ENDS):
                if end in points[1]:
                    edges[1].add(edge(via, end))

        # Find the nets entered
        conflicts = set()
        contested = set()
        if soft_mode:
            for layer, point in sorted(nodes):
                spot = self.index(point)
                for kind in [layer, 2] if point in vias else [layer]:
                    owners = {other for other in self.routes if other != name and spot in self.footprint(other)[1][kind]}
                    if owners:
                        conflicts.update(owners)
                        contested.add((kind, point))

        route = Route(frozenset(li), frozenset(edges[0]), frozenset(points[1]), frozenset(edges[1]), frozenset(vias))
        return Laid(route, frozenset(conflicts), frozenset(contested))

    def claimants(self, kind, point, name):
        """Nodes of a net's route that close a point on li (0), on m1 (1) or for a via (2)."""
        route = self.routes[name]
        owned = self.nets[name].owned
        nodes = []
        if kind == 0:
            nodes += [(0, near) for near in [point, *offsets(point, SIDES)] if near in route.li and near not in owned]
        if kind == 1:
            nodes += [(1, near) for near in [point, *offsets(point, SIDES)] if near in route.m1]
            nodes += [(layer, near) for near in offsets(point, RING) if near in route.vias for layer in (0, 1)]
        if kind == 2:
            nodes += [(1, near) for near in offsets(point, RING) if near in route.m1]
            nodes += [(layer, near) for near in [point, *offsets(point, RING)] if near in route.vias for layer in (0, 1)]
        return nodes

    def rip_up(self, names, contested):
        """Remove routes, and make dearer both the points fought over and the points of the routes that closed them."""
        dearer = set()
        for kind, point in contested:
            dearer.update((layer, point) for layer in ((kind,) if kind < 2 else (0, 1)))
            for name in names:
                dearer.update(self.claimants(kind, point, name))
        for layer, point in dearer:
            self.history[layer * self.size + self.index(point)] += HISTORY_COST
        for name in names:
            del self.routes[name]
            self.footprints.pop(name, None)


def route(grid, blocked, nets, *, cell=None, ripup_limit=RIPUP_LIMIT):
    """Route every net of two or more terminals, shortest span first, ripping up and retrying within the limit."""
    prefix = f"{cell}: " if cell else ""
    validate(grid, blocked, nets, prefix)
    router = Router(grid, blocked, nets)

    def priority(name):
        return (span(nets[name]), name)

    queue = sorted((name for name, net in nets.items() if len(net.terminals) > 1), key=priority)
    order = []
    ripups = 0
    while queue:
        name = queue.pop(0)
        laid = router.connect(name)

        # Find the nets in the way
        if laid is None:
            laid = router.connect(name, soft_mode=True)
            if laid is None:
                raise RouteError(f"{prefix}net {name} cannot be routed, even with every other route ripped up")
            if laid.conflicts:
                if ripups + len(laid.conflicts) > ripup_limit:
                    raise RouteError(f"{prefix}net {name} cannot be routed within {ripup_limit} rip-ups")
                ripups += len(laid.conflicts)
                ripped = sorted(laid.conflicts, key=priority)
                router.rip_up(ripped, laid.contested)
                order = [other for other in order if other not in laid.conflicts]
                queue = [name, *ripped, *queue]
                continue

        router.lay(name, laid.route)
        order.append(name)

    # Collect every net
    result = {}
    for name in sorted(nets):
        result[name] = router.routes.get(name) or Route(li=nets[name].owned)
    routes = Routes(result, tuple(order), ripups)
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
