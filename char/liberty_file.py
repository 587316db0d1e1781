from liberty.types import Attribute, EscapedString, Group

DELAY_TEMPLATE = "delay_5x5"
ENERGY_TEMPLATE = "energy_5x5"
CONSTRAINT_TEMPLATE = "constraint_3x3"     # setup and recovery; hold and removal where [constraint] has no hold_slew_ns
HOLD_TEMPLATE = "hold_{rows}x{columns}"    # hold and removal on hold_slew_ns
WIDTH_TEMPLATE = "width_3"
PIN_ENERGY_TEMPLATE = "energy_5"


class LibertyError(Exception):
    """A Liberty library that lacks what its reader needs."""


def text_of(value):
    """A parsed attribute's text, whether or not the parser quoted it."""
    return getattr(value, "value", value)


def cell_of(library, name):
    """The one cell group NAME of a parsed library."""
    cells = [group for group in library.get_groups("cell") if text_of(group.args[0]) == name]
    if len(cells) != 1:
        raise LibertyError(f"library {text_of(library.args[0])} has {len(cells)} cells {name}")
    return cells[0]


def number(value):
    text = f"{value:.6g}"
    return "0" if text == "-0" else text


def row(values):
    return EscapedString(", ".join(number(value) for value in values))


def group(name, args=None, attributes=(), groups=()):
    return Group(name, args=list(args or []), attributes=[Attribute(key, value) for key, value in attributes],
                 groups=list(groups))


def indices(grid):
    return [("index_1", [row(grid["slew_ns"])]), ("index_2", [row(grid["load_pf"])])]


def table(name, template, grid, values):
    return group(name, [template], [*indices(grid), ("values", [row(line) for line in values])])


def constraint_indices(settings, check):
    return [("index_1", [row(settings.related_slews(check))]), ("index_2", [row(settings.slew_ns)])]


def constraint_template(settings, check):
    """The template of check's table (setup, hold, recovery, removal)."""
    if list(settings.related_slews(check)) == list(settings.slew_ns):
        return CONSTRAINT_TEMPLATE
    return HOLD_TEMPLATE.format(rows=len(settings.hold_slew_ns), columns=len(settings.slew_ns))


def constraint_templates(settings):
    templates = {constraint_template(settings, check): check for check in ("setup", "hold")}
    return [
        *(group("lu_table_template", [name], [
            ("variable_1", "related_pin_transition"),
            ("variable_2", "constrained_pin_transition"),
            *constraint_indices(settings, check),
        ]) for name, check in templates.items()),
        group("lu_table_template", [WIDTH_TEMPLATE], [
            ("variable_1", "constrained_pin_transition"),
            ("index_1", [row(settings.slew_ns)]),
        ]),
    ]


def constraint_groups(entry, settings):
    """Setup and hold of data_in against the enable's fall, on the data_in pin."""
    enable, constraints = entry["latch"]["enable"], entry["constraints"]
    return [checks_group(enable, f"{check}_falling", constraints[check], settings) for check in ("setup", "hold")]


def width_group(entry, settings):
    """The least high pulse of the enable, on the enable pin."""
    return widths_group(entry["latch"]["enable"], {"rise": entry["constraints"]["width"]}, settings)


def checks_group(related, kind, tables, settings):
    """A timing group of constraints (kind setup_*, hold_*, recovery_*, removal_*) on its check's template:
    tables {"rise": values, "fall": values}, either or both."""
    check = kind.split("_")[0]
    return group("timing", [], [("related_pin", EscapedString(related)), ("timing_type", kind)], [
        group(f"{direction}_constraint", [constraint_template(settings, check)],
              [*constraint_indices(settings, check), ("values", [row(line) for line in tables[direction]])])
        for direction in ("rise", "fall") if direction in tables
    ])


def widths_group(related, widths, settings):
    """The least pulses of a pin: widths {"rise": high pulse, "fall": low pulse}, either or both."""
    return group("timing", [], [("related_pin", EscapedString(related)), ("timing_type", "min_pulse_width")], [
        group(f"{direction}_constraint", [WIDTH_TEMPLATE],
              [("index_1", [row(settings.slew_ns)]), ("values", [row(widths[direction])])])
        for direction in ("rise", "fall") if direction in widths
    ])


def flop_checks(entry, pin, settings):
    """Constraint groups of a flip-flop's input pin: setup and hold of next_state, recovery, removal and
    the least low pulse of the clear, the least high and low pulses of the clock."""
    flop, constraints = entry["flop"], entry["constraints"]
    clock, clear = flop["clocked_on"], flop["clear"].removeprefix("!")
    if pin == flop["next_state"]:
        return [checks_group(clock, f"{check}_rising", constraints[check], settings) for check in ("setup", "hold")]
    if pin == clear:
        recovery = [checks_group(clock, f"{check}_rising", constraints[check], settings)
                    for check in ("recovery", "removal")]
        return recovery + [widths_group(clear, {"fall": constraints["clear_low"]}, settings)]
    if pin == clock:
        return [widths_group(clock, {"rise": constraints["clock_high"], "fall": constraints["clock_low"]}, settings)]
    return []


def pin_power_group(power, grid, condition=""):
    """Internal energy of a pin's own edges, which move no output, over its transition; in the state condition
    when one is given."""
    return group("internal_power", [], [("when", EscapedString(condition))] if condition else [], [
        group(f"{direction}_power", [PIN_ENERGY_TEMPLATE],
              [("index_1", [row(grid["slew_ns"])]), ("values", [row(power[direction])])])
        for direction in ("rise", "fall") if direction in power
    ])


def one_edge_groups(arc, grid):
    """Timing and internal power of an arc that makes one output edge (clear, preset)."""
    (direction, tables), = arc["tables"].items()
    return [
        group("timing", [], [
            ("related_pin", EscapedString(arc["related"])),
            ("timing_sense", arc["sense"]),
            ("timing_type", arc["kind"]),
        ], [
            table(f"cell_{direction}", DELAY_TEMPLATE, grid, tables["delay"]),
            table(f"{direction}_transition", DELAY_TEMPLATE, grid, tables["slew"]),
        ]),
        group("internal_power", [], [("related_pin", EscapedString(arc["related"]))], [
            table(f"{direction}_power", ENERGY_TEMPLATE, grid, tables["energy"]),
        ]),
    ]


def arc_groups(arc, grid):
    """Timing and internal power of one arc; a latch's enable arc has its own kind (rising_edge)."""
    tables = arc["tables"]
    return [
        group("timing", [], [
            ("related_pin", EscapedString(arc["related"])),
            ("timing_sense", arc["sense"]),
            ("timing_type", arc.get("kind", "combinational")),
        ], [
            table("cell_rise", DELAY_TEMPLATE, grid, tables["rise"]["delay"]),
            table("rise_transition", DELAY_TEMPLATE, grid, tables["rise"]["slew"]),
            table("cell_fall", DELAY_TEMPLATE, grid, tables["fall"]["delay"]),
            table("fall_transition", DELAY_TEMPLATE, grid, tables["fall"]["slew"]),
        ]),
        group("internal_power", [], [("related_pin", EscapedString(arc["related"]))], [
            table("rise_power", ENERGY_TEMPLATE, grid, tables["rise"]["energy"]),
            table("fall_power", ENERGY_TEMPLATE, grid, tables["fall"]["energy"]),
        ]),
    ]


def worst_leakage(leakage):
    """The greatest leakage of any state: cell_leakage_power is the worst state, not the mean."""
    return max(value for _, value in leakage.values())


def pg_pins():
    return [group("pg_pin", ["VDD"], [("voltage_name", "VDD"), ("pg_type", "primary_power")]),
            group("pg_pin", ["VSS"], [("voltage_name", "VSS"), ("pg_type", "primary_ground")])]


def supplies():
    return [("related_power_pin", "VDD"), ("related_ground_pin", "VSS")]


def cell_group(entry, grid, settings=None):
    attributes = [("area", number(entry["area"]))]
    groups = []
    if entry["physical"]:
        attributes += [("dont_touch", "true"), ("dont_use", "true")]
        return group("cell", [entry["name"]], attributes, pg_pins())

    leakage = entry["leakage"]
    attributes.append(("cell_leakage_power", number(worst_leakage(leakage) * 1e12)))
    if entry["inputs"]:
        for condition, value in leakage.values():
            groups.append(group("leakage_power", [], [("value", number(value * 1e12)),
                                                      ("when", EscapedString(condition))]))
    groups += pg_pins()
    latch = entry.get("latch")
    if latch:
        groups.append(group("latch", [EscapedString("IQ"), EscapedString("IQN")], [
            ("enable", EscapedString(latch["enable"])), ("data_in", EscapedString(latch["data_in"]))]))
    flop = entry.get("flop")
    if flop:
        groups.append(group("ff", ["IQ", "IQN"], [(key, EscapedString(flop[key]))
                                                   for key in ("next_state", "clocked_on", "clear")]))

    for pin in entry["inputs"]:
        capacitance = entry["capacitance"][pin]
        clock = [("clock", "true")] if latch and pin == latch["enable"] or flop and pin == flop["clocked_on"] else []
        checks = []
        if latch and pin == latch["data_in"]:
            checks = constraint_groups(entry, settings)
        elif latch and pin == latch["enable"]:
            checks = [width_group(entry, settings)]
        elif flop:
            checks = flop_checks(entry, pin, settings)
        for condition, power in entry.get("pin_power", {}).get(pin, {}).items():
            checks.append(pin_power_group(power, grid, condition))
        groups.append(group("pin", [pin], [
            ("direction", "input"),
            *clock,
            *supplies(),
            ("capacitance", number((capacitance["rise"] + capacitance["fall"]) / 2)),
            ("rise_capacitance", number(capacitance["rise"])),
            ("fall_capacitance", number(capacitance["fall"])),
            ("max_transition", number(grid["slew_ns"][-1])),
        ], checks))

    for pin, function in entry["outputs"].items():
        attributes_pin = [("direction", "output"), *supplies(), ("function", EscapedString(function))]
        groups_pin = []
        for arc in entry["arcs"]:
            if arc["pin"] == pin:
                groups_pin += arc_groups(arc, grid) if len(arc["tables"]) == 2 else one_edge_groups(arc, grid)
        if groups_pin:
            attributes_pin.append(("max_capacitance", number(grid["load_pf"][-1])))
        groups.append(group("pin", [pin], attributes_pin, groups_pin))
    return group("cell", [entry["name"]], attributes, groups)


def library(name, corner, grid, entries, settings=None):
    """Text of the Liberty library NAME of corner (name, vdd, temp, process) holding entries; settings
    (the constraint grid) only where an entry has constraints."""
    head = [
        ("comment", EscapedString(
            "Generated by char/characterise.py: ngspice on the netlists of signoff extract, "
            f"IHP SG13G2 cornerMOShv {corner.section}; do not edit")),
        ("technology", ["cmos"]),
        ("delay_model", "table_lookup"),
        ("time_unit", EscapedString("1ns")),
        ("voltage_unit", EscapedString("1V")),
        ("current_unit", EscapedString("1uA")),
        ("pulling_resistance_unit", EscapedString("1kohm")),
        ("leakage_power_unit", EscapedString("1pW")),
        ("capacitive_load_unit", ["1", "pf"]),
        ("input_threshold_pct_rise", "50"),
        ("input_threshold_pct_fall", "50"),
        ("output_threshold_pct_rise", "50"),
        ("output_threshold_pct_fall", "50"),
        ("slew_lower_threshold_pct_rise", "10"),
        ("slew_lower_threshold_pct_fall", "10"),
        ("slew_upper_threshold_pct_rise", "90"),
        ("slew_upper_threshold_pct_fall", "90"),
        ("slew_derate_from_library", "1"),
        ("nom_process", "1"),
        ("nom_voltage", number(corner.vdd)),
        ("nom_temperature", number(corner.temp)),
        ("default_operating_conditions", corner.name),
        ("voltage_map", ["VDD", number(corner.vdd)]),
        ("voltage_map", ["VSS", "0"]),
    ]
    groups = [
        group("operating_conditions", [corner.name], [
            ("process", "1"), ("voltage", number(corner.vdd)), ("temperature", number(corner.temp))]),
        group("lu_table_template", [DELAY_TEMPLATE], [
            ("variable_1", "input_net_transition"),
            ("variable_2", "total_output_net_capacitance"),
            *indices(grid),
        ]),
        group("power_lut_template", [ENERGY_TEMPLATE], [
            ("variable_1", "input_transition_time"),
            ("variable_2", "total_output_net_capacitance"),
            *indices(grid),
        ]),
    ]
    if any("constraints" in entry for entry in entries):
        groups += constraint_templates(settings)
    if any("pin_power" in entry for entry in entries):
        groups.append(group("power_lut_template", [PIN_ENERGY_TEMPLATE], [
            ("variable_1", "input_transition_time"),
            ("index_1", [row(grid["slew_ns"])]),
        ]))
    groups += [cell_group(entry, grid, settings) for entry in entries]
    return str(group("library", [name], head, groups)) + "\n"
