"""Setup, hold, recovery, removal and minimum pulse width of latches and flip-flops: one deck per step of
a search at each table point."""

import itertools
import shutil
from dataclasses import dataclass, field
from pathlib import Path

import spice
from liberty_file import number
from spice import RunError
from common import (BAND, SLEW_HIGH, SLEW_LOW, STORE, Cell, Constraint, Corner, edge_time, node, ports_line, roles,
                    state_pin, wave, worst)


LEAD = 0.5                         # ns before the first edge of a constraint run


def search(passes, start, half_width, steps, widenings):
    """Least value at which passes(value) holds, for passes that fails below some value and holds above.
    Both ends of [start - half_width, start + half_width] are tried first. A bracket that does not hold the
    answer is moved past its end and doubled, at most widenings times; then steps bisections.
    Returns (passing end, failing end) of the final bracket."""
    low, high = start - half_width, start + half_width
    low_passes, high_passes = passes(low), passes(high)
    for _ in range(widenings):
        if low_passes != high_passes:
            break
        width = high - low
        if low_passes:
            high, low = low, low - 2 * width
            low_passes = passes(low)
        else:
            low, high = high, high + 2 * width
            high_passes = passes(high)
    if low_passes and not high_passes:
        raise RunError(f"passes at {low:.6g} ns and fails at {high:.6g} ns: the outcome is not monotonic")
    if low_passes or not high_passes:
        outcome = "passes" if low_passes else "fails"
        raise RunError(f"{outcome} from {low:.6g} to {high:.6g} ns after {widenings} widenings: no answer bracketed")
    for _ in range(steps):
        middle = (low + high) / 2
        if passes(middle):
            high = middle
        else:
            low = middle
    return high, low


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
        "tmax": "0.01",
    }
    return Trial(check, old, level, values, t_before, t_from, t_stop)


CONSTRAINT_MEASURES = ["q_before", "q_low", "q_high", "t_last"]


def judge(step, measures, vdd):
    """True when Q stays within BAND of its level from t_from to the end of the run. A run that stopped
    early must have left the band; one whose stored value was not there before the edges fails."""
    before = measures["q_before"]
    if abs(before - step.old * vdd) > BAND * vdd:
        raise RunError(f"Q at {before:.4g} V before the edges, not the stored {step.old}")
    inside = (step.level - BAND) * vdd <= measures["q_low"] and measures["q_high"] <= (step.level + BAND) * vdd
    ended = measures["t_last"] >= (step.t_stop - 1e-3) * 1e-9
    if inside and not ended:
        raise RunError(f"the run ended at {measures['t_last'] * 1e9:.4g} ns, before {step.t_stop:.4g} ns, "
                       f"with Q still within its band")
    return inside and ended


def search_table(passes_at, points, settings):
    """search() at each point in turn, its first bracket centred on the result of the point before (the
    first point's on start_ns); passes_at(point, value). Each value is tried as Liberty will print it.
    Returns {point: (passing end, failing end)}."""
    found = {}
    centre = settings.start_ns
    for point in points:
        try:
            passing, failing = search(lambda value: passes_at(point, float(number(value))), centre,
                                      settings.half_width_ns, settings.steps, settings.widenings)
        except RunError as problem:
            raise RunError(f"point {point[0]},{point[1]}: {problem}") from None
        found[point] = (float(number(passing)), float(number(failing)))
        centre = found[point][0]
    return found


@dataclass
class Search:
    """One constraint table, a task of the pool, whose points are searched in sequence."""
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

    def run(self):
        seconds = 0.0
        steps = {point: itertools.count() for point in self.points}
        if self.folder.exists():
            shutil.rmtree(self.folder)

        def passes_at(point, value):
            nonlocal seconds
            i, j = point
            related = self.settings.slew_ns[i]
            constrained = self.settings.slew_ns[j] if self.check != "width" else self.settings.slew_ns[0]
            make, template = (flop_trial, "flop_constraint.sp") if self.cell.flop else (trial, "constraint.sp")
            step = make(self.cell, self.corner, self.netlist, self.settings, self.check, self.new,
                        related, constrained, value)
            folder = self.folder / f"{i}_{j}" / f"step_{next(steps[point]):02d}"
            measures, spent = spice.run(spice.fill(template, step.values), folder, CONSTRAINT_MEASURES)
            seconds += spent
            self.simulations += 1
            try:
                return judge(step, measures, self.corner.vdd)
            except RunError as problem:
                raise RunError(f"{folder}: {problem}") from None

        try:
            found = search_table(passes_at, self.points, self.settings)
        except RunError as problem:
            raise RunError(f"{self.folder} {problem}") from None
        return found, seconds


def constraint_searches(cell, corner, settings, netlist, work):
    count = len(settings.slew_ns)
    out = []
    for check in ("setup", "hold", "width"):
        for new, direction in ((1, "rise"), (0, "fall")):
            points = snake(count, count) if check != "width" else [(i, 0) for i in range(count)]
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
        for direction in ("rise", "fall"):
            found = results[(check, corner.name, cell.name, direction)]
            out[check][direction] = [[found[(i, j)][0] for j in range(count)] for i in range(count)]
    rise, fall = (results[("width", corner.name, cell.name, direction)] for direction in ("rise", "fall"))
    out["width"] = [worst([rise[(i, 0)][0], fall[(i, 0)][0]]) for i in range(count)]
    return out


# the constraint checks of a flip-flop: the directions (cases) each is searched for
FLOP_CHECKS = {"setup": ("rise", "fall"), "hold": ("rise", "fall"), "recovery": ("rise",), "removal": ("rise",),
               "clock_high": ("rise", "fall"), "clock_low": ("rise", "fall"), "clear_low": ("clock0", "clock1")}


FLOP_WIDTHS = ("clock_high", "clock_low", "clear_low")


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
        detail = (f"{data} {moves}, then {clock} is high for {number(value)} ns" if check == "clock_high" else
                  f"{data} {moves} with {clock} high, then {clock} is low for {number(value)} ns")
    elif check == "clear_low":
        stored, related, constrained = 1, clear, data
        clock_points = store if case == 0 else store_high
        data_points = [(0, vdd)]
        pulse, last = pulse_points(ready + ramp / 2, value, ramp, vdd, 0)
        clear_points = [(0, vdd)] + pulse
        t_before, level = ready, 0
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
        "tmax": number(CONSTRAINT_TMAX),
    }
    return Trial(check, stored, level, values, t_before, t_from, t_stop)


def flop_searches(cell, corner, settings, netlist, work):
    count = len(settings.slew_ns)
    out = []
    for check, directions in FLOP_CHECKS.items():
        points = [(i, 0) for i in range(count)] if check in FLOP_WIDTHS else snake(count, count)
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
            out[check] = {direction: [[found[direction][(i, j)][0] for j in range(count)] for i in range(count)]
                          for direction in directions}
    return out
