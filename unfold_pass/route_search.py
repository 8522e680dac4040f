# Search for one net's route

import heapq
import math

from .route_cleanup import crowded, finish
from .route_grid import LI_STEP, M1_STEP, RING, VIA_COST, edge


class Search:
    """Cheapest trees over the grid, at the prices that the costs give one net."""

    def __init__(self, costs):
        self.costs = costs
        self.size = costs.size
        self.distances = {}

    def distance(self, terminal):
        """Steps from every spot to a terminal's box, the search's estimate of the cost left."""
        cached = self.distances.get(terminal)
        if cached is None:
            columns, rows = self.costs.grid.columns, self.costs.grid.rows
            xs = [point[0] for point in terminal]
            ys = [point[1] for point in terminal]
            across = [max(min(xs) - i, 0, i - max(xs)) for i in range(columns)]
            up = [max(min(ys) - j, 0, j - max(ys)) for j in range(rows)]
            cached = [across[i] + up[j] for j in range(rows) for i in range(columns)]
            self.distances[terminal] = cached
        return cached

    def path(self, tree, remaining, prices, closed_vias):
        """Cheapest path from the tree to the nearest point of a remaining terminal, as node ids, or None."""
        size = self.size
        adjacent = self.costs.adjacent
        targets = {self.costs.index(point) for terminal in remaining for point in terminal}
        entries = prices[0] + prices[1]
        via_entries = prices[2]

        # Estimate the cost left
        estimate = self.distance(remaining[0])
        for terminal in remaining[1:]:
            estimate = list(map(min, estimate, self.distance(terminal)))
        estimate = estimate + [value + VIA_COST for value in estimate]

        best = [math.inf] * (2 * size)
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
                total = cost + step + extra
                if total < best[following]:
                    best[following] = total
                    parent[following] = node
                    heapq.heappush(heap, (total + estimate[following], -total, following))

            # Change layer
            following = (1 - layer) * size + spot
            if spot in closed_vias or via_entries[spot] is None or entries[following] is None:
                continue
            total = cost + VIA_COST + via_entries[spot] + entries[following]
            if total < best[following]:
                best[following] = total
                parent[following] = node
                heapq.heappush(heap, (total + estimate[following], -total, following))
        return None

    def connect(self, name):
        """Route one net as a tree, nearest terminal first, or give None when a terminal cannot be reached."""
        costs = self.costs
        net = costs.nets[name]
        prices = costs.prices(name)
        points = [set(), set()]
        edges = [set(), set()]
        vias = set()
        refused = set()
        remaining = list(net.terminals)
        tree = {costs.index(point) for point in remaining.pop(0)}

        while remaining:
            # Keep this net's vias out of each other's ring
            closed = set(refused)
            for via in vias:
                closed.update(costs.index(near) for near in [via, *costs.near(via, RING)])
            path = self.path(tree, remaining, prices, closed)
            if path is None:
                return None
            steps = [(node // self.size, costs.point(node % self.size)) for node in path]

            # Refuse a via next to an earlier one of this path
            via = crowded([first[1] for first, second in zip(steps, steps[1:]) if first[0] != second[0]])
            if via is not None:
                refused.add(costs.index(via))
                continue

            # Add the path to the tree
            for first, second in zip(steps, steps[1:]):
                if first[0] != second[0]:
                    vias.add(first[1])
                else:
                    edges[first[0]].add(edge(first[1], second[1]))
            for layer, point in steps:
                points[layer].add(point)
            tree.update(path)

            # Join the terminals touched
            for terminal in list(remaining):
                if terminal & points[0]:
                    remaining.remove(terminal)
                    tree.update(costs.index(point) for point in terminal)

        return finish(net, points, edges, vias)
