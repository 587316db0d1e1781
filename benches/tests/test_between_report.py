import dataclasses
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "char")]

import between_report  # noqa: E402
from between_report import holds_of, midpoints, points_of, row_line  # noqa: E402
from common import cells_from, constraint_from  # noqa: E402
from liberty_constraint import BenchError  # noqa: E402

CELLS = ROOT / "char/cells.toml"


def cell(name):
    return cells_from(CELLS, [name])[1][0]


def test_midpoints():
    assert midpoints([0.04, 0.5, 4.0]) == [0.27, 2.25]


def test_points_between_every_pair():
    settings = dataclasses.replace(constraint_from(CELLS), slew_ns=[0.04, 0.5, 4.0],
                                   hold_slew_ns=[0.04, 0.2, 0.5, 1.0, 1.5, 2.0, 3.0, 4.0])
    points = [value for point in points_of(settings) for value in point]
    middles = [0.12, 0.35, 0.75, 1.25, 1.75, 2.5, 3.5]
    assert points == pytest.approx([value for column in (0.04, 0.5, 4.0) for middle in middles
                                    for value in (middle, column)] +
                                   [0.5, 0.27, 0.5, 2.25, 2.0, 0.27, 2.0, 2.25, 4.0, 0.27, 4.0, 2.25] +
                                   [value for middle in middles for value in (middle, 0.11)])


def test_points_without_hold_points_fail():
    with pytest.raises(BenchError, match="no hold_slew_ns"):
        points_of(dataclasses.replace(constraint_from(CELLS), hold_slew_ns=[]))


def test_points_on_too_few_hold_points_fail():
    with pytest.raises(BenchError, match="hold_slew_ns lacks 2 ns"):
        points_of(dataclasses.replace(constraint_from(CELLS), hold_slew_ns=[0.04, 0.2, 0.5, 1.0, 1.5, 4.0]))


def test_holds_of_each_kind_of_cell():
    assert holds_of(cell("HVDLAT")) == [("hold", "rise"), ("hold", "fall")]
    assert holds_of(cell("HVDFFR")) == [("hold", "rise"), ("hold", "fall"), ("removal", "rise")]
    assert holds_of(cell("HVINV_X1")) == []


@pytest.mark.parametrize("simulated, liberty, sign", [(100.0, 95.01, 1), (100.0, 94.99, -1)])
def test_row_cover_either_side_of_the_limit(simulated, liberty, sign):
    line, margin = row_line("HVDFFR", "hold", "fall", "typ_3p30V_25C", (1.0, 0.04), simulated, liberty)
    assert margin * sign > 0
    assert line.startswith("| HVDFFR | hold fall | typ_3p30V_25C | 1 | 0.04 | 100.0 |")


def test_main_missing_liberty(tmp_path, capsys):
    arguments = ["--limits", str(ROOT / "signoff/orvet_core.limits.toml"), "--corner", "typ_3p30V_25C",
                 "--netlists", str(ROOT / "build/extracted"), "--lib-dir", str(tmp_path), "--work", str(tmp_path / "w")]
    assert between_report.main(arguments) == 1
    assert "no Liberty" in capsys.readouterr().err


def test_main_unknown_corner(tmp_path, capsys):
    arguments = ["--limits", str(ROOT / "signoff/orvet_core.limits.toml"), "--corner", "nokit_corner",
                 "--netlists", str(ROOT / "build/extracted"), "--lib-dir", str(ROOT / "lib"), "--work", str(tmp_path)]
    assert between_report.main(arguments) == 1
    assert "no corner nokit_corner" in capsys.readouterr().err
