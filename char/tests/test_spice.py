import pytest

import spice
from spice import RunError

CONTROL = """.control
set num_threads=1
run
quit
.endc
.end
"""
GOOD = """
  Measurements for Transient Analysis

delay_a             =  7.305455e-11 targ=  1.135555e-09 trig=  1.062500e-09
charge_a            =   -2.25707e-14 from=  1.00000e-10 to=  3.71000e-08
settled_a           =  3.000000e+00
Total analysis time (seconds) = 0.3
"""


def test_measures_read():
    values = spice.read_measures(GOOD, ["delay_a", "charge_a", "settled_a"])
    assert values == {"delay_a": 7.305455e-11, "charge_a": -2.25707e-14, "settled_a": 3.0}


def test_missing_measure_fails():
    with pytest.raises(RunError, match="no value for measure slew_a"):
        spice.read_measures(GOOD, ["delay_a", "slew_a"])


def test_failed_measure_fails():
    log = GOOD + "Error: measure  slew_a  trig(TRIG) : out of interval\n .meas tran slew_a ... failed!\n"
    with pytest.raises(RunError, match="out of interval"):
        spice.read_measures(log, ["delay_a"])


def test_garbled_value_fails():
    with pytest.raises(RunError, match="not a number"):
        spice.read_measures("delay_a = 7.3e-1x1\n", ["delay_a"])


def test_value_printed_twice_fails():
    with pytest.raises(RunError, match="printed twice"):
        spice.read_measures(GOOD + GOOD, ["delay_a"])


def test_template_value_missing_fails():
    with pytest.raises(RunError, match="no value for"):
        spice.fill("leakage.sp", {"cell": "HVINV_X1"})


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(RunError, match="there is no netlist"):
        spice.subckt_ports(tmp_path / "HVINV_X1.spice", "HVINV_X1")


def test_netlist_without_the_cell_fails(cases):
    with pytest.raises(RunError, match="has no .subckt HVTIE"):
        spice.subckt_ports(cases / "stuck" / "HVINV_X1.spice", "HVTIE")


def test_ports_with_continuation(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt CELL A B\n+ VDD VSS\nR1 A B 1k\n.ends\n")
    assert spice.subckt_ports(netlist, "CELL") == ["A", "B", "VDD", "VSS"]


def test_deck_whose_measure_fails(tmp_path):
    deck = f"""* a divider whose output never reaches the measured level
V1 in 0 pwl(0 0 1n 1)
R1 in out 1k
R2 out 0 1k
.tran 10p 2n
.meas tran t_out trig v(in) val=0.5 rise=1 targ v(out) val=0.8 rise=1
.meas tran v_end find v(out) at=1.5n
{CONTROL}"""
    with pytest.raises(RunError, match="t_out"):
        spice.run(deck, tmp_path / "run", ["t_out", "v_end"])


def test_deck_that_measures(tmp_path):
    deck = f"""* a divider at half its input
V1 in 0 1
R1 in out 1k
R2 out 0 1k
.tran 10p 1n
.meas tran v_end find v(out) at=0.5n
{CONTROL}"""
    values, seconds = spice.run(deck, tmp_path / "run", ["v_end"])
    assert values["v_end"] == pytest.approx(0.5, rel=1e-6)
    assert seconds >= 0
