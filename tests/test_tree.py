import importlib.util
from pathlib import Path

import pytest

from eddy_rows import tree
from tech import template as t
from tech.template import rule

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("csa_bit_dr_layout", ROOT / "cells" / "csa_bit_dr" / "layout.py")
layout = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(layout)
DESIGN = layout.DESIGN

GAP = rule("V2.a") + 2 * rule("M3.c1") + rule("M3.b")


# Metal1 spans of the contact row

@pytest.mark.parametrize("second, clear", [((360, 500), True), ((355, 500), False)])
def test_spans_keep_m1b(second, clear):
    first = (0, 180)
    assert tree.apart(first, second) is clear
    assert tree.apart(second, first) is clear


# lanes

def test_nets_apart_share_a_lane():
    lanes = tree.lane_plan({"a": (0, 1000), "b": (1000 + GAP, 3000)})
    assert lanes["a"] == lanes["b"] == ("Metal3", tree.LANES[0])


def test_nets_one_grid_step_too_close_take_two_lanes():
    for first, second in (("a", "b"), ("b", "a")):
        spans = {first: (0, 1000), second: (1000 + GAP - t.GRID, 3000)}
        lanes = tree.lane_plan(spans)
        assert lanes[first] != lanes[second]


def test_more_nets_than_lanes_fail():
    spans = {f"net{index}": (index, 5000) for index in range(len(tree.LANES) + 1)}
    with pytest.raises(ValueError, match="no Metal3 lane"):
        tree.lane_plan(spans)
    assert tree.lanes_needed(spans) == len(tree.LANES) + 1


def test_opposed_rails_take_lanes_that_are_not_neighbours():
    # packed left edge first, a and b would take lanes 0 and 1 side by side
    for first, second in (("a", "b"), ("b", "a")):
        spans = {first: (0, 5000), second: (10, 5000), "quiet": (20, 5000)}
        lanes = tree.lane_plan(spans, opposed=[(first, second)])
        assert abs(tree.LANES.index(lanes[first][1]) - tree.LANES.index(lanes[second][1])) == 2


def test_lane_order_weighs_the_overlap():
    # side by side a and b run 1000, a and c 4000, b and c 2000: the order a b c runs 3000 in all
    spans = {"a": (0, 4000), "b": (3000, 5000), "c": (0, 5000)}
    found = tree.lane_order(spans, {"a": 0, "b": 1, "c": 2})
    order = sorted(found, key=found.get)
    assert order in (["a", "b", "c"], ["c", "b", "a"])
    # with b and c opposed their 2000 counts three times, so b a c (5000) beats a b c (7000)
    found = tree.lane_order(spans, {"a": 0, "b": 1, "c": 2}, opposed=[("b", "c")])
    order = sorted(found, key=found.get)
    assert order in (["b", "a", "c"], ["c", "a", "b"])


def test_lanes_sit_on_inner_metal3_tracks():
    assert tree.LANES == [t.track_y(k) for k in range(1, t.TRACKS)]


# tree plan

def test_plan_keeps_lines_and_breaks_apart():
    plan = tree.Plan(DESIGN, 0)
    xs = sorted(x for (_, _, net), x in plan.contact.items() if net not in ("foot", "VSS") + DESIGN.plain)
    assert min(b - a for a, b in zip(xs, xs[1:])) >= rule("M2.a") + rule("M2.b")
    breaks = 0
    for strip, nodes in (("lower", DESIGN.lower), ("upper", DESIGN.upper)):
        for j, node in enumerate(nodes):
            nets = node.split("|")
            if len(nets) == 2:
                breaks += 1
                assert plan.contact[(strip, j, nets[1])] - plan.contact[(strip, j, nets[0])] >= \
                    rule("Cnt.a") + 2 * rule("Cnt.c") + rule("Act.b")
    assert breaks == 5


def test_reached_gates_sit_on_routing_tracks():
    plan = tree.Plan(DESIGN, 3575)
    for net, column in DESIGN.access.items():
        assert plan.gate_x[column] % t.SITE == 0, net


# drains and the drawn width

def test_every_precharged_net_has_one_drain_on_its_own_line():
    plan, _, _, _, lines, taken, devices = tree.floorplan(DESIGN)
    assert sorted(taken.values()) == sorted(DESIGN.precharged)
    assert all(lines[x] == net for x, net in taken.items())
    assert len(devices) == len(DESIGN.precharged)


def test_drawn_width():
    assert tree.build(DESIGN).sites == 37


def test_stage_two_variant_keeps_the_order_and_draws_its_inner_precharges():
    variant = design_of("csa_bit_ip_dr")
    assert (variant.columns, variant.upper, variant.lower) == (DESIGN.columns, DESIGN.upper, DESIGN.lower)
    _, _, _, _, _, taken, _ = tree.floorplan(variant)
    assert sorted(taken.values()) == ["CO_F", "CO_T", "S_F", "S_T", "ka", "la", "x0", "x1"]
    assert tree.build(variant).sites == 41


def test_lone_nodes_take_no_line():
    plan, _, _, _, lines, _, _ = tree.floorplan(DESIGN)
    assert set(DESIGN.plain) == {"ka", "la"}
    assert not set(lines.values()) & set(DESIGN.plain)


# arches and the precharge gates

def test_arch_must_join_two_columns_of_its_input_over_one():
    with pytest.raises(ValueError, match="arch of B_F"):
        tree.Design(name=DESIGN.name, columns=DESIGN.columns, upper=DESIGN.upper, lower=DESIGN.lower,
                    bridged=DESIGN.bridged, access=DESIGN.access, precharged=DESIGN.precharged, tree=DESIGN.tree,
                    left_pairs=DESIGN.left_pairs, right_pairs=DESIGN.right_pairs, arched={"B_F": (2, 3)},
                    plain=DESIGN.plain)


def test_arch_pin_is_its_contacted_column():
    with pytest.raises(ValueError, match="reached at the contacted column"):
        tree.Design(name=DESIGN.name, columns=DESIGN.columns, upper=DESIGN.upper, lower=DESIGN.lower,
                    bridged=DESIGN.bridged, access=dict(DESIGN.access, B_F=4), precharged=DESIGN.precharged,
                    tree=DESIGN.tree, left_pairs=DESIGN.left_pairs, right_pairs=DESIGN.right_pairs,
                    arched=DESIGN.arched, plain=DESIGN.plain)


def test_precharge_gate_keeps_out_of_an_arch_span():
    # with no drift the device at 1000 faces left, its gate at 1000 - DEVICE_REACH
    assert tree.facing([1000], [], {1000: 400}, 0) == [(1000, 1000, -1)]
    edge = 1000 - tree.DEVICE_REACH + t.L_MIN // 2
    assert tree.facing([1000], [], {1000: 400}, 0, [(edge, edge + 500)]) == [(1000, 1000, -1)]
    # one grid step closer the span takes the gate, and no other place is left
    with pytest.raises(tree.RowError):
        tree.facing([1000], [], {1000: 400}, 0, [(edge - t.GRID, edge + 500)])


def test_drain_metal_keeps_m1b_to_a_pair_landing():
    # the left-facing device at 1000 has its drain Metal1 from tree.drain_metal(1000, 1000)
    low, high = tree.drain_metal(1000, 1000)
    clear = [(high + rule("M1.b"), high + rule("M1.b") + 400)]
    assert tree.facing([1000], [], {1000: 400}, 0, metal_out=clear) == [(1000, 1000, -1)]
    with pytest.raises(tree.RowError):
        tree.facing([1000], [], {1000: 400}, 0, metal_out=[(high + rule("M1.b") - t.GRID, high + 600)])


def test_pair_landing_meets_m1d():
    low, bottom, high, top = tree.pair_landing(1000)
    assert (high - low) * (top - bottom) >= rule("M1.d") and top == tree.DRAIN_ROW[1]
    assert low <= 1000 - tree.VIA_REACH and high >= 1000 + tree.VIA_REACH


# Metal1 under the precharge row where the lanes run out

def test_one_net_past_the_lanes_runs_on_metal1_where_track_5_is_free():
    spans = {f"net{index}": (index, 5000) for index in range(len(tree.LANES) + 1)}
    plan = tree.lane_plan(spans, [])
    assert sorted(layer for layer, _ in plan.values()).count("Metal1") == 1
    assert [y for layer, y in plan.values() if layer == "Metal1"] == [tree.CHANNEL]


def test_metal1_overflow_keeps_m1b_to_a_track_5_join():
    spans = {f"net{index}": (1000 + index, 5000) for index in range(len(tree.LANES) + 1)}
    # a join whose end keeps M1.b to the landing of every span passes, one grid step closer fails
    reach = tree.VIA_REACH
    for track5, clear in (([(0, 1000 - reach - rule("M1.b"))], True),
                          ([(0, 1000 + len(tree.LANES) - reach - rule("M1.b") + t.GRID)], False)):
        if clear:
            assert "Metal1" in [layer for layer, _ in tree.lane_plan(spans, track5).values()]
        else:
            with pytest.raises(ValueError, match="no Metal3 lane"):
                tree.lane_plan(spans, track5)


def test_two_overlapping_nets_past_the_lanes_fail():
    spans = {f"net{index}": (index, 5000) for index in range(len(tree.LANES) + 2)}
    with pytest.raises(ValueError, match="no Metal3 lane"):
        tree.lane_plan(spans, [])


# cross-coupled pairs

def test_pair_cuts_give_act_b_across_a_least_length_gate():
    from eddy_rows.draw import Gate
    gate = Gate("S_F", t.PMOS_BOTTOM, t.PMOS_BOTTOM + 150)
    gate.x = 1000
    (low, bottom, high, top), = tree.pair_cuts([gate])
    assert high - low >= rule("Act.b") and high - low - rule("Act.b") < 2 * t.GRID + 1
    # the contact beside the gate keeps Cnt.c inside what is left
    contact_right = gate.left - rule("Cnt.f")
    assert low - contact_right >= rule("Cnt.c")
    assert bottom == gate.top and top == tree.P_CONTACT + rule("Cnt.a") // 2 + rule("Cnt.c")


def test_tree_without_a_block_on_the_right_reaches_the_lanes():
    # both pairs on the left: the floorplan runs to the lanes, which cannot hold this order
    with pytest.raises(ValueError, match="no Metal3 lane"):
        tree.build(tree.Design(name=DESIGN.name, columns=DESIGN.columns, upper=DESIGN.upper,
                               lower=DESIGN.lower, bridged=DESIGN.bridged, access=DESIGN.access,
                               precharged=DESIGN.precharged, tree=DESIGN.tree,
                               left_pairs=DESIGN.left_pairs + DESIGN.right_pairs, arched=DESIGN.arched,
                               plain=DESIGN.plain, drain_reach=DESIGN.drain_reach))


def design_of(name):
    spec = importlib.util.spec_from_file_location(f"{name}_layout", ROOT / "cells" / name / "layout.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.DESIGN


def test_strips_of_unequal_node_count_fail():
    with pytest.raises(ValueError, match="one node more"):
        tree.Design(name=DESIGN.name, columns=DESIGN.columns[:-1], upper=DESIGN.upper, lower=DESIGN.lower,
                    bridged=DESIGN.bridged, access=DESIGN.access, precharged=DESIGN.precharged, tree=DESIGN.tree,
                    left_pairs=DESIGN.left_pairs, right_pairs=DESIGN.right_pairs, arched=DESIGN.arched,
                    plain=DESIGN.plain, drain_reach=DESIGN.drain_reach)


def test_cell_without_pairs_fails():
    with pytest.raises(ValueError, match="cross-coupled pairs beside its tree"):
        tree.Design(name=DESIGN.name, columns=DESIGN.columns, upper=DESIGN.upper, lower=DESIGN.lower,
                    bridged=DESIGN.bridged, access=DESIGN.access, precharged=DESIGN.precharged, tree=DESIGN.tree,
                    arched=DESIGN.arched, plain=DESIGN.plain, drain_reach=DESIGN.drain_reach)
