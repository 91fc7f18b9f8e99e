"""csa_sum_dr: footed dual-rail domino XOR3 on 21 sites (devices placed, routing incomplete)."""
import sys

from eddy_rows.draw import Cell, Gate, Node
from tech import template as t
from tech.template import rule

SITES = 21
CONT = rule("Cnt.a")
CAP = rule("M1.c1")

# contact rows
N_CONTACT = 745
P_CONTACT = 2495
PAD_Y = 1450

# vertical extents of the devices
N_TREE = (t.NMOS_TOP - 600, t.NMOS_TOP)
N_FOOT = (t.NMOS_TOP - 890, t.NMOS_TOP)
N_INV = (N_CONTACT - 150, N_CONTACT + 150)
P_FULL = (t.PMOS_BOTTOM, t.PMOS_TOP)
BAR = (2715, 2850)
P_PRE = (BAR[0] - 70 - 300, BAR[0] - 70)
P_DYN = (BAR[0] - 70 - 400, BAR[0] - 70)
P_KEEP = (t.PMOS_BOTTOM, t.PMOS_BOTTOM + 150)
KEEPER_L = 260


def strip(cell, left, items):
    """Like Cell.strip, but contact covers get their end caps along x, so rows can pass 180 above and below."""
    x = left
    for k, item in enumerate(items):
        if isinstance(item, Gate):
            item.x = x + item.length // 2
            x += item.length
            continue
        end = k in (0, len(items) - 1)
        width = t.CONTACTED_END if end else t.CONTACTED_GAP
        item.x = x + (rule("Cnt.c") + CONT // 2 if k == 0 else rule("Cnt.f") + CONT // 2)
        x += width
    right = x
    gates = items[1::2]
    for k, node in enumerate(items[0::2]):
        near = gates[max(0, k - 1):k + 1]
        bottom = min(gate.bottom for gate in near)
        top = max(gate.top for gate in near)
        for y in node.contacts:
            bottom = min(bottom, y - CONT // 2 - rule("Cnt.c"))
            top = max(top, y + CONT // 2 + rule("Cnt.c"))
        x1 = left if k == 0 else near[0].right
        x2 = right if k == len(items) // 2 else near[-1].left
        cell.box("Activ", x1, bottom, x2, top)
        for y in node.contacts:
            cell.contact_m1(node.x, y, along="x")
    for gate in gates:
        cell.box("Activ", gate.left, gate.bottom, gate.right, gate.top)
        cap = rule("Gat.c")
        cell.box("GatPoly", gate.left, gate.bottom - cap, gate.right, gate.top + cap)
    return right


def n_strip(cell, left, nets, gates, heights):
    items = []
    for k, net in enumerate(nets):
        items.append(Node(net, [N_CONTACT]))
        if k < len(gates):
            items.append(Gate(gates[k], *heights[k]))
    strip(cell, left, items)
    return items


def p_strip(cell, left, nets, gates, heights, contacts):
    items = []
    for k, net in enumerate(nets):
        items.append(Node(net, contacts[k]))
        if k < len(gates):
            bottom, top, *length = heights[k]
            items.append(Gate(gates[k], bottom, top, length[0] if length else t.L_MIN))
    strip(cell, left, items)
    return items


def pad(cell, gate, x, along="x"):
    """Gate contact in the gap row, jogged from the gate column to x."""
    half = t.GATE_PAD // 2
    cell.gate_contact(x, PAD_Y, m1_along=along)
    cell.poly(min(gate.left, x - half), PAD_Y - half, max(gate.right, x + half), PAD_Y + half)


def build():
    cell = Cell("csa_sum_dr", SITES)
    cell.frame()

    # T output block: inverter, keeper and dyn_t precharge
    n1 = n_strip(cell, 190, ["S_T", "VSS"], ["dyn_t"], [N_INV])
    p1 = p_strip(cell, 190, ["S_T", "VDD", "dyn_t", "VDD"], ["dyn_t", "S_T", "PE"],
                 [P_FULL, (*P_KEEP, KEEPER_L), P_DYN], [[1960, P_CONTACT], [P_CONTACT], [P_CONTACT], [P_CONTACT]])

    # A level, then B and C levels
    a = n_strip(cell, 1340, ["x1", "dyn_t", "x0", "dyn_f", "x1"], ["A_F", "A_T", "A_F", "A_T"], [N_TREE] * 4)
    p2a = p_strip(cell, a[4].x - 150, ["x0", "VDD", "x1"], ["PE", "PE"], [P_PRE] * 2, [[P_CONTACT]] * 3)
    b = n_strip(cell, 3890, ["c0", "x0", "c1", "x1", "c0", "foot", "c1"],
                ["B_F", "B_T", "B_F", "B_T", "C_F", "C_T"], [N_TREE] * 6)
    p2b = p_strip(cell, b[8].x - 150, ["c0", "VDD", "c1"], ["PE", "PE"], [P_PRE] * 2, [[P_CONTACT]] * 3)

    # F output block with the foot under the dyn_f precharge
    n2 = n_strip(cell, 7790, ["foot", "VSS"], ["PE"], [N_FOOT])
    n3 = n_strip(cell, 8940, ["VSS", "S_F"], ["dyn_f"], [N_INV])
    p3 = p_strip(cell, 7790, ["VDD", "dyn_f", "VDD", "S_F"], ["PE", "S_F", "dyn_f"],
                 [P_DYN, (*P_KEEP, KEEPER_L), P_FULL], [[P_CONTACT], [P_CONTACT], [P_CONTACT], [1960, P_CONTACT]])

    # shared gate columns and the PE bar
    for low, high in ((n1[1], p1[1]), (n3[1], p3[5]), (n2[1], p3[1])):
        cell.poly(low.left, low.top, low.right, high.bottom)
    cell.poly(p1[5].left, BAR[0], p3[1].right, BAR[1])

    # gate contacts
    pad(cell, n1[1], 730)
    pad(cell, p1[3], 1210)
    pad(cell, n2[1], 8160)
    for gate, x in zip(a[1::2], (1860, 2340, 2820, 3360)):
        pad(cell, gate, x)
    for gate in b[1::2]:
        pad(cell, gate, gate.x)
    pad(cell, p3[3], 8730)
    pad(cell, n3[1], 9210)

    # rails
    for node in (n1[2], n2[2], n3[0]):
        cell.vline(node.x, 0, N_CONTACT)
    for node in (p1[2], p1[6], p2a[2], p2b[2], p3[0], p3[4]):
        cell.vline(node.x, P_CONTACT, t.HEIGHT)
    return cell


if __name__ == "__main__":
    build().write(sys.argv[1])
