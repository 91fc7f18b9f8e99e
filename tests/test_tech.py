import re
from pathlib import Path

from tech import gen_rules, gen_tech
from tech import template as t

FOLDER = Path(gen_tech.__file__).parent


def test_site_lef_is_up_to_date():
    assert (FOLDER / "eddy_site.lef").read_text() == gen_tech.site_lef()


def test_tracks_are_up_to_date():
    assert (FOLDER / "tracks.tcl").read_text() == gen_tech.tracks()


def test_site_size():
    assert "  SIZE 0.48 BY 2.94 ;" in gen_tech.site_lef().splitlines()


def test_tracks_follow_table_pitches():
    # the tracks file is written from the Metal1 and Metal2 pitches only, so we check that every
    # layer's pitch in its preferred direction still equals the table's pitch for that layer
    lef_text = (gen_rules.kit_root() / gen_rules.TECH_LEF).read_text()
    lines = re.findall(r"make_tracks (\S+) -x_offset 0 -x_pitch (\S+) -y_offset 0 -y_pitch (\S+)", gen_tech.tracks())
    assert [layer for layer, _, _ in lines] == gen_rules.ROUTING_LAYERS
    for layer, x_pitch, y_pitch in lines:
        block = re.search(rf"LAYER {layer}\b(.*?)END {layer}", lef_text, re.S)[1]
        direction = re.search(r"DIRECTION\s+(\w+)", block)[1]
        pitch = float(y_pitch if direction == "HORIZONTAL" else x_pitch)
        assert pitch == t.TABLE["pitch"][layer], layer
