import pytest
from liberty.parser import parse_liberty

import arcs
import characterise
import common
import liberty_file
from common import Cell, Corner
from spice import RunError

TYP = ["--limits", "signoff/orvet_core.limits.toml", "--corner", "typ_3p30V_25C"]
MAJORITY = "A&B | B&C | C&A"


def args(root, cases, tmp_path, netlists, cells_file="small.toml"):
    return TYP + ["--cells-file", str(cases / cells_file), "--netlists", str(netlists),
                  "--lef", str(root / "lef"), "--work", str(tmp_path / "work"), "--out", str(tmp_path / "lib"),
                  "--jobs", "2"]


@pytest.fixture(autouse=True)
def at_root(root, monkeypatch):
    monkeypatch.chdir(root)


# ARCS AND STATES

def test_inverter_arc_is_negative():
    cell = Cell("HVINV_X1", ["A"], {"Y": "!A"})
    assert arcs.arcs(cell) == [("Y", "A", "negative_unate", [{}])]


def test_majority_arc_has_two_side_states():
    cell = Cell("HVMAJ3", ["A", "B", "C"], {"Y": MAJORITY})
    pin, related, sense, sides = arcs.arcs(cell)[0]
    assert (pin, related, sense) == ("Y", "A", "positive_unate")
    assert sides == [{"B": 0, "C": 1}, {"B": 1, "C": 0}]


def test_xor_arc_is_non_unate():
    cell = Cell("X", ["A", "B"], {"Y": "A^B"})
    assert arcs.arcs(cell)[0][2] == "non_unate"


def test_tie_has_no_arc():
    assert arcs.arcs(Cell("HVTIE", [], {"L_HI": "1", "L_LO": "0"})) == []


def test_function_with_unknown_pin_fails():
    with pytest.raises(RunError, match="not decided"):
        common.evaluate("A&D", {"A": 1})


# WORST CASES

GRID = {"slew_ns": [0.1], "load_pf": [0.01], "capacitance_point": [0, 0]}
CORNER = Corner("typ_3p30V_25C", "tt", 3.3, 25)


def majority_results(first, second):
    """Arc runs of HVMAJ3 A->Y, side B0_C1 with delays `first`, side B1_C0 with `second` (s)."""
    results = {}
    for side, delay in (("B0_C1", first), ("B1_C0", second)):
        results[("arc", CORNER.name, "HVMAJ3", "Y", "A", side, 0, 0)] = {
            "delay_a": delay, "slew_a": delay * 2, "charge_a": -1e-14, "input_charge_a": -5e-15,
            "settled_a": 3.3,
            "delay_b": delay / 2, "slew_b": delay, "charge_b": 1e-15, "input_charge_b": 5e-15,
            "settled_b": 0.0}
    return results


def majority_tables(first, second):
    cell = Cell("HVMAJ3", ["A", "B", "C"], {"Y": MAJORITY})
    leakage = {common.label(state): ("", 0.0) for state in common.states(["A", "B", "C"])}
    results = majority_results(first, second)
    # the B and C arcs are not under test: give them A's runs
    for key, value in list(results.items()):
        for other, sides in (("B", ("A0_C1", "A1_C0")), ("C", ("A0_B1", "A1_B0"))):
            side = sides[0] if key[5] == "B0_C1" else sides[1]
            results[key[:4] + (other, side) + key[6:]] = value
    found, _ = arcs.tables_of(cell, CORNER, GRID, results, leakage)
    return found[0]["tables"]


@pytest.mark.parametrize("first, second", [(1e-10, 3e-10), (3e-10, 1e-10)])
def test_delay_is_the_slowest_side_state(first, second):
    tables = majority_tables(first, second)
    assert tables["rise"]["delay"][0][0] == pytest.approx(0.3)
    assert tables["rise"]["slew"][0][0] == pytest.approx(0.6)
    assert tables["fall"]["delay"][0][0] == pytest.approx(0.15)


@pytest.mark.parametrize("first, second", [(1e-10, 3e-10), (3e-10, 1e-10)])
def test_slew_is_that_of_the_slowest_side_state(first, second):
    """The faster side state has the slower output edge here: the table still takes the slowest
    delay's slew."""
    cell = Cell("HVMAJ3", ["A", "B", "C"], {"Y": MAJORITY})
    leakage = {common.label(state): ("", 0.0) for state in common.states(["A", "B", "C"])}
    results = majority_results(first, second)
    for key, measures in results.items():
        measures["slew_a"] = 5e-10 - measures["delay_a"]
    for key, value in list(results.items()):
        for other, sides in (("B", ("A0_C1", "A1_C0")), ("C", ("A0_B1", "A1_B0"))):
            side = sides[0] if key[5] == "B0_C1" else sides[1]
            results[key[:4] + (other, side) + key[6:]] = value
    tables = arcs.tables_of(cell, CORNER, GRID, results, leakage)[0][0]["tables"]
    assert tables["rise"]["delay"][0][0] == pytest.approx(0.3)
    assert tables["rise"]["slew"][0][0] == pytest.approx(0.2)


@pytest.mark.parametrize("values, worst", [((0.3e-12, 0.8e-12), 0.8), ((0.8e-12, 0.3e-12), 0.8)])
def test_cell_leakage_is_the_worst_state(values, worst):
    leakage = {"A0": ("!A", values[0]), "A1": ("A", values[1])}
    assert liberty_file.worst_leakage(leakage) * 1e12 == pytest.approx(worst)


def test_output_not_settled_fails():
    results = majority_results(1e-10, 1e-10)
    results[("arc", CORNER.name, "HVMAJ3", "Y", "A", "B0_C1", 0, 0)]["settled_a"] = 3.0
    cell = Cell("HVMAJ3", ["A", "B", "C"], {"Y": MAJORITY})
    leakage = {common.label(state): ("", 0.0) for state in common.states(["A", "B", "C"])}
    with pytest.raises(RunError, match="not settled"):
        arcs.tables_of(cell, CORNER, GRID, results, leakage)


def test_lef_without_size_fails(tmp_path):
    lef = tmp_path / "HVINV_X1.lef"
    lef.write_text("MACRO HVINV_X1\n  CLASS CORE ;\nEND HVINV_X1\n")
    with pytest.raises(RunError, match="no SIZE"):
        characterise.area_from_lef(lef)


# WHOLE RUNS

def test_characterise_writes_a_liberty_that_reads_back(root, cases, tmp_path):
    assert characterise.main(args(root, cases, tmp_path, root / "build" / "extracted")) == 0
    text = (tmp_path / "lib" / "orvet_hv_typ_3p30V_25C.lib").read_text()
    library = parse_liberty(text)
    cell = library.get_group("cell", "HVINV_X1")
    timing = cell.get_group("pin", "Y").get_group("timing")
    delays = timing.get_group("cell_fall").get_array("values")
    assert delays.shape == (2, 2)
    assert (delays[:, 1] > delays[:, 0]).all()
    assert float(cell["area"]) == pytest.approx(1.44 * 6.30)

    # the same inputs give the same file
    again = tmp_path / "again"
    assert characterise.main(args(root, cases, again, root / "build" / "extracted")) == 0
    assert (again / "lib" / "orvet_hv_typ_3p30V_25C.lib").read_text() == text


def test_missing_netlist_writes_no_liberty(root, cases, tmp_path):
    assert characterise.main(args(root, cases, tmp_path, tmp_path / "nowhere")) == 1
    assert not (tmp_path / "lib").exists()


def test_failed_measure_writes_no_liberty(root, cases, tmp_path, capsys):
    assert characterise.main(args(root, cases, tmp_path, cases / "stuck")) == 1
    assert "delay_a" in capsys.readouterr().err
    assert not (tmp_path / "lib").exists()


def test_ports_unlike_the_description_fail(root, cases, tmp_path, capsys):
    assert characterise.main(args(root, cases, tmp_path, cases / "swapped")) == 1
    assert "ports" in capsys.readouterr().err


def test_function_unlike_the_netlist_fails(root, cases, tmp_path, capsys):
    assert characterise.main(args(root, cases, tmp_path, root / "build" / "extracted", "buffer_claim.toml")) == 1
    assert "runs failed" in capsys.readouterr().err
    assert not (tmp_path / "lib").exists()


def test_unknown_corner_fails(root, cases, tmp_path):
    argv = args(root, cases, tmp_path, root / "build" / "extracted")
    argv[argv.index("typ_3p30V_25C")] = "nokit_corner"
    assert characterise.main(argv) == 1


# CHARACTERISING INTO A LIBRARY

def cell_order(root):
    return [cell.name for cell in common.cells_from(root / "char" / "cells.toml")[1]]


def without(text, names):
    """The library text less the cells names, and those cells, as a library of their own."""
    library = parse_liberty(text)
    taken = [group for group in library.groups if group.group_name == "cell" and
             liberty_file.text_of(group.args[0]) in names]
    library.groups = [group for group in library.groups if group not in taken]
    return str(library) + "\n", str(liberty_file.group("library", ["fresh"], [], taken)) + "\n"


def test_into_replaces_only_the_cells_made_afresh(root, tmp_path):
    committed = (root / "lib" / "orvet_hv_typ_3p30V_25C.lib").read_text()
    inverter = next(group for group in parse_liberty(committed).get_groups("cell")
                    if liberty_file.text_of(group.args[0]) == "HVINV_X1")
    inverter["area"] = "99"
    into = tmp_path / "orvet_hv_typ_3p30V_25C.lib"
    into.write_text(committed)
    text = characterise.merged(str(liberty_file.group("library", ["fresh"], [], [inverter])) + "\n", into,
                               cell_order(root))

    def cells(library):
        return {liberty_file.text_of(group.args[0]): str(group) for group in parse_liberty(library).get_groups("cell")}

    made, kept = cells(text), cells(committed)
    assert list(made) == list(kept)
    assert "area : 99;" in made.pop("HVINV_X1") and "area : 99;" not in kept.pop("HVINV_X1")
    assert made == kept


@pytest.mark.parametrize("names", [["HVINV_X1"], ["HVDFFR"], ["HVFILL"], ["HVINV_X1", "HVDFFR", "HVFILL"]])
def test_new_cell_goes_in_the_order_of_the_cells_file(root, tmp_path, names):
    """The first, a middle and the last cell of the committed library, taken out and made afresh, go back
    where they were, byte for byte."""
    committed = (root / "lib" / "orvet_hv_typ_3p30V_25C.lib").read_text()
    rest, fresh = without(committed, names)
    into = tmp_path / "orvet_hv_typ_3p30V_25C.lib"
    into.write_text(rest)
    assert characterise.merged(fresh, into, cell_order(root)) == committed


@pytest.mark.parametrize("order, first", [(["HVINV_X1", "HVDFFR", "HVTIE"], "HVINV_X1"),
                                          (["HVDFFR", "HVINV_X1", "HVTIE"], "HVDFFR")])
def test_new_cell_follows_the_order_given(root, tmp_path, order, first):
    committed = (root / "lib" / "orvet_hv_typ_3p30V_25C.lib").read_text()
    rest, fresh = without(committed, ["HVDFFR"])
    into = tmp_path / "orvet_hv_typ_3p30V_25C.lib"
    into.write_text(rest)
    cells = parse_liberty(characterise.merged(fresh, into, order)).get_groups("cell")
    assert liberty_file.text_of(cells[0].args[0]) == first


def test_new_cell_that_the_order_does_not_place_fails(root, tmp_path):
    committed = (root / "lib" / "orvet_hv_typ_3p30V_25C.lib").read_text()
    rest, fresh = without(committed, ["HVDFFR"])
    into = tmp_path / "orvet_hv_typ_3p30V_25C.lib"
    into.write_text(rest)
    with pytest.raises(RunError, match="has no cell HVDFFR, and the cell order does not place it"):
        characterise.merged(fresh, into, [name for name in cell_order(root) if name != "HVDFFR"])


def test_into_a_library_without_a_template_the_cells_need_fails(root, tmp_path):
    committed = (root / "lib" / "orvet_hv_typ_3p30V_25C.lib").read_text()
    library = parse_liberty(committed)
    library.groups = [group for group in library.groups
                      if not (group.group_name == "lu_table_template" and
                              liberty_file.text_of(group.args[0]) == liberty_file.CONSTRAINT_TEMPLATE)]
    into = tmp_path / "orvet_hv_typ_3p30V_25C.lib"
    into.write_text(str(library) + "\n")
    with pytest.raises(RunError, match="no lu_table_template constraint_3x3"):
        characterise.merged(committed, into, cell_order(root))


@pytest.mark.parametrize("text", [None, "library (x) { cell (A) { area : 1; }"])
def test_into_a_missing_or_garbled_library_fails(root, tmp_path, text):
    into = tmp_path / "orvet_hv_typ_3p30V_25C.lib"
    if text is not None:
        into.write_text(text)
    fresh = (root / "lib" / "orvet_hv_typ_3p30V_25C.lib").read_text()
    with pytest.raises(RunError, match="no Liberty"):
        characterise.merged(fresh, into, cell_order(root))


def test_into_needs_its_cells(capsys):
    with pytest.raises(SystemExit) as stop:
        characterise.main(["--limits", "x", "--corner", "typ_3p30V_25C", "--netlists", "x", "--lef", "x",
                           "--work", "x", "--out", "x", "--into", "lib"])
    assert stop.value.code == 2
    assert "--into needs --cell" in capsys.readouterr().err

