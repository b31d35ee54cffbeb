import os
import re
from dataclasses import dataclass, replace
from functools import cached_property
from pathlib import Path

from bidex.base.errors import KitError, LibertyError, NetlistError
from bidex.base.netlist import SUPPLIES, cell_nets, cross_check, gate_nets, read_subckts

KIT_NAME = "ihp-sg13g2"


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    section: str
    liberty: str
    step_divisor: int = None


CORNERS = {
    "typ": Corner("typ", "tt", 1.2, 25.0, "mos_tt", "sg13g2_stdcell_typ_1p20V_25C.lib"),
    "fast": Corner("fast", "ff", 1.32, -40.0, "mos_ff", "sg13g2_stdcell_fast_1p32V_m40C.lib"),
    "slow": Corner("slow", "ss", 1.08, 125.0, "mos_ss", "sg13g2_stdcell_slow_1p08V_125C.lib"),
}

def corner(name):
    if name not in CORNERS:
        raise KitError(f"unknown corner {name!r}; bidex knows {', '.join(CORNERS)}")
    return CORNERS[name]


REFINED_LOADS = (0.003, 0.006, 0.012)
REFINED_REFERENCE = 0.3

UNIT_KEYS = ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit", "pulling_resistance_unit")
THRESHOLD_KEYS = ("input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
                  "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
                  "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall", "slew_derate_from_library")
NOMINAL_KEYS = ("nom_voltage", "nom_temperature")
CONDITION_KEYS = ("process", "temperature", "voltage")
CORNER_FIELDS = {"nom_voltage": "vdd", "nom_temperature": "temp", "voltage": "vdd", "temperature": "temp"}


@dataclass(frozen=True)
class Grid:
    slews: tuple
    loads: tuple


@dataclass
class Header:
    library: str
    units: dict
    thresholds: dict
    templates: dict
    operating_conditions: dict
    path: Path


@dataclass
class Cell:
    name: str
    ports: list
    inputs: list
    output: str
    function: str
    area: float
    grid: Grid
    max_capacitance: float
    devices: list
    spice_devices: list
    cdl_path: Path
    spice_path: Path
    liberty_path: Path

    def nets(self):
        return cell_nets(self.devices, self.inputs, [self.output])

    def internal_nets(self):
        return [net for net in self.nets() if net not in SUPPLIES and net != self.output]

    def gate_nets(self):
        return gate_nets(self.devices, self.nets())


def refine_loads(loads):
    """The shipped load index plus three points in its first interval, scaled by the last load."""
    loads = tuple(float(x) for x in loads)
    if len(loads) < 2 or any(b <= a for a, b in zip(loads, loads[1:])):
        raise KitError(f"load index {loads} is not increasing")
    scale = loads[-1] / REFINED_REFERENCE
    extra = [round(point * scale, 9) for point in REFINED_LOADS]
    for point in extra:
        if not loads[0] < point < loads[1]:
            raise KitError(f"refined load {point:g} pF lies outside the first interval {loads[0]:g} to {loads[1]:g} pF")
    return tuple(sorted(set(loads) | set(extra)))


def liberty_numbers(value, what):
    """A quoted Liberty list of numbers, as in index_1 or values."""
    text = str(value[0] if isinstance(value, list) else value).strip('"').replace("\\", "")
    try:
        return tuple(float(x) for x in text.split(","))
    except ValueError:
        raise LibertyError(f"{what}: not a list of numbers: {text[:60]!r}") from None


def read_liberty(path, what="Liberty"):
    from liberty.parser import parse_liberty

    path = Path(path)
    try:
        return parse_liberty(path.read_text())
    except Exception as error:
        reason = str(error).strip().splitlines()[0] if str(error).strip() else type(error).__name__
        raise LibertyError(f"{path}: cannot read the {what}: {reason}") from None


def required(group, keys, where):
    """The values of the keys that a Liberty group must set, with every missing key named in one stop."""
    missing = [key for key in keys if group.get(key) is None]
    if missing:
        raise LibertyError(f"{where} has no {' and no '.join(missing)}")
    return {key: group.get(key) for key in keys}


def required_numbers(group, keys, where):
    numbers = {}
    for key, value in required(group, keys, where).items():
        try:
            numbers[key] = float(str(value).strip('"'))
        except ValueError:
            raise LibertyError(f"{where} gives {key} as {str(value)!r}, which is not a number") from None
    return numbers


def read_header(library, path, corner):
    """The header of a shipped Liberty file, with its supply and temperature held to the corner's."""
    where = f"{path}: the library header"
    stated = required(library, UNIT_KEYS + ("capacitive_load_unit",), where)
    units = {key: str(stated[key]).strip('"') for key in UNIT_KEYS}
    units["capacitive_load_unit"] = tuple(stated["capacitive_load_unit"])
    thresholds = required_numbers(library, THRESHOLD_KEYS, where)
    nominal = required_numbers(library, NOMINAL_KEYS, where)

    templates = {}
    for kind in ("lu_table_template", "power_lut_template"):
        for group in library.get_groups(kind):
            entry = {"kind": kind}
            for key in ("variable_1", "variable_2"):
                if group.get(key) is not None:
                    entry[key] = str(group.get(key))
            for key in ("index_1", "index_2"):
                values = group.get_attributes(key)
                if values:
                    entry[key] = liberty_numbers(values[0], f"{path}: template {group.args[0]} {key}")
            templates[str(group.args[0])] = entry

    conditions = library.get_groups("operating_conditions")
    if not conditions:
        raise LibertyError(f"{where} has no operating_conditions")
    conditions_where = f"{path}: operating_conditions ({conditions[0].args[0]})"
    operating = required_numbers(conditions[0], CONDITION_KEYS, conditions_where)

    # CORNER AGAINST THE FILE
    # Stop on a file that disagrees with the corner table, because the decks and the written library take the
    # corner's supply and temperature, and the comparison with the file's tables would go wrong unseen.
    for numbers, source in ((nominal, where), (operating, conditions_where)):
        for key, value in numbers.items():
            field = CORNER_FIELDS.get(key)
            if field and value != getattr(corner, field):
                raise LibertyError(f"{source} gives {key} {value:g}, where corner {corner.name} runs at "
                                   f"{getattr(corner, field):g}")
    return Header(str(library.args[0]), units, thresholds, templates, operating, path)


class Kit:
    def __init__(self, name=KIT_NAME, root=None):
        if name != KIT_NAME:
            raise KitError(f"kit {name!r} is not on this machine; bidex runs on {KIT_NAME} only")
        if root is None:
            pdk_root = os.environ.get("PDK_ROOT")
            if not pdk_root:
                raise KitError("PDK_ROOT is not set; it must hold ihp-sg13g2")
            root = Path(pdk_root) / name
        self.name = name
        self.root = Path(root).resolve()
        if not self.root.is_dir():
            raise KitError(f"kit {name}: folder {self.root} not found")
        stdcell = self.root / "libs.ref" / "sg13g2_stdcell"
        self.cdl = stdcell / "cdl" / "sg13g2_stdcell.cdl"
        self.spice = stdcell / "spice" / "sg13g2_stdcell.spice"
        self.lef = stdcell / "lef" / "sg13g2_stdcell.lef"
        self.liberty_dir = stdcell / "lib"
        self.ngspice = self.root / "libs.tech" / "ngspice"
        self.models = self.ngspice / "models" / "cornerMOSlv.lib"
        self.spiceinit = self.ngspice / ".spiceinit"
        for path in (self.cdl, self.spice, self.lef, self.models, self.spiceinit):
            if not path.is_file():
                raise KitError(f"kit {name}: {path} not found")
        self._libraries = {}
        self._headers = {}
        self.step_divisors = {}

    @property
    def pdk_root(self):
        return self.root.parent

    def corner(self, name):
        """The corner with the step divisor that its own convergence runs gave, once bidex.timing.steps has run
        them."""
        return replace(corner(name), step_divisor=self.step_divisors.get(name))

    def liberty_path(self, corner):
        path = self.liberty_dir / self.corner(corner).liberty
        if not path.is_file():
            raise KitError(f"kit {self.name}: {path} not found")
        return path

    # NETLISTS

    @cached_property
    def cdl_cells(self):
        return read_subckts(self.cdl, "cdl")

    @cached_property
    def spice_cells(self):
        return read_subckts(self.spice, "spice")

    @cached_property
    def lef_sizes(self):
        sizes = {}
        macro = None
        for number, line in enumerate(self.lef.read_text().splitlines(), start=1):
            words = line.split()
            if not words:
                continue
            if words[0] == "MACRO" and len(words) >= 2:
                macro = words[1]
            elif words[0] == "SIZE" and macro is not None:
                try:
                    if words[2] != "BY":
                        raise ValueError(words[2])
                    sizes[macro] = float(words[1]) * float(words[3])
                except (IndexError, ValueError):
                    raise KitError(f"{self.lef}:{number}: macro {macro}: garbled SIZE line") from None
            elif words[0] == "END" and len(words) >= 2 and words[1] == macro:
                macro = None
        return sizes

    # LIBERTY

    def library(self, corner="typ"):
        if corner not in self._libraries:
            path = self.liberty_path(corner)
            library = read_liberty(path, "shipped Liberty")
            self._headers[corner] = read_header(library, path, self.corner(corner))
            self._libraries[corner] = library
        return self._libraries[corner]

    def header(self, corner="typ"):
        self.library(corner)
        return self._headers[corner]

    def shipped_cell(self, name, corner="typ"):
        try:
            library = self.library(corner)
        except LibertyError as error:
            raise LibertyError(f"cell {name}: {error}") from None
        for group in library.get_groups("cell"):
            if str(group.args[0]) == name:
                return group
        raise KitError(f"cell {name}: not in the shipped Liberty {self.liberty_path(corner)}")

    # CELLS

    def netlists(self, name):
        """The CDL and SPICE subcircuits of a cell, checked against each other."""
        if name not in self.cdl_cells:
            raise KitError(f"cell {name}: not in the kit CDL {self.cdl}")
        if name not in self.spice_cells:
            raise KitError(f"cell {name}: not in the kit SPICE {self.spice}")
        cdl, spice = self.cdl_cells[name], self.spice_cells[name]
        cross_check(cdl, spice)
        return cdl, spice

    def cell(self, name, corner="typ"):
        cdl, spice = self.netlists(name)
        inputs = [pin for pin, direction in cdl.pininfo.items() if direction == "I"]
        outputs = [pin for pin, direction in cdl.pininfo.items() if direction == "O"]
        if not cdl.pininfo:
            raise NetlistError(f"cell {name}: no *.PININFO line in {self.cdl}")
        shipped = self.shipped_cell(name, corner)
        if shipped.get_groups("ff") or shipped.get_groups("latch"):
            raise KitError(f"cell {name}: the shipped Liberty gives it an ff or latch group, so it is read as a "
                           f"sequential cell, not a combinational one")
        if shipped.get_groups("statetable"):
            raise LibertyError(f"cell {name} in {self.liberty_path(corner)}: the cell holds a statetable, which "
                               f"bidex does not model yet")
        if len(outputs) != 1:
            raise NetlistError(f"cell {name}: {len(outputs)} outputs in {self.cdl}; bidex models single-output cells")
        output = outputs[0]
        group = self.shipped_cell(name, corner)
        liberty_path = self.liberty_path(corner)
        pins = {str(pin.args[0]): pin for pin in group.get_groups("pin")}
        if output not in pins or pins[output].get("function") is None:
            raise LibertyError(f"cell {name}: no function on pin {output} in {liberty_path}")
        function = str(pins[output].get("function")).strip('"')
        if set(pins) != set(inputs) | {output}:
            raise LibertyError(f"cell {name}: Liberty pins {sorted(pins)} against CDL {sorted(inputs + [output])} in {liberty_path}")
        if name not in self.lef_sizes:
            raise KitError(f"cell {name}: no MACRO in {self.lef}")
        grid = self._grid(group, pins[output], liberty_path, corner)
        max_cap = pins[output].get("max_capacitance")
        max_capacitance = float(max_cap) if max_cap is not None else grid.loads[-1]
        return Cell(
            name=name, ports=list(cdl.ports), inputs=inputs, output=output, function=function,
            area=self.lef_sizes[name], grid=grid, max_capacitance=max_capacitance,
            devices=list(cdl.devices), spice_devices=list(spice.devices), cdl_path=self.cdl,
            spice_path=self.spice, liberty_path=liberty_path,
        )

    def _grid(self, group, output_pin, path, corner):
        templates = self.header(corner).templates
        for timing in output_pin.get_groups("timing"):
            for table in timing.get_groups("cell_rise"):
                template = templates.get(str(table.args[0]))
                if template is None:
                    raise LibertyError(f"cell {group.args[0]}: unknown template {table.args[0]} in {path}")
                slews = template["index_1"]
                loads = template["index_2"]
                if table.get_attributes("index_1"):
                    slews = liberty_numbers(table.get_attributes("index_1")[0], f"{path}: cell {group.args[0]} index_1")
                if table.get_attributes("index_2"):
                    loads = liberty_numbers(table.get_attributes("index_2")[0], f"{path}: cell {group.args[0]} index_2")
                return Grid(tuple(slews), tuple(loads))
        raise LibertyError(f"cell {group.args[0]}: no cell_rise table on its output in {path}")


def read_cell_list(path):
    path = Path(path)
    if not path.is_file():
        raise KitError(f"{path}: cell list not found")
    lines = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        if not re.fullmatch(r"[A-Za-z0-9_]+", text):
            raise KitError(f"{path}:{number}: not a cell name: {text!r}")
        if text in lines:
            raise KitError(f"{path}:{number}: cell {text} is listed again, after line {lines[text]}")
        lines[text] = number
    if not lines:
        raise KitError(f"{path}: no cells listed")
    return list(lines)
