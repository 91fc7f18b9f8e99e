import itertools
import re
import tomllib
from pathlib import Path

import pytest

from eddy_rows import capacitance, charge
from eddy_rows.charge import ChargeError
from eddy_rows.library import cell, corners

ROOT = Path(__file__).resolve().parents[1]
PP_CDL = ROOT / "cells" / "pp_and_dr" / "pp_and_dr.cdl"
# the cell as drawn before step 8, whose series node m has a precharge
PP_PRECHARGED = ROOT / "tests" / "cases" / "pp_and_dr_precharged_m.cdl"
PP_EXTRACTED = ROOT / "build" / "extracted" / "pp_and_dr.spice"
VDD = 1.2


@pytest.fixture
def pp():
    return cell("pp_and_dr")


def typical():
    return next(corner for corner in corners() if corner.models == "mos_tt")


# walks

@pytest.mark.parametrize("count", [1, 2, 4, 8, 16])
def test_walk_holds_every_ordered_pair_once(count):
    order = charge.walk(count)
    pairs = list(zip(order, order[1:]))
    assert len(order) == count * count + 1
    assert sorted(pairs) == sorted(itertools.product(range(count), repeat=2))


def test_walk_of_nothing_raises():
    with pytest.raises(ChargeError, match="one code"):
        charge.walk(0)


@pytest.mark.parametrize("code", ["1", "111", "1x", ""])
def test_bad_code_raises(pp, code):
    with pytest.raises(ChargeError, match="needs one bit"):
        charge.levels(pp, code)


def test_logic_cell_raises():
    with pytest.raises(ChargeError, match="no dynamic cell"):
        charge.levels(cell("inv_1"), "")


# netlists

def test_cdl_becomes_kit_instances(pp):
    netlist = charge.prepared(PP_PRECHARGED.read_text(), pp)
    assert netlist.dynamic == {"P_T": "dyn_t", "P_F": "dyn_f"}
    assert netlist.precharges == {"m": 1}
    assert netlist.ports == ("X_T", "X_F", "Y_T", "Y_F", "PE", "P_T", "P_F", "VDD", "VSS")
    assert "\nXMPM m PE VDD VDD sg13_lv_pmos" in netlist.text and "\nM" not in netlist.text


def test_drawn_cell_has_no_inner_precharge(pp):
    assert charge.prepared(PP_CDL.read_text(), pp).precharges == {}


def test_precharge_taken_out(pp):
    netlist = charge.prepared(PP_PRECHARGED.read_text(), pp, without=("m",))
    assert "MPM" not in netlist.text and "XMPT dyn_t PE VDD VDD" in netlist.text
    assert netlist.dynamic == {"P_T": "dyn_t", "P_F": "dyn_f"}


@pytest.mark.parametrize("node", ["dyn_t", "foot", "x0"])
def test_only_an_inner_precharge_can_go(pp, node):
    with pytest.raises(ChargeError, match=f"no inner-node precharge on {node}"):
        charge.prepared(PP_PRECHARGED.read_text(), pp, without=(node,))


def test_wiring_on_every_node(pp):
    netlist = charge.prepared(PP_CDL.read_text(), pp, wiring_ff=1.5)
    wired = sorted(line.split()[1] for line in netlist.text.splitlines() if line.startswith("Cwiring_"))
    assert wired == sorted(["X_T", "X_F", "Y_T", "Y_F", "PE", "P_T", "P_F", "dyn_t", "dyn_f", "m", "foot"])
    assert all(line.endswith(" VSS 1.5f") for line in netlist.text.splitlines() if line.startswith("Cwiring_"))


def test_dynamic_outputs(pp):
    # outputs that are the dynamic nodes themselves, as in a cell without output inverters
    text = PP_CDL.read_text()
    text = re.sub(r"^M(IT|NT|IF|NF) .*\n", "", text, flags=re.M)
    text = text.replace("dyn_t", "P_T").replace("dyn_f", "P_F").replace("MKT P_T P_T", "MKT P_T P_F") \
        .replace("MKF P_F P_F", "MKF P_F P_T")
    netlist = charge.prepared(text, pp)
    assert netlist.dynamic == {"P_T": "P_T", "P_F": "P_F"}
    assert charge.probes(netlist) == ["P_T", "P_F"]


def test_output_without_dynamic_node_raises(pp):
    with pytest.raises(ChargeError, match="output P_T is driven by dynamic nodes none"):
        charge.prepared(PP_CDL.read_text().replace("dyn_t", "n_t"), pp)


def test_dynamic_node_without_precharge_raises(pp):
    text = PP_CDL.read_text().replace("MPT dyn_t PE VDD VDD", "MPT dyn_t X_T VDD VDD")
    with pytest.raises(ChargeError, match="dynamic node dyn_t of P_T has no precharge"):
        charge.prepared(text, pp)


def test_netlist_of_another_cell_raises(pp):
    with pytest.raises(ChargeError, match="no subcircuit pp_and_dr"):
        charge.prepared((ROOT / "cells" / "inv_1" / "inv_1.cdl").read_text(), pp)


def test_ports_must_match(pp):
    text = PP_CDL.read_text().replace(".SUBCKT pp_and_dr X_T", ".SUBCKT pp_and_dr X_Q")
    with pytest.raises(ChargeError, match="differ from the library's"):
        charge.prepared(text, pp)


def test_missing_netlist_raises(pp, tmp_path):
    with pytest.raises(ChargeError, match="no netlist"):
        charge.read_netlist(tmp_path / "pp_and_dr.spice", pp)


# stimulus

def pwl_points(text):
    """(ns, V) of a PWL text."""
    return [(float(time), float(value)) for time, value in re.findall(r"([0-9.]+)n ([-0-9.e]+)", text)]


def crossing(text, level):
    """First time in ns at which a PWL crosses `level` volts, rising or falling."""
    points = pwl_points(text)
    for (t1, v1), (t2, v2) in zip(points, points[1:]):
        if min(v1, v2) < level <= max(v1, v2) and v1 != v2:
            return t1 + (level - v1) / (v2 - v1) * (t2 - t1)
    raise AssertionError(f"no crossing of {level}")


def test_rails_arrive_at_zero_margin(pp):
    waves, stop = charge.waveforms(pp, charge.Plan("pp_and_dr"), VDD)
    order = charge.Plan("pp_and_dr").order(pp)
    assert order[:2] == ["00", "11"] and stop == pytest.approx(charge.START + 17 * charge.period())
    edge = charge.pe_edge(0)
    assert crossing(waves["PE"], VDD / 2) == pytest.approx(edge)
    # code 00 raises the false rails, at 75 % of VDD as PE is at half
    assert crossing(waves["X_F"], 0.75 * VDD) == pytest.approx(edge)
    assert "X_T" in waves and waves["X_T"].count(" 1.2") == waves["X_F"].count(" 1.2") - 2


def test_late_rail_starts_after_pe(pp):
    plan = charge.Plan("pp_and_dr", late="Y_T")
    waves, _ = charge.waveforms(pp, plan, VDD)
    # second operation is code 11: Y_T starts rising LATE after PE is at half
    second = charge.pe_edge(1)
    times = [time for time, _ in pwl_points(waves["Y_T"])]
    assert second + charge.LATE in [pytest.approx(time) for time in times]


def test_rails_fall_before_pe(pp):
    waves, _ = charge.waveforms(pp, charge.Plan("pp_and_dr"), VDD)
    pe, rail = pwl_points(waves["PE"]), pwl_points(waves["X_F"])
    start = charge.START + charge.period()
    pe_fall = next(time for time, value in pe if time >= start and value == VDD)
    rail_low = next(time for time, value in rail if time > start and value == 0.0)
    assert rail_low <= pe_fall


@pytest.mark.parametrize("plan, message", [
    (charge.Plan("pp_and_dr", late="Z_T"), "late rail Z_T is no rail"),
    (charge.Plan("pp_and_dr", late="X_T", inputs="high"), "no legal code"),
    (charge.Plan("pp_and_dr", inputs="middle"), "low or high"),
    (charge.Plan("pp_and_dr", static=("Q",)), "no rail pair Q"),
    (charge.Plan("pp_and_dr", late="X_T", static=("X",)), "cannot arrive late"),
])
def test_plans_that_cannot_run(pp, plan, message):
    with pytest.raises(ChargeError, match=message):
        charge.waveforms(pp, plan, VDD)


def test_high_inputs_fall_to_the_code(pp):
    waves, _ = charge.waveforms(pp, charge.Plan("pp_and_dr", inputs="high"), VDD)
    # both rails high through precharge, and the rail of the other value at 25 % as PE is at half
    assert waves["X_T"].startswith("PWL(0.0000n 1.2")
    assert crossing(waves["X_T"], 0.25 * VDD) == pytest.approx(charge.pe_edge(0))


def test_static_pair_changes_while_pe_is_low(pp):
    waves, _ = charge.waveforms(pp, charge.Plan("pp_and_dr", static=("X",)), VDD)
    start = charge.START + charge.period()
    assert crossing(waves["X_T"], VDD / 2) > start + charge.RAIL_RAMP + charge.PE_RAMP
    assert crossing(waves["X_T"], VDD / 2) < charge.pe_edge(1) - charge.RAIL_RAMP


def test_plans_of_a_cell(pp):
    assert [plan.late for plan in charge.plans(pp)] == [None, "X_T", "X_F", "Y_T", "Y_F"]
    assert [plan.late for plan in charge.plans(pp, inputs="high")] == [None]
    assert [plan.late for plan in charge.plans(pp, static=("X",))] == [None, "Y_T", "Y_F"]


def test_deck(pp):
    netlist = charge.prepared(PP_CDL.read_text(), pp)
    text = charge.deck(pp, charge.Plan("pp_and_dr", late="X_T"), typical(), netlist)
    assert text.startswith("* pp_and_dr charge sharing, typ_1p20V_25C, late X_T, inputs precharged low\n")
    assert ".lib cornerMOSlv.lib mos_tt" in text and ".option num_threads=1" in text
    assert "wrdata waves.txt v(PE) v(P_T) v(P_F) v(x1.dyn_f) v(x1.dyn_t)" in text
    signoff = charge.deck(pp, charge.Plan("pp_and_dr"), typical(), netlist, header="/run/header.spice")
    assert ".include /run/header.spice" in signoff and ".lib" not in signoff


# waveform files

NAMES = ["PE", "P_T", "P_F", "x1.dyn_f", "x1.dyn_t"]


def write_waves(path, rows, names=NAMES):
    path.write_text(" ".join(["time"] + [f"v({name})" for name in names]) + "\n"
                    + "".join(" ".join(f"{value:.7e}" for value in row) + "\n" for row in rows))
    return path


def test_waves_read(tmp_path):
    path = write_waves(tmp_path / "waves.txt", [[0, 0, 0, 0, 1.2, 1.2], [2e-9, 1.2, 0, 1.2, 0, 1.2]])
    waves = charge.read_waves(path, NAMES, 2.0)
    assert waves["x1.dyn_f"] == ((0.0, 2e-9), (1.2, 0.0))


@pytest.mark.parametrize("change, message", [
    (lambda path: path.unlink(), "wrote no waveforms"),
    (lambda path: path.write_text(""), "empty"),
    (lambda path: path.write_text(path.read_text().replace("v(P_F)", "v(P_X)")), "columns"),
    (lambda path: path.write_text(path.read_text().replace("2.0000000e-09 1.2", "2.0000000e-09 1.2x")),
     "cannot read"),
    (lambda path: path.write_text(path.read_text().replace("2.0000000e-09 1.2", "2.0000000e-09 nan")),
     "cannot read"),
    (lambda path: path.write_text(path.read_text().rsplit(" ", 1)[0] + "\n"), "cannot read"),
    (lambda path: path.write_text(path.read_text().replace("2.0000000e-09", "1.0000000e-09")), "before the bench's"),
])
def test_bad_waves_raise(tmp_path, change, message):
    path = write_waves(tmp_path / "waves.txt", [[0, 0, 0, 0, 1.2, 1.2], [2e-9, 1.2, 0, 1.2, 0, 1.2]])
    change(path)
    with pytest.raises(ChargeError, match=message):
        charge.read_waves(path, NAMES, 2.0)


# operations

def synthetic(pp, plan, dips=None, stuck=None, unprecharged=None):
    """Waves of a cell that evaluates cleanly, with a dip of the node that stays high at the steps in
    `dips` {step: (node volts, output volts)}, a node that never falls at step `stuck`, and a node that
    is low as PE rises at step `unprecharged`."""
    dips = dips or {}
    netlist = charge.prepared(PP_CDL.read_text(), pp)
    order = plan.order(pp)
    times = [0.0]
    values = {name: [VDD if name.startswith("x1.") else 0.0] for name in charge.probes(netlist)}
    for step, code in enumerate(order):
        levels = dict(charge.levels(pp, code), PE=1)
        rising = {port.name: charge.evaluate(port.function, levels) for port in pp.outputs()}
        edge = charge.pe_edge(step)
        for moment in (edge - 0.08, edge + 0.1, edge + 1.0, edge + 1.9):
            times.append(moment * 1e-9)
            evaluating = moment > edge
            for output, node in netlist.dynamic.items():
                falls = rising[output] and evaluating and step != stuck
                node_volts = 0.0 if falls else VDD
                output_volts = VDD if falls else 0.0
                if not rising[output] and step in dips and moment == edge + 0.1:
                    node_volts, output_volts = dips[step]
                if step == unprecharged and moment == edge - 0.08 and rising[output]:
                    node_volts = 0.5
                values[output].append(output_volts)
                values[f"x1.{node}"].append(node_volts)
    return netlist, {name: (times, column) for name, column in values.items()}


def test_operations_of_a_clean_walk(pp):
    plan = charge.Plan("pp_and_dr")
    netlist, waves = synthetic(pp, plan, dips={3: (1.08, 0.06)})
    found = charge.operations(pp, plan, netlist, waves, VDD)
    assert len(found) == 16 and (found[0].first, found[0].code) == ("00", "11")
    third = found[2]
    assert (third.first, third.code) == ("11", "10")
    # code 10 keeps P_T low, so dyn_t must stay high
    assert third.droop == {"dyn_t": pytest.approx(0.1)} and third.glitch == {"P_T": pytest.approx(0.05)}
    assert found[0].droop == {"dyn_f": 0.0} and found[0].glitch == {"P_F": 0.0}


def test_node_that_does_not_fall_raises(pp):
    plan = charge.Plan("pp_and_dr")
    netlist, waves = synthetic(pp, plan, stuck=4)
    with pytest.raises(ChargeError, match="step 4 code 11: dyn_t must fall but ends at 1.200 V"):
        charge.operations(pp, plan, netlist, waves, VDD)


def test_node_not_precharged_raises(pp):
    plan = charge.Plan("pp_and_dr")
    netlist, waves = synthetic(pp, plan, unprecharged=2)
    with pytest.raises(ChargeError, match="step 2 code 11: dyn_t is at 0.500 V as the rails arrive"):
        charge.operations(pp, plan, netlist, waves, VDD)


# worst figures

def runs_with(first_glitch, second_glitch):
    operations = [charge.Operation("00", "10", {"dyn_t": 0.05}, {"P_T": first_glitch}),
                  charge.Operation("11", "01", {"dyn_t": 0.02}, {"P_T": second_glitch})]
    return [(charge.Plan("pp_and_dr", late="X_T"), "typ", operations[:1]),
            (charge.Plan("pp_and_dr"), "typ", operations[1:])]


@pytest.mark.parametrize("first, second", [(0.03, 0.07), (0.07, 0.03)])
def test_worst_of_two_sequences_in_both_orders(first, second):
    runs = runs_with(first, second)
    for order in (runs, runs[::-1]):
        droop, glitch = charge.worst(order)
        assert glitch["P_T"].value == 0.07
        expected = ("00", "10", "X_T") if first > second else ("11", "01", None)
        assert (glitch["P_T"].first, glitch["P_T"].code, glitch["P_T"].late) == expected
        assert (droop["dyn_t"].value, droop["dyn_t"].code) == (0.05, "10")


def test_worst_of_nothing_raises():
    with pytest.raises(ChargeError, match="no operation left"):
        charge.worst([(charge.Plan("pp_and_dr"), "typ", [])])


@pytest.mark.parametrize("first, second", [(0.04, 0.09), (0.09, 0.04)])
def test_cell_figure_is_the_worst_output(pp, first, second):
    netlist = charge.prepared(PP_CDL.read_text(), pp)
    droop = {"dyn_t": charge.Worst(0.3, "00", "11", None, "typ"), "dyn_f": charge.Worst(0.2, "00", "11", None, "typ")}
    glitch = {"P_T": charge.Worst(first, "00", "11", None, "typ"), "P_F": charge.Worst(second, "00", "11", None, "typ")}
    assert charge.cell_glitch(netlist, droop, glitch) == 0.09


def test_dynamic_output_glitches_by_its_droop(pp):
    netlist = charge.Netlist("", (), {"P_T": "P_T", "P_F": "P_F"})
    droop = {"P_T": charge.Worst(0.06, "00", "11", None, "typ"), "P_F": charge.Worst(0.02, "00", "11", None, "typ")}
    assert charge.cell_glitch(netlist, droop, {}) == 0.06
    with pytest.raises(ChargeError, match="no operation kept P_F"):
        charge.cell_glitch(netlist, {"P_T": droop["P_T"]}, {})


def spec_limit():
    limits = tomllib.loads((ROOT / "signoff" / "eddy_rows.limits.toml").read_text())
    row = next(row for row in limits["spec"] if row["name"] == "charge_glitch")
    assert row["figure"] == "charge.glitch_pct"
    return row["max"]


@pytest.mark.parametrize("share, over", [(0.1, False), (0.100001, True), (0.0999, False)])
def test_figure_just_past_the_limit_stays_past_it(share, over):
    # the printed figure is what the sign-off judges, so rounding must not bring it back under
    assert (float(charge.percent(share)) > spec_limit()) == over


def test_signoff_bench_prints_one_figure_a_cell(monkeypatch, capsys, tmp_path):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(PP_CDL))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "typ_1p20V_25C")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")

    def measure(jobs, workers=None):
        found = []
        for job in jobs:
            glitch = 0.100001 if job.plan.late == "Y_T" else 0.01
            found.append((job, [charge.Operation("11", "10", {"dyn_t": 0.2}, {"P_T": glitch}),
                                charge.Operation("00", "11", {"dyn_f": 0.1}, {"P_F": 0.02})]))
        return found

    monkeypatch.setattr(charge, "measure", measure)
    charge.main(["--signoff", "pp_and_dr"])
    printed = capsys.readouterr().out.splitlines()
    assert printed[-1] == "glitch_pct = 10.01"
    assert any("glitch P_T" in line and "11 then 10, Y_T late" in line for line in printed)


def test_signoff_bench_needs_its_environment(monkeypatch):
    for key in ("NETLIST", "HEADER", "DIR", "CORNER", "VDD"):
        monkeypatch.delenv(f"SIGNOFF_{key}", raising=False)
    with pytest.raises(SystemExit, match="--signoff needs SIGNOFF_NETLIST"):
        charge.main(["--signoff", "pp_and_dr"])


# conditions of the sign-off's bench

@pytest.mark.parametrize("word, expected", [("csa_sum_dr", ("csa_sum_dr", "low", ())),
                                            ("csa_sum_dr:high", ("csa_sum_dr", "high", ())),
                                            ("csa_bit_dr:high:P", ("csa_bit_dr", "high", ("P",))),
                                            ("csa_bit_ip_dr:low:P,A", ("csa_bit_ip_dr", "low", ("P", "A")))])
def test_condition_of_a_cell(word, expected):
    assert charge.condition(word) == expected


@pytest.mark.parametrize("word, message", [("csa_bit_dr", "csa_bit_dr:high or csa_bit_dr:low"),
                                           ("csa_bit_dr:middle", "low or high, not 'middle'"),
                                           ("csa_bit_dr:high:", "cannot read"),
                                           ("csa_bit_dr:high:P,", "cannot read the static pairs"),
                                           ("csa_bit_dr:high:P:A", "cannot read"),
                                           ("inv_1:low", "no domino or dynamic cell")])
def test_condition_that_cannot_be_read_raises(word, message):
    with pytest.raises(ChargeError, match=message):
        charge.condition(word)


def test_late_rails_only_where_the_legal_term_allows_the_spacer():
    library = cell("csa_bit_ip_dr")
    assert capacitance.valid_only(library) == {("P_T", "P_F"), ("A_T", "A_F"), ("B_T", "B_F")}
    assert [plan.late for plan in charge.plans(library, "low", ("P",))] == [None]

    # the study's description lets a rail be the spacer while PE is high
    study = charge.described("csa_bit_dr", ROOT / "study")
    assert capacitance.valid_only(study) == set()
    assert [plan.late for plan in charge.plans(study, "low", ("P",))] == [None, "A_T", "A_F", "B_T", "B_F"]


def signoff_environment(monkeypatch, tmp_path, netlist):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "typ_1p20V_25C")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")


def bit_netlists(tmp_path):
    """The two dynamic cells' CDLs in one file, as the sign-off joins its cells' netlists."""
    path = tmp_path / "cells.spice"
    path.write_text("".join((ROOT / "cells" / name / f"{name}.cdl").read_text() for name in BITS))
    return path


BITS = ("csa_bit_dr", "csa_bit_ip_dr")


@pytest.mark.parametrize("order", [BITS, BITS[::-1]])
def test_signoff_bench_runs_each_dynamic_cell_in_its_condition(monkeypatch, capsys, tmp_path, order):
    signoff_environment(monkeypatch, tmp_path, bit_netlists(tmp_path))
    planned = []
    droops = {"csa_bit_dr": (0.0741, 0.0262), "csa_bit_ip_dr": (0.0013, 0.0021)}

    def measure(jobs, workers=None):
        planned.extend(jobs)
        found = []
        for job in jobs:
            high, low = droops[job.cell]
            found.append((job, [charge.Operation("010", "111", {"S_T": high, "CO_F": low}, {}),
                                charge.Operation("101", "000", {"S_F": low, "CO_T": high / 2}, {})]))
        return found

    monkeypatch.setattr(charge, "measure", measure)
    words = {"csa_bit_dr": "csa_bit_dr:high:P", "csa_bit_ip_dr": "csa_bit_ip_dr:low:P"}
    charge.main(["--signoff"] + [words[name] for name in order])
    assert [(job.cell, job.plan.inputs, job.plan.static, job.plan.late, job.plan.margin_ps) for job in planned] == \
        [(name, "high" if name == "csa_bit_dr" else "low", ("P",), None, 0.0) for name in order]
    assert all(job.folder == tmp_path / job.cell / "none" and job.header == str(tmp_path / "header.spice")
               for job in planned)
    printed = capsys.readouterr().out.splitlines()
    figures = [line for line in printed if line.startswith("glitch_pct")]
    assert figures == [{"csa_bit_dr": "glitch_pct = 7.41", "csa_bit_ip_dr": "glitch_pct = 0.21"}[name]
                       for name in order]
    assert "csa_bit_dr, inputs high while precharging, P static" in printed


@pytest.mark.parametrize("options, message", [
    (["--inputs", "high"], "takes no --inputs"), (["--static", "P"], "takes no --static"),
    (["--margin-ps", "117"], "takes no --margin-ps"), (["--on-time"], "takes no --on-time"),
    (["--netlist", str(PP_CDL)], "takes no --netlist")])
def test_signoff_bench_refuses_the_conditions_of_the_plain_bench(monkeypatch, tmp_path, options, message):
    signoff_environment(monkeypatch, tmp_path, bit_netlists(tmp_path))
    monkeypatch.setattr(charge, "measure", lambda *args: pytest.fail("measured"))
    with pytest.raises(SystemExit, match=message):
        charge.main(["--signoff", "csa_bit_dr:high:P"] + options)


@pytest.mark.parametrize("cells, message", [
    (["csa_bit_dr"], "needs the level of its inputs"),
    (["csa_bit_dr:high:P", "csa_bit_dr:low:P"], "names csa_bit_dr twice"),
    (["csa_bit_dr:high:Q"], "no rail pair Q"),
    (["pp_and_dr"], "no subcircuit pp_and_dr")])
def test_signoff_bench_checks_every_cell_before_a_run(monkeypatch, tmp_path, cells, message):
    signoff_environment(monkeypatch, tmp_path, bit_netlists(tmp_path))
    monkeypatch.setattr(charge, "measure", lambda *args: pytest.fail("measured"))
    with pytest.raises(SystemExit, match=message):
        charge.main(["--signoff"] + cells)


def test_plain_bench_refuses_a_condition():
    with pytest.raises(SystemExit, match="goes with --signoff"):
        charge.main(["csa_bit_dr:high:P", "--netlist", str(PP_CDL)])


@pytest.mark.parametrize("log, waves, message", [("", False, "wrote no waveforms"),
                                                 ("Error: unknown subckt: sg13_lv_nmos\n", True, "ngspice reported"),
                                                 ("", "time v(PE)\n", "columns")])
def test_run_with_a_missing_or_garbled_ngspice_output_fails(monkeypatch, tmp_path, log, waves, message):
    def run_ngspice(folder, files, error, timeout):
        folder.mkdir(parents=True)
        if waves:
            (folder / "waves.txt").write_text(waves if isinstance(waves, str) else "time v(PE)\n0 0\n")
        return log

    monkeypatch.setattr(capacitance, "run_ngspice", run_ngspice)
    job = charge.Job("pp_and_dr", charge.Plan("pp_and_dr"), typical(), PP_CDL, tmp_path / "run")
    with pytest.raises(ChargeError, match=message):
        charge.run(job)


def study_worst(path, corner):
    """Largest droop in % of the committed study report at one corner."""
    lines = path.read_text().splitlines()
    start = next(index for index, line in enumerate(lines) if line.endswith(f"every precharge, {corner}"))
    rows = itertools.takewhile(lambda line: line.startswith("  ") or line.startswith("csa_bit_dr:"), lines[start + 1:])
    return max(float(line.split()[2]) for line in rows if line.strip().startswith("droop"))


def test_signoff_bench_repeats_the_studies_of_both_conditions(monkeypatch, capsys, tmp_path):
    # With 1 fF of wiring on every node, the sign-off's runs of the two dynamic cells on their CDLs are the
    # study's runs of the same schematics (charge_high.txt and charge_stage2_variant.txt).
    signoff_environment(monkeypatch, tmp_path, bit_netlists(tmp_path))
    (tmp_path / "header.spice").write_text(".lib cornerMOSlv.lib mos_tt\n.temp 25\n")
    charge.main(["--signoff", "--wiring", "1", "-j", "2", "csa_bit_dr:high:P", "csa_bit_ip_dr:low:P"])
    figures = [float(line.split()[-1]) for line in capsys.readouterr().out.splitlines()
               if line.startswith("glitch_pct")]
    study = ROOT / "study" / "csa_bit_dr"
    expected = [study_worst(study / "charge_high.txt", "typ_1p20V_25C"),
                study_worst(study / "charge_stage2_variant.txt", "typ_1p20V_25C")]
    assert expected == [6.17, 0.13]
    assert figures == pytest.approx(expected, abs=0.02)


def test_unknown_corner_raises():
    with pytest.raises(SystemExit, match="no corner nokit"):
        charge.main(["pp_and_dr", "--corners", "nokit"])


# one droop against a hand calculation
#
# pp_and_dr with the keeper of dyn_t taken out of its extracted netlist, so that the droop is charge sharing alone, and
# 2 fF added from m to VSS. Since step 8 m is a bare diffusion of about 0.5 fF with no precharge, and on so small a node
# the channel charge of the turning-on X_T device outweighs the sharing, so the drawn cell alone shows no droop.
# Code 11 leaves m at 0 V, and in code 10 X_T arrives late and joins m to dyn_t. Charge is conserved on the joined
# node, and the rising X_T adds its overlap charge to both sides:
#   V = (C_dyn + C_x) VDD / (C_dyn + C_m)
# Capacitances, from the extracted netlist and the kit's lv models (sg13g2_moslv_parm.lib):
#   wiring: every Cw of the node, but the one between dyn_t and m, which stays inside the joined node
#   junctions: cjorbot area and cjorsti perimeter at zero bias, 0.65 of it on an nMOS diffusion at VDD
#   gates: the inverter nMOS in inversion (Cox W L and both overlaps), its pMOS by its overlaps
#   overlap to a rail that does not move: lov W Cox
# The hand figure leaves out the transistor cutting off near VDD - Vt and the channel charge, which lower the droop,
# and m dipping below 0 V as X_T and Y_T fall, which raises it. We accept the bench within 0.6 to 1.1 of it, so a
# factor of 2 either way falls outside.
OXIDE = {"nmos": 3.9 * 8.854e-12 / 2.2404e-9, "pmos": 3.9 * 8.854e-12 / 1.9704e-9}  # F/m2
OVERLAP = {"nmos": 29.423e-9 - 9.0e-9, "pmos": 25.254e-9 - 8.85e-9}  # lov at pre_layout=0, m
JUNCTION = {"nmos": (0.97636e-3, 25.279e-12), "pmos": (0.86306e-3, 31.915e-12)}  # F/m2, F/m


def size(word):
    value = float(re.match(r"[0-9.e+-]+", word)[0])
    return value * {"p": 1e-12, "u": 1e-6, "f": 1e-15, "n": 1e-9}.get(word.rstrip("0123456789.e+-")[-1:], 1)


def hand_capacitances(text):
    devices, wiring = [], {"dyn_t": 0.0, "m": 0.0}
    for line in text.splitlines():
        words = line.split()
        if line.startswith("Cw") and {"dyn_t", "m"} != set(words[1:3]):
            for node in wiring:
                if node in words[1:3]:
                    wiring[node] += size(words[3])
        elif line.startswith("X"):
            parameters = dict(word.split("=") for word in words[6:])
            devices.append((words[1:5], words[5][-4:], parameters))

    def overlap(kind, w):
        return OVERLAP[kind] * w * OXIDE[kind]

    dyn, inner, rise = wiring["dyn_t"], wiring["m"], 0.0
    for (drain, gate, source, _), kind, parameters in devices:
        w, length = size(parameters["w"]), size(parameters["l"])
        area, perimeter = JUNCTION[kind]
        for node, side in ((drain, "d"), (source, "s")):
            junction = area * size(parameters[f"a{side}"]) + perimeter * size(parameters[f"p{side}"])
            if node == "dyn_t":
                dyn += junction * (0.65 if kind == "nmos" else 1.0)
            elif node == "m":
                inner += junction
        if gate == "dyn_t":
            dyn += (OXIDE[kind] * w * length if kind == "nmos" else 0.0) + 2 * overlap(kind, w)
        for node in ("dyn_t", "m"):
            if node in (drain, source) and gate != node:
                if gate == "X_T":
                    rise += overlap(kind, w)
                if node == "dyn_t":
                    dyn += overlap(kind, w)
                else:
                    inner += overlap(kind, w)
    return dyn, inner, rise


def test_droop_against_hand_calculation(tmp_path):
    assert PP_EXTRACTED.is_file(), "make extract writes build/extracted/pp_and_dr.spice"
    text = PP_EXTRACTED.read_text()
    keeper = [line for line in text.splitlines() if re.match(r"X\d+ dyn_t P_T VDD VDD sg13_lv_pmos", line)]
    precharge = [line for line in text.splitlines() if re.match(r"X\d+ (VDD PE m|m PE VDD) VDD sg13_lv_pmos", line)]
    assert len(keeper) == 1 and not precharge
    netlist = tmp_path / "pp_and_dr.spice"
    netlist.write_text(text.replace(keeper[0] + "\n", "").replace("\n.ends", "\nCw_hand m VSS 2f\n.ends"))

    dyn, inner, rise = hand_capacitances(netlist.read_text())
    assert 2e-15 < inner < dyn < 6e-15
    corner = typical()
    shared = (dyn + rise) * corner.vdd / (dyn + inner)
    hand = (corner.vdd - shared) / corner.vdd

    job = charge.Job("pp_and_dr", charge.Plan("pp_and_dr", late="X_T"), corner, netlist, tmp_path / "run")
    measured = next(operation.droop["dyn_t"] for operation in charge.run(job)
                    if (operation.first, operation.code) == ("11", "10"))
    assert 0.6 * hand <= measured <= 1.1 * hand, f"bench {measured:.3f} against hand {hand:.3f}"
