#!/usr/bin/env python3
"""Write a cell's Verilog model with a specify block made from Liberty tables.

    specify.py --lib lib/orvet_hv_typ_3p30V_25C.lib --cell HVINV_X1 cells/HVINV_X1/HVINV_X1.v > out.v

The model is copied as it is, less any specify block it had; the new block goes before endmodule.
Each delay is one table entry, at the slew and load indices of specify_point in char/cells.toml,
and the block says which; a clear or preset path has the one table it has. Setup, hold, recovery,
removal and pulse width are entries at the related and constrained transitions that the indices of
specify_point in [constraint] pick from its slew_ns, found by value in each table, whose points may
differ. Each $setuphold and $recrem also names the delayed reference and data signals
(delayed_CLK, delayed_D), the wires the model must store from, because a simulator honours a negative
limit only through them. A cell without timing arcs gets no block.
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


SETUP_HOLD = ("setup_falling", "hold_falling", "setup_rising", "hold_rising")
RECOVERY_REMOVAL = ("recovery_rising", "removal_rising")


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


def constraint_entry(timing, name, at):
    """Entry of a constraint table at transitions at (related, constrained, in ns), or at the related one
    alone in a one-index table, with the index values; each must be a point of the table's index."""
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
        at = at[:1]
    if values.shape != tuple(len(index) for index in indices):
        raise SpecifyError(f"{name} of {text_of(timing['timing_type'])}: values are {values.shape}, "
                           f"indices {' x '.join(str(len(index)) for index in indices)}")
    point = []
    for value, index in zip(at, indices):
        found = [k for k, entry in enumerate(index) if abs(entry - value) <= 1e-9 * max(1.0, abs(value))]
        if len(found) != 1:
            raise SpecifyError(f"{name} of {text_of(timing['timing_type'])}: no point {value:g} ns in its index "
                               f"{', '.join(f'{entry:g}' for entry in index)}")
        point.append(found[0])
    return float(values[tuple(point)]), [float(index[k]) for k, index in zip(point, indices)]


def constraint_transitions(constraint):
    """(related, constrained) transitions in ns of the constraint entries: specify_point's indices of slew_ns
    in the [constraint] table of char/cells.toml; None without a specify_point."""
    if "specify_point" not in constraint:
        return None
    return [constraint["slew_ns"][index] for index in constraint["specify_point"]]


def storage_data(cell):
    """The data input of a cell's one latch or ff group."""
    found = cell.get_groups("latch") + cell.get_groups("ff")
    if len(found) != 1:
        raise SpecifyError(f"a cell with a rising_edge arc has {len(found)} latch and ff groups")
    return text_of(found[0]["next_state" if found[0].group_name == "ff" else "data_in"])


def polarity(pin):
    """+: for an output of the stored value, -: for its inverse."""
    function = text_of(pin["function"]) if pin.get("function") is not None else ""
    if function not in ("IQ", "IQN"):
        raise SpecifyError(f"output {text_of(pin.args[0])} of a stored value has function {function!r}, "
                           "not IQ or IQN")
    return "+:" if function == "IQ" else "-:"


def one_edge(timing, slew_index, load_index):
    """The delay of a clear or preset arc, which has one table: cell_fall or cell_rise."""
    names = [name for name in ("cell_rise", "cell_fall") if timing.get_groups(name)]
    if len(names) != 1:
        raise SpecifyError(f"a {text_of(timing['timing_type'])} arc of {text_of(timing['related_pin'])} has "
                           f"{' and '.join(names) or 'no delay table'}, not one")
    return table_entry(timing, names[0], slew_index, load_index)


def block(library, cell_name, lib_name, slew_index, load_index, indent="\t", constraint_at=None):
    """The specify block of a cell: delays at the slew and load indices, constraints at constraint_at
    (related, constrained transition in ns)."""
    cell = cell_of(library, cell_name)
    lines, checks, recoveries, widths = [], {}, {}, []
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
                if kind == "combinational":
                    path = f"{related} => {name}"
                else:
                    path = f"posedge {related} => ({name} {polarity(pin)} {storage_data(cell)})"
                lines.append(f"{indent}{indent}({path}) = ({rise:.3f}, {fall:.3f});")
            elif kind in ("clear", "preset"):
                delay, slew, load = one_edge(timing, slew_index, load_index)
                point = (slew, load)
                lines.append(f"{indent}{indent}(negedge {related} => ({name} {polarity(pin)} 1'b0)) = {delay:.3f};")
            elif kind in SETUP_HOLD + RECOVERY_REMOVAL + ("min_pulse_width",) and constraint_at is None:
                raise SpecifyError(f"{cell_name}: {kind} needs the specify_point of [constraint]")
            elif kind in SETUP_HOLD:
                for direction in ("rise", "fall"):
                    value, slews["check"] = constraint_entry(timing, f"{direction}_constraint", constraint_at)
                    edge = "posedge" if kind.endswith("_rising") else "negedge"
                    checks.setdefault((edge, related, name, direction), {})[kind.split("_")[0]] = value
            elif kind in RECOVERY_REMOVAL:
                value, slews["recovery"] = constraint_entry(timing, "rise_constraint", constraint_at)
                recoveries.setdefault((related, name), {})[kind.split("_")[0]] = value
            elif kind == "min_pulse_width":
                for direction, edge in (("rise", "posedge"), ("fall", "negedge")):
                    if not timing.get_groups(f"{direction}_constraint"):
                        continue
                    value, slews["width"] = constraint_entry(timing, f"{direction}_constraint", constraint_at)
                    widths.append(f"{indent}{indent}$width({edge} {related}, {number(value)}, 0, notifier);")
            else:
                raise SpecifyError(f"{cell_name}: timing_type {kind} has no specify form here yet")
    for (clock_edge, related, name, direction), found in checks.items():
        if set(found) != {"setup", "hold"}:
            raise SpecifyError(f"{cell_name}: {name} against {related} has {' and '.join(found)} only")
        edge = "posedge" if direction == "rise" else "negedge"
        lines.append(f"{indent}{indent}$setuphold({clock_edge} {related}, {edge} {name}, {number(found['setup'])}, "
                     f"{number(found['hold'])}, notifier,,, delayed_{related}, delayed_{name});")
    for (related, name), found in recoveries.items():
        if set(found) != {"recovery", "removal"}:
            raise SpecifyError(f"{cell_name}: {name} against {related} has {' and '.join(found)} only")
        lines.append(f"{indent}{indent}$recrem(posedge {name}, posedge {related}, {number(found['recovery'])}, "
                     f"{number(found['removal'])}, notifier,,, delayed_{name}, delayed_{related});")
    lines += widths
    if not lines:
        return ""
    slew, load = point
    head = [f"{indent}// specify: generated by char/specify.py from {lib_name}; do not edit",
            f"{indent}// (rise, fall) = cell_rise, cell_fall at input_net_transition {slew:g} ns, "
            f"total_output_net_capacitance {load:g} pF"]
    if any("1'b0" in line for line in lines):
        head.append(f"{indent}// clear and preset: their one table, cell_fall or cell_rise, at the same point")
    if checks:
        related, constrained = slews["check"]
        head.append(f"{indent}// setup, hold = rise_constraint (posedge), fall_constraint (negedge) "
                    f"at related_pin_transition {related:g} ns, constrained_pin_transition {constrained:g} ns")
    if recoveries:
        related, constrained = slews["recovery"]
        head.append(f"{indent}// recovery, removal = rise_constraint at related_pin_transition {related:g} ns, "
                    f"constrained_pin_transition {constrained:g} ns")
    if any("negedge" in line for line in widths):
        head.append(f"{indent}// width = rise_constraint (posedge), fall_constraint (negedge) "
                    f"at constrained_pin_transition {slews['width'][0]:g} ns")
    elif widths:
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
        constraint_at = constraint_transitions(table.get("constraint", {}))
        library = parse_liberty(Path(args.lib).read_text())
        specify = block(library, args.cell, args.lib, slew_index, load_index, constraint_at=constraint_at)
        sys.stdout.write(model_with_block(Path(args.model).read_text(), specify))
    except (SpecifyError, LibertyError, ExceptionWithLineNum, OSError, KeyError, IndexError, ValueError,
            tomllib.TOMLDecodeError) as problem:
        print(f"specify: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
