"""csa_sum_dr: footed dual-rail domino XOR3 on 21 sites."""
import sys

from eddy_rows import cdl
from eddy_rows.draw import Cell, neck, pad, strip
from tech import template as t
from tech.template import rule

SITES = 21
CONT = rule("Cnt.a")
CAP = rule("M1.c1")
HALF = t.PIN_WIDTH // 2
COVER = CONT // 2 + CAP
M2_WIDTH = rule("M2.a")

# Metal1 under a Via1 on a diffusion contact; the plain cover is below M1.d
LANDING = (330, 280)

# device sizes from the schematic
SCHEMATIC = cdl.cell("csa_sum_dr")

TREE_W, TREE_L = SCHEMATIC.shared_size("MA1", "MA2", "MA3", "MA4", "MB1", "MB2", "MB3", "MB4", "MC0", "MC1")
FOOT_W, FOOT_L = SCHEMATIC.shared_size("MF")
INV_N_W, INV_N_L = SCHEMATIC.shared_size("MNT", "MNF")
INV_P_W, INV_P_L = SCHEMATIC.shared_size("MIT", "MIF")
DYN_W, DYN_L = SCHEMATIC.shared_size("MPT", "MPF")
INNER_W, INNER_L = SCHEMATIC.shared_size("MPX0", "MPX1", "MPC0", "MPC1")
KEEPER_W, KEEPER_L = SCHEMATIC.shared_size("MKT", "MKF")

# Metal1 rows
LOW_TRACK = t.track_y(1)
LOW_PAD = t.track_y(3)
HIGH_PAD = t.track_y(4)
OUT_TRACK = t.track_y(4)

# nMOS: the tree ends Cnt.e below the false-rail pads. Its Via1 landings keep M1.b to a router's
# Via1 on the false-rail pins, whose Metal1 reaches lower than the pin bar.
TREE_TOP = LOW_PAD - CONT // 2 - rule("Cnt.e")
TREE_CONTACT = LOW_PAD - t.LANDING_HALF - rule("M1.b") - LANDING[1] // 2
# Metal2 that ends at the tree sits on a Via1 as low as the Metal1 track under the tree allows, so that
# a router's Via1 on the false rails and its Metal2 area patch keep M2.b to it
LOW_VIA = LOW_TRACK + HALF + rule("M1.b") + t.LANDING_HALF
N_TREE = (TREE_TOP - TREE_W, TREE_TOP, TREE_L)
N_FOOT = (t.NMOS_TOP - FOOT_W, t.NMOS_TOP, FOOT_L)
# inverter and foot contacts, a layout choice
N_CONTACT = 745
N_INV = (N_CONTACT - INV_N_W // 2, N_CONTACT + INV_N_W // 2, INV_N_L)

# gate pads just clear of the nMOS below them
INVERTER_PAD = N_INV[1] + rule("Cnt.e") + CONT // 2
PE_PAD = N_FOOT[1] + rule("Cnt.e") + CONT // 2

# pMOS: contacts on the highest row that clears the VDD rail, the PE bar Gat.d above their active.
# The row cannot go lower: beside a keeper the contact is only 40 nm from the neck in x, so it needs
# 60 nm above the neck top for Cnt.c, which the deck measures Euclidean.
P_CONTACT = t.CONTACT_HIGH
P_CONTACT_LOW = t.CONTACT_BELOW_HIGH
P_TOP = t.PRECHARGE_TOP
BAR = t.PE_BAR
P_FULL = (t.PMOS_TOP - INV_P_W, t.PMOS_TOP, INV_P_L)
P_PRE = (P_TOP - INNER_W, P_TOP, INNER_L)
P_DYN = (P_TOP - DYN_W, P_TOP, DYN_L)
P_KEEP = (t.PMOS_BOTTOM, t.PMOS_BOTTOM + KEEPER_W, KEEPER_L)

# Via1 landings on the pMOS contacts sit lower, to keep M1.b to the VDD rail; dyn_f crosses the
# cell M1.b under them
P_LIFT = t.HEIGHT - t.RAIL_WIDTH // 2 - rule("M1.b") - LANDING[1] // 2 - P_CONTACT
DYN_TRACK = P_CONTACT + P_LIFT - LANDING[1] // 2 - rule("M1.b") - HALF
M2_LOW = t.M2_SIDE + M2_WIDTH // 2
# half length of a Via1's Metal1 landing with end caps
VIA1_HALF = rule("V1.a") // 2 + rule("V1.c1")

# x of a strip's first contact from its left edge
INSET = rule("Cnt.c") + CONT // 2


def landing(cell, x, y, lift=0):
    width, height = LANDING
    cell.m1(x - width // 2, y + lift - height // 2, x + width // 2, y + lift + height // 2)
    cell.via1(x, y, m1_along="x", m2_along="y")


def low_landing(cell, x):
    """Via1 on a tree contact at LOW_VIA, its Metal2 long in x, Metal1 down from the usual landing."""
    width, height = LANDING
    cell.m1(x - width // 2, LOW_VIA - t.LANDING_HALF, x + width // 2, TREE_CONTACT + height // 2)
    cell.via1(x, LOW_VIA, m1_along="x", m2_along="x")


def riser(cell, x, y1, y2, bottom_cap=True):
    """Metal2 column between two Via1, with end caps past both (or only the top one)."""
    cap = rule("V1.a") // 2 + rule("M2.c1")
    cell.vline(x, y1 - (cap if bottom_cap else 0), y2 + cap, width=M2_WIDTH, layer="Metal2")


def build():
    cell = Cell("csa_sum_dr", SITES)
    cell.frame()
    one = [[N_CONTACT]]

    # T output block: inverter, keeper and dyn_t precharge
    n1 = strip(cell, 190, ["S_T", "VSS"], ["dyn_t"], [N_INV], one * 2)
    p1 = strip(cell, 190, ["S_T", "VDD", "dyn_t", "VDD"], ["dyn_t", "S_T", "PE"], [P_FULL, P_KEEP, P_DYN],
               [[P_CONTACT_LOW, P_CONTACT]] + [[P_CONTACT]] * 3)

    # A level, then B and C levels, each inner node under its precharge drain
    tree = [[TREE_CONTACT]]
    a = strip(cell, 1340, ["x1", "dyn_t", "x0", "dyn_f", "x1"], ["A_F", "A_T", "A_F", "A_T"], [N_TREE] * 4, tree * 5)
    p2a = strip(cell, a[4].x - INSET, ["x0", "VDD", "x1"], ["PE", "PE"], [P_PRE] * 2, [[P_CONTACT]] * 3)
    b = strip(cell, 3890, ["c0", "x0", "c1", "x1", "c0", "foot", "c1"], ["B_F", "B_T", "B_F", "B_T", "C_F", "C_T"],
              [N_TREE] * 6, tree * 7)
    p2b = strip(cell, b[8].x - INSET, ["c0", "VDD", "c1"], ["PE", "PE"], [P_PRE] * 2, [[P_CONTACT]] * 3)

    # F output block with the foot under the dyn_f precharge
    n2 = strip(cell, 7790, ["foot", "VSS"], ["PE"], [N_FOOT], one * 2)
    n3 = strip(cell, 8940, ["VSS", "S_F"], ["dyn_f"], [N_INV], one * 2)
    p3 = strip(cell, 7790, ["VDD", "dyn_f", "VDD", "S_F"], ["PE", "S_F", "dyn_f"], [P_DYN, P_KEEP, P_FULL],
               [[P_CONTACT]] * 3 + [[P_CONTACT_LOW, P_CONTACT]])

    # shared gate columns and the PE bar
    columns = ((n1[1], p1[1]), (n3[1], p3[5]), (n2[1], p3[1]))
    for low, high in columns:
        cell.poly(low.left, low.top, low.right, high.bottom)
    cell.poly(p1[5].left, BAR[0], p3[1].right, BAR[1])
    neck(cell, [item for row in (p1, p2a, p2b, p3) for item in row[1::2]], columns)

    # x1, c0 and foot on a Metal1 track under the tree
    for first, last in ((a[0], a[8]), (b[0], b[8]), (b[10], n2[0])):
        cell.hline(LOW_TRACK, first.x - HALF, last.x + HALF)
        for node in (first, last):
            cell.vline(node.x, LOW_TRACK - HALF, node.contacts[0] + HALF, width=2 * COVER)

    # Via1 landings on the tree and on the precharge drains
    for node in (a[2], a[4], a[6], a[8], b[6], b[8]):
        landing(cell, node.x, TREE_CONTACT)
    for node in (p1[4], p2a[0], p2a[4], p2b[0]):
        landing(cell, node.x, P_CONTACT, lift=P_LIFT)
    # the c1 landing sits right of its contact, M2.b clear of a router's Metal2 on x = 6.72 um
    c1_via = p2b[4].x + 35
    landing(cell, c1_via, P_CONTACT, lift=P_LIFT)

    # x0 and c1 on Metal2 below the tree
    low = M2_LOW - M2_WIDTH // 2
    for node in (b[2], b[4], b[12]):
        low_landing(cell, node.x)
        cell.vline(node.x, low, LOW_VIA, width=M2_WIDTH, layer="Metal2")
    cell.hline(M2_LOW, a[4].x - M2_WIDTH // 2, b[2].x + M2_WIDTH // 2, width=M2_WIDTH, layer="Metal2")
    riser(cell, a[4].x, low, P_CONTACT, bottom_cap=False)

    # c1 rises between the C inputs and PE, on the column halfway between their access points, and
    # comes back to its precharge drain along the pMOS contact row
    c1_x = t.column_x(16)
    cell.hline(M2_LOW, b[4].x - M2_WIDTH // 2, c1_x + M2_WIDTH // 2, width=M2_WIDTH, layer="Metal2")
    cell.vline(c1_x, low, P_CONTACT + M2_WIDTH // 2, width=M2_WIDTH, layer="Metal2")
    cell.hline(P_CONTACT, c1_via, c1_x + M2_WIDTH // 2, width=M2_WIDTH, layer="Metal2")

    # x1 and c0 up to their precharge drains, x1 on along the pMOS contact row
    for node in (a[8], b[6], b[8]):
        riser(cell, node.x, TREE_CONTACT, P_CONTACT)
    cell.hline(P_CONTACT, a[8].x, b[6].x)
    cell.via1(b[6].x, P_CONTACT)

    # dyn_t to its precharge drain, and on Metal2 at the tree contacts to a Via1 on the inverter gate.
    # The jumper stays low so that A_F keeps an access point at x = 1.44 um.
    riser(cell, a[2].x, TREE_CONTACT, P_CONTACT)
    cell.hline(P_CONTACT, p1[4].x, a[2].x, width=M2_WIDTH, layer="Metal2")
    via_x = p1[0].x + HALF + rule("M1.b") + VIA1_HALF
    pad(cell, n1[1], 730, INVERTER_PAD)
    cell.via1(via_x, INVERTER_PAD, m1_along="x", m2_along="y")
    # a bare Via1 landing is under M1.d, so this one runs on to the right, short of the A_F access point
    cell.m1(via_x - VIA1_HALF, INVERTER_PAD - t.LANDING_HALF, via_x - VIA1_HALF + 430, INVERTER_PAD + t.LANDING_HALF)
    cell.vline(via_x, LOW_VIA, INVERTER_PAD, width=M2_WIDTH, layer="Metal2")
    cell.hline(LOW_VIA, via_x - M2_WIDTH // 2, a[2].x, width=M2_WIDTH, layer="Metal2")

    # dyn_f on a Metal1 track over the tree, down beside the foot to the inverter gate
    riser(cell, a[6].x, TREE_CONTACT, DYN_TRACK)
    cell.via1(a[6].x, DYN_TRACK)
    cell.hline(DYN_TRACK, a[6].x, p3[2].x + HALF)
    cell.vline(p3[2].x, DYN_TRACK - HALF, P_CONTACT)
    # the drop keeps M1.b to a router's Via1 on C_F and C_T at x = 7.20 um
    drop_x = t.column_x(15) + VIA1_HALF + rule("M1.b") + HALF
    cell.vline(drop_x, INVERTER_PAD - HALF, DYN_TRACK + HALF)
    pad(cell, n3[1], 9210, INVERTER_PAD)
    cell.hline(INVERTER_PAD, drop_x - HALF, 9210)

    # Tree inputs: false rails on the lower pad row, true rails on the upper one. Neighbouring gates
    # alternate rows, so each input pair is joined by a straight bar on its own row.
    rows = {"A_F": LOW_PAD, "B_F": LOW_PAD, "C_F": LOW_PAD, "A_T": HIGH_PAD, "B_T": HIGH_PAD, "C_T": HIGH_PAD}
    gates = {}
    for gate in a[1::2] + b[1::2]:
        pad(cell, gate, gate.x, rows[gate.net])
        gates.setdefault(gate.net, []).append(gate.x)
    # Bars run past the outer pads where there is room: the lone C gates need the length for M1.d,
    # and A_T, A_F and C_F reach access columns that no Metal2 riser blocks (4.32, 1.44 and 7.20 um).
    reach = {"A_F": (1360, None), "C_F": (5700, 7280), "C_T": (None, 7300), "A_T": (None, 4420)}
    for net, xs in gates.items():
        left, right = reach.get(net, (None, None))
        box = (min(xs) - COVER if left is None else left, rows[net] - HALF,
               max(xs) + COVER if right is None else right, rows[net] + HALF)
        cell.m1(*box)
        cell.label(net, *box)

    # S_T: inverter drains and the keeper gate
    pad(cell, p1[3], p1[3].x, t.GATE_ROW)
    cell.vline(p1[0].x, N_CONTACT - HALF, P_CONTACT + HALF)
    cell.vline(p1[0].x, OUT_TRACK - HALF, P_CONTACT + HALF, width=2 * COVER)
    out = (p1[0].x - HALF, OUT_TRACK - HALF, p1[3].x + COVER, OUT_TRACK + HALF)
    cell.m1(*out)
    cell.label("S_T", *out)

    # S_F: the same on the right
    pad(cell, p3[3], p3[3].x, t.GATE_ROW)
    cell.vline(p3[6].x, N_CONTACT - HALF, P_CONTACT + HALF)
    cell.vline(p3[6].x, OUT_TRACK - HALF, P_CONTACT + HALF, width=2 * COVER)
    cell.hline(OUT_TRACK, p3[3].x - COVER, p3[6].x + HALF)
    cell.label("S_F", p3[6].x - HALF, N_CONTACT - HALF, p3[6].x + HALF, P_CONTACT + HALF)

    # PE on the foot column, from M1.b above the dyn_f wire to track 4
    pad(cell, n2[1], n2[1].x, PE_PAD)
    pin = (n2[1].x - COVER, INVERTER_PAD + HALF + rule("M1.b"), n2[1].x + COVER, t.track_y(4) + HALF)
    cell.m1(*pin)
    cell.label("PE", *pin)

    # rails
    for node in (n1[2], n2[2], n3[0]):
        cell.vline(node.x, 0, N_CONTACT)
    for node in (p1[2], p1[6], p2a[2], p2b[2], p3[0], p3[4]):
        cell.vline(node.x, P_CONTACT, t.HEIGHT)
    return cell


if __name__ == "__main__":
    build().write(sys.argv[1])
