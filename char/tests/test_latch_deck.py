import string

import pytest
from liberty.parser import parse_liberty

import spice
from liberty_file import text_of

VDD = 3.3
MARGIN_NS = 0.002    # each way from the Liberty value


@pytest.fixture(scope="module")
def constraints(root):
    """setup and hold of HVDLAT's D at the first entry (GATE and D at 0.04 ns) of the committed typical Liberty."""
    library = parse_liberty((root / "lib" / "orvet_hv_typ_3p30V_25C.lib").read_text())
    cells = [group for group in library.get_groups("cell") if text_of(group.args[0]) == "HVDLAT"]
    if len(cells) != 1:
        pytest.fail("lib/orvet_hv_typ_3p30V_25C.lib has no cell HVDLAT")
    found = {}
    for timing in cells[0].get_group("pin", "D").get_groups("timing"):
        kind = text_of(timing["timing_type"]).split("_")[0]
        for edge, new in (("rise", 1), ("fall", 0)):
            found[(kind, new)] = float(timing.get_group(f"{edge}_constraint").get_array("values")[0][0])
    return found


@pytest.fixture(scope="module")
def netlist(extracted):
    return extracted("HVDLAT")


def kept(cases, tmp_path, netlist, check, new, value):
    """Whether Q ends at NEW (setup) or stays at the old level (hold), within 10% of VDD, with D moving
    VALUE ns before (setup) or after (hold) GATE falls."""
    old = 1 - new
    data_mid = 5 - value if check == "setup" else 5 + value
    deck = string.Template((cases / "hvdlat_setup_hold.sp").read_text()).substitute(
        netlist=netlist, old=old * VDD, new=new * VDD, data_mid=f"{data_mid:.4f}",
        data_start=f"{data_mid - 0.025:.4f}", data_end=f"{data_mid + 0.025:.4f}",
        judge_from="8" if check == "setup" else "4.9")
    measures, _ = spice.run(deck, tmp_path / f"{check}_{new}_{value:.4f}", ["q_before", "q_low", "q_high"])
    assert abs(measures["q_before"] - old * VDD) < 0.1 * VDD, "the latch did not hold the old value first"
    level = new if check == "setup" else old
    return (level - 0.1) * VDD <= measures["q_low"] and measures["q_high"] <= (level + 0.1) * VDD


# The setup of D rising is limited by D-to-Q push-out, not by the value kept, at this entry: it is
# judged by char/tests/test_pushout_deck.py.
@pytest.mark.parametrize("check, new", [("setup", 0), ("hold", 1), ("hold", 0)])
def test_constraint_holds_in_a_deck_of_its_own(cases, tmp_path, netlist, constraints, check, new):
    value = constraints[(check, new)]
    assert kept(cases, tmp_path, netlist, check, new, value + MARGIN_NS)
    assert not kept(cases, tmp_path, netlist, check, new, value - MARGIN_NS)
