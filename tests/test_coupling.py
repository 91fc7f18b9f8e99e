from pathlib import Path

import pytest

from eddy_rows import coupling

CASE = Path(__file__).resolve().parent / "cases" / "coupling" / "cell.spice"


def test_pairs_sum_both_orders_and_leave_supplies_out():
    pairs = coupling.couplings(CASE.read_text(), "cup")
    assert pairs == {("A", "B"): pytest.approx(2e-15), ("A", "C"): pytest.approx(2e-15)}


def test_largest_first_in_either_order_of_the_lines():
    text = CASE.read_text()
    swapped = text.replace("C3 A C 2e-15", "C3 A C 2.1e-15")
    assert [pair for pair, _ in coupling.largest(coupling.couplings(swapped, "cup"), 2)] == [("A", "C"), ("A", "B")]
    raised = text.replace("C1 A B 1.5e-15", "C1 A B 1.7e-15")
    assert [pair for pair, _ in coupling.largest(coupling.couplings(raised, "cup"), 2)] == [("A", "B"), ("A", "C")]
    # equal values come in name order
    assert [pair for pair, _ in coupling.largest(coupling.couplings(text, "cup"), 1)] == [("A", "B")]


def test_grounded_netlist_keeps_each_net_total():
    text = coupling.grounded(CASE.read_text(), "cup")
    assert coupling.couplings(text, "cup") == {}
    lines = text.splitlines()
    assert "C1a A VSS 1.5e-15" in lines and "C1b B VSS 1.5e-15" in lines
    assert "C4 A VSS 9e-15" in lines and "C6 B B 1e-15" in lines


@pytest.mark.parametrize("line, match", [("C1 A B", "NAME NET NET VALUE"), ("C1 A B 1.5x", "cannot read"),
                                         ("C1 A B -1e-15", "negative")])
def test_garbled_capacitor_fails(line, match):
    text = CASE.read_text().replace("C1 A B 1.5e-15", line)
    with pytest.raises(coupling.CouplingError, match=match):
        coupling.couplings(text, "cup")


def test_missing_cell_and_missing_file_fail(tmp_path, capsys):
    with pytest.raises(coupling.CouplingError, match="not one"):
        coupling.couplings(CASE.read_text(), "other")
    assert coupling.main([str(tmp_path / "none.spice"), "cup"]) == 1
    assert "no netlist" in capsys.readouterr().err


def test_cell_without_coupling_fails(tmp_path):
    path = tmp_path / "quiet.spice"
    path.write_text(".subckt cup A VSS\nC1 A VSS 1e-15\n.ends\n")
    assert coupling.main([str(path), "cup"]) == 1


def test_command_prints_and_writes(tmp_path, capsys):
    out = tmp_path / "grounded.spice"
    assert coupling.main([str(CASE), "cup", "--top", "1", "--grounded", str(out)]) == 0
    assert capsys.readouterr().out.splitlines()[1].split() == ["A", "B", "2.00"]
    assert coupling.couplings(out.read_text(), "cup") == {}
