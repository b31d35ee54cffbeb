import json
from dataclasses import dataclass, field
from pathlib import Path

from bidex.base.errors import LibertyError

FRACTIONS = (0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.98)
EDGES = ("rise", "fall")
TABLES = (("cell_rise", "delay", "rise"), ("rise_transition", "transition", "rise"),
          ("cell_fall", "delay", "fall"), ("fall_transition", "transition", "fall"))


@dataclass
class Run:
    edge: str
    slew: float
    load: float
    times: tuple
    energy: float
    input_charge: float
    ramp_charge: float
    level: float
    side: str = ""

    @property
    def delay(self):
        return self.times[FRACTIONS.index(0.5)]

    @property
    def transition(self):
        return abs(self.times[FRACTIONS.index(0.8)] - self.times[FRACTIONS.index(0.2)])

    def to_json(self):
        return {"edge": self.edge, "slew": self.slew, "load": self.load, "times": list(self.times),
                "energy": self.energy, "input_charge": self.input_charge, "ramp_charge": self.ramp_charge, "level": self.level,
                "side": self.side}

    @classmethod
    def from_json(cls, data):
        return cls(data["edge"], data["slew"], data["load"], tuple(data["times"]), data["energy"],
                   data["input_charge"], data["ramp_charge"], data["level"], data.get("side", ""))


@dataclass
class ArcTable:
    pin: str
    sense: str
    when: str
    sdf_cond: str
    slews: tuple
    loads: tuple
    runs: dict = field(default_factory=dict)

    def table(self, quantity, edge):
        return [[getattr(self.runs[(i, j, edge)], quantity) for j in range(len(self.loads))]
                for i in range(len(self.slews))]

    def to_json(self):
        return {"pin": self.pin, "sense": self.sense, "when": self.when, "sdf_cond": self.sdf_cond,
                "slews": list(self.slews), "loads": list(self.loads),
                "runs": [[i, j, edge, run.to_json()] for (i, j, edge), run in sorted(self.runs.items())]}

    @classmethod
    def from_json(cls, data):
        table = cls(data["pin"], data["sense"], data["when"], data["sdf_cond"], tuple(data["slews"]), tuple(data["loads"]))
        for i, j, edge, run in data["runs"]:
            table.runs[(i, j, edge)] = Run.from_json(run)
        return table


@dataclass
class CellModel:
    cell: str
    corner: str
    vdd: float
    temp: float
    area: float
    output: str
    inputs: list
    function: str
    slews: tuple
    loads: tuple
    arcs: list
    leakage: dict
    capacitance: dict
    at_pin_capacitance: dict
    matched_capacitance: dict
    ramp_capacitance: dict
    input_power: list
    runs: str = ""
    heldout: dict = field(default_factory=dict)
    written_by: dict = field(default_factory=dict)

    def to_json(self):
        return {"cell": self.cell, "corner": self.corner, "vdd": self.vdd, "temp": self.temp, "area": self.area,
                "output": self.output, "inputs": self.inputs, "function": self.function,
                "slews": list(self.slews), "loads": list(self.loads), "arcs": [arc.to_json() for arc in self.arcs],
                "leakage": self.leakage, "capacitance": self.capacitance,
                "at_pin_capacitance": self.at_pin_capacitance, "matched_capacitance": self.matched_capacitance,
                "ramp_capacitance": self.ramp_capacitance,
                "input_power": self.input_power, "runs": self.runs, "heldout": self.heldout, "written_by": self.written_by}

    @classmethod
    def from_json(cls, data):
        return cls(data["cell"], data["corner"], data["vdd"], data["temp"], data["area"], data["output"],
                   data["inputs"], data["function"], tuple(data["slews"]), tuple(data["loads"]),
                   [ArcTable.from_json(arc) for arc in data["arcs"]], data["leakage"],
                   {pin: tuple(value) for pin, value in data["capacitance"].items()},
                   {pin: tuple(value) for pin, value in data["at_pin_capacitance"].items()},
                   {pin: tuple(value) for pin, value in data["matched_capacitance"].items()},
                   {pin: tuple(value) for pin, value in data["ramp_capacitance"].items()}, data["input_power"],
                   data.get("runs", ""), data.get("heldout", {}), data.get("written_by", {}))


def read_model(path):
    path = Path(path)
    try:
        return CellModel.from_json(json.loads(path.read_text()))
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise LibertyError(f"{path}: cannot read the cell model: {error}") from None
