"""Datapath cell area a carry-save bit of a placed or routed block, from its DEF, the cell LEFs and its
description."""
import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from block import generate
from block.report import ReportError, placement, sizes
from eddy_rows import library
from eddy_rows.lef import LefError
from reference import static

ROOT = Path(__file__).resolve().parents[1]
DESCRIPTION = ROOT / "block" / "datapath.toml"

# the plan's static references in um2, for calls that give none: the freely mapped slice a bit, and its
# full-adder bit with the AND
FREE_SLICE = 54.66
FREE_BIT = 54.43


class AreaError(ReportError):
    pass


@dataclass(frozen=True)
class Bit:
    """One kind of carry-save bit: its cells in description order, the stages made of it and its area
    in um2."""
    cells: tuple
    stages: tuple
    area: float

    @property
    def name(self):
        return " + ".join(self.cells)


@dataclass(frozen=True)
class Figures:
    """Areas in um2. `references` holds the static references a bit, smallest first. The array bit is
    the bit of the last stage, which a deeper array repeats."""
    counts: dict
    bits: int
    area: float
    references: tuple
    kinds: tuple
    array_bit: Bit
    array_reference: float

    @property
    def per_bit(self):
        return self.area / self.bits

    @property
    def ratio(self):
        return self.per_bit / self.references[0]


def cell_areas(lef_texts):
    """{macro: area in nm2}. A macro given twice must have the same size both times."""
    found = {}
    for text in lef_texts:
        try:
            given = sizes([text])
        except LefError as error:
            raise AreaError(f"LEF: {error}") from error
        for cell, (width, height) in given.items():
            if found.setdefault(cell, width * height) != width * height:
                raise AreaError(f"{cell} is given twice with different SIZE")
    return found


def positive(values, what):
    values = tuple(values)
    if not values:
        raise AreaError(f"no {what} given")
    for value in values:
        if not value > 0:
            raise AreaError(f"{what} must be positive, not {value}")
    return values


def datapath(description):
    """{instance: (cell, stage, bit)} of the cells that the description's [[stage]] entries place."""
    try:
        netlist = generate.netlist(description)
    except generate.BlockError as error:
        raise AreaError(f"description: {error}") from error
    return {item.name: (item.cell, item.stage, item.bit) for item in netlist.instances if item.stage is not None}


def figures(def_text, lef_texts, description, references=(FREE_SLICE,), array_reference=FREE_BIT):
    references = tuple(sorted(positive(references, "reference")))
    array_reference = positive([array_reference], "array reference")[0]
    wanted = datapath(description)
    datapath_cells = {cell for cell, _, _ in wanted.values()}

    areas = cell_areas(lef_texts)
    _, _, placed = placement(def_text, lef_texts)

    # datapath instances, each placed once under its own name
    found = {}
    for item in placed:
        if item.name in wanted:
            if item.name in found:
                raise AreaError(f"{item.name} is placed twice")
            if item.cell != wanted[item.name][0]:
                raise AreaError(f"{item.name} is placed as {item.cell}, but the description makes it "
                                f"{wanted[item.name][0]}")
            if areas[item.cell] <= 0:
                raise AreaError(f"{item.cell} has no area in its LEF")
            found[item.name] = item.cell
        elif item.cell in datapath_cells:
            raise AreaError(f"{item.name} is a {item.cell} that the description does not place")
    missing = sorted(set(wanted) - set(found))
    if missing:
        raise AreaError(f"datapath cells of the description not placed ({len(missing)} of {len(wanted)}): "
                        f"{' '.join(missing[:5])}{' ...' if len(missing) > 5 else ''}")

    # one carry-save bit a stage and bit, grouped by the cells it is made of
    positions = {}
    for name, (cell, stage, bit) in wanted.items():
        positions.setdefault((stage, bit), []).append(cell)
    made_of = {}
    for (stage, _), cells in sorted(positions.items()):
        made_of.setdefault(tuple(cells), set()).add(stage)
    kinds = sorted((Bit(cells, tuple(sorted(numbers)), sum(areas[cell] for cell in cells) / 1e6)
                    for cells, numbers in made_of.items()), key=lambda kind: kind.stages)
    last = max(stage for stage, _ in positions)
    array_bit = next(kind for kind in kinds if last in kind.stages)

    counts = {}
    for cell in found.values():
        counts[cell] = counts.get(cell, 0) + 1
    total = sum(areas[cell] for cell in found.values())
    return Figures(dict(sorted(counts.items())), len(positions), total / 1e6, references, tuple(kinds),
                   array_bit, array_reference)


def table(found):
    cells = ", ".join(f"{cell} {count}" for cell, count in found.counts.items())
    rows = [("datapath cells", f"{sum(found.counts.values())}", cells),
            ("carry-save bits", f"{found.bits}", ""),
            ("datapath area", f"{found.area:.2f}", "um2"),
            ("area a bit", f"{found.per_bit:.2f}", "um2")]
    for index, reference in enumerate(found.references):
        note = "smaller reference" if index == 0 and len(found.references) > 1 else ""
        rows.append((f"ratio to {reference:.2f} um2", f"{found.per_bit / reference:.2f}", note))
    for kind in found.kinds:
        label = "stage" if len(kind.stages) == 1 else "stages"
        rows.append((f"bit of {label} {', '.join(map(str, kind.stages))}", f"{kind.area:.2f}", f"um2  {kind.name}"))
    rows.append((f"array bit to {found.array_reference:.2f} um2", f"{found.array_bit.area / found.array_reference:.2f}",
                 found.array_bit.name))
    label = max(len(row[0]) for row in rows)
    value = max(len(row[1]) for row in rows)
    return "".join(f"{name:<{label}}  {number:>{value}}  {note}".rstrip() + "\n" for name, number, note in rows)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m block.area", description=__doc__)
    parser.add_argument("def_file")
    parser.add_argument("--lef", nargs="+", required=True)
    parser.add_argument("--description", type=Path, default=DESCRIPTION,
                        help="stage description of the block, block/datapath.toml unless given")
    parser.add_argument("--static", type=Path,
                        help="report of python -m reference.static, whose area a bit and full-adder bit are "
                             "the references")
    parser.add_argument("--reference", nargs="+", type=float,
                        help="static area a bit in um2, the smallest is the one the ratio divides by")
    parser.add_argument("--array-reference", type=float,
                        help="static full-adder bit in um2, against which the array bit is given")
    parser.add_argument("--out", type=Path, help="also write the table to this file")
    args = parser.parse_args(argv)
    try:
        if args.static and (args.reference or args.array_reference):
            raise AreaError("give the references either as --static or as --reference and --array-reference")
        if args.static:
            per_bit, bit = static.read_report(args.static.read_text())
            references, array_reference = [per_bit], bit
        elif args.reference and args.array_reference:
            references, array_reference = args.reference, args.array_reference
        else:
            raise AreaError("no static reference: give --static REPORT, or --reference and --array-reference")
        description = generate.read(args.description)
        found = figures(Path(args.def_file).read_text(), [Path(path).read_text() for path in args.lef],
                        description, references, array_reference)
        text = table(found)
        if args.out:
            args.out.parent.mkdir(parents=True, exist_ok=True)
            args.out.write_text(text)
    except (OSError, ReportError, generate.BlockError, library.LibraryError, static.StaticError) as error:
        print(f"area: {error}", file=sys.stderr)
        return 1
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
