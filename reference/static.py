"""Cell area of the static reference slice and its full-adder bit, mapped freely to the kit's cells."""
import argparse
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from block import model

ROOT = Path(__file__).resolve().parents[1]
SOURCE = ROOT / "reference" / "static_slice.v"
KIT_LIBERTY = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib")
SLICE = "static_slice"
BIT = "full_adder_bit"
BITS = model.WIDTH * model.DEPTH
TIMEOUT_S = 300

# Yosys's own ABC script for a Liberty, without dretime, with map -a in place of &nf. Yosys passes the
# text after the plus sign to ABC with every comma turned into a blank.
ABC_SCRIPT = "+strash;&get,-n;&fraig,-x;&put;scorr;dc2;strash;dch,-f;map,-a"

# stat prints each cell's area to six digits, so its sum may miss the chip area by a few thousandths
AREA_TOLERANCE = 0.01

IDENTIFIER = r"(?:[A-Za-z_][\w$]*|\\\S+ ?)"
NETLIST_LINE = {
    "comment": re.compile(r"/\*.*\*/"),
    "module": re.compile(rf"module ({IDENTIFIER})\((?:\s*{IDENTIFIER}\s*(?:,\s*{IDENTIFIER}\s*)*)?\);"),
    "declaration": re.compile(rf"(?:input|output|inout|wire) (?:\[\d+:\d+\] )?{IDENTIFIER};"),
    "assign": re.compile(r"assign [^=;]+ = [^=;]+;"),
    "instance": re.compile(rf"({IDENTIFIER}) ({IDENTIFIER}) \("),
    "pin": re.compile(r"\.([A-Za-z_]\w*)\([^()]*\),?"),
    "close": re.compile(r"\);"),
    "end": re.compile(r"endmodule"),
}
STAT_TITLE = re.compile(r"^=== (\S+) ===$", re.M)
STAT_CELLS = re.compile(r"^\s*(\d+)\s+(\d+(?:\.\d*)?)\s+cells$")
STAT_CELL = re.compile(r"^\s*(\d+)\s+(\d+(?:\.\d*)?)\s+(\S+)$")
STAT_OTHER = re.compile(r"^\s*\d+\s+-\s+(?:wires|wire bits|public wires|public wire bits|ports|port bits|"
                        r"memories|memory bits|processes|submodules)$")
STAT_CHIP = re.compile(r"^\s*Chip area for module '\\?(\S+)': (\d+(?:\.\d*)?)$", re.M)


class StaticError(Exception):
    pass


@dataclass(frozen=True)
class Mapping:
    """A mapped design: its cell counts and the cell area in um2 that Yosys' stat gives."""
    top: str
    counts: dict
    area: float

    @property
    def cells(self):
        return sum(self.counts.values())


def kit_liberty():
    kit_root = os.environ.get("PDK_ROOT")
    if not kit_root:
        raise StaticError("PDK_ROOT is not set")
    path = Path(kit_root) / KIT_LIBERTY
    if not path.is_file():
        raise StaticError(f"no Liberty {path}")
    return path


def usable_cells(liberty_text):
    """Cells of a Liberty that a mapper may choose, those marked dont_use left out."""
    headers = list(re.finditer(r"^\s*cell\s*\(\s*\"?([\w$]+)\"?\s*\)\s*\{", liberty_text, re.M))
    found = set()
    for index, header in enumerate(headers):
        end = headers[index + 1].start() if index + 1 < len(headers) else len(liberty_text)
        if not re.search(r"\bdont_use\s*:\s*true\b", liberty_text[header.end():end]):
            found.add(header[1])
    if not found:
        raise StaticError("the Liberty has no usable cell")
    return found


def cell_counts(netlist_text):
    """{cell: count} of a flat netlist as Yosys' write_verilog -noattr writes it."""
    counts = {}
    modules = 0
    instance = None
    for number, line in enumerate(netlist_text.splitlines(), 1):
        text = line.strip()
        if not text:
            continue
        if instance:
            if NETLIST_LINE["pin"].fullmatch(text):
                continue
            if NETLIST_LINE["close"].fullmatch(text):
                counts[instance] = counts.get(instance, 0) + 1
                instance = None
                continue
            raise StaticError(f"netlist line {number}: cannot read {text!r} inside an instance")
        if NETLIST_LINE["module"].fullmatch(text):
            modules += 1
            continue
        if any(NETLIST_LINE[kind].fullmatch(text) for kind in ("comment", "declaration", "assign", "end")):
            continue
        found = NETLIST_LINE["instance"].fullmatch(text)
        if found and found[1] not in ("module", "input", "output", "inout", "wire", "assign"):
            instance = found[1].strip()
            continue
        raise StaticError(f"netlist line {number}: cannot read {text!r}")
    if instance:
        raise StaticError(f"netlist ends inside an instance of {instance}")
    if modules != 1:
        raise StaticError(f"netlist holds {modules} modules, a flat one was expected")
    if not counts:
        raise StaticError("netlist holds no cell")
    return dict(sorted(counts.items()))


def read_stat(text, top):
    """({cell: count}, chip area in um2) from the stat -liberty output of one flat module."""
    titles = STAT_TITLE.findall(text)
    if titles != [top]:
        raise StaticError(f"stat gives modules {' '.join(titles) or 'none'}, not {top} alone")
    chip = STAT_CHIP.findall(text)
    if len(chip) != 1 or chip[0][0] != top:
        raise StaticError(f"stat gives no chip area for {top}")
    area = float(chip[0][1])

    # the cells line, then one line a cell type
    lines = text[STAT_TITLE.search(text).end():STAT_CHIP.search(text).start()].splitlines()
    total = None
    counts = {}
    summed = 0.0
    for line in lines:
        if not line.strip() or line.lstrip().startswith(("+", "|")) or STAT_OTHER.fullmatch(line):
            continue
        found = STAT_CELLS.fullmatch(line)
        if found and total is None:
            total = int(found[1]), float(found[2])
            continue
        found = STAT_CELL.fullmatch(line)
        if found and total is not None and found[3] not in counts:
            counts[found[3]] = int(found[1])
            summed += float(found[2])
            continue
        raise StaticError(f"stat line cannot be read: {line.strip()!r}")
    if total is None or not counts:
        raise StaticError(f"stat gives no cells for {top}")
    if sum(counts.values()) != total[0]:
        raise StaticError(f"stat counts {total[0]} cells but lists {sum(counts.values())}")
    for label, value in (("the cells line", total[1]), ("the cells listed", summed)):
        if abs(value - area) > AREA_TOLERANCE:
            raise StaticError(f"stat gives {value:.3f} um2 for {label} against a chip area of {area:.3f} um2")
    if not area > 0:
        raise StaticError(f"stat gives a chip area of {area} um2 for {top}")
    return dict(sorted(counts.items())), area


def check_cells(counts, usable):
    unknown = sorted(set(counts) - set(usable))
    if unknown:
        raise StaticError(f"the mapped netlist uses cells the Liberty does not offer: {' '.join(unknown)}")


def read_mapping(netlist_text, stat_text, top, usable):
    """({cell: count}, area in um2) of a mapped netlist and its stat output, which must agree."""
    counts = cell_counts(netlist_text)
    check_cells(counts, usable)
    listed, area = read_stat(stat_text, top)
    if listed != counts:
        raise StaticError(f"stat lists {listed} but the netlist of {top} holds {counts}")
    return counts, area


def find_yosys():
    yosys = shutil.which("yosys")
    if not yosys:
        raise StaticError("yosys is not on PATH")
    return yosys


def yosys_version(yosys):
    result = subprocess.run([yosys, "-V"], capture_output=True, text=True, timeout=60)
    if result.returncode != 0 or not result.stdout.strip():
        raise StaticError(f"{yosys} -V failed: {result.stderr.strip()}")
    return result.stdout.strip()


def map_design(source, top, liberty, out, timeout=TIMEOUT_S):
    """Map one module of the source with Yosys and ABC, and read back its netlist and stat output."""
    yosys = find_yosys()
    usable = usable_cells(Path(liberty).read_text())

    out.mkdir(parents=True, exist_ok=True)
    script, log = out / f"{top}.ys", out / f"{top}.log"
    netlist, stat = out / f"{top}_mapped.v", out / f"{top}_stat.txt"
    for path in (log, netlist, stat):
        path.unlink(missing_ok=True)
    script.write_text("\n".join([
        f'read_verilog "{source}"',
        f"synth -flatten -top {top}",
        f'abc -liberty "{liberty}" -script {ABC_SCRIPT}',
        "opt_clean",
        f'tee -q -o "{stat}" stat -liberty "{liberty}"',
        f'write_verilog -noattr "{netlist}"', ""]))

    try:
        result = subprocess.run([yosys, "-q", "-l", str(log), "-s", str(script)], capture_output=True, text=True,
                                timeout=timeout)
    except subprocess.TimeoutExpired as late:
        raise StaticError(f"yosys on {top} ran past {timeout} s") from late
    if result.returncode != 0:
        tail = "\n".join((result.stderr or result.stdout).strip().splitlines()[-5:])
        raise StaticError(f"yosys failed on {top} (exit {result.returncode}), see {log}:\n{tail}")
    if not netlist.is_file() or not stat.is_file():
        raise StaticError(f"yosys wrote no netlist or stat for {top}, see {log}")

    # The default script would map with &nf, so we make sure ABC ran ours.
    if "ABC: + map -a" not in log.read_text():
        raise StaticError(f"the log of {top} shows no map -a in ABC, see {log}")

    counts, area = read_mapping(netlist.read_text(), stat.read_text(), top, usable)
    return Mapping(top, counts, area)


def report(version, source, liberty, mapped_slice, mapped_bit):
    def listing(mapping):
        return ", ".join(f"{cell} {count}" for cell, count in mapping.counts.items())

    rows = [("slice cells", f"{mapped_slice.cells}", listing(mapped_slice)),
            ("slice area", f"{mapped_slice.area:.2f}", "um2"),
            ("carry-save bits", f"{BITS}", ""),
            ("area a bit", f"{mapped_slice.area / BITS:.2f}", "um2"),
            ("full-adder bit cells", f"{mapped_bit.cells}", listing(mapped_bit)),
            ("full-adder bit area", f"{mapped_bit.area:.2f}", "um2")]
    label = max(len(row[0]) for row in rows)
    value = max(len(row[1]) for row in rows)
    lines = [version, f"source {source}", f"liberty {liberty}", f"abc -script {ABC_SCRIPT}", ""]
    lines += [f"{name:<{label}}  {number:>{value}}  {note}".rstrip() for name, number, note in rows]
    return "\n".join(lines) + "\n"


def read_report(text):
    """(area a bit, full-adder bit area) in um2 from a report that report() wrote."""
    found = {}
    for line in text.splitlines():
        for name in ("area a bit", "full-adder bit area"):
            if line.startswith(name + " "):
                words = line[len(name):].split()
                if len(words) != 2 or words[1] != "um2":
                    raise StaticError(f"cannot read the report line '{line}'")
                try:
                    value = float(words[0])
                except ValueError as error:
                    raise StaticError(f"cannot read the report line '{line}'") from error
                if name in found:
                    raise StaticError(f"the report gives {name} twice")
                if not value > 0:
                    raise StaticError(f"the report gives {name} as {words[0]}")
                found[name] = value
    missing = [name for name in ("area a bit", "full-adder bit area") if name not in found]
    if missing:
        raise StaticError(f"the report has no line {', '.join(missing)}")
    return found["area a bit"], found["full-adder bit area"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m reference.static", description=__doc__)
    parser.add_argument("--out", type=Path, required=True, help="folder for the mapped netlists and Yosys logs")
    parser.add_argument("--report", type=Path, required=True)
    parser.add_argument("--source", type=Path, default=SOURCE, help="Verilog of both modules")
    parser.add_argument("--timeout", type=float, default=TIMEOUT_S, help="seconds for each Yosys run")
    args = parser.parse_args(argv)
    try:
        # A failed run must not leave the figures of an earlier one behind.
        args.report.unlink(missing_ok=True)
        liberty = kit_liberty()
        if not args.source.is_file():
            raise StaticError(f"no source {args.source}")
        version = yosys_version(find_yosys())
        mapped_slice = map_design(args.source, SLICE, liberty, args.out, args.timeout)
        mapped_bit = map_design(args.source, BIT, liberty, args.out, args.timeout)
        text = report(version, args.source, liberty, mapped_slice, mapped_bit)
        args.report.parent.mkdir(parents=True, exist_ok=True)
        args.report.write_text(text)
    except (OSError, subprocess.SubprocessError, StaticError) as error:
        print(f"static: {error}", file=sys.stderr)
        return 1
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
