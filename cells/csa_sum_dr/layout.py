"""csa_sum_dr: footed dual-rail domino XOR3 with precharged inner nodes."""
import sys

from eddy_rows.draw import Cell
from tech import template as t
from tech.template import rule

SITES = 24

# main contact grid of the evaluation tree
PITCH = t.CONTACTED_GAP + t.L_MIN
ORIGIN = 3885
C_SHIFT = 30
F_SHIFT = 130

# rows, in nm
TREE = (600, t.NMOS_TOP)
FOOT = (t.NMOS_BOTTOM, t.NMOS_TOP)
INV_N = (860, t.NMOS_TOP)
N_CONTACT = 1010
LOW_M1 = 390
LOW_M2 = 600
BAR = (90, 220)
PAD = 1425
INPUT_ROW = 1765
KEEPER_ROW = 1830
KEEPER_M2 = 1700
P_ROW = 2130
P_CONTACT = 2495
P_STRIP = (2345, 2645)
PE_BAR = (2715, 2850)
KEEP_P = (2520, 2670)
FULL_P = (t.PMOS_BOTTOM, t.PMOS_TOP)

CONT = rule("Cnt.a")
HALF = CONT // 2
CAP = rule("M1.c1")
VIA_HALF = rule("V1.a") // 2
PAD_HALF = t.GATE_PAD // 2
GATE_HALF = t.L_MIN // 2
ENDCAP = rule("Gat.c")
NECK = rule("Gat.d")
KEEPER_L = 260

# inverter and keeper units, left to right from the cell's edge
UNIT_LEFT = 130


def x(k):
    return ORIGIN + round(PITCH * k)


def xc(k):
    """Contact column k, with the C and foot strips moved right to clear the B strip's last via."""
    if k >= 13:
        return x(k) + F_SHIFT
    if k >= 10:
        return x(k) + C_SHIFT
    return x(k)


class Sum(Cell):
    def m1_box(self, centre_x, centre_y, half_x, half_y):
        self.m1(centre_x - half_x, centre_y - half_y, centre_x + half_x, centre_y + half_y)

    def via(self, px, py, m2_along="y"):
        """Via1 with a Metal2 landing; the Metal1 under it is drawn by the caller."""
        self.box("Via1", px - VIA_HALF, py - VIA_HALF, px + VIA_HALF, py + VIA_HALF)
        side, cap = VIA_HALF + rule("M2.c"), VIA_HALF + rule("M2.c1")
        half_x, half_y = (side, cap) if m2_along == "y" else (cap, side)
        self.m2(px - half_x, py - half_y, px + half_x, py + half_y)

    def pad(self, gate_x, pad_x, top):
        """Gate contact in the gap row; `top` is the top of the gate column below it."""
        self.poly(pad_x - PAD_HALF, PAD - PAD_HALF, pad_x + PAD_HALF, PAD + PAD_HALF)
        if top < PAD:
            self.poly(gate_x - GATE_HALF, top, gate_x + GATE_HALF, PAD)
        self.contact(pad_x, PAD)

    def n_contact(self, px):
        self.contact(px, N_CONTACT)

    def p_contact(self, px):
        self.contact(px, P_CONTACT)


def build():
    cell = Sum("csa_sum_dr", SITES)
    cell.frame()

    # evaluation tree: A cycle, B cycle, C level, foot
    tree_strips = [(0, 4), (5, 9), (10, 12)]
    for first, last in tree_strips:
        cell.box("Activ", xc(first) - 150, TREE[0], xc(last) + 150, TREE[1])
    cell.box("Activ", xc(13) - 150, FOOT[0], xc(14) + 150, FOOT[1])
    for k in range(0, 15):
        cell.n_contact(xc(k))

    # tree gate columns; true-rail inputs go down to their bars
    true_rails = {0.5, 2.5, 5.5, 7.5}
    columns = [0.5, 1.5, 2.5, 3.5, 5.5, 6.5, 7.5, 8.5, 10.5, 11.5]
    # Gate contacts jog sideways (at most 115 nm, which keeps Gat.b to the next column) so that
    # one contact of every input lands on an x = 0.48 i access column.
    pads = {0.5: 110, 1.5: 90, 3.5: 20, 5.5: 0, 6.5: 0, 8.5: 0, 10.5: -80, 11.5: -110}
    for k in columns:
        gate_x = xc(k - 0.5) + (PITCH // 2)
        bottom = BAR[0] if k in true_rails else TREE[0] - ENDCAP
        cell.poly(gate_x - GATE_HALF, bottom, gate_x + GATE_HALF, TREE[1] + ENDCAP)
        if k in pads:
            cell.pad(gate_x, gate_x + pads[k], TREE[1] + ENDCAP)
    for first, last in ((0.5, 2.5), (5.5, 7.5)):
        cell.poly(x(first) - GATE_HALF, BAR[0], x(last) + GATE_HALF, BAR[1])

    # foot, its gate column runs up to the precharge bar
    foot_x = xc(13) + PITCH // 2
    cell.poly(foot_x - GATE_HALF, FOOT[0] - ENDCAP, foot_x + GATE_HALF, PE_BAR[1])
    cell.pad(foot_x, foot_x + 70, FOOT[1])

    # precharge strips above the tree, every gate on PE
    for first, last in tree_strips:
        cell.box("Activ", xc(first) - 150, P_STRIP[0], xc(last) + 150, P_STRIP[1])
        for k in range(first, last + 1):
            cell.p_contact(xc(k))
        for k in range(first, last):
            gate_x = xc(k) + PITCH // 2
            cell.poly(gate_x - GATE_HALF, P_STRIP[0] - ENDCAP, gate_x + GATE_HALF, PE_BAR[1])
    cell.poly(x(0.5) - GATE_HALF, PE_BAR[0], foot_x + GATE_HALF, PE_BAR[1])

    # inverter and keeper units
    left = UNIT_LEFT
    keep_t = dict(node=left + 150, gate=(left + 370, left + 370 + KEEPER_L))
    vdd_t = keep_t["gate"][1] + 220
    inv_t = (vdd_t + 190, vdd_t + 190 + t.L_MIN)
    out_t = inv_t[1] + 190
    right_t = out_t + 150
    left_f = right_t + rule("Act.b")
    out_f = left_f + 150
    inv_f = (out_f + 190, out_f + 190 + t.L_MIN)
    vdd_f = inv_f[1] + 190
    keep_f = dict(gate=(vdd_f + 220, vdd_f + 220 + KEEPER_L))
    keep_f["node"] = keep_f["gate"][1] + 220
    right_f = keep_f["node"] + 150

    # unit T: dyn_t KT VDD IT S_T over VSS NT S_T
    cell.box("Activ", left, 2345, keep_t["gate"][0] - NECK, KEEP_P[1])
    cell.box("Activ", keep_t["gate"][0] - NECK, KEEP_P[0], keep_t["gate"][1] + NECK, KEEP_P[1])
    cell.box("Activ", keep_t["gate"][1] + NECK, FULL_P[0], right_t, FULL_P[1])
    cell.box("Activ", vdd_t - 150, INV_N[0], right_t, INV_N[1])
    # unit F: S_F IF VDD KF dyn_f over S_F NF VSS
    cell.box("Activ", left_f, FULL_P[0], keep_f["gate"][0] - NECK, FULL_P[1])
    cell.box("Activ", keep_f["gate"][0] - NECK, KEEP_P[0], keep_f["gate"][1] + NECK, KEEP_P[1])
    cell.box("Activ", keep_f["gate"][1] + NECK, 2345, right_f, KEEP_P[1])
    cell.box("Activ", left_f, INV_N[0], vdd_f + 150, INV_N[1])

    for px in (keep_t["node"], vdd_t, out_t, out_f, vdd_f, keep_f["node"]):
        cell.p_contact(px)
    for px in (vdd_t, out_t, out_f, vdd_f):
        cell.n_contact(px)

    inv_t_x = sum(inv_t) // 2
    inv_f_x = sum(inv_f) // 2
    keep_t_x = sum(keep_t["gate"]) // 2
    keep_f_x = sum(keep_f["gate"]) // 2
    pad_it, pad_if = inv_t_x - 115, inv_f_x + 115
    for gate_x, pad_x in ((inv_t_x, pad_it), (inv_f_x, pad_if)):
        cell.poly(gate_x - GATE_HALF, INV_N[0] - ENDCAP, gate_x + GATE_HALF, FULL_P[1] + ENDCAP)
        cell.pad(gate_x, pad_x, PAD)
    for gate in (keep_t["gate"], keep_f["gate"]):
        gate_x = sum(gate) // 2
        cell.poly(gate[0], PAD, gate[1], KEEP_P[1] + ENDCAP)
        cell.pad(gate_x, gate_x, PAD)

    # Metal1 in the nMOS band
    def via_n(contact_x):
        cell.m1_box(contact_x, N_CONTACT, 165, 140)

    def stub_low(contact_x):
        cell.m1(contact_x - 80, LOW_M1 - 80, contact_x + 80, N_CONTACT + HALF + CAP)

    for k in (0, 4, 5, 9):
        stub_low(xc(k))
    cell.m1(xc(0) - 80, LOW_M1 - 80, xc(9) + 80, LOW_M1 + 80)
    for k in (11, 13):
        stub_low(xc(k))
    cell.m1(xc(11) - 80, LOW_M1 - 80, xc(13) + 80, LOW_M1 + 80)
    for k in (1, 2, 3, 5, 6, 7, 8, 9, 10, 12):
        via_n(xc(k))

    # rail straps
    for px in (xc(14), vdd_t, vdd_f):
        cell.m1(px - 130, 0, px + 130, N_CONTACT + HALF)
    p_vdd = [xc(k) for k in (0, 2, 4, 6, 8, 11)] + [vdd_t, vdd_f]
    for px in p_vdd:
        cell.m1(px - 130, P_CONTACT - HALF, px + 130, t.HEIGHT)

    # precharge drains that take a riser
    for k in (1, 3, 5, 7, 9, 12):
        cell.m1(xc(k) - 190, 2390, xc(k) + 190, 2630)
    cell.m1(keep_t["node"] - 190, 2390, keep_t["node"] + 190, 2630)
    cell.m1(xc(10) - 145, P_ROW - 105, xc(10) + 145, 2630)
    cell.m1_box(xc(6), P_ROW, 145, 105)
    cell.m1(xc(3) - 145, P_ROW - 105, xc(3) + 145, 2390)

    # pMOS-level row: dyn_f west to its inverter and keeper, c1 east to the C strip
    cell.m1(pad_if - 80, P_ROW - 80, xc(3), P_ROW + 80)
    cell.m1(xc(6), P_ROW - 80, xc(10), P_ROW + 80)
    cell.m1(pad_if - 80, PAD - HALF - CAP, pad_if + 80, P_ROW)
    cell.m1(keep_f["node"] - 80, P_ROW, keep_f["node"] + 80, P_CONTACT + HALF + CAP)

    # outputs, each from its nMOS drain to its pMOS drain
    for px in (out_t, out_f):
        cell.m1(px - 80, N_CONTACT - HALF - CAP, px + 80, P_CONTACT + HALF + CAP)
    cell.m1(out_f - 160, 1180, out_f + 80, 1340)

    # input pads
    pad_x = {k: xc(k - 0.5) + PITCH // 2 + d for k, d in pads.items()}
    pad_x["PE"] = foot_x + 70
    for key, px in pad_x.items():
        cell.m1(px - 130, PAD - HALF, px + 130, PAD + HALF)
        cell.m1(px - 80, PAD - HALF, px + 80, INPUT_ROW + 80)
    for first, last in ((1.5, 3.5), (6.5, 8.5)):
        cell.m1(pad_x[first] - 80, INPUT_ROW - 80, pad_x[last] + 80, INPUT_ROW + 80)

    # keeper gates: KT by Metal1 above its pad, KF by Metal2
    cell.m1(keep_t_x - 80, PAD - HALF - CAP, keep_t_x + 80, KEEPER_ROW + 80)
    cell.m1(keep_t_x - 80, KEEPER_ROW - 80, out_t + 80, KEEPER_ROW + 80)
    # landings sized for M1.d, between the keeper's Metal1 and the output
    cell.m1(pad_it - 230, 1270, pad_it + 110, 1570)
    cell.m1(keep_f_x - 145, 1270, keep_f_x + 145, 1590)
    cell.m1(out_f - 105, KEEPER_M2 - 145, out_f + 105, KEEPER_M2 + 145)

    # Metal2 and vias
    def riser(px, bottom, top):
        cell.m2(px - 100, bottom, px + 100, top)

    low_top = LOW_M2 + 100
    riser(xc(1), LOW_M2 - 100, P_CONTACT + 145)
    riser(xc(2), LOW_M2 - 100, N_CONTACT + 145)
    riser(xc(3), N_CONTACT - 100, P_CONTACT + 145)
    riser(xc(5), N_CONTACT - 100, P_CONTACT + 145)
    riser(xc(6), N_CONTACT - 100, P_ROW + 145)
    riser(xc(7), LOW_M2 - 100, P_CONTACT + 145)
    riser(xc(8), LOW_M2 - 100, N_CONTACT + 145)
    riser(xc(9), N_CONTACT - 100, P_CONTACT + 145)
    riser(xc(10), N_CONTACT - 100, P_CONTACT + 145)
    riser(xc(12), LOW_M2 - 100, P_CONTACT + 145)
    cell.m2(keep_t["node"] - 100, LOW_M2 - 100, xc(1) + 100, low_top)
    cell.m2(xc(2) - 100, LOW_M2 - 100, xc(7) + 100, low_top)
    cell.m2(xc(8) - 100, LOW_M2 - 100, xc(12) + 100, low_top)
    riser(keep_t["node"], LOW_M2 - 100, P_CONTACT + 145)
    riser(pad_it, LOW_M2 - 100, PAD + 145)
    riser(keep_f_x, PAD - 145, KEEPER_M2 + 100)
    cell.m2(out_f - 100, KEEPER_M2 - 100, keep_f_x + 100, KEEPER_M2 + 100)

    for k in (1, 2, 3, 5, 6, 7, 8, 9, 10, 12):
        cell.via(xc(k), N_CONTACT, m2_along="x")
    for k in (1, 3, 5, 7, 9, 10, 12):
        cell.via(xc(k), P_CONTACT)
    cell.via(xc(6), P_ROW)
    cell.via(keep_t["node"], P_CONTACT)
    cell.via(pad_it, PAD)
    cell.via(keep_f_x, PAD)
    cell.via(out_f, KEEPER_M2)

    # pins
    def pin(name, px, y1, y2):
        cell.label(name, px - 80, y1, px + 80, y2)

    pin("A_T", pad_x[0.5], PAD - HALF, INPUT_ROW + 80)
    pin("A_F", pad_x[3.5], PAD - HALF, INPUT_ROW + 80)
    pin("B_T", pad_x[5.5], PAD - HALF, INPUT_ROW + 80)
    pin("B_F", pad_x[6.5], PAD - HALF, INPUT_ROW + 80)
    pin("C_T", pad_x[10.5], PAD - HALF, INPUT_ROW + 80)
    pin("C_F", pad_x[11.5], PAD - HALF, INPUT_ROW + 80)
    pin("PE", pad_x["PE"], PAD - HALF, INPUT_ROW + 80)
    pin("S_T", out_t, N_CONTACT, P_CONTACT)
    pin("S_F", out_f, N_CONTACT, P_CONTACT)
    return cell


if __name__ == "__main__":
    build().write(sys.argv[1])
