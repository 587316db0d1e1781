import math
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path[:0] = [str(ROOT / "seu"), str(ROOT / "char")]

import strikes  # noqa: E402
from spice import RunError  # noqa: E402
from strikes import Result, StrikeError  # noqa: E402

EXTRACTED = ROOT / "build/extracted"
LIMITS = ROOT / "signoff/orvet.limits.toml"


# BISECTION
class Recorder:
    """A stand-in flip function: flips at and above THRESHOLD, and keeps the charges asked for."""

    def __init__(self, threshold):
        self.threshold = threshold
        self.asked = []

    def __call__(self, charge):
        self.asked.append(charge)
        return charge >= self.threshold


def test_bisect_simulates_both_ends_first():
    flips = Recorder(42.0)
    low, high = strikes.bisect(flips, 0.5, 1000.0, 10)
    assert flips.asked[:2] == [0.5, 1000.0]
    assert len(flips.asked) == 12
    assert low < 42.0 <= high
    assert high / low == pytest.approx((1000.0 / 0.5) ** (1 / 2 ** 10))


def test_bisect_flip_at_qmin_stops_the_run():
    flips = Recorder(0.1)
    with pytest.raises(StrikeError, match="upset at Qmin"):
        strikes.bisect(flips, 0.5, 1000.0, 10)
    assert flips.asked == [0.5]


def test_bisect_no_flip_at_qmax_stops_the_run():
    flips = Recorder(2000.0)
    with pytest.raises(StrikeError, match="> Qmax"):
        strikes.bisect(flips, 0.5, 1000.0, 10)
    assert flips.asked == [0.5, 1000.0]


def test_bisect_just_inside_the_bracket():
    low, high = strikes.bisect(Recorder(999.0), 0.5, 1000.0, 10)
    assert low < 999.0 <= high <= 1000.0


# LEAST
def result(cell, corner, node, value, qcrit):
    return Result(cell, corner, node, value, qcrit, qcrit * 1.007, 5.0)


@pytest.mark.parametrize("order", [1, -1])
def test_least_over_nodes_whatever_the_order(order):
    results = [result("HVDFFR", "typ_3p30V_25C", "m", 0, 79.0), result("HVDFFR", "typ_3p30V_25C", "s", 1, 98.7)][::order]
    assert strikes.least(results).node == "m"


@pytest.mark.parametrize("order", [1, -1])
def test_least_over_corners_whatever_the_order(order):
    results = [result("HVDLAT", "typ_3p30V_25C", "x", 1, 96.5), result("HVDLAT", "slow_3p00V_125C", "x", 1, 65.1)][::order]
    assert strikes.least(results).corner == "slow_3p00V_125C"


def test_least_of_nothing_fails():
    with pytest.raises(StrikeError):
        strikes.least([])


# CHARGE AND CROSS-CHECK
def test_injected_charge_just_inside_and_past():
    # 100 fC out of a node at 1 is +100 fC through Vsense, into a node at 0 is -100 fC
    assert strikes.check_injected({"injected": 100.99e-15}, 100.0, 1, "here") == pytest.approx(0.0099)
    assert strikes.check_injected({"injected": -99.01e-15}, 100.0, 0, "here") == pytest.approx(-0.0099)
    with pytest.raises(StrikeError):
        strikes.check_injected({"injected": 101.01e-15}, 100.0, 1, "here")
    with pytest.raises(StrikeError):
        strikes.check_injected({"injected": -98.99e-15}, 100.0, 0, "here")


def test_injected_charge_of_the_wrong_sense_fails():
    with pytest.raises(StrikeError):
        strikes.check_injected({"injected": -100e-15}, 100.0, 1, "here")
    with pytest.raises(StrikeError):
        strikes.check_injected({"injected": 100e-15}, 100.0, 0, "here")


KEY = ("HVDLAT", "typ_3p30V_25C", "x", 0)


@pytest.mark.parametrize("ratio, holds", [(1.249, True), (1.251, False), (0.751, True), (0.749, False)])
def test_crosscheck_just_inside_and_past(ratio, holds):
    found, problem = strikes.judge_crosscheck(KEY, {"ratio": ratio}, {})
    assert found == holds
    assert (problem is None) == holds


def test_crosscheck_listed_miss():
    misses = {KEY: "a reason"}
    assert strikes.judge_crosscheck(KEY, {"ratio": 1.283}, misses) == (False, None)
    holds, problem = strikes.judge_crosscheck(KEY, {"ratio": 1.1}, misses)
    assert holds and "listed as a miss but holds" in problem


def test_misses_file(tmp_path):
    path = tmp_path / "misses.tsv"
    path.write_text("# comment\nHVDLAT\ttyp_3p30V_25C\tx\t0\ta reason\n")
    assert strikes.read_misses(path) == {KEY: "a reason"}
    path.write_text("HVDLAT typ_3p30V_25C x 0 a reason\n")
    with pytest.raises(StrikeError):
        strikes.read_misses(path)
    path.write_text("HVDLAT\ttyp_3p30V_25C\tx\t2\ta reason\n")
    with pytest.raises(StrikeError):
        strikes.read_misses(path)


# FLIP VOLTAGE
def test_flip_voltage_of_a_node_at_1():
    asked = []

    def flips(start):
        asked.append(start)
        return start < 0.8

    v_flip = strikes.flip_voltage(flips, 3.3, 0.0, 5, 12)
    assert asked[:5] == pytest.approx([3.3, 2.475, 1.65, 0.825, 0.0])
    assert v_flip == pytest.approx(0.8, abs=0.001)


def test_flip_voltage_of_a_node_at_0():
    assert strikes.flip_voltage(lambda start: start > 2.48, 0.0, 3.3, 5, 12) == pytest.approx(2.48, abs=0.001)


def test_flip_voltage_not_monotonic_fails():
    # flips from 0 V and 1.65 V but not from 0.825 V, as starts with uic once gave
    with pytest.raises(StrikeError, match="not monotonic"):
        strikes.flip_voltage(lambda start: start < 0.3 or 1.5 < start < 1.8, 3.3, 0.0, 5, 12)


def test_flip_voltage_needs_both_ends():
    with pytest.raises(StrikeError):
        strikes.flip_voltage(lambda start: True, 3.3, 0.0, 5, 12)
    with pytest.raises(StrikeError):
        strikes.flip_voltage(lambda start: False, 3.3, 0.0, 5, 12)


# READING
def test_parse_nodes():
    clock, inputs, controls, loops, copies = strikes.parse_nodes(
        "clock CLK\ninput CLK\ninput D\ncontrol RESET_B 1\nloop m mb hold 1 output s\nloop s sb hold 0 output Q\n", "C")
    assert (clock, inputs, controls, copies) == ("CLK", ["CLK", "D"], {"RESET_B": 1}, [])
    assert [(loop.nodes, loop.hold, loop.output) for loop in loops] == [(["m", "mb"], 1, "s"), (["s", "sb"], 0, "Q")]


def test_parse_nodes_copies():
    *_, copies = strikes.parse_nodes(
        "clock CLK\ninput CLK\nloop m1 mb1 hold 1 output s1\nloop m2 mb2 hold 1 output s2\n"
        "copy m1 mb1 output q1\ncopy m2 mb2 output q2\n", "C")
    assert [(copy.nodes, copy.output) for copy in copies] == [(["m1", "mb1"], "q1"), (["m2", "mb2"], "q2")]


@pytest.mark.parametrize("text", [
    "clock CLK\ninput CLK\nloop m mb hold 1 output s\nsomething else\n",
    "clock CLK\ninput CLK\nloop m mb hold 2 output s\n",
    "clock CLK\ninput CLK\n",
    "input CLK\nloop m mb hold 1 output s\n",
    "clock CLK\ninput D\nloop m mb hold 1 output s\n",
    "clock CLK\ninput CLK\nloop m mb hold 1 output s\ncopy m x output q\n",
    "clock CLK\ninput CLK\nloop m mb hold 1 output s\ncopy m mb q\n",
    "",
])
def test_parse_nodes_garbled(text):
    with pytest.raises(StrikeError):
        strikes.parse_nodes(text, "C")


def test_kit_corner_from_its_liberty():
    import os
    corner = strikes.kit_corners(["slow_1p08V_125C"], os.environ["PDK_ROOT"])[0]
    assert (corner.process, corner.vdd, corner.temp, corner.section) == ("ss", 1.08, 125.0, "mos_ss")
    with pytest.raises(RunError, match="there is no kit Liberty"):
        strikes.kit_corners(["typ_9p99V_25C"], os.environ["PDK_ROOT"])


# RUNS THAT MUST FAIL
def args(tmp_path, netlists, cell="HVDLAT"):
    return ["--limits", str(LIMITS), "--corner", "typ_3p30V_25C", "--cell", cell, "--netlists", str(netlists),
            "--work", str(tmp_path / "work"), "--csv", str(tmp_path / "qcrit.csv")]


def test_missing_netlist_fails(tmp_path, capsys):
    assert strikes.main(args(tmp_path, tmp_path)) == 1
    assert "no netlist" in capsys.readouterr().err
    assert not (tmp_path / "qcrit.csv").exists()


def test_ngspice_failure_fails(tmp_path):
    # one port more on the instance than the .subckt has: ngspice stops on the deck
    plan = strikes.plan_cell("HVDLAT", EXTRACTED)
    plan.ports.append("EXTRA")
    corner = strikes.corners_from(LIMITS, ["typ_3p30V_25C"])[0]
    with pytest.raises(RunError):
        strikes.held_state(strikes.Runner(tmp_path), plan, corner, plan.loops[0], 0)


def test_failed_run_leaves_no_results(tmp_path, capsys, monkeypatch):
    def failing(*arguments):
        raise RunError("ngspice exit status 1")
    monkeypatch.setattr(strikes.spice, "run", failing)
    assert strikes.main(args(tmp_path, EXTRACTED)) == 1
    assert "ngspice exit status 1" in capsys.readouterr().err
    assert not (tmp_path / "qcrit.csv").exists()


def test_node_not_in_the_netlist_fails(tmp_path):
    plan = strikes.plan_cell("HVDLAT", EXTRACTED)
    plan.loops[0].nodes = ["x", "no_such_node"]
    corner = strikes.corners_from(LIMITS, ["typ_3p30V_25C"])[0]
    with pytest.raises(RunError):
        strikes.held_state(strikes.Runner(tmp_path), plan, corner, plan.loops[0], 0)


def test_input_without_a_drive_fails(tmp_path):
    netlists = tmp_path / "netlists"
    netlists.mkdir()
    shutil.copy(ROOT / "tests/cases/seu/latch_jamb.spice", netlists / "T.spice")
    text = (netlists / "T.spice").read_text().replace("D GATE Q VDD VSS", "D GATE Q EN VDD VSS")
    text = text.replace(".ends T", "X20 y EN VSS VSS sg13_hv_nmos w=0.42u l=0.45u\nX21 y EN VDD VDD sg13_hv_pmos w=0.84u l=0.4u\n"
                        "X22 Q y VSS VSS sg13_hv_nmos w=0.42u l=0.45u\n.ends T")
    (netlists / "T.spice").write_text(text)
    with pytest.raises(StrikeError, match="no drive for input pin EN"):
        strikes.plan_cell("T", netlists)


def test_deck_strikes_out_of_a_node_at_1_and_into_a_node_at_0():
    plan = strikes.plan_cell("HVDLAT", EXTRACTED)
    corner = strikes.corners_from(LIMITS, ["typ_3p30V_25C"])[0]
    loop = plan.loops[0]
    at_1 = strikes.strike_deck(plan, corner, loop, 0, "x", 1, 100.0, strikes.STUDY)
    at_0 = strikes.strike_deck(plan, corner, loop, 1, "x", 0, 100.0, strikes.STUDY)
    peak = 100e-15 / 480e-12
    assert f"Istrike xdut.x ns EXP(0 {peak:.8e} 3.075n 20p 3.075n 500p)" in at_1
    assert f"Istrike ns xdut.x EXP(0 {peak:.8e} 3.075n 20p 3.075n 500p)" in at_0
    # GATE starts at its holding level 0, opens from 0.5 ns and closes from 2 ns: the strike is 1 ns after the closing edge
    assert "VGATE gate 0 pwl(0 0 0.5n 0 0.65n 3.3 2n 3.3 2.15n 0)" in at_1
    assert math.isclose(2.075 + strikes.STRIKE_AFTER_NS, 3.075)


def test_search_from_a_wrong_state_fails(tmp_path, monkeypatch):
    # every run reports Q at 0 V at the strike, where the held state has it at VDD
    plan = strikes.plan_cell("HVDLAT", EXTRACTED)
    corner = strikes.corners_from(LIMITS, ["typ_3p30V_25C"])[0]
    runner = strikes.Runner(tmp_path)
    monkeypatch.setattr(runner, "run", lambda key, folder, deck, names: {
        "out_before": 0.0, "out_end": 0.0, "injected": 0.5e-15, "at_x": 3.3, "at_xb": 0.0})
    with pytest.raises(StrikeError, match="not its held level"):
        strikes.search(runner, plan, corner, plan.loops[0], 0, "x", 1, 1, strikes.STUDY, "strike", [])
