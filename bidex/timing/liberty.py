import statistics

from liberty.types import Attribute, EscapedString, Group

from bidex import __version__
from bidex.timing.model import EDGES, FRACTIONS, TABLES

DELAY_TEMPLATE = "bidex_delay_{slews}x{loads}"
POWER_TEMPLATE = "bidex_power_{slews}x{loads}"
PASSIVE_TEMPLATE = "bidex_passive_{slews}"
CONSTRAINT_TEMPLATE = "bidex_constraint_{constrained}x{related}"
PULSE_TEMPLATE = "bidex_pulse_{slews}"
HEADER_ATTRIBUTES = (
    "time_unit", "voltage_unit", "current_unit", "leakage_power_unit", "pulling_resistance_unit",
    "input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall", "slew_derate_from_library",
)


def number(value):
    return f"{value:.6g}"


def numbers(values):
    return EscapedString(", ".join(number(v) for v in values))


def quoted(text):
    return EscapedString(text)


def _table(name, template, slews, loads, rows):
    group = Group(name, [template])
    group.attributes.append(Attribute("index_1", [numbers(slews)]))
    group.attributes.append(Attribute("index_2", [numbers(loads)]))
    group.attributes.append(Attribute("values", [numbers(row) for row in rows]))
    return group


def _ecsm_groups(table, edge):
    groups = []
    for i in range(len(table.slews)):
        for j in range(len(table.loads)):
            run = table.runs[(i, j, edge)]
            group = Group("ecsm_waveform", [str(i * len(table.loads) + j)])
            group.attributes.append(Attribute("index_1", [numbers(FRACTIONS)]))
            group.attributes.append(Attribute("values", [numbers(run.times)]))
            groups.append(group)
    return groups


# CELL GROUPS

def timing_group(table, template):
    group = Group("timing", [])
    group.attributes.append(Attribute("related_pin", quoted(table.pin)))
    group.attributes.append(Attribute("timing_sense", table.sense))
    group.attributes.append(Attribute("timing_type", "combinational"))
    if table.when:
        group.attributes.append(Attribute("when", quoted(table.when)))
        group.attributes.append(Attribute("sdf_cond", quoted(table.sdf_cond)))
    for name, quantity, edge in TABLES:
        lut = _table(name, template, table.slews, table.loads, table.table(quantity, edge))
        if quantity == "transition":
            lut.groups.extend(_ecsm_groups(table, edge))
        group.groups.append(lut)
    return group


def power_group(pin, when, slews, loads, energy, template):
    group = Group("internal_power", [])
    group.attributes.append(Attribute("related_pin", quoted(pin)))
    if when:
        group.attributes.append(Attribute("when", quoted(when)))
    for name, edge in (("rise_power", "rise"), ("fall_power", "fall")):
        group.groups.append(_table(name, template, slews, loads, energy[edge]))
    return group


def power_groups(arcs, template):
    """One internal_power group per (related_pin, when). A pin's default group holds, at each point and
    output edge, the mean energy of its side states, so that a tool that ignores when sees the energy of
    a toggle in an unknown state."""
    groups = []
    pins = list(dict.fromkeys(table.pin for table in arcs))
    for table in arcs:
        if table.when:
            energy = {edge: table.table("energy", edge) for edge in EDGES}
            groups.append(power_group(table.pin, table.when, table.slews, table.loads, energy, template))
    for pin in pins:
        states = [table for table in arcs if table.pin == pin and table.when]
        if not states:
            states = [table for table in arcs if table.pin == pin][:1]
        first = states[0]
        energy = {edge: [[statistics.mean(state.table("energy", edge)[i][j] for state in states)
                          for j in range(len(first.loads))] for i in range(len(first.slews))] for edge in EDGES}
        groups.append(power_group(pin, "", first.slews, first.loads, energy, template))
    return groups


def input_power_group(entry):
    group = Group("internal_power", [])
    group.attributes.append(Attribute("when", quoted(entry["when"])))
    template = PASSIVE_TEMPLATE.format(slews=len(entry["slews"]))
    for name, edge in (("rise_power", "rise"), ("fall_power", "fall")):
        table = Group(name, [template])
        table.attributes.append(Attribute("index_1", [numbers(entry["slews"])]))
        table.attributes.append(Attribute("values", [numbers(entry[edge])]))
        group.groups.append(table)
    return group


def leakage_groups(states):
    groups = []
    for when, value in states:
        group = Group("leakage_power", [])
        group.attributes.append(Attribute("value", number(value)))
        group.attributes.append(Attribute("when", quoted(when)))
        groups.append(group)
    return groups


def leakage_when(inputs, pattern):
    return "&".join(name if bit == "1" else f"!{name}" for name, bit in zip(inputs, pattern))


def cell_head(model, leakage):
    """The cell group with its area and leakage, and the names of its delay and power templates."""
    cell = Group("cell", [model.cell])
    cell.attributes.append(Attribute("area", number(model.area)))
    cell.attributes.append(Attribute("cell_leakage_power", number(statistics.mean(model.leakage.values()))))
    cell.groups.extend(leakage_groups(leakage))
    return (cell, DELAY_TEMPLATE.format(slews=len(model.slews), loads=len(model.loads)),
            POWER_TEMPLATE.format(slews=len(model.slews), loads=len(model.loads)))


def cell_group(model):
    cell, delay, power = cell_head(model, ((leakage_when(model.inputs, pattern), value)
                                           for pattern, value in model.leakage.items()))

    output = Group("pin", [model.output])
    output.attributes.append(Attribute("direction", "output"))
    output.attributes.append(Attribute("function", quoted(model.function)))
    output.attributes.append(Attribute("max_capacitance", number(model.loads[-1])))
    for table in model.arcs:
        output.groups.append(timing_group(table, delay))
    output.groups.extend(power_groups(model.arcs, power))
    cell.groups.append(output)

    for pin in model.inputs:
        rise, fall = model.capacitance[pin]
        group = Group("pin", [pin])
        group.attributes.append(Attribute("direction", "input"))
        group.attributes.append(Attribute("capacitance", number((rise + fall) / 2)))
        group.attributes.append(Attribute("rise_capacitance", number(rise)))
        group.attributes.append(Attribute("fall_capacitance", number(fall)))
        group.attributes.append(Attribute("max_transition", number(model.slews[-1])))
        group.groups.extend(input_power_group(entry) for entry in model.input_power if entry["pin"] == pin)
        cell.groups.append(group)
    return cell


# SEQUENTIAL CELL GROUPS

def clocked_timing_group(pin, sense, timing_type, table, edges, template):
    group = Group("timing", [])
    group.attributes.append(Attribute("related_pin", quoted(pin)))
    group.attributes.append(Attribute("timing_sense", sense))
    group.attributes.append(Attribute("timing_type", timing_type))
    if table.when:
        group.attributes.append(Attribute("when", quoted(table.when)))
        group.attributes.append(Attribute("sdf_cond", quoted(table.sdf_cond)))
    for name, quantity, edge in TABLES:
        if edge not in edges:
            continue
        lut = _table(name, template, table.slews, table.loads, table.table(quantity, edge))
        if quantity == "transition":
            lut.groups.extend(_ecsm_groups(table, edge))
        group.groups.append(lut)
    return group


def constraint_group(entries):
    """One timing group per related pin and timing type, with a rise and a fall constraint where both are run."""
    group = Group("timing", [])
    group.attributes.append(Attribute("related_pin", quoted(entries[0]["related_pin"])))
    group.attributes.append(Attribute("timing_type", entries[0]["timing_type"]))
    for entry in sorted(entries, key=lambda item: EDGES.index(item["edge"])):
        group.groups.append(constraint_table(entry))
    return group


def constraint_table(entry):
    name = f"{entry['edge']}_constraint"
    if entry["timing_type"] == "min_pulse_width":
        table = Group(name, [PULSE_TEMPLATE.format(slews=len(entry["index_1"]))])
        table.attributes.append(Attribute("index_1", [numbers(entry["index_1"])]))
        table.attributes.append(Attribute("values", [numbers(entry["values"])]))
    else:
        table = Group(name, [CONSTRAINT_TEMPLATE.format(constrained=len(entry["index_1"]), related=len(entry["index_2"]))])
        table.attributes.append(Attribute("index_1", [numbers(entry["index_1"])]))
        table.attributes.append(Attribute("index_2", [numbers(entry["index_2"])]))
        table.attributes.append(Attribute("values", [numbers(row) for row in entry["values"]]))
    return table


def clocked_cell_group(model):
    cell, delay, power = cell_head(model, model.leakage.items())
    state = model.state
    storage = Group(state["kind"], [", ".join(state["variables"])])
    for key in ("clocked_on", "next_state", "enable", "data_in", "clear", "preset"):
        if key in state:
            storage.attributes.append(Attribute(key, quoted(state[key])))
    cell.groups.append(storage)

    for output, function in model.outputs.items():
        group = Group("pin", [output])
        group.attributes.append(Attribute("direction", "output"))
        group.attributes.append(Attribute("function", quoted(function)))
        group.attributes.append(Attribute("max_capacitance", number(model.loads[-1])))
        own = [(kind, edges, table) for name, kind, edges, table in model.arcs if name == output]
        for kind, edges, table in own:
            group.groups.append(clocked_timing_group(table.pin, table.sense, kind, table, edges, delay))
        for kind, edges, table in own:
            energy = {edge: table.table("energy", edge) for edge in edges}
            power_table = Group("internal_power", [])
            power_table.attributes.append(Attribute("related_pin", quoted(table.pin)))
            if table.when:
                power_table.attributes.append(Attribute("when", quoted(table.when)))
            for name, edge in (("rise_power", "rise"), ("fall_power", "fall")):
                if edge in energy:
                    power_table.groups.append(_table(name, power, table.slews, table.loads, energy[edge]))
            group.groups.append(power_table)
        cell.groups.append(group)

    for pin in model.inputs:
        rise, fall = model.capacitance[pin]
        group = Group("pin", [pin])
        group.attributes.append(Attribute("direction", "input"))
        if pin == state.get("clocked_on", state.get("enable", "")).lstrip("!"):
            group.attributes.append(Attribute("clock", "true"))
        group.attributes.append(Attribute("capacitance", number((rise + fall) / 2)))
        group.attributes.append(Attribute("rise_capacitance", number(rise)))
        group.attributes.append(Attribute("fall_capacitance", number(fall)))
        group.attributes.append(Attribute("max_transition", number(model.slews[-1])))
        kinds = {}
        for entry in model.constraints:
            if entry["pin"] == pin:
                kinds.setdefault((entry["related_pin"], entry["timing_type"]), []).append(entry)
        group.groups.extend(constraint_group(entries) for entries in kinds.values())
        group.groups.extend(input_power_group(entry) for entry in model.input_power if entry["pin"] == pin)
        cell.groups.append(group)
    return cell


def is_clocked(model):
    return getattr(model, "constraints", None) is not None


# LIBRARY

def constraint_templates(models):
    """One template for each table size, indexed by the first table of that size; every table gives its own
    index, because the held-out check refines each table on its own."""
    sizes = {}
    for entry in (entry for model in models if is_clocked(model) for entry in model.constraints):
        if entry.get("index_2") is None:
            key = PULSE_TEMPLATE.format(slews=len(entry["index_1"]))
            sizes.setdefault(key, (("constrained_pin_transition", entry["index_1"]),))
        else:
            key = CONSTRAINT_TEMPLATE.format(constrained=len(entry["index_1"]), related=len(entry["index_2"]))
            sizes.setdefault(key, (("constrained_pin_transition", entry["index_1"]),
                                   ("related_pin_transition", entry["index_2"])))
    groups = []
    for name, axes in sorted(sizes.items()):
        group = Group("lu_table_template", [name])
        for number_, (variable, _) in enumerate(axes, start=1):
            group.attributes.append(Attribute(f"variable_{number_}", variable))
        for number_, (_, axis) in enumerate(axes, start=1):
            group.attributes.append(Attribute(f"index_{number_}", [numbers(axis)]))
        groups.append(group)
    return groups


def library_group(header, corner, models):
    library = Group("library", [f"bidex_{corner.name}"])
    attributes = library.attributes
    attributes.append(Attribute("delay_model", "table_lookup"))
    for key in HEADER_ATTRIBUTES:
        value = header.units.get(key, header.thresholds.get(key))
        if key.endswith("_unit"):
            value = quoted(value)
        else:
            value = number(value)
        attributes.append(Attribute(key, value))
    value, unit = header.units["capacitive_load_unit"]
    attributes.append(Attribute("capacitive_load_unit", [number(float(value)), unit]))
    attributes.append(Attribute("nom_process", number(header.operating_conditions["process"])))
    attributes.append(Attribute("nom_temperature", number(corner.temp)))
    attributes.append(Attribute("nom_voltage", number(corner.vdd)))
    attributes.append(Attribute("default_operating_conditions", f"bidex_{corner.name}"))

    conditions = Group("operating_conditions", [f"bidex_{corner.name}"])
    conditions.attributes.append(Attribute("process", number(header.operating_conditions["process"])))
    conditions.attributes.append(Attribute("temperature", number(corner.temp)))
    conditions.attributes.append(Attribute("voltage", number(corner.vdd)))
    library.groups.append(conditions)

    seen = set()
    for model in models:
        size = (len(model.slews), len(model.loads))
        if size in seen:
            continue
        seen.add(size)
        for template, kind, variable in ((DELAY_TEMPLATE, "lu_table_template", "input_net_transition"),
                                         (POWER_TEMPLATE, "power_lut_template", "input_transition_time")):
            group = Group(kind, [template.format(slews=size[0], loads=size[1])])
            group.attributes.append(Attribute("variable_1", variable))
            group.attributes.append(Attribute("variable_2", "total_output_net_capacitance"))
            group.attributes.append(Attribute("index_1", [numbers(model.slews)]))
            group.attributes.append(Attribute("index_2", [numbers(model.loads)]))
            library.groups.append(group)
    passive = {len(entry["slews"]): entry["slews"] for model in models for entry in model.input_power}
    for count, slews in sorted(passive.items()):
        group = Group("power_lut_template", [PASSIVE_TEMPLATE.format(slews=count)])
        group.attributes.append(Attribute("variable_1", "input_transition_time"))
        group.attributes.append(Attribute("index_1", [numbers(slews)]))
        library.groups.append(group)
    library.groups.extend(constraint_templates(models))
    for model in models:
        library.groups.append(clocked_cell_group(model) if is_clocked(model) else cell_group(model))
    return library


def liberty_text(header, corner, models, runs):
    comment = (f"/* bidex {__version__} wrote this file from ngspice runs of the kit SPICE "
               f"({corner.section}, {corner.vdd:g} V, {corner.temp:g} C): {runs} */")
    return comment + "\n" + str(library_group(header, corner, models)) + "\n"
