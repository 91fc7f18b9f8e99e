"""Write a cell's LEF abstract from its GDS: size from prBoundary, pins from Metal1 labels, OBS for the rest."""
import re
import sys
from pathlib import Path

import klayout.db as db

from eddy_rows import cdl, library
from eddy_rows.draw import LAYERS
from tech.template import PIN_TRACKS, SITE, column_x, rule, track_y

CLASSES = {"tap": "CORE WELLTAP", "filler": "CORE SPACER", "logic": "CORE", "domino": "CORE"}
USES = {"VDD": "POWER", "VSS": "GROUND"}
DIRECTIONS = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}


class LefError(Exception):
    pass


def pin_info(cdl_text, cell):
    """{port: direction letter} from the *.PININFO line of the cell's subcircuit."""
    try:
        found = cdl.parse(cdl_text, "schematic")
    except cdl.CdlError as error:
        raise LefError(str(error)) from error
    if cell not in found:
        raise LefError(f"no subcircuit {cell} in the schematic")
    return found[cell].directions


def rects(region):
    boxes = []
    for polygon in region.merged().decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each():
        if not polygon.is_box():
            raise LefError(f"shape {polygon} is not a rectangle")
        boxes.append(polygon.bbox())
    return sorted(boxes, key=lambda box: (box.bottom, box.left))


def um(value):
    return f"{value / 1000:.3f}"


def rect_lines(boxes, indent):
    return [f"{indent}RECT {um(b.left)} {um(b.bottom)} {um(b.right)} {um(b.top)} ;" for b in boxes]


def abstract(gds, cdl_text, site="eddy_site", role="logic"):
    layout = db.Layout()
    layout.read(str(gds))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LefError(f"{gds}: expected one top cell")
    cell = tops[0]

    def region(key):
        return db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[key]))).merged()

    boundary = region("prBoundary").bbox()
    if boundary.empty() or boundary.left != 0 or boundary.bottom != 0:
        raise LefError(f"{cell.name}: prBoundary must start at the origin")
    metal1, metal2 = region("Metal1"), region("Metal2")
    directions = pin_info(cdl_text, cell.name)

    texts = {}
    for shape in cell.shapes(layout.layer(*LAYERS["Metal1.text"])).each():
        texts.setdefault(shape.text_string, []).append(shape.text.trans.disp)
    pins, used = {}, db.Region()
    for port in directions:
        if port not in texts:
            raise LefError(f"{cell.name}: port {port} has no Metal1 label")
        shapes = db.Region()
        for point in texts[port]:
            touched = [polygon for polygon in metal1.each() if polygon.inside(point)]
            if not touched:
                raise LefError(f"{cell.name}: label {port} is on no Metal1")
            shapes.insert(touched)
        if not (shapes.merged() & used).is_empty():
            raise LefError(f"{cell.name}: port {port} shares Metal1 with another port")
        used += shapes
        pins[port] = shapes.merged()
    for extra in set(texts) - set(directions):
        raise LefError(f"{cell.name}: label {extra} is no port of the schematic")

    lines = [f"MACRO {cell.name}", f"  CLASS {CLASSES[role]} ;", "  ORIGIN 0 0 ;",
             f"  FOREIGN {cell.name} 0 0 ;", f"  SIZE {um(boundary.width())} BY {um(boundary.height())} ;",
             "  SYMMETRY X Y ;", f"  SITE {site} ;"]
    for port, letter in directions.items():
        lines += [f"  PIN {port}", f"    DIRECTION {DIRECTIONS[letter]} ;", f"    USE {USES.get(port, 'SIGNAL')} ;"]
        if port in USES:
            lines.append("    SHAPE ABUTMENT ;")
        lines += ["    PORT", "      LAYER Metal1 ;", *rect_lines(rects(pins[port]), "        "), "    END", f"  END {port}"]
    obstruction = metal1 - used
    if not obstruction.is_empty() or not metal2.is_empty():
        lines.append("  OBS")
        if not obstruction.is_empty():
            lines += ["    LAYER Metal1 ;", *rect_lines(rects(obstruction), "      ")]
        if not metal2.is_empty():
            lines += ["    LAYER Metal2 ;", *rect_lines(rects(metal2), "      ")]
        lines.append("  END")
    lines.append(f"END {cell.name}")
    return "\n".join(lines) + "\n"


# Metal2 landings of the kit's Via1 (Via1_XY and Via1_XX), half sizes in nm
VIA1_LANDINGS = ((100, 145), (145, 100))


def pin_access(text, macro):
    """{signal pin: (access points its Metal1 covers, those of them where a Via1 fits clear of the
    macro's Metal2 OBS)}. Access points are x = site pitch i and y on a pin track, inside the cell."""
    block = re.search(rf"^MACRO {macro}\n(.*?)^END {macro}$", text, re.M | re.S)
    if not block:
        raise LefError(f"no MACRO {macro}")
    size = re.search(r"^\s*SIZE ([0-9.]+) BY ([0-9.]+) ;$", block[1], re.M)
    if not size:
        raise LefError(f"{macro}: no SIZE")
    width = round(float(size[1]) * 1000)
    points = [(column_x(i), track_y(j)) for i in range(1, width // SITE + 1) if column_x(i) < width
              for j in PIN_TRACKS]
    metal2 = []
    obs = re.search(r"^  OBS\n(.*?)^  END$", block[1], re.M | re.S)
    if obs:
        for layer, body in re.findall(r"LAYER (\S+) ;\n((?:\s*RECT .*\n)*)", obs[1]):
            if layer == "Metal2":
                metal2 += [rect(line, macro, "OBS") for line in re.findall(r"RECT (.*) ;", body)]
    space = rule("M2.b")

    def clear(px, py):
        return any(all(px - half_x - space >= x2 or px + half_x + space <= x1 or
                       py - half_y - space >= y2 or py + half_y + space <= y1 for x1, y1, x2, y2 in metal2)
                   for half_x, half_y in VIA1_LANDINGS)

    found = {}
    for name, body in re.findall(r"^  PIN (\S+)\n(.*?)^  END \1$", block[1], re.M | re.S):
        if re.search(r"USE (POWER|GROUND) ;", body):
            continue
        boxes = [rect(line, macro, name) for line in re.findall(r"^\s*RECT (.*) ;$", body, re.M)]
        if not boxes:
            raise LefError(f"{macro}/{name}: no RECT")
        covered = [(px, py) for px, py in points if any(x1 <= px <= x2 and y1 <= py <= y2 for x1, y1, x2, y2 in boxes)]
        found[name] = (covered, [point for point in covered if clear(*point)])
    return found


def rect(line, macro, owner):
    numbers = line.split()
    if len(numbers) != 4:
        raise LefError(f"{macro}/{owner}: cannot read RECT {line}")
    return [round(float(number) * 1000) for number in numbers]


def unreachable_pins(text, macro):
    """Signal pins whose Metal1 covers no access point."""
    return [name for name, (covered, _) in pin_access(text, macro).items() if not covered]


def blocked_pins(text, macro):
    """Signal pins with no access point where the router's Via1 fits clear of the cell's Metal2."""
    return [name for name, (_, clear) in pin_access(text, macro).items() if not clear]


def write(gds, schematic, out):
    """Write the LEF of the cell whose folder holds `schematic` and its description."""
    role = library.read_cell(Path(schematic).parent).role
    text = "\n".join(["# Written by eddy_rows/lef.py from the cell's GDS and CDL. Do not edit.", "VERSION 5.8 ;",
                      'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
                      abstract(gds, Path(schematic).read_text(), role=role), "END LIBRARY", ""])
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(text)


if __name__ == "__main__":
    try:
        write(*sys.argv[1:4])
    except (LefError, library.LibraryError) as error:
        sys.exit(f"lef: {error}")
