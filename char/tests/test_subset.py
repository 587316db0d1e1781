import pytest
from liberty.parser import parse_liberty

import subset
from liberty_file import LibertyError, text_of

LIBRARY = """library (small) {
  time_unit : "1ns";
  cell (A) {
    area : 1.0;
  }
  cell (B) {
    area : 2.0;
  }
  cell (C) {
    area : 3.0;
  }
}
"""


def cells(text):
    return [text_of(group.args[0]) for group in parse_liberty(text).get_groups("cell")]


def test_keeps_the_named_cells_in_the_library_order():
    assert cells(subset.subset(LIBRARY, ["C", "A"])) == ["A", "C"]


def test_keeps_the_header():
    assert parse_liberty(subset.subset(LIBRARY, ["B"]))["time_unit"] is not None


def test_every_cell_named_is_the_same_text():
    assert subset.subset(LIBRARY, ["A", "B", "C"]) == str(parse_liberty(LIBRARY)) + "\n"


def test_a_cell_the_library_lacks_fails():
    with pytest.raises(LibertyError, match="0 cells D"):
        subset.subset(LIBRARY, ["A", "D"])


def test_a_cell_twice_in_the_library_fails():
    twice = LIBRARY.replace("cell (C)", "cell (A)")
    with pytest.raises(LibertyError, match="2 cells A"):
        subset.subset(twice, ["A"])


def test_garbled_liberty_fails():
    with pytest.raises(LibertyError, match="cannot read"):
        subset.subset(LIBRARY.replace("cell (B) {", "cell (B) {{"), ["A"])


def test_command_fails_on_a_missing_file(tmp_path, capsys):
    assert subset.main([str(tmp_path / "none.lib"), str(tmp_path / "out.lib"), "A"]) == 1
    assert not (tmp_path / "out.lib").exists()
    assert "none.lib" in capsys.readouterr().err


def test_committed_library_less_hvtmrdff(root):
    text = (root / "lib" / "orvet_hv_typ_3p30V_25C.lib").read_text()
    names = [name for name in cells(text) if name != "HVTMRDFF"]
    out = subset.subset(text, names)
    assert cells(out) == names
    assert "HVTMRDFF" not in out
