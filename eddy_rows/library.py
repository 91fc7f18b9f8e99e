"""The cells of the eddy-rows library, read from cells/CELL/cell.toml and CELL.cdl, and its corners."""
import argparse
import functools
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from eddy_rows import cdl

ROOT = Path(__file__).resolve().parents[1]
CELLS_DIR = ROOT / "cells"
LIMITS_FILE = ROOT / "signoff" / "eddy_rows.limits.toml"
SIGNOFF_FILE = ROOT / "signoff" / "eddy_rows.toml"
DESCRIPTION = "cell.toml"

# cells are listed by role in this order, then by name
ROLES = ("tap", "filler", "logic", "domino", "dynamic")
KEYS = {"role", "function", "precharge", "legal"}
NAME = re.compile(r"[A-Za-z_]\w*")
# a pair is written !(X_T & X_F), which allows the spacer, or (X_T ^ X_F), which allows valid codes only
RAIL_PAIR = re.compile(r"!\(\s*(\w+)\s*&\s*(\w+)\s*\)|\(\s*(\w+)\s*\^\s*(\w+)\s*\)")


class LibraryError(Exception):
    pass


@dataclass(frozen=True)
class Port:
    name: str
    direction: str
    function: str = ""


@dataclass(frozen=True)
class Cell:
    """A domino or dynamic cell evaluates while its `precharge` pin is high. Its `rails` are the (true,
    false) input pairs, each of which holds a valid code or the spacer. The outputs of a domino cell
    are low while it precharges, those of a dynamic cell are its precharged nodes and stay high."""
    name: str
    ports: tuple
    role: str = "logic"
    precharge: str = ""
    rails: tuple = ()
    precharge_expression: str = ""
    legal: str = ""

    @property
    def precharged(self):
        return self.role in ("domino", "dynamic")

    def inputs(self):
        return [port.name for port in self.ports if port.direction == "input"]

    def outputs(self):
        return [port for port in self.ports if port.direction == "output"]

    def supplies(self):
        return [port.name for port in self.ports if port.direction == "inout"]


@dataclass(frozen=True)
class Corner:
    name: str
    models: str
    vdd: float
    temp: float


def names_in(expression):
    return set(NAME.findall(expression))


def precharge_pin(expression, inputs, where):
    found = re.fullmatch(r"\s*!\s*(\w+)\s*", expression)
    if not found or found[1] not in inputs:
        raise LibraryError(f"{where}: precharge must read !PIN for an input PIN, not {expression!r}")
    return found[1]


def rail_pairs(expression, inputs, where, precharge=None):
    """(true, false) pairs of a legal expression written as !(X_T & X_F) & (Y_T ^ Y_F) ..., or for a
    dynamic cell as !PE | (X_T ^ X_F) & ..., which allows any code while it precharges."""
    if precharge is not None:
        found = re.fullmatch(rf"\s*!\s*{re.escape(precharge)}\s*\|(.*)", expression)
        if not found:
            raise LibraryError(f"{where}: legal of a dynamic cell must start with !{precharge} |, "
                               f"not {expression!r}")
        expression = found[1]
    terms = [term.strip() for term in re.split(r"&(?![^()]*\))", expression)]
    pairs = []
    for term in terms:
        found = RAIL_PAIR.fullmatch(term)
        if not found:
            raise LibraryError(f"{where}: cannot read {term!r} of legal as !(TRUE & FALSE) or (TRUE ^ FALSE)")
        pairs.append((found[1], found[2]) if found[1] else (found[3], found[4]))
    used = [name for pair in pairs for name in pair]
    if len(set(used)) != len(used) or not set(used) <= set(inputs):
        raise LibraryError(f"{where}: legal must pair distinct inputs, not {expression!r}")
    return tuple(pairs)


def read_cell(folder):
    """One cell from its folder: the description and the subcircuit of the same name."""
    folder = Path(folder)
    name, path = folder.name, folder / DESCRIPTION
    try:
        description = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise LibraryError(f"cannot read {path}: {error}") from error
    try:
        schematic = cdl.cell(name, folder.parent)
    except cdl.CdlError as error:
        raise LibraryError(str(error)) from error

    unknown = set(description) - KEYS
    if unknown:
        raise LibraryError(f"{path}: unknown keys {' '.join(sorted(unknown))}")
    role = description.get("role")
    if role not in ROLES:
        raise LibraryError(f"{path}: role must be one of {', '.join(ROLES)}, not {role!r}")

    # ports from the PININFO, functions from the description
    directions = {port: cdl.DIRECTIONS[letter] for port, letter in schematic.directions.items()}
    inputs = [port for port, direction in directions.items() if direction == "input"]
    functions = description.get("function", {})
    outputs = [port for port, direction in directions.items() if direction == "output"]
    if not isinstance(functions, dict) or sorted(functions) != sorted(outputs):
        raise LibraryError(f"{path}: [function] must give exactly the outputs {' '.join(outputs) or '(none)'}")
    for output, function in functions.items():
        if not isinstance(function, str) or not names_in(function) <= set(inputs):
            raise LibraryError(f"{path}: function of {output} must be a string over the inputs")
    ports = tuple(Port(port, direction, functions.get(port, "")) for port, direction in directions.items())

    # precharge and legal belong to domino cells only
    precharge, legal = description.get("precharge", ""), description.get("legal", "")
    precharged = role in ("domino", "dynamic")
    if not isinstance(precharge, str) or not isinstance(legal, str):
        raise LibraryError(f"{path}: precharge and legal must be strings")
    if precharged and not (precharge and legal) or not precharged and (precharge or legal):
        raise LibraryError(f"{path}: a domino or dynamic cell needs precharge and legal, and other cells "
                           "take neither")
    if not precharged:
        return Cell(name, ports, role)
    pin = precharge_pin(precharge, inputs, path)
    pairs = rail_pairs(legal, inputs, path, pin if role == "dynamic" else None)
    return Cell(name, ports, role, pin, pairs, precharge, legal)


def read_cells(cells=CELLS_DIR):
    """{name: Cell} for every folder of `cells` that holds cell.toml and CELL.cdl, by role, then name."""
    if not Path(cells).is_dir():
        raise LibraryError(f"no folder {cells}")
    found = []
    for folder in sorted(Path(cells).iterdir()):
        has = [(folder / DESCRIPTION).is_file(), (folder / f"{folder.name}.cdl").is_file()]
        if all(has):
            found.append(read_cell(folder))
        elif any(has):
            raise LibraryError(f"{folder} needs both {DESCRIPTION} and {folder.name}.cdl")
    if not found:
        raise LibraryError(f"no cells in {cells}")
    found.sort(key=lambda cell: (ROLES.index(cell.role), cell.name))
    return {cell.name: cell for cell in found}


@functools.cache
def cells():
    return read_cells()


def drawn_cells(cells=CELLS_DIR):
    """The described cells that have a layout generator, in library order."""
    return {name: described for name, described in read_cells(cells).items()
            if (Path(cells) / name / "layout.py").is_file()}


def cell(name):
    if name not in cells():
        raise LibraryError(f"{name} is no cell of {CELLS_DIR}")
    return cells()[name]


def corners(path=LIMITS_FILE):
    """Corners of the locked specification, each with its cornerMOSlv section."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise LibraryError(f"cannot read the corners from {path}: {error}") from error
    found = []
    for entry in data.get("corner", []):
        try:
            found.append(Corner(entry["name"], f"mos_{entry['process']}", float(entry["vdd"]), float(entry["temp"])))
        except (KeyError, TypeError, ValueError) as error:
            raise LibraryError(f"{path}: corner {entry} lacks name, process, vdd or temp") from error
    if not found:
        raise LibraryError(f"{path} names no corner")
    return found


def signoff_differences(config, library, corner_names=None):
    """Where a sign-off configuration (parsed TOML) disagrees with the cell descriptions and corners."""
    def unmatched(names, among, message):
        return [message.format(name) for name in names if name not in among]

    problems = []
    if corner_names is not None:
        given = [entry.get("name") for entry in config.get("corner", [])]
        problems += unmatched(corner_names, given, "corner {} of the specification has no [[corner]] with its Liberty")
        problems += unmatched(given, corner_names, "[[corner]] {} is no corner of the specification")
    listed = config.get("library", {}).get("cells", [])
    problems += unmatched(library, listed, "{} has a cell folder but is not in [library] cells")
    problems += unmatched(listed, library, "{} is in [library] cells but has no cell folder")
    if len(set(listed)) != len(listed):
        problems.append("[library] cells names a cell twice")

    entries = {}
    for entry in config.get("cell", []):
        if entry.get("name") in entries:
            problems.append(f"[[cell]] {entry.get('name')} is given twice")
        entries[entry.get("name")] = entry
    for name, described in library.items():
        entry = entries.pop(name, {})
        for key, value in (("precharge", described.precharge_expression), ("legal", described.legal)):
            if entry.get(key, "") != value:
                problems.append(f"{name}: {key} is {entry.get(key, '')!r} in the sign-off but {value!r} "
                                f"in its {DESCRIPTION}")
    for name in entries:
        problems.append(f"[[cell]] {name} is no cell of the library")
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m eddy_rows.library",
                                     description="Print the corner names of the specification, one a line.")
    parser.add_argument("what", choices=["corners"])
    parser.add_argument("--limits", type=Path, default=LIMITS_FILE, help="specification with the corners")
    args = parser.parse_args(argv)
    try:
        names = [corner.name for corner in corners(args.limits)]
    except LibraryError as error:
        sys.exit(f"library: {error}")
    print("\n".join(names))


if __name__ == "__main__":
    main()
