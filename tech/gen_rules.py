"""Write tech/sg13g2_rules.toml from the rule values that the kit's KLayout DRC deck reads."""
import json
import os
import re
import sys
from pathlib import Path

DRC = Path("ihp-sg13g2/libs.tech/klayout/tech/drc")
VALUES = DRC / "rule_decks/sg13g2_tech_default.json"
MAXIMAL = DRC / "rule_decks/sg13g2_maximal.drc"
DOCS = [DRC / "docs/main_rules.md", DRC / "docs/extra_rules.md"]
TECH_LEF = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef")

# rule groups: prefix in the rule names, prefix of the keys in the values file
GROUPS = {"NW": "NW", "Act": "Act", "Gat": "Gat", "pSD": "pSD", "Cnt": "Cnt",
          "M1": "M1", "M2": "Mn", "V1": "V1", "LU": "LU"}

RULES = [
    "NW.a", "NW.c", "NW.d", "NW.e",
    "Act.a", "Act.b", "Act.c", "Act.d",
    "Gat.a", "Gat.b", "Gat.c", "Gat.d", "Gat.e",
    "pSD.a", "pSD.b", "pSD.c", "pSD.c1", "pSD.d", "pSD.d1", "pSD.i", "pSD.j", "pSD.k",
    "Cnt.a", "Cnt.b", "Cnt.c", "Cnt.d", "Cnt.e", "Cnt.f", "Cnt.g1", "Cnt.g2",
    "M1.a", "M1.b", "M1.c", "M1.c1", "M1.d",
    "V1.a", "V1.b", "V1.c", "V1.c1",
    "M2.a", "M2.b", "M2.c", "M2.c1", "M2.d",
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


def pitches(lef_text):
    found = {}
    for layer in ROUTING_LAYERS:
        block = re.search(rf"LAYER {layer}\b(.*?)END {layer}", lef_text, re.S)
        if not block or not (pitch := re.search(r"\bPITCH\s+([0-9.]+)", block[1])):
            raise SystemExit(f"no PITCH for {layer} in the technology LEF")
        found[layer] = float(pitch[1])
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


if __name__ == "__main__":
    out = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).with_name("sg13g2_rules.toml")
    out.write_text(render(table(kit_root())))
