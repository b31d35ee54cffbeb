import re
from dataclasses import dataclass
from pathlib import Path

from bidex import __version__
from bidex.base.decks import check_blocks, deck_template, exact_number, parse_blocks
from bidex.base.errors import BidexError
from bidex.base.pool import Deck
from bidex.cellaware.pairs import CAPTURE, pair_check_deck
from bidex.cellaware.resolve import defective_lines

UDFM_TYPE = "cell-aware"


@dataclass(frozen=True)
class UdfmTest:
    """One test of a fault: the inputs of the test and the faulty outputs, and for a sequential cell the frames
    that only load a state, a held state, the frames per cycle of a two-cycle test and the read."""
    conditions: dict | None
    outputs: dict
    load: dict | None = None
    hold: dict | None = None
    cycles: dict | None = None
    read: dict | None = None


@dataclass(frozen=True)
class UdfmFault:
    name: str
    defects: tuple
    resistance: float
    tests: tuple


def resistance_name(value):
    """An exact name for a short's resistance, in kOhm where the value is a whole number of kOhm."""
    if not value > 0:
        raise BidexError(f"a short of {value} Ohm cannot be named")
    text = exact_number(value)
    if float(value).is_integer() and value >= 1e3 and value % 1e3 == 0:
        text = exact_number(value / 1e3) + "k"
    return text


# EXPORT

def udfm_faults(matrix):
    """One fault per uncovered row and per pair target at each resistance. A static test is a pattern with the
    faulty output; a two-cycle test is a pair (p1, p2) with the faulty output at p2."""
    faults = []
    for resistance in matrix.resistances:
        for row in matrix.rows[resistance]:
            if row.cls == "uncovered":
                tests = tuple((pattern, 1 - matrix.good[pattern]) for pattern in sorted(row.row))
            elif row.cls == "needs a pair" and row.pair_cls == "pair target":
                tests = tuple((pair, 1 - matrix.good[pair[1]]) for pair in sorted(row.pair_row))
            else:
                continue
            name = " + ".join(row.defects) + f" at {resistance_name(resistance)}"
            faults.append(UdfmFault(name, tuple(row.defects), resistance, tests))
    return faults


def condition_bits(pattern, position):
    """A pin's value in a test: one bit for a pattern, its p1 and p2 bits for a pair."""
    if isinstance(pattern, tuple):
        return "".join(frame[position] for frame in pattern)
    return pattern[position]


def udfm_text(matrix, output, library):
    lines = ["UDFM {", "  Version : 1;", "  Properties {", f'    "library-name" : "{library}";',
             f'    "create-by" : "bidex {__version__}";',
             f'    "resistances" : "{", ".join(resistance_name(r) for r in matrix.resistances)}";',
             f'    "capture" : "{exact_number(matrix.capture * 1e9)} ns";', "  }",
             f'  UdfmType ("{UDFM_TYPE}") {{', f'    Cell ("{matrix.cell}") {{']
    for fault in udfm_faults(matrix):
        lines.append(f'      Fault ("{fault.name}") {{')
        for pattern, faulty in fault.tests:
            conditions = " ".join(f'"{pin}" : {condition_bits(pattern, k)};' for k, pin in enumerate(matrix.inputs))
            lines += ["        Test {", f'          StaticFault {{ "{output}" : {faulty}; }}',
                      f"          Conditions {{ {conditions} }}", "        }"]
        lines.append("      }")
    lines += ["    }", "  }", "}"]
    return "\n".join(lines) + "\n"


# READER

TOKEN = re.compile(r'\s*(?:(//[^\n]*)|("[^"\n]*")|([A-Za-z_][A-Za-z0-9_-]*)|(-?\d+)|([{}();:]))')


def tokens(text, path):
    found = []
    position = 0
    while text[position:].strip():
        match = TOKEN.match(text, position)
        line = text.count("\n", 0, position + len(text[position:]) - len(text[position:].lstrip())) + 1
        if not match or match.end() == position:
            raise BidexError(f"{path}:{line}: cannot read {text[position:position + 20].strip()!r}")
        comment, string, word, number, mark = match.groups()
        if comment is None:
            kind = "string" if string else "word" if word else "number" if number else "mark"
            found.append((string[1:-1] if string else word or number or mark, kind, line))
        position = match.end()
    return found


class Reader:
    def __init__(self, text, path):
        self.items = tokens(text, path)
        self.path = path
        self.index = 0

    def fail(self, wanted):
        if self.index >= len(self.items):
            raise BidexError(f"{self.path}: the file ends where {wanted} was expected")
        value, _, line = self.items[self.index]
        raise BidexError(f"{self.path}:{line}: {value!r} where {wanted} was expected")

    def take(self, kind=None, value=None):
        if self.index >= len(self.items):
            self.fail(value or kind)
        item = self.items[self.index]
        if (kind and item[1] != kind) or (value and item[0].lower() != value.lower()):
            self.fail(value or kind)
        self.index += 1
        return item[0]

    def peek(self, value):
        return self.index < len(self.items) and self.items[self.index][0].lower() == value.lower()

    def pairs(self):
        """A group of "key" : value; entries."""
        self.take(value="{")
        found = {}
        while not self.peek("}"):
            key = self.take("string")
            self.take(value=":")
            if self.index < len(self.items) and self.items[self.index][1] in ("string", "number"):
                found[key] = self.take()
            else:
                self.fail("a value")
            self.take(value=";")
        self.take(value="}")
        return found

    def named(self, keyword):
        self.take(value=keyword)
        self.take(value="(")
        name = self.take("string")
        self.take(value=")")
        return name


def read_udfm(path):
    """Cells of a UDFM file with their faults, each a list of tests."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise BidexError(f"{path}: cannot read the UDFM file: {error}") from None
    reader = Reader(text, path)
    reader.take(value="UDFM")
    reader.take(value="{")
    reader.take(value="Version")
    reader.take(value=":")
    version = reader.take("number")
    reader.take(value=";")
    if version != "1":
        raise BidexError(f"{path}: UDFM version {version}, where bidex reads version 1")
    if reader.peek("Properties"):
        reader.take()
        reader.pairs()
    cells = {}
    while reader.peek("UdfmType"):
        reader.named("UdfmType")
        reader.take(value="{")
        while reader.peek("Cell"):
            cell = reader.named("Cell")
            reader.take(value="{")
            faults = cells.setdefault(cell, {})
            while reader.peek("Fault"):
                fault = reader.named("Fault")
                reader.take(value="{")
                tests = []
                while reader.peek("Test"):
                    reader.take()
                    reader.take(value="{")
                    reader.take(value="StaticFault")
                    groups = {"StaticFault": reader.pairs()}
                    for name in ("Load", "Conditions", "Hold", "Cycles", "Read"):
                        if reader.peek(name):
                            reader.take()
                            groups[name] = reader.pairs()
                    if ("Conditions" in groups) == ("Hold" in groups):
                        reader.fail("Conditions or Hold")
                    reader.take(value="}")
                    tests.append(UdfmTest(groups.get("Conditions"), groups["StaticFault"], groups.get("Load"),
                                          groups.get("Hold"), groups.get("Cycles"), groups.get("Read")))
                reader.take(value="}")
                if not tests:
                    raise BidexError(f"{path}: fault {fault!r} of {cell} has no test")
                faults[fault] = tests
            reader.take(value="}")
        reader.take(value="}")
    reader.take(value="}")
    if reader.index != len(reader.items):
        reader.fail("the end of the file")
    return cells


# RE-SIMULATION

@dataclass(frozen=True)
class Check:
    fault: str
    defect: str
    pattern: str
    stated: int
    voltage: float
    read: int
    pair: bool = False

    @property
    def agrees(self):
        return self.read == self.stated


def check_deck(kit, cell, corner, defect, resistance, patterns):
    """One plain operating point per test, from no starting state, with the defect at the stated resistance."""
    head, block = deck_template("udfm_check.sp")
    vdd = corner.vdd
    devices = [line.replace("{rshort}", exact_number(resistance)) for line in defective_lines(cell, defect)]
    sources = "\n".join(f"v{pin} {pin} 0 0" for pin in cell.inputs)
    tests = []
    for index, pattern in enumerate(patterns):
        alters = "\n".join(f"alter v{pin} dc = {vdd if bit == '1' else 0:g}" for pin, bit in zip(cell.inputs, pattern))
        tests.append(block.substitute(index=index, pattern=pattern, alters=alters, output=cell.output))
    return head.substitute(cell=cell.name, defect=defect.name, resistance=exact_number(resistance), corner=corner.name,
                           models=kit.models, section=corner.section, netlist=kit.spice, temp=f"{corner.temp:g}",
                           ports=" ".join(cell.ports), devices="\n".join(devices), vdd=f"{vdd:g}",
                           input_sources=sources, tests="\n".join(tests))


def fault_defects(cell, name, by_name, resistances):
    """The defects and the resistance that a fault's name gives, each checked against the matrix."""
    named = {resistance_name(value): value for value in resistances}
    match = re.fullmatch(r"(.+) at (\S+)", name)
    if not match or match.group(2) not in named:
        raise BidexError(f"cell {cell.name}: UDFM fault {name!r} names none of the matrix's resistances "
                         f"{', '.join(named)}")
    defect_names = match.group(1).split(" + ")
    for defect_name in defect_names:
        if defect_name not in by_name:
            raise BidexError(f"cell {cell.name}: UDFM fault {name!r} names {defect_name!r}, not a defect of the cell")
    return defect_names, named[match.group(2)]


def resimulate(kit, cell, corner, faults, defects, resistances, pool, capture=CAPTURE):
    """Every test of every fault read from a UDFM file, run again for each defect that the fault stands for, at the
    matrix's own resistance that the fault's name gives. A fault of two-cycle tests runs each test in a deck of
    its own and reads it at the capture time."""
    by_name = {defect.name: defect for defect in defects}
    jobs = []
    for name, tests in faults.items():
        defect_names, resistance = fault_defects(cell, name, by_name, resistances)
        patterns, stated = [], []
        for test in tests:
            conditions, outputs = test.conditions, test.outputs
            if conditions is None or test.load or test.hold or test.cycles:
                raise BidexError(f"cell {cell.name}: UDFM fault {name!r} holds a test of a sequential cell")
            if set(conditions) != set(cell.inputs) or set(outputs) != {cell.output}:
                raise BidexError(f"cell {cell.name}: UDFM fault {name!r} sets {sorted(conditions)} and "
                                 f"observes {sorted(outputs)}, not the inputs {cell.inputs} and {cell.output}")
            if any(not re.fullmatch(r"[01]{1,2}", conditions[pin]) for pin in cell.inputs) \
                    or outputs[cell.output] not in ("0", "1"):
                raise BidexError(f"cell {cell.name}: UDFM fault {name!r} has a value other than 0 or 1, or more "
                                 "than two cycles")
            patterns.append(tuple("".join(conditions[pin][k] for pin in cell.inputs)
                                  for k in range(len(conditions[cell.inputs[0]]))))
            stated.append(int(outputs[cell.output]))
        cycles = {len(pattern) for pattern in patterns}
        if len(cycles) != 1 or any(len(test.conditions[pin]) != len(test.conditions[cell.inputs[0]])
                                   for test in tests for pin in cell.inputs):
            raise BidexError(f"cell {cell.name}: UDFM fault {name!r} mixes tests of one and two cycles")
        for defect_name in defect_names:
            defect = by_name[defect_name]
            label = f"{cell.name}.{corner.name}.udfm.{defect_name.replace(' ', '_')}.{resistance_name(resistance)}"
            if cycles == {1}:
                deck = Deck(label, check_deck(kit, cell, corner, defect, resistance, [p[0] for p in patterns]),
                            check_blocks("test", ["v_output"], len(patterns)))
                jobs.append((name, defect_name, [p[0] for p in patterns], stated, deck))
                continue
            for number, (pair, value) in enumerate(zip(patterns, stated)):
                deck = Deck(f"{label}.pair{number}", pair_check_deck(kit, cell, corner, defect, resistance, pair,
                                                                     capture, cell.grid.loads[0]),
                            check_blocks("test", ["v_output"], 1))
                jobs.append((name, defect_name, [pair], [value], deck))
    checks = []
    for (name, defect_name, patterns, stated, _), text in zip(jobs, pool.run([job[-1] for job in jobs])):
        for block, pattern, value in zip(parse_blocks(text, "test", ["v_output"]), patterns, stated):
            voltage = block["values"]["v_output"]
            shown = f"({pattern[0]}, {pattern[1]})" if isinstance(pattern, tuple) else pattern
            checks.append(Check(name, defect_name, shown, value, voltage, 1 if voltage >= corner.vdd / 2 else 0,
                                isinstance(pattern, tuple)))
    return checks
