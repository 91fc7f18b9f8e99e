import re
from pathlib import Path

import pytest

from block import area
from block.area import AreaError
from block.report import ReportError

ROOT = Path(__file__).resolve().parents[1]
CELLS = (ROOT / "tests" / "cases" / "area_cells.lef").read_text()

# areas of tests/cases/area_cells.lef in nm2
SUM, CARRY, AND, BIT = 4800 * 2940, 3840 * 2940, 1920 * 2940, 9600 * 2940
OTHERS = ["inv_1", "tap_1", "fill_1"]


def block(cells):
    """A placed DEF with the cells side by side in one row, written here so that no DEF is committed."""
    lines, x = [], 0
    for index, cell in enumerate(cells):
        lines.append(f"    - u{index} {cell} + PLACED ( {x} 0 ) N ;")
        x += 9600
    return "\n".join(["VERSION 5.8 ;", "DESIGN test ;", "UNITS DISTANCE MICRONS 1000 ;",
                      f"DIEAREA ( 0 0 ) ( {x + 480} 2940 ) ;",
                      f"ROW ROW_0 eddy_site 0 0 N DO {x // 480 + 1} BY 1 STEP 480 0 ;",
                      f"COMPONENTS {len(cells)} ;", *lines, "END COMPONENTS", "END DESIGN", ""])


def without(macro, text=CELLS):
    return re.sub(rf"^MACRO {macro}\n.*?^END {macro}\n", "", text, flags=re.M | re.S)


HAND = ["csa_sum_dr", "csa_sum_dr", "csa_carry_dr", "pp_and_dr", "csa_bit_dr"]
SMALL = ["csa_sum_dr", "csa_carry_dr"]
LARGE = ["csa_bit_dr"]


def test_datapath_is_the_domino_role():
    found = area.datapath_cells()
    assert {"csa_sum_dr", "csa_carry_dr", "pp_and_dr", "csa_bit_dr"} <= found
    assert not found & set(OTHERS)


def test_hand_summed_block():
    found = area.figures(block(HAND + OTHERS), [CELLS])
    # 2 x 14.112 + 11.2896 + 5.6448 + 28.224 = 73.3824 um2 over 3 bits
    assert found.counts == {"csa_bit_dr": 1, "csa_carry_dr": 1, "csa_sum_dr": 2, "pp_and_dr": 1}
    assert found.bits == 3
    assert found.area == pytest.approx(73.3824)
    assert found.per_bit == pytest.approx(24.4608)
    assert found.ratio == pytest.approx(24.4608 / 54.8)
    assert found.array_bit == pytest.approx(28.224)
    assert found.array_reference == 59.9


def test_other_cells_do_not_count():
    bare = area.figures(block(HAND), [CELLS])
    padded = area.figures(block(OTHERS * 3 + HAND + OTHERS), [CELLS])
    assert padded == bare


def test_unequal_blocks_in_either_order():
    small, large = block(SMALL), block(LARGE)
    expected = [(SUM + CARRY) / 1e6, BIT / 1e6]
    first = [area.figures(text, [CELLS]).per_bit for text in (small, large)]
    second = [area.figures(text, [CELLS]).per_bit for text in (large, small)]
    assert first == pytest.approx(expected)
    assert second == pytest.approx(expected[::-1])


@pytest.mark.parametrize("references", [(59.9, 54.8), (54.8, 59.9)])
def test_ratio_takes_the_smaller_reference(references):
    found = area.figures(block(LARGE), [CELLS], references)
    assert found.references == (54.8, 59.9)
    assert found.ratio == pytest.approx(28.224 / 54.8)


def test_one_reference():
    found = area.figures(block(LARGE), [CELLS], [59.9])
    assert found.ratio == pytest.approx(28.224 / 59.9)


@pytest.mark.parametrize("references", [(), (59.9, 0.0), (-54.8,), (float("nan"),)])
def test_bad_reference_fails(references):
    with pytest.raises(AreaError, match="reference"):
        area.figures(block(LARGE), [CELLS], references)


def test_one_sum_cell_is_one_bit():
    found = area.figures(block(["csa_carry_dr", "pp_and_dr", "csa_sum_dr"]), [CELLS])
    assert found.bits == 1
    assert found.per_bit == pytest.approx((SUM + CARRY + AND) / 1e6)


def test_block_without_a_bit_fails():
    with pytest.raises(AreaError, match="no carry-save bit"):
        area.figures(block(["csa_carry_dr", "pp_and_dr"] + OTHERS), [CELLS])


def test_cell_without_lef_fails():
    lefs = [without("csa_carry_dr")]
    assert area.figures(block(LARGE), lefs).bits == 1
    with pytest.raises(ReportError, match="no LEF for csa_carry_dr"):
        area.figures(block(SMALL), lefs)


def test_other_cell_without_lef_fails():
    with pytest.raises(ReportError, match="no LEF for tap_1"):
        area.figures(block(LARGE + OTHERS), [without("tap_1")])


def test_array_bit_needs_its_lef():
    with pytest.raises(AreaError, match="no LEF for csa_bit_dr"):
        area.figures(block(SMALL), [without("csa_bit_dr")])


@pytest.mark.parametrize("size", ["SIZE 4.800 BY ;", "SIZE 4.8x0 BY 2.940 ;", "SIZE -4.800 BY 2.940 ;"])
def test_garbled_size_fails(size):
    text = CELLS.replace("SIZE 4.800 BY 2.940 ;", size)
    with pytest.raises(AreaError, match="csa_sum_dr: cannot read"):
        area.figures(block(LARGE), [text])


def test_zero_size_fails():
    text = CELLS.replace("SIZE 4.800 BY 2.940 ;", "SIZE 0.000 BY 2.940 ;")
    with pytest.raises(AreaError, match="csa_sum_dr has no area"):
        area.figures(block(SMALL), [text])


def test_macro_given_twice():
    same = area.figures(block(SMALL), [CELLS, CELLS])
    assert same.per_bit == pytest.approx((SUM + CARRY) / 1e6)
    wider = CELLS.replace("SIZE 4.800 BY 2.940 ;", "SIZE 5.280 BY 2.940 ;")
    with pytest.raises(AreaError, match="csa_sum_dr is given twice"):
        area.figures(block(SMALL), [CELLS, wider])


def test_component_count_must_match():
    text = block(SMALL).replace("COMPONENTS 2 ;", "COMPONENTS 3 ;")
    with pytest.raises(ReportError, match="components"):
        area.figures(text, [CELLS])


def test_command_line_writes_the_table(tmp_path, capsys):
    def_file, lef_file, out = tmp_path / "block.def", tmp_path / "cells.lef", tmp_path / "area.txt"
    def_file.write_text(block(HAND + OTHERS))
    lef_file.write_text(CELLS)
    assert area.main([str(def_file), "--lef", str(lef_file), "--reference", "54.8", "59.9", "--out", str(out)]) == 0
    printed = capsys.readouterr().out
    assert out.read_text() == printed
    assert re.search(r"^area a bit +24\.46  um2$", printed, re.M)
    assert re.search(r"^ratio to 54\.80 um2 +0\.45  smaller reference$", printed, re.M)
    assert re.search(r"^array bit to 59\.90 um2 +0\.47$", printed, re.M)


def test_command_line_reports_a_missing_file(tmp_path, capsys):
    lef_file = tmp_path / "cells.lef"
    lef_file.write_text(CELLS)
    assert area.main([str(tmp_path / "none.def"), "--lef", str(lef_file)]) == 1
    assert "none.def" in capsys.readouterr().err
