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
    assert lanes["a"] == lanes["b"] == tree.LANES[0]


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


def test_lanes_sit_on_inner_metal3_tracks():
    assert tree.LANES == [t.track_y(k) for k in range(1, t.TRACKS)]


# tree plan

def test_plan_keeps_lines_and_breaks_apart():
    plan = tree.Plan(DESIGN, 0)
    xs = sorted(x for (_, _, net), x in plan.contact.items() if net not in ("foot", "VSS"))
    assert min(b - a for a, b in zip(xs, xs[1:])) >= rule("M2.a") + rule("M2.b")
    for j, node in enumerate(DESIGN.lower):
        nets = node.split("|")
        if len(nets) == 2:
            assert plan.contact[("lower", j, nets[1])] - plan.contact[("lower", j, nets[0])] >= \
                rule("Cnt.a") + 2 * rule("Cnt.c") + rule("Act.b")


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
    assert tree.build(DESIGN).sites == 49


# one-strip designs of the same generator

def one_strip(name):
    spec = importlib.util.spec_from_file_location(f"{name}_layout", ROOT / "cells" / name / "layout.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.DESIGN


@pytest.mark.parametrize("name, sites", [("csa_carry_dr", 29), ("pp_and_dr", 19)])
def test_one_strip_widths(name, sites):
    design = one_strip(name)
    assert list(design.bands) == ["upper"] and design.bands["upper"] == (t.NMOS_TOP - 600, t.NMOS_TOP)
    assert tree.build(design).sites == sites


def test_one_strip_rail_contact_reaches_the_rail_below_the_free_wire():
    assert tree.RAIL_VIA + tree.LANDING_HEIGHT // 2 + rule("M1.b") <= t.WIRE[0]


def test_strips_of_unequal_node_count_fail():
    design = one_strip("pp_and_dr")
    with pytest.raises(ValueError, match="one node more"):
        tree.Design(name=design.name, columns=design.columns[:-1], upper=design.upper, lower=None,
                    bridged=design.bridged, access=design.access, precharged=design.precharged,
                    tree=design.tree, left_stages=design.left_stages, right_stages=design.right_stages)
