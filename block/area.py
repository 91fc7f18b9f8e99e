"""Datapath cell area a carry-save bit of a placed or routed block, from its DEF and the cell LEFs."""
import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from block.report import ReportError, placement, sizes
from eddy_rows import library
from eddy_rows.lef import LefError

# static references a bit in um2: the kit's hand-mapped bit and the freely mapped slice
HAND_MAPPED = 59.9
FREE_MAPPED = 54.8

SUM_CELLS = ("csa_sum_dr", "csa_bit_dr")
ARRAY_CELL = "csa_bit_dr"


class AreaError(ReportError):
    pass


@dataclass(frozen=True)
class Figures:
    """Areas in um2. `references` holds the static references a bit, smallest first."""
    counts: dict
    bits: int
    area: float
    references: tuple
    array_bit: float
    array_reference: float

    @property
    def per_bit(self):
        return self.area / self.bits

    @property
    def ratio(self):
        return self.per_bit / self.references[0]


def datapath_cells():
    return {name for name, cell in library.cells().items() if cell.role == "domino"}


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


def figures(def_text, lef_texts, references=(HAND_MAPPED, FREE_MAPPED), array_reference=HAND_MAPPED,
            datapath=None):
    references = tuple(sorted(positive(references, "reference")))
    array_reference = positive([array_reference], "array reference")[0]
    datapath = datapath_cells() if datapath is None else set(datapath)
    missing = set(SUM_CELLS) - datapath
    if missing:
        raise AreaError(f"{', '.join(sorted(missing))} is no datapath cell")

    areas = cell_areas(lef_texts)
    _, _, placed = placement(def_text, lef_texts)
    if ARRAY_CELL not in areas:
        raise AreaError(f"no LEF for {ARRAY_CELL}, the array bit")

    # datapath instances
    counts, total = {}, 0
    for item in placed:
        if item.cell not in datapath:
            continue
        if areas[item.cell] <= 0:
            raise AreaError(f"{item.cell} has no area in its LEF")
        counts[item.cell] = counts.get(item.cell, 0) + 1
        total += areas[item.cell]
    bits = sum(counts.get(cell, 0) for cell in SUM_CELLS)
    if not bits:
        raise AreaError(f"no carry-save bit in the block (no {' or '.join(SUM_CELLS)})")

    return Figures(dict(sorted(counts.items())), bits, total / 1e6, references, areas[ARRAY_CELL] / 1e6,
                   array_reference)


def table(found):
    cells = ", ".join(f"{cell} {count}" for cell, count in found.counts.items())
    rows = [("datapath cells", f"{sum(found.counts.values())}", cells),
            ("carry-save bits", f"{found.bits}", ""),
            ("datapath area", f"{found.area:.2f}", "um2"),
            ("area a bit", f"{found.per_bit:.2f}", "um2")]
    for index, reference in enumerate(found.references):
        note = "smaller reference" if index == 0 and len(found.references) > 1 else ""
        rows.append((f"ratio to {reference:.2f} um2", f"{found.per_bit / reference:.2f}", note))
    rows += [(f"array bit {ARRAY_CELL}", f"{found.array_bit:.2f}", "um2"),
             (f"array bit to {found.array_reference:.2f} um2", f"{found.array_bit / found.array_reference:.2f}", "")]
    label = max(len(row[0]) for row in rows)
    value = max(len(row[1]) for row in rows)
    return "".join(f"{name:<{label}}  {number:>{value}}  {note}".rstrip() + "\n" for name, number, note in rows)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m block.area", description=__doc__)
    parser.add_argument("def_file")
    parser.add_argument("--lef", nargs="+", required=True)
    parser.add_argument("--reference", nargs="+", type=float, default=[HAND_MAPPED, FREE_MAPPED],
                        help="static area a bit in um2, the smallest is the one the ratio divides by")
    parser.add_argument("--out", type=Path, help="also write the table to this file")
    args = parser.parse_args(argv)
    try:
        found = figures(Path(args.def_file).read_text(), [Path(path).read_text() for path in args.lef],
                        args.reference)
        text = table(found)
        if args.out:
            args.out.parent.mkdir(parents=True, exist_ok=True)
            args.out.write_text(text)
    except (OSError, ReportError, library.LibraryError) as error:
        print(f"area: {error}", file=sys.stderr)
        return 1
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
