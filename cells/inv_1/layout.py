"""inv_1: a static inverter on three sites."""
import sys

from eddy_rows.draw import Cell, Gate, Node
from tech import template as t
from tech.template import rule

SITES = 3
WN, WP = 600, 890


def build():
    cell = Cell("inv_1", SITES)
    cell.frame()
    gate_x = cell.width // 2
    left = gate_x - t.L_MIN // 2 - t.CONTACTED_END

    # devices
    n_low = t.CONTACT_LOW
    p_high = min(t.CONTACT_HIGH, t.PMOS_TOP - rule("Cnt.c") - rule("Cnt.a") // 2)
    p_low = p_high - rule("Cnt.a") - rule("Cnt.b")
    n_gate = Gate("A", t.NMOS_BOTTOM, t.NMOS_BOTTOM + WN)
    p_gate = Gate("A", t.PMOS_TOP - WP, t.PMOS_TOP)
    cell.strip(left, [Node("VSS", [n_low]), n_gate, Node("Y", [n_low])])
    cell.strip(left, [Node("VDD", [p_low, p_high]), p_gate, Node("Y", [p_low, p_high])])
    cell.poly(n_gate.left, n_gate.top, n_gate.right, p_gate.bottom)

    # gate contact jogged to the pin column
    pin_x = t.column_x(1)
    pad = t.GATE_PAD // 2
    cell.gate_contact(pin_x, t.GATE_ROW)
    cell.poly(pin_x, t.GATE_ROW - pad, n_gate.right, t.GATE_ROW + pad)

    # wiring
    half = t.PIN_WIDTH // 2
    source_x = n_gate.x - t.L_MIN // 2 - rule("Cnt.f") - rule("Cnt.a") // 2
    drain_x = n_gate.x + t.L_MIN // 2 + rule("Cnt.f") + rule("Cnt.a") // 2
    cap = rule("Cnt.a") // 2 + rule("M1.c1")
    cell.vline(source_x, 0, n_low + cap)
    cell.vline(source_x, p_low - cap, t.HEIGHT)
    pin = (pin_x - half, t.track_y(3) - half, pin_x + half, t.track_y(4) + half)
    cell.m1(*pin)
    cell.label("A", *pin)
    out = (drain_x - half, n_low - cap, drain_x + half, p_high + cap)
    cell.m1(*out)
    cell.label("Y", *out)
    return cell


if __name__ == "__main__":
    build().write(sys.argv[1])
