"""Definitions that every part of the characteriser shares: corners, cells and their states, the
[constraint] settings, waveforms, port lines and the pool that runs the decks."""

import itertools
import re
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import sympy
from liberty.boolean_functions import parse_boolean_function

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


# checks whose related-pin transitions are hold_slew_ns of [constraint], where given
HOLDS = ("hold", "removal")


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
    predicted_half_width_ns: float = 0.0    # 0: each point's bracket is centred on the point before
    hold_slew_ns: list = field(default_factory=list)    # empty: the holds' related transitions are slew_ns

    def related_slews(self, check):
        """The related-pin transitions of check's table: hold_slew_ns for hold and removal where it is given,
        else slew_ns, which are also every table's constrained-pin transitions."""
        return self.hold_slew_ns if check in HOLDS and self.hold_slew_ns else self.slew_ns

    @property
    def step_ns(self):
        """Final bracket of every search: the first bracket, 2 ** steps times narrower."""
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
        raise RunError(f"{path}: outputs of flop {cell.name} must have the function IQ, or the functions IQ and IQN")


def constraint_from(path):
    table = tomllib.loads(Path(path).read_text())
    if "constraint" not in table:
        raise RunError(f"{path} has no [constraint] table, which a latch or flip-flop needs")
    entry = table["constraint"]
    try:
        settings = Constraint(**entry)
    except TypeError as problem:
        raise RunError(f"{path}: [constraint]: {problem}") from None
    if not settings.slew_ns:
        raise RunError(f"{path}: [constraint] slew_ns is empty")
    for name in ("slew_ns", "hold_slew_ns"):
        values = getattr(settings, name)
        if sorted(set(values)) != values or any(value <= 0 for value in values):
            raise RunError(f"{path}: [constraint] {name} must rise from its first value, every one over 0")
    if settings.hold_slew_ns and not set(settings.slew_ns) <= set(settings.hold_slew_ns):
        raise RunError(f"{path}: [constraint] hold_slew_ns must hold every point of slew_ns, where setup and "
                       f"hold are read together")
    if settings.steps < 1 or settings.widenings < 0 or settings.half_width_ns <= 0:
        raise RunError(f"{path}: [constraint] needs steps >= 1, widenings >= 0 and half_width_ns > 0")
    if not 0 <= settings.predicted_half_width_ns <= settings.half_width_ns:
        raise RunError(f"{path}: [constraint] needs predicted_half_width_ns from 0 to half_width_ns")
    if settings.predicted_half_width_ns and settings.predicted_half_width_ns < settings.step_ns:
        raise RunError(f"{path}: [constraint] predicted_half_width_ns is under the final bracket "
                       f"{settings.step_ns:.6g}")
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


def node(pin):
    return {"VDD": "vdd", "VSS": "vss"}.get(pin, "p_" + pin.lower())


def ports_line(cell, netlist):
    ports = spice.subckt_ports(netlist, cell.name)
    known = set(cell.inputs) | set(cell.outputs) | {"VDD", "VSS"}
    strange = [port for port in ports if port not in known]
    if strange or known - set(ports):
        raise RunError(f"{netlist}: ports {ports} are not {sorted(known)} of char/cells.toml")
    return " ".join(node(port) for port in ports)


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


def worst(values):
    return max(values)


def mean(values):
    return sum(values) / len(values)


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


STORE = 0.1                        # ns: the clock pulse that stores a flip-flop's first value rises here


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


def check_level(where, pin, measures, name, level, vdd, share):
    if abs(measures[name] - level * vdd) > share * vdd:
        raise RunError(f"{where}: {pin} at {measures[name]:.4g} V ({name}), not {level}")
