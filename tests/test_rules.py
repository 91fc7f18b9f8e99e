import re
import tomllib
from pathlib import Path

import pytest

from tech import gen_rules

TABLE = Path(gen_rules.__file__).with_name("sg13g2_rules.toml")
CASES = Path(__file__).with_name("cases")


@pytest.fixture(scope="module")
def committed():
    return TABLE.read_text()


@pytest.fixture(scope="module")
def kit():
    root = gen_rules.kit_root()
    assert (root / gen_rules.VALUES).is_file(), f"no rule values file under {root}"
    return root


def edit(text, rule, field, new):
    """The table text with one field of one rule entry replaced; new=None drops the whole entry."""
    blocks = text.split("\n\n")
    head = f'[rule."{rule}"]'
    index = next(k for k, block in enumerate(blocks) if block.startswith(head))
    if new is None:
        del blocks[index]
    else:
        blocks[index], count = re.subn(rf"^{field} = .*$", f"{field} = {new}", blocks[index], flags=re.M)
        assert count == 1
    return "\n\n".join(blocks)


def only_about(differences, rule):
    return differences and all(f"rule {rule}" in line for line in differences)


# committed table

def test_committed_table_matches_kit(committed, kit):
    assert gen_rules.compare(committed, kit) == []


def test_committed_table_is_up_to_date(committed, kit):
    assert gen_rules.render(gen_rules.table(kit)) == committed


def test_every_entry_has_section_and_about(committed):
    rules = tomllib.loads(committed)["rule"]
    assert set(rules) == set(gen_rules.RULES)
    for name, entry in rules.items():
        assert re.fullmatch(r"[0-9]+\.[0-9]+ \S.*", entry["section"]), name
        assert entry["about"].strip(), name


def test_deck_entry_is_read_from_its_output_line(kit):
    deck = gen_rules.deck_outputs((kit / gen_rules.MAXIMAL).read_text())
    assert deck["M2.c1"][1] == 0.05


# edited tables

def test_missing_entry(committed, kit):
    assert gen_rules.compare(edit(committed, "Cnt.f", "", None), kit) == ["rule Cnt.f is missing"]


@pytest.mark.parametrize("rule, value", [
    ("Cnt.a", 0.165), ("Cnt.a", 0.155),
    ("M2.c1", 0.055), ("M2.c1", 0.045),
])
def test_value_one_grid_step_off(committed, kit, rule, value):
    assert only_about(gen_rules.compare(edit(committed, rule, "value", value), kit), rule)


@pytest.mark.parametrize("layer, value", [("Metal2", 0.485), ("Metal2", 0.475)])
def test_pitch_one_grid_step_off(committed, kit, layer, value):
    text = committed.replace(f"\n{layer} = 0.48\n", f"\n{layer} = {value}\n", 1)
    assert text != committed
    assert gen_rules.compare(text, kit) == [f"pitch {layer}: table {value}, kit 0.48"]


@pytest.mark.parametrize("value", ['"0.16"', "true", '"wide"'])
def test_garbled_value(committed, kit, value):
    assert only_about(gen_rules.compare(edit(committed, "Cnt.a", "value", value), kit), "Cnt.a")


def test_unquoted_text_value(committed, kit):
    differences = gen_rules.compare(edit(committed, "Cnt.a", "value", "wide"), kit)
    assert len(differences) == 1 and "not valid TOML" in differences[0]


def test_wrong_key(committed, kit):
    assert only_about(gen_rules.compare(edit(committed, "Cnt.a", "key", '"Cnt_b"'), kit), "Cnt.a")


def test_unknown_source(committed, kit):
    assert only_about(gen_rules.compare(edit(committed, "Cnt.a", "source", '"nokit"'), kit), "Cnt.a")


def test_empty_section_and_about(committed, kit):
    text = edit(edit(committed, "Cnt.a", "section", '"Cont"'), "Cnt.a", "about", '""')
    assert len(gen_rules.compare(text, kit)) == 2


def test_rule_names_the_kit_does_not_have(committed, kit):
    text = (CASES / "rules_unknown.toml").read_text()
    differences = gen_rules.compare(committed + text, kit)
    names = ("Cnt.z", "M2.z", "Poly.a")
    assert all(any(f"rule {name}" in line for name in names) for line in differences)
    for name in names:
        assert any(f"rule {name}" in line for line in differences), name


@pytest.mark.parametrize("missing", ["VALUES", "MAXIMAL", "TECH_LEF"])
def test_missing_kit_file(committed, kit, tmp_path, missing):
    for name in ("VALUES", "MAXIMAL", "TECH_LEF"):
        if name != missing:
            path = getattr(gen_rules, name)
            (tmp_path / path).parent.mkdir(parents=True, exist_ok=True)
            (tmp_path / path).symlink_to(kit / path)
    differences = gen_rules.compare(committed, tmp_path)
    assert len(differences) == 1
    assert str(getattr(gen_rules, missing)) in differences[0]


def test_garbled_values_file(committed, kit, tmp_path):
    for path in (gen_rules.MAXIMAL, gen_rules.TECH_LEF):
        (tmp_path / path).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / path).symlink_to(kit / path)
    (tmp_path / gen_rules.VALUES).write_text('{"drc_rules": {"grid": 0.005, "Cnt_a": ')
    differences = gen_rules.compare(committed, tmp_path)
    assert len(differences) == 1 and "cannot read" in differences[0]
