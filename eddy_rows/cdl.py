"""Read the cells' CDL: subcircuit ports, PININFO directions and device sizes in nm."""
import re
from dataclasses import dataclass
from pathlib import Path

CELLS_DIR = Path(__file__).resolve().parents[1] / "cells"
DIRECTIONS = {"I": "input", "O": "output", "B": "inout"}
SIZE = re.compile(r"([0-9]*\.?[0-9]+)([un])", re.I)
SCALE = {"u": 1000, "n": 1}


class CdlError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    nets: tuple
    model: str
    w: int | None
    l: int | None
    ng: int = 1


@dataclass(frozen=True)
class Subcircuit:
    name: str
    ports: tuple
    directions: dict
    devices: tuple

    def device(self, name):
        for device in self.devices:
            if device.name.lower() == name.lower():
                return device
        raise CdlError(f"{self.name} has no device {name}")

    def shared_size(self, *names):
        """(w, l) in nm of devices that are drawn alike, which must agree."""
        sizes = {(self.device(name).w, self.device(name).l) for name in names}
        if len(sizes) != 1:
            raise CdlError(f"{self.name}: {', '.join(names)} are drawn alike but differ in size: {sorted(sizes)}")
        return sizes.pop()


def statements(text):
    """(line number, line) with '+' lines joined to the line before, which may be a *.PININFO comment."""
    joined = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+"):
            if not joined:
                raise CdlError(f"line {number}: continuation with no line before it")
            joined[-1] = (joined[-1][0], f"{joined[-1][1]} {line[1:]}")
        elif line.strip():
            joined.append((number, line))
    return joined


def length_nm(key, parameters, where):
    if key not in parameters:
        return None
    value = parameters[key]
    found = SIZE.fullmatch(value)
    if not found:
        raise CdlError(f"{where}: cannot read the size {key}={value}, which needs a number and u or n")
    size = float(found[1]) * SCALE[found[2].lower()]
    if abs(size - round(size)) > 1e-6 or round(size) <= 0:
        raise CdlError(f"{where}: size {key}={value} is not a positive whole number of nm")
    return round(size)


def read_device(words, where):
    positional = [word for word in words if "=" not in word]
    pairs = [word.lower().split("=", 1) for word in words if "=" in word]
    parameters = dict(pairs)
    if len(positional) < 3:
        raise CdlError(f"{where}: device {words[0]} has no nets and model")
    where = f"{where}: {positional[0]}"
    if len(parameters) != len(pairs):
        raise CdlError(f"{where} gives a parameter twice")
    w, l = length_nm("w", parameters, where), length_nm("l", parameters, where)
    if positional[0][0].upper() == "M" and (w is None or l is None):
        raise CdlError(f"{where} is a transistor without w= or l=")
    try:
        fingers = int(parameters.get("ng", "1"))
    except ValueError:
        fingers = 0
    if fingers < 1:
        raise CdlError(f"{where}: cannot read ng={parameters['ng']}")
    return Device(positional[0], tuple(positional[1:-1]), positional[-1], w, l, fingers)


def parse(text, source="CDL"):
    """{name: Subcircuit} of every subcircuit in the text."""
    found, current = {}, None
    for number, line in statements(text):
        where = f"{source}:{number}"
        words = line.split()
        keyword = words[0].upper()
        if keyword == ".SUBCKT":
            if current:
                raise CdlError(f"{where}: .SUBCKT inside {current['name']}")
            if len(words) < 2:
                raise CdlError(f"{where}: .SUBCKT without a name")
            ports = tuple(word for word in words[2:] if "=" not in word)
            current = {"name": words[1], "ports": ports, "info": [], "devices": [], "where": where}
        elif keyword == ".ENDS":
            if not current:
                raise CdlError(f"{where}: .ENDS outside a subcircuit")
            found[current["name"]] = finish(current)
            current = None
        elif keyword == "*.PININFO":
            if not current:
                raise CdlError(f"{where}: *.PININFO outside a subcircuit")
            current["info"] += words[1:]
        elif line.startswith("*") or keyword.startswith("."):
            continue
        elif current:
            current["devices"].append(read_device(words, where))
    if current:
        raise CdlError(f"{source}: subcircuit {current['name']} has no .ENDS")
    return found


def finish(current):
    name, ports, where = current["name"], current["ports"], current["where"]
    if not current["info"]:
        raise CdlError(f"{where}: subcircuit {name} has no *.PININFO line")
    directions = {}
    for word in current["info"]:
        pin, _, letter = word.rpartition(":")
        if not pin or letter.upper() not in DIRECTIONS or pin in directions:
            raise CdlError(f"{where}: cannot read PININFO entry {word} of {name}")
        directions[pin] = letter.upper()
    if sorted(directions) != sorted(ports) or len(set(ports)) != len(ports):
        raise CdlError(f"{where}: PININFO of {name} names {' '.join(sorted(directions))} "
                       f"but the ports are {' '.join(sorted(ports))}")
    names = [device.name.lower() for device in current["devices"]]
    if len(set(names)) != len(names):
        raise CdlError(f"{where}: {name} has two devices of the same name")
    return Subcircuit(name, ports, {port: directions[port] for port in ports}, tuple(current["devices"]))


def subcircuit(path, name):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise CdlError(f"cannot read {path}: {error}") from error
    found = parse(text, str(path))
    if name not in found:
        raise CdlError(f"{path} has no subcircuit {name}")
    return found[name]


def cell(name, cells=CELLS_DIR):
    """The subcircuit of a cell from cells/NAME/NAME.cdl."""
    return subcircuit(Path(cells) / name / f"{name}.cdl", name)


def device(cell_name, name, cells=CELLS_DIR):
    """One device of a cell's schematic, with w and l in nm."""
    return cell(cell_name, cells).device(name)


def sizes(cell_name, cells=CELLS_DIR):
    """{device name: (w, l)} in nm for a cell's schematic."""
    return {device.name: (device.w, device.l) for device in cell(cell_name, cells).devices}
