import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from block import model
from reference import static
from reference.static import StaticError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "static"
BIT_NETLIST = (CASES / "full_adder_bit_mapped.v").read_text()
BIT_STAT = (CASES / "full_adder_bit_stat.txt").read_text()
BIT_CELLS = {"sg13g2_nand2_1": 2, "sg13g2_nor2_1": 1, "sg13g2_nor2b_1": 1, "sg13g2_o21ai_1": 1,
             "sg13g2_xnor2_1": 1}
STANDARD_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell"
SEED = 5
PAIRS = 4
INSTANCE = re.compile(r"^\s+(\S+) \S+ \($", re.M)


def kit_root():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT must name the folder that holds ihp-sg13g2"
    return Path(root)


def edited(text, old, new, count=1):
    assert text.count(old) == count, old
    return text.replace(old, new)


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    """The output folder and report of one run of python -m reference.static."""
    kit_root()
    folder = tmp_path_factory.mktemp("static")
    report = folder / "report.txt"
    assert static.main(["--out", str(folder / "out"), "--report", str(report)]) == 0
    return folder / "out", report.read_text()


def figure(report, label):
    found = re.search(rf"^{label}\s+(\d+(?:\.\d+)?)\b", report, re.M)
    assert found, label
    return float(found[1])


@pytest.fixture(scope="module")
def usable():
    return static.usable_cells((kit_root() / static.KIT_LIBERTY).read_text())


# report

def test_report_gives_every_figure(run):
    out, report = run
    slice_counts, slice_area = static.read_stat((out / "static_slice_stat.txt").read_text(), "static_slice")
    bit_counts, bit_area = static.read_stat((out / "full_adder_bit_stat.txt").read_text(), "full_adder_bit")
    assert figure(report, "slice cells") == sum(slice_counts.values())
    assert figure(report, "slice area") == round(slice_area, 2)
    assert figure(report, "carry-save bits") == 16
    assert figure(report, "area a bit") == round(slice_area / 16, 2)
    assert figure(report, "full-adder bit cells") == sum(bit_counts.values())
    assert figure(report, "full-adder bit area") == round(bit_area, 2)
    assert report.splitlines()[1] == f"source {static.SOURCE}"
    assert report.splitlines()[3] == f"abc -script {static.ABC_SCRIPT}"
    for cell, count in slice_counts.items():
        assert f"{cell} {count}" in report


@pytest.mark.parametrize("slice_area, bit_area", [(885.43, 54.43), (85.43, 1054.43)])
def test_report_columns_line_up_for_either_wider_figure(slice_area, bit_area):
    found = static.report("Yosys", "slice.v", "typical.lib", static.Mapping("static_slice", {"a": 3}, slice_area),
                          static.Mapping("full_adder_bit", {"b": 1}, bit_area))
    rows = found.splitlines()[5:]
    assert len(rows) == 6
    ends = {re.match(r"\S+(?: \S+)*\s+\d+(?:\.\d+)?", row).end() for row in rows}
    assert len(ends) == 1, rows


def lef_areas(text):
    """{macro: width x height in um2} from the SIZE line of each MACRO."""
    found = {}
    for name, body in re.findall(r"^MACRO (\S+)\n(.*?)^END \1\s*$", text, re.M | re.S):
        size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", body, re.M)
        assert size, name
        found[name] = float(size[1]) * float(size[2])
    return found


def test_area_is_the_sum_of_the_kit_lef_sizes(run):
    out, report = run
    areas = lef_areas((kit_root() / STANDARD_CELLS / "lef" / "sg13g2_stdcell.lef").read_text())
    for top, label in (("static_slice", "slice area"), ("full_adder_bit", "full-adder bit area")):
        cells = INSTANCE.findall((out / f"{top}_mapped.v").read_text())
        assert cells
        summed = sum(areas[cell] for cell in cells)
        _, area = static.read_stat((out / f"{top}_stat.txt").read_text(), top)
        assert abs(area - summed) < 0.01, (top, area, summed)
        assert abs(figure(report, label) - summed) < 0.01, (top, label, summed)


# gate-level simulation with the kit's cell models



def simulate(folder, bench, netlists):
    iverilog, vvp = shutil.which("iverilog"), shutil.which("vvp")
    assert iverilog and vvp, "iverilog and vvp are needed on PATH"
    verilog = kit_root() / STANDARD_CELLS / "verilog"
    models = [verilog / "sg13g2_stdcell.v", verilog / "sg13g2_udp.v"]
    assert all(path.is_file() for path in models), models
    compiled = folder / "bench.vvp"
    result = subprocess.run([iverilog, "-g2005", "-o", str(compiled), str(bench), *map(str, netlists),
                             *map(str, models)], capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    result = subprocess.run([vvp, "-n", str(compiled)], capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    return result.stdout


def swapped_outputs(text):
    """The drivers of C_OUT[1] and C_OUT[2] exchanged."""
    text = edited(text, "(C_OUT[1])", "(C_OUT[9])")
    text = edited(text, "(C_OUT[2])", "(C_OUT[1])")
    return text.replace("(C_OUT[9])", "(C_OUT[2])")


def wrong_cell(text):
    """The first nor2 mapped as a nand2, which has the same pins."""
    return text.replace("sg13g2_nor2_1 ", "sg13g2_nand2_1 ", 1)


MUTANTS = {"outputs": swapped_outputs, "cell": wrong_cell}


@pytest.fixture(scope="module")
def slice_simulation(run, tmp_path_factory):
    """Operations and {copy: {operation index: (P, S_OUT, C_OUT)}} of the mapped slice and its wrong copies."""
    out, _ = run
    folder = tmp_path_factory.mktemp("slice_simulation")
    text = (out / "static_slice_mapped.v").read_text()
    copies = {"good": "static_slice"}
    netlists = [out / "static_slice_mapped.v"]
    for tag, mutate in MUTANTS.items():
        copies[tag] = f"static_slice_{tag}"
        changed = mutate(text)
        assert changed != text
        netlists.append(folder / f"{copies[tag]}.v")
        netlists[-1].write_text(edited(changed, "module static_slice(", f"module {copies[tag]}("))

    found = model.operations(SEED, PAIRS)
    vectors = folder / "vectors.txt"
    vectors.write_text("".join(f"{x:x}{y:x}{sum_in:x}{carry_in:x}\n" for x, y, sum_in, carry_in in found))
    lines = ["`timescale 1ns/10ps", "module testbench;", f"  reg [15:0] vectors [0:{len(found) - 1}];",
             "  reg [3:0] x, y, sum_in, carry_in;", "  integer index;"]
    for index, name in enumerate(copies.values()):
        lines += [f"  wire [3:0] p{index}, s{index}, c{index};",
                  f"  {name} copy{index} (.X(x), .Y(y), .S_IN(sum_in), .C_IN(carry_in), "
                  f".P(p{index}), .S_OUT(s{index}), .C_OUT(c{index}));"]
    shown = ", ".join(f"p{index}, s{index}, c{index}" for index in range(len(copies)))
    lines += ["  initial begin", f'    $readmemh("{vectors}", vectors);',
              f"    for (index = 0; index < {len(found)}; index = index + 1) begin",
              "      {x, y, sum_in, carry_in} = vectors[index];", "      #1;",
              f'      $display("%0d{" %b %b %b" * len(copies)}", index, {shown});',
              "    end", "    $finish;", "  end", "endmodule", ""]
    bench = folder / "testbench.v"
    bench.write_text("\n".join(lines))

    results = {tag: {} for tag in copies}
    for line in simulate(folder, bench, netlists).splitlines():
        fields = line.split()
        if not fields or not fields[0].isdigit():
            continue
        assert len(fields) == 1 + 3 * len(copies), line
        for position, tag in enumerate(copies):
            words = fields[1 + 3 * position:4 + 3 * position]
            assert all(re.fullmatch(r"[01]{4}", word) for word in words), line
            results[tag][int(fields[0])] = tuple(int(word, 2) for word in words)
    assert all(len(values) == len(found) for values in results.values())
    return found, results


def wrong(operations_run, values):
    differences = set()
    for index, operation in enumerate(operations_run):
        expected = model.result(model.stages(*operation))
        if values[index] != (expected.product, expected.sum, expected.carry):
            differences.add(index)
    return differences


def test_mapped_slice_simulates_the_model(slice_simulation):
    found, results = slice_simulation
    assert len(found) == 256 * (PAIRS + 2)
    assert sorted(wrong(found, results["good"]))[:10] == []
    for index, operation in enumerate(found):
        x, y, sum_in, carry_in = operation
        product, sums, carries = results["good"][index]
        assert model.value(model.Result(product, sums, carries)) == x * y + sum_in + carry_in, operation


def test_swapped_outputs_fail(slice_simulation):
    found, results = slice_simulation
    differences = wrong(found, results["outputs"])
    assert differences
    # only operations whose carries 1 and 2 differ, and only in C_OUT
    expected = {index for index, operation in enumerate(found)
                if (model.result(model.stages(*operation)).carry >> 1 & 1) !=
                (model.result(model.stages(*operation)).carry >> 2 & 1)}
    assert differences == expected
    for index in differences:
        assert results["outputs"][index][:2] == results["good"][index][:2]


def test_wrong_cell_fails(slice_simulation):
    found, results = slice_simulation
    assert wrong(found, results["cell"])


def test_mapped_bit_is_a_full_adder_with_its_and(run, tmp_path):
    out, _ = run
    lines = ["`timescale 1ns/10ps", "module testbench;", "  reg x, y, a, b;", "  wire s, co;", "  integer value;",
             "  full_adder_bit bit_under_test (.X(x), .Y(y), .A(a), .B(b), .S(s), .CO(co));",
             "  initial begin", "    for (value = 0; value < 16; value = value + 1) begin",
             "      {x, y, a, b} = value;", "      #1;", '      $display("%0d %b %b", value, s, co);',
             "    end", "    $finish;", "  end", "endmodule", ""]
    bench = tmp_path / "testbench.v"
    bench.write_text("\n".join(lines))
    shown = [line.split() for line in simulate(tmp_path, bench, [out / "full_adder_bit_mapped.v"]).splitlines()
             if re.fullmatch(r"\d+ [01x] [01x]", line)]
    assert len(shown) == 16
    for value, total, carry in shown:
        x, y, a, b = (int(value) >> shift & 1 for shift in (3, 2, 1, 0))
        assert (int(total), int(carry)) == ((x & y) ^ a ^ b, model.majority(x & y, a, b)), value


# failures of the run

def failed(capsys, *argv):
    """stderr of a run that must fail without printing a figure."""
    assert static.main(list(argv)) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    return captured.err


def test_missing_liberty_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    report = tmp_path / "report.txt"
    report.write_text("slice area  885.43  um2\n")
    error = failed(capsys, "--out", str(tmp_path / "out"), "--report", str(report))
    assert "no Liberty" in error and "nokit" in error
    assert not report.exists()


def test_unset_kit_root_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert "PDK_ROOT is not set" in failed(capsys, "--out", str(tmp_path), "--report", str(tmp_path / "r.txt"))


def test_missing_yosys_fails(tmp_path, monkeypatch, capsys):
    kit_root()
    (tmp_path / "bin").mkdir()
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    assert "yosys is not on PATH" in failed(capsys, "--out", str(tmp_path), "--report", str(tmp_path / "r.txt"))


def test_yosys_failure_fails(tmp_path, capsys):
    kit_root()
    source = tmp_path / "broken.v"
    source.write_text(edited(static.SOURCE.read_text(), "assign S = product ^ A ^ B;", "assign S = product ^;"))
    report = tmp_path / "report.txt"
    error = failed(capsys, "--out", str(tmp_path / "out"), "--report", str(report), "--source", str(source))
    assert "yosys failed on static_slice" in error
    assert not report.exists()


def test_missing_module_fails_after_the_slice(tmp_path, capsys):
    # the slice maps, but no figure is given while the full-adder bit is missing
    kit_root()
    source = tmp_path / "slice_only.v"
    text = static.SOURCE.read_text()
    source.write_text(text[:text.index("module full_adder_bit")])
    report = tmp_path / "report.txt"
    error = failed(capsys, "--out", str(tmp_path / "out"), "--report", str(report), "--source", str(source))
    assert "yosys failed on full_adder_bit" in error
    assert (tmp_path / "out" / "static_slice_mapped.v").is_file()
    assert not report.exists()


def test_missing_source_fails(tmp_path, capsys):
    kit_root()
    error = failed(capsys, "--out", str(tmp_path), "--report", str(tmp_path / "r.txt"),
                   "--source", str(tmp_path / "none.v"))
    assert "no source" in error


def test_yosys_time_out_fails(tmp_path):
    with pytest.raises(StaticError, match="ran past 0.001 s"):
        static.map_design(static.SOURCE, static.SLICE, kit_root() / static.KIT_LIBERTY, tmp_path, timeout=0.001)


# mapped netlist

def test_cell_counts_of_the_mapped_bit():
    assert static.cell_counts(BIT_NETLIST) == BIT_CELLS


def test_mapped_bit_case_reads(usable):
    assert static.read_mapping(BIT_NETLIST, BIT_STAT, "full_adder_bit", usable) == (BIT_CELLS, 54.432)


@pytest.mark.parametrize("old, new, message", [
    ("sg13g2_nor2b_1 _8_", "sg13g2_nor2b_9 _8_", "does not offer: sg13g2_nor2b_9"),
    ("sg13g2_nor2b_1 _8_", "\\$_ANDNOT_  _8_", "does not offer: \\\\\\$_ANDNOT_"),
    ("sg13g2_nor2_1 _5_", "sg13g2_fill_1 _5_", "does not offer: sg13g2_fill_1"),
])
def test_cell_outside_the_liberty_fails(usable, old, new, message):
    with pytest.raises(StaticError, match=message):
        static.read_mapping(edited(BIT_NETLIST, old, new), BIT_STAT, "full_adder_bit", usable)


@pytest.mark.parametrize("old, new, message", [
    ("  wire _3_;\n", "  wire _3_\n", "line 19: cannot read 'wire _3_'"),
    ("    .B(Y),\n", "    .B(Y),\n    garbage\n", "cannot read 'garbage' inside an instance"),
    ("  sg13g2_nand2_1 _6_ (", "  sg13g2_nand2_1 _6_", "cannot read 'sg13g2_nand2_1 _6_'"),
    ("    .Y(S)\n  );\n", "    .Y(S)\n", "cannot read 'endmodule' inside an instance"),
    ("    .Y(S)\n  );\nendmodule\n", "    .Y(S)\n", "ends inside an instance of sg13g2_xnor2_1"),
    ("endmodule\n", "endmodule\nmodule other(A);\nendmodule\n", "holds 2 modules"),
])
def test_unreadable_netlist_fails(old, new, message):
    with pytest.raises(StaticError, match=re.escape(message)):
        static.cell_counts(edited(BIT_NETLIST, old, new))


def test_netlist_without_cells_fails():
    text = "module empty(A, Y);\n  input A;\n  output Y;\n  assign Y = A;\nendmodule\n"
    with pytest.raises(StaticError, match="holds no cell"):
        static.cell_counts(text)


def test_stat_and_netlist_must_agree(usable):
    stat = edited(BIT_STAT, "1    7.258   sg13g2_nor2_1", "1    7.258   sg13g2_nor2_2")
    with pytest.raises(StaticError, match="stat lists"):
        static.read_mapping(BIT_NETLIST, stat, "full_adder_bit", usable)


# stat output

def test_stat_case_reads():
    assert static.read_stat(BIT_STAT, "full_adder_bit") == (BIT_CELLS, 54.432)


@pytest.mark.parametrize("old, new, message", [
    ("   Chip area for module '\\full_adder_bit': 54.432000\n", "", "no chip area"),
    ("=== full_adder_bit ===", "=== other ===", "modules other, not full_adder_bit alone"),
    ("        1    9.072   sg13g2_o21ai_1", "        1    -   sg13g2_o21ai_1", "cannot be read: '1    -"),
    ("        6   54.432 cells", "        7   54.432 cells", "counts 7 cells but lists 6"),
    ("        6   54.432 cells\n", "", "cannot be read: '2   14.515   sg13g2_nand2_1'"),
    ("        1    7.258   sg13g2_nor2_1", "        1    7.258   sg13g2_nand2_1",
     "cannot be read: '1    7.258   sg13g2_nand2_1'"),
])
def test_unreadable_stat_fails(old, new, message):
    with pytest.raises(StaticError, match=re.escape(message)):
        static.read_stat(edited(BIT_STAT, old, new), "full_adder_bit")


def test_stat_without_cells_fails():
    text = edited(BIT_STAT, "        6   54.432 cells\n", "        0   0 cells\n")
    text = re.sub(r"^ +\d+ +[\d.]+ +sg13g2_\w+\n", "", text, flags=re.M)
    text = edited(text, "54.432000", "0.000000")
    with pytest.raises(StaticError, match="stat gives no cells"):
        static.read_stat(text, "full_adder_bit")


# The listed cells sum to 54.432 um2 from the rounded figures, and stat rounds every line, so the limit
# of 0.01 um2 is tried just inside and just past on both sides of the chip area.
@pytest.mark.parametrize("chip, passes", [
    ("54.441900", True), ("54.422100", True), ("54.442100", False), ("54.421900", False)])
def test_listed_area_against_chip_area(chip, passes):
    text = edited(BIT_STAT, "54.432000", chip)
    text = edited(text, "        6   54.432 cells", f"        6   {float(chip):.3f} cells")
    if passes:
        assert static.read_stat(text, "full_adder_bit")[1] == float(chip)
    else:
        with pytest.raises(StaticError, match="for the cells listed against a chip area"):
            static.read_stat(text, "full_adder_bit")


@pytest.mark.parametrize("line, passes", [
    ("54.4419", True), ("54.4221", True), ("54.4421", False), ("54.4219", False)])
def test_cells_line_against_chip_area(line, passes):
    text = edited(BIT_STAT, "        6   54.432 cells", f"        6   {line} cells")
    if passes:
        assert static.read_stat(text, "full_adder_bit")[1] == 54.432
    else:
        with pytest.raises(StaticError, match="for the cells line against a chip area"):
            static.read_stat(text, "full_adder_bit")


# Liberty

LIBERTY = """library (small) {
  cell (small_inv) {
    area : 1.0;
  }
  cell ("small_fill") {
    dont_use : true;
    area : 1.0;
  }
  cell (small_nand) {
    area : 2.0;
  }
}
"""


def test_usable_cells_leave_out_dont_use():
    assert static.usable_cells(LIBERTY) == {"small_inv", "small_nand"}


def test_liberty_without_usable_cells_fails():
    with pytest.raises(StaticError, match="no usable cell"):
        static.usable_cells(re.sub(r"area : [\d.]+;", "dont_use : true;", LIBERTY))
    with pytest.raises(StaticError, match="no usable cell"):
        static.usable_cells("library (empty) {\n}\n")


def test_kit_liberty_is_the_typical_one(usable):
    assert static.kit_liberty() == kit_root() / STANDARD_CELLS / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
    assert set(BIT_CELLS) <= usable
    assert "sg13g2_fill_1" not in usable


# the report as the area script reads it

def test_report_gives_both_references():
    text = "area a bit             55.34  um2\nfull-adder bit area    54.43  um2\n"
    assert static.read_report(text) == (55.34, 54.43)


@pytest.mark.parametrize("text, message", [
    ("area a bit  55.34  um2\n", "no line full-adder bit area"),
    ("area a bit  55.34  um2\nfull-adder bit area  54.43\n", "cannot read"),
    ("area a bit  x  um2\nfull-adder bit area  54.43  um2\n", "cannot read"),
    ("area a bit  0.00  um2\nfull-adder bit area  54.43  um2\n", "as 0.00"),
    ("area a bit  55.34  um2\narea a bit  55.35  um2\nfull-adder bit area  54.43  um2\n", "twice"),
])
def test_garbled_report_fails(text, message):
    with pytest.raises(StaticError, match=message):
        static.read_report(text)
