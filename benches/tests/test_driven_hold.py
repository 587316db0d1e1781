import argparse
import dataclasses
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "char")]

import driven_hold  # noqa: E402
from common import SLEW_HIGH, SLEW_LOW, cells_from, constraint_from, corners_from, wave  # noqa: E402
from constraints import Search  # noqa: E402
from driven_hold import Bench, judge, outcome  # noqa: E402
from liberty_constraint import BenchError  # noqa: E402

TYP_LIB = ROOT / "lib/orvet_hv_typ_3p30V_25C.lib"
NETLISTS = ROOT / "build/extracted"
TYP = ROOT / "tests/cases/char/typ_header.spice"


# JUDGE AND OUTCOME
def measures(flops, q_before=0.0, low=3.2, high=3.3, t_q=(1.62e-9, 1.68e-9), t_last=20e-9):
    out = {"t_clock": 1.0e-9, "t_last": t_last}
    for k in range(1, flops + 1):
        out.update({f"q_before{k}": q_before, f"q_low{k}": low, f"q_high{k}": high, f"q_top{k}": high,
                    f"t_q{k}": t_q[k - 1]})
    return out


TIMES = (6.5, 8.5, 12.0, 16.0)


def test_judge_delays_from_the_clock():
    flops = judge(measures(2), TIMES, 3.3, 2)
    assert [inside for inside, _ in flops] == [True, True]
    assert [round(delay, 6) for _, delay in flops] == [0.62, 0.68]


def test_judge_limit_fails_the_slower_flop_in_either_order():
    assert [p for p, _ in judge(measures(2, t_q=(1.62e-9, 1.68e-9)), TIMES, 3.3, 2, [0.65, 0.65])] == [True, False]
    assert [p for p, _ in judge(measures(2, t_q=(1.68e-9, 1.62e-9)), TIMES, 3.3, 2, [0.65, 0.65])] == [False, True]


def test_judge_q_not_rising():
    flops = judge(measures(1, low=0.0, high=0.1, t_q=(-1,)), TIMES, 3.3, 1, [0.7])
    assert flops == [(False, None)]


def test_judge_q_not_stored_before_the_edge():
    with pytest.raises(BenchError, match="not 0"):
        judge(measures(1, q_before=1.0), TIMES, 3.3, 1)


def test_judge_run_ended_early_inside_its_band():
    with pytest.raises(BenchError, match="ended"):
        judge(measures(1, t_last=10e-9), TIMES, 3.3, 1)


def test_outcome_greatest_margin_in_either_order():
    limits, references = [1.1, 1.1], [1.0, 1.0]
    slow, fast = (True, 1.08), (True, 1.02)
    for flops in ([slow, fast], [fast, slow]):
        passes, margin = outcome(flops, limits, references)
        assert passes
        assert margin == pytest.approx(math.log(0.08 / 0.1))


def test_outcome_one_flop_failing():
    passes, margin = outcome([(True, 1.02), (False, 1.15)], [1.1, 1.1], [1.0, 1.0])
    assert not passes
    assert margin == pytest.approx(math.log(0.15 / 0.1))


def test_outcome_no_margin_where_a_flop_has_none():
    assert outcome([(True, 1.02), (False, None)], [1.1, 1.1], [1.0, 1.0]) == (False, None)


# LIBERTY
# MAIN
def arguments(tmp_path, **changes):
    values = {"cell": "HVDFFR", "netlist": str(NETLISTS / "HVDFFR.spice"), "driver": "HVINV_X1",
              "driver_netlist": str(NETLISTS / "HVINV_X1.spice"), "header": str(TYP), "corner": "typ_3p30V_25C",
              "vdd": 3.3, "lib": str(TYP_LIB), "work": str(tmp_path / "work"), "flops": 1, "gap_ns": 2.0,
              "tmax_ns": 0.05}
    values.update(changes)
    return values


def command_line(values):
    out = []
    for key, value in values.items():
        out += [f"--{key.replace('_', '-')}", str(value)]
    return out


def test_main_missing_netlist(tmp_path, capsys):
    values = arguments(tmp_path, netlist=str(tmp_path / "none.spice"))
    assert driven_hold.main(command_line(values)) == 1
    assert "no file" in capsys.readouterr().err


def test_main_driver_not_an_inverter(tmp_path, capsys):
    values = arguments(tmp_path, driver="HVMAJ3", driver_netlist=str(NETLISTS / "HVMAJ3.spice"))
    assert driven_hold.main(command_line(values)) == 1
    assert "not an inverter" in capsys.readouterr().err


# THE SEARCH AGAINST THE CHARACTERISER
class RampBench(Bench):
    """The bench with each driver replaced by a straight ramp of RAMP_NS at its output, as the
    characteriser drives a pin."""
    RAMP_NS = 0.15

    def deck(self, value):
        text = super().deck(value)
        lines = text.splitlines()
        drivers = [line for line in lines if line.startswith(("Xclock ", "Xdata"))]
        assert len(drivers) == 2
        clock, data = self.pin_waves(value, self.RAMP_NS / (SLEW_HIGH - SLEW_LOW))
        text = text.replace(drivers[0], f"Vclock_pin p_clock 0 pwl({wave(clock)})")
        return text.replace(drivers[1], f"Vdata_pin p_data1 0 pwl({wave(data)})")


def test_search_matches_the_characteriser_with_ramps(tmp_path):
    """HVDFFR's hold of D falling at typ with both pins on 0.15 ns ramps: the bench's search, with its
    drivers replaced by the ramps, against the characteriser's search at that point."""
    bench = RampBench(argparse.Namespace(**arguments(tmp_path)))
    _, _, best, _ = driven_hold.run_bench(bench)
    hold = (best["t_data"] - best["t_clock"]) * 1e12

    _, cells = cells_from(ROOT / "char/cells.toml", ["HVDFFR"])
    settings = dataclasses.replace(constraint_from(ROOT / "char/cells.toml"), slew_ns=[RampBench.RAMP_NS],
                                   hold_slew_ns=[])
    corner = corners_from(ROOT / "signoff/orvet_core.limits.toml", ["typ_3p30V_25C"])[0]
    search = Search(("hold", corner.name, "HVDFFR", "fall"), cells[0], corner, NETLISTS / "HVDFFR.spice", settings,
                    "hold", 0, [(0, 0)], tmp_path / "char")
    found, _ = search.run()
    assert hold == pytest.approx(found[(0, 0)][0] * 1e3, abs=0.5)
