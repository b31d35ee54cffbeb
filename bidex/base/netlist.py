import re
from dataclasses import dataclass, field
from pathlib import Path

from bidex.base.errors import NetlistError

SUPPLIES = ("VDD", "VSS")

_SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?$", re.IGNORECASE)


def spice_number(text):
    match = _NUMBER.match(text.strip())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    value = float(match.group(1))
    suffix = match.group(2)
    if suffix:
        value *= _SI[suffix.lower()]
    return value


def cell_nets(devices, inputs, outputs):
    """The rails, the outputs, then every other channel net in device order; inputs are left out."""
    seen = list(SUPPLIES) + list(outputs)
    for device in devices:
        for net in (device.drain, device.source):
            if net not in seen and net not in inputs:
                seen.append(net)
    return seen


def gate_nets(devices, nets):
    """Nets other than inputs and rails that drive a gate, outputs included when they do."""
    gates = {device.gate for device in devices}
    return [net for net in nets if net in gates and net not in SUPPLIES]


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    w: float
    l: float
    ng: int
    params: tuple = ()

    @property
    def kind(self):
        if self.model.endswith("nmos"):
            return "nmos"
        if self.model.endswith("pmos"):
            return "pmos"
        raise NetlistError(f"device {self.name}: unknown model {self.model}")

    @property
    def terminals(self):
        return (self.drain, self.gate, self.source, self.bulk)



@dataclass
class Subckt:
    name: str
    ports: list
    devices: list
    path: Path
    line: int
    pininfo: dict = field(default_factory=dict)


# READERS

def _logical_lines(path):
    text = Path(path).read_text()
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.rstrip()
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
            continue
        lines.append((number, line))
    return lines


def _parse_device(words, path, number, cell, prefix):
    # A dropped terminal would otherwise read the model as the bulk and m=1 as the model.
    if len(words) < 6 or any("=" in word for word in words[1:6]):
        raise NetlistError(f"{path}:{number}: cell {cell}: garbled device line: {' '.join(words)}")
    name = words[0]
    if not name.upper().startswith(prefix):
        raise NetlistError(f"{path}:{number}: cell {cell}: unexpected element {name}")
    drain, gate, source, bulk, model = words[1:6]
    params = []
    for word in words[6:]:
        if "=" not in word:
            raise NetlistError(f"{path}:{number}: cell {cell}: garbled parameter {word!r} on {name}")
        key, _, value = word.partition("=")
        try:
            params.append((key.lower(), spice_number(value)))
        except ValueError:
            raise NetlistError(f"{path}:{number}: cell {cell}: garbled value {word!r} on {name}") from None
    values = dict(params)
    for key in ("w", "l"):
        if key not in values:
            raise NetlistError(f"{path}:{number}: cell {cell}: device {name} has no {key}=")
    ng = int(round(values.get("ng", 1)))
    if values.get("m", 1) != 1:
        raise NetlistError(f"{path}:{number}: cell {cell}: device {name} has m={values['m']:g}, which bidex does not model")
    rest = tuple((key, value) for key, value in params if key not in ("w", "l", "ng"))
    return Device(name, drain, gate, source, bulk, model, values["w"], values["l"], ng, rest)


def read_subckts(path, style):
    """Split a CDL (style 'cdl') or SPICE (style 'spice') file into subcircuit blocks, read when asked for."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: netlist file not found")
    blocks = {}
    current = None
    for number, line in _logical_lines(path):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"{path}:{number}: cell {current[0]}: .SUBCKT before .ENDS")
            if len(words) < 2:
                raise NetlistError(f"{path}:{number}: garbled .SUBCKT line")
            current = (words[1], number, [(number, line)])
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(f"{path}:{number}: .ENDS without .SUBCKT")
            blocks[current[0]] = current
            current = None
        elif current is not None:
            current[2].append((number, line))
    if current is not None:
        raise NetlistError(f"{path}: cell {current[0]}: no .ENDS")
    return Netlist(path, style, blocks)


class Netlist:
    def __init__(self, path, style, blocks):
        self.path = path
        self.style = style
        self._blocks = blocks
        self._cells = {}

    def __contains__(self, name):
        return name in self._blocks

    def __getitem__(self, name):
        if name not in self._cells:
            if name not in self._blocks:
                raise NetlistError(f"cell {name}: no subcircuit in {self.path}")
            self._cells[name] = parse_subckt(self.path, self.style, *self._blocks[name])
        return self._cells[name]


def parse_subckt(path, style, name, start, lines):
    prefix = "M" if style == "cdl" else "X"
    ports = lines[0][1].split()[2:]
    subckt = Subckt(name, ports, [], path, start)
    for number, line in lines[1:]:
        stripped = line.strip()
        if stripped.startswith("*.PININFO"):
            for item in stripped.split()[1:]:
                pin, _, direction = item.partition(":")
                if not pin or direction not in ("I", "O", "B"):
                    raise NetlistError(f"{path}:{number}: cell {name}: garbled PININFO item {item!r}")
                subckt.pininfo[pin] = direction
            continue
        if not stripped or stripped.startswith("*") or stripped.startswith("$"):
            continue
        subckt.devices.append(_parse_device(stripped.split(), path, number, name, prefix))
    return subckt


# CROSS-CHECK

def cross_check(cdl, spice):
    """Stop unless every CDL device MXn has a SPICE device XXn with the same terminals, w, l and ng."""
    where = f"cell {cdl.name} ({cdl.path} against {spice.path})"
    if [p.upper() for p in cdl.ports] != [p.upper() for p in spice.ports]:
        raise NetlistError(f"{where}: ports differ: {cdl.ports} and {spice.ports}")
    by_name = {device.name.upper(): device for device in spice.devices}
    if len(by_name) != len(spice.devices) or len(spice.devices) != len(cdl.devices):
        raise NetlistError(f"{where}: {len(cdl.devices)} CDL devices against {len(spice.devices)} SPICE devices")
    for device in cdl.devices:
        twin = by_name.get("X" + device.name[1:].upper())
        if twin is None:
            raise NetlistError(f"{where}: CDL device {device.name} has no SPICE device X{device.name[1:]}")
        if tuple(t.upper() for t in device.terminals) != tuple(t.upper() for t in twin.terminals):
            raise NetlistError(f"{where}: {device.name} terminals {device.terminals} against {twin.name} {twin.terminals}")
        if device.model != twin.model:
            raise NetlistError(f"{where}: {device.name} model {device.model} against {twin.model}")
        for key in ("w", "l"):
            mine, theirs = getattr(device, key), getattr(twin, key)
            if abs(mine - theirs) > 1e-6 * max(abs(mine), abs(theirs)):
                raise NetlistError(f"{where}: {device.name} {key}={mine:g} against {twin.name} {key}={theirs:g}")
        if device.ng != twin.ng:
            raise NetlistError(f"{where}: {device.name} ng={device.ng} against {twin.name} ng={twin.ng}")
