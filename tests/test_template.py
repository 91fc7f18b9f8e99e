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
    assert (t.NMOS_BOTTOM, t.NMOS_TOP) == (270, 1160)
    assert (t.PMOS_BOTTOM, t.PMOS_TOP) == (1780, 2670)
    assert t.PMOS_BOTTOM - t.NMOS_TOP == 620
    assert t.WELL_EDGE == 1470


@pytest.mark.parametrize("step, bottom, top", [(1, 275, 2665), (-1, 265, 2675)])
def test_end_cap_moves_bands(tmp_path, step, bottom, top):
    moved = template_with(tmp_path, "Gat.c", step)
    assert (moved.NMOS_BOTTOM, moved.PMOS_TOP) == (bottom, top)
    assert moved.NMOS_TOP == moved.NMOS_BOTTOM + moved.BAND
    assert moved.PMOS_BOTTOM - moved.NMOS_TOP == 620
    assert moved.WELL_EDGE == 1470


@pytest.mark.parametrize("rule, step, gap", [("NW.d", 1, 625), ("NW.d", -1, 615), ("Cnt.e", 18, 620), ("Cnt.e", 19, 630)])
def test_gap_takes_the_largest_need(tmp_path, rule, step, gap):
    # the gate contact row (2 Cnt.e + Cnt.a = 440 nm) overtakes NW.d + NW.c = 620 nm only past 18 grid steps
    moved = template_with(tmp_path, rule, step)
    assert moved.GAP == gap


def test_copy_without_change_matches(tmp_path):
    same = template_with(tmp_path, "Gat.c", 0)
    assert (same.NMOS_BOTTOM, same.NMOS_TOP, same.RAIL_WIDTH) == (t.NMOS_BOTTOM, t.NMOS_TOP, t.RAIL_WIDTH)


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
