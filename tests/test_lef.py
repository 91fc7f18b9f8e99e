import importlib.util
import re
from pathlib import Path

import klayout.db as db
import pytest

from eddy_rows import cdl, lef, library
from eddy_rows.draw import LAYERS
from tech import template as t

ROOT = Path(__file__).resolve().parents[1]
CDL = """.SUBCKT probe A B
*.PININFO A:I B:O
.ENDS
"""


def write_gds(path, metal1=(), labels=(), boundary=(0, 0, 960, 2940), shapes=()):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("probe")
    for box in metal1:
        cell.shapes(layout.layer(*LAYERS["Metal1"])).insert(db.Box(*box))
    for layer, box in shapes:
        cell.shapes(layout.layer(*LAYERS[layer])).insert(db.Box(*box))
    for name, x, y in labels:
        cell.shapes(layout.layer(*LAYERS["Metal1.text"])).insert(db.Text(name, db.Trans(x, y)))
    if boundary:
        cell.shapes(layout.layer(*LAYERS["prBoundary"])).insert(db.Box(*boundary))
    layout.write(str(path))
    return path


A_BOX, B_BOX = (160, 800, 320, 2200), (640, 800, 800, 2200)
GOOD = {"metal1": [A_BOX, B_BOX], "labels": [("A", 240, 1500), ("B", 720, 1500)]}


def parse(text):
    """{(owner, layer): [box in nm]} where owner is a pin name or OBS."""
    found, owner, layer, port = {}, None, None, False
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["PIN"]:
            owner = words[1]
        elif words == ["PORT"]:
            port = True
        elif words == ["OBS"]:
            owner = "OBS"
        elif words[:1] == ["LAYER"]:
            layer = words[1]
        elif words[:1] == ["RECT"]:
            assert owner and layer, line
            box = db.Box(*(round(float(word) * 1000) for word in words[1:5]))
            found.setdefault((owner, layer), []).append(box)
        elif words == ["END"]:
            owner, port = (owner, False) if port else (None, False)
        elif words[:1] == ["END"] and words[1:] == [owner]:
            owner = None
    return found


# small cases

def test_good_case(tmp_path):
    shapes = parse(lef.abstract(write_gds(tmp_path / "probe.gds", **GOOD), CDL))
    assert shapes == {("A", "Metal1"): [db.Box(*A_BOX)], ("B", "Metal1"): [db.Box(*B_BOX)]}


def test_label_on_no_metal1(tmp_path):
    gds = write_gds(tmp_path / "probe.gds", [A_BOX, B_BOX], [("A", 240, 1500), ("B", 480, 1500)])
    with pytest.raises(lef.LefError, match="on no Metal1"):
        lef.abstract(gds, CDL)


def test_port_without_label(tmp_path):
    gds = write_gds(tmp_path / "probe.gds", [A_BOX, B_BOX], [("A", 240, 1500)])
    with pytest.raises(lef.LefError, match="port B has no Metal1 label"):
        lef.abstract(gds, CDL)


def test_label_that_is_no_port(tmp_path):
    gds = write_gds(tmp_path / "probe.gds", [A_BOX, B_BOX, (400, 800, 560, 2200)],
                    GOOD["labels"] + [("C", 480, 1500)])
    with pytest.raises(lef.LefError, match="label C is no port"):
        lef.abstract(gds, CDL)


def test_ports_sharing_metal1(tmp_path):
    gds = write_gds(tmp_path / "probe.gds", [A_BOX, B_BOX, (160, 800, 800, 960)], GOOD["labels"])
    with pytest.raises(lef.LefError, match="shares Metal1"):
        lef.abstract(gds, CDL)


def test_cdl_without_pininfo(tmp_path):
    gds = write_gds(tmp_path / "probe.gds", **GOOD)
    with pytest.raises(lef.LefError, match="PININFO"):
        lef.abstract(gds, ".SUBCKT probe A B\n.ENDS\n")


def test_cdl_without_subcircuit(tmp_path):
    gds = write_gds(tmp_path / "probe.gds", **GOOD)
    with pytest.raises(lef.LefError, match="no subcircuit"):
        lef.abstract(gds, CDL.replace("probe", "other"))


@pytest.mark.parametrize("role, line", [("logic", "CLASS CORE ;"), ("domino", "CLASS CORE ;"),
                                        ("tap", "CLASS CORE WELLTAP ;"), ("filler", "CLASS CORE SPACER ;")])
def test_class_from_role(tmp_path, role, line):
    text = lef.abstract(write_gds(tmp_path / "probe.gds", **GOOD), CDL, role=role)
    assert f"  {line}" in text.splitlines()


@pytest.mark.parametrize("boundary", [(5, 0, 965, 2940), (0, 5, 960, 2945), (-5, 0, 955, 2940), None])
def test_boundary_off_the_origin(tmp_path, boundary):
    gds = write_gds(tmp_path / "probe.gds", **GOOD, boundary=boundary)
    with pytest.raises(lef.LefError, match="prBoundary"):
        lef.abstract(gds, CDL)


# gate areas

def antenna(text):
    """{pin: ANTENNAGATEAREA as written} of the pins that state one."""
    found = {}
    for pin, body in re.findall(r"^  PIN (\S+)\n(.*?)^  END \1$", text, re.M | re.S):
        lines = [line.strip() for line in body.splitlines() if "ANTENNA" in line]
        if lines:
            assert lines[0] == "ANTENNAMODEL OXIDE1 ;" and len(lines) == 2, lines
            found[pin] = re.fullmatch(r"ANTENNAGATEAREA ([0-9.]+) LAYER Metal1 ;", lines[1])[1]
    return found


# A's contact lands on a poly pad whose column crosses the active: W = 0.40 um, L = 0.15 um
ACTIVE = ("Activ", (360, 300, 900, 700))
PAD = ("GatPoly", (140, 840, 710, 1080))
CONTACT = ("Cont", (160, 860, 320, 1020))


def column(bottom):
    return "GatPoly", (560, bottom, 710, 1080)


# the same pad reached from A over Metal2 and a Metal1 island
ISLAND = [("Cont", (380, 860, 540, 1020)), ("Metal1", (360, 820, 560, 1060)), ("Via1", (400, 900, 520, 1020)),
          ("Metal2", (160, 880, 560, 2040)), ("Via1", (180, 1900, 300, 2020))]


@pytest.mark.parametrize("bottom", [120, 300])
def test_one_gate(tmp_path, bottom):
    # 0.40 x 0.15 = 0.0600 um2, with the column past the active or flush with its edge
    gds = write_gds(tmp_path / "probe.gds", **GOOD, shapes=[ACTIVE, PAD, CONTACT, column(bottom)])
    assert antenna(lef.abstract(gds, CDL)) == {"A": "0.0600"}


@pytest.mark.parametrize("island, expected", [(ISLAND, {"A": "0.0600"}), (ISLAND[:-1], {})])
def test_gate_over_metal2(tmp_path, island, expected):
    # without the Via1 on A the pad is on a net of its own
    gds = write_gds(tmp_path / "probe.gds", **GOOD, shapes=[ACTIVE, PAD, column(120)] + island)
    assert antenna(lef.abstract(gds, CDL)) == expected


def test_no_gate_no_statement(tmp_path):
    # B reaches nothing and states nothing, as in the kit
    text = lef.abstract(write_gds(tmp_path / "probe.gds", **GOOD), CDL)
    assert antenna(text) == {} and "ANTENNA" not in text


@pytest.mark.parametrize("bottom, match", [(700, "crosses no Activ"), (305, "does not cut")])
def test_poly_that_makes_no_gate(tmp_path, bottom, match):
    # the column ends on the active edge, or 5 nm short of crossing it
    gds = write_gds(tmp_path / "probe.gds", **GOOD, shapes=[ACTIVE, PAD, CONTACT, column(bottom)])
    with pytest.raises(lef.LefError, match=match):
        lef.abstract(gds, CDL)


def test_gate_area_label_off_metal1(tmp_path):
    layout = db.Layout()
    layout.read(str(write_gds(tmp_path / "probe.gds", **GOOD)))
    with pytest.raises(lef.LefError, match="on no net"):
        lef.gate_areas(layout, layout.top_cell(), {"A": [db.Point(480, 1500)]})


def schematic_gate_areas(cell):
    """{pin: sum of W x L, in nm2, of the transistors gated by that pin} from the CDL."""
    subcircuit = cdl.cell(cell)
    areas = {}
    for device in subcircuit.devices:
        gate = device.nets[1]
        if device.name[0].upper() == "M" and gate in subcircuit.ports and gate not in lef.USES:
            areas[gate] = areas.get(gate, 0) + device.w * device.l
    return areas


# inv_1

@pytest.fixture(scope="module")
def inv_1(tmp_path_factory):
    spec = importlib.util.spec_from_file_location("inv_1_layout", ROOT / "cells/inv_1/layout.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    gds = tmp_path_factory.mktemp("inv_1") / "inv_1.gds"
    module.build().write(gds)
    text = lef.abstract(gds, (ROOT / "cells/inv_1/inv_1.cdl").read_text())
    return text, parse(text)


def test_inv_1_size(inv_1):
    text, _ = inv_1
    assert "  SIZE 1.440 BY 2.940 ;" in text.splitlines()


@pytest.mark.parametrize("pin", ["A", "Y"])
def test_inv_1_pin_access(inv_1, pin):
    _, shapes = inv_1
    boxes = shapes[(pin, "Metal1")]
    # inner columns of a three-site cell
    points = [db.Point(t.column_x(i), t.track_y(j)) for i in range(1, 3) for j in t.PIN_TRACKS]
    assert any(box.contains(point) for box in boxes for point in points)


def test_inv_1_gate_area(inv_1):
    # MN 0.60 x 0.13 = 0.0780 and MP 0.71 x 0.13 = 0.0923, 0.1703 um2 on A and none on Y
    text, _ = inv_1
    n_device, p_device = cdl.device("inv_1", "MN"), cdl.device("inv_1", "MP")
    assert n_device.w * n_device.l + p_device.w * p_device.l == 170300
    assert antenna(text) == {"A": "0.1703"}


# pin access of the committed views

CELLS = list(library.drawn_cells())


@pytest.mark.parametrize("cell", CELLS)
def test_committed_pins_reach_access_points(cell):
    assert lef.unreachable_pins((ROOT / "lef" / f"{cell}.lef").read_text(), cell) == []


@pytest.mark.parametrize("case", ["inv_1_pin_off_track", "inv_1_pin_off_column"])
def test_pin_just_off_access_points(case):
    # the A pin stops 5 nm short of track 3 and track 4, or starts 5 nm right of column 1
    assert lef.unreachable_pins((ROOT / "tests/cases" / f"{case}.lef").read_text(), "inv_1") == ["A"]


@pytest.mark.parametrize("cell", CELLS)
def test_committed_gate_areas_match_the_schematic(cell):
    # csa_sum_dr's S_T and S_F state the keeper gates they drive
    expected = {pin: lef.um2(area) for pin, area in schematic_gate_areas(cell).items()}
    assert antenna((ROOT / "lef" / f"{cell}.lef").read_text()) == expected


def pin_rect(text, pin):
    return re.search(rf"PIN {pin}\n.*?(RECT [0-9. ]+;)", text, re.S)[1]


def test_pin_check_needs_size_and_rects():
    text = (ROOT / "lef/inv_1.lef").read_text()
    with pytest.raises(lef.LefError, match="SIZE"):
        lef.unreachable_pins(text.replace("  SIZE 1.440 BY 2.940 ;\n", ""), "inv_1")
    with pytest.raises(lef.LefError, match="RECT"):
        lef.unreachable_pins(text.replace(pin_rect(text, "A"), pin_rect(text, "A").rsplit(" ", 2)[0] + " ;"), "inv_1")
    with pytest.raises(lef.LefError, match="MACRO"):
        lef.unreachable_pins(text, "missing_cell")


# Via1 room on the access points

BLOCKED = {}

# cells whose pins take a Via1 only where it breaks M1.b to another net's Metal1
CROWDED = {}

ROOM = {
    "metal2": (lef.blocked_pins, BLOCKED, "reach access points only beside in-cell Metal2"),
    "metal1": (lef.crowded_pins, CROWDED, "take a Via1 only where it breaks M1.b to the Metal1 of the tree's Via1"),
}


def via_cases():
    # a listed cell still runs the check, and a listed pin that starts to pass fails the test
    for layer, (_, listed, reason) in ROOM.items():
        for cell in CELLS:
            marks = [pytest.mark.xfail(strict=True, reason=f"listed miss: {', '.join(listed[cell])} of {cell} "
                                                           f"{reason}")] if cell in listed else []
            yield pytest.param(cell, layer, marks=marks, id=f"{cell}-{layer}")


@pytest.mark.parametrize("cell, layer", list(via_cases()))
def test_committed_pins_take_a_via(cell, layer):
    check, _, _ = ROOM[layer]
    assert check((ROOT / "lef" / f"{cell}.lef").read_text(), cell) == []


@pytest.mark.parametrize("cell", CELLS)
def test_committed_pins_fail_only_as_listed(cell):
    # no pin is clear on each layer at some point but on both at none
    expected = sorted(set(BLOCKED.get(cell, [])) | set(CROWDED.get(cell, [])))
    assert sorted(lef.unusable_pins((ROOT / "lef" / f"{cell}.lef").read_text(), cell)) == expected


def with_metal2(*rects):
    text = (ROOT / "lef/inv_1.lef").read_text()
    lines = "".join(f"      RECT {x1:.3f} {y1:.3f} {x2:.3f} {y2:.3f} ;\n" for x1, y1, x2, y2 in rects)
    return text.replace("END inv_1\n", f"  OBS\n    LAYER Metal2 ;\n{lines}  END\nEND inv_1\n")


@pytest.mark.parametrize("left, blocked", [(0.790, False), (0.785, True)])
def test_metal2_beside_the_pin(left, blocked):
    # A covers (0.48, 1.26) and (0.48, 1.68); Via1_XY fits when the Metal2 starts 0.10 + 0.21 to
    # the right of 0.48, Via1_XX only from 0.835
    assert ("A" in lef.blocked_pins(with_metal2((left, 0.0, left + 0.2, 2.94)), "inv_1")) == blocked


@pytest.mark.parametrize("bottom, blocked", [(1.990, False), (1.985, True)])
def test_metal2_above_the_pin(bottom, blocked):
    # Metal2 up to 1.00 leaves (0.48, 1.68) alone; above it Via1_XX fits when the Metal2 starts
    # 0.10 + 0.21 above 1.68, Via1_XY only from 2.035
    text = with_metal2((0.0, 0.0, 1.44, 1.0), (0.0, bottom, 1.44, bottom + 0.2))
    assert ("A" in lef.blocked_pins(text, "inv_1")) == blocked


def test_via_check_reads_only_whole_rects():
    text = with_metal2((0.79, 0.0, 0.99, 2.94)).replace("RECT 0.790 0.000 0.990 2.940 ;", "RECT 0.790 0.000 0.990 ;")
    with pytest.raises(lef.LefError, match="RECT"):
        lef.blocked_pins(text, "inv_1")


# Via1 landing on Metal1 of other nets

def case(name):
    return (ROOT / "tests/cases" / f"inv_1_metal1_{name}.lef").read_text()


@pytest.mark.parametrize("name, clear", [("beside_at_space", [(480, 1260), (480, 1680)]),
                                         ("beside_too_close", []),
                                         ("above_at_space", [(480, 1680)]),
                                         ("above_too_close", [])])
def test_metal1_beside_the_landing(name, clear):
    # OBS Metal1 ends 0.18 um left of the Via1_Y* landing (0.375 um) and 0.14 um left of the Via1_X*
    # one, and the VDD stub starts 0.18 um above the Via1_X* landing at 1.68 and 0.14 um above the
    # Via1_Y* one, so each case at the limit passes by one orientation only
    assert lef.pin_access(case(name), "inv_1")["A"].metal1_clear == clear
    assert lef.crowded_pins(case(name), "inv_1") == ([] if clear else ["A"])


def test_own_metal1_does_not_crowd():
    text = (ROOT / "lef/inv_1.lef").read_text()
    assert lef.crowded_pins(text, "inv_1") == []

    # the same rect as OBS is another net
    wide = text.replace("END inv_1\n", f"  OBS\n    LAYER Metal1 ;\n      {pin_rect(text, 'A')}\n  END\nEND inv_1\n")
    assert lef.crowded_pins(wide, "inv_1") == ["A"]


@pytest.mark.parametrize("gap, clear", [(128, True), (127, False)])
def test_metal1_space_is_euclidean(gap, clear):
    # corner to corner, 0.128 um in x and y is 0.181 um apart, 0.127 um is 0.1796 um
    assert lef.euclidean_clear((0, 0, 100, 100), [(100 + gap, 100 + gap, 400, 400)], t.rule("M1.b")) == clear


def test_landings_follow_the_kit():
    # Via1_XY of sg13g2_tech.lef: Metal1 -0.145 -0.105 0.145 0.105, Metal2 -0.1 -0.145 0.1 0.145
    assert lef.VIA1["Via1_XY"] == ((145, 105), (100, 145))
    assert lef.VIA1["Via1_YX"] == ((105, 145), (145, 100))
    assert lef.M1_SHORT == t.LANDING_HALF


def test_clear_on_each_layer_but_not_both():
    # Metal1 leaves A only the access point at 1.68, this Metal2 only the one at 1.26
    text = case("above_at_space").replace("  END\nEND inv_1\n",
                                          "    LAYER Metal2 ;\n      RECT 0.000 1.820 1.440 2.020 ;\n  END\nEND inv_1\n")
    assert lef.crowded_pins(text, "inv_1") == [] and lef.blocked_pins(text, "inv_1") == []
    assert lef.unusable_pins(text, "inv_1") == ["A"]


@pytest.mark.xfail(strict=True, reason="listed miss: the check takes each pin alone, so two pins whose only "
                                       "clear access points share one Metal2 column 0.42 um apart pass it, "
                                       "although no router can use both")
def test_pins_that_can_only_share_one_metal2_column_fail():
    # S_T on track 2 and S_F on track 3 are each clear only at x = 0.96 um
    text = (ROOT / "tests/cases/csa_bit_dr_pair_pins_one_column.lef").read_text()
    assert lef.unusable_pins(text, "csa_bit_dr") != []


@pytest.mark.xfail(strict=True, reason="listed miss: the check takes each pin alone, so two pins that are each clear "
                                       "on the same two Metal2 columns pass it, although OpenROAD's pin access found "
                                       "no pattern for them (DRT-0085)")
def test_pins_that_are_clear_on_the_same_two_columns_fail():
    # A_T on track 4 and A_F on track 5 are each clear at x = 1.44 and 1.92 um
    text = (ROOT / "tests/cases/csa_sum_dr_a_pins_two_columns.lef").read_text()
    access = lef.pin_access(text, "csa_sum_dr")
    for name in ("A_T", "A_F"):
        assert sorted({x for x, _ in set(access[name].metal1_clear) & set(access[name].metal2_clear)}) == [1440, 1920]
    assert lef.unusable_pins(text, "csa_sum_dr") != []
