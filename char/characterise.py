#!/usr/bin/env python3
"""Characterise orvet_hv cells with ngspice on their extracted netlists and write Liberty.

    characterise.py --limits signoff/orvet_core.limits.toml --corner typ_3p30V_25C \\
        --netlists build/extracted --lef lef --work build/char --out build/lib [--jobs N]

Every run has its own folder under --work. A run that fails, or a measure that is missing, fails the
whole characterisation, and no Liberty file is written for any corner. The runs and tables are made by
arcs.py (delay, slew, energy and capacitance of every arc), constraints.py (the constraint searches) and
power.py (leakage, and the energy of input edges that move no output), on the definitions of common.py.
"""

import argparse
import os
import sys
import tomllib
from pathlib import Path

from liberty.parser import ExceptionWithLineNum, parse_liberty

import liberty_file
from arcs import arc_runs, enable_runs, flop_runs, tables_of
from common import HERE, cells_from, constraint_from, corners_from, execute, roles
from constraints import constraint_searches, constraints_of, flop_constraints_of, flop_searches
from liberty_file import number, text_of
from power import clock_power_of, latch_pin_power_of, leakage_of, leakage_runs, pin_power_of, quiet_runs
from spice import RunError


def area_from_lef(path):
    for line in Path(path).read_text().splitlines():
        words = line.replace(";", " ").split()
        if len(words) >= 4 and words[0] == "SIZE" and words[2] == "BY":
            return float(words[1]) * float(words[3])
    raise RunError(f"{path} has no SIZE line")


def merged(text, path, order):
    """The Liberty library of path with each cell of the library text in place of its own, the rest as it is.
    A cell that path lacks goes before the first of its cells that follows it in order (cell names, as in
    char/cells.toml), or after its last cell. Every template of the text must be in path as it is."""
    if not path.is_file():
        raise RunError(f"there is no Liberty {path} to characterise into")
    try:
        library = parse_liberty(path.read_text())
    except ExceptionWithLineNum as problem:
        raise RunError(f"{path} is no Liberty the parser reads: {str(problem).splitlines()[0]}") from None
    made = parse_liberty(text)
    kept = {str(group) for group in library.groups}
    for group in made.groups:
        if group.group_name.endswith("_template") and str(group) not in kept:
            raise RunError(f"{path} has no {group.group_name} {text_of(group.args[0])} as the cells made need it")
    fresh = {text_of(group.args[0]): group for group in made.get_groups("cell")}
    for index, group in enumerate(library.groups):
        name = text_of(group.args[0]) if group.group_name == "cell" else None
        if name in fresh:
            library.groups[index] = fresh.pop(name)

    # new cells
    rank = {name: index for index, name in enumerate(order)}
    for name, group in fresh.items():
        if name not in rank:
            raise RunError(f"{path} has no cell {name}, and the cell order does not place it")
        cells = [(index, text_of(other.args[0])) for index, other in enumerate(library.groups)
                 if other.group_name == "cell"]
        later = [index for index, other in cells if rank.get(other, -1) > rank[name]]
        at = later[0] if later else cells[-1][0] + 1 if cells else len(library.groups)
        library.groups.insert(at, group)
    return str(library) + "\n"


def characterise(args):
    grid, cells = cells_from(args.cells_file, args.cell)
    corners = corners_from(args.limits, args.corner)
    settings = constraint_from(args.cells_file) if any(cell.latch or cell.flop for cell in cells) else None
    work = Path(args.work)
    searches, runs = [], []
    for corner in corners:
        for cell in cells:
            if cell.physical:
                continue
            netlist = Path(args.netlists) / f"{cell.name}.spice"
            runs += leakage_runs(cell, corner, netlist, work)
            runs += arc_runs(cell, corner, grid, netlist, work)
            if cell.latch:
                runs += enable_runs(cell, corner, grid, netlist, work)
                runs += quiet_runs(cell, corner, grid, netlist, work)
                searches += constraint_searches(cell, corner, settings, netlist, work)
            if cell.flop:
                runs += flop_runs(cell, corner, grid, netlist, work)
                runs += quiet_runs(cell, corner, grid, netlist, work)
                searches += flop_searches(cell, corner, settings, netlist, work)
    # the searches are the longest tasks, so they start first
    results, seconds = execute(searches + runs, args.jobs)

    libraries = {}
    for corner in corners:
        entries = []
        for cell in cells:
            entry = {"name": cell.name, "area": area_from_lef(Path(args.lef) / f"{cell.name}.lef"),
                     "physical": cell.physical, "inputs": cell.inputs, "outputs": cell.outputs}
            if not cell.physical:
                entry["leakage"] = leakage_of(cell, corner, results)
                entry["arcs"], entry["capacitance"] = tables_of(cell, corner, grid, results, entry["leakage"])
            if cell.latch:
                entry["latch"] = cell.latch
                entry["constraints"] = constraints_of(cell, corner, settings, results)
                entry["pin_power"] = latch_pin_power_of(cell, corner, grid, results, entry["leakage"])
            if cell.flop:
                entry["flop"] = cell.flop
                entry["constraints"] = flop_constraints_of(cell, corner, settings, results)
                entry["pin_power"] = {**pin_power_of(cell, corner, grid, results, entry["leakage"]),
                                      roles(cell)[0]: clock_power_of(cell, corner, grid, results, entry["leakage"])}
            entries.append(entry)
        libraries[corner.name] = liberty_file.library(f"orvet_hv_{corner.name}", corner, grid, entries, settings)

    if args.into:
        order = [cell.name for cell in cells_from(args.cells_file)[1]]
        libraries = {name: merged(text, Path(args.into) / f"orvet_hv_{name}.lib", order)
                     for name, text in libraries.items()}
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name, text in libraries.items():
        (out / f"orvet_hv_{name}.lib").write_text(text)

    print("characterisation: ngspice runs and their CPU minutes; constraint searches: points and runs")
    for corner in corners:
        for cell in cells:
            tasks = [task for task in searches + runs if task.key[1:3] == (corner.name, cell.name)]
            if tasks:
                count = sum(task.simulations for task in tasks)
                spent = sum(seconds[task.key] for task in tasks)
                own = [search for search in searches if search.key[1:3] == (corner.name, cell.name)]
                points = sum(len(search.points) for search in own)
                searched = sum(search.simulations for search in own)
                line = f"  {corner.name:18} {cell.name:10} {count:5d} runs {spent / 60:7.2f} CPU min"
                if points:
                    line += f"; {points} search points, {searched} runs, {searched / points:.1f} a point"
                print(line)
    for search in searches:
        found = results[search.key]
        print(f"  {' '.join(search.key[:4])}: " + ", ".join(
            f"{i},{j} {number(passing)} (fails {number(failing)}, {search.runs[(i, j)]} runs)"
            for (i, j), (passing, failing) in found.items()))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--limits", required=True, help="signoff limits file with the [[corner]] tables")
    parser.add_argument("--corner", action="append", required=True, help="corner name; repeat for more")
    parser.add_argument("--cells-file", default=str(HERE / "cells.toml"))
    parser.add_argument("--cell", action="append", help="only these cells (default: every cell of the file)")
    parser.add_argument("--netlists", required=True, help="folder of CELL.spice from signoff extract")
    parser.add_argument("--lef", required=True, help="folder of CELL.lef, for the areas")
    parser.add_argument("--work", required=True, help="run folders go under it")
    parser.add_argument("--out", required=True, help="folder of the Liberty files")
    parser.add_argument("--into", help="folder of Liberty files into which the cells of --cell are written, in "
                        "place of their own or, for a cell they lack, in the order of --cells-file; every other "
                        "cell is kept as it is there")
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    args = parser.parse_args(argv)
    if args.into and not args.cell:
        parser.error("--into needs --cell")
    try:
        characterise(args)
    except (RunError, OSError, KeyError, tomllib.TOMLDecodeError) as problem:
        print(f"characterise: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
