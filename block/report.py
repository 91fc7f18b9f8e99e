"""Figures of a placed or routed block from its DEF, the cell LEFs and the flow log."""
import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from eddy_rows.lef import macro_size

COMPONENT = re.compile(r"^\s*-\s+(\S+)\s+(\S+)\s+.*?\+\s+(?:PLACED|FIXED)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+(\w+)\s*;", re.M)


class ReportError(Exception):
    pass


@dataclass(frozen=True)
class Placed:
    name: str
    cell: str
    x: int
    y: int
    width: int


def read_def(text):
    units = re.search(r"^UNITS DISTANCE MICRONS (\d+) ;", text, re.M)
    die = re.search(r"^DIEAREA \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \) ;", text, re.M)
    rows = re.findall(r"^ROW \S+ \S+ (-?\d+) (-?\d+) \w+ DO (\d+) BY 1 STEP (\d+) 0 ;", text, re.M)
    block = re.search(r"^COMPONENTS (\d+) ;(.*?)^END COMPONENTS", text, re.M | re.S)
    if not (units and die and rows and block):
        raise ReportError("the DEF lacks UNITS, DIEAREA, ROW or COMPONENTS")
    found = COMPONENT.findall(block[2])
    if len(found) != int(block[1]):
        raise ReportError(f"the DEF names {block[1]} components but {len(found)} are placed")
    return int(units[1]), [int(value) for value in die.groups()], \
        [tuple(int(value) for value in row) for row in rows], found


def sizes(lef_texts):
    found = {}
    for text in lef_texts:
        for name in re.findall(r"^MACRO (\S+)", text, re.M):
            found[name] = macro_size(text, name)
    return found


def placement(def_text, lef_texts):
    units, die, rows, found = read_def(def_text)
    if units != 1000:
        raise ReportError(f"DEF units of {units} a micron, expected 1000")
    widths = sizes(lef_texts)
    placed = []
    for name, cell, x, y, _ in found:
        if cell not in widths:
            raise ReportError(f"no LEF for {cell} of {name}")
        placed.append(Placed(name, cell, int(x), int(y), widths[cell][0]))
    return die, rows, placed


def tap_reach(placed, tap, skip=("fill_1",)):
    """Largest distance in nm from a point of a cell to the centre of the nearest tap in its own row."""
    taps = {}
    for item in placed:
        if item.cell == tap:
            taps.setdefault(item.y, []).append(item.x + item.width // 2)
    worst, where = 0, None
    for item in placed:
        if item.cell == tap or item.cell in skip:
            continue
        centres = sorted(taps.get(item.y, []))
        if not centres:
            raise ReportError(f"{item.name} sits in a row without {tap}")
        # a point is farthest from every tap at a cell end or halfway between two taps
        left, right = item.x, item.x + item.width
        points = [left, right] + [(a + b) // 2 for a, b in zip(centres, centres[1:]) if left < (a + b) // 2 < right]
        reach = max(min(abs(centre - point) for centre in centres) for point in points)
        if reach > worst:
            worst, where = reach, item.name
    return worst, where


def utilisation(rows, placed, skip=("fill_1",)):
    core = sum(count * step for _, _, count, step in rows)
    used = sum(item.width for item in placed if item.cell not in skip)
    return used / core


def router_figures(log_text):
    """Wire length (um), via count and violations after the last detailed-routing pass."""
    length = re.findall(r"Total wire length = ([\d.]+) um", log_text)
    vias = re.findall(r"Total number of vias = (\d+)", log_text)
    violations = re.findall(r"Number of violations = (\d+)", log_text)
    if not (length and vias and violations):
        raise ReportError("the flow log has no detailed-routing summary")
    return float(length[-1]), int(vias[-1]), int(violations[-1])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("def_file")
    parser.add_argument("--lef", nargs="+", required=True)
    parser.add_argument("--log")
    parser.add_argument("--tap", default="tap_1")
    args = parser.parse_args(argv)
    try:
        die, rows, placed = placement(Path(args.def_file).read_text(), [Path(p).read_text() for p in args.lef])
        reach, where = tap_reach(placed, args.tap)
        counts = {}
        for item in placed:
            counts[item.cell] = counts.get(item.cell, 0) + 1
        print(f"die {(die[2] - die[0]) / 1000:.2f} x {(die[3] - die[1]) / 1000:.2f} um, {len(rows)} rows")
        print(f"utilisation {100 * utilisation(rows, placed):.1f} % of the rows, fillers left out")
        print("cells " + ", ".join(f"{cell} {count}" for cell, count in sorted(counts.items())))
        print(f"farthest point from a tap in its row {reach / 1000:.2f} um ({where})")
        if args.log:
            length, vias, violations = router_figures(Path(args.log).read_text())
            print(f"wire length {length:.1f} um, {vias} vias, {violations} violations")
    except (OSError, ReportError) as error:
        print(f"report: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
