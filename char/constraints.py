"""Setup, hold, recovery, removal and minimum pulse width of latches and flip-flops: one deck per step of
a search at each table point."""

import math
import shutil
from dataclasses import dataclass, field
from pathlib import Path

import spice
from liberty_file import number
from spice import RunError
from common import (BAND, SLEW_HIGH, SLEW_LOW, STORE, Cell, Constraint, Corner, edge_time, node, ports_line, roles,
                    state_pin, wave, worst)


LEAD = 0.5                         # ns before the first edge of a constraint run
PUSHOUT = 0.1                      # the output's delay may be this share over its reference
FAR_NS = 2.0                       # ns from one edge of a reference run to the next
EXTRA_STEPS = 1                    # runs that a search may take past bisection's count (the ITP method's n0)
TRUNCATION = 0.4                   # the ITP method's k1 times the first bracket's width, with its k2 at 2


def search(evaluate, start, half_width, final, widenings):
    """Least value at which a run passes, for runs that fail below some value and pass above. evaluate(value)
    gives (passes, margin): margin falls as the value grows and is over 0 where the run fails on its delay
    (margin_of()), or None where the run gives no such figure (the value was lost, or the check moves no
    output).
    Both ends of [start - half_width, start + half_width] are tried first. A bracket that does not hold the
    answer is moved past its end and doubled, at most widenings times. Then runs narrow it to final, each
    at the point of the ITP method (An Enhancement of the Bisection Method Average Performance Preserving
    Minmax Optimality, Oliveira and Takahashi, section 2): the regula falsi point of the two ends' margins,
    moved toward the middle and kept within a radius of it that shrinks with each run, or the middle itself
    where an end has no margin. That takes at most EXTRA_STEPS runs more than bisection, and fewer where
    the delay changes smoothly with the value.
    Returns (passing end, failing end) of the final bracket."""
    low, high = start - half_width, start + half_width
    (low_passes, low_margin), (high_passes, high_margin) = evaluate(low), evaluate(high)
    for _ in range(widenings):
        if low_passes != high_passes:
            break
        width = high - low
        if low_passes:
            high, high_margin = low, low_margin
            low = low - 2 * width
            low_passes, low_margin = evaluate(low)
        else:
            low, low_margin = high, high_margin
            high = high + 2 * width
            high_passes, high_margin = evaluate(high)
    if low_passes and not high_passes:
        raise RunError(f"passes at {low:.6g} ns and fails at {high:.6g} ns: the outcome is not monotonic")
    if low_passes or not high_passes:
        outcome = "passes" if low_passes else "fails"
        raise RunError(f"{outcome} from {low:.6g} to {high:.6g} ns after {widenings} widenings: no answer bracketed")
    width = high - low
    steps = max(0, math.ceil(math.log2(width / final) - 1e-9)) + EXTRA_STEPS
    for run in range(steps):
        if high - low <= final * (1 + 1e-9):
            break
        middle = (low + high) / 2
        value = middle
        if low_margin is not None and high_margin is not None and low_margin > high_margin:
            falsi = low + (high - low) * low_margin / (low_margin - high_margin)
            toward = 1.0 if middle >= falsi else -1.0
            shift = TRUNCATION * (high - low) ** 2 / width
            moved = falsi + toward * shift if shift <= abs(middle - falsi) else middle
            radius = final / 2 * 2 ** (steps - run) - (high - low) / 2
            value = moved if abs(moved - middle) <= radius else middle - toward * radius
        passes, margin = evaluate(value)
        if passes:
            high, high_margin = value, margin
        else:
            low, low_margin = value, margin
    if high - low > final * (1 + 1e-9):
        raise RunError(f"the bracket is {high - low:.6g} ns wide after {steps} runs, not {final:.6g}")
    return high, low


def predicted(point, found):
    """The value at point (i, j) from three neighbours already found around one corner of it, as if the
    related and the constrained slew acted apart: found[(a, j)] + found[(i, b)] - found[(a, b)]; None
    where no such three are found."""
    i, j = point
    for a in (i - 1, i + 1):
        for b in (j - 1, j + 1):
            if (a, j) in found and (i, b) in found and (a, b) in found:
                return found[(a, j)][0] + found[(i, b)][0] - found[(a, b)][0]
    return None


def snake(rows, columns):
    """Grid points in an order where each point neighbours the one before."""
    out = []
    for i in range(rows):
        order = range(columns) if i % 2 == 0 else reversed(range(columns))
        out += [(i, j) for j in order]
    return out


@dataclass
class Trial:
    """One constraint deck: what the cell must store, and when."""
    check: str          # setup, hold or width; a flip-flop's, those of FLOP_CHECKS
    old: int            # stored level before the run
    level: int          # level that Q must hold from t_from to the end: new (setup, width) or old (hold)
    values: dict
    t_before: float
    t_from: float
    t_stop: float
    event: str = ""     # the output's move that the check governs, rise or fall; none where it moves no output
    t_event: float = 0.0    # the 50% point of the input edge that the output's delay is measured from


def trial(cell, corner, netlist, settings, check, new, related_slew, constrained_slew, value):
    """The deck of one step of a search. setup and hold: the stored value is 1 - new and data moves to new
    around the enable's fall, value ns before it (setup) or after it (hold), 50% to 50%. width: data moves
    to new while the enable is low, and the enable then rises for value ns, 50% to 50%."""
    vdd = corner.vdd
    enable, data, pin = cell.latch["enable"], cell.latch["data_in"], state_pin(cell)
    old = 1 - new
    related_ramp = related_slew / (SLEW_HIGH - SLEW_LOW)
    data_ramp = constrained_slew / (SLEW_HIGH - SLEW_LOW)
    if check in ("setup", "hold"):
        shift = -value if check == "setup" else value
        enable_mid = LEAD + max(related_ramp / 2, data_ramp / 2 - shift)
        data_mid = enable_mid + shift
        enable_points = [(0, vdd), (enable_mid - related_ramp / 2, vdd), (enable_mid + related_ramp / 2, 0)]
        data_points = [(0, old * vdd), (data_mid - data_ramp / 2, old * vdd), (data_mid + data_ramp / 2, new * vdd)]
        last = max(enable_mid + related_ramp / 2, data_mid + data_ramp / 2)
        t_before = LEAD
        # setup is judged on D to Q; hold moves no output
        event, t_event = ("rise" if new else "fall", data_mid) if check == "setup" else ("", 0.0)
        side = "before" if check == "setup" else "after"
        detail = f"data {'rises' if new else 'falls'} {number(value)} ns {side} the enable falls"
    elif check == "width":
        data_at = LEAD + related_ramp + 1.0
        rise_mid = data_at + data_ramp + 1.0 + related_ramp / 2
        start = rise_mid - related_ramp / 2
        pulse, end = pulse_points(rise_mid, value, related_ramp, 0, vdd)
        enable_points = [(0, vdd), (LEAD, vdd), (LEAD + related_ramp, 0)] + pulse
        data_points = [(0, old * vdd), (data_at, old * vdd), (data_at + data_ramp, new * vdd)]
        last = end
        event, t_event = "rise" if new else "fall", rise_mid
        t_before = start
        detail = f"data {'rises' if new else 'falls'}, then the enable is high for {number(value)} ns"
    else:
        raise RunError(f"no constraint check {check}")
    level = old if check == "hold" else new
    t_from = t_before if check == "hold" else last + settings.settle_ns
    t_stop = last + 2 * settings.settle_ns
    values = {
        "cell": cell.name, "check": check, "detail": detail, "corner": corner.name, "section": corner.section,
        "netlist": Path(netlist).resolve(), "temp": number(corner.temp), "vdd": number(vdd),
        "ports": ports_line(cell, netlist), "enable": enable, "data": data, "related_slew": number(related_slew),
        "constrained_slew": number(constrained_slew), "enable_node": node(enable), "data_node": node(data),
        "pin_node": node(pin), "load": number(settings.load_pf), "enable_wave": wave(enable_points),
        "data_wave": wave(data_points), "band_low": number((level - BAND) * vdd),
        "band_high": number((level + BAND) * vdd), "t_before": edge_time(t_before), "t_from": edge_time(t_from),
        "t_stop": edge_time(t_stop), "tstep": edge_time(min(max(min(related_ramp, data_ramp) / 20.0, 0.001), 0.01)),
        "tmax": "0.01", "event_measures": event_lines(node(pin), event, t_event, vdd),
        "deadline_stop": "", "deadline_check": "", "level_measures": level_lines(node(pin), t_from),
    }
    return Trial(check, old, level, values, t_before, t_from, t_stop, event, t_event)


CONSTRAINT_MEASURES = ["q_before", "q_low", "q_high", "t_last"]


def event_lines(pin_node, event, t_event, vdd):
    """Control lines that print t_cross, the time at which the output first crosses 50% of VDD in the
    direction event after t_event, or -1 where it does not cross; none for a check that moves no output."""
    if not event:
        return ""
    extreme, beyond = ("max", ">") if event == "rise" else ("min", "<")
    middle, start = number(vdd / 2), edge_time(t_event)
    return "\n".join([f"meas tran q_extreme {extreme} v({pin_node}) from={start}n",
                      f"if q_extreme {beyond} {middle}",
                      f"meas tran t_cross when v({pin_node})={middle} {event}=1 from={start}n",
                      "else", 'echo "t_cross = -1"', "end"])


def level_lines(pin_node, t_from):
    """Control lines that measure Q's lowest and highest level from t_from to the end."""
    return "\n".join([f"meas tran q_low min v({pin_node}) from={edge_time(t_from)}n",
                      f"meas tran q_high max v({pin_node}) from={edge_time(t_from)}n"])


def deadline_values(step, limit, vdd):
    """Template values that stop a run at the deadline, t_event plus limit, where Q has not crossed 50% of
    VDD toward its level by then: that run fails on its delay, so it goes on only until Q crosses (the
    delay is the search's margin) and prints late = 1, with no level measures. Every other run goes on
    as it was, with its level measures and late = 0. With a deadline past t_from, no deadline."""
    values = step.values
    pin_node = values["pin_node"]
    if step.t_event + limit >= step.t_from:
        return {}
    deadline, start, middle = edge_time(step.t_event + limit), edge_time(step.t_event), number(vdd / 2)
    extreme, short, beyond = ("max", "<", ">") if step.event == "rise" else ("min", ">", "<")
    bands = [f"stop when v({pin_node}) < {values['band_low']} when time > {values['t_from']}n",
             f"stop when v({pin_node}) > {values['band_high']} when time > {values['t_from']}n"]
    check = [f"meas tran q_reached {extreme} v({pin_node}) from={start}n to={deadline}n", "delete all", "let late = 0",
             f"if q_reached {short} {middle}", "let late = 1", f"stop when v({pin_node}) {beyond} {middle}", "end",
             *bands, "resume", "print late"]
    return {"deadline_stop": f"stop when time > {deadline}n", "deadline_check": "\n".join(check),
            "level_measures": "\n".join(["if late < 0.5", values["level_measures"], "end"])}


def measures_of(step):
    return CONSTRAINT_MEASURES + (["t_cross", "late"] if step.event else [])


OPTIONAL_MEASURES = ("q_low", "q_high", "late")    # a run stopped at its deadline has no level measures
EDGE = 1e-6                        # Q this share of VDD from the band's edge is on it


def judge(step, measures, vdd, limit=None):
    """(passes, delay) of one run. It passes when Q stays within BAND of its level from t_from to the end of
    the run, and, for a check that moves the output (step.event), when the output's delay from t_event to
    its 50% crossing is at most limit (ns; None: no limit, as in a reference run). delay is that delay,
    or None where the output did not cross or the check moves no output. A run that stopped early must
    have left the band; one whose stored value was not there before the edges fails."""
    before = measures["q_before"]
    if abs(before - step.old * vdd) > BAND * vdd:
        raise RunError(f"Q at {before:.4g} V before the edges, not the stored {step.old}")
    delay = None
    if step.event and measures["t_cross"] >= 0:
        delay = measures["t_cross"] * 1e9 - step.t_event
    if measures.get("late", 0) > 0.5:
        return False, delay
    missing = [name for name in ("q_low", "q_high") if name not in measures]
    if missing:
        raise RunError(f"no value for measure {', '.join(missing)}")
    low, high = (step.level - BAND) * vdd, (step.level + BAND) * vdd
    inside = low <= measures["q_low"] and measures["q_high"] <= high
    ended = measures["t_last"] >= (step.t_stop - 1e-3) * 1e-9
    # a stop that fires on the band's edge leaves Q on it, not past it
    stopped_on_edge = min(abs(measures["q_low"] - low), abs(measures["q_high"] - high)) <= EDGE * vdd
    if inside and not ended and not stopped_on_edge:
        raise RunError(f"the run ended at {measures['t_last'] * 1e9:.4g} ns, before {step.t_stop:.4g} ns, "
                       f"with Q still within its band")
    passes = inside and ended
    if step.event and limit is not None:
        passes = passes and delay is not None and delay <= limit
    return passes, delay


def search_table(evaluate_at, points, settings):
    """search() at each point in turn, its first bracket centred on the result of the point before (the
    first point's on start_ns), or, with predicted_half_width_ns, on the value predicted() from three
    points found; evaluate_at(point, value) gives (passes, margin). Each value is tried as Liberty will
    print it. Returns {point: (passing end, failing end)}."""
    found = {}
    centre = settings.start_ns
    for point in points:
        half_width = settings.half_width_ns
        guess = predicted(point, found) if settings.predicted_half_width_ns else None
        if guess is not None:
            centre, half_width = guess, settings.predicted_half_width_ns
        try:
            passing, failing = search(lambda value: evaluate_at(point, float(number(value))), centre,
                                      half_width, settings.step_ns, settings.widenings)
        except RunError as problem:
            raise RunError(f"point {point[0]},{point[1]}: {problem}") from None
        found[point] = (float(number(passing)), float(number(failing)))
        centre = found[point][0]
    return found


def margin_of(passes, delay, limit, reference):
    """The margin that search() steps on: the logarithm of the push-out (delay less the reference) over the
    push-out allowed (limit less the reference). Near the limit the push-out falls about exponentially as the
    value grows (doc/characterisation.md, Constraint searches), so its logarithm is nearly a straight line to
    step on. None where the run has no delay, its delay is at most the reference, or it kept its delay but
    lost its level."""
    if delay is None or limit is None or delay <= reference:
        return None
    margin = math.log((delay - reference) / (limit - reference))
    return margin if passes == (margin <= 0) else None


def far_value(check, related_slew, constrained_slew):
    """The value of a reference run, whose edges are far apart: FAR_NS from the end of one edge to the start
    of the other, or a pulse whose top lasts FAR_NS."""
    related_ramp = related_slew / (SLEW_HIGH - SLEW_LOW)
    if check in WIDTHS:
        return related_ramp + FAR_NS
    return (related_ramp + constrained_slew / (SLEW_HIGH - SLEW_LOW)) / 2 + FAR_NS


@dataclass
class Search:
    """One constraint table, a task of the pool, whose points are searched in sequence. Where the check
    moves the output, each point first has a reference run at far_value(), whose delay (the reference)
    sets the limit of that point's runs: (1 + PUSHOUT) times it."""
    key: tuple
    cell: Cell
    corner: Corner
    netlist: Path
    settings: Constraint
    check: str
    new: int            # the new level; a flip-flop's clear_low: the clock's level
    points: list        # (i, j): related and constrained slew index
    folder: Path
    simulations: int = field(default=0, init=False)
    seconds: float = field(default=0.0, init=False)
    references: dict = field(default_factory=dict, init=False)   # point: reference delay in ns
    limits: dict = field(default_factory=dict, init=False)       # point: limit in ns, None for no output move
    runs: dict = field(default_factory=dict, init=False)         # point: runs of its search, the reference's too

    def slews(self, point):
        i, j = point
        related = self.settings.related_slews(self.check)[i]
        return related, self.settings.slew_ns[j] if self.check not in WIDTHS else self.settings.slew_ns[0]

    def trial(self, point, value):
        make = flop_trial if self.cell.flop else trial
        return make(self.cell, self.corner, self.netlist, self.settings, self.check, self.new, *self.slews(point),
                    value)

    def deck(self, step):
        """The deck's text for one step."""
        return spice.fill("flop_constraint.sp" if self.cell.flop else "constraint.sp", step.values)

    def simulate(self, point, value, name):
        """(step, passes, delay) of the run at value in the point's folder name, judged on the limit of the
        point (none for the reference run)."""
        step = self.trial(point, value)
        limit = self.limits.get(point)
        if limit is not None:
            step.values.update(deadline_values(step, limit, self.corner.vdd))
        folder = self.folder / f"{point[0]}_{point[1]}" / name
        measures, spent = spice.run(self.deck(step), folder, measures_of(step), OPTIONAL_MEASURES)
        self.simulations += 1
        self.seconds += spent
        self.runs[point] = self.runs.get(point, 0) + 1
        try:
            passes, delay = judge(step, measures, self.corner.vdd, limit)
        except RunError as problem:
            raise RunError(f"{folder}: {problem}") from None
        if name == "reference" and step.event and (not passes or delay is None):
            raise RunError(f"{folder}: the reference run, its edges {number(value)} ns apart, does not take Q "
                           f"to {step.level}")
        return step, passes, delay

    def limit(self, point):
        """The point's limit on the output's delay in ns, from its reference run; None, with no run, where the
        check moves no output."""
        if point not in self.limits:
            self.limits[point] = None
            far = far_value(self.check, *self.slews(point))
            if self.trial(point, far).event:
                _, _, delay = self.simulate(point, far, "reference")
                self.references[point] = delay
                self.limits[point] = (1 + PUSHOUT) * delay
        return self.limits[point]

    def evaluate(self, point, value):
        """(passes, margin) of the run at value, as search() takes it."""
        limit = self.limit(point)
        _, passes, delay = self.simulate(point, value, f"step_{self.runs.get(point, 0):02d}")
        return passes, margin_of(passes, delay, limit, self.references.get(point))

    def run(self):
        if self.folder.exists():
            shutil.rmtree(self.folder)
        try:
            found = search_table(self.evaluate, self.points, self.settings)
        except RunError as problem:
            raise RunError(f"{self.folder} {problem}") from None
        return found, self.seconds


def table_points(settings, check):
    """The points (related, constrained slew index) of check's table, in search order; a pulse width's
    (slew index, 0)."""
    if check in WIDTHS:
        return [(i, 0) for i in range(len(settings.slew_ns))]
    return snake(len(settings.related_slews(check)), len(settings.slew_ns))


def constraint_searches(cell, corner, settings, netlist, work):
    out = []
    for check in ("setup", "hold", "width"):
        for new, direction in ((1, "rise"), (0, "fall")):
            points = table_points(settings, check)
            key = (check, corner.name, cell.name, direction)
            folder = work / corner.name / cell.name / f"{check}_{direction}"
            out.append(Search(key, cell, corner, Path(netlist), settings, check, new, points, folder))
    return out


def constraints_of(cell, corner, settings, results):
    """Setup and hold tables (related slew x constrained slew) for data rising and falling, and the least
    high pulse of the enable for each of its slews: the greater of storing 1 and storing 0."""
    count = len(settings.slew_ns)
    out = {}
    for check in ("setup", "hold"):
        out[check] = {}
        rows = len(settings.related_slews(check))
        for direction in ("rise", "fall"):
            found = results[(check, corner.name, cell.name, direction)]
            out[check][direction] = [[found[(i, j)][0] for j in range(count)] for i in range(rows)]
    rise, fall = (results[("width", corner.name, cell.name, direction)] for direction in ("rise", "fall"))
    out["width"] = [worst([rise[(i, 0)][0], fall[(i, 0)][0]]) for i in range(count)]
    return out


# the constraint checks of a flip-flop: the directions (cases) each is searched for
FLOP_CHECKS = {"setup": ("rise", "fall"), "hold": ("rise", "fall"), "recovery": ("rise",), "removal": ("rise",),
               "clock_high": ("rise", "fall"), "clock_low": ("rise", "fall"), "clear_low": ("clock0", "clock1")}


FLOP_WIDTHS = ("clock_high", "clock_low", "clear_low")
WIDTHS = ("width",) + FLOP_WIDTHS    # checks of one slew, the pulsed pin's


CASES = {"rise": 1, "fall": 0, "clock0": 0, "clock1": 1}


# the constraint runs of a flip-flop cap their time step at 50 ps: at the first point of each search this moved the
# answer by at most 0.3 ps against a cap of 10 ps, in half the time
CONSTRAINT_TMAX = 0.05


def pulse_points(middle, value, ramp, base, top):
    """(points, end) of a pulse from base to top and back, value ns wide between its 50% points, whose first
    edge is centred on middle. A pulse shorter than its ramp is a triangle that stops short of top; one of no
    width, none at all."""
    second = middle + value
    start, end = middle - ramp / 2, second + ramp / 2
    if value >= ramp:
        return [(start, base), (middle + ramp / 2, top), (second - ramp / 2, top), (end, base)], end
    if value > -ramp:
        peak = base + (0.5 + value / (2 * ramp)) * (top - base)
        return [(start, base), ((middle + second) / 2, peak), (end, base)], end
    return [], start


def flop_trial(cell, corner, netlist, settings, check, case, related_slew, constrained_slew, value):
    """The deck of one step of a flip-flop's search; times are 50% to 50%. The flip-flop first stores its
    value through a clock pulse on the first slew of [constraint] (recovery and removal: through the clear).
    setup: Q holds 1 - case, and data moves to case value ns before the clock rises; Q must end at case.
    hold: Q holds case, data is 1 - case, and moves to case value ns after the clock rises; Q must end at
    1 - case.
    recovery: the clear holds Q at 0, data is 1, and the clear rises value ns before the clock; Q must end
    at 1. removal: the same, the clear rising value ns after the clock; Q must stay at 0 throughout.
    clock_high: Q holds 1 - case, data moves to case while the clock is low, and the clock is high for
    value ns; Q must end at case. clock_low: Q holds 1 - case with the clock high, data moves to case
    while the master is opaque, and the clock is low for value ns, then high; Q must end at case.
    clear_low: Q holds 1, data is 1, the clock is at case, and the clear is low for value ns; Q must end
    at 0."""
    vdd = corner.vdd
    clock, data, clear = roles(cell)
    pin = state_pin(cell)
    ramp = related_slew / (SLEW_HIGH - SLEW_LOW)
    other_ramp = constrained_slew / (SLEW_HIGH - SLEW_LOW)
    quick = settings.slew_ns[0] / (SLEW_HIGH - SLEW_LOW)
    opened = STORE + quick + 1.0
    store_high = [(0, 0), (STORE, 0), (STORE + quick, vdd)]
    store = store_high + [(opened, vdd), (opened + quick, 0)]
    ready = opened + quick + 1.0
    clear_points = [(0, vdd)]
    related, constrained = clock, data
    moves = "rises" if case else "falls"

    if check in ("setup", "hold"):
        stored = 1 - case if check == "setup" else case
        data_points = [(0, stored * vdd)]
        lead = ready
        if check == "hold":
            data_points += [(ready, case * vdd), (ready + other_ramp, (1 - case) * vdd)]
            lead = ready + other_ramp + 1.0
        shift = -value if check == "setup" else value
        clock_mid = lead + max(ramp / 2, other_ramp / 2 - shift)
        data_mid = clock_mid + shift
        clock_points = store + [(clock_mid - ramp / 2, 0), (clock_mid + ramp / 2, vdd)]
        data_points += [(data_mid - other_ramp / 2, (1 - case) * vdd), (data_mid + other_ramp / 2, case * vdd)]
        last = max(clock_mid + ramp / 2, data_mid + other_ramp / 2)
        t_before, level = lead, case if check == "setup" else 1 - case
        # both are judged on clock to Q: the new level captured (setup) or the old one (hold)
        event, t_event = {1: "rise", 0: "fall"}[level], clock_mid
        detail = f"{data} {moves} {number(value)} ns {'before' if check == 'setup' else 'after'} {clock} rises"
    elif check in ("recovery", "removal"):
        stored, constrained = 0, clear
        shift = -value if check == "recovery" else value
        clock_mid = LEAD + max(ramp / 2, other_ramp / 2 - shift)
        clear_mid = clock_mid + shift
        clock_points = [(0, 0), (clock_mid - ramp / 2, 0), (clock_mid + ramp / 2, vdd)]
        data_points = [(0, vdd)]
        clear_points = [(0, 0), (clear_mid - other_ramp / 2, 0), (clear_mid + other_ramp / 2, vdd)]
        last = max(clock_mid + ramp / 2, clear_mid + other_ramp / 2)
        t_before, level = LEAD, 1 if check == "recovery" else 0
        # recovery is judged on clock to Q, the first capture after the release; removal moves no output
        event, t_event = ("rise", clock_mid) if check == "recovery" else ("", 0.0)
        detail = f"{clear} rises {number(value)} ns {'before' if check == 'recovery' else 'after'} {clock} rises"
    elif check in ("clock_high", "clock_low"):
        stored = 1 - case
        moved = ready if check == "clock_high" else opened
        data_points = [(0, stored * vdd), (moved, stored * vdd), (moved + other_ramp, case * vdd)]
        middle = moved + other_ramp + 1.0 + ramp / 2
        if check == "clock_high":
            pulse, last = pulse_points(middle, value, ramp, 0, vdd)
            clock_points = store + pulse
        else:
            pulse, last = pulse_points(middle, value, ramp, vdd, 0)
            clock_points = store_high + pulse
        t_before, level = middle - ramp / 2, case
        # judged on clock to Q from the edge that captures: the pulse's first (high) or second (low)
        event, t_event = {1: "rise", 0: "fall"}[case], middle if check == "clock_high" else middle + value
        detail = (f"{data} {moves}, then {clock} is high for {number(value)} ns" if check == "clock_high" else
                  f"{data} {moves} with {clock} high, then {clock} is low for {number(value)} ns")
    elif check == "clear_low":
        stored, related, constrained = 1, clear, data
        clock_points = store if case == 0 else store_high
        data_points = [(0, vdd)]
        pulse, last = pulse_points(ready + ramp / 2, value, ramp, vdd, 0)
        clear_points = [(0, vdd)] + pulse
        t_before, level = ready, 0
        event, t_event = "fall", ready + ramp / 2
        detail = f"{clear} is low for {number(value)} ns with {clock} at {case}"
    else:
        raise RunError(f"no flip-flop constraint check {check}")
    t_from = t_before if check == "removal" else last + settings.settle_ns
    t_stop = last + 2 * settings.settle_ns
    values = {
        "cell": cell.name, "check": check, "detail": detail, "corner": corner.name, "section": corner.section,
        "netlist": Path(netlist).resolve(), "temp": number(corner.temp), "vdd": number(vdd),
        "ports": ports_line(cell, netlist), "related": related, "constrained": constrained,
        "related_slew": number(related_slew), "constrained_slew": number(constrained_slew),
        "clock_node": node(clock), "data_node": node(data), "clear_node": node(clear), "pin_node": node(pin),
        "load": number(settings.load_pf), "clock_wave": wave(clock_points), "data_wave": wave(data_points),
        "clear_wave": wave(clear_points), "band_low": number((level - BAND) * vdd),
        "band_high": number((level + BAND) * vdd), "t_before": edge_time(t_before), "t_from": edge_time(t_from),
        "t_stop": edge_time(t_stop), "tstep": edge_time(min(max(min(ramp, other_ramp) / 20.0, 0.001), 0.01)),
        "tmax": number(CONSTRAINT_TMAX), "event_measures": event_lines(node(pin), event, t_event, vdd),
        "deadline_stop": "", "deadline_check": "", "level_measures": level_lines(node(pin), t_from),
    }
    return Trial(check, stored, level, values, t_before, t_from, t_stop, event, t_event)


def flop_searches(cell, corner, settings, netlist, work):
    out = []
    for check, directions in FLOP_CHECKS.items():
        points = table_points(settings, check)
        for direction in directions:
            key = (check, corner.name, cell.name, direction)
            folder = work / corner.name / cell.name / f"{check}_{direction}"
            out.append(Search(key, cell, corner, Path(netlist), settings, check, CASES[direction], points, folder))
    return out


def flop_constraints_of(cell, corner, settings, results):
    """Setup and hold (data rising and falling), recovery and removal tables (related slew x constrained
    slew), and the least pulses for each slew of the pulsed pin: the greater of its two cases."""
    count = len(settings.slew_ns)
    out = {}
    for check, directions in FLOP_CHECKS.items():
        found = {direction: results[(check, corner.name, cell.name, direction)] for direction in directions}
        if check in FLOP_WIDTHS:
            out[check] = [worst([found[direction][(i, 0)][0] for direction in directions]) for i in range(count)]
        else:
            rows = len(settings.related_slews(check))
            out[check] = {direction: [[found[direction][(i, j)][0] for j in range(count)] for i in range(rows)]
                          for direction in directions}
    return out
