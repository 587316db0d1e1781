#!/usr/bin/env python3
"""Strike injection: the critical charge of every storage node of a cell, at each corner.

    strikes.py --limits signoff/orvet.limits.toml --corner typ_3p30V_25C --corner slow_3p00V_125C --cell HVDLAT \\
        [--kit-corner typ_1p20V_25C --kit-cell sg13g2_dlhq_1] [--crosscheck HVDLAT] \\
        [--inside HVTMRDFF:x2_m:0=HVDFFR:m] --netlists build/extracted \\
        --work build/seu/work --csv build/seu/qcrit.csv [--report build/seu/qcrit.md --picture build/seu/qcrit.svg] [--jobs N]

The storage loops, the clock level at which each holds and the net at which its stored value is
judged come from seu/nodes.tcl (QA's structure finder). For each corner, loop and value of D, a run
without a strike finds the value each node holds. Then each node, at each stored value, is struck by
a double-exponential current (seu/strike.sp) STRIKE_AFTER_NS after the edge that closes its latch,
and the critical charge is found by bisection between QMIN_FC and QMAX_FC over STEPS steps, after
both bracket ends are simulated. Each node's capacitance at the held state comes from an AC run
(seu/cap.sp). The cross-check node's short-strike critical charge is compared with C times the
distance from its stored level to its flip voltage (seu/vflip.sp). An --inside node is searched in a
cell that holds copies of a --cell, at each library corner, and must lie within INSIDE_TOLERANCE of
the same node of that cell. The design charge, DESIGN_CHARGE_FC, must lie above the least charge
that flipped any node searched.
"""

import argparse
import csv
import io
import math
import os
import re
import string
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(ROOT / "char"))

import spice  # noqa: E402
from common import corners_from, kit_corners  # noqa: E402
from spice import RunError  # noqa: E402

STRIKE_DECK = HERE / "strike.sp"
CAP_DECK = HERE / "cap.sp"
VFLIP_DECK = HERE / "vflip.sp"
NODES = HERE / "nodes.tcl"

# TIMING (ns): the clock starts at the holding level, opens the latch, then closes it again
RAMP_NS = 0.15
T_OPEN_NS = 0.5
T_CLOSE_NS = 2.0
STRIKE_AFTER_NS = 1.0     # from the closing edge's mid-swing to the start of the strike
LOAD_FF = 5.0             # on each output pin
JUDGE_BEFORE_NS = 0.05    # the output is judged this long before a run's end, which ngspice's find cannot reach
BAND = 0.1                # a stored value is kept while its output stays within this share of VDD of it


@dataclass(frozen=True)
class Pulse:
    tau1_ps: float
    tau2_ps: float
    tstep_ns: float       # also the largest time step
    after_ns: float       # simulated after the strike starts; the output is judged at its end
    qmin_fc: float        # the search's bracket
    qmax_fc: float


# ngspice 45's single event effect generator (XSPICE seegen) defaults: trise 20 ps, tfall 500 ps
STUDY = Pulse(20.0, 500.0, 0.01, 3.5, 0.5, 1000.0)
# much shorter than the cell's response, for the cross-check
SHORT = Pulse(1.0, 5.0, 0.001, 1.5, 1.0, 200.0)

STEPS = 10                # bisection steps on the charge's logarithm: the study's bracket ends 0.75% apart
INTEG_TOLERANCE = 0.01    # injected charge by .meas integ against Q
CROSS_TOLERANCE = 0.25    # short-strike critical charge against C * |V_flip - V_old|
INSIDE_TOLERANCE = 0.05   # a node searched inside HVTMRDFF against the same node of HVDFFR (DR-23, DR-34)

# The charge of the tmr_strike bench and of the spacing study (the design charge, architecture 6.4):
# above every critical charge that this study finds, for every cell at every corner, so that a strike
# of it flips any storage node it lands on. 250 fC is 1.26 times the greatest critical charge of the
# committed reports/qcrit.md (make strikes), 198.3 fC at sg13g2_dfrbp_1's net4 holding 0 at
# typ_1p20V_25C, and 1.54 times HVDFFR's greatest, 162.3 fC at sb holding 0 at typ_3p30V_25C.
# design_charge() fails where a critical charge reaches it.
DESIGN_CHARGE_FC = 250.0
CAP_FREQ_HZ = 1e8
VFLIP_STEPS = 12
VFLIP_CHECK_POINTS = 5    # start voltages spread over the swing, whose outcomes must be monotonic
VFLIP_AFTER_NS = 3.0


class StrikeError(Exception):
    """A study that cannot give a critical charge."""


# CELLS
@dataclass
class Loop:
    nodes: list
    hold: int
    output: str


@dataclass
class Copy:
    nodes: list
    output: str           # the copy's output before the vote: the net of its position in the majority stage


@dataclass
class CellPlan:
    name: str
    netlist: Path
    ports: list
    clock: str
    inputs: list
    controls: dict
    loops: list
    models: str           # cornerMOShv.lib or cornerMOSlv.lib
    copies: list = field(default_factory=list)
    header: Path = None   # a corner's models, temperature and options (signoff's $SIGNOFF_HEADER) in place of models

    @property
    def outputs(self):
        return [p for p in self.ports if p not in self.inputs and p not in self.controls and p not in ("VDD", "VSS")]

    @property
    def storage(self):
        return [node for loop in self.loops for node in loop.nodes]


def parse_nodes(text, cell):
    """(clock, inputs, controls, loops, copies) from the lines of seu/nodes.tcl; any other line is an error."""
    clock, inputs, controls, loops, copies = None, [], {}, [], []
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0] == "clock" and clock is None:
            clock = words[1]
        elif len(words) == 2 and words[0] == "input":
            inputs.append(words[1])
        elif len(words) == 3 and words[0] == "control" and words[2] in ("0", "1"):
            controls[words[1]] = int(words[2])
        elif (len(words) >= 7 and words[0] == "loop" and words[-4] == "hold" and words[-3] in ("0", "1")
              and words[-2] == "output"):
            loops.append(Loop(words[1:-4], int(words[-3]), words[-1]))
        elif len(words) >= 4 and words[0] == "copy" and words[-2] == "output":
            copies.append(Copy(words[1:-2], words[-1]))
        else:
            raise StrikeError(f"{cell}: seu/nodes.tcl printed an unexpected line {line!r}")
    if clock is None or not loops:
        raise StrikeError(f"{cell}: seu/nodes.tcl gave no clock or no loop")
    if clock not in inputs:
        raise StrikeError(f"{cell}: the clock {clock} is not an input pin")
    stored = [node for loop in loops for node in loop.nodes]
    for copy in copies:
        if any(node not in stored for node in copy.nodes):
            raise StrikeError(f"{cell}: copy {' '.join(copy.nodes)} holds a node on no loop")
    return clock, inputs, controls, loops, copies


def models_of(netlist):
    """cornerMOShv.lib or cornerMOSlv.lib, from the MOSFET models that the netlist uses."""
    found = set(re.findall(r"\bsg13_(hv|lv)_[np]mos\b", Path(netlist).read_text()))
    if len(found) != 1:
        raise StrikeError(f"{netlist}: expected devices of one family, sg13_hv or sg13_lv, found {sorted(found) or 'none'}")
    return f"cornerMOS{found.pop()}.lib"


def plan_cell(cell, netlists):
    return plan_netlist(cell, Path(netlists) / f"{cell}.spice")


def plan_netlist(cell, netlist, header=None):
    """The plan of CELL in NETLIST; with HEADER, the decks include it in place of the models and temperature."""
    netlist = Path(netlist)
    if header is not None and not Path(header).is_file():
        raise StrikeError(f"there is no header {header}")
    ports = spice.subckt_ports(netlist, cell)
    result = subprocess.run(["tclsh", str(NODES), str(netlist), cell], capture_output=True, text=True)
    if result.returncode != 0:
        raise StrikeError(f"seu/nodes.tcl {netlist} {cell}: exit {result.returncode}: {result.stderr.strip()}")
    clock, inputs, controls, loops, copies = parse_nodes(result.stdout, cell)
    for pin in inputs:
        if pin not in (clock, "D"):
            raise StrikeError(f"{cell}: no drive for input pin {pin}")
    for pin in list(inputs) + list(controls):
        if pin not in ports:
            raise StrikeError(f"{cell}: {pin} is not a port of its .subckt")
    return CellPlan(cell, netlist, ports, clock, inputs, controls, loops, models_of(netlist), copies,
                    Path(header).resolve() if header is not None else None)


# DECKS
def edges():
    """Clock times (ns): opening starts, closing starts, closing's mid-swing, and the strike."""
    close_mid = T_CLOSE_NS + RAMP_NS / 2
    return T_OPEN_NS, T_CLOSE_NS, close_mid, close_mid + STRIKE_AFTER_NS


def probe(net, plan):
    """The ngspice name of a cell net in a deck that instantiates it as Xdut."""
    return net.lower() if net in plan.ports else f"xdut.{net}"


def circuit_values(plan, corner, d, clock_wave):
    vdd = corner.vdd
    sources = [f"V{plan.clock} {plan.clock.lower()} 0 {clock_wave}"]
    for pin in plan.inputs:
        if pin == "D":
            sources.append(f"Vd d 0 {vdd * d:g}")
    for pin, level in sorted(plan.controls.items()):
        sources.append(f"V{pin} {pin.lower()} 0 {vdd * level:g}")
    ports = [{"VDD": "vdd", "VSS": "0"}.get(p, p.lower()) for p in plan.ports]
    loads = [f"C{p} {p.lower()} 0 {LOAD_FF:g}f" for p in plan.outputs]
    setup = (f".include {plan.header}" if plan.header is not None
             else f".lib {plan.models} {corner.section}\n.temp {corner.temp:g}")
    return {"cell": plan.name, "netlist": plan.netlist.resolve(), "setup": setup,
            "corner": corner.name, "vdd": f"{vdd:g}", "sources": "\n".join(sources),
            "ports": " ".join(ports), "loads": "\n".join(loads), "clock": plan.clock}


def clock_pwl(hold, vdd):
    t_open, t_close, _, _ = edges()
    held, open_ = vdd * hold, vdd * (1 - hold)
    return (f"pwl(0 {held:g} {t_open:g}n {held:g} {t_open + RAMP_NS:g}n {open_:g} "
            f"{t_close:g}n {open_:g} {t_close + RAMP_NS:g}n {held:g})")


def strike_deck(plan, corner, loop, d, node, value, charge_fc, pulse, extra=()):
    """The strike deck; NODE None or CHARGE_FC 0 gives a run without a strike current. EXTRA: more
    measure lines, with $t_strike, $t_judge and $t_stop for the strike's start, the judging time and the end."""
    t_open, t_close, close_mid, t_strike = edges()
    t_stop = t_strike + pulse.after_ns
    values = circuit_values(plan, corner, d, clock_pwl(loop.hold, corner.vdd))
    struck = probe(node or loop.nodes[0], plan)
    peak = charge_fc * 1e-15 / ((pulse.tau2_ps - pulse.tau1_ps) * 1e-12)
    measures = [f"meas tran at_{n.lower()} find v({probe(n, plan)}) at={t_strike:g}n" for n in plan.storage]
    times = {"t_strike": f"{t_strike:g}n", "t_judge": f"{t_stop - JUDGE_BEFORE_NS:g}n", "t_stop": f"{t_stop:g}n"}
    measures += [string.Template(line).substitute(times) for line in extra]
    values.update({
        "node": node or "no node", "value": value, "charge": f"{charge_fc:.6g}", "tau1": f"{pulse.tau1_ps:g}",
        "tau2": f"{pulse.tau2_ps:g}", "t_strike": f"{t_strike:g}", "hold": loop.hold, "t_close_mid": f"{close_mid:g}",
        "t_open": f"{t_open:g}", "t_close": f"{t_close:g}", "peak": f"{peak:.8e}",
        "strike_from": struck if value == 1 else "ns", "strike_to": "ns" if value == 1 else struck,
        "tstep": f"{pulse.tstep_ns:g}", "t_stop": f"{t_stop:g}", "t_judge": f"{t_stop - JUDGE_BEFORE_NS:g}",
        "t_before": f"{t_strike:g}",
        "output": probe(loop.output, plan), "node_measures": "\n".join(measures)})
    return string.Template(STRIKE_DECK.read_text()).substitute(values)


def held_values(plan, corner, d, hold, state):
    values = circuit_values(plan, corner, d, f"{corner.vdd * hold:g}")
    values["hold"] = hold
    values["nodeset"] = " ".join(f"v({probe(n, plan)})={corner.vdd * state[n]:g}" for n in plan.storage)
    return values


def cap_deck(plan, corner, loop, d, node, value, state):
    values = held_values(plan, corner, d, loop.hold, state)
    values.update({"node": node, "value": value, "freq": f"{CAP_FREQ_HZ:g}", "probe": probe(node, plan)})
    return string.Template(CAP_DECK.read_text()).substitute(values)


def vflip_deck(plan, corner, loop, d, node, value, state, start):
    values = held_values(plan, corner, d, loop.hold, state)
    starts = [f"v({probe(node, plan)})={start:.6g}"]
    starts += [f"v({probe(n, plan)})={corner.vdd * state[n]:g}" for n in loop.nodes if n != node]
    values.update({"node": node, "value": value, "start": f"{start:.6g}", "start_ic": " ".join(starts),
                   "tstep": "0.01", "t_stop": f"{VFLIP_AFTER_NS:g}", "t_judge": f"{VFLIP_AFTER_NS - JUDGE_BEFORE_NS:g}",
                   "output": probe(loop.output, plan)})
    return string.Template(VFLIP_DECK.read_text()).substitute(values)


# RUNS
class Runner:
    """Runs decks in their folders under WORK and keeps their runs and CPU seconds, by cell and corner."""

    def __init__(self, work):
        self.work = Path(work)
        self.cpu = {}
        self.lock = threading.Lock()

    def run(self, key, folder, deck, names):
        values, seconds = spice.run(deck, self.work / folder, names)
        with self.lock:
            runs, total = self.cpu.get(key, (0, 0.0))
            self.cpu[key] = (runs + 1, total + seconds)
        return values


def level_of(volts, vdd, where):
    """0 or 1 for a node within BAND of a rail; anything else is an error."""
    if abs(volts) <= BAND * vdd:
        return 0
    if abs(volts - vdd) <= BAND * vdd:
        return 1
    raise StrikeError(f"{where}: {volts:.3f} V is near neither rail")


def strike_names(plan):
    """The measures of every strike deck: the judged output at the strike and at the end, the injected
    charge, and each storage node at the strike."""
    return ["out_before", "out_end", "injected"] + [f"at_{n.lower()}" for n in plan.storage]


def held_run(runner, plan, corner, loop, d, folder, where, extra=(), names=()):
    """(values, {node: 0 or 1}) of a run without a strike in FOLDER: the measures of strike_names and
    NAMES (the lines EXTRA), and the level of every storage node at the strike time."""
    values = runner.run((plan.name, corner.name), folder,
                        strike_deck(plan, corner, loop, d, None, 0, 0.0, STUDY, extra), strike_names(plan) + list(names))
    return values, {n: level_of(values[f"at_{n.lower()}"], corner.vdd, f"{where}: {n}") for n in plan.storage}


def held_state(runner, plan, corner, loop, d):
    """{node: 0 or 1} of every storage node at the strike time, and the output's level, from a run
    without a strike; the output must keep its level to the end."""
    where = f"{plan.name} {corner.name} loop {' '.join(loop.nodes)} D={d}"
    values, state = held_run(runner, plan, corner, loop, d, Path(plan.name) / corner.name / f"hold_{loop.nodes[0]}_d{d}",
                             where)
    out = level_of(values["out_before"], corner.vdd, f"{where}: output {loop.output}")
    if level_of(values["out_end"], corner.vdd, f"{where}: output {loop.output} at the end") != out:
        raise StrikeError(f"{where}: the output {loop.output} changed without a strike")
    return state, out


def upset(values, out_level, vdd):
    """The stored value is lost when the output ends outside BAND of its level."""
    return abs(values["out_end"] - out_level * vdd) > BAND * vdd


def check_injected(values, charge_fc, value, where):
    """The charge through Vsense equals Q within INTEG_TOLERANCE, with the sign of the strike's sense:
    out of a node at 1 to ground, into a node at 0 from ground. Returns the relative error."""
    injected = values["injected"] * 1e15 * (1 if value == 1 else -1)
    error = injected / charge_fc - 1
    if abs(error) > INTEG_TOLERANCE:
        raise StrikeError(f"{where}: injected {injected:.4g} fC by .meas integ against Q = {charge_fc:.4g} fC")
    return error


def bisect(flips, qmin, qmax, steps):
    """Critical charge between QMIN and QMAX: both ends first (QMIN must not flip, QMAX must), then
    STEPS halvings in the charge's logarithm. Returns (largest charge that held, least that flipped)."""
    if flips(qmin):
        raise StrikeError(f"upset at Qmin = {qmin:g} fC")
    if not flips(qmax):
        raise StrikeError(f"> Qmax: no upset at Qmax = {qmax:g} fC")
    return narrow(flips, qmin, qmax, steps, lambda low, high: math.sqrt(low * high))


def narrow(flips, held, flipped, steps, middle_of):
    """STEPS halvings of a bracket whose end HELD does not flip and FLIPPED does, each at
    middle_of(held, flipped). Returns the final (held, flipped)."""
    for _ in range(steps):
        middle = middle_of(held, flipped)
        if flips(middle):
            flipped = middle
        else:
            held = middle
    return held, flipped


def search(runner, plan, corner, loop, d, node, value, out_level, pulse, tag, errors):
    """(largest charge that held, least that flipped) at NODE holding VALUE."""
    where = f"{plan.name} {corner.name} {node} holding {value}"
    names = strike_names(plan)

    def flips(charge):
        folder = Path(plan.name) / corner.name / f"{tag}_{node}_{value}" / f"q{charge:.5f}"
        values = runner.run((plan.name, corner.name), folder,
                            strike_deck(plan, corner, loop, d, node, value, charge, pulse), names)
        errors.append(check_injected(values, charge, value, f"{where}, {charge:.4g} fC"))
        if abs(values["out_before"] - out_level * corner.vdd) > BAND * corner.vdd:
            raise StrikeError(f"{where}, {charge:.4g} fC: the output {loop.output} is {values['out_before']:.3f} V "
                              f"at the strike, not its held level")
        return upset(values, out_level, corner.vdd)

    try:
        return bisect(flips, pulse.qmin_fc, pulse.qmax_fc, STEPS)
    except StrikeError as problem:
        raise StrikeError(f"{where}: {problem}") from None


def node_cap(runner, plan, corner, loop, d, node, value, state):
    """Total capacitance of NODE at the held state, in fF."""
    values = runner.run((plan.name, corner.name), Path(plan.name) / corner.name / f"cap_{node}_{value}",
                        cap_deck(plan, corner, loop, d, node, value, state), ["cap"])
    if not values["cap"] > 0:
        raise StrikeError(f"{plan.name} {corner.name} {node}: capacitance {values['cap']:g} F is not positive")
    return values["cap"] * 1e15


def monotonic(outcomes):
    """Outcomes ordered by start voltage change at most once."""
    return sum(1 for a, b in zip(outcomes, outcomes[1:]) if a != b) <= 1


def flip_voltage(flips, old, new, points, steps):
    """The start voltage between OLD (the stored level, which must hold) and NEW (the other rail, which
    must flip) at which the loop flips: POINTS evenly spread starts must give monotonic outcomes,
    then STEPS bisections between the last that held and the first that flipped."""
    starts = [old + (new - old) * i / (points - 1) for i in range(points)]
    outcomes = [flips(v) for v in starts]
    if outcomes[0] or not outcomes[-1]:
        raise StrikeError(f"starts at the stored level {old:g} V and the other rail {new:g} V must hold and flip: {outcomes}")
    if not monotonic(outcomes):
        raise StrikeError(f"outcomes not monotonic in the start voltage: {list(zip(starts, outcomes))}")
    first = outcomes.index(True)
    held, flipped = narrow(flips, starts[first - 1], starts[first], steps, lambda a, b: (a + b) / 2)
    return (held + flipped) / 2


def crosscheck(runner, plan, corner, loop, d, node, value, out_level, state, cap_ff):
    """{v_flip, cap_ff, hand_fc, qcrit_fc, ratio} of NODE holding VALUE, with a SHORT strike."""
    vdd = corner.vdd

    def flips(start):
        folder = Path(plan.name) / corner.name / f"vflip_{node}_{value}" / f"v{start:.5f}"
        values = runner.run((plan.name, corner.name), folder,
                            vflip_deck(plan, corner, loop, d, node, value, state, start), ["out_end"])
        return upset(values, out_level, vdd)

    old, new = vdd * value, vdd * (1 - value)
    try:
        v_flip = flip_voltage(flips, old, new, VFLIP_CHECK_POINTS, VFLIP_STEPS)
    except StrikeError as problem:
        raise StrikeError(f"{plan.name} {corner.name} {node} holding {value}: {problem}") from None
    errors = []
    low, high = search(runner, plan, corner, loop, d, node, value, out_level, SHORT, "short", errors)
    hand = cap_ff * abs(v_flip - old)
    return {"v_flip": v_flip, "cap_ff": cap_ff, "hand_fc": hand, "qcrit_fc": low, "ratio": low / hand,
            "integ": max(errors, key=abs)}


# RESULTS
@dataclass
class Result:
    cell: str
    corner: str
    node: str
    value: int
    qcrit_fc: float
    flipped_fc: float
    cap_ff: float


def least(results):
    """The result of least critical charge; equal charges go to the first by cell, corner, node, value."""
    if not results:
        raise StrikeError("no critical charge found")
    return min(results, key=lambda r: (r.qcrit_fc, r.cell, r.corner, r.node, r.value))


def design_charge(results):
    """DESIGN_CHARGE_FC, which must exceed the critical charge of every result."""
    if not results:
        raise StrikeError("no critical charge to set the design charge above")
    greatest = max(results, key=lambda r: (r.flipped_fc, r.cell, r.corner, r.node, r.value))
    if not DESIGN_CHARGE_FC > greatest.flipped_fc:
        raise StrikeError(f"the design charge {DESIGN_CHARGE_FC:g} fC is not above the critical charge of {greatest.cell} "
                          f"{greatest.corner} {greatest.node} holding {greatest.value} (flips at {greatest.flipped_fc:.2f} fC)")
    return DESIGN_CHARGE_FC, greatest


def read_results(path):
    """Results from a qcrit.csv that this script wrote; a missing file or a garbled row is an error."""
    path = Path(path)
    if not path.is_file():
        raise StrikeError(f"there is no {path}: make strikes writes it")
    rows = list(csv.reader(io.StringIO(path.read_text())))
    header = ["cell", "corner", "node", "stored_value", "qcrit_fc", "flipped_fc", "cap_ff"]
    if not rows or rows[0] != header:
        raise StrikeError(f"{path}: the header is not {','.join(header)}")
    results = []
    for number, row in enumerate(rows[1:], 2):
        try:
            cell, corner, node, value, qcrit, flipped, cap = row
            results.append(Result(cell, corner, node, int(value), float(qcrit), float(flipped), float(cap)))
        except ValueError:
            raise StrikeError(f"{path}:{number}: not a row of {','.join(header)}: {row}") from None
    return results


def csv_text(results):
    out = io.StringIO()
    writer = csv.writer(out, lineterminator="\n")
    writer.writerow(["cell", "corner", "node", "stored_value", "qcrit_fc", "flipped_fc", "cap_ff"])
    for r in results:
        writer.writerow([r.cell, r.corner, r.node, r.value, f"{r.qcrit_fc:.2f}", f"{r.flipped_fc:.2f}", f"{r.cap_ff:.2f}"])
    return out.getvalue()


def report_text(results, plans, corners_of, checks, integ, picture_name, misses, inside=(), greatest=None):
    """reports/qcrit.md: one table a cell with both corners side by side, the least per cell, the cross-checks."""
    lines = ["# Critical charge of the storage nodes",
             "",
             "Generated by `seu/strikes.py` (`make strikes`, ngspice 45 on the netlists of `signoff extract`); do not edit.",
             "The study, its pulse and its judgement are described in `doc/studies.md`.",
             "",
             f"Strike: double-exponential current, tau1 {STUDY.tau1_ps:g} ps, tau2 {STUDY.tau2_ps:g} ps, starting "
             f"{STRIKE_AFTER_NS:g} ns after the edge that closes the struck latch. Critical charge: the largest charge "
             f"that held, by {STEPS} bisection steps between {STUDY.qmin_fc:g} fC and {STUDY.qmax_fc:g} fC (the least that flipped "
             f"is {100 * ((STUDY.qmax_fc / STUDY.qmin_fc) ** (1 / 2 ** STEPS) - 1):.2f}% above it). C: the node's total "
             f"capacitance at the held state, by AC at {CAP_FREQ_HZ / 1e6:g} MHz.",
             ""]
    for plan in plans:
        corners = corners_of[plan.name]
        own = [r for r in results if r.cell == plan.name]
        lines.append(f"## {plan.name}")
        lines.append("")
        lines.append(f"Corners {', '.join(c.name for c in corners)}; judged at "
                     + ", ".join(f"{loop.output} (loop {' '.join(loop.nodes)}, holds while {plan.clock} = {loop.hold})"
                                 for loop in plan.loops) + ".")
        lines.append("")
        header = ["node", "stored"] + [f"Qcrit {c.name} (fC)" for c in corners] + [f"C {c.name} (fF)" for c in corners]
        lines.append("| " + " | ".join(header) + " |")
        lines.append("|" + "---|" * len(header))
        by_key = {(r.corner, r.node, r.value): r for r in own}
        for node in plan.storage:
            for value in (0, 1):
                row = [node, str(value)]
                row += [f"{by_key[(c.name, node, value)].qcrit_fc:.1f}" for c in corners]
                row += [f"{by_key[(c.name, node, value)].cap_ff:.2f}" for c in corners]
                lines.append("| " + " | ".join(row) + " |")
        worst = least(own)
        lines.append("")
        lines.append(f"Least: {worst.qcrit_fc:.1f} fC at {worst.node} holding {worst.value}, {worst.corner}.")
        lines.append("")
    lines.append("## Least critical charge")
    lines.append("")
    lines.append("| cell | least Qcrit (fC) | node | stored | corner |")
    lines.append("|---|---|---|---|---|")
    for plan in plans:
        worst = least([r for r in results if r.cell == plan.name])
        lines.append(f"| {plan.name} | {worst.qcrit_fc:.1f} | {worst.node} | {worst.value} | {worst.corner} |")
    lines.append("")
    lines.append(f"![critical charge per node]({picture_name})")
    lines.append("")
    if inside:
        lines.append("## One node inside a copy")
        lines.append("")
        lines.append("A copy's node searched inside the cell that holds the copy, its upset judged at the copy's own output "
                     f"before the vote, against the same node of the cell alone (within {100 * INSIDE_TOLERANCE:g}%; DR-23, DR-34).")
        lines.append("")
        lines.append("| cell | node | stored | corner | Qcrit (fC) | C (fF) | alone | node | Qcrit alone (fC) | ratio |")
        lines.append("|---|---|---|---|---|---|---|---|---|---|")
        for result, reference in inside:
            ratio, _ = judge_inside(result, reference)
            lines.append(f"| {result.cell} | {result.node} | {result.value} | {result.corner} | {result.qcrit_fc:.1f} | "
                         f"{result.cap_ff:.2f} | {reference.cell} | {reference.node} | {reference.qcrit_fc:.1f} | {ratio:.3f} |")
        lines.append("")
    if greatest is not None:
        lines.append("## Design charge")
        lines.append("")
        lines.append(f"The charge of the `tmr_strike` bench and of the spacing study: {DESIGN_CHARGE_FC:g} fC, above the greatest "
                     f"critical charge found here, {greatest.qcrit_fc:.1f} fC at {greatest.cell}'s {greatest.node} holding "
                     f"{greatest.value}, {greatest.corner} (ratio {DESIGN_CHARGE_FC / greatest.qcrit_fc:.2f}).")
        lines.append("")
    lines.append("## Cross-checks")
    lines.append("")
    lines.append(f"Injected charge by `.meas integ` against Q, every strike run: largest error "
                 + ", ".join(f"{corner} {100 * error:+.3f}%" for corner, error in integ.items())
                 + f" (tolerance {100 * INTEG_TOLERANCE:g}%).")
    lines.append("")
    lines.append(f"Short strike (tau1 {SHORT.tau1_ps:g} ps, tau2 {SHORT.tau2_ps:g} ps) against C * |V_flip - V_old|, "
                 f"with V_flip by {VFLIP_STEPS} bisection steps on the start voltage after {VFLIP_CHECK_POINTS} "
                 f"starts showed a monotonic outcome (tolerance {100 * CROSS_TOLERANCE:g}%):")
    lines.append("")
    lines.append("| cell | corner | node | stored | C (fF) | V_flip (V) | C * abs(V_flip - V_old) (fC) | Qcrit, short (fC) | ratio | verdict |")
    lines.append("|---|---|---|---|---|---|---|---|---|---|")
    for key, check in sorted(checks.items()):
        cell, corner, node, value = key
        holds, _ = judge_crosscheck(key, check, misses)
        verdict = "holds" if holds else f"listed miss: {misses[key]}"
        lines.append(f"| {cell} | {corner} | {node} | {value} | {check['cap_ff']:.2f} | {check['v_flip']:.3f} | "
                     f"{check['hand_fc']:.1f} | {check['qcrit_fc']:.1f} | {check['ratio']:.3f} | {verdict} |")
    lines.append("")
    return "\n".join(lines)


def picture_svg(results, plans):
    """Critical charge of each node and stored value, one column a node, both corners, log scale."""
    columns = [(plan.name, node) for plan in plans for node in plan.storage]
    step = 52
    left, right, top, bottom = 60, 190, 30, 60
    width, height = left + step * len(columns) + right, 440
    low, high = 1.0, 1000.0

    def x_of(index):
        return left + step * (index + 0.5)

    def y_of(q):
        q = min(max(q, low), high)
        return top + (height - top - bottom) * (math.log10(high) - math.log10(q)) / (math.log10(high) - math.log10(low))

    families = []
    for r in results:
        family = r.corner.split("_")[0]
        if family not in families:
            families.append(family)
    colours = ["#1f77b4", "#d62728", "#2ca02c"]
    parts = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{width}" height="{height}" font-family="sans-serif" font-size="12">',
             '<!-- generated by seu/strikes.py (make strikes) -->',
             f'<rect width="{width}" height="{height}" fill="white"/>',
             f'<text x="{left - 6}" y="{top - 12}" text-anchor="end">fC</text>']
    for q in (1, 3, 10, 30, 100, 300, 1000):
        parts.append(f'<line x1="{left}" y1="{y_of(q):.1f}" x2="{width - right}" y2="{y_of(q):.1f}" stroke="#dddddd"/>')
        parts.append(f'<text x="{left - 6}" y="{y_of(q) + 4:.1f}" text-anchor="end">{q:g}</text>')
    first = 0
    for plan in plans:
        count = len(plan.storage)
        middle = left + step * (first + count / 2)
        parts.append(f'<text x="{middle:.1f}" y="{height - bottom + 36}" text-anchor="middle">{plan.name}</text>')
        if first:
            parts.append(f'<line x1="{left + step * first}" y1="{top}" x2="{left + step * first}" y2="{height - bottom + 40}" stroke="#999999"/>')
        first += count
    for index, (cell, node) in enumerate(columns):
        x = x_of(index)
        parts.append(f'<text x="{x:.1f}" y="{height - bottom + 16}" text-anchor="middle">{node}</text>')
        for r in results:
            if (r.cell, r.node) != (cell, node):
                continue
            colour = colours[families.index(r.corner.split("_")[0]) % len(colours)]
            y = y_of(r.qcrit_fc)
            if r.value == 1:
                parts.append(f'<circle cx="{x + 7:.1f}" cy="{y:.1f}" r="4.5" fill="{colour}"/>')
            else:
                parts.append(f'<rect x="{x - 11:.1f}" y="{y - 4:.1f}" width="8" height="8" fill="{colour}"/>')
    for i, family in enumerate(families):
        y = top + 14 + 18 * i
        parts.append(f'<rect x="{width - right + 16}" y="{y - 9}" width="8" height="8" fill="{colours[i % len(colours)]}"/>')
        parts.append(f'<text x="{width - right + 30}" y="{y}">{family} corners</text>')
    y = top + 14 + 18 * len(families)
    parts.append(f'<circle cx="{width - right + 20}" cy="{y - 4}" r="4.5" fill="#555555"/>')
    parts.append(f'<text x="{width - right + 30}" y="{y}">node holds 1</text>')
    parts.append(f'<rect x="{width - right + 16}" y="{y + 18 - 9}" width="8" height="8" fill="#555555"/>')
    parts.append(f'<text x="{width - right + 30}" y="{y + 18}">node holds 0</text>')
    parts.append(f'<text x="{width - right + 16}" y="{y + 48}">critical charge,</text>')
    parts.append(f'<text x="{width - right + 16}" y="{y + 64}">strike tau {STUDY.tau1_ps:g} / {STUDY.tau2_ps:g} ps</text>')
    parts.append("</svg>")
    return "\n".join(parts) + "\n"


# MAIN
def study(runner, plan, corner):
    """The searches of PLAN at CORNER as (loop, d, node, stored value, output level, state), after the
    held-state runs; each node must hold 0 for one value of D and 1 for the other."""
    jobs = []
    for loop in plan.loops:
        for d in (0, 1):
            state, out_level = held_state(runner, plan, corner, loop, d)
            for node in loop.nodes:
                jobs.append((loop, d, node, state[node], out_level, state))
    if len({(node, value) for _, _, node, value, _, _ in jobs}) != 2 * len(plan.storage):
        raise StrikeError(f"{plan.name} {corner.name}: the two values of D do not give each node both stored values")
    return jobs


def read_misses(path):
    """{(cell, corner, node, value): reason} of the cross-checks listed as known misses."""
    misses = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split("\t")
        if len(words) != 5 or words[3] not in ("0", "1") or not words[4].strip():
            raise StrikeError(f"{path}:{number}: expected cell, corner, node, stored value and reason, tab-separated")
        misses[(words[0], words[1], words[2], int(words[3]))] = words[4].strip()
    return misses


def judge_crosscheck(key, check, misses):
    """(holds, problem or None): a check outside CROSS_TOLERANCE fails unless listed as a miss, and a
    listed miss that now holds fails too, so that the list stays true."""
    holds = abs(check["ratio"] - 1) <= CROSS_TOLERANCE
    name = " ".join(str(word) for word in key)
    if not holds and key not in misses:
        return holds, f"cross-check {name}: ratio {check['ratio']:.3f} is more than {100 * CROSS_TOLERANCE:g}% from 1"
    if holds and key in misses:
        return holds, f"cross-check {name} is listed as a miss but holds (ratio {check['ratio']:.3f})"
    return holds, None


@dataclass(frozen=True)
class Inside:
    """A node searched inside a cell, against the same node of the cell whose copy it is (DR-23, DR-34)."""
    cell: str
    node: str
    value: int
    ref_cell: str
    ref_node: str


def parse_inside(text):
    """CELL:NODE:VALUE=REF_CELL:REF_NODE, as HVTMRDFF:x2_m:0=HVDFFR:m."""
    match = re.fullmatch(r"(\w+):(\w+):([01])=(\w+):(\w+)", text)
    if not match:
        raise StrikeError(f"--inside {text!r} is not CELL:NODE:VALUE=REF_CELL:REF_NODE")
    cell, node, value, ref_cell, ref_node = match.groups()
    return Inside(cell, node, int(value), ref_cell, ref_node)


def search_inside(runner, plan, corner, inside, errors):
    """The critical charge of INSIDE's node at its stored value, with the study's pulse and bracket, the
    upset judged at its own loop's output (a copy's net before the vote, DR-23); D is the value of the
    first held run that gives the node that value. Returns a Result."""
    loops = [loop for loop in plan.loops if inside.node in loop.nodes]
    if not loops:
        raise StrikeError(f"{plan.name}: {inside.node} is on no storage loop")
    loop = loops[0]
    for d in (0, 1):
        state, out_level = held_state(runner, plan, corner, loop, d)
        if state[inside.node] == inside.value:
            break
    else:
        raise StrikeError(f"{plan.name} {corner.name}: neither value of D leaves {inside.node} holding {inside.value}")
    low, high = search(runner, plan, corner, loop, d, inside.node, inside.value, out_level, STUDY, "inside", errors)
    cap = node_cap(runner, plan, corner, loop, d, inside.node, inside.value, state)
    return Result(plan.name, corner.name, inside.node, inside.value, low, high, cap)


def judge_inside(result, reference):
    """(ratio, problem or None): the node inside against the same node of the reference cell."""
    ratio = result.qcrit_fc / reference.qcrit_fc
    if abs(ratio - 1) > INSIDE_TOLERANCE:
        return ratio, (f"{result.cell} {result.corner} {result.node} holding {result.value}: {result.qcrit_fc:.2f} fC is "
                       f"{ratio:.3f} times {reference.cell}'s {reference.node}, {reference.qcrit_fc:.2f} fC, more than "
                       f"{100 * INSIDE_TOLERANCE:g}% apart")
    return ratio, None


def run_study(args, runner):
    """(plans, corners_of, results, checks, integ, inside): every search, capacitance and cross-check,
    and each --inside result with the result of its reference node."""
    if not args.cell and not args.kit_cell:
        raise StrikeError("no cell to strike")
    corners = corners_from(args.limits, args.corner) if args.cell else []
    kit = kit_corners(args.kit_corner, os.environ["PDK_ROOT"]) if args.kit_cell else []
    if (args.cell and not corners) or (args.kit_cell and not kit):
        raise StrikeError("a cell is given without its corners")
    plans, corners_of = [], {}
    for name, cell_corners in [(c, corners) for c in args.cell] + [(c, kit) for c in args.kit_cell]:
        plans.append(plan_cell(name, args.netlists))
        corners_of[name] = cell_corners
    by_name = {plan.name: plan for plan in plans}
    insides = [parse_inside(text) for text in args.inside]
    for inside in insides:
        if inside.ref_cell not in args.cell:
            raise StrikeError(f"--inside: the reference cell {inside.ref_cell} is not a --cell of this study")
        if inside.ref_node not in by_name[inside.ref_cell].storage:
            raise StrikeError(f"--inside: {inside.ref_node} is no storage node of {inside.ref_cell}")
    inside_plans = {inside.cell: plan_cell(inside.cell, args.netlists) for inside in insides}
    if args.crosscheck and args.crosscheck not in by_name:
        raise StrikeError(f"the cross-check cell {args.crosscheck} is not studied")
    errors = {}
    pool = ThreadPoolExecutor(max_workers=max(1, args.jobs))
    try:
        held = {(plan.name, corner.name): (plan, corner, pool.submit(study, runner, plan, corner))
                for plan in plans for corner in corners_of[plan.name]}
        searches, caps = {}, {}
        for plan, corner, future in held.values():
            run_errors = errors.setdefault(corner.name, [])
            for loop, d, node, value, out_level, state in future.result():
                key = (plan.name, corner.name, node, value)
                searches[key] = pool.submit(search, runner, plan, corner, loop, d, node, value, out_level,
                                            STUDY, "strike", run_errors)
                caps[key] = (pool.submit(node_cap, runner, plan, corner, loop, d, node, value, state),
                             (plan, corner, loop, d, node, value, out_level, state))
        inside_futures = {}
        for inside in insides:
            for corner in corners:
                run_errors = errors.setdefault(corner.name, [])
                inside_futures[(inside, corner.name)] = pool.submit(search_inside, runner, inside_plans[inside.cell], corner,
                                                                    inside, run_errors)
        checks = {}
        if args.crosscheck:
            plan = by_name[args.crosscheck]
            corner = corners_of[plan.name][0]
            for value in (0, 1):
                key = (plan.name, corner.name, plan.storage[0], value)
                cap_future, context = caps[key]
                checks[key] = pool.submit(crosscheck, runner, *context, cap_future.result())
        results = []
        for key, future in searches.items():
            low, high = future.result()
            results.append(Result(*key, low, high, caps[key][0].result()))
        checks = {key: future.result() for key, future in checks.items()}
        inside_results = {key: future.result() for key, future in inside_futures.items()}
    except BaseException:
        pool.shutdown(wait=True, cancel_futures=True)
        raise
    pool.shutdown()
    order = [plan.name for plan in plans]
    results.sort(key=lambda r: (order.index(r.cell), r.corner, by_name[r.cell].storage.index(r.node), r.value))
    integ = {}
    for corner_name, run_errors in errors.items():
        if not run_errors:
            raise StrikeError(f"no strike run at {corner_name}")
        integ[corner_name] = max(run_errors, key=abs)
    inside = []
    for (spec, corner_name), result in inside_results.items():
        reference = [r for r in results if (r.cell, r.corner, r.node, r.value)
                     == (spec.ref_cell, corner_name, spec.ref_node, spec.value)]
        inside.append((result, reference[0]))
    return plans, corners_of, results, checks, integ, inside


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("--limits", required=True, help="the locked limits file that names the library's corners")
    parser.add_argument("--corner", action="append", default=[], help="a library corner, for --cell")
    parser.add_argument("--cell", action="append", default=[])
    parser.add_argument("--kit-corner", action="append", default=[], help="a kit Liberty corner, for --kit-cell")
    parser.add_argument("--kit-cell", action="append", default=[])
    parser.add_argument("--crosscheck", help="the cell whose first storage node is cross-checked at its first corner")
    parser.add_argument("--misses", help="cross-checks listed as known misses (tests/cases/seu/misses.tsv)")
    parser.add_argument("--inside", action="append", default=[],
                        help="CELL:NODE:VALUE=REF_CELL:REF_NODE, a node searched inside CELL at each library corner and "
                             "compared with the same node of REF_CELL, a --cell")
    parser.add_argument("--netlists", required=True)
    parser.add_argument("--work", required=True)
    parser.add_argument("--csv", required=True)
    parser.add_argument("--report")
    parser.add_argument("--picture")
    parser.add_argument("--jobs", type=int, default=1)
    args = parser.parse_args(argv)
    outputs = [Path(p) for p in (args.csv, args.report, args.picture) if p]
    for stale in outputs:
        if stale.exists():
            stale.unlink()
    runner = Runner(args.work)
    try:
        misses = read_misses(args.misses) if args.misses else {}
        plans, corners_of, results, checks, integ, inside = run_study(args, runner)
        charge, greatest = design_charge(results + [result for result, _ in inside])
    except (RunError, StrikeError, OSError, KeyError) as problem:
        print(f"strikes: {problem}", file=sys.stderr)
        return 1

    for r in results:
        print(f"{r.cell} {r.corner} {r.node} holding {r.value}: Qcrit {r.qcrit_fc:.2f} fC (flips at {r.flipped_fc:.2f}), "
              f"C {r.cap_ff:.2f} fF")
    for corner_name, error in integ.items():
        print(f"injected charge by .meas integ against Q, {corner_name}: largest error {100 * error:+.3f}%")
    for plan in plans:
        worst = least([r for r in results if r.cell == plan.name])
        print(f"least critical charge of {plan.name}: {worst.qcrit_fc:.2f} fC at {worst.node} holding {worst.value}, {worst.corner}")
    problems = []
    for result, reference in inside:
        ratio, problem = judge_inside(result, reference)
        print(f"inside {result.cell} {result.corner} {result.node} holding {result.value}: Qcrit {result.qcrit_fc:.2f} fC "
              f"(flips at {result.flipped_fc:.2f}), C {result.cap_ff:.2f} fF; {reference.cell}'s {reference.node} "
              f"{reference.qcrit_fc:.2f} fC; ratio {ratio:.3f}: {'fails' if problem else 'holds'}")
        if problem:
            problems.append(problem)
    print(f"design charge {charge:g} fC: above the greatest critical charge, {greatest.qcrit_fc:.2f} fC (flips at "
          f"{greatest.flipped_fc:.2f}) at {greatest.cell} {greatest.corner} {greatest.node} holding {greatest.value}")
    for key, check in sorted(checks.items()):
        holds, problem = judge_crosscheck(key, check, misses)
        cell, corner_name, node, value = key
        verdict = "holds" if holds else f"listed miss: {misses[key]}" if key in misses else "fails"
        print(f"cross-check {cell} {corner_name} {node} holding {value}: C {check['cap_ff']:.2f} fF, V_flip {check['v_flip']:.3f} V, "
              f"C * |V_flip - V_old| {check['hand_fc']:.2f} fC, short-strike Qcrit {check['qcrit_fc']:.2f} fC, "
              f"ratio {check['ratio']:.3f}, injected charge error {100 * check['integ']:+.3f}%: {verdict}")
        if problem:
            problems.append(problem)
    for (cell, corner_name), (runs, seconds) in sorted(runner.cpu.items()):
        print(f"CPU {cell} {corner_name}: {seconds / 60:.2f} min in {runs} ngspice runs")
    total_runs = sum(runs for runs, _ in runner.cpu.values())
    print(f"CPU: {sum(s for _, s in runner.cpu.values()) / 60:.2f} min in {total_runs} ngspice runs")
    if problems:
        for problem in problems:
            print(f"strikes: {problem}", file=sys.stderr)
        return 1
    for path in outputs:
        path.parent.mkdir(parents=True, exist_ok=True)
    Path(args.csv).write_text(csv_text(results + [result for result, _ in inside]))
    if args.picture:
        Path(args.picture).write_text(picture_svg(results, plans))
    if args.report:
        picture_name = Path(args.picture).name if args.picture else "qcrit.svg"
        Path(args.report).write_text(report_text(results, plans, corners_of, checks, integ, picture_name, misses, inside,
                                                 greatest))
    print(f"wrote {', '.join(str(p) for p in outputs)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
