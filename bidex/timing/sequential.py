import re
from dataclasses import dataclass
from pathlib import Path

from bidex.base.errors import KitError, LibertyError, NetlistError
from bidex.base.kit import Grid, liberty_numbers, refine_loads
from bidex.base.netlist import cell_nets, gate_nets

STATE_GROUPS = {"ff": ("clocked_on", "next_state"), "latch": ("enable", "data_in")}
LITERAL = re.compile(r"^\s*(!?)\s*([A-Za-z_]\w*)\s*(')?\s*$")
PIN_NAME = re.compile(r"[A-Za-z_]\w*")


@dataclass(frozen=True)
class Literal:
    pin: str
    active: int

    def level(self, asserted):
        """The pin's level, 1 or 0, for the literal asserted or not."""
        return self.active if asserted else 1 - self.active

    def text(self):
        return self.pin if self.active else f"!{self.pin}"


@dataclass(frozen=True)
class StateGroup:
    kind: str
    variables: tuple
    clock: Literal
    data: Literal
    clear: Literal = None
    preset: Literal = None

    @property
    def clock_attribute(self):
        return STATE_GROUPS[self.kind][0]

    @property
    def data_attribute(self):
        return STATE_GROUPS[self.kind][1]


@dataclass
class SequentialCell:
    name: str
    ports: list
    inputs: list
    outputs: dict
    state: StateGroup
    area: float
    grid: Grid
    constraint_slews: tuple
    max_capacitance: float
    devices: list
    spice_devices: list
    cdl_path: Path
    spice_path: Path
    liberty_path: Path

    @property
    def clock(self):
        return self.state.clock.pin

    @property
    def data(self):
        return self.state.data.pin

    @property
    def loads(self):
        return refine_loads(self.grid.loads)

    def nets(self):
        return cell_nets(self.devices, self.inputs, self.outputs)

    def gate_nets(self):
        return gate_nets(self.devices, self.nets())

    def output_value(self, output, stored):
        """The level of an output pin for a stored value of the state variable."""
        return stored if self.outputs[output] == self.state.variables[0] else 1 - stored


# SHIPPED CELL

def literal(text, what):
    match = LITERAL.match(str(text).strip('"'))
    if not match or (match.group(1) and match.group(3)):
        raise LibertyError(f"{what}: {str(text)!r} is not a single pin or its inverse, which bidex models")
    return Literal(match.group(2), 0 if match.group(1) or match.group(3) else 1)


def unmodelled(group, kind, item):
    """What a shipped cell holds that bidex does not model yet, named as the Liberty file names it."""
    found = ["a statetable"] if group.get_groups("statetable") else []
    clock_key, data_key = STATE_GROUPS[kind]
    clock = str(item.get(clock_key)).strip('"').strip()
    match = LITERAL.match(clock)
    if match and (match.group(1) or match.group(3)):
        found.append(f"an active-low {clock_key} ({clock})")
    data = str(item.get(data_key)).strip('"').strip()
    if len(set(PIN_NAME.findall(data))) > 1:
        found.append(f"a {data_key} of several pins ({data})")
    found += [key for key in ("clear_preset_var1", "clear_preset_var2") if item.get(key) is not None]

    # Refuse a latch with a clear or preset, because its constraints are setup_falling and hold_falling alone
    # and the kit's recovery and removal tables would be lost.
    if kind == "latch":
        found += [f"a latch {key}" for key in ("clear", "preset") if item.get(key) is not None]
    return found


def state_group(group, where):
    """The ff or latch group of a shipped cell; a cell with neither is combinational and gives None."""
    found = [(kind, item) for kind in STATE_GROUPS for item in group.get_groups(kind)]
    if not found:
        if group.get_groups("statetable"):
            raise LibertyError(f"{where}: the cell holds a statetable and no ff or latch group, which bidex does "
                               f"not model yet")
        return None
    if len(found) > 1:
        raise LibertyError(f"{where}: {len(found)} ff or latch groups, where bidex models one")
    kind, item = found[0]
    variables = tuple(str(name).strip('"').strip() for name in item.args)
    if len(variables) != 2 or not all(re.fullmatch(r"[A-Za-z_]\w*", name) for name in variables):
        raise LibertyError(f"{where}: {kind} group names {list(item.args)}, not two state variables")
    clock_key, data_key = STATE_GROUPS[kind]
    missing = [key for key in (clock_key, data_key) if item.get(key) is None]
    if missing:
        raise LibertyError(f"{where}: {kind} ({', '.join(variables)}) has no {' and no '.join(missing)}")
    constructs = unmodelled(group, kind, item)
    if constructs:
        listed = constructs[0] if len(constructs) == 1 else f"{', '.join(constructs[:-1])} and {constructs[-1]}"
        raise LibertyError(f"{where}: the cell holds {listed}, which bidex does not model yet")
    extra = {}
    for key in ("clear", "preset"):
        if item.get(key) is not None:
            extra[key] = literal(item.get(key), f"{where}: {kind} {key}")
    return StateGroup(kind, variables, literal(item.get(clock_key), f"{where}: {kind} {clock_key}"),
                      literal(item.get(data_key), f"{where}: {kind} {data_key}"), **extra)


def constraint_slews(kit, group, corner, where):
    """The constrained-pin index of the cell's setup or hold tables, or failing those, the template's."""
    templates = kit.header(corner).templates
    for pin in group.get_groups("pin"):
        for timing in pin.get_groups("timing"):
            kind = str(timing.get("timing_type")).strip('"')
            if not kind.startswith(("setup_", "hold_")):
                continue
            for table in timing.get_groups("rise_constraint") + timing.get_groups("fall_constraint"):
                if table.get_attributes("index_1"):
                    return liberty_numbers(table.get_attributes("index_1")[0], f"{where}: {kind} index_1")
                template = templates.get(str(table.args[0]))
                if template and "index_1" in template:
                    return tuple(template["index_1"])
    raise LibertyError(f"{where}: no setup or hold table gives the constraint index")


def sequential_cell(kit, name, corner="typ"):
    cdl, spice = kit.netlists(name)
    if not cdl.pininfo:
        raise NetlistError(f"cell {name}: no *.PININFO line in {kit.cdl}")
    inputs = [pin for pin, direction in cdl.pininfo.items() if direction == "I"]
    outputs = [pin for pin, direction in cdl.pininfo.items() if direction == "O"]
    group = kit.shipped_cell(name, corner)
    path = kit.liberty_path(corner)
    where = f"cell {name} in {path}"
    state = state_group(group, where)
    if state is None:
        raise LibertyError(f"{where}: no ff or latch group, so the cell is not sequential")

    pins = {str(pin.args[0]): pin for pin in group.get_groups("pin")}
    if set(pins) != set(inputs) | set(outputs):
        raise LibertyError(f"{where}: Liberty pins {sorted(pins)} against CDL {sorted(inputs + outputs)}")
    functions = {}
    for output in outputs:
        function = pins[output].get("function")
        text = str(function).strip('"').strip() if function is not None else ""
        if text not in state.variables:
            raise LibertyError(f"{where}: output {output} has function {text!r}, not one of {', '.join(state.variables)}")
        functions[output] = text
    used = [state.clock.pin, state.data.pin] + [item.pin for item in (state.clear, state.preset) if item]
    unknown = [pin for pin in used if pin not in inputs]
    if unknown:
        raise LibertyError(f"{where}: the {state.kind} group names {', '.join(unknown)}, which is not an input")
    if state.kind == "ff" and str(pins[state.clock.pin].get("clock")).strip('"') != "true":
        raise LibertyError(f"{where}: clock pin {state.clock.pin} has no clock : true")
    if name not in kit.lef_sizes:
        raise KitError(f"cell {name}: no MACRO in {kit.lef}")

    first = pins[outputs[0]]
    grid = kit._grid(group, first, path, corner)
    max_cap = first.get("max_capacitance")
    return SequentialCell(
        name=name, ports=list(cdl.ports), inputs=inputs, outputs=functions, state=state, area=kit.lef_sizes[name],
        grid=grid, constraint_slews=constraint_slews(kit, group, corner, where),
        max_capacitance=float(max_cap) if max_cap is not None else grid.loads[-1], devices=list(cdl.devices),
        spice_devices=list(spice.devices), cdl_path=kit.cdl, spice_path=kit.spice, liberty_path=path)


def is_sequential(kit, name, corner="typ"):
    """Whether a shipped cell holds state. A cell whose state bidex does not model yet stops here."""
    return state_group(kit.shipped_cell(name, corner), f"cell {name} in {kit.liberty_path(corner)}") is not None
