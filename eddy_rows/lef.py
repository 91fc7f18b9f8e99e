"""Write a cell's LEF abstract from its GDS: size from prBoundary, pins from Metal1 labels with the gate area
they reach, OBS for the rest."""
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from eddy_rows import cdl, library
from eddy_rows.draw import LAYERS
from tech.template import PIN_TRACKS, SITE, column_x, rule, track_y

CLASSES = {"tap": "CORE WELLTAP", "filler": "CORE SPACER", "logic": "CORE", "domino": "CORE",
           "dynamic": "CORE"}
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


def um2(value):
    return f"{value / 1e6:.4f}"


def rect_lines(boxes, indent):
    return [f"{indent}RECT {um(b.left)} {um(b.bottom)} {um(b.right)} {um(b.top)} ;" for b in boxes]


def gate_areas(layout, cell, points):
    """{port: area in nm2 of GatPoly over Activ on the net under the port's labels}. The net is followed
    through Cont to GatPoly and diffusion, and through the vias to Metal2 and Metal3."""
    extractor = db.LayoutToNetlist(cell.name, layout.dbu)
    layers = {}
    for key in ("Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3"):
        layers[key] = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[key]))).merged()
        extractor.register(layers[key], key)
    diffusion = (layers["Activ"] - layers["GatPoly"]).merged()
    extractor.register(diffusion, "diffusion")
    for conductor in ("GatPoly", "Metal1", "Metal2", "Metal3"):
        extractor.connect(layers[conductor])
    extractor.connect(diffusion)
    extractor.connect(diffusion, layers["Cont"])
    for lower, upper in (("GatPoly", "Cont"), ("Cont", "Metal1"), ("Metal1", "Via1"), ("Via1", "Metal2"),
                         ("Metal2", "Via2"), ("Via2", "Metal3")):
        extractor.connect(layers[lower], layers[upper])
    extractor.extract_netlist()

    areas = {}
    for port, labels in points.items():
        poly = db.Region()
        for point in labels:
            net = extractor.probe_net(layers["Metal1"], point)
            if net is None:
                raise LefError(f"{cell.name}: label {port} is on no net")
            poly += extractor.shapes_of_net(net, layers["GatPoly"], True)
        poly.merge()

        # Poly that crosses no active or stops inside it makes no transistor, and its area would be wrong.
        for piece in poly.each():
            channels = (db.Region(piece) & layers["Activ"]).merged()
            if channels.is_empty():
                raise LefError(f"{cell.name}: port {port} reaches GatPoly at {piece.bbox()} that crosses no Activ")
            for channel in channels.each():
                if diffusion.interacting(db.Region(channel)).count() < 2:
                    raise LefError(f"{cell.name}: gate of port {port} at {channel.bbox()} "
                                   "does not cut its Activ in two")
        areas[port] = (poly & layers["Activ"]).area()
    return areas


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
    metal1, metal2, metal3 = region("Metal1"), region("Metal2"), region("Metal3")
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

    # Every signal pin whose net reaches a gate states the gate area, outputs that drive keepers included.
    areas = gate_areas(layout, cell, {port: texts[port] for port in directions if port not in USES})

    lines = [f"MACRO {cell.name}", f"  CLASS {CLASSES[role]} ;", "  ORIGIN 0 0 ;",
             f"  FOREIGN {cell.name} 0 0 ;", f"  SIZE {um(boundary.width())} BY {um(boundary.height())} ;",
             "  SYMMETRY X Y ;", f"  SITE {site} ;"]
    for port, letter in directions.items():
        lines += [f"  PIN {port}", f"    DIRECTION {DIRECTIONS[letter]} ;", f"    USE {USES.get(port, 'SIGNAL')} ;"]
        if port in USES:
            lines.append("    SHAPE ABUTMENT ;")
        if areas.get(port):
            lines += ["    ANTENNAMODEL OXIDE1 ;", f"      ANTENNAGATEAREA {um2(areas[port])} LAYER Metal1 ;"]
        lines += ["    PORT", "      LAYER Metal1 ;", *rect_lines(rects(pins[port]), "        "), "    END", f"  END {port}"]
    obstruction = metal1 - used
    blocked = [("Metal1", obstruction), ("Metal2", metal2), ("Metal3", metal3)]
    if any(not shapes.is_empty() for _, shapes in blocked):
        lines.append("  OBS")
        for layer, shapes in blocked:
            if not shapes.is_empty():
                lines += [f"    LAYER {layer} ;", *rect_lines(rects(shapes), "      ")]
        lines.append("  END")
    lines.append(f"END {cell.name}")
    return "\n".join(lines) + "\n"


# The kit's Via1 (sg13g2_tech.lef) as (Metal1, Metal2) landing half sizes in nm. Via1_XY has its
# Metal1 landing long in x and its Metal2 landing long in y, and the kit has all four pairings.
CUT_HALF = rule("V1.a") // 2
M1_LONG, M1_SHORT = CUT_HALF + rule("V1.c1"), CUT_HALF + rule("V1.c")
M2_LONG, M2_SHORT = CUT_HALF + rule("M2.c1"), CUT_HALF + rule("M2.c")
VIA1 = {"Via1_XX": ((M1_LONG, M1_SHORT), (M2_LONG, M2_SHORT)),
        "Via1_XY": ((M1_LONG, M1_SHORT), (M2_SHORT, M2_LONG)),
        "Via1_YX": ((M1_SHORT, M1_LONG), (M2_LONG, M2_SHORT)),
        "Via1_YY": ((M1_SHORT, M1_LONG), (M2_SHORT, M2_LONG))}


@dataclass
class Access:
    """Access points a pin covers, those where some Via1 keeps M2.b to the cell's Metal2, and those where
    some Via1 keeps M1.b to Metal1 of other nets."""
    covered: list
    metal2_clear: list
    metal1_clear: list


def layer_rects(lines, macro, owner):
    """{layer: [[x1, y1, x2, y2] in nm]} of the lines of a PIN PORT or OBS body."""
    found, layer = {}, None
    for line in lines:
        if not line.strip():
            continue
        layer_line = re.fullmatch(r"\s*LAYER (\S+) ;", line)
        rect_line = re.fullmatch(r"\s*RECT (.*) ;", line)
        if layer_line:
            layer = layer_line[1]
            found.setdefault(layer, [])
        elif rect_line and layer:
            found[layer].append(rect(rect_line[1], macro, owner))
        elif rect_line:
            raise LefError(f"{macro}/{owner}: RECT before any LAYER")
        else:
            raise LefError(f"{macro}/{owner}: cannot read '{line.strip()}', "
                           "only 'LAYER name ;' and 'RECT x1 y1 x2 y2 ;' are read here")
    return found


# Pin statements the writer puts ahead of a PORT
PIN_STATEMENTS = ("DIRECTION", "USE", "SHAPE", "ANTENNAMODEL", "ANTENNAGATEAREA")


def port_rects(body, macro, pin):
    """{layer: [[x1, y1, x2, y2] in nm]} of the PORTs of a PIN body."""
    found, port = {}, None
    for line in body.splitlines():
        if port is None and line == "    PORT":
            port = []
        elif port is not None and line == "    END":
            for layer, boxes in layer_rects(port, macro, pin).items():
                found.setdefault(layer, []).extend(boxes)
            port = None
        elif port is not None:
            port.append(line)
        elif line.strip() and line.split()[0] not in PIN_STATEMENTS:
            raise LefError(f"{macro}/{pin}: cannot read '{line.strip()}'")
    if port is not None:
        raise LefError(f"{macro}/{pin}: PORT without END")
    return found


def macro_shapes(text, macro):
    """({pin: {layer: rects}}, supply pins, {layer: rects} of the OBS) of a MACRO. Only the layout the
    writer uses is read, and a PIN or OBS block that the patterns miss fails rather than losing its shapes."""
    macro_text = macro_block(text, macro)
    lines = macro_text.splitlines()

    # pins
    named = [" ".join(line.split()[1:]) for line in lines if line.split()[:1] == ["PIN"]]
    twice = sorted({name for name in named if named.count(name) > 1})
    if twice:
        raise LefError(f"{macro}: more than one PIN {', '.join(twice)}")
    blocks = re.findall(r"^  PIN (\S+)\n(.*?)^  END \1$", macro_text, re.M | re.S)
    if {name for name, _ in blocks} != set(named):
        missed = sorted(set(named) - {name for name, _ in blocks})
        raise LefError(f"{macro}: cannot read the PIN ... END block of {', '.join(missed)}")
    pins = {name: port_rects(body, macro, name) for name, body in blocks}
    supplies = {name for name, body in blocks if re.search(r"USE (POWER|GROUND) ;", body)}

    # obstruction
    stated = sum(line.split()[:1] == ["OBS"] for line in lines)
    bodies = re.findall(r"^  OBS\n(.*?)^  END$", macro_text, re.M | re.S)
    if len(bodies) != stated:
        raise LefError(f"{macro}: {stated} OBS lines but {len(bodies)} OBS ... END blocks read")
    obstruction = {}
    for body in bodies:
        for layer, boxes in layer_rects(body.splitlines(), macro, "OBS").items():
            obstruction.setdefault(layer, []).extend(boxes)
    return pins, supplies, obstruction


def landing(px, py, half):
    return px - half[0], py - half[1], px + half[0], py + half[1]


def projected_clear(box, rects, space):
    """True when every rect is at least `space` from box in x or in y, which is stricter at corners."""
    x1, y1, x2, y2 = box
    return all(left - x2 >= space or x1 - right >= space or bottom - y2 >= space or y1 - top >= space
               for left, bottom, right, top in rects)


def euclidean_clear(box, rects, space):
    """True when every rect is at least `space` from box, measured euclidean as the kit's deck does."""
    x1, y1, x2, y2 = box
    for left, bottom, right, top in rects:
        dx, dy = max(left - x2, x1 - right, 0), max(bottom - y2, y1 - top, 0)
        if dx * dx + dy * dy < space * space:
            return False
    return True


def macro_block(text, macro):
    block = re.search(rf"^MACRO {macro}\n(.*?)^END {macro}$", text, re.M | re.S)
    if not block:
        raise LefError(f"no MACRO {macro}")
    return block[1]


def macro_size(text, macro):
    """(width, height) in nm from the one SIZE line of a MACRO."""
    lines = [line.strip() for line in macro_block(text, macro).splitlines() if line.split()[:1] == ["SIZE"]]
    if len(lines) != 1:
        raise LefError(f"{macro}: {len(lines)} SIZE lines, expected one")
    size = re.fullmatch(r"SIZE\s+(\d+(?:\.\d+)?)\s+BY\s+(\d+(?:\.\d+)?)\s*;", lines[0])
    if not size:
        raise LefError(f"{macro}: cannot read '{lines[0]}'")
    return round(float(size[1]) * 1000), round(float(size[2]) * 1000)


def pin_access(text, macro):
    """{signal pin: Access}. Access points are x = site pitch i and y on a pin track, inside the cell."""
    width = macro_size(text, macro)[0]
    points = [(column_x(i), track_y(j)) for i in range(1, width // SITE + 1) if column_x(i) < width
              for j in PIN_TRACKS]

    # shapes of the cell
    pins, supplies, obstruction = macro_shapes(text, macro)
    metal1 = {}
    for name, layers in pins.items():
        metal1[name] = layers.get("Metal1", [])
        if not metal1[name]:
            raise LefError(f"{macro}/{name}: no Metal1 RECT")
    metal2 = obstruction.get("Metal2", [])

    found = {}
    for name, boxes in metal1.items():
        if name in supplies:
            continue
        others = obstruction.get("Metal1", []) + [box for other in metal1 if other != name for box in metal1[other]]
        covered = [(px, py) for px, py in points if any(x1 <= px <= x2 and y1 <= py <= y2 for x1, y1, x2, y2 in boxes)]
        found[name] = Access(
            covered,
            [point for point in covered
             if any(projected_clear(landing(*point, m2), metal2, rule("M2.b")) for _, m2 in VIA1.values())],
            [point for point in covered
             if any(euclidean_clear(landing(*point, m1), others, rule("M1.b")) for m1, _ in VIA1.values())])
    return found


def rect(line, macro, owner):
    numbers = line.split()
    if len(numbers) != 4 or not all(re.fullmatch(r"-?\d+(?:\.\d+)?", number) for number in numbers):
        raise LefError(f"{macro}/{owner}: cannot read RECT {line}")
    return [round(float(number) * 1000) for number in numbers]


def unreachable_pins(text, macro):
    """Signal pins whose Metal1 covers no access point."""
    return [name for name, access in pin_access(text, macro).items() if not access.covered]


def blocked_pins(text, macro):
    """Signal pins with no access point where the router's Via1 fits clear of the cell's Metal2."""
    return [name for name, access in pin_access(text, macro).items() if not access.metal2_clear]


def crowded_pins(text, macro):
    """Signal pins with no access point where the router's Via1 keeps M1.b to Metal1 of other nets."""
    return [name for name, access in pin_access(text, macro).items() if not access.metal1_clear]


def unusable_pins(text, macro):
    """Signal pins with no access point that is clear on both Metal1 and Metal2. Any Metal1 landing of
    the kit's Via1 pairs with any Metal2 landing, so the two layers are checked apart."""
    return [name for name, access in pin_access(text, macro).items()
            if not set(access.metal1_clear) & set(access.metal2_clear)]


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
