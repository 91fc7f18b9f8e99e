import importlib.util
import re
from pathlib import Path

import pytest

from eddy_rows import cdl, lef
from tech import template as t

CELL = Path(__file__).resolve().parents[1] / "cells/pp_and_st"


@pytest.fixture(scope="module")
def view(tmp_path_factory):
    # the LEF of the generator as it stands, not the committed one
    spec = importlib.util.spec_from_file_location("pp_and_st_layout", CELL / "layout.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    gds = tmp_path_factory.mktemp("pp_and_st") / "pp_and_st.gds"
    module.build().write(gds)
    return lef.abstract(gds, (CELL / "pp_and_st.cdl").read_text())


def test_five_sites(view):
    assert lef.macro_size(view, "pp_and_st") == (5 * t.SITE, t.HEIGHT)


def test_pins_take_a_via(view):
    assert lef.unreachable_pins(view, "pp_and_st") == []
    assert lef.unusable_pins(view, "pp_and_st") == []


def test_gate_areas(view):
    expected = {}
    for device in cdl.cell("pp_and_st").devices:
        gate = device.nets[1]
        expected[gate] = expected.get(gate, 0) + device.w * device.l
    stated = {}
    for pin, body in re.findall(r"^  PIN (\S+)\n(.*?)^  END \1$", view, re.M | re.S):
        area = re.search(r"ANTENNAGATEAREA ([0-9.]+)", body)
        if area:
            stated[pin] = area[1]
    assert stated == {pin: lef.um2(area) for pin, area in expected.items()}
