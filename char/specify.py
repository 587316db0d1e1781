#!/usr/bin/env python3
"""Write a cell's Verilog model with a specify block made from Liberty tables.

    specify.py --lib lib/orvet_hv_typ_3p30V_25C.lib --cell HVINV_X1 cells/HVINV_X1/HVINV_X1.v > out.v

The model is copied as it is, less any specify block it had; the new block goes before endmodule.
Each delay is one table entry, at the slew and load indices of specify_point in char/cells.toml,
and the block says which. Setup, hold and pulse width are entries at the related and constrained
slew indices of specify_point in [constraint]. A cell without timing arcs gets no block.
"""

import argparse
import re
import sys
import tomllib
from pathlib import Path

from liberty.parser import ExceptionWithLineNum, parse_liberty

from liberty_file import LibertyError, cell_of, number, text_of

HERE = Path(__file__).resolve().parent
OLD_BLOCK = re.compile(r"\n[ \t]*// specify: generated.*?endspecify[ \t]*\n", re.DOTALL)


class SpecifyError(Exception):
    pass


def table_entry(timing, name, slew_index, load_index):
    groups = timing.get_groups(name)
    if len(groups) != 1:
        raise SpecifyError(f"a timing group of {text_of(timing['related_pin'])} has {len(groups)} {name} tables")
    table = groups[0]
    slews = table.get_array("index_1")[0]
    loads = table.get_array("index_2")[0]
    values = table.get_array("values")
    if values.shape != (len(slews), len(loads)):
        raise SpecifyError(f"{name} of {text_of(timing['related_pin'])}: values are {values.shape}, "
                           f"indices {len(slews)} x {len(loads)}")
    if slew_index >= len(slews) or load_index >= len(loads):
        raise SpecifyError(f"{name}: no entry {slew_index}, {load_index} in a {len(slews)} x {len(loads)} table")
    return float(values[slew_index][load_index]), float(slews[slew_index]), float(loads[load_index])


def constraint_entry(timing, name, point):
    """Entry at point (related, constrained index) of a constraint table, or at its related index alone
    in a one-index table, with the index values."""
    groups = timing.get_groups(name)
    if len(groups) != 1:
        raise SpecifyError(f"a {text_of(timing['timing_type'])} group has {len(groups)} {name} tables")
    table = groups[0]
    values = table.get_array("values")
    indices = [table.get_array("index_1")[0]]
    if table.get("index_2") is not None:
        indices.append(table.get_array("index_2")[0])
    else:
        values = values[0]
        point = point[:1]
    if values.shape != tuple(len(index) for index in indices):
        raise SpecifyError(f"{name} of {text_of(timing['timing_type'])}: values are {values.shape}, "
                           f"indices {' x '.join(str(len(index)) for index in indices)}")
    if any(at >= len(index) for at, index in zip(point, indices)):
        raise SpecifyError(f"{name}: no entry {', '.join(map(str, point))} in a "
                           f"{' x '.join(str(len(index)) for index in indices)} table")
    return float(values[tuple(point)]), [float(index[at]) for at, index in zip(point, indices)]


def latch_data(cell):
    latches = cell.get_groups("latch")
    if len(latches) != 1:
        raise SpecifyError(f"a cell with a rising_edge arc has {len(latches)} latch groups")
    return text_of(latches[0]["data_in"])


def block(library, cell_name, lib_name, slew_index, load_index, indent="\t", constraint_point=None):
    cell = cell_of(library, cell_name)
    lines, checks, widths = [], {}, []
    point = None
    slews = {}                      # index values of the setup and hold entries ("check") and the width entry
    for pin in cell.get_groups("pin"):
        name = text_of(pin.args[0])
        for timing in pin.get_groups("timing"):
            kind = text_of(timing.get("timing_type", "combinational"))
            related = text_of(timing["related_pin"])
            if kind in ("combinational", "rising_edge"):
                rise, slew, load = table_entry(timing, "cell_rise", slew_index, load_index)
                fall, _, _ = table_entry(timing, "cell_fall", slew_index, load_index)
                point = (slew, load)
                path = f"{related} => {name}" if kind == "combinational" else \
                    f"posedge {related} => ({name} +: {latch_data(cell)})"
                lines.append(f"{indent}{indent}({path}) = ({rise:.3f}, {fall:.3f});")
            elif kind in ("setup_falling", "hold_falling", "min_pulse_width") and constraint_point is None:
                raise SpecifyError(f"{cell_name}: {kind} needs the specify_point of [constraint]")
            elif kind in ("setup_falling", "hold_falling"):
                for direction in ("rise", "fall"):
                    value, slews["check"] = constraint_entry(timing, f"{direction}_constraint", constraint_point)
                    checks.setdefault((related, name, direction), {})[kind.split("_")[0]] = value
            elif kind == "min_pulse_width":
                value, slews["width"] = constraint_entry(timing, "rise_constraint", constraint_point)
                widths.append(f"{indent}{indent}$width(posedge {related}, {number(value)});")
            else:
                raise SpecifyError(f"{cell_name}: timing_type {kind} has no specify form here yet")
    for (related, name, direction), found in checks.items():
        if set(found) != {"setup", "hold"}:
            raise SpecifyError(f"{cell_name}: {name} against {related} has {' and '.join(found)} only")
        edge = "posedge" if direction == "rise" else "negedge"
        lines.append(f"{indent}{indent}$setuphold(negedge {related}, {edge} {name}, {number(found['setup'])}, "
                     f"{number(found['hold'])}, notifier);")
    lines += widths
    if not lines:
        return ""
    slew, load = point
    head = [f"{indent}// specify: generated by char/specify.py from {lib_name}; do not edit",
            f"{indent}// (rise, fall) = cell_rise, cell_fall at input_net_transition {slew:g} ns, "
            f"total_output_net_capacitance {load:g} pF"]
    if checks:
        related, constrained = slews["check"]
        head.append(f"{indent}// setup, hold = rise_constraint (posedge), fall_constraint (negedge) "
                    f"at related_pin_transition {related:g} ns, constrained_pin_transition {constrained:g} ns")
    if widths:
        head.append(f"{indent}// width = rise_constraint at constrained_pin_transition {slews['width'][0]:g} ns")
    return "\n".join(head + [f"{indent}specify"] + lines + [f"{indent}endspecify"]) + "\n"


def model_with_block(model, specify):
    """The model's text with its generated specify block replaced by specify (which may be empty)."""
    model = OLD_BLOCK.sub("\n", model)
    if model.count("endmodule") != 1:
        raise SpecifyError("the model must hold exactly one endmodule")
    if re.search(r"^\s*specify\b", model, re.MULTILINE):
        raise SpecifyError("the model holds a specify block that char/specify.py did not write")
    if not specify:
        return model
    head, tail = model.split("endmodule")
    return head.rstrip("\n") + "\n\n" + specify + "endmodule" + tail


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--lib", required=True)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--cells-file", default=str(HERE / "cells.toml"))
    parser.add_argument("model")
    args = parser.parse_args(argv)
    try:
        table = tomllib.loads(Path(args.cells_file).read_text())
        slew_index, load_index = table["grid"]["specify_point"]
        constraint_point = table.get("constraint", {}).get("specify_point")
        library = parse_liberty(Path(args.lib).read_text())
        specify = block(library, args.cell, args.lib, slew_index, load_index, constraint_point=constraint_point)
        sys.stdout.write(model_with_block(Path(args.model).read_text(), specify))
    except (SpecifyError, LibertyError, ExceptionWithLineNum, OSError, KeyError, ValueError, tomllib.TOMLDecodeError) as problem:
        print(f"specify: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
