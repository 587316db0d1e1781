import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "char")]

import write_sweep  # noqa: E402
from write_sweep import SweepError  # noqa: E402

CORNERS = ["typ_3p30V_25C", "slow_3p00V_125C"]
VDD = {"typ_3p30V_25C": 3.3, "slow_3p00V_125C": 3.0}
# hv_strength.sp's figures at each corner, rounded
STRENGTHS = {
    "typ_3p30V_25C": {"idsat_n": 534e-6, "idsat_p": 252e-6, "vth_n": 0.618, "vth_p": 0.632,
                      "idhalf_n": 491e-6, "idhalf_p": 216e-6, "weight": 0.4197},
    "slow_3p00V_125C": {"idsat_n": 344e-6, "idsat_p": 147e-6, "vth_n": 0.629, "vth_p": 0.608,
                        "idhalf_n": 309e-6, "idhalf_p": 124e-6, "weight": 0.3807},
}


@pytest.fixture(scope="module")
def devices():
    return write_sweep.circuit_devices(write_sweep.CIRCUIT.read_text())


def widened(devices, name, factor=2.0):
    wider = dict(devices)
    kind, width, length = wider[name]
    wider[name] = (kind, width * factor, length)
    return wider


# LEAST AND LIMIT
@pytest.mark.parametrize("swept", [
    {("typ_3p30V_25C", 0): 1.745, ("slow_3p00V_125C", 1): 1.332},
    {("slow_3p00V_125C", 1): 1.332, ("typ_3p30V_25C", 0): 1.745},
])
def test_least_whatever_the_order(swept):
    assert write_sweep.least(swept) == ("slow_3p00V_125C", 1)
    assert write_sweep.limit_of(swept, 1.5) == (("slow_3p00V_125C", 1), 0.888)


def test_limit_rounds_down():
    # 1.3329 / 1.5 = 0.88860, which would round up to 0.889
    assert write_sweep.limit_of({("typ_3p30V_25C", 0): 1.3329}, 1.5)[1] == 0.888


def test_least_of_nothing_fails():
    with pytest.raises(SweepError):
        write_sweep.least({})


# BISECTION
def test_bisect_brackets_the_threshold():
    low, high = write_sweep.bisect(lambda ratio: ratio <= 1.234, 0.4, 4.0, 10)
    assert low <= 1.234 < high
    assert high / low == pytest.approx(10 ** (1 / 2 ** 10))


def test_bisect_low_end_that_does_not_write():
    with pytest.raises(SweepError, match="low end"):
        write_sweep.bisect(lambda ratio: False, 0.4, 4.0, 10)


def test_bisect_high_end_that_writes():
    with pytest.raises(SweepError, match="high end"):
        write_sweep.bisect(lambda ratio: True, 0.4, 4.0, 10)


# MAIN
def fake_strength(corner, folder):
    Path(folder).mkdir(parents=True, exist_ok=True)
    return dict(STRENGTHS[corner.name]), 0.1


def fake_writes(wrote):
    """A write_run that writes where WROTE(corner name, value, ratio) holds, in 0.5 ns."""
    def write_run(corner, value, ratio, window, circuit_text, folder):
        Path(folder).mkdir(parents=True, exist_ok=True)
        done = wrote(corner.name, value, ratio)
        return done, 0.5 if done else None, 0.1
    return write_run


@pytest.fixture
def outputs(tmp_path):
    """The sweep's arguments, with a stale limits file and SVG in place."""
    out, curve = tmp_path / "qa_limits.tcl", tmp_path / "write_sweep.svg"
    out.write_text("set ratio_limit 9.999\n")
    curve.write_text("<svg/>\n")
    argv = ["--limits", str(ROOT / "signoff/orvet.limits.toml"), "--work", str(tmp_path / "work"),
            "--out", str(out), "--curve", str(curve), "--jobs", "2"]
    for corner in CORNERS:
        argv += ["--corner", corner]
    return argv, out, curve


@pytest.mark.parametrize("wrote", [lambda name, value, ratio: False, lambda name, value, ratio: True],
                         ids=["never-writes", "always-writes"])
def test_main_bracket_failure_writes_nothing(monkeypatch, outputs, wrote):
    argv, out, curve = outputs
    monkeypatch.setattr(write_sweep, "strength_run", fake_strength)
    monkeypatch.setattr(write_sweep, "write_run", fake_writes(wrote))
    assert write_sweep.main(argv) == 1
    assert not out.exists()
    assert not curve.exists()


def test_main_clean_threshold_writes_both(monkeypatch, outputs, devices):
    argv, out, curve = outputs
    # Each threshold is put at the hand figure so that the hand check passes. QA's reading of the test
    # circuit is not faked.
    thresholds = {(name, value): write_sweep.hand_ratio(devices, value, STRENGTHS[name], VDD[name])[0]
                  for name in CORNERS for value in (0, 1)}
    monkeypatch.setattr(write_sweep, "strength_run", fake_strength)
    monkeypatch.setattr(write_sweep, "write_run",
                        fake_writes(lambda name, value, ratio: ratio <= thresholds[(name, value)]))
    assert write_sweep.main(argv) == 0

    swept = {key: write_sweep.bisect(lambda ratio: ratio <= threshold, *write_sweep.BRACKET, write_sweep.STEPS)[0]
             for key, threshold in thresholds.items()}
    _, limit = write_sweep.limit_of(swept, write_sweep.MARGIN)
    text = out.read_text()
    assert f"set ratio_limit {limit:.3f}\n" in text
    assert "set pmos_weight {typ_3p30V_25C 0.4197 slow_3p00V_125C 0.3807}\n" in text
    assert curve.read_text().startswith("<svg")
    result = subprocess.run(["tclsh", str(ROOT / "qa/qa.tcl"), "-limits", str(out),
                             str(ROOT / "tests/cases/qa/latch_tg.spice"), "T"], capture_output=True, text=True)
    assert result.returncode in (0, 1), result.stdout + result.stderr


# READERS
def test_circuit_unknown_model():
    text = write_sweep.CIRCUIT.read_text().replace("XND dn D VSS VSS sg13_hv_nmos", "XND dn D VSS VSS sg13_lv_nmos")
    with pytest.raises(SweepError, match="unknown model"):
        write_sweep.circuit_devices(text)


def test_circuit_missing_device():
    text = "\n".join(line for line in write_sweep.CIRCUIT.read_text().splitlines() if not line.startswith("XPW"))
    with pytest.raises(SweepError, match="no device XPW"):
        write_sweep.circuit_devices(text)


@pytest.mark.parametrize("text", [
    "0 0 0 0\n1e-9 3.3 1e-9 x\n",
    "0 0 0 0\n1e-9 3.3 1e-9\n",
    "0 0 0 0\n1e-9 3.3 2e-9 0\n",
    "0 0 0 0\n",
    "",
], ids=["not-a-number", "three-columns", "times-differ", "one-row", "empty"])
def test_read_trace_garbled(tmp_path, text):
    path = tmp_path / "trace.txt"
    path.write_text(text)
    with pytest.raises(SweepError):
        write_sweep.read_trace(path)


def test_read_trace(tmp_path):
    path = tmp_path / "trace.txt"
    path.write_text(" 0.0  0.0  0.0  3.3\n 1e-9  3.3  1e-9  0.0\n")
    assert write_sweep.read_trace(path) == ([0.0, 1e-9], [0.0, 3.3], [3.3, 0.0])


def test_crossing():
    times = [0.0, 1.0, 2.0, 3.0]
    assert write_sweep.crossing(times, [0.0, 0.0, 2.0, 2.0], 1.0, 0.0) == pytest.approx(1.5)
    assert write_sweep.crossing(times, [2.0, 2.0, 0.0, 0.0], 1.0, 0.0) == pytest.approx(1.5)
    assert write_sweep.crossing(times, [0.0, 0.5, 0.5, 0.9], 1.0, 0.0) is None
    # rising near 0.5, falling near 1.5: only the fall lies after 1.0
    assert write_sweep.crossing(times, [0.0, 2.0, 0.0, 0.0], 1.0, 1.0) == pytest.approx(1.5)


# STRENGTH
@pytest.mark.parametrize("ratio", [0.6, 1.7])
@pytest.mark.parametrize("value", [0, 1])
def test_widths_and_ratio_inverse(devices, ratio, value):
    weight = STRENGTHS["slow_3p00V_125C"]["weight"]
    wfn, wfp = write_sweep.feedback_widths(devices, ratio, weight)
    assert write_sweep.ratio_of(devices, wfn, wfp, value, weight) == pytest.approx(ratio)


def test_forward_strength_of_the_test_circuit(devices):
    # XND, XNT of 1.68/0.45 in series; XPD, XPT of 3.36/0.40 in series
    assert write_sweep.forward_strength(devices, 0, 0.42) == pytest.approx(1.8667, abs=1e-4)
    assert write_sweep.forward_strength(devices, 1, 0.42) == pytest.approx(0.42 * 4.2)


def test_series():
    assert write_sweep.series(2.0, 4.0) == pytest.approx(4 / 3)


# HAND FIGURE
@pytest.mark.parametrize("value, counted, uncounted", [(0, ("XND", "XNT"), "XPT"), (1, ("XPD", "XPT"), "XNT")])
def test_hand_ratio_wider_forward_path(devices, value, counted, uncounted):
    strength = STRENGTHS["typ_3p30V_25C"]

    def ratio(circuit):
        return write_sweep.hand_ratio(circuit, value, strength, 3.3)[0]

    def overcome(circuit):
        return ratio(circuit) * write_sweep.forward_strength(circuit, value, strength["weight"])

    base = ratio(devices)
    # a wider device of the write's path overcomes a stronger feedback
    for name in counted + (uncounted,):
        assert overcome(widened(devices, name)) > overcome(devices) * 1.05
    # a wider gate device of the other type is left out of the forward strength, so the ratio rises
    assert ratio(widened(devices, uncounted)) > base * 1.05
    # every forward device twice as wide: the same ratio
    everything = devices
    for name in ("XND", "XNT", "XPD", "XPT"):
        everything = widened(everything, name)
    assert ratio(everything) == pytest.approx(base)
    assert math.isfinite(base) and 0.4 < base < 4.0


# QA'S READING
@pytest.mark.parametrize("stdout", ["ratio x typ 0.5\n", "ratio x typ 0.5 one\n", "# ratio x typ 0.5 0.5\n",
                                    "ratio xb typ 0.5 0.5\n"])
def test_qa_ratios_garbled(monkeypatch, stdout):
    monkeypatch.setattr(write_sweep.subprocess, "run",
                        lambda *args, **kwargs: subprocess.CompletedProcess(args, 0, stdout, ""))
    with pytest.raises(SweepError):
        write_sweep.qa_ratios("probe.spice", {"typ": 0.42})


def test_qa_ratios_read(monkeypatch):
    monkeypatch.setattr(write_sweep.subprocess, "run",
                        lambda *args, **kwargs: subprocess.CompletedProcess(args, 0, "ratio x typ 0.25 0.75\n", ""))
    assert write_sweep.qa_ratios("probe.spice", {"typ": 0.42}) == {("typ", 0): 0.25, ("typ", 1): 0.75}
