import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from eddy_rows import library
from eddy_rows.library import LibraryError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
ENVIRONMENT = dict(os.environ, PYTHONPATH=str(ROOT))


def run(command):
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60, env=ENVIRONMENT)


@pytest.fixture
def case_cells(tmp_path):
    return Path(shutil.copytree(CASES / "library", tmp_path / "cells"))


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


# descriptions

def test_committed_cells():
    cells = library.read_cells()
    assert list(cells) == ["tap_1", "fill_1", "inv_1", "pp_and_st", "csa_carry_dr", "csa_sum_dr", "pp_and_dr",
                           "csa_bit_dr", "csa_bit_ip_dr"]
    assert [cell.role for cell in cells.values()] == ["tap", "filler", "logic", "logic"] + ["domino"] * 3 + \
        ["dynamic"] * 2
    assert [(port.name, port.function) for port in cells["inv_1"].outputs()] == [("Y", "!A")]


def test_domino_description():
    cell = library.read_cells(CASES / "library")["and2_dr"]
    assert cell.precharge == "PE" and cell.precharge_expression == "!PE"
    assert cell.rails == (("A_T", "A_F"), ("B_T", "B_F"))
    assert cell.inputs() == ["A_T", "A_F", "B_T", "B_F", "PE"]
    assert [port.name for port in cell.outputs()] == ["Y_T", "Y_F"]
    assert cell.supplies() == ["VDD", "VSS"]


def test_dynamic_description(case_cells):
    # the same cell with high outputs: any code while PE is low
    edit(case_cells / "and2_dr" / "cell.toml", 'role = "domino"', 'role = "dynamic"')
    edit(case_cells / "and2_dr" / "cell.toml", 'legal = "!(A_T', 'legal = "!PE | !(A_T')
    cell = library.read_cells(case_cells)["and2_dr"]
    assert cell.role == "dynamic" and cell.precharged and cell.precharge == "PE"
    assert cell.rails == (("A_T", "A_F"), ("B_T", "B_F"))


@pytest.mark.parametrize("legal", ["!PE | (A_T ^ A_F) & (B_T ^ B_F)", "!PE | !(A_T & A_F) & (B_T ^ B_F)",
                                   "!PE | ( A_T^A_F ) & !( B_T&B_F )"])
def test_dynamic_legal_of_valid_codes(case_cells, legal):
    edit(case_cells / "and2_dr" / "cell.toml", 'role = "domino"', 'role = "dynamic"')
    edit(case_cells / "and2_dr" / "cell.toml", '"!(A_T & A_F) & !(B_T & B_F)"', f'"{legal}"')
    cell = library.read_cells(case_cells)["and2_dr"]
    assert cell.rails == (("A_T", "A_F"), ("B_T", "B_F"))


@pytest.mark.parametrize("legal", ["!PE | (A_T | A_F) & (B_T ^ B_F)", "!PE | !(A_T ^ A_F) & (B_T ^ B_F)",
                                   "!PE | (A_T ^ A_F ^ B_T) & (B_T ^ B_F)", "!PE | (A_T ^ A_F) & (A_T ^ B_F)"])
def test_garbled_legal_of_valid_codes(case_cells, legal):
    edit(case_cells / "and2_dr" / "cell.toml", 'role = "domino"', 'role = "dynamic"')
    edit(case_cells / "and2_dr" / "cell.toml", '"!(A_T & A_F) & !(B_T & B_F)"', f'"{legal}"')
    with pytest.raises(LibraryError, match="cannot read|distinct inputs"):
        library.read_cells(case_cells)


def test_domino_legal_takes_no_precharge_term(case_cells):
    edit(case_cells / "and2_dr" / "cell.toml", 'legal = "!(A_T', 'legal = "!PE | !(A_T')
    with pytest.raises(LibraryError, match="cannot read '!PE | !"):
        library.read_cells(case_cells)


def test_order_by_role_then_name(case_cells):
    # a second tap named before and after the first one
    for name in ("tap_0", "tap_x"):
        shutil.copytree(case_cells / "tap_9", case_cells / name)
        (case_cells / name / "tap_9.cdl").rename(case_cells / name / f"{name}.cdl")
        edit(case_cells / name / f"{name}.cdl", "tap_9", name)
    assert list(library.read_cells(case_cells)) == ["tap_0", "tap_9", "tap_x", "and2_dr"]


@pytest.mark.parametrize("old, new, message", [
    ('role = "domino"', 'role = "static"', "role must be one of"),
    ('role = "domino"', 'role = "dynamic"', "must start with !PE |"),
    ('legal = "!(A_T & A_F) & !(B_T & B_F)"\n', "", "needs precharge and legal"),
    ("!(A_T & A_F) & !(B_T & B_F)", "!(A_T & A_F) | !(B_T & B_F)", "cannot read"),
    ("!(A_T & A_F) & !(B_T & B_F)", "!(A_T & A_F) & !(B_T & Q)", "distinct inputs"),
    ("!(A_T & A_F) & !(B_T & B_F)", "!(A_T & A_F) & !(A_T & B_F)", "distinct inputs"),
    ('precharge = "!PE"', 'precharge = "PE"', "precharge must read"),
    ('Y_F = "PE & (A_F | B_F)"\n', "", "exactly the outputs"),
    ('Y_T = "PE & A_T & B_T"', 'Y_T = "PE & A_T & C_T"', "over the inputs"),
    ('role = "domino"', 'role = "domino"\nrails = []', "unknown keys"),
    ('role = "domino"', 'role = domino', "cannot read"),
    ('precharge = "!PE"', "precharge = 1", "must be strings"),
])
def test_bad_description(case_cells, old, new, message):
    edit(case_cells / "and2_dr" / "cell.toml", old, new)
    with pytest.raises(LibraryError, match=message):
        library.read_cells(case_cells)


def test_precharge_on_a_tap(case_cells):
    edit(case_cells / "tap_9" / "cell.toml", 'role = "tap"', 'role = "tap"\nprecharge = "!PE"')
    with pytest.raises(LibraryError, match="other cells take neither"):
        library.read_cells(case_cells)


@pytest.mark.parametrize("missing", ["cell.toml", "and2_dr.cdl"])
def test_half_a_cell(case_cells, missing):
    (case_cells / "and2_dr" / missing).unlink()
    with pytest.raises(LibraryError, match="needs both"):
        library.read_cells(case_cells)


def test_no_cells(tmp_path):
    with pytest.raises(LibraryError, match="no cells"):
        library.read_cells(tmp_path)
    with pytest.raises(LibraryError, match="no folder"):
        library.read_cells(tmp_path / "cells")


def test_unknown_cell():
    with pytest.raises(LibraryError, match="nand9_1"):
        library.cell("nand9_1")


# the sign-off configuration against the descriptions

AND2 = {"name": "and2_dr", "precharge": "!PE", "legal": "!(A_T & A_F) & !(B_T & B_F)"}


def differences(cells, entries):
    return library.signoff_differences({"library": {"cells": cells}, "cell": entries},
                                       library.read_cells(CASES / "library"))


def test_signoff_agrees():
    assert differences(["tap_9", "and2_dr"], [AND2]) == []


def test_folder_missing_from_signoff():
    assert differences(["and2_dr"], [AND2]) == ["tap_9 has a cell folder but is not in [library] cells"]


def test_signoff_cell_without_folder():
    assert differences(["tap_9", "and2_dr", "nand9_1"], [AND2]) == \
        ["nand9_1 is in [library] cells but has no cell folder"]


@pytest.mark.parametrize("key, value", [("precharge", "!PE0"), ("legal", "!(A_T & A_F)")])
def test_signoff_expression_differs(key, value):
    found = differences(["tap_9", "and2_dr"], [AND2 | {key: value}])
    assert len(found) == 1 and found[0].startswith(f"and2_dr: {key} is {value!r} in the sign-off")


def test_signoff_entries_missing_or_extra():
    assert differences(["tap_9", "and2_dr"], []) == \
        ["and2_dr: precharge is '' in the sign-off but '!PE' in its cell.toml",
         "and2_dr: legal is '' in the sign-off but '!(A_T & A_F) & !(B_T & B_F)' in its cell.toml"]
    assert differences(["tap_9", "and2_dr"], [AND2, {"name": "tap_9", "precharge": "!PE"}]) == \
        ["tap_9: precharge is '!PE' in the sign-off but '' in its cell.toml"]
    assert differences(["tap_9", "and2_dr"], [AND2, AND2 | {"name": "or2_dr"}]) == \
        ["[[cell]] or2_dr is no cell of the library"]


@pytest.mark.parametrize("given, expected", [
    (["typ", "slow"], []),
    (["typ"], ["corner slow of the specification has no [[corner]] with its Liberty"]),
    (["typ", "slow", "fast"], ["[[corner]] fast is no corner of the specification"]),
])
def test_signoff_corners(given, expected):
    config = {"library": {"cells": []}, "corner": [{"name": name} for name in given]}
    assert library.signoff_differences(config, {}, ["typ", "slow"]) == expected


def test_committed_signoff_matches_the_cells():
    config = tomllib.loads(library.SIGNOFF_FILE.read_text())
    names = [corner.name for corner in library.corners()]
    assert library.signoff_differences(config, library.drawn_cells(), names) == []


def test_drawn_cells_are_those_with_a_generator(tmp_path):
    assert list(library.drawn_cells()) == list(library.read_cells())
    shutil.copytree(ROOT / "cells", tmp_path / "cells")
    (tmp_path / "cells" / "pp_and_dr" / "layout.py").unlink()
    assert set(library.read_cells(tmp_path / "cells")) - set(library.drawn_cells(tmp_path / "cells")) == {"pp_and_dr"}


# corners for the Makefile

def test_corner_names_command():
    result = run([sys.executable, "-m", "eddy_rows.library", "corners"])
    assert result.returncode == 0, result.stderr
    assert result.stdout.split() == [corner.name for corner in library.corners()]


@pytest.mark.parametrize("case", ["missing.toml", "limits_corner_without_vdd.toml"])
def test_corner_names_command_fails_loudly(case):
    result = run([sys.executable, "-m", "eddy_rows.library", "corners", "--limits", str(CASES / case)])
    assert result.returncode != 0 and result.stdout == ""
    assert result.stderr.startswith("library: ")


def test_makefile_stops_without_corners():
    result = run(["make", "-n", "lib", "PYTHON=false"])
    assert result.returncode != 0
    assert "no corners" in result.stderr
