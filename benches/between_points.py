#!/usr/bin/env python3
"""The between-points bench: a latch's or flip-flop's constraint searched at pin transitions that lie between
the points of its Liberty table, against the Liberty read there as a timer reads it.

    between_points.py --cell HVDFFR --netlist NETLIST --header HEADER --corner NAME --process tt --vdd 3.3 \\
        --temp 25 --lib LIBERTY --work FOLDER --check hold --direction fall --at 1.5,0.04 [--at R,C ...]

--at gives the related and the constrained pin's transitions in ns (10-90%). Each point is searched by the
characteriser's own decks and search (char/constraints.py, [constraint] of char/cells.toml), so the
constraint is that of doc/characterisation.md, with straight ramps from ideal sources; the search's first
bracket is centred on the Liberty's value there, with the half-width of a predicted point, and is moved
and widened where it misses. The decks take their models and temperature from HEADER in place of the
characteriser's model line. --direction is the constrained pin's edge (rise or fall), as in the Liberty
table's name.

Prints, for each point, the simulated constraint, the Liberty's and their cover, and cover_ps: the least
cover over the points, where a point's cover is the Liberty's constraint plus the larger of 5% of the
simulated one and 2 ps, less the simulated one (benches/liberty_constraint.py). It is under 0 where the
Liberty lies further under the cell's constraint. Exit 1 where a file is missing, a run fails, a search
brackets no answer, or the Liberty lacks the table or a point lies outside it.
"""

import argparse
import dataclasses
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(ROOT / "char"))

from common import Corner, cells_from, constraint_from, roles  # noqa: E402
from constraints import CASES, FLOP_CHECKS, Search  # noqa: E402
from liberty_constraint import BenchError, constraint_at, cover  # noqa: E402
from spice import RunError  # noqa: E402

CELLS = ROOT / "char/cells.toml"
LATCH_CHECKS = {"setup": ("rise", "fall"), "hold": ("rise", "fall")}
TABLE_CHECKS = ("setup", "hold", "recovery", "removal")


class HeaderSearch(Search):
    """The characteriser's search, its decks on the models and temperature of a header file (None: on the
    characteriser's own model line, as characterisation runs them)."""

    def __init__(self, *args, header, **keywords):
        super().__init__(*args, **keywords)
        self.header = Path(header).resolve() if header is not None else None

    def deck(self, step):
        text = super().deck(step)
        if self.header is None:
            return text
        models = f".lib cornerMOShv.lib {self.corner.section}\n"
        temp = f".temp {step.values['temp']}\n"
        if text.count(models) != 1 or text.count(temp) != 1:
            raise BenchError(f"the deck of {self.cell.name} has not one model line {models.strip()!r} and one "
                             f"{temp.strip()!r} for the header to replace")
        return text.replace(models, f".include {self.header}\n").replace(temp, "")


def point_of(text):
    """(related, constrained) transitions in ns from "R,C"."""
    try:
        related, constrained = (float(word) for word in text.split(","))
    except ValueError:
        raise BenchError(f"--at {text!r} is not two transitions in ns, R,C") from None
    if related <= 0 or constrained <= 0:
        raise BenchError(f"--at {text!r}: transitions must be over 0")
    return related, constrained


def timing_of(cell, check):
    """(constrained pin, related pin, Liberty timing_type) of a check of a latch or flip-flop."""
    if cell.flop:
        clock, data, clear = roles(cell)
        if check not in TABLE_CHECKS:
            raise BenchError(f"{cell.name}: no table check {check} of a flip-flop")
        return (clear if check in ("recovery", "removal") else data), clock, f"{check}_rising"
    if cell.latch:
        if check not in LATCH_CHECKS:
            raise BenchError(f"{cell.name}: no table check {check} of a latch")
        return cell.latch["data_in"], cell.latch["enable"], f"{check}_falling"
    raise BenchError(f"{cell.name} is neither a latch nor a flip-flop in {CELLS}")


def least(rows):
    """The row of least cover: rows of (point, simulated, liberty, cover)."""
    if not rows:
        raise BenchError("no point was searched")
    return min(rows, key=lambda entry: entry[3])


def search_at(cell, corner, netlist, header, settings, check, direction, point, work, centre=None):
    """The constraint at one (related, constrained) point in ns, by the characteriser's search: a table of
    one point, (1, 2) of the list [first slew_ns, related, constrained] that stands for both the related
    and the constrained transitions of every check; its first stays the grid's, as a flip-flop's store
    pulse takes it. With centre (ns), the first bracket is centred there with the half-width of a
    predicted point, as the characteriser centres a point that its neighbours predict; a bracket that
    misses the answer is moved and widened as there."""
    directions = FLOP_CHECKS[check] if cell.flop else LATCH_CHECKS[check]
    if direction not in directions:
        raise BenchError(f"{cell.name} {check}: no direction {direction}, only {', '.join(directions)}")
    related, constrained = point
    one = dataclasses.replace(settings, slew_ns=[settings.slew_ns[0], related, constrained], hold_slew_ns=[])
    if centre is not None:
        one = dataclasses.replace(one, start_ns=centre, half_width_ns=settings.predicted_half_width_ns,
                                  predicted_half_width_ns=0.0)
    search = HeaderSearch((check, corner.name, cell.name, direction), cell, corner, Path(netlist), one, check,
                          CASES[direction], [(1, 2)], Path(work), header=header)
    found, seconds = search.run()
    return found[(1, 2)][0], search.simulations, seconds


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("--cell", required=True)
    parser.add_argument("--netlist", required=True, help="the cell's extracted netlist ($SIGNOFF_NETLIST)")
    parser.add_argument("--header", required=True, help="the corner's models and temperature ($SIGNOFF_HEADER)")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--process", required=True)
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--temp", type=float, required=True)
    parser.add_argument("--lib", required=True, help="the corner's Liberty")
    parser.add_argument("--work", required=True)
    parser.add_argument("--check", required=True, choices=TABLE_CHECKS)
    parser.add_argument("--direction", required=True, choices=("rise", "fall"))
    parser.add_argument("--at", action="append", required=True, metavar="R,C")
    args = parser.parse_args(argv)
    try:
        for path in (args.header, args.netlist):
            if not Path(path).is_file():
                raise BenchError(f"there is no file {path}")
        points = [point_of(text) for text in args.at]
        _, cells = cells_from(CELLS, [args.cell])
        cell = cells[0]
        pin, related, kind = timing_of(cell, args.check)
        settings = constraint_from(CELLS)
        corner = Corner(args.corner, args.process, args.vdd, args.temp)
        rows, runs, seconds = [], 0, 0.0
        for number, point in enumerate(points):
            liberty = constraint_at(args.lib, args.cell, pin, related, kind, args.direction, *point)
            value, count, spent = search_at(cell, corner, args.netlist, args.header, settings, args.check,
                                            args.direction, point, Path(args.work) / f"point_{number}",
                                            centre=liberty / 1e3)
            simulated = value * 1e3
            rows.append((point, simulated, liberty, cover(simulated, liberty)))
            runs, seconds = runs + count, seconds + spent
        worst = least(rows)
    except (BenchError, RunError, OSError) as problem:
        print(f"between_points: {problem}", file=sys.stderr)
        return 1
    edge = "rising" if args.direction == "rise" else "falling"
    print(f"# {args.cell} {args.corner}: {args.check} of {pin} {edge} against {related} ({kind}), "
          f"{runs} ngspice runs, CPU {seconds / 60:.2f} min")
    print(f"# {related} ns, {pin} ns: simulated, {args.lib}, cover (ps)")
    for (first, second), simulated, liberty, margin in rows:
        print(f"# {first:g}, {second:g}: {simulated:.1f}, {liberty:.1f}, {margin:.1f}")
    (first, second), simulated, liberty, _ = worst
    print(f"related_ns = {first:.4f}")
    print(f"constrained_ns = {second:.4f}")
    print(f"simulated_ps = {simulated:.2f}")
    print(f"liberty_ps = {liberty:.2f}")
    print(f"cover_ps = {worst[3]:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
