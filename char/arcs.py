"""Delay, slew and internal energy tables of every arc, and the pin capacitances, from ngspice runs:
combinational arcs, a latch's enable arc, and a flip-flop's clock and clear arcs."""

from pathlib import Path

from liberty_file import number
from spice import RunError
from common import (BAND, SLEW_HIGH, SLEW_LOW, STORE, Run, after, check_level, edge_time, evaluate, flop_label,
                    label, mean, node, ports_line, roles, state_pin, states, transparent, wave, when, worst)


def arcs(cell):
    """(pin, related, sense, side states) for every output pin and every input it depends on.
    A latch has these only from data_in, while enabled; its enable arc is enable_runs'. A flip-flop has
    none: its arcs are flop_arcs()."""
    out = []
    if cell.flop:
        return out
    for pin, function in cell.outputs.items():
        for related in cell.inputs:
            if cell.latch and related == cell.latch["enable"]:
                continue
            others = [name for name in cell.inputs if name != related]
            sides = []
            senses = set()
            for side in states(others):
                if cell.latch and not side[cell.latch["enable"]]:
                    continue
                low = evaluate(function, transparent(cell, {**side, related: 0}))
                high = evaluate(function, transparent(cell, {**side, related: 1}))
                if low != high:
                    sides.append(side)
                    senses.add("positive_unate" if high else "negative_unate")
            if sides:
                sense = senses.pop() if len(senses) == 1 else "non_unate"
                out.append((pin, related, sense, sides))
    return out


def output_edges(cell, pin, related, side):
    """The output's edges (first, second) in an arc run, where the input rises, then falls."""
    first = "rise" if evaluate(cell.outputs[pin], transparent(cell, {**side, related: 1})) else "fall"
    return first, "fall" if first == "rise" else "rise"


def timing(slew, load):
    """Edge times in ns of an arc run: first edge at t_a, second at t_b, end at t_c."""
    ramp = slew / (SLEW_HIGH - SLEW_LOW)
    window = ramp + 2.0 + 150.0 * load
    t_a = 0.1
    return {"ramp": ramp, "window": window, "t_a": t_a, "t_a_end": t_a + ramp, "t_b": t_a + window,
            "t_b_end": t_a + window + ramp, "t_c": t_a + 2 * window, "t_stop": t_a + 2 * window + 0.1,
            "tstep": min(max(ramp / 20.0, 0.001), 0.02)}


ARC_MEASURES = ["delay_a", "slew_a", "charge_a", "input_charge_a", "settled_a",
                "delay_b", "slew_b", "charge_b", "input_charge_b", "settled_b"]


def arc_runs(cell, corner, grid, netlist, work):
    ports = ports_line(cell, netlist)
    runs = []
    for pin, related, sense, sides in arcs(cell):
        for side in sides:
            out_a, out_b = output_edges(cell, pin, related, side)
            for i, slew in enumerate(grid["slew_ns"]):
                for j, load in enumerate(grid["load_pf"]):
                    times = timing(slew, load)
                    vdd = corner.vdd
                    edge = {"rise": (SLEW_LOW * vdd, SLEW_HIGH * vdd), "fall": (SLEW_HIGH * vdd, SLEW_LOW * vdd)}
                    values = {
                        "cell": cell.name, "related": related, "pin": pin, "sense": sense,
                        "side": when(side) or "no side input", "slew": number(slew), "load": number(load),
                        "corner": corner.name, "section": corner.section, "netlist": Path(netlist).resolve(),
                        "temp": number(corner.temp), "vdd": number(vdd), "first": "up",
                        "related_node": node(related), "pin_node": node(pin), "ports": ports,
                        "v_start": 0, "v_end": number(vdd), "v_mid": number(vdd / 2),
                        "side_sources": "\n".join(f"Vside_{name} {node(name)} 0 {number(vdd * level)}"
                                                  for name, level in side.items()),
                        "in_a": "rise", "in_b": "fall", "out_a": out_a, "out_b": out_b,
                        "slew_start_a": number(edge[out_a][0]), "slew_stop_a": number(edge[out_a][1]),
                        "slew_start_b": number(edge[out_b][0]), "slew_stop_b": number(edge[out_b][1]),
                    }
                    values.update({key: number(value) for key, value in times.items()})
                    key = ("arc", corner.name, cell.name, pin, related, label(side), i, j)
                    folder = work / corner.name / cell.name / f"arc_{pin}_{related}_{label(side)}_{i}_{j}"
                    runs.append(Run(key, "arc.sp", values, ARC_MEASURES, folder))
    return runs


def edge_figures(where, pin, measures, edge, direction, load, window, leak, vdd):
    """(delay, slew, internal energy) of one output edge of an arc run, whose output must have settled."""
    settled = measures[f"settled_{edge}"]
    target = vdd if direction == "rise" else 0.0
    if abs(settled - target) > 0.01 * vdd:
        raise RunError(f"{where}: {pin} at {settled:.4g} V at the end of edge {edge}, not settled")
    leak_energy = leak * window * 1e-9
    energy = -vdd * measures[f"charge_{edge}"] - leak_energy
    if direction == "rise":
        energy -= load * 1e-12 * vdd * vdd
    return measures[f"delay_{edge}"], measures[f"slew_{edge}"], energy


def tables_of(cell, corner, grid, results, leakage):
    """Liberty tables of every arc, the pin capacitances, from the arc runs."""
    vdd = corner.vdd
    slews, loads = grid["slew_ns"], grid["load_pf"]
    arcs_out = []
    capacitance = {pin: {"rise": [], "fall": []} for pin in cell.inputs}
    cap_i, cap_j = grid["capacitance_point"]
    for pin, related, sense, sides in arcs(cell):
        table = {direction: {kind: [[None] * len(loads) for _ in slews] for kind in ("delay", "slew", "energy")}
                 for direction in ("rise", "fall")}
        for i, slew in enumerate(slews):
            for j, load in enumerate(loads):
                found = {"rise": [], "fall": []}
                for side in sides:
                    measures = results[("arc", corner.name, cell.name, pin, related, label(side), i, j)]
                    out_a, out_b = output_edges(cell, pin, related, side)
                    times = timing(slew, load)
                    for edge, direction, level in (("a", out_a, 1), ("b", out_b, 0)):
                        where = f"{cell.name} {corner.name} {related}->{pin} {label(side)} point {i},{j}"
                        leak = leakage[after(cell, {**side, related: level})][1]
                        found[direction].append(edge_figures(where, pin, measures, edge, direction, load,
                                                             times["window"], leak, vdd))
                        if (i, j) == (cap_i, cap_j):
                            input_direction = "rise" if edge == "a" else "fall"
                            capacitance[related][input_direction].append(abs(measures[f"input_charge_{edge}"]) / vdd)
                for direction, entries in found.items():
                    # delay and slew both of the slowest side state, as a reader of a when-less arc takes them
                    slowest = max(entries, key=lambda entry: entry[0])
                    table[direction]["delay"][i][j] = slowest[0] * 1e9
                    table[direction]["slew"][i][j] = slowest[1] * 1e9
                    table[direction]["energy"][i][j] = mean([e[2] for e in entries]) * 1e12
        arcs_out.append({"pin": pin, "related": related, "sense": sense, "tables": table})
    if cell.latch:
        arcs_out.append(enable_tables(cell, corner, grid, results, leakage, capacitance))
    if cell.flop:
        arcs_out += flop_tables(cell, corner, grid, results, leakage, capacitance)
    pins = {}
    for pin, found in capacitance.items():
        if not found["rise"] or not found["fall"]:
            raise RunError(f"{cell.name}: input {pin} has no arc, so no run gives its capacitance")
        pins[pin] = {"rise": worst(found["rise"]) * 1e12, "fall": worst(found["fall"]) * 1e12}
    return arcs_out, pins


def enable_timing(slew, load, data_slew):
    """Edge times in ns of an enable-arc run: the enable falls at 0.1 ns, data moves, the enable rises at t_a
    (output rises), falls at t_fall, data moves back, and the enable rises at t_b (output falls)."""
    ramp = slew / (SLEW_HIGH - SLEW_LOW)
    data_ramp = data_slew / (SLEW_HIGH - SLEW_LOW)
    window = ramp + 2.0 + 150.0 * load
    t_data_a = 0.1 + ramp + 1.0
    t_a = t_data_a + data_ramp + 1.0
    t_fall = t_a + window
    t_data_b = t_fall + ramp + 1.0
    t_b = t_data_b + data_ramp + 1.0
    return {"ramp": ramp, "data_ramp": data_ramp, "window": window, "t_data_a": t_data_a, "t_a": t_a,
            "t_a_end": t_a + window, "t_fall": t_fall, "t_data_b": t_data_b, "t_b": t_b, "t_c": t_b + window,
            "t_stop": t_b + window + 0.1, "tstep": min(max(ramp / 20.0, 0.001), 0.02)}


ENABLE_MEASURES = ["stored_a", "delay_a", "slew_a", "charge_a", "input_charge_a", "settled_a", "input_charge_fall",
                   "stored_b", "delay_b", "slew_b", "charge_b", "input_charge_b", "settled_b"]


def enable_runs(cell, corner, grid, netlist, work):
    """Runs of a latch's enable arc: each output edge follows an enable rise with data already at the
    level opposite to the stored one."""
    ports = ports_line(cell, netlist)
    pin, enable, data = state_pin(cell), cell.latch["enable"], cell.latch["data_in"]
    vdd = corner.vdd
    runs = []
    for i, slew in enumerate(grid["slew_ns"]):
        for j, load in enumerate(grid["load_pf"]):
            times = enable_timing(slew, load, grid["slew_ns"][0])
            ramp, data_ramp = times["ramp"], times["data_ramp"]
            enable_wave = wave([(0, vdd), (0.1, vdd), (0.1 + ramp, 0), (times["t_a"], 0), (times["t_a"] + ramp, vdd),
                                (times["t_fall"], vdd), (times["t_fall"] + ramp, 0), (times["t_b"], 0),
                                (times["t_b"] + ramp, vdd)])
            data_wave = wave([(0, 0), (times["t_data_a"], 0), (times["t_data_a"] + data_ramp, vdd),
                              (times["t_data_b"], vdd), (times["t_data_b"] + data_ramp, 0)])
            values = {
                "cell": cell.name, "related": enable, "data": data, "pin": pin, "slew": number(slew),
                "load": number(load), "corner": corner.name, "section": corner.section,
                "netlist": Path(netlist).resolve(), "temp": number(corner.temp), "vdd": number(vdd),
                "related_node": node(enable), "data_node": node(data), "pin_node": node(pin), "ports": ports,
                "enable_wave": enable_wave, "data_wave": data_wave, "v_mid": number(vdd / 2),
                "v_low": number(SLEW_LOW * vdd), "v_high": number(SLEW_HIGH * vdd),
            }
            values.update({key: edge_time(value) for key, value in times.items()})
            key = ("enable", corner.name, cell.name, pin, enable, i, j)
            folder = work / corner.name / cell.name / f"arc_{pin}_{enable}_{i}_{j}"
            runs.append(Run(key, "enable_arc.sp", values, ENABLE_MEASURES, folder))
    return runs


def enable_tables(cell, corner, grid, results, leakage, capacitance):
    """The enable arc's tables (output rise at edge a, fall at edge b); adds the enable's capacitance."""
    vdd = corner.vdd
    pin, enable, data = state_pin(cell), cell.latch["enable"], cell.latch["data_in"]
    slews, loads = grid["slew_ns"], grid["load_pf"]
    table = {direction: {kind: [[None] * len(loads) for _ in slews] for kind in ("delay", "slew", "energy")}
             for direction in ("rise", "fall")}
    for i, slew in enumerate(slews):
        for j, load in enumerate(loads):
            measures = results[("enable", corner.name, cell.name, pin, enable, i, j)]
            where = f"{cell.name} {corner.name} {enable}->{pin} point {i},{j}"
            window = enable_timing(slew, load, slews[0])["window"]
            for edge, direction, level in (("a", "rise", 1), ("b", "fall", 0)):
                before = measures[f"stored_{edge}"]
                if abs(before - (1 - level) * vdd) > BAND * vdd:
                    raise RunError(f"{where}: {pin} at {before:.4g} V before edge {edge}, "
                                   f"not the stored {1 - level}")
                leak = leakage[after(cell, {data: level, enable: 1})][1]
                delay, slew_out, energy = edge_figures(where, pin, measures, edge, direction, load, window, leak, vdd)
                table[direction]["delay"][i][j] = delay * 1e9
                table[direction]["slew"][i][j] = slew_out * 1e9
                table[direction]["energy"][i][j] = energy * 1e12
            if (i, j) == tuple(grid["capacitance_point"]):
                capacitance[enable]["rise"].append(abs(measures["input_charge_a"]) / vdd)
                capacitance[enable]["fall"].append(abs(measures["input_charge_fall"]) / vdd)
    return {"pin": pin, "related": enable, "sense": "non_unate", "kind": "rising_edge", "tables": table}


def arc_tmax(load):
    """Time-step cap in ns of a flip-flop's arc run: a tenth of an output edge at the load, taken as 40 ps
    plus 7.5 ns per pF (HVDFFR's output inverter), from 5 to 50 ps. Against a cap of 1 ps this moved delays
    by under 0.1 ps and slews by under 1%; at 0.2 pF and 0.04 ns the cap of tstep made the run 17 times
    longer for a change under 0.1%."""
    return min(max((0.04 + 7.5 * load) / 10, 0.005), 0.05)


def flop_arcs(cell):
    """(pin, related, kind, sense, side states) of a flip-flop's arcs: the clock's rise to each output with
    the clear released, then the clear's fall to each output with the clock low and high and data at 1."""
    clock, data, clear = roles(cell)
    out = [(pin, clock, "rising_edge", "non_unate", [{clear: 1}]) for pin in cell.outputs]
    for pin, function in cell.outputs.items():
        cleared = evaluate(function, {"IQ": 0, "IQN": 1})
        kind, sense = ("preset", "negative_unate") if cleared else ("clear", "positive_unate")
        out.append((pin, clear, kind, sense, [{clock: 0, data: 1}, {clock: 1, data: 1}]))
    return out


def flop_edges(cell, pin, kind):
    """The output's edges (first, second) in a run of a flip-flop's arc. A rising_edge run stores 1, then 0;
    in a clear or preset run the clear falls, then rises, which leaves the output as it is (None)."""
    function = cell.outputs[pin]
    if kind == "rising_edge":
        first = "rise" if evaluate(function, {"IQ": 1, "IQN": 0}) else "fall"
        return first, "fall" if first == "rise" else "rise"
    if kind in ("clear", "preset"):
        return "rise" if evaluate(function, {"IQ": 0, "IQN": 1}) else "fall", None
    raise RunError(f"{cell.name}: no flip-flop arc of kind {kind}")


def clock_timing(slew, load, quick_slew):
    """Edge times in ns of a clock-arc run: the clock rises at STORE and falls at t_open on quick_slew, so 0 is
    stored; data rises on quick_slew; the clock rises at t_a (output edge a), falls at t_fall, data falls,
    and the clock rises at t_b (output edge b)."""
    ramp = slew / (SLEW_HIGH - SLEW_LOW)
    quick = quick_slew / (SLEW_HIGH - SLEW_LOW)
    data_ramp = quick
    window = ramp + 2.0 + 150.0 * load
    t_open = STORE + quick + 1.0
    t_data_a = t_open + quick + 1.0 + 150.0 * load
    t_a = t_data_a + data_ramp + 1.0
    t_fall = t_a + window
    t_data_b = t_fall + ramp + 1.0
    t_b = t_data_b + data_ramp + 1.0
    return {"ramp": ramp, "quick": quick, "data_ramp": data_ramp, "window": window, "t_open": t_open,
            "t_data_a": t_data_a, "t_a": t_a, "t_a_end": t_a + window, "t_fall": t_fall, "t_data_b": t_data_b,
            "t_b": t_b, "t_c": t_b + window, "t_stop": t_b + window + 0.1, "tstep": min(max(ramp / 20.0, 0.001), 0.02)}


def side_timing(slew, load, quick_slew):
    """Edge times in ns of a run from a side state: the clock rises at STORE, so data is stored, and falls at
    t_open where the side state has it low; the input under test moves at t_a and back at t_b. The edge at
    t_b moves no output, so its window (quiet) has no time for the load."""
    ramp = slew / (SLEW_HIGH - SLEW_LOW)
    quick = quick_slew / (SLEW_HIGH - SLEW_LOW)
    window = ramp + 2.0 + 150.0 * load
    quiet = ramp + 2.0
    t_open = STORE + quick + 1.0
    t_a = t_open + quick + 1.0 + 150.0 * load
    t_c = t_a + window + quiet
    return {"ramp": ramp, "quick": quick, "window": window, "quiet": quiet, "t_open": t_open, "t_a": t_a,
            "t_b": t_a + window, "t_c": t_c, "t_stop": t_c + 0.1, "tstep": min(max(ramp / 20.0, 0.001), 0.02)}


def stored_by_clock(times, level, vdd):
    """Clock points of a side-state run: a rise at STORE, and a fall at t_open unless level is 1."""
    points = [(0, 0), (STORE, 0), (STORE + times["quick"], vdd)]
    if not level:
        points += [(times["t_open"], vdd), (times["t_open"] + times["quick"], 0)]
    return points


CLOCK_MEASURES = ENABLE_MEASURES


CLEAR_MEASURES = ["stored_a", "delay_a", "slew_a", "charge_a", "input_charge_a", "settled_a",
                  "charge_b", "input_charge_b", "settled_b"]


def data_sides(cell):
    """Side states of the data runs, which move data with the clear released and the clock low, then high."""
    clock, _, clear = roles(cell)
    return [{clock: 0, clear: 1}, {clock: 1, clear: 1}]


def flop_values(cell, corner, netlist):
    """Values that every deck of a flip-flop's runs takes: cell, corner, pins and thresholds."""
    clock, data, clear = roles(cell)
    vdd = corner.vdd
    return {"cell": cell.name, "corner": corner.name, "section": corner.section,
            "netlist": Path(netlist).resolve(), "temp": number(corner.temp), "vdd": number(vdd),
            "ports": ports_line(cell, netlist), "clock": clock, "data": data, "clear": clear,
            "clock_node": node(clock), "data_node": node(data), "clear_node": node(clear), "v_mid": number(vdd / 2),
            "v_low": number(SLEW_LOW * vdd), "v_high": number(SLEW_HIGH * vdd)}


def flop_runs(cell, corner, grid, netlist, work):
    """Runs of a flip-flop's clock and clear arcs."""
    clock, data, clear = roles(cell)
    vdd = corner.vdd
    quick = grid["slew_ns"][0]
    common = flop_values(cell, corner, netlist)
    runs = []
    for pin, related, kind, sense, sides in flop_arcs(cell):
        out_a, out_b = flop_edges(cell, pin, kind)
        for side in sides:
            for i, slew in enumerate(grid["slew_ns"]):
                for j, load in enumerate(grid["load_pf"]):
                    values = {**common, "related": related, "pin": pin, "kind": kind, "side": when(side),
                              "slew": number(slew), "load": number(load), "pin_node": node(pin),
                              "related_node": node(related), "out_a": out_a, "tmax": edge_time(arc_tmax(load))}
                    if kind == "rising_edge":
                        times = clock_timing(slew, load, quick)
                        ramp, quick_ramp, data_ramp = times["ramp"], times["quick"], times["data_ramp"]
                        values["clock_wave"] = wave([
                            (0, 0), (STORE, 0), (STORE + quick_ramp, vdd), (times["t_open"], vdd),
                            (times["t_open"] + quick_ramp, 0), (times["t_a"], 0), (times["t_a"] + ramp, vdd),
                            (times["t_fall"], vdd), (times["t_fall"] + ramp, 0), (times["t_b"], 0),
                            (times["t_b"] + ramp, vdd)])
                        values["data_wave"] = wave([
                            (0, 0), (times["t_data_a"], 0), (times["t_data_a"] + data_ramp, vdd),
                            (times["t_data_b"], vdd), (times["t_data_b"] + data_ramp, 0)])
                        template, names = "clock_arc.sp", CLOCK_MEASURES
                    else:
                        times = side_timing(slew, load, quick)
                        ramp = times["ramp"]
                        values["clock_wave"] = wave(stored_by_clock(times, side[clock], vdd))
                        values["data_level"] = number(vdd * side[data])
                        values["clear_wave"] = wave([(0, vdd), (times["t_a"], vdd), (times["t_a"] + ramp, 0),
                                                     (times["t_b"], 0), (times["t_b"] + ramp, vdd)])
                        template, names = "clear_arc.sp", CLEAR_MEASURES
                    start, stop = {"rise": (SLEW_LOW, SLEW_HIGH), "fall": (SLEW_HIGH, SLEW_LOW)}[out_a]
                    values.update({"slew_start_a": number(start * vdd), "slew_stop_a": number(stop * vdd)})
                    if out_b:
                        start, stop = {"rise": (SLEW_LOW, SLEW_HIGH), "fall": (SLEW_HIGH, SLEW_LOW)}[out_b]
                        values.update({"out_b": out_b, "slew_start_b": number(start * vdd),
                                       "slew_stop_b": number(stop * vdd)})
                    values.update({key: edge_time(value) for key, value in times.items()})
                    key = ("flop", corner.name, cell.name, pin, related, label(side), i, j)
                    folder = work / corner.name / cell.name / f"arc_{pin}_{related}_{label(side)}_{i}_{j}"
                    runs.append(Run(key, template, values, names, folder))

    return runs


def flop_tables(cell, corner, grid, results, leakage, capacitance):
    """Tables of a flip-flop's arcs, from the clock and clear runs; adds the capacitance of every input. Each
    run's internal energy is shared among the outputs, which switch together."""
    vdd = corner.vdd
    clock, data, clear = roles(cell)
    slews, loads = grid["slew_ns"], grid["load_pf"]
    cap_i, cap_j = grid["capacitance_point"]
    share = len(cell.outputs)
    out = []
    for pin, related, kind, sense, sides in flop_arcs(cell):
        edges = [edge for edge in flop_edges(cell, pin, kind) if edge]
        table = {direction: {name: [[None] * len(loads) for _ in slews] for name in ("delay", "slew", "energy")}
                 for direction in edges}
        for i, slew in enumerate(slews):
            for j, load in enumerate(loads):
                found = {direction: [] for direction in edges}
                for side in sides:
                    measures = results[("flop", corner.name, cell.name, pin, related, label(side), i, j)]
                    where = f"{cell.name} {corner.name} {related}->{pin} {label(side)} point {i},{j}"
                    if kind == "rising_edge":
                        window = clock_timing(slew, load, slews[0])["window"]
                        for edge, direction, value in (("a", edges[0], 1), ("b", edges[1], 0)):
                            check_level(where, pin, measures, f"stored_{edge}", int(direction == "fall"), vdd, BAND)
                            after_edge = {clock: 1, data: value, clear: 1, state_pin(cell): value}
                            leak = leakage[flop_label(cell, after_edge)][1]
                            found[direction].append(edge_figures(where, pin, measures, edge, direction, load, window,
                                                                 leak, vdd))
                        if (i, j) == (cap_i, cap_j):
                            capacitance[clock]["rise"].append(abs(measures["input_charge_a"]) / vdd)
                            capacitance[clock]["fall"].append(abs(measures["input_charge_fall"]) / vdd)
                    else:
                        window = side_timing(slew, load, slews[0])["window"]
                        direction = edges[0]
                        check_level(where, pin, measures, "stored_a", int(direction == "fall"), vdd, BAND)
                        check_level(where, pin, measures, "settled_b", int(direction == "rise"), vdd, 0.01)
                        leak = leakage[flop_label(cell, {**side, clear: 0, state_pin(cell): 0})][1]
                        found[direction].append(edge_figures(where, pin, measures, "a", direction, load, window,
                                                             leak, vdd))
                        if (i, j) == (cap_i, cap_j):
                            capacitance[clear]["fall"].append(abs(measures["input_charge_a"]) / vdd)
                            capacitance[clear]["rise"].append(abs(measures["input_charge_b"]) / vdd)
                for direction, entries in found.items():
                    slowest = max(entries, key=lambda entry: entry[0])
                    table[direction]["delay"][i][j] = slowest[0] * 1e9
                    table[direction]["slew"][i][j] = slowest[1] * 1e9
                    table[direction]["energy"][i][j] = mean([entry[2] for entry in entries]) / share * 1e12
        out.append({"pin": pin, "related": related, "sense": sense, "kind": kind, "tables": table})

    for side in data_sides(cell):
        measures = results[("data", corner.name, cell.name, data, label(side), cap_i)]
        capacitance[data]["rise"].append(abs(measures["input_charge_a"]) / vdd)
        capacitance[data]["fall"].append(abs(measures["input_charge_b"]) / vdd)
    return out
