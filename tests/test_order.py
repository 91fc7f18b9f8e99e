import importlib.util
from pathlib import Path

import pytest

from eddy_rows import tree
from study import order_csa_bit as order

ROOT = Path(__file__).resolve().parents[1]
DRAWN = ("A_F", "A_F", "B_F", "P_F", "B_F", "A_T", "B_T", "A_T", "B_T", "P_T")


def layout():
    spec = importlib.util.spec_from_file_location("csa_bit_dr_layout", ROOT / "cells" / "csa_bit_dr" / "layout.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.DESIGN


# joins of the duplicate inputs

def test_neighbours_bridge_and_one_between_may_arch():
    ways = order.joins(("A", "A", "B", "C", "B"))
    assert {"A": ("bridged", 0, 1), "B": ("arched", 2, 4)} in ways
    assert {"A": ("bridged", 0, 1), "B": ("track5", 2, 4)} in ways
    assert len(ways) == 2


def test_track5_spans_may_not_overlap_in_either_order():
    # A on 0..3 and B on 1..4 can only join on track 5, where they overlap
    assert order.joins(("A", "B", "C", "A", "B")) == []
    assert order.joins(("B", "A", "C", "B", "A")) == []
    # an arch and a track-5 join may cross, two arches may not
    assert order.joins(("A", "B", "A", "B")) == [{"A": ("arched", 0, 2), "B": ("track5", 1, 3)},
                                               {"A": ("track5", 0, 2), "B": ("arched", 1, 3)}]
    # spans in neighbouring columns are clear
    assert order.joins(("A", "C", "A", "B", "D", "B")) != []


def test_an_input_on_three_columns_fails():
    with pytest.raises(order.OrderError, match="3 columns"):
        order.joins(("A", "A", "B", "A"))


# chains of the trees

def test_drawn_order_has_its_breaks():
    summing, carrying, foot = order.strips()
    assert len(foot) == 4
    assert order.chains(DRAWN, summing)[0] == 4
    assert order.chains(DRAWN, carrying)[0] == 1


def test_chain_shares_a_node_or_breaks():
    devices = [("M1", "A", "n", "foot"), ("M2", "B", "n", "out")]
    breaks, nodes = order.chains(("B", "A"), devices)
    assert breaks == 0 and ["out", "n", "foot"] in nodes
    # with the foot device first the chain must end off the foot and break there
    breaks, nodes = order.chains(("A", "B"), devices)
    assert breaks == 1 and nodes == [["foot", "n", "out|foot"]]


def test_columns_without_the_devices_fail():
    with pytest.raises(order.OrderError, match="gates"):
        order.chains(("A", "C"), [("M1", "A", "n", "foot"), ("M2", "B", "n", "out")])


def test_missing_cell_fails():
    with pytest.raises(order.OrderError, match="nokit_cell"):
        order.strips("nokit_cell")


# the drawn cell is one of the search's designs

def test_drawn_design_is_the_searched_one():
    drawn = layout()
    summing, carrying, _ = order.strips()
    _, sum_chains = order.chains(DRAWN, summing)
    _, carry_chains = order.chains(DRAWN, carrying)
    assert drawn.upper[:-2] in sum_chains and drawn.lower[:-2] in carry_chains
    join = {gate: ("bridged", *drawn.bridged[gate]) for gate in drawn.bridged if gate != "PE"}
    join.update({gate: ("arched", *span) for gate, span in drawn.arched.items()})
    join["B_T"] = ("track5", 6, 8)
    assert join in order.joins(DRAWN)
    searched = order.design(DRAWN, join, drawn.upper[:-2], drawn.lower[:-2], True, ("S",), ("CO",))
    for field in ("columns", "upper", "lower", "bridged", "arched", "access", "precharged", "plain",
                  "left_pairs", "right_pairs", "drain_reach", "opposed"):
        assert getattr(searched, field) == getattr(drawn, field), field
    assert sorted(searched.tree) == sorted(drawn.tree)
    assert tree.build(searched).sites == 37


def test_fewer_lines_score_lower():
    few = order.lined(["a", "foot", "a"], ["foot", "foot", "foot"])
    many = order.lined(["a", "foot", "a"], ["b", "foot", "b"])
    assert (few, many) == (3, 5)
    # a lone net takes no line, and a break counts a little more
    assert order.lined(["a", "lone", "a"], ["foot", "foot", "foot"]) == few
    assert order.lined(["a", "foot", "a|foot"], ["foot", "foot", "foot"]) == pytest.approx(3.6)
