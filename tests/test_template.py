import importlib.util
import re
import shutil

import pytest

from tech import template as t
from tech.template import Strip, least_sites, least_width


def template_with(tmp_path, rule, step):
    """A fresh template module read from a copy of the rule table with one value moved by step grid units."""
    text = t.RULES_FILE.read_text()
    pattern = rf'(\[rule\."{re.escape(rule)}"\]\nvalue = )([0-9.]+)'
    old = float(re.search(pattern, text)[2])
    text = re.sub(pattern, lambda match: f"{match[1]}{round(old + step * t.GRID / 1000, 6)}", text)
    shutil.copy(t.__file__, tmp_path / "template.py")
    (tmp_path / t.RULES_FILE.name).write_text(text)
    spec = importlib.util.spec_from_file_location(f"template_{tmp_path.name}", tmp_path / "template.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# hand counts

def test_inv_1():
    # Cnt.c + Cnt.a + Cnt.f + Gat.a + Cnt.f + Cnt.a + Cnt.c = 70 + 160 + 110 + 130 + 110 + 160 + 70 = 810 nm,
    # plus Act.b/2 = 105 nm on each side is 1020 nm, so 3 sites of 480 nm
    rows = [[Strip([130])]]
    assert least_width(rows) == 1020
    assert least_sites(rows) == 3


def test_csa_sum_dr_nmos_row():
    # a contacted strip of n gates is 2 (Cnt.c + Cnt.a + Cnt.f) + (n - 1)(2 Cnt.f + Cnt.a) + n Gat.a
    #   8 gates: 680 + 7 * 380 + 8 * 130 = 4380 nm
    #   3 gates: 680 + 2 * 380 + 3 * 130 = 1830 nm
    #   2 gates: 680 + 1 * 380 + 2 * 130 = 1320 nm
    # two breaks of Act.b are 420 nm and the side keep-outs 2 * 105 = 210 nm,
    # 8160 nm in all, exactly 17 sites
    rows = [[Strip([130] * 8), Strip([130] * 3), Strip([130] * 2)]]
    assert [strip.length() for strip in rows[0]] == [4380, 1830, 1320]
    assert least_width(rows) == 8160
    assert least_sites(rows) == 17


def test_widest_row_sets_the_width():
    narrow, wide = [Strip([130])], [Strip([130, 130])]
    assert least_width([narrow, wide]) == least_width([wide, narrow]) == 1020 + 380 + 130


def test_one_nm_over_a_site_takes_another():
    # one gate of length L is 890 + L nm wide, so L = 550 fills 3 sites exactly
    assert least_sites([[Strip([550])]]) == 3
    assert least_sites([[Strip([551])]]) == 4


def test_uncontacted_nodes():
    # a plain inner node is Gat.b, a plain end Act.c
    strip = Strip([130, 130], [False, False, True])
    assert strip.length() == 230 + 130 + 180 + 130 + 340


# derived numbers

def test_row():
    assert (t.HEIGHT, t.SITE, t.GRID) == (2940, 480, 5)


def test_rail():
    # half width at most 0.42 - 0.105 - 0.18 = 0.135 um, one grid step kept on each side
    assert t.RAIL_HALF_LIMIT == 135
    assert t.RAIL_WIDTH == 260


def test_bands():
    assert (t.NMOS_BOTTOM, t.NMOS_TOP) == (270, 1340)
    assert (t.PMOS_BOTTOM, t.PMOS_TOP) == (1960, 2670)
    assert t.GAP == 620
    assert t.WELL_EDGE == 1650
    assert (t.NWELL_TOP, t.PSD_TOP) == (2980, 2970)


def test_two_strip_rows():
    # rail top 130 + M1.b 180 = 310; a landing on track 4 (1680 - 105) keeps M1.b: pads end by 1395;
    # two pads, M1.b twice and one M1.a wire between: (1395 - 310 - 360 - 160) / 2 = 282.5, so 280 on the grid
    assert t.PAD_HEIGHT == 280
    assert (t.LOWER_PAD, t.WIRE, t.UPPER_PAD) == ((310, 590), (770, 930), (1110, 1390))
    assert t.GATE_ROW_CONTACT == (1570, 1730)
    assert (t.LOWER_STRIP, t.UPPER_STRIP) == ((270, 670), (940, 1340))
    assert t.STRIP_LIMIT == 410
    assert (t.LOWER_CONTACT, t.UPPER_CONTACT) == ((430, 590), (1110, 1270))


def test_precharge_row():
    # contacts at 2940 - 130 - 180 - 50 - 80 = 2500, the second row 160 + 180 below, the active 80 + 70 above,
    # and the PE bar from Gat.d over the active to half of Gat.b under the cell top
    assert (t.CONTACT_HIGH, t.CONTACT_BELOW_HIGH, t.PRECHARGE_TOP) == (2500, 2160, 2650)
    assert t.PE_BAR == (2720, 2850)
    assert t.PE_BAR[1] - t.PE_BAR[0] >= t.rule("Gat.a")


def test_area_rules_are_areas():
    assert t.rule("M1.d") == 90000
    assert t.rule("pSD.k") == 250000
    assert t.rule("M1.b") == 180


@pytest.mark.parametrize("step, bottom, top", [(1, 275, 2665), (-1, 265, 2675)])
def test_end_cap_moves_bands(tmp_path, step, bottom, top):
    moved = template_with(tmp_path, "Gat.c", step)
    assert (moved.NMOS_BOTTOM, moved.PMOS_TOP) == (bottom, top)
    assert (moved.NMOS_TOP, moved.PMOS_BOTTOM) == (1340, 1960)


@pytest.mark.parametrize("rule, step", [("Gat.c", 2), ("Gat.d", 4)])
def test_strips_fit_up_to_the_limit(tmp_path, rule, step):
    # 410 nm are left for each strip; the end cap counts twice (it also lifts the band), the poly space once
    moved = template_with(tmp_path, rule, step)
    assert moved.STRIP_LIMIT == 400


@pytest.mark.parametrize("rule, step", [("Gat.c", 3), ("Gat.d", 5)])
def test_strips_past_the_limit(tmp_path, rule, step):
    with pytest.raises(Exception, match="strip width"):
        template_with(tmp_path, rule, step)


def test_metal1_space_sets_the_pads(tmp_path):
    # 175 nm: (1400 - 305 - 350 - 160) / 2 = 292.5, so 290
    assert template_with(tmp_path, "M1.b", -1).PAD_HEIGHT == 290


def test_metal1_space_past_the_pad_area(tmp_path):
    # 185 nm leaves pads of 275 x (510 - 185) nm, under M1.d
    with pytest.raises(Exception, match=r"M1\.d"):
        template_with(tmp_path, "M1.b", 1)


def test_pads_past_the_area_rule(tmp_path):
    # 280 x (510 - 180) = 92400 nm2 holds M1.d at 0.090 um2 and would hold it at 0.0920, not at 0.095
    with pytest.raises(Exception, match="M1.d"):
        template_with(tmp_path, "M1.d", 1)


@pytest.mark.parametrize("step", [18, 19])
def test_gate_contact_to_the_bands(tmp_path, step):
    # the gate contacts are 230 nm from either band, so Cnt.e may grow by 18 grid steps and no more
    if step == 18:
        assert template_with(tmp_path, "Cnt.e", step).GAP == 620
    else:
        with pytest.raises(Exception, match="Cnt.e"):
            template_with(tmp_path, "Cnt.e", step)


@pytest.mark.parametrize("step", [0, 1])
def test_upper_contact_in_its_strip(tmp_path, step):
    # the upper contact ends 70 nm under the strip top, exactly Cnt.c
    if step == 0:
        assert template_with(tmp_path, "Cnt.c", step).UPPER_CONTACT == (1110, 1270)
    else:
        with pytest.raises(Exception, match="upper contact"):
            template_with(tmp_path, "Cnt.c", step)


def test_well_space_past_the_upper_contact(tmp_path):
    # NW.d lowers the top of the nMOS band, and the upper contacts sit exactly Cnt.c under it
    with pytest.raises(Exception, match="upper contact"):
        template_with(tmp_path, "NW.d", 1)


def test_well_space_lower(tmp_path):
    moved = template_with(tmp_path, "NW.d", -1)
    assert (moved.WELL_EDGE, moved.NMOS_TOP, moved.UPPER_STRIP) == (1650, 1345, (945, 1345))


def test_copy_without_change_matches(tmp_path):
    same = template_with(tmp_path, "Gat.c", 0)
    assert (same.NMOS_BOTTOM, same.NMOS_TOP, same.RAIL_WIDTH) == (t.NMOS_BOTTOM, t.NMOS_TOP, t.RAIL_WIDTH)


# check() rows at and past their limits

def broken_after_move(tmp_path, rule, step):
    """The check() message of the template with one rule moved, empty when every row holds."""
    try:
        template_with(tmp_path, rule, step)
    except Exception as error:
        # the fresh module raises its own TemplateError class, so it is known by name only
        if type(error).__name__ != "TemplateError":
            raise
        return str(error)
    return ""


RULE_LIMITS = [
    # row, rule, grid steps to the limit and one past
    # the pads are 280 nm, so Cnt.a at 0.28 um fills the lower pad from 310 to 590 nm
    # (the contacts then crowd both strips past Cnt.c)
    ("pad holds a contact (Cnt.a)", "Cnt.a", 24, 25),
    ("lower contact in its pad", "Cnt.a", 24, 25),
    # the gate pad ends at 1650 - 150 = 1500 nm, 90 nm over Gat.d from the nMOS band
    ("gate pad to active (Gat.d)", "Cnt.d", 18, 19),
    # a shorter end cap lowers the lower strip, whose top is 10 nm over Cnt.c from the contact at 590 nm
    ("lower contact in its strip (Cnt.c)", "Gat.c", -2, -3),
    # a longer one lifts its bottom from 270 to 360 nm, Cnt.c under the contact at 430 nm
    # (the strips are past their width limit by then)
    ("lower contact in its strip (Cnt.c)", "Gat.c", 18, 19),
    # the pMOS band runs from 1960 to 2670 nm
    ("pMOS band", "Act.a", 112, 113),
]


@pytest.mark.parametrize("row, rule, limit, past", RULE_LIMITS)
def test_rule_at_the_limit(tmp_path, row, rule, limit, past):
    assert row not in broken_after_move(tmp_path, rule, limit)


@pytest.mark.parametrize("row, rule, limit, past", RULE_LIMITS)
def test_rule_past_the_limit(tmp_path, row, rule, limit, past):
    with pytest.raises(Exception, match=re.escape(row)):
        template_with(tmp_path, rule, past)


# The lower contact ends on its pad top by construction, and only a negative V1.c (-0.1 um) lifts the
# gate contact onto track 4. We move these shapes themselves and call check() again.
SHAPE_LIMITS = [
    # row, shape, at the limit, one grid step past
    pytest.param("gate contact covers track 4", "GATE_ROW_CONTACT", (1520, 1680), (1515, 1675),
                 id="gate contact top"),
    # this one also comes within Cnt.e of the pMOS band (1960 - 1840 = 120 nm)
    pytest.param("gate contact covers track 4", "GATE_ROW_CONTACT", (1680, 1840), (1685, 1845),
                 id="gate contact bottom"),
    pytest.param("lower contact in its pad", "LOWER_CONTACT", (430, 590), (435, 595), id="lower contact top"),
]


@pytest.mark.parametrize("row, shape, limit, past", SHAPE_LIMITS)
def test_shape_at_the_limit(monkeypatch, row, shape, limit, past):
    monkeypatch.setattr(t, shape, limit)
    try:
        t.check()
    except t.TemplateError as error:
        assert row not in str(error)


@pytest.mark.parametrize("row, shape, limit, past", SHAPE_LIMITS)
def test_shape_past_the_limit(monkeypatch, row, shape, limit, past):
    monkeypatch.setattr(t, shape, past)
    with pytest.raises(t.TemplateError, match=re.escape(row)):
        t.check()


# bad input

@pytest.mark.parametrize("gates, contacted", [([130], [True]), ([130], [True, True, True]),
                                               ([130, 130], [False, True])])
def test_strip_node_count(gates, contacted):
    with pytest.raises(ValueError):
        Strip(gates, contacted)


def test_strip_without_gates():
    with pytest.raises(ValueError):
        Strip([])


@pytest.mark.parametrize("value", ['"0.18"', "true"])
def test_load_rejects_garbled_value(tmp_path, value):
    text = t.RULES_FILE.read_text().replace('[rule."Gat.c"]\nvalue = 0.18', f'[rule."Gat.c"]\nvalue = {value}')
    assert text != t.RULES_FILE.read_text()
    path = tmp_path / "rules.toml"
    path.write_text(text)
    with pytest.raises(ValueError):
        t.load(path)


def test_load_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        t.load(tmp_path / "rules.toml")


# tree spans, counted by hand

def test_span_in_one_strip_matches_a_strip():
    span = t.Span([(130,), (130,)], ["c", "c", "c"])
    assert span.length() == Strip([130, 130]).length() == 340 + 130 + 380 + 130 + 340


def test_span_with_columns_shared_by_both_strips():
    # 340 + (130 + 380) + (130 + 340): a shared column is as wide as it is in either strip
    span = t.Span([(130, 130), (130, 130)], ["cc", "cc", "cc"])
    assert span.length() == 1320


def test_span_with_a_column_in_one_strip_only():
    # the middle gate is in the upper strip only, and the lower node runs on under it uncontacted:
    # 340 + (130 + 380) + (130 + 380) + (130 + 340)
    span = t.Span([(130, 130), (130, 0), (130, 130)], ["cc", "cc", "cp", "cc"])
    assert span.length() == 1830


def test_gate_in_the_lower_strip_needs_one_above():
    with pytest.raises(ValueError, match="strip 1 needs one above"):
        t.Span([(130, 130), (0, 130)], ["cc", "cc", "cc"])


def test_gate_in_the_lower_strip_under_bare_upper_strip():
    span = t.Span([(0, 130)], ["-c", "-c"])
    assert span.length() == 340 + 130 + 340


def test_escapes_in_both_strips():
    # two Metal2 risers (M2.a + M2.b = 410 nm each) widen the middle column from 510 to 820 nm
    span = t.Span([(130, 130), (130, 130)], ["cc", "cc", "cc"], risers=[0, 2, 0])
    assert t.M2_SLOT == 410
    assert span.length() == 340 + 820 + 470


def test_one_escape_fits_a_contacted_column():
    span = t.Span([(130, 130), (130, 130)], ["cc", "cc", "cc"], risers=[0, 1, 0])
    assert span.length() == 1320


def test_access_column_beside_an_escape():
    # the router's Via1 over the first gate takes a slot of its own next to the riser of the node after it
    lone = t.Span([(130, 130), (130, 130)], ["cc", "cc", "cc"], access=[True, False])
    beside = t.Span([(130, 130), (130, 130)], ["cc", "cc", "cc"], risers=[0, 1, 0], access=[True, False])
    crowded = t.Span([(130, 130), (130, 130)], ["cc", "cc", "cc"], risers=[0, 2, 0], access=[True, False])
    assert lone.length() == 1320
    assert beside.length() == 340 + 820 + 470
    assert crowded.length() == 340 + 1230 + 470


@pytest.mark.parametrize("length, pair", [(440, 820), (445, 825)])
def test_slots_or_devices_whichever_is_wider(length, pair):
    span = t.Span([(length,), (130,)], ["c", "c", "c"], risers=[0, 2, 0])
    assert span.length() == 340 + pair + 470


def test_active_break_in_one_strip():
    # a break is two contacted ends and Act.b: 340 + 210 + 340
    span = t.Span([(130, 130), (130, 130)], ["cc", "cb", "cc"])
    assert span.length() == 340 + 130 + 890 + 130 + 340


def test_contacted_pmos_beside_the_tree():
    # tree part: the span and the precharge strip above it, both 1320 nm
    # beside part: inverter and keeper pMOS, 340 + 130 + 380 + 260 + 340 = 1450 nm, over one inverter nMOS
    # 1320 + Act.b 210 + 1450 + two side keep-outs of 105 nm = 3190 nm
    tree = [[t.Span([(130, 130), (130, 130)], ["cc", "cc", "cc"])], [Strip([130, 130])]]
    beside = [[Strip([130, 260])], [Strip([130])]]
    assert t.least_width_parts([tree, beside]) == 3190
    assert t.least_width_parts([beside, tree]) == 3190


@pytest.mark.parametrize("gates, nodes", [
    ([(130, 130)], ["cc"]),
    ([(130, 130)], ["cc", "c"]),
    ([(130, 130)], ["cc", "cx"]),
    ([(130, 130)], ["cb", "cc"]),
    ([(130,)], ["cc", "cc"]),
    ([(0, 0)], ["cc", "cc"]),
    ([(130, 130)], ["c-", "cc"]),
])
def test_span_rejects_garbled_shapes(gates, nodes):
    with pytest.raises(ValueError):
        t.Span(gates, nodes)


def test_span_rejects_riser_list_of_wrong_length():
    with pytest.raises(ValueError):
        t.Span([(130,)], ["c", "c"], risers=[1])
