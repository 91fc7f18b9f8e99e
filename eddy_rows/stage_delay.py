"""Evaluation delay of a domino or dynamic cell, from PE rising to each output that rises or falls, by ngspice."""
import argparse
import itertools
import math
import re
import shlex
import sys
from dataclasses import dataclass
from multiprocessing import Pool
from pathlib import Path

from eddy_rows import capacitance
from eddy_rows.library import (ROOT, Corner, LibraryError, cell as library_cell, corners as library_corners,
                               read_cell)

RUNS = ROOT / "build" / "char" / "stage_delay"
MOST_WORKERS = 4
TIMEOUT_S = 600

# bench timing in ns, with a linear PE ramp from 0 to VDD
PE_RISE = 1.0
PE_RAMP = 0.05
STOP = PE_RISE + 3.0
MAX_STEP = 0.002

# A dynamic cell's measured operation starts at LAST_RISE. Back to back, it
# follows one operation of the complementary code that starts at FIRST_RISE.
FIRST_RISE = 1.0
EVALUATE = 2.0
PRECHARGE = 1.0
LAST_RISE = FIRST_RISE + EVALUATE + PRECHARGE
LAST_STOP = LAST_RISE + 2.0
RAIL_RAMP = 0.06
REST_WINDOW = 0.5

# shares of VDD
RAIL_AT_PE = 0.25
FALLEN = 0.25
PRECHARGED = 0.9
SETTLED, BACK_TO_BACK = STARTS = ("settled", "back-to-back")

DYNAMIC_LOAD = "1f"
OUTPUT_LOAD = "3f"
DYNAMIC_NODE = re.compile(r"dyn_\w+", re.I)
VALUE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)", re.M)

# A dynamic cell's delay to 25 % of VDD after extraction may not exceed the
# static bit's (OpenSTA on the freely mapped full-adder bit), in ps.
FALL_BUDGET_PS = {"typ_1p20V_25C": 263, "slow_1p08V_125C": 404}


class StageDelayError(Exception):
    pass


@dataclass(frozen=True)
class Job:
    cell: str
    netlist: Path
    code: str
    corner: Corner
    folder: Path
    feet: int = 0
    start: str = ""
    cross: float = 0.0
    cells: Path = None


@dataclass(frozen=True)
class Evaluation:
    """One run of a dynamic cell: {output: (delay to 50 %, delay to 25 % of VDD)} of the falling
    outputs and {output: lowest level} of those that stay high."""
    delays: dict
    lowest: dict


@dataclass(frozen=True)
class Figure:
    value: float
    code: str
    start: str
    output: str


@dataclass(frozen=True)
class Falls:
    """Worst figures of one variant and corner over its codes and both starts."""
    fall50: Figure
    fall25: Figure
    fall25_by_start: dict
    lowest: Figure


def described(name, cells=None):
    """The library's cell, or the one in the folder CELLS/NAME for a cell outside the library."""
    return library_cell(name) if cells is None else read_cell(Path(cells) / name)


# codes and functions

def codes(cell):
    """Every valid code of the cell's rail pairs, one bit per pair in the order of `legal`."""
    return ["".join(bits) for bits in itertools.product("01", repeat=len(cell.rails))]


def levels(cell, code):
    """Input levels (0 or 1) in evaluation for one code."""
    if not cell.precharged:
        raise StageDelayError(f"{cell.name} is no domino cell or dynamic cell")
    rail_pins = {name for pair in cell.rails for name in pair}
    free = [name for name in cell.inputs() if name not in rail_pins and name != cell.precharge]
    if free:
        raise StageDelayError(f"{cell.name}: inputs {' '.join(free)} are neither rails nor the precharge pin")
    if len(code) != len(cell.rails) or set(code) - {"0", "1"}:
        raise StageDelayError(f"{cell.name}: code {code!r} needs one bit 0 or 1 for each of "
                              f"{len(cell.rails)} rail pairs")
    found = {cell.precharge: 1}
    for (true, false), bit in zip(cell.rails, code):
        found[true], found[false] = int(bit), 1 - int(bit)
    return found


def evaluate(expression, values):
    if not re.fullmatch(r"[\w\s!&|()]*", expression):
        raise StageDelayError(f"cannot read the function {expression!r}")
    python = expression.replace("!", " not ").replace("&", " and ").replace("|", " or ")
    return bool(eval(python, {"__builtins__": {}}, dict(values)))


def rising(cell, code):
    """{output: True if it rises in evaluation} for one code."""
    values = levels(cell, code)
    return {port.name: evaluate(port.function, values) for port in cell.outputs()}


def falling(cell, code):
    """{output: True if its node is discharged in evaluation} for one code of a dynamic cell."""
    if cell.role != "dynamic":
        raise StageDelayError(f"{cell.name} is no dynamic cell")
    values = levels(cell, code)
    return {port.name: not evaluate(port.function, values) for port in cell.outputs()}


def complement(code):
    return code.translate(str.maketrans("01", "10"))


# netlist and deck

def parallel(line, other):
    """True if two MOS lines are the same device between the same nodes, drain and source either way."""
    def terms(words):
        return (frozenset((words[1].lower(), words[3].lower())), words[2].lower(), words[4].lower(),
                words[5].lower(), sorted(word.lower() for word in words[6:]))
    return terms(line.split()) == terms(other.split())


def foot_copies(body, cell, feet):
    """The body with its foot (the nMOS gated by the precharge pin) repeated `feet` times."""
    feet_found = [index for index, line in enumerate(body)
                  if line[:1].upper() in "MX" and len(line.split()) > 5
                  and line.split()[2].lower() == cell.precharge.lower() and "nmos" in line.split()[5].lower()]

    # A dynamic cell may come with its foot already split into parallel
    # copies, which are merged into the first before it is repeated. A domino
    # cell still needs exactly one foot.
    if cell.role == "dynamic" and len(feet_found) > 1 and all(
            parallel(body[feet_found[0]], body[index]) for index in feet_found[1:]):
        body = [line for index, line in enumerate(body) if index not in feet_found[1:]]
        feet_found = feet_found[:1]
    if len(feet_found) != 1:
        raise StageDelayError(f"{cell.name}: {len(feet_found)} nMOS with gate {cell.precharge}, "
                              f"so there is no single foot to repeat")
    index = feet_found[0]
    name, rest = body[index].split(None, 1)
    copies = [body[index]] + [f"{name}{number} {rest}" for number in range(2, feet + 1)]
    return body[:index] + copies + body[index + 1:]


def cross_widths(body, cell, width):
    """The body with every cross-coupled pMOS (gate on one output, drain or source on another) at
    `width` um."""
    outputs = {port.name.lower() for port in cell.outputs()}
    changed = list(body)
    found = 0
    for index, line in enumerate(body):
        words = line.split()
        if line[:1].upper() not in "MX" or len(words) <= 5 or "pmos" not in words[5].lower():
            continue
        drain, gate, source = (word.lower() for word in words[1:4])
        if gate not in outputs or not {drain, source} & (outputs - {gate}):
            continue
        if not re.search(r"\bw=\S+", line, re.I):
            raise StageDelayError(f"{cell.name}: cross-coupled pMOS {words[0]} has no w=")
        changed[index] = re.sub(r"\bw=\S+", f"w={width:g}u", line, flags=re.I)
        found += 1
    if not found:
        raise StageDelayError(f"{cell.name} has no cross-coupled pMOS, gated by one output and driving another")
    return changed


def prepared(text, cell, feet=0, cross=0.0):
    """(netlist text for ngspice, dynamic nodes) with the loads of the dynamic nodes inside the cell."""
    lines = re.sub(r"\n\+", " ", text).splitlines()
    start = next((index for index, line in enumerate(lines)
                  if re.match(rf"\.subckt\s+{re.escape(cell.name)}\s", line, re.I)), None)
    if start is None:
        raise StageDelayError(f"no subcircuit {cell.name}")
    end = next((index for index in range(start + 1, len(lines)) if re.match(r"\.ends\b", lines[index], re.I)),
               None)
    if end is None:
        raise StageDelayError(f"subcircuit {cell.name} has no .ends")
    body = lines[start + 1:end]
    if feet:
        body = foot_copies(body, cell, feet)
    if cross:
        body = cross_widths(body, cell, cross)

    # The kit's MOS models are subcircuits, so CDL M cards are called as X instances.
    body = ["X" + line if line[:1].upper() == "M" else line for line in body]

    # The outputs of a dynamic cell are its dynamic nodes, so each carries
    # the node's load here and the output load in the deck.
    if cell.role == "dynamic":
        nodes = sorted(port.name for port in cell.outputs())

        # An extractor that loses an output's label leaves the port on no
        # device, and its load would then hang on a net of its own.
        joined = {word.lower() for line in body if line[:1].upper() == "X" and len(line.split()) > 5
                  for word in (line.split()[1], line.split()[3])}
        unjoined = [node for node in nodes if node.lower() not in joined]
        if unjoined:
            raise StageDelayError(f"{cell.name}: outputs {' '.join(unjoined)} are the drain or source of no "
                                  "transistor")
        loads = [f"Cload_{node} {node} VSS {DYNAMIC_LOAD}" for node in nodes]
        return "\n".join(lines[:start + 1] + body + loads + lines[end:]) + "\n", nodes

    nodes = sorted({word for line in body if not line.startswith("*")
                    for word in line.split()[1:] if DYNAMIC_NODE.fullmatch(word)})
    if not nodes:
        raise StageDelayError(f"{cell.name} has no dynamic node named dyn_*")

    # Every output needs its own dyn_* node. An extractor that loses a label
    # names the node a_..., and that node would go without its load.
    if len(nodes) != len(cell.outputs()):
        raise StageDelayError(f"{cell.name}: dynamic nodes {' '.join(nodes)} do not match its "
                              f"{len(cell.outputs())} outputs")
    loads = [f"Cload_{node} {node} VSS {DYNAMIC_LOAD}" for node in nodes]
    return "\n".join(lines[:start + 1] + body + loads + lines[end:]) + "\n", nodes


def deck_head(job, title):
    return [f"* {job.cell} {title}", f".lib cornerMOSlv.lib {job.corner.models}", ".include cell.spice",
            f".temp {job.corner.temp:g}", ".option num_threads=1", ""]


def deck(job, ports):
    cell = described(job.cell, job.cells)
    if cell.role == "dynamic":
        return falling_deck(job, cell, ports)
    vdd = job.corner.vdd
    outputs = [port.name for port in cell.outputs()]
    lines = deck_head(job, f"evaluation delay, {job.corner.name}, code {job.code}")

    # supplies, held inputs and PE
    lines += [f"VVDD VDD 0 {vdd:g}", "VVSS VSS 0 0"]
    lines += [f"V{name} {name} 0 {vdd * level:g}" for name, level in levels(cell, job.code).items()
              if name != cell.precharge]
    lines.append(f"V{cell.precharge} {cell.precharge} 0 "
                 f"PWL(0 0 {PE_RISE:g}n 0 {PE_RISE + PE_RAMP:g}n {vdd:g})")
    lines += [f"X1 {' '.join(ports)} {job.cell}"]
    lines += [f"Cload_{name} {name} 0 {OUTPUT_LOAD}" for name in outputs] + [""]

    # delay of the rising outputs, peaks of the others, and every output in precharge
    half = vdd / 2
    lines.append(f".tran 1p {STOP:g}n 0 {MAX_STEP:g}n")
    for name, rises in rising(cell, job.code).items():
        if rises:
            lines.append(f".measure tran delay_{name.lower()} trig v({cell.precharge}) val={half:g} rise=1 "
                         f"targ v({name}) val={half:g} rise=1")
        else:
            lines.append(f".measure tran peak_{name.lower()} max v({name}) from={PE_RISE:g}n to={STOP:g}n")
        lines.append(f".measure tran rest_{name.lower()} max v({name}) from=0 to={PE_RISE:g}n")

    # waveforms for a second look at the crossings. The control block ends in
    # quit because batch mode otherwise runs the whole transient a second time.
    waves = " ".join(f"v({name})" for name in [cell.precharge] + outputs)
    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=9", "run",
              f"wrdata waves.txt {waves}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def pwl(points):
    return "PWL(" + " ".join(f"{time:.6g}{'n' if time else ''} {volts:.6g}" for time, volts in points) + ")"


def operation(pin, rise, rails, vdd):
    """{pin: [(ns, V)]} edges of one operation whose PE starts rising at `rise`. The falling `rails`
    are at RAIL_AT_PE of VDD as PE crosses half of VDD, as behind a tap with zero margin."""
    rail_start = rise + PE_RAMP / 2 - (1 - RAIL_AT_PE) * RAIL_RAMP
    edges = {name: [(rail_start, vdd), (rail_start + RAIL_RAMP, 0.0)] for name in rails}
    edges[pin] = [(rise, 0.0), (rise + PE_RAMP, vdd)]
    return edges


def input_waves(cell, code, start, vdd):
    """{pin: [(ns, V)]} of PE and every rail, starting from a settled precharge with every rail high."""
    if start not in STARTS:
        raise StageDelayError(f"start {start!r} is none of {', '.join(STARTS)}")
    pins = [name for pair in cell.rails for name in pair]
    waves = {name: [(0.0, vdd)] for name in pins}
    waves[cell.precharge] = [(0.0, 0.0)]

    # one operation of the complementary code, then both rails high again as PE falls
    if start == BACK_TO_BACK:
        rails = [name for name, level in levels(cell, complement(code)).items() if name in pins and not level]
        for name, edges in operation(cell.precharge, FIRST_RISE, rails, vdd).items():
            waves[name] += edges
        fall = FIRST_RISE + EVALUATE
        waves[cell.precharge] += [(fall, vdd), (fall + PE_RAMP, 0.0)]
        for name in rails:
            waves[name] += [(fall, 0.0), (fall + RAIL_RAMP, vdd)]

    # the measured operation
    rails = [name for name, level in levels(cell, code).items() if name in pins and not level]
    for name, edges in operation(cell.precharge, LAST_RISE, rails, vdd).items():
        waves[name] += edges
    return waves


def falling_deck(job, cell, ports):
    vdd = job.corner.vdd
    outputs = [port.name for port in cell.outputs()]
    lines = deck_head(job, f"delay to the falling outputs, {job.corner.name}, code {job.code}, {job.start}")

    # The transient starts from the operating point with PE low and every
    # rail high, which is the settled precharge that stages 3 and 4 see.
    lines += [f"VVDD VDD 0 {vdd:g}", "VVSS VSS 0 0"]
    for name, points in input_waves(cell, job.code, job.start, vdd).items():
        lines.append(f"V{name} {name} 0 {pwl(points)}")
    lines += [f"X1 {' '.join(ports)} {job.cell}"]
    lines += [f"Cload_{name} {name} 0 {OUTPUT_LOAD}" for name in outputs] + [""]

    # Delays to the falling outputs, the lowest level of the others, and every
    # output before PE rises. TD keeps the first operation out of the search.
    half, window = vdd / 2, LAST_RISE - REST_WINDOW
    lines.append(f".tran 1p {LAST_STOP:g}n 0 {MAX_STEP:g}n")
    for name, falls in falling(cell, job.code).items():
        key = name.lower()
        if falls:
            for label, level in (("fall50", half), ("fall25", FALLEN * vdd)):
                lines.append(f".measure tran {label}_{key} trig v({cell.precharge}) val={half:g} td={window:g}n "
                             f"rise=1 targ v({name}) val={level:g} td={window:g}n fall=1")
        else:
            lines.append(f".measure tran low_{key} min v({name}) from={LAST_RISE:g}n to={LAST_STOP:g}n")
        lines.append(f".measure tran rest_{key} min v({name}) from={window:g}n to={LAST_RISE:g}n")
    if job.start == BACK_TO_BACK:
        for name, falls in falling(cell, complement(job.code)).items():
            if falls:
                lines.append(f".measure tran first_{name.lower()} min v({name}) from={FIRST_RISE:g}n "
                             f"to={FIRST_RISE + EVALUATE:g}n")

    waves = " ".join(f"v({name})" for name in [cell.precharge] + [name for pair in cell.rails for name in pair]
                     + outputs)
    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=9", "run",
              f"wrdata waves.txt {waves}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# results

def values(log, names, where):
    """{name: value} of the named measurements in an ngspice log."""
    errors = [line.strip() for line in log.splitlines() if re.match(r"\s*error", line, re.I)]
    failed = {name for name in names for line in errors if re.search(rf"\b{name}\b", line, re.I)}
    others = [line for line in errors if not any(re.search(rf"\b{name}\b", line, re.I) for name in names)]
    if others:
        raise StageDelayError(f"{where}: ngspice reported '{others[0]}'")
    found = {}
    for name, text in VALUE.findall(log):
        if name.lower() in names:
            try:
                found[name.lower()] = float(text)
            except ValueError as error:
                raise StageDelayError(f"{where}: cannot read {name} = {text}") from error
            if not math.isfinite(found[name.lower()]):
                raise StageDelayError(f"{where}: cannot read {name} = {text}")
    missing = [name for name in names if name not in found]
    crossings = {"delay": "rose through half VDD", "fall50": "fell through half VDD",
                 "fall25": f"fell to {FALLEN * 100:g} % of VDD"}
    never = [name for name in missing if name in failed and name.split("_")[0] in crossings]
    if never:
        label, output = never[0].split("_", 1)
        raise StageDelayError(f"{where}: {output.upper()} never {crossings[label]}")
    if missing:
        raise StageDelayError(f"{where}: ngspice gave no {' or '.join(missing)}")
    return found


def delays(log, cell, code, vdd, where):
    """{output: delay in s} of the outputs that rise under `code`, after checking that the others stay low."""
    expected = rising(cell, code)
    names = [f"rest_{name.lower()}" for name in expected]
    names += [f"{'delay' if rises else 'peak'}_{name.lower()}" for name, rises in expected.items()]
    found = values(log, names, where)

    result = {}
    for name, rises in expected.items():
        key = name.lower()
        if found[f"rest_{key}"] >= vdd / 2:
            raise StageDelayError(f"{where}: {name} is above half VDD before {cell.precharge} rises")
        if not rises and found[f"peak_{key}"] >= vdd / 2:
            raise StageDelayError(f"{where}: {name} rose to {found[f'peak_{key}']:.3f} V but must stay low "
                                  f"for code {code}")
        if rises:
            if found[f"delay_{key}"] <= 0:
                raise StageDelayError(f"{where}: {name} delay {found[f'delay_{key}']:.3g} s is not positive")
            result[name] = found[f"delay_{key}"]
    return result


def falls(log, cell, code, start, vdd, where):
    """Evaluation of one run of a dynamic cell, after checking every output before PE rises, the
    outputs that must stay high and, back to back, the first operation."""
    if start not in STARTS:
        raise StageDelayError(f"start {start!r} is none of {', '.join(STARTS)}")
    expected = falling(cell, code)
    names = [f"rest_{name.lower()}" for name in expected]
    for name, fall in expected.items():
        names += [f"fall50_{name.lower()}", f"fall25_{name.lower()}"] if fall else [f"low_{name.lower()}"]
    first = [name for name, fall in falling(cell, complement(code)).items() if fall] if start == BACK_TO_BACK else []
    names += [f"first_{name.lower()}" for name in first]
    found = values(log, names, where)

    for name in first:
        if found[f"first_{name.lower()}"] >= FALLEN * vdd:
            raise StageDelayError(f"{where}: {name} stayed at {found[f'first_{name.lower()}']:.3f} V in the first "
                                  f"operation (code {complement(code)}), so the run is not back to back")
    delays, lowest = {}, {}
    for name, fall in expected.items():
        key = name.lower()
        if found[f"rest_{key}"] <= PRECHARGED * vdd:
            raise StageDelayError(f"{where}: {name} is at {found[f'rest_{key}']:.3f} V before {cell.precharge} "
                                  f"rises, not above {PRECHARGED * 100:g} % of VDD")
        if not fall:
            if found[f"low_{key}"] <= vdd / 2:
                raise StageDelayError(f"{where}: {name} fell to {found[f'low_{key}']:.3f} V but must stay high "
                                      f"for code {code}")
            lowest[name] = found[f"low_{key}"]
            continue
        pair = (found[f"fall50_{key}"], found[f"fall25_{key}"])
        if min(pair) <= 0:
            raise StageDelayError(f"{where}: {name} delay {min(pair):.3g} s is not positive")
        delays[name] = pair
    return Evaluation(delays, lowest)


def worst_falls(measured):
    """Falls from {(code, start): Evaluation}. Each code needs a run from both starts, and the
    worse of the two is its figure. A tie goes to the lower code, then to the settled start."""
    if not measured:
        raise StageDelayError("no runs to take the delay from")
    unknown = sorted({start for _, start in measured} - set(STARTS))
    if unknown:
        raise StageDelayError(f"start {unknown[0]!r} is none of {', '.join(STARTS)}")
    for code in sorted({code for code, _ in measured}):
        for start in STARTS:
            if (code, start) not in measured:
                raise StageDelayError(f"code {code} has no {start} run")

    def worse(found, value, code, start, output, lower=False):
        if found is None or (value < found.value if lower else value > found.value):
            return Figure(value, code, start, output)
        return found

    fall50 = fall25 = lowest = None
    by_start = dict.fromkeys(STARTS)
    for code, start in sorted(measured, key=lambda key: (key[0], STARTS.index(key[1]))):
        evaluation = measured[(code, start)]
        for output, (half, quarter) in sorted(evaluation.delays.items()):
            fall50 = worse(fall50, half, code, start, output)
            fall25 = worse(fall25, quarter, code, start, output)
            by_start[start] = worse(by_start[start], quarter, code, start, output)
        for output, level in sorted(evaluation.lowest.items()):
            lowest = worse(lowest, level, code, start, output, lower=True)
    if fall25 is None:
        raise StageDelayError("no output fell in any run")
    if lowest is None:
        raise StageDelayError("no output stayed high in any run")
    return Falls(fall50, fall25, by_start, lowest)


def worst(measured):
    """{output: (largest delay, its code)} from {code: {output: delay}}; the first code wins a tie."""
    if not measured:
        raise StageDelayError("no runs to take the delay from")
    found = {}
    for code, outputs in measured.items():
        for name, delay in outputs.items():
            if name not in found or delay > found[name][0]:
                found[name] = (delay, code)
    if not found:
        raise StageDelayError("no output rose in any run")
    return found


# runs

def netlist_ports(netlist, cell):
    if not Path(netlist).is_file():
        raise StageDelayError(f"no netlist {netlist} for {cell.name}")
    try:
        return capacitance.subckt_ports(netlist, cell)
    except capacitance.CapacitanceError as error:
        raise StageDelayError(str(error)) from error


def parasitics(netlist, cell):
    """Refuse an extracted netlist whose subcircuit holds no capacitor, as a schematic given in its place would."""
    text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    body = re.search(rf"^\.subckt\s+{re.escape(cell.name)}\s.*?^\.ends\b", text, re.M | re.I | re.S)
    if not body or not re.search(r"^C\S*\s", body[0], re.M | re.I):
        raise StageDelayError(f"{netlist}: subcircuit {cell.name} holds no capacitor, so it is no extracted netlist")


def run(job):
    """{output: delay in s} of one job, or its Evaluation for a dynamic cell."""
    cell = described(job.cell, job.cells)
    ports = netlist_ports(job.netlist, cell)
    netlist, _ = prepared(job.netlist.read_text(), cell, job.feet, job.cross)
    log = capacitance.run_ngspice(job.folder, {"cell.spice": netlist, "deck.sp": deck(job, ports)},
                                  StageDelayError, TIMEOUT_S)
    if cell.role == "dynamic":
        return falls(log, cell, job.code, job.start, job.corner.vdd, job.folder)
    return delays(log, cell, job.code, job.corner.vdd, job.folder)


def checked_codes(cell, netlist, selected):
    """The codes to run, after checking the netlist's ports and every code."""
    netlist_ports(netlist, cell)
    chosen = list(selected or codes(cell))
    for code in chosen:
        levels(cell, code)
    return chosen


def plan(name, netlist, corners, selected=None, feet=(0,), out=RUNS, cells=None):
    cell = described(name, cells)
    netlist = Path(netlist)
    chosen = checked_codes(cell, netlist, selected)
    found = []
    for count in feet:
        variant = Path(out) / f"foot{count}" if count else Path(out)
        for corner in corners:
            found += [Job(name, netlist, code, corner, variant / corner.name / code, count, cells=cells)
                      for code in chosen]
    return found


def measure(name, netlist, corners, selected=None, feet=(0,), out=RUNS, workers=MOST_WORKERS, cells=None):
    """{(feet, corner name): {output: (worst delay in s, code)}}."""
    planned = plan(name, netlist, corners, selected, feet, out, cells)
    with Pool(max(1, min(workers, MOST_WORKERS))) as pool:
        measured = pool.map(run, planned, chunksize=1)
    grouped = {}
    for job, result in zip(planned, measured):
        grouped.setdefault((job.feet, job.corner.name), {})[job.code] = result
    return {key: worst(results) for key, results in grouped.items()}


def plan_falls(name, netlist, corners, selected=None, feet=(0,), crosses=(0.0,), out=RUNS, cells=None):
    """Jobs of a dynamic cell, one folder a run in OUT[/footN][/crossW]/CORNER/CODE/START."""
    cell = described(name, cells)
    if cell.role != "dynamic":
        raise StageDelayError(f"{name} is no dynamic cell")
    netlist = Path(netlist)
    chosen = checked_codes(cell, netlist, selected)
    found = []
    for count in feet:
        for width in crosses:
            prepared(netlist.read_text(), cell, count, width)
            variant = Path(out) / f"foot{count}" if count else Path(out)
            variant = variant / f"cross{width:g}" if width else variant
            found += [Job(name, netlist, code, corner, variant / corner.name / code / start, count, start, width,
                          cells)
                      for corner in corners for code in chosen for start in STARTS]
    return found


def measure_falls(name, netlist, corners, selected=None, feet=(0,), crosses=(0.0,), out=RUNS,
                  workers=MOST_WORKERS, cells=None):
    """{(feet, cross width, corner name): Falls}."""
    planned = plan_falls(name, netlist, corners, selected, feet, crosses, out, cells)
    with Pool(max(1, min(workers, MOST_WORKERS))) as pool:
        measured = pool.map(run, planned, chunksize=1)
    grouped = {}
    for job, result in zip(planned, measured):
        grouped.setdefault((job.feet, job.cross, job.corner.name), {})[(job.code, job.start)] = result
    return {key: worst_falls(results) for key, results in grouped.items()}


# reports

def table(cell, results):
    rails = "".join(true.split("_")[0] for true, _ in cell.rails)
    rows = [f"{'corner':<18} {'output':<6} {'worst ps':>8}  {rails}"]
    for (_, corner), outputs in results.items():
        for name in [port.name for port in cell.outputs()]:
            if name in outputs:
                delay, code = outputs[name]
                rows.append(f"{corner:<18} {name:<6} {delay * 1e12:8.1f}  {code}")
    return "\n".join(rows) + "\n"


def study(cell, results, command, netlist, selected):
    rails = "".join(true.split("_")[0] for true, _ in cell.rails)
    rows = [f"# Written by eddy_rows/stage_delay.py. Re-run with: {command}",
            f"# Netlist {netlist}, codes {' '.join(selected or codes(cell))}, {DYNAMIC_LOAD[:-1]} fF on each dyn_* node, "
            f"{OUTPUT_LOAD[:-1]} fF on each output, linear PE ramp of {PE_RAMP * 1000:g} ps.",
            "# Each foot copy is a separate instance whose diffusion the models estimate alone, "
            "so a drain shared in the layout is not credited.",
            f"{'foot devices':<12} {'corner':<18} {'worst ps':>8}  {'output':<6} {rails}"]
    for (feet, corner), outputs in results.items():
        name, (delay, code) = max(outputs.items(), key=lambda item: item[1][0])
        rows.append(f"{feet:<12} {corner:<18} {delay * 1e12:8.1f}  {name:<6} {code}")
    return "\n".join(rows) + "\n"


def fall_notes(cell, command, sources, selected, extracted=False):
    rails = "".join(true.split("_")[0] for true, _ in cell.rails)
    load = int(DYNAMIC_LOAD[:-1]) + int(OUTPUT_LOAD[:-1])
    added = (" On an extracted netlist the dynamic-node load is added to the parasitics, because the design review "
             "gives the load per node.") if extracted else ""
    return [f"# Written by eddy_rows/stage_delay.py. Re-run with: {command}",
            f"# {sources}, codes {rails} {' '.join(selected or codes(cell))}.",
            f"# The outputs are the dynamic nodes, so each carries {DYNAMIC_LOAD[:-1]} fF as a dynamic node and "
            f"{OUTPUT_LOAD[:-1]} fF as an output, {load} fF in all.{added}",
            f"# Delays run from PE at half VDD (linear ramp of {PE_RAMP * 1000:g} ps) to the falling output at "
            f"50 % and {FALLEN * 100:g} % of VDD.",
            f"# The falling rails ramp down linearly in {RAIL_RAMP * 1000:g} ps and are at {RAIL_AT_PE * 100:g} % "
            "of VDD as PE crosses half VDD.",
            "# A settled run starts from the operating point with PE low and both rails of every pair high.",
            f"# A back-to-back run follows one operation of the complementary code and {PRECHARGE:g} ns of "
            "precharge, in which the rails return high as PE falls.",
            "# Each figure is the worst over the codes and both starts, unless its heading names the start, "
            f"with the code ({rails}), output and start that give it.",
            "# lowest high is the lowest level of an output that must stay high."]


def fall_table(cell, keys, results):
    """Aligned lines of Falls, one row for each entry of `results`, whose keys are the first columns
    under the headings `keys`."""
    rails = "".join(true.split("_")[0] for true, _ in cell.rails)
    heading = list(keys) + ["50 % ps", rails, "output", "start", "25 % ps", rails, "output", "start"] + \
        [item for start in STARTS for item in (f"{start} 25 % ps", rails)] + ["lowest high V", rails, "output", "start"]
    numbers = {len(keys) + offset for offset in (0, 4, 8, 10, 12)}

    def delay(figure):
        return [f"{figure.value * 1e12:.1f}", figure.code, figure.output, figure.start]

    rows = [heading]
    for key, found in results:
        by_start = [item for start in STARTS for item in (f"{found.fall25_by_start[start].value * 1e12:.1f}",
                                                           found.fall25_by_start[start].code)]
        lowest = found.lowest
        rows.append(list(key) + delay(found.fall50) + delay(found.fall25) + by_start
                    + [f"{lowest.value:.3f}", lowest.code, lowest.output, lowest.start])
    widths = [max(len(row[column]) for row in rows) for column in range(len(heading))]
    return ["  ".join(word.rjust(width) if column in numbers else word.ljust(width)
                      for column, (word, width) in enumerate(zip(row, widths))).rstrip() for row in rows]


def fall_study(cell, results, command, netlist, selected):
    """Worst falling delays of a dynamic cell for each variant and corner of `results`."""
    if not results:
        raise StageDelayError("no results to write")
    notes = fall_notes(cell, command, f"Netlist {netlist}", selected)
    notes.append("# Each foot copy is a separate instance whose diffusion the models estimate alone, "
                 "so a drain shared in the layout is not credited.")
    rows = [((str(feet or "-"), f"{cross:.2f}" if cross else "-", corner), found)
            for (feet, cross, corner), found in results.items()]
    return "\n".join(notes + fall_table(cell, ("foot", "cross um", "corner"), rows)) + "\n"


def tenths_up(seconds):
    """A delay in ps rounded up to 0.1 ps, so that a figure past a budget is printed past it."""
    return math.ceil(round(seconds * 1e13, 6)) / 10


def fall_summary(cell, results, command, netlists, selected):
    """Worst falling delays of a dynamic cell, one row for each (netlist kind, corner) of `results`,
    and the extracted delay to 25 % of VDD against its budget at every corner of the budget."""
    if not results:
        raise StageDelayError("no results to summarize")
    unknown = sorted({corner for _, corner in results} - set(FALL_BUDGET_PS))
    if unknown:
        raise StageDelayError(f"no stage-delay budget for corner {' '.join(unknown)}")
    sources = "Netlists: " + ", ".join(f"{kind} {path}" for kind, path in netlists.items())
    notes = fall_notes(cell, command, sources, selected, extracted=True)
    notes.append(f"# The budget is the static bit's delay to {FALLEN * 100:g} % of VDD after extraction, and its line "
                 "gives the extracted figure rounded up to 0.1 ps.")
    lines = notes + fall_table(cell, ("netlist", "corner"), [(key, found) for key, found in results.items()])

    width = max(len(name) for name in FALL_BUDGET_PS)
    for corner, budget in FALL_BUDGET_PS.items():
        found = results.get(("extracted", corner))
        if found is None:
            lines.append(f"budget  {corner:<{width}}  at most {budget} ps, not measured after extraction, missed")
            continue
        value = tenths_up(found.fall25.value)
        verdict = "met" if value <= budget else "missed"
        lines.append(f"budget  {corner:<{width}}  at most {budget} ps, extracted {value:.1f} ps "
                     f"({found.fall25.code} {found.fall25.output} {found.fall25.start}), {verdict}")
    return "\n".join(lines) + "\n"


def summary(cell, results, command, netlists, selected):
    """Worst delay of each output and of the cell, one column for each (netlist kind, corner) of `results`."""
    if not results:
        raise StageDelayError("no results to summarize")
    outputs = [port.name for port in cell.outputs()]
    for (kind, corner), found in results.items():
        missing = [name for name in outputs if name not in found]
        if missing:
            raise StageDelayError(f"{kind} {corner}: no delay of {' '.join(missing)}")

    rails = "".join(true.split("_")[0] for true, _ in cell.rails)
    sources = ", ".join(f"{kind} {path}" for kind, path in netlists.items())
    rows = [f"# Written by eddy_rows/stage_delay.py. Re-run with: {command}",
            f"# Netlists: {sources}.",
            f"# Codes {rails}: {' '.join(selected or codes(cell))}.",
            f"# Loads: {DYNAMIC_LOAD[:-1]} fF on each dyn_* node, added to the parasitics of an extracted netlist "
            f"because the design review gives the load per node, and {OUTPUT_LOAD[:-1]} fF on each output.",
            f"# Each entry is the worst delay in ps over the codes, from PE to the rising output at half VDD "
            f"with a linear PE ramp of {PE_RAMP * 1000:g} ps, and the code ({rails}) that gives it.",
            "# The precharge edge and the falling outputs were not measured.",
            f"{'output':<8}" + "".join(f"{kind:<18}" for kind, _ in results).rstrip(),
            f"{'':<8}" + "".join(f"{corner:<18}" for _, corner in results).rstrip()]
    for name in outputs:
        cells = [f"{found[name][0] * 1e12:7.1f} {found[name][1]}" for found in results.values()]
        rows.append(f"{name:<8}" + "".join(f"{text:<18}" for text in cells).rstrip())
    cells = []
    for found in results.values():
        name = max(outputs, key=lambda output: found[output][0])
        cells.append(f"{found[name][0] * 1e12:7.1f} {found[name][1]} {name}")
    rows.append(f"{'worst':<8}" + "".join(f"{text:<18}" for text in cells).rstrip())
    return "\n".join(rows) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m eddy_rows.stage_delay",
                                     description="Worst delay from PE rising to each rising output of a domino "
                                                 "cell, or to each falling output of a dynamic cell, over its "
                                                 "codes, at each corner.")
    parser.add_argument("cell")
    parser.add_argument("--cell-dir", type=Path,
                        help="folder holding CELL/cell.toml for a cell outside the library, such as study")
    parser.add_argument("--netlist", type=Path, required=True,
                        help="CDL or other netlist of the cell, the pre-layout column of --summary")
    parser.add_argument("--extracted", type=Path,
                        help="extracted netlist (flat, with parasitic capacitors), measured as well with its run "
                             "folders in OUT/extracted")
    parser.add_argument("--out", type=Path, default=RUNS, help="folder of the run folders")
    parser.add_argument("--corners", nargs="+", help="corner names (default: every corner)")
    parser.add_argument("--codes", nargs="+", help="codes, one bit per rail pair (default: every code)")
    parser.add_argument("--feet", nargs="+", type=int,
                        help="variants with this many parallel copies of the foot device")
    parser.add_argument("--cross", nargs="+", type=float,
                        help="variants of a dynamic cell with its cross-coupled pMOS at these widths in um")
    parser.add_argument("--study", type=Path, help="write the worst delay of each variant and corner here")
    parser.add_argument("--summary", type=Path,
                        help="write the worst delay of each output, netlist and corner here, or for a dynamic "
                             "cell its worst falling delays and the budget after extraction (needs --extracted)")
    parser.add_argument("-j", "--jobs", type=int, default=MOST_WORKERS,
                        help=f"ngspice runs at a time (at most {MOST_WORKERS})")
    args = parser.parse_args(argv)

    try:
        cell = described(args.cell, args.cell_dir)
        corners = library_corners()
        if args.corners:
            unknown = set(args.corners) - {corner.name for corner in corners}
            if unknown:
                raise StageDelayError(f"no corner {' '.join(sorted(unknown))}")
            corners = [corner for corner in corners if corner.name in args.corners]
        if args.feet and min(args.feet) < 1:
            raise StageDelayError("--feet takes counts of 1 or more")
        if args.cross and min(args.cross) <= 0:
            raise StageDelayError("--cross takes widths above 0 um")
        if cell.role == "dynamic":
            falling_study(args, cell, corners, argv)
            return
        if args.cross:
            raise StageDelayError("--cross takes a dynamic cell")
        if args.summary and args.feet:
            raise StageDelayError("--summary takes the cell as drawn, without --feet")
        if args.study and args.extracted:
            raise StageDelayError("--study covers the --netlist only, so it takes no --extracted")

        netlists = {"pre-layout": (args.netlist, args.out)}
        if args.extracted:
            netlists["extracted"] = (args.extracted, args.out / "extracted")
        for kind, (netlist, _) in netlists.items():
            netlist_ports(netlist, cell)
            if kind == "extracted":
                parasitics(netlist, cell)
        results = {kind: measure(args.cell, netlist, corners, args.codes, args.feet or (0,), out, args.jobs,
                                 cells=args.cell_dir)
                   for kind, (netlist, out) in netlists.items()}
        words = command_words(argv)
        if args.summary:
            columns = {(kind, corner): found for kind, variants in results.items()
                       for (_, corner), found in variants.items()}
            text = summary(cell, columns, shlex.join(words),
                           {kind: netlist for kind, (netlist, _) in netlists.items()}, args.codes)
    except (StageDelayError, LibraryError) as error:
        sys.exit(f"stage_delay: {error}")

    for kind, variants in results.items():
        for count in args.feet or (0,):
            heading = [kind] if args.extracted else []
            heading += [f"{count} foot devices"] if count else []
            if heading:
                print(", ".join(heading))
            print(table(cell, {key: value for key, value in variants.items() if key[0] == count}))
    if args.study:
        args.study.write_text(study(cell, results["pre-layout"], shlex.join(words), args.netlist, args.codes))
    if args.summary:
        args.summary.write_text(text)


def command_words(argv):
    return ["python", "-m", "eddy_rows.stage_delay"] + (sys.argv[1:] if argv is None else list(argv))


def falling_study(args, cell, corners, argv):
    if args.study and args.extracted:
        raise StageDelayError("--study covers the --netlist only, so it takes no --extracted")
    if args.extracted and (args.feet or args.cross):
        raise StageDelayError("--extracted takes the cell as drawn, without --feet or --cross")
    if args.summary and not args.extracted:
        raise StageDelayError("--summary of a dynamic cell judges its budget after extraction, so it needs --extracted")
    missing = [name for name in FALL_BUDGET_PS if name not in {corner.name for corner in corners}]
    if args.summary and missing:
        raise StageDelayError(f"--summary judges the budget at every corner, and --corners leaves out "
                              f"{' '.join(missing)}")

    netlists = {"pre-layout": (args.netlist, args.out)}
    if args.extracted:
        netlists["extracted"] = (args.extracted, args.out / "extracted")
    for kind, (netlist, _) in netlists.items():
        netlist_ports(netlist, cell)
        if kind == "extracted":
            parasitics(netlist, cell)
        prepared(netlist.read_text(), cell)
    results = {kind: measure_falls(args.cell, netlist, corners, args.codes, args.feet or (0,), args.cross or (0.0,),
                                   out, args.jobs, args.cell_dir)
               for kind, (netlist, out) in netlists.items()}

    words = shlex.join(command_words(argv))
    if args.extracted:
        rows = {(kind, corner): found for kind, variants in results.items()
                for (_, _, corner), found in variants.items()}
        text = fall_summary(cell, rows, words, {kind: netlist for kind, (netlist, _) in netlists.items()}, args.codes)
    else:
        text = fall_study(cell, results["pre-layout"], words, args.netlist, args.codes)
    print(text, end="")
    if args.study:
        args.study.write_text(text)
    if args.summary:
        args.summary.write_text(text)


if __name__ == "__main__":
    main()
