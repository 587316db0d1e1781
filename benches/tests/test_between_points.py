import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "char")]

import between_points  # noqa: E402
import constraints  # noqa: E402
from between_points import HeaderSearch, least, point_of, search_at, timing_of  # noqa: E402
from common import Corner, cells_from, constraint_from  # noqa: E402
from liberty_constraint import BenchError, constraint_at  # noqa: E402

TYP_LIB = ROOT / "lib/orvet_hv_typ_3p30V_25C.lib"
NETLISTS = ROOT / "build/extracted"
TYP = ROOT / "tests/cases/char/typ_header.spice"
CORNER = Corner("typ_3p30V_25C", "tt", 3.3, 25)
CELLS = ROOT / "char/cells.toml"


def cell(name):
    return cells_from(CELLS, [name])[1][0]


# POINTS AND TABLES
def test_point_of():
    assert point_of("1.5,0.04") == (1.5, 0.04)


@pytest.mark.parametrize("text", ["1.5", "1.5,0.04,2", "a,0.04", "", "0,0.04", "1.5,-0.04"])
def test_point_of_garbled(text):
    with pytest.raises(BenchError):
        point_of(text)


def test_timing_of_flop_and_latch():
    assert timing_of(cell("HVDFFR"), "hold") == ("D", "CLK", "hold_rising")
    assert timing_of(cell("HVDFFR"), "removal") == ("RESET_B", "CLK", "removal_rising")
    assert timing_of(cell("HVDLAT"), "hold") == ("D", "GATE", "hold_falling")


def test_timing_of_no_such_check():
    with pytest.raises(BenchError, match="latch"):
        timing_of(cell("HVDLAT"), "recovery")
    with pytest.raises(BenchError, match="neither"):
        timing_of(cell("HVINV_X1"), "hold")


def test_least_in_either_order():
    rows = [((1.0, 0.04), 100.0, 90.0, -5.0), ((2.5, 0.04), 200.0, 199.0, 9.0)]
    assert least(rows)[0] == (1.0, 0.04)
    assert least(rows[::-1])[0] == (1.0, 0.04)


def test_least_of_nothing():
    with pytest.raises(BenchError, match="no point"):
        least([])


# THE DECK
def header_search(tmp_path, name="HVDFFR"):
    return HeaderSearch(("hold", CORNER.name, name, "fall"), cell(name), CORNER, NETLISTS / f"{name}.spice",
                        constraint_from(CELLS), "hold", 0, [(0, 0)], tmp_path, header=TYP)


def test_deck_takes_the_header(tmp_path):
    search = header_search(tmp_path)
    text = search.deck(search.trial((0, 0), 0.05))
    assert f".include {TYP.resolve()}" in text
    assert "cornerMOShv.lib mos_tt" not in text and ".temp" not in text


def test_deck_without_the_model_line(tmp_path, monkeypatch):
    search = header_search(tmp_path)
    step = search.trial((0, 0), 0.05)
    text = constraints.spice.fill("flop_constraint.sp", step.values)
    monkeypatch.setattr(constraints.spice, "fill", lambda *_: text.replace(".lib cornerMOShv.lib mos_tt\n", ""))
    with pytest.raises(BenchError, match="model line"):
        search.deck(step)


def test_search_at_no_such_direction(tmp_path):
    with pytest.raises(BenchError, match="no direction fall"):
        search_at(cell("HVDFFR"), CORNER, NETLISTS / "HVDFFR.spice", TYP, constraint_from(CELLS), "recovery",
                  "fall", (0.5, 0.04), tmp_path)


# MAIN
def arguments(tmp_path, **changes):
    values = {"cell": "HVDLAT", "netlist": str(NETLISTS / "HVDLAT.spice"), "header": str(TYP),
              "corner": "typ_3p30V_25C", "process": "tt", "vdd": 3.3, "temp": 25, "lib": str(TYP_LIB),
              "work": str(tmp_path / "work"), "check": "hold", "direction": "rise", "at": "0.5,0.04"}
    values.update(changes)
    out = []
    for key, value in values.items():
        out += [f"--{key.replace('_', '-')}", str(value)]
    return out


def test_main_missing_netlist(tmp_path, capsys):
    assert between_points.main(arguments(tmp_path, netlist=str(tmp_path / "none.spice"))) == 1
    assert "no file" in capsys.readouterr().err


def test_main_missing_liberty(tmp_path, capsys):
    assert between_points.main(arguments(tmp_path, lib=str(tmp_path / "none.lib"))) == 1
    assert "no Liberty" in capsys.readouterr().err


def test_main_point_outside_the_table(tmp_path, capsys):
    assert between_points.main(arguments(tmp_path, at="5.0,0.04")) == 1
    assert "outside" in capsys.readouterr().err


def test_main_at_a_grid_point_is_the_liberty(tmp_path, capsys):
    """HVDLAT's hold of D rising at GATE 0.5 ns and D 0.04 ns, a grid point, at typ: the bench's search on
    signoff's header against the value that characterisation wrote there (a search from another centre,
    final bracket 0.1 ps)."""
    assert between_points.main(arguments(tmp_path)) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if not line.startswith("#"))
    liberty = constraint_at(TYP_LIB, "HVDLAT", "D", "GATE", "hold_falling", "rise", 0.5, 0.04)
    assert float(printed["simulated_ps"]) == pytest.approx(liberty, abs=0.25)
    assert float(printed["liberty_ps"]) == pytest.approx(liberty, abs=0.01)
    assert float(printed["cover_ps"]) > 0
