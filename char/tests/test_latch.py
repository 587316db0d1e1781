import pytest

import arcs
import common
import power
from common import Cell
from spice import RunError
from liberty_file import text_of
from one_point import liberty_value, passes, point_search, under_test

LATCH = Cell("HVDLAT", ["D", "GATE"], {"Q": "IQ"}, latch={"enable": "GATE", "data_in": "D"})


@pytest.fixture(autouse=True)
def at_root(root, monkeypatch):
    monkeypatch.chdir(root)


# STATES AND ARCS

def test_latch_arc_is_from_data_while_enabled():
    assert arcs.arcs(LATCH) == [("Q", "D", "positive_unate", [{"GATE": 1}])]


def test_six_leakage_states_with_the_stored_value():
    found = [common.when(state) for state in common.leakage_states(LATCH)]
    assert found == ["!D&!GATE&!Q", "!D&!GATE&Q", "!D&GATE&!Q", "D&!GATE&!Q", "D&!GATE&Q", "D&GATE&Q"]


def test_stored_value_while_disabled_is_undecided():
    with pytest.raises(RunError, match="does not decide"):
        common.transparent(LATCH, {"D": 1, "GATE": 0})


@pytest.mark.parametrize("entry, message", [
    ('latch = { enable = "GATE" }', "exactly enable and data_in"),
    ('latch = { enable = "CLK", data_in = "D" }', "must be its enable and data_in"),
])
def test_latch_description_checked(tmp_path, entry, message):
    cells = tmp_path / "cells.toml"
    cells.write_text(f'[grid]\n[cell.HVDLAT]\ninputs = ["D", "GATE"]\noutputs = {{ Q = "IQ" }}\n{entry}\n')
    with pytest.raises(RunError, match=message):
        common.cells_from(cells)


# EDGES THAT MOVE NO OUTPUT

GRID = {"slew_ns": [0.04], "load_pf": [0.002], "capacitance_point": [0, 0]}
CORNER = common.Corner("typ_3p30V_25C", "tt", 3.3, 25)


def test_quiet_states():
    assert power.quiet_states(LATCH) == [
        ("data", "D", {"GATE": 0, "Q": 0}), ("data", "D", {"GATE": 0, "Q": 1}),
        ("idle", "GATE", {"D": 1, "Q": 1}), ("idle", "GATE", {"D": 0, "Q": 0})]


def levels_of(line):
    words = line.split("pwl(")[1].rstrip(")").split()
    return [(float(time.rstrip("n")), float(level)) for time, level in zip(words[::2], words[1::2])]


def test_quiet_runs_store_before_their_edges(root, tmp_path):
    netlist = root / "cells" / "HVDLAT" / "HVDLAT.spice"
    runs = {run.key: run.values for run in power.quiet_runs(LATCH, CORNER, GRID, netlist, tmp_path)}
    assert len(runs) == 4
    gate, data = (levels_of(line) for line in runs[("data", CORNER.name, "HVDLAT", "D", "GATE0_Q1", 0)]["sources"]
                  .splitlines())
    t_open, t_a, t_b = (float(runs[("data", CORNER.name, "HVDLAT", "D", "GATE0_Q1", 0)][name])
                        for name in ("t_open", "t_a", "t_b"))
    # the enable closes on 1, then data falls, rises at t_a and falls at t_b
    assert gate[-1][1] == 0 and gate[-2][0] == pytest.approx(t_open)
    assert [level for _, level in data] == [3.3, 3.3, 0, 0, 3.3, 3.3, 0]
    assert t_open < data[1][0] < data[2][0] < t_a == data[3][0] < t_b == data[5][0]
    gate, data = (levels_of(line) for line in runs[("idle", CORNER.name, "HVDLAT", "GATE", "D0_Q0", 0)]["sources"]
                  .splitlines())
    assert [level for _, level in gate] == [0, 0, 3.3, 3.3, 0, 0, 3.3, 3.3, 0]
    assert data == [(0, 0)]


def quiet_results(energies):
    """Quiet runs of HVDLAT on a one-point grid; energies {state label: J drawn by each edge}."""
    results = {}
    for kind, related, state in power.quiet_states(LATCH):
        level = 3.3 * state["Q"]
        charge = -energies[common.label(state)] / 3.3
        results[(kind, CORNER.name, "HVDLAT", related, common.label(state), 0)] = {
            "stored_a": level, "charge_a": charge, "input_charge_a": -1e-14, "settled_a": level,
            "charge_b": charge, "input_charge_b": 1e-14, "settled_b": level}
    return results


@pytest.mark.parametrize("first, second", [(1e-14, 3e-14), (3e-14, 1e-14)])
def test_latch_pin_power_by_state(first, second):
    leakage = {common.label(state): ("", 0.0) for state in common.leakage_states(LATCH)}
    energies = {"GATE0_Q0": first, "GATE0_Q1": second, "D1_Q1": second, "D0_Q0": first}
    found = power.latch_pin_power_of(LATCH, CORNER, GRID, quiet_results(energies), leakage)
    assert list(found["D"]) == ["!GATE&!Q", "!GATE&Q"] and list(found["GATE"]) == ["D&Q", "!D&!Q"]
    assert found["D"]["!GATE&!Q"]["rise"] == pytest.approx([first * 1e12])
    assert found["D"]["!GATE&Q"]["fall"] == pytest.approx([second * 1e12])
    assert found["GATE"]["D&Q"]["rise"] == pytest.approx([second * 1e12])
    assert found["GATE"]["!D&!Q"]["fall"] == pytest.approx([first * 1e12])


def test_enable_edge_that_moves_the_output_fails():
    results = quiet_results({"GATE0_Q0": 1e-14, "GATE0_Q1": 1e-14, "D1_Q1": 1e-14, "D0_Q0": 1e-14})
    results[("idle", CORNER.name, "HVDLAT", "GATE", "D0_Q0", 0)]["settled_a"] = 3.3
    leakage = {common.label(state): ("", 0.0) for state in common.leakage_states(LATCH)}
    with pytest.raises(RunError, match="settled_a"):
        power.latch_pin_power_of(LATCH, CORNER, GRID, results, leakage)


def test_committed_latch_has_power_on_edges_that_move_no_output(root):
    cell, _ = under_test(root, "HVDLAT")
    for pin, conditions in (("D", ["!GATE&!Q", "!GATE&Q"]), ("GATE", ["D&Q", "!D&!Q"])):
        groups = cell.get_group("pin", pin).get_groups("internal_power")
        assert [text_of(group["when"]) for group in groups] == conditions
        assert all(len(group.get_groups("rise_power")) == len(group.get_groups("fall_power")) == 1 for group in groups)


# NGSPICE AT ONE GRID POINT

@pytest.fixture(scope="module")
def committed(root):
    return under_test(root, "HVDLAT")


@pytest.mark.parametrize("check, kind, new", [
    ("setup", "setup_falling", 1), ("setup", "setup_falling", 0),
    ("hold", "hold_falling", 1), ("hold", "hold_falling", 0),
])
def test_setup_and_hold_at_one_point(root, tmp_path, committed, check, kind, new):
    cell, netlist = committed
    step = common.constraint_from(root / "char" / "cells.toml").step_ns
    value = liberty_value(cell, "D", kind, "rise_constraint" if new else "fall_constraint")
    search = point_search(root, tmp_path, LATCH, netlist, check, new)
    assert passes(search, value)
    assert not passes(search, round(value - step, 9))


def test_pulse_width_at_one_point(root, tmp_path, committed):
    cell, netlist = committed
    step = common.constraint_from(root / "char" / "cells.toml").step_ns
    value = liberty_value(cell, "GATE", "min_pulse_width", "rise_constraint")
    rise, fall = (point_search(root, tmp_path, LATCH, netlist, "width", new) for new in (1, 0))
    assert passes(rise, value) and passes(fall, value)
    shorter = round(value - step, 9)
    assert not (passes(rise, shorter) and passes(fall, shorter))
