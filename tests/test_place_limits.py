# Euler placer limit tests

from pathlib import Path

import pytest

from unfold_pass import netlist, place, template

CASES = Path(__file__).resolve().parent / "cases" / "placement_limits"


@pytest.fixture(scope="module")
def rules():
    return template.load()


def columns_of(name, rules):
    (subckt,) = netlist.read_cdl(CASES / f"{name}.cdl", rules).values()
    return place.cell_columns(subckt, None, rules)


def placed(columns):
    """Euler placement of a cell, checked to place every finger once."""
    placement = place.euler(columns)
    names = sorted(place.column_name(column) for column in placement.columns)
    assert names == sorted(place.column_name(column) for column in columns)
    print(f"placed {len(columns)} columns, score {place.score(placement)}")
    return placement


def starts_of(columns):
    """Start nets that the n row is cut from, and the most it could be."""
    fingers = [column.n for column in columns]
    starts = place.start_nets(fingers)
    every = 1 + len({net for finger in fingers for net in place.nets(finger)})
    print(f"{len(starts)} starts of {every}")
    return starts, every


def chains_of(columns):
    """Trails of the n row, from the first start, and the chains that join them."""
    pieces = next(place.trail_sets(columns, "n"))
    chains = list(place.joins(pieces))
    print(f"{len(pieces)} trails, {len(chains)} chains")
    assert all(total == place.score(place.orient(order)) for total, order in chains)
    return pieces, chains


@pytest.mark.parametrize("count", [24, 57])
def test_one_gate_cell(rules, count):
    # Unconnected fingers on one gate: every neighbour pair breaks, no contact clashes
    columns = columns_of(f"one_gate_{count}", rules)
    starts, every = starts_of(columns)
    assert every == 1 + 2 * count
    assert len(starts) == place.START_LIMIT
    for pieces in place.trail_sets(columns, "n"):
        assert len(pieces) == count
        assert len(list(place.joins(pieces))) == place.CHAIN_LIMIT
    assert place.score(placed(columns)) == count - 1


# Chains, just at and just past the limit


def test_chains_at_limit(rules):
    columns = columns_of("one_gate_8", rules)
    pieces, chains = chains_of(columns)
    assert 2 * len(pieces) == len(chains) == place.CHAIN_LIMIT
    assert place.score(placed(columns)) == 7


def test_chains_past_limit(rules):
    columns = columns_of("one_gate_9", rules)
    pieces, chains = chains_of(columns)
    assert 2 * len(pieces) == place.CHAIN_LIMIT + 2
    assert len(chains) == place.CHAIN_LIMIT
    assert place.score(placed(columns)) == 8


# Start nets, just at and just past the limit


def test_starts_at_limit(rules):
    # A path of 15 nets, begun at none and at each net
    columns = columns_of("path_14", rules)
    starts, every = starts_of(columns)
    assert len(starts) == every == place.START_LIMIT
    assert place.score(placed(columns)) == 0


def test_starts_past_limit(rules):
    # A path of 16 nets, the last net by name not tried
    columns = columns_of("path_15", rules)
    starts, every = starts_of(columns)
    assert every == place.START_LIMIT + 1
    assert len(starts) == place.START_LIMIT
    assert place.score(placed(columns)) == 0
