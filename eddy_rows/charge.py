"""Charge-sharing bench of the dynamic cells: droop of the nodes that must stay high and glitch on the
outputs that must stay low, by ngspice."""
import argparse
import itertools
import math
import os
import re
import shlex
import sys
from dataclasses import dataclass, field
from multiprocessing import Pool
from pathlib import Path

from eddy_rows import capacitance
from eddy_rows.stage_delay import StageDelayError, described, evaluate
from eddy_rows.library import ROOT, Corner, LibraryError, cell as library_cell, corners as library_corners

EXTRACTED = ROOT / "build" / "extracted"
RUNS = ROOT / "build" / "char" / "charge"
TIMEOUT_S = 1800

# operation timing in ns; PE ramps as in the stage-delay bench, the rails as a domino output
START = 0.1
PRECHARGE = 1.0
EVALUATE = 2.0
PE_RAMP = 0.05
RAIL_RAMP = 0.06
LATE = 0.3
MAX_STEP = 0.01

OUTPUT_LOAD = "3f"
PLAN_LIMIT_PCT = 5.0
# a rising output must end above this share of VDD, a falling one below 1 - it
SETTLED = 0.9
DYNAMIC_NODE = re.compile(r"dyn_\w+", re.I)
SUPPLIES = ("VDD", "VSS")
ON_TIME = "on time"


class ChargeError(Exception):
    pass


# codes and walks

def codes(cell):
    """Every valid code of the cell's rail pairs, one bit per pair in the order of `legal`."""
    return ["".join(bits) for bits in itertools.product("01", repeat=len(cell.rails))]


def walk(count):
    """Symbols 0..count-1 in an order in which every ordered pair, a symbol with itself included,
    follows once: a de Bruijn sequence of order 2 built by taking the largest unused successor."""
    if count < 1:
        raise ChargeError("a walk needs one code at least")
    order, used = [0], set()
    while True:
        last = order[-1]
        following = [symbol for symbol in reversed(range(count)) if (last, symbol) not in used]
        if not following:
            break
        used.add((last, following[0]))
        order.append(following[0])
    if len(used) != count * count:
        raise ChargeError(f"the walk covers {len(used)} of {count * count} pairs")
    return order


def levels(cell, code):
    """{input: 0 or 1} of the rails in evaluation for one code."""
    if not cell.precharged:
        raise ChargeError(f"{cell.name} is no dynamic cell")
    if len(code) != len(cell.rails) or set(code) - {"0", "1"}:
        raise ChargeError(f"{cell.name}: code {code!r} needs one bit 0 or 1 for each of {len(cell.rails)} rail pairs")
    found = {}
    for (true, false), bit in zip(cell.rails, code):
        found[true], found[false] = int(bit), 1 - int(bit)
    return found


# netlist

@dataclass
class Netlist:
    """A cell's subcircuit as ngspice reads it, with what the bench needs to know of its nodes."""
    text: str
    ports: tuple
    dynamic: dict = field(default_factory=dict)
    precharges: dict = field(default_factory=dict)


def subcircuit(text, name):
    """(lines before, header, body lines, lines after) of one subcircuit, '+' lines joined."""
    lines = re.sub(r"\n\+", " ", text).splitlines()
    start = next((index for index, line in enumerate(lines)
                  if re.match(rf"\.subckt\s+{re.escape(name)}\s", line, re.I)), None)
    if start is None:
        raise ChargeError(f"no subcircuit {name}")
    end = next((index for index in range(start + 1, len(lines)) if re.match(r"\.ends\b", lines[index], re.I)),
               None)
    if end is None:
        raise ChargeError(f"subcircuit {name} has no .ends")
    return lines[:start], lines[start], lines[start + 1:end], lines[end:]


def transistors(body):
    """(index, name, drain, gate, source, model) of the MOS lines of a body, CDL M or kit X cards."""
    found = []
    for index, line in enumerate(body):
        words = line.split()
        if line[:1].upper() in "MX" and len(words) > 5 and re.search(r"sg13_\w+_[np]mos", words[5], re.I):
            found.append((index, words[0], words[1], words[2], words[3], words[5].lower()))
    return found


def prepared(text, cell, wiring_ff=0.0, without=()):
    """The cell's subcircuit ready for a deck: kit instances, wiring on every node if asked, and the
    precharges of the nodes in `without` taken out."""
    _, header, body, _ = subcircuit(text, cell.name)
    ports = tuple(word for word in header.split()[2:] if "=" not in word)
    expected = {port.name for port in cell.ports}
    if set(ports) != expected or len(ports) != len(expected):
        raise ChargeError(f"{cell.name}: ports {' '.join(ports)} differ from the library's "
                          f"{' '.join(sorted(expected))}")
    outputs = [port.name for port in cell.outputs()]

    # precharges: pMOS gated by the precharge pin from VDD to a node
    devices = transistors(body)
    precharges = {}
    for index, name, drain, gate, source, model in devices:
        if gate == cell.precharge and "pmos" in model and "VDD" in (drain, source):
            node = source if drain == "VDD" else drain
            precharges.setdefault(node, []).append(index)

    # Each output is a dynamic node of its own, or the inverter of one named dyn_*.
    dynamic = {}
    for output in outputs:
        if output in precharges:
            dynamic[output] = output
            continue
        driving = sorted({gate for _, _, drain, gate, source, _ in devices
                          if output in (drain, source) and DYNAMIC_NODE.fullmatch(gate)})
        if len(driving) != 1:
            raise ChargeError(f"{cell.name}: output {output} is driven by dynamic nodes {driving or 'none'}, "
                              "expected one named dyn_*")
        dynamic[output] = driving[0]
    for output, node in dynamic.items():
        if node not in precharges:
            raise ChargeError(f"{cell.name}: dynamic node {node} of {output} has no precharge")
    inner = {node: indices for node, indices in precharges.items() if node not in dynamic.values()}

    unknown = sorted(set(without) - set(inner))
    if unknown:
        raise ChargeError(f"{cell.name}: no inner-node precharge on {' '.join(unknown)} "
                          f"(inner precharges: {' '.join(sorted(inner)) or 'none'})")
    dropped = {index for node in without for index in inner[node]}
    kept = [line for index, line in enumerate(body) if index not in dropped]

    # The kit's MOS models are subcircuits, so CDL M cards are called as X instances.
    kept = ["X" + line if line[:1].upper() == "M" else line for line in kept]
    if wiring_ff:
        nets = sorted({word for _, _, drain, gate, source, _ in transistors(kept) for word in (drain, gate, source)}
                      - set(SUPPLIES))
        kept += [f"Cwiring_{number} {net} VSS {wiring_ff:g}f" for number, net in enumerate(nets)]
    text = "\n".join([header] + kept + [f".ends {cell.name}"]) + "\n"
    return Netlist(text, ports, dynamic, {node: len(indices) for node, indices in inner.items()})


# stimulus

@dataclass(frozen=True)
class Plan:
    """One run: the walk of codes, which rail arrives late (or none), and how the inputs precharge."""
    cell: str
    late: str | None = None
    inputs: str = "low"
    static: tuple = ()
    margin_ps: float = 0.0
    late_ps: float = LATE * 1000

    def order(self, cell):
        return [codes(cell)[symbol] for symbol in walk(2 ** len(cell.rails))]


def period():
    return PRECHARGE + EVALUATE


def pe_edge(step):
    """Time in ns at which PE crosses half VDD in operation `step`."""
    return START + step * period() + PRECHARGE


def pwl(points):
    for (first, _), (second, _) in zip(points, points[1:]):
        if second <= first:
            raise ChargeError(f"PWL times must rise: {first:g} then {second:g}")
    return "PWL(" + " ".join(f"{time:.4f}n {value:g}" for time, value in points) + ")"


def waveforms(cell, plan, vdd):
    """{pin: PWL text} of PE and every rail for the plan's walk."""
    order = plan.order(cell)
    rail_pins = {name for pair in cell.rails for name in pair}
    free = [name for name in cell.inputs() if name not in rail_pins and name != cell.precharge]
    if free:
        raise ChargeError(f"{cell.name}: inputs {' '.join(free)} are neither rails nor the precharge pin")
    if plan.inputs not in ("low", "high"):
        raise ChargeError(f"inputs precharge low or high, not {plan.inputs!r}")
    if plan.late and plan.late not in rail_pins:
        raise ChargeError(f"{cell.name}: late rail {plan.late} is no rail of the cell")
    if plan.late and plan.inputs == "high":
        raise ChargeError("a rail that falls after PE leaves both rails high in evaluation, which is no legal code")
    static = set(plan.static)
    pairs = {pair[0].rsplit("_", 1)[0]: pair for pair in cell.rails}
    if static - set(pairs):
        raise ChargeError(f"{cell.name}: no rail pair {' '.join(sorted(static - set(pairs)))}")
    static_pins = {name for key in static for name in pairs[key]}
    if plan.late in static_pins:
        raise ChargeError(f"{plan.late} holds its code through precharge, so it cannot arrive late")

    # PE low through the first precharge. The rails of each operation fall before PE does, so that no
    # inner node is charged through the tree as the precharge starts. In the block they fall an inverter
    # after PE, which leaves less charge to share.
    pe = [(0.0, 0.0)]
    for step in range(len(order)):
        start, edge = START + step * period(), pe_edge(step)
        if step:
            pe += [(start + RAIL_RAMP, vdd), (start + RAIL_RAMP + PE_RAMP, 0.0)]
        pe += [(edge - PE_RAMP / 2, 0.0), (edge + PE_RAMP / 2, vdd)]
    stop = START + len(order) * period()
    pe.append((stop, vdd))
    found = {cell.precharge: pwl(pe)}

    # Rails arrive so that a rising one is at 75 % (a falling one at 25 %) of VDD when PE is at half,
    # or late after PE.
    precharged = 1.0 if plan.inputs == "high" else 0.0
    for pin in sorted(rail_pins):
        level = precharged if pin not in static_pins else float(levels(cell, order[0])[pin])
        points = [(0.0, level * vdd)]
        for step, code in enumerate(order):
            start, edge = START + step * period(), pe_edge(step)
            target = float(levels(cell, code)[pin])
            if pin in static_pins:
                if target != level:
                    settled = start + RAIL_RAMP + PE_RAMP
                    points += [(settled, level * vdd), (settled + RAIL_RAMP, target * vdd)]
                    level = target
                continue
            if level != precharged:
                points += [(start, level * vdd), (start + RAIL_RAMP, precharged * vdd)]
                level = precharged
            if target == level:
                continue
            arrive = edge + plan.late_ps / 1000 if pin == plan.late else edge - plan.margin_ps / 1000 - 0.75 * RAIL_RAMP
            points += [(arrive, level * vdd), (arrive + RAIL_RAMP, target * vdd)]
            level = target
        points.append((stop, level * vdd))
        found[pin] = pwl(points)
    return found, stop


def probes(netlist):
    """Names of the voltages the bench writes: each output and each dynamic node."""
    outputs = list(netlist.dynamic)
    nodes = sorted(set(netlist.dynamic.values()) - set(outputs))
    return outputs + [f"x1.{node}" for node in nodes]


def deck(cell, plan, corner, netlist, header=None):
    """The ngspice deck of one plan. `header` is the sign-off's corner header, else the kit's corner."""
    vdd = corner.vdd
    stimulus, stop = waveforms(cell, plan, vdd)
    title = f"late {plan.late}" if plan.late else ON_TIME
    lines = [f"* {cell.name} charge sharing, {corner.name}, {title}, inputs precharged {plan.inputs}"]
    if header:
        lines.append(f".include {header}")
    else:
        lines += [f".lib cornerMOSlv.lib {corner.models}", f".temp {corner.temp:g}"]
    lines += [".include cell.spice", ".option num_threads=1", ""]
    lines += [f"VVDD VDD 0 {vdd:g}", "VVSS VSS 0 0"]
    lines += [f"V{pin} {pin} 0 {text}" for pin, text in stimulus.items()]
    lines += [f"X1 {' '.join(netlist.ports)} {cell.name}"]
    lines += [f"Cload_{output} {output} 0 {OUTPUT_LOAD}" for output in netlist.dynamic] + [""]
    lines.append(f".tran 1p {stop:.4f}n 0 {MAX_STEP:g}n")

    # The control block ends in quit because batch mode otherwise runs the transient a second time.
    waves = " ".join(f"v({name})" for name in [cell.precharge] + probes(netlist))
    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7", "run",
              f"wrdata waves.txt {waves}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# waveforms and figures

def read_waves(path, names, stop):
    """{name: (times, volts)} from an ngspice wrdata file with one time column."""
    path = Path(path)
    if not path.is_file():
        raise ChargeError(f"{path}: ngspice wrote no waveforms")
    lines = path.read_text().splitlines()
    if not lines:
        raise ChargeError(f"{path}: no waveforms in an empty file")
    header = lines[0].split()
    expected = ["time"] + [f"v({name})" for name in names]
    if [word.lower() for word in header] != [word.lower() for word in expected]:
        raise ChargeError(f"{path}: columns {' '.join(header)}, expected {' '.join(expected)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        try:
            row = [float(word) for word in words]
        except ValueError as error:
            raise ChargeError(f"{path}:{number}: cannot read {line.strip()!r}") from error
        if len(row) != len(expected) or not all(math.isfinite(value) for value in row):
            raise ChargeError(f"{path}:{number}: cannot read {line.strip()!r}")
        if rows and row[0] < rows[-1][0]:
            raise ChargeError(f"{path}:{number}: time goes back")
        rows.append(row)
    if len(rows) < 2 or rows[-1][0] < stop * 1e-9 * (1 - 1e-6):
        end = rows[-1][0] if rows else 0.0
        raise ChargeError(f"{path}: waveforms end at {end * 1e9:.3f} ns, before the bench's {stop:.3f} ns")
    columns = list(zip(*rows))
    return {name: (columns[0], columns[index + 1]) for index, name in enumerate(names)}


@dataclass(frozen=True)
class Operation:
    """Figures of one operation of a walk, in shares of VDD."""
    first: str
    code: str
    droop: dict
    glitch: dict


def window(times, volts, begin, end):
    found = [volt for time, volt in zip(times, volts) if begin <= time < end]
    if not found:
        raise ChargeError(f"no sample between {begin * 1e9:.3f} and {end * 1e9:.3f} ns")
    return found


def operations(cell, plan, netlist, waves, vdd):
    """One Operation for every step of the walk after the first, which has no code before it."""
    order = plan.order(cell)
    found = []
    for step, code in enumerate(order):
        # The figures start with PE. Rails that come earlier share charge while the precharge still
        # holds the node, and only what is left of that dip by PE counts.
        begin = (pe_edge(step) - PE_RAMP) * 1e-9
        arrival = min(begin, (pe_edge(step) - plan.margin_ps / 1000 - RAIL_RAMP) * 1e-9)
        end = (START + (step + 1) * period()) * 1e-9
        values = dict(levels(cell, code), **{cell.precharge: 1})
        droop, glitch = {}, {}
        for output, node in netlist.dynamic.items():
            discharged = evaluate(output_function(cell, output), values) != (output == node)
            probe = output if output == node else f"x1.{node}"
            node_volts = window(*waves[probe], begin, end)
            output_volts = window(*waves[output], begin, end)
            where = f"step {step} code {code}"

            # the precharge must have restored the node before the rails arrive
            before = window(*waves[probe], arrival - PE_RAMP * 1e-9, arrival)
            if before[-1] < SETTLED * vdd:
                raise ChargeError(f"{where}: {node} is at {before[-1]:.3f} V as the rails arrive")
            if discharged:
                if node_volts[-1] > (1 - SETTLED) * vdd:
                    raise ChargeError(f"{where}: {node} must fall but ends at {node_volts[-1]:.3f} V")
                continue
            droop[node] = (vdd - min(node_volts)) / vdd
            if output != node:
                glitch[output] = max(output_volts) / vdd
        if step:
            found.append(Operation(order[step - 1], code, droop, glitch))
    return found


def output_function(cell, output):
    """The function of an output, read as 'the output is high in evaluation'."""
    for port in cell.outputs():
        if port.name == output:
            return port.function
    raise ChargeError(f"{cell.name} has no output {output}")


@dataclass(frozen=True)
class Worst:
    """The worst figure of one node or output, as a share of VDD, with the sequence that gives it."""
    value: float
    first: str
    code: str
    late: str | None
    corner: str


def worst(runs):
    """({node: Worst droop}, {output: Worst glitch}) over [(plan, corner name, operations)]; the first
    sequence wins a tie."""
    droop, glitch = {}, {}
    for plan, corner, measured in runs:
        for operation in measured:
            for table, figures in ((droop, operation.droop), (glitch, operation.glitch)):
                for name, value in figures.items():
                    if name not in table or value > table[name].value:
                        table[name] = Worst(value, operation.first, operation.code, plan.late, corner)
    if not droop:
        raise ChargeError("no operation left a dynamic node high")
    return droop, glitch


def cell_glitch(netlist, droop, glitch, partial=False):
    """The cell's figure in shares of VDD: the worst glitch of its outputs, where an output that is a
    dynamic node of its own glitches by its droop. A partial set of operations may leave outputs out."""
    figures = []
    for output, node in netlist.dynamic.items():
        table, name = (droop, node) if output == node else (glitch, output)
        if name not in table and partial:
            continue
        if name not in table:
            raise ChargeError(f"no operation kept {output} at its precharged level")
        figures.append(table[name].value)
    return max(figures)


# runs

@dataclass(frozen=True)
class Job:
    cell: str
    plan: Plan
    corner: Corner
    netlist: Path
    folder: Path
    wiring_ff: float = 0.0
    without: tuple = ()
    header: str | None = None
    cells_dir: Path | None = None


def run(job):
    cell = described(job.cell, job.cells_dir)
    netlist = prepared(read_netlist(job.netlist, cell), cell, job.wiring_ff, job.without)
    log = capacitance.run_ngspice(job.folder, {"cell.spice": netlist.text,
                                               "deck.sp": deck(cell, job.plan, job.corner, netlist, job.header)},
                                  ChargeError, TIMEOUT_S)
    error = re.search(r"^\s*Error.*$", log, re.M | re.I)
    if error:
        raise ChargeError(f"{job.folder}: ngspice reported '{error[0].strip()}'")
    names = [cell.precharge] + probes(netlist)
    stop = START + len(job.plan.order(cell)) * period()
    waves = read_waves(job.folder / "waves.txt", names, stop)
    found = operations(cell, job.plan, netlist, waves, job.corner.vdd)
    (job.folder / "waves.txt").unlink()
    return found


def read_netlist(path, cell):
    path = Path(path)
    if not path.is_file():
        raise ChargeError(f"no netlist {path} for {cell.name}")
    return path.read_text()


def plans(cell, inputs="low", static=(), margin_ps=0.0, late_ps=LATE * 1000, on_time=False):
    """The walk with every rail on time and, where inputs precharge low, one walk for each rail arriving
    late. A late rail leaves its pair at the spacer after PE, so only pairs whose legal term allows the
    spacer in evaluation get late walks."""
    static_pins = {name for pair in cell.rails if pair[0].rsplit("_", 1)[0] in static for name in pair}
    valid = capacitance.valid_only(cell)
    late = [None]
    if inputs == "low" and not on_time:
        late += [name for pair in cell.rails if pair not in valid for name in pair if name not in static_pins]
    return [Plan(cell.name, rail, inputs, tuple(static), margin_ps, late_ps) for rail in late]


def measure(jobs, workers=None):
    """[(job, operations)] in the order of `jobs`."""
    if not jobs:
        raise ChargeError("no runs")
    with Pool(max(1, min(workers or os.cpu_count(), len(jobs)))) as pool:
        found = pool.map(run, jobs, chunksize=1)
    return list(zip(jobs, found))


def percent(value):
    """A share as a percentage of two decimals, rounded up so that a figure just over a limit stays over."""
    return f"{math.ceil(round(value * 1e4, 6)) / 100:.2f}"


def sequence(entry):
    arrival = f"{entry.late} late" if entry.late else ON_TIME
    return f"{entry.first} then {entry.code}, {arrival}"


def report(cell, netlist, droop, glitch):
    """Lines of one cell's worst figures with their sequences."""
    rails = "".join(true.rsplit("_", 1)[0] for true, _ in cell.rails)
    rows = [f"{cell.name}: codes {rails}, worst over {', '.join(sorted({entry.corner for entry in droop.values()}))}"]
    for output, node in netlist.dynamic.items():
        if node not in droop:
            rows.append(f"  droop  {node:<8}      -    no operation kept it high")
            continue
        entry = droop[node]
        rows.append(f"  droop  {node:<8} {percent(entry.value):>6} %  {sequence(entry)}  {entry.corner}")
        if output != node and output in glitch:
            entry = glitch[output]
            rows.append(f"  glitch {output:<8} {percent(entry.value):>6} %  {sequence(entry)}  {entry.corner}")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m eddy_rows.charge",
        description="Worst droop of the dynamic nodes and glitch on the outputs of dynamic cells over charge-sharing "
                    "sequences.",
        epilog="With --signoff each cell is written as CELL, CELL:INPUTS or CELL:INPUTS:PAIRS. INPUTS is low or "
               "high, the level of the rails while the cell precharges, and the PAIRS, separated by commas, hold "
               "their code through precharge. A domino cell takes low unless told, and a dynamic cell must be told. "
               "The block's precharge conditions are csa_bit_dr:high:P (stages 3 and 4, fed by csa_bit_dr outputs) "
               "and csa_bit_ip_dr:low:P (stage 2, fed by domino outputs). Late-rail walks are run only for pairs "
               "whose legal term allows the spacer while PE is high.")
    parser.add_argument("cells", nargs="+", help="cells to run, with --signoff each with its condition")
    parser.add_argument("--netlist", type=Path,
                        help="netlist holding the cell (default: build/extracted/CELL.spice)")
    parser.add_argument("--cells-dir", type=Path, help="read the cells from this folder, not from cells/")
    parser.add_argument("--pair", nargs=2, metavar=("FIRST", "NEXT"),
                        help="report only the operations of code NEXT after code FIRST")
    parser.add_argument("--wiring", type=float, default=0.0,
                        help="fF of wiring added on every node, with --signoff too for a run on schematics")
    parser.add_argument("--inputs", choices=["low", "high"],
                        help="rails while precharging: low (after a domino stage, the default) or both high")
    parser.add_argument("--static", nargs="+", default=[],
                        help="rail pairs (by name, such as P) that hold their code through precharge")
    parser.add_argument("--margin-ps", type=float, nargs="+", default=[0.0],
                        help="inputs settled this long before PE, one set of runs for each margin")
    parser.add_argument("--on-time", action="store_true", help="only the walk in which every rail is on time")
    parser.add_argument("--without", nargs="+", default=[],
                        help="inner nodes whose precharge is taken out of a copy of the netlist")
    parser.add_argument("--each-precharge", action="store_true",
                        help="also run the cell without each inner-node precharge in turn")
    parser.add_argument("--corners", nargs="+", help="corner names (default: every corner)")
    parser.add_argument("--out", type=Path, default=RUNS, help="folder of the run folders")
    parser.add_argument("--table", type=Path, help="write the precharge table here")
    parser.add_argument("--report", type=Path, help="write the printed figures here too")
    parser.add_argument("--signoff", action="store_true",
                        help="run as the sign-off's bench, on SIGNOFF_NETLIST at SIGNOFF_CORNER, printing one "
                             "glitch_pct line a cell")
    parser.add_argument("-j", "--jobs", type=int, help="ngspice runs at a time (default: every core)")
    args = parser.parse_args(argv)

    try:
        if args.signoff:
            signoff_bench(args)
            return
        conditioned = [name for name in args.cells if ":" in name]
        if conditioned:
            raise ChargeError(f"a condition after the cell name ({conditioned[0]}) goes with --signoff, and "
                              "otherwise --inputs and --static give it")
        corners = chosen_corners(args.corners)
        variants = [tuple(args.without)]
        chosen = {name: described(name, args.cells_dir) for name in args.cells}
        jobs = []
        for name, cell in chosen.items():
            path = args.netlist or EXTRACTED / f"{name}.spice"
            netlist = prepared(read_netlist(path, cell), cell, args.wiring, args.without)
            cell_variants = variants + ([(node,) for node in sorted(netlist.precharges)] if args.each_precharge
                                        else [])
            for without in cell_variants:
                folder = args.out / name / ("without_" + "_".join(without) if without else "all")
                for corner, margin in itertools.product(corners, args.margin_ps):
                    for plan in plans(cell, args.inputs or "low", args.static, margin, on_time=args.on_time):
                        late = plan.late or "none"
                        place = folder / corner.name / (f"margin{margin:g}" if len(args.margin_ps) > 1 else "") / late
                        jobs.append(Job(name, plan, corner, path, place, args.wiring, without,
                                        cells_dir=args.cells_dir))
        results = measure(jobs, args.jobs)
        summarize(args, chosen, corners, results, argv)
    except (ChargeError, StageDelayError, LibraryError, capacitance.CapacitanceError) as error:
        sys.exit(f"charge: {error}")


def summarize(args, chosen, corners, results, argv):
    """Print the worst figures of each cell, variant and corner, and write the precharge table."""
    grouped = {}
    for job, measured in results:
        if args.pair:
            measured = [operation for operation in measured if [operation.first, operation.code] == args.pair]
        grouped.setdefault((job.cell, job.without, job.plan.margin_ps), {}).setdefault(job.corner.name, []).append(
            (job.plan, job.corner.name, measured))
    rows, table = [], []
    for (name, without, margin), by_corner in grouped.items():
        cell = chosen[name]
        path = args.netlist or EXTRACTED / f"{name}.spice"
        netlist = prepared(read_netlist(path, cell), cell, args.wiring, without)
        label = f"without the precharge of {' '.join(without)}" if without else "every precharge"
        if len(args.margin_ps) > 1 or margin:
            label += f", rails {margin:g} ps before PE"
        figures = []
        for corner, runs in by_corner.items():
            droop, glitch = worst(runs)
            rows += [f"{name}, {label}, {corner}"] + report(cell, netlist, droop, glitch)
            figures.append((cell_glitch(netlist, droop, glitch, partial=bool(args.pair)),
                            max(entry.value for entry in droop.values())))
        table.append((name, without, figures))
    print("\n".join(rows))
    if args.report:
        args.report.write_text(f"# Written by eddy_rows/charge.py. Re-run with: {command(argv)}\n"
                               + "\n".join(rows) + "\n")
    if args.table:
        args.table.write_text(precharge_table(table, [corner.name for corner in corners], argv))


def command(argv):
    return shlex.join(["python", "-m", "eddy_rows.charge"] + (sys.argv[1:] if argv is None else list(argv)))


def precharge_table(table, corner_names, argv):
    rows = [f"# Written by eddy_rows/charge.py. Re-run with: {command(argv)}",
            "# Worst output glitch and worst droop of a dynamic node that must stay high, in % of VDD, at each "
            "corner.",
            f"# A precharge may go where the glitch stays below {PLAN_LIMIT_PCT:g} % at every corner without it.",
            f"{'cell':<14} {'without':<10}" + "".join(f" {'glitch ' + name:>22} {'droop':>6}" for name in corner_names)
            + "  may go"]
    for name, without, figures in table:
        verdict = "" if not without else ("yes" if max(glitch for glitch, _ in figures) * 100 < PLAN_LIMIT_PCT
                                          else "no")
        rows.append(f"{name:<14} {' '.join(without) or '-':<10}"
                    + "".join(f" {percent(glitch):>22} {percent(droop):>6}" for glitch, droop in figures)
                    + f"  {verdict}".rstrip())
    return "\n".join(rows) + "\n"


def chosen_corners(names):
    corners = library_corners()
    if names:
        unknown = set(names) - {corner.name for corner in corners}
        if unknown:
            raise ChargeError(f"no corner {' '.join(sorted(unknown))}")
        corners = [corner for corner in corners if corner.name in names]
    return corners


def condition(word):
    """(cell name, inputs, static pairs) of a --signoff cell written CELL, CELL:INPUTS or CELL:INPUTS:PAIRS."""
    name, *given = word.split(":")
    if len(given) > 2 or any(not part for part in given):
        raise ChargeError(f"cannot read {word!r} as CELL, CELL:INPUTS or CELL:INPUTS:PAIRS")
    cell = library_cell(name)
    if not cell.precharged:
        raise ChargeError(f"{name} is no domino or dynamic cell")

    # A dynamic cell sits in stages whose inputs precharge low and in stages
    # whose inputs precharge high, so its condition is stated, never assumed.
    if not given and cell.role == "dynamic":
        raise ChargeError(f"{name} is a dynamic cell, so --signoff needs the level of its inputs while it "
                          f"precharges, as in {name}:high or {name}:low")
    inputs = given[0] if given else "low"
    if inputs not in ("low", "high"):
        raise ChargeError(f"{word}: inputs precharge low or high, not {inputs!r}")
    static = tuple(given[1].split(",")) if len(given) > 1 else ()
    if any(not pair for pair in static):
        raise ChargeError(f"cannot read the static pairs of {word!r}")
    return name, inputs, static


# options that --signoff takes in its cells' conditions, or not at all
NOT_WITH_SIGNOFF = ("netlist", "cells_dir", "pair", "inputs", "static", "on_time", "without", "each_precharge",
                    "corners", "table", "report")


def signoff_bench(args):
    """The sign-off's bench: every named cell at the sign-off's corner, one glitch_pct line a cell."""
    given = [f"--{name.replace('_', '-')}" for name in NOT_WITH_SIGNOFF if getattr(args, name)]
    if args.margin_ps != [0.0]:
        given.append("--margin-ps")
    if given:
        raise ChargeError(f"--signoff takes no {' '.join(given)}, because each cell carries its own condition")
    environment = {key: os.environ.get(f"SIGNOFF_{key}") for key in ("NETLIST", "HEADER", "DIR", "CORNER", "VDD")}
    missing = [f"SIGNOFF_{key}" for key, value in environment.items() if not value]
    if missing:
        raise ChargeError(f"--signoff needs {' '.join(missing)}")
    try:
        vdd = float(environment["VDD"])
    except ValueError as error:
        raise ChargeError(f"cannot read SIGNOFF_VDD={environment['VDD']}") from error
    corner = Corner(environment["CORNER"], "", vdd, float("nan"))
    folder = Path(environment["DIR"]).resolve()
    header = str(Path(environment["HEADER"]).resolve())
    path = Path(environment["NETLIST"]).resolve()

    # every cell and its walks are checked before the first run
    chosen = [condition(word) for word in args.cells]
    names = [name for name, _, _ in chosen]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise ChargeError(f"--signoff names {' '.join(twice)} twice")
    jobs, netlists = [], {}
    for name, inputs, static in chosen:
        cell = library_cell(name)
        netlists[name] = prepared(read_netlist(path, cell), cell, args.wiring)
        for plan in plans(cell, inputs, static):
            waveforms(cell, plan, vdd)
            jobs.append(Job(name, plan, corner, path, folder / name / (plan.late or "none"), args.wiring,
                            header=header))

    results = measure(jobs, args.jobs)
    for name, inputs, static in chosen:
        cell = library_cell(name)
        runs = [(job.plan, corner.name, measured) for job, measured in results if job.cell == name]
        droop, glitch = worst(runs)
        held = f", {' '.join(static)} static" if static else ""
        print(f"{name}, inputs {inputs} while precharging{held}")
        print("\n".join(report(cell, netlists[name], droop, glitch)))
        print(f"glitch_pct = {percent(cell_glitch(netlists[name], droop, glitch))}")


if __name__ == "__main__":
    main()
