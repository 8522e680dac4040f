# Column placement

import dataclasses
import functools
import itertools

import networkx

from .errors import UnfoldError
from .fold import Finger, fold_device

# Most columns that the exact placer searches
EXACT_LIMIT = 14
# Most trails that the Euler placer joins in every order, chaining more greedily
JOIN_LIMIT = 4
# Most greedy chains that the Euler placer builds from one set of trails
CHAIN_LIMIT = 16
# Most start nets from which the Euler placer cuts a row into trails
START_LIMIT = 16
# Joined orders that get the columns of the other row inserted
KEPT_JOINS = 4
# The odd nodes of a row meet at this node, which no net name can equal
VIRTUAL = ("virtual net",)
# Open ends of the exact placer: nothing placed yet, and an end that no column left continues
START = -1
DEAD = -2


class PlaceError(UnfoldError):
    pass


@dataclasses.dataclass(frozen=True)
class Column:
    """One gate pitch of the cell: an n finger, a p finger, or both on one gate."""

    n: Finger | None
    p: Finger | None


@dataclasses.dataclass(frozen=True)
class Placement:
    """Columns from left to right, each finger in the orientation it is drawn."""

    columns: tuple[Column, ...]


def in_order(n_fingers, p_fingers):
    """Pair n and p fingers column by column, in the order that folding gave them."""
    if len(n_fingers) != len(p_fingers):
        raise PlaceError(f"{len(n_fingers)} n fingers and {len(p_fingers)} p fingers do not pair into columns")
    return Placement(tuple(Column(n, p) for n, p in zip(n_fingers, p_fingers)))


# Score
#
# The score of a placement counts breaks:
#   - in each row, every two neighbouring fingers that cannot share diffusion. Neighbours are
#     consecutive fingers of the row, with any empty columns of that row between them, since an
#     empty column leaves 0.21 um between their diffusions (difftap.3 asks 0.27 um). Two fingers
#     share diffusion only when the right net of the first is the left net of the second, their
#     widths are equal (a step breaks poly.7) and their models are equal (LVTN cannot enclose one
#     gate and clear the next). Such a pair counts one break, whatever the number of reasons.
#   - every two neighbouring columns whose gate contacts clash. A split column (n and p gates
#     differ) takes the n contact row for its n gate and the p contact row for its p gate. Every
#     other column takes one row of its choice for its one gate. Two neighbouring columns clash when
#     they take the same row for different gates, since their contact pads one gate pitch apart
#     leave 0.19 um of poly spacing (poly.2 asks 0.21 um). The same gate in the same row shares one
#     poly bar. The choices that give the fewest clashes are taken.


def end(finger, side):
    """Net, width and model at one end of a finger, the terms of sharing diffusion."""
    return (finger.left if side == "left" else finger.right, finger.width, finger.model)


def shares_diffusion(first, second):
    return end(first, "right") == end(second, "left")


def is_split(column):
    return column.n is not None and column.p is not None and column.n.gate != column.p.gate


def contact_uses(column):
    """Gate nets that a column can put on the (n, p) contact rows."""
    if is_split(column):
        return [(column.n.gate, column.p.gate)]
    gate = (column.n or column.p).gate
    return [(gate, None), (None, gate)]


@functools.cache
def clashes(first, second):
    return any(a is not None and b is not None and a != b for a, b in zip(first, second))


def clash_positions(columns):
    """Columns that clash with their left neighbour, for the choice of contact rows with fewest clashes."""
    states = {}
    for index, column in enumerate(columns):
        following = {}
        for use in contact_uses(column):
            options = [
                (cost + clashes(last, use), positions + (index,) * clashes(last, use))
                for last, (cost, positions) in states.items()
            ]
            following[use] = min(options, key=lambda option: option[0], default=(0, ()))
        states = following
    return min(states.values(), key=lambda state: state[0], default=(0, ()))[1]


def breaks(placement):
    """Every break of a placement as (column, kind), the break lying on the left side of that column.

    The kind is n or p for a row break and contact for a clash.
    """
    found = []
    for row in ("n", "p"):
        last = None
        for index, column in enumerate(placement.columns):
            finger = getattr(column, row)
            if finger is None:
                continue
            if last is not None and not shares_diffusion(last, finger):
                found.append((index, row))
            last = finger
    found.extend((index, "contact") for index in clash_positions(placement.columns))
    return sorted(found)


def score(placement):
    """Breaks in the n row, breaks in the p row and contact clashes, added up."""
    return len(breaks(placement))


def best(placements, tie=None):
    """The placement of the lowest score, and among equals the one of lowest tie key, then the first."""
    chosen, chosen_key = None, None
    for placement in placements:
        key = (score(placement), tie(placement) if tie is not None else 0)
        if chosen is None or key < chosen_key:
            chosen, chosen_key = placement, key
    if chosen is None:
        raise PlaceError("no placement to choose from")
    return chosen


# Partners


@functools.cache
def flipped(finger):
    return dataclasses.replace(finger, left=finger.right, right=finger.left)


def facing(finger, left):
    """The finger turned so that its left net is left."""
    return finger if finger.left == left else flipped(finger)


def nets(finger):
    return {finger.left, finger.right}


def partner(fingers, template, pairs=()):
    """Columns of partners: recipe pairs first, then n and p fingers on one gate, then the rest alone."""
    n_fingers = [finger for finger in fingers if finger.model != template.pull_up_device]
    p_fingers = [finger for finger in fingers if finger.model == template.pull_up_device]
    columns = []
    taken = set()

    # Pair the recipe's partners finger by finger
    for first, second in pairs:
        n_named = [finger for finger in n_fingers if finger.device in (first, second)]
        p_named = [finger for finger in p_fingers if finger.device in (first, second)]
        devices = {finger.device for finger in n_named}, {finger.device for finger in p_named}
        if len(devices[0]) != 1 or len(devices[1]) != 1:
            raise PlaceError(f"pair {first} and {second} is not one n device and one p device")
        for n_finger, p_finger in itertools.zip_longest(n_named, p_named):
            columns.append(Column(n_finger, p_finger))
        taken.update(n_named + p_named)

    # Pair the rest on shared gates
    # An n finger takes a p finger that also shares a diffusion net first, so that the two halves of
    # an inverter stay together.
    free_p = [finger for finger in p_fingers if finger not in taken]
    free_n = [finger for finger in n_fingers if finger not in taken]
    partners = {}
    for common in (True, False):
        for n_finger in free_n:
            if n_finger in partners:
                continue
            for p_finger in free_p:
                if p_finger.gate == n_finger.gate and (not common or nets(p_finger) & nets(n_finger)):
                    partners[n_finger] = p_finger
                    free_p.remove(p_finger)
                    break
    columns.extend(Column(n_finger, partners.get(n_finger)) for n_finger in free_n)
    columns.extend(Column(None, finger) for finger in free_p)
    return columns


# Orientation


def turns(finger):
    """A finger in each orientation that differs, as it came first."""
    if finger is None:
        return [(None, None, None, 0)]
    options = [(finger, end(finger, "left"), end(finger, "right"), 0)]
    if finger.left != finger.right:
        other = flipped(finger)
        options.append((other, end(other, "left"), end(other, "right"), 1))
    return options


def orient(columns):
    """Turn every finger of a column order for the fewest row breaks.

    Among equal break counts, columns whose n and p fingers meet the same net on a side are
    preferred (an inverter's drains line up), then fingers as they came.
    """
    # Track each (n end, p end) with its cost: breaks, minus lined-up sides, turns
    states = {(None, None): ((0, 0, 0), ())}
    for column in columns:
        options_n = turns(column.n)
        options_p = turns(column.p)
        following = {}
        for (n_end, p_end), ((count, lined, turned), path) in states.items():
            for n_finger, n_left, n_right, n_turned in options_n:
                n_breaks = count + (n_finger is not None and n_end is not None and n_end != n_left)
                for p_finger, p_left, p_right, p_turned in options_p:
                    p_breaks = n_breaks + (p_finger is not None and p_end is not None and p_end != p_left)
                    lining = lined
                    if n_finger is not None and p_finger is not None:
                        lining -= (n_left[0] == p_left[0]) + (n_right[0] == p_right[0])
                    key = (n_end if n_finger is None else n_right, p_end if p_finger is None else p_right)
                    value = (p_breaks, lining, turned + n_turned + p_turned)
                    held = following.get(key)
                    if held is None or value < held[0]:
                        following[key] = (value, (path, Column(n_finger, p_finger)))
        states = following

    _, path = min(states.values(), key=lambda state: state[0])
    placed = []
    while path:
        path, column = path
        placed.append(column)
    return Placement(tuple(reversed(placed)))


# Euler placer


def diffusion_graph(fingers):
    """Nets as nodes and fingers as edges, labelled with gate, flavour and width."""
    graph = networkx.MultiGraph()
    for finger in fingers:
        graph.add_edge(
            finger.left,
            finger.right,
            key=(finger.device, finger.index),
            finger=finger,
            gate=finger.gate,
            model=finger.model,
            width=finger.width,
        )
    return graph


def node_order(node):
    return (node == VIRTUAL, str(node))


def trails(graph, start=None):
    """The fewest trails that cover a graph, each finger turned along its trail.

    Odd nodes are joined to a virtual net, so that each component has an Euler circuit, and the
    circuit is cut where it passes the virtual net.
    """
    work = networkx.MultiGraph(graph)
    for node in sorted((node for node, degree in graph.degree() if degree % 2), key=node_order):
        work.add_edge(VIRTUAL, node, key=("virtual", node))

    found = []
    for component in sorted(networkx.connected_components(work), key=lambda nodes: min(map(node_order, nodes))):
        sub = part(work, [(u, v, key) for u, v, key in work.edges(keys=True) if u in component])
        if not sub.number_of_edges():
            continue
        source = start if start in component else min(component, key=node_order)
        circuit = list(networkx.eulerian_circuit(sub, source=source, keys=True))

        # Begin at a virtual edge so that every trail lies whole between two of them
        cuts = [index for index, (u, v, _) in enumerate(circuit) if VIRTUAL in (u, v)]
        if cuts:
            circuit = circuit[cuts[0]:] + circuit[: cuts[0]]
        trail = []
        for u, v, key in circuit:
            if VIRTUAL in (u, v):
                if trail:
                    found.append(trail)
                trail = []
                continue
            trail.append(facing(sub.edges[u, v, key]["finger"], u))
        if trail:
            found.append(trail)
    return found


def row_trails(fingers, start=None):
    """Trails of one row, each inside one class of width and flavour."""
    graph = diffusion_graph(fingers)
    classes = sorted({(data["model"], data["width"]) for _, _, data in graph.edges(data=True)})
    found = []
    for model, width in classes:
        edges = [
            (u, v, key)
            for u, v, key, data in graph.edges(keys=True, data=True)
            if (data["model"], data["width"]) == (model, width)
        ]
        found.extend(trails(part(graph, edges), start))
    return found


def part(graph, edges):
    """A new graph of some edges, in the graph's own order.

    networkx's subgraph views walk a small node set in its hash order, which would make the
    placement depend on PYTHONHASHSEED.
    """
    wanted = set(edges)
    sub = networkx.MultiGraph()
    sub.add_edges_from((u, v, key, data) for u, v, key, data in graph.edges(keys=True, data=True) if (u, v, key) in wanted)
    return sub


def row_step(ends, finger):
    """Least breaks of a row for each end it can leave open, after one more finger."""
    if finger is None:
        return ends
    return {
        right: min(count + (last is not None and last != left) for last, count in ends.items())
        for _, left, right, _ in turns(finger)
    }


def extend(state, columns):
    """A score state after more columns, which adds up to score(orient(columns so far)).

    It holds each row's least breaks by open end, and the least clashes by last contact use.
    """
    n_ends, p_ends, uses = state
    for column in columns:
        n_ends = row_step(n_ends, column.n)
        p_ends = row_step(p_ends, column.p)
        uses = {use: min(cost + clashes(last, use) for last, cost in uses.items()) for use in contact_uses(column)}
    return n_ends, p_ends, uses


# Score state of no columns
EMPTY = ({None: 0}, {None: 0}, {(None, None): 0})


def state_score(state):
    return sum(min(part.values()) for part in state)


def joined_score(before, after):
    """Score of the columns of one state followed by those of another state built from the right."""
    total = 0
    for first, second in zip(before[:2], after[:2]):
        total += min(
            one + other + (left is not None and right is not None and left != right)
            for left, one in first.items()
            for right, other in second.items()
        )
    return total + min(
        one + other + clashes(left, right) for left, one in before[2].items() for right, other in after[2].items()
    )


def start_nets(fingers):
    """Nets that a row's trails begin at: none, then the nets by name, at most START_LIMIT."""
    return ([None] + sorted({net for finger in fingers for net in nets(finger)}))[:START_LIMIT]


def trail_sets(columns, lead):
    """Trails of the lead row from each start net, as pieces of columns, each set of pieces once."""
    by_finger = {getattr(column, lead): column for column in columns if getattr(column, lead) is not None}
    fingers = list(by_finger)
    seen = set()
    for start in start_nets(fingers):
        pieces = [
            [by_finger[finger if finger in by_finger else flipped(finger)] for finger in trail]
            for trail in row_trails(fingers, start)
        ]
        key = frozenset(min(tuple(map(id, piece)), tuple(map(id, reversed(piece)))) for piece in pieces)
        if key not in seen:
            seen.add(key)
            yield pieces


def joins(pieces):
    """Orders of pieces, each piece forwards or backwards, with their scores.

    More than JOIN_LIMIT pieces are chained greedily, at most CHAIN_LIMIT chains. A piece of one
    column reads the same backwards, so a chain adds it forwards only.
    """
    directed = {
        (index, back): list(reversed(piece)) if back else piece
        for index, piece in enumerate(pieces)
        for back in (False, True)
    }
    # Score pieces from the right
    tails = {step: extend(EMPTY, reversed(piece)) for step, piece in directed.items()}

    if len(pieces) <= JOIN_LIMIT:
        # Share states between orders
        heads = {(): EMPTY}
        for order in itertools.permutations(range(len(pieces))):
            for backwards in itertools.product((False, True), repeat=len(pieces)):
                steps = tuple(zip(order, backwards))
                for depth in range(1, len(steps)):
                    if steps[:depth] not in heads:
                        heads[steps[:depth]] = extend(heads[steps[: depth - 1]], directed[steps[depth - 1]])
                total = joined_score(heads[steps[:-1]], tails[steps[-1]]) if steps else 0
                yield total, [column for step in steps for column in directed[step]]
        return

    # Chain greedily from first pieces
    firsts = [(first, turned) for first in range(len(pieces)) for turned in (False, True)]
    for first, turned in firsts[:CHAIN_LIMIT]:
        chain = list(directed[first, turned])
        state = extend(EMPTY, chain)
        left = [index for index in range(len(pieces)) if index != first]
        while left:
            options = [
                (joined_score(state, tails[index, back]), index, back)
                for index in left
                for back in (False, True)
                if not back or len(pieces[index]) > 1
            ]
            _, index, back = min(options)
            chain += directed[index, back]
            state = extend(state, directed[index, back])
            left.remove(index)
        yield state_score(state), chain


def insert(order, extra):
    """Add columns one at a time where each costs least, the first such place among equals."""
    order = list(order)
    for column in extra:
        # Score every prefix and suffix
        prefixes = [EMPTY]
        for placed in order:
            prefixes.append(extend(prefixes[-1], [placed]))
        suffixes = [EMPTY]
        for placed in reversed(order):
            suffixes.append(extend(suffixes[-1], [placed]))
        suffixes.reverse()
        costs = [joined_score(extend(prefixes[index], [column]), suffixes[index]) for index in range(len(order) + 1)]
        index = costs.index(min(costs))
        order = list(orient(order[:index] + [column] + order[index:]).columns)
    return order


def column_name(column):
    return tuple((finger.device, finger.index) if finger is not None else None for finger in (column.n, column.p))


def euler(columns):
    """Column order along Euler trails of one row, with the other row's lone columns added where they fit."""
    columns = list(columns)
    if not columns:
        return Placement(())

    candidates = []
    for lead in ("n", "p"):
        rest = [column for column in columns if getattr(column, lead) is None]

        # Join the trails of each start
        orders = [order for pieces in trail_sets(columns, lead) for order in joins(pieces)]

        # Keep the best joins and add the lone columns to them
        ranked = sorted(range(len(orders)), key=lambda index: (orders[index][0], index))
        for index in ranked[:KEPT_JOINS]:
            candidates.append(orient(insert(orient(orders[index][1]).columns, rest)))

    # Prefer the netlist's order among equals
    position = {column_name(column): index for index, column in enumerate(columns)}
    return best(candidates, tie=lambda placement: [position[column_name(column)] for column in placement.columns])


# Exact placer


def finger_kind(finger):
    if finger is None:
        return None
    return (tuple(sorted(nets(finger))), finger.gate, finger.width, finger.model)


class Search:
    """Dynamic programming over the multiset of placed columns and the open end of the placement.

    Interchangeable columns are counted, not named. A multiset is numbered in mixed radix, so that
    adding a column raises its number and the numbers can be walked in order. The open end is the
    last n end, the last p end and the contact rows of the last column.
    """

    def __init__(self, columns):
        groups = {}
        for column in columns:
            groups.setdefault((finger_kind(column.n), finger_kind(column.p)), []).append(column)
        self.groups = list(groups.values())
        self.strides = []
        stride = 1
        for members in self.groups:
            self.strides.append(stride)
            stride *= len(members) + 1
        self.full = sum(stride * len(members) for stride, members in zip(self.strides, self.groups))

        # Number every end and contact use
        self.ends = {}
        uses = {}
        self.variants = []
        self.use_choices = []
        for members in self.groups:
            column = members[0]
            self.variants.append(
                [
                    (
                        None if n_finger is None else self.number(self.ends, n_left),
                        None if n_finger is None else self.number(self.ends, n_right),
                        None if p_finger is None else self.number(self.ends, p_left),
                        None if p_finger is None else self.number(self.ends, p_right),
                        n_finger,
                        p_finger,
                    )
                    for n_finger, n_left, n_right, _ in turns(column.n)
                    for p_finger, p_left, p_right, _ in turns(column.p)
                ]
            )
            self.use_choices.append([self.number(uses, use) for use in contact_uses(column)])
        use_list = list(uses)
        self.clash = [[clashes(first, second) for second in use_list] for first in use_list]
        self.clash_masks = [sum(1 << other for other, hit in enumerate(row) if hit) for row in self.clash]

        # List each row's finger edges
        self.edges = []
        for side in (0, 2):
            self.edges.append(
                [
                    (group, variants[0][side], variants[0][side + 1])
                    for group, variants in enumerate(self.variants)
                    if variants[0][side] is not None
                ]
            )

        # Find lone split columns that clash with every other column, which a cell of one column lacks
        self.isolated = [
            len(members) == 1
            and len(self.groups) > 1
            and is_split(members[0])
            and not any(
                not self.clash[use][other_use]
                for other in range(len(self.groups))
                if other != group
                for use in self.use_choices[group]
                for other_use in self.use_choices[other]
            )
            for group, members in enumerate(self.groups)
        ]
        self.floors = {}

    @staticmethod
    def number(table, key):
        return table.setdefault(key, len(table))

    def left(self, index):
        """Columns of each group still to place."""
        return [
            len(members) - (index // stride) % (len(members) + 1) for stride, members in zip(self.strides, self.groups)
        ]

    def floor(self, index):
        """What the columns still to place allow, for one multiset.

        For each row: the fewest trails left, the ends that can open the first of them, and the
        ends that a finger left touches. Ends that no finger left touches all become DEAD, and
        contact uses that clash alike with every column left become one, so that states that
        cannot differ in what follows merge. Also the least clashes to come.
        """
        found = self.floors.get(index)
        if found is not None:
            return found
        left = self.left(index)
        rows = [trail_floor([(a, b, left[group]) for group, a, b in edges if left[group]]) for edges in self.edges]
        remaining = 0
        for group, count in enumerate(left):
            if count:
                for use in self.use_choices[group]:
                    remaining |= 1 << use
        same = {}
        canonical = [same.setdefault(mask & remaining, number) for number, mask in enumerate(self.clash_masks)]
        lone = sum(count for count, isolated in zip(left, self.isolated) if isolated)
        found = self.floors[index] = (rows, canonical, (lone + 1) // 2)
        return found

    def least(self, index, key):
        """A lower bound of the breaks still to come from a state."""
        rows, _, total = self.floor(index)
        for (trails_left, open_ends, _), row_end in zip(rows, key[:2]):
            if trails_left:
                total += trails_left - (row_end == START or row_end in open_ends)
        return total

    def run(self, bound):
        """Cheapest full placement of at most bound breaks, or None."""
        full = self.full
        table = [None] * (full + 1)
        table[0] = {(START, START, START): (0, None)}
        for index in range(full + 1):
            states = table[index]
            if not states:
                continue
            states = {
                key: value for key, value in prune(states).items() if value[0] + self.least(index, key) <= bound
            }
            table[index] = states
            if index == full or not states:
                continue
            left = self.left(index)
            for group, stride in enumerate(self.strides):
                if not left[group]:
                    continue
                target = index + stride
                following = table[target]
                if following is None:
                    following = table[target] = {}
                (n_floor, p_floor), canonical, _ = self.floor(target)
                n_alive, p_alive = n_floor[2], p_floor[2]
                group_variants = self.variants[group]
                group_uses = self.use_choices[group]
                for (n_end, p_end, use), (cost, _) in states.items():
                    clash_row = self.clash[use] if use != START else None
                    for variant, (n_in, n_out, p_in, p_out, _, _) in enumerate(group_variants):
                        step = cost
                        if n_in is not None:
                            step += n_end != START and n_end != n_in
                            new_n = n_out if n_out in n_alive else DEAD
                        else:
                            new_n = n_end if n_end in n_alive or n_end == START else DEAD
                        if p_in is not None:
                            step += p_end != START and p_end != p_in
                            new_p = p_out if p_out in p_alive else DEAD
                        else:
                            new_p = p_end if p_end in p_alive or p_end == START else DEAD
                        for new_use in group_uses:
                            total = step + (clash_row[new_use] if clash_row else 0)
                            if total > bound:
                                continue
                            key = (new_n, new_p, canonical[new_use])
                            held = following.get(key)
                            if held is None or total < held[0]:
                                following[key] = (total, (index, (n_end, p_end, use), group, variant))
        if not table[full]:
            return None
        return self.order(table)

    def order(self, table):
        """Follow the choices back from the cheapest full state."""
        finals = table[self.full]
        key = min(finals, key=lambda state: finals[state][0])
        steps = []
        index = self.full
        while index:
            _, (index, key, group, variant) = table[index][key]
            steps.append((group, variant))
        unused = [list(members) for members in self.groups]
        order = []
        for group, variant in reversed(steps):
            column = unused[group].pop(0)
            n_finger, p_finger = self.variants[group][variant][4:]
            order.append(
                Column(
                    None if column.n is None else facing(column.n, n_finger.left),
                    None if column.p is None else facing(column.p, p_finger.left),
                )
            )
        return order


def trail_floor(edges):
    """Fewest trails that cover a row's fingers, the ends that can open the first, and every end touched.

    Edges are (end, end, count), ends numbered by net, width and model, so a trail that keeps to
    one end number keeps its width and model. An end can open the first trail when it is odd, or
    lies in a component with no odd end.
    """
    root = networkx.utils.UnionFind()
    degree = {}
    for first, second, count in edges:
        degree[first] = degree.get(first, 0) + count
        degree[second] = degree.get(second, 0) + count
        root.union(first, second)
    odd = {}
    for node, value in degree.items():
        top = root[node]
        odd[top] = odd.get(top, 0) + value % 2
    trails_left = sum(max(1, count // 2) for count in odd.values())
    open_ends = {node for node, value in degree.items() if value % 2 or not odd[root[node]]}
    return trails_left, open_ends, set(degree)


def exact(columns):
    """The lowest score over every column order, finger orientation and contact row choice.

    The search runs with a bound on the score, from a lower bound up one break at a time, and keeps
    only states whose cost and least breaks still to come fit the bound. A state is also dropped
    when another of the same multiset costs no more than it after adding one break for each part of
    the open end in which they differ, since each part changes the cost of what follows by at most
    one.
    """
    columns = list(columns)
    if len(columns) > EXACT_LIMIT:
        raise PlaceError(f"the exact placer takes at most {EXACT_LIMIT} columns, and this cell has {len(columns)}")
    if not columns:
        return Placement(())

    search = Search(columns)
    # Raise the bound one break at a time, to at most three a column
    for bound in range(search.least(0, (START, START, START)), 3 * len(columns) + 1):
        order = search.run(bound)
        if order is not None:
            placement = orient(order)
            if score(placement) != bound:
                raise PlaceError(f"the exact placer reached {bound} breaks, but its placement scores {score(placement)}")
            return placement
    raise PlaceError(f"the exact placer found no placement of {len(columns)} columns")


def prune(states):
    """Drop states that another state of the same multiset dominates.

    An end that differs costs at most one break more, and none when the dropped state's end is
    DEAD, since that one breaks for certain.
    """
    kept = []
    for key, value in sorted(states.items(), key=lambda item: item[1][0]):
        cost = value[0]
        if any(
            held_cost
            + (held[0] != key[0] and key[0] != DEAD)
            + (held[1] != key[1] and key[1] != DEAD)
            + (held[2] != key[2])
            <= cost
            for held, held_cost in kept
        ):
            continue
        kept.append((key, cost))
    return {key: states[key] for key, _ in kept}


PLACERS = {"euler": euler, "exact": exact}


def cell_columns(subckt, recipe, template):
    """Fold every device of a cell and put partners in columns."""
    fingers = [finger for device in subckt.devices for finger in fold_device(device, template)]
    return partner(fingers, template, recipe.pair if recipe is not None else ())


def place_cell(subckt, recipe, template, placer="euler"):
    """Fold, pair and place a cell, and return the placement and its score."""
    if placer not in PLACERS:
        raise PlaceError(f"unknown placer {placer!r}, not one of {', '.join(PLACERS)}")
    placement = PLACERS[placer](cell_columns(subckt, recipe, template))
    return placement, score(placement)
