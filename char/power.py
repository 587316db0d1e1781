"""Leakage by state, and the internal energy of input edges that move no output (pin-level power)."""

from pathlib import Path

from liberty_file import number
from spice import RunError
from common import (LATCH_LEAKAGE_FROM, LATCH_LEAKAGE_TO, LEAKAGE_FROM, LEAKAGE_TO, Run, check_level, edge_time,
                    evaluate, flop_label, label, leakage_states, mean, node, ports_line, roles, state_pin, stored,
                    wave, when)
from arcs import arc_tmax, data_sides, flop_arcs, flop_values, side_timing, stored_by_clock


def leakage_sources(cell, state, vdd):
    """Input sources of a leakage run. A latch first stores the state's value while enabled, then
    takes the state's inputs at 1 and 2 ns."""
    if cell.flop:
        return flop_leakage_sources(cell, state, vdd)
    if not cell.latch:
        return "\n".join(f"Vin_{pin} {node(pin)} 0 {number(vdd * level)}" for pin, level in state.items())
    enable, data = cell.latch["enable"], cell.latch["data_in"]
    value = state[state_pin(cell)]
    return "\n".join([
        f"Vin_{enable} {node(enable)} 0 pwl({wave([(0, vdd), (1, vdd), (1.05, vdd * state[enable])])})",
        f"Vin_{data} {node(data)} 0 pwl({wave([(0, vdd * value), (2, vdd * value), (2.05, vdd * state[data])])})",
    ])


def leakage_runs(cell, corner, netlist, work):
    ports = ports_line(cell, netlist)
    runs = []
    slow = cell.latch or cell.flop
    start, end, tstep = (LATCH_LEAKAGE_FROM, LATCH_LEAKAGE_TO, 1000) if slow else (LEAKAGE_FROM, LEAKAGE_TO, 0.1)
    for state in leakage_states(cell):
        values = {
            "cell": cell.name, "state": when(state) or "no input", "corner": corner.name,
            "section": corner.section, "netlist": Path(netlist).resolve(), "temp": number(corner.temp),
            "vdd": number(corner.vdd), "ports": ports, "tstep": number(tstep),
            "t_from": number(start), "t_at": number(end), "t_stop": number(end + tstep),
            "sources": leakage_sources(cell, state, corner.vdd),
            "output_measures": "\n".join(f".meas tran level_{pin.lower()} find v({node(pin)}) at={number(end)}n"
                                         for pin in cell.outputs),
        }
        names = ["supply_current"] + [f"level_{pin.lower()}" for pin in cell.outputs]
        key = ("leakage", corner.name, cell.name, label(state))
        folder = work / corner.name / cell.name / f"leakage_{label(state)}"
        runs.append(Run(key, "leakage.sp", values, names, folder))
    return runs


def leakage_of(cell, corner, results):
    """{state label: (when, leakage in W)}; each output must sit at its function's level."""
    out = {}
    for state in leakage_states(cell):
        measures = results[("leakage", corner.name, cell.name, label(state))]
        for pin, function in cell.outputs.items():
            level = measures[f"level_{pin.lower()}"]
            expected = evaluate(function, stored(cell, state)) * corner.vdd
            if abs(level - expected) > 0.1 * corner.vdd:
                raise RunError(f"{cell.name} {corner.name} {when(state) or 'no input'}: {pin} at {level:.3g} V, "
                               f"function {function} gives {expected:.3g} V")
        out[label(state)] = (when(state), -corner.vdd * measures["supply_current"])
    return out


def flop_leakage_sources(cell, state, vdd):
    """Input sources of a flip-flop's leakage run: data takes the state's stored value and the clock rises at
    1 ns, so it is stored; the clock takes the state's level at 2 ns, data at 3 ns and the clear at 4 ns."""
    clock, data, clear = roles(cell)
    value = state[state_pin(cell)]
    waves = {clock: [(0, 0), (1, 0), (1.05, vdd), (2, vdd), (2.05, vdd * state[clock])],
             data: [(0, vdd * value), (3, vdd * value), (3.05, vdd * state[data])],
             clear: [(0, vdd), (4, vdd), (4.05, vdd * state[clear])]}
    return "\n".join(f"Vin_{pin} {node(pin)} 0 pwl({wave(points)})" for pin, points in waves.items())


DATA_MEASURES = ["stored_a", "charge_a", "input_charge_a", "settled_a", "charge_b", "input_charge_b", "settled_b"]


def idle_states(cell):
    """States in which the clock rises and falls and moves no output: data equal to the stored value with
    the clear released, and either data level with the clear asserted (the stored value then 0)."""
    clock, data, clear = roles(cell)
    pin = state_pin(cell)
    return [{data: 1, clear: 1, pin: 1}, {data: 0, clear: 1, pin: 0}, {data: 0, clear: 0, pin: 0},
            {data: 1, clear: 0, pin: 0}]


def idle_when(cell, state):
    """Liberty condition of an idle state: the stored value is named only where the clear leaves it free."""
    clear = roles(cell)[2]
    return when(state if state[clear] else {name: level for name, level in state.items() if name != state_pin(cell)})


def quiet_states(cell):
    """(kind, related pin, state) of the runs whose input edges move no output. A flip-flop's data with the
    clock low and high (data_sides()) and its clock in idle_states(); a latch's data with the enable low and
    either stored value, and its enable with data equal to the stored value."""
    if cell.flop:
        clock, data, _ = roles(cell)
        return ([("data", data, side) for side in data_sides(cell)] +
                [("idle", clock, state) for state in idle_states(cell)])
    enable, data, pin = cell.latch["enable"], cell.latch["data_in"], state_pin(cell)
    return ([("data", data, {enable: 0, pin: level}) for level in (0, 1)] +
            [("idle", enable, {data: level, pin: level}) for level in (1, 0)])


def quiet_runs(cell, corner, grid, netlist, work):
    """Runs of the input edges that move no output (quiet_states()), each rising at t_a and falling at t_b on
    one deck. The clock (a latch's enable) first pulses on the first slew of the grid, which stores data, and
    then takes its side level; a latch's data that stored 1 falls to 0 before t_a."""
    vdd = corner.vdd
    quick = grid["slew_ns"][0]
    pin = state_pin(cell)
    if cell.flop:
        clock, data, clear = roles(cell)
        common = flop_values(cell, corner, netlist)
    else:
        clock, data, clear = cell.latch["enable"], cell.latch["data_in"], ""
        common = {"cell": cell.name, "corner": corner.name, "section": corner.section,
                  "netlist": Path(netlist).resolve(), "temp": number(corner.temp), "vdd": number(vdd),
                  "ports": ports_line(cell, netlist), "clock": clock, "data": data}
    load = grid["load_pf"][grid["capacitance_point"][1]]
    runs = []
    for kind, related, state in quiet_states(cell):
        for i, slew in enumerate(grid["slew_ns"]):
            times = side_timing(slew, load, quick)
            ramp, quick_ramp = times["ramp"], times["quick"]
            edges = [(times["t_a"], 0), (times["t_a"] + ramp, vdd), (times["t_b"], vdd), (times["t_b"] + ramp, 0)]
            if related == clock:
                waves = {clock: stored_by_clock(times, 0, vdd) + edges, data: [(0, vdd * state[data])]}
            elif cell.flop:
                waves = {clock: stored_by_clock(times, state[clock], vdd), data: [(0, 0)] + edges}
            else:
                closed = times["t_open"] + quick_ramp + 0.25
                stored = [(0, vdd), (closed, vdd), (closed + quick_ramp, 0)] if state[pin] else [(0, 0)]
                waves = {clock: stored_by_clock(times, 0, vdd), data: stored + edges}
            sources = [f"Vclock {node(clock)} 0 pwl({wave(waves[clock])})",
                       f"Vdata {node(data)} 0 pwl({wave(waves[data])})"]
            if clear:
                sources.append(f"Vclear {node(clear)} 0 pwl({wave([(0, vdd * state[clear])])})")
            values = {**common, "related": related, "related_node": node(related), "pin": pin, "pin_node": node(pin),
                      "related_source": "vclock" if related == clock else "vdata", "side": when(state),
                      "slew": number(slew), "load": number(load), "tmax": edge_time(arc_tmax(load)),
                      "unless": f" unless {clear} is low" if clear else "", "sources": "\n".join(sources)}
            values.update({key: edge_time(value) for key, value in times.items()})
            key = (kind, corner.name, cell.name, related, label(state), i)
            folder = work / corner.name / cell.name / f"{kind}_{label(state)}_{i}"
            runs.append(Run(key, "quiet_edges.sp", values, DATA_MEASURES, folder))
    return runs


def quiet_energies(measures, times, vdd, leak_of):
    """{rise, fall}: internal energy (pJ) of the two input edges of a run that moves no output, each less
    the leakage leak_of(level of the input after it) over its window."""
    edges = (("a", "rise", 1, times["window"]), ("b", "fall", 0, times["quiet"]))
    return {direction: (-vdd * measures[f"charge_{edge}"] - leak_of(level) * window * 1e-9) * 1e12
            for edge, direction, level, window in edges}


def pin_power_of(cell, corner, grid, results, leakage):
    """{pin: {when: {rise, fall}}}: internal energy (pJ) of input edges that move no output, over the input's
    slew. Data's rise and fall for each clock level (when "!CLK", "CLK"), since the open master draws far
    more than the closed one; the clear's release with no condition (mean of the clear runs at the load of
    capacitance_point)."""
    vdd = corner.vdd
    clock, data, clear = roles(cell)
    pin = state_pin(cell)
    slews = grid["slew_ns"]
    load_index = grid["capacitance_point"][1]
    load = grid["load_pf"][load_index]
    power = {data: {when({clock: side[clock]}): {"rise": [], "fall": []} for side in data_sides(cell)},
             clear: {"": {"rise": []}}}
    for i, slew in enumerate(slews):
        times = side_timing(slew, load, slews[0])
        for side in data_sides(cell):
            measures = results[("data", corner.name, cell.name, data, label(side), i)]
            where = f"{cell.name} {corner.name} {data} {label(side)} slew {i}"
            for name in ("stored_a", "settled_a", "settled_b"):
                check_level(where, pin, measures, name, 0, vdd, 0.01)
            energies = quiet_energies(measures, times, vdd,
                                      lambda level: leakage[flop_label(cell, {**side, data: level, pin: 0})][1])
            for direction, energy in energies.items():
                power[data][when({clock: side[clock]})][direction].append(energy)

        released = []
        for output, related, kind, sense, sides in flop_arcs(cell):
            if related != clear:
                continue
            for side in sides:
                measures = results[("flop", corner.name, cell.name, output, clear, label(side), i, load_index)]
                leak = leakage[flop_label(cell, {**side, clear: 1, pin: 0})][1]
                released.append(-vdd * measures["charge_b"] - leak * times["quiet"] * 1e-9)
        power[clear][""]["rise"].append(mean(released) * 1e12)
    return power


def clock_power_of(cell, corner, grid, results, leakage):
    """{when: {rise, fall}}: internal energy (pJ) of the clock's edges that move no output, over its slew, in
    each idle state."""
    vdd = corner.vdd
    clock = roles(cell)[0]
    pin = state_pin(cell)
    slews = grid["slew_ns"]
    load = grid["load_pf"][grid["capacitance_point"][1]]
    power = {}
    for state in idle_states(cell):
        energies = {"rise": [], "fall": []}
        for i, slew in enumerate(slews):
            times = side_timing(slew, load, slews[0])
            measures = results[("idle", corner.name, cell.name, clock, label(state), i)]
            where = f"{cell.name} {corner.name} {clock} {label(state)} slew {i}"
            for name in ("stored_a", "settled_a", "settled_b"):
                check_level(where, pin, measures, name, state[pin], vdd, 0.01)
            found = quiet_energies(measures, times, vdd,
                                   lambda level: leakage[flop_label(cell, {**state, clock: level})][1])
            for direction, energy in found.items():
                energies[direction].append(energy)
        power[idle_when(cell, state)] = energies
    return power


def latch_pin_power_of(cell, corner, grid, results, leakage):
    """{pin: {when: {rise, fall}}}: internal energy (pJ) of a latch's input edges that move no output, over
    the input's slew: data with the enable low ("!GATE&Q", "!GATE&!Q"), the enable with data equal to the
    stored value ("D&Q", "!D&!Q"). An enable rise with data unlike the stored value matches neither, and its
    energy is in the enable arc; a data edge with the enable high is in the arc from data."""
    vdd = corner.vdd
    pin = state_pin(cell)
    slews = grid["slew_ns"]
    load = grid["load_pf"][grid["capacitance_point"][1]]
    power = {cell.latch["data_in"]: {}, cell.latch["enable"]: {}}
    for kind, related, state in quiet_states(cell):
        energies = {"rise": [], "fall": []}
        for i, slew in enumerate(slews):
            times = side_timing(slew, load, slews[0])
            measures = results[(kind, corner.name, cell.name, related, label(state), i)]
            where = f"{cell.name} {corner.name} {related} {label(state)} slew {i}"
            for name in ("stored_a", "settled_a", "settled_b"):
                check_level(where, pin, measures, name, state[pin], vdd, 0.01)
            if kind == "idle":
                levels = {**state, cell.latch["enable"]: 0}
            else:
                levels = {**state, cell.latch["data_in"]: 0}
            found = quiet_energies(measures, times, vdd,
                                   lambda level: leakage[flop_label(cell, {**levels, related: level})][1])
            for direction, energy in found.items():
                energies[direction].append(energy)
        power[related][when(state)] = energies
    return power
