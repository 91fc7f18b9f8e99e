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
    """A rule in nm, or in nm2 for an area rule."""
    entry = TABLE["rule"][name]
    if "(um2)" in entry.get("about", ""):
        return round(entry["value"] * 1000 * 1000)
    return nm(entry["value"])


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


def floor_grid(value):
    return value // GRID * GRID


# two nMOS strips with a Metal1 pad row each, one free Metal1 wire between the pad rows,
# and one row of gate contacts above them
LOWER_PAD_BOTTOM = RAIL_WIDTH // 2 + rule("M1.b")
# a router's Via1 landing on track 4 must keep M1.b to the upper pads
UPPER_PAD_LIMIT = track_y(4) - LANDING_HALF - rule("M1.b")
PAD_HEIGHT = floor_grid((UPPER_PAD_LIMIT - LOWER_PAD_BOTTOM - 2 * rule("M1.b") - rule("M1.a")) // 2)
LOWER_PAD = (LOWER_PAD_BOTTOM, LOWER_PAD_BOTTOM + PAD_HEIGHT)
WIRE = (LOWER_PAD[1] + rule("M1.b"), LOWER_PAD[1] + rule("M1.b") + rule("M1.a"))
UPPER_PAD = (WIRE[1] + rule("M1.b"), WIRE[1] + rule("M1.b") + PAD_HEIGHT)
GATE_ROW_CONTACT = (UPPER_PAD[1] + rule("M1.b"), UPPER_PAD[1] + rule("M1.b") + rule("Cnt.a"))
GATE_ROW = sum(GATE_ROW_CONTACT) // 2
GATE_PAD = rule("Cnt.a") + 2 * rule("Cnt.d")

# the one NWell and pSD edge sits on the gate-contact row, NW.d and NW.c away from the bands
WELL_EDGE = GATE_ROW
NMOS_BOTTOM = rule("Gat.b") // 2 + rule("Gat.c")
NMOS_TOP = WELL_EDGE - rule("NW.d")
PMOS_BOTTOM = WELL_EDGE + rule("NW.c")
PMOS_TOP = HEIGHT - NMOS_BOTTOM
GAP = PMOS_BOTTOM - NMOS_TOP
NWELL_TOP = PMOS_TOP + rule("NW.c")
PSD_TOP = PMOS_TOP + max(rule("pSD.i"), rule("pSD.c"))

# tree devices are 0.40 um wide in two strips, under the limit that Gat.c and Gat.d leave between them
STRIP_WIDTH = 400
STRIP_LIMIT = floor_grid((NMOS_TOP - NMOS_BOTTOM - rule("Gat.c") - rule("Gat.d")) // 2)
LOWER_STRIP = (NMOS_BOTTOM, NMOS_BOTTOM + STRIP_WIDTH)
UPPER_STRIP = (NMOS_TOP - STRIP_WIDTH, NMOS_TOP)
# contacts sit on the pad edges nearest the free wire
UPPER_CONTACT = (UPPER_PAD[0], UPPER_PAD[0] + rule("Cnt.a"))
LOWER_CONTACT = (LOWER_PAD[1] - rule("Cnt.a"), LOWER_PAD[1])


class TemplateError(Exception):
    pass


def check():
    """The derived rows hold every rule they rest on."""
    pitch = L_MIN + CONTACTED_GAP
    needs = {
        "pad area (M1.d)": PAD_HEIGHT * (pitch - rule("M1.b")) >= rule("M1.d"),
        "pad holds a contact (Cnt.a)": PAD_HEIGHT >= rule("Cnt.a"),
        "gate contact to the nMOS band (Cnt.e)": GATE_ROW_CONTACT[0] - NMOS_TOP >= rule("Cnt.e"),
        "gate contact to the pMOS band (Cnt.e)": PMOS_BOTTOM - GATE_ROW_CONTACT[1] >= rule("Cnt.e"),
        "gate pad to active (Gat.d)": GATE_ROW - GATE_PAD // 2 - NMOS_TOP >= rule("Gat.d"),
        "gate contact covers track 4": GATE_ROW_CONTACT[0] <= track_y(4) <= GATE_ROW_CONTACT[1],
        "strip width (Gat.c and Gat.d between the strips)": STRIP_WIDTH <= STRIP_LIMIT,
        "upper contact in its strip (Cnt.c)": UPPER_CONTACT[1] <= UPPER_STRIP[1] - rule("Cnt.c")
                                               and UPPER_CONTACT[0] >= UPPER_STRIP[0] + rule("Cnt.c"),
        "lower contact in its pad": LOWER_PAD[0] <= LOWER_CONTACT[0] and LOWER_CONTACT[1] <= LOWER_PAD[1],
        "lower contact in its strip (Cnt.c)": LOWER_CONTACT[1] <= LOWER_STRIP[1] - rule("Cnt.c")
                                               and LOWER_CONTACT[0] >= LOWER_STRIP[0] + rule("Cnt.c"),
        "pMOS band": PMOS_TOP - PMOS_BOTTOM >= rule("Act.a"),
    }
    failed = [name for name, held in needs.items() if not held]
    if failed:
        raise TemplateError("the row template breaks " + ", ".join(failed))


# lowest and highest diffusion contact whose Metal1 end cap clears a rail
CONTACT_LOW = RAIL_WIDTH // 2 + rule("M1.b") + rule("M1.c1") + rule("Cnt.a") // 2
CONTACT_HIGH = HEIGHT - CONTACT_LOW

# side keep-outs, split between neighbours
ACTIVE_SIDE = rule("Act.b") // 2
POLY_SIDE = rule("Gat.b") // 2

# pMOS precharge row: contacts on CONTACT_HIGH with a second row one contact below, the active
# Cnt.c over them and the PE bar Gat.d above the active
CONTACT_BELOW_HIGH = CONTACT_HIGH - rule("Cnt.a") - rule("Cnt.b")
PRECHARGE_TOP = CONTACT_HIGH + rule("Cnt.a") // 2 + rule("Cnt.c")
PE_BAR = (PRECHARGE_TOP + rule("Gat.d"), HEIGHT - POLY_SIDE)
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
    return least_width_parts([rows])


def least_width_parts(parts):
    """Least cell width for parts placed side by side, each a list of rows that share its x range."""
    used = [max((row_length(strips) for strips in rows if strips), default=0) for rows in parts]
    used = [length for length in used if length]
    return sum(used) + BREAK * max(0, len(used) - 1) + 2 * ACTIVE_SIDE


def least_sites(rows):
    return max(1, math.ceil(least_width(rows) / SITE))


# Metal2 escapes and pin access over a tree span
M2_SLOT = rule("M2.a") + rule("M2.b")
NODE_WIDTH = {
    "c": (CONTACTED_END, CONTACTED_GAP),
    "p": (PLAIN_END, PLAIN_GAP),
    "b": (None, 2 * CONTACTED_END + BREAK),
    "-": (0, 0),
}


@dataclass
class Span:
    """Tree devices in one or more strips that share gate columns, the strip next to the gate-contact row first.

    gates: per column, the gate length in each strip, 0 where that strip has no gate.
    nodes: per node (one more than columns), one letter per strip: c contacted, p plain,
        b an active break between two contacted ends, - no active.
    risers: per node, the Via1 and Metal2 escapes that leave it.
    access: per column, whether an input is reached there by a router's Via1 over the gate contact.
    """
    gates: list
    nodes: list
    risers: list = field(default_factory=list)
    access: list = field(default_factory=list)

    def __post_init__(self):
        self.risers = self.risers or [0] * len(self.nodes)
        self.access = self.access or [False] * len(self.gates)
        if not self.gates or len(self.nodes) != len(self.gates) + 1:
            raise ValueError("a span has one node more than it has columns")
        if len(self.risers) != len(self.nodes) or len(self.access) != len(self.gates):
            raise ValueError("risers are given per node and access per column")
        lanes = len(self.nodes[0])
        for node in self.nodes:
            if len(node) != lanes or set(node) - set(NODE_WIDTH):
                raise ValueError(f"node {node!r} needs one of {''.join(NODE_WIDTH)} for each of {lanes} strips")
        for end in (self.nodes[0], self.nodes[-1]):
            if "b" in end:
                raise ValueError("a span cannot end on an active break")
        for column, lengths in enumerate(self.gates):
            if len(lengths) != lanes or not any(lengths):
                raise ValueError(f"column {column} needs a gate length for each of {lanes} strips, one of them set")
            for lane, length in enumerate(lengths):
                if not length:
                    continue
                if "-" in (self.nodes[column][lane], self.nodes[column + 1][lane]):
                    raise ValueError(f"column {column}: a gate in strip {lane} needs active on both sides")
                for above in range(lane):
                    bare = self.nodes[column][above] == self.nodes[column + 1][above] == "-"
                    if not lengths[above] and not bare:
                        # its poly would have to cross the strip above to reach the gate-contact row
                        raise ValueError(f"column {column}: a gate in strip {lane} needs one above it")

    def node_width(self, index):
        end = index in (0, len(self.nodes) - 1)
        return max(NODE_WIDTH[kind][0 if end else 1] for kind in self.nodes[index])

    def length(self):
        total = max(self.node_width(0), self.risers[0] * M2_SLOT)
        for column, lengths in enumerate(self.gates):
            pair = max(lengths) + self.node_width(column + 1)
            slots = self.risers[column + 1] + self.access[column]
            total += max(pair, slots * M2_SLOT)
        return total


check()
