"""Structural Verilog of a carry-save block from its stage description (block/datapath.toml)."""
import argparse
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from block import model
from eddy_rows import library

IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
RAILS = ("_T", "_F")
STAGE_KEYS = {"stages", "cell", "name", "early"}
WIRE_KEYS = {"port", "scope", "from", "offset", "back", "edge"}
OUTPUT_KEYS = {"from", "stages", "bits"}
PRECHARGE_KEYS = {"port", "buffer", "count"}
TOP_KEYS = {"module", "width", "depth", "precharge", "stage", "output"}
SCOPES = ("cell", "bit", "stage", "block")


class BlockError(Exception):
    pass


@dataclass
class Instance:
    """A cell of a [[stage]] entry knows its stage and bit. The PE buffers have neither."""
    name: str
    cell: str
    pins: dict = field(default_factory=dict)
    stage: int | None = None
    bit: int | None = None


@dataclass
class Netlist:
    module: str
    inputs: list = field(default_factory=list)
    outputs: list = field(default_factory=list)
    wires: list = field(default_factory=list)
    instances: list = field(default_factory=list)


@dataclass(frozen=True)
class Entry:
    """One cell at every bit of the listed stages, with its input wires by pin or pair name. An early
    cell is released by the PE of the stage before its own (PE0 in stage 1)."""
    stages: tuple
    cell: object
    name: str
    wires: dict
    where: str
    early: bool = False


# description

def read(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BlockError(f"cannot read {path}: {error}") from error


def unknown_keys(table, allowed, where):
    if not isinstance(table, dict):
        raise BlockError(f"{where} must be a table, not {table!r}")
    extra = set(table) - allowed
    if extra:
        raise BlockError(f"{where}: unknown keys {' '.join(sorted(extra))}")


def count(value, what, least=1):
    if isinstance(value, bool) or not isinstance(value, int) or value < least:
        raise BlockError(f"{what} must be an integer of at least {least}, not {value!r}")
    return value


def identifier(value, what):
    if not isinstance(value, str) or not IDENTIFIER.fullmatch(value):
        raise BlockError(f"{what} must be a Verilog identifier, not {value!r}")
    return value


def numbers(value, what):
    if not isinstance(value, list) or not value:
        raise BlockError(f"{what} must be a non-empty list")
    for number in value:
        count(number, f"each of {what}", least=0)
    if len(set(value)) != len(value):
        raise BlockError(f"{what} names one twice: {value}")
    return tuple(value)


def library_cell(name, where):
    try:
        return library.cell(name)
    except library.LibraryError as error:
        raise BlockError(f"{where}: {error}") from error


def pins_of(cell, name, direction):
    """The pins a pair or pin name stands for: (X_T, X_F) for a dual-rail pair X, else (X,)."""
    names = [port.name for port in cell.ports if port.direction == direction]
    pair = tuple(name + rail for rail in RAILS)
    if all(pin in names for pin in pair):
        return pair
    if name in names:
        for rail in RAILS:
            if name.endswith(rail) and all(name[:-2] + other in names for other in RAILS):
                raise BlockError(f"{cell.name}: {name} is one rail of the pair {name[:-2]}, which is wired whole")
        return (name,)
    raise BlockError(f"{cell.name} has no {direction} pin or pair {name}")


def read_entries(description, depth):
    entries = description.get("stage")
    if not isinstance(entries, list) or not entries:
        raise BlockError("the description needs at least one [[stage]]")
    found = []
    for index, table in enumerate(entries, 1):
        where = f"[[stage]] {index}"
        if not isinstance(table, dict):
            raise BlockError(f"{where} must be a table, not {table!r}")
        stages = numbers(table.get("stages"), f"{where} stages")
        for stage in stages:
            if not 1 <= stage <= depth:
                raise BlockError(f"{where}: stage {stage} is outside 1 to {depth}")
        if not isinstance(table.get("cell"), str):
            raise BlockError(f"{where} needs cell, the name of a library cell")
        cell = library_cell(table["cell"], where)
        name = table.get("name", "")
        if name:
            identifier(name, f"{where} name")
        early = table.get("early", False)
        if not isinstance(early, bool):
            raise BlockError(f"{where}: early must be true or false, not {early!r}")
        if early and not cell.precharge:
            raise BlockError(f"{where}: early needs a domino or dynamic cell, and {cell.name} has no precharge")
        wires = {key: value for key, value in table.items() if key not in STAGE_KEYS}
        for key, wire in wires.items():
            if not isinstance(wire, dict):
                raise BlockError(f"{where}: {key} must be a table such as {{ port = \"a\" }}, not {wire!r}")
            unknown_keys(wire, WIRE_KEYS, f"{where} {key}")
        found.append(Entry(stages, cell, name, wires, where, early))

    # every stage holds distinct cells
    for stage in range(1, depth + 1):
        names = [entry.name for entry in found if stage in entry.stages]
        if not names:
            raise BlockError(f"no [[stage]] describes stage {stage}")
        twice = sorted({name for name in names if names.count(name) > 1})
        if twice:
            raise BlockError(f"stage {stage} holds two cells named {twice[0] or '(unnamed)'}; give each a name")
    return found


# netlist

class Builder:
    def __init__(self, description):
        unknown_keys(description, TOP_KEYS, "the description")
        self.module = identifier(description.get("module"), "module")
        self.width, self.depth = self.size(description)
        self.precharge = description.get("precharge", {})
        unknown_keys(self.precharge, PRECHARGE_KEYS, "[precharge]")
        self.entries = read_entries(description, self.depth)
        self.netlist = Netlist(self.module)
        self.drivers = {}

    @staticmethod
    def size(description):
        """Width and depth as given, or those of block/model.py when the description gives neither."""
        given = [key for key in ("width", "depth") if key in description]
        if not given:
            return model.WIDTH, model.DEPTH
        if len(given) == 1:
            raise BlockError(f"the description gives {given[0]} alone; give width and depth together, "
                             "or neither to take them from block/model.py")
        return count(description["width"], "width"), count(description["depth"], "depth")

    def instance_name(self, entry, stage, bit):
        return f"s{stage}_b{bit}" + (f"_{entry.name}" if entry.name else "")

    def add_input(self, name):
        if name in self.drivers and self.drivers[name] != "port":
            raise BlockError(f"port {name} is also the name of a net inside the block")
        if name not in self.netlist.inputs:
            self.netlist.inputs.append(name)
            self.drivers[name] = "port"

    def add_net(self, name, driver):
        if name in self.drivers:
            raise BlockError(f"net {name} of {driver} clashes with {self.drivers[name]}")
        self.drivers[name] = driver
        self.netlist.wires.append(name)

    def port_nets(self, wire, pins, stage, bit, where):
        base = identifier(wire.get("port"), f"{where} port")
        scope = wire.get("scope", "cell")
        prefix = {"cell": f"s{stage}_b{bit}_", "bit": f"b{bit}_", "stage": f"s{stage}_", "block": ""}.get(scope)
        if prefix is None:
            raise BlockError(f"{where}: scope must be one of {', '.join(SCOPES)}, not {scope!r}")
        if len(pins) == 1:
            return [prefix + base]
        return [prefix + base + rail.lower() for rail in RAILS]

    def source(self, wire, stage, entry_index, where):
        """The entry and output pins that `from` names, in the stage `back` stages earlier."""
        back = wire.get("back", 1)
        if isinstance(back, bool) or back not in (0, 1):
            raise BlockError(f"{where}: back must be 0 (same stage) or 1 (previous stage), not {back!r}")
        reference = wire.get("from")
        if not isinstance(reference, str):
            raise BlockError(f"{where}: from must name an output, such as \"S\" or \"sum.S\", not {reference!r}")
        name, _, pin = reference.rpartition(".")
        source_stage = stage - back
        if source_stage < 1:
            raise BlockError(f"{where}: stage {stage} takes {reference} from stage {source_stage}, which does not exist")
        candidates = [index for index, entry in enumerate(self.entries)
                      if source_stage in entry.stages and entry.name == name]
        if not candidates:
            raise BlockError(f"{where}: stage {source_stage} holds no cell {name or '(unnamed)'} for {reference}")
        index = candidates[0]
        if back == 0 and index >= entry_index:
            raise BlockError(f"{where}: {reference} in the same stage must come from a cell listed earlier")
        source = self.entries[index]
        try:
            return source, pins_of(source.cell, pin, "output"), source_stage
        except BlockError as error:
            raise BlockError(f"{where}: {error}") from error

    def wire_nets(self, wire, pins, stage, bit, entry_index, where):
        if "port" in wire:
            if set(wire) - {"port", "scope"}:
                raise BlockError(f"{where}: a port wire takes only port and scope")
            nets = self.port_nets(wire, pins, stage, bit, where)
            for net in nets:
                self.add_input(net)
            return nets
        if "from" not in wire:
            raise BlockError(f"{where}: a wire needs port or from")
        if "scope" in wire:
            raise BlockError(f"{where}: scope belongs to port wires")
        source, source_pins, source_stage = self.source(wire, stage, entry_index, where)
        if len(source_pins) != len(pins):
            raise BlockError(f"{where}: {wire['from']} and the pin it drives are not both pairs or both single")
        offset = wire.get("offset", 0)
        if isinstance(offset, bool) or not isinstance(offset, int):
            raise BlockError(f"{where}: offset must be an integer, not {offset!r}")
        source_bit = bit + offset
        if 0 <= source_bit < self.width:
            instance = self.instance_name(source, source_stage, source_bit)
            return [f"{instance}_{pin.lower()}" for pin in source_pins]
        edge = wire.get("edge")
        if not isinstance(edge, dict) or "port" not in edge:
            raise BlockError(f"{where}: bit {source_bit} of stage {source_stage} does not exist, so the wire needs "
                             f"edge = {{ port = \"...\" }}")
        unknown_keys(edge, {"port", "scope"}, f"{where} edge")
        return self.wire_nets(edge, pins, stage, bit, entry_index, f"{where} edge")

    def precharge_nets(self):
        """{stage: net} of the buffered precharge, with each stage's inverters. Stage 0 is there only
        for early cells of stage 1."""
        if not self.precharge:
            return {}
        port = identifier(self.precharge.get("port"), "[precharge] port")
        buffer = library_cell(self.precharge.get("buffer"), "[precharge]")
        inverters = count(self.precharge.get("count"), "[precharge] count")
        if inverters % 2:
            raise BlockError(f"[precharge] count must be even to keep PE's sense, not {inverters}")
        if len(buffer.inputs()) != 1 or len(buffer.outputs()) != 1:
            raise BlockError(f"[precharge] buffer {buffer.name} needs exactly one input and one output")
        input_pin, output_pin = buffer.inputs()[0], buffer.outputs()[0].name

        released = set(range(1, self.depth + 1))
        released |= {stage - 1 for entry in self.entries if entry.early for stage in entry.stages}
        nets = {}
        for stage in sorted(released):
            net = f"{port}{stage}"
            self.add_input(net)
            for index in range(inverters):
                driven = f"{port}{stage}_{'bar' if index % 2 == 0 else 'buf'}{index // 2 or ''}"
                name = f"{port}{stage}_buf{index}"
                self.add_net(driven, name)
                self.netlist.instances.append(Instance(name, buffer.name, {input_pin: net, output_pin: driven}))
                net = driven
            nets[stage] = net
        return nets

    def cells(self, precharge):
        for stage in range(1, self.depth + 1):
            for bit in range(self.width):
                for index, entry in enumerate(self.entries):
                    if stage in entry.stages:
                        self.instance(entry, index, stage, bit, precharge)

    def instance(self, entry, entry_index, stage, bit, precharge):
        cell = entry.cell
        name = self.instance_name(entry, stage, bit)
        instance = Instance(name, cell.name, stage=stage, bit=bit)
        where = f"{entry.where} ({cell.name}) stage {stage} bit {bit}"

        # inputs from the wires, then the precharge
        for key, wire in entry.wires.items():
            try:
                pins = pins_of(cell, key, "input")
            except BlockError as error:
                raise BlockError(f"{entry.where}: {error}") from error
            if cell.precharge in pins:
                raise BlockError(f"{entry.where}: {cell.precharge} is the precharge, wired from [precharge]")
            for pin, net in zip(pins, self.wire_nets(wire, pins, stage, bit, entry_index, f"{where} {key}")):
                instance.pins[pin] = net
        if cell.precharge:
            if stage not in precharge:
                raise BlockError(f"{where}: {cell.name} is released by {cell.precharge} but the description "
                                 "has no [precharge]")
            instance.pins[cell.precharge] = precharge[stage - entry.early]
        missing = [pin for pin in cell.inputs() if pin not in instance.pins]
        if missing:
            raise BlockError(f"{where}: input {' '.join(missing)} of {cell.name} is not wired")

        for port in cell.outputs():
            net = f"{name}_{port.name.lower()}"
            self.add_net(net, name)
            instance.pins[port.name] = net
        instance.pins = {port.name: instance.pins[port.name] for port in cell.ports if port.name in instance.pins}
        self.netlist.instances.append(instance)

    def outputs(self, description):
        tables = description.get("output", [])
        if not isinstance(tables, list):
            raise BlockError("output must be a list of [[output]] tables")
        for index, table in enumerate(tables, 1):
            where = f"[[output]] {index}"
            unknown_keys(table, OUTPUT_KEYS, where)
            stages = numbers(table.get("stages", list(range(1, self.depth + 1))), f"{where} stages")
            bits = numbers(table.get("bits", list(range(self.width))), f"{where} bits")
            reference = table.get("from")
            if not isinstance(reference, str):
                raise BlockError(f"{where}: from must name an output, such as \"S\", not {reference!r}")
            name, _, pin = reference.rpartition(".")
            for stage in stages:
                entries = [entry for entry in self.entries if stage in entry.stages and entry.name == name]
                if not 1 <= stage <= self.depth or not entries:
                    raise BlockError(f"{where}: stage {stage} holds no cell {name or '(unnamed)'}")
                try:
                    pins = pins_of(entries[0].cell, pin, "output")
                except BlockError as error:
                    raise BlockError(f"{where}: {error}") from error
                for bit in bits:
                    if bit >= self.width:
                        raise BlockError(f"{where}: bit {bit} is outside 0 to {self.width - 1}")
                    for output in pins:
                        net = f"{self.instance_name(entries[0], stage, bit)}_{output.lower()}"
                        if net not in self.netlist.outputs:
                            self.netlist.outputs.append(net)
                            self.netlist.wires.remove(net)

    def build(self, description):
        self.cells(self.precharge_nets())
        self.outputs(description)
        return self.netlist


def netlist(description):
    """The Netlist of a parsed description; raises BlockError for anything it cannot wire."""
    return Builder(description).build(description)


def verilog(netlist, source=""):
    ports = netlist.inputs + netlist.outputs
    lines = [f"// {netlist.module}: written by block/generate.py" + (f" from {source}" if source else ""),
             "`default_nettype none", "", f"module {netlist.module} ("]
    lines += [f"  {port}," for port in ports[:-1]] + [f"  {ports[-1]}", ");"]
    lines += [f"  input {port};" for port in netlist.inputs]
    lines += [f"  output {port};" for port in netlist.outputs]
    lines += [f"  wire {net};" for net in netlist.wires]
    for instance in netlist.instances:
        connections = [f".{pin}({net})" for pin, net in instance.pins.items()]
        lines += ["", f"  {instance.cell} {instance.name} ("]
        lines += [f"    {text}," for text in connections[:-1]] + [f"    {connections[-1]}", "  );"]
    lines += ["endmodule", "`default_nettype wire", ""]
    return "\n".join(lines)


def generate(description_path, verilog_path):
    text = verilog(netlist(read(description_path)), Path(description_path).as_posix())
    Path(verilog_path).parent.mkdir(parents=True, exist_ok=True)
    Path(verilog_path).write_text(text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m block.generate",
                                     description="Write the structural Verilog of a block from its description.")
    parser.add_argument("description", type=Path, help="stage description, such as block/chain.toml")
    parser.add_argument("verilog", type=Path, help="Verilog file to write")
    args = parser.parse_args(argv)
    try:
        generate(args.description, args.verilog)
    except BlockError as error:
        sys.exit(f"block: {error}")


if __name__ == "__main__":
    main()
