"""The eddy-rows row template, derived from tech/sg13g2_rules.toml. Lengths are integer nanometres."""
import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

RULES_FILE = Path(__file__).with_name("sg13g2_rules.toml")


def load(path=RULES_FILE):
    data = tomllib.loads(Path(path).read_text())
    for name, entry in data["rule"].items():
        value = entry.get("value")
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ValueError(f"rule {name} has no numeric value")
    return data


TABLE = load()


def nm(value_um):
    return round(value_um * 1000)


def rule(name):
    return nm(TABLE["rule"][name]["value"])


GRID = nm(TABLE["grid"])
M1_PITCH = nm(TABLE["pitch"]["Metal1"])
M2_PITCH = nm(TABLE["pitch"]["Metal2"])

# row and site
TRACKS = 7
HEIGHT = TRACKS * M1_PITCH
SITE = M2_PITCH


def track_y(j):
    return j * M1_PITCH


def column_x(i):
    return i * SITE


# rails: a Via1 landing on track 1 must keep M1.b to the rail
LANDING_HALF = rule("V1.a") // 2 + rule("V1.c")
RAIL_HALF_LIMIT = M1_PITCH - LANDING_HALF - rule("M1.b")
# one grid step of margin on each side, so a landing off by one grid step still clears
RAIL_WIDTH = 2 * (RAIL_HALF_LIMIT - GRID)

# vertical bands
NMOS_BOTTOM = rule("Gat.b") // 2 + rule("Gat.c")
PMOS_TOP = HEIGHT - NMOS_BOTTOM
GATE_PAD = rule("Cnt.a") + 2 * rule("Cnt.d")
GAP = max(rule("NW.d") + rule("NW.c"),
          2 * rule("Cnt.e") + rule("Cnt.a"),
          2 * rule("Gat.d") + GATE_PAD)
BAND = (HEIGHT - 2 * NMOS_BOTTOM - GAP) // 2
NMOS_TOP = NMOS_BOTTOM + BAND
PMOS_BOTTOM = PMOS_TOP - BAND
WELL_EDGE = NMOS_TOP + rule("NW.d")
GATE_ROW = (NMOS_TOP + PMOS_BOTTOM) // 2
NWELL_TOP = PMOS_TOP + rule("NW.c")
PSD_TOP = PMOS_TOP + max(rule("pSD.i"), rule("pSD.c"))

# lowest and highest diffusion contact whose Metal1 end cap clears a rail
CONTACT_LOW = RAIL_WIDTH // 2 + rule("M1.b") + rule("M1.c1") + rule("Cnt.a") // 2
CONTACT_HIGH = HEIGHT - CONTACT_LOW

# side keep-outs, split between neighbours
ACTIVE_SIDE = rule("Act.b") // 2
POLY_SIDE = rule("Gat.b") // 2
M1_SIDE = rule("M1.b") // 2
M2_SIDE = rule("M2.b") // 2 + rule("M2.b") % 2
# wells reach past the side so a lone cell encloses its own devices
NWELL_OVER = rule("NW.c") - ACTIVE_SIDE
PSD_OVER = rule("pSD.c") - ACTIVE_SIDE

# gate pitches along a diffusion strip
L_MIN = rule("Gat.a")
CONTACTED_END = rule("Cnt.c") + rule("Cnt.a") + rule("Cnt.f")
PLAIN_END = rule("Act.c")
CONTACTED_GAP = 2 * rule("Cnt.f") + rule("Cnt.a")
PLAIN_GAP = rule("Gat.b")
BREAK = rule("Act.b")

# pins
PIN_WIDTH = rule("M1.a")
PIN_TRACKS = range(2, 6)


@dataclass
class Strip:
    """One diffusion strip: gate lengths, and for each of the len(gates) + 1 nodes whether it is contacted."""
    gates: list
    contacted: list = field(default_factory=list)

    def __post_init__(self):
        if not self.contacted:
            self.contacted = [True] * (len(self.gates) + 1)
        if len(self.contacted) != len(self.gates) + 1 or not self.gates:
            raise ValueError("a strip has one node more than it has gates")

    def length(self):
        ends = sum(CONTACTED_END if flag else PLAIN_END for flag in (self.contacted[0], self.contacted[-1]))
        gaps = sum(CONTACTED_GAP if flag else PLAIN_GAP for flag in self.contacted[1:-1])
        return ends + gaps + sum(self.gates)


def row_length(strips):
    return sum(strip.length() for strip in strips) + BREAK * (len(strips) - 1)


def least_width(rows):
    """Least cell width in nm for device rows (each a list of strips), side keep-outs included."""
    used = max((row_length(strips) for strips in rows if strips), default=0)
    return used + 2 * ACTIVE_SIDE


def least_sites(rows):
    return max(1, math.ceil(least_width(rows) / SITE))
