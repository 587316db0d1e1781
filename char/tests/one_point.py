import os
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

import common
import constraints
import spice
from spice import RunError
from liberty_file import text_of

POINT = (0, 0)      # the first point of every search, whose bracket never widens from start_ns


def under_test(root, name):
    """NAME's group in the Liberty under test and its netlist: the committed typical library and the
    extracted netlist, or others named by CHAR_LIB and CHAR_NETLISTS."""
    lib = Path(os.environ.get("CHAR_LIB", root / "lib" / "orvet_hv_typ_3p30V_25C.lib"))
    netlist = Path(os.environ.get("CHAR_NETLISTS", root / "build" / "extracted")) / f"{name}.spice"
    for path in (lib, netlist):
        if not path.is_file():
            pytest.fail(f"{path} is missing")
    cells = [group for group in parse_liberty(lib.read_text()).get_groups("cell") if text_of(group.args[0]) == name]
    if len(cells) != 1:
        pytest.fail(f"{lib} has no cell {name}")
    try:
        spice.subckt_ports(netlist, name)
    except RunError as problem:
        pytest.fail(str(problem))
    return cells[0], netlist


def liberty_value(cell, pin, kind, table, point=POINT):
    """A constraint table's entry at point (related, constrained index), or at the related index of a
    one-index table."""
    timing = [group for group in cell.get_group("pin", pin).get_groups("timing")
              if text_of(group["timing_type"]) == kind]
    assert len(timing) == 1, f"{pin} has {len(timing)} {kind} groups"
    values = timing[0].get_group(table).get_array("values")
    return float(values[point] if values.shape[0] > 1 else values[0][point[0]])


def point_search(root, tmp_path, cell, netlist, check, case):
    """A search of check and case at POINT at typ, whose runs are the characteriser's own decks there,
    judged on the limit of the point's reference run."""
    corner = common.corners_from(root / "signoff" / "orvet_core.limits.toml", ["typ_3p30V_25C"])[0]
    settings = common.constraint_from(root / "char" / "cells.toml")
    return constraints.Search((check, corner.name, cell.name, case), cell, corner, netlist, settings, check, case,
                              [POINT], tmp_path / f"{check}_{case}")


def passes(search, value):
    return search.evaluate(POINT, value)[0]
