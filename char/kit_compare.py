#!/usr/bin/env python3
"""Write reports/kit-compare.md: orvet_hv cells beside their nearest sg13g2_stdcell cells.

    kit_compare.py lib/orvet_hv_typ_3p30V_25C.lib lib/orvet_hv_slow_3p00V_125C.lib > kit-compare.md

Every figure is read or interpolated from the Liberty files; nothing is simulated here.
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np
import sympy
from liberty.boolean_functions import parse_boolean_function
from liberty.parser import ExceptionWithLineNum, parse_liberty

from liberty_file import LibertyError, cell_of, text_of

# our cell, the kit's nearest cell, input pin, output pin
PAIRS = [("HVINV_X1", "sg13g2_inv_1", "A", "Y")]
# cells with no kit counterpart: the slowest of their inputs to the output
ALONE = [("HVMAJ3", ["A", "B", "C"], "Y")]
# our latch, the kit's nearest latch
LATCHES = [("HVDLAT", "sg13g2_dlhq_1")]
# our flip-flop, the kit's nearest flip-flop
FLOPS = [("HVDFFR", "sg13g2_dfrbp_1")]
# our triplicated flip-flop, the flip-flop of each copy, and the majority cell of the vote with its inputs
TRIPLED = [("HVTMRDFF", "HVDFFR", "HVMAJ3", ["A", "B", "C"], "Y")]
# our corner: the kit's corner at the same process and temperature
KIT_CORNERS = {"typ_3p30V_25C": "typ_1p20V_25C", "slow_3p00V_125C": "slow_1p08V_125C"}
SLEW_NS = 0.15       # input ramp, 10-90%
LOAD_PF = 0.008


class CompareError(Exception):
    pass


def threshold(library, name):
    value = library.get(name)
    if value is None:
        raise CompareError(f"library {text_of(library.args[0])} has no {name}")
    return float(value) / 100


def ramp_share(library):
    """Share of a full-swing ramp between the library's slew thresholds."""
    return threshold(library, "slew_upper_threshold_pct_rise") - threshold(library, "slew_lower_threshold_pct_rise")


def interpolate(group, first, second):
    """Bilinear interpolation in a table at index_1 = first, index_2 = second; a point outside its
    indices is an error."""
    slews = group.get_array("index_1")[0]
    loads = group.get_array("index_2")[0]
    values = group.get_array("values")
    if not (slews[0] <= first <= slews[-1] and loads[0] <= second <= loads[-1]):
        raise CompareError(f"{group.group_name}: {first}, {second} lies outside the table")
    i = min(max(np.searchsorted(slews, first) - 1, 0), len(slews) - 2)
    j = min(max(np.searchsorted(loads, second) - 1, 0), len(loads) - 2)
    u = (first - slews[i]) / (slews[i + 1] - slews[i])
    v = (second - loads[j]) / (loads[j + 1] - loads[j])
    return float((1 - u) * (1 - v) * values[i][j] + u * (1 - v) * values[i + 1][j] +
                 (1 - u) * v * values[i][j + 1] + u * v * values[i + 1][j + 1])


def constraint_value(library, table, related_slew, constrained_slew):
    """A constraint table at the given transitions, in the index order that its template names."""
    name = text_of(table.args[0])
    templates = [group for group in library.get_groups("lu_table_template") if text_of(group.args[0]) == name]
    if len(templates) != 1:
        raise CompareError(f"{len(templates)} lu_table_template {name}")
    at = {"related_pin_transition": related_slew, "constrained_pin_transition": constrained_slew}
    order = [text_of(templates[0].get(key)) for key in ("variable_1", "variable_2")]
    if sorted(order) != sorted(at):
        raise CompareError(f"template {name} has variables {order}")
    return interpolate(table, at[order[0]], at[order[1]])


def only(groups, what):
    if len(groups) != 1:
        raise CompareError(f"{len(groups)} {what}")
    return groups[0]


def arc(cell, name, related, pin, slew):
    """Delay rise, fall and internal energy (mean of rise and fall power) of related to pin, in ns and pJ."""
    output = only(cell.get_groups("pin", pin), f"pins {pin} of {name}")
    timing = only([t for t in output.get_groups("timing") if text_of(t["related_pin"]) == related],
                  f"timing groups of {name} from {related} to {pin}")
    power = only([p for p in output.get_groups("internal_power") if text_of(p["related_pin"]) == related],
                 f"internal_power groups of {name} from {related} to {pin}")
    return (interpolate(timing.get_group("cell_rise"), slew, LOAD_PF),
            interpolate(timing.get_group("cell_fall"), slew, LOAD_PF),
            (interpolate(power.get_group("rise_power"), slew, LOAD_PF) +
             interpolate(power.get_group("fall_power"), slew, LOAD_PF)) / 2)


def line(group, at):
    """A one-index table (or a scalar) at index_1 = at; a point outside its index is an error."""
    values = group.get_array("values")[0]
    if group.get("index_1") is None:
        if len(values) != 1:
            raise CompareError(f"{group.group_name}: {len(values)} values and no index")
        return float(values[0])
    index = group.get_array("index_1")[0]
    if not index[0] <= at <= index[-1]:
        raise CompareError(f"{group.group_name}: {at} lies outside the table")
    return float(np.interp(at, index, values))


def holds(condition, levels):
    """Whether a Liberty when condition holds at levels {pin: 0 or 1}; a condition that they leave open fails."""
    value = parse_boolean_function(condition).subs({sympy.Symbol(pin): bool(level) for pin, level in levels.items()})
    if value not in (sympy.true, sympy.false):
        raise CompareError(f"when {condition!r} is not decided by {levels}")
    return bool(value)


def clock_idle_energy(cell, name, clock, states, slew, edges=("rise", "fall")):
    """Internal energy of the clock pin's edges (rise plus fall) in pJ, the mean over states {pin: level} that
    leave the outputs as they are, from the clock pin's own internal_power."""
    groups = only(cell.get_groups("pin", clock), f"pins {clock} of {name}").get_groups("internal_power")
    if not groups:
        raise CompareError(f"{name} has no internal power on {clock} for edges that leave its outputs as they are")
    energies = []
    for levels in states:
        # a group without when is the default, for states that no conditional group names
        found = [group for group in groups if group.get("when") is not None and holds(text_of(group["when"]), levels)]
        if not found:
            found = [group for group in groups if group.get("when") is None]
        found = only(found, f"internal_power groups of {name} {clock} for {levels}")
        energies.append(sum(line(found.get_group(f"{edge}_power"), slew) for edge in edges))
    return sum(energies) / len(energies)


def leakage(cell, name):
    states = [float(group["value"]) for group in cell.get_groups("leakage_power")]
    if not states:
        raise CompareError(f"{name} has no leakage_power by state")
    return sum(states) / len(states), max(states)


def figures(library, name, inputs, pin, ramp_ns):
    """Area, delays, energy and leakage of one cell at a full-swing input ramp of ramp_ns. With more
    than one input, each figure is the greatest over the inputs."""
    cell = cell_of(library, name)
    slew = ramp_ns * ramp_share(library)
    arcs = [arc(cell, name, related, pin, slew) for related in inputs]
    vdd = float(library["nom_voltage"])
    internal = max(entry[2] for entry in arcs)
    mean, worst = leakage(cell, name)
    return {"vdd": vdd, "area": float(cell["area"]),
            "rise": max(entry[0] for entry in arcs) * 1e3, "fall": max(entry[1] for entry in arcs) * 1e3,
            "internal": internal * 1e3, "switched": internal * 1e3 + LOAD_PF * vdd ** 2 / 2 * 1e3,
            "leak_mean": mean, "leak_worst": worst}


def latch_figures(library, name, ramp_ns):
    """figures() of D to Q and GATE to Q, with setup and hold of D against GATE falling (rise and fall
    constraint), D and GATE both at the ramp."""
    cell = cell_of(library, name)
    slew = ramp_ns * ramp_share(library)
    out = figures(library, name, ["D"], "Q", ramp_ns)
    gate_rise, gate_fall, gate_internal = arc(cell, name, "GATE", "Q", slew)
    out.update({"gate_rise": gate_rise * 1e3, "gate_fall": gate_fall * 1e3, "gate_internal": gate_internal * 1e3})
    out.update(constraint_figures(library, cell, name, "GATE", [("D", "setup_falling", ("rise", "fall")),
                                                                ("D", "hold_falling", ("rise", "fall"))], slew))
    return out


def constraint_table(cell, name, pin, related, kind, edge):
    """The EDGE_constraint table (rise or fall: PIN's edge) of PIN's one timing group of timing_type KIND
    against RELATED in cell NAME."""
    constrained = only(cell.get_groups("pin", pin), f"pins {pin} of {name}")
    timing = only([t for t in constrained.get_groups("timing")
                   if text_of(t.get("related_pin")) == related and text_of(t.get("timing_type")) == kind],
                  f"{kind} groups of {name} {pin}")
    tables = timing.get_groups(f"{edge}_constraint")
    if len(tables) != 1:
        raise CompareError(f"{name} {pin} {kind} has {len(tables)} {edge}_constraint tables, not one")
    return tables[0]


def constraint_figures(library, cell, name, related, checks, slew):
    """{CHECK_EDGE: ps} of checks (pin, timing_type, edges) against related, both pins at slew; CHECK is
    the timing_type's first word (setup, hold, recovery, removal)."""
    out = {}
    for pin, kind, edges in checks:
        for edge in edges:
            table = constraint_table(cell, name, pin, related, kind, edge)
            out[f"{kind.split('_')[0]}_{edge}"] = constraint_value(library, table, slew, slew) * 1e3
    return out


def clock_outputs(cell):
    """The output pins that a rising_edge arc of CLK drives."""
    return [text_of(pin.args[0]) for pin in cell.get_groups("pin")
            if any(text_of(timing.get("related_pin")) == "CLK" and text_of(timing.get("timing_type")) == "rising_edge"
                   for timing in pin.get_groups("timing"))]


def flop_figures(library, name, ramp_ns):
    """CLK to Q delays, setup and hold of D and recovery and removal of RESET_B against CLK rising (CLK and
    the constrained pin on the same ramp), the internal energy of a CLK rise that switches Q (the CLK arcs of
    every output, each the mean of rise and fall), of a CLK cycle that switches Q (that rise, and the fall
    of the clock pin with D = Q), of a CLK cycle that leaves Q as it is, and leakage."""
    cell = cell_of(library, name)
    slew = ramp_ns * ramp_share(library)
    mean, worst = leakage(cell, name)
    rise, fall, _ = arc(cell, name, "CLK", "Q", slew)
    switch = sum(arc(cell, name, "CLK", pin, slew)[2] for pin in clock_outputs(cell))
    out = {"vdd": float(library["nom_voltage"]), "area": float(cell["area"]), "rise": rise * 1e3,
           "fall": fall * 1e3, "switch": switch * 1e3, "leak_mean": mean, "leak_worst": worst}
    out.update(constraint_figures(library, cell, name, "CLK", [
        ("D", "setup_rising", ("rise", "fall")), ("D", "hold_rising", ("rise", "fall")),
        ("RESET_B", "recovery_rising", ("rise",)), ("RESET_B", "removal_rising", ("rise",))], slew))
    idle = [{"D": 1, "RESET_B": 1, "Q": 1, "Q_N": 0}, {"D": 0, "RESET_B": 1, "Q": 0, "Q_N": 1}]
    out["idle"] = clock_idle_energy(cell, name, "CLK", idle, slew) * 1e3
    out["cycle"] = out["switch"] + clock_idle_energy(cell, name, "CLK", idle, slew, ("fall",)) * 1e3
    return out


def redundancy(library, name, flop, vote, inputs, pin, ramp_ns):
    """Area and internal energy of a CLK cycle (switching Q, and leaving it) of the triplicated flip-flop name,
    of three flop and one vote beside each other, and of one flop. The three's cycle that switches Q adds the
    vote's energy per transition (the greatest over inputs) and C V^2 / 2 for each vote input that a copy's Q
    moves; the vote's input edges that leave its output as it is have no power in its Liberty."""
    tripled, single = flop_figures(library, name, ramp_ns), flop_figures(library, flop, ramp_ns)
    majority = figures(library, vote, inputs, pin, ramp_ns)
    voting = cell_of(library, vote)
    loads = []
    for related in inputs:
        capacitance = only(voting.get_groups("pin", related), f"pins {related} of {vote}").get("capacitance")
        if capacitance is None:
            raise CompareError(f"{vote} pin {related} has no capacitance")
        loads.append(float(capacitance))
    vdd = single["vdd"]
    parts = {"area": 3 * single["area"] + majority["area"],
             "cycle": 3 * single["cycle"] + majority["internal"] + sum(loads) * vdd ** 2 / 2 * 1e3,
             "idle": 3 * single["idle"]}
    return {"tripled": {key: tripled[key] for key in parts}, "parts": parts,
            "single": {key: single[key] for key in parts}}


def report(ours, kit_dir):
    ramp = SLEW_NS / 0.8
    lines = [
        "# orvet_hv beside sg13g2_stdcell",
        "",
        "Generated by `char/kit_compare.py` (`make report`) from the committed Liberty of `make lib` "
        "(`char/characterise.py`, ngspice on the netlists of `signoff extract`) and the kit's "
        "`sg13g2_stdcell` Liberty; do not edit.",
        "",
        f"Point: an input ramp of {ramp:g} ns from rail to rail ({SLEW_NS:g} ns 10-90%, the orvet_hv index; "
        f"{ramp * 0.6:g} ns 20-80%, the kit's) into {LOAD_PF * 1000:g} fF. "
        "Delays are 50% to 50%, interpolated in the tables. Energy per transition is the mean of "
        "rise_power and fall_power (internal, less the load); with the load it adds C V^2 / 2. "
        "Leakage is given as the mean and the worst of the states that each Liberty lists. "
        "The kit has no majority cell, so HVMAJ3 is given alone, each figure the greatest over A, B and C. "
        "Setup and hold are those of D against GATE falling, with D and GATE on the same ramp; "
        "rise and fall are D's edge.",
        "",
        "The flip-flops' setup and hold are those of D, and recovery and removal those of RESET_B, against "
        "CLK rising, both pins on the same ramp. The energy of a CLK rise that switches Q is the internal "
        "energy of the CLK arcs of every output together (Q and Q_N; HVTMRDFF has Q alone), each the mean of "
        "rise_power and fall_power; the loads come on top. The energy of a CLK cycle that switches Q adds the "
        "fall_power of the CLK pin with D = Q. The energy of a CLK cycle that leaves Q as it is (D = Q, "
        "RESET_B = 1) is the rise plus fall internal power of the CLK pin itself. Both take the mean of "
        "D = Q = 1 and D = Q = 0.",
        "",
        "HVTMRDFF is three copies of HVDFFR's circuit and one HVMAJ3 stage in one cell. Its redundancy is "
        "given against three HVDFFR and one HVMAJ3 placed apart, and against one HVDFFR. The energy of the "
        "three apart, in a cycle that switches Q, adds HVMAJ3's energy per transition (the greatest over "
        "A, B and C) and C V^2 / 2 for each HVMAJ3 input that a copy's Q moves. HVMAJ3's input edges that "
        "leave Y as it is have no power in its Liberty, so they are left out.",
        "",
    ]
    for corner, text in ours.items():
        library = parse_liberty(text)
        kit_corner = KIT_CORNERS.get(corner)
        if kit_corner is None:
            raise CompareError(f"no kit corner is paired with {corner}")
        kit_path = Path(kit_dir) / f"sg13g2_stdcell_{kit_corner}.lib"
        kit = parse_liberty(kit_path.read_text())
        lines += [f"## {corner} beside the kit's {kit_corner}", "",
                  "| cell | VDD (V) | area (um2) | delay rise / fall (ps) | energy per transition, "
                  "internal / with load (fJ) | leakage mean / worst state (pW) |",
                  "|---|---|---|---|---|---|"]
        rows = []
        for name, kit_name, related, pin in PAIRS:
            rows += [(name, library, [related], pin), (kit_name, kit, [related], pin)]
        rows += [(name, library, inputs, pin) for name, inputs, pin in ALONE]
        for cell_name, source, inputs, pin in rows:
            f = figures(source, cell_name, inputs, pin, ramp)
            lines.append(f"| {cell_name} | {f['vdd']:g} | {f['area']:.2f} | {f['rise']:.1f} / {f['fall']:.1f} | "
                         f"{f['internal']:.2f} / {f['switched']:.2f} | {f['leak_mean']:.3g} / {f['leak_worst']:.3g} |")
        lines += ["", "| latch | VDD (V) | area (um2) | D to Q rise / fall (ps) | GATE to Q rise / fall (ps) | "
                  "setup rise / fall (ps) | hold rise / fall (ps) | energy per transition from D, from GATE, "
                  "internal (fJ) | leakage mean / worst state (pW) |",
                  "|---|---|---|---|---|---|---|---|---|"]
        for pair in LATCHES:
            for cell_name, source in ((pair[0], library), (pair[1], kit)):
                f = latch_figures(source, cell_name, ramp)
                lines.append(f"| {cell_name} | {f['vdd']:g} | {f['area']:.2f} | {f['rise']:.1f} / {f['fall']:.1f} | "
                             f"{f['gate_rise']:.1f} / {f['gate_fall']:.1f} | "
                             f"{f['setup_rise']:.1f} / {f['setup_fall']:.1f} | {f['hold_rise']:.1f} / {f['hold_fall']:.1f} | "
                             f"{f['internal']:.2f}, {f['gate_internal']:.2f} | "
                             f"{f['leak_mean']:.3g} / {f['leak_worst']:.3g} |")
        lines += ["", "| flip-flop | VDD (V) | area (um2) | CLK to Q rise / fall (ps) | setup rise / fall (ps) | "
                  "hold rise / fall (ps) | recovery / removal (ps) | energy of a CLK rise that switches Q, "
                  "internal (fJ) | energy of a CLK cycle that switches Q, internal (fJ) | "
                  "energy of a CLK cycle with Q unchanged, internal (fJ) | leakage mean / worst state (pW) |",
                  "|---|---|---|---|---|---|---|---|---|---|---|"]
        for ours_name, kit_name in FLOPS:
            rows = [(ours_name, library)] + [(entry[0], library) for entry in TRIPLED if entry[1] == ours_name]
            for cell_name, source in rows + [(kit_name, kit)]:
                f = flop_figures(source, cell_name, ramp)
                lines.append(f"| {cell_name} | {f['vdd']:g} | {f['area']:.2f} | {f['rise']:.1f} / {f['fall']:.1f} | "
                             f"{f['setup_rise']:.1f} / {f['setup_fall']:.1f} | {f['hold_rise']:.1f} / {f['hold_fall']:.1f} | "
                             f"{f['recovery_rise']:.1f} / {f['removal_rise']:.1f} | {f['switch']:.2f} | "
                             f"{f['cycle']:.2f} | {f['idle']:.2f} | {f['leak_mean']:.3g} / {f['leak_worst']:.3g} |")
        for name, flop, vote, inputs, pin in TRIPLED:
            found = redundancy(library, name, flop, vote, inputs, pin, ramp)
            apart = f"3 x {flop} + {vote}"
            lines += ["", f"| {name} against | area (um2) | energy of a CLK cycle that switches Q, internal (fJ) | "
                      "energy of a CLK cycle with Q unchanged, internal (fJ) |", "|---|---|---|---|"]
            for label, figures_of in ((name, found["tripled"]), (apart, found["parts"]), (flop, found["single"])):
                lines.append(f"| {label} | {figures_of['area']:.2f} | {figures_of['cycle']:.2f} | "
                             f"{figures_of['idle']:.2f} |")
            for label, base in ((f"({apart})", found["parts"]), (flop, found["single"])):
                lines.append(f"| {name} / {label} | " + " | ".join(
                    f"{found['tripled'][key] / base[key]:.2f}" for key in ("area", "cycle", "idle")) + " |")
        lines.append("")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("libs", nargs="+", help="orvet_hv Liberty files, named orvet_hv_CORNER.lib")
    parser.add_argument("--kit", default=os.path.join(os.environ.get("PDK_ROOT", ""),
                                                      "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"))
    args = parser.parse_args(argv)
    try:
        ours = {}
        for path in args.libs:
            stem = Path(path).stem
            if not stem.startswith("orvet_hv_"):
                raise CompareError(f"{path} is not named orvet_hv_CORNER.lib")
            ours[stem[len("orvet_hv_"):]] = Path(path).read_text()
        sys.stdout.write(report(ours, args.kit))
    except (CompareError, LibertyError, ExceptionWithLineNum, OSError, KeyError, ValueError) as problem:
        print(f"kit_compare: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
