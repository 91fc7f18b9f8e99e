import re
import tomllib
from pathlib import Path

import pytest

from block import area, generate
from block.area import AreaError
from block.report import ReportError

ROOT = Path(__file__).resolve().parents[1]
CELLS = (ROOT / "tests" / "cases" / "area_cells.lef").read_text()
DATAPATH = ROOT / "block" / "datapath.toml"
CHAIN = ROOT / "block" / "chain.toml"

# areas of tests/cases/area_cells.lef in um2
SUM, CARRY, AND = 4.800 * 2.940, 3.840 * 2.940, 1.920 * 2.940
BIT, INNER, STATIC = 9.600 * 2.940, 10.560 * 2.940, 2.400 * 2.940
OTHERS = [("TAP_0", "tap_1"), ("TAP_1", "tap_1"), ("FILLER_0", "fill_1"), ("FILLER_1", "fill_1")]


def description(path=DATAPATH, *edits):
    text = path.read_text()
    for old, new in edits:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    return tomllib.loads(text)


def instances(parsed):
    return [(item.name, item.cell) for item in generate.netlist(parsed).instances]


def block(cells):
    """A placed DEF with the cells side by side in one row, written here so that no DEF is committed."""
    lines, x = [], 0
    for name, cell in cells:
        lines.append(f"    - {name} {cell} + PLACED ( {x} 0 ) N ;")
        x += 10560
    return "\n".join(["VERSION 5.8 ;", "DESIGN test ;", "UNITS DISTANCE MICRONS 1000 ;",
                      f"DIEAREA ( 0 0 ) ( {x + 480} 2940 ) ;",
                      f"ROW ROW_0 eddy_site 0 0 N DO {x // 480 + 1} BY 1 STEP 480 0 ;",
                      f"COMPONENTS {len(cells)} ;", *lines, "END COMPONENTS", "END DESIGN", ""])


def without(macro, text=CELLS):
    return re.sub(rf"^MACRO {macro}\n.*?^END {macro}\n", "", text, flags=re.M | re.S)


DESCRIPTION = description()
PLACED = instances(DESCRIPTION) + OTHERS


def figures(cells=PLACED, lefs=(CELLS,), parsed=DESCRIPTION, **options):
    return area.figures(block(cells), list(lefs), parsed, **options)


# hand sums

def test_hand_summed_datapath():
    found = figures()
    assert found.counts == {"csa_bit_dr": 8, "csa_bit_ip_dr": 4, "csa_carry_dr": 4, "csa_sum_dr": 4,
                            "pp_and_dr": 4, "pp_and_st": 12}
    assert found.bits == 16
    # 4 x 31.0464 + 4 x 38.1024 + 8 x 35.28 = 558.8352 um2
    assert found.area == pytest.approx(4 * (AND + SUM + CARRY) + 4 * (STATIC + INNER) + 8 * (STATIC + BIT))
    assert found.area == pytest.approx(558.8352)
    assert found.per_bit == pytest.approx(34.9272)
    assert found.ratio == pytest.approx(34.9272 / 54.66)
    assert [(kind.cells, kind.stages) for kind in found.kinds] == [
        (("pp_and_dr", "csa_sum_dr", "csa_carry_dr"), (1,)),
        (("pp_and_st", "csa_bit_ip_dr"), (2,)),
        (("pp_and_st", "csa_bit_dr"), (3, 4))]
    assert [kind.area for kind in found.kinds] == pytest.approx([31.0464, 38.1024, 35.28])
    assert found.array_bit.cells == ("pp_and_st", "csa_bit_dr")
    assert found.array_bit.area == pytest.approx(35.28)
    assert found.array_reference == 54.43


def test_chain_counts_a_bit_a_stage():
    parsed = description(CHAIN)
    found = figures(instances(parsed), parsed=parsed)
    assert found.bits == 20
    assert found.area == pytest.approx(16 * SUM + 4 * (STATIC + INNER))
    assert [(kind.name, kind.stages) for kind in found.kinds] == \
        [("csa_sum_dr", (1, 2, 3, 4)), ("pp_and_st + csa_bit_ip_dr", (5,))]
    assert found.array_bit.name == "pp_and_st + csa_bit_ip_dr"


# The array bit is the kind of the last stage, whichever kind comes first by stage.
def test_array_bit_is_that_of_the_last_stage():
    parsed = description(CHAIN, ("stages = [2, 3, 4]", "stages = [2, 3, 5]"),
                         ('stages = [5]\ncell = "pp_and_st"', 'stages = [4]\ncell = "pp_and_st"'),
                         ('stages = [5]\ncell = "csa_bit_ip_dr"', 'stages = [4]\ncell = "csa_bit_ip_dr"'),
                         ('from = "CO"\nstages = [5]', 'from = "CO"\nstages = [4]'))
    found = figures(instances(parsed), parsed=parsed)
    assert [(kind.name, kind.stages) for kind in found.kinds] == \
        [("csa_sum_dr", (1, 2, 3, 5)), ("pp_and_st + csa_bit_ip_dr", (4,))]
    assert found.array_bit.name == "csa_sum_dr"
    assert found.array_bit.area == pytest.approx(SUM)


def test_array_bit_follows_the_cell_of_the_last_stages():
    parsed = description(DATAPATH, ('stages = [2]\ncell = "csa_bit_ip_dr"', 'stages = [2]\ncell = "csa_bit_dr"'),
                         ('stages = [3, 4]\ncell = "csa_bit_dr"', 'stages = [3, 4]\ncell = "csa_bit_ip_dr"'))
    found = figures(instances(parsed) + OTHERS, parsed=parsed)
    assert found.array_bit.cells == ("pp_and_st", "csa_bit_ip_dr")
    assert found.array_bit.area == pytest.approx(STATIC + INNER)
    assert found.area == pytest.approx(4 * (AND + SUM + CARRY) + 4 * (STATIC + BIT) + 8 * (STATIC + INNER))


def test_other_cells_and_the_order_do_not_count():
    bare = figures(instances(DESCRIPTION))
    assert figures(OTHERS * 2 + PLACED + [("spare", "inv_1")]) == bare
    assert figures(list(reversed(PLACED))) == bare


# references

@pytest.mark.parametrize("references", [(59.9, 54.66), (54.66, 59.9)])
def test_ratio_takes_the_smaller_reference(references):
    found = figures(references=references)
    assert found.references == (54.66, 59.9)
    assert found.ratio == pytest.approx(34.9272 / 54.66)


def test_one_reference():
    assert figures(references=[59.9]).ratio == pytest.approx(34.9272 / 59.9)
    assert figures(references=[1e-3]).ratio == pytest.approx(34927.2)


@pytest.mark.parametrize("references", [(), (59.9, 0.0), (-54.66,), (float("nan"),)])
def test_bad_reference_fails(references):
    with pytest.raises(AreaError, match="reference"):
        figures(references=references)


@pytest.mark.parametrize("reference", [0.0, -54.43, float("nan")])
def test_bad_array_reference_fails(reference):
    with pytest.raises(AreaError, match="array reference must be positive"):
        figures(array_reference=reference)


# placement against the description

def test_missing_datapath_cell_fails():
    with pytest.raises(AreaError, match="not placed \\(1 of 36\\): s3_b2$"):
        figures([item for item in PLACED if item[0] != "s3_b2"])


# The message names at most five missing cells.
@pytest.mark.parametrize("count, names", [
    (5, "s2_b0_product s2_b1_product s2_b2_product s2_b3_product s3_b0_product"),
    (6, "s2_b0_product s2_b1_product s2_b2_product s2_b3_product s3_b0_product ...")])
def test_missing_datapath_cells_are_listed(count, names):
    missing = [f"s{stage}_b{bit}_product" for stage in (2, 3) for bit in range(4)][:count]
    with pytest.raises(AreaError, match=f"not placed \\({count} of 36\\): {re.escape(names)}$"):
        figures([item for item in PLACED if item[0] not in missing])


def test_datapath_cell_of_the_wrong_kind_fails():
    cells = [(name, "csa_bit_ip_dr" if name == "s3_b1" else cell) for name, cell in PLACED]
    with pytest.raises(AreaError, match="s3_b1 is placed as csa_bit_ip_dr, but the description makes it csa_bit_dr"):
        figures(cells)


def test_datapath_cell_the_description_lacks_fails():
    with pytest.raises(AreaError, match="spare is a pp_and_st that the description does not place"):
        figures(PLACED + [("spare", "pp_and_st")])


def test_datapath_cell_placed_twice_fails():
    with pytest.raises(AreaError, match="s4_b3 is placed twice"):
        figures(PLACED + [("s4_b3", "csa_bit_dr")])


def test_unwirable_description_fails():
    parsed = description(DATAPATH, ('P = { from = "product.P", back = 0 }\nA = { from = "S"',
                                    'A = { from = "S"'))
    with pytest.raises(AreaError, match="description: .*input P_T P_F of csa_bit_dr is not wired"):
        figures(parsed=parsed)


# LEF sizes

def test_cell_without_lef_fails():
    with pytest.raises(ReportError, match="no LEF for pp_and_st"):
        figures(lefs=[without("pp_and_st")])


def test_other_cell_without_lef_fails():
    with pytest.raises(ReportError, match="no LEF for tap_1"):
        figures(lefs=[without("tap_1")])


@pytest.mark.parametrize("size", ["SIZE 4.800 BY ;", "SIZE 4.8x0 BY 2.940 ;", "SIZE -4.800 BY 2.940 ;"])
def test_garbled_size_fails(size):
    with pytest.raises(AreaError, match="csa_sum_dr: cannot read"):
        figures(lefs=[CELLS.replace("SIZE 4.800 BY 2.940 ;", size)])


def test_zero_size_fails():
    with pytest.raises(AreaError, match="csa_sum_dr has no area"):
        figures(lefs=[CELLS.replace("SIZE 4.800 BY 2.940 ;", "SIZE 0.000 BY 2.940 ;")])


def test_macro_given_twice():
    assert figures(lefs=[CELLS, CELLS]) == figures()
    wider = CELLS.replace("SIZE 4.800 BY 2.940 ;", "SIZE 5.280 BY 2.940 ;")
    with pytest.raises(AreaError, match="csa_sum_dr is given twice"):
        figures(lefs=[CELLS, wider])


def test_component_count_must_match():
    text = block(PLACED).replace(f"COMPONENTS {len(PLACED)} ;", f"COMPONENTS {len(PLACED) + 1} ;")
    with pytest.raises(ReportError, match="components"):
        area.figures(text, [CELLS], DESCRIPTION)


# command line

def command_files(tmp_path):
    def_file, lef_file = tmp_path / "block.def", tmp_path / "cells.lef"
    def_file.write_text(block(PLACED))
    lef_file.write_text(CELLS)
    return def_file, lef_file


def test_command_line_writes_the_table(tmp_path, capsys):
    def_file, lef_file = command_files(tmp_path)
    out = tmp_path / "area.txt"
    assert area.main([str(def_file), "--lef", str(lef_file), "--description", str(DATAPATH),
                      "--reference", "59.9", "54.66", "--array-reference", "54.43", "--out", str(out)]) == 0
    printed = capsys.readouterr().out
    assert out.read_text() == printed
    assert re.search(r"^carry-save bits +16$", printed, re.M)
    assert re.search(r"^area a bit +34\.93  um2$", printed, re.M)
    assert re.search(r"^ratio to 54\.66 um2 +0\.64  smaller reference$", printed, re.M)
    assert re.search(r"^ratio to 59\.90 um2 +0\.58$", printed, re.M)
    assert re.search(r"^bit of stage 1 +31\.05  um2  pp_and_dr \+ csa_sum_dr \+ csa_carry_dr$", printed, re.M)
    assert re.search(r"^bit of stages 3, 4 +35\.28  um2  pp_and_st \+ csa_bit_dr$", printed, re.M)
    assert re.search(r"^array bit to 54\.43 um2 +0\.65  pp_and_st \+ csa_bit_dr$", printed, re.M)


def test_command_line_takes_the_datapath_by_default(tmp_path, capsys):
    def_file, lef_file = command_files(tmp_path)
    assert area.main([str(def_file), "--lef", str(lef_file), "--reference", "54.66", "--array-reference", "35.28"]) == 0
    printed = capsys.readouterr().out
    assert re.search(r"^ratio to 54\.66 um2 +0\.64$", printed, re.M)
    assert re.search(r"^array bit to 35\.28 um2 +1\.00  pp_and_st \+ csa_bit_dr$", printed, re.M)


@pytest.mark.parametrize("missing", ["def", "description"])
def test_command_line_reports_a_missing_file(tmp_path, capsys, missing):
    def_file, lef_file = command_files(tmp_path)
    arguments = [str(tmp_path / "none.def") if missing == "def" else str(def_file), "--lef", str(lef_file),
                 "--reference", "54.66", "--array-reference", "54.43"]
    if missing == "description":
        arguments += ["--description", str(tmp_path / "none.toml")]
    assert area.main(arguments) == 1
    assert f"none.{'def' if missing == 'def' else 'toml'}" in capsys.readouterr().err


def test_command_line_reports_a_garbled_description(tmp_path, capsys):
    def_file, lef_file = command_files(tmp_path)
    garbled = ROOT / "tests" / "cases" / "block_garbled.toml"
    assert area.main([str(def_file), "--lef", str(lef_file), "--description", str(garbled), "--reference", "54.66",
                      "--array-reference", "54.43"]) == 1
    assert "cannot read" in capsys.readouterr().err


STATIC_REPORT = """slice area            885.43  um2
carry-save bits           16
area a bit             55.34  um2
full-adder bit area    54.43  um2
"""


def test_command_line_takes_the_measured_static_slice(tmp_path, capsys):
    def_file, lef_file = command_files(tmp_path)
    report = tmp_path / "report.txt"
    report.write_text(STATIC_REPORT)
    assert area.main([str(def_file), "--lef", str(lef_file), "--static", str(report)]) == 0
    printed = capsys.readouterr().out
    assert re.search(r"^ratio to 55\.34 um2 +0\.63$", printed, re.M)
    assert re.search(r"^array bit to 54\.43 um2 +0\.65  pp_and_st \+ csa_bit_dr$", printed, re.M)


@pytest.mark.parametrize("references, message", [
    ([], "no static reference"),
    (["--reference", "54.66"], "no static reference"),
    (["--static", "REPORT", "--reference", "54.66"], "either as --static"),
    (["--static", "MISSING"], "missing.txt"),
    (["--static", "SHORT"], "no line full-adder bit area"),
])
def test_command_line_needs_one_set_of_references(tmp_path, capsys, references, message):
    def_file, lef_file = command_files(tmp_path)
    (tmp_path / "report.txt").write_text(STATIC_REPORT)
    (tmp_path / "short.txt").write_text(STATIC_REPORT.splitlines()[2] + "\n")
    names = {"REPORT": "report.txt", "MISSING": "missing.txt", "SHORT": "short.txt"}
    arguments = [str(tmp_path / names[word]) if word in names else word for word in references]
    assert area.main([str(def_file), "--lef", str(lef_file)] + arguments) == 1
    assert message in capsys.readouterr().err
