"""csa_sum_dr on 17 sites, drawn from its study schematic (no precharge on c0 and c1); not in the library, because
the routed datapath with it ends with a Metal2 short (doc/cells.rst)."""
import sys
from pathlib import Path

from eddy_rows import cdl
from eddy_rows.draw import Cell, neck, strip
from tech import template as t
from tech.template import rule

SITES = 17
CONT = rule("Cnt.a")
HALF = t.PIN_WIDTH // 2
M2_HALF = rule("M2.a") // 2
PAD_HALF = t.GATE_PAD // 2
COVER = CONT // 2 + rule("M1.c1")
# half sizes of a Via1's Metal1 landing, with and without end caps
VIA1_LONG = rule("V1.a") // 2 + rule("V1.c1")
VIA1_SHORT = rule("V1.a") // 2 + rule("V1.c")

# device sizes from the schematic
SCHEMATIC = cdl.cell("csa_sum_dr", Path(__file__).resolve().parents[1])

TREE_W, TREE_L = SCHEMATIC.shared_size("MA1", "MA2", "MA3", "MA4", "MB1", "MB2", "MB3", "MB4", "MC0", "MC1")
FOOT_W, FOOT_L = SCHEMATIC.shared_size("MF")
INV_N_W, INV_N_L = SCHEMATIC.shared_size("MNT", "MNF")
INV_P_W, INV_P_L = SCHEMATIC.shared_size("MIT", "MIF")
DYN_W, DYN_L = SCHEMATIC.shared_size("MPT", "MPF")
INNER_W, INNER_L = SCHEMATIC.shared_size("MPX0", "MPX1")
KEEPER_W, KEEPER_L = SCHEMATIC.shared_size("MKT", "MKF")

# nMOS: the tree sits at the top of the band, so three wiring tracks fit under its contacts
N_TREE = (t.NMOS_TOP - TREE_W, t.NMOS_TOP, TREE_L)
TREE_CONTACT = t.NMOS_TOP - rule("Cnt.c") - CONT // 2
N_FOOT = (t.NMOS_TOP - FOOT_W, t.NMOS_TOP, FOOT_L)
N_CONTACT = 745
N_INV = (N_CONTACT - INV_N_W // 2, N_CONTACT + INV_N_W // 2, INV_N_L)

# Metal1 under a Via1 on a tree contact meets M1.d, narrow in x so that neighbouring nodes keep M1.b
TREE_LANDING = (280, 330)

# tracks under the tree
X0_TRACK = 765
X1_TRACK = 615
C1_TRACK = t.M2_SIDE + M2_HALF
# B_T joins its two gates with a poly bar under the tree, Gat.b below the other gates' end caps
B_BAR_TOP = N_TREE[0] - rule("Gat.c") - rule("Gat.b")
B_BAR = (B_BAR_TOP - rule("Gat.a"), B_BAR_TOP)

# gate pad rows over the tree
LOW_ROW = t.track_y(4)
HIGH_ROW = t.track_y(5)

# pMOS rows, as in the other domino cells
P_CONTACT = t.CONTACT_HIGH
P_CONTACT_LOW = t.CONTACT_BELOW_HIGH
P_TOP = t.PRECHARGE_TOP
BAR = t.PE_BAR
P_FULL = (t.PMOS_TOP - INV_P_W, t.PMOS_TOP, INV_P_L)
P_PRE = (P_TOP - INNER_W, P_TOP, INNER_L)
P_DYN = (P_TOP - DYN_W, P_TOP, DYN_L)
P_KEEP = (t.PMOS_BOTTOM, t.PMOS_BOTTOM + KEEPER_W, KEEPER_L)
# Metal1 under a Via1 on a pMOS contact, M1.b below the VDD rail
P_LANDING = (330, 280)
P_LANDING_TOP = t.HEIGHT - t.RAIL_WIDTH // 2 - rule("M1.b")
# Metal2 of dyn_t and dyn_f over the pMOS contacts, high enough to leave a router's Via1 on track 5 M2.b
TOP_TRACK = 2600
# lowest end of the dyn_t stub over the A pins, less than M2.b above a router's Via1 on A_F at 1.92 um
A_F_STUB = 2400


def pad(cell, gate, x, y, along="x"):
    """Gate contact at (x, y), joined to its gate column by poly where the two overlap, or by a bridge
    at the pad's height when the pad sits beside the gate."""
    cell.gate_contact(x, y, m1_along=along)
    left, right = max(gate.left, x - PAD_HALF), min(gate.right, x + PAD_HALF)
    if right - left < gate.length:
        cell.poly(min(gate.left, x - PAD_HALF), y - PAD_HALF, max(gate.right, x + PAD_HALF), y + PAD_HALF)
        left, right = gate.left, gate.right
    if y - PAD_HALF > gate.top:
        cell.poly(left, gate.top, right, y - PAD_HALF)
    if y + PAD_HALF < gate.bottom:
        cell.poly(left, y + PAD_HALF, right, gate.bottom)


def pin(cell, net, x1, y1, x2, y2):
    cell.m1(x1, y1, x2, y2)
    cell.label(net, x1, y1, x2, y2)


def tree_via(cell, x, y=TREE_CONTACT):
    width, height = TREE_LANDING
    cell.m1(x - width // 2, y - height // 2, x + width // 2, y + height // 2)
    cell.via1(x, y, m1_along="y", m2_along="y")


def m2v(cell, x, y1, y2):
    cell.vline(x, y1, y2, width=rule("M2.a"), layer="Metal2")


def m2h(cell, y, x1, x2):
    cell.hline(y, x1, x2, width=rule("M2.a"), layer="Metal2")


def build():
    cell = Cell("csa_sum_dr", SITES)
    cell.frame()
    low = [[N_CONTACT]]

    # nMOS row: T inverter, the tree, then the foot and the F inverter
    n1 = strip(cell, t.ACTIVE_SIDE, ["S_T", "VSS"], ["dyn_t"], [N_INV], low * 2)
    n2 = strip(cell, 1125,
               ["c1", "x0", "dyn_t", "x1", "dyn_f", "x0", "c0", "x1", "c1", "foot", "c0"],
               ["B_T", "A_T", "A_F", "A_T", "A_F", "B_F", "B_T", "B_F", "C_T", "C_F"],
               [N_TREE] * 10, [[TREE_CONTACT]] * 11, along="y")
    n3 = strip(cell, 6735, ["foot", "VSS", "S_F"], ["PE", "dyn_f"], [N_FOOT, N_INV], low * 3)
    node = dict(enumerate(n1[0::2] + n2[0::2] + n3[0::2]))
    g = dict(enumerate(n2[1::2], start=2))
    nt, pe, nf = n1[1], n3[1], n3[3]

    # pMOS row: T output block, the x1 and x0 precharges, F output block
    p1 = strip(cell, t.ACTIVE_SIDE, ["S_T", "VDD", "dyn_t", "VDD"], ["dyn_t", "S_T", "PE"], [P_FULL, P_KEEP, P_DYN],
               [[P_CONTACT_LOW, P_CONTACT]] + [[P_CONTACT]] * 3)
    px1 = strip(cell, 2655, ["x1", "VDD"], ["PE"], [P_PRE], [[P_CONTACT]] * 2)
    px0 = strip(cell, 3675, ["x0", "VDD"], ["PE"], [P_PRE], [[P_CONTACT]] * 2)
    # one contact on the S_F drain, to leave room for the F inverter pad under it
    p3 = strip(cell, 6095, ["VDD", "dyn_f", "VDD", "S_F"], ["S_F", "PE", "dyn_f"], [P_KEEP, P_DYN, P_FULL],
               [[P_CONTACT]] * 4)

    # shared gate columns and the PE bar
    columns = ((nt, p1[1]), (nf, p3[5]), (pe, p3[3]))
    for lower, upper in columns:
        cell.poly(lower.left, lower.top, lower.right, upper.bottom)
    cell.poly(p1[5].left, BAR[0], p3[3].right, BAR[1])
    neck(cell, [item for row in (p1, px1, px0, p3) for item in row[1::2]] + [nf], columns)

    # tree pads
    for k in (3, 7, 9):
        pad(cell, g[k], g[k].x, LOW_ROW)
    for k in (4, 8, 10):
        pad(cell, g[k], g[k].x, HIGH_ROW)
    # pads off their gates: A_T and A_F keep Gat.b between their rows, C_F to the F keeper pad,
    # and A_F keeps M1.b to the x0 riser
    pad(cell, g[5], 3010, LOW_ROW)
    pad(cell, g[11], 6105, LOW_ROW)
    pad(cell, g[6], 3460, HIGH_ROW, along="y")
    for k in (2, 8):
        cell.poly(g[k].left, B_BAR[0], g[k].right, g[k].bottom)
    cell.poly(g[2].left, B_BAR[0], g[8].right, B_BAR[1])

    # input pins, each reaching a column that no riser blocks
    pin(cell, "A_T", 1360, LOW_ROW - HALF, 3140, LOW_ROW + HALF)
    pin(cell, "A_F", 1360, HIGH_ROW - HALF, 3540, HIGH_ROW + HALF)
    pin(cell, "B_F", g[7].x - COVER, LOW_ROW - HALF, g[9].x + COVER, LOW_ROW + HALF)
    pin(cell, "B_T", g[8].x - COVER, HIGH_ROW - HALF, 4900, 2230)
    pin(cell, "C_T", g[10].x - 170, HIGH_ROW - HALF, 5840, 2250)
    pin(cell, "C_F", 5975, 1540, 6390, LOW_ROW + HALF)

    # x0 and c0 on Metal1 under the tree
    for first, last in ((3, 7), (8, 12)):
        cell.hline(X0_TRACK, node[first].x - HALF, node[last].x + HALF)
        for k in (first, last):
            cell.vline(node[k].x, X0_TRACK - HALF, TREE_CONTACT)

    # x1 on Metal2 under the tree
    for k in (5, 9):
        tree_via(cell, node[k].x)
    m2h(cell, X1_TRACK, node[5].x - M2_HALF, node[9].x + M2_HALF)
    m2v(cell, node[9].x, X1_TRACK - M2_HALF, TREE_CONTACT)

    # c1 and the foot on the lower Metal2. c1 leaves k2 through a Via1 low on its Metal1, clear of
    # the T inverter pad.
    c1_via = 700
    cell.vline(node[2].x, c1_via, TREE_CONTACT)
    tree_via(cell, node[2].x, c1_via)
    for k in (10, 11):
        tree_via(cell, node[k].x)
    tree_via(cell, node[13].x, N_CONTACT)
    for k, y in ((2, c1_via), (10, TREE_CONTACT), (11, TREE_CONTACT), (13, N_CONTACT)):
        m2v(cell, node[k].x, C1_TRACK - M2_HALF, y)
    m2h(cell, C1_TRACK, node[2].x - M2_HALF, node[10].x + M2_HALF)
    m2h(cell, C1_TRACK, node[11].x - M2_HALF, node[13].x + M2_HALF)

    # risers: dyn_t and dyn_f to the top track, x1 to its precharge drain, and x0 to a Via1 on the
    # upper pad row, then on Metal1 under the dyn_f track to its precharge drain
    for k in (6, 7):
        tree_via(cell, node[k].x)
    # dyn_t's Via1 sits right of its contact, so that router Metal2 on the A pins at 1.92 um keeps
    # M2.b to the riser all the way down
    width, height = TREE_LANDING
    dyn_t_riser = 2335
    cell.m1(node[4].x - width // 2, TREE_CONTACT - height // 2, dyn_t_riser + VIA1_SHORT, TREE_CONTACT + height // 2)
    cell.via1(dyn_t_riser, TREE_CONTACT, m1_along="y", m2_along="y")
    m2v(cell, dyn_t_riser, TREE_CONTACT, TOP_TRACK + M2_HALF)
    m2v(cell, node[6].x, TREE_CONTACT, TOP_TRACK + M2_HALF)
    m2v(cell, node[5].x, X1_TRACK - M2_HALF, P_CONTACT + VIA1_LONG)
    x0_via = 2090
    m2v(cell, node[7].x, TREE_CONTACT, x0_via)
    cell.via1(node[7].x, x0_via, m1_along="y", m2_along="y")
    cell.vline(node[7].x, x0_via, P_CONTACT + HALF)

    # Via1 on the precharge drains. The x1 and dyn_t landings are wide for M1.d and start M1.b over
    # the A_F pin, and the dyn_t Via1 sits 10 nm up so that a router's Via1 on A_F keeps M2.b.
    landing_bottom = 2395
    cell.m1(px1[0].x - 200, landing_bottom, px1[0].x + 200, P_LANDING_TOP)
    cell.via1(px1[0].x, P_CONTACT, m1_along="x", m2_along="y")
    cell.m1(1195, landing_bottom, 1605, P_LANDING_TOP)
    cell.via1(p1[4].x, P_CONTACT + 10, m1_along="x", m2_along="x")
    x = p3[2].x
    cell.m1(x - P_LANDING[0] // 2, P_LANDING_TOP - P_LANDING[1], x + P_LANDING[0] // 2, P_LANDING_TOP)
    cell.via1(x, P_CONTACT, m1_along="x", m2_along="y")

    # dyn_t: Metal2 over the pMOS from the tree to its drains and down to the T inverter pad
    it_y, it_via = 1150, 900
    pad(cell, nt, 730, it_y)
    cell.m1(600, it_y - 90, it_via + VIA1_SHORT, it_y + 90)
    cell.via1(it_via, it_y, m1_along="y", m2_along="y")
    m2v(cell, it_via, it_y, TOP_TRACK + M2_HALF)
    m2h(cell, TOP_TRACK, it_via - M2_HALF, dyn_t_riser + M2_HALF)
    # A stub of that track over the column at 1.92 um leaves room there for a router's Via1 on A_T but
    # not on A_F, so the router reaches A_F at 1.44 um and does not try both pins on one column.
    m2v(cell, 1920, A_F_STUB, TOP_TRACK)

    # dyn_f: the same to the F inverter pad. Its Via1 sits left of the gate, M1.b from the S_F line,
    # and its Metal2 leaves a router's Via1 at 7.20 um M2.b.
    pad(cell, nf, nf.x, 1730, along="y")
    cell.m1(7505, 1600, 7730, 2020)
    if_via = (7615, 1780)
    cell.via1(*if_via, m1_along="y", m2_along="y")
    m2v(cell, if_via[0], if_via[1], TOP_TRACK + M2_HALF)
    m2h(cell, TOP_TRACK, node[6].x - M2_HALF, if_via[0] + M2_HALF)

    # S_T: inverter drains, then on to the keeper pad
    s_t = node[0].x
    cell.vline(s_t, N_CONTACT - HALF, P_CONTACT + HALF)
    pad(cell, p1[3], 1050, t.GATE_ROW, along="y")
    cell.hline(t.GATE_ROW, s_t - HALF, 1130)
    cell.label("S_T", s_t - HALF, t.GATE_ROW - HALF, 1130, t.GATE_ROW + HALF)

    # S_F: inverter drains on a line at the cell edge, then under the PE pad to the keeper pad
    s_f = 7990
    cell.vline(s_f, N_CONTACT - HALF, P_CONTACT + HALF)
    cell.m1(node[15].x - HALF, N_CONTACT - HALF, s_f + HALF, N_CONTACT + HALF)
    cell.m1(node[15].x - HALF, P_CONTACT - HALF, s_f + HALF, P_CONTACT + HALF)
    pad(cell, p3[1], 6650, t.GATE_ROW, along="y")
    s_f_y = t.track_y(3)
    cell.vline(6720, s_f_y - HALF, t.GATE_ROW + HALF)
    cell.hline(s_f_y, 6640, s_f + HALF)
    cell.label("S_F", 6640, s_f_y - HALF, s_f + HALF, s_f_y + HALF)

    # PE on the foot column
    pad(cell, pe, pe.x, t.GATE_ROW)
    pin(cell, "PE", 7000, 1545, 7290, 1860)

    # rails
    for k in (1, 14):
        cell.vline(node[k].x, 0, N_CONTACT)
    for item in (p1[2], p1[6], px1[2], px0[2], p3[0], p3[4]):
        cell.vline(item.x, P_CONTACT, t.HEIGHT)
    return cell


if __name__ == "__main__":
    build().write(sys.argv[1])
