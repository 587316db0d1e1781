import pytest

import arcs
import common
import constraints
import spice
from common import Cell
from spice import RunError
from one_point import POINT, liberty_value, under_test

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


def passes(root, tmp_path, netlist, check, new, value):
    corner = common.corners_from(root / "signoff" / "orvet_core.limits.toml", ["typ_3p30V_25C"])[0]
    settings = common.constraint_from(root / "char" / "cells.toml")
    related = settings.slew_ns[POINT[0]]
    constrained = settings.slew_ns[POINT[1]] if check != "width" else settings.slew_ns[0]
    step = constraints.trial(LATCH, corner, netlist, settings, check, new, related, constrained, value)
    folder = tmp_path / f"{check}_{new}_{value}"
    measures, _ = spice.run(spice.fill("constraint.sp", step.values), folder, constraints.CONSTRAINT_MEASURES)
    return constraints.judge(step, measures, corner.vdd)


@pytest.mark.parametrize("check, kind, new", [
    ("setup", "setup_falling", 1), ("setup", "setup_falling", 0),
    ("hold", "hold_falling", 1), ("hold", "hold_falling", 0),
])
def test_setup_and_hold_at_one_point(root, tmp_path, committed, check, kind, new):
    cell, netlist = committed
    step = common.constraint_from(root / "char" / "cells.toml").step_ns
    value = liberty_value(cell, "D", kind, "rise_constraint" if new else "fall_constraint")
    assert passes(root, tmp_path, netlist, check, new, value)
    assert not passes(root, tmp_path, netlist, check, new, round(value - step, 9))


def test_pulse_width_at_one_point(root, tmp_path, committed):
    cell, netlist = committed
    step = common.constraint_from(root / "char" / "cells.toml").step_ns
    value = liberty_value(cell, "GATE", "min_pulse_width", "rise_constraint")
    assert passes(root, tmp_path, netlist, "width", 1, value)
    assert passes(root, tmp_path, netlist, "width", 0, value)
    shorter = round(value - step, 9)
    assert not (passes(root, tmp_path, netlist, "width", 1, shorter) and passes(root, tmp_path, netlist, "width", 0, shorter))
