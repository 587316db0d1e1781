import os
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

import kit_compare
import liberty_file
from common import Constraint, Corner
from kit_compare import CompareError
from liberty_file import LibertyError, text_of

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


# TRIPLICATED FLIP-FLOP

GRID = {"slew_ns": [0.1, 0.2], "load_pf": [0.002, 0.01]}
SETTINGS = Constraint(slew_ns=[0.04, 0.5, 4.0], load_pf=0.002, start_ns=0.1, half_width_ns=0.2048, steps=12,
                      widenings=6, settle_ns=2.0, specify_point=[1, 1])
CORNER = Corner("typ_3p30V_25C", "tt", 3.3, 25)
CLOCK_POWER = {"D&RESET_B&Q": {"rise": [0.07, 0.07], "fall": [0.09, 0.09]},
               "!D&RESET_B&!Q": {"rise": [0.05, 0.05], "fall": [0.03, 0.03]}}


def flat(value):
    return [[value] * 2 for _ in range(2)]


def tables(rise, fall, directions=("rise", "fall")):
    """Delay 0.3 ns, slew 0.1 ns, and energy rise and fall (pJ) at every point, in each direction named."""
    energy = {"rise": rise, "fall": fall}
    return {direction: {"delay": flat(0.3), "slew": flat(0.1), "energy": flat(energy[direction])}
            for direction in directions}


def flop_entry(name, outputs, area):
    """A flip-flop whose CLK arc to each output takes 0.2 pJ (Q rising) and 0.1 pJ (Q falling)."""
    inputs = ["CLK", "D", "RESET_B"]
    arcs = [{"pin": pin, "related": "CLK", "sense": "non_unate", "kind": "rising_edge", "tables": tables(0.2, 0.1)}
            for pin in outputs]
    arcs += [{"pin": "Q", "related": "RESET_B", "sense": "positive_unate", "kind": "clear",
              "tables": tables(0.2, 0.1, ("fall",))}]
    table = [[0.1] * 3 for _ in range(3)]
    return {"name": name, "area": area, "physical": "", "inputs": inputs, "outputs": outputs, "arcs": arcs,
            "leakage": {"x": ("!CLK&!D&!RESET_B&!Q", 1e-12), "y": ("CLK&D&RESET_B&Q", 3e-12)},
            "capacitance": {pin: {"rise": 0.002, "fall": 0.002} for pin in inputs},
            "flop": {"clocked_on": "CLK", "next_state": "D", "clear": "!RESET_B"},
            "constraints": {"setup": {"rise": table, "fall": table}, "hold": {"rise": table, "fall": table},
                            "recovery": {"rise": table}, "removal": {"rise": table},
                            "clock_high": [0.2] * 3, "clock_low": [0.2] * 3, "clear_low": [0.3] * 3},
            "pin_power": {"CLK": CLOCK_POWER}}


def vote_entry(energies):
    """A majority cell whose arc from each input takes energies[input] (pJ) at both edges; inputs 4 fF."""
    inputs = ["A", "B", "C"]
    return {"name": "MAJ", "area": 36.0, "physical": "", "inputs": inputs, "outputs": {"Y": "A&B | B&C | C&A"},
            "leakage": {"x": ("!A&!B&!C", 1e-12)},
            "capacitance": {pin: {"rise": 0.003, "fall": 0.005} for pin in inputs},
            "arcs": [{"pin": "Y", "related": pin, "sense": "positive_unate",
                      "tables": tables(energies[pin], energies[pin])} for pin in inputs]}


def small_library(energies=None, drop=()):
    entries = [flop_entry("FF", {"Q": "IQ", "Q_N": "IQN"}, 10.0), flop_entry("TMR", {"Q": "IQ"}, 40.0),
               vote_entry(energies or {"A": 0.05, "B": 0.05, "C": 0.05})]
    return parse_liberty(liberty_file.library("small", CORNER, GRID, [entry for entry in entries
                                                                      if entry["name"] not in drop], SETTINGS))


def test_flop_with_q_alone_takes_the_energy_of_its_one_output():
    library = small_library()
    both, alone = (kit_compare.flop_figures(library, name, 0.1875) for name in ("FF", "TMR"))
    assert both["switch"] == pytest.approx(300.0) and alone["switch"] == pytest.approx(150.0)
    # a cycle that switches Q adds the clock's fall with D = Q, the mean of 0.09 and 0.03 pJ
    assert both["cycle"] == pytest.approx(360.0) and alone["cycle"] == pytest.approx(210.0)
    assert alone["idle"] == pytest.approx(120.0)
    assert (alone["rise"], alone["fall"]) == (pytest.approx(300.0), pytest.approx(300.0))


def test_flop_without_q_fails():
    library = small_library()
    cell = library.get_group("cell", "TMR")
    cell.groups = [group for group in cell.groups if not (group.group_name == "pin" and text_of(group.args[0]) == "Q")]
    with pytest.raises(CompareError, match="0 pins Q of TMR"):
        kit_compare.flop_figures(library, "TMR", 0.1875)


@pytest.mark.parametrize("energies", [{"A": 0.05, "B": 0.08, "C": 0.02}, {"A": 0.08, "B": 0.05, "C": 0.02}])
def test_redundancy_against_three_flops_and_the_vote(energies):
    found = kit_compare.redundancy(small_library(energies), "TMR", "FF", "MAJ", ["A", "B", "C"], "Y", 0.1875)
    assert found["tripled"] == pytest.approx({"area": 40.0, "cycle": 210.0, "idle": 120.0})
    assert found["single"] == pytest.approx({"area": 10.0, "cycle": 360.0, "idle": 120.0})
    # the vote's greatest energy per transition, 80 fJ, and 3 inputs of 4 fF, each moved once
    assert found["parts"] == pytest.approx({"area": 66.0, "cycle": 3 * 360.0 + 80.0 + 3 * 0.004 * 3.3 ** 2 / 2 * 1e3,
                                            "idle": 360.0})


@pytest.mark.parametrize("drop, error, message", [("MAJ", LibertyError, "0 cells MAJ"),
                                                   ("FF", LibertyError, "0 cells FF"),
                                                   ("TMR", LibertyError, "0 cells TMR")])
def test_redundancy_without_a_cell_fails(drop, error, message):
    with pytest.raises(error, match=message):
        kit_compare.redundancy(small_library(drop=[drop]), "TMR", "FF", "MAJ", ["A", "B", "C"], "Y", 0.1875)


def test_vote_input_without_capacitance_fails():
    library = small_library()
    pin = library.get_group("cell", "MAJ").get_group("pin", "B")
    pin.attributes = [attribute for attribute in pin.attributes if attribute.name != "capacitance"]
    with pytest.raises(CompareError, match="MAJ pin B has no capacitance"):
        kit_compare.redundancy(library, "TMR", "FF", "MAJ", ["A", "B", "C"], "Y", 0.1875)


def test_vote_without_an_input_pin_fails():
    library = small_library()
    cell = library.get_group("cell", "MAJ")
    cell.groups = [group for group in cell.groups if not (group.group_name == "pin" and text_of(group.args[0]) == "C")]
    with pytest.raises(CompareError, match="0 pins C of MAJ"):
        kit_compare.redundancy(library, "TMR", "FF", "MAJ", ["A", "B", "C"], "Y", 0.1875)


def committed_with(root, corner, stand_in):
    """The committed Liberty of corner less any HVTMRDFF; with stand_in, HVDFFR's group less Q_N as HVTMRDFF."""
    library = parse_liberty((root / "lib" / f"orvet_hv_{corner}.lib").read_text())
    library.groups = [group for group in library.groups
                      if not (group.group_name == "cell" and text_of(group.args[0]) == "HVTMRDFF")]
    if stand_in:
        copy = parse_liberty(f"library (copy) {{\n{library.get_group('cell', 'HVDFFR')}\n}}\n")
        flop = copy.get_group("cell", "HVDFFR")
        flop.args = ["HVTMRDFF"]
        flop.groups = [group for group in flop.groups
                       if not (group.group_name == "pin" and text_of(group.args[0]) == "Q_N")]
        flop["area"] = "432.432"
        library.groups.append(flop)
    return str(library)


def kit_dir():
    return kit_typ().parent


def test_report_sets_the_tripled_flop_beside_its_parts(root):
    text = kit_compare.report({"typ_3p30V_25C": committed_with(root, "typ_3p30V_25C", True)}, kit_dir())
    rows = [line for line in text.splitlines() if line.startswith("| HVTMRDFF")]
    assert [row.split(" | ")[0] for row in rows] == ["| HVTMRDFF", "| HVTMRDFF against", "| HVTMRDFF",
                                                     "| HVTMRDFF / (3 x HVDFFR + HVMAJ3)", "| HVTMRDFF / HVDFFR"]
    # 432.432 um2 against 3 x 105.84 + 36.288 and 105.84
    assert rows[3].split(" | ")[1] == "1.22" and rows[4].split(" | ")[1] == "4.09"


def test_report_without_the_tripled_flop_fails(root):
    with pytest.raises(LibertyError, match="0 cells HVTMRDFF"):
        kit_compare.report({"typ_3p30V_25C": committed_with(root, "typ_3p30V_25C", False)}, kit_dir())
