import os
from dataclasses import replace
from pathlib import Path

import pytest

from block import merge_gds, report
from block.report import ReportError

ROOT = Path(__file__).resolve().parents[1]

# one row of a placed block, written here so that no DEF is committed
ROW = """VERSION 5.8 ;
DESIGN row ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 48000 5880 ) ;
ROW ROW_0 eddy_site 0 0 N DO 100 BY 1 STEP 480 0 ;
COMPONENTS 5 ;
    - TAP_0 tap_1 + PLACED ( 0 0 ) N ;
    - TAP_1 tap_1 + FIXED ( 36000 0 ) N ;
    - near inv_1 + PLACED ( 1920 0 ) N ;
    - far inv_1 + PLACED ( 16320 0 ) FS ;
    - FILLER_0 fill_1 + SOURCE DIST + PLACED ( 960 0 ) N ;
END COMPONENTS
END DESIGN
"""
NO_TAP = "\n".join(line for line in ROW.splitlines() if " tap_1 " not in line).replace("COMPONENTS 5 ;", "COMPONENTS 3 ;")
COUNT_MISMATCH = ROW.replace("COMPONENTS 5 ;", "COMPONENTS 6 ;")
LEFS = [(ROOT / "lef" / f"{cell}.lef").read_text() for cell in ("tap_1", "fill_1", "inv_1")]


def placed(text=ROW):
    return report.placement(text, LEFS)


# hand counts on one row: taps centred at 0.48 and 36.48 um, inv_1 (1.44 um) at 1.92 and 16.32 um

def test_tap_reach_picks_the_farther_cell_in_either_order():
    die, rows, cells = placed()
    # near: 3.36 - 0.48 = 2.88 um; far: to the left tap 17.76 - 0.48 = 17.28 um, to the right one 20.16 um
    assert report.tap_reach(cells, "tap_1") == (17280, "far")
    assert report.tap_reach(list(reversed(cells)), "tap_1") == (17280, "far")


def test_tap_reach_of_a_cell_between_two_taps_is_halfway():
    die, rows, cells = placed()
    wide = [replace(cell, x=9000, width=20000) if cell.name == "far" else cell for cell in cells]
    # the point halfway between the taps, 18.48 um, is 18.00 um from both
    assert report.tap_reach(wide, "tap_1") == (18000, "far")
    assert report.tap_reach(list(reversed(wide)), "tap_1") == (18000, "far")


def test_tap_reach_of_a_cell_short_of_halfway_is_its_far_end():
    die, rows, cells = placed()
    short = [replace(cell, x=9000, width=9470) if cell.name == "far" else cell for cell in cells]
    # ends at 18.47 um, one grid step short of halfway: 17.99 um from the left tap
    assert report.tap_reach(short, "tap_1") == (17990, "far")


def test_utilisation_leaves_fillers_out():
    die, rows, cells = placed()
    # two taps and two inverters, 4.8 um of a 48 um row
    assert report.utilisation(rows, cells) == pytest.approx(0.1)


def test_row_without_a_tap_fails():
    die, rows, cells = placed(NO_TAP)
    with pytest.raises(ReportError, match="without tap_1"):
        report.tap_reach(cells, "tap_1")


def test_component_count_must_match():
    with pytest.raises(ReportError, match="components"):
        placed(COUNT_MISMATCH)


def test_cell_without_lef_fails():
    with pytest.raises(ReportError, match="no LEF for inv_1"):
        report.placement(ROW, LEFS[:2])


def test_def_without_rows_fails():
    text = ROW.replace("ROW ROW_0", "ROWS ROW_0")
    with pytest.raises(ReportError, match="ROW"):
        report.placement(text, LEFS)


def test_router_figures_take_the_last_pass():
    log = ("Total wire length = 10.5 um.\nTotal number of vias = 7.\nNumber of violations = 3.\n"
           "Total wire length = 12.0 um.\nTotal number of vias = 9.\nNumber of violations = 0.\n")
    assert report.router_figures(log) == (12.0, 9, 0)


def test_router_figures_need_a_summary():
    with pytest.raises(ReportError, match="summary"):
        report.router_figures("Total wire length = 10.5 um.\n")


# stream-out of a placed block

TECH_LEF = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
CELL_LEFS = [ROOT / "tech" / "eddy_site.lef"] + [ROOT / "lef" / f"{cell}.lef" for cell in ("tap_1", "fill_1", "inv_1")]
CELL_GDS = [ROOT / "build" / "gds" / f"{cell}.gds" for cell in ("tap_1", "fill_1", "inv_1")]


@pytest.fixture
def row_def(tmp_path):
    path = tmp_path / "row.def"
    path.write_text(ROW)
    return path


def test_merge_takes_every_cell_from_its_gds(tmp_path, row_def):
    cells = merge_gds.merge(row_def, [TECH_LEF, *CELL_LEFS], CELL_GDS, tmp_path / "row.gds", top="row")
    assert cells == ["fill_1", "inv_1", "tap_1"]
    assert (tmp_path / "row.gds").stat().st_size > 0


def test_merge_without_a_cell_gds_fails(tmp_path, row_def):
    with pytest.raises(merge_gds.MergeError, match="without layout: inv_1"):
        merge_gds.merge(row_def, [TECH_LEF, *CELL_LEFS], CELL_GDS[:2], tmp_path / "row.gds")


def test_merge_with_a_missing_input_fails(tmp_path):
    with pytest.raises(merge_gds.MergeError, match="missing input"):
        merge_gds.merge(tmp_path / "missing.def", [TECH_LEF, *CELL_LEFS], CELL_GDS, tmp_path / "row.gds")


def test_merge_checks_the_top_name(tmp_path, row_def):
    with pytest.raises(merge_gds.MergeError, match="top cell is row"):
        merge_gds.merge(row_def, [TECH_LEF, *CELL_LEFS], CELL_GDS, tmp_path / "row.gds", top="chip")
