# Column placement

import dataclasses

from .errors import UnfoldError
from .fold import Finger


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
