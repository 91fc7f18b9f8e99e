"""inv_1: a static inverter on three sites."""
import sys

from eddy_rows import cdl
from eddy_rows.draw import Cell, Gate, Node
from tech import template as t
from tech.template import rule

SITES = 3


def build():
    cell = Cell("inv_1", SITES)
    cell.frame()
    n_device, p_device = cdl.device("inv_1", "MN"), cdl.device("inv_1", "MP")
    gate_x = cell.width // 2
    left = gate_x - n_device.l // 2 - t.CONTACTED_END

    # devices
    n_low = t.CONTACT_LOW
    p_high = min(t.CONTACT_HIGH, t.PMOS_TOP - rule("Cnt.c") - rule("Cnt.a") // 2)
    p_low = p_high - rule("Cnt.a") - rule("Cnt.b")
    n_gate = Gate("A", t.NMOS_BOTTOM, t.NMOS_BOTTOM + n_device.w, n_device.l)
    p_gate = Gate("A", t.PMOS_TOP - p_device.w, t.PMOS_TOP, p_device.l)
    cell.strip(left, [Node("VSS", [n_low]), n_gate, Node("Y", [n_low])])
    cell.strip(left, [Node("VDD", [p_low, p_high]), p_gate, Node("Y", [p_low, p_high])])
    cell.poly(n_gate.left, n_gate.top, n_gate.right, p_gate.bottom)

    # gate contact jogged to the pin column, the pin running up over its end cap
    pin_x = t.column_x(1)
    half = t.PIN_WIDTH // 2
    cap_top = t.GATE_ROW + rule("Cnt.a") // 2 + rule("M1.c1")
    pin = (pin_x - half, t.track_y(3) - half, pin_x + half, max(t.track_y(4) + half, cap_top))
    pad = t.GATE_PAD // 2
    cell.gate_contact(pin_x, t.GATE_ROW)
    cell.poly(pin_x, t.GATE_ROW - pad, n_gate.right, t.GATE_ROW + pad)

    # wiring
    source_x = n_gate.left - rule("Cnt.f") - rule("Cnt.a") // 2
    drain_x = n_gate.right + rule("Cnt.f") + rule("Cnt.a") // 2
    cap = rule("Cnt.a") // 2 + rule("M1.c1")
    cell.vline(source_x, 0, n_low + cap)
    cell.vline(source_x, p_low - cap, t.HEIGHT)
    cell.m1(*pin)
    cell.label("A", *pin)
    out = (drain_x - half, n_low - cap, drain_x + half, p_high + cap)
    cell.m1(*out)
    cell.label("Y", *out)
    return cell


if __name__ == "__main__":
    build().write(sys.argv[1])
