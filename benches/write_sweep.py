#!/usr/bin/env python3
"""The write sweep: QA.RATIO's limit from ngspice runs of a jamb latch.

    write_sweep.py --limits signoff/orvet.limits.toml --corner typ_3p30V_25C --corner slow_3p00V_125C \\
        --work build/limits/work --out build/limits/qa_limits.tcl --curve build/limits/write_sweep.svg [--jobs N]

At each corner the hv PMOS weight is measured (benches/hv_strength.sp). Then for each corner and each
written value, the weak feedback inverter of tests/cases/write_sweep/jamb_latch.spice is sized for a
feedback-to-forward ratio, and the largest ratio that still writes within WINDOW_NS is found by
bisection over STEPS steps, after both ends of the bracket are simulated. The least of the four,
divided by MARGIN, is the limit. A run that fails, a bracket end that writes the wrong way, a hand
figure off the swept one by more than HAND_TOLERANCE, or QA reading other ratios from the test circuit
fails the sweep, and no limits file is written.
"""

import argparse
import math
import string
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(ROOT / "char"))

import spice  # noqa: E402
from characterise import corners_from  # noqa: E402
from spice import RunError  # noqa: E402

CIRCUIT = ROOT / "tests/cases/write_sweep/jamb_latch.spice"
DECK = HERE / "write_sweep.sp"
STRENGTH_DECK = HERE / "hv_strength.sp"
STRENGTH_QA = ROOT / "qa/strength.tcl"

WINDOW_NS = 1.0           # GATE open, mid-swing to mid-swing of GP
MARGIN = 1.5              # limit = least swept ratio / MARGIN
BRACKET = (0.4, 4.0)      # ratios; the low end must write and the high end must not
STEPS = 10                # bisection steps on the ratio's logarithm: the bracket ends 0.2% apart
RAMP_NS = 0.1             # GP and GN, 0 to 100% of the swing
OPEN_NS = 0.5             # GP starts to rise
SETTLE_NS = 3.0           # after GATE has closed, before the stored value is read
TSTEP_NS = 0.002
LOAD_FF = 10.0            # on Q
BAND = 0.1                # a node holds a value while within this share of VDD of its rail
CURVE_WINDOW_NS = 10.0    # GATE open this long for the curve's runs
CURVE_RATIOS = [0.4, 0.6, 0.8, 1.0, 1.2, 1.4, 1.6, 1.8, 2.0, 2.2]
HAND_TOLERANCE = 0.1      # the hand figure within 10% of the swept ratio at HAND_POINT
HAND_POINT = ("typ_3p30V_25C", 0)
QA_TOLERANCE = 0.001      # QA's ratios of the test circuit against the sweep's, relative
L_NMOS_UM, L_PMOS_UM = 0.45, 0.40   # the library's lengths, at which the weight is measured


class SweepError(Exception):
    """A sweep that cannot give a limit."""


# STRENGTH
def series(*squares):
    """W/L of devices in series, as one device."""
    return 1.0 / sum(1.0 / s for s in squares)


def circuit_devices(text):
    """{name: (type, w_um, l_um)} of the test circuit's devices with a numeric width."""
    devices = {}
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("X") or len(words) < 6:
            continue
        model = words[5]
        if model not in ("sg13_hv_nmos", "sg13_hv_pmos"):
            raise SweepError(f"{CIRCUIT}: unknown model {model} in '{line}'")
        values = dict(word.split("=", 1) for word in words[6:] if "=" in word)
        try:
            l_um = float(values["l"].rstrip("u"))
            w_word = values["w"].rstrip("u")
            w_um = None if w_word.startswith("$") else float(w_word)
        except (KeyError, ValueError):
            raise SweepError(f"{CIRCUIT}: no W and L in um in '{line}'") from None
        devices[words[0]] = ("n" if model.endswith("nmos") else "p", w_um, l_um)
    for name in ("XND", "XNT", "XPD", "XPT", "XNW", "XPW", "XNF", "XPF"):
        if name not in devices:
            raise SweepError(f"{CIRCUIT}: no device {name}")
    return devices


def squares(devices, name):
    _, w, l = devices[name]
    return w / l


def forward_strength(devices, value, weight):
    """The forward path's strength as the rule takes it: the NMOS pair for a write of 0, the PMOS
    pair weighted for a write of 1."""
    if value == 0:
        return series(squares(devices, "XND"), squares(devices, "XNT"))
    return weight * series(squares(devices, "XPD"), squares(devices, "XPT"))


def feedback_widths(devices, ratio, weight):
    """Widths (um) of the weak feedback's NMOS and PMOS that make both writes' ratio RATIO."""
    wfp = ratio * forward_strength(devices, 0, weight) / weight * devices["XPW"][2]
    wfn = ratio * forward_strength(devices, 1, weight) * devices["XNW"][2]
    return wfn, wfp


def ratio_of(devices, wfn, wfp, value, weight):
    """The ratio of a weak feedback of widths WFN and WFP (um): its PMOS against the forward NMOS for a
    write of 0, its NMOS against the forward PMOS for a write of 1."""
    if value == 0:
        return weight * wfp / devices["XPW"][2] / forward_strength(devices, 0, weight)
    return wfn / devices["XNW"][2] / forward_strength(devices, 1, weight)


def filled_circuit(template, wfn, wfp):
    return string.Template(template).substitute(wfn=f"{wfn:.4f}", wfp=f"{wfp:.4f}")


# RUNS
def strength_run(corner, folder):
    """{idsat_n, idsat_p, vth_n, vth_p, weight} at CORNER; the weight is the PMOS current per square
    over the NMOS's (current per um of width times L)."""
    deck = string.Template(STRENGTH_DECK.read_text()).substitute(
        corner=corner.name, section=corner.section, temp=corner.temp, vdd=corner.vdd, half=corner.vdd / 2,
        ln=L_NMOS_UM, lp=L_PMOS_UM)
    values, seconds = spice.run(deck, folder, ["idsat_n", "idsat_p", "vth_n", "vth_p", "idhalf_n", "idhalf_p"])
    values["weight"] = (values["idsat_p"] * L_PMOS_UM) / (values["idsat_n"] * L_NMOS_UM)
    return values, seconds


def crossing(times, volts, level, after):
    """First time after AFTER at which VOLTS crosses LEVEL, linearly interpolated, or None."""
    for i in range(1, len(times)):
        if times[i] <= after:
            continue
        a, b = volts[i - 1] - level, volts[i] - level
        if a == 0:
            return times[i - 1]
        if a * b < 0 or b == 0:
            return times[i - 1] + (times[i] - times[i - 1]) * a / (a - b)
    return None


def read_trace(path):
    """Times and the two traces of an ngspice wrdata file of v(gp) and v(xb) (columns: time, gp, time, xb)."""
    times, gp, xb = [], [], []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise SweepError(f"{path}:{number}: not a row of numbers: {line!r}") from None
        if len(row) != 4 or row[0] != row[2]:
            raise SweepError(f"{path}:{number}: expected time, v(gp), time, v(xb): {line!r}")
        times.append(row[0])
        gp.append(row[1])
        xb.append(row[3])
    if len(times) < 2:
        raise SweepError(f"{path}: no trace")
    return times, gp, xb


def write_run(corner, value, ratio, window, circuit_text, folder):
    """One write: (wrote, write time in ns or None, CPU seconds). The write time runs from GP's
    mid-swing to xb's; wrote means x and xb hold the new value after GATE has closed."""
    vdd = corner.vdd
    folder = Path(folder)
    t_close_start = OPEN_NS + window
    t_stop = t_close_start + RAMP_NS + SETTLE_NS
    # the filled circuit lies beside the run folder, which spice.run empties
    circuit = folder.parent / f"{folder.name}.spice"
    circuit.parent.mkdir(parents=True, exist_ok=True)
    circuit.write_text(circuit_text)
    deck = string.Template(DECK.read_text()).substitute(
        value=value, ratio=f"{ratio:.5f}", corner=corner.name, window=window, section=corner.section,
        circuit=circuit.resolve(), temp=corner.temp, ramp=RAMP_NS, vdd=vdd,
        t_open=OPEN_NS + RAMP_NS / 2, t_close=t_close_start + RAMP_NS / 2,
        d=vdd if value == 0 else 0, t_open_start=OPEN_NS, t_open_end=OPEN_NS + RAMP_NS,
        t_close_start=t_close_start, t_close_end=t_close_start + RAMP_NS, load=LOAD_FF,
        x_start=vdd if value == 0 else 0, xb_start=0 if value == 0 else vdd,
        tstep=TSTEP_NS, t_stop=f"{t_stop:.4f}")
    values, seconds = spice.run(deck, folder, ["x_end", "xb_end"])
    x_end, xb_end = values["x_end"], values["xb_end"]
    x_new = 0.0 if value == 0 else vdd
    xb_new = vdd - x_new
    wrote = abs(x_end - x_new) < BAND * vdd and abs(xb_end - xb_new) < BAND * vdd
    held = abs(x_end - xb_new) < BAND * vdd and abs(xb_end - x_new) < BAND * vdd
    if not wrote and not held:
        raise SweepError(f"{folder}: x = {x_end:.3f} V and xb = {xb_end:.3f} V hold neither value")
    times, gp, xb = read_trace(folder / "trace.txt")
    t_gp = crossing(times, gp, vdd / 2, 0.0)
    if t_gp is None:
        raise SweepError(f"{folder}: GP never reaches mid-swing")
    t_xb = crossing(times, xb, vdd / 2, t_gp)
    if wrote and t_xb is None:
        raise SweepError(f"{folder}: the value was written, yet xb never crossed mid-swing")
    write_ns = None if t_xb is None else (t_xb - t_gp) * 1e9
    return wrote, write_ns, seconds


# SEARCH
def bisect(writes, low, high, steps):
    """Largest ratio that writes: both bracket ends first (LOW must write, HIGH must not), then STEPS
    halvings of the bracket in the ratio's logarithm. Returns the last ratio that wrote and the first
    that did not."""
    if not writes(low):
        raise SweepError(f"the bracket's low end {low:g} does not write")
    if writes(high):
        raise SweepError(f"the bracket's high end {high:g} writes")
    for _ in range(steps):
        middle = math.sqrt(low * high)
        if writes(middle):
            low = middle
        else:
            high = middle
    return low, high


def least(swept):
    """The (corner, value) whose swept ratio is least, from {(corner, value): ratio}."""
    if not swept:
        raise SweepError("no swept ratio")
    return min(swept, key=lambda key: (swept[key], key))


def limit_of(swept, margin):
    key = least(swept)
    # three decimals, rounded down, so that rounding never eases the limit
    return key, math.floor(swept[key] / margin * 1000) / 1000


# HAND FIGURE
def square_law(beta, size, vgs, vds, vt):
    """Square-law drain current of a device of SIZE squares, with vgs and vds as magnitudes."""
    overdrive = vgs - vt
    if overdrive <= 0 or vds <= 0:
        return 0.0
    if vds >= overdrive:
        return beta * size * overdrive ** 2 / 2
    return beta * size * (overdrive * vds - vds ** 2 / 2)


def root(function, low, high, steps=60):
    """A root of an increasing FUNCTION between LOW and HIGH, by bisection."""
    if function(low) > 0 or function(high) < 0:
        raise SweepError(f"no root between {low:g} and {high:g}")
    for _ in range(steps):
        middle = (low + high) / 2
        if function(middle) > 0:
            high = middle
        else:
            low = middle
    return (low + high) / 2


def hand_ratio(devices, value, strength, vdd, points=330):
    """The ratio under which the forward path wins at every voltage of x, by square-law currents.
    x is held at each of POINTS levels, xb follows it through the loop inverter (XNF, XPF), and the
    feedback's strength that just balances the forward path there is found; the least over x is the
    ratio at which the old state stops existing. The threshold voltages are the models' at |VGS| = VDD,
    |VDS| = VDD/2, and each type's gain is set so that its current there is the model's
    (benches/hv_strength.sp); the body effect is left out. Returns (ratio, x there, xb there)."""
    vtn, vtp, half = strength["vth_n"], strength["vth_p"], vdd / 2
    beta_n = strength["idhalf_n"] * L_NMOS_UM / ((vdd - vtn) * half - half ** 2 / 2)
    beta_p = strength["idhalf_p"] * L_PMOS_UM / ((vdd - vtp) * half - half ** 2 / 2)
    nf, pf = squares(devices, "XNF"), squares(devices, "XPF")
    nd, nt = squares(devices, "XND"), squares(devices, "XNT")
    pd, pt = squares(devices, "XPD"), squares(devices, "XPT")
    weight = strength["weight"]
    best = None
    for i in range(1, points):
        x = vdd * i / points
        # the loop inverter: its NMOS (gate x) and PMOS (gate x) carry one current
        xb = root(lambda xb: square_law(beta_n, nf, x, xb, vtn) - square_law(beta_p, pf, vdd - x, vdd - xb, vtp), 0.0, vdd)
        if value == 0:
            # XND from VSS to dn, then XNT (gate at VDD) beside XPT (gate at 0) from dn to x
            dn = root(lambda dn: square_law(beta_n, nd, vdd, dn, vtn) - square_law(beta_n, nt, vdd - dn, x - dn, vtn)
                      - square_law(beta_p, pt, x, x - dn, vtp), 0.0, x)
            forward = square_law(beta_n, nd, vdd, dn, vtn)
            per_square = square_law(beta_p, 1.0, vdd - xb, vdd - x, vtp) / weight
        else:
            # XPD from VDD to dn, then XPT (gate at 0) beside XNT (gate at VDD) from dn to x
            dn = root(lambda dn: square_law(beta_p, pt, dn, dn - x, vtp) + square_law(beta_n, nt, vdd - x, dn - x, vtn)
                      - square_law(beta_p, pd, vdd, vdd - dn, vtp), x, vdd)
            forward = square_law(beta_p, pd, vdd, vdd - dn, vtp)
            per_square = square_law(beta_n, 1.0, xb, x, vtn)
        if per_square <= 0:
            continue
        ratio = forward / per_square / forward_strength(devices, value, weight)
        if best is None or ratio < best[0]:
            best = (ratio, x, xb)
    if best is None:
        raise SweepError("the feedback conducts at no level of x")
    return best


# QA'S READING OF THE TEST CIRCUIT
def qa_ratios(circuit_file, weights):
    """{(corner, value): ratio} as qa/strength.tcl reads them from the filled test circuit."""
    command = ["tclsh", str(STRENGTH_QA), str(circuit_file), "JAMB"] + [f"{c}={w:.6f}" for c, w in weights.items()]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise SweepError(f"{' '.join(command)}: exit {result.returncode}: {result.stderr.strip()}")
    ratios = {}
    for line in result.stdout.splitlines():
        words = line.split()
        try:
            if len(words) != 5 or words[:2] != ["ratio", "x"]:
                raise ValueError
            ratios[(words[2], 0)] = float(words[3])
            ratios[(words[2], 1)] = float(words[4])
        except ValueError:
            raise SweepError(f"qa/strength.tcl: unexpected line {line!r}") from None
    return ratios


# OUTPUTS
def limits_text(limit, weights, swept, key, window, margin):
    found = ", ".join(f"{corner} write of {value} {ratio:.3f}" for (corner, value), ratio in sorted(swept.items()))
    return "\n".join([
        "# QA.RATIO's limit and the hv PMOS weight per square at each corner, generated by benches/write_sweep.py",
        "# (make limits) into build/limits/qa_limits.tcl; signoff's [[rebuilt]] compares this copy with it.",
        f"# Largest feedback-to-forward ratio that writes within {window:g} ns: {found}.",
        f"# Least: {key[0]} write of {key[1]}, divided by the margin {margin:g}.",
        f"set ratio_limit {limit:.3f}",
        "set pmos_weight {" + " ".join(f"{corner} {weight:.4f}" for corner, weight in weights.items()) + "}",
        ""])


def curve_svg(curves, swept, limit, window):
    """Ratio against write time, one line for each corner and written value, as SVG text."""
    width, height, left, bottom, top, right = 640, 400, 60, 50, 20, 190
    t_max, r_min, r_max = 3.0, 0.0, 2.4

    def x_of(t):
        return left + (width - left - right) * t / t_max

    def y_of(r):
        return top + (height - top - bottom) * (r_max - r) / (r_max - r_min)

    colours = ["#1f77b4", "#d62728", "#2ca02c", "#9467bd"]
    parts = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{width}" height="{height}" font-family="sans-serif" font-size="12">',
             '<!-- generated by benches/write_sweep.py (make limits) -->',
             f'<rect width="{width}" height="{height}" fill="white"/>']
    for t in [0.5 * i for i in range(int(t_max / 0.5) + 1)]:
        parts.append(f'<line x1="{x_of(t):.1f}" y1="{y_of(r_min):.1f}" x2="{x_of(t):.1f}" y2="{y_of(r_max):.1f}" stroke="#dddddd"/>')
        parts.append(f'<text x="{x_of(t):.1f}" y="{y_of(r_min) + 16:.1f}" text-anchor="middle">{t:g}</text>')
    for r in [0.4 * i for i in range(int(r_max / 0.4) + 1)]:
        parts.append(f'<line x1="{x_of(0):.1f}" y1="{y_of(r):.1f}" x2="{x_of(t_max):.1f}" y2="{y_of(r):.1f}" stroke="#dddddd"/>')
        parts.append(f'<text x="{x_of(0) - 6:.1f}" y="{y_of(r) + 4:.1f}" text-anchor="end">{r:.1f}</text>')
    parts.append(f'<text x="{x_of(t_max / 2):.1f}" y="{height - 12}" text-anchor="middle">write time, GP to xb at mid-swing (ns)</text>')
    parts.append(f'<text x="16" y="{y_of((r_min + r_max) / 2):.1f}" text-anchor="middle" '
                 f'transform="rotate(-90 16 {y_of((r_min + r_max) / 2):.1f})">feedback-to-forward ratio</text>')
    parts.append(f'<line x1="{x_of(window):.1f}" y1="{y_of(r_min):.1f}" x2="{x_of(window):.1f}" y2="{y_of(r_max):.1f}" stroke="black" stroke-dasharray="4 3"/>')
    parts.append(f'<text x="{x_of(window) + 4:.1f}" y="{y_of(r_max) + 12:.1f}">window {window:g} ns</text>')
    parts.append(f'<line x1="{x_of(0):.1f}" y1="{y_of(limit):.1f}" x2="{x_of(t_max):.1f}" y2="{y_of(limit):.1f}" stroke="black"/>')
    parts.append(f'<text x="{x_of(t_max) - 4:.1f}" y="{y_of(limit) - 4:.1f}" text-anchor="end">limit {limit:.3f}</text>')
    for index, ((corner, value), points) in enumerate(sorted(curves.items())):
        colour = colours[index % len(colours)]
        drawn = [(t, r) for r, t in sorted(points) if t is not None and t <= t_max]
        if drawn:
            path = " L ".join(f"{x_of(t):.1f} {y_of(r):.1f}" for t, r in drawn)
            parts.append(f'<path d="M {path}" fill="none" stroke="{colour}" stroke-width="1.5"/>')
            for t, r in drawn:
                parts.append(f'<circle cx="{x_of(t):.1f}" cy="{y_of(r):.1f}" r="2.5" fill="{colour}"/>')
        ratio = swept[(corner, value)]
        parts.append(f'<circle cx="{x_of(window):.1f}" cy="{y_of(ratio):.1f}" r="4" fill="white" stroke="{colour}" stroke-width="1.5"/>')
        y = top + 14 + 18 * index
        parts.append(f'<line x1="{width - right + 10}" y1="{y - 4}" x2="{width - right + 30}" y2="{y - 4}" stroke="{colour}" stroke-width="1.5"/>')
        parts.append(f'<text x="{width - right + 34}" y="{y}">{corner.split("_")[0]}, write of {value}</text>')
    y = top + 14 + 18 * len(curves)
    parts.append(f'<text x="{width - right + 10}" y="{y}">circles: swept ratio</text>')
    parts.append("</svg>")
    return "\n".join(parts) + "\n"


# MAIN
def sweep(corner, value, weight, template, devices, work, bracket, steps, window, cpu):
    """Bisection of one corner and written value: (largest ratio that writes, first that does not, points)."""
    points = []

    def writes(ratio):
        wfn, wfp = feedback_widths(devices, ratio, weight)
        folder = work / corner.name / f"write{value}" / f"r{ratio:.5f}"
        wrote, write_ns, seconds = write_run(corner, value, ratio, window, filled_circuit(template, wfn, wfp), folder)
        cpu.append(seconds)
        points.append((ratio, write_ns if wrote else None))
        return wrote

    try:
        low, high = bisect(writes, bracket[0], bracket[1], steps)
    except SweepError as problem:
        raise SweepError(f"{corner.name}, write of {value}: {problem}") from None
    return low, high, points


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("--limits", required=True, help="the locked limits file that names the corners")
    parser.add_argument("--corner", action="append", required=True)
    parser.add_argument("--work", required=True)
    parser.add_argument("--out", required=True, help="the limits file to write")
    parser.add_argument("--curve", required=True, help="the SVG picture of the sweep to write")
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--bracket", type=float, nargs=2, default=BRACKET, metavar=("LOW", "HIGH"))
    parser.add_argument("--steps", type=int, default=STEPS)
    args = parser.parse_args(argv)
    out, curve = Path(args.out), Path(args.curve)
    for stale in (out, curve):
        if stale.exists():
            stale.unlink()
    work = Path(args.work)
    try:
        work.mkdir(parents=True, exist_ok=True)
        corners = corners_from(args.limits, args.corner)
        template = CIRCUIT.read_text()
        devices = circuit_devices(template)
        cpu = []
        with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            strengths = {}
            for corner, future in [(c, pool.submit(strength_run, c, work / c.name / "strength")) for c in corners]:
                values, seconds = future.result()
                strengths[corner.name] = values
                cpu.append(seconds)
            weights = {c.name: strengths[c.name]["weight"] for c in corners}
            sweeps = {(c.name, v): pool.submit(sweep, c, v, weights[c.name], template, devices, work,
                                               args.bracket, args.steps, WINDOW_NS, cpu)
                      for c in corners for v in (0, 1)}
            curve_runs = {}
            for c in corners:
                for v in (0, 1):
                    for r in CURVE_RATIOS:
                        wfn, wfp = feedback_widths(devices, r, weights[c.name])
                        folder = work / c.name / f"curve{v}" / f"r{r:.5f}"
                        curve_runs[(c.name, v, r)] = pool.submit(write_run, c, v, r, CURVE_WINDOW_NS,
                                                                 filled_circuit(template, wfn, wfp), folder)
            results = {key: future.result() for key, future in sweeps.items()}
            curves = {}
            for (name, v, r), future in curve_runs.items():
                wrote, write_ns, seconds = future.result()
                cpu.append(seconds)
                curves.setdefault((name, v), []).append((r, write_ns if wrote else None))
    except (RunError, SweepError, OSError, KeyError, ValueError) as problem:
        print(f"write sweep: {problem}", file=sys.stderr)
        return 1

    swept = {key: low for key, (low, high, points) in results.items()}
    key, limit = limit_of(swept, MARGIN)
    for c in corners:
        s = strengths[c.name]
        print(f"{c.name}: idsat_n {s['idsat_n'] * 1e6:.1f} uA/um, idsat_p {s['idsat_p'] * 1e6:.1f} uA/um, "
              f"vth_n {s['vth_n']:.3f} V, vth_p {s['vth_p']:.3f} V, PMOS weight per square {s['weight']:.4f}")
    for (name, v), (low, high, points) in sorted(results.items()):
        at_low = dict(points)[low]
        print(f"{name} write of {v}: writes within {WINDOW_NS:g} ns up to ratio {low:.4f} "
              f"(write time {at_low:.3f} ns), not at {high:.4f}; {len(points)} runs")
    for (name, v), points in sorted(curves.items()):
        shown = ", ".join(f"{r:g}: {'no write' if t is None else f'{t:.3f} ns'}" for r, t in sorted(points))
        print(f"{name} write of {v}, GATE open {CURVE_WINDOW_NS:g} ns: {shown}")
    print(f"least: {key[0]} write of {key[1]}, {swept[key]:.4f}; margin {MARGIN:g}; limit {limit:.3f}")

    problems = []
    corner_of = {c.name: c for c in corners}
    for (name, v) in sorted(swept):
        hand, x, xb = hand_ratio(devices, v, strengths[name], corner_of[name].vdd)
        off = hand / swept[(name, v)] - 1
        print(f"hand figure, {name} write of {v}: {hand:.4f} (at x {x:.3f} V, xb {xb:.3f} V) against swept "
              f"{swept[(name, v)]:.4f}, {100 * off:+.1f}%")
        if (name, v) == HAND_POINT and abs(off) > HAND_TOLERANCE:
            problems.append(f"the hand figure at {name} write of {v} is {100 * off:+.1f}% off the swept ratio "
                            f"(tolerance {100 * HAND_TOLERANCE:g}%)")
    if HAND_POINT not in swept:
        problems.append(f"the hand figure's point {HAND_POINT} was not swept")

    probe = work / "qa_probe.spice"
    wfn, wfp = feedback_widths(devices, 1.0, weights[corners[0].name])
    try:
        probe.write_text(filled_circuit(template, wfn, wfp))
        read = qa_ratios(probe, weights)
    except (SweepError, OSError) as problem:
        problems.append(str(problem))
        read = {}
    for c in corners:
        for v in (0, 1):
            expected = ratio_of(devices, wfn, wfp, v, weights[c.name])
            got = read.get((c.name, v))
            if got is None or abs(got / expected - 1) > QA_TOLERANCE:
                problems.append(f"qa/strength.tcl reads ratio {got} for {c.name} write of {v} of {probe}, "
                                f"the sweep's definition gives {expected:.4f}")
            else:
                print(f"QA's ratio of the test circuit, {c.name} write of {v}: {got:.4f} (sweep {expected:.4f})")
    print(f"CPU: {sum(cpu) / 60:.2f} min in {len(cpu)} ngspice runs")
    if problems:
        for problem in problems:
            print(f"write sweep: {problem}", file=sys.stderr)
        return 1
    out.parent.mkdir(parents=True, exist_ok=True)
    curve.parent.mkdir(parents=True, exist_ok=True)
    curve.write_text(curve_svg(curves, swept, limit, WINDOW_NS))
    out.write_text(limits_text(limit, weights, swept, key, WINDOW_NS, MARGIN))
    print(f"wrote {out} and {curve}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
