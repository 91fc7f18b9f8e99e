import random
import re
from pathlib import Path

import pytest

from block import generate, model
from block.generate import BlockError
from eddy_rows import library
from gatesim import run as simulate

ROOT = Path(__file__).resolve().parents[1]
DATAPATH = ROOT / "block" / "datapath.toml"
INSTANCE = re.compile(r"^  (\w+) (\w+) \((.*?)\);", re.S | re.M)
CONNECTION = re.compile(r"\.(\w+)\((\w+)\)")
DECLARATION = re.compile(r"^  (input|output|wire) (\w+);", re.M)
PROBE = re.compile(r"s(\d)_b(\d)_(?:product_p|sum_s|carry_co|s|co)_[tf]")
ARRAY_CELLS = {2: "csa_bit_ip_dr", 3: "csa_bit_dr", 4: "csa_bit_dr"}
SEED = 11
PAIRS = 4




def write(tmp_path, text=None, name="csa_datapath.v"):
    description = DATAPATH
    if text is not None:
        description = tmp_path / "datapath.toml"
        description.write_text(text)
    path = tmp_path / name
    generate.generate(description, path)
    return path


def edited(old, new):
    text = DATAPATH.read_text()
    assert text.count(old) == 1
    return text.replace(old, new)


def instances(text):
    return {name: (cell, dict(CONNECTION.findall(pins))) for cell, name, pins in INSTANCE.findall(text)}


def driver_of(text):
    """{net: (instance, output pin)} of every net a cell drives."""
    found = {}
    for name, (cell, pins) in instances(text).items():
        for port in library.cell(cell).outputs():
            found[pins[port.name]] = (name, port.name)
    return found


# reference model

def test_model_identity():
    for x, y, sum_in, carry_in in model.operations(SEED, PAIRS):
        outcome = model.result(model.stages(x, y, sum_in, carry_in))
        assert model.value(outcome) == x * y + sum_in + carry_in, (x, y, sum_in, carry_in)
        assert outcome.product + (outcome.sum >> 1 << model.DEPTH) + (outcome.carry << model.DEPTH) == \
            x * y + sum_in + carry_in


def test_model_worked_example():
    # X = 11, Y = 6, S_IN = 5, C_IN = 3, with bits written from bit 0 up
    found = model.stages(0b1011, 0b0110, 0b0101, 0b0011)
    assert [stage.products for stage in found] == [(0, 0, 0, 0), (1, 1, 0, 1), (1, 1, 0, 1), (0, 0, 0, 0)]
    assert [stage.sums for stage in found] == [(0, 1, 1, 0), (1, 0, 0, 1), (0, 0, 1, 1), (1, 0, 1, 0)]
    assert [stage.carries for stage in found] == [(1, 0, 0, 0), (1, 1, 0, 0), (1, 1, 0, 0), (0, 1, 0, 0)]
    assert model.result(found) == model.Result(product=0b1010, sum=0b0101, carry=0b0010)
    assert model.value(model.result(found)) == 74


def test_model_other_sizes():
    generator = random.Random(SEED)
    for width, depth in [(1, 1), (1, 3), (5, 2), (6, 6)]:
        for _ in range(200):
            x, y = generator.randrange(1 << width), generator.randrange(1 << depth)
            sum_in, carry_in = generator.randrange(1 << width), generator.randrange(1 << width)
            outcome = model.result(model.stages(x, y, sum_in, carry_in, width, depth))
            assert model.value(outcome, depth) == x * y + sum_in + carry_in


@pytest.mark.parametrize("operands, name", [
    ((16, 0, 0, 0), "X"), ((0, 16, 0, 0), "Y"), ((0, 0, 16, 0), "S_IN"), ((0, 0, 0, 16), "C_IN"),
    ((-1, 0, 0, 0), "X"), ((0, 0, 0, -1), "C_IN"),
    ((True, 0, 0, 0), "X"), ((0, 1.0, 0, 0), "Y"), ((0, 0, "3", 0), "S_IN"), ((0, 0, 0, None), "C_IN"),
])
def test_model_rejects_operand(operands, name):
    with pytest.raises(ValueError, match=f"{name} must be an integer from 0 to 15"):
        model.stages(*operands)


# netlist

def test_datapath_netlist(tmp_path):
    text = write(tmp_path).read_text()
    found = instances(text)
    cells = sorted((cell, name) for name, (cell, _) in found.items())
    width, depth = model.WIDTH, model.DEPTH

    assert re.search(r"^module csa_datapath \(", text, re.M)
    assert [name for cell, name in cells if cell == "inv_1"] == \
        [f"pe{stage}_buf{index}" for stage in range(depth + 1) for index in range(2)]
    for cell, role in [("pp_and_dr", "product"), ("csa_sum_dr", "sum"), ("csa_carry_dr", "carry")]:
        assert [name for kind, name in cells if kind == cell] == [f"s1_b{bit}_{role}" for bit in range(width)]
    assert [name for cell, name in cells if cell == "pp_and_st"] == \
        [f"s{stage}_b{bit}_product" for stage in range(2, depth + 1) for bit in range(width)]
    for array_cell in sorted(set(ARRAY_CELLS.values())):
        assert [name for cell, name in cells if cell == array_cell] == \
            [f"s{stage}_b{bit}" for stage, kind in ARRAY_CELLS.items() for bit in range(width) if kind == array_cell]
    assert len(found) == 2 * (depth + 1) + 3 * width + 2 * (depth - 1) * width

    # each row of precharged cells on its own PE, the product row of stage 1 on PE0
    for name, (cell, pins) in found.items():
        if cell in ("inv_1", "pp_and_st"):
            assert "PE" not in pins, name
            continue
        stage = int(name[1]) - name.endswith("_product")
        assert pins["PE"] == f"pe{stage}_buf", name

    # ports, where stages 2 to 4 take only the true rail of Y because pp_and_st reads one rail
    ports = {name: kind for kind, name in DECLARATION.findall(text) if kind != "wire"}
    pairs = ([f"b{bit}_{pair}" for bit in range(width) for pair in ("x", "s_in", "c_in")]
             + ["s1_y"] + [f"s{stage}_zero" for stage in range(2, depth + 1)]
             + ["s1_b0_sum_s"] + [f"s{stage}_b0_s" for stage in range(2, depth + 1)]
             + [f"s{depth}_b{bit}_{output}" for bit in range(1, width) for output in ("s", "co")]
             + [f"s{depth}_b0_co"])
    assert sorted(ports) == sorted([pair + rail for pair in pairs for rail in ("_t", "_f")]
                                   + [f"s{stage}_y_t" for stage in range(2, depth + 1)]
                                   + [f"pe{stage}" for stage in range(depth + 1)])


def test_datapath_follows_the_model_alignment(tmp_path):
    text = write(tmp_path).read_text()
    found = instances(text)
    driver = driver_of(text)
    cells = {"sums": ("sum", "S"), "carries": ("carry", "CO")}

    for stage in range(2, model.DEPTH + 1):
        for bit in range(model.WIDTH):
            _, pins = found[f"s{stage}_b{bit}"]
            product = f"s{stage}_b{bit}_product"
            assert (found[product][1]["X"], found[product][1]["Y"]) == (f"b{bit}_x_t", f"s{stage}_y_t")
            for rail in "TF":
                assert driver[pins[f"P_{rail}"]] == (product, f"P_{rail}")
            for pair, (output, offset) in model.ALIGNMENT.items():
                role, pin = cells[output]
                source = f"s{stage - 1}_b{bit + offset}" + (f"_{role}" if stage == 2 else "")
                for rail in "TF":
                    net = pins[f"{pair}_{rail}"]
                    if bit + offset >= model.WIDTH:
                        assert net == f"s{stage}_zero_{rail.lower()}"
                    else:
                        assert driver[net] == (source, f"{pin}_{rail}"), (stage, bit, pair, rail)


# description format: early cells and the size from the model

def test_chain_keeps_its_size(tmp_path):
    text = write(tmp_path, (ROOT / "block" / "chain.toml").read_text()).read_text()
    assert "pe0" not in text
    assert "s5_b3 (" in text and "s1_b4" not in text


def test_early_cell_in_a_later_stage(tmp_path):
    # a pp_and_dr row in stage 3 on PE2, whose product is not used
    text = edited("# product bits", '[[stage]]\nstages = [3]\ncell = "pp_and_dr"\nname = "spare"\nearly = true\n'
                  'X = { port = "x", scope = "bit" }\nY = { port = "y", scope = "stage" }\n\n# product bits')
    found = instances(write(tmp_path, text).read_text())
    assert found["s3_b1_spare"][1]["PE"] == "pe2_buf"
    assert found["s3_b1"][1]["PE"] == "pe3_buf"
    assert len([name for name in found if name.startswith("pe0_")]) == 2


def test_without_early_cells_there_is_no_pe0(tmp_path):
    text = write(tmp_path, edited("early = true\n", "")).read_text()
    assert "pe0" not in text
    assert instances(text)["s1_b0_product"][1]["PE"] == "pe1_buf"


@pytest.mark.parametrize("old, new, message", [
    ("early = true", "early = 1", "early must be true or false, not 1"),
    ("early = true", 'early = "yes"', "early must be true or false"),
    ('cell = "pp_and_dr"\nname = "product"\nearly = true\nX = { port = "x", scope = "bit" }\n'
     'Y = { port = "y", scope = "stage" }',
     'cell = "inv_1"\nname = "product"\nearly = true\nA = { port = "x", scope = "bit" }',
     "early needs a domino or dynamic cell, and inv_1 has no precharge"),
    ('cell = "pp_and_st"\nname = "product"\n', 'cell = "pp_and_st"\nname = "product"\nearly = true\n',
     "early needs a domino or dynamic cell, and pp_and_st has no precharge"),
    ('Y = { port = "y_t", scope = "stage" }', 'Y = { port = "y", scope = "stage" }\nP_T = { port = "p" }',
     "pp_and_st has no input pin or pair P_T"),
    ('X = { port = "x_t", scope = "bit" }', 'X = { from = "sum.S" }',
     "sum.S and the pin it drives are not both pairs or both single"),
    ('module = "csa_datapath"', 'module = "csa_datapath"\nwidth = 4', "gives width alone"),
    ('module = "csa_datapath"', 'module = "csa_datapath"\ndepth = 4', "gives depth alone"),
    ('module = "csa_datapath"', 'module = "csa_datapath"\nwidth = 4\ndepth = 3', "stage 4 is outside 1 to 3"),
    ('module = "csa_datapath"', 'module = "csa_datapath"\nwidth = 0\ndepth = 4', "width must be an integer"),
    ('[precharge]\nport = "pe"\nbuffer = "inv_1"\ncount = 2\n', "", "has no \\[precharge\\]"),
    ('name = "sum"\nA = { port = "s_in", scope = "bit" }\nB = { port = "c_in", scope = "bit" }\n'
     'C = { from = "product.P", back = 0 }',
     'name = "sum"\nA = { port = "s_in", scope = "bit" }\nB = { port = "c_in", scope = "bit" }\n'
     'C = { from = "product.P" }',
     "stage 1 takes product.P from stage 0, which does not exist"),
    ('B = { from = "carry.CO", offset = 0 }', 'B = { from = "carry.S", offset = 0 }',
     "csa_carry_dr has no output pin or pair S"),
    ("stages = [2]\n", "stages = [2, 3]\n", "stage 3 holds two cells named \\(unnamed\\)"),
    ('stages = [2, 3, 4]\ncell = "pp_and_st"', 'stages = [1, 2, 3, 4]\ncell = "pp_and_st"',
     "stage 1 holds two cells named product"),
    ("early = true", "early = true\nearly = false", "cannot read"),
])
def test_unwirable_datapath(tmp_path, old, new, message):
    with pytest.raises(BlockError, match=message):
        write(tmp_path, edited(old, new))
    assert not (tmp_path / "csa_datapath.v").exists()


# gate-level simulation

def port_values(ports, x, y, sum_in, carry_in):
    """{port: level} of every data port for one operation, the top bits' A held at a dual-rail zero."""
    values = {}
    for name in ports:
        found = re.fullmatch(r"(?:b(\d)|s(\d))_(x|y|s_in|c_in|zero)_([tf])", name)
        assert found, f"no operand drives port {name}"
        bit, stage, operand, rail = found.groups()
        if operand == "zero":
            value = 0
        elif operand == "y":
            value = (y >> (int(stage) - 1)) & 1
        else:
            value = ({"x": x, "s_in": sum_in, "c_in": carry_in}[operand] >> int(bit)) & 1
        values[name] = value ^ (rail == "f")
    return values


def expected_levels(probes, operation):
    """{step: levels of the probes}. Step 0 has every PE low, step 1 raises PE0 and step k + 1 raises PEk.
    Until its PE rises a stage holds both rails low in stage 1 (domino) and high in later stages (dynamic
    nodes). The static products of stages 2 to 4 are valid from step 0."""
    found = model.stages(*operation)
    steps = {}
    for step in range(model.DEPTH + 2):
        levels = []
        for name in probes:
            stage, bit = int(name[1]), int(name[4])
            if "_product_" in name:
                release, value = (1 if stage == 1 else 0), found[stage - 1].products[bit]
            else:
                release = stage + 1
                value = (found[stage - 1].carries if "co_" in name else found[stage - 1].sums)[bit]
            precharged = "0" if stage == 1 else "1"
            levels.append(precharged if step < release else str(value ^ name.endswith("_f")))
        steps[step] = "".join(levels)
    return steps


def bench_source(copies, inputs, probes, count, vectors):
    data = [name for name in inputs if not name.startswith("pe")]
    lines = ["`timescale 1ns/1ps", "module testbench;",
             f"  reg [{len(data) - 1}:0] vectors [0:{count - 1}];", f"  reg [{len(data) - 1}:0] data;",
             f"  reg [{model.DEPTH}:0] pe;", "  integer vector, step;"]
    connections = [f".{name}(data[{index}])" for index, name in enumerate(data)]
    connections += [f".pe{stage}(pe[{stage}])" for stage in range(model.DEPTH + 1)]
    for index, name in enumerate(copies):
        lines.append(f"  {name} copy{index} ({', '.join(connections)});")
    shown = ", ".join("{" + ", ".join(f"copy{index}.{probe}" for probe in probes) + "}"
                      for index in range(len(copies)))
    display = f'      $display("%0d %0d{" %b" * len(copies)}", vector, step, {shown});'
    lines += ["  initial begin", f'    $readmemb("{vectors}", vectors);',
              f"    for (vector = 0; vector < {count}; vector = vector + 1) begin",
              "      pe = 0;", "      data = vectors[vector];", "      step = 0;", "      #1;", display,
              f"      for (step = 1; step <= {model.DEPTH + 1}; step = step + 1) begin",
              "        pe[step - 1] = 1'b1;", "        #1;", "  " + display, "      end",
              "    end", "    $finish;", "  end", "endmodule", ""]
    return "\n".join(lines), data


def rewire(text, instance, pin, net):
    found = re.search(rf"^  \w+ {instance} \([^;]*?\.{pin}\((\w+)\)", text, re.M)
    assert found, f"{instance} has no pin {pin}"
    return text[:found.start(1)] + net + text[found.end(1):]


def swapped_neighbours(text):
    """A and B of s3_b1 exchanged with those of s3_b2."""
    for pair in ("A", "B"):
        for rail in "TF":
            pin = f"{pair}_{rail}"
            lower, upper = (instances(text)[f"s3_b{bit}"][1][pin] for bit in (1, 2))
            text = rewire(rewire(text, "s3_b1", pin, upper), "s3_b2", pin, lower)
    return text


def exchanged_products(text):
    """X of the partial products of s2_b1 and s2_b2 exchanged."""
    lower, upper = (instances(text)[f"s2_b{bit}_product"][1]["X"] for bit in (1, 2))
    return rewire(rewire(text, "s2_b1_product", "X", upper), "s2_b2_product", "X", lower)


def crossed_zero(text):
    """The rails of the dual-rail zero crossed at A of the top bit of stage 4, so it reads as a one."""
    text = rewire(text, f"s4_b{model.WIDTH - 1}", "A_T", "s4_zero_f")
    return rewire(text, f"s4_b{model.WIDTH - 1}", "A_F", "s4_zero_t")


def crossed_rails(text):
    """The product rails crossed at C of one csa_carry_dr."""
    text = rewire(text, "s1_b2_carry", "C_T", "s1_b2_product_p_f")
    return rewire(text, "s1_b2_carry", "C_F", "s1_b2_product_p_t")


def early_adder(text):
    """One csa_sum_dr of stage 1 released by PE0 with the products."""
    return rewire(text, "s1_b0_sum", "PE", "pe0_buf")


MUTANTS = {"neighbours": swapped_neighbours, "products": exchanged_products, "zero": crossed_zero,
           "rails": crossed_rails, "early": early_adder}


@pytest.fixture(scope="module")
def simulation(tmp_path_factory):
    """Probes, operations, {operation: level of every probe} of the datapath after PE4, and {copy: set of
    (operation, step, probe) that differ from the model}, from one run of the datapath and each wrongly
    wired copy side by side."""
    directory = tmp_path_factory.mktemp("datapath")
    netlist = write(directory)
    text = netlist.read_text()
    inputs = [name for kind, name in DECLARATION.findall(text) if kind == "input"]

    # We watch every cell output, not only the ports, so the product row and the inner stages are checked.
    probes = [name for kind, name in DECLARATION.findall(text) if kind != "input" and not name.startswith("pe")]
    assert all(PROBE.fullmatch(name) for name in probes)
    assert len(probes) == 2 * 3 * model.WIDTH * model.DEPTH

    copies = {"good": "csa_datapath"}
    sources = [netlist]
    for tag, mutate in MUTANTS.items():
        copies[tag] = f"csa_datapath_{tag}"
        path = directory / f"{copies[tag]}.v"
        path.write_text(mutate(text).replace("module csa_datapath (", f"module {copies[tag]} ("))
        sources.append(path)

    found = model.operations(SEED, PAIRS)
    vectors = directory / "vectors.txt"
    bench, data = bench_source(list(copies.values()), inputs, probes, len(found), vectors)
    rows = []
    for operation in found:
        values = port_values(data, *operation)
        rows.append("".join(str(values[name]) for name in reversed(data)))
    vectors.write_text("\n".join(rows) + "\n")
    (directory / "testbench.v").write_text(bench)

    stdout = simulate(directory / "testbench.v", sources, directory)

    lines = [line.split() for line in stdout.splitlines() if re.fullmatch(r"\d+ \d+( [01]+)+", line)]
    assert len(lines) == len(found) * (model.DEPTH + 2)
    differences = {tag: set() for tag in copies}
    simulated = {}
    expected = {}
    for number, step, *levels in lines:
        number, step = int(number), int(step)
        if number not in expected:
            expected[number] = expected_levels(probes, found[number])
        for tag, shown in zip(copies, levels, strict=True):
            if tag == "good" and step == model.DEPTH + 1:
                simulated[number] = dict(zip(probes, shown))
            if shown != expected[number][step]:
                differences[tag] |= {(number, step, probe) for probe, level, wanted
                                     in zip(probes, shown, expected[number][step]) if level != wanted}
    return probes, found, simulated, differences


def test_datapath_simulates_the_model(simulation):
    _, _, _, differences = simulation
    assert sorted(differences["good"])[:10] == []


def test_simulated_result_is_the_arithmetic_one(simulation):
    _, found, simulated, _ = simulation
    assert len(simulated) == len(found) == 16 * 16 * (PAIRS + 2)
    depth = model.DEPTH
    last = f"s{depth}_b"
    for number, (x, y, sum_in, carry_in) in enumerate(found):
        levels = simulated[number]
        assert all(levels[name] != levels[name[:-1] + "f"] for name in levels if name.endswith("_t"))
        product = int(levels["s1_b0_sum_s_t"]) + sum(int(levels[f"s{stage}_b0_s_t"]) << stage - 1
                                                     for stage in range(2, depth + 1))
        sums = sum(int(levels[f"{last}{bit}_s_t"]) << bit for bit in range(model.WIDTH))
        carries = sum(int(levels[f"{last}{bit}_co_t"]) << bit for bit in range(model.WIDTH))
        assert model.value(model.Result(product, sums, carries)) == x * y + sum_in + carry_in, (x, y, sum_in, carry_in)


def test_swapped_neighbours_fail(simulation):
    _, _, _, differences = simulation
    found = differences["neighbours"]
    assert found
    assert {step for _, step, _ in found} == {4, 5}
    assert {probe[:4] for _, _, probe in found} <= {"s3_b", "s4_b"}
    assert {probe for _, step, probe in found if step == 4} == \
        {f"s3_b{bit}_{output}_{rail}" for bit in (1, 2) for output in ("s", "co") for rail in "tf"}


def test_exchanged_products_fail(simulation):
    _, found, _, differences = simulation
    wrong = differences["products"]
    products = {f"s2_b{bit}_product_p_{rail}" for bit in (1, 2) for rail in "tf"}
    assert wrong
    assert min(step for _, step, _ in wrong) == 0
    assert {probe for _, step, probe in wrong if step < 3} == products
    assert {probe for _, step, probe in wrong if step == 3} == \
        products | {f"s2_b{bit}_{output}_{rail}" for bit in (1, 2) for output in ("s", "co") for rail in "tf"}
    for number in {number for number, _, _ in wrong}:
        x, y, _, _ = found[number]
        assert (x >> 1 & 1) != (x >> 2 & 1) and y >> 1 & 1, found[number]


def test_crossed_zero_fails(simulation):
    _, found, _, differences = simulation
    top = model.WIDTH - 1
    assert differences["zero"]
    assert {(step, probe) for _, step, probe in differences["zero"]} == \
        {(model.DEPTH + 1, f"s4_b{top}_{output}_{rail}") for output in ("s", "co") for rail in "tf"}
    # a one on A flips the sum of every operation
    assert {number for number, _, probe in differences["zero"] if "_s_" in probe} == set(range(len(found)))


def test_crossed_rails_fail(simulation):
    _, _, _, differences = simulation
    found = differences["rails"]
    assert found
    assert {probe for _, step, probe in found if step <= 2} == {"s1_b2_carry_co_t", "s1_b2_carry_co_f"}
    assert min(step for _, step, _ in found) == 2


def test_early_adder_fails(simulation):
    _, found, _, differences = simulation
    assert differences["early"] == {(number, 1, f"s1_b0_sum_s_{rail}") for number, operation in enumerate(found)
                                    for rail in "tf" if model.stages(*operation)[0].sums[0] ^ (rail == "f")}


def test_operations_cover_every_operand_with_fixed_pairs():
    found = model.operations(SEED, PAIRS)
    assert len(found) == 256 * (2 + PAIRS) and found == model.operations(SEED, PAIRS)
    assert {(x, y) for x, y, _, _ in found} == {(x, y) for x in range(16) for y in range(16)}
    assert [pair for pair in dict.fromkeys((s, c) for _, _, s, c in found)][:2] == [(0, 0), (15, 15)]
