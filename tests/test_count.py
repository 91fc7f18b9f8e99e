import itertools
import math
import random
from pathlib import Path

import pytest

from tech import count_csa_bit as count
from tech import template as t
from tech.count_csa_bit import FOOT, RAIL, Order


# the counted trees compute the cell

def conducts(edges, top, levels):
    reached, grown = {top}, True
    while grown:
        grown = False
        for gate, a, b in edges:
            if levels[gate] and (a in reached) != (b in reached):
                reached |= {a, b}
                grown = True
    return FOOT in reached


@pytest.mark.parametrize("name, sum_edges, carry_edges", list(count.variants()))
def test_every_variant_is_the_bit(name, sum_edges, carry_edges):
    for x, y, a, b in itertools.product((0, 1), repeat=4):
        levels = {"X_T": x, "X_F": 1 - x, "Y_T": y, "Y_F": 1 - y,
                  "A_T": a, "A_F": 1 - a, "B_T": b, "B_F": 1 - b}
        product = x & y
        total = product ^ a ^ b
        carry = int(product + a + b >= 2)
        assert conducts(sum_edges, "dyn_t", levels) == bool(total)
        assert conducts(sum_edges, "dyn_f", levels) == (not total)
        assert conducts(carry_edges, "dyn_ct", levels) == bool(carry)
        assert conducts(carry_edges, "dyn_cf", levels) == (not carry)


def test_trees_have_their_own_inner_nodes():
    for name, sum_edges, carry_edges in count.variants():
        sum_nodes = {n for _, a, b in sum_edges for n in (a, b)}
        carry_nodes = {n for _, a, b in carry_edges for n in (a, b)}
        assert sum_nodes & carry_nodes == {FOOT}, name
        assert len(sum_edges) == len(carry_edges) == 12


# escapes

def two_lanes(nets):
    return Order([("G", "G")] * (len(nets) - 1), [[[upper], [lower]] for upper, lower in nets])


def test_net_in_both_strips_of_a_column_leaves_once():
    counts, _ = count.risers(two_lanes([("x0", "ka"), ("x0", "x0"), ("c1", "kb")]))
    # x0 lies in columns 0 and 1, ka, c1 and kb once each; the free wire takes x0, which then leaves once
    assert counts == [2, 0, 2]


def test_rail_in_the_upper_strip_needs_a_riser():
    counts, _ = count.risers(two_lanes([(RAIL, "ka"), ("x0", RAIL)]))
    assert counts == [2, 1]


def test_rail_in_both_strips_needs_none():
    counts, _ = count.risers(two_lanes([(RAIL, RAIL), ("x0", "ka")]))
    assert counts == [0, 2]


def test_lone_foot_needs_none_and_a_split_foot_takes_the_wire():
    lone, _ = count.risers(two_lanes([(FOOT, "ka"), ("x0", "kb")]))
    assert lone == [1, 2]
    split, wired = count.risers(two_lanes([(FOOT, "ka"), ("x0", FOOT), (FOOT, "kb")]))
    assert wired == FOOT
    assert split == [1, 1, 1]


def test_wire_goes_to_the_net_that_saves_most_in_either_order():
    # x0 in three columns saves two risers, kb in two saves one, whichever comes first
    for nets in ([("x0", "kb"), ("x0", "kb"), ("x0", "ka")], [("kb", "x0"), ("kb", "x0"), ("ka", "x0")]):
        _, wired = count.risers(two_lanes(nets))
        assert wired == "x0"


# orders

def test_two_lanes_share_their_columns():
    upper = [("A", "n1", "n2"), ("B", "n2", "n3")]
    lower = [("B", "m2", "m3"), ("A", "m1", "m2")]
    order = count.first_order([upper, lower], random.Random(1), 0, 0)
    assert order is not None
    assert all(labels[0] == labels[1] for labels in order.labels)


def test_lower_input_missing_above_finds_no_order():
    upper = [("A", "n1", "n2")]
    lower = [("B", "m1", "m2")]
    assert count.first_order([upper, lower], random.Random(1), 0, 0) is None


def test_span_needs_a_column_for_every_input():
    order = Order([("X_T",)], [[["n1"]], [["n2"]]])
    with pytest.raises(ValueError, match="input"):
        count.span(order, [1, 1])


# the written count and the decision it makes

CASES = Path(__file__).parent / "cases"
COUNT_FILE = Path(count.__file__).with_name("csa_bit_dr_count.txt")


@pytest.mark.parametrize("one, two, moves", [(45, 42, True), (45, 43, False), (42, 45, False), (40, 36, True)])
def test_edge_moves_at_three_sites(one, two, moves):
    assert count.edge_moves(one, two) == moves


@pytest.mark.parametrize("name", ["count_without_risers.txt", "count_unequal_strips.txt", "count_strip_first.txt"])
def test_garbled_count_fails(name):
    with pytest.raises(ValueError):
        count.read((CASES / name).read_text())


def test_unknown_variant_fails():
    with pytest.raises(ValueError, match="variant"):
        count.edges_of("sum xZ; sum above")


def test_written_count_holds():
    arrangements = count.read(COUNT_FILE.read_text())
    assert set(arrangements) == {"one strip", "two strips"}
    sites = {}
    for name, (width, variant, order, risers, access) in arrangements.items():
        recounted, tree, _ = count.count(order, count.edges_of(variant), count.KEEPER)
        assert recounted == width
        assert tree.risers == risers
        sites[name] = math.ceil(width / t.SITE)
    moves = count.edge_moves(sites["one strip"], sites["two strips"])
    assert t.WELL_EDGE == (1650 if moves else 1470)
