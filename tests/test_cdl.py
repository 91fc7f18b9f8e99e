from pathlib import Path

import pytest

from eddy_rows import cdl

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CONTINUED = (CASES / "cdl_continued.cdl").read_text()


def test_continuation_lines():
    nand = cdl.parse(CONTINUED)["nand2_1"]
    assert nand.ports == ("A", "B", "Y", "VDD", "VSS")
    assert nand.directions == {"A": "I", "B": "I", "Y": "O", "VDD": "B", "VSS": "B"}
    assert [(device.name, device.w, device.l, device.ng) for device in nand.devices] == \
        [("MN1", 600, 130, 1), ("MN2", 600, 130, 1), ("MP1", 890, 130, 2), ("MP2", 890, 130, 1)]
    assert nand.device("MN1").nets == ("Y", "A", "mid", "VSS")
    assert nand.device("MN1").model == "sg13_lv_nmos"


def test_missing_pininfo():
    with pytest.raises(cdl.CdlError, match="inv_1 has no \\*.PININFO"):
        cdl.subcircuit(CASES / "cdl_no_pininfo.cdl", "inv_1")


@pytest.mark.parametrize("pininfo", ["*.PININFO A:I B:I\n", "*.PININFO A:I B:I\n+ Y:O Z:O\n",
                                     "*.PININFO A:I B:X\n+ Y:O\n"])
def test_pininfo_unlike_the_ports(pininfo):
    with pytest.raises(cdl.CdlError, match="PININFO"):
        cdl.parse(CONTINUED.replace("*.PININFO A:I B:I\n+ Y:O\n", pininfo))


@pytest.mark.parametrize("size", ["w=0.6x", "w=abc", "w=0.6", "w=-0.6u", "w=0.6005u", "w="])
def test_garbled_size(size):
    with pytest.raises(cdl.CdlError, match="size"):
        cdl.parse(CONTINUED.replace("w=600n", size))


@pytest.mark.parametrize("fingers", ["ng=0", "ng=two"])
def test_garbled_fingers(fingers):
    with pytest.raises(cdl.CdlError, match="cannot read ng"):
        cdl.parse(CONTINUED.replace("ng=2", fingers))


def test_transistor_without_size():
    with pytest.raises(cdl.CdlError, match="MN2 is a transistor without"):
        cdl.parse(CONTINUED.replace("w=600n ", ""))


def test_unknown_subcircuit_and_device():
    with pytest.raises(cdl.CdlError, match="no subcircuit inv_2"):
        cdl.subcircuit(CASES / "cdl_continued.cdl", "inv_2")
    with pytest.raises(cdl.CdlError, match="no device MX"):
        cdl.parse(CONTINUED)["nand2_1"].device("MX")
    with pytest.raises(cdl.CdlError, match="cannot read"):
        cdl.cell("nand9_1")


def test_unclosed_subcircuit():
    with pytest.raises(cdl.CdlError, match="no .ENDS"):
        cdl.parse(CONTINUED.replace(".Ends\n", ""))


# committed schematics

@pytest.mark.parametrize("path", sorted((ROOT / "cells").glob("*/*.cdl")), ids=lambda path: path.stem)
def test_committed_schematics(path):
    found = cdl.subcircuit(path, path.stem)
    assert set(found.ports) >= {"VDD", "VSS"}
    assert all(device.w > 0 and device.l > 0 for device in found.devices)


def test_device_sizes_for_the_generators():
    assert cdl.device("csa_sum_dr", "MF").w == 890
    assert cdl.device("csa_sum_dr", "MKT").l == 260
    assert set(cdl.sizes("inv_1")) == {"MN", "MP"}
    assert cdl.sizes("csa_sum_dr")["MF"] == (890, 130)


def test_shared_size():
    schematic = cdl.cell("csa_sum_dr")
    assert schematic.shared_size("MNT", "MNF") == (300, 130)
    assert schematic.shared_size("MF") == (890, 130)


@pytest.mark.parametrize("names", [("MNT", "MIT"), ("MIT", "MNT")])
def test_shared_size_of_unlike_devices(names):
    with pytest.raises(cdl.CdlError, match="drawn alike but differ in size"):
        cdl.cell("csa_sum_dr").shared_size(*names)


def test_shared_size_of_a_missing_device():
    with pytest.raises(cdl.CdlError, match="no device MX9"):
        cdl.cell("csa_sum_dr").shared_size("MNT", "MX9")
