import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "char")]

from liberty_constraint import BenchError, constraint_at, cover  # noqa: E402

TYP_LIB = ROOT / "lib/orvet_hv_typ_3p30V_25C.lib"


def hold(path, related_slew, constrained_slew, cell="HVTMRDFF"):
    return constraint_at(path, cell, "D", "CLK", "hold_rising", "fall", related_slew, constrained_slew)


def related_index(path):
    """index_1 (related_pin_transition) of HVTMRDFF's hold_rising fall_constraint table."""
    text = Path(path).read_text()
    kind = text.index("timing_type : hold_rising;", text.index("cell (HVTMRDFF)"))
    table = text.index("fall_constraint (", kind)
    return [float(word) for word in re.compile(r'index_1 \(\s*\\?\s*"([^"]*)"').search(text, table).group(1).split(",")]


# COVER
def test_cover_five_percent_either_side():
    assert cover(100.0, 95.01) > 0
    assert cover(100.0, 94.99) < 0


def test_cover_two_ps_either_side():
    assert cover(20.0, 18.01) > 0
    assert cover(20.0, 17.99) < 0


def test_cover_negative_constraint():
    assert cover(-100.0, -104.99) > 0
    assert cover(-100.0, -105.01) < 0


def test_cover_liberty_over_the_simulated():
    assert cover(20.0, 30.0) == pytest.approx(12.0)


# THE LIBERTY
def test_liberty_at_grid_points_in_index_order():
    # hold_rising fall_constraint of HVTMRDFF's D: related (CLK) transition first
    assert hold(TYP_LIB, 0.5, 0.04) > 50 > 0 > hold(TYP_LIB, 0.04, 0.5)


def test_liberty_midway_is_the_mean():
    first, second = related_index(TYP_LIB)[-2:]
    ends = [hold(TYP_LIB, slew, 0.04) for slew in (first, second)]
    assert hold(TYP_LIB, (first + second) / 2, 0.04) == pytest.approx(sum(ends) / 2)


def test_liberty_latch_against_its_enable_falling():
    rise = constraint_at(TYP_LIB, "HVDLAT", "D", "GATE", "hold_falling", "rise", 0.5, 0.04)
    fall = constraint_at(TYP_LIB, "HVDLAT", "D", "GATE", "hold_falling", "fall", 0.5, 0.04)
    assert rise > 50 and fall > 50 and rise != fall


def test_liberty_outside_the_table():
    with pytest.raises(BenchError, match="outside"):
        hold(TYP_LIB, 5.0, 0.04)


def test_liberty_cell_without_the_check():
    with pytest.raises(BenchError, match="hold_rising"):
        constraint_at(TYP_LIB, "HVINV_X1", "A", "CLK", "hold_rising", "fall", 0.1, 0.1)


def test_liberty_check_without_its_table(tmp_path):
    text = TYP_LIB.read_text()
    cell = text.index("cell (HVTMRDFF)")
    kind = text.index("timing_type : hold_rising;", cell)
    table = re.compile(r"fall_constraint \((\w+)\)").search(text, kind)
    path = tmp_path / "no_fall.lib"
    path.write_text(text[:table.start()] + f"fall_transition ({table.group(1)})" + text[table.end():])
    with pytest.raises(BenchError, match="hold_rising has 0 fall_constraint tables"):
        hold(path, 0.1, 0.1)


def test_liberty_missing(tmp_path):
    with pytest.raises(BenchError, match="no Liberty"):
        hold(tmp_path / "none.lib", 0.1, 0.1)


def test_liberty_garbled(tmp_path):
    path = tmp_path / "garbled.lib"
    path.write_text(TYP_LIB.read_text()[:5000])
    with pytest.raises(BenchError):
        hold(path, 0.1, 0.1)
