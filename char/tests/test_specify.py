import pytest
from liberty.parser import parse_liberty

import liberty_file
import specify
from common import Constraint, Corner
from liberty_file import LibertyError, text_of
from specify import SpecifyError

LIBRARY = """library (test) {
  cell (INV) {
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (t) {
          index_1 ("0.1, 0.2");
          index_2 ("0.01, 0.02");
          values ("1.0, 2.0", "3.0, 4.0");
        }
        cell_fall (t) {
          index_1 ("0.1, 0.2");
          index_2 ("0.01, 0.02");
          values ("5.0, 6.0", "7.0, 8.0");
        }
      }
    }
  }
  cell (TIE) {
    pin (L_HI) { direction : output; function : "1"; }
  }
}
"""
MODEL = """// INV: inverter.
`timescale 1ns/1ps
module INV (Y, A);
	output Y;
	input A;

	not (Y, A);
endmodule
"""


@pytest.fixture
def library():
    return parse_liberty(LIBRARY)


@pytest.mark.parametrize("slew, load, rise, fall", [(0, 1, 2.0, 6.0), (1, 0, 3.0, 7.0)])
def test_delay_is_the_stated_entry(library, slew, load, rise, fall):
    block = specify.block(library, "INV", "test.lib", slew, load)
    assert f"(A => Y) = ({rise:.3f}, {fall:.3f});" in block
    assert f"input_net_transition {[0.1, 0.2][slew]:g} ns" in block
    assert f"total_output_net_capacitance {[0.01, 0.02][load]:g} pF" in block


def test_block_replaced_not_added(library):
    once = specify.model_with_block(MODEL, specify.block(library, "INV", "test.lib", 1, 1))
    twice = specify.model_with_block(once, specify.block(library, "INV", "test.lib", 1, 1))
    assert once == twice
    assert once.count("endspecify") == 1


def test_cell_without_arcs_gets_no_block(library):
    assert specify.block(library, "TIE", "test.lib", 0, 0) == ""


def test_missing_cell_fails(library):
    with pytest.raises(LibertyError, match="0 cells HVDLAT"):
        specify.block(library, "HVDLAT", "test.lib", 0, 0)


def test_entry_past_the_table_fails(library):
    with pytest.raises(SpecifyError, match="no entry 2, 0"):
        specify.block(library, "INV", "test.lib", 2, 0)


def test_hand_written_specify_fails():
    with pytest.raises(SpecifyError, match="did not write"):
        specify.model_with_block(MODEL.replace("endmodule", "\tspecify\n\tendspecify\nendmodule"), "")


def test_garbled_liberty_fails(tmp_path, root):
    lib = tmp_path / "bad.lib"
    lib.write_text(LIBRARY[:200])
    model = tmp_path / "INV.v"
    model.write_text(MODEL)
    assert specify.main(["--lib", str(lib), "--cell", "INV", str(model)]) == 1


# LATCH

def latch_library():
    """A latch library written by liberty_file: delays 1 + i + j / 10, setup i - j, hold j - i / 2."""
    grid = {"slew_ns": [0.1, 0.2], "load_pf": [0.01, 0.02]}
    settings = Constraint(slew_ns=[0.04, 0.5, 4.0], load_pf=0.002, start_ns=0.1, half_width_ns=0.2048, steps=12,
                          widenings=6, settle_ns=2.0, specify_point=[1, 2])
    delays = [[1 + i + j / 10 for j in range(2)] for i in range(2)]
    tables = {direction: {"delay": delays, "slew": delays, "energy": delays} for direction in ("rise", "fall")}
    setup = [[0.1 * (i - j) for j in range(3)] for i in range(3)]
    hold = [[0.1 * (j - i / 2) for j in range(3)] for i in range(3)]
    entry = {
        "name": "LAT", "area": 10.0, "physical": "", "inputs": ["D", "GATE"], "outputs": {"Q": "IQ"},
        "leakage": {"D0": ("!D&!GATE&!Q", 1e-12)},
        "capacitance": {"D": {"rise": 0.002, "fall": 0.002}, "GATE": {"rise": 0.003, "fall": 0.003}},
        "arcs": [{"pin": "Q", "related": "D", "sense": "positive_unate", "tables": tables},
                 {"pin": "Q", "related": "GATE", "sense": "non_unate", "kind": "rising_edge", "tables": tables}],
        "latch": {"enable": "GATE", "data_in": "D"},
        "constraints": {"setup": {"rise": setup, "fall": [[value + 0.05 for value in line] for line in setup]},
                        "hold": {"rise": hold, "fall": [[value - 0.05 for value in line] for line in hold]},
                        "width": [0.11, 0.22, 0.33]},
    }
    corner = Corner("typ_3p30V_25C", "tt", 3.3, 25)
    return parse_liberty(liberty_file.library("test", corner, grid, [entry], settings))


def test_latch_liberty_reads_back():
    cell = latch_library().get_group("cell", "LAT")
    latch = cell.get_groups("latch")[0]
    assert [text_of(arg) for arg in latch.args] == ["IQ", "IQN"]
    assert text_of(latch["enable"]) == "GATE" and text_of(latch["data_in"]) == "D"
    kinds = [text_of(timing["timing_type"]) for timing in cell.get_group("pin", "D").get_groups("timing")]
    assert kinds == ["setup_falling", "hold_falling"]
    width = cell.get_group("pin", "GATE").get_group("timing")
    assert text_of(width["timing_type"]) == "min_pulse_width"
    assert list(width.get_group("rise_constraint").get_array("values")[0]) == [0.11, 0.22, 0.33]


def test_latch_block_names_its_entries():
    block = specify.block(latch_library(), "LAT", "test.lib", 1, 0, constraint_at=[0.5, 4.0])
    lines = [line.strip() for line in block.splitlines()]
    assert lines[2] == ("// setup, hold = rise_constraint (posedge), fall_constraint (negedge) at "
                        "related_pin_transition 0.5 ns, constrained_pin_transition 4 ns")
    assert lines[3] == "// width = rise_constraint at constrained_pin_transition 0.5 ns"
    assert lines[5:] == [
        "(D => Q) = (2.000, 2.000);",
        "(posedge GATE => (Q +: D)) = (2.000, 2.000);",
        "$setuphold(negedge GATE, posedge D, -0.1, 0.15, notifier,,, delayed_GATE, delayed_D);",
        "$setuphold(negedge GATE, negedge D, -0.05, 0.1, notifier,,, delayed_GATE, delayed_D);",
        "$width(posedge GATE, 0.22, 0, notifier);",
        "endspecify",
    ]


def test_latch_block_without_constraint_point_fails():
    with pytest.raises(SpecifyError, match="specify_point of \\[constraint\\]"):
        specify.block(latch_library(), "LAT", "test.lib", 1, 0)


# FLIP-FLOP

def flop_library(hold_slew_ns=()):
    """A flip-flop library written by liberty_file: delays 1 + i + j / 10 (Q_N: 1 more), constraints
    0.1 (i - j) plus 0.01 for each check in turn, where i is the index of the related transition in
    slew_ns (hold and removal: in hold_slew_ns, where given), widths by slew."""
    grid = {"slew_ns": [0.1, 0.2], "load_pf": [0.01, 0.02]}
    settings = Constraint(slew_ns=[0.04, 0.5, 4.0], load_pf=0.002, start_ns=0.1, half_width_ns=0.2048, steps=12,
                          widenings=6, settle_ns=2.0, specify_point=[1, 2], hold_slew_ns=list(hold_slew_ns))
    delays = [[1 + i + j / 10 for j in range(2)] for i in range(2)]
    later = [[value + 1 for value in line] for line in delays]
    tables = {direction: {"delay": delays, "slew": delays, "energy": delays} for direction in ("rise", "fall")}
    inverse = {direction: {"delay": later, "slew": later, "energy": later} for direction in ("rise", "fall")}

    def checks(offset, rows=3):
        return [[0.1 * (i - j) + offset for j in range(3)] for i in range(rows)]

    rows = len(hold_slew_ns) or 3

    entry = {
        "name": "FF", "area": 10.0, "physical": "", "inputs": ["CLK", "D", "RESET_B"],
        "outputs": {"Q": "IQ", "Q_N": "IQN"}, "leakage": {"x": ("!CLK&!D&!RESET_B&!Q", 1e-12)},
        "capacitance": {pin: {"rise": 0.002, "fall": 0.002} for pin in ("CLK", "D", "RESET_B")},
        "arcs": [{"pin": "Q", "related": "CLK", "sense": "non_unate", "kind": "rising_edge", "tables": tables},
                 {"pin": "Q", "related": "RESET_B", "sense": "positive_unate", "kind": "clear",
                  "tables": {"fall": tables["fall"]}},
                 {"pin": "Q_N", "related": "CLK", "sense": "non_unate", "kind": "rising_edge", "tables": inverse},
                 {"pin": "Q_N", "related": "RESET_B", "sense": "negative_unate", "kind": "preset",
                  "tables": {"rise": inverse["rise"]}}],
        "flop": {"clocked_on": "CLK", "next_state": "D", "clear": "!RESET_B"},
        "constraints": {"setup": {"rise": checks(0.01), "fall": checks(0.02)},
                        "hold": {"rise": checks(0.03, rows), "fall": checks(0.04, rows)},
                        "recovery": {"rise": checks(0.05)}, "removal": {"rise": checks(0.06, rows)},
                        "clock_high": [0.2, 0.3, 0.4], "clock_low": [0.25, 0.35, 0.45], "clear_low": [0.5, 0.6, 0.7]},
        "pin_power": {"D": {"": {"rise": [0.01, 0.02], "fall": [0.03, 0.04]}}, "RESET_B": {"": {"rise": [0.05, 0.06]}}},
    }
    corner = Corner("typ_3p30V_25C", "tt", 3.3, 25)
    return liberty_file.library("test", corner, grid, [entry], settings)


def test_flop_block_in_the_kits_forms():
    block = specify.block(parse_liberty(flop_library()), "FF", "test.lib", 1, 0, constraint_at=[0.5, 4.0])
    lines = [line.strip() for line in block.splitlines()]
    assert lines[2] == "// clear and preset: their one table, cell_fall or cell_rise, at the same point"
    assert lines[4] == ("// recovery, removal = rise_constraint at related_pin_transition 0.5 ns, "
                        "constrained_pin_transition 4 ns")
    assert lines[5] == ("// width = rise_constraint (posedge), fall_constraint (negedge) at "
                        "constrained_pin_transition 0.5 ns")
    assert lines[7:] == [
        "(posedge CLK => (Q +: D)) = (2.000, 2.000);",
        "(negedge RESET_B => (Q +: 1'b0)) = 2.000;",
        "(posedge CLK => (Q_N -: D)) = (3.000, 3.000);",
        "(negedge RESET_B => (Q_N -: 1'b0)) = 3.000;",
        "$setuphold(posedge CLK, posedge D, -0.09, -0.07, notifier,,, delayed_CLK, delayed_D);",
        "$setuphold(posedge CLK, negedge D, -0.08, -0.06, notifier,,, delayed_CLK, delayed_D);",
        "$recrem(posedge RESET_B, posedge CLK, -0.05, -0.04, notifier,,, delayed_RESET_B, delayed_CLK);",
        "$width(posedge CLK, 0.3, 0, notifier);",
        "$width(negedge CLK, 0.35, 0, notifier);",
        "$width(negedge RESET_B, 0.6, 0, notifier);",
        "endspecify",
    ]


def test_flop_holds_on_their_own_points():
    """Hold and removal on five related transitions, setup and recovery on three: each entry is read at
    0.5 ns in its own table (index 2 of hold_slew_ns, 1 of slew_ns)."""
    library = parse_liberty(flop_library(hold_slew_ns=[0.04, 0.15, 0.5, 1.5, 4.0]))
    block = specify.block(library, "FF", "test.lib", 1, 0, constraint_at=[0.5, 4.0])
    assert "$setuphold(posedge CLK, posedge D, -0.09, 0.03, notifier,,, delayed_CLK, delayed_D);" in block
    assert "$recrem(posedge RESET_B, posedge CLK, -0.05, 0.06, notifier,,, delayed_RESET_B, delayed_CLK);" in block
    templates = [text_of(group.args[0]) for group in library.get_groups("lu_table_template")]
    assert "constraint_3x3" in templates and "hold_5x3" in templates


def test_constraint_at_no_point_of_a_table_fails():
    with pytest.raises(SpecifyError, match="no point 1 ns in its index 0.04, 0.5, 4"):
        specify.block(parse_liberty(flop_library()), "FF", "test.lib", 1, 0, constraint_at=[1.0, 4.0])


def test_clear_with_both_tables_fails():
    text = flop_library().replace("timing_type : clear;", "timing_type : clear;\n" + """        cell_rise (delay_5x5) {
          index_1 ("0.1, 0.2");
          index_2 ("0.01, 0.02");
          values ("1, 2", "3, 4");
        }""")
    with pytest.raises(SpecifyError, match="clear arc of RESET_B has cell_rise and cell_fall, not one"):
        specify.block(parse_liberty(text), "FF", "test.lib", 1, 0, constraint_at=[0.5, 4.0])


def test_recovery_without_removal_fails():
    library = parse_liberty(flop_library())
    pin = library.get_group("cell", "FF").get_group("pin", "RESET_B")
    pin.groups = [group for group in pin.groups
                  if group.group_name != "timing" or text_of(group["timing_type"]) != "removal_rising"]
    with pytest.raises(SpecifyError, match="RESET_B against CLK has recovery only"):
        specify.block(library, "FF", "test.lib", 1, 0, constraint_at=[0.5, 4.0])


def test_flop_output_of_another_function_fails():
    text = flop_library().replace('function : "IQN";', 'function : "!IQ";')
    with pytest.raises(SpecifyError, match="function '!IQ', not IQ or IQN"):
        specify.block(parse_liberty(text), "FF", "test.lib", 1, 0, constraint_at=[0.5, 4.0])
