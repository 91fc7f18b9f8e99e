"""Drawing helpers for the row cells: layers, the row frame, strips of transistors, contacts and wires."""
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from tech import template as t
from tech.template import rule

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Metal1.pin": (8, 2), "Metal1.text": (8, 25),
    "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "prBoundary": (189, 4),
}

CONT = rule("Cnt.a")
VIA = rule("V1.a")


@dataclass
class Node:
    """A source or drain region; contacts are y centres, empty for an uncontacted node."""
    net: str
    contacts: list = field(default_factory=list)
    x: int = 0


@dataclass
class Gate:
    net: str
    bottom: int
    top: int
    length: int = t.L_MIN
    x: int = 0

    @property
    def left(self):
        return self.x - self.length // 2

    @property
    def right(self):
        return self.left + self.length


class Cell:
    def __init__(self, name, sites):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.name = name
        self.sites = sites
        self.width = sites * t.SITE
        self.top = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*spec) for key, spec in LAYERS.items()}

    # shapes
    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.index[layer]).insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def region(self, layer):
        return db.Region(self.top.begin_shapes_rec(self.index[layer]))

    def frame(self, nwell=True, psd=True):
        """Rails, wells and boundary that every cell of the row shares."""
        half = t.RAIL_WIDTH // 2
        self.box("Metal1", 0, -half, self.width, half)
        self.box("Metal1", 0, t.HEIGHT - half, self.width, t.HEIGHT + half)
        self.label("VSS", 0, -half, self.width, half)
        self.label("VDD", 0, t.HEIGHT - half, self.width, t.HEIGHT + half)
        if nwell:
            self.box("NWell", -t.NWELL_OVER, t.WELL_EDGE, self.width + t.NWELL_OVER, t.NWELL_TOP)
        if psd:
            self.box("pSD", -t.PSD_OVER, t.WELL_EDGE, self.width + t.PSD_OVER, t.PSD_TOP)
        self.box("prBoundary", 0, 0, self.width, t.HEIGHT)

    def label(self, net, x1, y1, x2, y2):
        self.box("Metal1.pin", x1, y1, x2, y2)
        text = db.Text(net, db.Trans((x1 + x2) // 2, (y1 + y2) // 2))
        self.top.shapes(self.index["Metal1.text"]).insert(text)

    # contacts and vias
    def contact(self, x, y):
        h = CONT // 2
        self.box("Cont", x - h, y - h, x + h, y + h)

    def m1(self, x1, y1, x2, y2):
        self.box("Metal1", x1, y1, x2, y2)

    def m2(self, x1, y1, x2, y2):
        self.box("Metal2", x1, y1, x2, y2)

    def vline(self, x, y1, y2, width=t.PIN_WIDTH, layer="Metal1"):
        self.box(layer, x - width // 2, y1, x + width // 2, y2)

    def hline(self, y, x1, x2, width=t.PIN_WIDTH, layer="Metal1"):
        self.box(layer, x1, y - width // 2, x2, y + width // 2)

    def via1(self, x, y, m1_along="x", m2_along="y"):
        """Via1 with its Metal1 and Metal2 landings, each with the end cap along the named axis."""
        h = VIA // 2
        self.box("Via1", x - h, y - h, x + h, y + h)
        for layer, side, cap, along in (("Metal1", rule("V1.c"), rule("V1.c1"), m1_along),
                                        ("Metal2", rule("M2.c"), rule("M2.c1"), m2_along)):
            side = max(side, (rule("M1.a" if layer == "Metal1" else "M2.a") - VIA + 1) // 2)
            dx, dy = (cap, side) if along == "x" else (side, cap)
            self.box(layer, x - h - dx, y - h - dy, x + h + dx, y + h + dy)

    def gate_contact(self, x, y, m1_along="y"):
        """Poly pad with one contact and its Metal1 cover."""
        pad = t.GATE_PAD // 2
        self.box("GatPoly", x - pad, y - pad, x + pad, y + pad)
        self.contact(x, y)
        h, cap = CONT // 2, rule("M1.c1")
        if m1_along == "y":
            self.box("Metal1", x - h, y - h - cap, x + h, y + h + cap)
        else:
            self.box("Metal1", x - h - cap, y - h, x + h + cap, y + h)

    def contact_m1(self, x, y, along="y"):
        """Contact on diffusion with its Metal1 cover."""
        self.contact(x, y)
        h, cap = CONT // 2, rule("M1.c1")
        if along == "y":
            self.box("Metal1", x - h, y - h - cap, x + h, y + h + cap)
        else:
            self.box("Metal1", x - h - cap, y - h, x + h + cap, y + h)

    # transistors
    def strip(self, left, items, along="y"):
        """A diffusion strip from x = left: Node, Gate, Node, ... Places each item's x and draws active,
        gate poly (end caps only) and the diffusion contacts, whose Metal1 end caps lie along `along`;
        returns the right edge of the active."""
        if len(items) % 2 == 0 or not all(isinstance(item, Node if k % 2 == 0 else Gate)
                                          for k, item in enumerate(items)):
            raise ValueError("a strip alternates Node, Gate, ..., Node")
        x = left
        for k, item in enumerate(items):
            if isinstance(item, Gate):
                item.x = x + item.length // 2
                x += item.length
                continue
            end = k in (0, len(items) - 1)
            if item.contacts:
                width = t.CONTACTED_END if end else t.CONTACTED_GAP
                item.x = x + (rule("Cnt.c") + CONT // 2 if k == 0 else rule("Cnt.f") + CONT // 2)
            else:
                width = t.PLAIN_END if end else t.PLAIN_GAP
                item.x = x + width // 2
            x += width
        right = x
        gates = items[1::2]
        for k, node in enumerate(items[0::2]):
            near = [gate for gate in gates[max(0, k - 1):k + 1]]
            bottom = min(gate.bottom for gate in near)
            top = max(gate.top for gate in near)
            for y in node.contacts:
                bottom = min(bottom, y - CONT // 2 - rule("Cnt.c"))
                top = max(top, y + CONT // 2 + rule("Cnt.c"))
            x1 = left if k == 0 else near[0].right
            x2 = right if k == len(items) // 2 else near[-1].left
            self.box("Activ", x1, bottom, x2, top)
            for y in node.contacts:
                self.contact_m1(node.x, y, along)
        for gate in gates:
            self.box("Activ", gate.left, gate.bottom, gate.right, gate.top)
            cap = rule("Gat.c")
            self.box("GatPoly", gate.left, gate.bottom - cap, gate.right, gate.top + cap)
        return right

    def poly(self, x1, y1, x2, y2):
        self.box("GatPoly", x1, y1, x2, y2)

    def write(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))


def strip(cell, left, nets, gates, rows, contacts, along="x"):
    """Node and gate items of one diffusion strip from x = left, nets and gates alternating, drawn in `cell`."""
    items = []
    for k, net in enumerate(nets):
        items.append(Node(net, contacts[k]))
        if k < len(gates):
            items.append(Gate(gates[k], *rows[k]))
    cell.strip(left, items, along=along)
    return items


def neck(cell, gates, columns):
    """Cut the pMOS active back from poly that runs past a shorter gate, so the nodes beside it are dog-bones."""
    space, cap = rule("Gat.d"), rule("Gat.c")
    cuts = db.Region()
    for gate in gates:
        cuts.insert(db.Box(gate.left - space, gate.top, gate.right + space, gate.top + cap + space))
        # a cut that would leave a sliver under Act.a at the band edge takes the sliver too
        bottom = gate.bottom - cap - space
        if bottom - t.PMOS_BOTTOM < rule("Act.a"):
            bottom = min(bottom, t.PMOS_BOTTOM)
        cuts.insert(db.Box(gate.left - space, bottom, gate.right + space, gate.bottom))
    for low, high in columns:
        cuts.insert(db.Box(low.left - space, low.top, low.right + space, high.bottom))
    active = cell.region("Activ").merged() - cuts
    shapes = cell.top.shapes(cell.index["Activ"])
    shapes.clear()
    shapes.insert(active)


def pad(cell, gate, x, y):
    """Gate contact at (x, y), joined to its gate column by poly."""
    half = t.GATE_PAD // 2
    cell.gate_contact(x, y, m1_along="x")
    cell.poly(min(gate.left, x - half), y - half, max(gate.right, x + half), y + half)
    if y - half > gate.top:
        cell.poly(gate.left, gate.top, gate.right, y - half)
    if y + half < gate.bottom:
        cell.poly(gate.left, y + half, gate.right, gate.bottom)
