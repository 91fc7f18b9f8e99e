"""tap_1: an N+ tie in the NWell to VDD and a P+ tie in pSD to VSS."""
import sys

from eddy_rows.draw import Cell
from tech import template as t
from tech.template import rule

SITES = 2


def build():
    cell = Cell("tap_1", SITES)
    cell.frame(psd=False)
    x = cell.width // 2
    cont, enclose, cap = rule("Cnt.a"), rule("Cnt.c"), rule("M1.c1")

    # the substrate tie's pSD box stays half of pSD.b inside the side, so two taps may abut
    box_side = rule("pSD.b") // 2 + rule("pSD.b") % 2
    left, right = box_side + rule("pSD.c1"), cell.width - box_side - rule("pSD.c1")

    # P+ tie to VSS on track 1
    y = t.track_y(1)
    ring = rule("pSD.c1")
    box_width = right - left + 2 * ring
    box_height = max(cont + 2 * enclose + 2 * ring, -(-rule("pSD.k") // box_width))
    box_height += -box_height % (2 * t.GRID)
    bottom, top = y - box_height // 2 + ring, y + box_height // 2 - ring
    cell.box("Activ", left, bottom, right, top)
    cell.box("pSD", left - ring, bottom - ring, right + ring, top + ring)
    cell.contact(x, y)
    cell.m1(x - cont // 2 - cap, 0, x + cont // 2 + cap, y + cont // 2 + cap)

    # N+ tie to VDD under a pSD band along the top edge. Every other cell's pSD reaches past
    # that edge, so without the band a tap would leave a pSD sliver between two rows.
    band = t.PSD_TOP - rule("pSD.a")
    top = band - rule("pSD.d1")
    y = top - enclose - cont // 2
    cell.box("Activ", left, top - cont - 2 * enclose, right, top)
    cell.box("pSD", -t.PSD_OVER, band, cell.width + t.PSD_OVER, t.PSD_TOP)
    cell.contact(x, y)
    cell.m1(x - cont // 2 - cap, y - cont // 2 - cap, x + cont // 2 + cap, t.HEIGHT)
    return cell


if __name__ == "__main__":
    build().write(sys.argv[1])
