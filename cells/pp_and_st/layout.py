"""pp_and_st: a static NAND2 for P_F and an inverter on it for P_T, on five sites."""
import sys

from eddy_rows import cdl
from eddy_rows.draw import Cell, Gate, Node, neck
from tech import template as t
from tech.template import rule

SITES = 5
CONT = rule("Cnt.a")


def gate_pad(cell, gate, x, y):
    """Gate contact at (x, y) with its Metal1 end caps along y, joined to its gate column by poly."""
    half = t.GATE_PAD // 2
    cell.gate_contact(x, y, m1_along="y")
    cell.poly(min(gate.left, x - half), y - half, max(gate.right, x + half), y + half)


def build():
    cell = Cell("pp_and_st", SITES)
    cell.frame()
    device = {name: cdl.device("pp_and_st", name) for name in ("MNX", "MNY", "MNI", "MPX", "MPY", "MPI")}
    half = t.PIN_WIDTH // 2
    cap = CONT // 2 + rule("M1.c1")

    # pMOS strip, the output node on column 4
    right = t.column_x(4) + rule("Cnt.c") + CONT // 2
    left = right - t.Strip([device[name].l for name in ("MPX", "MPY", "MPI")]).length()
    p_high = min(t.CONTACT_HIGH, t.PMOS_TOP - rule("Cnt.c") - CONT // 2)
    p_low = p_high - CONT - rule("Cnt.b")
    p_gates = [Gate(net, t.PMOS_TOP - device[name].w, t.PMOS_TOP, device[name].l)
               for net, name in (("X", "MPX"), ("Y", "MPY"), ("P_F", "MPI"))]
    nodes = [Node("VDD", [p_high]), Node("P_F", [p_high]), Node("VDD", [p_high]), Node("P_T", [p_low, p_high])]
    cell.strip(left, [nodes[0], p_gates[0], nodes[1], p_gates[1], nodes[2], p_gates[2], nodes[3]], along="x")
    x_gate, y_gate, inverter = p_gates

    # nMOS strip on the same columns
    # n1 keeps the contacted pitch without a contact, so the gate columns run straight across the gap
    n_gates = [Gate(gate.net, t.NMOS_BOTTOM, t.NMOS_BOTTOM + device[name].w, device[name].l, gate.x)
               for gate, name in zip(p_gates, ("MNX", "MNY", "MNI"))]
    bounds = [left, nodes[1].x, inverter.left, right]
    for k, gate in enumerate(n_gates):
        cell.box("Activ", bounds[k], gate.bottom, bounds[k + 1], gate.top)
        cell.poly(gate.left, gate.bottom - rule("Gat.c"), gate.right, p_gates[k].bottom)
    neck(cell, p_gates + n_gates, [])
    n_low = t.CONTACT_LOW
    for node in (nodes[0], nodes[2], nodes[3]):
        cell.contact_m1(node.x, n_low)

    # gate contacts
    # Y sits as far right as the P_F column allows, and the P_F contact drops below Y's pad
    y_pad_x = inverter.left - rule("Gat.b") - t.GATE_PAD // 2
    inverter_pad_x = y_gate.right + rule("Gat.b") + t.GATE_PAD // 2
    inverter_pad_y = t.GATE_ROW - t.GATE_PAD - rule("Gat.b")
    gate_pad(cell, x_gate, t.column_x(1), t.GATE_ROW)
    gate_pad(cell, y_gate, y_pad_x, t.GATE_ROW)
    gate_pad(cell, inverter, inverter_pad_x, inverter_pad_y)

    # rails
    cell.vline(nodes[2].x, 0, n_low)
    cell.vline(nodes[0].x, p_high, t.HEIGHT)
    cell.vline(nodes[2].x, p_high, t.HEIGHT)

    # P_F, from the nMOS end under the inputs to the pMOS node and the inverter gate
    # The pMOS drop runs on down over n1 to track 2, because Y's contact crowds a Via1 on track 3.
    cell.vline(nodes[0].x, n_low - cap, inverter_pad_y + half)
    cell.hline(inverter_pad_y, nodes[0].x - half, inverter_pad_x + half)
    p_f = (nodes[1].x - half, n_low + cap + rule("M1.b"), nodes[1].x + half, p_high)
    cell.m1(*p_f)
    cell.label("P_F", *p_f)

    # inputs, between the P_F wire and the pMOS contacts
    pin_top = p_high - CONT // 2 - rule("M1.b")
    x_pin = (t.column_x(1) - half, inverter_pad_y + half + rule("M1.b"), t.column_x(1) + half, pin_top)
    y_pin = (t.column_x(3) - half, inverter_pad_y + cap + rule("M1.b"), t.column_x(3) + half, pin_top)
    cell.m1(*x_pin)
    cell.label("X", *x_pin)
    cell.hline(t.GATE_ROW, y_pad_x, t.column_x(3), width=2 * cap)
    cell.m1(*y_pin)
    cell.label("Y", *y_pin)

    # output
    p_t = (nodes[3].x - half, n_low - cap, nodes[3].x + half, p_high)
    cell.m1(*p_t)
    cell.label("P_T", *p_t)
    return cell


if __name__ == "__main__":
    build().write(sys.argv[1])
