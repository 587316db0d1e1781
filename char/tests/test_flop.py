import pytest
from liberty.parser import parse_liberty

import arcs
import common
import constraints
import liberty_file
import power
from common import Cell, Constraint, Corner
from spice import RunError
from liberty_file import text_of
from one_point import liberty_value, passes, point_search, under_test

FLOP = Cell("HVDFFR", ["CLK", "D", "RESET_B"], {"Q": "IQ", "Q_N": "IQN"},
            flop={"clocked_on": "CLK", "next_state": "D", "clear": "!RESET_B"})
CORNER = Corner("typ_3p30V_25C", "tt", 3.3, 25)
SETTINGS = Constraint(slew_ns=[0.04, 0.5, 4.0], load_pf=0.002, start_ns=0.1, half_width_ns=0.2048, steps=12,
                      widenings=6, settle_ns=2.0, specify_point=[1, 1])


@pytest.fixture(autouse=True)
def at_root(root, monkeypatch):
    monkeypatch.chdir(root)


@pytest.fixture
def schematic(root):
    return root / "cells" / "HVDFFR" / "HVDFFR.spice"


# STATES AND ARCS

def test_twelve_leakage_states_with_the_stored_value():
    found = [common.when(state) for state in common.leakage_states(FLOP)]
    assert len(found) == 12
    assert "!CLK&D&!RESET_B&!Q" in found and "CLK&D&RESET_B&Q" in found
    assert not [state for state in found if "!RESET_B" in state and state.endswith("&Q")]


def test_leakage_state_without_its_stored_value_fails():
    with pytest.raises(KeyError):
        power.flop_leakage_sources(FLOP, {"CLK": 1, "D": 0, "RESET_B": 1}, 3.3)


def test_leakage_run_stores_through_a_clock_edge():
    sources = power.flop_leakage_sources(FLOP, {"CLK": 0, "D": 0, "RESET_B": 1, "Q": 1}, 3.3).splitlines()
    clock, data, clear = (line.split("pwl(")[1].rstrip(")").split() for line in sources)
    assert clock == ["0n", "0", "1n", "0", "1.05n", "3.3", "2n", "3.3", "2.05n", "0"]
    assert data == ["0n", "3.3", "3n", "3.3", "3.05n", "0"]
    assert clear == ["0n", "3.3", "4n", "3.3", "4.05n", "3.3"]


def test_flop_arcs():
    assert arcs.flop_arcs(FLOP) == [
        ("Q", "CLK", "rising_edge", "non_unate", [{"RESET_B": 1}]),
        ("Q_N", "CLK", "rising_edge", "non_unate", [{"RESET_B": 1}]),
        ("Q", "RESET_B", "clear", "positive_unate", [{"CLK": 0, "D": 1}, {"CLK": 1, "D": 1}]),
        ("Q_N", "RESET_B", "preset", "negative_unate", [{"CLK": 0, "D": 1}, {"CLK": 1, "D": 1}]),
    ]
    assert arcs.arcs(FLOP) == []


def test_arcs_of_an_output_that_is_no_stored_value_fail():
    cell = Cell("HVDFFR", FLOP.inputs, {"Q": "IQ", "Q_N": "D"}, flop=FLOP.flop)
    with pytest.raises(RunError, match="not decided"):
        arcs.flop_arcs(cell)


@pytest.mark.parametrize("pin, kind, edges", [
    ("Q", "rising_edge", ("rise", "fall")), ("Q_N", "rising_edge", ("fall", "rise")),
    ("Q", "clear", ("fall", None)), ("Q_N", "preset", ("rise", None)),
])
def test_flop_edges(pin, kind, edges):
    assert arcs.flop_edges(FLOP, pin, kind) == edges


def test_unknown_arc_kind_fails():
    with pytest.raises(RunError, match="no flip-flop arc of kind falling_edge"):
        arcs.flop_edges(FLOP, "Q", "falling_edge")


@pytest.mark.parametrize("entry, message", [
    ('flop = { clocked_on = "CLK", next_state = "D" }', "exactly clocked_on, next_state and clear"),
    ('flop = { clocked_on = "CLK", next_state = "D", clear = "RESET_B" }', "active-low pin"),
    ('flop = { clocked_on = "CK", next_state = "D", clear = "!RESET_B" }', "must be its clocked_on"),
])
def test_flop_description_checked(tmp_path, entry, message):
    cells = tmp_path / "cells.toml"
    cells.write_text('[grid]\n[cell.HVDFFR]\ninputs = ["CLK", "D", "RESET_B"]\n'
                     f'outputs = {{ Q = "IQ", Q_N = "IQN" }}\n{entry}\n')
    with pytest.raises(RunError, match=message):
        common.cells_from(cells)


def test_flop_outputs_checked(tmp_path):
    cells = tmp_path / "cells.toml"
    cells.write_text('[grid]\n[cell.HVDFFR]\ninputs = ["CLK", "D", "RESET_B"]\noutputs = { Q = "IQ", Q_N = "!IQ" }\n'
                     'flop = { clocked_on = "CLK", next_state = "D", clear = "!RESET_B" }\n')
    with pytest.raises(RunError, match="functions IQ and IQN"):
        common.cells_from(cells)


@pytest.mark.parametrize("outputs, names", [('{ Q = "IQ" }', ["Q"]), ('{ Q_N = "IQN" }', None),
                                            ('{ Q = "IQN" }', None), ('{ Q = "IQ", Q_N = "IQ" }', None)])
def test_flop_with_q_alone_is_described(tmp_path, outputs, names):
    cells = tmp_path / "cells.toml"
    cells.write_text(f'[grid]\n[cell.HVTMRDFF]\ninputs = ["CLK", "D", "RESET_B"]\noutputs = {outputs}\n'
                     'flop = { clocked_on = "CLK", next_state = "D", clear = "!RESET_B" }\n')
    if names is None:
        with pytest.raises(RunError, match="must have the function IQ, or the functions IQ and IQN"):
            common.cells_from(cells)
    else:
        assert list(common.cells_from(cells)[1][0].outputs) == names


# DECKS

def crossings(text, vdd):
    """Times (ns) at which a pwl argument crosses half of vdd, with their direction."""
    words = text.split()
    points = [(float(time.rstrip("n")), float(level)) for time, level in zip(words[::2], words[1::2])]
    found = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (v0 - vdd / 2) * (v1 - vdd / 2) < 0:
            found.append((t0 + (vdd / 2 - v0) * (t1 - t0) / (v1 - v0), "rise" if v1 > v0 else "fall"))
    return found


def sources_of(text):
    """The pwl arguments of a deck's source lines, in order."""
    return [line.split("pwl(")[1].rstrip(")") for line in text.splitlines()]


def step_of(schematic, check, case, value, related=0.5, constrained=0.04):
    return constraints.flop_trial(FLOP, CORNER, schematic, SETTINGS, check, case, related, constrained, value)


@pytest.mark.parametrize("check, value", [("setup", 0.3), ("setup", -0.2), ("hold", 0.3), ("hold", -0.2)])
def test_setup_and_hold_move_data_about_the_clock(schematic, check, value):
    step = step_of(schematic, check, 1, value)
    clock = crossings(step.values["clock_wave"], 3.3)
    data = crossings(step.values["data_wave"], 3.3)
    assert [edge for _, edge in clock] == ["rise", "fall", "rise"]
    shift = data[-1][0] - clock[-1][0]
    assert data[-1][1] == "rise"
    assert shift == pytest.approx(-value if check == "setup" else value, abs=1e-6)
    # the clock pulse stores the first value, the old level (setup) or the new (hold), before data moves
    assert (step.old, step.level) == ((0, 1) if check == "setup" else (1, 0))
    assert clock[1][0] < data[0][0]


@pytest.mark.parametrize("check, value", [("recovery", 0.2), ("removal", 0.2), ("removal", -0.1)])
def test_recovery_and_removal_release_the_clear_about_the_clock(schematic, check, value):
    step = step_of(schematic, check, 1, value)
    clock = crossings(step.values["clock_wave"], 3.3)
    clear = crossings(step.values["clear_wave"], 3.3)
    assert [edge for _, edge in clock] == ["rise"] and [edge for _, edge in clear] == ["rise"]
    assert clear[0][0] - clock[0][0] == pytest.approx(-value if check == "recovery" else value, abs=1e-6)
    assert step.values["data_wave"] == "0n 3.3"
    assert step.old == 0 and step.level == (1 if check == "recovery" else 0)
    assert step.t_from == (step.t_before if check == "removal" else pytest.approx(step.t_stop - SETTINGS.settle_ns))


@pytest.mark.parametrize("check, wave, edges", [
    ("clock_high", "clock_wave", ["rise", "fall", "rise", "fall"]),
    ("clock_low", "clock_wave", ["rise", "fall", "rise"]),
    ("clear_low", "clear_wave", ["fall", "rise"]),
])
def test_pulses_are_value_wide(schematic, check, wave, edges):
    step = step_of(schematic, check, 1, 0.7)
    found = crossings(step.values[wave], 3.3)
    assert [edge for _, edge in found] == edges
    assert found[-1][0] - found[-2][0] == pytest.approx(0.7, abs=1e-6)


@pytest.mark.parametrize("check, case, event, wave, index", [
    ("setup", 1, "rise", "clock_wave", -1), ("setup", 0, "fall", "clock_wave", -1),
    ("hold", 1, "fall", "clock_wave", -1), ("hold", 0, "rise", "clock_wave", -1),
    ("recovery", 1, "rise", "clock_wave", -1), ("removal", 1, "", None, None),
    ("clock_high", 1, "rise", "clock_wave", 2), ("clock_low", 0, "fall", "clock_wave", -1),
    ("clear_low", 1, "fall", "clear_wave", 0),
])
def test_checks_are_judged_on_the_output_they_move(schematic, check, case, event, wave, index):
    """Clock to Q from the capturing clock edge (a low pulse's second edge), the clear's fall for its pulse;
    removal moves no output."""
    step = step_of(schematic, check, case, 0.7)
    assert step.event == event
    if event:
        assert step.t_event == pytest.approx(crossings(step.values[wave], 3.3)[index][0], abs=1e-6)
        assert f"{event}=1" in step.values["event_measures"]
    else:
        assert step.values["event_measures"] == ""


def test_clear_pulse_side_state_sets_the_clock(schematic):
    assert step_of(schematic, "clear_low", 0, 0.7).values["clock_wave"].split()[-1] == "0"
    assert step_of(schematic, "clear_low", 1, 0.7).values["clock_wave"].split()[-1] == "3.3"


def test_short_pulse_is_a_triangle():
    points, end = constraints.pulse_points(2.0, 1.0, 5.0, 3.3, 0)
    assert points[1][1] == pytest.approx(3.3 - 3.3 * (0.5 + 1.0 / 10))
    assert end == pytest.approx(5.5)
    assert constraints.pulse_points(2.0, -6.0, 5.0, 0, 3.3) == ([], -0.5)


def test_unknown_check_fails(schematic):
    with pytest.raises(RunError, match="no flip-flop constraint check width"):
        step_of(schematic, "width", 1, 0.1)


def test_arc_runs_store_before_their_edges(schematic, tmp_path):
    grid = {"slew_ns": [0.04], "load_pf": [0.002], "capacitance_point": [0, 0]}
    runs = {run.key: run for run in arcs.flop_runs(FLOP, CORNER, grid, schematic, tmp_path)
            + power.quiet_runs(FLOP, CORNER, grid, schematic, tmp_path)}
    clock = runs[("flop", CORNER.name, "HVDFFR", "Q", "CLK", "RESET_B1", 0, 0)].values
    times = [time for time, _ in crossings(clock["clock_wave"], 3.3)]
    data = [time for time, _ in crossings(clock["data_wave"], 3.3)]
    t_a, t_b = float(clock["t_a"]), float(clock["t_b"])
    assert times[0] < times[1] < data[0] < t_a < times[2] < data[1] < t_b < times[4]
    for level in (0, 1):
        clear = runs[("flop", CORNER.name, "HVDFFR", "Q", "RESET_B", f"CLK{level}_D1", 0, 0)].values
        assert clear["clock_wave"].split()[-1] == ("3.3" if level else "0")
        assert [edge for _, edge in crossings(clear["clear_wave"], 3.3)] == ["fall", "rise"]
        assert clear["data_level"] == "3.3"
    assert len(runs) == 2 * 1 + 2 * 2 + 2 + 4
    idle = runs[("idle", CORNER.name, "HVDFFR", "CLK", "D1_RESET_B1_Q1", 0)].values
    clock, data, clear = sources_of(idle["sources"])
    edges = crossings(clock, 3.3)
    assert [edge for _, edge in edges] == ["rise", "fall", "rise", "fall"]
    assert edges[1][0] < float(idle["t_a"]) < edges[2][0] < float(idle["t_b"]) < edges[3][0]
    assert (data, clear, idle["related_source"]) == ("0n 3.3", "0n 3.3", "vclock")
    moved = runs[("data", CORNER.name, "HVDFFR", "D", "CLK0_RESET_B1", 0)].values
    clock, data, clear = sources_of(moved["sources"])
    assert [edge for _, edge in crossings(data, 3.3)] == ["rise", "fall"]
    assert (clear, moved["related_source"]) == ("0n 3.3", "vdata")


# WORST CASES

GRID = {"slew_ns": [0.1], "load_pf": [0.01], "capacitance_point": [0, 0]}


def flop_results(first, second, cell=FLOP):
    """Every run of cell (HVDFFR) on a one-point grid; the clear's side states CLK0_D1 and CLK1_D1 have delays
    first and second (s), with slews 5e-10 less the delay, so the faster state has the slower edge."""
    results = {}
    for pin, related, kind, sense, sides in arcs.flop_arcs(cell):
        out_a, _ = arcs.flop_edges(cell, pin, kind)
        high_first = 3.3 * (out_a == "fall")
        for side, delay in zip(sides, (first, second) if kind != "rising_edge" else (2e-10,)):
            results[("flop", CORNER.name, cell.name, pin, related, common.label(side), 0, 0)] = {
                "stored_a": high_first, "delay_a": delay, "slew_a": 5e-10 - delay, "charge_a": -1e-13,
                "input_charge_a": -1e-14, "settled_a": 3.3 - high_first, "input_charge_fall": 1e-14,
                "stored_b": 3.3 - high_first, "delay_b": delay, "slew_b": 1e-10, "charge_b": -1e-13,
                "input_charge_b": 1e-14, "settled_b": high_first if kind == "rising_edge" else 3.3 - high_first}
    for side in arcs.data_sides(cell):
        results[("data", CORNER.name, cell.name, "D", common.label(side), 0)] = {
            "stored_a": 0.0, "charge_a": -1e-14, "input_charge_a": -1e-14, "settled_a": 0.0, "charge_b": -1e-14,
            "input_charge_b": 1e-14, "settled_b": 0.0}
    return results


def flop_tables(results, cell=FLOP):
    leakage = {common.label(state): ("", 0.0) for state in common.leakage_states(cell)}
    capacitance = {pin: {"rise": [], "fall": []} for pin in cell.inputs}
    found = arcs.flop_tables(cell, CORNER, GRID, results, leakage, capacitance)
    return {(arc["pin"], arc["related"]): arc["tables"] for arc in found}, capacitance


@pytest.mark.parametrize("first, second", [(1e-10, 3e-10), (3e-10, 1e-10)])
def test_clear_delay_and_slew_are_the_slowest_side_states(first, second):
    tables, _ = flop_tables(flop_results(first, second))
    assert set(tables[("Q", "RESET_B")]) == {"fall"}
    assert set(tables[("Q_N", "RESET_B")]) == {"rise"}
    for pin, direction in (("Q", "fall"), ("Q_N", "rise")):
        assert tables[(pin, "RESET_B")][direction]["delay"][0][0] == pytest.approx(0.3)
        assert tables[(pin, "RESET_B")][direction]["slew"][0][0] == pytest.approx(0.2)


def test_energy_is_shared_by_the_outputs():
    tables, capacitance = flop_tables(flop_results(1e-10, 1e-10))
    # Q falls: 0.1 pC from 3.3 V, half to each output
    assert tables[("Q", "CLK")]["fall"]["energy"][0][0] == pytest.approx(0.33 / 2)
    # Q_N rises: less its load's 0.01 pF x 3.3 V squared
    assert tables[("Q_N", "CLK")]["rise"]["energy"][0][0] == pytest.approx((0.33 - 0.1089) / 2)
    assert set(capacitance) == {"CLK", "D", "RESET_B"} and all(found["rise"] for found in capacitance.values())


def test_output_that_does_not_hold_after_the_release_fails():
    results = flop_results(1e-10, 1e-10)
    results[("flop", CORNER.name, "HVDFFR", "Q", "RESET_B", "CLK1_D1", 0, 0)]["settled_b"] = 1.0
    with pytest.raises(RunError, match="Q at 1 V \\(settled_b\\), not 0"):
        flop_tables(results)


def test_data_edge_that_moves_the_output_fails():
    results = flop_results(1e-10, 1e-10)
    results[("data", CORNER.name, "HVDFFR", "D", "CLK0_RESET_B1", 0)]["settled_a"] = 3.3
    leakage = {common.label(state): ("", 0.0) for state in common.leakage_states(FLOP)}
    with pytest.raises(RunError, match="settled_a"):
        power.pin_power_of(FLOP, CORNER, GRID, results, leakage)


@pytest.mark.parametrize("low, high", [(1e-14, 1e-12), (1e-12, 1e-14)])
def test_data_power_by_clock_level(low, high):
    results = flop_results(1e-10, 1e-10)
    for side, energy in zip(arcs.data_sides(FLOP), (low, high)):
        measures = results[("data", CORNER.name, "HVDFFR", "D", common.label(side), 0)]
        measures["charge_a"] = measures["charge_b"] = -energy / 3.3
    leakage = {common.label(state): ("", 0.0) for state in common.leakage_states(FLOP)}
    found = power.pin_power_of(FLOP, CORNER, GRID, results, leakage)
    assert found["D"]["!CLK"]["rise"] == pytest.approx([low * 1e12])
    assert found["D"]["CLK"]["fall"] == pytest.approx([high * 1e12])
    assert list(found["RESET_B"]) == [""]


def test_idle_states_name_the_stored_value_only_while_the_clear_is_released():
    found = [power.idle_when(FLOP, state) for state in power.idle_states(FLOP)]
    assert found == ["D&RESET_B&Q", "!D&RESET_B&!Q", "!D&!RESET_B", "D&!RESET_B"]


def idle_results(energy, cell=FLOP):
    """Idle runs of cell (HVDFFR) on a one-point grid, each edge taking energy (J) from the supply."""
    results = {}
    for state in power.idle_states(cell):
        level = 3.3 * state["Q"]
        results[("idle", CORNER.name, cell.name, "CLK", common.label(state), 0)] = {
            "stored_a": level, "charge_a": -energy / 3.3, "input_charge_a": -1e-14, "settled_a": level,
            "charge_b": -energy / 3.3, "input_charge_b": 1e-14, "settled_b": level}
    return results


def test_clock_power_by_idle_state():
    leakage = {common.label(state): ("", 0.0) for state in common.leakage_states(FLOP)}
    found = power.clock_power_of(FLOP, CORNER, GRID, idle_results(2e-14), leakage)
    assert list(found) == ["D&RESET_B&Q", "!D&RESET_B&!Q", "!D&!RESET_B", "D&!RESET_B"]
    assert found["D&RESET_B&Q"]["rise"] == pytest.approx([0.02])
    assert found["D&!RESET_B"]["fall"] == pytest.approx([0.02])


def test_clock_edge_that_moves_the_output_fails():
    results = idle_results(2e-14)
    results[("idle", CORNER.name, "HVDFFR", "CLK", "D0_RESET_B1_Q0", 0)]["settled_a"] = 3.3
    leakage = {common.label(state): ("", 0.0) for state in common.leakage_states(FLOP)}
    with pytest.raises(RunError, match="settled_a"):
        power.clock_power_of(FLOP, CORNER, GRID, results, leakage)


def test_missing_idle_run_fails():
    results = idle_results(2e-14)
    del results[("idle", CORNER.name, "HVDFFR", "CLK", "D1_RESET_B0_Q0", 0)]
    leakage = {common.label(state): ("", 0.0) for state in common.leakage_states(FLOP)}
    with pytest.raises(KeyError):
        power.clock_power_of(FLOP, CORNER, GRID, results, leakage)


@pytest.mark.parametrize("low, high", [(0.11, 0.14), (0.14, 0.11)])
def test_clear_pulse_is_the_greater_of_clock_low_and_high(low, high):
    settings = Constraint(**{**SETTINGS.__dict__, "slew_ns": [0.04]})
    results = {}
    for check, directions in constraints.FLOP_CHECKS.items():
        for direction in directions:
            results[(check, CORNER.name, "HVDFFR", direction)] = {(0, 0): (0.05, 0.0499)}
    results[("clear_low", CORNER.name, "HVDFFR", "clock0")] = {(0, 0): (low, low - 1e-4)}
    results[("clear_low", CORNER.name, "HVDFFR", "clock1")] = {(0, 0): (high, high - 1e-4)}
    found = constraints.flop_constraints_of(FLOP, CORNER, settings, results)
    assert found["clear_low"] == [0.14]
    assert found["recovery"] == {"rise": [[0.05]]}


def test_hold_and_removal_have_a_row_for_each_hold_point():
    settings = Constraint(**{**SETTINGS.__dict__, "slew_ns": [0.04, 0.5], "hold_slew_ns": [0.04, 0.2, 0.5]})
    results = {}
    for check, directions in constraints.FLOP_CHECKS.items():
        for direction in directions:
            results[(check, CORNER.name, "HVDFFR", direction)] = {
                point: (10 * point[0] + point[1], 0.0) for point in constraints.table_points(settings, check)}
    found = constraints.flop_constraints_of(FLOP, CORNER, settings, results)
    assert found["setup"]["rise"] == found["recovery"]["rise"] == [[0, 1], [10, 11]]
    assert found["hold"]["fall"] == found["removal"]["rise"] == [[0, 1], [10, 11], [20, 21]]
    assert found["clock_high"] == [0, 10]


# A FLIP-FLOP WITH Q ALONE

TRIPLED = Cell("HVTMRDFF", ["CLK", "D", "RESET_B"], {"Q": "IQ"}, flop=FLOP.flop)


def test_flop_with_q_alone_has_the_arcs_of_q():
    assert arcs.flop_arcs(TRIPLED) == [
        ("Q", "CLK", "rising_edge", "non_unate", [{"RESET_B": 1}]),
        ("Q", "RESET_B", "clear", "positive_unate", [{"CLK": 0, "D": 1}, {"CLK": 1, "D": 1}]),
    ]


def test_flop_with_q_alone_takes_the_whole_energy():
    tables, capacitance = flop_tables(flop_results(1e-10, 1e-10, TRIPLED), TRIPLED)
    assert set(tables) == {("Q", "CLK"), ("Q", "RESET_B")}
    # 0.1 pC from 3.3 V, all of it Q's; Q rises less its load's 0.01 pF x 3.3 V squared
    assert tables[("Q", "CLK")]["fall"]["energy"][0][0] == pytest.approx(0.33)
    assert tables[("Q", "CLK")]["rise"]["energy"][0][0] == pytest.approx(0.33 - 0.1089)
    assert tables[("Q", "RESET_B")]["fall"]["energy"][0][0] == pytest.approx(0.33)
    assert all(found["rise"] and found["fall"] for found in capacitance.values())


@pytest.mark.parametrize("first, second", [(1e-10, 3e-10), (3e-10, 1e-10)])
def test_flop_with_q_alone_takes_the_slowest_clear(first, second):
    tables, _ = flop_tables(flop_results(first, second, TRIPLED), TRIPLED)
    assert tables[("Q", "RESET_B")]["fall"]["delay"][0][0] == pytest.approx(0.3)
    assert tables[("Q", "RESET_B")]["fall"]["slew"][0][0] == pytest.approx(0.2)


@pytest.mark.parametrize("low, high", [(1e-14, 3e-14), (3e-14, 1e-14)])
def test_clear_release_of_a_flop_with_q_alone_is_the_mean_of_its_runs(low, high):
    results = flop_results(1e-10, 1e-10, TRIPLED)
    for side, energy in (("CLK0_D1", low), ("CLK1_D1", high)):
        results[("flop", CORNER.name, "HVTMRDFF", "Q", "RESET_B", side, 0, 0)]["charge_b"] = -energy / 3.3
    leakage = {common.label(state): ("", 0.0) for state in common.leakage_states(TRIPLED)}
    found = power.pin_power_of(TRIPLED, CORNER, GRID, results, leakage)
    assert found["RESET_B"][""]["rise"] == pytest.approx([(low + high) / 2 * 1e12])


def test_missing_clear_run_of_a_flop_with_q_alone_fails():
    results = flop_results(1e-10, 1e-10, TRIPLED)
    del results[("flop", CORNER.name, "HVTMRDFF", "Q", "RESET_B", "CLK1_D1", 0, 0)]
    with pytest.raises(KeyError):
        flop_tables(results, TRIPLED)


def test_clock_power_of_a_flop_with_q_alone():
    leakage = {common.label(state): ("", 0.0) for state in common.leakage_states(TRIPLED)}
    found = power.clock_power_of(TRIPLED, CORNER, GRID, idle_results(2e-14, TRIPLED), leakage)
    assert list(found) == ["D&RESET_B&Q", "!D&RESET_B&!Q", "!D&!RESET_B", "D&!RESET_B"]


@pytest.mark.parametrize("level, message", [(3.3, None), (0.2, "Q at 0.2 V")])
def test_leakage_of_a_flop_with_q_alone_checks_q(level, message):
    results = {}
    for state in common.leakage_states(TRIPLED):
        results[("leakage", CORNER.name, "HVTMRDFF", common.label(state))] = {
            "supply_current": -1e-12, "level_q": 3.3 * state["Q"]}
    results[("leakage", CORNER.name, "HVTMRDFF", "CLK1_D1_RESET_B1_Q1")]["level_q"] = level
    if message:
        with pytest.raises(RunError, match=message):
            power.leakage_of(TRIPLED, CORNER, results)
    else:
        assert len(power.leakage_of(TRIPLED, CORNER, results)) == 12


def test_plan_of_a_flop_with_q_alone(root, extracted, tmp_path):
    """The runs of HVTMRDFF at one corner on the grid of char/cells.toml: 12 leakage states, the clock arc
    (25) and the clear arc with its two side states (50) of Q, and 30 quiet edges; 126 search points: setup of
    D rising and falling and recovery on 3 x 3 points, hold of D rising and falling and removal on 9 x 3, and
    six pulse widths on 3."""
    grid, (cell,) = common.cells_from(root / "char" / "cells.toml", ["HVTMRDFF"])
    netlist = extracted("HVTMRDFF")
    runs = (power.leakage_runs(cell, CORNER, netlist, tmp_path) + arcs.flop_runs(cell, CORNER, grid, netlist, tmp_path)
            + power.quiet_runs(cell, CORNER, grid, netlist, tmp_path))
    assert len(runs) == 117
    assert {run.values["ports"] for run in runs} == {"p_clk p_d p_reset_b p_q vdd vss"}
    settings = common.constraint_from(root / "char" / "cells.toml")
    searches = constraints.flop_searches(cell, CORNER, settings, netlist, tmp_path)
    assert sum(len(search.points) for search in searches) == 126


# LIBERTY

def flop_library(outputs=FLOP.outputs):
    """A one-cell library FF with the given outputs of FLOP's."""
    grid = {"slew_ns": [0.1, 0.2], "load_pf": [0.01, 0.02]}
    delays = [[1 + i + j / 10 for j in range(2)] for i in range(2)]
    both = {direction: {"delay": delays, "slew": delays, "energy": delays} for direction in ("rise", "fall")}
    table = [[0.1 * (i - j) for j in range(3)] for i in range(3)]
    entry = {
        "name": "FF", "area": 10.0, "physical": "", "inputs": FLOP.inputs, "outputs": outputs,
        "leakage": {"x": ("!CLK&!D&!RESET_B&!Q", 1e-12)},
        "capacitance": {pin: {"rise": 0.002, "fall": 0.002} for pin in FLOP.inputs},
        "arcs": [{"pin": "Q", "related": "CLK", "sense": "non_unate", "kind": "rising_edge", "tables": both},
                 {"pin": "Q_N", "related": "CLK", "sense": "non_unate", "kind": "rising_edge", "tables": both},
                 {"pin": "Q", "related": "RESET_B", "sense": "positive_unate", "kind": "clear",
                  "tables": {"fall": both["fall"]}},
                 {"pin": "Q_N", "related": "RESET_B", "sense": "negative_unate", "kind": "preset",
                  "tables": {"rise": both["rise"]}}],
        "flop": FLOP.flop,
        "constraints": {"setup": {"rise": table, "fall": table}, "hold": {"rise": table, "fall": table},
                        "recovery": {"rise": table}, "removal": {"rise": table},
                        "clock_high": [0.2, 0.3, 0.4], "clock_low": [0.25, 0.35, 0.45], "clear_low": [0.5, 0.6, 0.7]},
        "pin_power": {"D": {"!CLK": {"rise": [0.01, 0.02], "fall": [0.03, 0.04]},
                            "CLK": {"rise": [0.001, 0.002], "fall": [0.003, 0.004]}},
                      "RESET_B": {"": {"rise": [0.05, 0.06]}},
                      "CLK": {"D&RESET_B&Q": {"rise": [0.07, 0.08], "fall": [0.09, 0.1]},
                              "!D&!RESET_B": {"rise": [0.11, 0.12], "fall": [0.13, 0.14]}}},
    }
    entry["arcs"] = [arc for arc in entry["arcs"] if arc["pin"] in outputs]
    return parse_liberty(liberty_file.library("test", CORNER, grid, [entry], SETTINGS))


def kinds(pin):
    return [text_of(timing["timing_type"]) for timing in pin.get_groups("timing")]


def test_flop_liberty_reads_back():
    cell = flop_library().get_group("cell", "FF")
    ff = cell.get_groups("ff")[0]
    assert [text_of(arg) for arg in ff.args] == ["IQ", "IQN"]
    assert [text_of(ff[key]) for key in ("next_state", "clocked_on", "clear")] == ["D", "CLK", "!RESET_B"]
    assert kinds(cell.get_group("pin", "D")) == ["setup_rising", "hold_rising"]
    assert kinds(cell.get_group("pin", "RESET_B")) == ["recovery_rising", "removal_rising", "min_pulse_width"]
    assert kinds(cell.get_group("pin", "Q")) == ["rising_edge", "clear"]
    assert kinds(cell.get_group("pin", "Q_N")) == ["rising_edge", "preset"]
    clear = cell.get_group("pin", "Q").get_groups("timing")[1]
    assert [group.group_name for group in clear.groups] == ["cell_fall", "fall_transition"]
    width = cell.get_group("pin", "CLK").get_group("timing")
    assert list(width.get_group("fall_constraint").get_array("values")[0]) == [0.25, 0.35, 0.45]
    power = cell.get_group("pin", "RESET_B").get_group("internal_power")
    assert [group.group_name for group in power.groups] == ["rise_power"]
    data = cell.get_group("pin", "D").get_groups("internal_power")
    assert [text_of(group["when"]) for group in data] == ["!CLK", "CLK"]
    assert list(data[1].get_group("rise_power").get_array("values")[0]) == [0.001, 0.002]
    assert power.get("when") is None
    clock = cell.get_group("pin", "CLK").get_groups("internal_power")
    assert [text_of(group["when"]) for group in clock] == ["D&RESET_B&Q", "!D&!RESET_B"]
    assert list(clock[1].get_group("fall_power").get_array("values")[0]) == [0.13, 0.14]


def test_flop_liberty_with_q_alone_reads_back():
    cell = flop_library({"Q": "IQ"}).get_group("cell", "FF")
    assert [text_of(pin.args[0]) for pin in cell.get_groups("pin")] == ["CLK", "D", "RESET_B", "Q"]
    assert kinds(cell.get_group("pin", "Q")) == ["rising_edge", "clear"]
    assert [text_of(arg) for arg in cell.get_group("ff").args] == ["IQ", "IQN"]


def test_flop_without_its_constraints_fails():
    with pytest.raises(KeyError):
        liberty_file.flop_checks({"flop": FLOP.flop, "constraints": {}}, "D", SETTINGS)


# NGSPICE AT ONE GRID POINT

@pytest.fixture(scope="module")
def committed(root):
    return under_test(root, "HVDFFR")


def one_step(root):
    return common.constraint_from(root / "char" / "cells.toml").step_ns


@pytest.mark.parametrize("check, kind, case", [
    ("setup", "setup_rising", 1), ("setup", "setup_rising", 0),
    ("hold", "hold_rising", 1), ("hold", "hold_rising", 0),
])
def test_setup_and_hold_at_one_point(root, tmp_path, committed, check, kind, case):
    cell, netlist = committed
    value = liberty_value(cell, "D", kind, "rise_constraint" if case else "fall_constraint")
    search = point_search(root, tmp_path, FLOP, netlist, check, case)
    assert passes(search, value)
    assert not passes(search, round(value - one_step(root), 9))


@pytest.mark.parametrize("check", ["recovery", "removal"])
def test_recovery_and_removal_at_one_point(root, tmp_path, committed, check):
    cell, netlist = committed
    value = liberty_value(cell, "RESET_B", f"{check}_rising", "rise_constraint")
    search = point_search(root, tmp_path, FLOP, netlist, check, 1)
    assert passes(search, value)
    assert not passes(search, round(value - one_step(root), 9))


@pytest.mark.parametrize("check, pin, table", [
    ("clock_high", "CLK", "rise_constraint"), ("clock_low", "CLK", "fall_constraint"),
    ("clear_low", "RESET_B", "fall_constraint"),
])
def test_pulse_widths_at_one_point(root, tmp_path, committed, check, pin, table):
    cell, netlist = committed
    value = liberty_value(cell, pin, "min_pulse_width", table)
    first, second = (point_search(root, tmp_path, FLOP, netlist, check, case) for case in (1, 0))
    assert passes(first, value) and passes(second, value)
    shorter = round(value - one_step(root), 9)
    assert not (passes(first, shorter) and passes(second, shorter))
