# Routing grid and its costs

import dataclasses

LI = "li"
M1 = "m1"
LAYERS = (LI, M1)

# Kinds of spot that a route closes, and their names in messages
KINDS = ("li point", "m1 point", "via spot")

# Costs of one step on each layer and of one via
LI_STEP = 1
M1_STEP = 2
VIA_COST = 4
STEP_COSTS = (LI_STEP, M1_STEP, VIA_COST)

# Present-sharing factor of the first pass, its growth each pass and its ceiling
PRESENT_FIRST = 2
PRESENT_GROWTH = 1.2
PRESENT_LIMIT = 100
# History added to a spot for each pass in which it is shared, and the share of it kept from pass to pass
HISTORY_COST = 1
HISTORY_KEPT = 0.95

STEPS = ((1, 0), (-1, 0), (0, 1), (0, -1))
SIDES = ((-1, 0), (1, 0))
ENDS = ((0, -1), (0, 1))
RING = tuple((di, dj) for di in (-1, 0, 1) for dj in (-1, 0, 1) if (di, dj) != (0, 0))


def offsets(point, moves):
    i, j = point
    return [(i + di, j + dj) for di, dj in moves]


def edge(first, second):
    return (first, second) if first < second else (second, first)


@dataclasses.dataclass(frozen=True)
class Grid:
    """Routing grid, columns at 0.23 um and rows at 0.34 um."""

    columns: int
    rows: int

    def contains(self, point):
        return 0 <= point[0] < self.columns and 0 <= point[1] < self.rows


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


class Costs:
    """Spots of the grid by kind (li, m1, via): those closed to a net for good, and the price of the others.

    A net's route closes spots to the other nets, as the spacing rules ask: an li point closes itself and its side
    neighbours, an m1 point the same on m1 and the via spots of its ring, a via the m1 spots of its ring and the via
    spots of itself and its ring. A spot that one net's route takes and another's closes is shared.
    """

    def __init__(self, grid, blocked, nets):
        self.grid = grid
        self.size = grid.columns * grid.rows
        self.nets = nets
        self.adjacent = [[self.index(near) for near in self.near(self.point(spot), STEPS)] for spot in range(self.size)]
        self.routes = {}
        self.closed = {}
        self.taken = {}
        self.sharers = [[0] * self.size for _ in KINDS]
        self.history = [[0] * self.size for _ in KINDS]
        self.present = PRESENT_FIRST

        # Close blocked spots, and each net's owned shapes to the other nets
        fixed = {}
        for name in sorted(nets):
            fixed[name] = {spot for point in nets[name].owned for spot in self.spots(point, SIDES)}
        self.hard = {}
        for name in sorted(nets):
            hard = [{self.index(point) for point in blocked.get(layer, ())} for layer in LAYERS] + [set()]
            for other in sorted(nets):
                if other != name:
                    hard[0] |= fixed[other]
            self.hard[name] = hard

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
        """Take a net's new route: the spots it takes and the spots it closes to the other nets."""
        owned = self.nets[name].owned
        closed = (set(), set(), set())
        for point in route.li - owned:
            closed[0].update(self.spots(point, SIDES))
        for point in route.m1:
            closed[1].update(self.spots(point, SIDES))
            closed[2].update(self.index(near) for near in self.near(point, RING))
        for point in route.vias:
            closed[1].update(self.index(near) for near in self.near(point, RING))
            closed[2].update(self.spots(point, RING))
        for counts, spots in zip(self.sharers, closed):
            for spot in spots:
                counts[spot] += 1
        self.routes[name] = route
        self.closed[name] = closed
        self.taken[name] = [{self.index(point) for point in points} for points in (route.li - owned, route.m1, route.vias)]

    def lift(self, name):
        """Take a net's route away before the net is routed again."""
        self.routes.pop(name, None)
        self.taken.pop(name, None)
        for counts, spots in zip(self.sharers, self.closed.pop(name, ())):
            for spot in spots:
                counts[spot] -= 1

    def prices(self, name):
        """Price of entering each spot beyond its step, by kind, for a net whose route is lifted; None where closed.

        A spot costs its history, and for each net that closes it the present factor times its step and history.
        """
        present = self.present
        prices = []
        for closed, step, history, sharers in zip(self.hard[name], STEP_COSTS, self.history, self.sharers):
            row = [past + (step + past) * present * count for past, count in zip(history, sharers)]
            for spot in closed:
                row[spot] = None
            prices.append(row)
        return prices

    def shared(self):
        """Spots taken by one net and closed by another, in order, as (kind, spot, the nets at it)."""
        found = {}
        for name in sorted(self.taken):
            for kind, spots in enumerate(self.taken[name]):
                for spot in spots:
                    # A net's own route closes every spot it takes
                    if self.sharers[kind][spot] > 1:
                        found.setdefault((kind, spot), set()).add(name)
        result = []
        for (kind, spot), names in sorted(found.items()):
            closers = {other for other in self.closed if spot in self.closed[other][kind]}
            result.append((kind, spot, tuple(sorted(names | closers))))
        return result

    def remember(self, shared):
        """Make the spots shared in this pass dearer in the passes that follow, and sharing itself dearer."""
        self.history = [[past * HISTORY_KEPT for past in row] for row in self.history]
        for kind, spot, _ in shared:
            self.history[kind][spot] += HISTORY_COST
        self.present = min(self.present * PRESENT_GROWTH, PRESENT_LIMIT)
