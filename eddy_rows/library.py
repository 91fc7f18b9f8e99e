"""The cells of the eddy-rows library and its corners, as the characteriser and the Liberty writer see them."""
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIMITS_FILE = ROOT / "signoff" / "eddy_rows.limits.toml"


class LibraryError(Exception):
    pass


@dataclass(frozen=True)
class Port:
    name: str
    direction: str
    function: str = ""


@dataclass(frozen=True)
class Cell:
    name: str
    ports: tuple
    role: str = "logic"
    precharge: str = ""
    rails: tuple = ()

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


def inputs(*names):
    return tuple(Port(name, "input") for name in names)


SUPPLIES = (Port("VDD", "inout"), Port("VSS", "inout"))

# A domino cell names the pin that evaluates while high as `precharge`, and
# its (true, false) input pairs, which hold a valid code or the spacer, as
# `rails`.
XOR3_TRUE = "A_T&B_F&C_F | A_F&B_T&C_F | A_F&B_F&C_T | A_T&B_T&C_T"
XOR3_FALSE = "A_F&B_F&C_F | A_T&B_T&C_F | A_T&B_F&C_T | A_F&B_T&C_T"

CELLS = {cell.name: cell for cell in (
    Cell("tap_1", SUPPLIES, role="tap"),
    Cell("fill_1", SUPPLIES, role="fill"),
    Cell("inv_1", (*inputs("A"), Port("Y", "output", "!A"), *SUPPLIES)),
    Cell("csa_sum_dr",
         (*inputs("A_T", "A_F", "B_T", "B_F", "C_T", "C_F", "PE"),
          Port("S_T", "output", f"PE & ({XOR3_TRUE})"),
          Port("S_F", "output", f"PE & ({XOR3_FALSE})"),
          *SUPPLIES),
         precharge="PE",
         rails=(("A_T", "A_F"), ("B_T", "B_F"), ("C_T", "C_F"))),
)}


def cell(name):
    if name not in CELLS:
        raise LibraryError(f"{name} is no cell of eddy_rows/library.py")
    return CELLS[name]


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
