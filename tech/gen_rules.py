"""Write tech/sg13g2_rules.toml from the rule values that the kit's KLayout DRC deck reads."""
import json
import math
import os
import re
import sys
import tomllib
from pathlib import Path

DRC = Path("ihp-sg13g2/libs.tech/klayout/tech/drc")
VALUES = DRC / "rule_decks/sg13g2_tech_default.json"
MAXIMAL = DRC / "rule_decks/sg13g2_maximal.drc"
DOCS = [DRC / "docs/main_rules.md", DRC / "docs/extra_rules.md"]
TECH_LEF = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef")

# rule groups: prefix in the rule names, prefix of the keys in the values file
GROUPS = {"NW": "NW", "Act": "Act", "Gat": "Gat", "pSD": "pSD", "Cnt": "Cnt",
          "M1": "M1", "M2": "Mn", "M3": "Mn", "V1": "V1", "V2": "Vn", "LU": "LU"}

RULES = [
    "NW.a", "NW.c", "NW.d", "NW.e",
    "Act.a", "Act.b", "Act.c", "Act.d",
    "Gat.a", "Gat.b", "Gat.c", "Gat.d", "Gat.e",
    "pSD.a", "pSD.b", "pSD.c", "pSD.c1", "pSD.d", "pSD.d1", "pSD.i", "pSD.j", "pSD.k",
    "Cnt.a", "Cnt.b", "Cnt.c", "Cnt.d", "Cnt.e", "Cnt.f", "Cnt.g1", "Cnt.g2",
    "M1.a", "M1.b", "M1.c", "M1.c1", "M1.d",
    "V1.a", "V1.b", "V1.c", "V1.c1",
    "M2.a", "M2.b", "M2.c", "M2.c1", "M2.d",
    "V2.a", "V2.b", "V2.c", "V2.c1",
    "M3.a", "M3.b", "M3.c", "M3.c1", "M3.d",
    "LU.a",
]

ROUTING_LAYERS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]


def kit_root():
    return Path(os.environ["PDK_ROOT"])


def values_key(rule):
    group, letter = rule.split(".", 1)
    return f"{GROUPS[group]}_{letter.replace('.', '_')}"


def deck_outputs(text):
    """{rule: (description, value)} from the maximal deck's output lines that end in '= value'."""
    found = {}
    for name, about in re.findall(r'output\("([^"]+)", "([^"]*)"', text):
        if match := re.search(r"^(.*?)\s*=\s*([0-9.]+)\s*$", about):
            found[name] = (match[1].split(" (")[0].strip(), float(match[2]))
    return found


def descriptions(texts):
    """{rule: description} from the rule tables of the deck's documentation."""
    found = {}
    for text in texts:
        for name, about in re.findall(r"^\|\s*([A-Za-z0-9.]+)\s*\|([^|]*)\|", text, re.M):
            about = re.sub(r"^[0-9.]+\s+" + re.escape(name) + r"\s*", "", about.strip())
            found.setdefault(name, " ".join(about.split()))
    return found


def sections(deck_folder):
    """{values-key prefix: 'N.M Title'} from the header of the deck file that reads that group."""
    found = {}
    for path in sorted(deck_folder.rglob("*.drc")):
        text = path.read_text()
        header = re.search(r"#-+ *([0-9]+\.[0-9]+)\.? +(.+?) +-{3,}", text)
        if not header:
            continue
        for prefix in set(re.findall(r"drc_rules\['([A-Za-z0-9]+)_", text)):
            found.setdefault(prefix, f"{header[1]} {header[2]}")
    return found


def layer_pitch(lef_text, layer):
    block = re.search(rf"LAYER {layer}\b(.*?)END {layer}", lef_text, re.S)
    pitch = block and re.search(r"\bPITCH\s+([0-9.]+)", block[1])
    return float(pitch[1]) if pitch else None


def pitches(lef_text):
    found = {}
    for layer in ROUTING_LAYERS:
        if (pitch := layer_pitch(lef_text, layer)) is None:
            raise SystemExit(f"no PITCH for {layer} in the technology LEF")
        found[layer] = pitch
    return found


def table(root):
    values = json.loads((root / VALUES).read_text())["drc_rules"]
    deck = deck_outputs((root / MAXIMAL).read_text())
    titles = sections(root / DRC / "rule_decks")
    texts = descriptions((root / path).read_text() for path in DOCS)
    rows = []
    for rule in RULES:
        key = values_key(rule)
        about = texts.get(rule) or deck.get(rule, ("", None))[0]
        if key in values:
            rows.append((rule, key, float(values[key]), "values", about))
        elif rule in deck:
            rows.append((rule, "", deck[rule][1], "maximal deck", about))
        else:
            raise SystemExit(f"rule {rule} is in neither the values file nor the maximal deck")
    return {"grid": float(values["grid"]), "rules": rows, "sections": titles,
            "pitch": pitches((root / TECH_LEF).read_text())}


def render(data):
    lines = ["# Written by tech/gen_rules.py from the kit's DRC rule values and technology LEF. Do not edit.",
             f'values = "{VALUES}"', f'deck = "{MAXIMAL}"', f'tech_lef = "{TECH_LEF}"',
             f"grid = {data['grid']}", "", "[pitch]"]
    lines += [f"{layer} = {value}" for layer, value in data["pitch"].items()]
    for rule, key, value, source, about in data["rules"]:
        group = rule.split(".")[0]
        lines += ["", f'[rule."{rule}"]', f"value = {value}", f'source = "{source}"']
        if key:
            lines.append(f'key = "{key}"')
        lines += [f'section = "{data["sections"][GROUPS[group]]}"', f'about = "{about}"']
    return "\n".join(lines) + "\n"


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def mismatch(label, found, expected):
    """One difference line, or None when the table's value equals the kit's."""
    if not is_number(found):
        return f"{label}: {found!r} is not a number"
    if not is_number(expected):
        return f"{label}: the kit gives {expected!r}, not a number"
    if not math.isclose(found, expected, rel_tol=0, abs_tol=1e-9):
        return f"{label}: table {found}, kit {expected}"
    return None


def read_kit(root):
    """(values, deck outputs, technology LEF text, problems); a source that cannot be read is None."""
    problems = []
    sources = {}
    readers = {"values": (VALUES, lambda text: json.loads(text)["drc_rules"]),
               "deck": (MAXIMAL, deck_outputs),
               "tech_lef": (TECH_LEF, lambda text: text)}
    for name, (path, parse) in readers.items():
        try:
            sources[name] = parse((root / path).read_text())
        except (OSError, ValueError, KeyError, TypeError) as error:
            problems.append(f"cannot read {root / path}: {error!r}")
            sources[name] = None
    return sources["values"], sources["deck"], sources["tech_lef"], problems


def entry_differences(name, entry, values, deck):
    label = f"rule {name}"
    found = []
    group = name.split(".")[0]
    if group not in GROUPS:
        found.append(f"{label}: no known rule group {group!r}")
    if not re.fullmatch(r"[0-9]+\.[0-9]+ \S.*", str(entry.get("section", ""))):
        found.append(f"{label}: section {entry.get('section')!r} is not like '5.14 Cont'")
    if not str(entry.get("about", "")).strip():
        found.append(f"{label}: empty about")

    source = entry.get("source")
    if source == "values":
        key = entry.get("key")
        if group in GROUPS and key != values_key(name):
            found.append(f"{label}: key {key!r}, expected {values_key(name)!r}")
        if values is not None:
            if key not in values:
                found.append(f"{label}: the values file has no key {key!r}")
            else:
                found.append(mismatch(label, entry.get("value"), values[key]))
    elif source == "maximal deck":
        if deck is not None:
            if name not in deck:
                found.append(f"{label}: the maximal deck has no output {name!r} with a value")
            else:
                found.append(mismatch(label, entry.get("value"), deck[name][1]))
    else:
        found.append(f"{label}: unknown source {source!r}")
    return [line for line in found if line]


def compare(table_text, root):
    """Differences between a rule table's text and the kit under root, one line each; empty when they agree."""
    try:
        data = tomllib.loads(table_text)
    except tomllib.TOMLDecodeError as error:
        return [f"the table is not valid TOML: {error}"]
    root = Path(root)
    values, deck, lef_text, differences = read_kit(root)

    # header
    for name, path in (("values", VALUES), ("deck", MAXIMAL), ("tech_lef", TECH_LEF)):
        if data.get(name) != str(path):
            differences.append(f"{name} is {data.get(name)!r}, expected {str(path)!r}")
    if values is not None:
        differences.append(mismatch("grid", data.get("grid"), values.get("grid")))

    # pitches
    table_pitch = data.get("pitch", {})
    for layer in ROUTING_LAYERS:
        if layer not in table_pitch:
            differences.append(f"pitch {layer} is missing")
        elif lef_text is not None:
            differences.append(mismatch(f"pitch {layer}", table_pitch[layer], layer_pitch(lef_text, layer)))

    # rules
    rules = data.get("rule", {})
    differences += [f"rule {name} is missing" for name in RULES if name not in rules]
    for name, entry in rules.items():
        differences += entry_differences(name, entry, values, deck)
    return [line for line in differences if line]


if __name__ == "__main__":
    out = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).with_name("sg13g2_rules.toml")
    out.write_text(render(table(kit_root())))
