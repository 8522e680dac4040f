# Clean-up of one net's route

from .route_grid import ENDS, RING, Route, edge, offsets


def crowded(placed):
    """First via of a path that sits in the ring of an earlier via of the same path, or None."""
    for number, via in enumerate(placed):
        if set(offsets(via, RING)) & set(placed[:number]):
            return via
    return None


def finish(net, points, edges, vias):
    """The net's route, with neighbours joined where they would leave a notch and each via joined to its m1 ends."""
    li_edges = set(edges[0])
    m1_edges = set(edges[1])

    # Join li neighbours
    li = points[0] | net.owned
    for point in li:
        right = (point[0] + 1, point[1])
        if right in li and not (point in net.owned and right in net.owned):
            li_edges.add(edge(point, right))

    # Join m1 neighbours
    for point in points[1]:
        right = (point[0] + 1, point[1])
        if right in points[1]:
            m1_edges.add(edge(point, right))

    # Join vias to their m1 ends
    for via in vias:
        for end in offsets(via, ENDS):
            if end in points[1]:
                m1_edges.add(edge(via, end))
    return Route(frozenset(li), frozenset(li_edges), frozenset(points[1]), frozenset(m1_edges), frozenset(vias))
