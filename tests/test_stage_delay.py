from pathlib import Path

import pytest

from eddy_rows import stage_delay
from eddy_rows.library import cell, corners
from eddy_rows.stage_delay import StageDelayError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CDL = ROOT / "cells" / "csa_bit_dr" / "csa_bit_dr.cdl"
GOOD = (CASES / "stage_delay_1100.log").read_text()
VDD = 1.2


@pytest.fixture
def bit():
    return cell("csa_bit_dr")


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
        stage_delay.plan("csa_bit_dr", tmp_path / "csa_bit_dr.cdl", [typical()], out=tmp_path)


def test_command_names_the_missing_netlist(tmp_path):
    with pytest.raises(SystemExit, match="no netlist"):
        stage_delay.main(["csa_bit_dr", "--netlist", str(tmp_path / "missing.spice"), "--out", str(tmp_path)])


@pytest.mark.parametrize("options, message", [(["--feet", "2", "--summary"], "without --feet"),
                                              (["--extracted", str(CDL), "--study"], "no --extracted")])
def test_command_refuses_options_that_do_not_go_together(tmp_path, options, message):
    out = tmp_path / "out.txt"
    with pytest.raises(SystemExit, match=message):
        stage_delay.main(["csa_bit_dr", "--netlist", str(CDL), "--out", str(tmp_path)] + options + [str(out)])
    assert not out.exists()


def test_command_names_a_missing_extracted_netlist_before_any_run(tmp_path, monkeypatch):
    monkeypatch.setattr(stage_delay, "measure", lambda *args: pytest.fail("measured before the check"))
    with pytest.raises(SystemExit, match="no netlist"):
        stage_delay.main(["csa_bit_dr", "--netlist", str(CDL), "--extracted", str(tmp_path / "missing.spice"),
                          "--out", str(tmp_path)])


def test_unknown_corner_raises(tmp_path):
    with pytest.raises(SystemExit, match="no corner nokit"):
        stage_delay.main(["csa_bit_dr", "--netlist", str(CDL), "--corners", "nokit", "--out", str(tmp_path)])


def test_deck_measures_the_rails_of_the_code(bit, tmp_path):
    job = stage_delay.Job("csa_bit_dr", CDL, "1100", typical(), tmp_path)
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

    def measure(name, netlist, corners, selected, feet, out, workers):
        ran.append((Path(netlist).name, out))
        found = summary_results()[("pre-layout", TYPICAL)]
        return {(0, corner.name): found for corner in corners}

    monkeypatch.setattr(stage_delay, "measure", measure)
    (tmp_path / "csa_bit_dr.spice").write_text(extracted())
    options = ["csa_bit_dr", "--netlist", str(CDL), "--extracted", str(tmp_path / "csa_bit_dr.spice"),
               "--out", str(tmp_path / "runs"), "--summary", str(tmp_path / "stage_delay.txt")]
    stage_delay.main(options)
    assert ran == [("csa_bit_dr.cdl", tmp_path / "runs"), ("csa_bit_dr.spice", tmp_path / "runs" / "extracted")]
    lines = (tmp_path / "stage_delay.txt").read_text().splitlines()
    assert lines[0].endswith("Re-run with: python -m eddy_rows.stage_delay " + " ".join(options))
    assert lines[-7].split() == ["output", "pre-layout", "pre-layout", "extracted", "extracted"]
    assert lines[-6].split() == [TYPICAL, SLOW, TYPICAL, SLOW]


def test_command_writes_the_study_of_the_netlist(tmp_path, monkeypatch):
    def measure(name, netlist, corners, selected, feet, out, workers):
        return {(count, corner.name): {"S_F": (3.6e-10 / count, "1110")} for count in feet for corner in corners}

    monkeypatch.setattr(stage_delay, "measure", measure)
    stage_delay.main(["csa_bit_dr", "--netlist", str(CDL), "--out", str(tmp_path), "--corners", TYPICAL,
                      "--feet", "1", "2", "--study", str(tmp_path / "study.txt")])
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
    job = stage_delay.Job("csa_bit_dr", CDL, "1100", corner, tmp_path / "run")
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
