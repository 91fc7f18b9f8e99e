import itertools
import os
import re
import subprocess
import sys
from multiprocessing import Pool
from pathlib import Path

import pytest

from eddy_rows import capacitance, liberty
from eddy_rows.capacitance import CapacitanceError
from eddy_rows.library import LibraryError, cell, cells, corners, drawn_cells, read_cell
from eddy_rows.liberty import LibertyError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

# domino and dynamic cells are written from their schematics further down
WRITTEN_CELLS = [name for name, described in drawn_cells().items() if described.role not in ("domino", "dynamic")]
FOLDED = CASES / "folded" / "csa_bit_dr"


def run(command, **options):
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=600, **options)


def corner(name):
    return next(entry for entry in corners() if entry.name == name)


@pytest.fixture(scope="session")
def extracted(tmp_path_factory):
    """A folder of CELL.spice from signoff extract and lef/CELL.lef from our LEF writer, for every written cell.
    The committed lef/ lags behind a newly drawn cell until its views are copied, so the test writes its own."""
    folder = tmp_path_factory.mktemp("extracted")
    (folder / "lef").mkdir()
    python = os.environ.get("PYTHON_EXE", sys.executable)
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    for name in WRITTEN_CELLS:
        layout = run([python, f"cells/{name}/layout.py", f"build/gds/{name}.gds"], env=environment)
        assert layout.returncode == 0, layout.stderr
        lef = run([python, "eddy_rows/lef.py", f"build/gds/{name}.gds", f"cells/{name}/{name}.cdl",
                   str(folder / "lef" / f"{name}.lef")], env=environment)
        assert lef.returncode == 0, lef.stderr
        if not cell(name).inputs():
            continue
        extraction = run(["signoff", "extract", "signoff/eddy_rows.toml", name, "--to", str(folder),
                          "--out", str(folder / "log")])
        assert extraction.returncode == 0, extraction.stdout + extraction.stderr
    return folder


@pytest.fixture(scope="session")
def written(extracted, tmp_path_factory):
    folder = tmp_path_factory.mktemp("lib")
    paths = liberty.write(folder / "lib", WRITTEN_CELLS, lef=extracted / "lef", extracted=extracted,
                          runs=folder / "char", workers=3)
    return {path.name: path for path in paths}


def pin_group(text, cell_name, pin):
    group = re.search(rf"cell \({cell_name}\) \{{.*?pin \({pin}\) \{{(.*?)\}}", text, re.S)
    assert group, f"no pin {pin} of {cell_name}"
    return group[1]


def attribute(group, name):
    found = re.search(rf"^\s*{name} : (.+);$", group, re.M)
    assert found, f"no {name}"
    return found[1]


# reading by the tools

def test_files_per_corner(written):
    assert sorted(written) == ["eddy_rows_slow_1p08V_125C.lib", "eddy_rows_typ_1p20V_25C.lib"]


# contents

@pytest.mark.parametrize("name,vdd,temp", [("typ_1p20V_25C", "1.2", "25"), ("slow_1p08V_125C", "1.08", "125")])
def test_header_follows_the_kit(written, name, vdd, temp):
    text = written[f"eddy_rows_{name}.lib"].read_text()
    assert text.startswith("/* Written by eddy_rows/liberty.py")
    for line in ["capacitive_load_unit (1,pf);", 'time_unit : "1ns";', 'current_unit : "1uA";',
                 'voltage_unit : "1V";', 'leakage_power_unit : "1pW";', "input_threshold_pct_rise : 50;",
                 "slew_lower_threshold_pct_fall : 20;", "slew_upper_threshold_pct_rise : 80;",
                 f"nom_voltage : {vdd};", f"nom_temperature : {temp};", f"voltage_map (VDD, {vdd});",
                 "voltage_map (VSS, 0);", f"operating_conditions (eddy_rows_{name})"]:
        assert line in text


# inv_1 A against a hand calculation
#
# Gate area times Cox plus the overlap on both sides, with toxo and lov of
# sg13g2_moslv_parm.lib at pre_layout=0 (as in the extracted netlist):
#   nMOS W 0.60 um, L 0.13 um, toxo 2.2404 nm, lov 29.423 - 9.0 = 20.42 nm
#   pMOS W 0.89 um, L 0.13 um, toxo 1.9704 nm, lov 25.254 - 8.85 = 16.40 nm
#   Cox = 3.9 e0 / toxo: nMOS 15.41 fF/um2, pMOS 17.52 fF/um2
#   gate 1.202 + 2.027 fF, overlap 0.377 + 0.511 fF, sum 4.12 fF
# mos_ss makes both oxides 4 % thicker (3.96 fF). The sum overstates the
# charge, because each channel is inverted only above its threshold and the
# inversion capacitance is below Cox. We measure about 0.6 of it, and accept
# 0.5 to 0.9 of it. A factor of two either way falls outside that band.
EPSILON_OX = 3.9 * 8.854e-12


def hand_capacitance_pf(oxide_scale):
    total = 0.0
    for width, length, toxo, lov in [(0.60e-6, 0.13e-6, 2.2404e-9, 20.42e-9), (0.89e-6, 0.13e-6, 1.9704e-9, 16.40e-9)]:
        cox = EPSILON_OX / (toxo * oxide_scale)
        total += cox * width * (length + 2 * lov)
    return total * 1e12


def test_hand_calculation_numbers():
    assert hand_capacitance_pf(1.0) == pytest.approx(4.12e-3, rel=0.005)


@pytest.mark.parametrize("name,oxide_scale", [("typ_1p20V_25C", 1.0), ("slow_1p08V_125C", 1.04)])
def test_inv_1_input_against_hand_calculation(written, name, oxide_scale):
    group = pin_group(written[f"eddy_rows_{name}.lib"].read_text(), "inv_1", "A")
    measured = float(attribute(group, "capacitance"))
    rise, fall = float(attribute(group, "rise_capacitance")), float(attribute(group, "fall_capacitance"))
    assert measured == max(rise, fall)
    hand = hand_capacitance_pf(oxide_scale)
    assert 0.5 * hand <= measured <= 0.9 * hand, f"{measured * 1e3:.3f} fF against {hand * 1e3:.3f} fF"


# LEF area

def test_area_from_lef():
    assert liberty.cell_area(ROOT / "lef" / "inv_1.lef", "inv_1") == pytest.approx(1.44 * 2.94)
    assert liberty.cell_area(CASES / "inv_1_narrowest.lef", "inv_1") == pytest.approx(0.001 * 2.94)


@pytest.mark.parametrize("lef,message", [("missing.lef", "no LEF"), ("inv_1_garbled_size.lef", "cannot read"),
                                         ("inv_1_no_size.lef", "0 SIZE lines"),
                                         ("inv_1_zero_width.lef", "empty SIZE")])
def test_bad_lef_raises(lef, message):
    with pytest.raises(LibertyError, match=message):
        liberty.cell_area(CASES / lef, "inv_1")


def test_lef_of_another_macro_raises():
    with pytest.raises(LibertyError, match="no MACRO tap_1"):
        liberty.cell_area(ROOT / "lef" / "inv_1.lef", "tap_1")


# missing netlists

def test_missing_netlist_raises(tmp_path):
    lef = lefs(tmp_path / "lef", {name: 1.44 for name in WRITTEN_CELLS})
    with pytest.raises(CapacitanceError, match="no extracted netlist .*inv_1.spice"):
        liberty.write(tmp_path / "lib", WRITTEN_CELLS, lef=lef, extracted=tmp_path, runs=tmp_path / "char")
    assert not (tmp_path / "lib").exists()


def test_csa_sum_dr_without_netlist_raises(tmp_path):
    with pytest.raises(CapacitanceError, match="csa_sum_dr.spice"):
        liberty.write(tmp_path / "lib", ["csa_sum_dr"], lef=ROOT / "lef", extracted=tmp_path,
                      runs=tmp_path / "char")


def test_command_names_the_missing_netlist(tmp_path):
    result = run([sys.executable, "-m", "eddy_rows.liberty", str(tmp_path / "lib"), "--cells", "csa_sum_dr",
                  "--lef", str(ROOT / "lef"), "--extracted", str(tmp_path)],
                 env=dict(os.environ, PYTHONPATH=str(ROOT)))
    assert result.returncode != 0
    assert re.search(r"^liberty: no extracted netlist \S*/csa_sum_dr.spice for csa_sum_dr", result.stderr, re.M)
    assert not (tmp_path / "lib").exists()


def test_netlist_ports_must_match():
    with pytest.raises(CapacitanceError, match="differ"):
        capacitance.subckt_ports(CASES / "inv_1_missing_port" / "inv_1.spice", cell("inv_1"))
    with pytest.raises(CapacitanceError, match="no subcircuit inv_1"):
        capacitance.subckt_ports(CASES / "csa_sum_dr_schematic" / "csa_sum_dr.spice", cell("inv_1"))


# ngspice runs that give no capacitance

@pytest.mark.parametrize("case,message", [("inv_1_broken", "exited with status"), ("inv_1_open", "not positive")])
def test_failed_run_raises(tmp_path, case, message):
    with pytest.raises(CapacitanceError, match=message):
        capacitance.measure(["inv_1"], [corner("typ_1p20V_25C")], extracted=CASES / case, runs=tmp_path, workers=1)


def test_failed_measurement_raises():
    with pytest.raises(CapacitanceError, match="out of interval"):
        capacitance.charges((CASES / "ngspice_failed_measure.log").read_text(), "case")
    with pytest.raises(CapacitanceError, match="no rise_charge"):
        capacitance.charges("fall_charge = 3.1e-15 from= 5e-09 to= 7.5e-09\n", "case")


def test_charge_must_be_positive():
    assert capacitance.charges("rise_charge = -1e-21 from=1\nfall_charge = 1e-21 from=1\n", "case") == (1e-21, 1e-21)
    with pytest.raises(CapacitanceError, match="not positive"):
        capacitance.charges("rise_charge = 0 from=1\nfall_charge = 1e-21 from=1\n", "case")
    with pytest.raises(CapacitanceError, match="not positive"):
        capacitance.charges("rise_charge = -1e-21 from=1\nfall_charge = -1e-21 from=1\n", "case")


def test_worst_over_side_states():
    first, second = (1.2e-15, 2.4e-15), (3.6e-15, 1.2e-15)
    for order in ([first, second], [second, first]):
        rise, fall = capacitance.worst(order, 1.2)
        assert rise == pytest.approx(3.0e-3) and fall == pytest.approx(2.0e-3)
    with pytest.raises(CapacitanceError):
        capacitance.worst([], 1.2)


# domino stimulus

def test_side_states_are_legal():
    sum_cell = cell("csa_sum_dr")
    states = [dict(state) for state in capacitance.side_states(sum_cell, "A_T")]
    assert len(states) == 4 and len({tuple(sorted(state.items())) for state in states}) == 4
    for state in states:
        assert set(state) == {"A_F", "B_T", "B_F", "C_T", "C_F"}
        assert state["A_F"] == 0 and state["B_T"] + state["B_F"] == 1 and state["C_T"] + state["C_F"] == 1
    pe_states = [dict(state) for state in capacitance.side_states(sum_cell, "PE")]
    assert len(pe_states) == 8
    assert all(sum(state[true] for true, _ in sum_cell.rails) + sum(state[false] for _, false in sum_cell.rails) == 3
               for state in pe_states)
    assert capacitance.side_states(cell("inv_1"), "A") == [()]


def test_domino_deck_evaluates_before_the_rail_rises():
    job = capacitance.jobs(["csa_sum_dr"], [corner("typ_1p20V_25C")], extracted=CASES / "csa_sum_dr_schematic")[0]
    text = capacitance.deck(job)
    assert job.pin == "A_T"
    assert f"VPE PE 0 {capacitance.ramp(capacitance.PE_RISE, capacitance.PE_FALL, 1.2)}" in text
    assert "VA_F A_F 0 0\n" in text
    assert capacitance.PE_RISE + capacitance.RAMP < capacitance.PIN_RISE
    assert capacitance.PIN_RISE + capacitance.SETTLE < capacitance.PE_FALL
    assert capacitance.PE_FALL + capacitance.RAMP < capacitance.PIN_FALL


def test_csa_sum_dr_on_schematic(tmp_path):
    paths = liberty.write(tmp_path / "lib", ["csa_sum_dr"], lef=ROOT / "lef",
                          extracted=CASES / "csa_sum_dr_schematic", runs=tmp_path / "char", workers=3,
                          corners=[corner("typ_1p20V_25C")])
    text = paths[0].read_text()
    sum_cell = cell("csa_sum_dr")
    rise = {pin: float(attribute(pin_group(text, "csa_sum_dr", pin), "rise_capacitance"))
            for pin in sum_cell.inputs()}
    for true, false in sum_cell.rails:
        assert rise[true] == pytest.approx(rise[false], rel=0.01)

    # two A devices against one C device
    assert rise["A_T"] > 1.3 * rise["C_T"]


# the array bit: pp_and_st and the dynamic cells

NEW_CELLS = ["pp_and_st", "csa_bit_dr", "csa_bit_ip_dr"]
DYNAMIC = ["csa_bit_dr", "csa_bit_ip_dr"]


def schematics(folder, names):
    """A folder of CELL.spice that holds each cell's CDL, in place of its extracted netlist."""
    folder.mkdir(parents=True, exist_ok=True)
    for name in names:
        (folder / f"{name}.spice").write_text((ROOT / "cells" / name / f"{name}.cdl").read_text())
    return folder


def lefs(folder, widths):
    """A LEF of each cell with nothing but its SIZE, for the area."""
    folder.mkdir(parents=True, exist_ok=True)
    for name, width in widths.items():
        (folder / f"{name}.lef").write_text(f"VERSION 5.8 ;\nMACRO {name}\n  CLASS CORE ;\n"
                                            f"  SIZE {width:.3f} BY 2.940 ;\n  SITE eddy_site ;\nEND {name}\n"
                                            "END LIBRARY\n")
    return folder


def legal(described, levels):
    return evaluate(described.legal, levels)


@pytest.mark.parametrize("name", DYNAMIC)
def test_dynamic_rail_swings_in_precharge_over_every_legal_side_state(name):
    described = cell(name)
    for pin in [rail for pair in described.rails for rail in pair]:
        states = [dict(state) for state in capacitance.side_states(described, pin)]
        others = [other for other in described.inputs() if other not in (pin, "PE")]
        assert len(states) == 2 ** len(others) == 32
        assert len({tuple(sorted(state.items())) for state in states}) == 32
        for state in states:
            assert state["PE"] == 0 and set(state) == set(others) | {"PE"}
            assert legal(described, state | {pin: 0}) and legal(described, state | {pin: 1})

        # the same swing with PE high would leave a pair at the spacer or both high
        assert not all(legal(described, state | {"PE": 1, pin: level}) for state in states for level in (0, 1))


@pytest.mark.parametrize("name", DYNAMIC)
def test_dynamic_precharge_pin_evaluates_valid_codes(name):
    described = cell(name)
    states = [dict(state) for state in capacitance.side_states(described, "PE")]
    assert len(states) == 8
    for state in states:
        assert legal(described, state | {"PE": 1})
        assert all(state[true] + state[false] == 1 for true, false in described.rails)


def test_dynamic_rail_deck_holds_the_precharge(tmp_path):
    folder = schematics(tmp_path / "netlists", ["csa_bit_dr"])
    jobs = capacitance.jobs(["csa_bit_dr"], [corner("typ_1p20V_25C")], extracted=folder, runs=tmp_path / "char")
    rail = next(job for job in jobs if job.pin == "A_T")
    text = capacitance.deck(rail)
    assert "VPE PE 0 0\n" in text and "VPE PE 0 PWL" not in text
    assert f"VA_T A_T 0 {capacitance.ramp(capacitance.PIN_RISE, capacitance.PIN_FALL, 1.2)}" in text
    precharge = next(job for job in jobs if job.pin == "PE")
    swing = capacitance.ramp(capacitance.PIN_RISE, capacitance.PIN_FALL, 1.2)
    assert f"VPE PE 0 {swing}" in capacitance.deck(precharge)
    assert len(jobs) == 6 * 32 + 8


def test_cdl_is_called_as_kit_instances():
    text = capacitance.kit_instances((ROOT / "cells" / "pp_and_st" / "pp_and_st.cdl").read_text())
    assert "\nXMNX P_F X n1 VSS sg13_lv_nmos" in text and not re.search(r"^M", text, re.M)
    extracted = "X0 VSS PE foot VSS sg13_lv_nmos w=0.4u l=0.13u\n"
    assert capacitance.kit_instances(extracted) == extracted


def test_new_cells_in_liberty(tmp_path, monkeypatch):
    # the capacitances are stand-ins here; the runs below measure them
    def measure(names, corners, extracted, runs, workers):
        return {entry.name: {name: {pin: (1e-3 * (index + 1), 0.5e-3 * (index + 1))
                                    for index, pin in enumerate(cell(name).inputs())} for name in names}
                for entry in corners}

    monkeypatch.setattr(capacitance, "measure", measure)
    widths = {"pp_and_st": 2.40, "csa_bit_dr": 13.92, "csa_bit_ip_dr": 14.40}
    paths = liberty.write(tmp_path / "lib", NEW_CELLS[::-1], lef=lefs(tmp_path / "lef", widths),
                          extracted=tmp_path, runs=tmp_path / "char")
    for path in paths:
        text = path.read_text()
        assert [found for found in re.findall(r"cell \((\w+)\)", text)] == NEW_CELLS
        assert "timing" not in text
        for name in NEW_CELLS:
            group = text.split(f"cell ({name}) {{", 1)[1].split("\n  cell (", 1)[0]
            assert f"area : {widths[name] * 2.94:.6g};" in group
            assert ("dont_use : true;" in group) == (name in DYNAMIC)
            described = cell(name)
            for index, pin in enumerate(described.inputs()):
                pins = pin_group(text, name, pin)
                assert attribute(pins, "direction") == "input"
                assert float(attribute(pins, "capacitance")) == pytest.approx(1e-3 * (index + 1))
                assert float(attribute(pins, "fall_capacitance")) == pytest.approx(0.5e-3 * (index + 1))
            for port in described.outputs():
                pins = pin_group(text, name, port.name)
                assert attribute(pins, "direction") == "output"
                assert attribute(pins, "function") == f'"{port.function}"'
                assert "capacitance" not in pins


def test_pp_and_st_is_a_static_and():
    outputs = {port.name: port.function for port in cell("pp_and_st").outputs()}
    for x, y in itertools.product((0, 1), repeat=2):
        assert evaluate(outputs["P_T"], {"X": x, "Y": y}) == bool(x & y)
        assert evaluate(outputs["P_F"], {"X": x, "Y": y}) == (not x & y)


@pytest.mark.parametrize("name", DYNAMIC)
def test_dynamic_cell_is_high_unless_discharged(name):
    outputs = {port.name: port.function for port in cell(name).outputs()}
    for p, a, b in itertools.product((0, 1), repeat=3):
        code = {"P_T": p, "P_F": 1 - p, "A_T": a, "A_F": 1 - a, "B_T": b, "B_F": 1 - b}
        total = p + a + b
        expected = {"S_T": total % 2 == 1, "S_F": total % 2 == 0, "CO_T": total >= 2, "CO_F": total < 2}
        for output, function in outputs.items():
            assert evaluate(function, code | {"PE": 1}) == expected[output], (output, p, a, b)

    # while PE is low every code holds both rails of each output high, the spacer and both rails high too
    for levels in itertools.product((0, 1), repeat=6):
        inputs = dict(zip(["P_T", "P_F", "A_T", "A_F", "B_T", "B_F"], levels)) | {"PE": 0}
        assert all(evaluate(function, inputs) for function in outputs.values())


# pp_and_st X against a hand calculation
#
# X drives the upper nMOS of the NAND2 stack (W 0.60 um) and one of its parallel pMOS (W 0.50 um), with
# the oxides and overlaps of the inv_1 calculation above: gate 1.202 + 1.139 fF, overlap 0.378 + 0.287 fF,
# sum 3.01 fF. With Y high the stack's lower device grounds n1. We accept 0.5 to 0.9 of the sum, as for
# inv_1.

def hand_nand_capacitance_pf(oxide_scale):
    total = 0.0
    for width, length, toxo, lov in [(0.60e-6, 0.13e-6, 2.2404e-9, 20.42e-9), (0.50e-6, 0.13e-6, 1.9704e-9, 16.40e-9)]:
        total += EPSILON_OX / (toxo * oxide_scale) * width * (length + 2 * lov)
    return total * 1e12


def test_pp_and_st_on_schematic(tmp_path):
    assert hand_nand_capacitance_pf(1.0) == pytest.approx(3.01e-3, rel=0.005)
    widths = {"pp_and_st": 2.40}
    paths = liberty.write(tmp_path / "lib", ["pp_and_st"], lef=lefs(tmp_path / "lef", widths),
                          extracted=schematics(tmp_path / "netlists", ["pp_and_st"]), runs=tmp_path / "char",
                          workers=3)
    for path, oxide_scale in zip(paths, (1.0, 1.04)):
        text = path.read_text()
        hand = hand_nand_capacitance_pf(oxide_scale)
        for pin in ("X", "Y"):
            measured = float(attribute(pin_group(text, "pp_and_st", pin), "capacitance"))
            assert 0.5 * hand <= measured <= 0.9 * hand, f"{pin} {measured * 1e3:.3f} fF against {hand * 1e3:.3f} fF"


# A_T of csa_bit_ip_dr over its 32 precharge states
#
# A_T gates four nMOS of W 0.40 um (two of the sum tree's A level and two of the carry trees). Their
# overlaps alone give 4 x 2 x 20.42 nm x 0.40 um x 15.41 fF/um2 = 1.01 fF, and gate and overlaps together
# 4 x 0.40 um x (0.13 + 2 x 0.02042) um x 15.41 fF/um2 = 4.21 fF. In precharge x0, x1 and ka are held at
# VDD, so those channels are partly off and the worst state must lie between the two bounds.

def test_dynamic_rail_capacitance_on_schematic(tmp_path):
    folder = schematics(tmp_path / "netlists", ["csa_bit_ip_dr"])
    jobs = [job for job in capacitance.jobs(["csa_bit_ip_dr"], [corner("typ_1p20V_25C")], extracted=folder,
                                            runs=tmp_path / "char") if job.pin == "A_T"]
    assert len(jobs) == 32
    with Pool(3) as pool:
        measured = pool.map(capacitance.run, jobs, chunksize=1)
    rise, fall = capacitance.worst(measured, 1.2)
    for value in (rise, fall):
        assert 1.01e-3 < value < 4.21e-3, f"{value * 1e3:.3f} fF"
    spread = [charge / 1.2 for pair in measured for charge in pair]
    assert max(spread) > min(spread), "every side state gave the same charge"


# functions

def evaluate(expression, levels):
    python = expression.replace("!", " not ").replace("~", " not ").replace("&", " and ").replace("|", " or ")
    return bool(eval(python, {}, dict(levels)))


def test_csa_sum_dr_is_dual_rail_xor3():
    outputs = {port.name: port.function for port in cell("csa_sum_dr").outputs()}
    for a, b, c, pe in itertools.product((0, 1), repeat=4):
        levels = {"A_T": a, "A_F": 1 - a, "B_T": b, "B_F": 1 - b, "C_T": c, "C_F": 1 - c, "PE": pe}
        assert evaluate(outputs["S_T"], levels) == bool(pe and a ^ b ^ c)
        assert evaluate(outputs["S_F"], levels) == bool(pe and not a ^ b ^ c)
    spacer = {name: 0 for name in cell("csa_sum_dr").inputs()} | {"PE": 1}
    assert not evaluate(outputs["S_T"], spacer) and not evaluate(outputs["S_F"], spacer)


def test_csa_bit_dr_is_a_carry_save_bit_with_its_product():
    # the folded cell of step 4, whose functions held the product X & Y
    folded = read_cell(FOLDED)
    outputs = {port.name: port.function for port in folded.outputs()}
    for x, y, a, b, pe in itertools.product((0, 1), repeat=5):
        levels = {"X_T": x, "X_F": 1 - x, "Y_T": y, "Y_F": 1 - y, "A_T": a, "A_F": 1 - a,
                  "B_T": b, "B_F": 1 - b, "PE": pe}
        product = x & y
        carry = product + a + b >= 2
        assert evaluate(outputs["S_T"], levels) == bool(pe and product ^ a ^ b)
        assert evaluate(outputs["S_F"], levels) == bool(pe and not product ^ a ^ b)
        assert evaluate(outputs["CO_T"], levels) == bool(pe and carry)
        assert evaluate(outputs["CO_F"], levels) == bool(pe and not carry)
    spacer = {name: 0 for name in folded.inputs()} | {"PE": 1}
    assert not any(evaluate(function, spacer) for function in outputs.values())


def test_csa_carry_dr_is_a_dual_rail_majority():
    outputs = {port.name: port.function for port in cell("csa_carry_dr").outputs()}
    for a, b, c, pe in itertools.product((0, 1), repeat=4):
        levels = {"A_T": a, "A_F": 1 - a, "B_T": b, "B_F": 1 - b, "C_T": c, "C_F": 1 - c, "PE": pe}
        assert evaluate(outputs["CO_T"], levels) == bool(pe and a + b + c >= 2)
        assert evaluate(outputs["CO_F"], levels) == bool(pe and a + b + c < 2)
    spacer = {name: 0 for name in cell("csa_carry_dr").inputs()} | {"PE": 1}
    assert not any(evaluate(function, spacer) for function in outputs.values())


def test_pp_and_dr_is_a_dual_rail_and():
    outputs = {port.name: port.function for port in cell("pp_and_dr").outputs()}
    for x, y, pe in itertools.product((0, 1), repeat=3):
        levels = {"X_T": x, "X_F": 1 - x, "Y_T": y, "Y_F": 1 - y, "PE": pe}
        assert evaluate(outputs["P_T"], levels) == bool(pe and x & y)
        assert evaluate(outputs["P_F"], levels) == bool(pe and not x & y)
    spacer = {name: 0 for name in cell("pp_and_dr").inputs()} | {"PE": 1}
    assert not any(evaluate(function, spacer) for function in outputs.values())


# library description

def test_library_cells():
    assert list(cells()) == ["tap_1", "fill_1", "inv_1", "pp_and_st", "csa_carry_dr", "csa_sum_dr", "pp_and_dr",
                             "csa_bit_dr", "csa_bit_ip_dr"]
    assert [port.name for port in cell("csa_sum_dr").ports] == \
        ["A_T", "A_F", "B_T", "B_F", "C_T", "C_F", "PE", "S_T", "S_F", "VDD", "VSS"]
    assert cell("tap_1").inputs() == [] and cell("tap_1").supplies() == ["VDD", "VSS"]


def test_corners_from_the_specification():
    assert [(entry.name, entry.models, entry.vdd, entry.temp) for entry in corners()] == \
        [("typ_1p20V_25C", "mos_tt", 1.2, 25.0), ("slow_1p08V_125C", "mos_ss", 1.08, 125.0)]
    with pytest.raises(LibraryError, match="lacks"):
        corners(CASES / "limits_corner_without_vdd.toml")
    with pytest.raises(LibraryError, match="cannot read"):
        corners(CASES / "missing.toml")
