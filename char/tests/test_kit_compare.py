import os
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

import kit_compare
from kit_compare import CompareError
from liberty_file import LibertyError

TABLE = """cell_rise (t) {
  index_1 ("0.1, 0.3");
  index_2 ("0.01, 0.03");
  values ("1.0, 3.0", "5.0, 7.0");
}
"""


@pytest.fixture
def table():
    return parse_liberty(TABLE)


@pytest.mark.parametrize("slew, load, value", [(0.1, 0.01, 1.0), (0.3, 0.03, 7.0), (0.2, 0.02, 4.0), (0.1, 0.02, 2.0)])
def test_interpolation(table, slew, load, value):
    assert kit_compare.interpolate(table, slew, load) == pytest.approx(value)


@pytest.mark.parametrize("slew, load", [(0.05, 0.02), (0.2, 0.04)])
def test_point_outside_the_table_fails(table, slew, load):
    with pytest.raises(CompareError, match="outside"):
        kit_compare.interpolate(table, slew, load)


def test_missing_cell_fails():
    with pytest.raises(LibertyError, match="0 cells HVINV_X1"):
        kit_compare.cell_of(parse_liberty("library (empty) {\n}\n"), "HVINV_X1")


def test_library_without_slew_thresholds_fails():
    with pytest.raises(CompareError, match="slew_upper_threshold_pct_rise"):
        kit_compare.ramp_share(parse_liberty("library (bare) {\n}\n"))


def test_unpaired_corner_fails(root):
    text = (root / "lib" / "orvet_hv_typ_3p30V_25C.lib").read_text()
    with pytest.raises(CompareError, match="no kit corner"):
        kit_compare.report({"nokit_corner": text}, "")


# CONSTRAINTS

def constraint_library(variables):
    return parse_liberty(f"""library (small) {{
  lu_table_template (c2x2) {{
    variable_1 : {variables[0]};
    variable_2 : {variables[1]};
    index_1 ("0.1, 0.3");
    index_2 ("0.1, 0.3");
  }}
  cell (L) {{
    pin (D) {{
      timing () {{
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint (c2x2) {{
          index_1 ("0.1, 0.3");
          index_2 ("0.1, 0.3");
          values ("1.0, 2.0", "3.0, 4.0");
        }}
      }}
    }}
  }}
}}
""")


def setup_table(library):
    return library.get_group("cell", "L").get_group("pin", "D").get_group("timing").get_group("rise_constraint")


@pytest.mark.parametrize("variables, value", [
    (("related_pin_transition", "constrained_pin_transition"), 2.0),
    (("constrained_pin_transition", "related_pin_transition"), 3.0)])
def test_constraint_follows_the_template_order(variables, value):
    library = constraint_library(variables)
    assert kit_compare.constraint_value(library, setup_table(library), 0.1, 0.3) == pytest.approx(value)


def test_constraint_template_of_other_variables_fails():
    library = constraint_library(("input_net_transition", "total_output_net_capacitance"))
    with pytest.raises(CompareError, match="variables"):
        kit_compare.constraint_value(library, setup_table(library), 0.1, 0.3)


def kit_typ():
    return Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"


def test_kit_latch_figures_read():
    f = kit_compare.latch_figures(parse_liberty(kit_typ().read_text()), "sg13g2_dlhq_1", 0.1875)
    assert f["setup_rise"] > 0 > f["hold_rise"]


def test_latch_without_hold_fails():
    text = kit_typ().read_text()
    start = text.index("cell (sg13g2_dlhq_1)")
    end = text.index("cell (", start + 1)
    cell = text[start:end].replace("timing_type : hold_falling", "timing_type : hold_rising")
    with pytest.raises(CompareError, match="0 hold_falling"):
        kit_compare.latch_figures(parse_liberty(text[:start] + cell + text[end:]), "sg13g2_dlhq_1", 0.1875)


# SLOWEST INPUT

def two_input_library(a_delay, b_delay):
    def timing(pin, delay):
        return f"""      timing () {{
        related_pin : "{pin}";
        cell_rise (t) {{ index_1 ("0.1, 0.3"); index_2 ("0.001, 0.01"); values ("{delay}, {delay}", "{delay}, {delay}"); }}
        cell_fall (t) {{ index_1 ("0.1, 0.3"); index_2 ("0.001, 0.01"); values ("{delay / 2}, {delay / 2}", "{delay / 2}, {delay / 2}"); }}
      }}
      internal_power () {{
        related_pin : "{pin}";
        rise_power (t) {{ index_1 ("0.1, 0.3"); index_2 ("0.001, 0.01"); values ("0.01, 0.01", "0.01, 0.01"); }}
        fall_power (t) {{ index_1 ("0.1, 0.3"); index_2 ("0.001, 0.01"); values ("0.01, 0.01", "0.01, 0.01"); }}
      }}
"""
    return parse_liberty(f"""library (small) {{
  nom_voltage : 3.3;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_rise : 90;
  cell (M) {{
    area : 10;
    leakage_power () {{ value : 1; when : "A"; }}
    leakage_power () {{ value : 3; when : "!A"; }}
    pin (Y) {{
{timing("A", a_delay)}{timing("B", b_delay)}    }}
  }}
}}
""")


@pytest.mark.parametrize("a_delay, b_delay", [(0.1, 0.3), (0.3, 0.1)])
def test_figures_take_the_slowest_input(a_delay, b_delay):
    f = kit_compare.figures(two_input_library(a_delay, b_delay), "M", ["A", "B"], "Y", 0.2)
    assert f["rise"] == pytest.approx(300)
    assert f["fall"] == pytest.approx(150)
    assert (f["leak_mean"], f["leak_worst"]) == (2, 3)


# FLIP-FLOPS

def test_kit_flop_figures_read():
    f = kit_compare.flop_figures(parse_liberty(kit_typ().read_text()), "sg13g2_dfrbp_1", 0.1875)
    assert f["recovery_rise"] > 0 > f["removal_rise"]
    assert f["switch"] > 0 and f["idle"] > 0


def test_flop_without_recovery_fails():
    text = kit_typ().read_text()
    start = text.index("cell (sg13g2_dfrbp_1)")
    end = text.index("cell (", start + 1)
    cell = text[start:end].replace("timing_type : recovery_rising", "timing_type : recovery_falling")
    with pytest.raises(CompareError, match="0 recovery_rising"):
        kit_compare.flop_figures(parse_liberty(text[:start] + cell + text[end:]), "sg13g2_dfrbp_1", 0.1875)


def clock_library(groups):
    return parse_liberty(f"""library (small) {{
  cell (F) {{
    pin (CLK) {{
{groups}    }}
  }}
}}
""").get_group("cell", "F")


def power(when, rise, fall):
    condition = f'when : "{when}";' if when else ""
    return f"""      internal_power () {{ {condition}
        rise_power (p) {{ index_1 ("0.1, 0.3"); values ("{rise}, {rise * 3}"); }}
        fall_power (p) {{ index_1 ("0.1, 0.3"); values ("{fall}, {fall * 3}"); }}
      }}
"""


IDLE = [{"D": 1, "Q": 1}, {"D": 0, "Q": 0}]


@pytest.mark.parametrize("first, second", [((1.0, 2.0), (5.0, 6.0)), ((5.0, 6.0), (1.0, 2.0))])
def test_clock_idle_energy_is_the_mean_of_its_states(first, second):
    cell = clock_library(power("D&Q", *first) + power("!D&!Q", *second))
    assert kit_compare.clock_idle_energy(cell, "F", "CLK", IDLE, 0.2) == pytest.approx(2 * (sum(first) + sum(second)) / 2)


def test_clock_idle_energy_takes_the_default_for_unnamed_states():
    cell = clock_library(power("D&Q", 1.0, 1.0) + power("", 4.0, 4.0))
    assert kit_compare.clock_idle_energy(cell, "F", "CLK", IDLE, 0.1) == pytest.approx((2.0 + 8.0) / 2)


def test_clock_idle_energy_of_two_matching_groups_fails():
    cell = clock_library(power("D", 1.0, 1.0) + power("Q", 2.0, 2.0))
    with pytest.raises(CompareError, match="2 internal_power groups"):
        kit_compare.clock_idle_energy(cell, "F", "CLK", IDLE, 0.1)


def test_clock_without_pin_power_fails():
    with pytest.raises(CompareError, match="no internal power on CLK"):
        kit_compare.clock_idle_energy(clock_library(""), "F", "CLK", IDLE, 0.1)


def test_flop_without_clock_pin_power_fails():
    text = kit_typ().read_text()
    start = text.index("cell (sg13g2_dfrbp_1)")
    end = text.index("cell (", start + 1)
    clock = text.index("pin (CLK)", start)
    data = text.index("pin (D)", clock)
    cell = text[start:clock] + text[clock:data].replace("internal_power ()", "internal_power_unread ()") + text[data:end]
    with pytest.raises(CompareError, match="no internal power on CLK"):
        kit_compare.flop_figures(parse_liberty(text[:start] + cell + text[end:]), "sg13g2_dfrbp_1", 0.1875)


def test_condition_left_open_fails():
    with pytest.raises(CompareError, match="not decided"):
        kit_compare.holds("D&RESET_B", {"D": 1})


def test_one_index_table_outside_fails():
    cell = clock_library(power("", 1.0, 1.0))
    table = cell.get_group("pin", "CLK").get_group("internal_power").get_group("rise_power")
    assert kit_compare.line(table, 0.2) == pytest.approx(2.0)
    with pytest.raises(CompareError, match="outside"):
        kit_compare.line(table, 0.5)
