"""pp_and_dr: footed dual-rail domino AND on 10 sites."""
import sys

import klayout.db as db

from eddy_rows import cdl
from eddy_rows.draw import Cell
from tech import template as t
from tech.template import column_x, rule

SITES = 10
CONT_HALF = rule("Cnt.a") // 2
HALF = t.PIN_WIDTH // 2
M1_SPACE = rule("M1.b")
POLY_SPACE = rule("Gat.b")
POLY_ACTIVE = rule("Gat.d")
END_CAP = rule("Gat.c")
PAD_HALF = t.GATE_PAD // 2
GAP = t.CONTACTED_GAP
END = t.CONTACTED_END
# a gate pad's Metal1 beside a vertical wire, M1.b apart
BESIDE = 2 * HALF + M1_SPACE
# half width of a router's Via1 landing on Metal1, short side
LANDING = rule("V1.a") // 2 + rule("V1.c")

SCHEMATIC = cdl.cell("pp_and_dr")

TREE_W, TREE_L = SCHEMATIC.shared_size("MXT", "MYT", "MXF", "MYF", "MF")
INV_N_W, INV_N_L = SCHEMATIC.shared_size("MNT", "MNF")
INV_P_W, INV_P_L = SCHEMATIC.shared_size("MIT", "MIF")
PRE_W, PRE_L = SCHEMATIC.shared_size("MPT", "MPF")
KEEP_W, KEEP_L = SCHEMATIC.shared_size("MKT", "MKF")

# nMOS: foot contacts low on a Metal1 line under the tree, dynamic-node contacts high enough to clear it
FOOT_LINE = t.RAIL_WIDTH // 2 + M1_SPACE + HALF
N_TOP = FOOT_LINE + HALF + M1_SPACE + rule("M1.c1") + rule("Cnt.a") + rule("Cnt.c")
N_BOTTOM = N_TOP - TREE_W
INV_TOP = N_BOTTOM + INV_N_W
N_LOW = N_BOTTOM + rule("Cnt.c") + CONT_HALF
N_HIGH = N_TOP - rule("Cnt.c") - CONT_HALF

# gate-contact rows, Cnt.e clear of the nMOS tops and of the pMOS band
LOW_ROW = N_TOP + rule("Cnt.e") + CONT_HALF
HIGH_ROW = t.PMOS_BOTTOM - rule("Cnt.e") - CONT_HALF

# pMOS: keepers on the band bottom, precharges under the PE bar, inverters across the band
P_TOP = t.PRECHARGE_TOP
KEEP = (t.PMOS_BOTTOM, t.PMOS_BOTTOM + KEEP_W)
PRE = (P_TOP - PRE_W, P_TOP)
FULL = (t.PMOS_TOP - INV_P_W, t.PMOS_TOP)
BAR = t.PE_BAR
P_LOW = t.PMOS_BOTTOM + rule("Cnt.c") + CONT_HALF
P_MID = t.CONTACT_BELOW_HIGH
P_HIGH = t.CONTACT_HIGH

TRACK3 = t.track_y(3)
TRACK3_TOP = TRACK3 + HALF

# nMOS gate columns: [P_T MNT VSS] [dyn_t X_T m Y_T foot X_F dyn_f Y_F foot PE VSS MNF P_F]
X0 = t.ACTIVE_SIDE
MNT = X0 + END
T_END = MNT + INV_N_L + END
TREE = T_END + t.BREAK
# the dyn_t end is 130 nm longer than usual, so that its riser keeps M1.b to the X_T pad
X_T = TREE + END + 130
# m has no contact and is 40 nm over Gat.b, so that the Y_T pad clears the X_T column
Y_T = X_T + TREE_L + t.PLAIN_GAP + 40
X_F = Y_T + TREE_L + GAP
Y_F = X_F + TREE_L + GAP
PE = Y_F + TREE_L + GAP
# VSS is 100 nm longer than usual, so that the PE pad keeps M1.b to a router's Via1 on the Y_F pin
MNF = PE + TREE_L + GAP + 100
RIGHT = MNF + INV_N_L + END

# pMOS gates: MIT, MPF and MIF share poly with the nMOS, MPT sits over X_T
KT = MNT + INV_P_L + GAP
MPT = X_T
KF = Y_T + TREE_L + POLY_SPACE
MPF = PE


def after(gate_right):
    """Centre of a diffusion contact Cnt.f right of a gate."""
    return gate_right + rule("Cnt.f") + CONT_HALF


# diffusion contact columns
P_T_X = X0 + rule("Cnt.c") + CONT_HALF
VSS_T_X = after(MNT + INV_N_L)
DYN_T_X = TREE + rule("Cnt.c") + CONT_HALF
FOOT_L_X = after(Y_T + TREE_L)
DYN_F_X = after(X_F + TREE_L)
FOOT_R_X = after(Y_F + TREE_L)
VSS_X = (PE + TREE_L + MNF) // 2
P_F_X = after(MNF + INV_N_L)
DYN_T_P_X = after(KT + KEEP_L)
VDD_MID_X = after(MPT + PRE_L)
# VDD contacts: over the two VSS contacts and beside MPT
VDD_XS = (VSS_T_X, VDD_MID_X, VSS_X)

# gate pads, each on a side of the nearest vertical wire
PADS = {
    "dyn_t": (P_T_X + BESIDE, HIGH_ROW, MNT, INV_N_L),
    "P_T": (DYN_T_X - BESIDE, LOW_ROW, KT, KEEP_L),
    "X_T": (DYN_T_X + BESIDE, LOW_ROW, X_T, TREE_L),
    "Y_T": (Y_T + TREE_L - PAD_HALF, HIGH_ROW, Y_T, TREE_L),
    "X_F": (DYN_F_X - BESIDE, LOW_ROW, X_F, TREE_L),
    "Y_F": (DYN_F_X + BESIDE, LOW_ROW, Y_F, TREE_L),
    "PE": (column_x(7) + LANDING + M1_SPACE + HALF, LOW_ROW, PE, TREE_L),
    "dyn_f": (P_F_X - BESIDE, HIGH_ROW, MNF, INV_N_L),
    "P_F": (KF + KEEP_L // 2, KEEP[1] + rule("Cnt.e") + CONT_HALF, KF, KEEP_L),
}


def box(x1, y1, x2, y2):
    return db.Box(x1, y1, x2, y2)


def nmos_active():
    region = db.Region()
    region.insert(box(X0, N_BOTTOM, T_END, INV_TOP))
    region.insert(box(TREE, N_BOTTOM, PE + TREE_L, N_TOP))
    # VSS steps down to the inverter width Gat.d short of the MNF column
    region.insert(box(PE + TREE_L, N_BOTTOM, MNF - POLY_ACTIVE, N_TOP))
    region.insert(box(PE + TREE_L, N_BOTTOM, RIGHT, INV_TOP))
    return region.merged()


def pmos_active():
    region = db.Region()
    cut = POLY_ACTIVE

    # P_T, MIT, VDD, KT and dyn_t, cut back from the KT and MPT end caps
    region.insert(box(X0, FULL[0], KT, FULL[1]))
    region.insert(box(KT, KEEP[0], KT + KEEP_L, KEEP[1]))
    region.insert(box(KT + KEEP_L, KEEP[0], MPT, PRE[1]))
    region -= db.Region(box(KT - cut, KEEP[1], KT + KEEP_L + cut, KEEP[1] + END_CAP + cut))
    # the MPT cut runs down to the band edge, where it would leave a sliver
    region -= db.Region(box(MPT - cut, KEEP[0], MPT, PRE[0]))

    # MPT and the VDD node, stepped clear of the MPT end cap and of the KF pad
    vdd_right = PADS["P_F"][0] - PAD_HALF - cut
    region.insert(box(MPT, PRE[0], vdd_right, PRE[1]))
    region.insert(box(MPT + PRE_L + cut, KEEP[0], vdd_right, PRE[1]))
    region.insert(box(vdd_right, KEEP[0], KF, KEEP[1]))

    # KF and dyn_f: a keeper-high strip to MPF, a block under the riser contact, and MPF's drain
    region.insert(box(KF, KEEP[0], MPF - cut, KEEP[1]))
    region.insert(box(DYN_F_X - CONT_HALF - rule("Cnt.c"), KEEP[0], MPF - cut, P_LOW + CONT_HALF + rule("Cnt.c")))
    region.insert(box(MPF - GAP, KEEP[0], MPF - cut, PRE[1]))
    region.insert(box(MPF - GAP, PRE[0], MPF, PRE[1]))

    # MPF, VDD, MIF and P_F; VDD steps clear of the PE column under MPF
    region.insert(box(MPF, PRE[0], MNF, PRE[1]))
    region.insert(box(MPF + PRE_L + cut, FULL[0], RIGHT, FULL[1]))
    return region.merged()


def tall(width):
    """Height of a Metal1 pin of this width that meets M1.d, on the grid."""
    height = -(-rule("M1.d") // width)
    return -(-height // (2 * t.GRID)) * 2 * t.GRID


def column(cell, left, length, y1, y2):
    cell.poly(left, y1, left + length, y2)


def build():
    cell = Cell("pp_and_dr", SITES)
    cell.frame()
    active = cell.top.shapes(cell.index["Activ"])
    active.insert(nmos_active())
    active.insert(pmos_active())

    # poly columns
    low_cap = N_BOTTOM - END_CAP
    column(cell, MNT, INV_N_L, low_cap, t.PMOS_TOP + END_CAP)
    column(cell, MNF, INV_N_L, low_cap, t.PMOS_TOP + END_CAP)
    for left, top in ((X_T, LOW_ROW), (Y_T, HIGH_ROW), (X_F, LOW_ROW), (Y_F, LOW_ROW)):
        column(cell, left, TREE_L, low_cap, top)
    column(cell, KT, KEEP_L, LOW_ROW, KEEP[1] + END_CAP)
    # KF is contacted inside the band, above its own active, because the gap below it holds the Y_T
    # pad and the X_F pin; P_F reaches it on Metal2
    column(cell, KF, KEEP_L, KEEP[0] - END_CAP, PADS["P_F"][1])

    # PE: the foot column runs on into MPF, and a bar over the band joins MPT
    column(cell, PE, TREE_L, low_cap, PRE[1] + END_CAP)
    column(cell, MPT, PRE_L, PRE[0] - END_CAP, PRE[1] + END_CAP)
    cell.poly(MPT, BAR[0], MPF + PRE_L, BAR[1])

    # gate pads
    for x, y, left, length in PADS.values():
        cell.gate_contact(x, y, m1_along="y")
        cell.poly(min(left, x - PAD_HALF), y - PAD_HALF, max(left + length, x + PAD_HALF), y + PAD_HALF)

    # rails
    for x in (VSS_T_X, VSS_X):
        cell.contact_m1(x, N_LOW)
        cell.vline(x, 0, N_LOW)
    for x in VDD_XS:
        cell.contact_m1(x, P_HIGH)
        cell.vline(x, P_HIGH, t.HEIGHT)

    # foot line under the tree
    for x in (FOOT_L_X, FOOT_R_X):
        cell.contact_m1(x, N_LOW)
        cell.vline(x, FOOT_LINE, N_LOW)
    cell.hline(FOOT_LINE, FOOT_L_X - HALF, FOOT_R_X + HALF)

    # dyn_t: riser, a wire on the high row to the inverter pad, and up to the pMOS drain
    cell.contact_m1(DYN_T_X, N_HIGH)
    cell.contact_m1(DYN_T_P_X, P_HIGH)
    cell.vline(DYN_T_X, N_HIGH, HIGH_ROW + HALF)
    cell.hline(HIGH_ROW, PADS["dyn_t"][0] - HALF, DYN_T_P_X + HALF)
    cell.vline(DYN_T_P_X, HIGH_ROW - HALF, P_HIGH)

    # dyn_f: riser to the pMOS drain, and along the high row to the inverter pad
    cell.contact_m1(DYN_F_X, N_HIGH)
    cell.contact_m1(DYN_F_X, P_LOW)
    cell.vline(DYN_F_X, N_HIGH, P_LOW)
    cell.hline(HIGH_ROW, DYN_F_X - HALF, PADS["dyn_f"][0] + HALF)

    # P_T: inverter drains, and a bar on track 3 to the KT pad
    for y in (N_LOW, P_MID, P_HIGH):
        cell.contact_m1(P_T_X, y)
    cell.vline(P_T_X, N_LOW, P_HIGH)
    bar = (P_T_X - HALF, TRACK3 - HALF, PADS["P_T"][0] + HALF, TRACK3_TOP)
    cell.m1(*bar)
    cell.label("P_T", *bar)

    # P_F: inverter drains, then Metal2 over the dyn_f riser to a Via1 on the KF pad in the band
    for y in (N_LOW, P_LOW):
        cell.contact_m1(P_F_X, y)
    via_y = t.HEIGHT - t.RAIL_WIDTH // 2 - M1_SPACE - LANDING
    cell.vline(P_F_X, N_LOW, via_y)
    # below the dyn_f pad the drain wire reaches left over x = 4.32 um for access on tracks 2 and 3
    wall = (column_x(9), N_LOW - HALF, P_F_X + HALF, TRACK3_TOP)
    cell.m1(*wall)
    cell.label("P_F", *wall)
    kf_x, kf_y = PADS["P_F"][:2]
    cell.vline(kf_x, kf_y, via_y)
    for x in (kf_x, P_F_X):
        cell.via1(x, via_y, m1_along="x", m2_along="x")
    cell.hline(via_y, kf_x, P_F_X, width=rule("M2.a"), layer="Metal2")

    # input pins: X_T, X_F, Y_F and PE on track 3, Y_T on track 4
    pad_bottom = LOW_ROW - CONT_HALF - rule("M1.c1")
    x_t, x_f, y_f, p_e = (PADS[net][0] for net in ("X_T", "X_F", "Y_F", "PE"))
    y_t = PADS["Y_T"][0]
    # the Y_T pad is widened to meet M1.d
    wide = t.GATE_PAD + 4 * t.GRID
    pins = {
        "X_T": (x_t - HALF, pad_bottom, column_x(4) + HALF, TRACK3_TOP),
        "Y_T": (y_t - wide // 2, HIGH_ROW - tall(wide) // 2, y_t + wide // 2, HIGH_ROW + tall(wide) // 2),
        "X_F": (x_f - HALF, pad_bottom, x_f + HALF, pad_bottom + tall(2 * HALF)),
        "Y_F": (y_f - HALF, pad_bottom, column_x(7) + LANDING, TRACK3_TOP),
        "PE": (p_e - HALF, pad_bottom, column_x(8) + HALF, pad_bottom + tall(column_x(8) + 2 * HALF - p_e)),
    }
    for net, rect in pins.items():
        cell.m1(*rect)
        cell.label(net, *rect)
    return cell


if __name__ == "__main__":
    build().write(sys.argv[1])
