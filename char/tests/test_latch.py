import pytest

import arcs
import common
from common import Cell
from spice import RunError
from one_point import liberty_value, point_search, under_test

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
    assert search.passes(value)
    assert not search.passes(round(value - step, 9))


def test_pulse_width_at_one_point(root, tmp_path, committed):
    cell, netlist = committed
    step = common.constraint_from(root / "char" / "cells.toml").step_ns
    value = liberty_value(cell, "GATE", "min_pulse_width", "rise_constraint")
    rise, fall = (point_search(root, tmp_path, LATCH, netlist, "width", new) for new in (1, 0))
    assert rise.passes(value) and fall.passes(value)
    shorter = round(value - step, 9)
    assert not (rise.passes(shorter) and fall.passes(shorter))
