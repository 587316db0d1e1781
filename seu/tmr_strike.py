#!/usr/bin/env python3
"""The tmr_strike bench: a strike of the design charge at every storage node of each copy of a
triplicated flip-flop, in each stored value, on the netlist that signoff gives, at one corner.

    tmr_strike.py --cell HVTMRDFF --netlist NETLIST --header HEADER --corner NAME --process tt --vdd 3.3 \\
        --temp 25 --qcrit build/seu/qcrit.csv --work FOLDER [--jobs N]

The copies, their storage nodes and their outputs before the vote come from seu/nodes.tcl (QA's
finder, the majority stage's positions traced as QA.VOTER traces them; a vote that QA.VOTER flags
stops it). For each clock level at
which loops hold and each value of D, a run without a strike gives every node's stored value and
every copy's output. Then each node of each loop that holds at that level is struck with the design
charge (seu/strikes.py's DESIGN_CHARGE_FC, which must exceed every critical charge of --qcrit), by the
strike study's pulse and deck, STRIKE_AFTER_NS after the edge that closes the loop. A strike must flip
its own copy's output, leave the other copies' outputs at their level at the end, and leave the voted
output within BAND of its level from the strike to the end. Prints the figures voted_flips,
copies_not_flipped and others_flipped, the number of strikes, and the runs and CPU time. Exit 1 where
a run fails or a state without a strike is not what the copies must hold.
"""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import strikes  # noqa: E402
from strikes import BAND, STUDY, StrikeError, level_of  # noqa: E402
from common import Corner  # noqa: E402
from spice import RunError  # noqa: E402


@dataclass
class Strike:
    node: str
    value: int
    d: int
    hold: int
    copy: int             # index into plan.copies
    flipped: bool         # the struck copy's output ended at the other level
    others: list          # numbers (from 1) of the other copies whose output left its level
    voted_off: float      # the voted output's greatest distance from its level after the strike, V
    struck_end: float     # the struck copy's output at the end, V
    injected_error: float


def tag(k):
    return f"c{k + 1}"


def measures(plan):
    """Measure lines of every copy's output at the strike and at the end, and of the voted output's
    extremes from the strike to the end."""
    voted = strikes.probe(voted_output(plan), plan)
    lines = []
    for k, copy in enumerate(plan.copies):
        net = strikes.probe(copy.output, plan)
        lines += [f"meas tran {tag(k)}_before find v({net}) at=$t_strike",
                  f"meas tran {tag(k)}_end find v({net}) at=$t_judge"]
    lines += [f"meas tran voted_before find v({voted}) at=$t_strike",
              f"meas tran voted_max max v({voted}) from=$t_strike to=$t_judge",
              f"meas tran voted_min min v({voted}) from=$t_strike to=$t_judge"]
    return lines


def names(plan):
    """The measures of measures(plan)."""
    out = ["voted_before", "voted_max", "voted_min"]
    for k in range(len(plan.copies)):
        out += [f"{tag(k)}_before", f"{tag(k)}_end"]
    return out


def voted_output(plan):
    outputs = plan.outputs
    if len(outputs) != 1:
        raise StrikeError(f"{plan.name}: expected one output pin, the voted output, found {outputs}")
    return outputs[0]


def check_plan(plan):
    """Three copies or more, each storage node in exactly one copy."""
    if len(plan.copies) < 3:
        raise StrikeError(f"{plan.name}: seu/nodes.tcl gave {len(plan.copies)} copies under a majority stage, not three")
    held = [node for copy in plan.copies for node in copy.nodes]
    if sorted(held) != sorted(plan.storage):
        raise StrikeError(f"{plan.name}: the copies hold {sorted(held)}, the loops {sorted(plan.storage)}")


def copy_of(plan, node):
    return next(k for k, copy in enumerate(plan.copies) if node in copy.nodes)


def held(runner, plan, corner, loop, d, extra):
    """({node: level}, level) from a run without a strike: every copy's output and the voted output
    keep one level, the same for all, from the strike time to the end."""
    where = f"{plan.name} {corner.name} CLK held at {loop.hold}, D={d}"
    values, state = strikes.held_run(runner, plan, corner, loop, d, Path(plan.name) / corner.name / f"hold{loop.hold}_d{d}",
                                     where, extra, names(plan))
    levels = set()
    for k, copy in enumerate(plan.copies):
        for when in ("before", "end"):
            levels.add(level_of(values[f"{tag(k)}_{when}"], corner.vdd, f"{where}: {copy.output} ({when})"))
    for name in ("voted_before", "voted_max", "voted_min"):
        levels.add(level_of(values[name], corner.vdd, f"{where}: {voted_output(plan)} ({name})"))
    if len(levels) != 1:
        raise StrikeError(f"{where}: the copies' outputs and the voted output do not hold one level without a strike")
    level = levels.pop()
    return state, level


def strike(runner, plan, corner, loop, d, node, value, level, charge, extra):
    """One strike of CHARGE at NODE holding VALUE, judged as the bench judges it."""
    where = f"{plan.name} {corner.name} {node} holding {value}"
    folder = Path(plan.name) / corner.name / f"strike_{node}_{value}"
    values = runner.run((plan.name, corner.name), folder, strikes.strike_deck(plan, corner, loop, d, node, value, charge,
                                                                              STUDY, extra), strikes.strike_names(plan) + names(plan))
    error = strikes.check_injected(values, charge, value, where)
    vdd = corner.vdd
    k = copy_of(plan, node)
    for j in range(len(plan.copies)):
        if abs(values[f"{tag(j)}_before"] - level * vdd) > BAND * vdd:
            raise StrikeError(f"{where}: {plan.copies[j].output} is {values[f'{tag(j)}_before']:.3f} V at the strike, not its held level")
    struck_end = values[f"{tag(k)}_end"]
    flipped = abs(struck_end - (1 - level) * vdd) <= BAND * vdd
    others = [j + 1 for j in range(len(plan.copies))
              if j != k and abs(values[f"{tag(j)}_end"] - level * vdd) > BAND * vdd]
    voted_off = max(abs(values["voted_max"] - level * vdd), abs(values["voted_min"] - level * vdd))
    return Strike(node, value, d, loop.hold, k, flipped, others, voted_off, struck_end, error)


def judge(strike_list, vdd):
    """{voted_flips, copies_not_flipped, others_flipped}: strikes that moved the voted output past BAND,
    that left their own copy unflipped, and that flipped another copy."""
    return {"voted_flips": sum(1 for s in strike_list if s.voted_off > BAND * vdd),
            "copies_not_flipped": sum(1 for s in strike_list if not s.flipped),
            "others_flipped": sum(1 for s in strike_list if s.others)}


def run_bench(args, runner):
    plan = strikes.plan_netlist(args.cell, args.netlist, args.header)
    check_plan(plan)
    charge, greatest = strikes.design_charge(strikes.read_results(args.qcrit))
    corner = Corner(args.corner, args.process, args.vdd, args.temp)
    extra = measures(plan)
    by_hold = {}
    for loop in plan.loops:
        by_hold.setdefault(loop.hold, []).append(loop)
    pool = ThreadPoolExecutor(max_workers=max(1, args.jobs))
    try:
        states = {(hold, d): pool.submit(held, runner, plan, corner, loops[0], d, extra)
                  for hold, loops in sorted(by_hold.items()) for d in (0, 1)}
        jobs = []
        for (hold, d), future in states.items():
            state, level = future.result()
            for loop in by_hold[hold]:
                for node in loop.nodes:
                    jobs.append(pool.submit(strike, runner, plan, corner, loop, d, node, state[node], level, charge, extra))
        results = [job.result() for job in jobs]
    except BaseException:
        pool.shutdown(wait=True, cancel_futures=True)
        raise
    pool.shutdown()
    stored = {(s.node, s.value) for s in results}
    if len(stored) != 2 * len(plan.storage) or len(results) != len(stored):
        raise StrikeError(f"{plan.name} {corner.name}: the strikes do not cover each node once in each stored value")
    return plan, corner, charge, greatest, results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("--cell", required=True)
    parser.add_argument("--netlist", required=True, help="the extracted netlist that signoff gives ($SIGNOFF_NETLIST)")
    parser.add_argument("--header", required=True, help="the corner's models and temperature ($SIGNOFF_HEADER)")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--process", required=True)
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--temp", type=float, required=True)
    parser.add_argument("--qcrit", required=True, help="the strike study's critical charges (build/seu/qcrit.csv)")
    parser.add_argument("--work", required=True)
    parser.add_argument("--jobs", type=int, default=1)
    args = parser.parse_args(argv)
    runner = strikes.Runner(args.work)
    try:
        plan, corner, charge, greatest, results = run_bench(args, runner)
    except (RunError, StrikeError, OSError, KeyError) as problem:
        print(f"tmr_strike: {problem}", file=sys.stderr)
        return 1
    vdd = corner.vdd
    print(f"# {plan.name} {corner.name}: copies " + "; ".join(
        f"{k + 1}: {' '.join(copy.nodes)} (output {copy.output})" for k, copy in enumerate(plan.copies)))
    print(f"# design charge {charge:g} fC, above the greatest critical charge of {args.qcrit}, {greatest.qcrit_fc:.2f} fC "
          f"({greatest.cell} {greatest.corner} {greatest.node} holding {greatest.value}); pulse tau1 {STUDY.tau1_ps:g} ps, "
          f"tau2 {STUDY.tau2_ps:g} ps, {strikes.STRIKE_AFTER_NS:g} ns after the edge that closes the struck loop")
    for s in results:
        copy = plan.copies[s.copy]
        others = f"copies {', '.join(map(str, s.others))} flipped" if s.others else "the other copies held"
        print(f"# strike {s.node} holding {s.value} (D={s.d}, CLK held at {s.hold}): copy {s.copy + 1}'s {copy.output} "
              f"{'flipped' if s.flipped else 'not flipped'} ({s.struck_end:.3f} V at the end); {others}; "
              f"{voted_output(plan)} at most {s.voted_off:.3f} V from its level; injected charge error {100 * s.injected_error:+.3f}%")
    runs, seconds = runner.cpu[(plan.name, corner.name)]
    print(f"# {len(results)} strikes; CPU {seconds / 60:.2f} min in {runs} ngspice runs")
    for name, count in judge(results, vdd).items():
        print(f"{name} = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
