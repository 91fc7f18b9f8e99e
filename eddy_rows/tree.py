"""Dynamic-node cells whose nMOS tree sits in two strips that share gate columns: the tree packed left to
right, Metal2 lines from its contacts to Metal3 lanes, a PE-gated precharge row over it and the
cross-coupled pMOS pairs beside it."""
import itertools
from dataclasses import dataclass, field

import klayout.db as db

from eddy_rows import cdl
from eddy_rows.draw import Cell, Gate, Node, neck, pad
from tech import template as t
from tech.template import rule

CONT = rule("Cnt.a")
HALF = t.PIN_WIDTH // 2
CAP = rule("M1.c1")
COVER = CONT // 2 + CAP
M2_WIDTH = rule("M2.a")

# Metal3 lanes on the router's tracks 1 to 6, so each lane takes one track and both edge tracks stay free
LANES = [t.track_y(k) for k in range(1, t.TRACKS)]

# y plan
LOWER_CONTACT = sum(t.LOWER_CONTACT) // 2
UPPER_CONTACT = sum(t.UPPER_CONTACT) // 2
LOWER_VIA = t.LOWER_PAD[0] + rule("V1.c") + rule("V1.a") // 2 + 40
UPPER_VIA = t.UPPER_PAD[1] - rule("V1.c") - rule("V1.a") // 2 - 40
PAD = 330
TRACK5 = t.track_y(5)
# a poly arch joins two columns of one input over the gate contact of the column between them
ARCH = (t.GATE_ROW + t.GATE_PAD // 2 + rule("Gat.b"), t.GATE_ROW + t.GATE_PAD // 2 + rule("Gat.b") + t.L_MIN)
GATE_TOP = t.UPPER_STRIP[1] + rule("Gat.c")

# pMOS precharge row over the tree, gates from a PE bar along the top
P_CONTACT = t.CONTACT_HIGH
P_TOP = t.PRECHARGE_TOP
BAR = t.PE_BAR
DEVICE_REACH = CONT // 2 + rule("Cnt.f") + t.L_MIN // 2
SHIFT = 240
VIA_REACH = rule("V1.a") // 2 + rule("V1.c1")
LANDING_HEIGHT = rule("V1.a") + 2 * rule("V1.c")
# drain Metal1 runs M1.b clear of the track-5 joins below and of the VDD rail above
DRAIN_ROW = (TRACK5 + HALF + rule("M1.b"), t.HEIGHT - t.RAIL_WIDTH // 2 - rule("M1.b"))
# a net on Metal1 under the precharge row, whose Via1 landings keep M1.b to the drains
CHANNEL = DRAIN_ROW[0] - rule("M1.b") - LANDING_HEIGHT // 2

# pairs beside the tree
EDGE = t.ACTIVE_SIDE
# widening before a node, and how often the floorplan may widen
ROOM_STEP = 12 * t.GRID
ROOM_TRIES = 100


@dataclass
class Design:
    """A tree cell. upper and lower give the nets of the nodes between the gate columns, a node with two
    nets being an active break. bridged pairs neighbouring columns of one input on one gate contact,
    access names the column where each input's pin is reached, precharged lists the devices that
    precharge each net, tree the nMOS of the strips, and each pair is (true rail, false rail, pMOS whose
    drain is the true rail, pMOS whose drain is the false rail)."""
    name: str
    columns: list
    upper: list
    lower: list
    bridged: dict
    access: dict
    precharged: dict
    tree: list
    left_pairs: list = field(default_factory=list)
    right_pairs: list = field(default_factory=list)
    arched: dict = field(default_factory=dict)
    plain: tuple = ()
    drain_reach: int = SHIFT
    opposed: tuple = ()

    def __post_init__(self):
        size = cdl.cell(self.name).shared_size
        pairs = self.left_pairs + self.right_pairs
        if not pairs:
            raise ValueError(f"{self.name}: a cell has cross-coupled pairs beside its tree")
        self.tree_w, self.tree_l = size(*self.tree)
        self.widths = {net: size(*devices)[0] for net, devices in self.precharged.items()}
        for net, devices in self.precharged.items():
            if size(*devices)[1] != t.L_MIN:
                raise ValueError(f"the precharge of {net} is not of the least length")
        for name, (first, second) in self.arched.items():
            if second - first < 2 or self.columns[first] != name or self.columns[second] != name:
                raise ValueError(f"{self.name}: arch of {name} must join two of its columns with one between")
            if self.access.get(name) != first:
                raise ValueError(f"{self.name}: {name} is reached at the contacted column {first} of its arch")
        self.cross = size(*[device for pair in pairs for device in pair[2:]])
        if self.tree_w != t.STRIP_WIDTH:
            raise ValueError(f"tree devices are {self.tree_w} nm wide, the template's strips {t.STRIP_WIDTH} nm")
        self.bands = {"lower": t.LOWER_STRIP, "upper": t.UPPER_STRIP}
        if len(self.upper) != len(self.columns) + 1 or len(self.lower) != len(self.upper):
            raise ValueError(f"{self.name}: each strip has one node more than there are columns")
        self.poly_bottom = min(band[0] for band in self.bands.values()) - rule("Gat.c")
        self.p_cross = (t.PMOS_BOTTOM, t.PMOS_BOTTOM + self.cross[0], self.cross[1])
        self.pair_width = 2 * t.CONTACTED_END + 2 * self.cross[1] + t.CONTACTED_GAP


def nets_of(node):
    return node.split("|")


class Plan:
    """Node contacts and gate x positions packed left to right: each contact keeps Cnt.f to its gates,
    Metal2 lines keep M2.b apart, an active break keeps Act.b, and a gate where a pin is reached keeps
    a router's Via1 M2.b clear of the lines beside it."""

    def __init__(self, design, left, extra=None):
        extra = extra or {}
        to_gate = CONT // 2 + rule("Cnt.f") + design.tree_l // 2
        lines_apart = rule("M2.a") + rule("M2.b")
        break_apart = CONT + 2 * rule("Cnt.c") + rule("Act.b")
        # two lines of one node can both end on precharge drains, whose Metal1 covers their Via1 landings
        drains_apart = 2 * VIA_REACH + rule("M1.b") + 2 * t.GRID * 4
        router = rule("M2.a") // 2 + rule("M2.b") + (rule("V1.a") + 2 * rule("M2.c")) // 2
        access = set(design.access.values())
        self.contact, self.gate_x = {}, []
        last_line = None
        x = left
        for j in range(len(design.upper)):
            slots = self.slots(design, j)
            x += extra.get(j, 0)
            for index, (members, lined, broken) in enumerate(slots):
                if index:
                    x += max(break_apart, drains_apart) if broken or lined else lines_apart
                elif j:
                    x = max(x, self.gate_x[-1] + to_gate)
                    if j - 1 in access and lined:
                        x = max(x, self.gate_x[-1] + router)
                for strip, net in members:
                    self.contact[(strip, j, net)] = grid(x)
                if lined:
                    last_line = x
            if j == len(design.upper) - 1:
                break
            gate = x + to_gate
            if j in access:
                # a router reaches the pin on its own Metal2 track
                gate = -(-max(gate, last_line + router if last_line is not None else gate) // t.SITE) * t.SITE
            self.gate_x.append(grid(gate))
            x = gate
        self.right = x

    @staticmethod
    def slots(design, j):
        """Contact places of node j, left to right: (members, has a Metal2 line, apart from the one before
        by an active break). A strip broken at j puts its left net in the left group and its right net in
        the right one, and a strip that is not broken there joins the right group. Every lined net of a
        group takes a place of its own."""
        upper, lower = nets_of(design.upper[j]), nets_of(design.lower[j])
        lined = lambda net: net not in ("foot", "VSS", "-") and net not in design.plain
        groups = [[], []]
        for strip, nets in (("lower", lower), ("upper", upper)):
            if nets == ["-"]:
                continue
            if len(nets) == 2:
                groups[0].append((strip, nets[0]))
                groups[1].append((strip, nets[1]))
            else:
                groups[1].append((strip, nets[0]))
        found = []
        for index, members in enumerate(group for group in groups if group):
            own = [member for member in members if lined(member[1])]
            rest = [member for member in members if not lined(member[1])]
            places = [[member] for member in own] or [[]]
            places[0] = places[0] + rest
            for number, place in enumerate(places):
                found.append((place, bool(own), index > 0 and number == 0))
        return found


def grid(x):
    return -(-x // t.GRID) * t.GRID


def run_of(plan, strip, j):
    """Left and right x of the active that node j's contacts need."""
    xs = [x for (s, k, _), x in plan.contact.items() if s == strip and k == j]
    reach = CONT // 2 + rule("Cnt.c")
    return min(xs) - reach, max(xs) + reach


def draw_tree(cell, design, plan):
    for strip, (bottom, top) in design.bands.items():
        nodes = design.lower if strip == "lower" else design.upper
        start = run_of(plan, strip, 0)[0]
        for j in range(1, len(nodes)):
            nets = nets_of(nodes[j])
            if len(nets) == 2:
                left_x, right_x = plan.contact[(strip, j, nets[0])], plan.contact[(strip, j, nets[1])]
                reach = CONT // 2 + rule("Cnt.c")
                cell.box("Activ", start, bottom, left_x + reach, top)
                start = right_x - reach
        cell.box("Activ", start, bottom, run_of(plan, strip, len(nodes) - 1)[1], top)
        contact_y = LOWER_CONTACT if strip == "lower" else UPPER_CONTACT
        for (s, j, net), x in plan.contact.items():
            if s == strip and net not in design.plain:
                cell.contact(x, contact_y)

    # gate columns through the strips
    half = design.tree_l // 2
    for x in plan.gate_x:
        cell.poly(x - half, design.poly_bottom, x + half, GATE_TOP)


def main_pads(cell, design, plan):
    """Metal1 pads on the tree contacts; the foot joins on the free wire between the pad rows."""
    rows = {"lower": t.LOWER_PAD, "upper": t.UPPER_PAD}
    foot = []
    for (strip, j, net), x in plan.contact.items():
        bottom, top = rows[strip]
        if net == "VSS" or net in design.plain:
            continue
        cell.m1(x - PAD // 2, bottom, x + PAD // 2, top)
        if net == "foot":
            foot.append(x)
            if strip == "lower":
                cell.m1(x - HALF, top, x + HALF, t.WIRE[0])
            else:
                cell.m1(x - HALF, t.WIRE[1], x + HALF, bottom)
    cell.m1(min(foot) - HALF, t.WIRE[0], max(foot) + HALF, t.WIRE[1])

    # rail node: a lower contact goes straight down, an upper one on a line to the lower pad
    for (strip, j, net), x in plan.contact.items():
        if net != "VSS" or strip != "upper":
            continue
        low, high = t.LOWER_PAD
        cell.m1(x - PAD // 2, t.UPPER_PAD[0], x + PAD // 2, t.UPPER_PAD[1])
        via(cell, x, UPPER_VIA)
        lower_x = plan.contact[("lower", j, "VSS")]
        cell.m1(lower_x - PAD // 2, 0, lower_x + PAD // 2, high)
        cell.m1(lower_x - PAD // 2, low, x + PAD // 2, high)
        via(cell, x, LOWER_VIA)
        line(cell, x, LOWER_VIA, UPPER_VIA)


def via(cell, x, y):
    """Via1 with its Metal1 landing long in x and its Metal2 landing long in y."""
    cell.via1(x, y, m1_along="x", m2_along="y")


def via2(cell, x, y):
    """Via2 with its Metal2 landing long in y and its Metal3 landing long in x."""
    h = rule("V2.a") // 2
    cell.box("Via2", x - h, y - h, x + h, y + h)
    cell.box("Metal2", x - h - rule("V2.c"), y - h - rule("V2.c1"), x + h + rule("V2.c"), y + h + rule("V2.c1"))
    cell.box("Metal3", x - h - rule("M3.c1"), y - h - rule("M3.c"), x + h + rule("M3.c1"), y + h + rule("M3.c"))


def line(cell, x, y1, y2):
    """Metal2 line between two via centres, with end caps, lengthened upwards to M2.d."""
    cap = rule("V1.a") // 2 + rule("M2.c1")
    low, high = min(y1, y2) - cap, max(y1, y2) + cap
    high = max(high, low - (-rule("M2.d") // M2_WIDTH))
    cell.vline(x, low, high, width=M2_WIDTH, layer="Metal2")


# lanes

LANE_GAP = rule("V2.a") + 2 * rule("M3.c1") + rule("M3.b")


def pack(spans):
    """{net: lane index} of spans {net: (x1, x2)}, packed left edge first. Two nets on one lane keep
    their Via2 landings M3.b apart."""
    ends, found = [], {}
    for net, (x1, x2) in sorted(spans.items(), key=lambda item: (item[1][0], item[0])):
        lane = next((index for index, end in enumerate(ends) if x1 - end >= LANE_GAP), len(ends))
        if lane == len(ends):
            ends.append(x2)
        ends[lane] = x2
        found[net] = lane
    return found


def overlap(first, second):
    return max(0, min(first[1], second[1]) - max(first[0], second[0]))


def lane_order(spans, found, opposed=()):
    """found with its lanes renumbered so that nets on neighbouring lanes run side by side as little as
    they can, a pair in `opposed` (two rails that switch apart) counting three times. Ties keep the
    packed order."""
    count = max(found.values(), default=-1) + 1
    opposed = {frozenset(pair) for pair in opposed}
    members = [[net for net, lane in found.items() if lane == index] for index in range(count)]

    def cost(first, second):
        return sum(overlap(spans[a], spans[b]) * (3 if frozenset((a, b)) in opposed else 1)
                   for a in members[first] for b in members[second])

    if count > 8:
        return found
    best = min(itertools.permutations(range(count)),
               key=lambda order: sum(cost(a, b) for a, b in zip(order, order[1:])))
    place = {lane: index for index, lane in enumerate(best)}
    return {net: place[lane] for net, lane in found.items()}


def lane_plan(spans, track5=None, opposed=()):
    """{net: (layer, y)} of the nets that run along the cell: Metal3 lanes, and where the lanes run out and
    `track5` gives the Metal1 spans already on track 5, Metal1 under the precharge row beside them. The
    lanes are ordered by lane_order()."""
    found = pack(spans)
    if max(found.values(), default=-1) < len(LANES):
        found = lane_order(spans, found, opposed)
        return {net: ("Metal3", LANES[lane]) for net, lane in found.items()}
    if track5 is not None:
        for count in (1, 2):
            for nets in itertools.combinations(sorted(spans), count):
                metal = [(spans[net][0] - VIA_REACH, spans[net][1] + VIA_REACH) for net in nets]
                others = list(track5) + metal
                if not all(apart(span, other) for span in metal for other in others if other is not span):
                    continue
                rest = {net: span for net, span in spans.items() if net not in nets}
                lanes = pack(rest)
                if max(lanes.values(), default=-1) < len(LANES):
                    lanes = lane_order(rest, lanes, opposed)
                    plan = {net: ("Metal3", LANES[lane]) for net, lane in lanes.items()}
                    plan.update({net: ("Metal1", CHANNEL) for net in nets})
                    return plan
    net = next(net for net, lane in found.items() if lane >= len(LANES))
    x1, x2 = spans[net]
    raise ValueError(f"no Metal3 lane is free for {net} from {x1} to {x2}")


# precharge row

class RowError(ValueError):
    def __init__(self, line_x, placed):
        super().__init__(f"no precharge device fits the drain line at {line_x}")
        self.line_x, self.placed = line_x, placed


def apart(first, second):
    """Two Metal1 spans of the contact row keep M1.b."""
    return first[1] + rule("M1.b") <= second[0] or second[1] + rule("M1.b") <= first[0]


def midpoint(a, b):
    return (a + b) // 2 // t.GRID * t.GRID


def area_length(height):
    """Least length of a Metal1 shape of this height for M1.d, on the grid."""
    step = 2 * t.GRID
    return -(-rule("M1.d") // height // step) * step


def drain_metal(line_x, x):
    """Metal1 of a drain: its contact cover, the Via1 landing on its line and enough length for M1.d."""
    low = min(x - COVER, line_x - VIA_REACH)
    high = max(x + COVER, line_x + VIA_REACH)
    least = area_length(DRAIN_ROW[1] - DRAIN_ROW[0])
    if high - low < least:
        middle = (low + high) // 2 // t.GRID * t.GRID
        low, high = middle - least // 2, middle + least // 2
    return low, high


def facing(drains, keep_out, widths, drift=SHIFT, gate_out=(), metal_out=()):
    """A PE-gated pMOS for each drain line, packed left to right. Each device is (line x, contact x, side):
    its drain contact may sit up to `drift` off its line, joined to it on Metal1, and its gate and VDD
    contact lie on that side. A device facing left shares the VDD contact of a right-facing one before it
    when both are of one width. No device reaches into `keep_out`, no gate into `gate_out`, and every drain's
    Metal1 keeps M1.b to the spans of `metal_out`."""
    reach = CONT // 2 + rule("Cnt.c")
    device = 2 * DEVICE_REACH
    placed, boxes, metal, vdd_of = [], [], list(metal_out), []

    def clear(low, high, spans=keep_out):
        return all(high <= a or low >= b for a, b in spans)

    for line_x in drains:
        best = None
        for shift in range(-drift, drift + 1, t.GRID * 6):
            x = line_x + shift
            for side in (-1, 1):
                low, high = (x - reach, x + device + reach) if side > 0 else (x - device - reach, x + reach)
                gate = x + side * DEVICE_REACH
                if not clear(low, high) or not clear(gate - t.L_MIN // 2, gate + t.L_MIN // 2, gate_out):
                    continue
                if boxes and placed[-1][2] > 0 and side < 0 and x - placed[-1][1] >= 2 * device \
                        and widths[line_x] == widths[placed[-1][0]]:
                    shared = True
                    source = midpoint(x, placed[-1][1])
                    before = [span for span in metal if span != vdd_of[-1]]
                elif not boxes or low - boxes[-1][1] >= rule("Act.b"):
                    shared = False
                    source = x + side * device
                    before = list(metal)
                else:
                    continue
                drain, rail = drain_metal(line_x, x), (source - HALF, source + HALF)
                new = [drain, rail]
                if not all(apart(span, other) for span in new for other in before) or not apart(drain, rail):
                    continue
                key = (high, abs(shift))
                if best is None or key < best[0]:
                    best = (key, x, side, low, high, shared, before + new)
        if best is None:
            raise RowError(line_x, len(placed))
        _, x, side, low, high, shared, metal = best
        vdd_of.append(metal[-1])
        if shared:
            boxes[-1] = (boxes[-1][0], high)
        else:
            boxes.append((low, high))
        placed.append((line_x, x, side))
    return placed


def draw_precharge(cell, devices, widths):
    """pMOS devices from facing(), their PE gates up to the bar, VDD contacts to the rail and drains to their
    line's Via1 on Metal1."""
    reach = CONT // 2 + rule("Cnt.c")
    gates, vdd = [], set()
    for index, (line_x, x, side) in enumerate(devices):
        width = widths[line_x]
        bottom = P_TOP - width
        gate = x + side * DEVICE_REACH
        source = x + side * 2 * DEVICE_REACH
        partner = devices[index + 1] if index + 1 < len(devices) else None
        if side > 0 and partner and partner[2] < 0 and partner[1] - x >= 4 * DEVICE_REACH \
                and widths[partner[0]] == width:
            source = midpoint(x, partner[1])
        if index and devices[index - 1][2] > 0 and side < 0 and x - devices[index - 1][1] >= 4 * DEVICE_REACH \
                and widths[devices[index - 1][0]] == width:
            source = midpoint(x, devices[index - 1][1])
        low, high = sorted((x, source))
        cell.box("Activ", low - reach, bottom, high + reach, P_TOP)
        cell.contact(x, P_CONTACT)
        cell.contact(source, P_CONTACT)
        low_m, high_m = drain_metal(line_x, x)
        cell.box("Metal1", low_m, DRAIN_ROW[0], high_m, DRAIN_ROW[1])
        vdd.add(source)
        gates.append(gate)
        cell.poly(gate - t.L_MIN // 2, bottom - rule("Gat.c"), gate + t.L_MIN // 2, BAR[1])
    for x in vdd:
        cell.box("Metal1", x - HALF, P_CONTACT - COVER, x + HALF, t.HEIGHT)
    return gates


# Gate contacts of a cross-coupled pair sit under it: the true rail's on track 2 and the false rail's on
# track 4, each joined on Metal1 to the drain of the other rail. Both pins are reached on the pair's one
# free Metal2 track, so their Via1 landings sit two tracks apart.
PAIR_Y = {"true": t.track_y(2), "false": t.track_y(4)}


def pair(cell, design, left, true, false):
    """Cross-coupled pMOS of one rail pair from x = left, true drain on the left: returns the x of the two
    rails' lines, {net: x}, and the pMOS gates."""
    items = [Node(true, [P_CONTACT]), Gate(false, *design.p_cross), Node("VDD", [P_CONTACT]),
             Gate(true, *design.p_cross), Node(false, [P_CONTACT])]
    cell.strip(left, items, along="x")
    true_node, false_gate, vdd, true_gate, false_node = items

    # each gate drops to its contact, which a Metal1 bar joins to the other drain's line
    for gate, node, net, side in ((true_gate, true_node, true, "true"), (false_gate, false_node, false, "false")):
        y = PAIR_Y[side]
        pad(cell, gate, gate.x, y)
        low, high = sorted((gate.x, node.x))
        bar = (low - VIA_REACH, y - HALF, high + VIA_REACH, y + HALF)
        cell.m1(*bar)
        cell.label(net, *bar)
        via(cell, node.x, y)
        via(cell, node.x, P_CONTACT)
        # the drain's landing grows up to the drain row's top and to both sides, far enough for M1.d
        cell.m1(*pair_landing(node.x))
    cell.vline(vdd.x, P_CONTACT - COVER, t.HEIGHT)
    return {true: true_node.x, false: false_node.x}, [false_gate, true_gate]


def pair_landing(x):
    """Metal1 box of a pair drain's Via1 landing at its contact, long enough for M1.d."""
    bottom = P_CONTACT - LANDING_HEIGHT // 2
    half = max(VIA_REACH, area_length(DRAIN_ROW[1] - bottom) // 2)
    return x - half, bottom, x + half, DRAIN_ROW[1]


def pair_cuts(gates):
    """Active cut back beside each short cross-coupled gate, above the cut of neck(), so that the contacted
    nodes on both sides keep Act.b across the poly end cap and still enclose their contacts by Cnt.c."""
    aside = max(0, -(-(rule("Act.b") - t.L_MIN) // 2 // t.GRID) * t.GRID)
    top = P_CONTACT + CONT // 2 + rule("Cnt.c")
    return [(gate.left - aside, gate.top, gate.right + aside, top) for gate in gates]


def pair_lines(design, left, true, false):
    """Line x of each rail of a pair drawn from x = left, as pair() draws them."""
    reach = CONT // 2 + rule("Cnt.c")
    return {true: left + reach, false: left + design.pair_width - reach}


def pair_left(left):
    """The first place at or right of `left` where a pair's middle node, which its pins are reached over,
    sits on a routing track."""
    middle = CONT // 2 + rule("Cnt.c") + 2 * DEVICE_REACH
    return -(-(left + middle) // t.SITE) * t.SITE - middle


def lanes_needed(spans):
    return max(pack(spans).values(), default=-1) + 1


def drains(design, lines, keep_out, fixed, gate_out=(), metal_out=()):
    """Precharge drain line of each precharged net, one of its own lines, chosen so that the row fits and the
    nets need the fewest Metal3 lanes, then the shortest; fixed holds other places each net must reach."""
    nets = sorted(design.widths)
    own = [sorted(x for x, name in lines.items() if name == net) for net in nets]
    missing = [net for net, xs in zip(nets, own) if not xs]
    if missing:
        raise ValueError(f"{design.name}: precharged {' '.join(missing)} has no line in the tree")
    best, furthest = None, None
    for choice in itertools.product(*own):
        taken = dict(zip(choice, nets))
        xs = sorted(taken)
        try:
            devices = facing(xs, keep_out, {x: design.widths[taken[x]] for x in xs}, design.drain_reach, gate_out,
                             metal_out)
        except RowError as error:
            if furthest is None or error.placed > furthest.placed:
                furthest = error
            continue
        places = {}
        for x, net in list(lines.items()) + [(x, net) for net, xs_fixed in fixed.items() for x in xs_fixed]:
            places.setdefault(net, set()).add(x)
        spans = {net: (min(found), max(found)) for net, found in places.items() if len(found) > 1}
        key = (lanes_needed(spans), sum(b - a for a, b in spans.values()))
        if best is None or key < best[0]:
            best = (key, taken, devices)
    if best is None:
        raise furthest
    return best[1], best[2]


def place_sides(design, pairs, start):
    lefts, x = [], start
    for _ in pairs:
        x = pair_left(x)
        lefts.append(x)
        x += design.pair_width + t.BREAK
    return lefts


def side_lines(design, pairs, lefts):
    """{net: (x, [y of its vias])} of the lines that each pair takes to the lanes."""
    found = {}
    for entry, x in zip(pairs, lefts):
        for net, line_x in pair_lines(design, x, entry[0], entry[1]).items():
            found[net] = (line_x, [PAIR_Y["true" if net == entry[0] else "false"], P_CONTACT])
    return found


def arches(design, plan):
    """x spans of the poly arches over the gate row."""
    half = design.tree_l // 2
    return {net: (plan.gate_x[first] - half, plan.gate_x[second] + half) for net, (first, second) in design.arched.items()}


def floorplan(design):
    """Side and tree positions, widened before a node wherever the precharge row over the tree needs room."""
    reach = CONT // 2 + rule("Cnt.c")
    width = design.pair_width
    left_blocks, right_blocks = design.left_pairs, design.right_pairs
    left_lefts = place_sides(design, left_blocks, EDGE)
    tree_left = left_lefts[-1] + width + t.BREAK if left_lefts else EDGE
    extra = {}
    for _ in range(ROOM_TRIES):
        plan = Plan(design, tree_left + reach, extra)
        right_lefts = place_sides(design, right_blocks, plan.right + reach + t.BREAK)
        fixed = side_lines(design, left_blocks, left_lefts)
        fixed.update(side_lines(design, right_blocks, right_lefts))
        lines = {x: net for (_, _, net), x in plan.contact.items() if net not in ("foot", "VSS") + tuple(design.plain)}
        pe_x = plan.gate_x[design.access["PE"]]
        keep_out = [(pe_x - design.tree_l // 2 - rule("Gat.d"), pe_x + design.tree_l // 2 + rule("Gat.d")),
                    (-10 ** 6, tree_left), (right_lefts[0] - t.BREAK if right_lefts else plan.right + reach, 10 ** 6)]
        # the drains keep M1.b to the pairs' drain landings in the same row
        landings = [pair_landing(x)[::2] for blocks, lefts in ((left_blocks, left_lefts), (right_blocks, right_lefts))
                    for entry, left in zip(blocks, lefts)
                    for x in pair_lines(design, left, entry[0], entry[1]).values()]
        # a precharge gate keeps Gat.b to an arch, which it would otherwise cross on its way to the bar
        gate_out = [(low - rule("Gat.b"), high + rule("Gat.b")) for low, high in arches(design, plan).values()]
        try:
            taken, devices = drains(design, lines, keep_out, {net: [x] for net, (x, _) in fixed.items()}, gate_out,
                                    landings)
        except RowError as error:
            node = next(j for (_, j, _), x in plan.contact.items() if x == error.line_x)
            extra[node] = extra.get(node, 0) + ROOM_STEP
            continue
        return plan, (left_blocks, left_lefts), (right_blocks, right_lefts), fixed, lines, taken, devices
    raise ValueError(f"the precharge row found no room in {ROOM_TRIES} tries")


def track5_joins(design, plan):
    """{input: gate x} of the inputs whose columns join on Metal1 along track 5."""
    joined = {}
    for k, net in enumerate(design.columns):
        if net in design.bridged or net in design.arched or net == "PE":
            continue
        joined.setdefault(net, []).append(plan.gate_x[k])
    spans = sorted((min(xs), max(xs)) for xs in joined.values() if len(xs) > 1)
    for first, second in zip(spans, spans[1:]):
        if first[1] + 2 * HALF + rule("M1.b") > second[0]:
            raise ValueError(f"{design.name}: inputs joined on track 5 overlap at {second[0]}")
    return joined


def places_spans(places):
    return {net: (min(xs), max(xs)) for net, xs in places.items() if len(xs) > 1}


def build(design):
    plan, (left_blocks, left_lefts), (right_blocks, right_lefts), fixed, lines, taken, devices = floorplan(design)
    width = (right_lefts[-1] + design.pair_width if right_lefts else plan.right + CONT // 2 + rule("Cnt.c")) + EDGE
    cell = Cell(design.name, -(-width // t.SITE))
    cell.frame()

    # cross-coupled pairs beside the tree
    pair_gates, cuts = [], []
    for blocks, lefts in ((left_blocks, left_lefts), (right_blocks, right_lefts)):
        for entry, x in zip(blocks, lefts):
            drawn, gates = pair(cell, design, x, entry[0], entry[1])
            cuts += pair_cuts(gates)
            for net, line_x in drawn.items():
                if line_x != fixed[net][0]:
                    raise ValueError(f"the {net} line of its pair lies at {line_x}, the plan has {fixed[net][0]}")
            pair_gates += gates
    # neck() rebuilds the whole active layer, so it runs before the tree is drawn
    neck(cell, pair_gates, [])
    active = cell.region("Activ") - db.Region([db.Box(*box) for box in cuts])
    cell.top.shapes(cell.index["Activ"]).clear()
    cell.top.shapes(cell.index["Activ"]).insert(active)

    # tree
    draw_tree(cell, design, plan)
    main_pads(cell, design, plan)
    contact_y = {"lower": LOWER_VIA, "upper": UPPER_VIA}
    for (strip, _, net), x in plan.contact.items():
        if net not in ("foot", "VSS") + tuple(design.plain):
            via(cell, x, contact_y[strip])

    # precharge row and the PE bar, joined to the foot column
    pe_x = plan.gate_x[design.access["PE"]]
    half = design.tree_l // 2
    gates = draw_precharge(cell, devices, {x: design.widths[net] for x, net in taken.items()})
    cell.poly(min(gates + [pe_x]) - half, BAR[0], max(gates + [pe_x]) + half, BAR[1])
    cell.poly(pe_x - half, GATE_TOP, pe_x + half, BAR[0])

    # lanes: every place a net is reached
    places = {}
    for x, net in lines.items():
        places.setdefault(net, set()).add(x)
    for x, net in taken.items():
        places.setdefault(net, set()).add(x)
    for net, (x, _) in fixed.items():
        places.setdefault(net, set()).add(x)
    spans = {net: (min(xs), max(xs)) for net, xs in places.items() if len(xs) > 1}
    joined = track5_joins(design, plan)
    # PE is reached on track 5, since the VSS line beside its column blocks a router's Via1 below, so no
    # Metal1 net runs over its pin there
    pe_pin = (plan.gate_x[design.access["PE"]] - HALF, plan.gate_x[design.access["PE"]] + HALF)
    lane_of = lane_plan(spans, [(min(xs) - HALF, max(xs) + HALF) for xs in joined.values() if len(xs) > 1] + [pe_pin],
                        design.opposed)
    land = rule("V2.a") // 2 + rule("M3.c1")
    for net, (x1, x2) in spans.items():
        layer, y = lane_of[net]
        if layer == "Metal1":
            cell.m1(x1 - VIA_REACH, y - LANDING_HEIGHT // 2, x2 + VIA_REACH, y + LANDING_HEIGHT // 2)
            for x in places[net]:
                via(cell, x, y)
            continue
        cell.box("Metal3", x1 - land, y - rule("M3.a") // 2, x2 + land, y + rule("M3.a") // 2)
        for x in places[net]:
            via2(cell, x, y)

    # Metal2 lines: pad or pair via, lane and drain
    starts = {x: contact_y[strip] for (strip, j, net), x in plan.contact.items()
              if net not in ("foot", "VSS") + tuple(design.plain)}
    for net, xs in places.items():
        for x in xs:
            ys = []
            if x in starts:
                ys.append(starts[x])
            if x in taken:
                ys.append(P_CONTACT)
                via(cell, x, P_CONTACT)
            if net in lane_of:
                ys.append(lane_of[net][1])
            if net in fixed and x == fixed[net][0]:
                ys += fixed[net][1]
            if len(ys) > 1:
                line(cell, x, min(ys), max(ys))

    # gate row: contacts, bridges, arches and the track-5 joins
    for net, (low, high) in arches(design, plan).items():
        cell.poly(low, ARCH[0], high, ARCH[1])
        for k in design.arched[net]:
            x = plan.gate_x[k]
            cell.poly(x - half, GATE_TOP, x + half, ARCH[0])
    uncontacted = {design.arched[net][1] for net in design.arched}
    for k, x in enumerate(plan.gate_x):
        bridged = [pair for pair in design.bridged.values() if k in pair]
        if (bridged and k != bridged[0][0]) or k in uncontacted:
            continue
        cell.gate_contact(x, t.GATE_ROW, m1_along="x")
        cell.poly(x - t.GATE_PAD // 2, t.GATE_ROW - t.GATE_PAD // 2, x + t.GATE_PAD // 2, t.GATE_ROW + t.GATE_PAD // 2)
        if bridged:
            other = plan.gate_x[bridged[0][1]]
            cell.poly(x, t.GATE_ROW - t.GATE_PAD // 2, other + half, t.GATE_ROW + t.GATE_PAD // 2)
    for net, xs in joined.items():
        if len(xs) < 2:
            continue
        for x in xs:
            cell.m1(x - HALF, t.GATE_ROW, x + HALF, TRACK5 + HALF)
        cell.m1(min(xs) - HALF, TRACK5 - HALF, max(xs) + HALF, TRACK5 + HALF)
    # pins: gate contacts reach up to track 5, those under a track-5 join or a Metal1 net grow sideways instead
    spans = [(min(xs) - HALF, max(xs) + HALF) for xs in joined.values() if len(xs) > 1]
    spans += [(low - VIA_REACH, high + VIA_REACH) for net, (low, high) in places_spans(places).items()
              if lane_of.get(net, ("",))[0] == "Metal1"]
    for net, k in design.access.items():
        x = plan.gate_x[k]
        if any(low <= x <= high for low, high in spans) and not (net in joined and len(joined[net]) > 1):
            least = area_length(t.GATE_ROW_CONTACT[1] - t.GATE_ROW_CONTACT[0])
            box = (x - least // 2, t.GATE_ROW_CONTACT[0], x + least // 2, t.GATE_ROW_CONTACT[1])
        elif net in joined and len(joined[net]) > 1:
            box = (x - COVER, t.GATE_ROW_CONTACT[0], x + COVER, t.GATE_ROW_CONTACT[1])
        else:
            box = (x - HALF, t.GATE_ROW_CONTACT[0], x + HALF, TRACK5 + HALF)
        cell.m1(*box)
        cell.label(net, *box)
    return cell
