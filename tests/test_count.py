import itertools
import math
import random
from dataclasses import replace
from pathlib import Path

import pytest

from study import count_csa_bit as count
from tech import template as t
from study.count_csa_bit import FOOT, RAIL, Order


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
COUNT_FILE = Path(count.__file__).parent / "csa_bit_dr" / "count_folded.txt"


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


# csa_bit_dr in its dynamic-node form

@pytest.mark.parametrize("name, sum_edges, carry_edges", list(count.bit_variants()))
def test_every_dynamic_variant_is_the_bit(name, sum_edges, carry_edges):
    for p, a, b in itertools.product((0, 1), repeat=3):
        levels = {"P_T": p, "P_F": 1 - p, "A_T": a, "A_F": 1 - a, "B_T": b, "B_F": 1 - b}
        total = p ^ a ^ b
        carry = int(p + a + b >= 2)
        # the rail of the false value falls
        assert conducts(sum_edges, "S_T", levels) == (not total)
        assert conducts(sum_edges, "S_F", levels) == bool(total)
        assert conducts(carry_edges, "CO_T", levels) == (not carry)
        assert conducts(carry_edges, "CO_F", levels) == bool(carry)


def test_dynamic_trees_share_only_the_foot():
    for name, sum_edges, carry_edges in count.bit_variants():
        true_nodes = {n for _, a, b in carry_edges[:5] for n in (a, b)}
        false_nodes = {n for _, a, b in carry_edges[5:] for n in (a, b)}
        sum_nodes = {n for _, a, b in sum_edges for n in (a, b)}
        assert sum_nodes & true_nodes == sum_nodes & false_nodes == true_nodes & false_nodes == {FOOT}, name


def test_schematic_is_a_counted_variant():
    parts = count.bit_parts()
    assert parts.feet == 4
    assert set(parts.precharged) == set(count.OUTPUTS)
    assert any(count.same_netlist(parts.tree, sum_edges + carry_edges)
               for _, sum_edges, carry_edges in count.bit_variants())


def series_pair():
    # S_T [A_T] ka [B_T] foot over CO_F [A_T] la [B_T] foot
    return Order([("A_T", "A_T"), ("B_T", "B_T")],
                 [[["S_T"], ["CO_F"]], [["ka"], ["la"]], [[FOOT], [FOOT]]])


def test_lone_inner_node_without_precharge_needs_no_escape():
    joined, _ = count.risers(series_pair(), frozenset(count.OUTPUTS))
    assert joined == [2, 0, 0]
    every, _ = count.risers(series_pair())
    assert every == [2, 2, 0]


def test_hand_count_of_a_small_span():
    order = series_pair()
    riser_counts, _ = count.risers(order, frozenset(count.OUTPUTS))
    tree = count.span(order, riser_counts, ["A_T", "B_T"])
    # two escapes at the left end, a contacted column, a contacted end
    assert tree.length() == 2 * t.M2_SLOT + (t.L_MIN + t.CONTACTED_GAP) + (t.L_MIN + t.CONTACTED_END) == 1800

    # four precharges over a short tree set its part's width, and the four cross-coupled pMOS beside it
    # are two pairs on a shared VDD node like the precharges
    pair = 2 * t.CONTACTED_END + t.CONTACTED_GAP + 2 * t.L_MIN
    precharges = beside = 2 * pair + t.BREAK
    width = precharges + t.BREAK + beside + 2 * t.ACTIVE_SIDE
    assert count.count_bit(order, count.bit_parts(), ["A_T", "B_T"])[0] == width == 6120


def test_two_foot_devices_a_strip_need_an_even_start():
    name, sum_edges, carry_edges = next(count.bit_variants())
    lanes = count.bit_lanes(sum_edges, carry_edges, 2, "carry above")
    assert count.first_order(lanes, random.Random(1), 2, 2, budget=100000) is None
    assert next(count.orders(lanes, 50, 1, 2, 2, even_starts=True), None) is not None


@pytest.mark.parametrize("product, sites, feet", [(5, {1: 29, 2: 33}, 1), (5, {1: 28, 2: 29}, 2),
                                                  (5, {1: 30, 2: 33}, None), (4, {1: 29, 2: 30}, 2)])
def test_foot_is_the_largest_within_34_sites(product, sites, feet):
    assert count.foot_choice(product, sites) == feet


# the schematics the counts read

def edited(tmp_path, source, old, new):
    text = source.read_text()
    assert old in text
    path = tmp_path / source.name
    path.write_text(text.replace(old, new))
    return path


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(count.cdl.CdlError):
        count.bit_parts(tmp_path / "csa_bit_dr.cdl")
    with pytest.raises(count.cdl.CdlError):
        count.product_count(tmp_path / "pp_and_st.cdl")


@pytest.mark.parametrize("old, new, match", [
    ("MCA1 ka A_T foot VSS sg13_lv_nmos w=0.40u", "MCA1 ka A_T foot VSS sg13_lv_nmos w=0.60u", "400 nm"),
    ("MCA1 ka A_T foot", "MCA1 ka A_F foot", "variants"),
    ("MPST S_T PE VDD VDD", "MPST x0 PE VDD VDD", "precharge"),
    ("MF2 foot PE VSS", "MF2 foot PE c0", "foot"),
])
def test_garbled_dynamic_schematic_fails(tmp_path, old, new, match):
    with pytest.raises(ValueError, match=match):
        count.bit_parts(edited(tmp_path, count.BIT_CDL, old, new))


def test_garbled_product_schematic_fails(tmp_path):
    with pytest.raises(ValueError, match="band"):
        count.product_count(edited(tmp_path, count.PRODUCT_CDL, "w=0.71u", "w=0.90u"))
    with pytest.raises(count.cdl.CdlError):
        count.product_count(edited(tmp_path, count.PRODUCT_CDL, "w=0.71u", "w=0.71"))


# pp_and_st and other static parts

L = t.L_MIN


def device(name, drain, gate, source, model, w=400):
    return count.cdl.Device(name, (drain, gate, source, "VSS" if model == count.NMOS else "VDD"), model, w, L)


def test_inverter_is_three_sites():
    width, rows, _ = count.static_rows([device("MN", "Y", "A", "VSS", count.NMOS),
                                        device("MP", "Y", "A", "VDD", count.PMOS)])
    assert width == 2 * t.CONTACTED_END + L + 2 * t.ACTIVE_SIDE == 1020
    assert math.ceil(width / t.SITE) == 3


def test_product_hand_count():
    width, sites, bands = count.product_count()
    # three contacted gates in one unbroken strip per band: two ends, two gaps
    assert width == 2 * t.CONTACTED_END + 2 * t.CONTACTED_GAP + 3 * L + 2 * t.ACTIVE_SIDE == 2040
    assert sites == 5
    gates = {band: [word for word in words.split() if word.startswith("[")] for band, words in bands.items()}
    assert gates["pMOS"] == gates["nMOS"]


def test_bands_that_cannot_share_columns_fail():
    with pytest.raises(ValueError, match="columns"):
        count.static_rows([device("MN", "Y", "A", "VSS", count.NMOS), device("MP", "Y", "B", "VDD", count.PMOS)])


# the written counts

STUDY = Path(count.__file__).parent
PRODUCT_FILE = STUDY / "pp_and_st" / "count.txt"


def strip_edges(order, lane):
    return [(labels[lane], order.nets[column][lane][-1], order.nets[column + 1][lane][0])
            for column, labels in enumerate(order.labels) if labels[lane]]


@pytest.mark.parametrize("name, every_net", [("count.txt", False),
                                              ("count_escape_every_net.txt", True)])
def test_written_dynamic_count_holds(name, every_net):
    text = (STUDY / "csa_bit_dr" / name).read_text()
    assert ("--escape-every-net" in text.splitlines()[0]) == every_net
    arrangements = count.read(text)
    assert set(arrangements) == set(count.FEET.values())
    parts = count.bit_parts()
    if every_net:
        parts = replace(parts, joined=None)
    sites = {}
    for feet, arrangement in count.FEET.items():
        width, variant, order, risers, access = arrangements[arrangement]
        sum_edges, carry_edges = count.bit_edges_of(variant)
        lanes = count.bit_lanes(sum_edges, carry_edges, feet, variant.split("; ")[-1])
        for lane, edges in enumerate(lanes):
            assert count.same_netlist(strip_edges(order, lane), edges), (arrangement, lane)
        for labels in order.labels:
            assert len({label for label in labels if label}) == 1
        recounted, tree, _ = count.count_bit(order, parts)
        assert recounted == width
        assert tree.risers == risers
        sites[feet] = math.ceil(width / t.SITE)
    assert count.foot_line(count.product_count()[1], sites) in text.splitlines()


def test_dynamic_count_without_risers_fails():
    text = (STUDY / "csa_bit_dr" / "count.txt").read_text()
    garbled = "\n".join(line for line in text.splitlines() if "risers:" not in line)
    with pytest.raises(ValueError, match="risers"):
        count.read(garbled)


def test_written_product_count_holds():
    assert count.read_product(PRODUCT_FILE.read_text()) == count.product_count()


@pytest.mark.parametrize("text", [
    "pp_and_st: 2040 nm\n  pMOS: VDD [X] P_F\n",
    "pp_and_st: 2040 nm, 5 sites\n",
    "  pMOS: VDD [X] P_F\npp_and_st: 2040 nm, 5 sites\n",
    "pp_and_st: 2040 nm, 5 sites\n  pMOS: VDD [X] P_F\npp_and_st: 2040 nm, 5 sites\n",
])
def test_garbled_product_count_fails(text):
    with pytest.raises(ValueError):
        count.read_product(text)


def test_unknown_dynamic_variant_fails():
    with pytest.raises(ValueError, match="variant"):
        count.bit_edges_of("sum C-top; sum above")
    with pytest.raises(ValueError, match="arrangement"):
        count.bit_lanes([], [], 1, "sum beside")
