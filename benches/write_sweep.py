#!/usr/bin/env python3
"""The write sweep: QA.RATIO's limit of each device family from ngspice runs of a jamb latch.

    write_sweep.py --limits signoff/orvet.limits.toml --corner typ_3p30V_25C --corner slow_3p00V_125C \\
        --kit-corner typ_1p20V_25C --kit-corner slow_1p08V_125C --work build/limits/work \\
        --out build/limits/qa_limits.tcl --curve build/limits/write_sweep.svg \\
        --kit-curve build/limits/write_sweep_lv.svg [--jobs N]

The sg13_hv latch (tests/cases/write_sweep/jamb_latch.spice) is swept at the library's corners
(--corner, from --limits), the sg13_lv latch (jamb_latch_lv.spice) at the kit's corners (--kit-corner,
from the kit's Liberty files under PDK_ROOT). At each corner the family's PMOS weight is measured
(benches/mos_strength.sp). Then for each corner and each written value, the latch's weak feedback
inverter is sized for a feedback-to-forward ratio, and the largest ratio that still writes within
WINDOW_NS is found by bisection over STEPS steps, after both ends of the bracket are simulated. The
least of a family's four, divided by MARGIN, is its limit. A run that fails, a bracket end that writes
the wrong way, a hand figure that cannot be made, the hand figure at a family's hand point (by the square
law for sg13_hv, the unified model for sg13_lv) off the swept one by more than HAND_TOLERANCE, or QA
reading other ratios from a test circuit fails the sweep, and no limits file is written.
"""

import argparse
import math
import os
import string
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(ROOT / "char"))

import spice  # noqa: E402
from common import corners_from, kit_corners  # noqa: E402
from spice import RunError  # noqa: E402

CASES = ROOT / "tests/cases/write_sweep"
DECK = HERE / "write_sweep.sp"
STRENGTH_DECK = HERE / "mos_strength.sp"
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
HAND_TOLERANCE = 0.1      # the hand figure within 10% of the swept ratio at a family's hand point
LINEAR_VDS = 0.05         # |VDS| of idlin, at which the unified model's gain is fitted
QA_TOLERANCE = 0.001      # QA's ratios of the test circuit against the sweep's, relative


class SweepError(Exception):
    """A sweep that cannot give a limit."""


@dataclass(frozen=True)
class Family:
    name: str             # the models' prefix, as the limits file names the family
    models: str           # the kit's corner library
    circuit: Path
    l_nmos_um: float      # the weight is measured at these lengths
    l_pmos_um: float
    hand_point: tuple     # (corner, written value) at which the hand figure is judged
    hand_model: str       # the hand model judged there, a key of HAND_MODELS

    @property
    def nmos(self):
        return f"{self.name}_nmos"

    @property
    def pmos(self):
        return f"{self.name}_pmos"


HV = Family("sg13_hv", "cornerMOShv.lib", CASES / "jamb_latch.spice", 0.45, 0.40, ("typ_3p30V_25C", 0), "square")
LV = Family("sg13_lv", "cornerMOSlv.lib", CASES / "jamb_latch_lv.spice", 0.13, 0.13, ("typ_1p20V_25C", 0), "unified")
FAMILIES = (HV, LV)


# STRENGTH
def series(*squares):
    """W/L of devices in series, as one device."""
    return 1.0 / sum(1.0 / s for s in squares)


def circuit_devices(text, family):
    """{name: (type, w_um, l_um)} of FAMILY's test circuit's devices with a numeric width."""
    devices = {}
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("X") or len(words) < 6:
            continue
        model = words[5]
        if model not in (family.nmos, family.pmos):
            raise SweepError(f"{family.circuit}: unknown model {model} for {family.name} in '{line}'")
        values = dict(word.split("=", 1) for word in words[6:] if "=" in word)
        try:
            l_um = float(values["l"].rstrip("u"))
            w_word = values["w"].rstrip("u")
            w_um = None if w_word.startswith("$") else float(w_word)
        except (KeyError, ValueError):
            raise SweepError(f"{family.circuit}: no W and L in um in '{line}'") from None
        devices[words[0]] = ("n" if model.endswith("nmos") else "p", w_um, l_um)
    for name in ("XND", "XNT", "XPD", "XPT", "XNW", "XPW", "XNF", "XPF"):
        if name not in devices:
            raise SweepError(f"{family.circuit}: no device {name}")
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
def strength_run(corner, family, folder):
    """{idsat_n, idsat_p, vth_n, vth_p, idhalf_n, idhalf_p, idlin_n, idlin_p, weight} of FAMILY at CORNER;
    the weight is the PMOS current per square over the NMOS's (current per um of width times L)."""
    deck = string.Template(STRENGTH_DECK.read_text()).substitute(
        corner=corner.name, models=family.models, section=corner.section, temp=corner.temp, vdd=corner.vdd,
        half=corner.vdd / 2, linear=LINEAR_VDS, pmos_linear=f"{corner.vdd - LINEAR_VDS:.4f}", nmos=family.nmos,
        pmos=family.pmos, ln=family.l_nmos_um, lp=family.l_pmos_um)
    values, seconds = spice.run(deck, folder, ["idsat_n", "idsat_p", "vth_n", "vth_p", "idhalf_n", "idhalf_p",
                                               "idlin_n", "idlin_p"])
    values["weight"] = (values["idsat_p"] * family.l_pmos_um) / (values["idsat_n"] * family.l_nmos_um)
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


def write_run(corner, family, value, ratio, window, circuit_text, folder):
    """One write of FAMILY's latch: (wrote, write time in ns or None, CPU seconds). The write time runs
    from GP's mid-swing to xb's; wrote means x and xb hold the new value after GATE has closed."""
    vdd = corner.vdd
    folder = Path(folder)
    t_close_start = OPEN_NS + window
    t_stop = t_close_start + RAMP_NS + SETTLE_NS
    # the filled circuit lies beside the run folder, which spice.run empties
    circuit = folder.parent / f"{folder.name}.spice"
    circuit.parent.mkdir(parents=True, exist_ok=True)
    circuit.write_text(circuit_text)
    deck = string.Template(DECK.read_text()).substitute(
        family=family.name, value=value, ratio=f"{ratio:.5f}", corner=corner.name, window=window,
        models=family.models, section=corner.section,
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


def limits_of(swept, margin):
    """{family: (least key, limit)} from {family: {(corner, value): ratio}}, each family on its own."""
    return {family: limit_of(ratios, margin) for family, ratios in swept.items()}


# HAND FIGURE
def square_law(beta, size, vgs, vds, vt):
    """Square-law drain current of a device of SIZE squares, with vgs and vds as magnitudes."""
    overdrive = vgs - vt
    if overdrive <= 0 or vds <= 0:
        return 0.0
    if vds >= overdrive:
        return beta * size * overdrive ** 2 / 2
    return beta * size * (overdrive * vds - vds ** 2 / 2)


def unified_law(gain, vdsat, size, vgs, vds, vt):
    """Drain current of a device of SIZE squares by the unified model of Rabaey, Digital Integrated
    Circuits (2nd ed., section 3.3.2), without channel-length modulation: k' (W/L) (Vgt Vmin - Vmin^2/2)
    with Vmin = min(Vgt, |VDS|, Vdsat) and k' = GAIN, with vgs and vds as magnitudes."""
    overdrive = vgs - vt
    if overdrive <= 0 or vds <= 0:
        return 0.0
    least_v = min(overdrive, vds, vdsat)
    return gain * size * (overdrive * least_v - least_v ** 2 / 2)


def unified_fit(idlin, idsat, vgt, length):
    """k' (A/V^2 per square) and Vdsat (V) of the unified model of Rabaey, Digital Integrated Circuits
    (2nd ed., section 3.3.2), from the currents of a device 1 um wide and LENGTH um long at |VGS| = VDD,
    Vgt = VDD - Vt: IDLIN at |VDS| = LINEAR_VDS gives k', and IDSAT at |VDS| = VDD then gives Vdsat, the
    root below Vgt. Where IDSAT reaches the square law's current at Vgt, the device shows no velocity
    saturation and Vdsat is Vgt (the square law with k' from IDLIN). Vdsat must lie above LINEAR_VDS,
    where k' was fitted."""
    if idlin <= 0 or idsat <= 0 or vgt <= LINEAR_VDS:
        raise SweepError(f"the unified fit has no root: idlin {idlin:.4g} A, idsat {idsat:.4g} A, Vgt {vgt:.4f} V")
    gain = idlin * length / (vgt * LINEAR_VDS - LINEAR_VDS ** 2 / 2)
    # k' (Vgt Vdsat - Vdsat^2/2) = idsat L
    reach = vgt ** 2 - 2 * idsat * length / gain
    vdsat = vgt - math.sqrt(reach) if reach > 0 else vgt
    if vdsat <= LINEAR_VDS:
        raise SweepError(f"the unified fit's Vdsat {vdsat:.4f} V is not above {LINEAR_VDS:g} V, where k' was fitted")
    return gain, vdsat


def square_currents(strength, vdd, family):
    """(NMOS current, PMOS current), each of (size, vgs, vds), by the square law: each type's gain is set so
    that its current at |VGS| = VDD, |VDS| = VDD/2 is the model's."""
    half = vdd / 2
    currents = []
    for kind, length in (("n", family.l_nmos_um), ("p", family.l_pmos_um)):
        vt = strength[f"vth_{kind}"]
        beta = strength[f"idhalf_{kind}"] * length / ((vdd - vt) * half - half ** 2 / 2)
        currents.append(lambda size, vgs, vds, beta=beta, vt=vt: square_law(beta, size, vgs, vds, vt))
    return tuple(currents)


def unified_fits(strength, vdd, family):
    """{"NMOS": (k', Vdsat, Vt), "PMOS": ...} of the unified model, fitted to each type's idlin and idsat."""
    fits = {}
    for kind, length in (("NMOS", family.l_nmos_um), ("PMOS", family.l_pmos_um)):
        suffix = kind[0].lower()
        vt = strength[f"vth_{suffix}"]
        try:
            fits[kind] = (*unified_fit(strength[f"idlin_{suffix}"], strength[f"idsat_{suffix}"], vdd - vt, length), vt)
        except SweepError as problem:
            raise SweepError(f"{family.name} {kind}: {problem}") from None
    return fits


def unified_currents(strength, vdd, family):
    """(NMOS current, PMOS current), each of (size, vgs, vds), by the unified model."""
    return tuple(lambda size, vgs, vds, gain=gain, vdsat=vdsat, vt=vt: unified_law(gain, vdsat, size, vgs, vds, vt)
                 for gain, vdsat, vt in unified_fits(strength, vdd, family).values())


HAND_MODELS = {"square": square_currents, "unified": unified_currents}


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


def hand_ratio(devices, value, strength, vdd, family, model, points=330):
    """The ratio under which the forward path wins at every voltage of x, by the currents of MODEL (a key
    of HAND_MODELS). x is held at each of POINTS levels, xb follows it through the loop inverter (XNF,
    XPF), and the feedback's strength that just balances the forward path there is found; the least over
    x is the ratio at which the old state stops existing. The threshold voltages are the models' at
    |VGS| = VDD, |VDS| = VDD/2, and the currents are fitted to the model's (benches/mos_strength.sp, at
    FAMILY's lengths); the body effect is left out. Returns (ratio, x there, xb there)."""
    nmos, pmos = HAND_MODELS[model](strength, vdd, family)
    nf, pf = squares(devices, "XNF"), squares(devices, "XPF")
    nd, nt = squares(devices, "XND"), squares(devices, "XNT")
    pd, pt = squares(devices, "XPD"), squares(devices, "XPT")
    weight = strength["weight"]
    best = None
    for i in range(1, points):
        x = vdd * i / points
        # the loop inverter: its NMOS (gate x) and PMOS (gate x) carry one current
        xb = root(lambda xb: nmos(nf, x, xb) - pmos(pf, vdd - x, vdd - xb), 0.0, vdd)
        if value == 0:
            # XND from VSS to dn, then XNT (gate at VDD) beside XPT (gate at 0) from dn to x
            dn = root(lambda dn: nmos(nd, vdd, dn) - nmos(nt, vdd - dn, x - dn) - pmos(pt, x, x - dn), 0.0, x)
            forward = nmos(nd, vdd, dn)
            per_square = pmos(1.0, vdd - xb, vdd - x) / weight
        else:
            # XPD from VDD to dn, then XPT (gate at 0) beside XNT (gate at VDD) from dn to x
            dn = root(lambda dn: pmos(pt, dn, dn - x) + nmos(nt, vdd - x, dn - x) - pmos(pd, vdd, vdd - dn), x, vdd)
            forward = pmos(pd, vdd, vdd - dn)
            per_square = nmos(1.0, xb, x)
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
def limits_text(limits, weights, swept, window, margin):
    """The limits file, from {family: (least key, limit)}, {family: {corner: weight}} and
    {family: {(corner, value): ratio}}, the families in LIMITS' order."""
    lines = [
        "# QA.RATIO's limit and the PMOS weight per square at each corner for each device family, generated by benches/write_sweep.py",
        "# (make limits) into build/limits/qa_limits.tcl; signoff's [[rebuilt]] compares this copy with it."]
    for family, (key, _) in limits.items():
        found = ", ".join(f"{corner} write of {value} {ratio:.3f}" for (corner, value), ratio in sorted(swept[family].items()))
        lines.append(f"# {family}: largest feedback-to-forward ratio that writes within {window:g} ns: {found}. "
                     f"Least: {key[0]} write of {key[1]}, divided by the margin {margin:g}.")
    lines.append("set ratio_limit {" + " ".join(f"{family} {limit:.3f}" for family, (_, limit) in limits.items()) + "}")
    lines.append("set pmos_weight {" + " ".join(
        family + " {" + " ".join(f"{corner} {weight:.4f}" for corner, weight in weights[family].items()) + "}"
        for family in limits) + "}")
    return "\n".join(lines) + "\n"


def curve_svg(family, curves, swept, limit, window):
    """FAMILY's ratio against write time, one line for each corner and written value, as SVG text."""
    width, height, left, bottom, top, right = 640, 400, 60, 50, 20, 190
    t_max, r_min, r_max = 3.0, 0.0, 2.4

    def x_of(t):
        return left + (width - left - right) * t / t_max

    def y_of(r):
        return top + (height - top - bottom) * (r_max - r) / (r_max - r_min)

    colours = ["#1f77b4", "#d62728", "#2ca02c", "#9467bd"]
    parts = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{width}" height="{height}" font-family="sans-serif" font-size="12">',
             f'<!-- generated by benches/write_sweep.py (make limits): the {family} write sweep -->',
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
        y = top + 32 + 18 * index
        parts.append(f'<line x1="{width - right + 10}" y1="{y - 4}" x2="{width - right + 30}" y2="{y - 4}" stroke="{colour}" stroke-width="1.5"/>')
        parts.append(f'<text x="{width - right + 34}" y="{y}">{corner.split("_")[0]}, write of {value}</text>')
    parts.append(f'<text x="{width - right + 10}" y="{top + 14}">{family} latch</text>')
    y = top + 32 + 18 * len(curves)
    parts.append(f'<text x="{width - right + 10}" y="{y}">circles: swept ratio</text>')
    parts.append("</svg>")
    return "\n".join(parts) + "\n"


# MAIN
def sweep(corner, family, value, weight, template, devices, work, bracket, steps, window, cpu):
    """Bisection of one corner and written value: (largest ratio that writes, first that does not, points)."""
    points = []

    def writes(ratio):
        wfn, wfp = feedback_widths(devices, ratio, weight)
        folder = work / corner.name / f"write{value}" / f"r{ratio:.5f}"
        wrote, write_ns, seconds = write_run(corner, family, value, ratio, window,
                                             filled_circuit(template, wfn, wfp), folder)
        cpu.append(seconds)
        points.append((ratio, write_ns if wrote else None))
        return wrote

    try:
        low, high = bisect(writes, bracket[0], bracket[1], steps)
    except SweepError as problem:
        raise SweepError(f"{family.name} {corner.name}, write of {value}: {problem}") from None
    return low, high, points


def qa_check(family, devices, template, weights, work):
    """Problems of QA's reading of FAMILY's test circuit, sized at ratio 1 at the first corner."""
    problems = []
    probe = work / f"qa_probe_{family.name}.spice"
    wfn, wfp = feedback_widths(devices, 1.0, next(iter(weights.values())))
    try:
        probe.write_text(filled_circuit(template, wfn, wfp))
        read = qa_ratios(probe, weights)
    except (SweepError, OSError) as problem:
        problems.append(str(problem))
        read = {}
    for corner, weight in weights.items():
        for v in (0, 1):
            expected = ratio_of(devices, wfn, wfp, v, weight)
            got = read.get((corner, v))
            if got is None or abs(got / expected - 1) > QA_TOLERANCE:
                problems.append(f"qa/strength.tcl reads ratio {got} for {corner} write of {v} of {probe}, "
                                f"the sweep's definition gives {expected:.4f}")
            else:
                print(f"QA's ratio of the {family.name} test circuit, {corner} write of {v}: {got:.4f} "
                      f"(sweep {expected:.4f})")
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("--limits", required=True, help="the locked limits file that names the library's corners")
    parser.add_argument("--corner", action="append", required=True, help="a library corner, for the sg13_hv latch")
    parser.add_argument("--kit-corner", action="append", required=True,
                        help="a corner of the kit's Liberty files, for the sg13_lv latch")
    parser.add_argument("--work", required=True)
    parser.add_argument("--out", required=True, help="the limits file to write")
    parser.add_argument("--curve", required=True, help="the SVG picture of the sg13_hv sweep to write")
    parser.add_argument("--kit-curve", required=True, help="the SVG picture of the sg13_lv sweep to write")
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--bracket", type=float, nargs=2, default=BRACKET, metavar=("LOW", "HIGH"))
    parser.add_argument("--steps", type=int, default=STEPS)
    args = parser.parse_args(argv)
    out = Path(args.out)
    pictures = {HV.name: Path(args.curve), LV.name: Path(args.kit_curve)}
    for stale in [out, *pictures.values()]:
        if stale.exists():
            stale.unlink()
    work = Path(args.work)
    try:
        work.mkdir(parents=True, exist_ok=True)
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise SweepError("PDK_ROOT is not set")
        corners = {HV.name: corners_from(args.limits, args.corner), LV.name: kit_corners(args.kit_corner, pdk_root)}
        templates = {f.name: f.circuit.read_text() for f in FAMILIES}
        devices = {f.name: circuit_devices(templates[f.name], f) for f in FAMILIES}
        cpu = []
        with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            strength_runs = [(f, c, pool.submit(strength_run, c, f, work / f.name / c.name / "strength"))
                             for f in FAMILIES for c in corners[f.name]]
            strengths = {f.name: {} for f in FAMILIES}
            for f, c, future in strength_runs:
                values, seconds = future.result()
                strengths[f.name][c.name] = values
                cpu.append(seconds)
            weights = {f.name: {c.name: strengths[f.name][c.name]["weight"] for c in corners[f.name]}
                       for f in FAMILIES}
            sweeps = {(f.name, c.name, v): pool.submit(sweep, c, f, v, weights[f.name][c.name], templates[f.name],
                                                       devices[f.name], work / f.name, args.bracket, args.steps,
                                                       WINDOW_NS, cpu)
                      for f in FAMILIES for c in corners[f.name] for v in (0, 1)}
            curve_runs = {}
            for f in FAMILIES:
                for c in corners[f.name]:
                    for v in (0, 1):
                        for r in CURVE_RATIOS:
                            wfn, wfp = feedback_widths(devices[f.name], r, weights[f.name][c.name])
                            folder = work / f.name / c.name / f"curve{v}" / f"r{r:.5f}"
                            curve_runs[(f.name, c.name, v, r)] = pool.submit(
                                write_run, c, f, v, r, CURVE_WINDOW_NS,
                                filled_circuit(templates[f.name], wfn, wfp), folder)
            results = {f.name: {} for f in FAMILIES}
            for (family, name, v), future in sweeps.items():
                results[family][(name, v)] = future.result()
            curves = {f.name: {} for f in FAMILIES}
            for (family, name, v, r), future in curve_runs.items():
                wrote, write_ns, seconds = future.result()
                cpu.append(seconds)
                curves[family].setdefault((name, v), []).append((r, write_ns if wrote else None))
    except (RunError, SweepError, OSError, KeyError, ValueError) as problem:
        print(f"write sweep: {problem}", file=sys.stderr)
        return 1

    swept = {family: {key: low for key, (low, high, points) in found.items()} for family, found in results.items()}
    limits = limits_of(swept, MARGIN)
    problems = []
    for f in FAMILIES:
        for c in corners[f.name]:
            s = strengths[f.name][c.name]
            print(f"{f.name} {c.name}: idsat_n {s['idsat_n'] * 1e6:.1f} uA/um, idsat_p {s['idsat_p'] * 1e6:.1f} uA/um, "
                  f"idhalf_n {s['idhalf_n'] * 1e6:.1f} uA/um, idhalf_p {s['idhalf_p'] * 1e6:.1f} uA/um, "
                  f"idlin_n {s['idlin_n'] * 1e6:.2f} uA/um, idlin_p {s['idlin_p'] * 1e6:.2f} uA/um, "
                  f"vth_n {s['vth_n']:.3f} V, vth_p {s['vth_p']:.3f} V, PMOS weight per square {s['weight']:.4f}")
            try:
                fits = "; ".join(f"{kind} k' {gain * 1e6:.1f} uA/V^2, Vdsat {vdsat:.3f} V (Vgt {c.vdd - vt:.3f} V)"
                                 for kind, (gain, vdsat, vt) in unified_fits(s, c.vdd, f).items())
            except SweepError as problem:
                fits = f"none, {problem}"
            print(f"{f.name} {c.name} unified fit: {fits}")
        for (name, v), (low, high, points) in sorted(results[f.name].items()):
            at_low = dict(points)[low]
            print(f"{f.name} {name} write of {v}: writes within {WINDOW_NS:g} ns up to ratio {low:.4f} "
                  f"(write time {at_low:.3f} ns), not at {high:.4f}; {len(points)} runs")
        for (name, v), points in sorted(curves[f.name].items()):
            shown = ", ".join(f"{r:g}: {'no write' if t is None else f'{t:.3f} ns'}" for r, t in sorted(points))
            print(f"{f.name} {name} write of {v}, GATE open {CURVE_WINDOW_NS:g} ns: {shown}")
        key, limit = limits[f.name]
        print(f"{f.name} least: {key[0]} write of {key[1]}, {swept[f.name][key]:.4f}; margin {MARGIN:g}; "
              f"limit {limit:.3f}")

        corner_of = {c.name: c for c in corners[f.name]}
        for (name, v) in sorted(swept[f.name]):
            for model in HAND_MODELS:
                judged = (name, v) == f.hand_point and model == f.hand_model
                try:
                    hand, x, xb = hand_ratio(devices[f.name], v, strengths[f.name][name], corner_of[name].vdd, f, model)
                except SweepError as problem:
                    print(f"hand figure, {f.name} {name} write of {v}, {model}: none, {problem}")
                    problems.append(f"the {model} hand figure at {f.name} {name} write of {v}: {problem}")
                    continue
                off = hand / swept[f.name][(name, v)] - 1
                print(f"hand figure, {f.name} {name} write of {v}, {model}: {hand:.4f} (at x {x:.3f} V, xb {xb:.3f} V) "
                      f"against swept {swept[f.name][(name, v)]:.4f}, {100 * off:+.1f}%{', judged' if judged else ''}")
                if judged and abs(off) > HAND_TOLERANCE:
                    problems.append(f"the {model} hand figure at {f.name} {name} write of {v} is {100 * off:+.1f}% off "
                                    f"the swept ratio (tolerance {100 * HAND_TOLERANCE:g}%)")
        if f.hand_point not in swept[f.name]:
            problems.append(f"the hand figure's point {f.hand_point} of {f.name} was not swept")

        problems += qa_check(f, devices[f.name], templates[f.name], weights[f.name], work)
    print(f"CPU: {sum(cpu) / 60:.2f} min in {len(cpu)} ngspice runs")
    if problems:
        for problem in problems:
            print(f"write sweep: {problem}", file=sys.stderr)
        return 1
    out.parent.mkdir(parents=True, exist_ok=True)
    for family, picture in pictures.items():
        picture.parent.mkdir(parents=True, exist_ok=True)
        picture.write_text(curve_svg(family, curves[family], swept[family], limits[family][1], WINDOW_NS))
    out.write_text(limits_text(limits, weights, swept, WINDOW_NS, MARGIN))
    print(f"wrote {out}, {' and '.join(str(picture) for picture in pictures.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
