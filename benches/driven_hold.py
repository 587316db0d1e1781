#!/usr/bin/env python3
"""The driven-hold bench: a flip-flop's hold of D falling with its clock and data pins each driven by a
library cell, measured at the flip-flop's pins, against its Liberty at the pin slews measured.

    driven_hold.py --cell HVTMRDFF --netlist NETLIST --driver HVINV_X1 --driver-netlist DRIVER_NETLIST \\
        --header HEADER --corner NAME --vdd 3.0 --lib LIBERTY --work FOLDER [--flops N] [--gap-ns G] [--tmax-ns T]

The hold is that of doc/characterisation.md: Q holds 0, D rises with the clock low, the clock rises, D
falls after it, and Q must end at 1 with its clock-to-Q delay within PUSHOUT of the reference run's, in
which D falls --gap-ns after the clock. Each driver's input is a ramp of INPUT_SLEW_NS (10-90%).
With --flops N, N flip-flops share one clock net and its one driver, and each D has its own driver fed
from one source, so the N D pins fall together; every flip-flop must hold. The search (char/constraints.py)
moves the data driver's input edge; the hold is the time from the clock pin's 50% point to the D pin's in
the least passing run. The pin slews are those of the reference run, in which no D edge lies near the
clock edge. The Liberty's hold_rising fall_constraint of D is read at those slews as a timer reads it.

Prints hold_ps, liberty_ps, clock_slew_ns, data_slew_ns, and cover_ps: the Liberty's hold, plus the
larger of 5% of the simulated hold and 2 ps, less the simulated hold, which is under 0 where the Liberty
is further under the cell's hold (benches/liberty_constraint.py). Exit 1 where a run fails, the reference
run does not capture, the search brackets no answer, or the Liberty lacks the table or the slews lie
outside it.
"""

import argparse
import string
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(ROOT / "char"))

import spice  # noqa: E402
from common import BAND, SLEW_HIGH, SLEW_LOW, cells_from, constraint_from, edge_time, roles, state_pin, wave  # noqa: E402
from constraints import PUSHOUT, margin_of, search  # noqa: E402
from liberty_constraint import BenchError, constraint_at, cover  # noqa: E402
from liberty_file import number  # noqa: E402
from spice import RunError  # noqa: E402

DECK = HERE / "driven_hold.sp"
CELLS = ROOT / "char/cells.toml"
INPUT_SLEW_NS = 0.04
LEAD_NS = 0.5             # the store pulse's clock edge
TMAX_NS = 0.005           # time step cap: the driven edges' tails move the hold by 1 ps at 0.05 ns


def port_line(ports, nets):
    missing = [port for port in ports if port not in nets]
    if missing:
        raise BenchError(f"no net for ports {', '.join(missing)}")
    return " ".join(nets[port] for port in ports)


class Bench:
    """The decks and runs of one search."""

    def __init__(self, args):
        _, cells = cells_from(CELLS, [args.cell, args.driver])
        self.cell = next(c for c in cells if c.name == args.cell)
        driver = next(c for c in cells if c.name == args.driver)
        if not self.cell.flop:
            raise BenchError(f"{args.cell} is not a flip-flop in {CELLS}")
        if len(driver.inputs) != 1 or list(driver.outputs.values()) != [f"!{driver.inputs[0]}"]:
            raise BenchError(f"{args.driver} is not an inverter in {CELLS}")
        if args.flops < 1:
            raise BenchError("--flops must be at least 1")
        self.settings = constraint_from(CELLS)
        self.args = args
        self.vdd = args.vdd
        self.clock, self.data, self.clear = roles(self.cell)
        self.output = state_pin(self.cell)
        self.driver_in, self.driver_out = driver.inputs[0], next(iter(driver.outputs))
        self.ports = spice.subckt_ports(args.netlist, args.cell)
        self.driver_ports = spice.subckt_ports(args.driver_netlist, args.driver)
        self.gap = args.gap_ns
        self.ramp = INPUT_SLEW_NS / (SLEW_HIGH - SLEW_LOW)
        self.settle = max(self.settings.settle_ns, self.gap)
        self.runs = 0
        self.seconds = 0.0

    def times(self, value):
        """(t_before, t_clock_in, t_from, t_stop) in ns: the 50% points of the driver inputs' edges."""
        store = LEAD_NS
        d_rise = store + 2 * self.gap
        t_before = d_rise + self.gap
        clock_mid = t_before + self.gap + max(0.0, -value)
        last = max(clock_mid, clock_mid + value) + self.ramp / 2
        return t_before, clock_mid, last + self.settle, last + 2 * self.settle

    def pin_waves(self, value, ramp):
        """(clock, data) points at the pins, each edge a straight ramp of RAMP ns (0 to 100%) centred on
        its time: the clock pulses high to store Q = 0, D rises, the clock rises, D falls value ns later."""
        vdd, half = self.vdd, ramp / 2
        _, clock_mid, _, _ = self.times(value)
        store, d_rise = LEAD_NS, LEAD_NS + 2 * self.gap
        clock = [(0, 0), (store - half, 0), (store + half, vdd), (store + self.gap - half, vdd),
                 (store + self.gap + half, 0), (clock_mid - half, 0), (clock_mid + half, vdd)]
        data = [(0, 0), (d_rise - half, 0), (d_rise + half, vdd), (clock_mid + value - half, vdd),
                (clock_mid + value + half, 0)]
        return clock, data

    def deck(self, value):
        vdd = self.vdd
        t_before, clock_mid, t_from, t_stop = self.times(value)
        clock_pins, data_pins = self.pin_waves(value, self.ramp)
        inverse = lambda points: [(t, vdd - v) for t, v in points]
        nets = {self.driver_in: "clock_in", self.driver_out: "p_clock", "VDD": "vdd", "VSS": "vss"}
        drivers = [f"Xclock {port_line(self.driver_ports, nets)} {self.args.driver}"]
        flops, stops, measures = [], [], []
        middle, band_low, band_high = number(vdd / 2), number((1 - BAND) * vdd), number((1 + BAND) * vdd)
        for k in range(1, self.args.flops + 1):
            nets = {self.driver_in: "data_in", self.driver_out: f"p_data{k}", "VDD": "vdd", "VSS": "vss"}
            drivers.append(f"Xdata{k} {port_line(self.driver_ports, nets)} {self.args.driver}")
            nets = {self.clock: "p_clock", self.data: f"p_data{k}", self.clear: "vdd", self.output: f"q{k}",
                    "VDD": "vdd", "VSS": "vss"}
            nets.update({pin: f"n_{pin.lower()}{k}" for pin in self.cell.outputs if pin != self.output})
            flops.append(f"Xdut{k} {port_line(self.ports, nets)} {self.args.cell}")
            flops += [f"Cload{k} q{k} 0 {number(self.settings.load_pf)}p"]
            flops += [f"Cload{k}_{pin.lower()} n_{pin.lower()}{k} 0 {number(self.settings.load_pf)}p"
                      for pin in self.cell.outputs if pin != self.output]
            stops += [f"stop when v(q{k}) < {band_low} when time > {edge_time(t_from)}n",
                      f"stop when v(q{k}) > {band_high} when time > {edge_time(t_from)}n"]
            measures += [f"meas tran q_before{k} find v(q{k}) at={edge_time(t_before)}n",
                         f"meas tran q_low{k} min v(q{k}) from={edge_time(t_from)}n",
                         f"meas tran q_high{k} max v(q{k}) from={edge_time(t_from)}n",
                         f"meas tran q_top{k} max v(q{k}) from={edge_time(t_before)}n",
                         f"if q_top{k} > {middle}",
                         f"meas tran t_q{k} when v(q{k})={middle} rise=1 from={edge_time(t_before)}n",
                         "else", f'echo "t_q{k} = -1"', "end"]
        values = {
            "cell": self.args.cell, "data": self.data, "clock": self.clock, "driver": self.args.driver,
            "detail": f"driver inputs {number(value)} ns apart", "flops": self.args.flops,
            "corner": self.args.corner, "header": Path(self.args.header).resolve(),
            "netlist": Path(self.args.netlist).resolve(), "driver_netlist": Path(self.args.driver_netlist).resolve(),
            "vdd": number(vdd), "clock_wave": wave(inverse(clock_pins)), "data_wave": wave(inverse(data_pins)),
            "drivers": "\n".join(drivers), "flip_flops": "\n".join(flops),
            "tstep": edge_time(min(max(self.ramp / 20.0, 0.001), 0.01)), "t_stop": edge_time(t_stop),
            "tmax": number(self.args.tmax_ns), "band_low": band_low, "band_high": band_high,
            "t_from": edge_time(t_from), "stops": "\n".join(stops), "clock_node": "p_clock",
            "data_node": "p_data1", "middle": middle, "t_before": edge_time(t_before),
            "low": number(SLEW_LOW * vdd), "high": number(SLEW_HIGH * vdd), "measures": "\n".join(measures),
        }
        return string.Template(DECK.read_text()).substitute(values)

    def names(self):
        out = ["t_last", "t_clock", "t_data", "clock_slew", "data_slew"]
        for k in range(1, self.args.flops + 1):
            out += [f"q_before{k}", f"q_low{k}", f"q_high{k}", f"q_top{k}", f"t_q{k}"]
        return out

    def simulate(self, value, name, limits=None):
        folder = Path(self.args.work) / self.args.corner / name
        measures, spent = spice.run(self.deck(value), folder, self.names())
        self.runs += 1
        self.seconds += spent
        try:
            return measures, judge(measures, self.times(value), self.vdd, self.args.flops, limits)
        except BenchError as problem:
            raise BenchError(f"{folder}: {problem}") from None


def judge(measures, times, vdd, flops, limits=None):
    """[(passes, delay)] of each flip-flop of one run, delay in ns from the clock pin's 50% point to Q's (None
    where Q did not rise). A flip-flop passes where its Q stays within BAND of 1 from t_from to the end of the
    run and, with limits, its delay is at most its limit. Q not at 0 before the clock edge is an error, as
    is a run that ended early with every Q within its band."""
    t_before, _, t_from, t_stop = times
    out = []
    for k in range(1, flops + 1):
        if abs(measures[f"q_before{k}"]) > BAND * vdd:
            raise BenchError(f"Q of flip-flop {k} at {measures[f'q_before{k}']:.4g} V before the clock edge, not 0")
        inside = (1 - BAND) * vdd <= measures[f"q_low{k}"] and measures[f"q_high{k}"] <= (1 + BAND) * vdd
        delay = measures[f"t_q{k}"] * 1e9 - measures["t_clock"] * 1e9 if measures[f"t_q{k}"] >= 0 else None
        out.append((inside, delay))
    if all(inside for inside, _ in out) and measures["t_last"] < (t_stop - 1e-3) * 1e-9:
        raise BenchError(f"the run ended at {measures['t_last'] * 1e9:.4g} ns, before {t_stop:.4g} ns, "
                         f"with every Q within its band")
    if limits is not None:
        out = [(inside and delay is not None and delay <= limit, delay) for (inside, delay), limit in zip(out, limits)]
    return out


def outcome(flops, limits, references):
    """(passes, margin) of a run for search(): it passes where every flip-flop passes; the margin is the
    greatest of the flip-flops' margins, or None where one has none."""
    margins = [margin_of(passes, delay, limit, reference)
               for (passes, delay), limit, reference in zip(flops, limits, references)]
    passes = all(passes for passes, _ in flops)
    if any(margin is None for margin in margins):
        return passes, None
    return passes, max(margins)


def run_bench(bench):
    reference, flops = bench.simulate(bench.gap, "reference")
    if not all(inside and delay is not None for inside, delay in flops):
        raise BenchError(f"the reference run, D falling {bench.gap:g} ns after the clock, does not capture 1 in every flip-flop")
    references = [delay for _, delay in flops]
    limits = [(1 + PUSHOUT) * delay for delay in references]
    found = {}

    def evaluate(value):
        measures, flops = bench.simulate(value, f"step_{bench.runs:02d}", limits)
        found[value] = measures
        return outcome(flops, limits, references)

    settings = bench.settings
    try:
        passing, failing = search(evaluate, settings.start_ns, settings.half_width_ns, settings.step_ns,
                                  settings.widenings)
    except RunError as problem:
        raise BenchError(f"the search: {problem}") from None
    best = found[passing]
    return reference, references, best, found[failing]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("--cell", required=True)
    parser.add_argument("--netlist", required=True, help="the flip-flop's extracted netlist ($SIGNOFF_NETLIST)")
    parser.add_argument("--driver", required=True)
    parser.add_argument("--driver-netlist", required=True)
    parser.add_argument("--header", required=True, help="the corner's models and temperature ($SIGNOFF_HEADER)")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--lib", required=True, help="the corner's Liberty")
    parser.add_argument("--work", required=True)
    parser.add_argument("--flops", type=int, default=1)
    parser.add_argument("--gap-ns", type=float, default=2.0, help="between the reference run's edges, and the others'")
    parser.add_argument("--tmax-ns", type=float, default=TMAX_NS, help="the transient's time step cap")
    args = parser.parse_args(argv)
    try:
        for path in (args.header, args.netlist, args.driver_netlist):
            if not Path(path).is_file():
                raise BenchError(f"there is no file {path}")
        bench = Bench(args)
        reference, references, best, failing = run_bench(bench)
        clock_slew, data_slew = reference["clock_slew"] * 1e9, reference["data_slew"] * 1e9
        hold = (best["t_data"] - best["t_clock"]) * 1e12
        missed = (failing["t_data"] - failing["t_clock"]) * 1e12
        liberty = constraint_at(args.lib, args.cell, bench.data, bench.clock, "hold_rising", "fall", clock_slew, data_slew)
    except (BenchError, RunError, OSError) as problem:
        print(f"driven_hold: {problem}", file=sys.stderr)
        return 1
    print(f"# {args.cell} {args.corner}: {bench.clock} and {bench.data} each driven by {args.driver}, its input a "
          f"{INPUT_SLEW_NS:g} ns ramp; {args.flops} flip-flop(s) on one {bench.clock} net, "
          f"{number(bench.settings.load_pf * 1e3)} fF on each Q")
    print(f"# reference run ({bench.data} falling {args.gap_ns:g} ns after {bench.clock}): pin slews {bench.clock} "
          f"{clock_slew:.3f} ns, {bench.data} {data_slew:.3f} ns; {bench.clock} to Q {1e3 * max(references):.1f} ps")
    print(f"# hold of {bench.data} falling at the pins: passes at {hold:.1f} ps, fails at {missed:.1f} ps; "
          f"{bench.runs} ngspice runs, CPU {bench.seconds / 60:.2f} min")
    print(f"# {args.lib} hold_rising fall_constraint at those slews: {liberty:.1f} ps")
    print(f"hold_ps = {hold:.2f}")
    print(f"liberty_ps = {liberty:.2f}")
    print(f"clock_slew_ns = {clock_slew:.4f}")
    print(f"data_slew_ns = {data_slew:.4f}")
    print(f"cover_ps = {cover(hold, liberty):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
