import re
from pathlib import Path

import pytest

from eddy_rows import capacitance, stage_delay
from eddy_rows.library import LibraryError, cell, corners
from eddy_rows.stage_delay import StageDelayError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FOLDED = CASES / "folded"
CDL = FOLDED / "csa_bit_dr" / "csa_bit_dr.cdl"
GOOD = (CASES / "stage_delay_1100.log").read_text()
VDD = 1.2


# the folded csa_bit_dr of step 4 is the domino cell with the most rail pairs

@pytest.fixture
def bit():
    return stage_delay.described("csa_bit_dr", FOLDED)


def typical():
    return next(corner for corner in corners() if corner.models == "mos_tt")


def edit(text, old, new):
    assert old in text
    return text.replace(old, new)


def one_foot():
    return edit(CDL.read_text(), "MF2 foot PE VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1\n", "")


def extracted():
    """The CDL as Magic writes it: numbered X instances with drain and source swapped, diffusion
    parameters, coupling capacitors and lower-case cards."""
    lines = [".subckt csa_bit_dr X_T X_F Y_T Y_F A_T A_F B_T B_F PE S_T S_F CO_T CO_F VDD VSS"]
    devices = [line.split() for line in CDL.read_text().splitlines() if line.startswith("M")]
    for number, (_, drain, gate, source, bulk, model, *_) in enumerate(devices):
        lines.append(f"X{number} {source} {gate} {drain} {bulk} {model} ad=0.136p pd=1.48u as=0.136p ps=1.48u "
                     f"w=0.4u l=0.13u pre_layout=0")
    lines += ["Cw0 dyn_t x0 1.05988e-15", "Cw1 dyn_f x1 1.3454e-15", "Cw2 dyn_ct VSS 2.1e-16", ".ends csa_bit_dr  "]
    return "* csa_bit_dr, extracted by Magic\n" + "\n".join(lines) + "\n"


# codes and functions

def test_rising_rails_follow_the_sum_and_carry(bit):
    for code in stage_delay.codes(bit):
        x, y, a, b = (int(bit_) for bit_ in code)
        p = x & y
        s, co = p ^ a ^ b, (p + a + b) >= 2
        assert stage_delay.rising(bit, code) == {"S_T": bool(s), "S_F": not s, "CO_T": co, "CO_F": not co}
    assert len(stage_delay.codes(bit)) == 16


@pytest.mark.parametrize("code", ["110", "11000", "11x0", ""])
def test_bad_code_raises(bit, code):
    with pytest.raises(StageDelayError, match="needs one bit"):
        stage_delay.levels(bit, code)


def test_garbled_function_raises():
    with pytest.raises(StageDelayError, match="cannot read the function"):
        stage_delay.evaluate("A_T & B_T.real", {"A_T": 1, "B_T": 1})


def test_logic_cell_raises():
    with pytest.raises(StageDelayError, match="no domino cell"):
        stage_delay.levels(cell("inv_1"), "")


# netlist

def test_cdl_becomes_kit_instances_with_loads(bit):
    text, nodes = stage_delay.prepared(CDL.read_text(), bit)
    assert nodes == ["dyn_cf", "dyn_ct", "dyn_f", "dyn_t"]
    body = text.split(".SUBCKT csa_bit_dr")[1].split(".ENDS")[0]
    assert "\nM" not in body and "\nXMF foot PE VSS VSS sg13_lv_nmos" in body
    assert "\nXMF2 foot PE VSS VSS sg13_lv_nmos" in body
    assert "Cload_dyn_t dyn_t VSS 1f" in body


def test_foot_copies_are_instances(bit):
    text, _ = stage_delay.prepared(one_foot(), bit, feet=4)
    feet = [line.split()[0] for line in text.splitlines() if " PE VSS VSS sg13_lv_nmos" in line]
    assert feet == ["XMF", "XMF2", "XMF3", "XMF4"]
    assert " m=" not in text.lower()


def test_extracted_foot_is_found(bit):
    # Magic writes the foot's drain and source the other way round
    text = edit(one_foot(), "MF foot PE VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1",
                "X17 VSS PE foot VSS sg13_lv_nmos ad=0.1p w=0.4u l=0.13u pre_layout=0")
    netlist, _ = stage_delay.prepared(text, bit, feet=2)
    assert "X172 VSS PE foot VSS" in netlist


def test_two_feet_raise(bit):
    with pytest.raises(StageDelayError, match="2 nMOS with gate PE"):
        stage_delay.prepared(CDL.read_text(), bit, feet=2)
    text = edit(one_foot(), "MYT pt1 Y_T foot", "MYT pt1 PE foot")
    with pytest.raises(StageDelayError, match="2 nMOS with gate PE"):
        stage_delay.prepared(text, bit, feet=2)


def test_extracted_netlist_keeps_its_parasitics_and_gains_the_loads(bit):
    text, nodes = stage_delay.prepared(extracted(), bit)
    assert nodes == ["dyn_cf", "dyn_ct", "dyn_f", "dyn_t"]
    body = text.split(".subckt csa_bit_dr")[1].split(".ends")[0]
    assert "\nX0 VSS PE foot VSS sg13_lv_nmos ad=0.136p" in body and "\nXX" not in body
    assert "\nCw0 dyn_t x0 1.05988e-15\nCw1" in body
    assert body.rstrip().endswith("Cload_dyn_t dyn_t VSS 1f")
    assert text.rstrip().endswith(".ends csa_bit_dr")


@pytest.mark.parametrize("old, new", [("dyn_ct", "a_1082_412#"), ("dyn_cf", "dyn_ct"), ("x0", "dyn_x0")])
def test_dynamic_nodes_must_match_the_outputs(bit, old, new):
    text = extracted().replace(f" {old} ", f" {new} ")
    with pytest.raises(StageDelayError, match="do not match its 4 outputs"):
        stage_delay.prepared(text, bit)


def test_netlist_without_dynamic_nodes_raises(bit):
    with pytest.raises(StageDelayError, match="no dynamic node"):
        stage_delay.prepared(CDL.read_text().replace("dyn_", "n_"), bit)


def test_netlist_of_another_cell_raises(bit):
    with pytest.raises(StageDelayError, match="no subcircuit csa_bit_dr"):
        stage_delay.prepared((ROOT / "cells" / "inv_1" / "inv_1.cdl").read_text(), bit)


def test_missing_netlist_raises(tmp_path):
    with pytest.raises(StageDelayError, match="no netlist"):
        stage_delay.plan("csa_bit_dr", tmp_path / "csa_bit_dr.cdl", [typical()], out=tmp_path, cells=FOLDED)


def test_command_names_the_missing_netlist(tmp_path):
    with pytest.raises(SystemExit, match="no netlist"):
        stage_delay.main(["csa_bit_dr", "--cell-dir", str(FOLDED), "--netlist", str(tmp_path / "missing.spice"),
                          "--out", str(tmp_path)])


@pytest.mark.parametrize("options, message", [(["--feet", "2", "--summary"], "without --feet"),
                                              (["--extracted", str(CDL), "--study"], "no --extracted")])
def test_command_refuses_options_that_do_not_go_together(tmp_path, options, message):
    out = tmp_path / "out.txt"
    with pytest.raises(SystemExit, match=message):
        stage_delay.main(["csa_bit_dr", "--cell-dir", str(FOLDED), "--netlist", str(CDL), "--out", str(tmp_path)]
                         + options + [str(out)])
    assert not out.exists()


def test_command_names_a_missing_extracted_netlist_before_any_run(tmp_path, monkeypatch):
    monkeypatch.setattr(stage_delay, "measure", lambda *args: pytest.fail("measured before the check"))
    with pytest.raises(SystemExit, match="no netlist"):
        stage_delay.main(["csa_bit_dr", "--cell-dir", str(FOLDED), "--netlist", str(CDL), "--extracted",
                          str(tmp_path / "missing.spice"), "--out", str(tmp_path)])


def test_unknown_corner_raises(tmp_path):
    with pytest.raises(SystemExit, match="no corner nokit"):
        stage_delay.main(["csa_bit_dr", "--cell-dir", str(FOLDED), "--netlist", str(CDL), "--corners", "nokit",
                          "--out", str(tmp_path)])


def test_deck_measures_the_rails_of_the_code(bit, tmp_path):
    job = stage_delay.Job("csa_bit_dr", CDL, "1100", typical(), tmp_path, cells=FOLDED)
    text = stage_delay.deck(job, stage_delay.netlist_ports(CDL, bit))
    assert ".measure tran delay_s_t trig v(PE) val=0.6 rise=1 targ v(S_T) val=0.6 rise=1" in text
    assert ".measure tran peak_s_f max v(S_F)" in text and ".measure tran delay_co_f" in text
    assert "VPE PE 0 PWL(0 0 1n 0 1.05n 1.2)" in text
    assert "VX_T X_T 0 1.2" in text and "VX_F X_F 0 0" in text and "VA_T A_T 0 0" in text
    assert ".option num_threads=1" in text


# logs

def test_good_log(bit):
    assert stage_delay.delays(GOOD, bit, "1100", VDD, "case") == {"S_T": 4.642815e-10, "CO_F": 2.57582e-10}


def test_ngspice_error_raises(bit):
    with pytest.raises(StageDelayError, match="unknown subckt"):
        stage_delay.delays((CASES / "stage_delay_unknown_model.log").read_text(), bit, "1100", VDD, "case")


def test_missing_measurement_raises(bit):
    log = edit(GOOD, "peak_co_t           =  1.933311e-03 at=  1.031000e-09\n", "")
    with pytest.raises(StageDelayError, match="gave no peak_co_t"):
        stage_delay.delays(log, bit, "1100", VDD, "case")


@pytest.mark.parametrize("value", ["4.64x815e-10", "failed", "nan", "inf"])
def test_garbled_number_raises(bit, value):
    with pytest.raises(StageDelayError, match="cannot read delay_s_t"):
        stage_delay.delays(edit(GOOD, "4.642815e-10", value), bit, "1100", VDD, "case")


def test_output_that_never_rises_raises(bit):
    with pytest.raises(StageDelayError, match="S_T never rose"):
        stage_delay.delays((CASES / "stage_delay_no_foot.log").read_text(), bit, "1100", VDD, "case")


def test_wrong_rail_that_rises_raises(bit):
    log = edit(GOOD, "peak_s_f            =  1.932690e-03", "peak_s_f            =  1.190000e+00")
    with pytest.raises(StageDelayError, match="S_F rose to 1.190 V but must stay low"):
        stage_delay.delays(log, bit, "1100", VDD, "case")


@pytest.mark.parametrize("peak, fails", [("5.999990e-01", False), ("6.000000e-01", True)])
def test_stay_low_limit(bit, peak, fails):
    log = edit(GOOD, "peak_co_t           =  1.933311e-03", f"peak_co_t           =  {peak}")
    if fails:
        with pytest.raises(StageDelayError, match="CO_T rose"):
            stage_delay.delays(log, bit, "1100", VDD, "case")
    else:
        assert set(stage_delay.delays(log, bit, "1100", VDD, "case")) == {"S_T", "CO_F"}


@pytest.mark.parametrize("rest, fails", [("5.999990e-01", False), ("6.000000e-01", True)])
def test_precharge_limit(bit, rest, fails):
    log = edit(GOOD, "rest_s_t            =  8.818603e-08", f"rest_s_t            =  {rest}")
    if fails:
        with pytest.raises(StageDelayError, match="S_T is above half VDD before PE rises"):
            stage_delay.delays(log, bit, "1100", VDD, "case")
    else:
        assert "S_T" in stage_delay.delays(log, bit, "1100", VDD, "case")


@pytest.mark.parametrize("delay, fails", [("1.000000e-15", False), ("0.000000e+00", True), ("-1.000000e-12", True)])
def test_delay_must_be_positive(bit, delay, fails):
    log = edit(GOOD, "4.642815e-10", delay)
    if fails:
        with pytest.raises(StageDelayError, match="not positive"):
            stage_delay.delays(log, bit, "1100", VDD, "case")
    else:
        assert stage_delay.delays(log, bit, "1100", VDD, "case")["S_T"] == 1e-15


# worst

@pytest.mark.parametrize("order", [("1100", "1110", "1111"), ("1111", "1110", "1100")])
def test_worst_over_codes_in_both_orders(order):
    runs = {"1100": {"S_T": 4e-10, "CO_F": 2e-10}, "1110": {"S_F": 5e-10, "CO_T": 3e-10},
            "1111": {"S_T": 3e-10, "CO_T": 4e-10}}
    found = stage_delay.worst({code: runs[code] for code in order})
    assert found == {"S_T": (4e-10, "1100"), "CO_F": (2e-10, "1100"), "S_F": (5e-10, "1110"),
                     "CO_T": (4e-10, "1111")}


@pytest.mark.parametrize("first, second", [(3e-10, 5e-10), (5e-10, 3e-10)])
def test_worst_of_one_output_in_both_orders(first, second):
    found = stage_delay.worst({"0000": {"S_F": first}, "0011": {"S_F": second}})
    assert found["S_F"] == (5e-10, "0000" if first > second else "0011")


def test_worst_of_nothing_raises():
    with pytest.raises(StageDelayError, match="no runs"):
        stage_delay.worst({})
    with pytest.raises(StageDelayError, match="no output rose"):
        stage_delay.worst({"0000": {}})


@pytest.mark.parametrize("order", [("S_T", "S_F"), ("S_F", "S_T")])
def test_study_takes_the_worst_output_in_both_orders(bit, order):
    delays = {"S_T": (4e-10, "1100"), "S_F": (5e-10, "1110")}
    results = {(2, "typ_1p20V_25C"): {name: delays[name] for name in order}}
    text = stage_delay.study(bit, results, "command", CDL, ["1100", "1110"])
    assert text.startswith("# Written by eddy_rows/stage_delay.py. Re-run with: command\n")
    assert text.splitlines()[-1].split() == ["2", "typ_1p20V_25C", "500.0", "S_F", "1110"]


# summary

SLOW = "slow_1p08V_125C"
TYPICAL = "typ_1p20V_25C"


def summary_results(order=("S_T", "S_F", "CO_T", "CO_F")):
    delays = {"S_T": (3.5e-10, "1100"), "S_F": (3.6e-10, "1110"), "CO_T": (2.0e-10, "1111"),
              "CO_F": (1.9e-10, "0000")}
    slower = {name: (delay * 2, code) for name, (delay, code) in delays.items()}
    return {("pre-layout", TYPICAL): {name: delays[name] for name in order},
            ("extracted", SLOW): {name: slower[name] for name in order}}


def test_summary_table(bit):
    text = stage_delay.summary(bit, summary_results(), "command", {"pre-layout": CDL}, None)
    lines = text.splitlines()
    assert lines[0] == "# Written by eddy_rows/stage_delay.py. Re-run with: command"
    assert "1 fF on each dyn_* node" in text and "3 fF on each output" in text
    assert lines[-7].split() == ["output", "pre-layout", "extracted"]
    assert lines[-6].split() == [TYPICAL, SLOW]
    assert lines[-5].split() == ["S_T", "350.0", "1100", "700.0", "1100"]
    assert lines[-1].split() == ["worst", "360.0", "1110", "S_F", "720.0", "1110", "S_F"]
    assert lines[-5].index("700.0") - lines[-5].index("350.0") == lines[-6].index(SLOW) - lines[-6].index(TYPICAL)


@pytest.mark.parametrize("order", [("S_T", "S_F", "CO_T", "CO_F"), ("CO_F", "CO_T", "S_F", "S_T")])
def test_summary_keeps_the_output_order_and_worst_in_both_orders(bit, order):
    lines = stage_delay.summary(bit, summary_results(order), "command", {"pre-layout": CDL}, None).splitlines()
    assert [line.split()[0] for line in lines[-5:]] == ["S_T", "S_F", "CO_T", "CO_F", "worst"]
    assert lines[-1].split()[1:4] == ["360.0", "1110", "S_F"]


@pytest.mark.parametrize("first, second", [(3.6e-10, 3.7e-10), (3.7e-10, 3.6e-10)])
def test_summary_worst_of_two_close_outputs(bit, first, second):
    results = summary_results()
    results[("pre-layout", TYPICAL)].update({"S_T": (first, "1100"), "S_F": (second, "1110")})
    worst = stage_delay.summary(bit, results, "command", {}, None).splitlines()[-1].split()
    assert worst[1:4] == (["370.0", "1100", "S_T"] if first > second else ["370.0", "1110", "S_F"])


def test_summary_without_an_output_raises(bit):
    results = summary_results()
    del results[("extracted", SLOW)]["CO_T"]
    with pytest.raises(StageDelayError, match=f"extracted {SLOW}: no delay of CO_T"):
        stage_delay.summary(bit, results, "command", {}, None)
    with pytest.raises(StageDelayError, match="no results"):
        stage_delay.summary(bit, {}, "command", {}, None)


def test_command_writes_the_summary(bit, tmp_path, monkeypatch):
    ran = []

    def measure(name, netlist, corners, selected, feet, out, workers, cells=None):
        ran.append((Path(netlist).name, out))
        found = summary_results()[("pre-layout", TYPICAL)]
        return {(0, corner.name): found for corner in corners}

    monkeypatch.setattr(stage_delay, "measure", measure)
    (tmp_path / "csa_bit_dr.spice").write_text(extracted())
    options = ["csa_bit_dr", "--cell-dir", str(FOLDED), "--netlist", str(CDL), "--extracted",
               str(tmp_path / "csa_bit_dr.spice"), "--out", str(tmp_path / "runs"), "--summary",
               str(tmp_path / "stage_delay.txt")]
    stage_delay.main(options)
    assert ran == [("csa_bit_dr.cdl", tmp_path / "runs"), ("csa_bit_dr.spice", tmp_path / "runs" / "extracted")]
    lines = (tmp_path / "stage_delay.txt").read_text().splitlines()
    assert lines[0].endswith("Re-run with: python -m eddy_rows.stage_delay " + " ".join(options))
    assert lines[-7].split() == ["output", "pre-layout", "pre-layout", "extracted", "extracted"]
    assert lines[-6].split() == [TYPICAL, SLOW, TYPICAL, SLOW]


def test_command_writes_the_study_of_the_netlist(tmp_path, monkeypatch):
    def measure(name, netlist, corners, selected, feet, out, workers, cells=None):
        return {(count, corner.name): {"S_F": (3.6e-10 / count, "1110")} for count in feet for corner in corners}

    monkeypatch.setattr(stage_delay, "measure", measure)
    stage_delay.main(["csa_bit_dr", "--cell-dir", str(FOLDED), "--netlist", str(CDL), "--out", str(tmp_path),
                      "--corners", TYPICAL, "--feet", "1", "2", "--study", str(tmp_path / "study.txt")])
    rows = [line.split() for line in (tmp_path / "study.txt").read_text().splitlines()[-2:]]
    assert rows == [["1", TYPICAL, "360.0", "S_F", "1110"], ["2", TYPICAL, "180.0", "S_F", "1110"]]


# one real run, measured twice

def crossing(times, volts, level):
    for index in range(1, len(volts)):
        if volts[index - 1] < level <= volts[index]:
            share = (level - volts[index - 1]) / (volts[index] - volts[index - 1])
            return times[index - 1] + share * (times[index] - times[index - 1])
    raise AssertionError(f"no rising crossing of {level} V")


def test_measurement_agrees_with_the_waveforms(bit, tmp_path):
    corner = typical()
    job = stage_delay.Job("csa_bit_dr", CDL, "1100", corner, tmp_path / "run", cells=FOLDED)
    measured = stage_delay.run(job)

    lines = (job.folder / "waves.txt").read_text().splitlines()
    names = lines[0].split()
    columns = list(zip(*[[float(word) for word in line.split()] for line in lines[1:]]))
    waves = dict(zip(names, columns))
    half = corner.vdd / 2
    edge = crossing(waves["time"], waves["v(PE)"], half)
    assert edge == pytest.approx((stage_delay.PE_RISE + stage_delay.PE_RAMP / 2) * 1e-9, abs=1e-13)

    assert sorted(measured) == ["CO_F", "S_T"]
    for name, delay in measured.items():
        assert crossing(waves["time"], waves[f"v({name})"], half) - edge == pytest.approx(delay, abs=1e-12)
    for name in ("S_F", "CO_T"):
        assert max(waves[f"v({name})"]) < 0.1 * corner.vdd
    assert 100e-12 < measured["CO_F"] < measured["S_T"] < 2e-9


# dynamic cells

STUDY = ROOT / "study"
STUDY_CDL = STUDY / "csa_bit_dr" / "csa_bit_dr.cdl"
FALLING = (CASES / "stage_delay_falling_110.log").read_text()
SETTLED, BACK = stage_delay.STARTS


@pytest.fixture
def dynamic_bit():
    return stage_delay.described("csa_bit_dr", STUDY)


def slow():
    return next(corner for corner in corners() if corner.models == "mos_ss")


def test_study_cell_is_read_from_its_folder(dynamic_bit):
    assert dynamic_bit.role == "dynamic" and dynamic_bit.precharge == "PE"
    assert dynamic_bit.rails == (("P_T", "P_F"), ("A_T", "A_F"), ("B_T", "B_F"))
    with pytest.raises(LibraryError, match="cannot read"):
        stage_delay.described("csa_bit_dr", ROOT / "tests" / "cases")


def test_falling_rails_follow_the_sum_and_carry(dynamic_bit):
    assert len(stage_delay.codes(dynamic_bit)) == 8
    for code in stage_delay.codes(dynamic_bit):
        p, a, b = (int(bit_) for bit_ in code)
        s, co = p ^ a ^ b, (p + a + b) >= 2
        assert stage_delay.falling(dynamic_bit, code) == {"S_T": not s, "S_F": bool(s), "CO_T": not co,
                                                          "CO_F": co}


def test_falling_of_a_domino_cell_raises(bit, dynamic_bit):
    with pytest.raises(StageDelayError, match="no dynamic cell"):
        stage_delay.falling(bit, "1100")
    with pytest.raises(StageDelayError, match="needs one bit"):
        stage_delay.falling(dynamic_bit, "1100")
    assert stage_delay.complement("110") == "001"


# netlist of a dynamic cell

def feet_of(text):
    return [line.split() for line in text.splitlines() if line.split()[2:3] == ["PE"] and "nmos" in line]


@pytest.mark.parametrize("count", [1, 2, 3, 4])
def test_two_feet_become_any_count(dynamic_bit, count):
    text, _ = stage_delay.prepared(STUDY_CDL.read_text(), dynamic_bit, feet=count)
    feet = feet_of(text)
    assert [words[0] for words in feet] == ["XMF"] + [f"XMF{number}" for number in range(2, count + 1)]
    assert all(words[1:] == "foot PE VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1".split() for words in feet)


def test_extracted_feet_either_way_round_are_merged(dynamic_bit):
    text = edit(STUDY_CDL.read_text(), "MF2 foot PE VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1",
                "MF2 VSS PE foot VSS sg13_lv_nmos ng=1 w=0.40u l=0.13u")
    netlist, _ = stage_delay.prepared(text, dynamic_bit, feet=3)
    assert [words[0] for words in feet_of(netlist)] == ["XMF", "XMF2", "XMF3"]


WIDER_FOOT = ("MF2 foot PE VSS VSS sg13_lv_nmos w=0.40u", "MF2 foot PE VSS VSS sg13_lv_nmos w=0.80u")


@pytest.mark.parametrize("old, new", [WIDER_FOOT,
                                      ("MF2 foot PE VSS", "MF2 foot2 PE VSS"),
                                      ("MP1 c1 P_T foot", "MP1 c1 PE foot")])
def test_feet_that_are_not_copies_raise(dynamic_bit, old, new):
    count = 5 if old.startswith("MP1") else 4
    with pytest.raises(StageDelayError, match=f"{count} nMOS with gate PE"):
        stage_delay.prepared(edit(STUDY_CDL.read_text(), old, new), dynamic_bit, feet=3)


def test_cross_coupled_pmos_take_the_width(dynamic_bit):
    original = STUDY_CDL.read_text().splitlines()
    text, _ = stage_delay.prepared(STUDY_CDL.read_text(), dynamic_bit, cross=0.30)
    changed = [line for line in text.splitlines() if line not in original and line[1:] not in original]
    assert changed == ["XMXST S_T S_F VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1",
                       "XMXSF S_F S_T VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1",
                       "XMXCT CO_T CO_F VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1",
                       "XMXCF CO_F CO_T VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1"] + \
                      [f"Cload_{name} {name} VSS 1f" for name in ("CO_F", "CO_T", "S_F", "S_T")]
    assert "XMPST S_T PE VDD VDD sg13_lv_pmos w=0.40u" in text


def test_cross_coupled_pmos_with_source_on_the_output(dynamic_bit):
    text = edit(STUDY_CDL.read_text(), "MXST S_T S_F VDD VDD sg13_lv_pmos w=0.15u",
                "MXST VDD S_F S_T VDD sg13_lv_pmos W=0.15u")
    netlist, _ = stage_delay.prepared(text, dynamic_bit, cross=0.30)
    assert "XMXST VDD S_F S_T VDD sg13_lv_pmos w=0.3u l=0.13u ng=1" in netlist


def test_cross_width_needs_cross_coupled_pmos(bit, dynamic_bit):
    without = "\n".join(line for line in STUDY_CDL.read_text().splitlines() if not line.startswith("MX"))
    with pytest.raises(StageDelayError, match="no cross-coupled pMOS"):
        stage_delay.prepared(without, dynamic_bit, cross=0.30)
    with pytest.raises(StageDelayError, match="no cross-coupled pMOS"):
        stage_delay.prepared(CDL.read_text(), bit, cross=0.30)
    garbled = edit(STUDY_CDL.read_text(), "MXCF CO_F CO_T VDD VDD sg13_lv_pmos w=0.15u",
                   "MXCF CO_F CO_T VDD VDD sg13_lv_pmos")
    with pytest.raises(StageDelayError, match="MXCF has no w="):
        stage_delay.prepared(garbled, dynamic_bit, cross=0.30)


def test_outputs_carry_both_loads(dynamic_bit, tmp_path):
    text, nodes = stage_delay.prepared(STUDY_CDL.read_text(), dynamic_bit)
    assert nodes == ["CO_F", "CO_T", "S_F", "S_T"]
    assert "Cload_S_T S_T VSS 1f\n.ENDS" in text
    job = stage_delay.Job("csa_bit_dr", STUDY_CDL, "110", typical(), tmp_path, start=SETTLED, cells=STUDY)
    deck = stage_delay.deck(job, stage_delay.netlist_ports(STUDY_CDL, dynamic_bit))
    assert all(f"Cload_{name} {name} 0 3f" in deck for name in nodes)


# deck of a dynamic cell

def sources(deck):
    """{pin: [(ns, V)]} of the PWL sources of a deck."""
    found = {}
    for line in deck.splitlines():
        match = re.fullmatch(r"V(\w+) (\w+) 0 PWL\((.*)\)", line)
        if match:
            words = match[3].split()
            found[match[2]] = [(float(time.rstrip("n")), float(volts)) for time, volts in zip(words[::2], words[1::2])]
    return found


def level(points, time):
    times = [point[0] for point in points]
    assert times == sorted(set(times))
    if time <= times[0]:
        return points[0][1]
    for (start, low), (end, high) in zip(points, points[1:]):
        if start <= time <= end:
            return low + (high - low) * (time - start) / (end - start)
    return points[-1][1]


def crossings(points, value):
    return [start + (value - low) / (high - low) * (end - start)
            for (start, low), (end, high) in zip(points, points[1:])
            if low != high and min(low, high) <= value <= max(low, high)]


def input_deck(cell, code, start, corner, tmp_path):
    job = stage_delay.Job("csa_bit_dr", STUDY_CDL, code, corner, tmp_path, start=start, cells=STUDY)
    return sources(stage_delay.deck(job, stage_delay.netlist_ports(STUDY_CDL, cell)))


@pytest.mark.parametrize("corner", [typical(), slow()], ids=lambda corner: corner.name)
@pytest.mark.parametrize("start", [SETTLED, BACK])
def test_rails_are_at_a_quarter_when_pe_is_at_half(dynamic_bit, tmp_path, corner, start):
    vdd = corner.vdd
    waves = input_deck(dynamic_bit, "110", start, corner, tmp_path)
    assert set(waves) == {"PE", "P_T", "P_F", "A_T", "A_F", "B_T", "B_F"}
    edges = crossings(waves["PE"], vdd / 2)
    measured = edges[-1]
    assert measured == pytest.approx(stage_delay.LAST_RISE + 0.025)
    assert level(waves["PE"], stage_delay.LAST_RISE) == 0 and level(waves["PE"], stage_delay.LAST_RISE + 0.05) == vdd
    for name in ("P_F", "A_F", "B_T"):
        assert level(waves[name], measured) == pytest.approx(0.25 * vdd)
        assert level(waves[name], measured - 0.045) == pytest.approx(vdd)
        assert level(waves[name], measured + 0.015) == pytest.approx(0)
    for name in ("P_T", "A_T", "B_F"):
        assert level(waves[name], measured) == vdd
        assert level(waves[name], stage_delay.LAST_STOP) == vdd
    for points in waves.values():
        assert points[0] == (0, 0 if points is waves["PE"] else vdd)

    if start == SETTLED:
        assert len(edges) == 1
        assert all(time >= measured - 0.046 for points in waves.values() for time, _ in points[1:])
        return

    # the complementary code first, then both rails high again through 1 ns of precharge
    first, fall = edges[0], edges[1]
    assert (first, fall) == (pytest.approx(stage_delay.FIRST_RISE + 0.025), pytest.approx(3.025))
    assert measured - fall == pytest.approx(stage_delay.PRECHARGE)
    for name in ("P_T", "A_T", "B_F"):
        assert level(waves[name], first) == pytest.approx(0.25 * vdd)
        assert level(waves[name], fall - 0.025) == 0
        assert level(waves[name], fall + 0.035) == vdd
    for name in ("P_F", "A_F", "B_T"):
        assert level(waves[name], first) == vdd
    assert all(level(points, measured - 0.5) == vdd for name, points in waves.items() if name != "PE")


@pytest.mark.parametrize("start, first", [(SETTLED, False), (BACK, True)])
def test_deck_measures_the_falling_rails_of_the_code(dynamic_bit, tmp_path, start, first):
    job = stage_delay.Job("csa_bit_dr", STUDY_CDL, "110", slow(), tmp_path, start=start, cells=STUDY)
    text = stage_delay.deck(job, stage_delay.netlist_ports(STUDY_CDL, dynamic_bit))
    assert ".measure tran fall50_s_t trig v(PE) val=0.54 td=3.5n rise=1 targ v(S_T) val=0.54 td=3.5n fall=1" in text
    assert ".measure tran fall25_co_f trig v(PE) val=0.54 td=3.5n rise=1 targ v(CO_F) val=0.27 td=3.5n fall=1" in text
    assert ".measure tran low_s_f min v(S_F) from=4n to=6n" in text and "fall50_s_f" not in text
    assert ".measure tran rest_co_t min v(CO_T) from=3.5n to=4n" in text
    assert (".measure tran first_s_f min v(S_F) from=1n to=3n" in text) == first
    assert ".lib cornerMOSlv.lib mos_ss" in text and ".option num_threads=1" in text


@pytest.mark.parametrize("code, start, message", [("11", SETTLED, "needs one bit"), ("1x0", BACK, "needs one bit"),
                                                  ("110", "cold", "none of settled")])
def test_deck_of_a_bad_code_or_start_raises(dynamic_bit, tmp_path, code, start, message):
    job = stage_delay.Job("csa_bit_dr", STUDY_CDL, code, typical(), tmp_path, start=start, cells=STUDY)
    with pytest.raises(StageDelayError, match=message):
        stage_delay.deck(job, stage_delay.netlist_ports(STUDY_CDL, dynamic_bit))


def test_plan_gives_each_run_its_own_folder(tmp_path):
    jobs = stage_delay.plan_falls("csa_bit_dr", STUDY_CDL, corners(), feet=(2, 3), crosses=(0.15, 0.3), out=tmp_path,
                                  cells=STUDY)
    assert len(jobs) == len({job.folder for job in jobs}) == 2 * 2 * len(corners()) * 8 * 2
    job = next(job for job in jobs if job.feet == 3 and job.cross == 0.3 and job.code == "110" and job.start == BACK)
    assert job.folder == tmp_path / "foot3" / "cross0.3" / job.corner.name / "110" / BACK
    assert job.cells == STUDY
    with pytest.raises(StageDelayError, match="no dynamic cell"):
        stage_delay.plan_falls("csa_bit_dr", CDL, corners(), out=tmp_path, cells=FOLDED)
    with pytest.raises(StageDelayError, match="needs one bit"):
        stage_delay.plan_falls("csa_bit_dr", STUDY_CDL, corners(), ["1100"], out=tmp_path, cells=STUDY)


# logs of a dynamic cell

def test_good_falling_log(dynamic_bit):
    found = stage_delay.falls(FALLING, dynamic_bit, "110", BACK, VDD, "case")
    assert found.delays == {"S_T": (1.238996e-10, 1.757149e-10), "CO_F": (9.032563e-11, 1.271363e-10)}
    assert found.lowest == {"S_F": 1.065799, "CO_T": 1.16048}
    assert stage_delay.falls(FALLING, dynamic_bit, "110", SETTLED, VDD, "case") == found


@pytest.mark.parametrize("name", ["fall50_s_t", "fall25_co_f", "low_s_f", "rest_co_t", "first_co_t"])
def test_missing_falling_measurement_raises(dynamic_bit, name):
    log = "\n".join(line for line in FALLING.splitlines() if not line.startswith(name + " "))
    assert log != FALLING
    with pytest.raises(StageDelayError, match=f"gave no {name}"):
        stage_delay.falls(log, dynamic_bit, "110", BACK, VDD, "case")


@pytest.mark.parametrize("old, name", [("1.757149e-10", "fall25_s_t"), ("9.032563e-11", "fall50_co_f"),
                                       ("1.065799e+00", "low_s_f"), ("1.187099e+00", "rest_co_f"),
                                       ("6.331460e-07", "first_s_f")])
@pytest.mark.parametrize("value", ["1.75x7e-10", "failed", "nan"])
def test_garbled_falling_number_raises(dynamic_bit, old, name, value):
    with pytest.raises(StageDelayError, match=f"cannot read {name}"):
        stage_delay.falls(edit(FALLING, old, value), dynamic_bit, "110", BACK, VDD, "case")


def test_output_that_never_falls_raises(dynamic_bit):
    log = (CASES / "stage_delay_falling_no_foot.log").read_text()
    with pytest.raises(StageDelayError, match="S_T never fell through half VDD"):
        stage_delay.falls(log, dynamic_bit, "110", SETTLED, VDD, "case")
    log = edit(FALLING, "fall25_co_f         =  1.271363e-10 targ=  4.152136e-09 trig=  4.025000e-09\n",
               "Error: measure  fall25_co_f  trig(TARG) : out of interval\n")
    with pytest.raises(StageDelayError, match="CO_F never fell to 25 % of VDD"):
        stage_delay.falls(log, dynamic_bit, "110", BACK, VDD, "case")


@pytest.mark.parametrize("low, fails", [("6.000010e-01", False), ("6.000000e-01", True), ("4.000000e-01", True)])
def test_output_that_must_stay_high_limit(dynamic_bit, low, fails):
    log = edit(FALLING, "low_s_f             =  1.065799e+00", f"low_s_f             =  {low}")
    if fails:
        with pytest.raises(StageDelayError, match="S_F fell to 0.[46]00 V but must stay high for code 110"):
            stage_delay.falls(log, dynamic_bit, "110", BACK, VDD, "case")
    else:
        assert stage_delay.falls(log, dynamic_bit, "110", BACK, VDD, "case").lowest["S_F"] == 0.600001


@pytest.mark.parametrize("rest, fails", [("1.080010e+00", False), ("1.080000e+00", True)])
def test_falling_precharge_limit(dynamic_bit, rest, fails):
    log = edit(FALLING, "rest_co_t           =  1.186799e+00", f"rest_co_t           =  {rest}")
    if fails:
        with pytest.raises(StageDelayError, match="CO_T is at 1.080 V before PE rises, not above 90 % of VDD"):
            stage_delay.falls(log, dynamic_bit, "110", BACK, VDD, "case")
    else:
        assert stage_delay.falls(log, dynamic_bit, "110", BACK, VDD, "case").lowest["CO_T"] == 1.16048


@pytest.mark.parametrize("first, fails", [("2.999990e-01", False), ("3.000000e-01", True)])
def test_first_operation_must_fall(dynamic_bit, first, fails):
    log = edit(FALLING, "first_co_t          =  3.211928e-07", f"first_co_t          =  {first}")
    if fails:
        with pytest.raises(StageDelayError, match="CO_T stayed at 0.300 V in the first operation \\(code 001\\)"):
            stage_delay.falls(log, dynamic_bit, "110", BACK, VDD, "case")
    else:
        assert stage_delay.falls(log, dynamic_bit, "110", BACK, VDD, "case").delays
    assert stage_delay.falls(log, dynamic_bit, "110", SETTLED, VDD, "case").delays


@pytest.mark.parametrize("delay", ["0.000000e+00", "-1.000000e-12"])
def test_falling_delay_must_be_positive(dynamic_bit, delay):
    with pytest.raises(StageDelayError, match="S_T delay .* is not positive"):
        stage_delay.falls(edit(FALLING, "1.238996e-10", delay), dynamic_bit, "110", BACK, VDD, "case")


def test_falling_log_of_an_unknown_start_raises(dynamic_bit):
    with pytest.raises(StageDelayError, match="start 'cold'"):
        stage_delay.falls(FALLING, dynamic_bit, "110", "cold", VDD, "case")


# worst of a dynamic cell

def evaluation(s_t, low):
    return stage_delay.Evaluation({"S_T": s_t, "CO_T": (70e-12, 95e-12)}, {"S_F": low, "CO_F": 1.16})


SETTLED_RUN = evaluation((150e-12, 210e-12), 1.18)
BACK_RUN = evaluation((160e-12, 190e-12), 1.06)


@pytest.mark.parametrize("order", [(SETTLED, BACK), (BACK, SETTLED)])
@pytest.mark.parametrize("slower", [SETTLED, BACK])
def test_worse_start_is_taken_in_both_orders(order, slower):
    # the slower start is the later one to 25 %, the other is the later one to 50 % and the lower level
    faster = BACK if slower == SETTLED else SETTLED
    runs = {slower: SETTLED_RUN, faster: BACK_RUN}
    found = stage_delay.worst_falls({("000", start): runs[start] for start in order})
    Figure = stage_delay.Figure
    assert found.fall50 == Figure(160e-12, "000", faster, "S_T")
    assert found.fall25 == Figure(210e-12, "000", slower, "S_T")
    assert found.fall25_by_start == {slower: Figure(210e-12, "000", slower, "S_T"),
                                     faster: Figure(190e-12, "000", faster, "S_T")}
    assert found.lowest == Figure(1.06, "000", faster, "S_F")


@pytest.mark.parametrize("order", [("000", "111"), ("111", "000")])
@pytest.mark.parametrize("starts", [(SETTLED, BACK), (BACK, SETTLED)])
def test_worst_over_codes_and_starts_in_both_orders(order, starts):
    # 000 and 111 are mirror images, so they tie exactly
    runs = {(code, start): SETTLED_RUN if start == SETTLED else BACK_RUN for code in order for start in starts}
    runs[("011", starts[0])] = runs[("011", starts[1])] = evaluation((100e-12, 120e-12), 1.19)
    found = stage_delay.worst_falls(runs)
    assert (found.fall25.value, found.fall25.code, found.fall25.start) == (210e-12, "000", SETTLED)
    assert (found.fall50.value, found.fall50.code, found.fall50.start) == (160e-12, "000", BACK)
    assert (found.lowest.code, found.lowest.start) == ("000", BACK)


def test_worst_needs_both_starts_of_every_code():
    with pytest.raises(StageDelayError, match="code 000 has no back-to-back run"):
        stage_delay.worst_falls({("000", SETTLED): SETTLED_RUN})
    with pytest.raises(StageDelayError, match="code 111 has no settled run"):
        stage_delay.worst_falls({("000", SETTLED): SETTLED_RUN, ("000", BACK): BACK_RUN, ("111", BACK): BACK_RUN})
    with pytest.raises(StageDelayError, match="start 'cold'"):
        stage_delay.worst_falls({("000", SETTLED): SETTLED_RUN, ("000", BACK): BACK_RUN, ("000", "cold"): BACK_RUN})
    with pytest.raises(StageDelayError, match="no runs"):
        stage_delay.worst_falls({})
    empty = stage_delay.Evaluation({}, {"S_F": 1.1})
    with pytest.raises(StageDelayError, match="no output fell"):
        stage_delay.worst_falls({("000", SETTLED): empty, ("000", BACK): empty})


# written study of a dynamic cell

def falls_result():
    return stage_delay.worst_falls({("000", SETTLED): SETTLED_RUN, ("000", BACK): BACK_RUN})


def test_fall_study_table(dynamic_bit):
    results = {(2, 0.15, TYPICAL): falls_result(), (4, 0.3, SLOW): falls_result()}
    lines = stage_delay.fall_study(dynamic_bit, results, "command", STUDY_CDL, None).splitlines()
    assert lines[0] == "# Written by eddy_rows/stage_delay.py. Re-run with: command"
    assert any("1 fF as a dynamic node and 3 fF as an output, 4 fF in all" in line for line in lines)
    rows = [line.split() for line in lines if not line.startswith("#")]
    assert rows[1] == ["2", "0.15", TYPICAL, "160.0", "000", "S_T", BACK, "210.0", "000", "S_T", SETTLED,
                       "210.0", "000", "190.0", "000", "1.060", "000", "S_F", BACK]
    assert rows[2][:3] == ["4", "0.30", SLOW]
    with pytest.raises(StageDelayError, match="no results"):
        stage_delay.fall_study(dynamic_bit, {}, "command", STUDY_CDL, None)


def test_command_writes_the_falling_study(tmp_path, monkeypatch):
    ran = []

    def measure_falls(name, netlist, corners, selected, feet, crosses, out, workers, cells):
        ran.append((name, feet, crosses, cells, workers))
        return {(count, width, corner.name): falls_result() for count in feet for width in crosses
                for corner in corners}

    monkeypatch.setattr(stage_delay, "measure_falls", measure_falls)
    options = ["csa_bit_dr", "--cell-dir", str(STUDY), "--netlist", str(STUDY_CDL), "--feet", "2", "3",
               "--cross", "0.15", "0.30", "--out", str(tmp_path), "--study", str(tmp_path / "stage_delay.txt"),
               "-j", "3"]
    stage_delay.main(options)
    assert ran == [("csa_bit_dr", [2, 3], [0.15, 0.30], STUDY, 3)]
    lines = (tmp_path / "stage_delay.txt").read_text().splitlines()
    assert lines[0].endswith("Re-run with: python -m eddy_rows.stage_delay " + " ".join(options))
    rows = [line.split()[:3] for line in lines if not line.startswith("#")][1:]
    assert rows == [[feet, cross, corner.name] for feet in ("2", "3") for cross in ("0.15", "0.30")
                    for corner in corners()]


# the extracted netlist is written into the run's folder where an option names EXTRACTED
@pytest.mark.parametrize("options, message", [
    (["--summary", "out.txt"], "needs --extracted"),
    (["--extracted", "EXTRACTED", "--feet", "2"], "without --feet or --cross"),
    (["--extracted", "EXTRACTED", "--cross", "0.3"], "without --feet or --cross"),
    (["--extracted", "EXTRACTED", "--study", "out.txt"], "no --extracted"),
    (["--extracted", "EXTRACTED", "--summary", "out.txt", "--corners", "typ_1p20V_25C"],
     "leaves out slow_1p08V_125C"),
    (["--extracted", str(STUDY_CDL)], "holds no capacitor, so it is no extracted netlist"),
    (["--cross", "0"], "widths above 0"),
    (["--cell-dir", str(ROOT / "tests")], "cannot read")])
def test_command_refuses_a_dynamic_cell_with(tmp_path, monkeypatch, options, message):
    monkeypatch.setattr(stage_delay, "measure_falls", lambda *args: pytest.fail("measured"))
    (tmp_path / "csa_bit_dr.spice").write_text(dynamic_extracted())
    written = {"EXTRACTED": str(tmp_path / "csa_bit_dr.spice"), "out.txt": str(tmp_path / "out.txt")}
    options = [written.get(word, word) for word in options]
    with pytest.raises(SystemExit, match=message):
        stage_delay.main(["csa_bit_dr", "--cell-dir", str(STUDY), "--netlist", str(STUDY_CDL), "--out", str(tmp_path)]
                         + options)
    assert not (tmp_path / "out.txt").exists()


def test_command_refuses_cross_widths_of_a_domino_cell(tmp_path, monkeypatch):
    monkeypatch.setattr(stage_delay, "measure", lambda *args: pytest.fail("measured"))
    with pytest.raises(SystemExit, match="--cross takes a dynamic cell"):
        stage_delay.main(["csa_bit_dr", "--cell-dir", str(FOLDED), "--netlist", str(CDL), "--cross", "0.3",
                          "--out", str(tmp_path)])


# a dynamic cell after extraction
#
# The library's csa_bit_dr as signoff extract writes it: flat, with the schematic's port order and net
# names, numbered X instances with drain and source swapped, diffusion parameters and parasitic
# capacitors, one of them coupling S_T to x1.

LIBRARY_CDL = ROOT / "cells" / "csa_bit_dr" / "csa_bit_dr.cdl"
WIRING = ["C0 S_T VSS 1.62e-15", "C1 S_F VSS 1.58e-15", "C2 CO_T VSS 9.1e-16", "C3 CO_F VSS 8.8e-16",
          "C4 x0 VSS 1.1e-15", "C5 x1 VSS 1.2e-15", "C6 S_T x1 2.1e-16"]


@pytest.fixture
def library_bit():
    return cell("csa_bit_dr")


def dynamic_extracted():
    text = LIBRARY_CDL.read_text()
    header = next(line for line in text.splitlines() if line.startswith(".SUBCKT")).replace(".SUBCKT", ".subckt")
    lines = ["* csa_bit_dr, extracted by Magic", header]
    devices = [line.split() for line in text.splitlines() if line.startswith("M")]
    for number, (_, drain, gate, source, bulk, model, width, *_) in enumerate(devices):
        lines.append(f"X{number} {source} {gate} {drain} {bulk} {model} ad=0.136p pd=1.48u as=0.136p ps=1.48u "
                     f"{width} l=0.13u pre_layout=0")
    return "\n".join(lines + WIRING + [".ends csa_bit_dr"]) + "\n"


def test_dynamic_extracted_netlist_keeps_its_parasitics_and_gains_the_loads(library_bit):
    text, nodes = stage_delay.prepared(dynamic_extracted(), library_bit)
    assert nodes == ["CO_F", "CO_T", "S_F", "S_T"]
    body = text.split(".subckt csa_bit_dr")[1].split(".ends")[0]
    assert "\nX0 VSS PE foot VSS sg13_lv_nmos ad=0.136p" in body and "\nXX" not in body
    assert "\n".join(WIRING) in body
    assert body.rstrip().endswith("Cload_CO_F CO_F VSS 1f\nCload_CO_T CO_T VSS 1f\nCload_S_F S_F VSS 1f\n"
                                  "Cload_S_T S_T VSS 1f")


def test_dynamic_output_on_no_device_raises(library_bit):
    # an extractor that lost the label of S_T names its node after a position
    header, body = dynamic_extracted().split("\n", 2)[1:]
    text = header + "\n" + body.replace(" S_T ", " a_1082_412# ")
    with pytest.raises(StageDelayError, match="outputs S_T are the drain or source of no transistor"):
        stage_delay.prepared(text, library_bit)


@pytest.mark.parametrize("old, new", [(" CO_F VDD VSS\n", " VDD VSS\n"), (" CO_F VDD VSS\n", " CO_X VDD VSS\n")])
def test_extracted_netlist_without_a_port_raises(tmp_path, monkeypatch, old, new):
    monkeypatch.setattr(stage_delay, "measure_falls", lambda *args: pytest.fail("measured"))
    netlist = tmp_path / "csa_bit_dr.spice"
    netlist.write_text(edit(dynamic_extracted(), old, new))
    with pytest.raises(SystemExit, match="ports .* differ from the library's"):
        stage_delay.main(["csa_bit_dr", "--netlist", str(LIBRARY_CDL), "--extracted", str(netlist),
                          "--out", str(tmp_path), "--summary", str(tmp_path / "stage_delay.txt")])
    assert not (tmp_path / "stage_delay.txt").exists()


def test_extracted_run_carries_the_parasitics_and_the_loads(library_bit, tmp_path):
    # code 000 lets S_T fall, whose wiring of 1.6 fF and coupling to x1 must slow it
    netlist = tmp_path / "csa_bit_dr.spice"
    netlist.write_text(dynamic_extracted())
    found = {}
    for kind, path in (("pre-layout", LIBRARY_CDL), ("extracted", netlist)):
        job = stage_delay.Job("csa_bit_dr", path, "000", typical(), tmp_path / kind, start=SETTLED)
        found[kind] = stage_delay.run(job)
    spice = (tmp_path / "extracted" / "cell.spice").read_text()
    assert "C6 S_T x1 2.1e-16" in spice and "Cload_S_T S_T VSS 1f" in spice
    assert sorted(found["extracted"].delays) == ["CO_T", "S_T"]
    for name in ("S_T", "CO_T"):
        before, after = found["pre-layout"].delays[name][1], found["extracted"].delays[name][1]
        assert before < after < 2 * before, name


# summary of a dynamic cell

def worst_of(quarter, code="000"):
    """Falls whose worst delay to 25 % is `quarter`, in code `code` from a settled start."""
    runs = {("000", SETTLED): evaluation((150e-12, 200e-12), 1.18), ("000", BACK): evaluation((160e-12, 190e-12), 1.06)}
    runs[(code, SETTLED)] = evaluation((150e-12, quarter), 1.18)
    runs.setdefault((code, BACK), evaluation((140e-12, 180e-12), 1.10))
    return stage_delay.worst_falls(runs)


def fall_results(typical_ps=210.0, slow_ps=350.0):
    return {("pre-layout", TYPICAL): worst_of(170e-12), ("pre-layout", SLOW): worst_of(280e-12),
            ("extracted", TYPICAL): worst_of(typical_ps * 1e-12, "101"),
            ("extracted", SLOW): worst_of(slow_ps * 1e-12, "101")}


def budget_lines(text):
    return [line for line in text.splitlines() if line.startswith("budget")]


def test_fall_summary_table(library_bit):
    text = stage_delay.fall_summary(library_bit, fall_results(), "command",
                                    {"pre-layout": LIBRARY_CDL, "extracted": "csa_bit_dr.spice"}, None)
    lines = text.splitlines()
    assert lines[0] == "# Written by eddy_rows/stage_delay.py. Re-run with: command"
    assert lines[1].startswith(f"# Netlists: pre-layout {LIBRARY_CDL}, extracted csa_bit_dr.spice, codes PAB 000")
    assert any("added to the parasitics" in line for line in lines if line.startswith("#"))
    rows = [line.split() for line in lines if not line.startswith(("#", "budget"))]
    assert rows[0][:7] == ["netlist", "corner", "50", "%", "ps", "PAB", "output"]
    assert [row[:2] for row in rows[1:]] == [["pre-layout", TYPICAL], ["pre-layout", SLOW], ["extracted", TYPICAL],
                                             ["extracted", SLOW]]
    assert rows[3] == ["extracted", TYPICAL, "160.0", "000", "S_T", BACK, "210.0", "101", "S_T", SETTLED,
                       "210.0", "101", "190.0", "000", "1.060", "000", "S_F", BACK]
    assert budget_lines(text) == [
        f"budget  {TYPICAL}    at most 263 ps, extracted 210.0 ps (101 S_T settled), met",
        f"budget  {SLOW}  at most 404 ps, extracted 350.0 ps (101 S_T settled), met"]


@pytest.mark.parametrize("typical_ps, slow_ps, verdicts", [
    (263.0, 404.0, ["met", "met"]),
    (263.0001, 404.0, ["missed", "met"]),
    (263.0, 404.0001, ["met", "missed"]),
    (262.95, 404.05, ["met", "missed"])])
def test_figure_just_past_the_budget_misses_it(library_bit, typical_ps, slow_ps, verdicts):
    text = stage_delay.fall_summary(library_bit, fall_results(typical_ps, slow_ps), "command", {}, None)
    lines = budget_lines(text)
    assert [line.rsplit(", ", 1)[1] for line in lines] == verdicts
    # a missed budget is printed past it
    for line, budget, verdict in zip(lines, (263, 404), verdicts):
        printed = float(re.search(r"extracted (\S+) ps", line)[1])
        assert (printed > budget) == (verdict == "missed")


@pytest.mark.parametrize("order", [("000", "101"), ("101", "000")])
def test_budget_takes_the_worse_code_in_both_orders(library_bit, order):
    quarters = {"000": 250e-12, "101": 270e-12}
    runs = {}
    for code in order:
        runs[(code, SETTLED)] = evaluation((150e-12, quarters[code]), 1.18)
        runs[(code, BACK)] = evaluation((140e-12, quarters[code] - 20e-12), 1.10)
    results = fall_results()
    results[("extracted", TYPICAL)] = stage_delay.worst_falls(runs)
    line = budget_lines(stage_delay.fall_summary(library_bit, results, "command", {}, None))[0]
    assert line.endswith("extracted 270.0 ps (101 S_T settled), missed")


def test_fall_summary_without_an_extracted_corner_misses_the_budget(library_bit):
    results = fall_results()
    del results[("extracted", SLOW)]
    lines = budget_lines(stage_delay.fall_summary(library_bit, results, "command", {}, None))
    assert lines[1] == f"budget  {SLOW}  at most 404 ps, not measured after extraction, missed"
    results[("extracted", "fast_1p32V_m40C")] = worst_of(100e-12)
    with pytest.raises(StageDelayError, match="no stage-delay budget for corner fast_1p32V_m40C"):
        stage_delay.fall_summary(library_bit, results, "command", {}, None)
    with pytest.raises(StageDelayError, match="no results"):
        stage_delay.fall_summary(library_bit, {}, "command", {}, None)


def test_command_writes_the_dynamic_summary(tmp_path, monkeypatch):
    ran = []

    def measure_falls(name, netlist, corners, selected, feet, crosses, out, workers, cells):
        ran.append((name, Path(netlist).name, out, feet, crosses, cells))
        kind = "extracted" if out.name == "extracted" else "pre-layout"
        return {(0, 0.0, corner.name): fall_results()[(kind, corner.name)] for corner in corners}

    monkeypatch.setattr(stage_delay, "measure_falls", measure_falls)
    netlist = tmp_path / "csa_bit_dr.spice"
    netlist.write_text(dynamic_extracted())
    options = ["csa_bit_dr", "--netlist", str(LIBRARY_CDL), "--extracted", str(netlist), "--out",
               str(tmp_path / "runs"), "--summary", str(tmp_path / "stage_delay.txt"), "-j", "3"]
    stage_delay.main(options)
    assert ran == [("csa_bit_dr", "csa_bit_dr.cdl", tmp_path / "runs", (0,), (0.0,), None),
                   ("csa_bit_dr", "csa_bit_dr.spice", tmp_path / "runs" / "extracted", (0,), (0.0,), None)]
    text = (tmp_path / "stage_delay.txt").read_text()
    assert text.splitlines()[0].endswith("Re-run with: python -m eddy_rows.stage_delay " + " ".join(options))
    assert [line.rsplit(", ", 1)[1] for line in budget_lines(text)] == ["met", "met"]


@pytest.mark.parametrize("log, message", [("", "gave no"),
                                          (FALLING.replace("1.757149e-10", "1.7x57e-10"), "cannot read"),
                                          ("Error: no such vector v(s_t)\n", "ngspice reported")])
def test_command_with_a_missing_or_garbled_ngspice_output_fails(tmp_path, monkeypatch, log, message):
    # the pre-layout runs measure, and every extracted run gets the broken log
    def run_ngspice(folder, files, error, timeout):
        if "extracted" in folder.parts:
            return log
        return real(folder, files, error, timeout)

    real = capacitance.run_ngspice
    monkeypatch.setattr(capacitance, "run_ngspice", run_ngspice)
    netlist = tmp_path / "csa_bit_dr.spice"
    netlist.write_text(dynamic_extracted())
    with pytest.raises(SystemExit, match=message):
        stage_delay.main(["csa_bit_dr", "--netlist", str(LIBRARY_CDL), "--extracted", str(netlist), "--codes", "110",
                          "--corners", TYPICAL, "--out", str(tmp_path / "runs"), "-j", "2"])
    assert (tmp_path / "runs" / TYPICAL / "110" / SETTLED / "ngspice.log").is_file()


# one real run of a dynamic cell, measured twice

def falling_crossing(times, volts, level, after):
    for index in range(1, len(volts)):
        if times[index] > after and volts[index - 1] > level >= volts[index]:
            share = (volts[index - 1] - level) / (volts[index - 1] - volts[index])
            return times[index - 1] + share * (times[index] - times[index - 1])
    raise AssertionError(f"no falling crossing of {level} V")


def test_falling_measurement_agrees_with_the_waveforms(tmp_path):
    corner = typical()
    job = stage_delay.Job("csa_bit_dr", STUDY_CDL, "110", corner, tmp_path / "run", 2, BACK, 0.15, STUDY)
    measured = stage_delay.run(job)

    lines = (job.folder / "waves.txt").read_text().splitlines()
    columns = list(zip(*[[float(word) for word in line.split()] for line in lines[1:]]))
    waves = dict(zip(lines[0].split(), columns))
    times = waves["time"]
    start = (stage_delay.LAST_RISE - stage_delay.REST_WINDOW) * 1e-9
    edge = [time for time, before, after in zip(times[1:], waves["v(PE)"], waves["v(PE)"][1:])
            if before < corner.vdd / 2 <= after][-1]
    assert edge == pytest.approx((stage_delay.LAST_RISE + stage_delay.PE_RAMP / 2) * 1e-9, abs=3e-12)
    edge = (stage_delay.LAST_RISE + stage_delay.PE_RAMP / 2) * 1e-9

    assert sorted(measured.delays) == ["CO_F", "S_T"]
    for name, (half, quarter) in measured.delays.items():
        wave = waves[f"v({name})"]
        assert falling_crossing(times, wave, corner.vdd / 2, start) - edge == pytest.approx(half, abs=1e-12)
        assert falling_crossing(times, wave, corner.vdd / 4, start) - edge == pytest.approx(quarter, abs=1e-12)
        assert 50e-12 < half < quarter < 1e-9
    for name, lowest in measured.lowest.items():
        after = [volts for time, volts in zip(times, waves[f"v({name})"]) if time >= edge]
        assert min(after) == pytest.approx(lowest, abs=2e-3)
        assert lowest > corner.vdd / 2


# the falling output against a second deck
#
# The same settled operation written by hand: PULSE sources instead of the bench's PWL, the kit's M
# cards turned into X instances by one substitution, and 4 fF outside each output in place of the
# bench's 1 fF inside and 3 fF outside. Code 000 lets P_T, A_T and B_T fall, so S_T and CO_T fall.

def second_deck(corner, folder):
    vdd = corner.vdd
    netlist = re.sub(r"^M", "XM", STUDY_CDL.read_text(), flags=re.M)
    pe_start = 2.0
    rail_start = pe_start + 0.025 - 0.75 * 0.06
    lines = ["* csa_bit_dr settled operation, second deck", f".lib cornerMOSlv.lib {corner.models}",
             f".temp {corner.temp:g}", ".include cell.spice", ".option num_threads=1",
             f"VVDD VDD 0 {vdd:g}", "VVSS VSS 0 0",
             f"VPE PE 0 PULSE(0 {vdd:g} {pe_start:g}n 50p 50p 10n 20n)"]
    for name in ("P", "A", "B"):
        lines += [f"V{name}_T {name}_T 0 PULSE({vdd:g} 0 {rail_start:g}n 60p 60p 10n 20n)",
                  f"V{name}_F {name}_F 0 {vdd:g}"]
    lines += ["X1 P_T P_F A_T A_F B_T B_F PE S_T S_F CO_T CO_F VDD VSS csa_bit_dr"]
    lines += [f"C{name} {name} 0 4f" for name in ("S_T", "S_F", "CO_T", "CO_F")]
    lines += [".tran 1p 5n 0 2p"]
    for name in ("S_T", "CO_T"):
        lines.append(f".measure tran d25_{name.lower()} trig v(PE) val={vdd / 2:g} rise=1 "
                     f"targ v({name}) val={0.25 * vdd:g} fall=1")
    lines += [".end"]
    return netlist, "\n".join(lines) + "\n"


@pytest.mark.parametrize("corner", corners(), ids=lambda corner: corner.name)
def test_falling_delay_against_a_second_deck(dynamic_bit, corner, tmp_path):
    job = stage_delay.Job("csa_bit_dr", STUDY_CDL, "000", corner, tmp_path / "bench", start="settled", cells=STUDY)
    bench = stage_delay.run(job)

    netlist, deck = second_deck(corner, tmp_path / "second")
    log = capacitance.run_ngspice(tmp_path / "second", {"cell.spice": netlist, "deck.sp": deck}, StageDelayError)
    second = {name: float(value) for name, value in re.findall(r"^d25_(\w+)\s*=\s*(\S+)", log, re.M)}
    assert sorted(second) == ["co_t", "s_t"]
    for name in ("S_T", "CO_T"):
        measured = bench.delays[name][1]
        assert second[name.lower()] == pytest.approx(measured, rel=0.05), name


# the rising output of a domino cell against a second deck
#
# csa_sum_dr's worst pre-layout code 001 from its stage-delay file, written by hand: the CDL body is
# flattened into the deck, PE is a PULSE, and the 1 fF of each dynamic node and 3 fF of each output
# are the deck's own capacitors. A, B and C are held at the code's levels.

SUM_CDL = ROOT / "cells" / "csa_sum_dr" / "csa_sum_dr.cdl"
SUM_FILE = ROOT / "cells" / "csa_sum_dr" / "stage_delay.txt"


def committed_sum_delay(corner):
    """(ps, code) of S_T's pre-layout column at `corner` in the committed stage-delay file."""
    lines = SUM_FILE.read_text().splitlines()
    heading = next(line for line in lines if line.startswith("output")).split()[1:]
    corner_names = next(line for line in lines if "typ_1p20V_25C" in line).split()
    column = [index for index, (kind, name) in enumerate(zip(heading, corner_names))
              if kind == "pre-layout" and name == corner.name]
    assert len(column) == 1
    words = next(line for line in lines if line.startswith("S_T ")).split()[1:]
    return float(words[2 * column[0]]), words[2 * column[0] + 1]


def rising_second_deck(corner, code):
    vdd = corner.vdd
    body = SUM_CDL.read_text().split(".SUBCKT", 1)[1].split(".ENDS", 1)[0].splitlines()[2:]
    devices = [re.sub(r"^M", "XM", line) for line in body if line.startswith("M")]
    levels = dict(zip("ABC", code))
    lines = ["* csa_sum_dr rising output, second deck", f".lib cornerMOSlv.lib {corner.models}",
             f".temp {corner.temp:g}", ".option num_threads=1", f"VVDD VDD 0 {vdd:g}", "VVSS VSS 0 0",
             f"VPE PE 0 PULSE(0 {vdd:g} 1n 50p 50p 10n 20n)"]
    for name, bit in levels.items():
        lines += [f"V{name}_T {name}_T 0 {vdd * int(bit):g}", f"V{name}_F {name}_F 0 {vdd * (1 - int(bit)):g}"]
    lines += devices
    lines += ["Cdt dyn_t 0 1f", "Cdf dyn_f 0 1f", "CST S_T 0 3f", "CSF S_F 0 3f", ".tran 1p 3n 0 2p",
              f".measure tran rise_st trig v(PE) val={vdd / 2:g} rise=1 targ v(S_T) val={vdd / 2:g} rise=1",
              f".measure tran peak_sf max v(S_F) from=1n to=3n", ".end"]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("corner", corners(), ids=lambda corner: corner.name)
def test_rising_delay_against_a_second_deck(corner, tmp_path):
    committed, code = committed_sum_delay(corner)
    assert code == "001"
    bench = stage_delay.run(stage_delay.Job("csa_sum_dr", SUM_CDL, code, corner, tmp_path / "bench"))

    log = capacitance.run_ngspice(tmp_path / "second", {"deck.sp": rising_second_deck(corner, code)},
                                  StageDelayError)
    second = {name: float(value) for name, value in re.findall(r"^(rise_st|peak_sf)\s*=\s*(\S+)", log, re.M)}
    assert sorted(second) == ["peak_sf", "rise_st"]
    assert second["peak_sf"] < 0.1 * corner.vdd
    assert second["rise_st"] * 1e12 == pytest.approx(bench["S_T"] * 1e12, abs=1.0)
    assert second["rise_st"] * 1e12 == pytest.approx(committed, abs=1.0)
