#!/usr/bin/env python3
"""Write reports/between-points.md: the holds of every latch and flip-flop of char/cells.toml searched midway
between the related-pin points of their tables, against the Liberty of each corner read there.

    between_report.py --limits signoff/orvet_core.limits.toml --corner typ_3p30V_25C [--corner ...] \\
        --netlists build/extracted --lib-dir lib --work build/between/work --jobs 8 > between-points.md

The holds are those whose tables take hold_slew_ns of [constraint] as their related-pin transitions: hold
of data rising and falling, and a flip-flop's removal. Each is searched at the middle of each pair of
neighbouring hold_slew_ns points with the constrained pin at each point of slew_ns; at the middle of each
pair of neighbouring slew_ns points with the related pin at each of MIDWAY_ROWS_NS; and at the related
middles with the constrained pin at INSIDE_NS, inside the table's cells. The searches
are the characteriser's own decks and search on the extracted netlists (benches/between_points.py, without
a header: the characteriser's model line), each first bracket centred on the Liberty's value. Each search
runs as one task of a pool of --jobs, one thread a run. The Liberty files are lib-dir/orvet_hv_CORNER.lib.

The report gives every point, the simulated and the Liberty's constraint and their cover (the Liberty
plus the larger of 5% and 2 ps, less the simulated one), and the least cover of each table. It is made
by make between-report, which CI does not run. Exit 1 where a search or a Liberty read fails; a point
whose cover is under 0 is reported, not an error.
"""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(ROOT / "char"))

from between_points import search_at, timing_of  # noqa: E402
from common import HOLDS, cells_from, constraint_from, corners_from  # noqa: E402
from constraints import FLOP_CHECKS  # noqa: E402
from liberty_constraint import TOLERANCE, TOLERANCE_PS, BenchError, constraint_at, cover  # noqa: E402
from spice import RunError  # noqa: E402

CELLS = ROOT / "char/cells.toml"
MIDWAY_ROWS_NS = (0.5, 2.0, 4.0)     # related pin for the constrained midpoints, each a point of hold_slew_ns
# where the hold of D rising bends most along the constrained pin's transition, between 0.04 and 0.5 ns
INSIDE_NS = 0.11


def midpoints(values):
    return [(first + second) / 2 for first, second in zip(values, values[1:])]


def points_of(settings):
    """The (related, constrained) points of each hold table: related midpoints at each constrained point,
    constrained midpoints at MIDWAY_ROWS_NS, then related midpoints at INSIDE_NS."""
    related, constrained = settings.hold_slew_ns, settings.slew_ns
    if not related:
        raise BenchError(f"{CELLS}: [constraint] has no hold_slew_ns")
    missing = [row for row in MIDWAY_ROWS_NS if row not in related]
    if missing:
        raise BenchError(f"{CELLS}: [constraint] hold_slew_ns lacks {', '.join(f'{row:g}' for row in missing)} ns")
    out = [(middle, column) for column in constrained for middle in midpoints(related)]
    out += [(row, middle) for row in MIDWAY_ROWS_NS for middle in midpoints(constrained)]
    return out + [(middle, INSIDE_NS) for middle in midpoints(related)]


def holds_of(cell):
    """(check, direction) of each hold table of a latch or flip-flop."""
    if cell.flop:
        return [(check, direction) for check in HOLDS for direction in FLOP_CHECKS[check]]
    if cell.latch:
        return [("hold", "rise"), ("hold", "fall")]
    return []


def row_line(cell, check, direction, corner, point, simulated, liberty):
    margin = cover(simulated, liberty)
    return (f"| {cell} | {check} {direction} | {corner} | {point[0]:g} | {point[1]:g} | {simulated:.1f} | "
            f"{liberty:.1f} | {margin:.2f} |", margin)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("--limits", required=True)
    parser.add_argument("--corner", action="append", required=True)
    parser.add_argument("--netlists", required=True)
    parser.add_argument("--lib-dir", required=True)
    parser.add_argument("--work", required=True)
    parser.add_argument("--jobs", type=int, default=1)
    args = parser.parse_args(argv)
    try:
        settings = constraint_from(CELLS)
        points = points_of(settings)
        corners = corners_from(args.limits, args.corner)
        _, cells = cells_from(CELLS)
        tasks = []
        for cell in cells:
            for check, direction in holds_of(cell):
                pin, related, kind = timing_of(cell, check)
                for corner in corners:
                    lib = Path(args.lib_dir) / f"orvet_hv_{corner.name}.lib"
                    for number, point in enumerate(points):
                        liberty = constraint_at(lib, cell.name, pin, related, kind, direction, *point)
                        work = Path(args.work) / corner.name / cell.name / f"{check}_{direction}" / f"point_{number}"
                        tasks.append((cell, check, direction, corner, point, liberty, work))
        if not tasks:
            raise BenchError(f"{CELLS} has no latch or flip-flop")
        netlists = Path(args.netlists)

        def one(task):
            cell, check, direction, corner, point, liberty, work = task
            return search_at(cell, corner, netlists / f"{cell.name}.spice", None, settings, check, direction,
                             point, work, centre=liberty / 1e3)

        with ThreadPoolExecutor(max(1, args.jobs)) as pool:
            found = list(pool.map(one, tasks))
    except (BenchError, RunError, OSError) as problem:
        print(f"between_report: {problem}", file=sys.stderr)
        return 1
    runs = sum(count for _, count, _ in found)
    seconds = sum(spent for _, _, spent in found)
    lines, least = [], {}
    for (cell, check, direction, corner, point, liberty, _), (value, _, _) in zip(tasks, found):
        line, margin = row_line(cell.name, check, direction, corner.name, point, value * 1e3, liberty)
        lines.append(line)
        key = (cell.name, f"{check} {direction}", corner.name)
        if key not in least or margin < least[key][0]:
            least[key] = (margin, point)
    misses = sum(1 for margin, _ in least.values() if margin < 0)
    print("# Holds between the Liberty's table points\n")
    print("Generated by `make between-report` (benches/between_report.py); do not edit. The holds of every latch and "
          "flip-flop, searched by the characteriser's own decks and search on the extracted netlists with straight "
          "ramps from ideal sources, midway between the related-pin points of their tables "
          f"({', '.join(f'{value:g}' for value in settings.hold_slew_ns)} ns) with the constrained pin at each "
          f"of its points ({', '.join(f'{value:g}' for value in settings.slew_ns)} ns) and at {INSIDE_NS:g} ns, "
          f"and midway between the constrained-pin points with the related pin at "
          f"{', '.join(f'{row:g}' for row in MIDWAY_ROWS_NS)} ns; against the committed "
          f"Liberty read there by bilinear interpolation, as a timer reads it. Cover: the Liberty plus the larger "
          f"of {TOLERANCE:.0%} and {TOLERANCE_PS:g} ps, less the simulated hold; under 0, the Liberty lies further "
          f"under the cell's hold. {len(tasks)} searches, {runs} ngspice runs, {seconds / 60:.1f} CPU minutes.\n")
    print("## Least cover of each table\n")
    print("| cell | check | corner | least cover (ps) | at related, constrained (ns) |")
    print("|---|---|---|---|---|")
    for (cell, check, corner), (margin, point) in least.items():
        print(f"| {cell} | {check} | {corner} | {margin:.2f} | {point[0]:g}, {point[1]:g} |")
    print(f"\n{len(least)} tables, {misses} with a point under 0.\n")
    print("## Every point\n")
    print("| cell | check | corner | related (ns) | constrained (ns) | simulated (ps) | Liberty (ps) | cover (ps) |")
    print("|---|---|---|---|---|---|---|---|")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
