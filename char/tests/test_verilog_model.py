import shutil
import subprocess
import tomllib

import pytest
from liberty.parser import parse_liberty

import specify
from liberty_file import LibertyError, cell_of, text_of

OUTPUTS = {"HVDLAT": ["Q"], "HVDFFR": ["Q", "Q_N"], "HVTMRDFF": ["Q"]}
PORTS = {"HVDLAT": ["D", "GATE"], "HVDFFR": ["CLK", "D", "RESET_B"], "HVTMRDFF": ["CLK", "D", "RESET_B"]}
START = {"HVDLAT": "GATE = 1;", "HVDFFR": "#1 CLK = 1; #1 CLK = 0;", "HVTMRDFF": "#1 CLK = 1; #1 CLK = 0;"}
CLOSE = {"HVDLAT": "GATE = 0", "HVDFFR": "CLK = 1", "HVTMRDFF": "CLK = 1"}
ICARUS = ("Timing checks are not supported. Delayed reference and data signals become copies of the "
          "original reference and data signals.")


@pytest.fixture(scope="module")
def setups(root):
    """setups(cell, D edge): setup in ns, from the committed typical Liberty at the point of the specify block;
    a cell that the Liberty lacks fails the test."""
    library = parse_liberty((root / "lib" / "orvet_hv_typ_3p30V_25C.lib").read_text())
    point = specify.constraint_transitions(tomllib.loads((root / "char" / "cells.toml").read_text())["constraint"])

    def setup(cell, edge):
        try:
            group = cell_of(library, cell)
        except LibertyError as problem:
            pytest.fail(f"{problem}: make lib-cells CELLS={cell}")
        for timing in group.get_group("pin", "D").get_groups("timing"):
            if text_of(timing["timing_type"]).startswith("setup"):
                return specify.constraint_entry(timing, f"{edge}_constraint", point)[0]
        pytest.fail(f"{cell} has no setup of D")
    return setup


def compile_models(tmp_path, models):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp must be on PATH")
    return subprocess.run(["iverilog", "-gspecify", "-o", str(tmp_path / "bench.vvp")] + [str(model) for model in models],
                          capture_output=True, text=True)


def simulate(root, tmp_path, cell, steps):
    """The outputs of the committed model of cell, printed 2 ns after steps."""
    ports = ", ".join(f".{pin}({pin})" for pin in OUTPUTS[cell] + PORTS[cell])
    # 100 fs resolution in the testbench keeps the 0.1 ps steps of the Liberty constraints
    (tmp_path / "bench.v").write_text(f"""`timescale 1ns/100fs
module bench;
	reg CLK = 0, D = 0, GATE = 0, RESET_B = 1;
	wire {", ".join(OUTPUTS[cell])};
	{cell} dut ({ports});
	initial begin
		{steps}
		#2 $display("%b", {{{", ".join(OUTPUTS[cell])}}});
	end
endmodule
""")
    compiled = compile_models(tmp_path, [root / "cells" / cell / f"{cell}.v", tmp_path / "bench.v"])
    if compiled.returncode:
        pytest.fail(f"iverilog: {compiled.stderr}")
    run = subprocess.run(["vvp", "-n", str(tmp_path / "bench.vvp")], capture_output=True, text=True)
    if run.returncode:
        pytest.fail(f"vvp: {run.stderr}")
    return run.stdout.split()[-1]


def capture(cell, value, setup):
    """Steps that store !value, then change D to value setup ns before the closing edge (after it when
    setup is negative), and 1 ns after that edge change D back."""
    change, close = f"D = {value}", CLOSE[cell]
    first, second = (change, close) if setup >= 0 else (close, change)
    return f"D = {1 - value}; {START[cell]} #1 {first}; #{abs(setup)} {second}; #1 D = {1 - value};"


def stored(cell, value):
    return f"{value}{1 - value}"[:len(OUTPUTS[cell])]


@pytest.mark.parametrize("cell, edge", [("HVDFFR", "rise"), ("HVDFFR", "fall"), ("HVTMRDFF", "rise"),
                                        ("HVTMRDFF", "fall"), ("HVDLAT", "fall")])
def test_capture_at_the_liberty_setup(root, tmp_path, setups, cell, edge):
    value = int(edge == "rise")
    assert setups(cell, edge) > 0
    assert simulate(root, tmp_path, cell, capture(cell, value, setups(cell, edge))) == stored(cell, value)


# Only a wrong Q is the expected failure, so a failed build or a setup that is no longer negative fails.
@pytest.mark.xfail(strict=True, raises=AssertionError, reason=f"iverilog -gspecify: {ICARUS}")
def test_latch_captures_at_its_negative_setup(root, tmp_path, setups):
    if setups("HVDLAT", "rise") >= 0:
        pytest.fail(f"the setup of D rising in HVDLAT is {setups('HVDLAT', 'rise')} ns, not negative")
    assert simulate(root, tmp_path, "HVDLAT", capture("HVDLAT", 1, setups("HVDLAT", "rise"))) == "1"


@pytest.mark.parametrize("cell", OUTPUTS)
def test_notifier_change_gives_x(root, tmp_path, cell):
    """iverilog runs no timing checks, so the testbench changes the notifier by a hierarchical
    assignment, as a timing check does on a violation. Q (and Q_N) must become x."""
    steps = capture(cell, 1, 1.0)
    assert simulate(root, tmp_path, cell, steps) == stored(cell, 1)
    assert simulate(root, tmp_path, cell, steps + " #1 dut.notifier = 1;") == "x" * len(OUTPUTS[cell])


@pytest.mark.parametrize("cell", ["HVDFFR", "HVTMRDFF"])
def test_clear_holds_q_at_0(root, tmp_path, cell):
    """1 is stored, RESET_B falls and stays low, and a clock edge with D = 1 leaves Q at 0."""
    steps = capture(cell, 1, 1.0) + " #1 RESET_B = 0; #1 D = 1; #1 CLK = 0; #1 CLK = 1;"
    assert simulate(root, tmp_path, cell, steps) == stored(cell, 0)


def test_flop_models_compile_together(root, tmp_path):
    """HVDFFR and HVTMRDFF share orvet_dff_r, defined once under its guard. iverilog only warns of a second
    definition, so the test reads its warnings, and without the guard the warning must come."""
    models = [root / "cells" / cell / f"{cell}.v" for cell in ("HVDFFR", "HVTMRDFF")]
    compiled = compile_models(tmp_path, models)
    assert compiled.returncode == 0 and "already exists" not in compiled.stderr
    unguarded = tmp_path / "HVTMRDFF.v"
    unguarded.write_text(models[1].read_text().replace("ORVET_DFF_R", "ORVET_NONE"))
    assert "UDP primitive already exists" in compile_models(tmp_path, [models[0], unguarded]).stderr
