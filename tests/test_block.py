import os
import random
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from block import generate
from block.generate import BlockError
from eddy_rows import library
from gatesim import run as simulate

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CHAIN = ROOT / "block" / "chain.toml"
ENVIRONMENT = dict(os.environ, PYTHONPATH=str(ROOT))
INSTANCE = re.compile(r"^\s*(\w+)\s+(\w+)\s*\((.*?)\);", re.S | re.M)
CONNECTION = re.compile(r"\.(\w+)\s*\(\s*(\w+)\s*\)")
HEADER = re.compile(r"\bmodule\s+(\w+)\s*\((.*?)\);", re.S)
DECLARATION = re.compile(r"^\s*(input|output|wire)\s+(\w+)\s*;", re.M)
SEED = 7
CODES = 10


def run(command):
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120, env=ENVIRONMENT)


def write(description, tmp_path, name="block.v"):
    path = tmp_path / name
    generate.generate(description, path)
    return path


def edited(tmp_path, old, new):
    text = CHAIN.read_text()
    assert old in text
    path = tmp_path / "chain.toml"
    path.write_text(text.replace(old, new))
    return path


# reading the written netlist

def parse(text):
    """Module name, {port: direction}, {instance: (cell, {pin: net})} of one structural module."""
    header = HEADER.search(text)
    assert header, "no module header"
    body = text[header.end():text.index("endmodule")]
    declared = {name: kind for kind, name in DECLARATION.findall(body)}
    ports = {name.strip(): declared[name.strip()] for name in header[2].split(",")}
    instances = {}
    for cell, name, connections in INSTANCE.findall(body):
        assert name not in instances, f"instance {name} twice"
        pins = dict(CONNECTION.findall(connections))
        assert len(pins) == connections.count("."), f"{name}: unreadable connections"
        instances[name] = (cell, pins)
    return header[1], ports, instances


def drivers(ports, instances):
    """{(instance, input pin): source} where a source is ("port", name) or the (instance, output pin) driving
    the net; also {output port: source}. Every net must have exactly one driver."""
    driven_by = {name: ("port", name) for name, kind in ports.items() if kind == "input"}
    for name, (cell, pins) in instances.items():
        for port in library.cell(cell).outputs():
            net = pins[port.name]
            assert net not in driven_by, f"{net} has two drivers"
            driven_by[net] = (name, port.name)
    inputs = {}
    for name, (cell, pins) in instances.items():
        for pin in library.cell(cell).inputs():
            inputs[(name, pin)] = driven_by[pins[pin]]
    outputs = {name: driven_by[name] for name, kind in ports.items() if kind == "output"}
    return inputs, outputs


# the chain, wired from its rule

def chain_model(width, depth, product=True):
    """What drives each input pin and output port of the chain. Stage 1 takes A, B and C of every bit
    from ports. Later stages take A from the previous sum one bit up (a port at the top bit) and B from
    the previous sum of the same bit. A csa_sum_dr stage takes C from a port. With product set, the last
    stage is csa_bit_ip_dr instead, with P from a pp_and_st beside it, whose X comes from a port per bit
    and Y from one port for the stage, and its carries are outputs as well as its sums. PE comes through
    two inverters."""
    assert depth > 1 or not product, "a carry-save stage needs a stage before it"
    inputs, outputs = {}, {}
    for stage in range(1, depth + 1):
        inputs[(f"pe{stage}_buf0", "A")] = ("port", f"pe{stage}")
        inputs[(f"pe{stage}_buf1", "A")] = (f"pe{stage}_buf0", "Y")
        carry_save = product and stage == depth
        for bit in range(width):
            instance = f"s{stage}_b{bit}"

            def port(pair, prefix=f"{instance}_"):
                return {rail: ("port", f"{prefix}{pair}_{rail.lower()}") for rail in "TF"}

            def previous_sum(source_bit):
                return {rail: (f"s{stage - 1}_b{source_bit}", f"S_{rail}") for rail in "TF"}

            if stage == 1:
                sources = {"A": port("a"), "B": port("b"), "C": port("c")}
            else:
                upper = previous_sum(bit + 1) if bit + 1 < width else port("a")
                sources = {"A": upper, "B": previous_sum(bit)}
                if carry_save:
                    sources["P"] = {rail: (f"{instance}_product", f"P_{rail}") for rail in "TF"}
                    inputs[(f"{instance}_product", "X")] = ("port", f"b{bit}_x")
                    inputs[(f"{instance}_product", "Y")] = ("port", f"s{stage}_y")
                else:
                    sources["C"] = port("c")
            for pair, rails in sources.items():
                for rail, source in rails.items():
                    inputs[(instance, f"{pair}_{rail}")] = source
            inputs[(instance, "PE")] = (f"pe{stage}_buf1", "Y")

            shown = (["S"] if bit == 0 or stage == depth else []) + (["CO"] if carry_save else [])
            for pin in shown:
                for rail in "TF":
                    outputs[f"{instance}_{pin.lower()}_{rail.lower()}"] = (instance, f"{pin}_{rail}")
    return inputs, outputs


def differences(model, found):
    return sorted(f"{key}: {found.get(key)} instead of {source}" for key, source in model.items()
                  if found.get(key) != source) + sorted(f"{key} is not in the model" for key in set(found) - set(model))


def model_differences(path, width, depth, product=True):
    _, ports, instances = parse(path.read_text())
    inputs, outputs = drivers(ports, instances)
    model_inputs, model_outputs = chain_model(width, depth, product)
    return differences(model_inputs, inputs) + differences(model_outputs, outputs)


def test_chain_command_writes_the_netlist(tmp_path):
    path = tmp_path / "block" / "csa_chain.v"
    result = run([sys.executable, "-m", "block.generate", str(CHAIN), str(path)])
    assert result.returncode == 0, result.stderr
    text = path.read_text()
    module, ports, instances = parse(text)

    assert module == "csa_chain"
    assert sorted(name for name, (cell, _) in instances.items() if cell == "inv_1") == \
        [f"pe{stage}_buf{index}" for stage in range(1, 6) for index in range(2)]
    assert sorted(name for name, (cell, _) in instances.items() if cell == "csa_sum_dr") == \
        [f"s{stage}_b{bit}" for stage in range(1, 5) for bit in range(4)]
    assert sorted(name for name, (cell, _) in instances.items() if cell == "csa_bit_ip_dr") == \
        [f"s5_b{bit}" for bit in range(4)]
    assert sorted(name for name, (cell, _) in instances.items() if cell == "pp_and_st") == \
        [f"s5_b{bit}_product" for bit in range(4)]
    assert len(instances) == 5 * 2 + 4 * 4 + 4 + 4
    assert not [pin for _, pins in instances.values() for pin in pins if pin in ("VDD", "VSS")]

    # ports and internal nets
    assert sum(kind == "input" for kind in ports.values()) == 5 + 4 * 6 + 3 * (4 * 2 + 2) + (2 + 4 + 1)
    assert sum(kind == "output" for kind in ports.values()) == 4 * 2 + 4 * 2 + 4 * 2
    assert len(re.findall(r"^\s*wire\s", text, re.M)) == 5 * 2 + 4 * 4 * 2 + 4 * 4 + 4 * 2 - 24
    assert model_differences(path, 4, 5) == []


# A depth of 1 has no stage to feed A and B of a carry-save stage, so there its entries and carries are
# dropped and stage 1 is the whole chain. Every deeper chain keeps pp_and_st and csa_bit_ip_dr as its
# last stage.
@pytest.mark.parametrize("width, depth", [(1, 1), (1, 3), (2, 1), (2, 2), (5, 2), (3, 6)])
def test_other_sizes_match_the_model(tmp_path, width, depth):
    path = edited(tmp_path, "width = 4\ndepth = 5", f"width = {width}\ndepth = {depth}")
    text = path.read_text().replace("stages = [2, 3, 4]", f"stages = {list(range(2, depth))}")
    text = text.replace("stages = [1, 2, 3, 4, 5]", f"stages = {list(range(1, depth + 1))}")
    text = text.replace("stages = [5]", f"stages = [{depth}]")
    if depth == 1:
        text = text[:text.index("# the top bit")] + text[text.index("# bit 0 of"):]
        text = text[:text.index('\n[[output]]\nfrom = "CO"')]
    elif depth == 2:
        text = text[:text.index("# the top bit")] + text[text.index("# the partial product"):]
    path.write_text(text)
    assert model_differences(write(path, tmp_path), width, depth, product=depth > 1) == []


def test_wrong_offset_is_caught_by_the_model(tmp_path):
    # the case is the chain before csa_bit_dr, four csa_sum_dr stages deep
    found = model_differences(write(CASES / "block_wrong_offset.toml", tmp_path), 4, 4, product=False)
    assert len(found) == 3 * 4 * 2
    assert all(re.match(r"\('s[234]_b[0-3]', 'A_[TF]'\)", line) for line in found)
    assert "('s2_b0', 'A_T'): ('s1_b0', 'S_T') instead of ('s1_b1', 'S_T')" in found


def test_wrong_offset_in_the_last_stage_is_caught_by_the_model(tmp_path):
    entry = 'P = { from = "product.P", back = 0 }\nA = { from = "S", offset = '
    found = model_differences(write(edited(tmp_path, entry + "1", entry + "0"), tmp_path), 4, 5)
    assert len(found) == 4 * 2
    assert all(re.match(r"\('s5_b[0-3]', 'A_[TF]'\)", line) for line in found)
    assert "('s5_b3', 'A_F'): ('s4_b3', 'S_F') instead of ('port', 's5_b3_a_f')" in found


@pytest.mark.parametrize("old, new, found", [
    (".B_T(s1_b2_s_t),\n    .B_F(s1_b2_s_f)", ".B_T(s1_b2_s_f),\n    .B_F(s1_b2_s_t)",
     ["('s2_b2', 'B_F')", "('s2_b2', 'B_T')"]),
    (".P_T(s5_b1_product_p_t),\n    .P_F(s5_b1_product_p_f),\n    .A_T",
     ".P_T(s5_b1_product_p_f),\n    .P_F(s5_b1_product_p_t),\n    .A_T",
     ["('s5_b1', 'P_F')", "('s5_b1', 'P_T')"]),
    (".X(b1_x),\n    .Y(s5_y)", ".X(b2_x),\n    .Y(s5_y)", ["('s5_b1_product', 'X')"]),
    (".CO_T(s5_b2_co_t),\n    .CO_F(s5_b2_co_f)", ".CO_T(s5_b2_co_f),\n    .CO_F(s5_b2_co_t)",
     ["s5_b2_co_f", "s5_b2_co_t"]),
])
def test_model_catches_a_swapped_rail(tmp_path, old, new, found):
    path = write(CHAIN, tmp_path)
    text = path.read_text()
    assert text.count(old) == 1
    path.write_text(text.replace(old, new))
    assert [line.split(":")[0] for line in model_differences(path, 4, 5)] == found


def test_two_named_cells_a_bit(tmp_path):
    _, ports, instances = parse(write(CASES / "block_two_cells.toml", tmp_path).read_text())
    inputs, outputs = drivers(ports, instances)

    assert sorted(name for name, (cell, _) in instances.items() if cell == "csa_sum_dr") == \
        ["s1_b0_lower", "s1_b0_upper", "s1_b1_lower", "s1_b1_upper", "s2_b0", "s2_b1"]
    assert inputs[("s1_b1_lower", "A_F")] == ("s1_b1_upper", "S_F")
    assert inputs[("s1_b0_upper", "B_T")] == ("port", "b0_b_t")
    assert inputs[("s1_b1_lower", "B_T")] == ("port", "s1_d_t")
    assert inputs[("s1_b1_lower", "C_F")] == ("port", "e_f")
    assert inputs[("s2_b0", "A_T")] == ("s1_b1_lower", "S_T")
    assert inputs[("s2_b1", "A_T")] == ("port", "s2_b1_a_t")
    assert inputs[("s2_b1", "B_F")] == ("s1_b1_upper", "S_F")
    assert sorted(outputs) == ["s2_b0_s_f", "s2_b0_s_t", "s2_b1_s_f", "s2_b1_s_t"]


# descriptions that cannot be wired

@pytest.mark.parametrize("case, message", [
    ("block_unknown_cell.toml", r"\[\[stage\]\] 1: csa_xor9_dr is no cell"),
    ("block_missing_wire.toml", r"stage 1 bit 0: input C_T C_F of csa_sum_dr is not wired"),
    ("block_width_zero.toml", r"width must be an integer of at least 1, not 0"),
    ("block_depth_zero.toml", r"depth must be an integer of at least 1, not 0"),
    ("block_no_pin.toml", r"csa_sum_dr has no input pin or pair D"),
    ("block_no_stage.toml", r"stage 5 is outside 1 to 4"),
    ("block_no_edge.toml", r"stage 2 bit 3 A: bit 4 of stage 1 does not exist"),
    ("block_garbled.toml", r"cannot read .*block_garbled.toml"),
    ("block_missing.toml", r"cannot read .*block_missing.toml"),
])
def test_bad_description(tmp_path, case, message):
    with pytest.raises(BlockError, match=message):
        write(CASES / case, tmp_path)
    assert not (tmp_path / "block.v").exists()


@pytest.mark.parametrize("old, new, message", [
    ('A = { port = "a" }', 'A_T = { port = "a" }', "A_T is one rail of the pair A"),
    ('A = { port = "a" }', 'A = { port = "a" }\nPE = { port = "p" }', "PE is the precharge"),
    ('A = { port = "a" }', 'A = { from = "S" }', "takes S from stage 0, which does not exist"),
    ('A = { port = "a" }', 'A = { port = "a", offset = 1 }', "a port wire takes only port and scope"),
    ('A = { port = "a" }', 'A = { port = "a", scope = "row" }', "scope must be one of"),
    ('B = { from = "S", offset = 0 }', 'B = { from = "X" }', "csa_sum_dr has no output pin or pair X"),
    ('B = { from = "S", offset = 0 }', 'B = { from = "sum.S" }', "stage 1 holds no cell sum"),
    ('B = { from = "S", offset = 0 }', 'B = { from = "S", back = 0 }', "must come from a cell listed earlier"),
    ('B = { from = "S", offset = 0 }', 'B = { from = "S", offset = -1 }', "bit -1 of stage 1 does not exist"),
    ('stages = [2, 3, 4]', 'stages = [3, 4]', "no \\[\\[stage\\]\\] describes stage 2"),
    ('stages = [2, 3, 4]', 'stages = [1, 2, 3, 4]', "stage 1 holds two cells named \\(unnamed\\)"),
    ('stages = [2, 3, 4]', 'stages = [2, 2, 3, 4]', "names one twice"),
    ("depth = 5", "depth = 5.0", "depth must be an integer"),
    ("depth = 5", "depth = 4", "stage 5 is outside 1 to 4"),
    ("width = 4", "width = true", "width must be an integer"),
    ('module = "csa_chain"', 'module = "csa-chain"', "module must be a Verilog identifier"),
    ("count = 2", "count = 3", "count must be even"),
    ('buffer = "inv_1"', 'buffer = "csa_sum_dr"', "needs exactly one input and one output"),
    ('[precharge]\nport = "pe"\nbuffer = "inv_1"\ncount = 2\n', "", "has no \\[precharge\\]"),
    ("bits = [0]", "bits = [4]", "bit 4 is outside 0 to 3"),
    ('from = "CO"\nstages = [5]', 'from = "CO"\nstages = [6]', "stage 6 holds no cell"),
    ('from = "CO"\nstages = [5]', 'from = "CO"\nstages = [4]', "csa_sum_dr has no output pin or pair CO"),
    ('P = { from = "product.P", back = 0 }', 'P_T = { from = "product.P", back = 0 }', "P_T is one rail of the pair P"),
    ('P = { from = "product.P", back = 0 }\n', "", "input P_T P_F of csa_bit_ip_dr is not wired"),
    ('P = { from = "product.P", back = 0 }', 'P = { from = "product.P" }', "stage 4 holds no cell product"),
    ('X = { port = "x", scope = "bit" }\n', "", "input X of pp_and_st is not wired"),
    ('X = { port = "x", scope = "bit" }', 'X = { from = "S" }', "S and the pin it drives are not both pairs"),
    ('Y = { port = "y", scope = "stage" }', 'Y = { from = "CO" }', "csa_sum_dr has no output pin or pair CO"),
    ('scope = "stage" }', 'scope = "stage" }\nP = { port = "p" }', "pp_and_st has no input pin or pair P"),
    ('B = { from = "S", offset = 0 }\n\n# bit 0', 'B = { from = "S", offset = 0 }\nC = { port = "c" }\n\n# bit 0',
     "csa_bit_ip_dr has no input pin or pair C"),
    ('name = "product"\n', 'name = "product"\nearly = true\n', "early needs a domino or dynamic cell"),
    ('stages = [5]\ncell = "csa_bit_ip_dr"', 'stages = [6]\ncell = "csa_bit_ip_dr"', "stage 6 is outside 1 to 5"),
    ('stages = [5]\ncell = "csa_bit_ip_dr"', 'stages = [4, 5]\ncell = "csa_bit_ip_dr"',
     "stage 4 holds two cells named \\(unnamed\\)"),
    ('width = 4', 'width = 4\nheight = 2', "unknown keys height"),
    ('B = { from = "S", offset = 0 }', 'B = { from = "S", back = true }', "back must be 0"),
])
def test_unwirable_edit(tmp_path, old, new, message):
    with pytest.raises(BlockError, match=message):
        write(edited(tmp_path, old, new), tmp_path)


@pytest.mark.parametrize("key, value", [("stage", [1]), ("precharge", 3), ("output", [2])])
def test_table_of_the_wrong_type(key, value):
    description = tomllib.loads(CHAIN.read_text())
    description[key] = value
    with pytest.raises(BlockError, match="must be a table"):
        generate.netlist(description)


def test_port_clashing_with_a_net(tmp_path):
    with pytest.raises(BlockError, match="net s1_b0_s_t of s1_b0 clashes with port"):
        write(edited(tmp_path, 'A = { port = "a" }', 'A = { port = "s1_b0_s", scope = "block" }'), tmp_path)


def test_command_fails_with_the_message(tmp_path):
    path = tmp_path / "block.v"
    result = run([sys.executable, "-m", "block.generate", str(CASES / "block_missing_wire.toml"), str(path)])
    assert result.returncode != 0
    assert "block: " in result.stderr and "is not wired" in result.stderr
    assert not path.exists()


# gate-level simulation

def chain_values(values, width, depth):
    """{(stage, bit, output): value} of every cell from the input port values. Every stage but the last
    is an XOR3. The last adds P = X & Y from its pp_and_st to A and B and gives the majority of the three
    on CO."""
    found = {}
    for stage in range(1, depth + 1):
        for bit in range(width):
            def port(pair):
                return values[f"s{stage}_b{bit}_{pair}_t"]

            if stage == 1:
                a, b = port("a"), port("b")
            else:
                a = found[(stage - 1, bit + 1, "s")] if bit + 1 < width else port("a")
                b = found[(stage - 1, bit, "s")]
            if stage < depth:
                found[(stage, bit, "s")] = a ^ b ^ port("c")
                continue
            product = values[f"b{bit}_x"] & values[f"s{stage}_y"]
            found[(stage, bit, "product_p")] = product
            found[(stage, bit, "s")] = product ^ a ^ b
            found[(stage, bit, "co")] = int(product + a + b >= 2)
    return found


def bench_source(ports, probes, codes, depth):
    inputs = [name for name, kind in ports.items() if kind == "input"]
    outputs = [name for name, kind in ports.items() if kind == "output"]
    lines = ["`timescale 1ns/1ps", "module testbench;"]
    lines += [f"  reg {name};" for name in inputs] + [f"  wire {name};" for name in outputs]
    lines += ["  csa_chain chain (" + ", ".join(f".{name}({name})" for name in ports) + ");", "  initial begin"]
    shown = ", ".join(f"chain.{name}" for name in probes)
    for number, values in enumerate(codes):
        lines += [f"    pe{stage} = 0;" for stage in range(1, depth + 1)]
        lines += [f"    {name} = {value};" for name, value in values.items()]
        lines += ["    #1;", f'    $display("{number} 0 {"%b" * len(probes)}", {shown});']
        for stage in range(1, depth + 1):
            lines += [f"    pe{stage} = 1;", "    #1;", f'    $display("{number} {stage} {"%b" * len(probes)}", {shown});']
    lines += ["    $finish;", "  end", "endmodule", ""]
    return "\n".join(lines)


def test_chain_simulates_the_model(tmp_path):
    width, depth = 4, 5
    netlist = write(CHAIN, tmp_path)
    text = netlist.read_text()
    _, ports, _ = parse(text)
    inputs = [name for name, kind in ports.items() if kind == "input" and not name.startswith("pe")]
    rails = sorted(name[:-2] for name in inputs if name.endswith("_t"))
    singles = sorted(name for name in inputs if not name.endswith(("_t", "_f")))
    assert singles == [f"b{bit}_x" for bit in range(width)] + [f"s{depth}_y"]

    # We watch every cell output, not only the ports, so the inner sums of stages 1 to 4 are checked too.
    probes = [name for kind, name in DECLARATION.findall(text) if kind != "input" and not name.startswith("pe")]
    assert sorted(probes) == sorted(f"s{stage}_b{bit}_{output}_{rail}" for stage in range(1, depth + 1)
                                    for bit in range(width)
                                    for output in (("s",) if stage < depth else ("product_p", "s", "co"))
                                    for rail in "tf")
    assert {name for name, kind in ports.items() if kind == "output"} == set(chain_model(width, depth)[1])

    # dual-rail codes and single bits: all zeros, all ones, then seeded ones
    generator = random.Random(SEED)
    bits = [[0] * (len(rails) + len(singles)), [1] * (len(rails) + len(singles))]
    bits += [[generator.randint(0, 1) for _ in rails + singles] for _ in range(CODES - 2)]
    codes = [{**{f"{rail}_t": bit for rail, bit in zip(rails, row)},
              **{f"{rail}_f": 1 - bit for rail, bit in zip(rails, row)},
              **dict(zip(singles, row[len(rails):]))} for row in bits]

    bench = tmp_path / "testbench.v"
    bench.write_text(bench_source(ports, probes, codes, depth))
    stdout = simulate(bench, [netlist], tmp_path)

    # Until its PE rises a csa_sum_dr stage holds both rails low and the last stage both rails high. The
    # products are static, so they hold their code from the start.
    lines = [line.split() for line in stdout.splitlines() if re.fullmatch(r"\d+ \d+ [01]+", line)]
    assert len(lines) == len(codes) * (depth + 1)
    counts = set()
    for number, step, shown in lines:
        expected_values = chain_values(codes[int(number)], width, depth)
        for name, value in zip(probes, shown, strict=True):
            stage, bit, output, rail = re.fullmatch(r"s(\d+)_b(\d+)_(s|co|product_p)_([tf])", name).groups()
            if int(stage) > int(step) and output != "product_p":
                expected = int(int(stage) == depth)
            else:
                expected = expected_values[(int(stage), int(bit), output)] ^ (rail == "f")
            assert int(value) == expected, f"code {number} after pe{step}: {name} is {value}"
        counts |= {expected_values[(depth, bit, "s")] + 2 * expected_values[(depth, bit, "co")] for bit in range(width)}

    # the codes must reach every count of ones among P, A and B of the last stage
    assert counts == {0, 1, 2, 3}
