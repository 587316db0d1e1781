#!/usr/bin/env python3
"""Characterise orvet_hv cells with ngspice on their extracted netlists and write Liberty.

    characterise.py --limits signoff/orvet_core.limits.toml --corner typ_3p30V_25C \\
        --netlists build/extracted --lef lef --work build/char --out build/lib [--jobs N]

Every run has its own folder under --work. A run that fails, or a measure that is missing, fails the
whole characterisation, and no Liberty file is written for any corner.
"""

import argparse
import itertools
import os
import re
import shutil
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import sympy
from liberty.boolean_functions import parse_boolean_function

import liberty_file
import spice
from liberty_file import number
from spice import RunError

HERE = Path(__file__).resolve().parent
SECTIONS = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff", "sf": "mos_sf", "fs": "mos_fs"}
KIT_LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{corner}.lib"
KIT_PROCESSES = {"typ": "tt", "slow": "ss", "fast": "ff"}
SLEW_LOW, SLEW_HIGH = 0.1, 0.9   # slew thresholds, as a share of the swing
LEAKAGE_FROM, LEAKAGE_TO = 10, 20  # ns: inputs held, supply current averaged over this span
# the stack nodes in the clocked feedback of a latch or flip-flop charge through off devices for microseconds,
# and at 20 ns still draw 1000 times the leakage, so their states are averaged from 0.4 to 0.8 ms
LATCH_LEAKAGE_FROM, LATCH_LEAKAGE_TO = 400000, 800000
LEAD = 0.5                         # ns before the first edge of a constraint run
BAND = 0.1                         # a level is held while within this share of VDD of it


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    @property
    def section(self):
        return SECTIONS[self.process]


@dataclass
class Cell:
    name: str
    inputs: list = field(default_factory=list)
    outputs: dict = field(default_factory=dict)   # pin: Liberty function
    physical: str = ""                            # "tap" or "fill": no signal pin, nothing simulated
    latch: dict = field(default_factory=dict)     # enable and data_in of a latch, whose state is IQ
    flop: dict = field(default_factory=dict)      # clocked_on, next_state and clear of a flip-flop


@dataclass
class Constraint:
    """The [constraint] table: grid and search of setup, hold and pulse width."""
    slew_ns: list
    load_pf: float
    start_ns: float
    half_width_ns: float
    steps: int
    widenings: int
    settle_ns: float
    specify_point: list

    @property
    def step_ns(self):
        """Final bracket of a search that did not widen."""
        return 2 * self.half_width_ns / 2 ** self.steps


@dataclass
class Run:
    """One ngspice deck and the measures it must give. A constraint search is a task of the same
    shape whose run() calls spice.run several times, each step from the last one's result."""
    key: tuple
    template: str
    values: dict
    names: list
    folder: Path
    simulations = 1

    def run(self):
        return spice.run(spice.fill(self.template, self.values), self.folder, self.names)


def corners_from(limits, wanted):
    table = tomllib.loads(Path(limits).read_text())
    found = {}
    for entry in table.get("corner", []):
        found[entry["name"]] = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]))
    out = []
    for name in wanted:
        if name not in found:
            raise RunError(f"{limits} has no corner {name}")
        if found[name].process not in SECTIONS:
            raise RunError(f"corner {name}: no cornerMOShv section for process {found[name].process}")
        out.append(found[name])
    return out


def kit_corners(names, pdk_root):
    """Corners of the kit's Liberty files named NAMES (typ_1p20V_25C, ...): VDD and temperature from
    each file's nom_voltage and nom_temperature, the process from the name's first word."""
    corners = []
    for name in names:
        path = Path(pdk_root) / KIT_LIBERTY.format(corner=name)
        if not path.is_file():
            raise RunError(f"there is no kit Liberty {path}")
        head = path.read_text()[:20000]
        values = dict(re.findall(r"^\s*(nom_voltage|nom_temperature)\s*:\s*([-0-9.eE+]+)\s*;", head, re.MULTILINE))
        process = KIT_PROCESSES.get(name.split("_")[0])
        if len(values) != 2 or process is None:
            raise RunError(f"{path}: no nom_voltage, nom_temperature or known process for {name}")
        corners.append(Corner(name, process, float(values["nom_voltage"]), float(values["nom_temperature"])))
    return corners


def cells_from(path, names=None):
    table = tomllib.loads(Path(path).read_text())
    grid = table["grid"]
    cells = []
    for name, entry in table["cell"].items():
        if names and name not in names:
            continue
        unknown = set(entry) - {"inputs", "outputs", "physical", "latch", "flop"}
        if unknown:
            raise RunError(f"{path}: cell {name} has unknown keys {sorted(unknown)}")
        cell = Cell(name, list(entry.get("inputs", [])), dict(entry.get("outputs", {})),
                    entry.get("physical", ""), dict(entry.get("latch", {})), dict(entry.get("flop", {})))
        if cell.latch:
            check_latch(path, cell)
        if cell.flop:
            check_flop(path, cell)
        cells.append(cell)
    if names:
        missing = set(names) - {cell.name for cell in cells}
        if missing:
            raise RunError(f"{path} describes no cell {', '.join(sorted(missing))}")
    return grid, cells


def check_latch(path, cell):
    if set(cell.latch) != {"enable", "data_in"}:
        raise RunError(f"{path}: latch of {cell.name} must give exactly enable and data_in")
    if sorted(cell.inputs) != sorted(cell.latch.values()):
        raise RunError(f"{path}: inputs of latch {cell.name} must be its enable and data_in")
    if list(cell.outputs.values()) != ["IQ"]:
        raise RunError(f"{path}: latch {cell.name} must have one output, of function IQ")


def check_flop(path, cell):
    if set(cell.flop) != {"clocked_on", "next_state", "clear"}:
        raise RunError(f"{path}: flop of {cell.name} must give exactly clocked_on, next_state and clear")
    if not cell.flop["clear"].startswith("!"):
        raise RunError(f"{path}: clear of flop {cell.name} must be an active-low pin, !PIN")
    if sorted(cell.inputs) != sorted(roles(cell)):
        raise RunError(f"{path}: inputs of flop {cell.name} must be its clocked_on, next_state and clear pins")
    if sorted(cell.outputs.values()) not in (["IQ"], ["IQ", "IQN"]):
        raise RunError(f"{path}: outputs of flop {cell.name} must have the functions IQ and IQN")


def constraint_from(path):
    table = tomllib.loads(Path(path).read_text())
    if "constraint" not in table:
        raise RunError(f"{path} has no [constraint] table, which a latch or flip-flop needs")
    entry = table["constraint"]
    try:
        settings = Constraint(**entry)
    except TypeError as problem:
        raise RunError(f"{path}: [constraint]: {problem}") from None
    if settings.steps < 1 or settings.widenings < 0 or settings.half_width_ns <= 0:
        raise RunError(f"{path}: [constraint] needs steps >= 1, widenings >= 0 and half_width_ns > 0")
    return settings


def evaluate(function, state):
    """Value (0 or 1) of a Liberty function for a state {pin: 0 or 1}; a latch's state is IQ, IQN."""
    expression = parse_boolean_function(function)
    value = expression.subs({sympy.Symbol(pin): bool(level) for pin, level in state.items()})
    if value not in (sympy.true, sympy.false):
        raise RunError(f"function {function!r} is not decided by {state}")
    return int(bool(value))


def states(pins):
    """Every assignment of 0 and 1 to pins, in counting order."""
    return [dict(zip(pins, levels)) for levels in itertools.product((0, 1), repeat=len(pins))]


def when(state):
    """Liberty condition of a state, such as "!A&B"; empty for no pins."""
    return "&".join(pin if level else "!" + pin for pin, level in state.items())


def label(state):
    return "_".join(f"{pin}{level}" for pin, level in state.items()) or "none"


def state_pin(cell):
    """The output that shows a latch's or flip-flop's stored value."""
    if cell.flop:
        return next(pin for pin, function in cell.outputs.items() if function == "IQ")
    return next(iter(cell.outputs))


def transparent(cell, state):
    """A state of the inputs with the stored value a latch takes from them while enabled."""
    if not cell.latch:
        return state
    if not state[cell.latch["enable"]]:
        raise RunError(f"{cell.name}: {when(state)} does not decide the stored value")
    level = state[cell.latch["data_in"]]
    return {**state, "IQ": level, "IQN": 1 - level}


def leakage_states(cell):
    """States of a leakage run: the inputs, and for a latch also the stored value (named by its output),
    which equals data_in while enabled."""
    if cell.flop:
        return flop_states(cell)
    if not cell.latch:
        return states(cell.inputs)
    pin = state_pin(cell)
    return [state for state in states(cell.inputs + [pin])
            if not state[cell.latch["enable"]] or state[pin] == state[cell.latch["data_in"]]]


def stored(cell, state):
    """The variables of the output functions in a leakage state."""
    if not cell.latch and not cell.flop:
        return state
    level = state[state_pin(cell)]
    return {**{pin: state[pin] for pin in cell.inputs}, "IQ": level, "IQN": 1 - level}


def after(cell, inputs):
    """Label of the leakage state that a run's inputs leave."""
    if not cell.latch:
        return label({name: inputs[name] for name in cell.inputs})
    return label({**{name: inputs[name] for name in cell.inputs},
                  state_pin(cell): transparent(cell, inputs)["IQ"]})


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


def node(pin):
    return {"VDD": "vdd", "VSS": "vss"}.get(pin, "p_" + pin.lower())


def ports_line(cell, netlist):
    ports = spice.subckt_ports(netlist, cell.name)
    known = set(cell.inputs) | set(cell.outputs) | {"VDD", "VSS"}
    strange = [port for port in ports if port not in known]
    if strange or known - set(ports):
        raise RunError(f"{netlist}: ports {ports} are not {sorted(known)} of char/cells.toml")
    return " ".join(node(port) for port in ports)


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


def execute(runs, jobs):
    """Run every task in a pool of jobs threads (each task one ngspice process at a time).
    Returns ({key: measures}, {key: CPU seconds}); raises RunError listing every failure."""
    results, seconds, failures = {}, {}, []

    def one(task):
        try:
            return task.key, task.run(), None
        except RunError as problem:
            return task.key, None, str(problem)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for key, outcome, problem in pool.map(one, runs):
            if problem:
                failures.append(problem)
            else:
                results[key], seconds[key] = outcome
    if failures:
        raise RunError(f"{len(failures)} of {len(runs)} runs failed:\n" + "\n".join(failures))
    return results, seconds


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


def worst(values):
    return max(values)


def mean(values):
    return sum(values) / len(values)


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


# LATCH ENABLE ARC

def edge_time(value):
    """Edge times of enable-arc and constraint decks, in ns, to 1 fs."""
    text = f"{value:.6f}".rstrip("0").rstrip(".")
    return "0" if text in ("-0", "") else text


def wave(points):
    """A pwl argument from (ns, V) points, whose times must not fall."""
    for (first, _), (second, _) in zip(points, points[1:]):
        if second < first:
            raise RunError(f"waveform times fall: {points}")
    words = []
    for time, level in points:
        word = f"{edge_time(time)}n {number(level)}"
        if not words or word != words[-1]:
            words.append(word)
    return " ".join(words)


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


# CONSTRAINT SEARCH

def search(passes, start, half_width, steps, widenings):
    """Least value at which passes(value) holds, for passes that fails below some value and holds above.
    Both ends of [start - half_width, start + half_width] are tried first. A bracket that does not hold the
    answer is moved past its end and doubled, at most widenings times; then steps bisections.
    Returns (passing end, failing end) of the final bracket."""
    low, high = start - half_width, start + half_width
    low_passes, high_passes = passes(low), passes(high)
    for _ in range(widenings):
        if low_passes != high_passes:
            break
        width = high - low
        if low_passes:
            high, low = low, low - 2 * width
            low_passes = passes(low)
        else:
            low, high = high, high + 2 * width
            high_passes = passes(high)
    if low_passes and not high_passes:
        raise RunError(f"passes at {low:.6g} ns and fails at {high:.6g} ns: the outcome is not monotonic")
    if low_passes or not high_passes:
        outcome = "passes" if low_passes else "fails"
        raise RunError(f"{outcome} from {low:.6g} to {high:.6g} ns after {widenings} widenings: no answer bracketed")
    for _ in range(steps):
        middle = (low + high) / 2
        if passes(middle):
            high = middle
        else:
            low = middle
    return high, low


def snake(rows, columns):
    """Grid points in an order where each point neighbours the one before."""
    out = []
    for i in range(rows):
        order = range(columns) if i % 2 == 0 else reversed(range(columns))
        out += [(i, j) for j in order]
    return out


@dataclass
class Trial:
    """One constraint deck: what the cell must store, and when."""
    check: str          # setup, hold or width; a flip-flop's, those of FLOP_CHECKS
    old: int            # stored level before the run
    level: int          # level that Q must hold from t_from to the end: new (setup, width) or old (hold)
    values: dict
    t_before: float
    t_from: float
    t_stop: float


def trial(cell, corner, netlist, settings, check, new, related_slew, constrained_slew, value):
    """The deck of one step of a search. setup and hold: the stored value is 1 - new and data moves to new
    around the enable's fall, value ns before it (setup) or after it (hold), 50% to 50%. width: data moves
    to new while the enable is low, and the enable then rises for value ns, 50% to 50%."""
    vdd = corner.vdd
    enable, data, pin = cell.latch["enable"], cell.latch["data_in"], state_pin(cell)
    old = 1 - new
    related_ramp = related_slew / (SLEW_HIGH - SLEW_LOW)
    data_ramp = constrained_slew / (SLEW_HIGH - SLEW_LOW)
    if check in ("setup", "hold"):
        shift = -value if check == "setup" else value
        enable_mid = LEAD + max(related_ramp / 2, data_ramp / 2 - shift)
        data_mid = enable_mid + shift
        enable_points = [(0, vdd), (enable_mid - related_ramp / 2, vdd), (enable_mid + related_ramp / 2, 0)]
        data_points = [(0, old * vdd), (data_mid - data_ramp / 2, old * vdd), (data_mid + data_ramp / 2, new * vdd)]
        last = max(enable_mid + related_ramp / 2, data_mid + data_ramp / 2)
        t_before = LEAD
        side = "before" if check == "setup" else "after"
        detail = f"data {'rises' if new else 'falls'} {number(value)} ns {side} the enable falls"
    elif check == "width":
        data_at = LEAD + related_ramp + 1.0
        rise_mid = data_at + data_ramp + 1.0 + related_ramp / 2
        start = rise_mid - related_ramp / 2
        pulse, end = pulse_points(rise_mid, value, related_ramp, 0, vdd)
        enable_points = [(0, vdd), (LEAD, vdd), (LEAD + related_ramp, 0)] + pulse
        data_points = [(0, old * vdd), (data_at, old * vdd), (data_at + data_ramp, new * vdd)]
        last = end
        t_before = start
        detail = f"data {'rises' if new else 'falls'}, then the enable is high for {number(value)} ns"
    else:
        raise RunError(f"no constraint check {check}")
    level = old if check == "hold" else new
    t_from = t_before if check == "hold" else last + settings.settle_ns
    t_stop = last + 2 * settings.settle_ns
    values = {
        "cell": cell.name, "check": check, "detail": detail, "corner": corner.name, "section": corner.section,
        "netlist": Path(netlist).resolve(), "temp": number(corner.temp), "vdd": number(vdd),
        "ports": ports_line(cell, netlist), "enable": enable, "data": data, "related_slew": number(related_slew),
        "constrained_slew": number(constrained_slew), "enable_node": node(enable), "data_node": node(data),
        "pin_node": node(pin), "load": number(settings.load_pf), "enable_wave": wave(enable_points),
        "data_wave": wave(data_points), "band_low": number((level - BAND) * vdd),
        "band_high": number((level + BAND) * vdd), "t_before": edge_time(t_before), "t_from": edge_time(t_from),
        "t_stop": edge_time(t_stop), "tstep": edge_time(min(max(min(related_ramp, data_ramp) / 20.0, 0.001), 0.01)),
        "tmax": "0.01",
    }
    return Trial(check, old, level, values, t_before, t_from, t_stop)


CONSTRAINT_MEASURES = ["q_before", "q_low", "q_high", "t_last"]


def judge(step, measures, vdd):
    """True when Q stays within BAND of its level from t_from to the end of the run. A run that stopped
    early must have left the band; one whose stored value was not there before the edges fails."""
    before = measures["q_before"]
    if abs(before - step.old * vdd) > BAND * vdd:
        raise RunError(f"Q at {before:.4g} V before the edges, not the stored {step.old}")
    inside = (step.level - BAND) * vdd <= measures["q_low"] and measures["q_high"] <= (step.level + BAND) * vdd
    ended = measures["t_last"] >= (step.t_stop - 1e-3) * 1e-9
    if inside and not ended:
        raise RunError(f"the run ended at {measures['t_last'] * 1e9:.4g} ns, before {step.t_stop:.4g} ns, "
                       f"with Q still within its band")
    return inside and ended


def search_table(passes_at, points, settings):
    """search() at each point in turn, its first bracket centred on the result of the point before (the
    first point's on start_ns); passes_at(point, value). Each value is tried as Liberty will print it.
    Returns {point: (passing end, failing end)}."""
    found = {}
    centre = settings.start_ns
    for point in points:
        try:
            passing, failing = search(lambda value: passes_at(point, float(number(value))), centre,
                                      settings.half_width_ns, settings.steps, settings.widenings)
        except RunError as problem:
            raise RunError(f"point {point[0]},{point[1]}: {problem}") from None
        found[point] = (float(number(passing)), float(number(failing)))
        centre = found[point][0]
    return found


@dataclass
class Search:
    """One constraint table, a task of the pool, whose points are searched in sequence."""
    key: tuple
    cell: Cell
    corner: Corner
    netlist: Path
    settings: Constraint
    check: str
    new: int            # the new level; a flip-flop's clear_low: the clock's level
    points: list        # (i, j): related and constrained slew index
    folder: Path
    simulations: int = field(default=0, init=False)

    def run(self):
        seconds = 0.0
        steps = {point: itertools.count() for point in self.points}
        if self.folder.exists():
            shutil.rmtree(self.folder)

        def passes_at(point, value):
            nonlocal seconds
            i, j = point
            related = self.settings.slew_ns[i]
            constrained = self.settings.slew_ns[j] if self.check != "width" else self.settings.slew_ns[0]
            make, template = (flop_trial, "flop_constraint.sp") if self.cell.flop else (trial, "constraint.sp")
            step = make(self.cell, self.corner, self.netlist, self.settings, self.check, self.new,
                        related, constrained, value)
            folder = self.folder / f"{i}_{j}" / f"step_{next(steps[point]):02d}"
            measures, spent = spice.run(spice.fill(template, step.values), folder, CONSTRAINT_MEASURES)
            seconds += spent
            self.simulations += 1
            try:
                return judge(step, measures, self.corner.vdd)
            except RunError as problem:
                raise RunError(f"{folder}: {problem}") from None

        try:
            found = search_table(passes_at, self.points, self.settings)
        except RunError as problem:
            raise RunError(f"{self.folder} {problem}") from None
        return found, seconds


def constraint_searches(cell, corner, settings, netlist, work):
    count = len(settings.slew_ns)
    out = []
    for check in ("setup", "hold", "width"):
        for new, direction in ((1, "rise"), (0, "fall")):
            points = snake(count, count) if check != "width" else [(i, 0) for i in range(count)]
            key = (check, corner.name, cell.name, direction)
            folder = work / corner.name / cell.name / f"{check}_{direction}"
            out.append(Search(key, cell, corner, Path(netlist), settings, check, new, points, folder))
    return out


def constraints_of(cell, corner, settings, results):
    """Setup and hold tables (related slew x constrained slew) for data rising and falling, and the least
    high pulse of the enable for each of its slews: the greater of storing 1 and storing 0."""
    count = len(settings.slew_ns)
    out = {}
    for check in ("setup", "hold"):
        out[check] = {}
        for direction in ("rise", "fall"):
            found = results[(check, corner.name, cell.name, direction)]
            out[check][direction] = [[found[(i, j)][0] for j in range(count)] for i in range(count)]
    rise, fall = (results[("width", corner.name, cell.name, direction)] for direction in ("rise", "fall"))
    out["width"] = [worst([rise[(i, 0)][0], fall[(i, 0)][0]]) for i in range(count)]
    return out


# FLIP-FLOP

STORE = 0.1                        # ns: the clock pulse that stores a flip-flop's first value rises here
# the constraint checks of a flip-flop: the directions (cases) each is searched for
FLOP_CHECKS = {"setup": ("rise", "fall"), "hold": ("rise", "fall"), "recovery": ("rise",), "removal": ("rise",),
               "clock_high": ("rise", "fall"), "clock_low": ("rise", "fall"), "clear_low": ("clock0", "clock1")}
FLOP_WIDTHS = ("clock_high", "clock_low", "clear_low")
CASES = {"rise": 1, "fall": 0, "clock0": 0, "clock1": 1}
# the constraint runs of a flip-flop cap their time step at 50 ps: at the first point of each search this moved the
# answer by at most 0.3 ps against a cap of 10 ps, in half the time
CONSTRAINT_TMAX = 0.05


def arc_tmax(load):
    """Time-step cap in ns of a flip-flop's arc run: a tenth of an output edge at the load, taken as 40 ps
    plus 7.5 ns per pF (HVDFFR's output inverter), from 5 to 50 ps. Against a cap of 1 ps this moved delays
    by under 0.1 ps and slews by under 1%; at 0.2 pF and 0.04 ns the cap of tstep made the run 17 times
    longer for a change under 0.1%."""
    return min(max((0.04 + 7.5 * load) / 10, 0.005), 0.05)


def roles(cell):
    """(clock, data, clear pin) of a flip-flop."""
    return cell.flop["clocked_on"], cell.flop["next_state"], cell.flop["clear"].removeprefix("!")


def flop_states(cell):
    """Leakage states of a flip-flop: the inputs and the stored value (named by its output), less those that
    store 1 with the clear asserted."""
    clear, pin = roles(cell)[2], state_pin(cell)
    return [state for state in states(cell.inputs + [pin]) if state[clear] or not state[pin]]


def flop_label(cell, levels):
    """Label of the leakage state of levels {input or stored-value pin: level}."""
    pin = state_pin(cell)
    return label({**{name: levels[name] for name in cell.inputs}, pin: levels[pin]})


def flop_leakage_sources(cell, state, vdd):
    """Input sources of a flip-flop's leakage run: data takes the state's stored value and the clock rises at
    1 ns, so it is stored; the clock takes the state's level at 2 ns, data at 3 ns and the clear at 4 ns."""
    clock, data, clear = roles(cell)
    value = state[state_pin(cell)]
    waves = {clock: [(0, 0), (1, 0), (1.05, vdd), (2, vdd), (2.05, vdd * state[clock])],
             data: [(0, vdd * value), (3, vdd * value), (3.05, vdd * state[data])],
             clear: [(0, vdd), (4, vdd), (4.05, vdd * state[clear])]}
    return "\n".join(f"Vin_{pin} {node(pin)} 0 pwl({wave(points)})" for pin, points in waves.items())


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


def data_sides(cell):
    """Side states of the data runs, which move data with the clear released and the clock low, then high."""
    clock, _, clear = roles(cell)
    return [{clock: 0, clear: 1}, {clock: 1, clear: 1}]


def flop_runs(cell, corner, grid, netlist, work):
    """Runs of a flip-flop's clock and clear arcs, and of data's edges, which move no output."""
    ports = ports_line(cell, netlist)
    clock, data, clear = roles(cell)
    vdd = corner.vdd
    quick = grid["slew_ns"][0]
    common = {"cell": cell.name, "corner": corner.name, "section": corner.section,
              "netlist": Path(netlist).resolve(), "temp": number(corner.temp), "vdd": number(vdd), "ports": ports,
              "clock": clock, "data": data, "clear": clear, "clock_node": node(clock), "data_node": node(data),
              "clear_node": node(clear), "v_mid": number(vdd / 2), "v_low": number(SLEW_LOW * vdd),
              "v_high": number(SLEW_HIGH * vdd)}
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

    # data's edges and the clock's edges that move no output, on one deck
    pin = state_pin(cell)
    load = grid["load_pf"][grid["capacitance_point"][1]]
    quiet = [("data", data, side) for side in data_sides(cell)]
    quiet += [("idle", clock, state) for state in idle_states(cell)]
    for kind, related, state in quiet:
        for i, slew in enumerate(grid["slew_ns"]):
            times = side_timing(slew, load, quick)
            ramp = times["ramp"]
            edges = [(times["t_a"], 0), (times["t_a"] + ramp, vdd), (times["t_b"], vdd), (times["t_b"] + ramp, 0)]
            if related == clock:
                waves = {clock: stored_by_clock(times, 0, vdd) + edges, data: [(0, vdd * state[data])]}
            else:
                waves = {clock: stored_by_clock(times, state[clock], vdd), data: [(0, 0)] + edges}
            values = {**common, "related": related, "related_node": node(related), "pin": pin, "pin_node": node(pin),
                      "related_source": "vclock" if related == clock else "vdata", "side": when(state),
                      "slew": number(slew), "load": number(load), "tmax": edge_time(arc_tmax(load)),
                      "clock_wave": wave(waves[clock]), "data_wave": wave(waves[data]),
                      "clear_wave": wave([(0, vdd * state[clear])])}
            values.update({key: edge_time(value) for key, value in times.items()})
            key = (kind, corner.name, cell.name, related, label(state), i)
            folder = work / corner.name / cell.name / f"{kind}_{label(state)}_{i}"
            runs.append(Run(key, "quiet_edges.sp", values, DATA_MEASURES, folder))
    return runs


def check_level(where, pin, measures, name, level, vdd, share):
    if abs(measures[name] - level * vdd) > share * vdd:
        raise RunError(f"{where}: {pin} at {measures[name]:.4g} V ({name}), not {level}")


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


def pulse_points(middle, value, ramp, base, top):
    """(points, end) of a pulse from base to top and back, value ns wide between its 50% points, whose first
    edge is centred on middle. A pulse shorter than its ramp is a triangle that stops short of top; one of no
    width, none at all."""
    second = middle + value
    start, end = middle - ramp / 2, second + ramp / 2
    if value >= ramp:
        return [(start, base), (middle + ramp / 2, top), (second - ramp / 2, top), (end, base)], end
    if value > -ramp:
        peak = base + (0.5 + value / (2 * ramp)) * (top - base)
        return [(start, base), ((middle + second) / 2, peak), (end, base)], end
    return [], start


def flop_trial(cell, corner, netlist, settings, check, case, related_slew, constrained_slew, value):
    """The deck of one step of a flip-flop's search; times are 50% to 50%. The flip-flop first stores its
    value through a clock pulse on the first slew of [constraint] (recovery and removal: through the clear).
    setup: Q holds 1 - case, and data moves to case value ns before the clock rises; Q must end at case.
    hold: Q holds case, data is 1 - case, and moves to case value ns after the clock rises; Q must end at
    1 - case.
    recovery: the clear holds Q at 0, data is 1, and the clear rises value ns before the clock; Q must end
    at 1. removal: the same, the clear rising value ns after the clock; Q must stay at 0 throughout.
    clock_high: Q holds 1 - case, data moves to case while the clock is low, and the clock is high for
    value ns; Q must end at case. clock_low: Q holds 1 - case with the clock high, data moves to case
    while the master is opaque, and the clock is low for value ns, then high; Q must end at case.
    clear_low: Q holds 1, data is 1, the clock is at case, and the clear is low for value ns; Q must end
    at 0."""
    vdd = corner.vdd
    clock, data, clear = roles(cell)
    pin = state_pin(cell)
    ramp = related_slew / (SLEW_HIGH - SLEW_LOW)
    other_ramp = constrained_slew / (SLEW_HIGH - SLEW_LOW)
    quick = settings.slew_ns[0] / (SLEW_HIGH - SLEW_LOW)
    opened = STORE + quick + 1.0
    store_high = [(0, 0), (STORE, 0), (STORE + quick, vdd)]
    store = store_high + [(opened, vdd), (opened + quick, 0)]
    ready = opened + quick + 1.0
    clear_points = [(0, vdd)]
    related, constrained = clock, data
    moves = "rises" if case else "falls"

    if check in ("setup", "hold"):
        stored = 1 - case if check == "setup" else case
        data_points = [(0, stored * vdd)]
        lead = ready
        if check == "hold":
            data_points += [(ready, case * vdd), (ready + other_ramp, (1 - case) * vdd)]
            lead = ready + other_ramp + 1.0
        shift = -value if check == "setup" else value
        clock_mid = lead + max(ramp / 2, other_ramp / 2 - shift)
        data_mid = clock_mid + shift
        clock_points = store + [(clock_mid - ramp / 2, 0), (clock_mid + ramp / 2, vdd)]
        data_points += [(data_mid - other_ramp / 2, (1 - case) * vdd), (data_mid + other_ramp / 2, case * vdd)]
        last = max(clock_mid + ramp / 2, data_mid + other_ramp / 2)
        t_before, level = lead, case if check == "setup" else 1 - case
        detail = f"{data} {moves} {number(value)} ns {'before' if check == 'setup' else 'after'} {clock} rises"
    elif check in ("recovery", "removal"):
        stored, constrained = 0, clear
        shift = -value if check == "recovery" else value
        clock_mid = LEAD + max(ramp / 2, other_ramp / 2 - shift)
        clear_mid = clock_mid + shift
        clock_points = [(0, 0), (clock_mid - ramp / 2, 0), (clock_mid + ramp / 2, vdd)]
        data_points = [(0, vdd)]
        clear_points = [(0, 0), (clear_mid - other_ramp / 2, 0), (clear_mid + other_ramp / 2, vdd)]
        last = max(clock_mid + ramp / 2, clear_mid + other_ramp / 2)
        t_before, level = LEAD, 1 if check == "recovery" else 0
        detail = f"{clear} rises {number(value)} ns {'before' if check == 'recovery' else 'after'} {clock} rises"
    elif check in ("clock_high", "clock_low"):
        stored = 1 - case
        moved = ready if check == "clock_high" else opened
        data_points = [(0, stored * vdd), (moved, stored * vdd), (moved + other_ramp, case * vdd)]
        middle = moved + other_ramp + 1.0 + ramp / 2
        if check == "clock_high":
            pulse, last = pulse_points(middle, value, ramp, 0, vdd)
            clock_points = store + pulse
        else:
            pulse, last = pulse_points(middle, value, ramp, vdd, 0)
            clock_points = store_high + pulse
        t_before, level = middle - ramp / 2, case
        detail = (f"{data} {moves}, then {clock} is high for {number(value)} ns" if check == "clock_high" else
                  f"{data} {moves} with {clock} high, then {clock} is low for {number(value)} ns")
    elif check == "clear_low":
        stored, related, constrained = 1, clear, data
        clock_points = store if case == 0 else store_high
        data_points = [(0, vdd)]
        pulse, last = pulse_points(ready + ramp / 2, value, ramp, vdd, 0)
        clear_points = [(0, vdd)] + pulse
        t_before, level = ready, 0
        detail = f"{clear} is low for {number(value)} ns with {clock} at {case}"
    else:
        raise RunError(f"no flip-flop constraint check {check}")
    t_from = t_before if check == "removal" else last + settings.settle_ns
    t_stop = last + 2 * settings.settle_ns
    values = {
        "cell": cell.name, "check": check, "detail": detail, "corner": corner.name, "section": corner.section,
        "netlist": Path(netlist).resolve(), "temp": number(corner.temp), "vdd": number(vdd),
        "ports": ports_line(cell, netlist), "related": related, "constrained": constrained,
        "related_slew": number(related_slew), "constrained_slew": number(constrained_slew),
        "clock_node": node(clock), "data_node": node(data), "clear_node": node(clear), "pin_node": node(pin),
        "load": number(settings.load_pf), "clock_wave": wave(clock_points), "data_wave": wave(data_points),
        "clear_wave": wave(clear_points), "band_low": number((level - BAND) * vdd),
        "band_high": number((level + BAND) * vdd), "t_before": edge_time(t_before), "t_from": edge_time(t_from),
        "t_stop": edge_time(t_stop), "tstep": edge_time(min(max(min(ramp, other_ramp) / 20.0, 0.001), 0.01)),
        "tmax": number(CONSTRAINT_TMAX),
    }
    return Trial(check, stored, level, values, t_before, t_from, t_stop)


def flop_searches(cell, corner, settings, netlist, work):
    count = len(settings.slew_ns)
    out = []
    for check, directions in FLOP_CHECKS.items():
        points = [(i, 0) for i in range(count)] if check in FLOP_WIDTHS else snake(count, count)
        for direction in directions:
            key = (check, corner.name, cell.name, direction)
            folder = work / corner.name / cell.name / f"{check}_{direction}"
            out.append(Search(key, cell, corner, Path(netlist), settings, check, CASES[direction], points, folder))
    return out


def flop_constraints_of(cell, corner, settings, results):
    """Setup and hold (data rising and falling), recovery and removal tables (related slew x constrained
    slew), and the least pulses for each slew of the pulsed pin: the greater of its two cases."""
    count = len(settings.slew_ns)
    out = {}
    for check, directions in FLOP_CHECKS.items():
        found = {direction: results[(check, corner.name, cell.name, direction)] for direction in directions}
        if check in FLOP_WIDTHS:
            out[check] = [worst([found[direction][(i, 0)][0] for direction in directions]) for i in range(count)]
        else:
            out[check] = {direction: [[found[direction][(i, j)][0] for j in range(count)] for i in range(count)]
                          for direction in directions}
    return out


def area_from_lef(path):
    for line in Path(path).read_text().splitlines():
        words = line.replace(";", " ").split()
        if len(words) >= 4 and words[0] == "SIZE" and words[2] == "BY":
            return float(words[1]) * float(words[3])
    raise RunError(f"{path} has no SIZE line")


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
                searches += constraint_searches(cell, corner, settings, netlist, work)
            if cell.flop:
                runs += flop_runs(cell, corner, grid, netlist, work)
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
            if cell.flop:
                entry["flop"] = cell.flop
                entry["constraints"] = flop_constraints_of(cell, corner, settings, results)
                entry["pin_power"] = {**pin_power_of(cell, corner, grid, results, entry["leakage"]),
                                      roles(cell)[0]: clock_power_of(cell, corner, grid, results, entry["leakage"])}
            entries.append(entry)
        libraries[corner.name] = liberty_file.library(f"orvet_hv_{corner.name}", corner, grid, entries, settings)

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name, text in libraries.items():
        (out / f"orvet_hv_{name}.lib").write_text(text)

    print("characterisation: ngspice runs and their CPU seconds")
    for corner in corners:
        for cell in cells:
            tasks = [task for task in searches + runs if task.key[1:3] == (corner.name, cell.name)]
            if tasks:
                count = sum(task.simulations for task in tasks)
                spent = sum(seconds[task.key] for task in tasks)
                print(f"  {corner.name:18} {cell.name:10} {count:4d} runs {spent:8.1f} s")
    for search in searches:
        found = results[search.key]
        print(f"  {' '.join(search.key[:4])}: " + ", ".join(
            f"{i},{j} {number(passing)} (fails {number(failing)})" for (i, j), (passing, failing) in found.items()))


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
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    args = parser.parse_args(argv)
    try:
        characterise(args)
    except (RunError, OSError, KeyError, tomllib.TOMLDecodeError) as problem:
        print(f"characterise: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
