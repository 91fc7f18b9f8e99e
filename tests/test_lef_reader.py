from pathlib import Path

import pytest

from eddy_rows import lef

ROOT = Path(__file__).resolve().parents[1]

# Metal2 over both access points of A, (0.48, 1.26) and (0.48, 1.68), and M2.b clear of Y at x = 0.96
OBS = ["  OBS", "    LAYER Metal2 ;", "      RECT 0.300 1.000 0.500 2.000 ;", "  END"]


def inv_1(obs=OBS, old=None, new=None):
    text = (ROOT / "lef/inv_1.lef").read_text()
    text = text.replace("END inv_1\n", "\n".join(obs) + "\nEND inv_1\n")
    if old is not None:
        assert old in text
        text = text.replace(old, new)
    return text


def refused(text, match):
    with pytest.raises(lef.LefError, match=match):
        lef.pin_access(text, "inv_1")
    with pytest.raises(lef.LefError, match=match):
        lef.blocked_pins(text, "inv_1")


@pytest.mark.parametrize("path", sorted((ROOT / "lef").glob("*.lef")), ids=lambda path: path.stem)
def test_committed_views_read(path):
    lef.pin_access(path.read_text(), path.stem)


def test_metal2_blocks_a():
    # every case below breaks this text, and a reader that drops the OBS or the PIN would let A pass
    assert lef.blocked_pins(inv_1(), "inv_1") == ["A"]


@pytest.mark.parametrize("line", ["    OBS", "  OBS ", "\tOBS"])
def test_obs_out_of_place(line):
    refused(inv_1([line] + OBS[1:]), "1 OBS lines but 0 OBS")


@pytest.mark.parametrize("line", ["    LAYER Metal2 SPACING 0.2 ;", "    LAYER Metal2 DESIGNRULEWIDTH 0.2 ;",
                                  "    LAYER Metal2;", "    LAYER Metal2 ; "])
def test_layer_line_with_more(line):
    refused(inv_1([OBS[0], line] + OBS[2:]), "cannot read 'LAYER Metal2")


def test_polygon_under_a_layer():
    polygon = "      POLYGON 0.300 1.000 0.500 1.000 0.500 2.000 0.300 2.000 ;"
    refused(inv_1(OBS[:2] + [polygon] + OBS[3:]), "cannot read 'POLYGON")


@pytest.mark.parametrize("rect", ["RECT 0.300 1.000 0.500 2.000 0.100 ;", "RECT 0.300 1.000 0.500 ;",
                                  "RECT 0.300 1.000 0.500 2.000e0 ;", "RECT MASK 1 0.300 1.000 0.500 2.000 ;"])
def test_rect_that_is_not_whole(rect):
    refused(inv_1(OBS[:2] + ["      " + rect] + OBS[3:]), "cannot read RECT")


def test_rect_ahead_of_the_layer():
    refused(inv_1([OBS[0], OBS[2], OBS[1], OBS[3]]), "RECT before any LAYER")


def test_second_layer_keeps_the_first():
    # a Metal1 statement after the Metal2 rect must not hide it
    text = inv_1(OBS[:3] + ["    LAYER Metal1 ;", "      RECT 1.200 1.000 1.300 1.100 ;", OBS[3]])
    assert lef.blocked_pins(text, "inv_1") == ["A"]


@pytest.mark.parametrize("old, new, match", [("  END A\n", "  END A \n", "PIN ... END block of A"),
                                             ("\n  END\nEND inv_1", "\n  END \nEND inv_1", "1 OBS lines but 0 OBS")])
def test_end_with_trailing_space(old, new, match):
    refused(inv_1(old=old, new=new), match)


@pytest.mark.parametrize("old, new", [("  PIN A\n", "  PIN A \n"), ("  END A\n", "  END Y\n"),
                                      ("  PIN A\n", "   PIN A\n")])
def test_pin_names_differ(old, new):
    refused(inv_1(old=old, new=new), "PIN ... END block of A")


def test_pin_given_twice():
    text = inv_1()
    block = text[text.index("  PIN A\n"):text.index("  PIN Y\n")]
    refused(text.replace(block, block + block), "more than one PIN A")


A_PORT = "    PORT\n      LAYER Metal1 ;\n        RECT 0.400 1.180 0.560 1.780 ;\n    END\n"


@pytest.mark.parametrize("new, match", [(A_PORT.replace("    PORT", "      PORT"), "cannot read 'PORT'"),
                                        (A_PORT.replace("    END", "    END "), "PORT without END"),
                                        ("    CAPACITANCE 0.01 ;\n" + A_PORT, "cannot read 'CAPACITANCE")])
def test_pin_body_out_of_place(new, match):
    refused(inv_1(old=A_PORT, new=new), match)
