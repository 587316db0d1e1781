import string

import pytest
from liberty.parser import parse_liberty

import spice
from liberty_file import text_of

VDD = 3.0
REFERENCE_NS = 2.1      # D 2 ns plus both ramps before the clock edge
STEP_NS = 0.002
NOISE_NS = 0.001        # model noise on the delay
PUSHOUT = 1.1

# cell: deck, related pin, timing type
CELLS = {
    "HVDFFR": ("hvdffr_setup_pushout.sp", "CLK", "setup_rising"),
    "HVDLAT": ("hvdlat_setup_pushout.sp", "GATE", "setup_falling"),
}


def liberty_setup(root, cell, related, kind):
    """Setup of D rising at the first entry (both transitions 0.04 ns) of the committed slow Liberty."""
    library = parse_liberty((root / "lib" / "orvet_hv_slow_3p00V_125C.lib").read_text())
    cells = [group for group in library.get_groups("cell") if text_of(group.args[0]) == cell]
    assert len(cells) == 1, f"the slow Liberty has {len(cells)} cells {cell}"
    timing = [group for group in cells[0].get_group("pin", "D").get_groups("timing")
              if text_of(group["related_pin"]) == related and text_of(group["timing_type"]) == kind]
    assert len(timing) == 1, f"{cell} pin D has {len(timing)} {kind} groups on {related}"
    return float(timing[0].get_group("rise_constraint").get_array("values")[0][0])


def captured_delay(template, netlist, folder, setup):
    """The delay in ns with D rising SETUP ns before the clock edge, or None when Q does not end high."""
    deck = template.substitute(netlist=netlist, setup=f"{setup:.6f}")
    measures, _ = spice.run(deck, folder, ["q_before", "q_low", "delay"])
    assert abs(measures["q_before"]) < 0.1 * VDD, "Q was not 0 before D rose"
    if measures["delay"] < 0 or measures["q_low"] < 0.9 * VDD:
        return None
    return measures["delay"] * 1e9


@pytest.mark.parametrize("cell", sorted(CELLS))
def test_setup_is_ten_percent_pushout(root, extracted, cases, tmp_path, cell):
    deck, related, kind = CELLS[cell]
    setup = liberty_setup(root, cell, related, kind)
    template = string.Template((cases / deck).read_text())
    netlist = extracted(cell)

    reference = captured_delay(template, netlist, tmp_path / "reference", REFERENCE_NS)
    at_setup = captured_delay(template, netlist, tmp_path / "setup", setup)
    short = captured_delay(template, netlist, tmp_path / "short", setup - STEP_NS)

    assert reference is not None, "the reference did not capture 1"
    limit = PUSHOUT * reference
    assert at_setup is not None, f"1 not captured at the setup {setup} ns"
    assert at_setup <= limit + NOISE_NS, f"delay {at_setup:.4f} ns at the setup {setup} ns, limit {limit:.4f} ns"
    assert short is None or short > limit, \
        f"delay {short:.4f} ns at {setup - STEP_NS:.4f} ns, within {limit:.4f} ns"
