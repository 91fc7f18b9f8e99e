"""Evaluation delay of a domino cell, from PE rising to each output that rises, by ngspice."""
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
from eddy_rows.library import ROOT, Corner, LibraryError, cell as library_cell, corners as library_corners

RUNS = ROOT / "build" / "char" / "stage_delay"
MOST_WORKERS = 4
TIMEOUT_S = 600

# bench timing in ns, with a linear PE ramp from 0 to VDD
PE_RISE = 1.0
PE_RAMP = 0.05
STOP = PE_RISE + 3.0
MAX_STEP = 0.002

DYNAMIC_LOAD = "1f"
OUTPUT_LOAD = "3f"
DYNAMIC_NODE = re.compile(r"dyn_\w+", re.I)
VALUE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)", re.M)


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


# codes and functions

def codes(cell):
    """Every valid code of the cell's rail pairs, one bit per pair in the order of `legal`."""
    return ["".join(bits) for bits in itertools.product("01", repeat=len(cell.rails))]


def levels(cell, code):
    """Input levels (0 or 1) in evaluation for one code."""
    if cell.role != "domino":
        raise StageDelayError(f"{cell.name} is no domino cell")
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


# netlist and deck

def foot_copies(body, cell, feet):
    """The body with its foot (the nMOS gated by the precharge pin) repeated `feet` times."""
    feet_found = [index for index, line in enumerate(body)
                  if line[:1].upper() in "MX" and len(line.split()) > 5
                  and line.split()[2].lower() == cell.precharge.lower() and "nmos" in line.split()[5].lower()]
    if len(feet_found) != 1:
        raise StageDelayError(f"{cell.name}: {len(feet_found)} nMOS with gate {cell.precharge}, "
                              f"so there is no single foot to repeat")
    index = feet_found[0]
    name, rest = body[index].split(None, 1)
    copies = [body[index]] + [f"{name}{number} {rest}" for number in range(2, feet + 1)]
    return body[:index] + copies + body[index + 1:]


def prepared(text, cell, feet=0):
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

    # The kit's MOS models are subcircuits, so CDL M cards are called as X instances.
    body = ["X" + line if line[:1].upper() == "M" else line for line in body]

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


def deck(job, ports):
    cell = library_cell(job.cell)
    vdd = job.corner.vdd
    outputs = [port.name for port in cell.outputs()]
    lines = [f"* {job.cell} evaluation delay, {job.corner.name}, code {job.code}",
             f".lib cornerMOSlv.lib {job.corner.models}",
             ".include cell.spice",
             f".temp {job.corner.temp:g}",
             ".option num_threads=1", ""]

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
    never = [name for name in missing if name in failed and name.startswith("delay_")]
    if never:
        raise StageDelayError(f"{where}: {never[0][len('delay_'):].upper()} never rose through half VDD")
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


def run(job):
    """{output: delay in s} of one job."""
    cell = library_cell(job.cell)
    ports = netlist_ports(job.netlist, cell)
    netlist, _ = prepared(job.netlist.read_text(), cell, job.feet)
    log = capacitance.run_ngspice(job.folder, {"cell.spice": netlist, "deck.sp": deck(job, ports)},
                                  StageDelayError, TIMEOUT_S)
    return delays(log, cell, job.code, job.corner.vdd, job.folder)


def plan(name, netlist, corners, selected=None, feet=(0,), out=RUNS):
    cell = library_cell(name)
    netlist = Path(netlist)
    netlist_ports(netlist, cell)
    chosen = list(selected or codes(cell))
    for code in chosen:
        levels(cell, code)
    found = []
    for count in feet:
        variant = Path(out) / f"foot{count}" if count else Path(out)
        for corner in corners:
            found += [Job(name, netlist, code, corner, variant / corner.name / code, count) for code in chosen]
    return found


def measure(name, netlist, corners, selected=None, feet=(0,), out=RUNS, workers=MOST_WORKERS):
    """{(feet, corner name): {output: (worst delay in s, code)}}."""
    planned = plan(name, netlist, corners, selected, feet, out)
    with Pool(max(1, min(workers, MOST_WORKERS))) as pool:
        measured = pool.map(run, planned, chunksize=1)
    grouped = {}
    for job, result in zip(planned, measured):
        grouped.setdefault((job.feet, job.corner.name), {})[job.code] = result
    return {key: worst(results) for key, results in grouped.items()}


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
                                                 "cell, over its codes, at each corner.")
    parser.add_argument("cell")
    parser.add_argument("--netlist", type=Path, required=True,
                        help="CDL or other netlist of the cell, the pre-layout column of --summary")
    parser.add_argument("--extracted", type=Path,
                        help="extracted netlist, measured as well with its run folders in OUT/extracted")
    parser.add_argument("--out", type=Path, default=RUNS, help="folder of the run folders")
    parser.add_argument("--corners", nargs="+", help="corner names (default: every corner)")
    parser.add_argument("--codes", nargs="+", help="codes, one bit per rail pair (default: every code)")
    parser.add_argument("--feet", nargs="+", type=int,
                        help="variants with this many parallel copies of the foot device")
    parser.add_argument("--study", type=Path, help="write the worst delay of each variant and corner here")
    parser.add_argument("--summary", type=Path,
                        help="write the worst delay of each output, netlist and corner here")
    parser.add_argument("-j", "--jobs", type=int, default=MOST_WORKERS,
                        help=f"ngspice runs at a time (at most {MOST_WORKERS})")
    args = parser.parse_args(argv)

    try:
        cell = library_cell(args.cell)
        corners = library_corners()
        if args.corners:
            unknown = set(args.corners) - {corner.name for corner in corners}
            if unknown:
                raise StageDelayError(f"no corner {' '.join(sorted(unknown))}")
            corners = [corner for corner in corners if corner.name in args.corners]
        if args.feet and min(args.feet) < 1:
            raise StageDelayError("--feet takes counts of 1 or more")
        if args.summary and args.feet:
            raise StageDelayError("--summary takes the cell as drawn, without --feet")
        if args.study and args.extracted:
            raise StageDelayError("--study covers the --netlist only, so it takes no --extracted")

        netlists = {"pre-layout": (args.netlist, args.out)}
        if args.extracted:
            netlists["extracted"] = (args.extracted, args.out / "extracted")
        for netlist, _ in netlists.values():
            netlist_ports(netlist, cell)
        results = {kind: measure(args.cell, netlist, corners, args.codes, args.feet or (0,), out, args.jobs)
                   for kind, (netlist, out) in netlists.items()}
        words = ["python", "-m", "eddy_rows.stage_delay"] + (sys.argv[1:] if argv is None else list(argv))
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


if __name__ == "__main__":
    main()
