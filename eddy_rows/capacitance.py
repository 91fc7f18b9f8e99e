"""Input pin capacitance of the extracted cells: charge drawn from the pin's source over its swing, by ngspice."""
import itertools
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from multiprocessing import Pool
from pathlib import Path

from eddy_rows.library import RAIL_PAIR, ROOT, Corner, cell as library_cell

EXTRACTED = ROOT / "build" / "extracted"
RUNS = ROOT / "build" / "char" / "capacitance"
KIT = "ihp-sg13g2"

# bench timing in ns
RAMP = 0.1
PE_RISE = 0.5
PIN_RISE = 1.0
SETTLE = 2.5
PE_FALL = PIN_RISE + SETTLE + 0.5
PIN_FALL = PE_FALL + 1.0
STOP = PIN_FALL + SETTLE
TIMEOUT_S = 600

MEASURE = re.compile(r"^\s*(rise_charge|fall_charge)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s",
                     re.M)


class CapacitanceError(Exception):
    pass


@dataclass(frozen=True)
class Job:
    cell: str
    pin: str
    side: tuple
    corner: Corner
    netlist: Path
    ports: tuple
    folder: Path


def subckt_ports(netlist, cell):
    """Port order of the cell's subcircuit in an extracted netlist, checked against the library."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise CapacitanceError(f"no extracted netlist {netlist} for {cell.name} "
                               f"(signoff extract signoff/eddy_rows.toml {cell.name})")
    text = re.sub(r"\n\+", " ", netlist.read_text())
    header = re.search(rf"^\.subckt\s+{re.escape(cell.name)}\s+(.*)$", text, re.M | re.I)
    if not header:
        raise CapacitanceError(f"{netlist} has no subcircuit {cell.name}")
    ports = tuple(word for word in header[1].split() if "=" not in word)
    expected = {port.name for port in cell.ports}
    if set(ports) != expected or len(ports) != len(expected):
        raise CapacitanceError(f"{netlist}: ports {' '.join(ports)} differ from the library's "
                               f"{' '.join(sorted(expected))}")
    return ports


def valid_only(cell):
    """Rail pairs whose legal term (TRUE ^ FALSE) allows valid codes only while the cell evaluates."""
    return {(found[3], found[4]) for found in RAIL_PAIR.finditer(cell.legal) if found[3]}


def side_states(cell, pin):
    """Levels of the other inputs while `pin` swings, each one a state the cell allows.

    Rail pairs of a domino cell hold a valid code, except the measured pin's
    own pair, whose other rail stays low. The precharge pin is not a side
    input because the bench drives it as a sequence.
    """
    if cell.role == "dynamic" and pin != cell.precharge:
        return precharge_states(cell, pin)
    rail_pins = {name for pair in cell.rails for name in pair}
    free = [name for name in cell.inputs() if name not in rail_pins and name not in (pin, cell.precharge)]
    coded = [pair for pair in cell.rails if pin not in pair]
    partners = [name for pair in cell.rails if pin in pair for name in pair if name != pin]

    states = []
    for code in itertools.product((0, 1), repeat=len(coded)):
        for bits in itertools.product((0, 1), repeat=len(free)):
            levels = dict(zip(free, bits))
            for (true, false), bit in zip(coded, code):
                levels[true], levels[false] = bit, 1 - bit
            levels.update({name: 0 for name in partners})
            states.append(tuple(sorted(levels.items())))
    return states


def precharge_states(cell, pin):
    """Side states of a rail of a dynamic cell, which swings while the precharge pin holds it low.

    A dynamic cell's legal expression allows valid codes only while it
    evaluates, so a lone rail can move only in precharge, where every level of
    every other rail is legal. Stages 3 and 4 hold both rails of a pair high
    there and stage 2 holds both low, so all four levels of each pair count.
    """
    others = [name for name in cell.inputs() if name not in (pin, cell.precharge)]
    return [tuple(sorted({**dict(zip(others, bits)), cell.precharge: 0}.items()))
            for bits in itertools.product((0, 1), repeat=len(others))]


def ramp(start, stop, vdd):
    return f"PWL(0 0 {start:g}n 0 {start + RAMP:g}n {vdd:g} {stop:g}n {vdd:g} {stop + RAMP:g}n 0)"


def deck(job):
    cell = library_cell(job.cell)
    vdd = job.corner.vdd
    high = [name for name, level in job.side if level] or ["none"]
    lines = [f"* {job.cell} {job.pin} input capacitance, {job.corner.name}, side inputs high: {' '.join(high)}",
             f".lib cornerMOSlv.lib {job.corner.models}",
             ".include cell.spice",
             f".temp {job.corner.temp:g}"]

    # ngspice ignores OMP_NUM_THREADS and spreads the PSP device evaluation
    # over every core unless num_threads is set, which stalls a full pool.
    lines += [".option num_threads=1", ""]

    # supplies and inputs
    lines += [f"VVDD VDD 0 {vdd:g}", "VVSS VSS 0 0", f"V{job.pin} {job.pin} 0 {ramp(PIN_RISE, PIN_FALL, vdd)}"]

    # The precharge pin of a domino cell is high across the rising window and
    # low before the falling one, so a measured rail only rises in evaluation.
    # A dynamic cell's rails move in precharge, where the side states hold it.
    if cell.precharge and cell.precharge != job.pin and cell.precharge not in dict(job.side):
        lines.append(f"V{cell.precharge} {cell.precharge} 0 {ramp(PE_RISE, PE_FALL, vdd)}")
    lines += [f"V{name} {name} 0 {vdd * level:g}" for name, level in job.side]
    lines += [f"X1 {' '.join(job.ports)} {job.cell}", ""]

    # charge windows
    lines += [f".tran 1p {STOP:g}n",
              f".measure tran rise_charge integ i(V{job.pin}) from={PIN_RISE:g}n to={PIN_RISE + SETTLE:g}n",
              f".measure tran fall_charge integ i(V{job.pin}) from={PIN_FALL:g}n to={STOP:g}n",
              ".end"]
    return "\n".join(lines) + "\n"


def charges(log, where):
    """(rising, falling) charge in coulombs from an ngspice log; both must be positive."""
    error = re.search(r"^\s*Error.*$", log, re.M | re.I)
    if error:
        raise CapacitanceError(f"{where}: ngspice reported '{error[0].strip()}'")
    found = dict(MEASURE.findall(log))
    missing = {"rise_charge", "fall_charge"} - set(found)
    if missing:
        raise CapacitanceError(f"{where}: ngspice gave no {' or '.join(sorted(missing))}")

    # ngspice counts source current into the positive terminal, so a rising
    # pin draws negative charge.
    rise, fall = -float(found["rise_charge"]), float(found["fall_charge"])
    if rise <= 0 or fall <= 0:
        raise CapacitanceError(f"{where}: charge {rise:.3g} C rising, {fall:.3g} C falling is not positive")
    return rise, fall


def kit_spiceinit(error=None):
    """The kit's .spiceinit, which sets the PSP options the models need."""
    error = error or CapacitanceError
    kit_root = os.environ.get("PDK_ROOT")
    if not kit_root:
        raise error("PDK_ROOT is not set")
    path = Path(kit_root) / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not path.is_file():
        raise error(f"no {path}")
    return path


def run_ngspice(folder, files, error, timeout=TIMEOUT_S):
    """Run deck.sp of files {name: text} in a fresh folder with the kit's .spiceinit; returns the log."""
    spiceinit = kit_spiceinit(error)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(spiceinit, folder / ".spiceinit")
    for name, text in files.items():
        (folder / name).write_text(text)

    environment = dict(os.environ, PDK=KIT)
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError as missing:
        raise error("ngspice is not on PATH") from missing
    except subprocess.TimeoutExpired as late:
        raise error(f"{folder}: ngspice ran past {timeout} s") from late
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    if result.returncode != 0:
        line = re.search(r"^\s*Error.*$", log, re.M | re.I)
        reason = f" after '{line[0].strip()}'" if line else ""
        raise error(f"{folder}: ngspice exited with status {result.returncode}{reason}")
    return log


def kit_instances(text):
    """A netlist with the CDL's M cards called as X instances, because the kit's MOS models are subcircuits."""
    return re.sub(r"^M", "XM", text, flags=re.M | re.I)


def run(job):
    files = {"cell.spice": kit_instances(job.netlist.read_text()), "deck.sp": deck(job)}
    log = run_ngspice(job.folder, files, CapacitanceError)
    return charges(log, job.folder)


def worst(measured, vdd):
    """Largest (rise, fall) capacitance in pF over the side states."""
    if not measured:
        raise CapacitanceError("no runs to take the capacitance from")
    return (max(rise for rise, _ in measured) / vdd * 1e12,
            max(fall for _, fall in measured) / vdd * 1e12)


def jobs(cells, corners, extracted=EXTRACTED, runs=RUNS):
    found = []
    for name in cells:
        cell = library_cell(name)
        if not cell.inputs():
            continue
        netlist = Path(extracted) / f"{name}.spice"
        ports = subckt_ports(netlist, cell)
        for corner in corners:
            for pin in cell.inputs():
                for index, side in enumerate(side_states(cell, pin)):
                    found.append(Job(name, pin, side, corner, netlist, ports,
                                     Path(runs) / corner.name / name / f"{pin}.{index}"))
    return found


def measure(cells, corners, extracted=EXTRACTED, runs=RUNS, workers=None):
    """{corner: {cell: {pin: (rise pF, fall pF)}}} for every input pin of `cells`."""
    planned = jobs(cells, corners, extracted, runs)
    results = {corner.name: {} for corner in corners}
    if not planned:
        return results
    with Pool(workers or os.cpu_count()) as pool:
        measured = pool.map(run, planned, chunksize=1)

    grouped = {}
    for job, pair in zip(planned, measured):
        grouped.setdefault((job.corner, job.cell, job.pin), []).append(pair)
    for (corner, cell, pin), pairs in grouped.items():
        results[corner.name].setdefault(cell, {})[pin] = worst(pairs, corner.vdd)
    return results
