"""csa_carry_dr: footed dual-rail domino majority on 18 sites, the true half drawn and mirrored."""
import sys

import klayout.db as db

from eddy_rows import cdl
from eddy_rows.draw import Cell, neck, strip
from tech import template as t
from tech.template import rule

SITES = 18
CONT = rule("Cnt.a")
CAP = rule("M1.c1")
HALF = t.PIN_WIDTH // 2
PAD = t.GATE_PAD // 2

SCHEMATIC = cdl.cell("csa_carry_dr")

TREE_W, TREE_L = SCHEMATIC.shared_size("MAT1", "MBT1", "MCT", "MAT2", "MBT2", "MAF1", "MBF1", "MCF", "MAF2", "MBF2")
FOOT_W, FOOT_L = SCHEMATIC.shared_size("MF", "MF2")
INV_N_W, INV_N_L = SCHEMATIC.shared_size("MNT", "MNF")
INV_P_W, INV_P_L = SCHEMATIC.shared_size("MIT", "MIF")
DYN_W, DYN_L = SCHEMATIC.shared_size("MPT", "MPF")
KEEPER_W, KEEPER_L = SCHEMATIC.shared_size("MKT", "MKF")

# nMOS rows. In every order of a majority tree the two kc nodes and the two foot nodes interleave,
# so kc joins on a wire under the tree and foot on one over it. Contacts that leave upwards sit
# M1.b above the kc wire.
KC_WIRE = (t.RAIL_WIDTH // 2 + rule("M1.b"), t.RAIL_WIDTH // 2 + rule("M1.b") + t.PIN_WIDTH)
HIGH_CONTACT = KC_WIRE[1] + rule("M1.b") + CONT // 2
TREE_TOP = HIGH_CONTACT + CONT // 2 + rule("Cnt.c")
LOW_CONTACT = TREE_TOP - TREE_W + rule("Cnt.c") + CONT // 2
N_TREE = (TREE_TOP - TREE_W, TREE_TOP, TREE_L)
N_FOOT = (TREE_TOP - FOOT_W, TREE_TOP, FOOT_L)
N_INV = (TREE_TOP - INV_N_W, TREE_TOP, INV_N_L)

# foot wire, M1.b clear of the kc and VSS contacts under it
FOOT_WIRE = LOW_CONTACT + CONT // 2 + rule("M1.b") + HALF

# Metal1 rows over the tree. The A and C pads sit one poly space above the B bridge, which is
# why their bars are off track 4; they still cover it.
LOW_ROW = t.track_y(3)
HIGH_ROW = LOW_ROW + t.GATE_PAD + rule("Gat.b")
OUT_ROW = t.track_y(4)

# pMOS as in csa_sum_dr: contacts on the highest row that clears VDD, precharges joined by a poly bar
P_CONTACT = t.CONTACT_HIGH
P_CONTACT_LOW = t.CONTACT_BELOW_HIGH
P_TOP = t.PRECHARGE_TOP
BAR = t.PE_BAR
P_FULL = (t.PMOS_TOP - INV_P_W, t.PMOS_TOP, INV_P_L)
P_DYN = (P_TOP - DYN_W, P_TOP, DYN_L)
P_KEEP = (t.PMOS_BOTTOM, t.PMOS_BOTTOM + KEEPER_W, KEEPER_L)

# half length of a lone pad bar that meets M1.d, and of a router's Via1 landing on Metal1
REACH = -(-rule("M1.d") // (2 * t.PIN_WIDTH * t.GRID)) * t.GRID
LANDING = rule("V1.a") // 2 + rule("V1.c1")

# nets of the false half, by their true names
MIRROR = {"A_T": "A_F", "B_T": "B_F", "C_T": "C_F", "CO_T": "CO_F"}


def pad(cell, gate, x, y, along="x"):
    """Gate contact at (x, y), joined to its gate column by poly."""
    cell.gate_contact(x, y, m1_along=along)
    cell.poly(min(gate.left, x - PAD), y - PAD, max(gate.right, x + PAD), y + PAD)
    if y - PAD > gate.top:
        cell.poly(gate.left, gate.top, gate.right, y - PAD)
    if y + PAD < gate.bottom:
        cell.poly(gate.left, y + PAD, gate.right, gate.bottom)


def pin(cell, net, x1, y1, x2, y2):
    cell.m1(x1, y1, x2, y2)
    cell.label(net, x1, y1, x2, y2)


def true_half(cell):
    """Every shape of the true rail and of the left half of the shared foot."""
    middle = cell.width // 2
    high, low = [HIGH_CONTACT], [LOW_CONTACT]

    # output stage: inverter under its pMOS, then keeper and precharge
    n_inv = strip(cell, t.ACTIVE_SIDE, ["CO_T", "VSS"], ["dyn_t"], [N_INV], [high, high])
    p_out = strip(cell, t.ACTIVE_SIDE, ["CO_T", "VDD", "dyn_t", "VDD"], ["dyn_t", "CO_T", "PE"],
                  [P_FULL, P_KEEP, P_DYN], [[P_CONTACT_LOW, P_CONTACT]] + [[P_CONTACT]] * 3)

    # tree from the kc end to the rail contact in the middle, which the false half shares
    contacts = [low, high, [], high, low, high, low]
    length = t.Strip([TREE_L] * 6, [bool(rows) for rows in contacts]).length()
    tree = strip(cell, middle + CONT // 2 + rule("Cnt.c") - length,
                 ["kc_t", "dyn_t", "ka_t", "foot", "kc_t", "foot", "VSS"],
                 ["C_T", "A_T", "B_T", "B_T", "A_T", "PE"], [N_TREE] * 5 + [N_FOOT], contacts)
    kc_end, c_gate, dyn, a_first, _, b_first, foot_inner, b_second, kc_inner, a_second, foot, pe, rail = tree
    if rail.x != middle:
        raise ValueError(f"the rail contact sits at {rail.x}, not in the middle at {middle}")

    # inverter column and the precharge gates on the poly bar
    inverter, inverter_p = n_inv[1], p_out[1]
    cell.poly(inverter.left, inverter.top, inverter.right, inverter_p.bottom)
    keeper, precharge = p_out[3], p_out[5]
    cell.poly(precharge.left, BAR[0], middle, BAR[1])
    cell.poly(pe.left, pe.top, pe.right, BAR[0])
    neck(cell, p_out[1::2], [(inverter, inverter_p)])

    # CO_T: inverter drains, and a bar on track 4 to the keeper pad, M1.b short of the dyn_t riser
    co = n_inv[0].x
    cell.vline(co, HIGH_CONTACT - HALF, P_CONTACT + HALF)
    dyn_p = p_out[4].x
    keeper_x = dyn_p - HALF - rule("M1.b") - HALF
    pad(cell, keeper, keeper_x, t.GATE_ROW, along="y")
    pin(cell, "CO_T", co - HALF, OUT_ROW - HALF, keeper_x + HALF, OUT_ROW + HALF)

    # dyn_t on track 3: inverter gate (its pad right of the CO_T riser), pMOS drains, tree node
    inverter_x = co + HALF + rule("M1.b") + HALF
    pad(cell, inverter, inverter_x, LOW_ROW, along="y")
    cell.hline(LOW_ROW, inverter_x - HALF, dyn.x + HALF)
    cell.vline(dyn_p, LOW_ROW - HALF, P_CONTACT + HALF)
    cell.vline(dyn.x, HIGH_CONTACT - HALF, LOW_ROW + HALF)

    # kc_t under the tree, foot over it
    cell.hline(sum(KC_WIRE) // 2, kc_end.x - HALF, kc_inner.x + HALF)
    for node in (kc_end, kc_inner):
        cell.vline(node.x, KC_WIRE[0], LOW_CONTACT)
    cell.hline(FOOT_WIRE, foot_inner.x - HALF, middle)
    for node in (foot_inner, foot):
        cell.vline(node.x, HIGH_CONTACT, FOOT_WIRE)

    # C_T between the dyn_t riser and the first A_T gate, each M1.b or Gat.b away
    c_left = dyn_p + HALF + rule("M1.b")
    access = t.column_x(-(-c_left // t.SITE))
    c_x = a_first.left - rule("Gat.b") - PAD
    pad(cell, c_gate, c_x, HIGH_ROW)
    pin(cell, "C_T", c_left, LOW_ROW + HALF + rule("M1.b"), access + HALF, HIGH_ROW + HALF)
    cell.vline(access, HIGH_ROW, t.track_y(5) + HALF)

    # A_T over the B_T bridge; its first pad moves right, clear of a router's Via1 on C_T
    a_x = access + LANDING + rule("M1.b") + CONT // 2 + CAP
    pad(cell, a_first, a_x, HIGH_ROW)
    pad(cell, a_second, a_second.x, HIGH_ROW)
    pin(cell, "A_T", a_x - CONT // 2 - CAP, HIGH_ROW - HALF, a_second.x + CONT // 2 + CAP, HIGH_ROW + HALF)

    # B_T: both gates on one bridge over the inner foot contact, the bar over every access column
    # between the dyn_t riser and PE
    cell.poly(b_first.left, LOW_ROW - PAD, b_second.right, LOW_ROW + PAD)
    for gate in (b_first, b_second):
        cell.poly(gate.left, gate.top, gate.right, LOW_ROW - PAD)
    cell.gate_contact(foot_inner.x, LOW_ROW, m1_along="x")
    clear = HALF + rule("M1.b") + LANDING
    first, last = -(-(dyn.x + clear) // t.SITE), (middle - clear) // t.SITE
    pin(cell, "B_T", t.column_x(first) - HALF, LOW_ROW - HALF, t.column_x(last) + HALF, LOW_ROW + HALF)

    # rails
    for node in (n_inv[2], rail):
        cell.vline(node.x, 0, node.contacts[0])
    for node in (p_out[2], p_out[6]):
        cell.vline(node.x, P_CONTACT, t.HEIGHT)
    return pe


def mirror(cell):
    """Add the false half: every shape mirrored about the middle, labels renamed."""
    flip = db.Trans(db.Trans.M90, cell.width, 0)
    for key, index in cell.index.items():
        shapes = cell.top.shapes(index)
        if key == "Metal1.text":
            for shape in list(shapes.each()):
                text = shape.text.transformed(flip)
                text.string = MIRROR.get(text.string, text.string)
                shapes.insert(text)
            continue
        shapes.insert(db.Region(shapes).transformed(flip))


def build():
    cell = Cell("csa_carry_dr", SITES)
    pe = true_half(cell)
    mirror(cell)
    cell.frame()

    # PE: both foot gates on one bridge, its pad over the rail contact
    middle = cell.width // 2
    cell.poly(pe.left, OUT_ROW - PAD, cell.width - pe.left, OUT_ROW + PAD)
    cell.gate_contact(middle, OUT_ROW, m1_along="x")
    pin(cell, "PE", middle - REACH, OUT_ROW - HALF, middle + REACH, OUT_ROW + HALF)
    cell.vline(middle, LOW_ROW - HALF, t.track_y(5) + HALF)
    return cell


if __name__ == "__main__":
    build().write(sys.argv[1])
