"""Coupling capacitance between the signal nets of an extracted cell: the largest pairs, and the netlist
with every such capacitor split into one to VSS on each net, so that a bench run on both netlists
separates the coupling from the capacitance to ground."""
import argparse
import sys
from pathlib import Path

SUPPLIES = ("0", "VDD", "VSS")
SCALE = {"": 1.0, "f": 1e-15, "a": 1e-18, "p": 1e-12}


class CouplingError(Exception):
    pass


def farads(word, where):
    text = word.lower()
    unit = text[-1] if text and text[-1] in "fap" else ""
    try:
        value = float(text[:-1] if unit else text) * SCALE[unit]
    except ValueError as error:
        raise CouplingError(f"{where}: cannot read the capacitance {word}") from error
    if value < 0:
        raise CouplingError(f"{where}: negative capacitance {word}")
    return value


def body(text, cell):
    """(lines before, subcircuit lines, lines after) of the cell's subcircuit."""
    lines = text.splitlines()
    starts = [k for k, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", cell.lower()]]
    if len(starts) != 1:
        raise CouplingError(f"the netlist has {len(starts)} subcircuits {cell}, not one")
    start = starts[0]
    ends = [k for k in range(start + 1, len(lines)) if lines[k].lower().startswith(".ends")]
    if not ends:
        raise CouplingError(f"subcircuit {cell} has no .ends")
    return lines[:start + 1], lines[start + 1:ends[0]], lines[ends[0]:]


def capacitors(lines):
    """(index, name, net, net, farads) of every capacitor line."""
    found = []
    for index, line in enumerate(lines):
        words = line.split()
        if not words or words[0][0] not in "Cc":
            continue
        if len(words) != 4:
            raise CouplingError(f"capacitor line '{line}' is not NAME NET NET VALUE")
        found.append((index, words[0], words[1], words[2], farads(words[3], words[0])))
    return found


def couplings(text, cell):
    """{(net, net): farads} summed over the capacitors between two signal nets, the nets in name order."""
    _, lines, _ = body(text, cell)
    pairs = {}
    for _, _, first, second, value in capacitors(lines):
        if first in SUPPLIES or second in SUPPLIES or first == second:
            continue
        key = tuple(sorted((first, second)))
        pairs[key] = pairs.get(key, 0.0) + value
    return pairs


def largest(pairs, count):
    """The `count` largest pairs, largest first; equal values in name order."""
    return sorted(pairs.items(), key=lambda item: (-item[1], item[0]))[:count]


def grounded(text, cell):
    """The netlist with each capacitor between two signal nets replaced by two of the same value to VSS."""
    head, lines, tail = body(text, cell)
    out = list(lines)
    for index, name, first, second, value in reversed(capacitors(lines)):
        if first in SUPPLIES or second in SUPPLIES or first == second:
            continue
        out[index:index + 1] = [f"{name}a {first} VSS {value:.6g}", f"{name}b {second} VSS {value:.6g}"]
    return "\n".join(head + out + tail) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path)
    parser.add_argument("cell")
    parser.add_argument("--top", type=int, default=10, help="print this many of the largest pairs")
    parser.add_argument("--grounded", type=Path, help="write the netlist with the couplings to VSS here")
    args = parser.parse_args(argv)
    try:
        if not args.netlist.is_file():
            raise CouplingError(f"no netlist {args.netlist}")
        text = args.netlist.read_text()
        pairs = couplings(text, args.cell)
        if not pairs:
            raise CouplingError(f"{args.cell} has no capacitor between two signal nets")
        print(f"# {args.cell}: coupling between signal nets in {args.netlist}, largest first, fF")
        for (first, second), value in largest(pairs, args.top):
            print(f"{first:8s} {second:8s} {value * 1e15:7.2f}")
        if args.grounded:
            args.grounded.write_text(grounded(text, args.cell))
    except CouplingError as error:
        print(f"coupling: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
