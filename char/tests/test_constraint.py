import math

import pytest

import characterise
import common
import constraints
import spice
from common import Cell, Constraint, Corner
from constraints import Search, Trial
from spice import RunError

START, HALF_WIDTH, STEPS, WIDENINGS = 0.1, 0.2048, 12, 6
STEP = 2 * HALF_WIDTH / 2 ** STEPS
SETTINGS = Constraint(slew_ns=[0.04, 0.5, 4.0], load_pf=0.002, start_ns=START, half_width_ns=HALF_WIDTH,
                      steps=STEPS, widenings=WIDENINGS, settle_ns=2.0, specify_point=[1, 1])
CORNER = Corner("typ_3p30V_25C", "tt", 3.3, 25)
LATCH = Cell("HVDLAT", ["D", "GATE"], {"Q": "IQ"}, latch={"enable": "GATE", "data_in": "D"})


def stand_in(answer, calls):
    """Pass/fail of a cell whose least passing value is answer, with no margin, as a check that moves no
    output gives."""
    def evaluate(value):
        calls.append(value)
        return value >= answer, None
    return evaluate


def pushed_out(answer, calls, edge=None):
    """A cell whose delay is pushed out exponentially as the value falls (20 ps for each e), 10% over the
    reference at answer; below edge the value is lost and the run gives no margin."""
    def evaluate(value):
        calls.append(value)
        if edge is not None and value < edge:
            return False, None
        margin = (answer - value) / 0.020
        return margin <= 0, margin
    return evaluate


@pytest.fixture(autouse=True)
def at_root(root, monkeypatch):
    monkeypatch.chdir(root)


# SEARCH

@pytest.mark.parametrize("answer", [0.0731, -0.0207, 0.0, 0.3, -0.1])
def test_answer_within_one_step(answer):
    calls = []
    passing, failing = constraints.search(stand_in(answer, calls), START, HALF_WIDTH, STEP, WIDENINGS)
    assert failing < answer <= passing
    assert passing - failing == pytest.approx(STEP)
    assert calls[:2] == [START - HALF_WIDTH, START + HALF_WIDTH]


@pytest.mark.parametrize("answer, widened", [(1.0, 1), (-1.5, 2), (0.0731, 0)])
def test_step_count_fixed(answer, widened):
    """Each widening costs its own run and one more bisection, so the final bracket stays one step."""
    calls = []
    passing, failing = constraints.search(stand_in(answer, calls), START, HALF_WIDTH, STEP, WIDENINGS)
    assert len(calls) == 2 + widened + STEPS + widened
    assert failing < answer <= passing
    assert passing - failing == pytest.approx(STEP)


@pytest.mark.parametrize("answer, outcome", [(100.0, "fails"), (-100.0, "passes")])
def test_bracket_without_answer_fails(answer, outcome):
    calls = []
    with pytest.raises(RunError, match=f"{outcome} from .* no answer bracketed"):
        constraints.search(stand_in(answer, calls), START, HALF_WIDTH, STEP, WIDENINGS)
    assert len(calls) == 2 + WIDENINGS


def test_outcome_against_the_value_fails():
    with pytest.raises(RunError, match="not monotonic"):
        constraints.search(lambda value: (value < 0.05, None), START, HALF_WIDTH, STEP, WIDENINGS)


@pytest.mark.parametrize("answer, edge", [(0.1079, 0.082), (0.0731, None), (-0.1, -0.15), (0.25, 0.2)])
def test_margins_save_runs(answer, edge):
    calls = []
    passing, failing = constraints.search(pushed_out(answer, calls, edge), START, HALF_WIDTH, STEP, WIDENINGS)
    assert failing < answer <= passing
    assert passing - failing <= STEP * (1 + 1e-9)
    assert len(calls) < 2 + STEPS


@pytest.mark.parametrize("answer", [0.0731, -0.0207, 0.3])
def test_margins_that_mislead_take_no_more_than_one_run_past_bisection(answer):
    """A margin that says nothing of where the answer lies (1 on the failing side, -1 on the passing side)."""
    calls = []

    def evaluate(value):
        calls.append(value)
        return value >= answer, 1.0 if value < answer else -1.0

    passing, failing = constraints.search(evaluate, START, HALF_WIDTH, STEP, WIDENINGS)
    assert failing < answer <= passing
    assert passing - failing <= STEP * (1 + 1e-9)
    assert len(calls) <= 2 + STEPS + constraints.EXTRA_STEPS


@pytest.mark.parametrize("passes, delay, limit, reference, margin", [
    (True, 0.25, 0.275, 0.25, None),            # no push-out
    (True, 0.249, 0.275, 0.25, None),           # faster than the reference
    (True, 0.2625, 0.275, 0.25, math.log(0.5)),
    (False, 0.3, 0.275, 0.25, math.log(2.0)),
    (False, 0.27, 0.275, 0.25, None),           # in time, but the level was lost
    (False, None, 0.275, 0.25, None),           # no crossing
    (True, 0.26, None, None, None),             # a check that moves no output
])
def test_margin_of(passes, delay, limit, reference, margin):
    found = constraints.margin_of(passes, delay, limit, reference)
    assert found == (margin if margin is None else pytest.approx(margin))


@pytest.mark.parametrize("check, far", [("setup", (0.05 + 5.0) / 2 + 2.0), ("hold", (0.05 + 5.0) / 2 + 2.0),
                                        ("width", 0.05 + 2.0), ("clear_low", 0.05 + 2.0)])
def test_reference_run_has_its_edges_far_apart(check, far):
    assert constraints.far_value(check, 0.04, 4.0) == pytest.approx(far)


def test_each_point_starts_from_its_neighbour():
    points = constraints.snake(2, 2)
    answers = {(0, 0): 0.0731, (0, 1): 0.25, (1, 1): -0.0319, (1, 0): 0.12}
    calls = []

    def passes_at(point, value):
        calls.append((point, value))
        return value >= answers[point], None

    found = constraints.search_table(passes_at, points, SETTINGS)
    centres = [START] + [found[point][0] for point in points[:-1]]
    for point, centre in zip(points, centres):
        tried = [value for at, value in calls if at == point]
        assert tried[:2] == [pytest.approx(centre - HALF_WIDTH), pytest.approx(centre + HALF_WIDTH)]
        assert found[point][1] < answers[point] <= found[point][0]


def test_prediction_needs_three_neighbours_around_a_corner():
    found = {(0, 1): (0.20, 0.1999), (1, 2): (0.35, 0.3499), (0, 2): (0.42, 0.4199)}
    assert constraints.predicted((1, 1), found) == pytest.approx(0.20 + 0.35 - 0.42)
    assert constraints.predicted((1, 0), found) is None
    assert constraints.predicted((0, 0), {}) is None


def test_predicted_points_start_narrow():
    settings = Constraint(**{**SETTINGS.__dict__, "predicted_half_width_ns": 0.0128})
    answers = {(0, 0): 0.10, (0, 1): 0.18, (1, 1): 0.13, (1, 0): 0.06}
    calls = []

    def passes_at(point, value):
        calls.append((point, value))
        return value >= answers[point], None

    found = constraints.search_table(passes_at, constraints.snake(2, 2), settings)
    # (1, 0) has (0, 0), (1, 1) and (0, 1) about it: 0.10 + 0.13 - 0.18
    tried = [value for at, value in calls if at == (1, 0)]
    assert tried[:2] == [pytest.approx(0.05 - 0.0128, abs=1e-6), pytest.approx(0.05 + 0.0128, abs=1e-6)]
    assert found[(1, 0)][1] < 0.06 <= found[(1, 0)][0]
    assert found[(1, 0)][0] - found[(1, 0)][1] <= STEP * (1 + 1e-6)
    assert len(tried) < 2 + STEPS


def constraint_with(tmp_path, **changes):
    """[constraint] of SETTINGS with changes, read back by constraint_from()."""
    cells = tmp_path / "cells.toml"
    entries = {**SETTINGS.__dict__, **changes}
    cells.write_text("[constraint]\n" + "\n".join(f"{key} = {value}" for key, value in entries.items()) + "\n")
    return common.constraint_from(cells)


@pytest.mark.parametrize("half_width, message", [(0.3, "from 0 to half_width_ns"),
                                                 (0.00001, "under the final bracket")])
def test_predicted_half_width_checked(tmp_path, half_width, message):
    with pytest.raises(RunError, match=message):
        constraint_with(tmp_path, predicted_half_width_ns=half_width)


@pytest.mark.parametrize("hold, message", [([0.04, 0.5, 0.15, 4.0], "hold_slew_ns must rise"),
                                           ([0.04, 0.15, 4.0], "every point of slew_ns"),
                                           ([0, 0.04, 0.5, 4.0], "over 0")])
def test_hold_grid_checked(tmp_path, hold, message):
    with pytest.raises(RunError, match=message):
        constraint_with(tmp_path, hold_slew_ns=hold)


def test_hold_grid_read_back(tmp_path):
    assert constraint_with(tmp_path, hold_slew_ns=[0.04, 0.25, 0.5, 4.0]).related_slews("removal") == [0.04, 0.25, 0.5, 4.0]


HOLD_SLEWS = [0.04, 0.15, 0.5, 1.5, 4.0]


def test_holds_search_their_own_related_points():
    settings = Constraint(**{**SETTINGS.__dict__, "hold_slew_ns": HOLD_SLEWS})
    for check, rows in (("setup", 3), ("hold", 5), ("recovery", 3), ("removal", 5)):
        assert sorted(constraints.table_points(settings, check)) == [(i, j) for i in range(rows) for j in range(3)]
    assert constraints.table_points(settings, "clock_high") == [(0, 0), (1, 0), (2, 0)]
    search = Search(("hold",), LATCH, CORNER, "x.spice", settings, "hold", 1, [], "work")
    assert search.slews((3, 1)) == (1.5, 0.5)
    search = Search(("setup",), LATCH, CORNER, "x.spice", settings, "setup", 1, [], "work")
    assert search.slews((2, 1)) == (4.0, 0.5)


def test_holds_have_a_row_for_each_related_point():
    settings = Constraint(**{**SETTINGS.__dict__, "hold_slew_ns": HOLD_SLEWS})
    results = {}
    for check in ("setup", "hold", "width"):
        for direction in ("rise", "fall"):
            results[(check, CORNER.name, "HVDLAT", direction)] = {
                point: (0.01 * point[0] + 0.001 * point[1], 0.0) for point in constraints.table_points(settings, check)}
    tables = constraints.constraints_of(LATCH, CORNER, settings, results)
    assert len(tables["setup"]["rise"]) == 3 and len(tables["hold"]["fall"]) == 5
    assert tables["hold"]["rise"][3] == [0.03, 0.031, 0.032]


def test_snake_walks_to_neighbours():
    points = constraints.snake(3, 3)
    assert sorted(points) == [(i, j) for i in range(3) for j in range(3)]
    assert all(abs(a - c) + abs(b - d) == 1 for (a, b), (c, d) in zip(points, points[1:]))


# JUDGEMENT OF A RUN

def setup_step(level=1, event=""):
    return Trial("setup", 1 - level, level, {}, 0.5, 3.0, 5.0, event, 1.0)


def measures(q_low=3.3, q_high=3.3, t_last=5e-9, q_before=0.0, t_cross=None):
    found = {"q_before": q_before, "q_low": q_low, "q_high": q_high, "t_last": t_last}
    return found if t_cross is None else {**found, "t_cross": t_cross}


@pytest.mark.parametrize("q_low, passes", [(2.97, True), (2.9699, False)])
def test_band_edge(q_low, passes):
    assert constraints.judge(setup_step(), measures(q_low=q_low), 3.3) == (passes, None)


def test_stopped_outside_the_band_fails():
    assert constraints.judge(setup_step(), measures(q_low=1.2, t_last=3.2e-9), 3.3) == (False, None)


@pytest.mark.parametrize("t_cross, passes", [(1.2749e-9, True), (1.2751e-9, False), (-1, False)])
def test_delay_limit_edge(t_cross, passes):
    """The output's delay from t_event (1 ns) against a limit of 0.275 ns."""
    found, delay = constraints.judge(setup_step(event="rise"), measures(t_cross=t_cross), 3.3, limit=0.275)
    assert found is passes
    assert delay == (None if t_cross < 0 else pytest.approx(t_cross * 1e9 - 1.0))


def test_reference_run_has_no_limit():
    assert constraints.judge(setup_step(event="rise"), measures(t_cross=1.9e-9), 3.3) == (True, pytest.approx(0.9))


def test_delay_in_time_with_the_level_lost_fails():
    step = setup_step(event="rise")
    assert constraints.judge(step, measures(q_low=1.0, t_last=3.2e-9, t_cross=1.1e-9), 3.3, 0.275)[0] is False


def test_event_measures_need_their_crossing():
    step = setup_step(event="rise")
    assert constraints.measures_of(step) == constraints.CONSTRAINT_MEASURES + ["t_cross", "late"]
    with pytest.raises(RunError, match="no value for measure t_cross"):
        spice.read_measures("q_before = 0\nq_low = 3.3\nq_high = 3.3\nt_last = 5e-9\n", constraints.measures_of(step))
    assert constraints.measures_of(setup_step()) == constraints.CONSTRAINT_MEASURES


def test_run_stopped_at_its_deadline_fails_on_its_delay():
    found = {"q_before": 0.0, "t_last": 1.31e-9, "t_cross": 1.3e-9, "late": 1.0}
    assert constraints.judge(setup_step(event="rise"), found, 3.3, 0.275) == (False, pytest.approx(0.3))
    assert constraints.judge(setup_step(event="rise"), {**found, "t_cross": -1}, 3.3, 0.275) == (False, None)


def test_run_in_time_needs_its_level_measures():
    found = {"q_before": 0.0, "q_high": 3.3, "t_last": 5e-9, "t_cross": 1.1e-9, "late": 0.0}
    with pytest.raises(RunError, match="no value for measure q_low"):
        constraints.judge(setup_step(event="rise"), found, 3.3, 0.275)


def test_optional_measures_may_be_missing():
    log = "q_before = 0\nt_last = 5e-9\n"
    assert spice.read_measures(log, ["q_before", "t_last", "late"], ("late",)) == {"q_before": 0.0, "t_last": 5e-9}
    with pytest.raises(RunError, match="no value for measure late"):
        spice.read_measures(log, ["q_before", "t_last", "late"])


def deadline_step():
    values = {"band_low": "2.97", "band_high": "3.63", "t_from": "3", "pin_node": "p_q",
              "level_measures": constraints.level_lines("p_q", 3.0)}
    return Trial("setup", 0, 1, values, 0.5, 3.0, 5.0, "rise", 1.0)


@pytest.mark.parametrize("limit, active", [(0.3, True), (1.99, True), (2.0, False)])
def test_deadline_only_before_the_level_is_judged(limit, active):
    found = constraints.deadline_values(deadline_step(), limit, 3.3)
    assert bool(found) is active
    if active:
        assert found["deadline_stop"] and found["deadline_check"]
        assert found["level_measures"].startswith("if late < 0.5")
        assert "meas tran q_low min v(p_q) from=3n" in found["level_measures"]


def test_deadline_check_keeps_the_level_stops():
    found = constraints.deadline_values(deadline_step(), 0.3, 3.3)
    assert found["deadline_stop"] == "stop when time > 1.3n"
    lines = found["deadline_check"].splitlines()
    assert lines[0] == "meas tran q_reached max v(p_q) from=1n to=1.3n"
    assert lines.index("delete all") < lines.index("stop when v(p_q) < 2.97 when time > 3n") < lines.index("resume")
    assert "if q_reached < 1.65" in lines and "stop when v(p_q) > 1.65" in lines


@pytest.mark.parametrize("event, words", [
    ("rise", ["max", "> 1.65", "rise=1"]), ("fall", ["min", "< 1.65", "fall=1"]), ("", []),
])
def test_event_lines(event, words):
    text = constraints.event_lines("p_q", event, 1.25, 3.3)
    assert all(word in text for word in words)
    assert (text == "") == (event == "")
    if event:
        assert 'echo "t_cross = -1"' in text and "from=1.25n" in text


def test_run_ended_inside_the_band_is_an_error():
    with pytest.raises(RunError, match="ended at 4.5 ns"):
        constraints.judge(setup_step(), measures(t_last=4.5e-9), 3.3)


@pytest.mark.parametrize("q_low, found", [(2.97, False), (2.97 + 1e-5, "error")])
def test_run_stopped_on_the_band_edge_fails(q_low, found):
    """A stop that fires as Q crosses the band's edge (0.9 x 3.3 V) leaves Q on the edge: the run lost
    its level. One that ends 10 uV inside the band is still an error."""
    if found == "error":
        with pytest.raises(RunError, match="ended at 3.6 ns"):
            constraints.judge(setup_step(), measures(q_low=q_low, t_last=3.6e-9), 3.3)
    else:
        assert constraints.judge(setup_step(), measures(q_low=q_low, t_last=3.6e-9), 3.3) == (False, None)


def test_stored_value_missing_is_an_error():
    with pytest.raises(RunError, match="not the stored 0"):
        constraints.judge(setup_step(), measures(q_before=0.4), 3.3)


STOPPED_LOG = """1 : condition met: stop  when v(p_q) < 2.97 when time > 4.7n
doAnalyses: pause requested
run simulation interrupted
q_before            =  7.521220e-10
q_low               =  -7.268740e-02 at=  1.025000e-09
q_high              =  5.887358e-01 at=  1.100000e-09
"""


def test_stopped_run_without_its_end_time_fails():
    with pytest.raises(RunError, match="no value for measure t_last"):
        spice.read_measures(STOPPED_LOG, constraints.CONSTRAINT_MEASURES)
    values = spice.read_measures(STOPPED_LOG + "t_last = 4.8e-09 at= 4.8e-09\n", constraints.CONSTRAINT_MEASURES)
    assert values["t_last"] == 4.8e-9


def test_aborted_run_fails():
    with pytest.raises(RunError, match="aborted"):
        spice.read_measures(STOPPED_LOG + "run simulation(s) aborted\n", ["q_before"])


# DECKS

def test_short_pulse_is_a_triangle(root):
    netlist = root / "cells" / "HVDLAT" / "HVDLAT.spice"
    step = constraints.trial(LATCH, CORNER, netlist, SETTINGS, "width", 1, 4.0, 0.04, 2.5)
    levels = [float(word) for word in step.values["enable_wave"].split()[1::2]]
    assert levels[-2] == pytest.approx(3.3 * (0.5 + 2.5 / 10))
    step = constraints.trial(LATCH, CORNER, netlist, SETTINGS, "width", 1, 4.0, 0.04, -6.0)
    assert step.values["enable_wave"].split()[1::2] == ["3.3", "3.3", "0"]


@pytest.mark.parametrize("check, new, event", [("setup", 1, "rise"), ("setup", 0, "fall"), ("hold", 1, ""),
                                               ("width", 0, "fall")])
def test_latch_checks_are_judged_on_the_output_they_move(root, check, new, event):
    netlist = root / "cells" / "HVDLAT" / "HVDLAT.spice"
    step = constraints.trial(LATCH, CORNER, netlist, SETTINGS, check, new, 0.5, 0.04, 1.0)
    assert step.event == event
    if check == "setup":
        data = [float(word.rstrip("n")) for word in step.values["data_wave"].split()[0::2]]
        assert step.t_event == pytest.approx((data[-2] + data[-1]) / 2)
    if check == "width":
        enable = [float(word.rstrip("n")) for word in step.values["enable_wave"].split()[0::2]]
        assert step.t_event == pytest.approx((enable[3] + enable[4]) / 2)
    assert ("t_cross" in step.values["event_measures"]) == bool(event)


@pytest.mark.parametrize("check, value, first", [("setup", 0.3, "data"), ("hold", 0.3, "enable")])
def test_setup_and_hold_order_the_edges(root, check, value, first):
    netlist = root / "cells" / "HVDLAT" / "HVDLAT.spice"
    step = constraints.trial(LATCH, CORNER, netlist, SETTINGS, check, 1, 0.04, 0.04, value)
    starts = {name: float(step.values[f"{name}_wave"].split()[2].rstrip("n")) for name in ("enable", "data")}
    assert min(starts, key=starts.get) == first
    assert abs(starts["enable"] - starts["data"]) == pytest.approx(value)


# WORST CASES

@pytest.mark.parametrize("rise, fall", [(0.11, 0.14), (0.14, 0.11)])
def test_width_is_the_greater_of_storing_1_and_0(rise, fall):
    settings = Constraint(**{**SETTINGS.__dict__, "slew_ns": [0.04]})
    results = {(check, CORNER.name, "HVDLAT", direction): {(0, 0): (0.05, 0.0499)}
               for check in ("setup", "hold") for direction in ("rise", "fall")}
    results[("width", CORNER.name, "HVDLAT", "rise")] = {(0, 0): (rise, rise - STEP)}
    results[("width", CORNER.name, "HVDLAT", "fall")] = {(0, 0): (fall, fall - STEP)}
    assert constraints.constraints_of(LATCH, CORNER, settings, results)["width"] == [0.14]


# FAILURES IN NGSPICE

def one_point_search(root, tmp_path, folder, check, widenings=1):
    settings = Constraint(**{**SETTINGS.__dict__, "slew_ns": [0.04], "widenings": widenings})
    netlist = root / "tests" / "cases" / "char" / folder / "HVDLAT.spice"
    return Search(("setup",), LATCH, CORNER, netlist, settings, check, 1, [(0, 0)], tmp_path / "search")


def test_latch_that_never_stores_fails(root, tmp_path):
    search = one_point_search(root, tmp_path, "stuck_latch", "setup")
    with pytest.raises(RunError, match="point 0,0: .*reference: the reference run, its edges .* does not take Q to 1"):
        search.run()
    assert search.simulations == 1


def test_latch_that_never_stores_fails_its_hold_search(root, tmp_path):
    search = one_point_search(root, tmp_path, "stuck_latch", "hold")
    with pytest.raises(RunError, match="point 0,0: passes from .* no answer bracketed"):
        search.run()
    assert search.simulations == 3


def test_output_that_never_decides_fails(root, tmp_path):
    with pytest.raises(RunError, match="Q at 1.65 V before the edges"):
        one_point_search(root, tmp_path, "undecided_latch", "hold").run()


def test_unbracketed_search_writes_no_liberty(root, cases, tmp_path, capsys):
    argv = ["--limits", "signoff/orvet_core.limits.toml", "--corner", "typ_3p30V_25C",
            "--cells-file", str(cases / "latch_unbracketed.toml"), "--netlists", str(root / "cells" / "HVDLAT"),
            "--lef", str(tmp_path), "--work", str(tmp_path / "work"), "--out", str(tmp_path / "lib"), "--jobs", "4"]
    assert characterise.main(argv) == 1
    assert "passes from 4.9 to 5.1 ns after 0 widenings" in capsys.readouterr().err
    assert not (tmp_path / "lib").exists()
