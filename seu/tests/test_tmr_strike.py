"""Tests of seu/tmr_strike.py (the tmr_strike bench) and of the design charge and --inside search of
seu/strikes.py. The ngspice tests strike HVTMRDFF's build/extracted netlist at typ."""
import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path[:0] = [str(ROOT / "seu"), str(ROOT / "char")]

import strikes  # noqa: E402
import tmr_strike  # noqa: E402
from strikes import BAND, Result, StrikeError  # noqa: E402

EXTRACTED = ROOT / "build/extracted"
VDD = 3.3


def strike(flipped=True, others=(), voted_off=0.0):
    return tmr_strike.Strike("x1_m", 0, 0, 1, 0, flipped, list(others), voted_off, 3.3 if flipped else 0.0, 0.0)


# JUDGEMENT
def test_judge_counts_each_kind():
    found = tmr_strike.judge([strike(), strike(flipped=False), strike(others=[2, 3]), strike(voted_off=2.0)], VDD)
    assert found == {"voted_flips": 1, "copies_not_flipped": 1, "others_flipped": 1}


def test_voted_output_just_inside_and_past_the_band():
    limit = BAND * VDD
    assert tmr_strike.judge([strike(voted_off=limit * 0.999)], VDD)["voted_flips"] == 0
    assert tmr_strike.judge([strike(voted_off=limit * 1.001)], VDD)["voted_flips"] == 1


def test_one_strike_that_flips_two_other_copies_counts_once():
    assert tmr_strike.judge([strike(others=[2, 3])], VDD)["others_flipped"] == 1


# THE CELL'S PLAN
def plan_with(copies, outputs=("Q",)):
    loops = [strikes.Loop(["m1", "mb1"], 1, "s1"), strikes.Loop(["m2", "mb2"], 1, "s2"), strikes.Loop(["m3", "mb3"], 1, "s3")]
    return strikes.CellPlan("T", Path("t.spice"), ["CLK", "D", *outputs, "VDD", "VSS"], "CLK", ["CLK", "D"], {}, loops,
                            "cornerMOShv.lib", copies)


def test_plan_needs_three_copies():
    copies = [strikes.Copy(["m1", "mb1"], "q1"), strikes.Copy(["m2", "mb2", "m3", "mb3"], "q2")]
    with pytest.raises(StrikeError, match="2 copies"):
        tmr_strike.check_plan(plan_with(copies))


def test_plan_copies_cover_every_node():
    copies = [strikes.Copy(["m1", "mb1"], "q1"), strikes.Copy(["m2", "mb2"], "q2"), strikes.Copy(["m3"], "q3")]
    with pytest.raises(StrikeError, match="the copies hold"):
        tmr_strike.check_plan(plan_with(copies))


def test_one_voted_output():
    copies = [strikes.Copy(["m1", "mb1"], "q1"), strikes.Copy(["m2", "mb2"], "q2"), strikes.Copy(["m3", "mb3"], "q3")]
    with pytest.raises(StrikeError, match="one output pin"):
        tmr_strike.voted_output(plan_with(copies, ("Q", "Q_N")))


# DESIGN CHARGE
def result(cell, qcrit, flipped):
    return Result(cell, "typ_3p30V_25C", "m", 0, qcrit, flipped, 5.0)


def test_design_charge_just_above_and_at_the_greatest():
    below = strikes.DESIGN_CHARGE_FC * 0.999
    charge, greatest = strikes.design_charge([result("A", 10.0, 10.1), result("B", below - 1, below)])
    assert (charge, greatest.cell) == (strikes.DESIGN_CHARGE_FC, "B")
    with pytest.raises(StrikeError, match="not above"):
        strikes.design_charge([result("A", 10.0, 10.1), result("B", 249.0, strikes.DESIGN_CHARGE_FC)])


@pytest.mark.parametrize("order", [0, 1])
def test_design_charge_greatest_whatever_the_order(order):
    rows = [result("A", 100.0, 100.7), result("B", 200.0, 201.5)]
    if order:
        rows.reverse()
    assert strikes.design_charge(rows)[1].cell == "B"


def test_design_charge_of_nothing_fails():
    with pytest.raises(StrikeError):
        strikes.design_charge([])


def test_read_results(tmp_path):
    path = tmp_path / "qcrit.csv"
    path.write_text(strikes.csv_text([result("A", 100.0, 100.75)]))
    assert strikes.read_results(path) == [result("A", 100.0, 100.75)]
    with pytest.raises(StrikeError, match="there is no"):
        strikes.read_results(tmp_path / "missing.csv")
    path.write_text("cell,corner,node,stored_value,qcrit_fc,cap_ff\nA,typ,m,0,100.0,5.0\n")
    with pytest.raises(StrikeError, match="header"):
        strikes.read_results(path)
    path.write_text(strikes.csv_text([]) + "A,typ,m,zero,100.0,100.75,5.0\n")
    with pytest.raises(StrikeError, match=":2: not a row"):
        strikes.read_results(path)


# THE NODE INSIDE
def test_inside_just_inside_and_past_the_tolerance():
    reference = result("HVDFFR", 100.0, 100.75)
    inside = strikes.INSIDE_TOLERANCE
    assert strikes.judge_inside(result("HVTMRDFF", 100.0 * (1 + inside * 0.99), 0), reference)[1] is None
    assert strikes.judge_inside(result("HVTMRDFF", 100.0 * (1 - inside * 0.99), 0), reference)[1] is None
    assert strikes.judge_inside(result("HVTMRDFF", 100.0 * (1 + inside * 1.01), 0), reference)[1]
    assert strikes.judge_inside(result("HVTMRDFF", 100.0 * (1 - inside * 1.01), 0), reference)[1]


@pytest.mark.parametrize("text", ["HVTMRDFF:x2_m:0", "HVTMRDFF:x2_m:2=HVDFFR:m", "HVTMRDFF:x2_m:0=HVDFFR", ""])
def test_inside_garbled(text):
    with pytest.raises(StrikeError):
        strikes.parse_inside(text)


# NGSPICE ON HVTMRDFF
@pytest.fixture(scope="module")
def typ(tmp_path_factory):
    header = tmp_path_factory.mktemp("header") / "header.spice"
    header.write_text(f".lib {os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt\n.temp 25\n")
    plan = strikes.plan_netlist("HVTMRDFF", EXTRACTED / "HVTMRDFF.spice", header)
    corner = tmr_strike.Corner("typ_3p30V_25C", "tt", VDD, 25.0)
    return plan, corner


def test_hvtmrdff_plan(typ):
    plan, _ = typ
    tmr_strike.check_plan(plan)
    assert [(copy.output, copy.nodes) for copy in plan.copies] == [
        (f"q{k}", [f"x{k}_m", f"x{k}_mb", f"x{k}_s", f"x{k}_sb"]) for k in (1, 2, 3)]


def test_hvtmrdff_one_strike_of_the_design_charge_and_one_too_weak(typ, tmp_path):
    # x1_m holds 0 with D = 1 (m = !(D RESET_B)) while CLK = 1: the design charge flips copy 1 alone and Q holds; 5 fC,
    # under every critical charge of the study, flips nothing, and the bench counts it as a strike that did not land
    plan, corner = typ
    runner = strikes.Runner(tmp_path)
    extra = tmr_strike.measures(plan)
    loop = plan.loops[0]
    assert loop.nodes[0] == "x1_m" and loop.hold == 1
    state, level = tmr_strike.held(runner, plan, corner, loop, 1, extra)
    assert (state["x1_m"], level) == (0, 1)
    landed = tmr_strike.strike(runner, plan, corner, loop, 1, "x1_m", 0, level, strikes.DESIGN_CHARGE_FC, extra)
    weak = tmr_strike.strike(runner, plan, corner, loop, 1, "x1_m", 0, level, 5.0, extra)
    assert (landed.copy, landed.flipped, landed.others) == (0, True, [])
    assert landed.voted_off < BAND * VDD
    assert tmr_strike.judge([landed, weak], VDD) == {"voted_flips": 0, "copies_not_flipped": 1, "others_flipped": 0}


def test_missing_netlist_fails(tmp_path, capsys):
    header = tmp_path / "header.spice"
    header.write_text(".temp 25\n")
    argv = ["--cell", "HVTMRDFF", "--netlist", str(tmp_path / "none.spice"), "--header", str(header), "--corner", "typ",
            "--process", "tt", "--vdd", "3.3", "--temp", "25", "--qcrit", str(tmp_path / "qcrit.csv"), "--work", str(tmp_path)]
    assert tmr_strike.main(argv) == 1
    assert "no netlist" in capsys.readouterr().err


def test_missing_header_fails(tmp_path, capsys):
    argv = ["--cell", "HVTMRDFF", "--netlist", str(EXTRACTED / "HVTMRDFF.spice"), "--header", str(tmp_path / "none.spice"),
            "--corner", "typ", "--process", "tt", "--vdd", "3.3", "--temp", "25", "--qcrit", str(tmp_path / "qcrit.csv"),
            "--work", str(tmp_path)]
    assert tmr_strike.main(argv) == 1
    assert "no header" in capsys.readouterr().err
